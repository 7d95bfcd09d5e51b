inverter chain delay over corners
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.2

.subckt stage in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xp out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
c1 out vss 36f
.ends

vsupply vdd 0 {vdd}
vground vss 0 0
vclock in 0 pulse(0 {vdd} 1n 0.5n 0.5n 400n 800n)
x1 in n1 vdd vss stage
x2 n1 n2 vdd vss stage
x3 n2 n3 vdd vss stage
x4 n3 n4 vdd vss stage

.control
tran 0.1n 400n
let half = v(vdd)[0] / 2
meas tran delay_ns trig v(in) val=$&half rise=1 targ v(n4) val=$&half rise=1
let delay_ns = delay_ns * 1e9
print delay_ns
.endc
.end
