sorfuse interrupts bench: RST_N, FSOURCE and EN during a read, schematic
* ---------------------------------------------------------------------------
* interrupts.spice    reads under RST_N, FSOURCE and EN events
* ---------------------------------------------------------------------------

.param vdd=1.2 vfs=3.3
.param rf0=8k rf1=200 rf2=8k rf3=200 rf4=200 rf5=8k rf6=200 rf7=8k
.param bl0=0 bl1=0 bl2=0 bl3=0 bl4=0 bl5=0 bl6=0 bl7=0
.param rblown=10k qblow=1.5n
.csparam vdd={vdd}

.param tready=1.2u tset={tready-40n}
.param rlow=200 ropen=20k

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include harness.spice

* ---------------------------------------------------------------------------
* Stimulus
* ---------------------------------------------------------------------------
* Cases 4 to 6 of the mode changes; cases 1 to 3 are the modes bench and
* case 7 the vdd_ramp bench, so that the three run side by side (failure log
* 5.6). EN rises at 10 ns from power-down and the cases follow one another
* from tready, when the reference has settled. The fuses hold 0xA5 (8 kOhm
* programmed, 200 ohm fresh), and address 4, a fresh fuse, is presented
* throughout. Each case's read is sampled on a rising edge E0:
*
*   case                          RD high (from tready)  E0        event
*   0 a normal read               4.7 to 6.7 ns          6.5 ns    none
*   4 RST_N asserted mid-read     34.7 to 36.7 ns        36.5 ns   RST_N at 39 ns
*   6 FSOURCE at 3.6 V            64.7 to 66.7 ns        66.5 ns   FSOURCE 50 to 90 ns
*   5 EN taken low mid-read       104.7 to 106.7 ns      106.5 ns  EN at 109 ns
*
* Read 0 leaves 0xA5 in the latches, as the reads of the modes bench do
* before these cases. Case 6 depends on it: SAEN kicks the sense outputs
* of the columns whose latch holds 1 (failure log 5.6).

Vclk0 clk_s   c0 pulse(0 {vdd} {tset+0.5n}   50p 50p 0.95n 2n 6)
Vclk  c0      0  pulse(0 {vdd} {tready+0.5n} 50p 50p 0.95n 2n)
Vrst rst_n_s 0 pwl(0 0 {tset+2n} 0 {tset+2.1n} {vdd} {tset+24n} {vdd} {tset+24.1n} 0
+ {tready+2n} 0 {tready+2.1n} {vdd} {tready+39n} {vdd} {tready+39.1n} 0
+ {tready+44n} 0 {tready+44.1n} {vdd})
Ven  en_s    0 pwl(0 0 10n 0 10.1n {vdd} {tready+109n} {vdd} {tready+109.1n} 0)
Vpgm pgm_s   0 dc 0
Va0  a0_s    0 dc 0
Va1  a1_s    0 dc 0
Va2  a2_s    0 dc {vdd}
Vrd  rd_s    0 pwl(0 0 {tset+2.6n} 0 {tset+2.7n} {vdd} {tset+4.6n} {vdd} {tset+4.7n} 0
+ {tready+4.6n} 0 {tready+4.7n} {vdd} {tready+6.7n} {vdd} {tready+6.8n} 0
+ {tready+34.6n} 0 {tready+34.7n} {vdd} {tready+36.7n} {vdd} {tready+36.8n} 0
+ {tready+64.6n} 0 {tready+64.7n} {vdd} {tready+66.7n} {vdd} {tready+66.8n} 0
+ {tready+104.6n} 0 {tready+104.7n} {vdd} {tready+106.7n} {vdd} {tready+106.8n} 0)
Vtm  tm_s    0 dc 0
Vfs  fsource 0 pwl(0 0 {tready+50n} 0 {tready+60n} 3.6 {tready+80n} 3.6 {tready+90n} 0)

