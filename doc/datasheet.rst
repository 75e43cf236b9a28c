.. ==========================================================================
.. datasheet.rst    sorfuse 8-bit eFuse OTP macro datasheet
.. ==========================================================================

================================
sorfuse 8-bit eFuse OTP macro
================================

1 Description
=============

sorfuse is an 8-bit one-time-programmable macro on IHP SG13G2. It holds the
bias and reference trims of a 2.4 GHz transceiver and hands them over
within 8 ns of a read request. Each bit is a silicided-poly fuse (rsil)
with a thick-oxide program NMOS and a thick-oxide read NMOS, so no
thin-oxide device ever meets FSOURCE. An unprogrammed fuse measures 100 to
200 ohm and a programmed fuse 8 kOhm or more.

The fuses are read through switched PMOS loads whose common bias, VBIAS,
comes from a tracking trip reference. A replica column, drawn among the
eight columns, holds its own bitline at the threshold of its sense
inverter with a 15.8 kOhm rppd resistor in place of the fuse, so every
column trips near a quarter of that resistance at any corner. A margin
read uses a weaker load and trips about four times higher. Each sense
inverter is clocked and skewed low, and feeds a negative-level latch.

The read sequencer and the program select are synthesised from
SystemVerilog to the kit's standard cells. The macro runs from one VDD of
1.08 to 1.32 V over -40 to 85 C with a 500 MHz clock, and programs from
FSOURCE at 3.0 to 3.6 V.

2 Block diagram
===============

The blocks and their connections are shown below.

::

                CLK RST_N RD TM_EN PGM A[2:0]
                           |
                   +---------------+   SEL[7:0]   +--------------------------+
                   |  sorfuse_seq  |------------->| 8 x fuse bit             |
                   |  (std cells)  |              |   rsil fuse, FSOURCE-FN  |<-- FSOURCE
                   +---------------+              |   sorfuse_pgdrv (hv)     |
          RWLEN PREN SAE MRG DONE |               +--------------------------+
                   +---------------+                         | FN[7:0]
      FSHI ------->| sorfuse_rddrv |  RWL PRE SAEN  +--------------------------+
     (fsdet)       |               |--------------->| sorfuse_rdrow (drawn)    |--> DOUT[7:0]
    DVALID <-------|               |  SAENB LDNB    |   8 x sorfuse_rdcol      |
                   +---------------+  LDMB  <-SAED--|   sorfuse_rdrep (replica)|
          EN  +-----------------+  VBIAS ENB ENH    |   sorfuse_rdend          |
         ---->| sorfuse_tripref |<--------------->  +--------------------------+
              +-----------------+  RBL RSO RFN

The blocks are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 18 18 64

   * - Block
     - Form
     - Contents
   * - sorfuse_seq
     - SystemVerilog
     - read sequencer and program select registers
   * - sorfuse_rddrv
     - xschem leaf, drawn in Magic
     - RWL, PRE, sense enable and load switch drivers, RWL hold, DVALID
       gate, 67.26 um by 40.31 um
   * - sorfuse_tripref
     - xschem leaf, drawn in Magic
     - reference resistor, threshold copy, error amplifier, 12 pF VBIAS
       capacitor, slew assists and start-up lift, power-down
   * - sorfuse_rdrow
     - drawn in Magic
     - eight sorfuse_rdcol columns, the sorfuse_rdrep replica and the
       sorfuse_rdend SAEN return, 115.2 um by 47.2 um
   * - sorfuse_pgdrv
     - xschem leaf, drawn in Magic
     - FSOURCE-domain level shifter, buffer and 100 um program NMOS,
       9.6 um by 64.9 um
   * - sorfuse_fsdet
     - xschem leaf, drawn in Magic
     - FSOURCE detector that holds reads off while FSOURCE is up,
       8.40 um by 5.15 um

3 Ports
=======

