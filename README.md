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

RESULTS_TABLE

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
