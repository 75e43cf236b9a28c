# sorfuse

sorfuse is an 8-bit eFuse one-time-programmable macro on IHP SG13G2. It
holds the bias and reference trims of a 2.4 GHz transceiver and hands them
to the radio within 8 ns of a read request. The row of eight fuse cells is
read through switched PMOS loads whose bias comes from a tracking trip
reference: a quarter-scale replica column with a 20 kOhm rppd resistor, held
by a loop at its own sense threshold, so that every column trips at the
reference resistance whatever the corner.

## 1 Block diagram

The macro contains the blocks below.

```
              CLK RST_N RD TM_EN PGM A[2:0]
                         |
                 +---------------+   SEL[7:0]   +--------------------------+
                 |  sorfuse_seq  |------------->| 8 x sorfuse_bit          |
                 |  (std cells)  |              |   efuse (FSOURCE to FN)  |<-- FSOURCE
                 +---------------+              |   sorfuse_pgdrv (hv)     |
          RWLEN PREN SAE MRG |   DVALID         +--------------------------+
                 +---------------+                         | FN[7:0]
                 | sorfuse_rddrv |  RWL PRE SAEN  +--------------------------+
                 |               |--------------->| sorfuse_rdrow            |--> DOUT[7:0]
                 +---------------+  SAENB LDNB    |   8 x sorfuse_rdcol      |
                                    LDMB          +--------------------------+
        EN  +-----------------+        VBIAS               ^
       ---->| sorfuse_tripref |----------------------------+
            +-----------------+
```

| Block           | Form          | Contents |
|-----------------|---------------|----------|
| efuse           | hand SPICE    | two-state fuse model with a blow mode |
| sorfuse_bit     | hand SPICE    | fuse and program driver of one bit |
| sorfuse_pgdrv   | xschem leaf   | hv level shifter, FSOURCE-domain buffer, program gate hold, 100 um hv program NMOS |
| sorfuse_rdcol   | xschem leaf   | hv read NMOS, precharge, switched normal and margin loads, clocked sense inverter, latch, DOUT buffer |
| sorfuse_rdrow   | hand SPICE    | eight read columns and their shared lines |
| sorfuse_rddrv   | xschem leaf   | RWL, PRE, sense enable and load switch drivers with their interlocks |
| sorfuse_tripref | xschem leaf   | replica column, error amplifier, 10 pF VBIAS capacitor, power-down |
| sorfuse_seq     | SystemVerilog | read sequencer, program select registers, synthesised to sg13g2 cells |
| sorfuse         | hand SPICE    | the macro |

## 2 Results

Every row of the specification's limits is listed below with its figure at
tt and its worst figure over the five corners (tt, ss_cold, ff_hot, sf_cold,
fs_hot). All figures come from `.ci/run` in a fresh clone on 2026-12-23
(`signoff run signoff/sorfuse.toml`, 837 s on 8 cores), on the schematics
with no layout extracted. The two program rows marked below come from the
later run of the same script (787 s), after their window was widened to the
whole time FSOURCE is at full value. The two rows at the end are the
project's own.

| Row | Limit | tt | Worst, corner | Status |
|-----|-------|----|---------------|--------|
| function_tt | 0 wrong bits | 0 | | met |
| function | 0 wrong bits | 0 | 0 | met |
| access_time | at most 8 ns | 5.46 ns | 6.74 ns, ss_cold | met |
| access_time_stretch | at most 6 ns | 5.46 ns | 6.74 ns, ss_cold | missed at ss_cold (stretch, gates nothing) |
| read_peak_current | at most 150 uA | 93.9 uA | 141.9 uA, ff_hot | met |
| normal_read | 0 wrong bits, 10 samples | 0 | 0 | met |
| margin_trip_gap | at least 4 kOhm | 16.2 kOhm | 12.2 kOhm, ff_hot | met |
| read_energy | at most 12 pJ | 8.05 pJ | tt only | met |
| program_current | at least 15 mA | 24.9 mA (-40 C), 22.1 mA (85 C) | 21.3 mA, ss_cold 85 C | met |
| program_unselected (later run) | at most 10 uA | 7.07 uA | 9.14 uA, sf_cold | met |
| program_lv_stress (later run) | at most 1.32 V | 1.22 V | 1.342 V, sf_cold | **unmet**, listed in `signoff/pending` |
| program_startup | at most 10 uA | 1.40 uA | 1.43 uA, ss_cold | met |
| tripref_startup | at most 1000 ns | 100 ns | 316 ns, fs_hot | met |
| tripref_stability | at least 60 deg | 87.2 deg | 77.8 deg, sf_cold | met |
| model_sense_delay | at most 15 % | | | pending, model not built |
| sequencer_bench, sequencer_reset | 0 | | | pending, not built |
| sequencer_routing and the four slack rows | 0 violations, slack at least 0 | | | pending, flow not run |
| program_select_high_fsource | at least 15 mA | 29.0 mA | 27.9 mA, fs_hot | met |
| program_release_high_fsource | at most 10 uA | 0.0036 uA | 0.0040 uA, ff_hot | met |

Notes on the table:

- The unselected-cell current is set by the select edges: the selected
  cell's current moves FSOURCE through the bench's 2 ohm supply resistance,
  and the unselected fuse nodes follow through their fuses. In the steady
  program interval it is 0.004 uA, set by the 1 GOhm node shunt that the
  simulator options add for convergence. The release current is 0.004 uA.
- The largest sg13_lv voltage exceeds the limit at the select and release
  edges, where FSOURCE-domain nodes kick the VDD-level select and RWL past
  the rails for under a nanosecond (`doc/failures.rst`, 4.1). In the steady
  program interval every covered lv node stays between VSS and VDD.
- The normal trip lands at 4.7 kOhm (ff_hot) to 6.9 kOhm (ss_cold) and the
  margin trip at 16.9 to 29.3 kOhm. After sixteen back-to-back reads the
  normal trip stays within one 2% step of the first read's at every corner
  (trip bench, same run).
- The margin read's access is 7.72 ns at tt and 9.13 ns at ss_cold (read
  bench, same run). It is a test mode and no row bounds it.
- Each corner's figures are in `build/signoff/sorfuse/spec/values.csv` after
  a run.

## 3 Use

The project needs `signoff`, the sign-off command installed on this
machine, beside ngspice, xschem, yosys and tclsh with the IHP SG13G2 kit in
`$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off.

| Command     | Does |
|-------------|------|
| `make`      | builds the leaf netlists and the sequencer netlist, and runs the function bench at tt |
| `make test` | runs the project's own tests and `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |

`.ci/run` installs what is missing and calls `make test`. Everything built
goes under `build/`.

## 4 Documents

- `doc/design_review.rst`: review findings and the runs that cover them.
- `doc/failures.rst`: design failures met on the way, with cause and fix.
- `signoff/pending`: every row not met and every part not built yet.
