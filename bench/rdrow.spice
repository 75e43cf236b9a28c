sorfuse rdrow bench: one normal read of the read row with its driver and trip reference
* ---------------------------------------------------------------------------
* rdrow.spice    normal read of 200 ohm and 8 kOhm fuses, and access
* ---------------------------------------------------------------------------

.param vdd=1.2

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.include ../spice/efuse.spice
.include ../build/xschem/sorfuse_rddrv.spice
.include ../build/xschem/sorfuse_tripref.spice

* ---------------------------------------------------------------------------
* Timing
* ---------------------------------------------------------------------------
* EN rises at ten and the read starts at tread, well after VBIAS has
* settled at every corner. A read of the opposite pattern at tset, 40 ns
* earlier, sets every latch on the value it must leave. The read edges
* follow the control block's.

.param ten   = 20n
.param tread = 1u
.param tset  = {tread-40n}

Vvdd vdd     0 {vdd}
Vfs  fsource 0 0

* driver supply, measured apart from the row's
Vdrvp vdd  vddd 0
Vdrvn vssd 0    0

* ---------------------------------------------------------------------------
* Drivers
* ---------------------------------------------------------------------------

Ven    en_s    0 pulse(0 {vdd} {ten} 50p 50p 10u 20u)
Vrwlen rwlen_s 0 pulse(0 {vdd} {tset}     50p 50p 4.95n 40n)
Vpren  pren_s  0 pulse({vdd} 0 {tset+1n}  50p 50p 4.95n 40n)
Vsae   sae_s   0 pulse(0 {vdd} {tset+2n}  50p 50p 2.95n 40n)
Xben   en      en_s    vdd 0 sg13g2_buf_1
Xbrwl  rwlen   rwlen_s vdd 0 sg13g2_buf_1
Xbpre  pren    pren_s  vdd 0 sg13g2_buf_1
Xbsae  sae     sae_s   vdd 0 sg13g2_buf_1
Xbmrg  mrg     0       vdd 0 sg13g2_buf_1

* ---------------------------------------------------------------------------
* Row, read driver and trip reference
* ---------------------------------------------------------------------------
* VFB is tied to VBIAS, as in the macro.

Xref en rbl rso rfn vbias enb enh vdd 0 sorfuse_tripref
Xdrv rwlen pren sae mrg 0 saed 0 rwl pre saen saenb ldnb ldmb dvalid vddd vssd sorfuse_rddrv
Xrow fn0 fn1 fn2 fn3 fn4 fn5 fn6 fn7 rwl pre ldnb ldmb saen saenb vbias
+ vbias enb enh rfn rbl rso saed dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 vdd 0 sorfuse_rdrow

* fuses: even bits 200 ohm, odd bits 8 kOhm
Xf0 fsource fn0 efuse r_fresh=200
Xf1 fsource fn1 efuse r_fresh=8k
Xf2 fsource fn2 efuse r_fresh=200
Xf3 fsource fn3 efuse r_fresh=8k
Xf4 fsource fn4 efuse r_fresh=200
Xf5 fsource fn5 efuse r_fresh=8k
Xf6 fsource fn6 efuse r_fresh=200
Xf7 fsource fn7 efuse r_fresh=8k

* fuse resistances in kOhm, opposite pattern first
Vset0 xf0.rset 0 pwl(0 20  {tset+20n} 20  {tset+21n} 0.2)
Vset1 xf1.rset 0 pwl(0 0.2 {tset+20n} 0.2 {tset+21n} 8)
Vset2 xf2.rset 0 pwl(0 20  {tset+20n} 20  {tset+21n} 0.2)
Vset3 xf3.rset 0 pwl(0 0.2 {tset+20n} 0.2 {tset+21n} 8)
Vset4 xf4.rset 0 pwl(0 20  {tset+20n} 20  {tset+21n} 0.2)
Vset5 xf5.rset 0 pwl(0 0.2 {tset+20n} 0.2 {tset+21n} 8)
Vset6 xf6.rset 0 pwl(0 20  {tset+20n} 20  {tset+21n} 0.2)
Vset7 xf7.rset 0 pwl(0 0.2 {tset+20n} 0.2 {tset+21n} 8)

