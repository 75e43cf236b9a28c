.. ==========================================================================
.. failures.rst    design failures met while building sorfuse
.. ==========================================================================

====================
sorfuse failure log
====================

Each design failure met while building the macro is kept below with its
symptom, cause and fix. Figures name the run that showed them. Runs marked
"scratch" were plain ngspice runs of the schematic netlists outside sign-off,
with the trip reference replaced by a fixed 0.42 V bias where noted.

1 Read path
===========

1.1 Fuse current spike when RWL falls
-------------------------------------

Symptom
   A 100 ohm fuse carried 455 uA at the end of a normal read and the bitline
   dropped to -0.42 V (scratch read run, tt, fixed bias).

Cause
   RWL, the load switch and the return of PRE all followed the same clock
   edge. RWL fell while PRE was still off and the load switch had opened, so
   the read NMOS coupled the floating bitline and the fuse node below VSS and
   the fuse conducted from FSOURCE.

Fix
   The read driver now brings PRE back first. A hold term (RWLEN high or
   SAENB low) keeps PRE off during the read, and RWL and the load switches
   stay on until PRE is back up, so the bitline is clamped when RWL falls.
   The end-of-read peak fell to 288 uA with the old RWL driver.

1.2 Fuse current spike on the RWL edges
---------------------------------------

Symptom
   With PRE fixed, 100 ohm fuses still carried -207 uA when RWL rose and
   288 uA when it fell (scratch read run, tt, fixed bias), against the
   150 uA limit.

Cause
   RWL switched in about 0.1 ns from a 24u/12u driver. The gate-drain
   capacitance of the 27 um read NMOS injects its charge into the fuse node,
   and the only path from there is the fuse itself.

Fix
   The last RWL stage is now 5u/2.5u, which gives 0.45 ns edges. The peak
   fell to 92 uA (scratch) and to 90 uA with the trip reference in place
   (signoff sim, read, tt). The access time rose by less than 0.1 ns because
   PRE is released 1 ns after RWL starts anyway.

1.3 Fresh fuses read as programmed in one mismatch sample
---------------------------------------------------------

Symptom
   In one tt mismatch sample of the read_mc bench all eight columns read 1,
   although four held 200 ohm fuses (signoff run, read_mc, tt sample 9).

Cause
   The blow latch of the fuse model made its state node bistable in the
   operating point. After gmin stepping failed, the solver settled every
   fuse in the blown state.

Fix
   The latch term acts only in the transient (time above 1 ps), so the
   operating point has one solution, set by the initial state.

1.4 Operating point at ss_cold
------------------------------

Symptom
   The read bench at ss_cold stopped with "Transient op failed, timestep
   too small" (signoff run, read, ss_cold).

Cause
   Newton iteration fails for the whole macro at every corner, so the
   operating point depends on gmin or source stepping. The nodes left
   floating while FSOURCE is at 0 V (inside the level shifters) and the
   high-gain trip reference loop made both fail at ss_cold.

Fix
   A 1 GOhm shunt on every node (simulator option) and node guesses near
   the trip reference's balance in the bench harness. Source stepping then
   converges at every corner. The fuse model's state resistor was lowered to
   1 MOhm so that the shunt cannot move it. The shunt sets a floor of about
   3.5 nA on the unselected-cell current at 3.6 V.

1.5 Normal trip close to the 8 kOhm that must read 1
----------------------------------------------------

Symptom
   The normal trip reached 6.9 kOhm at ss_cold, 16 % from 8 kOhm, and the
   steady read current of a 100 ohm fuse was 94.8 uA at ff_hot, which left
   little of the peak budget for the edge spikes (CI run of the first
   circuit, schematic).

Cause
   The reference resistor accounts for a spread of about 1.2 over the
   corners (rppd at wcs and bcs, 170 ppm/K). The rest is the loop's own
   error, 3 % at ff_hot and 27 % at ss_cold. At ss_cold the read NMOS
   sits near its threshold, so a bitline a little above the trip rises on
   a few microamperes and does not reach the threshold inside the 4 ns
   window. The static trip of a column equals the reference, the trip in
   the window does not.

Fix
   The sense inverter is skewed (0.3u PMOS, 4u NMOS, copied in the replica
   and in the threshold copy), which lowers V_M from 0.53 to 0.43 V at tt
   and from 0.55 to 0.40 V at ff_hot, so one trip costs less current. The
   reference resistor went from 20 to 15.8 kOhm. The normal trip now lies
   between 3.50 kOhm (ff_hot) and 4.72 kOhm (ss_cold), with the loop's
   error between -2.6 and +9.7 %, and the trip bench prints the resistor's
   share (r_ref) and the loop's error (loop_error) apart (CI run,
   extracted row). Part of the 27 % seen before was the reference still
   settling in benches whose operating point had fallen back on the
   transient solution (1.8).

1.6 Fuse current spikes on the RWL edges
----------------------------------------

Symptom
   RWL's fall pushed 141.9 uA through a 100 ohm fuse at ff_hot. Slowing
   both RWL edges in a scratch copy raised the peak instead, to 103 uA at
   tt, at the release of PRE.

Cause
   Half of the read NMOS channel charge leaves through the fuse node on
   either edge. A slow rise overlapped the release of PRE, so the rise
   charge that PRE had carried went through the fuse. Eight programmed
   bitlines rising together also lifted RWL 30 mV above VDD through the
   5u pull-up, and the 100 ohm fuse nodes followed.

Fix
   The final RWL stage has separate gate drives. The rise is shaped by a
   weak pull-down of the PMOS gate and ends well before PRE is released,
   the fall by a weak pull-up of the NMOS gate, and each device turns off
   through a fast path. The pull-up is 8u, the static 2.5u pull-down is
   unchanged. The precharge NMOS doubled to 4u, so less of the rise charge
   reaches the fuse. The peak fuse current is now 125.2 uA at ff_hot and
   102.4 uA at tt in a burst of three reads (CI run, extracted row). The
   worst spike is now PRE's return at the end of each read, which adds
   about 30 uA to the steady current.

1.7 DVALID after 8 ns
---------------------

Symptom
   RD to DVALID was 8.17 ns at tt and 8.35 ns at ss_cold, and with RD held
   high DVALID never rose. After DVALID was moved to the end of the sense
   window it still came at 8.25 ns at ss_cold.

Cause
   DVALID was set one edge after the latch held, and a read starting on
   the last step cleared it on the same edge. Moved to the falling edge
   that ends the window, DVALID had to wait for SAEN, whose fall went
   through a clock-to-output delay, an OR gate and two driver stages
   (0.87 ns at ss_cold).

Fix
   A falling-edge register sets DONE at the end of every window and the
   next window's opening clears it. The read driver raises DVALID only
   once DONE is high and the return inverter at the far end of the row has
   seen SAEN fall. SAE now falls with the clock edge itself (SAE is
   sense_rise or sense_fall and CLK), and the SAEN drivers are twice as
   wide. RD to DVALID is 7.45 ns at tt and 7.81 ns at ss_cold, DVALID stays
   high for at least 2.79 ns between back-to-back reads (CI run, extracted
   row).

1.8 Operating point only through the transient fallback
-------------------------------------------------------

Symptom
   The read_mc and trip benches converged now and then only through
   ngspice's transient fallback. Once the row was extracted, every macro
   bench did at some corner, and the tripref bench's loop analysis failed
   at ss_cold and sf_cold (signoff run, five corners).

Cause
   The fallback ramps the supplies, which took the reference into the
   stuck state of 2.6, so a read could start with VBIAS far from balance.
   Newton iteration fails on the reference loop with EN high: with EN low
   the same decks converged by dynamic gmin stepping, and node guesses,
   even taken from a settled transient, did not make the EN-high point
   converge at every corner.

