sorfuse waves bench: one normal read at tt for the datasheet plot, extracted row
* ---------------------------------------------------------------------------
* waves.spice    read waveforms for the datasheet
* ---------------------------------------------------------------------------

.param vdd=1.2 vfs=3.3
.param tready=1.2u tset={tready-40n}
.param rlow=100 ropen=20k
.param rf0=8k rf1=8k rf2=8k rf3=8k rf4=100 rf5=100 rf6=100 rf7=100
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
* One normal read, RD launched just after a rising edge as in the read
* bench. Bit 0 holds 8 kOhm and bit 4 100 ohm.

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
+ {tready+4.6n} 0 {tready+4.7n} {vdd} {tready+6.6n} {vdd} {tready+6.7n} 0)
Vtm  tm_s    0 dc 0
Vfs  fsource 0 dc 0

* A normal read at tset of the opposite pattern leaves every latch
* opposite to the data. RST_N is asserted again before the fuses take
* their values. Resistances in kOhm.
Vset0 xdut.xbit0.xfuse.rset 0 pwl(0 {rlow/1e3} {tset+26n} {rlow/1e3} {tset+27n} {rf0/1e3})
Vset1 xdut.xbit1.xfuse.rset 0 pwl(0 {rlow/1e3} {tset+26n} {rlow/1e3} {tset+27n} {rf1/1e3})
Vset2 xdut.xbit2.xfuse.rset 0 pwl(0 {rlow/1e3} {tset+26n} {rlow/1e3} {tset+27n} {rf2/1e3})
Vset3 xdut.xbit3.xfuse.rset 0 pwl(0 {rlow/1e3} {tset+26n} {rlow/1e3} {tset+27n} {rf3/1e3})
Vset4 xdut.xbit4.xfuse.rset 0 pwl(0 {ropen/1e3} {tset+26n} {ropen/1e3} {tset+27n} {rf4/1e3})
Vset5 xdut.xbit5.xfuse.rset 0 pwl(0 {ropen/1e3} {tset+26n} {ropen/1e3} {tset+27n} {rf5/1e3})
Vset6 xdut.xbit6.xfuse.rset 0 pwl(0 {ropen/1e3} {tset+26n} {ropen/1e3} {tset+27n} {rf6/1e3})
Vset7 xdut.xbit7.xfuse.rset 0 pwl(0 {ropen/1e3} {tset+26n} {ropen/1e3} {tset+27n} {rf7/1e3})

.save v(clk) v(rd) v(dvalid) v(xdut.rwl) v(xdut.pre) v(xdut.saenb)
+ v(xdut.xrow.xcol0_bl) v(xdut.xrow.xcol4_bl) v(dout0) v(dout4)

* ---------------------------------------------------------------------------
* Plot
* ---------------------------------------------------------------------------
* Time is shifted so that RD rises at 0 ns. The plot is written into the
* run folder as read_waves.png.

.control
tran 0.02n 1.2165u 1.2u 1n
let trd = 0
meas tran trd when v(rd)=0.6 rise=1
let shift = time - trd
let t_ns = shift * 1e9
setscale t_ns
let rd = v(rd) + 6
let rwl = v(xdut.rwl) + 4.5
let pre = v(xdut.pre) + 3
let saenb = v(xdut.saenb) + 1.5
let bl_8k = v(xdut.xrow.xcol0_bl)
let bl_100 = v(xdut.xrow.xcol4_bl)
let dout_8k = v(dout0) - 1.5
let dout_100 = v(dout4) - 1.5
let dvalid = v(dvalid) - 3
set gnuplot_terminal=png/quit
set xbrushwidth=2
gnuplot read_waves rd rwl pre saenb bl_8k bl_100 dout_8k dout_100 dvalid xlimit -1 17 title 'Normal read at tt, extracted row (offsets of 1.5 V)' xlabel 'time from RD (ns)' ylabel 'V'
let waves_written = 1
print waves_written
.endc

.end
