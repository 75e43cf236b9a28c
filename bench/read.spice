sorfuse read bench: access time and peak fuse current in both modes, schematic
* ---------------------------------------------------------------------------
* read.spice    access time, peak fuse current and VBIAS step
* ---------------------------------------------------------------------------

.param vdd=1.2 vfs=3.3
.param rhi=8k tmode=0
.param rf0={rhi} rf1={rhi} rf2={rhi} rf3={rhi} rf4=100 rf5=100 rf6=100 rf7=100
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
* RD is launched just after a rising edge, so it waits the longest for the
* edge that samples it (6.5 ns). Bits 0 to 3 hold high fuses, 4 to 7 hold
* 100 ohm fuses.

Vclk clk_s 0 pulse(0 {vdd} 0.5n 50p 50p 0.95n 2n)
Vrst rst_n_s 0 pwl(0 0 2n 0 2.1n {vdd})
Ven  en_s    0 dc {vdd}
Vpgm pgm_s   0 dc 0
Va0  a0_s    0 dc 0
Va1  a1_s    0 dc 0
Va2  a2_s    0 dc 0
Vrd  rd_s    0 pwl(0 0 4.6n 0 4.7n {vdd} 6.6n {vdd} 6.7n 0)
Vtm  tm_s    0 pwl(0 0 4.6n 0 4.7n {vdd*tmode} 6.6n {vdd*tmode} 6.7n 0)
Vfs  fsource 0 dc 0

* latches start opposite to the data
.ic v(xdut.xrow.xcol0.x)={vdd} v(xdut.xrow.xcol1.x)={vdd} v(xdut.xrow.xcol2.x)={vdd}
+ v(xdut.xrow.xcol3.x)={vdd} v(xdut.xrow.xcol4.x)=0 v(xdut.xrow.xcol5.x)=0
+ v(xdut.xrow.xcol6.x)=0 v(xdut.xrow.xcol7.x)=0

.save v(rd) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(xdut.vbias) i(v.xdut.xbit4.xfuse.vsense) i(v.xdut.xbit5.xfuse.vsense)
+ i(v.xdut.xbit6.xfuse.vsense) i(v.xdut.xbit7.xfuse.vsense)

* ---------------------------------------------------------------------------
* Runs
* ---------------------------------------------------------------------------
* The margin read uses 50 kOhm for the high fuses, above its trip. Every
* measure starts from a value that fails its row, so a measure that finds
* nothing cannot pass.

.control
set ipeak = 0
foreach mode 0 1
  if $mode eq 1
    alterparam tmode=1
    alterparam rhi=50k
    reset
  end
  tran 0.1n 20n

  let half = vdd / 2
  let trd = -1
  meas tran trd when v(rd)=half rise=1
  let tlast = 0
  foreach bit 0 1 2 3 4 5 6 7
    let tbit = 1
    if $bit lt 4
      meas tran tbit when v(dout$bit)=half rise=1 from=4.6n
    else
      meas tran tbit when v(dout$bit)=half fall=1 from=4.6n
    end
    if tbit gt tlast
      let tlast = tbit
    end
    unlet tbit
  end
  let access = (tlast - trd) * 1e9

  foreach bit 4 5 6 7
    let ihigh = 1
    let ilow = -1
    meas tran ihigh max i(v.xdut.xbit{$bit}.xfuse.vsense) from=4.5n to=20n
    meas tran ilow min i(v.xdut.xbit{$bit}.xfuse.vsense) from=4.5n to=20n
    let largest = ihigh * 1e6
    if -ilow * 1e6 gt largest
      let largest = -ilow * 1e6
    end
    if largest gt $ipeak
      set ipeak = "$&largest"
    end
    unlet ihigh ilow
  end

  let vrest = 0
  let vhigh = 1e3
  let vlow = -1e3
  meas tran vrest find v(xdut.vbias) at=4.5n
  meas tran vhigh max v(xdut.vbias) from=4.5n to=20n
  meas tran vlow min v(xdut.vbias) from=4.5n to=20n
  let vstep = (vhigh - vrest) * 1e3
  if (vrest - vlow) * 1e3 gt vstep
    let vstep = (vrest - vlow) * 1e3
  end
  if $mode eq 0
    let t_access = access
    let vbias_step = vstep
    print t_access
    print vbias_step
  else
    let t_access_margin = access
    let vbias_step_margin = vstep
    print t_access_margin
    print vbias_step_margin
  end
  unlet trd vrest vhigh vlow
end

let i_peak = $ipeak
print i_peak
.endc

.end
