# sorfuse

sorfuse is an 8-bit eFuse one-time-programmable macro on IHP SG13G2. It
holds the bias and reference trims of a 2.4 GHz transceiver and hands them
to the radio within 8 ns of a read request. The row of eight fuse cells is
read through switched PMOS loads whose bias comes from a tracking trip
reference: a replica column drawn among the eight columns, with one finger
of each column device and a 15.8 kOhm rppd resistor, held by a loop at the
threshold of its own sense inverter, so that every column trips near a
quarter of the reference resistance whatever the corner.

The sense inverters are skewed low (V_M of 0.40 to 0.52 V), so a given
trip costs less read current. Each RWL edge is shaped in its own
predriver. DVALID is raised only after the sense enable has fallen at the
far end of the row. An up-slew assist keeps the reference loop out of a
second, stuck state with VBIAS low.

## 1 Block diagram

The macro contains the blocks below.

```
              CLK RST_N RD TM_EN PGM A[2:0]
                         |
                 +---------------+   SEL[7:0]   +--------------------------+
                 |  sorfuse_seq  |------------->| 8 x sorfuse_bit          |
                 |  (std cells)  |              |   efuse (FSOURCE to FN)  |<-- FSOURCE
                 +---------------+              |   sorfuse_pgdrv (hv)     |
        RWLEN PREN SAE MRG DONE |               +--------------------------+
                 +---------------+                         | FN[7:0]
                 | sorfuse_rddrv |  RWL PRE SAEN  +--------------------------+
                 |               |--------------->| sorfuse_rdrow (drawn)    |--> DOUT[7:0]
  DVALID <-------|               |  SAENB LDNB    |   8 x sorfuse_rdcol      |
                 +---------------+  LDMB  <-SAED--|   sorfuse_rdrep (replica)|
        EN  +-----------------+  VBIAS ENB ENH    |   sorfuse_rdend          |
       ---->| sorfuse_tripref |<--------------->  +--------------------------+
            +-----------------+  RBL RSO RFN
```

The blocks are listed in the table below.

| Block           | Form          | Contents |
|-----------------|---------------|----------|
| efuse           | hand SPICE    | two-state fuse model with a blow mode |
| sorfuse_bit     | hand SPICE    | fuse and program driver of one bit |
| sorfuse_pgdrv   | xschem leaf   | hv level shifter, FSOURCE-domain buffer, program gate hold, 100 um hv program NMOS |
| sorfuse_rdcol   | xschem leaf   | hv read NMOS, precharge, switched normal and margin loads, skewed clocked sense inverter, latch, DOUT buffer |
| sorfuse_rdrep   | xschem leaf   | replica column: one finger of the load, switch and read NMOS, and the sense inverter |
| sorfuse_rdend   | xschem leaf   | SAEN return inverter at the far end of the row |
| sorfuse_rdrow   | hand SPICE, drawn in Magic | the eight columns, the replica between columns 3 and 4, the row end and the shared lines |
| sorfuse_rddrv   | xschem leaf   | RWL, PRE, sense enable and load switch drivers with their interlocks, DVALID gate |
| sorfuse_tripref | xschem leaf   | reference resistor, threshold copy, error amplifier, 6 pF VBIAS capacitor, slew devices, power-down |
| sorfuse_seq     | SystemVerilog | read sequencer, program select registers, synthesised to sg13g2 cells |
| sorfuse         | hand SPICE    | the macro |

## 2 Results

The table below gives every row with its limit, its figure at tt and its
worst figure over tt, ss_cold, ff_hot, sf_cold and fs_hot. All figures
come from the CI script in a fresh clone on 2026-12-24 (`signoff run
signoff/sorfuse.toml`, 1716 s for the whole script on 8 cores). The read
row is the extracted layout (C only); every other block is its schematic.
The program rows, marked so in the specification, are schematic. Rows
below the line are the project's own.

