amplifier_pair two-phase front end with bench switches and capacitors
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/amplifier_pair.spice
.include ../../benches/conditions.spice
.param vdd=1.2
.param vcm=0.6
.param vicm=0.6
.param latch_offset=10m
.param c1_extra=0.2
.param input_edge=1n

* Tighten reltol, because the default moves the memory error at tt by a third. Going on to 1e-6 moves
* every figure at ss_m40_1v1 by less than 2 %.
.option reltol=1e-5

xdut in_a out_a in_b out_b vdd vss amplifier_pair
vsupply vdd 0 {vdd}
vground vss 0 0
vref vcm 0 {vcm}

* clocks at 1 V logic levels, which only the bench switches see
vphi1e phi1e 0 pulse(1 0 35n 0.5n 0.5n 64.5n 100n)
vphi1 phi1 0 pulse(1 0 45n 0.5n 0.5n 54.5n 100n)
vphi2 phi2 0 pulse(0 1 50n 0.5n 0.5n 44.5n 100n)
.model bench_switch sw vt=0.5 vh=0.2 ron=100 roff=1e13

* One vid a period, stepped at input_edge after the start of the period: +10 mV five times and -10 mV
* five times for the common mode, then +2 mV five times, -20 mV, +2 mV, -2 mV five times, +20 mV and -2 mV.
* Five equal periods bring the extracted cell at the cold corners to well within 1 uV of its periodic state,
* where three leave up to 9 uV on the schematic and four up to 0.8 uV on the extracted cell.
vdiff diff 0 pwl(0 10m 500n 10m 500.5n -10m 1000n -10m 1000.5n 2m 1500n 2m 1500.5n -20m 1600n -20m
+ 1600.5n 2m 1700n 2m 1700.5n -2m 2200n -2m 2200.5n 20m 2300n 20m 2300.5n -2m) td={input_edge}

* inputs through 1 kOhm
binp drive_p 0 v = {vicm} + v(diff) / 2
binm drive_m 0 v = {vicm} - v(diff) / 2
rinp drive_p inp 1k
rinm drive_m inm 1k

* half a, whose output vom falls as vid rises
sa_phi1 left_a inm phi1 0 bench_switch
sa_phi2 left_a inp phi2 0 bench_switch
c1_a left_a in_a {c1}
cwide_a left_a in_a {c1_extra * c1}
sa_reset in_a out_a phi1e 0 bench_switch
c2_a out_a vom {c2}
sa_vcm vom vcm phi1 0 bench_switch
clatch_a vom 0 {clatch}

* half b, whose output vop rises with vid
sb_phi1 left_b inp phi1 0 bench_switch
sb_phi2 left_b inm phi2 0 bench_switch
c1_b left_b in_b {c1}
sb_reset in_b out_b phi1e 0 bench_switch
c2_b out_b vop {c2}
sb_vcm vop vcm phi1 0 bench_switch

* latch inputs, with the planted offset in series with vop
vlatch latch_p vop {latch_offset}
clatch_b latch_p 0 {clatch}

.control
set noaskquit

* Send the measures to /dev/null, because signoff judges every name = value line of the log.

* wider C1 in half a, over the common-mode periods only
tran 0.1n 1001n 0 0.5n
let vocm = (v(vop) + v(vom)) / 2 - v(vcm)
meas tran cm_plus find vocm at=492n > /dev/null
meas tran cm_plus_before find vocm at=392n > /dev/null
meas tran cm_minus find vocm at=992n > /dev/null
meas tran cm_minus_before find vocm at=892n > /dev/null
set wide = ( $&cm_plus $&cm_plus_before $&cm_minus $&cm_minus_before )

* plain circuit over every period
alter cwide_a = 0
tran 0.1n 2401n 0 0.5n
let vocm = (v(vop) + v(vom)) / 2 - v(vcm)
let latch = v(latch_p) - v(vom)
let decision = v(vop) - v(vom)
meas tran cm_plus_base find vocm at=492n > /dev/null
meas tran cm_minus_base find vocm at=992n > /dev/null
meas tran plus find decision at=1492n > /dev/null
meas tran plus_before find decision at=1392n > /dev/null
meas tran plus_after find decision at=1692n > /dev/null
meas tran minus find decision at=2192n > /dev/null
meas tran minus_before find decision at=2092n > /dev/null
meas tran minus_after find decision at=2392n > /dev/null
meas tran latch_plus find latch at=1492n > /dev/null
meas tran latch_minus find latch at=2192n > /dev/null

* gain and memory, input-referred
let gain = (plus - minus) / 4m
let memory_plus = (plus_after - plus) / gain * 1e3
let memory_minus = (minus_after - minus) / gain * 1e3
let memory_mv = memory_plus
if abs(memory_minus) > abs(memory_plus)
  let memory_mv = memory_minus
end

* input where the latch sees zero, on the line through the decisions at -2 mV and +2 mV
let offset_mv = (-2m - 4m * latch_minus / (latch_plus - latch_minus)) * 1e3

* common mode with the wider C1 and without
let cm_plus_mv = $wide[1] * 1e3
let cm_minus_mv = $wide[3] * 1e3
let cm_odd_mv = (cm_plus_mv - cm_minus_mv) / 2
let cm_plus_base_mv = cm_plus_base * 1e3
let cm_minus_base_mv = cm_minus_base * 1e3

* Fail where two equal periods in a row differ by more than 1 uV, because every figure assumes the
* periodic state. The decisions are compared at the input, the common mode at the output.
let drift = vector(4)
let drift[0] = abs(plus - plus_before) / gain
let drift[1] = abs(minus - minus_before) / gain
let drift[2] = abs($wide[1] - $wide[2])
let drift[3] = abs($wide[3] - $wide[4])
echo drift of equal periods in V: $&drift
if vecmax(drift) > 1u
  echo error: two equal periods differ by more than 1 uV, so the bench is not in its periodic state
  quit 1
end

print gain memory_mv offset_mv cm_plus_mv cm_minus_mv cm_odd_mv cm_plus_base_mv cm_minus_base_mv
.endc
.end
