sorfuse modes bench: mode changes and disturbances during a read, schematic
* ---------------------------------------------------------------------------
* modes.spice    reads under RD, TM_EN, PGM, RST_N, EN, VDD and FSOURCE events
* ---------------------------------------------------------------------------

.param vdd=1.2 vfs=3.3
.param rf0=8k rf1=200 rf2=8k rf3=200 rf4=200 rf5=8k rf6=200 rf7=8k
.param bl0=0 bl1=0 bl2=0 bl3=0 bl4=0 bl5=0 bl6=0 bl7=0
.param rblown=10k qblow=1.5n
.csparam vdd={vdd}

.param tready=1.2u latchset=1

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include harness.spice

* ---------------------------------------------------------------------------
* Stimulus
* ---------------------------------------------------------------------------
* EN rises at 10 ns from power-down and the cases follow one another from
* tready, when the reference has settled. The fuses hold 0xA5 (8 kOhm
* programmed, 200 ohm fresh), and address 4, a fresh fuse, is presented
* throughout. Each case's read is sampled on a rising edge E0:
*
*   case                          RD high (from tready)  E0        event
*   1 four reads, RD held high    4.7 to 25 ns           6.5 ns    none
*   2 TM_EN raised mid-read       34.7 to 36.7 ns        36.5 ns   TM_EN at 38.5 ns
*   3 PGM raised mid-read         64.7 to 66.7 ns        66.5 ns   PGM at 68.5 ns
*   4 RST_N asserted mid-read     94.7 to 96.7 ns        96.5 ns   RST_N at 99 ns
*   6 FSOURCE at 3.6 V            124.7 to 126.7 ns      126.5 ns  FSOURCE 110 to 150 ns
*   5 EN taken low mid-read       164.7 to 166.7 ns      166.5 ns  EN at 169 ns
*
* Case 7 ramps VDD in a run of its own.

Vclk clk_s   0 pulse(0 {vdd} {tready+0.5n} 50p 50p 0.95n 2n)
Vrst rst_n_s 0 pwl(0 0 {tready+2n} 0 {tready+2.1n} {vdd} {tready+99n} {vdd} {tready+99.1n} 0
+ {tready+104n} 0 {tready+104.1n} {vdd})
Ven  en_s    0 pwl(0 0 10n 0 10.1n {vdd} {tready+169n} {vdd} {tready+169.1n} 0)
Vpgm pgm_s   0 pwl(0 0 {tready+68.5n} 0 {tready+68.6n} {vdd} {tready+80.5n} {vdd} {tready+80.6n} 0)
Va0  a0_s    0 dc 0
Va1  a1_s    0 dc 0
Va2  a2_s    0 dc {vdd}
Vrd  rd_s    0 pwl(0 0 {tready+4.6n} 0 {tready+4.7n} {vdd} {tready+25n} {vdd} {tready+25.1n} 0
+ {tready+34.6n} 0 {tready+34.7n} {vdd} {tready+36.7n} {vdd} {tready+36.8n} 0
+ {tready+64.6n} 0 {tready+64.7n} {vdd} {tready+66.7n} {vdd} {tready+66.8n} 0
+ {tready+94.6n} 0 {tready+94.7n} {vdd} {tready+96.7n} {vdd} {tready+96.8n} 0
+ {tready+124.6n} 0 {tready+124.7n} {vdd} {tready+126.7n} {vdd} {tready+126.8n} 0
+ {tready+164.6n} 0 {tready+164.7n} {vdd} {tready+166.7n} {vdd} {tready+166.8n} 0)
Vtm  tm_s    0 pwl(0 0 {tready+38.5n} 0 {tready+38.6n} {vdd} {tready+60n} {vdd} {tready+60.1n} 0)
Vfs  fsource 0 pwl(0 0 {tready+110n} 0 {tready+120n} 3.6 {tready+140n} 3.6 {tready+150n} 0)

* Latches start opposite to the data, but not in the VDD ramp of case 7,
* whose operating point is taken with VDD at 0 V.
.ic v(xdut.xrow.xcol0_x)={vdd*latchset} v(xdut.xrow.xcol1_x)=0 v(xdut.xrow.xcol2_x)={vdd*latchset}
+ v(xdut.xrow.xcol3_x)=0 v(xdut.xrow.xcol4_x)=0 v(xdut.xrow.xcol5_x)={vdd*latchset}
+ v(xdut.xrow.xcol6_x)=0 v(xdut.xrow.xcol7_x)={vdd*latchset}