The ports are listed in the table below. Inputs other than FSOURCE are
VDD-level CMOS inputs, sampled on the rising edge of CLK unless noted.

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - Port
     - Direction
     - Function
   * - CLK
     - in
     - 500 MHz clock
   * - RST_N
     - in
     - asynchronous reset, low active; clears the sequencer and every
       select
   * - EN
     - in
     - enables the trip reference; reads need EN high for 1 us first
   * - RD
     - in
     - read request; held high, reads follow back to back
   * - TM_EN
     - in
     - margin read when high at the edge that samples RD
   * - PGM
     - in
     - program request for the bit at A
   * - A[2:0]
     - in
     - bit address for programming
   * - DOUT[7:0]
     - out
     - read data, held by the latches between reads
   * - DVALID
     - out
     - high while DOUT holds the result of the last read
   * - FSOURCE
     - supply
     - program supply, 3.0 to 3.6 V while programming, 0 V otherwise
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V core supply and ground

4 Operation
===========

4.1 Power-up and EN
-------------------

VDD must be up with FSOURCE at 0 V and RST_N low. EN then starts the trip
reference, which settles within 1 us (start-up row below, 613 ns at worst).
A read started earlier returns no valid data. With EN already high while
VDD ramps over 1 us, the reference starts by itself and settles within
875 ns of VDD being up (ss_cold). After a faster VDD ramp it takes longer,
more than 1 us at ss_cold. With EN low the trip reference alone draws
0.083 to 0.142 uA (tripref bench). The whole macro draws more, several
times that at the fast hot corner.

4.2 Normal read
---------------

RD is sampled on a rising edge of CLK. The sequencer then raises RWL, which
connects each fuse to its bitline through the read NMOS, releases the
precharge, and switches on the normal loads. An unprogrammed fuse holds its
bitline near VSS, while a programmed fuse lets it rise past the sense
threshold. The sense inverters are enabled for the last part of the
window, and the latches hold their result when SAEN falls. PRE then
returns before RWL falls, so the bitlines are clamped when the read NMOS
turns off. A hold PMOS keeps RWL at VDD while PRE returns. DVALID rises
once SAEN has fallen at the far end of the row, at most 7.89 ns after RD,
and stays high until the next read's latches open.
A normal read takes three clock cycles; with RD held high, reads follow
every three cycles and DVALID rises after each.

The waveforms of one normal read at tt are shown below (extracted row,
``make plots``). Traces are offset by 1.5 V steps from DVALID at the bottom
to RD at the top, and the bitlines of an 8 kOhm and a 100 ohm bit are
drawn at their own level.

.. image:: read_waves.png

4.3 Margin read
---------------

With TM_EN high at the sampling edge the read takes five cycles and uses
the margin loads, a third of the normal load current. A margin read trips
at 12.0 kOhm or more, so a fuse that reads 1 in both modes is at least
that far programmed. A change of TM_EN during a read takes effect at the
next read.

4.4 Programming
---------------

FSOURCE is raised to 3.0 to 3.6 V with RD low, then PGM is raised with A
set. The select of that bit rises one idle clock later and stays high
while PGM is high. The program NMOS then passes at least 21 mA into a
100 ohm fuse. PGM falls before FSOURCE is lowered to 0 V. A select never
rises during a read: PGM raised in a read waits until RWL has fallen, and
RD is ignored while PGM is high.

4.5 Special cases
-----------------

The behaviour outside the normal sequences is as follows.

- RST_N low during a read returns PRE within 0.69 ns and takes RWL low
  within 1.80 ns.
- EN taken low during a read lets that read finish with the right data,
  since VBIAS moves only slowly on its 12 pF. The next read is invalid
  until EN has been high for 1 us.
- While FSOURCE is above 0.68 to 0.86 V, the detector holds RWL and the
  loads off, so a read returns zeros. Reads need FSOURCE at 0 V.

5 Electrical characteristics
============================

