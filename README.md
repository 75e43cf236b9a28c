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
predriver, and a hold PMOS keeps RWL at VDD while PRE returns and the
programmed bitlines discharge. DVALID is raised only after the sense
enable has fallen at the far end of the row. A down-slew assist brings
VBIAS near balance soon after EN rises, an up-slew assist keeps the
reference loop out of a second, stuck state with VBIAS low, and a
start-up lift brings it out of its slow approach after a VDD ramp. While FSOURCE is up, a detector holds
every read off the fuses.

The clocked sense inverter has its enable devices next to its output, and
its output and the node below its enable NMOS are held at VSS whenever the
sense enable is off, so no edge finds a floating node and the trip does
not depend on the read before. The load switches open as the sense window
closes, before the bitlines are precharged, and each column returns the
charge its load switch takes from VBIAS through a MOS capacitor driven in
step with the load's drain.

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
  FSHI --------->| sorfuse_rddrv |  RWL PRE SAEN  +--------------------------+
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
| sorfuse_pgdrv   | xschem leaf, drawn in Magic | hv level shifter, FSOURCE-domain buffer, program gate hold, select load, 100 um hv program NMOS |
| sorfuse_rdcol   | xschem leaf   | hv read NMOS, precharge, switched normal and margin loads with their charge-cancel capacitors, skewed clocked sense inverter with its enables next to the output, sense output and enable node held at VSS by SAENB between reads, latch, DOUT buffer |
| sorfuse_rdrep   | xschem leaf   | replica column: one finger of the load, switch and read NMOS, and the sense inverter |
| sorfuse_rdend   | xschem leaf   | SAEN return inverter at the far end of the row |
| sorfuse_rdrow   | hand SPICE, drawn in Magic | the eight columns, the replica between columns 3 and 4, the row end and the shared lines |
| sorfuse_rddrv   | xschem leaf, drawn in Magic | RWL, PRE, sense enable and load switch drivers with their interlocks, RWL hold, DVALID gate |
| sorfuse_tripref | xschem leaf, drawn in Magic | reference resistor, threshold copy, error amplifier, 12 pF VBIAS capacitor, slew assists and start-up lift, power-down |
| sorfuse_fsdet   | xschem leaf, drawn in Magic | FSOURCE detector that holds RWL and the loads off while FSOURCE is up |
| sorfuse_seq     | SystemVerilog | read sequencer, program select registers, synthesised to sg13g2 cells |
| sorfuse         | hand SPICE    | the macro |
| sorfuse_model   | SystemVerilog | timed real-number model of the macro |

## 2 Results

The table below gives every row with its limit, its figure at tt and its
worst figure over tt, ss_cold, ff_hot, sf_cold and fs_hot. All figures
come from the CI script in a fresh clone with an empty HOME, on
2026-12-25 at commit a666b25 (1424 s for the whole script on 8 cores,
inside the 30 minutes aimed at; earlier runs took up to 2124 s, failure
log 7.8). Every leaf is drawn,
and every bench simulates the extracted leaves (C only), with the kit's
standard cells and the fuse model aside. The row and the two drivers are
simulated with the parallel fingers of their extractions joined
(`scripts/merge_fingers.tcl`). The program rows, which the specification
marks as schematic, now run on the extracted program driver. Rows below
the line are the project's own. Note that signoff's own table calls
every row of this configuration "on the schematic", although each run's
netlist holds the extracted row (`cells/sorfuse_rdrow/flat.spice` of the
run folder).