Fix
   The assist of 2.6 removes the stuck state. Every bench now starts from
   power-down, raises EN at 10 ns and reads after 1.2 us, when the
   reference has settled (1 us at most, row tripref_startup). The loop
   analysis opens the loop at DC too: VFB is driven at the settled VBIAS,
   and VBIAS is held there through a 1 GH inductor that leaves it free in
   the sweep. No bench log of the CI run holds the fallback.


2 Trip reference
================

2.1 Low phase margin at sf_cold
-------------------------------

Symptom
   Phase margin of 17 degrees at sf_cold (tripref bench, first cut).

Cause
   The replica bitline's small-signal gain varied by about 23 dB over the
   corners, since the replica read NMOS is saturated at ss_cold and in
   triode at ff_hot.

Fix
   A 100 kOhm rhigh resistor from the replica bitline to the threshold copy
   caps that gain. It carries no current at balance. A 20 kOhm resistor from
   the replica inverter output to the threshold copy sets the sense stage
   gain near 4.

2.2 Slew-limited start-up at fs_hot
-----------------------------------

Symptom
   VBIAS took 904 ns to settle from EN rise at fs_hot (tripref bench).

Cause
   From power-down VBIAS starts at VDD and the error amplifier's small
   output current slews the 10 pF capacitor.

Fix
   An hv NMOS 4u/0.6u from VBIAS to VSS, gated by the replica inverter
   output, slews VBIAS down while the loop is far from balance and stays off
   near it. Settling is now 310 ns at fs_hot.

2.3 VBIAS kick from the load switches
-------------------------------------

Symptom
   VBIAS dropped 12 to 27 mV when the eight normal loads switched on, with a
   4 pF capacitor (tripref bench, burst of eight reads).

Cause
   With its switch open each load's drain rests at VDD. Closing the switch
   pulls it to about 0.7 V, and the gate-drain charge of eight 10u/1u loads
   lands on VBIAS.

Fix
   The MIM capacitor is now 10 pF, which gives 9.5 mV at tt and 13.8 mV at
   ff_hot for the normal loads, and 25 mV for the margin loads (signoff sim,
   read, tt). A burst of sixteen reads then moved the normal trip up by 4%
   at tt (signoff sim, trip, tt), because the loop restores the average
   bias over the burst. See 2.5.

2.4 Operating point of the AC bench at ss_cold
----------------------------------------------

Symptom
   gmin and source stepping both failed for the broken loop, and the
   transient fallback ran into NaN.

Cause
   The open loop has a very high gain node at the replica bitline.

Fix
   The tripref bench sets node guesses near balance and a 1e10 ohm shunt
   option. That shunt discharges the 1e12 ohm state node of the fuse model,
   so the bench uses kit resistors in place of the fuse model.

2.5 Trip moving with the read history
-------------------------------------

Symptom
   The normal trip was 4% higher after sixteen back-to-back reads than on
   the first read (signoff sim, trip, tt), against a 3% sigma budget for
   column mismatch.

Cause
   The load switching kick of 2.3 shifts VBIAS by 6 to 9 mV through the
   develop window of every read. Over a burst the loop pulls the average
   back, so the first read and the last read see different load currents.

Fix
   Each column now has a charge cancellation device for each load: an
   inverter drives a PMOS MOS capacitor on VBIAS from the inverted switch
   signal, so the charge that the closing switch takes from VBIAS is
   returned. Sized at 3u/1u (normal) and 8u/1u (margin) in a scratch copy,
   it held VBIAS within +0.7 to +2.3 mV (normal) and -2.8 to +3.0 mV
   (margin) through the develop window at tt, against -8.8 to -5.7 mV and
   -24.7 to -16.0 mV without it.

2.6 Reference stuck with VBIAS low
----------------------------------

Symptom
   An operating point at ss_cold settled at VBIAS 0.23 V with the replica
   bitline at 0.90 V, and stayed there for 3 us of transient. With VDD
   ramped over 1 us and EN already high, VBIAS was still at 24 mV after
   6 us at ss_cold (scratch runs of the row and the reference).

Cause
   With VBIAS low the replica bitline rises, the replica inverter output
   RSO falls, and RAV pulls the threshold copy VM down with it. The
   amplifier's pull-up branch, biased by VM, then carries a few nanoamperes,
   which the gate leakage of the column loads on VBIAS (9 nA) balances. The
   reference had a second stable state.

Fix
   An up-slew assist: an inverter on the replica bitline with a strong PMOS
   and a weak long NMOS trips about 0.2 V above the bitline's balance at
   every corner, and its output turns on a 0.3u/2u PMOS from VDD to VBIAS.
   It is off at balance. VBIAS now settles 0.3 to 0.8 us after VDD is up
   (scratch), and the modes bench holds this case.

2.7 Assist detector near its threshold at ss_cold
-------------------------------------------------

Symptom
   With the first assist, the loop's phase margin was -40 degrees at
   ss_cold (signoff sim, tripref).

Cause
   That detector watched RSO with a low-threshold inverter. At ss_cold the
   balance of RSO (0.46 V) lies at the lv NMOS threshold, so the detector
   sat mid-rail and added its gain to the loop.

Fix
   The detector watches the replica bitline with a high threshold instead
   (2.6), which leaves at least 0.15 V at every corner.

2.8 Start-up beyond 1 us at fs_hot
----------------------------------

Symptom
   EN rise to VBIAS within 1 % took 1704 ns at fs_hot after the sense
   threshold was lowered (signoff sim, tripref).

Cause
   The weaker replica inverter swings RSO less, so the hv slew NMOS on it
   pulls VBIAS down more slowly, and at fs_hot the loop crossover fell to
   0.5 MHz.

Fix
   The slew NMOS went to 8u, the amplifier inputs to 1.5u/4u and the bias
   capacitor to 6 pF. Start-up is 862 ns at fs_hot and the phase margin is
   67.6 degrees at sf_cold, where the crossover is highest (CI run).


3 Simulation time
=================

3.1 Function bench over ten minutes
-----------------------------------

Symptom
   The function bench took 12.5 minutes at tt, which five corners and a
   mismatch run cannot afford in CI.

Cause
   The 500 MHz clock ran through the whole program window, and every edge
   switches about a thousand standard-cell transistors of the sequencer.
   The step limit made no difference: a run with a 1 ns step took as long.

Fix
   The bench clock now runs only in the windows where the sequencer has
   work (pulse sources with a pulse count), and the program pulses are
   150 ns. Relative tolerance 1e-3 with gear integration halved the time
   again. The whole sign-off run, all benches at five corners with the
   mismatch samples, now takes 837 s on 8 cores (CI script, fresh clone).

3.2 Start-up current with a fast FSOURCE ramp
---------------------------------------------

Symptom
   The start-up current reached 8.3 uA against the 10 uA limit (program
   bench, first cut, tt).

Cause
   With a 30 ns FSOURCE ramp the 77 fF fuse node charges through the fuse
   itself.

Fix
   The program bench ramps FSOURCE over 200 ns, which gives 1.4 uA. The
   datasheet must state a slowest FSOURCE slew rate. The function bench
   still ramps in 30 ns, where the charging current is not judged.

4 Program path
==============

4.1 Thin-oxide nodes kicked past the rails at the select edges
--------------------------------------------------------------

Symptom
   With the stress window widened from the steady program interval to all
   the time FSOURCE is at full value, the largest thin-oxide voltage became
   1.342 V at sf_cold and 1.331 V at ff_hot, against 1.32 V (signoff sim,
   program, schematic). The unselected-cell current rose to 9.1 uA at
   sf_cold, against 10 uA.