The table below gives every row of the specification and the project's
own rows with its limit, the figure at tt and the worst figure over tt,
ss_cold, ff_hot, sf_cold and fs_hot. The corners are listed in section 5.1.
All figures come from the CI run listed in section 9. Every analog leaf
is an extracted layout (capacitance only), with the kit's standard cells
and the fuse model aside, and the logic rows come from the model, Icarus
or the stock flow.

.. list-table::
   :header-rows: 1
   :widths: 30 14 12 18 10 16

   * - Row
     - Limit
     - tt
     - Worst, corner
     - Source
     - Status
   * - Read access, RD to all DOUT (access_time)
     - at most 8 ns
     - 5.19 ns
     - 6.07 ns, ss_cold
     - extracted
     - met; the 6 ns stretch missed by 0.07 ns
   * - Peak current through a 100 ohm fuse (read_peak_current)
     - at most 150 uA
     - 103.8 uA
     - 118.4 uA, ff_hot
     - extracted
     - met
   * - Normal read with mismatch, 10 samples (normal_read)
     - 0 wrong bits
     - 0
     - 0
     - extracted
     - met
   * - Margin trip less normal trip (margin_trip_gap)
     - at least 4 kOhm
     - 12.28 kOhm
     - 9.17 kOhm, ff_hot
     - extracted
     - met
   * - Energy of one 8-bit read (read_energy)
     - at most 12 pJ
     - 10.01 pJ
     - tt only
     - extracted
     - met
   * - Program current, FSOURCE 3.0 V (program_current)
     - at least 15 mA
     - 22.1 mA (85 C)
     - 21.3 mA, ss_cold 85 C
     - extracted
     - met
   * - Unselected cell current, FSOURCE 3.6 V (program_unselected)
     - at most 10 uA
     - 6.97 uA
     - 8.78 uA, sf_cold
     - extracted
     - met
   * - Thin-oxide stress, FSOURCE 3.6 V (program_lv_stress)
     - at most 1.32 V
     - 1.204 V
     - 1.3246 V, sf_cold
     - extracted
     - unmet, out of reach
   * - Cell current while FSOURCE ramps (program_startup)
     - at most 10 uA
     - 1.37 uA
     - 1.37 uA, ss_cold
     - extracted
     - met
   * - Reference start-up (tripref_startup)
     - at most 1000 ns
     - 66 ns
     - 613 ns, fs_hot
     - extracted
     - met
   * - Reference loop phase margin (tripref_stability)
     - at least 60 deg
     - 83.9 deg
     - 61.6 deg, sf_cold
     - extracted
     - met
   * - Model against transistors, sense delay (model_sense_delay)
     - at most 15 %
     - 2.12 %
     - 6.89 %, ss_cold
     - model
     - met
   * - Sequencer testbench failures (sequencer_bench)
     - 0
     - 0
     - tt only
     - model
     - met
   * - Unknown outputs after reset (sequencer_reset)
     - 0
     - 0
     - tt only
     - Icarus
     - met
   * - Routing violations (sequencer_routing)
     - 0
     - 0
     - one run
     - flow
     - met
   * - Setup and hold slack, slow and fast, 5 % derate
     - at least 0 ns
     - setup 0.015 and 0.444 ns, hold 0.106 and 0.044 ns
     - 0.015 ns, setup slow
     - flow
     - met
   * - Capacitance on the fuse node, plan's budget (program_fuse_node)
     - at most 80 fF
     - 72.4 fF
     - 73.0 fF, sf_cold
     - extracted
     - met
   * - RD to DVALID (dvalid_access)
     - at most 8 ns
     - 7.50 ns
     - 7.89 ns, ss_cold
     - extracted
     - met
   * - DVALID after SAEN at the far end (dvalid_after_hold)
     - at least 0 ns
     - 0.141 ns
     - 0.094 ns, ff_hot
     - extracted
     - met
   * - DVALID high between reads, RD held (dvalid_burst)
     - at least 2 ns
     - 2.91 ns
     - 2.85 ns, ss_cold
     - extracted
     - met
   * - Peak fuse current in a burst and a margin read (read_peak_budget)
     - at most 135 uA
     - 103.8 uA
     - 118.4 uA, ff_hot
     - extracted
     - met
   * - RST_N in a read: PRE on, RWL low (modes_reset_*)
     - at most 2 ns
     - 0.44 and 1.16 ns
     - 0.69 and 1.80 ns, ss_cold
     - extracted
     - met
   * - VDD ramped over 1 us, EN high (modes_vdd_ramp)
     - at most 1000 ns
     - 269 ns
     - 877 ns, ss_cold
     - extracted
     - met
   * - Latches already at the data when the measured reads start (read_latched_early)
     - 0
     - 0
     - 0
     - extracted
     - met
   * - Read-path node past VDD or VSS in reads of both modes (read_rail_excursion)
     - at most 50 mV
     - 36.7 mV
     - 47.2 mV, sf_cold
     - extracted
     - met
   * - VBIAS moved by a burst of eight reads (vbias_kick)
     - at most 5 mV
     - 2.83 mV
     - 4.12 mV, ff_hot
     - extracted
     - met
   * - Thin-oxide stress in a read with FSOURCE at 3.6 V (modes_fsource_read)
     - at most 1.32 V
     - 1.22 V
     - 1.36 V, sf_cold
     - extracted
     - unmet at sf_cold and ff_hot, out of reach after three attempts

