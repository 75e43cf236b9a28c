.. ==========================================================================
.. design_review.rst    review findings and the runs that cover them
.. ==========================================================================

=====================
sorfuse design review
=====================

1 Findings on the plan
======================

The plan was reviewed before any circuit was drawn, by working concrete
cases through it by hand. Twelve findings came out of that round, and the
plan was changed for each. The table below gives each finding with the run
that now covers it and what that run showed. Figures come from
``signoff run signoff/sorfuse.toml`` in one run of the CI script in a
fresh clone on 2026-12-24 at commit 7d3d5b8, with the read row extracted from its layout
and every other block as schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 24 14 24

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - DR-1
     - The replica read NMOS sat on RWL, so the reference lost its pull-down
       between reads and recovered during the develop window.
     - high
     - The replica read NMOS has its own gate level, high while EN is high.
     - read bench, VBIAS probed
     - VBIAS stays settled between reads. The load switching still kicks it
       during a read (DR-2).
   * - DR-2
     - Switching the load gates from VDD onto VBIAS dumped about 0.7 pC on
       VBIAS at the start of every read.
     - high
     - The load gates sit on VBIAS permanently and each load has a PMOS
       switch in its drain.
     - read bench, vbias_step; tripref bench, vbias_kick
     - The gate step is gone. The drain switches still kick VBIAS at their
       edges by 7.0 to 14.2 mV over the corners (tripref bench, a burst of
       reads, CI run at 7d3d5b8); now 2.69 to 4.17 mV against the own row
       vbias_kick (section 4, R9-3).
   * - DR-3
     - A loop restarted at every read could not settle in 2 ns and keep
       60 degrees of phase margin at every corner.
     - high
     - The reference runs continuously while EN is high, with its dominant
       pole on a 6 pF MIM capacitor.
     - tripref bench, rows tripref_stability and tripref_startup
     - 85.2 degrees and 167 ns at tt, 66.1 degrees (sf_cold) and 831 ns
       (fs_hot) at worst (CI run at 7d3d5b8). With 12 pF and RSH at 50
       kOhm (section 4): 84.3 degrees and 174 ns at tt, 63.0 degrees
       (sf_cold) and 841 ns (fs_hot) at worst.
   * - DR-4
     - At ss_cold an 8 kOhm bitline crossed the threshold after the latch
       held.
     - high
     - Develop window of 4 ns (normal) and 8 ns (margin); program NMOS
       folded at 100 um; fuse node under 80 fF.
     - read_mc bench, bl_margin; trip bench
     - The normal trip lands at 3.61 to 4.83 kOhm (highest at ss_cold) and
       8 kOhm reads 1 in every mismatch sample at every corner.
   * - DR-5
     - A 0.45 um read NMOS took the full FSOURCE in unselected cells.
     - high
     - Read NMOS is sg13_hv at 27u/0.6u.
     - program bench, largest V_DS and V_DG of hv devices shorter than
       0.6 um
     - Only the hv PMOS of the level shifter and buffer are shorter than
       0.6 um, at the 0.5 um PMOS minimum, and none sits on a fuse node.
       They see up to 3.61 V V_DS and 3.79 V V_DG at FSOURCE 3.6 V, the
       gate figure during switching (signoff run, program, schematic).
       No row bounds it.
   * - DR-6
     - DOUT came out inverted.
     - high
     - Inverting DOUT buffer after the latch.
     - function bench, 0xA5 in both modes
     - 0 errors at tt.
   * - DR-7
     - Select registers left unknown at power-up could select a cell while
       FSOURCE ramps.
     - high
     - Asynchronous reset of the PGM and A registers, every select gated
       by RST_N.
     - program bench, i_startup; function bench ramps FSOURCE with RST_N
       low
     - At most 1.31 uA (ss_cold) against the 10 uA limit.
   * - DR-8
     - Releasing PRE before RWL is up lets the bitline float up and then
       discharge through the fuse.
     - medium
     - PRE is released only once RWL is up, and now also returns before
       RWL falls (failure log 1.1).
     - read bench, i_peak
     - 102.3 uA at tt, 124.1 uA at ff_hot (RV-3).
   * - DR-9
     - A 2% column mismatch budget was tighter than the read NMOS allows.
     - low
     - Budget of 3% sigma, window for 4.5 sigma.
     - read_mc bench, 10 samples per corner, bl_margin
     - 0 wrong bits in 10 samples at every corner. The smallest bitline
       margin at the hold instant was 296 mV (fs_hot).
   * - DR-10
     - An OTA with inputs near 0.43 V at VDD 1.08 V has no common-mode room.
     - medium
     - The replica sense inverter is the first stage, followed by a
       pseudo-differential pair with no tail device.
     - tripref bench at ss_cold
     - 85.8 degrees and 283 ns at ss_cold.
   * - DR-11
     - CI holds 30 minutes only if the program pulses stay short.
     - medium
     - The fuse model blows after 1.5 nC above 1 mA, about 100 ns at 15 mA.
       The function bench programs four bits with 150 ns pulses and runs
       the clock only where the sequencer works.
     - CI duration, printed by the CI script
     - 1716 s for the whole CI script on 8 cores.
   * - DR-12
     - Programming current is lowest in a slow, hot device.
     - medium
     - program_current runs at -40 and 85 C at every corner.
     - program bench, row program_current
     - At least 21.3 mA (ss_cold, 85 C).