Cause
   When a cell is selected or released, its fuse node and level shifter
   nodes swing by FSOURCE within a few nanoseconds. Through the gate-drain
   capacitance of the hv devices this kicks the VDD-level select (+18 mV),
   the inverted select (+7 mV) and RWL (+12 mV) past the rails for under a
   nanosecond (plain ngspice copy of the sf_cold deck, VDD 1.2 V). At VDD
   1.32 V any kick above the rail exceeds the limit. The same edges move
   FSOURCE by the selected cell's current through the supply resistance,
   and the unselected fuse nodes follow through their fuses.

   A rerun after the read path changed gave the same 1.342 V and 1.331 V,
   and copies of the decks at VDD 1.32 V with more nodes saved showed that
   the largest excursion does not come from FSOURCE. It is the selected SEL
   itself, 21.7 mV above VDD as it starts to fall and 18.9 mV below VSS as
   it starts to rise (sf_cold), and the sf_cold figure is the same with
   FSOURCE at 3.0 V. The sg13g2_and2_1 that drives SEL couples the edge of
   its inner node into SEL through the gate-drain capacitance of its output
   stage before that stage switches. The lv select inverter does the same
   to SELB (6.0 mV). RWL is pulled 9.1 mV below VSS when the selected fuse
   node falls by 3 V in about 0.6 ns, through the gate-drain capacitance of
   the 27 um read NMOS. The unselected selects move by about 0.1 mV with
   FSOURCE.

Attempts
   1. None made. The row was listed as unmet, with slower program gate
      edges and a stronger local drive of the select as the candidates.
   2. The lv select inverter was replaced by a pair of hv inverters at VDD
      (2u/0.4u and 1u/0.45u, then 4u/0.4u and 2u/0.45u). SELB drives MLN2
      and MH, and the second output drives MLN1, so SEL sees only one hv
      gate pair and the nodes that FSOURCE edges reach touch only hv
      devices. The figure rose, because SEL lost most of its load and the
      hv inverter couples each SEL edge into SELB (SELB 54.7 mV below VSS
      on release, scratch copy of the ff_hot deck). Not kept.
   3. The lv select inverter was restored. An hv NMOS and an hv PMOS of
      20u/2u, each about 200 fF when on, load SEL, which divides the
      feedthrough charge and slows SEL, so SELB is kicked less as well. The
      program gate pull-up MB2P went from 4u to 1u, so FN falls over about
      2.5 ns at sf_cold and RWL is kicked less. PG now reaches 90% of
      FSOURCE within 9 ns of SEL at ss_cold, -40 C, 3.0 V (scratch copy
      of that deck). Kept.

The figures below are v_lv_max with FSOURCE at 3.6 V from signoff sim,
program, on the schematics. Attempt 1 is the rerun before any change.

=========  ========  ========  ========  ========  ========
Attempt    tt        ss_cold   ff_hot    sf_cold   fs_hot
=========  ========  ========  ========  ========  ========
1          not run   not run   1.3308 V  1.3417 V  not run
2          1.2358 V  not run   1.3747 V  1.3630 V  not run
3          1.2022 V  1.0839 V  1.3221 V  1.3229 V  1.0822 V
=========  ========  ========  ========  ========  ========

With attempt 3 every other program row stays met at all five corners, and
the unselected-cell current fell to 8.87 uA at sf_cold.

Status
   The row is still missed at sf_cold and ff_hot. At sf_cold SEL passes
   VDD by 2.9 mV as it starts to fall and RWL passes VSS by 2.5 mV on the
   select edge. At ff_hot RWL sets the figure with 2.1 mV (scratch copies
   of both decks, which give the same figures as sign-off).

   No load brings the SEL excursion to zero, because every static CMOS
   output that switches pushes its node outward at the start of the edge,
   and a load only divides that charge down. The and2_1 alone, loaded by
   20 fF, 200 fF and 500 fF, went 26.5 mV, 3.4 mV and 1.4 mV below VSS at
   sf_cold (scratch). SELB behaves the same way. The selected SEL and SELB
   switch inside the stress window and VDD is 1.32 V at sf_cold and ff_hot,
   so no sizing of the program driver keeps the figure at or below 1.32 V.

5 Mode changes
==============

5.1 Select rising while RWL still fell
--------------------------------------

Symptom
   With PGM raised in the middle of a read, the select rose 0.06 to 0.94 ns
   before RWL was below 10 % of VDD (signoff sim, modes, tt, ss_cold and
   ff_hot).

Cause
   The select register loaded on the edge that ended the read, while the
   shaped RWL fall follows the return of PRE.

Fix
   A select now waits for one idle clock after a read. It rises 1.5 to
   2.2 ns after RWL has fallen (signoff sim, modes, three corners).

5.2 Read with FSOURCE left at 3.6 V
-----------------------------------

Symptom
   A read with FSOURCE at 3.6 V put 1.45 to 1.83 V between the nodes of
   thin-oxide devices of the read path, against 1.32 V (CI run, five
   corners).

Cause
   Every fuse node sits at FSOURCE, so the read NMOS pulls each bitline to
   VDD when RWL rises, and these edges push the bitlines, sense outputs and
   RWL past the rails. Below that lies a second cause that every read has.
   The sense output of a column that reads 1 is a dynamic node, and the
   fall of SAEN kicks it to -0.34 V through the clock NMOS of the sense
   stage at tt. SAEN itself overshoots VDD by 87 mV and LDNB swings 76 mV
   below VSS.

Attempts
   1. A detector, sorfuse_fsdet, senses FSOURCE on the gate of a
      thick-oxide NMOS and trips at 0.67 to 0.85 V of FSOURCE (DC sweep
      of the leaf, five corners). While it is high, the read
      driver holds RWL and the load switches off, so the fuse nodes stay on
      the read NMOS drains and the bitlines stay at VSS. Such a read
      returns zeros. The spread fell to 1.42 V at tt and 1.64 V at sf_cold
      (signoff sim modes, three corners, extracted row), and what remains
      is the second cause.
   2. Charge-cancelling dummies on the clock device nodes of every sense
      stage (an NMOS of half width with its gate on SAENB, a PMOS on
      SAEN) cut the kick in the read of the reset case from -0.34 to
      -0.24 V, while SAEN still reached 1.27 V (scratch copy of the tt
      modes deck over 1290 to 1305 ns, dummies added to the extracted
      row).
   3. The clock NMOS of every sense stage halved to 2u, alone and with the
      dummies of attempt 2, gave 1.431 and 1.436 V at tt against 1.421 V
      before (whole tt modes deck, scratch copies of the extracted row).
      So the kick does not come from that device alone, and neither change
      was kept, since the row would have to be drawn again.

Status
   The detector is kept and the row is listed as unmet. It holds at fs_hot
   (1.22 V) and misses at the other four corners, worst 1.64 V at
   sf_cold. At VDD 1.32 V the row cannot be met while
   any node of the read path switches, for the reason given for
   program_lv_stress (failure log 4.1). At the other corners the node that
   sets the figure is not fully located; a sense stage with no dynamic
   node is the next step.

5.3 RWL after RST_N at ss_cold
------------------------------

Symptom
   With RST_N asserted in the middle of a read, RWL fell below 0.3 VDD
   2.60 ns after RST_N at ss_cold and 2.34 ns at fs_hot, against 2 ns
   (CI run).

Cause
   RST_N reaches seventeen registers. PRE must come back before RWL falls,
   which takes 1.16 ns at ss_cold, and the fall shaped for the fuse spike
   took 1.34 ns more, because its 0.15u/0.3u pull-up of the NMOS gate is
   slowest at ss_cold.

Fix
   A buf_2 in place of the bench's buf_1 on RST_N, like the clock's, saved
   0.17 ns. The gate pull-up is now 0.6u/0.13u and the static pull-down
   3.5u in place of 2.5u. RWL is low 1.86 ns after RST_N at ss_cold
   (scratch copy of the ss_cold modes deck). The fall spike at ff_hot rose
   from 59 to 122 uA, still under the PRE-return peak of 125 uA (scratch
   copy of the ff_hot read deck). A 1u pull-up gave 1.79 ns but a fall
   spike of 136 uA.

