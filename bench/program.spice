sorfuse program bench: start-up, program bit 3, release, through the program drivers
* ---------------------------------------------------------------------------
* program.spice    program current, leakage and stress of the macro
* ---------------------------------------------------------------------------

.param vdd=1.2 vfs=3.3
.param rf0=100 rf1=100 rf2=100 rf3=100 rf4=100 rf5=100 rf6=100 rf7=100
.param bl0=0 bl1=0 bl2=0 bl3=0 bl4=0 bl5=0 bl6=0 bl7=0
.param rblown=50k qblow=1
.csparam vdd={vdd}
.csparam vfs={vfs}

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include harness.spice

* ---------------------------------------------------------------------------
* Stimulus
* ---------------------------------------------------------------------------
* qblow of 1 C keeps every fuse at 100 ohm. EN rises at 10 ns from
* power-down and RD stays low.
* FSOURCE ramps while RST_N is still low, then PGM selects bit 3 from
* 256.5 ns to 394.5 ns. The clock runs only around the two PGM edges.

Vclk1 clk_s c1 pulse(0 {vdd} 252.5n 50p 50p 0.95n 2n 4)
Vclk2 c1    0  pulse(0 {vdd} 390.5n 50p 50p 0.95n 2n 4)
Vrst rst_n_s 0 pwl(0 0 250n 0 250.1n {vdd})
Ven  en_s    0 pwl(0 0 10n 0 10.1n {vdd})
Vrd  rd_s    0 dc 0
Vtm  tm_s    0 dc 0
Vpgm pgm_s   0 pwl(0 0 254.7n 0 254.8n {vdd} 392.7n {vdd} 392.8n 0)
Va0  a0_s    0 dc {vdd}
Va1  a1_s    0 dc {vdd}
Va2  a2_s    0 dc 0

* Programming supply with its pad and wire resistance. The ramp takes 200 ns
* because the fuse node charges through the fuse, about 1.4 uA at this rate.
Vfs fsource_s 0 pwl(0 0 10n 0 210n {vfs})
Rfs fsource_s fsource 2

* AC probe on bit 0's fuse node, idle in the transient
Icfn 0 xdut.fn0 dc 0 ac 1

* Select registers power up selecting. Their slave latches are set through
* the instance names that synthesis gives each register.
.ic v(xdut.xseq.pgm_reg)={vdd}    v(xdut.xseq.xpgm_reg.net5)={vdd} v(xdut.xseq.xpgm_reg.net2)=0
+   v(xdut.xseq.sel_reg_0_)={vdd} v(xdut.xseq.xsel_reg_0_.net5)={vdd} v(xdut.xseq.xsel_reg_0_.net2)=0
+   v(xdut.xseq.sel_reg_1_)={vdd} v(xdut.xseq.xsel_reg_1_.net5)={vdd} v(xdut.xseq.xsel_reg_1_.net2)=0
+   v(xdut.xseq.sel_reg_2_)={vdd} v(xdut.xseq.xsel_reg_2_.net5)={vdd} v(xdut.xseq.xsel_reg_2_.net2)=0
+   v(xdut.xseq.sel_reg_3_)={vdd} v(xdut.xseq.xsel_reg_3_.net5)={vdd} v(xdut.xseq.xsel_reg_3_.net2)=0
+   v(xdut.xseq.sel_reg_4_)={vdd} v(xdut.xseq.xsel_reg_4_.net5)={vdd} v(xdut.xseq.xsel_reg_4_.net2)=0
+   v(xdut.xseq.sel_reg_5_)={vdd} v(xdut.xseq.xsel_reg_5_.net5)={vdd} v(xdut.xseq.xsel_reg_5_.net2)=0
+   v(xdut.xseq.sel_reg_6_)={vdd} v(xdut.xseq.xsel_reg_6_.net5)={vdd} v(xdut.xseq.xsel_reg_6_.net2)=0
+   v(xdut.xseq.sel_reg_7_)={vdd} v(xdut.xseq.xsel_reg_7_.net5)={vdd} v(xdut.xseq.xsel_reg_7_.net2)=0

* Column latches are set too, because an unset latch in all eight columns
* stalls the operating point at ss_cold.
.ic v(xdut.xrow.xcol0_x)=0 v(xdut.xrow.xcol1_x)=0 v(xdut.xrow.xcol2_x)=0
+   v(xdut.xrow.xcol3_x)=0 v(xdut.xrow.xcol4_x)=0 v(xdut.xrow.xcol5_x)=0
+   v(xdut.xrow.xcol6_x)=0 v(xdut.xrow.xcol7_x)=0

* ---------------------------------------------------------------------------
* Saved nodes
* ---------------------------------------------------------------------------

