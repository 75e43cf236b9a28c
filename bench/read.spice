sorfuse read bench: access, DVALID and peak fuse current in a burst and a margin read, schematic
* ---------------------------------------------------------------------------
* read.spice    access time, DVALID timing and peak fuse current
* ---------------------------------------------------------------------------

.param vdd=1.2 vfs=3.3
.param rhi=8k tmode=0 rdend=19.7n
.param tready=1.2u tset={tready-40n}
.param rlow=100 ropen=20k rword=8k tword={tready+30n}
.param rf0={rhi} rf1={rhi} rf2={rhi} rf3={rhi} rf4={rlow} rf5={rlow} rf6={rlow} rf7={rlow}
.param bl0=0 bl1=0 bl2=0 bl3=0 bl4=0 bl5=0 bl6=0 bl7=0
.param rblown=10k qblow=1.5n
.csparam vdd={vdd}

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include harness.spice

* ---------------------------------------------------------------------------
* Stimulus
* ---------------------------------------------------------------------------
* EN rises at 10 ns from power-down and the reference settles within 1 us
* (row tripref_startup), so every event below is counted from tready. RD is
* launched just after a rising edge, so it waits the longest for the edge
* that samples it (tready + 6.5 ns). In the normal run it stays high for three
* back-to-back reads, 6 ns apart. Bits 0 to 3 hold
* high fuses, 4 to 7 hold 100 ohm fuses.

* One more read follows with bit 4 alone at 100 ohm and the seven others
* programmed (rword). When PRE returns, the most programmed bitlines
* discharge through their read NMOS at once and pull RWL down, which
* couples into bit 4's fuse node, so this word sets the peak current.

* A normal read of the opposite pattern at tset leaves every latch opposite
* to the data, and RST_N is asserted again before the fuses change, so the
* sequencer starts the measured reads from reset as before.

Vclk0 clk_s   c0 pulse(0 {vdd} {tset+0.5n}   50p 50p 0.95n 2n 6)
Vclk  c0      0  pulse(0 {vdd} {tready+0.5n} 50p 50p 0.95n 2n)
Vrst rst_n_s 0 pwl(0 0 {tset+2n} 0 {tset+2.1n} {vdd} {tset+24n} {vdd} {tset+24.1n} 0
+ {tready+2n} 0 {tready+2.1n} {vdd})
Ven  en_s    0 pwl(0 0 10n 0 10.1n {vdd})
Vpgm pgm_s   0 dc 0
Va0  a0_s    0 dc 0
Va1  a1_s    0 dc 0
Va2  a2_s    0 dc 0
Vrd  rd_s    0 pwl(0 0 {tset+2.6n} 0 {tset+2.7n} {vdd} {tset+4.6n} {vdd} {tset+4.7n} 0
+ {tready+4.6n} 0 {tready+4.7n} {vdd} {tready+rdend} {vdd} {tready+rdend+0.1n} 0
+ {tword+4.6n} 0 {tword+4.7n} {vdd} {tword+6.6n} {vdd} {tword+6.7n} 0)
Vtm  tm_s    0 pwl(0 0 {tready+4.6n} 0 {tready+4.7n} {vdd*tmode} {tready+6.6n} {vdd*tmode} {tready+6.7n} 0
+ {tword+4.6n} 0 {tword+4.7n} {vdd*tmode} {tword+6.6n} {vdd*tmode} {tword+6.7n} 0)
Vfs  fsource 0 dc 0

* fuse resistances in kOhm, opposite pattern first
Vset0 xdut.xbit0.xfuse.rset 0 pwl(0 {rlow/1e3}  {tset+26n} {rlow/1e3}  {tset+27n} {rhi/1e3}
+ {tword} {rhi/1e3} {tword+1n} {rword/1e3})
Vset1 xdut.xbit1.xfuse.rset 0 pwl(0 {rlow/1e3}  {tset+26n} {rlow/1e3}  {tset+27n} {rhi/1e3}
+ {tword} {rhi/1e3} {tword+1n} {rword/1e3})
Vset2 xdut.xbit2.xfuse.rset 0 pwl(0 {rlow/1e3}  {tset+26n} {rlow/1e3}  {tset+27n} {rhi/1e3}
+ {tword} {rhi/1e3} {tword+1n} {rword/1e3})
Vset3 xdut.xbit3.xfuse.rset 0 pwl(0 {rlow/1e3}  {tset+26n} {rlow/1e3}  {tset+27n} {rhi/1e3}
+ {tword} {rhi/1e3} {tword+1n} {rword/1e3})
Vset4 xdut.xbit4.xfuse.rset 0 pwl(0 {ropen/1e3} {tset+26n} {ropen/1e3} {tset+27n} {rlow/1e3})
Vset5 xdut.xbit5.xfuse.rset 0 pwl(0 {ropen/1e3} {tset+26n} {ropen/1e3} {tset+27n} {rlow/1e3}
+ {tword} {rlow/1e3} {tword+1n} {rword/1e3})
Vset6 xdut.xbit6.xfuse.rset 0 pwl(0 {ropen/1e3} {tset+26n} {ropen/1e3} {tset+27n} {rlow/1e3}
+ {tword} {rlow/1e3} {tword+1n} {rword/1e3})
Vset7 xdut.xbit7.xfuse.rset 0 pwl(0 {ropen/1e3} {tset+26n} {ropen/1e3} {tset+27n} {rlow/1e3}
+ {tword} {rlow/1e3} {tword+1n} {rword/1e3})