2 Cases from the second review
==============================

A second review of the plan found four more cases. Each held for the plan.
The table gives the run that now covers each and its outcome.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - Case
     - Failing case
     - Fix
     - Run and status
   * - 1
     - At ss, -40 C, VDD 1.08 V and FSOURCE 3.6 V the level shifter's
       pull-down has 0.24 V of overdrive against a PMOS 60% stronger than
       at 3.0 V, and no row switched a cell on and off at 3.6 V.
     - The program bench switches the selected cell on and then off in
       every run. Two rows of the project's configuration hold it at
       FSOURCE 3.6 V at every corner.
     - Already handled by the shifter's sizing, and now covered. The
       program bench prints i_on and i_off: 29.0 mA and 0.0036 uA at tt
       (signoff sim, program, schematic). A plain ngspice run of the bench
       at ss, -40 C, VDD 1.08 V and FSOURCE 3.6 V gave 29.9 mA on and
       4e-6 uA after release, and the shifter still flips at VDD 0.9 V.
   * - 2
     - With FSOURCE removed before PGM, the FSOURCE-domain buffer cannot
       pull the program gate down, and a floating 100 um program NMOS
       leaks in parallel with a programmed fuse during verify reads.
     - An sg13_hv NMOS from each program gate to VSS, driven by the
       inverted VDD-level select.
     - Already handled by the hold NMOS, and now covered. The function
       bench programs bits 0 and 2 with FSOURCE removed first and reads
       them 4 ns after the select falls, and bits 5 and 7 with PGM removed
       first: 0 errors at every corner (signoff run, schematic). A block
       run of the program driver in both orders at five corners left the
       program gate under 0.6 mV 5 ns after the select fell, with under
       22 nA through the program NMOS at 0.5 V (plain ngspice, schematic).
   * - 3
     - Switching eight loads kicks VBIAS, and the loop restores the average
       over a burst, so the trip depends on the read history.
     - A MIM capacitor on VBIAS, and in each column a PMOS MOS
       capacitor on VBIAS for each load, driven from the inverted load
       switch signal, which returns the charge the closing switch takes.
     - Fixed. The trip bench now reads sixteen normal reads back to back
       with the fuses in 2% steps around the trip. Before the fix the trip
       after the burst was 4% above the first read's at tt; with it the two
       agreed within the 2% step at tt and ss_cold with 10 pF. The
       capacitor was later cut to 6 pF for start-up at fs_hot (failure log
       2.8), and the shift after the burst is now one 2% step at sf_cold
       and 0 at the other four corners (CI run). The edge
       kick stays listed under DR-2. Section 4 (R9-3) gives the kick and
       the shift after the revision of 2026-12-25.
   * - 4
     - Only one read column was checked and extracted, not the row of
       eight with its shared lines.
     - The eight columns and their shared RWL, PRE, load switch, sense
       enable and VBIAS lines are one block, sorfuse_rdrow, instanced once
       in the macro. sorfuse_bit holds only the fuse and program driver.
     - Done. The row is drawn (README, section 5), passes DRC and LVS in its own
       configuration, and every macro bench simulates its extraction.

