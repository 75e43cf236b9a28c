sorfuse function bench: program 0xA5 through blow-mode fuses, read back, schematic
* ---------------------------------------------------------------------------
* function.spice    program a pattern and read it in both modes
* ---------------------------------------------------------------------------

.param vdd=1.2 vfs=3.3
.param rf0=150 rf1=150 rf2=150 rf3=150 rf4=150 rf5=150 rf6=150 rf7=150
.param bl0=0 bl1=0 bl2=0 bl3=0 bl4=0 bl5=0 bl6=0 bl7=0
.param rblown=50k qblow=1.5n
.param tready=1.2u tset={tready-40n} ropen=20k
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
* EN rises at 10 ns from power-down, and every other event is counted from
* tready, when the reference has settled. Bits 0 and 2 are programmed with
* FSOURCE removed before PGM, bits 5 and 7 with PGM removed first. RST_N is pulsed low between the two passes while
* FSOURCE ramps. The 500 MHz clock runs only in the windows where the
* sequencer has work, since each idle edge costs simulation time.

Vclk1 clk_s c1 pulse(0 {vdd} {tready+48.5n}  50p 50p 0.95n 2n 5)
Vclk2 c1    c2 pulse(0 {vdd} {tready+198.5n} 50p 50p 0.95n 2n 5)
Vclk3 c2    c3 pulse(0 {vdd} {tready+394.5n} 50p 50p 0.95n 2n 14)
Vclk4 c3    c4 pulse(0 {vdd} {tready+468.5n} 50p 50p 0.95n 2n 5)
Vclk5 c4    c5 pulse(0 {vdd} {tready+624.5n} 50p 50p 0.95n 2n 4)
Vclk6 c5    c6 pulse(0 {vdd} {tready+778.5n} 50p 50p 0.95n 2n 4)
Vclk7 c6    c7 pulse(0 {vdd} {tready+824.5n} 50p 50p 0.95n 2n 14)
Vclk0 c7    0  pulse(0 {vdd} {tset+0.5n}     50p 50p 0.95n 2n 6)

Vrst rst_n_s 0 pwl(0 0 {tset+2n} 0 {tset+2.1n} {vdd} {tset+24n} {vdd} {tset+24.1n} 0
+ {tready+50n} 0 {tready+50.1n} {vdd} {tready+424n} {vdd} {tready+424.1n} 0 {tready+470n} 0 {tready+470.1n} {vdd})
Ven  en_s    0 pwl(0 0 10n 0 10.1n {vdd})
Vpgm pgm_s   0 pwl(0 0 {tready+52.7n} 0 {tready+52.8n} {vdd} {tready+394.7n} {vdd} {tready+394.8n} 0
+ {tready+472.7n} 0 {tready+472.8n} {vdd} {tready+780.7n} {vdd} {tready+780.8n} 0)
Va0  a0_s    0 pwl(0 0 {tready+472.7n} 0 {tready+472.8n} {vdd})
Va1  a1_s    0 pwl(0 0 {tready+204.7n} 0 {tready+204.8n} {vdd} {tready+472.7n} {vdd} {tready+472.8n} 0 {tready+626.7n} 0 {tready+626.8n} {vdd})
Va2  a2_s    0 pwl(0 0 {tready+472.7n} 0 {tready+472.8n} {vdd})
Vrd  rd_s    0 pwl(0 0 {tset+2.6n} 0 {tset+2.7n} {vdd} {tset+4.6n} {vdd} {tset+4.7n} 0
+ {tready+398.7n} 0 {tready+398.8n} {vdd} {tready+400.7n} {vdd} {tready+400.8n} 0
+ {tready+406.7n} 0 {tready+406.8n} {vdd} {tready+408.7n} {vdd} {tready+408.8n} 0
+ {tready+826.7n} 0 {tready+826.8n} {vdd} {tready+828.7n} {vdd} {tready+828.8n} 0
+ {tready+834.7n} 0 {tready+834.8n} {vdd} {tready+836.7n} {vdd} {tready+836.8n} 0)
Vtm  tm_s    0 pwl(0 0 {tready+406.7n} 0 {tready+406.8n} {vdd} {tready+408.7n} {vdd} {tready+408.8n} 0
+ {tready+834.7n} 0 {tready+834.8n} {vdd} {tready+836.7n} {vdd} {tready+836.8n} 0)

* programming supply with its pad and wire resistance
Vfs fsource_s 0 pwl(0 0 {tready+10n} 0 {tready+40n} {vfs} {tready+360n} {vfs} {tready+390n} 0 {tready+430n} 0 {tready+460n} {vfs}
+ {tready+790n} {vfs} {tready+820n} 0)
Rfs fsource_s fsource 2

* A normal read at tset of the opposite pattern (0xFA) leaves every latch
* opposite to the pattern read back first. RST_N is asserted again before
* the open fuses return to r_fresh.
Vset1 xdut.xbit1.xfuse.rset 0 pwl(0 {ropen/1e3} {tset+26n} {ropen/1e3} {tset+27n} {rf1/1e3})
Vset3 xdut.xbit3.xfuse.rset 0 pwl(0 {ropen/1e3} {tset+26n} {ropen/1e3} {tset+27n} {rf3/1e3})
Vset4 xdut.xbit4.xfuse.rset 0 pwl(0 {ropen/1e3} {tset+26n} {ropen/1e3} {tset+27n} {rf4/1e3})
Vset5 xdut.xbit5.xfuse.rset 0 pwl(0 {ropen/1e3} {tset+26n} {ropen/1e3} {tset+27n} {rf5/1e3})
Vset6 xdut.xbit6.xfuse.rset 0 pwl(0 {ropen/1e3} {tset+26n} {ropen/1e3} {tset+27n} {rf6/1e3})
Vset7 xdut.xbit7.xfuse.rset 0 pwl(0 {ropen/1e3} {tset+26n} {ropen/1e3} {tset+27n} {rf7/1e3})

.save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dvalid) v(fsource) v(pgm) v(rd) v(xdut.fn0) v(xdut.fn2) v(xdut.fn5) v(xdut.fn7)

* ---------------------------------------------------------------------------
* Run and checks
* ---------------------------------------------------------------------------
* Samples: after the normal and the margin read of each pass, when DVALID
* has risen. Expected 0x05 after the first pass and 0xA5 after the second.

* The largest time step is 5 ns: the reference settles quietly for 1.2 us
* before the first read, and every edge after it is placed by the sources'
* breakpoints and the truncation-error control (failure log 5.6 and 6.10).

.control
tran 0.2n 2052n 0 5n

let errors = 0
let dv_fail = 0
foreach tsample 1607.5e-9 1619.5e-9 2035.5e-9 2047.5e-9
  if $tsample lt 1800e-9
    let expect = vector(8) * 0
    let expect[0] = 1
    let expect[2] = 1
  else
    let expect = vector(8) * 0
    let expect[0] = 1
    let expect[2] = 1
    let expect[5] = 1
    let expect[7] = 1
  end
  let index = 0
  foreach bit 0 1 2 3 4 5 6 7
    let dsample = -10
    meas tran dsample find v(dout$bit) at=$tsample
    let got = dsample gt vdd / 2
    if dsample lt -5
      let errors = errors + 1
    end
    if dsample ge -5
      if got ne expect[index]
        let errors = errors + 1
      end
    end
    let index = index + 1
    unlet dsample
  end
  let vsample = -1
  meas tran vsample find v(dvalid) at=$tsample
  if vsample lt vdd / 2
    let errors = errors + 1
    let dv_fail = dv_fail + 1
  end
  unlet vsample
end

print errors
print dv_fail
.endc

.end
