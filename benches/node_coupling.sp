amplifier_pair node capacitance and coupling at the trip point
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/amplifier_pair.spice
.param vdd=1.2

xdut in_a out_a in_b out_b vdd vss amplifier_pair
vsupply vdd 0 {vdd}
vground vss 0 0
vin_a in_src_a 0 0.6
vin_b in_src_b 0 0.6

* Each node has a probe source in series with its hold: the input source, or 1 F that is open at DC
* and a short at 1 GHz, so the operating point is the amplifier's own.
vprobe_in_a in_a in_src_a dc 0 ac 0
vprobe_in_b in_b in_src_b dc 0 ac 0
vprobe_out_a out_a hold_out_a dc 0 ac 0
vprobe_out_b out_b hold_out_b dc 0 ac 0
vprobe_hdr_a xdut.hdr_a hold_hdr_a dc 0 ac 0
vprobe_hdr_b xdut.hdr_b hold_hdr_b dc 0 ac 0
vprobe_hdr xdut.hdr hold_hdr dc 0 ac 0
chold_out_a hold_out_a 0 1
chold_out_b hold_out_b 0 1
chold_hdr_a hold_hdr_a 0 1
chold_hdr_b hold_hdr_b 0 1
chold_hdr hold_hdr 0 1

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
  set nodes = ( in_a out_a in_b out_b hdr )
else
  set nodes = ( in_a out_a hdr_a in_b out_b hdr_b )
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

* Drive one node at a time with 1 V at 1 GHz while the others are held. The node's capacitance is
* the imaginary part of the current it draws, a coupling that of the current a held node passes on.
foreach node $nodes
  alter vprobe_$node acmag = 1
  ac lin 1 1e9 1e9
  let scale = 1e15 / (2 * pi * 1e9)
  let cap = -imag(i(vprobe_$node)) * scale
  set cap_{$node} = $&cap
  foreach other $nodes
    let coupling = imag(i(vprobe_$other)) * scale
    set c_{$node}_{$other} = $&coupling
  end
  let coupling = imag(i(vsupply)) * scale
  set c_{$node}_vdd = $&coupling
  let coupling = imag(i(vground)) * scale
  set c_{$node}_vss = $&coupling
  alter vprobe_$node acmag = 0
end

* print the node capacitances and the couplings of each half, then those across the halves
let cap_in_a_ff = $cap_in_a
let cap_out_a_ff = $cap_out_a
let cap_in_b_ff = $cap_in_b
let cap_out_b_ff = $cap_out_b
let c_in_out_a_ff = $c_in_a_out_a
let c_in_out_b_ff = $c_in_b_out_b
let c_out_vdd_a_ff = $c_out_a_vdd
let c_out_vss_a_ff = $c_out_a_vss
let c_in_vss_a_ff = $c_in_a_vss
let c_out_vdd_b_ff = $c_out_b_vdd
let c_out_vss_b_ff = $c_out_b_vss
let c_in_vss_b_ff = $c_in_b_vss
let c_in_in_ff = $c_in_a_in_b
let c_out_out_ff = $c_out_a_out_b
let c_in_a_out_b_ff = $c_in_a_out_b
let c_out_a_in_b_ff = $c_out_a_in_b
if $shared
  let cap_hdr_ff = $cap_hdr
  let c_in_hdr_a_ff = $c_in_a_hdr
  let c_out_hdr_a_ff = $c_out_a_hdr
  let c_in_hdr_b_ff = $c_in_b_hdr
  let c_out_hdr_b_ff = $c_out_b_hdr
  let c_hdr_vdd_ff = $c_hdr_vdd
  print cap_in_a_ff cap_out_a_ff cap_in_b_ff cap_out_b_ff cap_hdr_ff
  print c_in_out_a_ff c_in_hdr_a_ff c_out_hdr_a_ff c_in_out_b_ff c_in_hdr_b_ff c_out_hdr_b_ff
  print c_out_vdd_a_ff c_out_vss_a_ff c_in_vss_a_ff c_out_vdd_b_ff c_out_vss_b_ff c_in_vss_b_ff c_hdr_vdd_ff
  print c_in_in_ff c_out_out_ff c_in_a_out_b_ff c_out_a_in_b_ff
else
  let cap_hdr_a_ff = $cap_hdr_a
  let cap_hdr_b_ff = $cap_hdr_b
  let c_in_hdr_a_ff = $c_in_a_hdr_a
  let c_out_hdr_a_ff = $c_out_a_hdr_a
  let c_in_hdr_b_ff = $c_in_b_hdr_b
  let c_out_hdr_b_ff = $c_out_b_hdr_b
  let c_hdr_vdd_a_ff = $c_hdr_a_vdd
  let c_hdr_vdd_b_ff = $c_hdr_b_vdd
  let c_hdr_hdr_ff = $c_hdr_a_hdr_b
  print cap_in_a_ff cap_out_a_ff cap_hdr_a_ff cap_in_b_ff cap_out_b_ff cap_hdr_b_ff
  print c_in_out_a_ff c_in_hdr_a_ff c_out_hdr_a_ff c_in_out_b_ff c_in_hdr_b_ff c_out_hdr_b_ff
  print c_out_vdd_a_ff c_out_vss_a_ff c_hdr_vdd_a_ff c_in_vss_a_ff c_out_vdd_b_ff c_out_vss_b_ff c_hdr_vdd_b_ff c_in_vss_b_ff
  print c_in_in_ff c_out_out_ff c_hdr_hdr_ff c_in_a_out_b_ff c_out_a_in_b_ff
end
.endc
.end