.save v(clk) v(rd) v(dvalid) v(vdd) v(vss) v(xdut.vbias) v(xdut.rwl) v(xdut.pre)
+ v(xdut.ldnb) v(xdut.ldmb) v(xdut.saen) v(xdut.saenb) v(xdut.sel4) v(rst_n)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ i(v.xdut.xbit0.xfuse.vsense) i(v.xdut.xbit1.xfuse.vsense)
+ i(v.xdut.xbit2.xfuse.vsense) i(v.xdut.xbit3.xfuse.vsense)
+ i(v.xdut.xbit4.xfuse.vsense) i(v.xdut.xbit5.xfuse.vsense)
+ i(v.xdut.xbit6.xfuse.vsense) i(v.xdut.xbit7.xfuse.vsense)
.save v(xdut.xrow.xcol0_bl) v(xdut.xrow.xcol1_bl) v(xdut.xrow.xcol2_bl)
+ v(xdut.xrow.xcol3_bl) v(xdut.xrow.xcol4_bl) v(xdut.xrow.xcol5_bl)
+ v(xdut.xrow.xcol6_bl) v(xdut.xrow.xcol7_bl)
+ v(xdut.xrow.xcol0_so) v(xdut.xrow.xcol1_so) v(xdut.xrow.xcol2_so)
+ v(xdut.xrow.xcol3_so) v(xdut.xrow.xcol4_so) v(xdut.xrow.xcol5_so)
+ v(xdut.xrow.xcol6_so) v(xdut.xrow.xcol7_so)

* ---------------------------------------------------------------------------
* Cases
* ---------------------------------------------------------------------------
* Every figure starts from a value that fails its row. DOUT is checked
* against 0xA5 with a procedure repeated in each case that reads it.

* The largest time step is 3 ns: the reference settles quietly for 1.2 us
* before the first read, and every edge after it is placed by the sources'
* breakpoints and the truncation-error control (failure log 5.6).

.control
let half = vdd / 2
let t0 = 1.2e-6
let expect = vector(8) * 0
let expect[0] = 1
let expect[2] = 1
let expect[5] = 1
let expect[7] = 1

tran 0.05n 1.38u 0 3n

* ===========================================================================
* 1 RD held high for four reads
* ===========================================================================

let burst_errors = 0
let tfrom = t0 + 4.6e-9
foreach read 1 2 3 4
  let tup = -1
  meas tran tup when v(dvalid)=half rise=$read from=$&tfrom
  if tup lt 0
    let burst_errors = burst_errors + 8
  end
  if tup gt t0 + 32e-9
    let burst_errors = burst_errors + 8
  end
  if tup gt 0
    let index = 0
    foreach bit 0 1 2 3 4 5 6 7
      let dsample = -10
      meas tran dsample find v(dout$bit) at=$&tup
      let got = dsample gt half
      if got ne expect[index]
        let burst_errors = burst_errors + 1
      end
      let index = index + 1
      unlet dsample
    end
  end
  unlet tup
end
print burst_errors

* ===========================================================================
* 2 TM_EN raised in the middle of a normal read
* ===========================================================================
* The read keeps its normal load (LDMB stays high) and its normal length
* (DVALID by E0 + 7.5 ns, where a margin read gives it after E0 + 9 ns).

let tm_errors = 0
let tfrom = t0 + 36e-9
let tto = t0 + 46e-9
let ldmb_low = 0
meas tran ldmb_low min v(xdut.ldmb) from=$&tfrom to=$&tto
if ldmb_low lt half
  let tm_errors = tm_errors + 1
end
let tup = -1
meas tran tup when v(dvalid)=half rise=1 from=$&tfrom
if tup gt t0 + 44e-9
  let tm_errors = tm_errors + 1
end
if tup lt 0
  let tm_errors = tm_errors + 8
else
  let index = 0
  foreach bit 0 1 2 3 4 5 6 7
    let dsample = -10
    meas tran dsample find v(dout$bit) at=$&tup
    let got = dsample gt half
    if got ne expect[index]
      let tm_errors = tm_errors + 1
    end
    let index = index + 1
    unlet dsample
  end
end
unlet tup
print tm_errors

* ===========================================================================
* 3 PGM raised in the middle of a read, FSOURCE at 0 V
* ===========================================================================
* The read finishes with the right data, and the select of bit 4 rises only
* after RWL has fallen. i_pgm_wait is the largest current through fuse 4
* after RWL has fallen below 2 % of VDD, where the read's own edge currents
* have died away, until its select rises.

let pgm_errors = 0
let tfrom = t0 + 66e-9
let tup = -1
let trwl = 1
let toff = 1
let tsel = 0
meas tran tup when v(dvalid)=half rise=1 from=$&tfrom
meas tran trwl when v(xdut.rwl)=0.1*vdd fall=1 from=$&tfrom
meas tran toff when v(xdut.rwl)=0.02*vdd fall=1 from=$&tfrom
meas tran tsel when v(xdut.sel4)=half rise=1 from=$&tfrom
if tsel le trwl
  let pgm_errors = pgm_errors + 1
end
if tup lt 0
  let pgm_errors = pgm_errors + 8
else
  let index = 0
  foreach bit 0 1 2 3 4 5 6 7
    let dsample = -10
    meas tran dsample find v(dout$bit) at=$&tup
    let got = dsample gt half
    if got ne expect[index]
      let pgm_errors = pgm_errors + 1
    end
    let index = index + 1
    unlet dsample
  end