* Time step pacer
* A sine on its own RC node, on while RWL and PRE are both above 30 mV
* (the RWL rise before PRE falls, and PRE's return before RWL is down),
* holds the step near 4.5 ps there, so the 40 ps fuse current spikes of
* those edges are resolved. It is not connected to the macro.
.param tpace=50p
Bpace pace 0 V = min(max((v(xdut.rwl) - 0.03) * 20, 0), 1) * min(max((v(xdut.pre) - 0.03) * 20, 0), 1)
+ * sin(6.283185307 * time / tpace)
Rpace pace pace_c 1
Cpace pace_c 0 1p

.save v(rd) v(clk) v(dvalid) v(xdut.saen) v(xdut.sae) v(xdut.done) v(xdut.saed) v(xdut.saenb) v(dout0) v(dout1) v(dout2) v(dout3)
+ v(dout4) v(dout5) v(dout6) v(dout7) v(xdut.vbias)
+ i(v.xdut.xbit4.xfuse.vsense) i(v.xdut.xbit5.xfuse.vsense)
+ i(v.xdut.xbit6.xfuse.vsense) i(v.xdut.xbit7.xfuse.vsense)
+ v(xdut.rwl) v(xdut.pre) v(xdut.ldnb) v(xdut.ldmb)
+ v(xdut.xrow.xcol0_so) v(xdut.xrow.xcol0_x) v(xdut.xrow.xcol0_xb) v(xdut.xrow.xcol0_bl)
+ v(xdut.xrow.xcol1_so) v(xdut.xrow.xcol1_x) v(xdut.xrow.xcol1_xb) v(xdut.xrow.xcol1_bl)
+ v(xdut.xrow.xcol2_so) v(xdut.xrow.xcol2_x) v(xdut.xrow.xcol2_xb) v(xdut.xrow.xcol2_bl)
+ v(xdut.xrow.xcol3_so) v(xdut.xrow.xcol3_x) v(xdut.xrow.xcol3_xb) v(xdut.xrow.xcol3_bl)
+ v(xdut.xrow.xcol4_so) v(xdut.xrow.xcol4_x) v(xdut.xrow.xcol4_xb) v(xdut.xrow.xcol4_bl)
+ v(xdut.xrow.xcol5_so) v(xdut.xrow.xcol5_x) v(xdut.xrow.xcol5_xb) v(xdut.xrow.xcol5_bl)
+ v(xdut.xrow.xcol6_so) v(xdut.xrow.xcol6_x) v(xdut.xrow.xcol6_xb) v(xdut.xrow.xcol6_bl)
+ v(xdut.xrow.xcol7_so) v(xdut.xrow.xcol7_x) v(xdut.xrow.xcol7_xb) v(xdut.xrow.xcol7_bl)

* ---------------------------------------------------------------------------
* Runs
* ---------------------------------------------------------------------------
* The margin read uses 50 kOhm for the high fuses, above its trip, and its
* second word 1 MOhm, an open fuse that lets the bitlines rise highest. Every
* measure starts from a value that fails its row, so a measure that finds
* nothing cannot pass. DVALID is judged on the three reads of the burst:
* its delay from RD, how long after the fall of SAEN at the row's far end
* (the return inverter there sees the same node), the data it flags, and
* how long it stays high before the next read's latch opens. A DVALID edge
* that never comes fails all four of its rows.

* From the measured RD on, each run also counts the latches that already
* hold the data and takes the largest excursion of a read-path node of the
* extracted row beyond VDD or VSS.

* The largest time step is 5 ns: the reference settles quietly for 1.2 us
* before the first read, and every edge after it is placed by the sources'
* breakpoints and the truncation-error control (failure log 5.6 and 6.10),
* with the pacer above on the RWL and PRE edges.

.control
set ipeak = 0
set wordfail = 0
set early = 0
set excursion = 0
foreach mode 0 1
  if $mode eq 1
    alterparam tmode=1
    alterparam rhi=50k
    alterparam rdend=6.6n
    alterparam rword=1Meg
    reset
    tran 0.1n 1.25u 0 5n
  else
    tran 0.05n 1.25u 0 5n
  end

  let half = vdd / 2
  let trd = -1
  meas tran trd when v(rd)=half rise=2

  * latches already at the data
  foreach bit 0 1 2 3 4 5 6 7
    let dstart = -10
    meas tran dstart find v(dout$bit) at=$&trd
    let held = (dstart gt half) eq ($bit lt 4)
    if dstart lt -5
      let held = 1
    end
    let count = $early + held
    set early = "$&count"
    unlet dstart
  end

  * rail excursion
  set nodes = ( xdut.rwl xdut.pre xdut.saen xdut.saenb xdut.ldnb xdut.ldmb )
  foreach col 0 1 2 3 4 5 6 7
    foreach kind so x xb bl
      set nodes = ( $nodes xdut.xrow.xcol{$col}_{$kind} )
    end
  end
  foreach node $nodes
    let vhigh = 10
    let vlow = -10
    meas tran vhigh max v($node) from=$&trd
    meas tran vlow min v($node) from=$&trd
    let beyond = (vhigh - vdd) * 1e3
    if -vlow * 1e3 gt beyond
      let beyond = -vlow * 1e3
    end
    if beyond gt $excursion
      set excursion = "$&beyond"
    end
    unlet vhigh vlow
  end

  let tlast = 0
  foreach bit 0 1 2 3 4 5 6 7
    let tbit = 1
    if $bit lt 4
      meas tran tbit when v(dout$bit)=half rise=1 from=1.2046u
    else
      meas tran tbit when v(dout$bit)=half fall=1 from=1.2046u
    end
    if tbit gt tlast
      let tlast = tbit
    end
    unlet tbit
  end
  let access = (tlast - trd) * 1e9

  * peak current of each 100 ohm fuse, bit 4 also through the last word
  foreach bit 4 5 6 7
    let ihigh = 1
    let ilow = -1
    if $bit eq 4
      meas tran ihigh max i(v.xdut.xbit{$bit}.xfuse.vsense) from=1.2045u
      meas tran ilow min i(v.xdut.xbit{$bit}.xfuse.vsense) from=1.2045u
    else
      meas tran ihigh max i(v.xdut.xbit{$bit}.xfuse.vsense) from=1.2045u to=1.23u
      meas tran ilow min i(v.xdut.xbit{$bit}.xfuse.vsense) from=1.2045u to=1.23u
    end
    let largest = ihigh * 1e6
    if -ilow * 1e6 gt largest
      let largest = -ilow * 1e6
    end
    if largest gt $ipeak
      set ipeak = "$&largest"
    end
    unlet ihigh ilow
  end
  let ihigh = 1
  let ilow = -1
  meas tran ihigh max i(v.xdut.xbit4.xfuse.vsense) from=1.23u
  meas tran ilow min i(v.xdut.xbit4.xfuse.vsense) from=1.23u
  let i_peak_word = ihigh * 1e6
  if -ilow * 1e6 gt i_peak_word
    let i_peak_word = -ilow * 1e6
  end
  print i_peak_word
  unlet ihigh ilow i_peak_word

  * The word must have been read, and read right, or its peak proves
  * nothing: a missing DVALID or a wrong bit fails the peak rows.
  let tword_up = -1
  meas tran tword_up when v(dvalid)=half rise=1 from=1.23u
  let word_errors = 0
  if tword_up lt 0
    let word_errors = 8
  else
    foreach bit 0 1 2 3 4 5 6 7
      let dword = -10
      meas tran dword find v(dout$bit) at=$&tword_up
      if (dword gt half) ne ($bit ne 4)
        let word_errors = word_errors + 1
      end
      unlet dword
    end
  end
  print word_errors
  if word_errors gt 0
    set ipeak = 1000
    set wordfail = 1
  end
  unlet tword_up word_errors

  if $mode eq 0
    let t_access = access
    print t_access

    let t_dvalid = 1e3
    let dvalid_lead = -1e3
    let dvalid_high = -1
    let errors = 8
    let tdv = 1
    meas tran tdv when v(dvalid)=half rise=1 from=1.2046u
    let t_dvalid = (tdv - trd) * 1e9

    let errors = 0
    let ahead = 1e3
    let high = 1e3
    foreach read 1 2 3
      let tup = -1
      let tsae = 1
      let tdown = -1
      meas tran tup when v(dvalid)=half rise=$read from=1.2046u
      meas tran tsae when v(xdut.saen)=half fall=$read from=1.2046u
      let gap = (tup - tsae) * 1e9
      if gap lt ahead
        let ahead = gap
      end
      if $read lt 3
        meas tran tdown when v(dvalid)=half fall=$read from=1.2046u
        let width = (tdown - tup) * 1e9
        if tup lt 0
          let width = -1
        end
        if width lt high
          let high = width
        end
      end
      if tup lt 0
        let errors = errors + 8
      else
        foreach bit 0 1 2 3 4 5 6 7
          let dsample = -10
          meas tran dsample find v(dout$bit) at=$&tup
          let got = dsample gt half
          if dsample lt -5
            let got = 1 - ($bit lt 4)
          end
          if got ne ($bit lt 4)
            let errors = errors + 1
          end
          unlet dsample
        end
      end
      unlet tup tsae tdown
    end
    let dvalid_lead = ahead
    let dvalid_high = high
    print t_dvalid
    print dvalid_lead
    print dvalid_high
    print errors
  else
    let t_access_margin = access
    print t_access_margin
  end
  unlet trd
end

let i_peak = $ipeak
if $wordfail eq 1
  let i_peak = 1000
end
print i_peak
let latched_early = $early
print latched_early
let rail_excursion = $excursion
print rail_excursion
.endc

.end
