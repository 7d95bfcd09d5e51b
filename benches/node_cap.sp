amplifier_pair node capacitance at the trip point
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/amplifier_pair.spice
.param vdd=1.2

xdut in_a out_a in_b out_b vdd vss amplifier_pair
vsupply vdd 0 {vdd}
vground vss 0 0
vin_a in_a 0 0.6
vin_b in_b 0 0.6
itest_out_a 0 out_a dc 0 ac 0
itest_out_b 0 out_b dc 0 ac 0
itest_hdr_a 0 xdut.hdr_a dc 0 ac 0
itest_hdr_b 0 xdut.hdr_b dc 0 ac 0
itest_hdr 0 xdut.hdr dc 0 ac 0

* The deck names the header nodes of both topologies. Tie each through 1 Tohm to -1 V, so that a node the
* cell lacks sits at -1 V, where no node of the cell can be, and the operating point shows which the cell has.
vabsent absent 0 -1
rabsent_hdr_a xdut.hdr_a absent 1T
rabsent_hdr_b xdut.hdr_b absent 1T
rabsent_hdr xdut.hdr absent 1T

.control
set noaskquit

* find the header nodes of the cell
op
let shared = v(xdut.hdr) gt -0.5
let each_half = v(xdut.hdr_a) gt -0.5 and v(xdut.hdr_b) gt -0.5
if shared = each_half
  echo error: the cell must have either a shared header node (hdr) or one for each half (hdr_a and hdr_b)
  quit 1
end
set shared = $&shared
if $shared
  set nodes = ( out_a out_b hdr )
  set probes = ( out_a out_b xdut.hdr )
else
  set nodes = ( out_a out_b hdr_a hdr_b )
  set probes = ( out_a out_b xdut.hdr_a xdut.hdr_b )
end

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

* Drive one node at a time with 1 A at 1 GHz and take C from the imaginary part of its admittance.
* The header nodes are internal, so their test sources reach them by hierarchical name.
set index = 1
foreach node $nodes
  set probe = $probes[$index]
  let next = $index + 1
  set index = $&next
  alter itest_$node acmag = 1
  ac lin 1 1e9 1e9
  let cap = imag(1 / v($probe)) / (2 * pi * 1e9) * 1e15
  set cap_$node = $&cap
  alter itest_$node acmag = 0
end

* print the capacitance of each node that the cell has
let cap_out_a_ff = $cap_out_a
let cap_out_b_ff = $cap_out_b
if $shared
  let cap_hdr_ff = $cap_hdr
  print cap_out_a_ff cap_out_b_ff cap_hdr_ff
else
  let cap_hdr_a_ff = $cap_hdr_a
  let cap_hdr_b_ff = $cap_hdr_b
  print cap_out_a_ff cap_out_b_ff cap_hdr_a_ff cap_hdr_b_ff
end
.endc
.end
