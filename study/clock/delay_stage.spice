* Delay chain stage, an inverter with a long PMOS and its load
.subckt delay_stage in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xp out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
c1 out vss 36f
.ends