5.4 VBIAS settling after a VDD ramp at ss_cold
----------------------------------------------

Symptom
   With VDD ramped over 1 us and EN already high, VBIAS settled within
   1 % 1073 ns after VDD was up at ss_cold, against the 1000 ns of the EN
   start-up row (CI run). The other corners took 53 to 217 ns.

Cause
   At the end of the ramp VBIAS sat 30 mV low with the replica bitline
   high and RSO near 0 V. The threshold copy then also sits low, so the
   amplifier's only pull-up, the mirror of MAIB, carried almost nothing at
   -40 C, and VBIAS crept up on its 6 pF for another microsecond. The
   up-slew assist does not help there, because the bitline was not high
   enough to trip it.

Fix
   MAUR, a 0.3u/1u thick-oxide PMOS from VDD to VBIAS with its gate on
   RSO, lifts VBIAS while RSO sits low and conducts little at balance. VBIAS
   now settles 379 ns after VDD is up at ss_cold (scratch copy of the
   ss_cold modes deck). A thin-oxide 0.3u/1u device settled in 33 ns but
   cut the phase margin at sf_cold from 67.6 to 57.2 deg. With MAUR the
   margin is 66.1 deg at sf_cold and the start-up 831 ns at fs_hot
   (signoff sim tripref, five corners, extracted row).

5.5 Normal trip of the mismatch sweep taken one step early
----------------------------------------------------------

Symptom
   The normal trips of the 200 samples of `make mc` fell on a lattice of
   94 ohm, where the bisection of seven reads should reach 23 ohm.

Cause
   The trip was read at tready + 43.5 ns, before the window that applies
   the seventh read's result at tready + 44.8 ns, so only six steps
   counted.

Fix
   The normal trip is now read at tready + 45.5 ns. The recorded sweep of
   section 3 of the README was made before the fix, so its normal trips are
   within 47 ohm of the true trip.

5.6 CI over its 30 minutes, and a mismatch sample lost to a long step
---------------------------------------------------------------------

Symptom
   The CI script took 2215 s (at 5f90e57) and 2038 s (at 5ccd704) on 8
   cores against the 30 minutes aimed at. Raising the benches'
   largest time step from 1 ns to 10 ns to shorten them stopped the first
   tt mismatch sample of the read_mc bench: time step too small at 58 ns,
   during the reference's start-up (signoff sim read_mc, tt, two samples).

Cause
   Every read bench settles the reference for 1.2 us before its first read,
   and a largest step of 1 ns spent some 1200 of the run's 1700 to 1900
   time points there, where nothing switches. The spec check ran its
   benches in the order of the rows, locked rows first, so the five trip
   runs (480 s each) and the five modes runs (310 s each) started late and
   set its end.
   With 10 ns the integrator stepped into the start-up's fast part too
   coarsely for one mismatch sample to recover.

Fix
   The largest step is 3 ns in the read, read_mc, trip, energy, function
   and modes benches. At tt the read bench gave the same figures to four
   digits with 1, 3 and 10 ns (116 s with 3 ns against 161 s), as did
   function, trip, energy and modes with 10 ns; four tt mismatch samples
   of read_mc passed with 2, 3 and 5 ns (signoff sim, scratch configuration
   in build/). Listing the longest benches first in the configuration did
   not change the order of the runs, which follows the rows, so the list
   kept its order. That left the modes bench last, and the CI script took
   1832 s (at e8413b2): its five runs (380 to 450 s each) started when the
   trip bench's ended. Its cases are now three benches that run side by
   side: modes (RD held high, TM_EN and PGM in a read, 123 s at tt alone),
   interrupts (RST_N, FSOURCE and EN in a read) and vdd_ramp (48 s). The
   first cut of the interrupts bench started with the RST_N case and gave
   1.181 V for the FSOURCE read at ss_cold, against 1.3956 V in the whole
   deck: there SAEN kicks the sense outputs of the columns whose latch
   holds 1 to -0.27 V (probe at the spread's maximum, scratch copy of the
   old deck, ss_cold), and without an earlier complete read no latch held
   the data. The interrupts bench now starts with a normal read, and gives
   1.4212, 1.3965 and 1.6372 V at tt, ss_cold and sf_cold against 1.4212,
   1.3956 and 1.6372 V before; the reset figures moved by at most 1.1 uA
   and 0.002 ns (signoff sim interrupts, three corners). The CI script
   then took 1555 s on 8 cores (at 7d3d5b8), the spec check 1189 s and the
   planted faults 345 s, with every figure of the README's results table
   as before but the reset current of the interrupts bench (96.1 uA at tt,
   122.9 uA at sf_cold, against 95.0 and 122.8 uA at ff_hot).

5.7 Two preconditions of the split benches that nothing checked
---------------------------------------------------------------

Symptom
   Reading the split benches again showed that the interrupts bench would
   print a smaller FSOURCE-read stress, with no sign, if its first read
   left wrong data in the latches (section 5.6), and that the vdd_ramp
   bench would start the reference from a full VDD if the ramp given to
   the harness's DC source did not take.

Cause
   Both figures depend on a state that the bench sets up but did not
   measure.

Fix
   The interrupts bench prints warm_errors, the wrong bits at the first
   read's DVALID, and sets v_lv_read to 10 V when it is not 0. The
   vdd_ramp bench measures VDD at 0.5 us and prints 1e4 ns when it is not
   half the supply. The first cut of that check compared with vdd after
   the run, where vdd names the saved node, whose first value is 0 V, and
   failed a good ramp; the supply is now kept in vset before the run. At
   tt, scratch copies without the first read and without the ramp printed
   warm_errors 8 with v_lv_read 10 V, and t_vdd_settle 1e4 ns; the
   committed benches print 0, 1.4212 V and 35 ns, and 379 ns at ss_cold
   (signoff sim).


6 Read path within its ratings
==============================

The read path was brought back inside the rails and the VBIAS kick inside
5 mV for the review findings R9-1 to R9-3 (design review, section 4).
Runs named "signoff sim" ran the project's configuration on the extracted
read row and, from commit 490b766 on, the extracted trip reference;
"scratch" runs were plain ngspice copies of those decks with inner nodes
printed.

6.1 Sense output kicked below VSS when SAEN fell
------------------------------------------------

Symptom
   The sense output of a column that reads 1 went to -0.34 V at every
   read at tt (failure log 5.2).

Cause
   The clock devices of the clocked inverter sat next to the rails, so the
   output, which only the latch's pass gate touches, floated as soon as
   SAEN fell and took the edge of the clock NMOS and of the input NMOS that
   the high bitline held on.

Fix
   The enable devices MPE and MNE, 4u each, sit next to SO, and the pass
   gate MTN and MTP is balanced the same way; the replica's sense stage
   and the reference's threshold copy were changed to match (commits
   688cbe4 and 7f65baa). SAEN and SAENB now come through two matched
   paths in the read driver, an inverter pair and an always-on pass gate
   with one inverter. A first cut of the SAEN path with a 6u MS1P made
   SAEN fall ahead of SAENB and was cut to 4u; the figures of those
   scratch runs were not kept. The largest excursion of the row's nodes
   fell to about 60 mV at tt (rdrow bench, scratch probe of 7f65baa:
   LDNB -61.3 mV, X of column 1 -59.7 mV at the SAEN fall).

6.2 SAEN coupled into the latch nodes and LDNB through the row's wiring
------------------------------------------------------------------------

Symptom
   After 6.1 the latch node X of every column dipped to -59.7 mV at the
   SAEN fall, and LDNB to -61.3 mV (rdrow bench, scratch probe, tt).

Cause
   The extracted row put 1.54 fF between SAEN and each column's X bus
   against 0.14 fF from SAENB, since the X bus ran beside the lower SAEN
   line, and 21 fF between SAEN and LDNB out of LDNB's 72.5 fF.