3 Review of the revision after the first circuit
================================================

The first circuit's read waveforms were reviewed at tt, ss_cold and
ff_hot, and five faults came out of that review. The table below gives
each with its fix and the run that now covers it. Figures come from the
sign-off run of the CI script in a fresh clone (``signoff run
signoff/sorfuse.toml``), on the extracted read row with every other block
as schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 14 20

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - RV-1
     - With RD held high a new read started on every last step and cleared
       DVALID on the same edge, so DVALID never rose in a burst.
     - high
     - DONE is set on the falling edge that closes every sense window and
       cleared only when the next window opens.
     - read bench, three reads with RD held high (row dvalid_burst);
       modes bench, four reads (row modes_burst)
     - DVALID high for at least 2.79 ns between reads, and every DOUT right
       at every DVALID rise, at all five corners.
   * - RV-2
     - DVALID came one clock-to-output after the edge that raised SAENb,
       0.3 to 0.4 ns before the latch at the far end of the row held.
     - medium
     - DVALID is gated in the read driver by a return inverter at the far
       end of the row, so it rises only after SAEN has fallen there. SAE
       closes on the clock edge itself and the SAEN drivers are wider, so
       RD to DVALID stays under 8 ns.
     - read bench, rows dvalid_access, dvalid_after_hold and dvalid_data
     - RD to DVALID at most 7.81 ns (ss_cold); DVALID after SAEN by at
       least 0.077 ns (ff_hot).
   * - RV-3
     - A 10 % edge-spike budget needed a 6 ns fall, and the fall had only
       0.6 ns before the next rise in a burst.
     - medium
     - The budget is the peak fuse current, steady current and spikes
       together, at most 135 uA at every corner and in a burst. Each RWL
       edge is shaped in its own predriver, and the precharge NMOS is wider
       so that less of the rise charge reaches the fuse.
     - read bench, three reads with RD held high and a margin read (row
       read_peak_budget); interrupts bench, reset in a read
       (row modes_reset_current)
     - 124.1 uA at ff_hot (122.9 uA at sf_cold for a reset in a read), set by PRE's return at the end of each read,
       which adds about 30 uA to the steady 95 uA (section 2 of the
       README).
   * - RV-4
     - A read starting on either clock edge put the start arbitration on
       half-cycle paths that fail at the slow corner.
     - medium
     - Dropped. RD stays sampled on the rising edge, and the stretch row is
       met through the faster bitline of the lower sense threshold.
     - read bench, rows access_time and access_time_stretch
     - Access at most 5.87 ns (ss_cold), under the 6 ns stretch target at
       every corner. The sequencer meets its timing rows through the stock
       flow (setup slack 0.026 ns at the slow corner).
   * - RV-5
     - A weaker RWL pull-down would raise the FSOURCE-edge kick on RWL.
     - medium
     - The static pull-down is kept, now 3.5u for the reset row (failure
       log 5.3). Only the gate of the final NMOS rises slowly.
     - program bench, row program_lv_stress
     - 1.3222 V at sf_cold, still over 1.32 V. After three recorded attempts
       (failure log 4.1) the largest excursion is the select's own edge
       from its kit AND cell, and the row stays listed as out of reach.

4 Review of the macro as built
==============================

