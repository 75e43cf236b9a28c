sorfuse trip_mc bench: trip resistance of every column in both read modes, for mismatch sweeps, extracted row
* ---------------------------------------------------------------------------
* trip_mc.spice    per-column trip search under mismatch
* ---------------------------------------------------------------------------

.param vdd=1.2
.csparam vdd={vdd}
.param tready=1.2u tset={tready-40n}

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.include ../build/xschem/sorfuse_rddrv.spice
.include ../build/xschem/sorfuse_tripref.spice
.include ../build/xschem/sorfuse_pgdrv.spice

* ---------------------------------------------------------------------------
* Read sequence
* ---------------------------------------------------------------------------
* EN rises at 10 ns from power-down. From tready on, RD stays high, so the
* reads run back to back as the sequencer makes them: seven normal reads
* from E0 = tready + 2.5 ns, 6 ns apart, then seven margin reads from
* tready + 44.5 ns, 10 ns apart. A normal read at tset, with every fuse
* 20 kOhm higher, leaves every latch at DOUT = 1, so the first read of a
* column that reads 0 must flip it.

Vvdd vdd     0 {vdd}
Vfs  fsource 0 0
Ven  en_s    0 pwl(0 0 10n 0 10.1n {vdd})
Xben en      en_s vdd 0 sg13g2_buf_1

Vrwlen rwlen_s 0 pwl(0 0
+ {tset+2.5n} 0 {tset+2.55n} {vdd} {tset+7.5n} {vdd} {tset+7.55n} 0
+ {tready+2.5n} 0 {tready+2.55n} {vdd} {tready+7.5n} {vdd} {tready+7.55n} 0
+ {tready+8.5n} 0 {tready+8.55n} {vdd} {tready+13.5n} {vdd} {tready+13.55n} 0
+ {tready+14.5n} 0 {tready+14.55n} {vdd} {tready+19.5n} {vdd} {tready+19.55n} 0
+ {tready+20.5n} 0 {tready+20.55n} {vdd} {tready+25.5n} {vdd} {tready+25.55n} 0
+ {tready+26.5n} 0 {tready+26.55n} {vdd} {tready+31.5n} {vdd} {tready+31.55n} 0
+ {tready+32.5n} 0 {tready+32.55n} {vdd} {tready+37.5n} {vdd} {tready+37.55n} 0
+ {tready+38.5n} 0 {tready+38.55n} {vdd} {tready+43.5n} {vdd} {tready+43.55n} 0
+ {tready+44.5n} 0 {tready+44.55n} {vdd} {tready+53.5n} {vdd} {tready+53.55n} 0
+ {tready+54.5n} 0 {tready+54.55n} {vdd} {tready+63.5n} {vdd} {tready+63.55n} 0
+ {tready+64.5n} 0 {tready+64.55n} {vdd} {tready+73.5n} {vdd} {tready+73.55n} 0
+ {tready+74.5n} 0 {tready+74.55n} {vdd} {tready+83.5n} {vdd} {tready+83.55n} 0
+ {tready+84.5n} 0 {tready+84.55n} {vdd} {tready+93.5n} {vdd} {tready+93.55n} 0
+ {tready+94.5n} 0 {tready+94.55n} {vdd} {tready+103.5n} {vdd} {tready+103.55n} 0
+ {tready+104.5n} 0 {tready+104.55n} {vdd} {tready+113.5n} {vdd} {tready+113.55n} 0)
Vpren pren_s 0 pwl(0 {vdd}
+ {tset+3.5n} {vdd} {tset+3.55n} 0 {tset+8.5n} 0 {tset+8.55n} {vdd}
+ {tready+3.5n} {vdd} {tready+3.55n} 0 {tready+8.5n} 0 {tready+8.55n} {vdd}
+ {tready+9.5n} {vdd} {tready+9.55n} 0 {tready+14.5n} 0 {tready+14.55n} {vdd}
+ {tready+15.5n} {vdd} {tready+15.55n} 0 {tready+20.5n} 0 {tready+20.55n} {vdd}
+ {tready+21.5n} {vdd} {tready+21.55n} 0 {tready+26.5n} 0 {tready+26.55n} {vdd}
+ {tready+27.5n} {vdd} {tready+27.55n} 0 {tready+32.5n} 0 {tready+32.55n} {vdd}
+ {tready+33.5n} {vdd} {tready+33.55n} 0 {tready+38.5n} 0 {tready+38.55n} {vdd}
+ {tready+39.5n} {vdd} {tready+39.55n} 0 {tready+44.5n} 0 {tready+44.55n} {vdd}
+ {tready+45.5n} {vdd} {tready+45.55n} 0 {tready+54.5n} 0 {tready+54.55n} {vdd}
+ {tready+55.5n} {vdd} {tready+55.55n} 0 {tready+64.5n} 0 {tready+64.55n} {vdd}
+ {tready+65.5n} {vdd} {tready+65.55n} 0 {tready+74.5n} 0 {tready+74.55n} {vdd}
+ {tready+75.5n} {vdd} {tready+75.55n} 0 {tready+84.5n} 0 {tready+84.55n} {vdd}
+ {tready+85.5n} {vdd} {tready+85.55n} 0 {tready+94.5n} 0 {tready+94.55n} {vdd}
+ {tready+95.5n} {vdd} {tready+95.55n} 0 {tready+104.5n} 0 {tready+104.55n} {vdd}
+ {tready+105.5n} {vdd} {tready+105.55n} 0 {tready+114.5n} 0 {tready+114.55n} {vdd})
Vsae sae_s 0 pwl(0 0
+ {tset+4.5n} 0 {tset+4.55n} {vdd} {tset+7.5n} {vdd} {tset+7.55n} 0
+ {tready+4.5n} 0 {tready+4.55n} {vdd} {tready+7.5n} {vdd} {tready+7.55n} 0
+ {tready+10.5n} 0 {tready+10.55n} {vdd} {tready+13.5n} {vdd} {tready+13.55n} 0
+ {tready+16.5n} 0 {tready+16.55n} {vdd} {tready+19.5n} {vdd} {tready+19.55n} 0
+ {tready+22.5n} 0 {tready+22.55n} {vdd} {tready+25.5n} {vdd} {tready+25.55n} 0
+ {tready+28.5n} 0 {tready+28.55n} {vdd} {tready+31.5n} {vdd} {tready+31.55n} 0
+ {tready+34.5n} 0 {tready+34.55n} {vdd} {tready+37.5n} {vdd} {tready+37.55n} 0
+ {tready+40.5n} 0 {tready+40.55n} {vdd} {tready+43.5n} {vdd} {tready+43.55n} 0
+ {tready+46.5n} 0 {tready+46.55n} {vdd} {tready+53.5n} {vdd} {tready+53.55n} 0
+ {tready+56.5n} 0 {tready+56.55n} {vdd} {tready+63.5n} {vdd} {tready+63.55n} 0
+ {tready+66.5n} 0 {tready+66.55n} {vdd} {tready+73.5n} {vdd} {tready+73.55n} 0
+ {tready+76.5n} 0 {tready+76.55n} {vdd} {tready+83.5n} {vdd} {tready+83.55n} 0
+ {tready+86.5n} 0 {tready+86.55n} {vdd} {tready+93.5n} {vdd} {tready+93.55n} 0
+ {tready+96.5n} 0 {tready+96.55n} {vdd} {tready+103.5n} {vdd} {tready+103.55n} 0
+ {tready+106.5n} 0 {tready+106.55n} {vdd} {tready+113.5n} {vdd} {tready+113.55n} 0)
Vmrg   mrg_s   0 pwl(0 0 {tready+44.4n} 0 {tready+44.45n} {vdd})
Xbrwl  rwlen   rwlen_s vdd 0 sg13g2_buf_1
Xbpre  pren    pren_s  vdd 0 sg13g2_buf_1
Xbsae  sae     sae_s   vdd 0 sg13g2_buf_1
Xbmrg  mrg     mrg_s   vdd 0 sg13g2_buf_1