Fix
   Two Metal2 VSS lines in the row, one between the lower SAEN line and
   the X buses, one between the upper SAEN line and LDNB (commit 252f322,
   row area 5094.1 to 5209.3 um2). X left the list of nodes above 50 mV;
   LDNB stayed at -56.9 mV (rdrow bench, scratch probe, tt), which 6.3
   explains.

6.3 Load switches closed while the bitlines fell
------------------------------------------------

Symptom
   LDNB dipped to -65 mV in the normal reads and LDMB to -79.7 mV at the
   end of the margin read (read bench, tt, scratch copy with every node's
   excursion printed, commit e9c8e7f).

Cause
   The load switches followed RWLON, which holds the row on until PRE has
   returned. PRE therefore pulled the bitlines down while the switches
   were still closed, and each falling bitline coupled through the
   channel of its 4u switch onto LDNB or LDMB just as RWLON fell and
   weakened the NAND pulling them down.

Attempts
   1. HOLD as a third input of the two NANDs, tried before the shields of
      6.2: LDNB went to -67 mV at the SAEN fall, since the stack was
      opening while SAEN still coupled 21 fF into LDNB (rdrow bench,
      scratch, tt). Not kept then.
   2. The same change after the shields: LDNB and LDMB left the list of
      nodes above 48.6 mV, access stayed at 5.09 ns and the peak fuse
      current fell from 103.65 to 100.04 uA (read bench, tt, scratch copy
      of the extracted row with the driver changed).

Fix
   Attempt 2, with the three-high stacks at 6u (read driver schematic).
   The switches now open when SAEN falls, before PRE pulls the bitlines
   down; the data is latched by then.

6.4 Sense output floating between reads
---------------------------------------

Symptom
   With 6.1 to 6.3 in, the sense outputs of columns 4 to 7 sat at -47 mV
   before the measured read and went to -79.6 mV as SAEN rose (read bench,
   tt, scratch copy with waveforms).

Cause
   Outside the sense window SO is touched by no device that conducts. The
   bitline's fall at precharge kicks CN below VSS through the input NMOS,
   and CN kicks SO through the off enable NMOS; SO keeps that charge until
   the next read, whose SAEN and SAENB edges add to it.

Fix
   MSR, a 0.3u NMOS from SO to VSS, first gated by PRE, held SO at VSS
   while the bitlines were precharged. The read row's rail excursion fell
   to 46.7 mV at tt and 48.4 mV at fs_hot (signoff sim read, five corners,
   commit f32ea9e). Its gate is now SAENB (6.5), so it is off exactly while
   the clocked inverter drives SO and never acts during sensing (S9-1).
   The replica carries an off copy on RSO.

6.5 Sense output past the rails at VDD 1.32 V and at ss_cold
-------------------------------------------------------------

Symptom
   After 6.4 the sense outputs still pass the rails: 51.6 mV at ss_cold,
   66.4 mV at sf_cold and 70.4 mV at ff_hot, against 50 mV (signoff sim
   read). SO of the columns that read 1 rises to VDD + 58 mV at ff_hot
   when SAEN falls, and SO of the columns that read 0 falls to -70 mV at
   ff_hot when SAENB falls about 50 ps before SAEN rises (scratch copy of
   the ff_hot read deck, waveforms).

Cause
   Each enable device injects its channel charge into SO when it turns
   off, and that charge depends on the data: with SO high the PMOS enable
   carries its full channel while the NMOS enable, with its gate and drain
   both near VDD, carries almost none; with SO low it is the other way
   round. Equal widths can only balance the edges' overlap charge, not
   this. At the SAEN rise the SAENB path leads by some 50 ps at ff_hot.

Attempts
   1. Enable devices of column and replica halved to 2u (scratch copy of
      the project with the row redrawn): 54.7 mV at tt and 90.3 mV at
      ff_hot, worse, since SO lost more capacitance than the edges lost
      charge. Not kept.
   2. A 2u PMOS on SO with its source and drain on SO and its gate on
      SAEN, to take back the channel charge of the PMOS enable when SO is
      high (scratch copies of the sf_cold and ff_hot read decks with the
      dummy added to the extracted row): the columns that read 1 went to
      -147 mV at sf_cold and -108 mV at ff_hot, since the dummy's overlap
      to SO, twice its width, takes SAEN's fall whatever the data. Not
      kept.
   3. The SO reset of 6.4 gated by SAENB instead of PRE (scratch copies
      of the tt, ss_cold, sf_cold and ff_hot decks with the gate moved in
      the extracted row, commit e021bf6): SO is held until SAENB falls and
      taken again as SAENB rises, so neither edge finds it floating. 0
      wrong bits and 0 latches early at those corners; the largest
      excursions were 43.5 mV at tt, 45.4 mV at ss_cold, 50.7 mV at
      ff_hot and 54.9 mV at sf_cold, and the node that sets them is now
      the latch output XB, no longer SO. Kept, and the row redrawn with
      SAENB brought down on Metal3 (commit 3c9e39a).

   4. XB passed VDD by 50.7 mV at ff_hot and 54.9 mV at sf_cold at the
      start of each read, with X, SO and the enables quiet. The extracted
      row put 1.16 fF between XB and LDN: the cancel inverter's output
      column, taller since 6.6, ran 0.51 um beside XB's. The cancel
      inverters of places 7 and 8 now take their rails on the left, so XB
      faces a rail: 0.34 fF, and the excursion fell to 33.0 mV at tt and
      32.8 mV at ff_hot (signoff sim read, commit 3492dc8's row with the
      4u cancel PMOS).

   5. At sf_cold the sense outputs of the columns that read 0 still
      passed VDD by 54.3 mV when SAEN fell (signoff sim read, commit
      3492dc8): the PMOS enable, fast at sf, leaves its channel on SO
      before the SAENB-gated reset, slow at -40 C, pulls SO down. The
      reset at 0.6u gave 50.3 mV and at 1u 45.1 mV (scratch copies of the
      sf_cold deck, 0 wrong bits). Kept at 1u: 44.0 mV at sf_cold, 38.5 mV
      at ss_cold and 25.6 mV at fs_hot (signoff sim read, commit 20aba74).
      The reset fights the clocked inverter for the first picoseconds of
      each sense window, and access at ss_cold went from 5.97 to 6.11 ns,
      past the 6 ns stretch target though within 5 % of the 8 ns limit.

Status
   Met at every corner; README section 2 gives the CI figures.

6.6 VBIAS kick from the load switches, again
--------------------------------------------

Symptom
   The load switch edges kicked VBIAS by 11.7 mV at tt (signoff sim
   tripref, commit b58b7a2, extracted row and reference), against the 5
   mV of the kick row.

Cause
   With VBIAS held by an ideal source, the charge drawn from it (scratch
   deck, schematic row, tt) rose by 85 fC within 0.2 ns of LDNB's fall,
   while the drains of the normal loads fell from VDD to about 0.71 V, and
   settled near 62 fC. The cancel capacitor MCN, a 3u/1u PMOS on LDN,
   only takes charge once LDN passes VBIAS plus a threshold, near the top
   of its rise, and its 1u/0.5u inverter raised LDN too late. A larger
   MCN only made the opposite edge worse: 9u gave -282 fC at the read's
   end.

