sorfuse model row bench: load, bitline, sense and driver figures of the read row for the macro model
* ---------------------------------------------------------------------------
* model_row.spice    read row figures for the real-number model
* ---------------------------------------------------------------------------
* Run by scripts/model_bench.tcl, which supplies the corner, vdd and the
* cells. The fuse values here are never those of the comparison reads.

.param tready=1.2u tset={tready-40n}
.param rf0=1k rf1=2k rf2=3k rf3=4k rf4=10k rf5=12k rf6=16k rf7=100k
.csparam vdd={vdd}

.include ../spice/efuse.spice
.include ../spice/sorfuse_bit.spice
.include sg13g2_stdcell.spice
.include ../build/xschem/sorfuse_rddrv.spice
.include ../build/xschem/sorfuse_tripref.spice

* ---------------------------------------------------------------------------
* Phases
* ---------------------------------------------------------------------------
* EN rises at 10 ns and the reference settles until tready. Times below are
* counted from tready.
*
*   S  -39 to -31 ns normal read in the sequencer's order of the opposite
*                    pattern, which sets every latch against phase A
*   A  1 to 27 ns    normal load, sense opened before PRE falls, so the
*                    high bitlines cross the threshold with the latch open
*   M  30 to 64 ns   margin load, same order, for its static currents
*   C  66 to 68 ns   sense pulse with PRE up, which clears every latch
*   B  71 to 79 ns   normal read in the sequencer's order and edge spacing
*
* The static samples are taken at 25 ns and 60 ns, when every bitline has
* settled.

Vvdd vdd     0 {vdd}
Vfs  fsource 0 0

Ven    en_s    0 pwl(0 0 10n 0 10.1n {vdd})
Vrwlen rwlen_s 0 pwl(0 0
+ {tset+1n}    0 {tset+1.05n}    {vdd} {tset+6n}    {vdd} {tset+6.05n}    0
+ {tready+1n}  0 {tready+1.05n}  {vdd} {tready+26n} {vdd} {tready+26.05n} 0
+ {tready+31n} 0 {tready+31.05n} {vdd} {tready+61n} {vdd} {tready+61.05n} 0
+ {tready+71n} 0 {tready+71.05n} {vdd} {tready+76n} {vdd} {tready+76.05n} 0)
Vpren  pren_s  0 pwl(0 {vdd}
+ {tset+2n}    {vdd} {tset+2.05n}    0 {tset+7n}    0 {tset+7.05n}    {vdd}
+ {tready+3n}  {vdd} {tready+3.05n}  0 {tready+27n} 0 {tready+27.05n} {vdd}
+ {tready+33n} {vdd} {tready+33.05n} 0 {tready+62n} 0 {tready+62.05n} {vdd}
+ {tready+72n} {vdd} {tready+72.05n} 0 {tready+77n} 0 {tready+77.05n} {vdd})
Vsae   sae_s   0 pwl(0 0
+ {tset+3n}    0 {tset+3.05n}    {vdd} {tset+6n}    {vdd} {tset+6.05n}    0
+ {tready+2n}  0 {tready+2.05n}  {vdd} {tready+26n} {vdd} {tready+26.05n} 0
+ {tready+32n} 0 {tready+32.05n} {vdd} {tready+61n} {vdd} {tready+61.05n} 0
+ {tready+66n} 0 {tready+66.05n} {vdd} {tready+68n} {vdd} {tready+68.05n} 0
+ {tready+73n} 0 {tready+73.05n} {vdd} {tready+76n} {vdd} {tready+76.05n} 0)
Vmrg   mrg_s   0 pwl(0 0 {tready+29n} 0 {tready+29.05n} {vdd} {tready+64n} {vdd} {tready+64.05n} 0)
Vdone  done_s  0 pwl(0 0 {tset+6n} 0 {tset+6.05n} {vdd} {tset+9n} {vdd} {tset+9.05n} 0
+ {tready+76n} 0 {tready+76.05n} {vdd} {tready+79n} {vdd} {tready+79.05n} 0)