The built macro was reviewed from its netlists and waveforms (findings R9-1
to R9-5), and the plan's fixes were read once more (S9-1 to S9-4). The
table gives each item with the fix and the run that covers it. Figures
come from the CI script in a fresh clone at commit 20aba74 (README,
section 2), on the extracted read row and trip reference and every other
block as schematic, unless another run is named; failure log section 6
gives the way there. S9-4 belonged to the drawing of the program driver;
its row, R9-5 and S9-2 give the figures of the CI run at 836e666, with
every leaf drawn (README, section 2).

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 14 20

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - R9-1
     - The sense output of a column that reads 1 floated when SAEN fell and
       was kicked to -0.34 V at tt in every read.
     - high
     - Enable devices next to SO, 4u each, pass gate balanced the same way,
       replica and threshold copy changed to match (failure log 6.1); SO
       held at VSS by a 1u NMOS on SAENB, off exactly while the clocked
       inverter drives SO, with an off copy in the replica (6.4, 6.5).
     - read bench, own row read_rail_excursion, five corners
     - Fixed: the worst excursion of any read-path node is 29.2 mV at tt and 44.0 mV at sf_cold, against 50 mV. modes_fsource_read is met at tt, ss_cold and fs_hot
       (1.22, 1.11 and 1.10 V; 1.36 V at sf_cold and 1.35 V at ff_hot) and listed as open at sf_cold and ff_hot, where VDD is
       1.32 V.
   * - R9-2
     - SAEN passed VDD by 87 mV and LDNB passed VSS by 76 mV at their
       edges.
     - medium
     - SAEN and SAENB through matched paths (6.1); VSS shield lines between
       SAEN and the X buses and LDNB in the row (6.2); HOLD into the load
       switch NANDs, so the switches open before PRE pulls the bitlines
       down (6.3); the cancel inverters' rails placed beside XB (6.5).
     - read bench, row read_rail_excursion, which takes every node of the
       read path; per-node excursions printed by scratch copies of the
       decks
     - Fixed: no node of the read path passes a rail by more than the
       row's worst figure above.
   * - R9-3
     - The load switch edges kicked VBIAS by 7.0 to 14.2 mV, and the trip
       after a burst moved one step at sf_cold.
     - medium
     - Cancel inverter sized so LDN moves with the load drains (6u/2u),
       cancel capacitor 2.5u/1u, 12 pF on VBIAS (6.6); RSH 50 kOhm for the
       phase margin and MAUR 1.2u for the VDD ramp that followed (6.7,
       6.9); CN held at VSS between reads (6.8).
     - tripref bench, own row vbias_kick, five corners; trip bench,
       trip_shift, five corners
     - Kick met: 2.93 mV at tt, worst 4.17 mV at ff_hot. Trip after a burst: 0 at ss_cold, ff_hot and fs_hot, one 2 % step up at tt and sf_cold, where it was three steps at ss_cold before CN was held (6.8); listed. The margin loads
       still take about 270 fC from VBIAS after a margin read (scratch
       deck, 6.6); no row covers that yet, and it is listed.
   * - R9-4
     - The read bench's latches, set by .ic, flipped in the quiet settling
       at ss_cold_hi and t_access printed 1e9 ns.
     - high
     - The bench fuse takes its resistance from a bench source, and a real
       read of the opposite pattern sets every latch before the measured
       reads (S9-2).
     - read bench, row read_latched_early, five corners; ``make
       stepcheck``: read bench at ss_cold_hi and at tt with the largest
       step cut to a third
     - Fixed: 0 latches early at every corner; at ss_cold_hi a real access
       of 5.057 ns with 0 early latches, and the fine-step run agrees with
       the normal one (README, section 4).
   * - R9-5
     - CI took 1979 s in a fresh clone.
     - medium
     - The configurations run side by side. The set-up read ends after
       six clock pulses instead of ten, the read benches take a 5 ns
       largest step (read_mc 3 ns, failure log 7.6), the macro's benches
       simulate the extractions with parallel fingers joined, and each
       planted fault is aimed at the shortest bench that catches it
       (failure log 6.10).
     - the CI script's own time
     - Fixed: 1503 s in a fresh clone with an empty HOME, with every
       leaf drawn and six configurations.
   * - S9-1
     - A keeper strong enough to hold SO within 50 mV would hold a latched
       1 against the clocked inverter.
     - high
     - No keeper. The SO reset is off exactly while SAEN is high.
     - read bench, rows dvalid_data and read_latched_early; function and
       read_mc benches
     - 0 wrong bits at every corner and in every mismatch sample.
   * - S9-2
     - Capping the step over the 1.2 us settling would cost about 18
       minutes of CI.
     - high
     - Real set-up read through the bench fuse source (R9-4); no step cap.
     - read bench at every corner and at ss_cold_hi; ``make stepcheck``;
       CI time
     - The largest step is 5 ns in CI (3 ns in read_mc); the run with the
       step cut to 1.67 ns agrees within 0.15 % (README, section 4).
   * - S9-3
     - An access measure that skips a DOUT already at its level passes a
       failed set-up.
     - medium
     - The sentinel stays; read_latched_early counts the latches that hold
       the data when the measured read starts.
     - read bench, row read_latched_early
     - 0 at every corner.
   * - S9-4
     - Sizing FN's metal to DC current density would add 20 to 40 fF to
       the fuse node.
     - medium
     - FN is a 1 um Metal2 spine, sized to its own program pulse and not
       to the 11-year current densities of the SG13G2 Process
       Specification (section 2.15), which bind the FSOURCE and VSS paths
       on TopMetal1 and stacked vias. The program bench prints FN's
       capacitance, read NMOS wire included.
     - program bench (c_fn), rows program_unselected and the program
       driver's own configuration
     - Fixed: 71.1 to 74.1 fF on FN against 80 fF, so the program gate
       was not slowed; program_unselected 8.79 uA at sf_cold, against
       8.13 uA on the schematic. The pulse density on FN (30 mA per um) has
       no rating in the process specification and was judged, not checked.