Fix
   The cancel inverter at 4u/2u, so that LDN rises while XN falls and
   falls as fast as XN rises, and MCN at 2.5u/1u. The spike fell from 85
   to 35 fC and the end of the read from -44 to -27 fC (scratch deck).
   The kick then was 6.0 mV at tt and 8.3 mV at ff_hot with 6 pF
   (signoff sim tripref, five corners), so VBIAS now holds 12 pF in two
   6 pF MIM units, the largest the area rule allows: 3.5 mV at tt and 4.95
   mV at ff_hot, the worst corner (signoff sim tripref, five corners,
   commit e9c8e7f). With the reset devices of 6.4 and 6.8 in, the kick
   at ff_hot crept to 4.98 mV; the cancel PMOS at 6u brings it to 4.16 mV
   there and 2.68 to 3.31 mV at the other corners (signoff sim tripref,
   five corners, commit 3492dc8), at the cost of 2 um more row height
   (5209.3 to 5439.7 um2). A larger MCN did not help (4.99 mV with 2.75u,
   scratch copy of the ff_hot deck). The margin loads were not changed: in
   the same
   scratch deck a margin read takes about 270 fC from VBIAS as LDM falls
   after the read, while the drains of the three-high margin stack
   recover over nanoseconds. The tripref bench reads in normal mode only,
   so the kick row does not see it; it is listed in the README.

   With every leaf drawn, a scratch copy of the tt tripref deck with MRG
   high, so that every read of its burst is a margin read, showed VBIAS
   16.7 mV below its settled value as the margin loads switch on in the
   first read, and 3.1 mV above it after the burst; the same deck in
   normal mode gave 2.9 and 3.1 mV (commit 676a2d4). The margin stacks
   have no cancel capacitor yet.

6.7 Phase margin at sf_cold after the replica's sense stage changed
--------------------------------------------------------------------

Symptom
   tripref_stability gave 55.3 deg at sf_cold with the reference as
   schematic and 34.3 deg with it extracted, at crossovers of 26.8 and
   18.0 MHz (signoff sim tripref, sf_cold, commits b58b7a2 and 490b766),
   against 66.1 deg at 19.8 MHz before.

Cause
   With its enable devices next to RSO, the replica's sense stage is
   cascoded and its gain rose to 17 dB at sf_cold against 10.5 dB at
   fs_hot (AC scratch copy of the loop bench), and the replica bitline's
   pole near 18 MHz took most of the margin. Added capacitance was not the
   cause: 10 fF more on RBL, RSO, MIR or VM moved the margin by 1.2 deg
   at most, and removing MAUR or MAST by about 1 deg.

Attempts
   1. 12 pF on VBIAS (6.6): 44.0 deg at sf_cold.
   2. With 12 pF, RAV 20 to 10 kOhm: 64.2 deg at sf_cold, but start-up
      1522 ns at fs_hot; 13.5 kOhm: 55.7 deg and 1060 ns.
   3. With 12 pF, RSH 100 to 60 kOhm: 59.5 deg and 816 ns; 75 kOhm: 52.6
      deg and 722 ns; 60 kOhm with RAV 15 kOhm: 67.4 deg but 1178 ns; 75
      kOhm with RAV 15 kOhm: 61.1 deg but 1050 ns (signoff sim tripref,
      sf_cold and fs_hot, scratch copies of the project).

Fix
   RSH at 50 kOhm with RAV at 20 kOhm: 64.9 deg at sf_cold and a start-up
   of 909 ns at fs_hot (signoff sim tripref, five corners). Both rows
   keep some margin only; the gain spread of the reference over the
   corners is what a later revision should narrow.

6.8 Trip moving with the read history
-------------------------------------

Symptom
   The normal trip after a burst of sixteen reads was one 2 % step above
   the first read's at tt, ff_hot and fs_hot and three steps at ss_cold
   (signoff sim trip, five corners, commit f32ea9e).

Cause
   Not VBIAS: over the burst it moved by under 1 mV (tripref bench), and
   in a scratch copy of the ss_cold trip deck with every read's data
   printed the trip stepped up within the first three reads and then held,
   while VBIAS moved by 0.35 mV. The node below the enable NMOS, CN,
   floats between reads since the enables sit next to SO (6.1). It
   started the first read at -0.17 V, left there by an old precharge
   edge, and every later read at +0.19 to +0.22 V, left by the read
   before; at SAEN's rise it shares that charge with SO, and a higher CN
   favours a 0.

Fix
   MCR, a 0.3u NMOS from CN to VSS, holds CN at VSS between reads; the
   replica carries an off copy on SCN. Gated by PRE, it brought the shift
   to 0 at tt and ss_cold and left one step at ff_hot, sf_cold and fs_hot
   (signoff sim trip, five corners, commit e021bf6). On PRE it also fought
   the sense stage in the model bench's sense pulse with PRE up, which
   clears the latches, so that bench's next read found them set and its
   measure of DOUT7 failed (CI run at 3c9e39a, model_sense_delay without a
   value). MCR is now gated by SAENB like the SO reset: model_sense_delay
   0.925 % at tt (signoff sim model). The shift that remains is listed in
   the pending list.

Remaining shift
   With CN held, the CI run at 20aba74 shows one 2 % step at tt and
   sf_cold and none at the other corners, while its tripref runs show
   VBIAS 0.57 to 0.86 mV higher after their burst at tt, ss_cold, sf_cold
   and fs_hot and 0.02 mV at ff_hot. By the square law of the 1u load
   PMOS, some 0.4 V over its threshold, 0.7 mV is about 0.4 % of load
   current (an estimate, not a run), far below the bench's 2 % step. The
   step therefore shows only where the first read's trip lies just under a
   boundary, which is the case at tt and sf_cold (both at 4.1667 kOhm).
   The drift itself is the loop's answer to the net charge that the load
   edges leave on VBIAS in each read, and it was not removed.

   With every leaf drawn (CI run at 836e666) the step shows at tt,
   ff_hot, sf_cold and fs_hot and not at ss_cold. At ff_hot VBIAS after
   the burst is within 0.02 mV of its value before, so the drift does not
   explain that corner, and the cause of the shift is not established.

6.9 VBIAS settling after a VDD ramp at ss_cold
----------------------------------------------

Symptom
   modes_vdd_ramp gave 1185 ns at ss_cold against 1000 ns (CI run at
   3c9e39a), where it had been 379 ns.

Cause
   The start-up lift MAUR, a 0.3u/1u thick-oxide PMOS, now charges 12 pF
   instead of 6 pF (6.6), and RSH at 50 kOhm lowered the loop's crossover
   at ss_cold from 2.0 to 1.2 MHz (6.7).

Fix
   MAUR at 1.2u/1u. With 0.6u the settling took 1059 ns (signoff sim
   vdd_ramp, ss_cold), with 1.2u 889 ns and with 2.4u 701 ns (scratch
   copies of that deck with MAUR changed in the extracted reference). The
   phase margin at sf_cold was 64.3, 63.0 and 60.8 deg for 0.6u, 1.2u and
   2.4u (signoff sim tripref and scratch copies of its sf_cold deck), so
   1.2u is kept.

6.10 CI over its 30 minutes again
---------------------------------

Symptom
   The CI script took 2367 s in a fresh clone (CI run at 3c9e39a): 1740 s
   for the main configuration's rows and 623 s for its planted faults.

Cause
   The rows took about 13400 s of simulation: read_mc 3865 s for its 50
   runs, trip 3131 s for five runs of up to 719 s each, function 1306 s,
   interrupts 1085 s, modes 1075 s and read 1014 s. Every transient
   starts from power-down and waits 1.2 us for the reference, and since
   the benches set their latches by a real read (S9-2) each also reads
   once before the measured reads. The trip bench runs five such
   transients one after another, so one corner of it is on the critical
   path. The faults rerun the read bench at five corners twice, one
   fault after the other.

Status
   Not fixed in that round. The final CI run of the round, at 20aba74,
   took 2534 s: 1904 s for the rows and 624 s for the faults.

Second cause
   A profile of one read_mc run at tt (ngspice rusage, 53 s alone) put 41
   of its 53 s in device evaluation, for 1680 PSP transistors of which the
   sequencer's standard cells are 924. The run's 1175 time points fell
   into 416 for the 1.15 us of quiet settling, 488 for the set-up read and
   270 for the measured read: each clock cycle of the sequencer costs some
   40 time points, and the set-up read ran ten clock pulses although the
   read ends with the seventh. The trip bench's settling is therefore not
   its main cost, and stopping and resuming its run was dropped (ngspice
   45 also changes its breakpoint spacing on a resume).

