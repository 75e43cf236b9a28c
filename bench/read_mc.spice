sorfuse read_mc bench: 200 ohm and 8 kOhm fuses with mismatch, normal read, schematic
* ---------------------------------------------------------------------------
* read_mc.spice    normal read of 200 ohm and 8 kOhm fuses
* ---------------------------------------------------------------------------

.param vdd=1.2 vfs=3.3
.param tready=1.2u tset={tready-40n}
.param rlow=200 ropen=20k
.param rf0=200 rf1=8k rf2=200 rf3=8k rf4=200 rf5=8k rf6=200 rf7=8k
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
* Odd bits hold 8 kOhm and even bits 200 ohm, so that each mismatch sample
* reads four columns of each value in one read. Every latch starts opposite
* to its expected data. EN rises at 10 ns from power-down, and the read
* waits tready for the reference to settle.

Vclk0 clk_s   c0 pulse(0 {vdd} {tset+0.5n}   50p 50p 0.95n 2n 6)
Vclk  c0      0  pulse(0 {vdd} {tready+0.5n} 50p 50p 0.95n 2n)
Vrst rst_n_s 0 pwl(0 0 {tset+2n} 0 {tset+2.1n} {vdd} {tset+24n} {vdd} {tset+24.1n} 0
+ {tready+0.3n} 0 {tready+0.4n} {vdd})
Ven  en_s    0 pwl(0 0 10n 0 10.1n {vdd})
Vpgm pgm_s   0 dc 0
Va0  a0_s    0 dc 0
Va1  a1_s    0 dc 0
Va2  a2_s    0 dc 0
Vrd  rd_s    0 pwl(0 0 {tset+2.6n} 0 {tset+2.7n} {vdd} {tset+4.6n} {vdd} {tset+4.7n} 0
+ {tready+0.6n} 0 {tready+0.7n} {vdd} {tready+2.6n} {vdd} {tready+2.7n} 0)
Vtm  tm_s    0 dc 0
Vfs  fsource 0 dc 0

* A normal read at tset of the opposite pattern leaves every latch
* opposite to the data. RST_N is asserted again before the fuses take
* their values. Resistances in kOhm.
Vset0 xdut.xbit0.xfuse.rset 0 pwl(0 {ropen/1e3} {tset+26n} {ropen/1e3} {tset+27n} {rf0/1e3})
Vset1 xdut.xbit1.xfuse.rset 0 pwl(0 {rlow/1e3} {tset+26n} {rlow/1e3} {tset+27n} {rf1/1e3})
Vset2 xdut.xbit2.xfuse.rset 0 pwl(0 {ropen/1e3} {tset+26n} {ropen/1e3} {tset+27n} {rf2/1e3})
Vset3 xdut.xbit3.xfuse.rset 0 pwl(0 {rlow/1e3} {tset+26n} {rlow/1e3} {tset+27n} {rf3/1e3})
Vset4 xdut.xbit4.xfuse.rset 0 pwl(0 {ropen/1e3} {tset+26n} {ropen/1e3} {tset+27n} {rf4/1e3})
Vset5 xdut.xbit5.xfuse.rset 0 pwl(0 {rlow/1e3} {tset+26n} {rlow/1e3} {tset+27n} {rf5/1e3})
Vset6 xdut.xbit6.xfuse.rset 0 pwl(0 {ropen/1e3} {tset+26n} {ropen/1e3} {tset+27n} {rf6/1e3})
Vset7 xdut.xbit7.xfuse.rset 0 pwl(0 {rlow/1e3} {tset+26n} {rlow/1e3} {tset+27n} {rf7/1e3})

.save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(xdut.saenb) v(xdut.rbl)
+ v(xdut.xrow.xcol0_bl) v(xdut.xrow.xcol1_bl) v(xdut.xrow.xcol2_bl) v(xdut.xrow.xcol3_bl)
+ v(xdut.xrow.xcol4_bl) v(xdut.xrow.xcol5_bl) v(xdut.xrow.xcol6_bl) v(xdut.xrow.xcol7_bl)

* ---------------------------------------------------------------------------
* Runs
* ---------------------------------------------------------------------------
* Bitline margin: distance of each bitline from the replica bitline, which
* the loop holds at the replica inverter's threshold, when SAENB rises and
* the latch holds. Positive when on the correct side.

* The largest time step is 3 ns, not the 5 ns of the other read benches:
* with 5 ns one mismatch sample at fs_hot stopped on a time step too small
* in its set-up read (failure log 7.6).

.control
tran 0.1n 1.21u 0 3n

let errors = 0
let bl_margin = 1e3
let half = vdd / 2
let thold = 1
meas tran thold when v(xdut.saenb)=half rise=1 from=1.203u
let vref = 10
meas tran vref find v(xdut.rbl) at=$&thold
let index = 0
foreach bit 0 1 2 3 4 5 6 7
  let high = index % 2
  let dsample = -10
  meas tran dsample find v(dout$bit) at=1.2095u
  let got = dsample gt half
  if dsample lt -5
    let got = 1 - high
  end
  if got ne high
    let errors = errors + 1
  end
  let vbl = -10
  meas tran vbl find v(xdut.xrow.xcol{$bit}_bl) at=$&thold
  let distance = (vbl - vref) * 1e3
  if high eq 0
    let distance = -distance
  end
  if distance lt bl_margin
    let bl_margin = distance
  end
  let index = index + 1
  unlet dsample vbl
end

print errors
print bl_margin
.endc

.end