The bursts, the TM_EN change, PGM during a read and the data at each
DVALID rise show no wrong bit at any corner. Other figures of the same run
are given below.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Figure
     - tt
     - Range over the corners
   * - Margin read access
     - 6.95 ns
     - 6.21 to 8.41 ns
   * - Supply current, EN high and idle (reference, replica and row)
     - 49.1 uA
     - 17.9 to 105.7 uA
   * - Supply current, EN low (trip reference alone)
     - 0.095 uA
     - 0.084 to 0.144 uA
   * - Normal trip resistance
     - 4.17 kOhm
     - 3.72 to 4.50 kOhm
   * - Margin trip resistance
     - 16.44 kOhm
     - 12.89 to 22.67 kOhm
   * - Normal trip after sixteen reads, against the first read's
     - +2 %
     - +2 % (one step) at every corner

The trip resistances over the corners of the earlier CI run at 7d3d5b8
are plotted below, with a quarter of the reference resistor, the static
trip that the loop aims at; the plot was not rerun for this revision.

.. image:: trip_corners.png

5.1 Corners
-----------

The five corners are listed below. The resistor and capacitor models
follow the MOS corner as worst and best cases.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - MOS
     - VDD
     - Temperature
     - Passives
   * - tt
     - tt
     - 1.20 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.08 V
     - -40 C
     - wcs
   * - ff_hot
     - ff
     - 1.32 V
     - 85 C
     - bcs
   * - sf_cold
     - sf
     - 1.32 V
     - -40 C
     - typical
   * - fs_hot
     - fs
     - 1.08 V
     - 85 C
     - typical

6 Margins
=========

6.1 Mismatch
------------

``make mc`` ran 100 mismatch samples of every column's trip at ss_cold and
ff_hot on 2026-12-24, on the design before the start-up lift and the read
inhibit. The statistics of the 800 column trips at each corner are given
below, with the margins in sigma of the normal trip.

.. list-table::
   :header-rows: 1
   :widths: 16 17 17 16 16 18

   * - Corner
     - Normal mean
     - Normal sigma
     - To 8 kOhm
     - To 200 ohm
     - Margin mean
   * - ss_cold
     - 5.170 kOhm
     - 0.174 kOhm
     - 16.3
     - 28.6
     - 22.63 kOhm
   * - ff_hot
     - 3.517 kOhm
     - 0.082 kOhm
     - 54.6
     - 40.4
     - 11.73 kOhm

