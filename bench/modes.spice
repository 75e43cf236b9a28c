sorfuse modes bench: RD held high, TM_EN and PGM raised during a read, schematic
* ---------------------------------------------------------------------------
* modes.spice    reads under RD, TM_EN and PGM events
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
* EN rises at 10 ns from power-down and the cases follow one another from
* tready, when the reference has settled. The fuses hold 0xA5 (8 kOhm
* programmed, 200 ohm fresh), and address 4, a fresh fuse, is presented
* throughout. Each case's read is sampled on a rising edge E0:
*
*   case                          RD high (from tready)  E0        event
*   1 four reads, RD held high    4.7 to 25 ns           6.5 ns    none
*   2 TM_EN raised mid-read       34.7 to 36.7 ns        36.5 ns   TM_EN at 38.5 ns
*   3 PGM raised mid-read         64.7 to 66.7 ns        66.5 ns   PGM at 68.5 ns
*
* Cases 4 to 6 (RST_N, FSOURCE and EN during a read) are the interrupts
* bench, and case 7 (VDD ramped with EN high) the vdd_ramp bench, so that
* the three run side by side (failure log 5.6).

Vclk0 clk_s   c0 pulse(0 {vdd} {tset+0.5n}   50p 50p 0.95n 2n 6)
Vclk  c0      0  pulse(0 {vdd} {tready+0.5n} 50p 50p 0.95n 2n)
Vrst rst_n_s 0 pwl(0 0 {tset+2n} 0 {tset+2.1n} {vdd} {tset+24n} {vdd} {tset+24.1n} 0
+ {tready+2n} 0 {tready+2.1n} {vdd})
Ven  en_s    0 pwl(0 0 10n 0 10.1n {vdd})
Vpgm pgm_s   0 pwl(0 0 {tready+68.5n} 0 {tready+68.6n} {vdd} {tready+80.5n} {vdd} {tready+80.6n} 0)
Va0  a0_s    0 dc 0
Va1  a1_s    0 dc 0
Va2  a2_s    0 dc {vdd}
Vrd  rd_s    0 pwl(0 0 {tset+2.6n} 0 {tset+2.7n} {vdd} {tset+4.6n} {vdd} {tset+4.7n} 0
+ {tready+4.6n} 0 {tready+4.7n} {vdd} {tready+25n} {vdd} {tready+25.1n} 0
+ {tready+34.6n} 0 {tready+34.7n} {vdd} {tready+36.7n} {vdd} {tready+36.8n} 0
+ {tready+64.6n} 0 {tready+64.7n} {vdd} {tready+66.7n} {vdd} {tready+66.8n} 0)
Vtm  tm_s    0 pwl(0 0 {tready+38.5n} 0 {tready+38.6n} {vdd} {tready+60n} {vdd} {tready+60.1n} 0)
Vfs  fsource 0 dc 0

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

tran 0.05n 1.285u 0 5n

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

.endc

.end
