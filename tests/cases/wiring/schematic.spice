* amplifier_pair, one half and the bias branch

.subckt amplifier_pair in_a out_a vdd vss
xa_n out_a in_a vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.7 nf=1
xa_p out_a in_a hdr_a vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.7 nf=1
xa_h hdr_a bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1
xbias_p bias bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1
xbias_r1 bias vss vss sky130_fd_pr__res_xhigh_po_0p35 l=31
.ends