.save v(fsource) v(vdd) v(vss) v(xdut.sel3) v(xdut.fn0)
+ i(v.xdut.xbit0.xfuse.vsense) i(v.xdut.xbit1.xfuse.vsense)
+ i(v.xdut.xbit2.xfuse.vsense) i(v.xdut.xbit3.xfuse.vsense)
+ i(v.xdut.xbit4.xfuse.vsense) i(v.xdut.xbit5.xfuse.vsense)
+ i(v.xdut.xbit6.xfuse.vsense) i(v.xdut.xbit7.xfuse.vsense)
+ v(xdut.pre) v(xdut.rwl) v(xdut.ldnb) v(xdut.ldmb) v(xdut.saen) v(xdut.saenb) v(xdut.vbias)
.save v(xdut.xrow.xcol0_bl) v(xdut.xrow.xcol0_xn) v(xdut.xrow.xcol0_xm)
+ v(xdut.xrow.xcol0_so) v(xdut.xrow.xcol0_cp) v(xdut.xrow.xcol0_cn)
.save v(xdut.xrow.xcol1_bl) v(xdut.xrow.xcol1_xn) v(xdut.xrow.xcol1_xm)
+ v(xdut.xrow.xcol1_so) v(xdut.xrow.xcol1_cp) v(xdut.xrow.xcol1_cn)
.save v(xdut.xrow.xcol2_bl) v(xdut.xrow.xcol2_xn) v(xdut.xrow.xcol2_xm)
+ v(xdut.xrow.xcol2_so) v(xdut.xrow.xcol2_cp) v(xdut.xrow.xcol2_cn)
.save v(xdut.xrow.xcol3_bl) v(xdut.xrow.xcol3_xn) v(xdut.xrow.xcol3_xm)
+ v(xdut.xrow.xcol3_so) v(xdut.xrow.xcol3_cp) v(xdut.xrow.xcol3_cn)
.save v(xdut.xrow.xcol4_bl) v(xdut.xrow.xcol4_xn) v(xdut.xrow.xcol4_xm)
+ v(xdut.xrow.xcol4_so) v(xdut.xrow.xcol4_cp) v(xdut.xrow.xcol4_cn)
.save v(xdut.xrow.xcol5_bl) v(xdut.xrow.xcol5_xn) v(xdut.xrow.xcol5_xm)
+ v(xdut.xrow.xcol5_so) v(xdut.xrow.xcol5_cp) v(xdut.xrow.xcol5_cn)
.save v(xdut.xrow.xcol6_bl) v(xdut.xrow.xcol6_xn) v(xdut.xrow.xcol6_xm)
+ v(xdut.xrow.xcol6_so) v(xdut.xrow.xcol6_cp) v(xdut.xrow.xcol6_cn)
.save v(xdut.xrow.xcol7_bl) v(xdut.xrow.xcol7_xn) v(xdut.xrow.xcol7_xm)
+ v(xdut.xrow.xcol7_so) v(xdut.xrow.xcol7_cp) v(xdut.xrow.xcol7_cn)
.save v(xdut.sel0) v(xdut.sel1) v(xdut.sel2) v(xdut.sel3)
+ v(xdut.sel4) v(xdut.sel5) v(xdut.sel6) v(xdut.sel7)
.save v(xdut.xbit0.xprog.selb) v(xdut.xbit1.xprog.selb)
+ v(xdut.xbit2.xprog.selb) v(xdut.xbit3.xprog.selb)
+ v(xdut.xbit4.xprog.selb) v(xdut.xbit5.xprog.selb)
+ v(xdut.xbit6.xprog.selb) v(xdut.xbit7.xprog.selb)
.save v(xdut.xbit0.xprog.ls) v(xdut.xbit0.xprog.pgb) v(xdut.xbit0.xprog.pg)
+ v(xdut.xbit1.xprog.ls) v(xdut.xbit1.xprog.pgb) v(xdut.xbit1.xprog.pg)
+ v(xdut.xbit2.xprog.ls) v(xdut.xbit2.xprog.pgb) v(xdut.xbit2.xprog.pg)
+ v(xdut.xbit3.xprog.ls) v(xdut.xbit3.xprog.pgb) v(xdut.xbit3.xprog.pg)
+ v(xdut.xbit4.xprog.ls) v(xdut.xbit4.xprog.pgb) v(xdut.xbit4.xprog.pg)
+ v(xdut.xbit5.xprog.ls) v(xdut.xbit5.xprog.pgb) v(xdut.xbit5.xprog.pg)
+ v(xdut.xbit6.xprog.ls) v(xdut.xbit6.xprog.pgb) v(xdut.xbit6.xprog.pg)
+ v(xdut.xbit7.xprog.ls) v(xdut.xbit7.xprog.pgb) v(xdut.xbit7.xprog.pg)

* ---------------------------------------------------------------------------
* Run and figures
* ---------------------------------------------------------------------------
* Windows: start-up 0 to 250 ns, selected cell steady 300 to 390 ns and
* released 420 to 450 ns. Unselected cells and thin-oxide stress are taken
* over 215 to 450 ns, all the time FSOURCE is at full value, select edges
* included. Currents are taken as magnitudes, so a sign slip cannot hide one.