Fix
   The set-up read is launched one cycle earlier (RD sampled by the third
   pulse instead of the fourth) and its clock stops after six pulses
   instead of ten (twelve in the function bench), and the largest step of
   the read benches is 5 ns instead of 3 ns, which failure log 5.6 had
   found safe for four read_mc samples at tt. The read_mc run at tt went
   from 1175 to 885 time points with the same figures (scratch copies of
   its deck). Every row of the function, read, read_mc, trip, energy,
   modes, interrupts, vdd_ramp and tripref benches printed the same figure
   as the CI run at tt, to four digits, while each bench took 20 to 39 %
   less time with all nine running side by side (signoff sim, tt, commit
   b070c0c). The fault that halves the reference resistor is now aimed at
   the read energy, which it lifts to 12.4 pJ against 12 pJ in one run at
   tt (signoff sim energy on a patched copy), instead of the read bench at
   five corners, and the fault that doubles it is planted in the read
   row's configuration, whose bench reads 8 kOhm fuses wrong under it.
   The macro's benches simulate the row's and the two drivers' extractions
   with their parallel fingers joined as the schematics draw them (495 to
   252 devices in the row), which made the read bench at tt 17 % faster
   with its figures within 2 % (scratch runs of the same deck). make
   stepcheck reruns the read bench with the step cut to a third.

Status
   Met. The CI script took 1538 s in a fresh clone at c31381f, with every
   leaf drawn and six configurations, and 1503 s at 836e666 (spec check
   1393 s, planted faults 101 s).

6.11 FSOURCE read at VDD 1.32 V
-------------------------------

Symptom
   modes_fsource_read gives 1.360 V at sf_cold and 1.347 V at ff_hot
   against 1.32 V, while tt, ss_cold and fs_hot hold (CI run at 20aba74;
   the same figures at b070c0c, signoff sim interrupts at both corners).

Cause
   At VDD 1.32 V any read-path node that passes its rail fails the row.
   Probes of every node of the row's spread in scratch copies of both
   decks (b070c0c) show two. At sf_cold the sense outputs of all eight
   columns reach 1.3597 V as SAEN falls at the end of sensing (the reads
   return zeros while FSOURCE is up, so every SO is high and its PMOS
   enable leaves its channel charge there), and SAEN itself reaches
   1.3462 V. At ff_hot SAEN sets the figure, 1.3474 V, with the sense
   outputs at 1.3373 V. SAEN passes VDD at the start of its fall, when the
   rise of its driver's input couples through the output stage's
   gate-drain capacitance before that stage switches, as the select does
   on the program path (failure log 4.1).

Attempts
   Scratch copies of the sf_cold and ff_hot interrupts decks of b070c0c,
   with the devices changed in the extracted row and in the read driver's
   netlist; figures are v_lv_read, then the largest SAEN and SO.

   1. SO reset 2u instead of 1u in every column, and SAEN's output PMOS
      20u instead of 10u: 1.3542 V at sf_cold (SAEN 1.3465, SO 1.3538)
      and 1.3480 V at ff_hot (SAEN 1.3480). The wider PMOS does not lower
      SAEN's excursion, which comes before the PMOS conducts.
   2. As 1, with a 1u/1u NMOS gate capacitor on each SO: 1.3444 V at
      sf_cold (SAEN 1.3434, SO 1.3441) and 1.3446 V at ff_hot (SAEN
      1.3446).
   3. SO reset 3u, SAEN's output PMOS 40u and the capacitors of 2:
      1.3437 V at sf_cold (SAEN 1.3428, SO 1.3434) and 1.3437 V at ff_hot
      (SAEN 1.3437).

   None was kept: each loads the sense node or the SAEN line, which the
   access time at ss_cold (6.11 ns, near its stretch target) and the
   phase margin would pay for, and none brings the figure to 1.32 V.

Status
   Out of reach: after three attempts the figure stays 23 to 24 mV above
   VDD at both corners, set by SAEN at the start of its edge, and a larger
   driver only moves the excursion from SO to SAEN. As failure log 4.1
   found for the select, every static CMOS output that switches passes
   its rail at the start of its edge, and a load only divides that charge;
   a read must switch SAEN while FSOURCE may be up. A detector that holds
   the whole read off while FSOURCE is up (SAEN, PRE and the load drivers
   static, not only RWL and the loads) was not tried; the row would then
   be set by whatever still couples into the held nodes. The row carries
   out_of_reach in the project's configuration with these three records,
   and stays printed as unmet with its figure from the CI run.


7 Every leaf drawn
==================

7.1 Read driver vias too close on one track
-------------------------------------------

Symptom
   The first drawing of the read driver failed V2.b at four places, one
   of them at (47.40, 8.635) on RWL (signoff run of its configuration).

Cause
   Where an NMOS column and a PMOS column of the same net have different
   finger counts, their Via2 landed 0.255 um apart on one channel track.

Fix
   A second Via2 within 0.45 um of another on the same net is left out,
   and Metal3 joins the two pads.

7.2 DVALID late at ss_cold through the drawn read driver
--------------------------------------------------------

Symptom
   With the drawn read driver in the macro, dvalid_access was 8.025 ns at
   ss_cold against 8 ns, where the schematic driver gave 7.829 ns
   (signoff sim read, ss_cold, first drawing).

Cause
   Wire on the RWL chain and on SAE: the SAE input track ran 45 um from
   the left edge (19 fF), the SAEN track was stretched to SAENB's length,
   and RWLENB, driven by the 0.5u MRIN, crossed several columns. The DVALID
   gate was 73 ps slower from SAED at ss_cold.

Fix
   The RWL path is packed into adjacent columns, the SAE pin sits on the
   top edge over its first stage (9.8 fF) and the SAEN track is no longer
   stretched: 7.940 ns. The RWLEN inverter went to 1.5u/2u, which brought
   access at ss_cold from 6.206 to 6.118 ns but left DVALID unchanged
   (7.924 ns), since DVALID waits for the sequencer's DONE and the SAEN
   return. The DVALID NAND's series NMOS went from 1u to 2u: 7.873 ns at
   ss_cold and 7.311 ns at ff_hot, with DVALID still 0.093 ns after SAEN's
   fall at the far end at ff_hot (signoff sim read, ss_cold and ff_hot,
   commit of this change, with every leaf drawn).

7.3 FSOURCE detector Metal1 area and a missed measure
-----------------------------------------------------