| Row | Limit | tt | Worst, corner | Status |
|-----|-------|----|---------------|--------|
| function_tt, function | 0 wrong bits | 0 | 0 | met |
| access_time | at most 8 ns | 5.19 ns | 6.07 ns, ss_cold | met |
| access_time_stretch | at most 6 ns | 5.19 ns | 6.07 ns, ss_cold | missed (stretch, gates nothing; failure log 6.5) |
| read_peak_current | at most 150 uA | 103.8 uA | 118.4 uA, ff_hot | met |
| normal_read | 0 wrong bits, 10 samples | 0 | 0 | met |
| margin_trip_gap | at least 4 kOhm | 12.28 kOhm | 9.17 kOhm, ff_hot | met |
| read_energy | at most 12 pJ | 10.01 pJ | tt only | met |
| program_current | at least 15 mA | 24.9 mA (-40 C), 22.1 mA (85 C) | 21.3 mA, ss_cold 85 C | met |
| program_unselected | at most 10 uA | 6.97 uA | 8.78 uA, sf_cold | met |
| program_lv_stress | at most 1.32 V | 1.204 V | 1.3246 V, sf_cold | **unmet**, out of reach after three attempts |
| program_startup | at most 10 uA | 1.37 uA | 1.37 uA, ss_cold | met |
| tripref_startup | at most 1000 ns | 66 ns | 613 ns, fs_hot | met |
| tripref_stability | at least 60 deg | 83.9 deg | 61.6 deg, sf_cold | met |
| model_sense_delay (model against extracted transistors) | at most 15 % | 2.12 % | 6.89 %, ss_cold | met |
| sequencer_bench (failed checks, model and RTL) | 0 | 0 | tt only | met |
| sequencer_reset (unknown outputs, RTL and gates) | 0 | 0 | tt only | met |
| sequencer_routing (stock flow) | 0 | 0 | one run | met |
| sequencer setup slack, slow and fast | at least 0 ns | 0.015 and 0.444 ns | 0.015 ns, slow | met |
| sequencer hold slack, slow and fast | at least 0 ns | 0.106 and 0.044 ns | 0.044 ns, fast | met |
| program_select_high_fsource | at least 15 mA | 29.0 mA | 27.9 mA, fs_hot | met |
| program_release_high_fsource | at most 10 uA | 0.0036 uA | 0.0040 uA, ff_hot | met |
| program_fuse_node (capacitance on FN) | at most 80 fF | 72.4 fF | 73.0 fF, sf_cold | met |
| dvalid_access (RD to DVALID) | at most 8 ns | 7.50 ns | 7.89 ns, ss_cold | met |
| dvalid_after_hold (DVALID after SAEN falls at the far end) | at least 0 ns | 0.141 ns | 0.094 ns, ff_hot | met |
| dvalid_burst (DVALID high between reads) | at least 2 ns | 2.91 ns | 2.85 ns, ss_cold | met |
| dvalid_data (DOUT at each DVALID rise) | 0 wrong bits | 0 | 0 | met |
| read_peak_budget | at most 135 uA | 103.8 uA | 118.4 uA, ff_hot | met |
| read_latched_early (latches already at the data when the measured reads start) | 0 | 0 | 0 | met |
| read_rail_excursion (any read-path node past VDD or VSS, both modes) | at most 50 mV | 36.7 mV | 47.2 mV, sf_cold | met |
| vbias_kick (VBIAS moved by a burst of eight reads) | at most 5 mV | 2.83 mV | 4.12 mV, ff_hot | met |
| modes_burst (four reads, RD held high) | 0 | 0 | 0 | met |
| modes_test_mode_change (TM_EN mid-read) | 0 | 0 | 0 | met |
| modes_program_during_read (PGM mid-read) | 0 | 0 | 0 | met |
| modes_program_wait_current | at most 10 uA | 1.06 uA | 2.20 uA, sf_cold | met |
| modes_reset_precharge (RST_N mid-read) | at most 2 ns | 0.44 ns | 0.69 ns, ss_cold | met |
| modes_reset_wordline (RST_N mid-read) | at most 2 ns | 1.16 ns | 1.80 ns, ss_cold | met |
| modes_reset_current (RST_N mid-read) | at most 135 uA | 96.3 uA | 113.7 uA, ff_hot | met |
| modes_fsource_read (FSOURCE at 3.6 V in a read) | at most 1.32 V | 1.22 V | 1.36 V, sf_cold | **unmet** at sf_cold and ff_hot (VDD 1.32 V), out of reach after three attempts (failure log 6.11) |
| VDD ramped over 1 us, EN high (modes_vdd_ramp) | at most 1000 ns | 269 ns | 877 ns, ss_cold | met |

