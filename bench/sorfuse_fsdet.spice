sorfuse fsdet bench: FSOURCE detector trip on a slow FSOURCE ramp, drawn sorfuse_fsdet
* ---------------------------------------------------------------------------
* sorfuse_fsdet.spice    FSOURCE detector trip and supply current
* ---------------------------------------------------------------------------

.param vdd=1.2

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt

.include ../build/xschem/sorfuse_fsdet.spice

* ---------------------------------------------------------------------------
* FSOURCE ramp
* ---------------------------------------------------------------------------
* 1 V/us in both directions, slow enough that the trip is the DC one. The
* supply current is averaged over the flat parts at 0 V and at 3.6 V.

.param tup    = 1u
.param tramp  = 3.6u
.param thold  = 2u
.param tdown  = {tup+tramp+thold}

Vvdd vdd     0 {vdd}
Vfs  fsource 0 pwl(0 0 {tup} 0 {tup+tramp} 3.6 {tdown} 3.6 {tdown+tramp} 0)

Xdet fsource fshi vdd 0 sorfuse_fsdet

* read driver's FSHI input, 7 um of thin-oxide gate
Cfshi fshi 0 10f

.save v(fsource) v(fshi) i(vvdd)

.control
let vsupply = @vvdd[dc]
let half    = vsupply / 2
tran 1n 11.2u 0 5n

meas tran vrise     find v(fsource) when v(fshi)=$&half rise=1
meas tran vfall     find v(fsource) when v(fshi)=$&half fall=1
meas tran iddlow    avg  i(vvdd) from=0.5u to=0.9u
meas tran iddhigh   avg  i(vvdd) from=5.2u to=6.4u

let idd_off = -iddlow * 1e9
let idd_on  = -iddhigh * 1e6
echo "trip = $&vrise"
echo "trip_fall = $&vfall"
echo "idd_off = $&idd_off"
echo "idd_on = $&idd_on"
.endc

.end