Every sample met both rows. The spread comes from the path that all
columns share, since the columns of one sample mostly end on the same
trip. The bench drives the read drivers from its own timed sources and
trips 0.32 kOhm higher at ss_cold than the trip bench, and it found the
normal trip to 47 ohm only. The histogram is shown below.

.. image:: mc_trips.png

6.2 Corner crossings
--------------------

``make crossings`` ran the reference, read, trip and program benches at
ss_cold at 1.32 V, ff_hot at 1.08 V, ff with wcs passives at 1.32 V and
85 C, ss with bcs passives at 1.08 V and -40 C, and ff with bcs passives
at 1.32 V and -40 C (design of commit 527a07e). The reference settled
within 387 ns at every crossing, 310 ns with ss and bcs passives, and the
peak fuse current was 123.5 uA at most, with ff at -40 C. Every row held
except two. The thin-oxide stress while programming misses by up to 6 mV
at the three crossings with VDD at 1.32 V, and with ff at 1.32 V and
-40 C an unselected cell carries a steady 11.29 uA against 10 uA, a miss
that predates this revision and is listed. The worst access was 6.08 ns
and the smallest trip gap 9.28 kOhm.

7 Layout
========

The read row is drawn by ``scripts/rdrow_layout.tcl`` in Magic at a
9.6 um pitch, with the eight columns, the replica between columns 3 and 4,
the row end and a dummy end on each side. Every load unit is drawn in one
orientation, and dummy load units fill the load stacks of the ends and the
replica. Each column holds the sense output and the node below its
enable NMOS at VSS through a 1u and a 0.3u NMOS gated by SAENB, off only
while the sense enable is on, and the replica carries off copies of both.
The row measures 115.2 um by 47.2 um
(5440 um2), passes the kit's KLayout DRC with no error and matches its
schematic in Netgen.

.. image:: rdrow_layout.png

The trip reference is drawn by ``scripts/tripref_layout.tcl``: the
15.8 kOhm rppd reference in four equal segments side by side with a dummy
at each end, the amplifier's input pair and mirror split in halves placed
ABBA between end dummies, VBIAS on Metal4 over the two rails into two
6 pF cap_cmim units, the down-slew detector and its thick-oxide pull-down
at the right end of the rows, and every N+ area within 20 um of a
substrate tie. It measures 195.9 um by 65.9 um (12911 um2), passes the
kit's KLayout DRC
with no error and matches its schematic in Netgen; its loop keeps at least
60 degrees of phase margin on its extraction with the extracted row as
load (configuration sorfuse_tripref).

.. image:: tripref_layout.png

The FSOURCE detector is drawn by ``scripts/sorfuse_fsdet_layout.tcl``. Its
thick-oxide sense NMOS lies wholly inside the thick-oxide marker, and
FSOURCE reaches its gate on Metal3, which no thin-oxide net of the cell
uses. The extracted detector trips at 0.678 V (fs_hot) to 0.858 V
(sf_cold) of a rising FSOURCE and about 15 mV lower on the fall, inside
the 0.3 V to 1.5 V that its own configuration (sorfuse_fsdet) allows. The
cell measures 8.40 um by 5.15 um (43.3 um2) and passes DRC and LVS.

.. image:: sorfuse_fsdet_layout.png

The read driver is drawn by ``scripts/sorfuse_rddrv_layout.tcl`` with its
RWL and sense-enable output stages at the edge that faces the read row,
whose control lines leave on Metal2 at the heights of the row's pins, and
its 48u RWL hold beside them. Its 3.5 um rails carry its largest edge
current, 3.4 mA from VDD at ff_hot while the hold supplies the programmed
columns' gate charge, within the process specification's 1 mA per um of
wide Metal1 (the CI run of section 9 had 3 um rails, widened after it).
Its configuration (sorfuse_rddrv) reads 200 ohm and 8 kOhm fuses through
the extracted driver, row and trip reference with 0 wrong bits at tt,
ss_cold and ff_hot, and RWLEN reaches the last DOUT in 2.85, 3.49 and
2.57 ns. The cell measures 67.26 um by 40.31 um (2711 um2).