Each drawn leaf is judged alone by its own configuration, and all five
ended SIGNOFF PASS in the same run (section 6). The read row's gives zero
DRC errors in the kit's KLayout deck, an LVS match, and a normal read of
200 ohm and 8 kOhm fuses with 0 wrong bits at tt, ss_cold and ff_hot on
its extraction. The project's own measurement gives every N+ area within
10.7 um of a substrate tie (LU.b, the program driver; 4.5 um in the read
row) and no wide-metal spacing violation (`scripts/layout_rules.tcl`, same
run, on every drawn leaf). The four
planted faults are caught in the same run: `fault_circuit_2` (reference
resistor at half its value) by the read energy and `fault_logic` by the
sequencer testbench in the macro's configuration, `fault_circuit_1`
(reference resistor at twice its value) by the read row's own read and
`fault_layout` by its LVS.

What sets each worst figure, from the waveforms (the reasons given for
figures that moved little since the last review come from the waveforms
read then and were not read again for this run):

- Access (6.07 ns, ss_cold) is set by the 8 kOhm bitlines, which rise
  slowly because the hv read NMOS sits close to its threshold with RWL at
  1.08 V. The 1u SO reset fights the clocked inverter at the start of each
  sense window (failure log 6.5), and the drawn driver's wiring delays RWL;
  its RWLEN inverter was widened to win that back (failure log 7.2). The
  6 ns stretch target stays missed, within 5 % of the 8 ns limit.
- The peak fuse current (118.4 uA, ff_hot) comes in the last word of the
  read bench, bit 4 alone at 100 ohm, as RWL's shaped fall draws the
  channel charge of bit 4's read NMOS out through its fuse node while PRE
  clamps the bitline. PRE's return just before, when the seven programmed
  fuse nodes discharge through their read NMOS, now adds 62 uA in a
  normal and 100 uA in a margin read, since the hold keeps RWL at VDD
  (scratch copies of the ff_hot read deck, failure log 8.1). At ff,
  1.32 V, -40 C the peak is 123.5 uA (section 4).
- The smallest trip gap (9.17 kOhm, ff_hot) is at the lowest normal trip,
  3.72 kOhm, against a margin trip of 12.89 kOhm.
- RD to DVALID (7.89 ns, ss_cold) is the wait for the sampling edge, the
  5 ns read window, and the fall of SAEN through the sense enable
  drivers, the return inverter and the DVALID gate, whose series NMOS
  were widened for the drawn driver (failure log 7.2); SAEN's fall to
  DVALID (0.094 ns, ff_hot) is the delay of that gate.
- The unselected-cell current (8.78 uA, sf_cold) is set by the select
  edges, which move FSOURCE through the bench's 2 ohm supply resistance,
  and the fuse node's capacitance, 71.4 to 73.9 fF on the extracted
  program driver (c_fn of the program bench) against 67.8 fF on the
  schematic.
- The thin-oxide stress while programming (1.3246 V, sf_cold) is the
  select's own overshoot from its kit AND cell as it starts to fall
  (failure log 4.1, 7.4).
- Start-up (613 ns, fs_hot) is the loop's last approach at its lowest
  crossover among the five corners, 0.84 MHz, once the down-slew assist
  has let go of VBIAS (failure log 8.2). The phase margin is lowest at
  sf_cold (61.6 deg), where the crossover is highest, 10.5 MHz, and the
  replica bitline's pole near 18 MHz takes most of it (failure log 6.7);
  the assist's detector on that bitline took 1.2 deg.
- The VBIAS kick (4.12 mV, ff_hot) is VBIAS pulled down at the start of
  each read, when the load drains fall from VDD before the cancel
  capacitors' LDN has passed VBIAS plus a threshold (failure log 6.6).