| Row | Limit | tt | Worst, corner | Status |
|-----|-------|----|---------------|--------|
| function_tt, function | 0 wrong bits | 0 | 0 | met |
| access_time | at most 8 ns | 5.03 ns | 5.87 ns, ss_cold | met |
| access_time_stretch | at most 6 ns | 5.03 ns | 5.87 ns, ss_cold | met (stretch) |
| read_peak_current | at most 150 uA | 102.4 uA | 125.2 uA, ff_hot | met |
| normal_read | 0 wrong bits, 10 samples | 0 | 0 | met |
| margin_trip_gap | at least 4 kOhm | 11.39 kOhm | 8.06 kOhm, ff_hot | met |
| read_energy | at most 12 pJ | 9.26 pJ | tt only | met |
| program_current | at least 15 mA | 24.9 mA (-40 C), 22.1 mA (85 C) | 21.3 mA, ss_cold 85 C | met |
| program_unselected | at most 10 uA | 6.44 uA | 8.10 uA, sf_cold | met |
| program_lv_stress | at most 1.32 V | 1.202 V | 1.3222 V, sf_cold | **unmet**, out of reach after three attempts |
| program_startup | at most 10 uA | 1.29 uA | 1.31 uA, ss_cold | met |
| tripref_startup | at most 1000 ns | 170 ns | 862 ns, fs_hot | met |
| tripref_stability | at least 60 deg | 85.6 deg | 67.6 deg, sf_cold | met |
| model_sense_delay | at most 15 % | | | pending, model not built |
| sequencer rows (bench, reset, routing, four slacks) | | | | pending, not built |
| program_select_high_fsource | at least 15 mA | 29.0 mA | 27.9 mA, fs_hot | met |
| program_release_high_fsource | at most 10 uA | 0.0036 uA | 0.0040 uA, ff_hot | met |
| dvalid_access (RD to DVALID) | at most 8 ns | 7.45 ns | 7.81 ns, ss_cold | met |
| dvalid_after_hold (lead over SAEN at the far end) | at least 0 ns | 0.115 ns | 0.077 ns, ff_hot | met |
| dvalid_burst (DVALID high between reads) | at least 2 ns | 2.87 ns | 2.79 ns, ss_cold | met |
| dvalid_data (DOUT at each DVALID rise) | 0 wrong bits | 0 | 0 | met |
| read_peak_budget | at most 135 uA | 102.4 uA | 125.2 uA, ff_hot | met |
| modes_burst (four reads, RD held high) | 0 | 0 | 0 | met |
| modes_test_mode_change (TM_EN mid-read) | 0 | 0 | 0 | met |
| modes_program_during_read (PGM mid-read) | 0 | 0 | 0 | met |
| modes_program_wait_current | at most 10 uA | 1.10 uA | 1.21 uA, ss_cold | met |
| modes_reset_precharge (RST_N mid-read) | at most 2 ns | 0.70 ns | 1.16 ns, ss_cold | met |
| modes_reset_wordline (RST_N mid-read) | at most 2 ns | 1.76 ns | 2.60 ns, ss_cold | **unmet** at ss_cold and fs_hot (2.34 ns), listed |
| modes_reset_current (RST_N mid-read) | at most 135 uA | 95.3 uA | 124.5 uA, ff_hot | met |
| modes_fsource_read (FSOURCE at 3.6 V in a read) | at most 1.32 V | 1.64 V | 1.83 V, sf_cold | **unmet**, listed |
| modes_vdd_ramp (VDD ramped, EN high) | at most 1000 ns | 53 ns | 1073 ns, ss_cold | **unmet** at ss_cold, listed |

The drawn row is judged alone by `signoff/sorfuse_rdrow.toml`: zero DRC
errors in the kit's KLayout deck, an LVS match, and a normal read of
200 ohm and 8 kOhm fuses with 0 wrong bits at tt, ss_cold and ff_hot on
its extraction (same CI run, SIGNOFF PASS). The project's own measurement
gives LU.b at most 4.5 um from a substrate tie and no wide-metal spacing
violation (`scripts/layout_rules.tcl`, same run).

What sets each worst figure, from the waveforms:

- Access (5.87 ns, ss_cold) is set by the 8 kOhm bitlines, which rise
  slowly because the hv read NMOS sits close to its threshold with RWL at
  1.08 V.
- The peak fuse current (125.2 uA, ff_hot) comes at the end of each read,
  when PRE returns while the steady 95 uA still flows: PRE's edge couples
  into the bitline and adds about 30 uA through the 100 ohm fuse. The
  release of PRE at the start of the window gives 115 uA, the RWL rise
  80 uA (scratch copy of the ff_hot read deck of the same run).
- The smallest trip gap (8.06 kOhm, ff_hot) is at the lowest normal trip,
  3.50 kOhm, against a margin trip of 11.56 kOhm.
- RD to DVALID (7.81 ns, ss_cold) is 1.84 ns of waiting for the sampling
  edge, the 5 ns read window, and the fall of SAEN through the sense
  enable drivers, the return inverter and the DVALID gate. The lead over
  SAEN (0.077 ns, ff_hot) is the delay of that gate.
- The unselected-cell current (8.1 uA, sf_cold) is set by the select
  edges, which move FSOURCE through the bench's 2 ohm supply resistance.
- The thin-oxide stress while programming (1.3222 V, sf_cold) is the
  select's own overshoot from its kit AND cell as it starts to fall
  (failure log 4.1).
- Start-up (862 ns, fs_hot) is the loop's last approach at its lowest
  crossover, 1.0 MHz. The phase margin is lowest at sf_cold (67.6 deg),
  where the crossover is highest, 18.6 MHz.

