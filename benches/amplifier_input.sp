amplifier_pair input capacitance and gain in phi2
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/amplifier_pair.spice
.include conditions.spice
.param vdd=1.2
.csparam input_frequency={input_frequency}

xdut in_a out_a in_b out_b vdd vss amplifier_pair
vsupply vdd 0 {vdd}
vground vss 0 0
vin_a in_a 0 dc 0.6 ac 1
vin_b in_b 0 dc 0.6 ac 1 180

* output loads
* The resistors give the latch nodes a DC level. At the input frequency they are over a thousand times the
* impedance of the latch capacitance.
c2_a out_a latch_a {c2}
c2_b out_b latch_b {c2}
clatch_a latch_a 0 {clatch}
clatch_b latch_b 0 {clatch}
rlatch_a latch_a 0 1T
rlatch_b latch_b 0 1T

.control
set noaskquit

* find the trip point of each half alone, roughly
foreach half a b
  dc vin_$half 0 1.4 5m
  meas dc trip when v(out_$half)=v(in_$half)
  set trip_$half = $&trip
end

* Sweep each half again with the other held at its own trip point, until neither trip moves by more
* than 2 uV. A header shared by the halves couples the two trips.
set trips = ( $trip_a $trip_b )
set rounds = 0
set moved = 1
while $moved > 2u
  let next = $rounds + 1
  set rounds = $&next
  if $rounds > 10
    echo error: the trip points of the halves do not settle
    quit 1
  end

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
alter vin_a dc = $trips[1]
alter vin_b dc = $trips[2]

* drive the inputs in opposite directions well below the output pole
ac lin 1 $&input_frequency $&input_frequency

* take Cin from the imaginary part of each input's admittance
set index = 1
foreach half a b
  set trip = $trips[$index]
  let next = $index + 1
  set index = $&next
  let admittance = -i(vin_$half) / v(in_$half)
  let cin_ff = imag(admittance) / (2 * pi * input_frequency) * 1e15
  let ac_gain = mag(v(out_$half) / v(in_$half))
  echo half $half trip $trip
  print cin_ff ac_gain
end
.endc
.end