end
let ifuse4 = abs(i(v.xdut.xbit4.xfuse.vsense))
let iwait = 1
meas tran iwait max ifuse4 from=$&toff to=$&tsel
let i_pgm_wait = iwait * 1e6
let t_sel_wait = (tsel - trwl) * 1e9
unlet tup trwl toff tsel iwait
print pgm_errors
print t_sel_wait
print i_pgm_wait

* ===========================================================================
* 4 RST_N asserted in the middle of a read
* ===========================================================================
* RWL must be low and PRE on within 2 ns, with no fuse current spike above
* the peak read budget. Low is below 0.3 VDD, where every read NMOS is off,
* and on is above 0.7 VDD.

let tfrom = t0 + 98e-9
let tto = t0 + 104e-9
let trstf = 0
let trwl = 1
let tpre = 1
meas tran trstf when v(rst_n)=half fall=1 from=$&tfrom
meas tran trwl when v(xdut.rwl)=0.3*vdd fall=1 from=$&tfrom
meas tran tpre when v(xdut.pre)=0.7*vdd rise=1 from=$&tfrom
let t_rst_rwl = (trwl - trstf) * 1e9
let t_rst_pre = (tpre - trstf) * 1e9
let ireset = 0
foreach bit 0 1 2 3 4 5 6 7
  let ifuse = abs(i(v.xdut.xbit{$bit}.xfuse.vsense))
  let ibit = 1
  meas tran ibit max ifuse from=$&trstf to=$&tto
  if ibit gt ireset
    let ireset = ibit
  end
  unlet ibit
end
let i_rst_peak = ireset * 1e6
unlet trstf trwl tpre
print t_rst_rwl
print t_rst_pre
print i_rst_peak

* ===========================================================================
* 6 FSOURCE left at 3.6 V through a read
* ===========================================================================
* Thin-oxide stress as in the program bench: the spread between the highest
* and the lowest node that any sg13_lv device of the read path touches,
* supplies included, from RD until the read has ended.

let vhigh = v(vdd)
let vlow = v(vss)
foreach node xdut.pre xdut.rwl xdut.ldnb xdut.ldmb xdut.saen xdut.saenb xdut.vbias
  let vhigh = (vhigh + v($node) + abs(vhigh - v($node))) / 2
  let vlow = (vlow + v($node) - abs(vlow - v($node))) / 2
end
foreach bit 0 1 2 3 4 5 6 7
  foreach node bl so
    let vnode = v(xdut.xrow.xcol{$bit}_{$node})
    let vhigh = (vhigh + vnode + abs(vhigh - vnode)) / 2
    let vlow = (vlow + vnode - abs(vlow - vnode)) / 2
  end
end
let vspread = vhigh - vlow
let tfrom = t0 + 124e-9
let tto = t0 + 138e-9
let v_lv_read = 10
meas tran v_lv_read max vspread from=$&tfrom to=$&tto
print v_lv_read

* ===========================================================================
* 5 EN taken low in the middle of a read
* ===========================================================================
* No row: the outcome is reported.

let tat = t0 + 175.5e-9
let en_dvalid = -1
meas tran en_dvalid find v(dvalid) at=$&tat
let en_dvalid = en_dvalid gt half
let en_dout_errors = 0
let index = 0
foreach bit 0 1 2 3 4 5 6 7
  let dsample = -10
  meas tran dsample find v(dout$bit) at=$&tat
  let got = dsample gt half
  if got ne expect[index]
    let en_dout_errors = en_dout_errors + 1
  end
  let index = index + 1
  unlet dsample
end
print en_dvalid
print en_dout_errors

* ===========================================================================
* 7 VDD ramped with EN already high
* ===========================================================================
* VDD rises over 1 us with RST_N low and the clock stopped; the reference
* must start by itself. t_vdd_settle runs from VDD at its full value to the
* last time VBIAS is outside 1 % of its final value.

alterparam latchset=0
reset
alter @vvdd[pwl] = [ 0 0 1e-6 $&vdd ]
alter @vrst[pwl] = [ 0 0 3u 0 ]
alter @vclk[pwl] = [ 0 0 3u 0 ]
alter @ven[pwl] = [ 0 $&vdd 3u $&vdd ]
alter @vfs[pwl] = [ 0 0 3u 0 ]
alter @vrd[pwl] = [ 0 0 3u 0 ]
alter @vpgm[pwl] = [ 0 0 3u 0 ]
alter @vtm[pwl] = [ 0 0 3u 0 ]
tran 2n 3u 0 2n
let vfinal = 0
meas tran vfinal avg v(xdut.vbias) from=2.9u to=3u
let band = abs(v(xdut.vbias) - vfinal) gt 0.01 * vfinal
let tlast = vecmax(band * time)
let t_vdd_settle = (tlast - 1e-6) * 1e9
if vfinal lt 0.1
  let t_vdd_settle = 1e4
end
print t_vdd_settle
.endc

.end