Rows that the issue asked to hold within 5 % of their limits, before (CI
run at 7d3d5b8) and after (CI run at 20aba74), worst corner each:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Row
     - Limit
     - Before
     - After
   * - Read access, RD to all DOUT (access_time)
     - at most 8 ns
     - 5.87 ns, ss_cold
     - 6.11 ns, ss_cold (+3.0 % of the limit)
   * - Peak fuse current (read_peak_current)
     - at most 150 uA
     - 124.1 uA, ff_hot
     - 126.6 uA, ff_hot (+1.7 %)
   * - Trip gap (margin_trip_gap)
     - at least 4 kOhm
     - 8.39 kOhm, ff_hot
     - 8.72 kOhm, ff_hot (more margin)
   * - Highest normal trip (trip bench), against the 8 kOhm that must read 1
     - below 8 kOhm
     - 4.83 kOhm, ss_cold
     - 4.28 kOhm, ss_cold (more margin)
   * - Read energy (read_energy)
     - at most 12 pJ
     - 9.23 pJ, tt
     - 9.68 pJ, tt (+3.75 %)

The 6 ns stretch target of access_time_stretch, met before at 5.87 ns, is
now missed by 0.11 ns at ss_cold (failure log 6.5); a stretch row gates
nothing.

5 Review of the drawn leaves
============================

