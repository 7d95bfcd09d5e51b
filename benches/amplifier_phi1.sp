amplifier_pair phi1 node capacitance and settling
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/amplifier_pair.spice
.include conditions.spice
.param vdd=1.2
.param vcm=0.6
.csparam storage={c1 + c2}

xdut in_a out_a in_b out_b vdd vss amplifier_pair
vsupply vdd 0 {vdd}
vground vss 0 0
vref vcm 0 {vcm}

* close each half on itself
* A 0 V source joins in and out without the extra pole that a switch resistance would add with the gate.
vshort_a out_a in_a 0
vshort_b out_b in_b 0

* storage capacitors
c1_a in_a 0 {c1}
c1_b in_b 0 {c1}
c2_a out_a vcm {c2}
c2_b out_b vcm {c2}

* charge sources, set from the control section
ikick_a 0 in_a dc 0 pulse(0 0 0 1p 1p 1p 1)
ikick_b in_b 0 dc 0 pulse(0 0 0 1p 1p 1p 1)

.control
set noaskquit

* estimate the node conductance from a differential current of plus and minus 1 uA
alter ikick_a dc = 1u
alter ikick_b dc = 1u
op
let high = v(in_a) - v(in_b)
set high = $&high
alter ikick_a dc = -1u
alter ikick_b dc = -1u
op
let low = v(in_a) - v(in_b)
let conductance = 4u / ($high - low)
alter ikick_a dc = 0
alter ikick_b dc = 0

* Scale the pulse and the time step with a time constant that leaves out the devices' own capacitance.
* The estimate is short of the real one, so the pulse stays short and the run covers more than 6 time constants.
let guess = storage / conductance
let delay = guess / 5
let rise = guess / 500
let width = guess / 50
let amplitude = 2m * storage / (width + rise)
let charge = amplitude * (width + rise)
let centre = delay + rise + width / 2
let stop = delay + 8 * guess
let step = guess / 100
let longest = guess / 200
alter @ikick_a[pulse] = [ 0 $&amplitude $&delay $&rise $&rise $&width 1 ]
alter @ikick_b[pulse] = [ 0 $&amplitude $&delay $&rise $&rise $&width 1 ]
set charge = $&charge
set centre = $&centre

* inject the charge and follow the decay of the difference
tran $&step $&stop 0 $&longest
let deviation = v(in_a) - v(in_b)
let deviation = deviation - deviation[0]

* Take the time constant from one e-fold of the decay below 60 % of the peak. Extrapolate that exponential
* back to the centre of the pulse for the initial step, which is twice the charge over each node's capacitance.
let peak = vecmax(deviation)
let upper = 0.6 * peak
let lower = upper / exp(1)
meas tran t_upper when deviation=$&upper fall=1
meas tran t_lower when deviation=$&lower fall=1
let tau = t_lower - t_upper
let initial = upper * exp((t_upper - $centre) / tau)
let node_ff = 2 * $charge / initial * 1e15
let tau_ns = tau * 1e9
print node_ff tau_ns
.endc
.end