- The rail excursion (47.2 mV, sf_cold) is the sense output of column 4,
  the only column that reads 0 in the bench's last word, passing VDD as
  SAEN falls, before the SO reset, slow at -40 C, takes it; in the burst
  before, where four columns read 0, the worst is 43.4 mV (scratch copy of
  the sf_cold read deck on the same design, every node printed; failure
  log 6.5). At tt the worst node is 36.7 mV. The read driver's internal
  nodes are not in that row: in the RWL hold's gate logic RWLD passes VDD
  by 55 mV at sf_cold, which is listed in the pending list.
- VBIAS after a VDD ramp (877 ns, ss_cold) is the start-up lift charging
  12 pF, then the loop's approach at 1.2 MHz (failure log 6.9).
- RWL after RST_N (1.80 ns, ss_cold) is RWLEN falling through its
  register's reset, RWLENB at about 0.87 ns, then RWLON and the shaped RWL
  fall, slowed for the fuse current (failure log 8.1). PREN now rises from
  RST_N in the sequencer's output gate, so PRE is back first (0.69 ns);
  it used to return through seventeen registers (failure log 7.7).
- The thin-oxide stress of a read with FSOURCE at 3.6 V (1.357 V,
  sf_cold; 1.345 V at ff_hot) is set by the sense outputs and SAEN itself
  passing VDD at the start of SAEN's fall (probes at b070c0c, before the
  driver was drawn). At VDD 1.32 V the row allows no
  excursion, and three recorded attempts left it 23 mV over (failure log
  6.11), so it carries out_of_reach. At tt, ss_cold and fs_hot it is met
  (1.22, 1.11 and 1.10 V).
- The model's largest error (6.89 %, ss_cold) is the 8 kOhm bit near its
  trip.
- The sequencer's worst slack (0.015 ns, setup at the slow corner) is the
  path from the sense register through its output gate to SAE, against
  the half-cycle output budget.

The trip resistances of the trip bench, same run, are in the table below.
r_ref is a quarter of the reference resistor at that corner, the static
trip the loop aims at; the loop error is the rest of the normal trip.

| Corner | Normal trip | r_ref | Loop error | Margin trip | Gap | Shift after 16 reads |
|--------|-------------|-------|------------|-------------|-----|----------------------|
| tt      | 4.17 kOhm | 3.95 kOhm | +5.5 % | 16.44 kOhm | 12.28 kOhm | +2 % |
| ss_cold | 4.50 kOhm | 4.30 kOhm | +4.6 % | 22.67 kOhm | 18.17 kOhm | +2 % |
| ff_hot  | 3.72 kOhm | 3.60 kOhm | +3.5 % | 12.89 kOhm | 9.17 kOhm | +2 % |
| sf_cold | 4.17 kOhm | 3.91 kOhm | +6.5 % | 16.00 kOhm | 11.83 kOhm | +2 % |
| fs_hot  | 4.06 kOhm | 3.99 kOhm | +1.6 % | 16.44 kOhm | 12.39 kOhm | +2 % |

The shift after sixteen reads is one 2 % step at every corner. At
ss_cold it was none in the CI run at 836e666. With either the new read
driver or the new reference alone, a scratch copy of this run's ss_cold
deck with the other leaf's earlier extraction put back gives the earlier
figures there (normal trip 4.39 kOhm, no shift); with both, the normal
trip lands one 111 ohm search step higher and the burst one 2 % step on.
In the CI run at 20aba74, with the schematic driver, the shift was one
step at tt and sf_cold only; it was three steps at ss_cold before CN was
held between reads (failure log 6.8). What is left is listed in the
pending list with its cause not found.

The trip search steps in 111 ohm, the burst in 2 % steps. The highest
normal trip is 4.50 kOhm (ss_cold), 44 % below the 8 kOhm that must read
1; it was 4.39 kOhm in the CI run at 836e666, 4.28 kOhm with the
schematic driver and 4.83 kOhm at the earlier review. The plot below shows the trips
over the corners of the earlier CI run at 7d3d5b8 (`make plots`, not
rerun for this one).

