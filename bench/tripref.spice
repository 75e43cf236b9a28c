tripref bench: runs the sorfuse_tripref schematic with its replica column on the bias line of the eight sorfuse_rdcol columns
* ---------------------------------------------------------------------------
* tripref.spice    trip reference start-up, loop margin and read kick
* ---------------------------------------------------------------------------

.param vdd=1.2 vfs=3.3

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.include ../spice/sorfuse_rdrow.spice
.include ../build/xschem/sorfuse_rdcol.spice
.include ../build/xschem/sorfuse_rddrv.spice
.include ../build/xschem/sorfuse_tripref.spice
.include ../build/xschem/sorfuse_rdrep.spice
.include ../build/xschem/sorfuse_rdend.spice

* ---------------------------------------------------------------------------
* Timing
* ---------------------------------------------------------------------------
* EN rises at ten, the first read edge E0 comes at tread, and the burst holds
* eight normal reads of 6 ns. The control block repeats these times.

.param ten   = 20n
.param tread = 2u

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
* The reference core has its own supply source. Its replica column draws from
* the row supply, where nothing else draws between reads.

Vvdd    vdd    0 {vdd}
Vvddref vddref 0 {vdd}
Vfs     fsource 0 0

* ---------------------------------------------------------------------------
* Enable
* ---------------------------------------------------------------------------
* Venhold is 0 V in the transient and lifts EN to VDD for the loop analysis.

Venpulse en_p   0    pulse(0 {vdd} {ten} 50p 50p 10u 20u)
Venhold  en_s   en_p 0
Xben     en     en_s vdd 0 sg13g2_buf_1

* ---------------------------------------------------------------------------
* Trip reference, loop break at VFB
* ---------------------------------------------------------------------------
* In the transient VFB is tied to VBIAS through Rbreak. For the loop
* analysis the loop is opened at DC too: VFB is driven from Vinject at the
* settled VBIAS, and VBIAS is held at that value at DC only, through Lpin
* at 1 GH.
* The operating point then has no loop to solve, which failed with the loop
* closed at ss_cold and sf_cold.

Xref    en rbl rso rfn vbias enb enh vddref 0 sorfuse_tripref
Rbreak  vbias  vfb     1m
Rinject vfb    inject  1e15
Vinject inject 0       dc 0 ac 1
Lpin    vbias  pinmid  1p
Rpin    pinmid pinsrc  1e15
Vpin    pinsrc 0       dc 0

* ---------------------------------------------------------------------------
* Read drivers and row
* ---------------------------------------------------------------------------

Vrwlen rwlen_s 0 pulse(0 {vdd} {tread}     50p 50p 4.95n 6n 8)
Vpren  pren_s  0 pulse({vdd} 0 {tread+1n}  50p 50p 4.95n 6n 8)
Vsae   sae_s   0 pulse(0 {vdd} {tread+2n}  50p 50p 2.95n 6n 8)
Xbrwl  rwlen   rwlen_s vdd 0 sg13g2_buf_1
Xbpre  pren    pren_s  vdd 0 sg13g2_buf_1
Xbsae  sae     sae_s   vdd 0 sg13g2_buf_1
Xbmrg  mrg     0       vdd 0 sg13g2_buf_1

Xdrv rwlen pren sae mrg 0 saed 0 rwl pre saen saenb ldnb ldmb dvalid vdd 0 sorfuse_rddrv
Xrow fn0 fn1 fn2 fn3 fn4 fn5 fn6 fn7 rwl pre ldnb ldmb saen saenb vbias
+ vfb enb enh rfn rbl rso saed dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 vdd 0 sorfuse_rdrow

* fuses on kit resistors, even bits unprogrammed
Xf0 fn0 fsource 0 rsil w=1e-6   l=20.3e-6 m=1 b=0
Xf1 fn1 fsource 0 rppd w=0.5e-6 l=15.3e-6 m=1 b=0
Xf2 fn2 fsource 0 rsil w=1e-6   l=20.3e-6 m=1 b=0
Xf3 fn3 fsource 0 rppd w=0.5e-6 l=15.3e-6 m=1 b=0
Xf4 fn4 fsource 0 rsil w=1e-6   l=20.3e-6 m=1 b=0
Xf5 fn5 fsource 0 rppd w=0.5e-6 l=15.3e-6 m=1 b=0
Xf6 fn6 fsource 0 rsil w=1e-6   l=20.3e-6 m=1 b=0
Xf7 fn7 fsource 0 rppd w=0.5e-6 l=15.3e-6 m=1 b=0

