sorfuse trip bench: normal and margin trip resistance from the read sequence, schematic
* ---------------------------------------------------------------------------
* trip.spice    trip resistance of both read modes
* ---------------------------------------------------------------------------

.param vdd=1.2 vfs=3.3
.param tmode=0 rdend=2.6n tready=1.2u tset={tready-40n} ropen=20k
.param rf0=2k rf1=3k rf2=4k rf3=5k rf4=6k rf5=7k rf6=8k rf7=9k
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
* EN rises at 10 ns from power-down, and the reads start at tready, when
* the reference has settled. A normal read at tset with every fuse at ropen
* leaves every latch at DOUT = 1, so a bit that reads 0 must flip it. RST_N
* is asserted again before the fuses take their values.

Vclk0 clk_s   c0 pulse(0 {vdd} {tset+0.5n}   50p 50p 0.95n 2n 6)
Vclk  c0      0  pulse(0 {vdd} {tready+0.5n} 50p 50p 0.95n 2n)
Vrst rst_n_s 0 pwl(0 0 {tset+2n} 0 {tset+2.1n} {vdd} {tset+24n} {vdd} {tset+24.1n} 0
+ {tready+0.3n} 0 {tready+0.4n} {vdd})
Ven  en_s    0 pwl(0 0 10n 0 10.1n {vdd})
Vpgm pgm_s   0 dc 0
Va0  a0_s    0 dc 0
Va1  a1_s    0 dc 0
Va2  a2_s    0 dc 0
Vrd  rd_s    0 pwl(0 0 {tset+2.6n} 0 {tset+2.7n} {vdd} {tset+4.6n} {vdd} {tset+4.7n} 0
+ {tready+0.6n} 0 {tready+0.7n} {vdd} {tready+rdend} {vdd} {tready+rdend+0.1n} 0)
Vtm  tm_s    0 pwl(0 0 {tready+0.6n} 0 {tready+0.7n} {vdd*tmode} {tready+2.6n} {vdd*tmode} {tready+2.7n} 0)
Vfs  fsource 0 dc 0

* A copy of the reference resistor of sorfuse_tripref, same geometry, at the
* replica's current. A quarter of it is the static trip that the loop aims
* at; the test suite checks that the two geometries agree.
Xrefcopy nref 0 0 rppd w=2e-6 l=122e-6 m=1 b=0
Iref     0 nref 10u

* fuse resistances in kOhm, open for the first read
Vset0 xdut.xbit0.xfuse.rset 0 pwl(0 {ropen/1e3} {tset+26n} {ropen/1e3} {tset+27n} {rf0/1e3})
Vset1 xdut.xbit1.xfuse.rset 0 pwl(0 {ropen/1e3} {tset+26n} {ropen/1e3} {tset+27n} {rf1/1e3})
Vset2 xdut.xbit2.xfuse.rset 0 pwl(0 {ropen/1e3} {tset+26n} {ropen/1e3} {tset+27n} {rf2/1e3})
Vset3 xdut.xbit3.xfuse.rset 0 pwl(0 {ropen/1e3} {tset+26n} {ropen/1e3} {tset+27n} {rf3/1e3})
Vset4 xdut.xbit4.xfuse.rset 0 pwl(0 {ropen/1e3} {tset+26n} {ropen/1e3} {tset+27n} {rf4/1e3})
Vset5 xdut.xbit5.xfuse.rset 0 pwl(0 {ropen/1e3} {tset+26n} {ropen/1e3} {tset+27n} {rf5/1e3})
Vset6 xdut.xbit6.xfuse.rset 0 pwl(0 {ropen/1e3} {tset+26n} {ropen/1e3} {tset+27n} {rf6/1e3})
Vset7 xdut.xbit7.xfuse.rset 0 pwl(0 {ropen/1e3} {tset+26n} {ropen/1e3} {tset+27n} {rf7/1e3})

.save v(nref) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)

