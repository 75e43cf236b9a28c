sorfuse trip_mc bench: trip resistance of every column in both read modes, for mismatch sweeps, extracted row
* ---------------------------------------------------------------------------
* trip_mc.spice    per-column trip search under mismatch
* ---------------------------------------------------------------------------

.param vdd=1.2
.csparam vdd={vdd}
.param tmode=0 tend=5n
.param rf0=5k rf1=5k rf2=5k rf3=5k rf4=5k rf5=5k rf6=5k rf7=5k

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.include ../spice/efuse.spice
.include ../build/xschem/sorfuse_rddrv.spice
.include ../build/xschem/sorfuse_tripref.spice

* ---------------------------------------------------------------------------
* Drivers
* ---------------------------------------------------------------------------
* EN is high from the start, so the reference begins settled. The read edge
* E0 comes at 3 ns; tend is the window end, 5 ns for a normal read and 9 ns
* for a margin read, as the sequencer makes them.

Vvdd vdd     0 {vdd}
Vfs  fsource 0 0

Vrwlen rwlen_s 0 pwl(0 0 3n 0 3.05n {vdd} {3n+tend} {vdd} {3.05n+tend} 0)
Vpren  pren_s  0 pwl(0 {vdd} 4n {vdd} 4.05n 0 {4n+tend} 0 {4.05n+tend} {vdd})
Vsae   sae_s   0 pwl(0 0 5n 0 5.05n {vdd} {3n+tend} {vdd} {3.05n+tend} 0)
Vmrg   mrg_s   0 dc {vdd*tmode}
Xben   en      vdd     vdd 0 sg13g2_buf_1
Xbrwl  rwlen   rwlen_s vdd 0 sg13g2_buf_1
Xbpre  pren    pren_s  vdd 0 sg13g2_buf_1
Xbsae  sae     sae_s   vdd 0 sg13g2_buf_1
Xbmrg  mrg     mrg_s   vdd 0 sg13g2_buf_1

* ---------------------------------------------------------------------------
* Row, read driver and trip reference
* ---------------------------------------------------------------------------

Xref en rbl rso rfn vbias enb enh vdd 0 sorfuse_tripref
Xdrv rwlen pren sae mrg 0 saed rwl pre saen saenb ldnb ldmb dvalid vdd 0 sorfuse_rddrv
Xrow fn0 fn1 fn2 fn3 fn4 fn5 fn6 fn7 rwl pre ldnb ldmb saen saenb vbias
+ vbias enb enh rfn rbl rso saed dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 vdd 0 sorfuse_rdrow

Xf0 fsource fn0 efuse r_fresh={rf0}
Xf1 fsource fn1 efuse r_fresh={rf1}
Xf2 fsource fn2 efuse r_fresh={rf2}
Xf3 fsource fn3 efuse r_fresh={rf3}
Xf4 fsource fn4 efuse r_fresh={rf4}
Xf5 fsource fn5 efuse r_fresh={rf5}
Xf6 fsource fn6 efuse r_fresh={rf6}
Xf7 fsource fn7 efuse r_fresh={rf7}

Xld0 load0 dout0 vdd 0 sg13g2_inv_1
Xld1 load1 dout1 vdd 0 sg13g2_inv_1
Xld2 load2 dout2 vdd 0 sg13g2_inv_1
Xld3 load3 dout3 vdd 0 sg13g2_inv_1
Xld4 load4 dout4 vdd 0 sg13g2_inv_1
Xld5 load5 dout5 vdd 0 sg13g2_inv_1
Xld6 load6 dout6 vdd 0 sg13g2_inv_1
Xld7 load7 dout7 vdd 0 sg13g2_inv_1

* Every latch starts at DOUT = 1, so a bit that reads 0 must flip it.
.nodeset v(vbias)=0.45 v(rbl)=0.45 v(xref.vm)=0.45 v(rso)=0.45
.ic v(xrow.xcol0_x)=0 v(xrow.xcol1_x)=0 v(xrow.xcol2_x)=0 v(xrow.xcol3_x)=0
+ v(xrow.xcol4_x)=0 v(xrow.xcol5_x)=0 v(xrow.xcol6_x)=0 v(xrow.xcol7_x)=0

.save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)

* ---------------------------------------------------------------------------
* Search
* ---------------------------------------------------------------------------
* Each column bisects its own bracket, all eight in the same read, six times
* (94 ohm steps for the normal read, 500 ohm for the margin read). A column
* whose trip leaves the first bracket prints the bracket edge, which fails
* its row. Vectors live in the plot of the run that made them, so the
* worst normal trip is carried to the end in a variable.

.control
let half = vdd / 2
foreach mode 0 1
  if $mode eq 0
    let lo = vector(8) * 0 + 2500
    let hi = vector(8) * 0 + 8500
    alterparam tmode=0
    alterparam tend=5n
    set tsample = 9.5e-9
    set tstop = 10e-9
  else
    let lo = vector(8) * 0 + 8000
    let hi = vector(8) * 0 + 40000
    alterparam tmode=1
    alterparam tend=9n
    set tsample = 13.5e-9
    set tstop = 14e-9
  end

  foreach pass 1 2 3 4 5 6
    let index = 0
    foreach bit 0 1 2 3 4 5 6 7
      let mid = (lo[index] + hi[index]) / 2
      alterparam rf$bit = $&mid
      let index = index + 1
    end
    reset
    tran 0.05n $tstop

    let index = 0
    foreach bit 0 1 2 3 4 5 6 7
      let dsample = -10
      meas tran dsample find v(dout$bit) at=$tsample
      let mid = (lo[index] + hi[index]) / 2
      if dsample gt half
        let hi[index] = mid
      else
        let lo[index] = mid
      end
      let index = index + 1
      unlet dsample
    end
  end

  let trip = (lo + hi) / 2e3
  if $mode eq 0
    let r_normal_min = vecmin(trip)
    let r_normal_max = vecmax(trip)
    let r_normal_mean = mean(trip)
    set normal_max = "$&r_normal_max"
    print r_normal_min r_normal_max r_normal_mean
    let index = 0
    foreach bit 0 1 2 3 4 5 6 7
      let r_normal_col$bit = trip[index]
      print r_normal_col$bit
      let index = index + 1
    end
  else
    let r_margin_min = vecmin(trip)
    let r_margin_max = vecmax(trip)
    print r_margin_min r_margin_max
    let index = 0
    foreach bit 0 1 2 3 4 5 6 7
      let r_margin_col$bit = trip[index]
      print r_margin_col$bit
      let index = index + 1
    end
  end
end
let r_gap_worst = r_margin_min - $normal_max
print r_gap_worst
.endc

.end