The trip resistances of the trip bench, same run, are in the table below.
r_ref is a quarter of the reference resistor at that corner, the static
trip the loop aims at; the loop error is the rest of the normal trip.

| Corner | Normal trip | r_ref | Loop error | Margin trip | Gap | Shift after 16 reads |
|--------|-------------|-------|------------|-------------|-----|----------------------|
| tt      | 4.17 kOhm | 3.95 kOhm | +5.5 % | 15.56 kOhm | 11.39 kOhm | 0 |
| ss_cold | 4.72 kOhm | 4.30 kOhm | +9.7 % | 20.89 kOhm | 16.17 kOhm | +4 % |
| ff_hot  | 3.50 kOhm | 3.60 kOhm | -2.6 % | 11.56 kOhm | 8.06 kOhm | 0 |
| sf_cold | 4.17 kOhm | 3.91 kOhm | +6.5 % | 15.11 kOhm | 10.94 kOhm | +2 % |
| fs_hot  | 4.06 kOhm | 3.99 kOhm | +1.6 % | 15.11 kOhm | 11.06 kOhm | +2 % |

The trip search steps in 111 ohm, the burst in 2 % steps. The resistor's
share of the spread is 1.20 (rppd at wcs and -40 C against bcs and
85 C), the loop's is 1.13. The highest normal trip is 4.72 kOhm, 41 %
below the 8 kOhm that must read 1. In the ten mismatch samples of each
corner the smallest bitline margin at the latch hold is 289 mV.

Other figures of the same run, with no row:

| Figure | tt | Range over the corners |
|--------|----|------------------------|
| Margin read access | 6.67 ns | 5.84 to 7.83 ns |
| Reference supply current, EN high (reference and replica) | 42.8 uA | 18.2 to 79.3 uA |
| Supply current, EN low (tripref bench) | 0.21 uA | 0.18 to 0.25 uA |
| VBIAS kick at the load switch edges | 11.4 mV | 7.0 to 14.2 mV |
| EN taken low mid-read: DVALID and DOUT | DVALID rises, DOUT right | the same at all corners |

When EN falls during a read, the read already under way finishes with the
right data, because VBIAS rises only slowly on its 6 pF. A read that
starts with EN low returns no valid data; reads need EN high for 1 us.

The simulator options add a 1 GOhm shunt from every node to ground
(`rshunt`), which fixes the voltage of the level-shifter nodes that float
while FSOURCE is at 0 V. At 3.6 V it carries 3.6 nA, which is part of the
unselected-cell current (8.1 uA), the release current (0.004 uA, where
the shunt sets the figure) and the start-up current (1.3 uA). Every bench
starts from power-down with EN low and raises EN at 10 ns, because with
EN high the operating point of the reference loop failed or fell back on
ngspice's transient solution (failure log 1.8). No bench log of the run
above holds that fallback.

## 3 Mismatch depth

`make mc` runs 100 mismatch samples of the per-column trip bench at
ss_cold and ff_hot, the corners of the highest and lowest normal trip, and
prints the statistics of the eight column trips of every sample with
`scripts/mc_stats.tcl`.

The sweep ran on 2026-12-24 (`make mc JOBS=5`, 200 runs of the extracted
row with the other blocks as schematics, design of commit 8d2b974). The
table below gives the statistics of the 800 column trips at each corner.
The margins are in sigma of the normal trip, from its mean to the 8 kOhm
that must read 1 and to the 200 ohm that must read 0. The gap column is
the margin of the mean trip gap over 4 kOhm, in sigma of the margin trip.

| Corner | Columns | Normal mean | Normal sigma | To 8 kOhm | To 200 ohm | Margin mean | Margin sigma | Gap over 4 kOhm |
|--------|---------|-------------|--------------|-----------|------------|-------------|--------------|-----------------|
| ss_cold | 800 | 5.170 kOhm | 0.174 kOhm | 16.3 | 28.6 | 22.63 kOhm | 0.673 kOhm | 19.4 |
| ff_hot  | 800 | 3.517 kOhm | 0.082 kOhm | 54.6 | 40.4 | 11.73 kOhm | 0.312 kOhm | 13.0 |