* driver inputs through kit buffers, as from the sequencer's cells
Xben   en    en_s    vdd 0 sg13g2_buf_1
Xbrwl  rwlen rwlen_s vdd 0 sg13g2_buf_1
Xbpre  pren  pren_s  vdd 0 sg13g2_buf_1
Xbsae  sae   sae_s   vdd 0 sg13g2_buf_1
Xbmrg  mrg   mrg_s   vdd 0 sg13g2_buf_1
Xbdone done  done_s  vdd 0 sg13g2_buf_1

* ---------------------------------------------------------------------------
* Row, read driver and trip reference
* ---------------------------------------------------------------------------

Xref en rbl rso rfn vbias enb enh vdd 0 sorfuse_tripref
Xdrv rwlen pren sae mrg done saed 0 rwl pre saen saenb ldnb ldmb dvalid vdd 0 sorfuse_rddrv
Xrow fn0 fn1 fn2 fn3 fn4 fn5 fn6 fn7 rwl pre ldnb ldmb saen saenb vbias
+ vbias enb enh rfn rbl rso saed dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 vdd 0 sorfuse_rdrow

* fuse bits with their program drivers off, which load FN as in the macro
Xbit0 0 fn0 fsource vdd 0 sorfuse_bit r_fresh={rf0}
Xbit1 0 fn1 fsource vdd 0 sorfuse_bit r_fresh={rf1}
Xbit2 0 fn2 fsource vdd 0 sorfuse_bit r_fresh={rf2}
Xbit3 0 fn3 fsource vdd 0 sorfuse_bit r_fresh={rf3}
Xbit4 0 fn4 fsource vdd 0 sorfuse_bit r_fresh={rf4}
Xbit5 0 fn5 fsource vdd 0 sorfuse_bit r_fresh={rf5}
Xbit6 0 fn6 fsource vdd 0 sorfuse_bit r_fresh={rf6}
Xbit7 0 fn7 fsource vdd 0 sorfuse_bit r_fresh={rf7}

* output and DVALID loads, as in the macro harness
Xld0 load0 dout0  vdd 0 sg13g2_inv_1
Xld1 load1 dout1  vdd 0 sg13g2_inv_1
Xld2 load2 dout2  vdd 0 sg13g2_inv_1
Xld3 load3 dout3  vdd 0 sg13g2_inv_1
Xld4 load4 dout4  vdd 0 sg13g2_inv_1
Xld5 load5 dout5  vdd 0 sg13g2_inv_1
Xld6 load6 dout6  vdd 0 sg13g2_inv_1
Xld7 load7 dout7  vdd 0 sg13g2_inv_1
Xldv loadv dvalid vdd 0 sg13g2_inv_1

* Every latch is set opposite to its phase A data by the read at tset,
* with columns 0 to 3 open and 4 to 7 at 100 ohm: columns 0 to 2 read 0
* and 4 to 7 read 1 at every corner. Column 3 lies near the normal trip at
* ff_hot and is not timed. Resistances in kOhm.
Vset0 xbit0.xfuse.rset 0 pwl(0 20  {tset+20n} 20  {tset+21n} {rf0/1e3})
Vset1 xbit1.xfuse.rset 0 pwl(0 20  {tset+20n} 20  {tset+21n} {rf1/1e3})
Vset2 xbit2.xfuse.rset 0 pwl(0 20  {tset+20n} 20  {tset+21n} {rf2/1e3})
Vset3 xbit3.xfuse.rset 0 pwl(0 20  {tset+20n} 20  {tset+21n} {rf3/1e3})
Vset4 xbit4.xfuse.rset 0 pwl(0 0.1 {tset+20n} 0.1 {tset+21n} {rf4/1e3})
Vset5 xbit5.xfuse.rset 0 pwl(0 0.1 {tset+20n} 0.1 {tset+21n} {rf5/1e3})
Vset6 xbit6.xfuse.rset 0 pwl(0 0.1 {tset+20n} 0.1 {tset+21n} {rf6/1e3})
Vset7 xbit7.xfuse.rset 0 pwl(0 0.1 {tset+20n} 0.1 {tset+21n} {rf7/1e3})