* ---------------------------------------------------------------------------
* Row, read driver, trip reference and program drivers
* ---------------------------------------------------------------------------

Xref en rbl rso rfn vbias enb enh vdd 0 sorfuse_tripref
Xdrv rwlen pren sae mrg 0 saed 0 rwl pre saen saenb ldnb ldmb dvalid vdd 0 sorfuse_rddrv
Xrow fn0 fn1 fn2 fn3 fn4 fn5 fn6 fn7 rwl pre ldnb ldmb saen saenb vbias
+ vbias enb enh rfn rbl rso saed dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 vdd 0 sorfuse_rdrow

Xpg0 0 fn0 fsource vdd 0 sorfuse_pgdrv
Xpg1 0 fn1 fsource vdd 0 sorfuse_pgdrv
Xpg2 0 fn2 fsource vdd 0 sorfuse_pgdrv
Xpg3 0 fn3 fsource vdd 0 sorfuse_pgdrv
Xpg4 0 fn4 fsource vdd 0 sorfuse_pgdrv
Xpg5 0 fn5 fsource vdd 0 sorfuse_pgdrv
Xpg6 0 fn6 fsource vdd 0 sorfuse_pgdrv
Xpg7 0 fn7 fsource vdd 0 sorfuse_pgdrv
Xld0 load0 dout0 vdd 0 sg13g2_inv_1
Xld1 load1 dout1 vdd 0 sg13g2_inv_1
Xld2 load2 dout2 vdd 0 sg13g2_inv_1
Xld3 load3 dout3 vdd 0 sg13g2_inv_1
Xld4 load4 dout4 vdd 0 sg13g2_inv_1
Xld5 load5 dout5 vdd 0 sg13g2_inv_1
Xld6 load6 dout6 vdd 0 sg13g2_inv_1
Xld7 load7 dout7 vdd 0 sg13g2_inv_1