The three leaves drawn last were read from their layout scripts, their
extractions and their configurations' runs. The items below are what the
drawings leave for the macro's assembly or for a later revision. Figures
come from the CI run at 836e666 unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Finding
     - Severity
     - Disposition
     - Covered by
   * - L-1
     - The read driver's VDD rail (32.16 to 35.16 um) does not line up
       with the read row's (25.22 to 25.72 um), and SAED leaves the row at
       its far end, 115 um from the DVALID gate.
     - medium
     - Left to the assembly, which must add a VDD strap and route SAED
       back; its wire adds to RD to DVALID, which has 0.12 ns of slack
       at ss_cold.
     - not run; the macro's benches join the leaves by netlist
   * - L-2
     - The read driver's 0.26 um Metal1 contact stripes carry edge peaks
       of up to 2.0 mA (MR2N, ff_hot), above IMAXM1 (0.36 mA), a
       lifetime-average rating.
     - low
     - Kept: the peaks last about 0.3 ns a read, and the average current
       is far below the rating.
     - leaf runs of the read driver (scratch, per-device currents)
   * - L-3
     - FN carries the program pulse at about 30 mA per um of Metal2, where
       the process specification gives only 11-year averages (2 mA per
       um).
     - medium
     - Kept at 1 um, because every fF on FN adds unselected-cell current
       (S9-4); each fuse is programmed once. The fuse must land on the
       1 um spine, not on the 0.24 um neck at the cell edge.
     - judged, not checked; no pulse rating exists in the kit
   * - L-4
     - The extraction is capacitance only, so the FN metal (about 1 ohm)
       and the VSS path of the program current carry no resistance in any
       figure.
     - low
     - Listed; the program current has 6 mA of margin at its worst corner.
     - program rows on the extracted driver
   * - L-5
     - In the transistor driver the load switch opens on HOLD, which
       follows RWLEN and SAEN, while the model opens it a delay after PRE.
       Through the drawn driver that delay fell to 0.031 to 0.079 ns and
       was once negative (failure log 7.7).
     - low
     - Mended after the CI run: the model opens its load switches on its
       own hold (RWLEN or SAE), and the bench fits the delay from SAE's
       fall, 0.437 to 0.946 ns (failure log 7.7).
     - model bench, row model_sense_delay (signoff sim, five corners)
   * - L-6
     - A margin read pulls VBIAS 16.7 mV below its settled value at tt as
       the margin loads switch on, against 2.9 mV for a normal read.
     - medium
     - Listed as margin_load_kick; the margin stacks have no cancel
       capacitor yet (failure log 6.6).
     - scratch copy of the tripref deck with MRG high

After the CI run at 836e666 the change since c209429 was read once more:
the new and changed benches (read, read_mc, program, rdrow, the two leaf
decks that were then separate, the FSOURCE detector's deck), the three
leaf configurations, the read driver and FSOURCE detector schematics, the
model's load-switch timing with its bench, scripts/merge_fingers.tcl and
the layout scripts' procedures. What was mended (commits 560ee69, 631481f
and f47fe65): the read driver's and program driver's configurations had
decks that copied the row and program benches line for line, and now use
those benches; FN's capacitance was printed but gated by nothing, and now
has its row at the plan's 80 fF; the model opened its load switches a
delay after PRE, which the drawn driver had made a difference of two
paths near zero, and now opens them on hold as the driver does (L-5); the
detector's output inverter had no reason beside its sizes; and the kit
transistor, stripe and channel-run procedures, written out in three and
four layout scripts, are written once in magic_draw.tcl, with every
drawn layout compared equal. Not mended: the NMOS and PMOS placement
loops of the read driver's script stay two similar loops; merge_fingers
joins parallel devices of one length whatever their finger widths, which
the drawn leaves do not have but a later leaf could.


6 Findings after the drawn leaves
=================================

Two cases found after the review of the drawn leaves are kept below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Finding
     - Severity
     - Disposition
     - Covered by
   * - F-1
     - Seven programmed bits drive up to 287 uA through the eighth fuse.
     - high
     - RWL hold PMOS, slower RWL fall, PREN raised by RST_N (failure log
       8.1).
     - read bench word read, read_peak_current
   * - F-2
     - Start-up took 1150 ns at ss with bcs passives.
     - high
     - Down-slew assist on VBIAS (failure log 8.2).
     - make crossings, tripref_startup