Symptom
   DRC M1.d at (7.455, 1.39), and the measure of the falling trip found
   nothing at every corner (signoff run of the detector's configuration).

Cause
   The Metal1 pad of the via on the output NMOS's drain was 0.084 um2,
   below 0.09 um2. The transient ended at 9.2 us, before the falling ramp
   ended at 10.2 us.

Fix
   The pad extends 0.21 um away from the gate, and the transient runs to
   11.2 us.

7.4 Select inverter output past VDD in the drawn program driver
---------------------------------------------------------------

Symptom
   On the extracted program driver the selected bit's SELB passed VDD by
   33 mV, and the thin-oxide stress rose to 1.2334 V at tt and 1.3584 V
   at sf_cold (signoff sim program, first drawing).

Cause
   The SEL and SELB jumpers ran side by side on Metal3 with 4.6 fF between
   them, so each SEL edge drove SELB outward.

Fix
   The jumpers and tracks are reordered so that SEL never runs beside
   SELB, and SELB never beside LSB or PGB: 0.5 fF, and 1.2043 V at tt and
   1.3246 V at sf_cold, where the schematic gave 1.2019 and 1.3222 V. The
   stress at sf_cold and ff_hot stays out of reach for the reason of 4.1.

7.5 Program driver wider than the column pitch
----------------------------------------------

Symptom
   The first drawing of the program driver was 9.94 um wide against the
   read row's 9.6 um pitch.

Cause
   The N-well margin of the select-load PMOS reached past the cell edge.

Fix
   Jumpers and device rows moved left and their gaps narrowed; the cell is
   9.6 um wide, with FN on Metal2 at the x of the row's FN pin.

7.6 A mismatch sample stopped with the 5 ns step
------------------------------------------------

Symptom
   In the CI run at c31381f, mismatch sample 10 of read_mc at fs_hot
   stopped on a time step too small at 1.169 us, in its set-up read, with
   trouble at the clock buffer's inner node.

Cause
   The largest step of 5 ns (6.10) lets the integrator enter the set-up
   read's clock edges in a way from which that sample does not recover;
   the same deck with 3 ns reads 0 wrong bits with a bitline margin of
   324 mV (ngspice on a copy of the CI run's deck, both steps).

Fix
   read_mc alone keeps the 3 ns step. Its 50 runs cost some 10 % more.

7.7 Reset and model timings through the drawn read driver
---------------------------------------------------------

Symptom
   In the CI run at c31381f, modes_reset_wordline gave 2.148 ns at
   ss_cold against 2 ns (1.87 ns with the schematic driver), PRE after
   RST_N 1.366 ns, and the model bench stopped at every corner because the
   load switch opened 0.015 ns before PRE rose at tt, a delay that the
   model needs to be positive.

Cause
   Wire on PRENB, PRE1 and PRE2 of the drawn driver, driven by 0.5u NMOS,
   delayed PRE's rise by about 0.2 ns, and RWL falls after PRE on a reset
   through RWLON's three-high NMOS stack.

Fix
   The PREN inverter and the first PRE buffer went to 1.5u/2u, and the
   RWLON stack to 4.5u in two fingers. At ss_cold PRE now follows RST_N in
   1.201 ns and RWL in 1.913 ns (signoff sim interrupts, ss_cold); the
   model bench passes at the five corners with the load switch opening
   0.031 to 0.079 ns after PRE and a sense delay error of at most 3.87 %
   (signoff sim model, five corners). The peak fuse current at ff_hot rose
   from 120.1 to 125.8 uA with the faster RWL fall, inside the 135 uA
   budget (signoff sim read, ff_hot). In the transistor driver the load
   switch opens on HOLD, which follows RWLEN and SAEN rather than PRE, so
   the model's delay from PRE was a small difference of two paths. The
   model now opens its load switches on its own hold (RWLEN or SAE), as the
   driver does, and the bench measures that delay from SAE's fall: 0.437
   to 0.946 ns over the five corners, with model_sense_delay unchanged at
   3.87 % worst (signoff sim model, five corners, after the CI run at
   836e666).

7.8 CI past its 30 minutes again after the review mends
-------------------------------------------------------

Symptom
   The CI script took 1924 s in a fresh clone at 631481f (spec check
   1781 s), against 1503 s at 836e666 (1393 s).

Cause
   Not fully established. The program driver's configuration now runs the
   macro's program bench, with its larger saved set, at fifteen settings,
   and the new FN row added five program runs of its own. Single runs were
   also slower than in the run before (the function bench's longest run
   397 s), so part of it is the spread of this machine.

Fix
   Partly: the FN row now reads the 3.6 V runs that program_unselected
   makes (f47fe65). The CI run of that commit was green but took 2124 s,
   slower still, so the spread of this machine dominates and the cause is
   not established. The CI run at a666b25, whose read bench runs longer
   (section 8.1), took 1424 s, inside the 30 minutes, so the item left the
   pending list; the spread from run to run remains unexplained.



8 Revision after the drawn leaves
=================================

8.1 Fuse current peak with seven programmed bits
------------------------------------------------

Symptom
   With bit 4 at 100 ohm and the seven other bits programmed, bit 4's
   fuse carried 199.4 uA at ff_hot in a normal read with the seven at
   8 kOhm and 255.4 uA in a margin read with them at 1 MOhm, and 234.8
   and 286.7 uA at ff, 1.32 V, -40 C with bcs passives, against 150 uA
   (scratch copies of the read deck on the extracted leaves, step held
   near 4.5 ps). Every bench read four programmed bits, and the read
   bench's steps of about 28 ps at the spike had read the normal case at
   ff_hot as 142.5 uA.

Cause
   PRE returns while RWL is still high. Each programmed column's fuse
   node then falls from about 0.5 V (0.7 V at 1 MOhm) through its read
   NMOS, whose channel charge grows with the fall and is drawn from RWL.
   Seven columns pulled RWL 0.25 V down in about 60 ps through the 8u
   pull-up, and the dip coupled through bit 4's read NMOS into its fuse
   node. The shaped RWL fall that follows gave a second spike of 123 to
   148 uA, larger in margin reads, where the 1 MOhm fuse nodes were still
   falling as RWL fell.

Fix
   A 48u PMOS (MRHP) holds RWL from shortly after its rise until RWLON
   falls. Its gate is pulled down slowly once RWL has passed 0.49 to
   0.61 VDD, and reaches mid-rail 0.9 to 1.5 ns after RWL does, so the
   rise keeps its shape; RWLON releases it directly.
   MRNP went from 0.6u to 0.35u, which slows the fall. To keep RWL within
   2 ns of RST_N at ss_cold, the sequencer raises PREN from RST_N in its
   output gate, and RWLON no longer waits for SAENB, which in a read only
   guarded the reset, since PRE itself returns only once SAENB is high.
   A 24u pull-up left 124 and 166 uA at ff_hot and delayed the rise by
   0.17 ns, the same with its predrivers scaled raised the rise spike to
   171 uA, and a slower PRE rise raised the fall spike to 132 uA, because
   the bitline clamp was still weak as RWL fell (scratch runs). The read
   bench now reads that word in both modes, with a pacer that holds the
   step near 4.5 ps on the RWL and PRE edges. The worst peak is 118.6 uA
   at ff_hot and 123.5 uA at ff, 1.32 V, -40 C, and RST_N to RWL is
   1.80 ns at ss_cold (signoff sim read, interrupts and the sweeps'
   ff_cold read, extracted leaves).

8.2 Reference start-up beyond 1 us at ss with bcs passives
----------------------------------------------------------

Symptom
   At ss, 1.08 V, -40 C with bcs passives VBIAS took 1149.5 ns from EN to
   within 1 % of its final value (signoff sim sweeps tripref, ss_bcs),
   against 1000 ns. The crossing run recorded before had been made on an
   earlier reference.

Cause
   VBIAS slewed down from VDD through MAST at about 2.2 V/us until some
   200 mV from its final 0.338 V, where MAST turned off, and then
   approached with a time constant of about 240 ns, set by the loop's
   lowest crossover, 0.62 MHz.

Fix
   A down-slew assist: a skewed inverter on the replica bitline (MDDP
   0.15u/2u, supplied from ENH so that it draws nothing in power-down,
   and MDDN 0.5u/0.25u) raises DN while the bitline sits well below
   balance, and a 4u/0.6u thick-oxide NMOS pulls VBIAS down while DN is
   high. At balance DN sits at 16 to 25 mV at each of the seven corners
   run (scratch), so the loop and the trip are unchanged. A wider input pair with source
   degeneration brought the ratio of the highest to the lowest crossover
   over the corners only from 17 down to 8 to 12, and every size that
   settled in time at ss_bcs left 32 to 58 deg of phase margin at
   sf_cold; a second MAST gave 1082 ns; an 8u pull-down overshot at
   ff_hot; the detector supplied from VDD drew 65 to 204 uA with EN low
   (scratch runs). Start-up is now 310 ns at ss_bcs and 613 ns at worst
   (fs_hot), with 61.6 deg of phase margin at sf_cold (signoff sim
   sweeps tripref, ten corners, extracted reference).