* A normal read at tset of the opposite pattern leaves every latch
* opposite to the data. RST_N is asserted again before the fuses take
* their values. Resistances in kOhm.
Vset0 xdut.xbit0.xfuse.rset 0 pwl(0 {rlow/1e3} {tset+26n} {rlow/1e3} {tset+27n} {rf0/1e3})
Vset1 xdut.xbit1.xfuse.rset 0 pwl(0 {ropen/1e3} {tset+26n} {ropen/1e3} {tset+27n} {rf1/1e3})
Vset2 xdut.xbit2.xfuse.rset 0 pwl(0 {rlow/1e3} {tset+26n} {rlow/1e3} {tset+27n} {rf2/1e3})
Vset3 xdut.xbit3.xfuse.rset 0 pwl(0 {ropen/1e3} {tset+26n} {ropen/1e3} {tset+27n} {rf3/1e3})
Vset4 xdut.xbit4.xfuse.rset 0 pwl(0 {ropen/1e3} {tset+26n} {ropen/1e3} {tset+27n} {rf4/1e3})
Vset5 xdut.xbit5.xfuse.rset 0 pwl(0 {rlow/1e3} {tset+26n} {rlow/1e3} {tset+27n} {rf5/1e3})
Vset6 xdut.xbit6.xfuse.rset 0 pwl(0 {ropen/1e3} {tset+26n} {ropen/1e3} {tset+27n} {rf6/1e3})
Vset7 xdut.xbit7.xfuse.rset 0 pwl(0 {rlow/1e3} {tset+26n} {rlow/1e3} {tset+27n} {rf7/1e3})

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

* The largest time step is 5 ns: the reference settles quietly for 1.2 us
* before the first read, and every edge after it is placed by the sources'
* breakpoints and the truncation-error control (failure log 5.6 and 6.10).

.control
let half = vdd / 2
let t0 = 1.2e-6
let expect = vector(8) * 0
let expect[0] = 1
let expect[2] = 1
let expect[5] = 1
let expect[7] = 1

tran 0.05n 1.317u 0 5n

* ===========================================================================
* 0 A normal read, which the FSOURCE case needs
* ===========================================================================
* warm_errors counts wrong DOUT bits at read 0's DVALID rise, 8 where
* DVALID does not rise by E0 + 8 ns. Without 0xA5 in the latches the
* FSOURCE case reads a smaller stress, so any error there voids v_lv_read.

let warm_errors = 0
let tfrom = t0 + 4.6e-9
let tup = -1
meas tran tup when v(dvalid)=half rise=1 from=$&tfrom
if tup lt 0
  let warm_errors = 8
end
if tup gt t0 + 14.5e-9
  let warm_errors = 8
end
if warm_errors eq 0
  let index = 0
  foreach bit 0 1 2 3 4 5 6 7
    let dsample = -10
    meas tran dsample find v(dout$bit) at=$&tup
    let got = dsample gt half
    if got ne expect[index]
      let warm_errors = warm_errors + 1
    end
    let index = index + 1
    unlet dsample
  end
end
unlet tup
print warm_errors

* ===========================================================================
* 4 RST_N asserted in the middle of a read
* ===========================================================================
* RWL must be low and PRE on within 2 ns, with no fuse current spike above
* the peak read budget. Low is below 0.3 VDD, where every read NMOS is off,
* and on is above 0.7 VDD.

let tfrom = t0 + 38e-9
let tto = t0 + 44e-9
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
let tfrom = t0 + 64e-9
let tto = t0 + 78e-9
let v_lv_read = 10
meas tran v_lv_read max vspread from=$&tfrom to=$&tto
if warm_errors gt 0
  let v_lv_read = 10
end
print v_lv_read

* ===========================================================================
* 5 EN taken low in the middle of a read
* ===========================================================================
* No row: the outcome is reported.

let tat = t0 + 115.5e-9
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

.endc

.end