.save v(rwlen) v(pren) v(sae) v(mrg) v(done) v(rwl) v(pre) v(saen) v(saed) v(ldnb) v(ldmb) v(dvalid)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(fn0) v(fn1) v(fn2) v(fn3) v(fn4) v(fn5) v(fn6) v(fn7)
+ v(xrow.xcol0_bl) v(xrow.xcol1_bl) v(xrow.xcol2_bl) v(xrow.xcol3_bl)
+ v(xrow.xcol4_bl) v(xrow.xcol5_bl) v(xrow.xcol6_bl) v(xrow.xcol7_bl)
+ v(xrow.xcol5_so) v(xrow.xcol7_so) v(vbias) v(rbl)

* ---------------------------------------------------------------------------
* Run and measures
* ---------------------------------------------------------------------------
* The step is held to 2 ns while the reference settles: at 20 ns the
* latches lost their initial state. Every measure starts from -1, which the
* script rejects, so a measure that finds nothing cannot pass unseen.
* Times are printed in ns from tready and voltages in V.

.control
tran 10p 1.28u 0 2n

let half = vdd / 2
let t0 = 1.2u

* static points of both loads
foreach mode 0 1
  if $mode eq 0
    let tat = t0 + 25n
    set tag = n
  else
    let tat = t0 + 60n
    set tag = m
  end
  foreach bit 0 1 2 3 4 5 6 7
    let vb = -1
    let vf = -1
    meas tran vb find v(xrow.xcol{$bit}_bl) at=$&tat
    meas tran vf find v(fn$bit) at=$&tat
    let row_{$tag}_vbl_$bit = vb
    let row_{$tag}_vfn_$bit = vf
    print row_{$tag}_vbl_$bit row_{$tag}_vfn_$bit
    unlet vb vf
  end
end

* static sense threshold, held on the replica bitline by the reference loop
let vrbl = -1
meas tran vrbl find v(rbl) at=1.199u
let row_vth = vrbl
print row_vth

* phase A: bitline rise of column 7, threshold crossings of columns 5 and 7
let tpren = -1
let tpre = -1
meas tran tpren when v(pren)=half fall=1 from=1.2025u
meas tran tpre when v(pre)=half fall=1 from=1.2025u
let row_a_pren = (tpren - t0) * 1e9
let row_a_pre = (tpre - t0) * 1e9
print row_a_pren row_a_pre
foreach level 100 200 300 500 600 700
  let tb = -1
  if $level lt 400
    let lv = $level / 1000
  else
    let lv = vdd * $level / 1000
  end
  meas tran tb when v(xrow.xcol7_bl)=lv rise=1 from=1.2025u
  let row_a_level_$level = lv
  let row_a_rise7_$level = (tb - t0) * 1e9
  print row_a_level_$level row_a_rise7_$level
  unlet tb lv
end
foreach bit 5 7
  let tso = -1
  let tvth = -1
  let tout = -1
  meas tran tso when v(xrow.xcol{$bit}_so)=half fall=1 from=1.2025u
  meas tran tvth when v(xrow.xcol{$bit}_bl)=row_vth rise=1 from=1.2025u
  meas tran tout when v(dout$bit)=half rise=1 from=1.2025u
  let row_a_so_$bit = (tso - t0) * 1e9
  let row_a_cross_$bit = (tvth - t0) * 1e9
  let row_a_dout_$bit = (tout - t0) * 1e9
  print row_a_so_$bit row_a_cross_$bit row_a_dout_$bit
  unlet tso tvth tout
end
let tsaen = -1
meas tran tsaen when v(saen)=half rise=1 from=1.202u
let row_a_saen = (tsaen - t0) * 1e9
print row_a_saen
foreach bit 0 1 2
  let tz = -1
  meas tran tz when v(dout$bit)=half fall=1 from=1.202u to=1.226u
  let row_a_dout_$bit = (tz - t0) * 1e9
  print row_a_dout_$bit
  unlet tz
end

* phase M: margin load switch
let tin = -1
let tout = -1
meas tran tin when v(rwlen)=half rise=1 from=1.2305u
meas tran tout when v(ldmb)=half fall=1 from=1.2305u
let row_m_rwlen = (tin - t0) * 1e9
let row_m_ldmb = (tout - t0) * 1e9
print row_m_rwlen row_m_ldmb