* output loads
Xld0 load0 dout0 vdd 0 sg13g2_inv_1
Xld1 load1 dout1 vdd 0 sg13g2_inv_1
Xld2 load2 dout2 vdd 0 sg13g2_inv_1
Xld3 load3 dout3 vdd 0 sg13g2_inv_1
Xld4 load4 dout4 vdd 0 sg13g2_inv_1
Xld5 load5 dout5 vdd 0 sg13g2_inv_1
Xld6 load6 dout6 vdd 0 sg13g2_inv_1
Xld7 load7 dout7 vdd 0 sg13g2_inv_1

* The trip reference starts near its balance, as in its own bench.
.nodeset v(vbias)=0.45 v(rbl)=0.5 v(xref.vm)=0.5 v(rso)=0.5

.save v(vbias) v(en) v(rwlen) v(rwl) v(saen) v(saenb) i(vdrvp) i(vdrvn) v(dout0) v(dout1) v(dout2) v(dout3)
+ v(dout4) v(dout5) v(dout6) v(dout7)

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------
* DOUT is sampled twice after the sense enable has fallen. A bit counts as
* wrong unless both samples lie in the right fifth of the supply, so a
* DOUT that never settles is wrong too. Access runs from the RWLEN edge at
* tread to the last DOUT crossing half the supply.

.control
set num_threads=1
tran 10p 1.012u 0 1n

let errors = 0
let vsupply = @vvdd[dc]
let half = 0.5 * vsupply
let low  = 0.2 * vsupply
let high = 0.8 * vsupply
let last = 0
meas tran tstart when v(rwlen)=half rise=1 from=0.999u
let index = 0
foreach bit 0 1 2 3 4 5 6 7
  let expected = index % 2
  let first  = -1
  let second = -1
  meas tran first  find v(dout$bit) at=1.0065u
  meas tran second find v(dout$bit) at=1.0115u
  let good = 0
  if expected eq 1
    let good = (first gt high) * (second gt high)
    meas tran tbit when v(dout$bit)=half rise=1 from=0.999u
  else
    let good = (first lt low) * (second lt low) * (first gt -0.5) * (second gt -0.5)
    meas tran tbit when v(dout$bit)=half fall=1 from=0.999u
  end
  if good eq 0
    let errors = errors + 1
  end
  if tbit gt last
    let last = tbit
  end
  let index = index + 1
  unlet first second good expected tbit
end

* SAENB rise against SAEN fall at the driver's outputs, in ns
meas tran tsaen  when v(saen)=half fall=1 from=0.999u
meas tran tsaenb when v(saenb)=half rise=1 from=0.999u
let saen_skew = (tsaenb - tsaen) * 1e9

* peak supply currents of the driver over the read, in mA
meas tran ivdd_max max i(vdrvp) from=0.999u to=1.012u
meas tran ivdd_min min i(vdrvp) from=0.999u to=1.012u
meas tran ivss_max max i(vdrvn) from=0.999u to=1.012u
meas tran ivss_min min i(vdrvn) from=0.999u to=1.012u

let t_access = (last - tstart) * 1e9
let i_vdd_peak = abs(ivdd_max) * 1e3
if abs(ivdd_min) gt abs(ivdd_max)
  let i_vdd_peak = abs(ivdd_min) * 1e3
end
let i_vss_peak = abs(ivss_max) * 1e3
if abs(ivss_min) gt abs(ivss_max)
  let i_vss_peak = abs(ivss_min) * 1e3
end
print errors
print t_access
print saen_skew
print i_vdd_peak
print i_vss_peak
.endc

.end
