amplifier_pair open-loop gain, gm, current and swing asymmetry
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/amplifier_pair.spice
.include conditions.spice
* Tie every node to ground through 100 GOhm, because the inner nodes of a stacked load float where the sweep
* turns it off, and ngspice then steps gmin at most points of a cold corner.
.option rshunt=1e11
.param vdd=1.2
.param diff=1
.csparam diff={diff}
.csparam shift_step={shift_step}

xdut in_a out_a in_b out_b vdd vss amplifier_pair
vsupply vdd 0 {vdd}
vground vss 0 0
vin_a in_a 0 0.6
vin_b in_b 0 0.6
itest_a 0 out_a 0
itest_b 0 out_b 0

.control
set noaskquit

* find the trip point of each half
foreach half a b
  dc vin_$half 0 1.4 1m
  meas dc trip when v(out_$half)=v(in_$half)
  set trip_$half = $&trip
end

* In the differential mode, sweep each half again with the other held at its own trip point, until neither
* trip moves by more than 2 uV. A header shared by the halves couples the two trips.
set trips = ( $trip_a $trip_b )
if diff = 1
  set rounds = 0
  set moved = 1
  while $moved > 2u
    let next = $rounds + 1
    set rounds = $&next
    if $rounds > 10
      echo error: the trip points of the halves do not settle
      quit 1
    end
    set moved = 0

    * sweep 25 mV either side of the last trip, with the other half at its latest one
    alter vin_b dc = $trips[2]
    let start = $trips[1] - 25m
    let stop = $trips[1] + 25m
    dc vin_a $&start $&stop 0.25m
    meas dc trip when v(out_a)=v(in_a)
    let change = abs(trip - $trips[1])
    set moved = $&change
    set trips = ( $&trip $trips[2] )

    alter vin_a dc = $trips[1]
    let start = $trips[2] - 25m
    let stop = $trips[2] + 25m
    dc vin_b $&start $&stop 0.25m
    meas dc trip when v(out_b)=v(in_b)
    let change = abs(trip - $trips[2])
    if change > $moved
      set moved = $&change
    end
    set trips = ( $trips[1] $&trip )
  end
  set trip_a = $trips[1]
  set trip_b = $trips[2]

  * print the settled trip of each half, since trip above also holds the rounds before
  let trip_v = $trip_a
  print trip_v
  let trip_v = $trip_b
  print trip_v
end

* supply current with both halves at their trip points
alter vin_a dc = $trip_a
alter vin_b dc = $trip_b
op
let supply_ua = -i(vsupply) * 1e6
print supply_ua

* steps about the trip point, 1 mV either side for the gain and the shift step either side for the asymmetry
let step_low = -shift_step
set steps = ( $&step_low -1m 0 1m $&shift_step )
set levels = ( low down centre up high )

* measure each half about its trip point, with the other half mirrored about its own in the differential mode
set others = ( b a )
set mirrors = ( $trip_b $trip_a )
set index = 1
foreach half a b
  set trip = $trips[$index]
  set other = $others[$index]
  set mirror = $mirrors[$index]
  let next = $index + 1
  set index = $&next

  * output at each step
  set position = 1
  foreach label $levels
    set step = $steps[$position]
    let next = $position + 1
    set position = $&next
    let level = $trip + $step
    alter vin_$half dc = $&level
    if diff = 1
      let level = $mirror - $step
      alter vin_$other dc = $&level
    end
    op
    let out = v(out_$half)
    set out_$label = $&out
  end
  alter vin_$half dc = $trip
  if diff = 1
    alter vin_$other dc = $mirror
  end

  * output resistance from a test current of plus and minus 0.1 uA
  alter itest_$half dc = 1e-7
  if diff = 1
    alter itest_$other dc = -1e-7
  end
  op
  let out = v(out_$half)
  set high = $&out
  alter itest_$half dc = -1e-7
  if diff = 1
    alter itest_$other dc = 1e-7
  end
  op
  let out = v(out_$half)
  set low = $&out
  alter itest_$half dc = 0
  alter itest_$other dc = 0

  let gain = ($out_down - $out_up) / 2m
  let resistance = ($high - $low) / 2e-7
  let gm_us = gain / resistance * 1e6
  let shift_mv = (($out_low + $out_high) / 2 - $out_centre) * 1e3
  echo half $half trip $trip
  print gain gm_us shift_mv
  set gain_$half = $&gain
end

* gain difference of the halves, which mismatch alone sets
let gain_difference_pct = 200 * ($gain_a - $gain_b) / ($gain_a + $gain_b)
print gain_difference_pct
.endc
.end
