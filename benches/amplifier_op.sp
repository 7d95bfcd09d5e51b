amplifier_pair operating point of half a at its trip point
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/amplifier_pair.spice
.param vdd=1.2

xdut in_a out_a in_b out_b vdd vss amplifier_pair
vsupply vdd 0 {vdd}
vground vss 0 0
vin_a in_a 0 0.6
vin_b in_b 0 0.6

.control
set noaskquit

* find the trip point of half a
dc vin_a 0 1.4 1m
meas dc trip when v(out_a)=v(in_a)
alter vin_a dc = $&trip

* print the small-signal parameters of every device of half a
op
let gm_n = @m.xdut.xa_n.msky130_fd_pr__nfet_01v8_lvt[gm]
let gds_n = @m.xdut.xa_n.msky130_fd_pr__nfet_01v8_lvt[gds]
let gmbs_n = @m.xdut.xa_n.msky130_fd_pr__nfet_01v8_lvt[gmbs]
let gm_p = @m.xdut.xa_p.msky130_fd_pr__pfet_01v8_lvt[gm]
let gds_p = @m.xdut.xa_p.msky130_fd_pr__pfet_01v8_lvt[gds]
let gmbs_p = @m.xdut.xa_p.msky130_fd_pr__pfet_01v8_lvt[gmbs]
let gm_ln = @m.xdut.xa_ln.msky130_fd_pr__nfet_01v8_lvt[gm]
let gds_ln = @m.xdut.xa_ln.msky130_fd_pr__nfet_01v8_lvt[gds]
let gmbs_ln = @m.xdut.xa_ln.msky130_fd_pr__nfet_01v8_lvt[gmbs]
let gm_lp = @m.xdut.xa_lp.msky130_fd_pr__pfet_01v8_lvt[gm]
let gds_lp = @m.xdut.xa_lp.msky130_fd_pr__pfet_01v8_lvt[gds]
let gmbs_lp = @m.xdut.xa_lp.msky130_fd_pr__pfet_01v8_lvt[gmbs]
let gm_h = @m.xdut.xa_h.msky130_fd_pr__pfet_01v8_lvt[gm]
let gds_h = @m.xdut.xa_h.msky130_fd_pr__pfet_01v8_lvt[gds]
let gmbs_h = @m.xdut.xa_h.msky130_fd_pr__pfet_01v8_lvt[gmbs]

* print the gate-to-drain transcapacitance and overlap of the amplifier devices, which set in-to-out coupling
let cdg_n = @m.xdut.xa_n.msky130_fd_pr__nfet_01v8_lvt[cdg]
let cgdo_n = @m.xdut.xa_n.msky130_fd_pr__nfet_01v8_lvt[cgdo]
let cdg_p = @m.xdut.xa_p.msky130_fd_pr__pfet_01v8_lvt[cdg]
let cgdo_p = @m.xdut.xa_p.msky130_fd_pr__pfet_01v8_lvt[cgdo]
print cdg_n cgdo_n cdg_p cgdo_p
print gm_n gds_n gmbs_n gm_p gds_p gmbs_p gm_ln gds_ln gmbs_ln gm_lp gds_lp gmbs_lp gm_h gds_h gmbs_h
.endc
.end