* ---------------------------------------------------------------------------
* Search
* ---------------------------------------------------------------------------
* Each pass reads eight fuses spread evenly inside the bracket, and the
* bracket shrinks to the step where DOUT turns from 0 to 1. A trip outside
* the first bracket, or a row of DOUT that is not 0s then 1s, makes r_gap
* negative so that its row fails.
*
* Last, sixteen normal reads run back to back with the fuses spread in 2%
* steps around the normal trip. The first and the last read give the trip
* before and after the loop has answered the load switching of the burst.
* A trip outside that spread prints trip_shift as 1000.

* The largest time step is 5 ns: the reference settles quietly for 1.2 us
* before the first read, and every edge after it is placed by the sources'
* breakpoints and the truncation-error control (failure log 5.6 and 6.10).

.control
set valid = 1
foreach mode 0 1
  if $mode eq 0
    set lo = 2000
    set hi = 11000
    set tend = 1.21e-6
  else
    alterparam tmode=1
    set lo = 6000
    set hi = 42000
    set tend = 1.214e-6
  end
  set first_lo = $lo
  set first_hi = $hi

  foreach pass 1 2
    let step = ($hi - $lo) / 9
    let index = 0
    foreach bit 0 1 2 3 4 5 6 7
      let value = $lo + (index + 1) * step
      alterparam rf$bit = $&value
      let index = index + 1
    end
    reset
    tran 0.1n $tend 0 5n

    let step = ($hi - $lo) / 9
    let tsample = $tend - 0.5e-9
    let ones = 0
    let turn = 8
    let index = 0
    foreach bit 0 1 2 3 4 5 6 7
      let dsample = -10
      meas tran dsample find v(dout$bit) at=$&tsample
      if dsample lt -5
        set valid = 0
      end
      if dsample gt vdd / 2
        let ones = ones + 1
        if turn eq 8
          let turn = index
        end
      end
      let index = index + 1
      unlet dsample
    end
    if ones ne 8 - turn
      set valid = 0
    end

    let newlo = $lo + turn * step
    let newhi = $lo + (turn + 1) * step
    set lo = "$&newlo"
    set hi = "$&newhi"
  end

  if $lo le $first_lo
    set valid = 0
  end
  if $hi ge $first_hi
    set valid = 0
  end
  let middle = ($lo + $hi) / 2e3
  if $mode eq 0
    set r_normal = "$&middle"
  else
    set r_margin = "$&middle"
  end
end

alterparam tmode=0
alterparam rdend=92.6n
let index = 0
foreach bit 0 1 2 3 4 5 6 7
  let value = $r_normal * 1e3 * (1 + (index - 3.5) * 0.02)
  alterparam rf$bit = $&value
  let index = index + 1
end
reset
tran 0.1n 1.299u 0 5n

set burst_valid = 1
foreach sample 1 2
  if $sample eq 1
    let tsample = 1.2087e-6
  else
    let tsample = 1.2987e-6
  end
  let turn = 8
  let ones = 0
  let index = 0
  foreach bit 0 1 2 3 4 5 6 7
    let dsample = -10
    meas tran dsample find v(dout$bit) at=$&tsample
    if dsample lt -5
      set burst_valid = 0
    end
    if dsample gt vdd / 2
      let ones = ones + 1
      if turn eq 8
        let turn = index
      end
    end
    let index = index + 1
    unlet dsample
  end
  if ones ne 8 - turn
    set burst_valid = 0
  end
  if turn eq 0
    set burst_valid = 0
  end
  if turn eq 8
    set burst_valid = 0
  end
  let trip = $r_normal * (1 + (turn - 4) * 0.02)
  set trip_$sample = "$&trip"
end

let r_normal = $r_normal
let r_margin = $r_margin
let r_gap = r_margin - r_normal
if $valid eq 0
  let r_gap = -1
end
let r_first = $trip_1
let r_burst = $trip_2
let trip_shift = (r_burst - r_first) / r_first * 100
if $burst_valid eq 0
  let trip_shift = 1e3
end
let vref = 0
meas tran vref find v(nref) at=1n
let r_ref = vref / 10e-6 / 4e3
let loop_error = (r_normal / r_ref - 1) * 100
print r_normal
print r_ref
print loop_error
print r_margin
print r_gap
print r_first
print r_burst
print trip_shift
.endc

.end
