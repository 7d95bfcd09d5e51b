* amplifier_pair, a small extracted netlist of one half and the bias branch
.subckt amplifier_pair in_a out_a vdd vss
X0 out_a in_a vss vss sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.29
+ as=1.16 ps=8.29 w=8 l=0.7
X1 out_a in_a hdr_a vdd sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=0.7
X2 hdr_a bias vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=1
X3 bias bias vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=1
X4 bias vss vss sky130_fd_pr__res_xhigh_po_0p35 l=31
* two capacitors in parallel between in_a and out_a, written in both orders
C0 in_a out_a 2e-15
C1 out_a in_a 1.5f
C2 in_a vss 4f
C3 in_a VSUBS 0.25f
C4 vdd in_a 1e-15
C5 OUT_A vdd 3e-15 $ upper-case net name
C6 hdr_a out_a 0.75f
C7 in_a hdr_a
C8 hdr_a vdd 2.5f
C9 hdr_a vss 0.625f
* between two supplies
C10 vdd vss 100f
C11 VSUBS vss 20f
.ends amplifier_pair
