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
chold_out_a hold_out_a 0 1
chold_out_b hold_out_b 0 1
chold_hdr_a hold_hdr_a 0 1
chold_hdr_b hold_hdr_b 0 1

.control
set noaskquit

* bias each half at its trip point
foreach half a b
  dc vin_$half 0 1.4 1m
  meas dc trip when v(out_$half)=v(in_$half)
  alter vin_$half dc = $&trip
end

* Drive one node at a time with 1 V at 1 GHz while the others are held. The node's capacitance is
* the imaginary part of the current it draws, a coupling that of the current a held node passes on.
foreach node in_a out_a hdr_a in_b out_b hdr_b
  alter vprobe_$node acmag = 1
  ac lin 1 1e9 1e9
  let scale = 1e15 / (2 * pi * 1e9)
  let cap = -imag(i(vprobe_$node)) * scale
  set cap_{$node} = $&cap
  foreach other in_a out_a hdr_a in_b out_b hdr_b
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
let cap_hdr_a_ff = $cap_hdr_a
let cap_in_b_ff = $cap_in_b
let cap_out_b_ff = $cap_out_b
let cap_hdr_b_ff = $cap_hdr_b
let c_in_out_a_ff = $c_in_a_out_a
let c_in_hdr_a_ff = $c_in_a_hdr_a
let c_out_hdr_a_ff = $c_out_a_hdr_a
let c_in_out_b_ff = $c_in_b_out_b
let c_in_hdr_b_ff = $c_in_b_hdr_b
let c_out_hdr_b_ff = $c_out_b_hdr_b
let c_out_vdd_a_ff = $c_out_a_vdd
let c_out_vss_a_ff = $c_out_a_vss
let c_hdr_vdd_a_ff = $c_hdr_a_vdd
let c_in_vss_a_ff = $c_in_a_vss
let c_out_vdd_b_ff = $c_out_b_vdd
let c_out_vss_b_ff = $c_out_b_vss
let c_hdr_vdd_b_ff = $c_hdr_b_vdd
let c_in_vss_b_ff = $c_in_b_vss
let c_in_in_ff = $c_in_a_in_b
let c_out_out_ff = $c_out_a_out_b
let c_hdr_hdr_ff = $c_hdr_a_hdr_b
let c_in_a_out_b_ff = $c_in_a_out_b
let c_out_a_in_b_ff = $c_out_a_in_b
print cap_in_a_ff cap_out_a_ff cap_hdr_a_ff cap_in_b_ff cap_out_b_ff cap_hdr_b_ff
print c_in_out_a_ff c_in_hdr_a_ff c_out_hdr_a_ff c_in_out_b_ff c_in_hdr_b_ff c_out_hdr_b_ff
print c_out_vdd_a_ff c_out_vss_a_ff c_hdr_vdd_a_ff c_in_vss_a_ff c_out_vdd_b_ff c_out_vss_b_ff c_hdr_vdd_b_ff c_in_vss_b_ff
print c_in_in_ff c_out_out_ff c_hdr_hdr_ff c_in_a_out_b_ff c_out_a_in_b_ff
.endc
.end