* ---------------------------------------------------------------------------
* Search fuses
* ---------------------------------------------------------------------------
* Each column's fuse is a resistor whose value, in kOhm, is the voltage of
* a search node: rn for the normal reads, rm for the margin reads. After
* each read, while PRE holds the bitline, a 0.28 ns window moves the node
* down by the step if DOUT reads 1 and up if it reads 0, and the step
* halves from read to read. Each node starts at the middle of its bracket.
* Seven reads bisect 2.5 to 8.5 kOhm to 23 ohm and 8 to 40 kOhm to 125 ohm.
* The normal trip is taken after the seventh window, at tready + 45.5 ns,
* before the first margin read opens the latches at tready + 46.5 ns.

Vwn  winn 0 pulse(0 1 {tready+8.8n} 10p 10p 0.28n 6n 7)
Vwm  winm 0 pulse(0 1 {tready+54.8n} 10p 10p 0.28n 10n 7)
Vsel mode 0 pwl(0 0 {tready+44.6n} 0 {tready+44.65n} 1)
Vopen open 0 pwl(0 1 {tset+20n} 1 {tset+21n} 0)

Cn0 rn0 0 1p
Bn0 0 rn0 I = 1p / 0.28n * v(winn) * 1.5 * pow(0.5, floor(max(time - {tready} - 8.8n, 0) / 6n + 0.01)) * tanh(20 * ({vdd} / 2 - v(dout0)))
Cm0 rm0 0 1p
Bm0 0 rm0 I = 1p / 0.28n * v(winm) * 8 * pow(0.5, floor(max(time - {tready} - 54.8n, 0) / 10n + 0.01)) * tanh(20 * ({vdd} / 2 - v(dout0)))
Bf0 fn0 0 I = v(fn0) / (1e3 * (v(rn0) + (v(rm0) - v(rn0)) * v(mode)) + 20e3 * v(open))
Cn1 rn1 0 1p
Bn1 0 rn1 I = 1p / 0.28n * v(winn) * 1.5 * pow(0.5, floor(max(time - {tready} - 8.8n, 0) / 6n + 0.01)) * tanh(20 * ({vdd} / 2 - v(dout1)))
Cm1 rm1 0 1p
Bm1 0 rm1 I = 1p / 0.28n * v(winm) * 8 * pow(0.5, floor(max(time - {tready} - 54.8n, 0) / 10n + 0.01)) * tanh(20 * ({vdd} / 2 - v(dout1)))
Bf1 fn1 0 I = v(fn1) / (1e3 * (v(rn1) + (v(rm1) - v(rn1)) * v(mode)) + 20e3 * v(open))
Cn2 rn2 0 1p
Bn2 0 rn2 I = 1p / 0.28n * v(winn) * 1.5 * pow(0.5, floor(max(time - {tready} - 8.8n, 0) / 6n + 0.01)) * tanh(20 * ({vdd} / 2 - v(dout2)))
Cm2 rm2 0 1p
Bm2 0 rm2 I = 1p / 0.28n * v(winm) * 8 * pow(0.5, floor(max(time - {tready} - 54.8n, 0) / 10n + 0.01)) * tanh(20 * ({vdd} / 2 - v(dout2)))
Bf2 fn2 0 I = v(fn2) / (1e3 * (v(rn2) + (v(rm2) - v(rn2)) * v(mode)) + 20e3 * v(open))
Cn3 rn3 0 1p
Bn3 0 rn3 I = 1p / 0.28n * v(winn) * 1.5 * pow(0.5, floor(max(time - {tready} - 8.8n, 0) / 6n + 0.01)) * tanh(20 * ({vdd} / 2 - v(dout3)))
Cm3 rm3 0 1p
Bm3 0 rm3 I = 1p / 0.28n * v(winm) * 8 * pow(0.5, floor(max(time - {tready} - 54.8n, 0) / 10n + 0.01)) * tanh(20 * ({vdd} / 2 - v(dout3)))
Bf3 fn3 0 I = v(fn3) / (1e3 * (v(rn3) + (v(rm3) - v(rn3)) * v(mode)) + 20e3 * v(open))
Cn4 rn4 0 1p
Bn4 0 rn4 I = 1p / 0.28n * v(winn) * 1.5 * pow(0.5, floor(max(time - {tready} - 8.8n, 0) / 6n + 0.01)) * tanh(20 * ({vdd} / 2 - v(dout4)))
Cm4 rm4 0 1p
Bm4 0 rm4 I = 1p / 0.28n * v(winm) * 8 * pow(0.5, floor(max(time - {tready} - 54.8n, 0) / 10n + 0.01)) * tanh(20 * ({vdd} / 2 - v(dout4)))
Bf4 fn4 0 I = v(fn4) / (1e3 * (v(rn4) + (v(rm4) - v(rn4)) * v(mode)) + 20e3 * v(open))
Cn5 rn5 0 1p
Bn5 0 rn5 I = 1p / 0.28n * v(winn) * 1.5 * pow(0.5, floor(max(time - {tready} - 8.8n, 0) / 6n + 0.01)) * tanh(20 * ({vdd} / 2 - v(dout5)))
Cm5 rm5 0 1p
Bm5 0 rm5 I = 1p / 0.28n * v(winm) * 8 * pow(0.5, floor(max(time - {tready} - 54.8n, 0) / 10n + 0.01)) * tanh(20 * ({vdd} / 2 - v(dout5)))
Bf5 fn5 0 I = v(fn5) / (1e3 * (v(rn5) + (v(rm5) - v(rn5)) * v(mode)) + 20e3 * v(open))
Cn6 rn6 0 1p
Bn6 0 rn6 I = 1p / 0.28n * v(winn) * 1.5 * pow(0.5, floor(max(time - {tready} - 8.8n, 0) / 6n + 0.01)) * tanh(20 * ({vdd} / 2 - v(dout6)))
Cm6 rm6 0 1p
Bm6 0 rm6 I = 1p / 0.28n * v(winm) * 8 * pow(0.5, floor(max(time - {tready} - 54.8n, 0) / 10n + 0.01)) * tanh(20 * ({vdd} / 2 - v(dout6)))
Bf6 fn6 0 I = v(fn6) / (1e3 * (v(rn6) + (v(rm6) - v(rn6)) * v(mode)) + 20e3 * v(open))
Cn7 rn7 0 1p
Bn7 0 rn7 I = 1p / 0.28n * v(winn) * 1.5 * pow(0.5, floor(max(time - {tready} - 8.8n, 0) / 6n + 0.01)) * tanh(20 * ({vdd} / 2 - v(dout7)))
Cm7 rm7 0 1p
Bm7 0 rm7 I = 1p / 0.28n * v(winm) * 8 * pow(0.5, floor(max(time - {tready} - 54.8n, 0) / 10n + 0.01)) * tanh(20 * ({vdd} / 2 - v(dout7)))
Bf7 fn7 0 I = v(fn7) / (1e3 * (v(rn7) + (v(rm7) - v(rn7)) * v(mode)) + 20e3 * v(open))

