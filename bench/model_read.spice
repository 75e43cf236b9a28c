sorfuse model read bench: sense delay of the macro for three programmed fuse values
* ---------------------------------------------------------------------------
* model_read.spice    sense delay of one normal read, transistors
* ---------------------------------------------------------------------------
* Run by scripts/model_bench.tcl, which supplies the corner, vdd and the
* cells. bench/model_read_tb.sv applies the same stimulus to the model.

.param tready=1.2u tset={tready-40n}
.param rlow=100 ropen=20k
.param rhi=8k
.param rf0={rhi} rf1={rhi} rf2={rhi} rf3={rhi} rf4=100 rf5=200 rf6=100 rf7=200
.param bl0=0 bl1=0 bl2=0 bl3=0 bl4=0 bl5=0 bl6=0 bl7=0
.param rblown=10k qblow=1.5n
.csparam vdd={vdd}

.include sg13g2_stdcell.spice
.include harness.spice

* ---------------------------------------------------------------------------
* Stimulus
* ---------------------------------------------------------------------------
* EN rises at 10 ns and the reference settles until tready. RD is high for
* one clock, so the sequencer starts exactly one normal read, with RWLEN
* rising on the edge at tready + 6.5 ns.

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

* A normal read at tset of the opposite pattern leaves every latch
* opposite to the data. RST_N is asserted again before the fuses take
* their values. Resistances in kOhm.
Vset0 xdut.xbit0.xfuse.rset 0 pwl(0 {rlow/1e3} {tset+26n} {rlow/1e3} {tset+27n} {rf0/1e3})
Vset1 xdut.xbit1.xfuse.rset 0 pwl(0 {rlow/1e3} {tset+26n} {rlow/1e3} {tset+27n} {rf1/1e3})
Vset2 xdut.xbit2.xfuse.rset 0 pwl(0 {rlow/1e3} {tset+26n} {rlow/1e3} {tset+27n} {rf2/1e3})
Vset3 xdut.xbit3.xfuse.rset 0 pwl(0 {rlow/1e3} {tset+26n} {rlow/1e3} {tset+27n} {rf3/1e3})
Vset4 xdut.xbit4.xfuse.rset 0 pwl(0 {ropen/1e3} {tset+26n} {ropen/1e3} {tset+27n} {rf4/1e3})
Vset5 xdut.xbit5.xfuse.rset 0 pwl(0 {ropen/1e3} {tset+26n} {ropen/1e3} {tset+27n} {rf5/1e3})
Vset6 xdut.xbit6.xfuse.rset 0 pwl(0 {ropen/1e3} {tset+26n} {ropen/1e3} {tset+27n} {rf6/1e3})
Vset7 xdut.xbit7.xfuse.rset 0 pwl(0 {ropen/1e3} {tset+26n} {ropen/1e3} {tset+27n} {rf7/1e3})

.save v(xdut.rwl) v(xdut.pre) v(xdut.saen) v(dvalid)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)

* ---------------------------------------------------------------------------
* Runs
* ---------------------------------------------------------------------------
* One read for each value of the high fuses on bits 0 to 3. The sense delay
* runs from RWL rising through VDD/2 to the last DOUT crossing VDD/2. Times
* are printed in ns from tready; a measure that finds nothing leaves -1,
* which the script rejects.

.control
let half = vdd / 2
let t0 = 1.2u
foreach ones 8k 15k 50k
  alterparam rhi = $ones
  reset
  tran 10p 1.213u 0 5n

  let trwl = -1
  let tsaen = -1
  let tvalid = -1
  meas tran trwl when v(xdut.rwl)=half rise=1 from=1.2045u
  meas tran tsaen when v(xdut.saen)=half rise=1 from=1.2045u
  meas tran tvalid when v(dvalid)=half rise=1 from=1.2045u
  let tlast = -1
  foreach bit 0 1 2 3 4 5 6 7
    let tbit = -1
    if $bit lt 4
      meas tran tbit when v(dout$bit)=half rise=1 from=1.2045u
    else
      meas tran tbit when v(dout$bit)=half fall=1 from=1.2045u
    end
    if tbit lt 0
      let tlast = -1e3
    end
    if tbit gt tlast
      if tlast gt -1e3
        let tlast = tbit
      end
    end
    unlet tbit
  end
  let read_rwl_$ones = (trwl - t0) * 1e9
  let read_saen_$ones = (tsaen - t0) * 1e9
  let read_dvalid_$ones = (tvalid - t0) * 1e9
  let read_last_$ones = (tlast - t0) * 1e9
  print read_rwl_$ones read_saen_$ones read_dvalid_$ones read_last_$ones
  unlet trwl tsaen tvalid tlast
end
.endc

.end
