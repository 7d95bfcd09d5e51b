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

.control
set noaskquit

* bias each half at its trip point
foreach half a b
  dc vin_$half 0 1.4 1m
  meas dc trip when v(out_$half)=v(in_$half)
  alter vin_$half dc = $&trip
end

* Drive one node at a time with 1 A at 1 GHz and take C from the imaginary part of its admittance.
* The header nodes are internal, so their test sources reach them by hierarchical name.
set probes = ( out_a out_b xdut.hdr_a xdut.hdr_b )
set index = 1
foreach node out_a out_b hdr_a hdr_b
  set probe = $probes[$index]
  let next = $index + 1
  set index = $&next
  alter itest_$node acmag = 1
  ac lin 1 1e9 1e9
  let cap = imag(1 / v($probe)) / (2 * pi * 1e9) * 1e15
  set cap_$node = $&cap
  alter itest_$node acmag = 0
end

let cap_out_a_ff = $cap_out_a
let cap_out_b_ff = $cap_out_b
let cap_hdr_a_ff = $cap_hdr_a
let cap_hdr_b_ff = $cap_hdr_b
print cap_out_a_ff cap_out_b_ff cap_hdr_a_ff cap_hdr_b_ff
.endc
.end