* search nodes at the middle of their brackets
.ic v(rn0)=5.5 v(rn1)=5.5 v(rn2)=5.5 v(rn3)=5.5 v(rn4)=5.5 v(rn5)=5.5 v(rn6)=5.5 v(rn7)=5.5
.ic v(rm0)=24 v(rm1)=24 v(rm2)=24 v(rm3)=24 v(rm4)=24 v(rm5)=24 v(rm6)=24 v(rm7)=24

.save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(rn0) v(rn1) v(rn2) v(rn3) v(rn4) v(rn5) v(rn6) v(rn7)
+ v(rm0) v(rm1) v(rm2) v(rm3) v(rm4) v(rm5) v(rm6) v(rm7)

* ---------------------------------------------------------------------------
* Trips
* ---------------------------------------------------------------------------
* A column whose trip lies outside its bracket ends on the bracket's edge,
* which fails the rows.

.control
tran 0.1n 1.322u 0 1n
let r_normal_max = 0
let r_normal_min = 1e3
let r_margin_min = 1e3
let r_normal_mean = 0
foreach bit 0 1 2 3 4 5 6 7
  let rn = -1
  let rm = -1
  meas tran rn find v(rn$bit) at=1.2455u
  meas tran rm find v(rm$bit) at=1.3215u
  let r_normal_col$bit = rn
  let r_margin_col$bit = rm
  print r_normal_col$bit
  print r_margin_col$bit
  let r_normal_mean = r_normal_mean + rn / 8
  if rn gt r_normal_max
    let r_normal_max = rn
  end
  if rn lt r_normal_min
    let r_normal_min = rn
  end
  if rm lt r_margin_min
    let r_margin_min = rm
  end
  unlet rn rm
end
let r_gap_worst = r_margin_min - r_normal_max
print r_normal_min
print r_normal_max
print r_normal_mean
print r_margin_min
print r_gap_worst
.endc

.end