.control
tran 1n 450n

* fuse currents
foreach bit 0 1 2 3 4 5 6 7
  let ifuse{$bit} = abs(i(v.xdut.xbit{$bit}.xfuse.vsense))
end

* start-up, every cell
meas tran istart max ifuse0 from=0 to=250n
foreach bit 1 2 3 4 5 6 7
  meas tran ipeak max ifuse{$bit} from=0 to=250n
  if ipeak gt istart
    let istart = ipeak
  end
  unlet ipeak
end
let i_startup = istart * 1e6

* selected cell
meas tran iavg avg ifuse3 from=300n to=390n
meas tran imin min ifuse3 from=300n to=390n
meas tran irel max ifuse3 from=420n to=450n
let i_prog = iavg * 1e3
let i_on = imin * 1e3
let i_off = irel * 1e6

* unselected cells
meas tran iworst max ifuse0 from=215n to=450n
foreach bit 1 2 4 5 6 7
  meas tran ileak max ifuse{$bit} from=215n to=450n
  if ileak gt iworst
    let iworst = ileak
  end
  unlet ileak
end
let i_unsel = iworst * 1e6

* Thin-oxide stress is bounded by the spread between the highest and the
* lowest node that any sg13_lv device of the bitlines, sense stages, load
* stacks, read lines and select inverters connects to, supplies included.
let vhigh = v(vdd)
let vlow = v(vss)
foreach node xdut.pre xdut.rwl xdut.ldnb xdut.ldmb xdut.saen xdut.saenb xdut.vbias
  let vhigh = (vhigh + v($node) + abs(vhigh - v($node))) / 2
  let vlow = (vlow + v($node) - abs(vlow - v($node))) / 2
end
foreach bit 0 1 2 3 4 5 6 7
  foreach node bl xn xm so cp cn
    let vnode = v(xdut.xrow.xcol{$bit}_{$node})
    let vhigh = (vhigh + vnode + abs(vhigh - vnode)) / 2
    let vlow = (vlow + vnode - abs(vlow - vnode)) / 2
  end
  let vnode = v(xdut.sel{$bit})
  let vhigh = (vhigh + vnode + abs(vhigh - vnode)) / 2
  let vlow = (vlow + vnode - abs(vlow - vnode)) / 2
  let vnode = v(xdut.xbit{$bit}.xprog.selb)
  let vhigh = (vhigh + vnode + abs(vhigh - vnode)) / 2
  let vlow = (vlow + vnode - abs(vlow - vnode)) / 2
end
let vspread = vhigh - vlow
meas tran v_lv_max max vspread from=215n to=450n

* hv PMOS at 0.5 um: buffer devices of every program driver, whole run
let vzero = v(fsource) - v(fsource)
meas tran vdsworst max vzero from=0 to=450n
meas tran vdgworst max vzero from=0 to=450n
foreach bit 0 1 2 3 4 5 6 7
  let vds1 = abs(v(fsource) - v(xdut.xbit{$bit}.xprog.pgb))
  let vdg1 = abs(v(xdut.xbit{$bit}.xprog.pgb) - v(xdut.xbit{$bit}.xprog.ls))
  let vds2 = abs(v(fsource) - v(xdut.xbit{$bit}.xprog.pg))
  let vdg2 = abs(v(xdut.xbit{$bit}.xprog.pg) - v(xdut.xbit{$bit}.xprog.pgb))
  meas tran vds1max max vds1 from=0 to=450n
  meas tran vdg1max max vdg1 from=0 to=450n
  meas tran vds2max max vds2 from=0 to=450n
  meas tran vdg2max max vdg2 from=0 to=450n
  let vdsworst = (vdsworst + vds1max + abs(vdsworst - vds1max)) / 2
  let vdsworst = (vdsworst + vds2max + abs(vdsworst - vds2max)) / 2
  let vdgworst = (vdgworst + vdg1max + abs(vdgworst - vdg1max)) / 2
  let vdgworst = (vdgworst + vdg2max + abs(vdgworst - vdg2max)) / 2
  unlet vds1max vdg1max vds2max vdg2max
end
let v_hv_short_vds = vdsworst
let v_hv_short_vdg = vdgworst

print i_prog
print i_on
print i_off
print i_unsel
print i_startup
print v_lv_max
print v_hv_short_vds
print v_hv_short_vdg

* Fuse node capacitance of bit 0 in fF, from the imaginary part of the
* admittance that the probe sees at 1 GHz, the scale of FSOURCE's step.
* The operating point is the bench's start: FSOURCE at 0 V, every driver
* off and FN at 0 V, as in a read. It counts the program NMOS, the read
* NMOS and every wire on FN. The bench fuse has no capacitance, and its
* conductance stays in the real part.
ac lin 1 1g 1g
let c_fn = imag(1 / v(xdut.fn0)) / (2 * pi * 1e9) * 1e15
print c_fn
.endc

.end