Every sample met both rows: the highest normal trip was 5.45 kOhm
(ss_cold) and the smallest gap 7.54 kOhm (ff_hot). The aim of 4.5 sigma
is met with room at both corners. The eight columns of one sample mostly
end on the same trip, so the spread comes from the reference path that
all columns share (the replica column, the reference resistor and the
loop's offset) far more than from the columns themselves.

Two limits of this run must be noted. The bench drives the read drivers
from timed sources of its own in place of the sequencer, and its trips
without mismatch are 5.15 kOhm at ss_cold and 3.60 kOhm at ff_hot
(`signoff sim sweeps/sorfuse_sweeps.toml trip_mc --samples 0`, with the
start-up lift and the read inhibit of the next commit). The ss_cold figure lies 0.43 kOhm above the trip bench's
4.72 kOhm, so the margin to 8 kOhm above is the more pessimistic one. The
normal trips were also found to 47 ohm only, because the bisection's last
step came after the trip was read (failure log 5.5, since fixed).

## 4 Corner crossings

`make crossings` runs the tripref, read, trip and program benches once at
the corners that the specification's ranges allow beyond the five above
(`make crossings JOBS=3`, 2026-12-24).

The runs were made on the design of commit 8d2b974 (before the start-up
lift of the trip reference, section 1), with the extracted read row and
every other block as its schematic. The table below gives the worst figure
of each row over the four crossings.

| Corner | Process | VDD | Temperature | Passives |
|--------|---------|-----|-------------|----------|
| ss_cold_hi | ss | 1.32 V | -40 C | wcs |
| ff_hot_lo  | ff | 1.08 V | 85 C  | bcs |
| ff_wcs     | ff | 1.32 V | 85 C  | wcs |
| ss_bcs     | ss | 1.08 V | -40 C | bcs |

| Row | Limit | Worst, crossing | Status |
|-----|-------|-----------------|--------|
| access_time | at most 8 ns | 5.85 ns, ss_bcs | met |
| read_peak_current, read_peak_budget | at most 150 and 135 uA | 110.5 uA, ss_cold_hi | met |
| margin_trip_gap | at least 4 kOhm | 9.72 kOhm, ff_hot_lo | met |
| program_current | at least 15 mA | 21.3 mA, ss_cold_hi 85 C | met |
| program_unselected | at most 10 uA | 7.82 uA, ss_cold_hi | met |
| program_lv_stress | at most 1.32 V | 1.3221 V, ss_cold_hi | **unmet**, as at the five corners |
| program_startup | at most 10 uA | 1.32 uA, ss_cold_hi | met |
| tripref_startup | at most 1000 ns | 668 ns, ss_bcs | met |
| tripref_stability | at least 60 deg | 66.1 deg, ss_cold_hi | met |
| program_select_high_fsource | at least 15 mA | 28.3 mA, ff_hot_lo | met |
| program_release_high_fsource | at most 10 uA | 0.004 uA, ff_wcs | met |
| dvalid_access | at most 8 ns | 7.79 ns, ss_bcs | met |
| dvalid_after_hold | at least 0 ns | 0.079 ns, ff_wcs | met |
| dvalid_burst | at least 2 ns | 2.79 ns, ss_bcs | met |
| dvalid_data | 0 wrong bits | 0 | met |

The normal trips at the crossings run from 3.61 kOhm (ff_hot_lo) to
4.61 kOhm (ss_cold_hi), inside the range of the five corners. A burst of
sixteen reads moves the normal trip by one 2 % step at ff_wcs and two at
ss_bcs. The thin-oxide stress misses only at the two crossings with VDD at
1.32 V (1.3221 V at ss_cold_hi, 1.3218 V at ff_wcs), for the reason given
in section 2.
No block stopped working at a crossing.

## 5 Layout

The read row is drawn by `scripts/rdrow_layout.tcl` in Magic at a 9.6 um
pitch: twelve slots for the eight columns, the replica, the row end and a
dummy end on each side. Every load unit is drawn in one orientation, and
dummy load units fill the load stacks of the ends and the replica. The row
is 115.2 um by 42.2 um, 4864 um2 (signoff, same run).

![read row layout](doc/rdrow_layout.png)

## 6 Use

The project needs `signoff`, the sign-off command installed on this
machine, beside ngspice, xschem, yosys, Magic, Netgen, KLayout and tclsh
with the IHP SG13G2 kit in `$PDK_ROOT`. Only a run whose last line is
SIGNOFF PASS is signed off.

| Command          | Does |
|------------------|------|
| `make`           | builds the leaf netlists and the sequencer netlist, and runs the function bench at tt |
| `make test`      | runs the project's own tests and the layout rule measurement, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |
| `make layout`    | draws the read row into `build/layout/` |
| `make picture`   | renders `doc/rdrow_layout.png` from the drawn row |
| `make mc`        | the mismatch sweep of section 3, outside CI |
| `make crossings` | the corner crossings of section 4, outside CI |

`.ci/run` installs what is missing and calls `make test`. Everything built
goes under `build/`.

## 7 Documents

- `doc/design_review.rst`: review findings and the runs that cover them.
- `doc/failures.rst`: design failures met on the way, with cause and fix.
- `signoff/pending`: every row not met and every part not built yet.
