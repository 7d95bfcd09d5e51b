inverter chain delay over corners
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.2

.include delay_stage.spice

vsupply vdd 0 {vdd}
vground vss 0 0
vclock in 0 pulse(0 {vdd} 1n 0.5n 0.5n 400n 800n)
x1 in n1 vdd vss delay_stage
x2 n1 n2 vdd vss delay_stage
x3 n2 n3 vdd vss delay_stage
x4 n3 n4 vdd vss delay_stage

.control
tran 0.1n 400n
let half = v(vdd)[0] / 2
meas tran delay trig v(in) val=$&half rise=1 targ v(n4) val=$&half rise=1
let delay_ns = delay * 1e9
print delay_ns
.endc
.end