![trips over the corners](doc/trip_corners.png)

Other figures of the same run, with no row:

| Figure | tt | Range over the corners |
|--------|----|------------------------|
| Margin read access | 6.95 ns | 6.21 to 8.41 ns |
| Supply current, EN high and idle (reference, replica and row) | 49.1 uA | 17.9 to 105.7 uA |
| Supply current, EN low (trip reference alone) | 0.095 uA | 0.084 to 0.144 uA |
| Capacitance on FN (program bench, c_fn, FSOURCE 3.6 V) | 72.4 fF | 72.2 to 73.0 fF |
| EN taken low mid-read: DVALID and DOUT | DVALID rises, DOUT right | the same at all corners |

The margin read access, which has no row, reaches 8.41 ns at ss_cold
(8.36 ns before the RWL hold). The idle supply current rose at ff_hot
from the 79.8 uA of the earlier review. Its share by device was not
measured; the start-up lift MAUR, now 1.2u (failure log 6.9), RSH at
50 kOhm (6.7) and the down-slew detector, about 1.4 uA at ff_hot (8.2),
are the changes in the reference since. No row covers the idle current.

When EN falls during a read, the read already under way finishes with the
right data, because VBIAS rises only slowly on its 12 pF. A read that
starts with EN low returns no valid data; reads need EN high for 1 us.

The simulator options add a 1 GOhm shunt from every node to ground
(`rshunt`), which fixes the voltage of the level-shifter nodes that float
while FSOURCE is at 0 V. At 3.6 V it carries 3.6 nA, which is part of the
unselected-cell current (8.78 uA), the release current (0.004 uA, where
the shunt sets the figure) and the start-up current (1.37 uA). Every bench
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
start-up lift and the read inhibit). The ss_cold figure lies 0.32 kOhm
above the trip bench's 4.83 kOhm on the same design, so the margin to
8 kOhm above is the more pessimistic one. The
normal trips were also found to 47 ohm only, because the bisection's last
step came after the trip was read (failure log 5.5, since fixed).

The histogram below shows the normal trips of the sweep (`make plots`).

![normal trips under mismatch](doc/mc_trips.png)

## 4 Corner crossings

`make crossings` runs the tripref, read, trip and program benches once at
the corners that the specification's ranges allow beyond the five above
(`make crossings JOBS=8`, 2026-12-25, design of commit 527a07e, every leaf
extracted). The table below gives the corners and then the worst figure of
each row over the five crossings.

| Corner | Process | VDD | Temperature | Passives |
|--------|---------|-----|-------------|----------|
| ss_cold_hi | ss | 1.32 V | -40 C | wcs |
| ff_hot_lo  | ff | 1.08 V | 85 C  | bcs |
| ff_wcs     | ff | 1.32 V | 85 C  | wcs |
| ss_bcs     | ss | 1.08 V | -40 C | bcs |
| ff_cold    | ff | 1.32 V | -40 C | bcs |

