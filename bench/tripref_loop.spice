tripref_loop bench: loop gain of the drawn sorfuse_tripref with the drawn sorfuse_rdrow on its bias line
* ---------------------------------------------------------------------------
* tripref_loop.spice    trip reference loop margin, extracted layouts
* ---------------------------------------------------------------------------

.param vdd=1.2 vfs=3.3

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.include ../build/xschem/sorfuse_rddrv.spice
.include ../build/xschem/sorfuse_tripref.spice
.include ../build/rdrow/sorfuse_rdrow.spice

* ---------------------------------------------------------------------------
* Supplies and enable
* ---------------------------------------------------------------------------
* EN rises at ten, and VBIAS has settled at every corner well before tsettle.
* Venhold is 0 V in the transient and lifts EN to VDD for the loop analysis.

.param ten     = 20n
.param tsettle = 2u

Vvdd    vdd    0 {vdd}
Vvddref vddref 0 {vdd}
Vfs     fsource 0 0

Venpulse en_p   0    pulse(0 {vdd} {ten} 50p 50p 10u 20u)
Venhold  en_s   en_p 0
Xben     en     en_s vdd 0 sg13g2_buf_1

* ---------------------------------------------------------------------------
* Trip reference, loop break at VFB
* ---------------------------------------------------------------------------
* In the transient VFB is tied to VBIAS through Rbreak. For the loop
* analysis the loop is opened at DC too: VFB is driven from Vinject at the
* settled VBIAS, and VBIAS is held at that value at DC only, through Lpin
* at 1 GH, because the operating point with the loop closed fails at the
* cold corners.

Xref    en rbl rso rfn vbias enb enh vddref 0 sorfuse_tripref
Rbreak  vbias  vfb     1m
Rinject vfb    inject  1e15
Vinject inject 0       dc 0 ac 1
Lpin    vbias  pinmid  1p
Rpin    pinmid pinsrc  1e15
Vpin    pinsrc 0       dc 0

* ---------------------------------------------------------------------------
* Read row, idle
* ---------------------------------------------------------------------------
* The driver inputs sit at their levels between reads, so the columns load
* VBIAS as they do while the reference settles.

Vrwlen rwlen_s 0 0
Vpren  pren_s  0 {vdd}
Vsae   sae_s   0 0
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

.options method=gear reltol=1e-4

.save v(vbias) v(vfb) v(en) v(rbl) v(rso)

.control
let vsupply = @vvdd[dc]

* ===========================================================================
* Settling
* ===========================================================================

tran 10p 2u 0 1n
meas tran vsettled avg v(vbias) from=1.9u to=2u
echo "vbias_settled = $&vsettled"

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
let f_cross = fcross / 1e6

echo "f_cross = $&f_cross"
echo "phase_margin = $&phase_margin"
.endc

.end