* phase B: driver edges and the sense of settled bitlines
let t_rwlen_rise = -1
let t_rwl_rise = -1
let t_ldnb_fall = -1
let t_pren_fall = -1
let t_pre_fall = -1
let t_sae_rise = -1
let t_saen_rise = -1
let t_saed_fall = -1
let t_dout7_rise = -1
let t_sae_fall = -1
let t_saen_fall = -1
let t_saed_rise = -1
let t_dvalid_rise = -1
let t_pren_rise = -1
let t_pre_rise = -1
let t_rwl_fall = -1
let t_ldnb_rise = -1
let t_done_fall = -1
let t_dvalid_fall = -1
meas tran t_rwlen_rise when v(rwlen)=half rise=1 from=1.2705u
meas tran t_rwl_rise when v(rwl)=half rise=1 from=1.2705u
meas tran t_ldnb_fall when v(ldnb)=half fall=1 from=1.2705u
meas tran t_pren_fall when v(pren)=half fall=1 from=1.2705u
meas tran t_pre_fall when v(pre)=half fall=1 from=1.2705u
meas tran t_sae_rise when v(sae)=half rise=1 from=1.2705u
meas tran t_saen_rise when v(saen)=half rise=1 from=1.2705u
meas tran t_saed_fall when v(saed)=half fall=1 from=1.2705u
meas tran t_dout7_rise when v(dout7)=half rise=1 from=1.2705u
meas tran t_sae_fall when v(sae)=half fall=1 from=1.2705u
meas tran t_saen_fall when v(saen)=half fall=1 from=1.2705u
meas tran t_saed_rise when v(saed)=half rise=1 from=1.2705u
meas tran t_dvalid_rise when v(dvalid)=half rise=1 from=1.2705u
meas tran t_pren_rise when v(pren)=half rise=1 from=1.2705u
meas tran t_pre_rise when v(pre)=half rise=1 from=1.2705u
meas tran t_rwl_fall when v(rwl)=half fall=1 from=1.2705u
meas tran t_ldnb_rise when v(ldnb)=half rise=1 from=1.2705u
meas tran t_done_fall when v(done)=half fall=1 from=1.2705u
meas tran t_dvalid_fall when v(dvalid)=half fall=1 from=1.2705u
let row_b_rwlen_rise = (t_rwlen_rise - t0) * 1e9
let row_b_rwl_rise = (t_rwl_rise - t0) * 1e9
let row_b_ldnb_fall = (t_ldnb_fall - t0) * 1e9
let row_b_pren_fall = (t_pren_fall - t0) * 1e9
let row_b_pre_fall = (t_pre_fall - t0) * 1e9
let row_b_sae_rise = (t_sae_rise - t0) * 1e9
let row_b_saen_rise = (t_saen_rise - t0) * 1e9
let row_b_saed_fall = (t_saed_fall - t0) * 1e9
let row_b_dout7_rise = (t_dout7_rise - t0) * 1e9
let row_b_sae_fall = (t_sae_fall - t0) * 1e9
let row_b_saen_fall = (t_saen_fall - t0) * 1e9
let row_b_saed_rise = (t_saed_rise - t0) * 1e9
let row_b_dvalid_rise = (t_dvalid_rise - t0) * 1e9
let row_b_pren_rise = (t_pren_rise - t0) * 1e9
let row_b_pre_rise = (t_pre_rise - t0) * 1e9
let row_b_rwl_fall = (t_rwl_fall - t0) * 1e9
let row_b_ldnb_rise = (t_ldnb_rise - t0) * 1e9
let row_b_done_fall = (t_done_fall - t0) * 1e9
let row_b_dvalid_fall = (t_dvalid_fall - t0) * 1e9
print row_b_rwlen_rise row_b_rwl_rise row_b_ldnb_fall row_b_pren_fall
print row_b_pre_fall row_b_sae_rise row_b_saen_rise row_b_saed_fall
print row_b_dout7_rise row_b_sae_fall row_b_saen_fall row_b_saed_rise
print row_b_dvalid_rise row_b_pren_rise row_b_pre_rise row_b_rwl_fall
print row_b_ldnb_rise row_b_done_fall row_b_dvalid_fall
.endc

.end