.. image:: sorfuse_rddrv_layout.png

The program driver is drawn by ``scripts/sorfuse_pgdrv_layout.tcl`` at the
row's 9.6 um pitch, with the 100 um program NMOS folded in 20 fingers with
shared drains. The program current, 30 mA with FSOURCE at 3.6 V, enters on
a TopMetal1 bus and leaves through stacked vias and a TopMetal1 plate,
inside the current densities of the SG13G2 Process Specification
(section 2.15). FN is a 1 um Metal2 spine, kept narrow because every fF on
FN adds unselected-cell current. On the extracted leaf (configuration
sorfuse_pgdrv) the program current into a 100 ohm fuse is 21.3 to 25.3 mA
with FSOURCE at 3.0 V (at least 15 mA, lowest at ss_cold and 85 C), the
unselected-cell current 5.30 to 8.87 uA with FSOURCE at 3.6 V (at most
10 uA, highest at sf_cold), and FN holds 71.1 to 74.1 fF against the
plan's 80 fF (CI run at a666b25). The cell measures 9.6 um by 64.9 um
(623 um2).

.. image:: sorfuse_pgdrv_layout.png

8 Model
=======

``rtl/sorfuse_model.sv`` is a timed real-number SystemVerilog model of the
macro with its ports and the eight fuse resistances as parameters. It runs
the sequencer RTL itself. Each bitline is integrated in 5 ps steps: the
load current, a tanh of the headroom to VDD, charges the bitline and fuse
node capacitance, less the current into the fuse through a fitted read
NMOS. A bit resolves when its bitline crosses the sense threshold, and
DOUT follows after the measured sense and latch delays. A select with
FSOURCE at 3.0 V or more blows its fuse once the blow charge has passed.

At each corner the model bench fits these parameters to block runs of the
extracted row with its drivers and reference and of the synthesised
sequencer, then compares the sense delay, RWL rise to the last DOUT, with
the transistor macro for fuses of 8, 15 and 50 kOhm, none of which is used
in a fit. The agreement is given in section 5.

The model leaves out noise, mismatch, supply ripple, the coupling spikes
on the fuse nodes and the loop dynamics of the trip reference (VBIAS is
valid 1 us after EN). The margin read was not compared with the
transistors. In most comparisons the last DOUT is a zero bit, whose delay
is set by the drivers and the latch, so the bitline equations are tested
mainly by the 8 kOhm case at ss_cold.

9 Sign-off status
=================

All figures above come from the CI script run in a fresh clone with an
empty HOME (``signoff run`` on ``signoff/sorfuse.toml`` and on the five
leaf configurations, ``sorfuse_rdrow``, ``sorfuse_tripref``,
``sorfuse_rddrv``, ``sorfuse_fsdet`` and ``sorfuse_pgdrv``), on 2026-12-25
at commit a666b25 (1424 s for the whole script on 8 cores), with every
leaf drawn and extracted. Every leaf configuration ended SIGNOFF PASS, and
the macro's ended SIGNOFF OPEN with two rows unmet, both out of reach and
listed in ``signoff/pending``. The thin-oxide stress while programming
misses by 5 mV at the corners with VDD at 1.32 V, where every switching
CMOS output overshoots its rail. The stress in a read with FSOURCE at
3.6 V is met at tt, ss_cold and fs_hot and misses by 38 mV at sf_cold and
25 mV at ff_hot, where VDD is 1.32 V and SAEN and the sense outputs pass
VDD at the start of SAEN's fall.