| Row | Limit | Worst, crossing | Status |
|-----|-------|-----------------|--------|
| access_time | at most 8 ns | 6.08 ns, ss_bcs | met |
| read_peak_current, read_peak_budget | at most 150 and 135 uA | 123.5 uA, ff_cold | met |
| margin_trip_gap | at least 4 kOhm | 9.28 kOhm, ff_cold | met |
| program_current | at least 15 mA | 21.3 mA, ss_cold_hi 85 C | met |
| program_unselected | at most 10 uA | 11.29 uA, ff_cold | **missed**, listed |
| program_lv_stress | at most 1.32 V | 1.3261 V, ss_cold_hi | **unmet**, as at the five corners |
| program_startup | at most 10 uA | 1.38 uA, ss_cold_hi | met |
| tripref_startup | at most 1000 ns | 387 ns, ff_hot_lo (310 ns at ss_bcs) | met |
| tripref_stability | at least 60 deg | 65.1 deg, ss_cold_hi | met |
| program_select_high_fsource | at least 15 mA | 28.3 mA, ff_hot_lo | met |
| program_release_high_fsource | at most 10 uA | 0.004 uA, ff_wcs | met |
| program_fuse_node | at most 80 fF | 73.5 fF, ss_cold_hi | met |
| dvalid_access | at most 8 ns | 7.87 ns, ss_bcs | met |
| dvalid_after_hold | at least 0 ns | 0.091 ns, ff_cold | met |
| dvalid_burst | at least 2 ns | 2.87 ns, ss_bcs | met |
| dvalid_data, read_latched_early | 0 | 0 | met |
| read_rail_excursion | at most 50 mV | 44.0 mV, ss_cold_hi | met |
| vbias_kick | at most 5 mV | 3.80 mV, ss_bcs | met |

The normal trips at the crossings run from 3.50 kOhm (ss_bcs) to
4.72 kOhm (ss_cold_hi), and a burst of sixteen reads moves the normal trip
by one 2 % step at ff_cold and not at all at the other four. The
thin-oxide stress misses at the three crossings with VDD at 1.32 V
(1.3261 V at ss_cold_hi), for the reason given in section 2.

Two cases of this run were met only after the design changed. At ss_bcs
the reference took 1149.5 ns to settle before the down-slew assist
(failure log 8.2), and at ff_cold the read bench's last word drove
234.8 uA through bit 4's fuse in a normal and 286.7 uA in a margin read
before the RWL hold (failure log 8.1). One row stays missed: at ff_cold
the unselected-cell current with FSOURCE at 3.6 V is a steady 11.29 uA
(ileak of the program bench), against 10 uA. The design before the read
path and reference changes gave 11.00 uA there (scratch worktree at
ce45c3b with the same corner), so the miss predates them. Its cause was
not analysed, and it is listed in the pending list.
No block stopped working at a crossing.

`make stepcheck` ran the read bench once more outside CI on the design of
commit 527a07e (2026-12-25). The bench resolves the fuse current spikes
with a pacer, a sine on its own RC node that holds the time step near
4.5 ps while RWL and PRE are both up; elsewhere the step follows the
truncation error up to 5 ns (failure log 6.10). At ss_cold_hi every latch
was set by the read of the opposite pattern (latched_early 0), with an
access of 5.153 ns, a margin access of 7.296 ns, 0 wrong bits, a peak fuse
current of 107.6 uA and a rail excursion of 44.0 mV. With the pacer's
period halved and the largest step cut to a third (1.67 ns), the figures
agreed with the CI run of section 2: peak fuse current 118.46 against
118.44 uA at ff_hot and 103.81 against 103.79 uA at tt (0.02 %), access
4.745 ns in both at ff_hot and 5.197 against 5.194 ns at tt, RD to DVALID
7.495 ns in both at tt, and the rail excursion 41.05 and 36.69 mV against
41.05 and 36.68 mV. The runs differ only in the read driver's rails, which
were widened after the CI run.

## 5 Model and sequencer

`rtl/sorfuse_model.sv` is a timed real-number model of the macro. It runs
the sequencer RTL, integrates each bitline on its load and fuse currents,
and resolves each bit at the sense threshold. The `model` bench fits its
parameters at each corner to block runs of the extracted row, its drivers
and the synthesised sequencer, then compares the sense delay with the
transistor macro for fuses of 8, 15 and 50 kOhm (0 to 6.89 % over the
fifteen comparisons of the five corners, CI run of section 2).
In most comparisons the last DOUT is a zero bit, whose delay is set by the
drivers and the latch, so the bitline equations are tested mainly by the
8 kOhm case at ss_cold. Its scope is given in the datasheet, section 8.

