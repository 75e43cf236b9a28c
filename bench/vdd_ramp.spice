sorfuse vdd_ramp bench: reference start-up with VDD ramped and EN already high, schematic
* ---------------------------------------------------------------------------
* vdd_ramp.spice    case 7 of the mode changes: VDD ramped with EN high
* ---------------------------------------------------------------------------
* VDD rises over 1 us with EN high, RST_N low, the clock stopped and every
* other input low; the reference must start by itself. t_vdd_settle runs
* from VDD at its full value to the last time VBIAS is outside 1 % of its
* final value. This was the last run of the modes bench, and is a bench of
* its own so that it runs beside the other cases (failure log 5.6).

.param vdd=1.2 vfs=3.3
.param rf0=8k rf1=200 rf2=8k rf3=200 rf4=200 rf5=8k rf6=200 rf7=8k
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
* EN follows VDD through its input buffer, which the ramping VDD feeds. The
* harness's VDD source is given its ramp in the run below. The operating
* point is taken with VDD at 0 V, where no latch holds a state.

Vclk clk_s   0 dc 0
Vrst rst_n_s 0 dc 0
Ven  en_s    0 dc {vdd}
Vpgm pgm_s   0 dc 0
Va0  a0_s    0 dc 0
Va1  a1_s    0 dc 0
Va2  a2_s    0 dc {vdd}
Vrd  rd_s    0 dc 0
Vtm  tm_s    0 dc 0
Vfs  fsource 0 dc 0

.save v(vdd) v(xdut.vbias)

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------

.control
* vset keeps the supply parameter: after the run, vdd names the saved node.
let vset = vdd
alter @vvdd[pwl] = [ 0 0 1e-6 $&vset ]
tran 2n 3u 0 2n
let vfinal = 0
meas tran vfinal avg v(xdut.vbias) from=2.9u to=3u
let band = abs(v(xdut.vbias) - vfinal) gt 0.01 * vfinal
let tlast = vecmax(band * time)
let t_vdd_settle = (tlast - 1e-6) * 1e9
if vfinal lt 0.1
  let t_vdd_settle = 1e4
end
* The harness's VDD source is DC; a ramp that did not take would start the
* reference from a full VDD, so VDD halfway up the ramp must be half of it.
let vmid = 0
meas tran vmid find v(vdd) at=0.5u
if abs(vmid - vset / 2) gt 0.02 * vset
  let t_vdd_settle = 1e4
end
print t_vdd_settle
.endc

.end
