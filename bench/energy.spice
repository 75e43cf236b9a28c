sorfuse energy bench: supply energy of one normal read, all fuses 100 ohm, schematic
* ---------------------------------------------------------------------------
* energy.spice    energy of one 8-bit normal read
* ---------------------------------------------------------------------------

.param vdd=1.2 vfs=3.3
.param tready=1.2u tset={tready-40n} ropen=20k
.param rf0=100 rf1=100 rf2=100 rf3=100 rf4=100 rf5=100 rf6=100 rf7=100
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
* EN rises at 10 ns from power-down, and the read waits tready for the
* reference to settle. RD is sampled by the edge at tready + 6.5 ns. The window runs from 1 ns before that
* edge to 7 ns after it, so it holds the whole read, the clock and the
* reference's standing current over four clock periods.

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

* A normal read at tset with every fuse at ropen leaves DOUT = 1, so the
* measured read flips every bit. RST_N is asserted again before the fuses
* fall to 100 ohm.
Vset0 xdut.xbit0.xfuse.rset 0 pwl(0 {ropen/1e3} {tset+26n} {ropen/1e3} {tset+27n} {rf0/1e3})
Vset1 xdut.xbit1.xfuse.rset 0 pwl(0 {ropen/1e3} {tset+26n} {ropen/1e3} {tset+27n} {rf1/1e3})
Vset2 xdut.xbit2.xfuse.rset 0 pwl(0 {ropen/1e3} {tset+26n} {ropen/1e3} {tset+27n} {rf2/1e3})
Vset3 xdut.xbit3.xfuse.rset 0 pwl(0 {ropen/1e3} {tset+26n} {ropen/1e3} {tset+27n} {rf3/1e3})
Vset4 xdut.xbit4.xfuse.rset 0 pwl(0 {ropen/1e3} {tset+26n} {ropen/1e3} {tset+27n} {rf4/1e3})
Vset5 xdut.xbit5.xfuse.rset 0 pwl(0 {ropen/1e3} {tset+26n} {ropen/1e3} {tset+27n} {rf5/1e3})
Vset6 xdut.xbit6.xfuse.rset 0 pwl(0 {ropen/1e3} {tset+26n} {ropen/1e3} {tset+27n} {rf6/1e3})
Vset7 xdut.xbit7.xfuse.rset 0 pwl(0 {ropen/1e3} {tset+26n} {ropen/1e3} {tset+27n} {rf7/1e3})

.save i(vidd) v(vddm) v(dout0) v(dout7)

* The largest time step is 5 ns: the reference settles quietly for 1.2 us
* before the first read, and every edge after it is placed by the sources'
* breakpoints and the truncation-error control (failure log 5.6 and 6.10).

.control
tran 0.1n 1.214u 0 5n
let power = i(vidd) * v(vddm)
let e_read = -1
meas tran energy integ power from=1.2055u to=1.2135u
let e_read = energy * 1e12
* a read that left DOUT7 high did not happen, and its energy means nothing
let dout_last = vdd
meas tran dout_last find v(dout7) at=1.2135u
if dout_last gt vdd / 2
  let e_read = 1e3
end
print e_read
.endc

.end