The sequencer's testbench (`bench/seq_bench.sv`) runs five model instances
through 36 reads in both modes, bursts, handshakes, PGM and RD in both
orders, RST_N in a read and in programming, and TM_EN changed mid-read,
with 71,753 checks. The reset test (`bench/seq_reset.sv`) starts from
unknown registers on the RTL and on the gate netlist. `scripts/seq_flow.tcl`
takes `rtl/sorfuse_seq.sv` through the stock flow at 500 MHz and times the
routed block at the slow and fast corners with a 5 % derate.

## 6 Layout

The read row is drawn by `scripts/rdrow_layout.tcl` in Magic at a 9.6 um
pitch: twelve slots for the eight columns, the replica, the row end and a
dummy end on each side. Every load unit is drawn in one orientation, and
dummy load units fill the load stacks of the ends and the replica. The row
is 115.2 um by 47.2 um, 5440 um2 (signoff, CI run of section 2). Each column
holds its sense output and the node below its enable NMOS at VSS through
a 1u and a 0.3u NMOS gated by SAENB, off only while the sense enable is
on, and the replica carries off copies of both.

![read row layout](doc/rdrow_layout.png)

The trip reference is drawn by `scripts/tripref_layout.tcl`: the 15.8 kOhm
rppd reference in four equal segments side by side with a dummy segment at
each end, the amplifier's input pair and mirror each split in two halves
placed ABBA between end dummies, and VBIAS on Metal4 over the two rails,
away from the enable lines in the channel, into the top plates of two
6 pF cap_cmim units (the kit's area rule caps one unit at 75 um a side).
Every N+ area lies within 20 um of a substrate tie
(`scripts/layout_rules.tcl`, run by `make test`). It is judged alone by
`signoff/sorfuse_tripref.toml`: DRC, LVS, and the loop's phase margin on
the extracted block with the extracted row on its bias line at tt, ss_cold
and ff_hot. The down-slew detector and its 4u thick-oxide pull-down
stand at the right end of the device rows. The block is 195.9 um by
65.9 um, 12911 um2 (signoff).

![trip reference layout](doc/tripref_layout.png)

The FSOURCE detector is drawn by `scripts/sorfuse_fsdet_layout.tcl`: the
two thin-oxide PMOS in the N-well under the VDD rail, and the thick-oxide
sense NMOS, wholly inside the thick-oxide marker, beside the output NMOS
over the VSS rail. FSOURCE comes in on Metal3, which no other net of the
cell uses, to the sense NMOS's gate contact on the side away from the
thin-oxide nets. It is judged alone by `signoff/sorfuse_fsdet.toml`: DRC,
LVS and its trip on a 1 V/us FSOURCE ramp at the five corners, which must
lie between 0.3 V (reads run with FSOURCE at 0 V) and 1.5 V (reads are
held off well before FSOURCE less the read NMOS's threshold, 0.525 V at
ff_hot, can put 1.32 V on a thin-oxide gate). The extracted detector trips
at 0.678 V (fs_hot) to 0.858 V (sf_cold) on the rise and 15 mV lower on
the fall (CI run at a666b25). The cell
is 8.40 um by 5.15 um, 43.3 um2.

![FSOURCE detector layout](doc/sorfuse_fsdet_layout.png)

The read driver is drawn by `scripts/sorfuse_rddrv_layout.tcl` as one row
of NMOS and one row of PMOS on a shared Metal2 channel, each column
holding one NMOS and one PMOS on the same x. The RWL and sense-enable
output stages sit at the right edge, where the read row's pins are, and
RWL, PRE, SAEN, SAENB, LDNB and LDMB leave on Metal2 at the heights of
those pins. The SAEN and SAENB stages and their first stages stand side by
side in one orientation. The 48u RWL hold stands alone in its column,
beside its gate logic. The Metal1 rails are 3.5 um wide for the driver's
largest edge current, 3.4 mA from VDD at ff_hot while the hold supplies
the programmed columns' gate charge (CI run at a666b25, where the rails
were still 3 um; widened after it), against the process specification's
1 mA per um for wide Metal1. Its configuration,
`signoff/sorfuse_rddrv.toml`, reads 200 ohm and 8 kOhm fuses through the
extracted driver, row and trip reference with 0 wrong bits at tt, ss_cold
and ff_hot, and RWLEN reaches the last DOUT in 2.85, 3.49 and 2.57 ns
(CI run at a666b25). The cell is 67.26 um by 40.31 um, 2711 um2.