* output loads
Xld0 load0 dout0 vdd 0 sg13g2_inv_1
Xld1 load1 dout1 vdd 0 sg13g2_inv_1
Xld2 load2 dout2 vdd 0 sg13g2_inv_1
Xld3 load3 dout3 vdd 0 sg13g2_inv_1
Xld4 load4 dout4 vdd 0 sg13g2_inv_1
Xld5 load5 dout5 vdd 0 sg13g2_inv_1
Xld6 load6 dout6 vdd 0 sg13g2_inv_1
Xld7 load7 dout7 vdd 0 sg13g2_inv_1


.options method=gear reltol=1e-4

.save v(vbias) v(vfb) v(en) v(rbl) v(rso) v(rfn) v(xref.vm) v(xref.mir) v(xref.upb)
+ v(xref.tcp) v(xref.tcn) v(xrow.xrep_rxn) v(xrow.xrep_scp) v(xrow.xrep_scn) i(vvddref) i(vvdd) v(dout0) v(dout1)

.control
let vsupply = @vvdd[dc]
let tread   = 2e-6

* ===========================================================================
* Start-up and read burst
* ===========================================================================

tran 10p 2.049u 0 1n

meas tran vsettled avg v(vbias)    from=1.9u  to=2u
meas tran isupply  avg i(vvddref)  from=1.9u  to=2u
meas tran irow     avg i(vvdd)     from=1.9u  to=2u
meas tran ioff     avg i(vvddref)  from=5n    to=15n
meas tran tenrise  when v(en)='vsupply/2' rise=1
meas tran vfirst   avg v(vbias)    from=1.999u to=2u
meas tran vlast    avg v(vbias)    from=2.041u to=2.042u
meas tran vhigh    max v(vbias)    from=2u to=2.049u
meas tran vlow     min v(vbias)    from=2u to=2.049u

* last time point before the burst with VBIAS outside 1 % of its settled value
let band    = abs(v(vbias) - vsettled) gt 0.01 * vsettled
let early   = time lt tread
let outside = band * early * time
let tlast   = vecmax(outside)

* both data values at the last hold, one column of each kind
meas tran dzero find v(dout0) at=2.0465u
meas tran done  find v(dout1) at=2.0465u

let t_settle    = (tlast - tenrise) * 1e9
let i_standby   = -(isupply + irow) * 1e6
let i_disabled  = -ioff * 1e6
let vbias_kick  = 1e3 * ((vhigh - vsettled) gt (vsettled - vlow)) * (vhigh - vsettled) + 1e3 * ((vhigh - vsettled) le (vsettled - vlow)) * (vsettled - vlow)
let vbias_drift = (vlast - vfirst) * 1e3

echo "vbias_settled = $&vsettled"
echo "dout_zero = $&dzero"
echo "dout_one = $&done"
echo "t_settle = $&t_settle"
echo "i_standby = $&i_standby"
echo "i_disabled = $&i_disabled"
echo "vbias_kick = $&vbias_kick"
echo "vbias_drift = $&vbias_drift"

* ===========================================================================
* Loop gain
* ===========================================================================
* The phase is taken as the lag from 10 Hz, where the loop gain is still
* flat and Lpin already leaves VBIAS free.

alter rbreak  = 1e15
alter rinject = 1e-3
alter rpin    = 1e-3
alter lpin    = 1e9
alter vinject dc = $&vsettled
alter vpin dc = $&vsettled
alter venhold dc = $&vsupply
op
let vmbalance = 1e3 * abs(v(rbl) - v(xref.vm))
echo "rbl_offset = $&vmbalance"
ac dec 20 10 1e9
let gain  = db(v(vbias) / v(vfb))
let phase = 180 / pi * cph(v(vbias) / v(vfb))
meas ac fcross when gain=0 fall=1
meas ac phcross find phase at=fcross
meas ac phzero  find phase at=10

let phase_margin = 180 - abs(phzero - phcross)

* A loop that does not invert at low frequency is positive feedback, and no
* phase margin applies to it.
if abs(abs(phzero) - 180) gt 20
  let phase_margin = -1
end
let f_cross      = fcross / 1e6

echo "f_cross = $&f_cross"
echo "phase_margin = $&phase_margin"
.endc

.end