![read driver layout](doc/sorfuse_rddrv_layout.png)

The program driver is drawn by `scripts/sorfuse_pgdrv_layout.tcl` at the
read row's 9.6 um pitch, so that the eight drivers stand under their
columns with FN on Metal2 at the x of the row's FN pin. The 100 um
program NMOS is folded in 20 fingers of 5 um with shared drains, stacked
up the cell. The program current leaves the sources through Via2 to Via4
along every source stripe, a Metal5 plate, 138 TopVia1 cuts and a
TopMetal1 plate across the cell, and enters through a 2.5 um TopMetal1
FSOURCE bus, inside the current densities of the SG13G2 Process
Specification (section 2.15, 15 mA per um of TopMetal1, 1.4 mA a TopVia1,
0.4 mA a via) at the 30 mA of FSOURCE at 3.6 V. FN is a 1 um Metal2
spine, about 1 ohm in series with the fuse. Its single program pulse is
15 times the specification's 11-year average for Metal2, which is not a
pulse rating; the width was kept because every fF on FN adds
unselected-cell current. SEL never runs beside SELB, whose coupling pushed
the thin-oxide nodes past VDD in the first drawing (failure log 7.4). On the extracted
leaf its configuration, `signoff/sorfuse_pgdrv.toml`, gives a program
current of 21.3 to 25.3 mA into a 100 ohm fuse with FSOURCE at 3.0 V (at
least 15 mA, lowest at ss_cold and 85 C) and an unselected-cell current of
5.30 to 8.87 uA with FSOURCE at 3.6 V (at most 10 uA, highest at sf_cold),
and FN holds 71.1 to 74.1 fF against the plan's 80 fF (CI run at
a666b25). The cell is 9.6 um by 64.9 um, 623 um2.

![program driver layout](doc/sorfuse_pgdrv_layout.png)

## 7 Use

The project needs `signoff`, the sign-off command installed on this
machine, beside ngspice, xschem, yosys, Magic, Netgen, KLayout, Icarus
Verilog, OpenROAD with its flow scripts in `$FLOW_HOME`, and tclsh, with the
IHP SG13G2 kit in `$PDK_ROOT`. `make plots` also needs gnuplot. Only a run
whose last line is SIGNOFF PASS is signed off.

| Command          | Does |
|------------------|------|
| `make`           | builds the leaf netlists, the sequencer netlist, the layouts and their merged extractions, and runs the function bench at tt |
| `make test`      | runs the project's own tests and the layout rule measurement, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |
| `make layout`    | draws every leaf (read row, trip reference, read driver, FSOURCE detector, program driver) into `build/layout/` |
| `make picture`   | renders the layout pictures in `doc/` from the drawn leaves |
| `make mc`        | the mismatch sweep of section 3, outside CI |
| `make crossings` | the corner crossings of section 4, outside CI |
| `make stepcheck` | the read bench at ss_cold_hi, and at tt and ff_hot with its largest time step cut to a third and its pacer period halved (section 4), outside CI |
| `make flow`      | the sequencer through the stock OpenROAD flow into `build/flow/` |
| `make plots`     | the datasheet plots, from the last `make test` and `make mc` |

`.ci/run` installs what is missing and calls `make test`. Everything built
goes under `build/`.

## 8 Documents

- `doc/datasheet.rst`: the macro's datasheet, with its plots.
- `doc/design_review.rst`: review findings and the runs that cover them.
- `doc/failures.rst`: design failures met on the way, with cause and fix.
- `signoff/pending`: every row not met and every part not built yet.
