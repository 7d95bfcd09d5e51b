# Bias resistor whose segments of 31.455 um are an odd number of 5 nm grid steps

[amplifier.nmos]
device = "nfet_01v8_lvt"
w = 64
l = 0.35
fingers = 8

[amplifier.pmos]
device = "pfet_01v8_lvt"
w = 144
l = 0.5
fingers = 18

[load]
source = "vdd"

[load.nmos]
device = "nfet_01v8_lvt"
w = 1.5
l = 1.2
fingers = 1
stack = 3

[load.pmos]
device = "pfet_01v8_lvt"
w = 11
l = 0.6
fingers = 1
stack = 1

[load.resistor]
device = "res_xhigh_po"
w = 1.41
l = 24.66
segments = 2

[header.pmos]
device = "pfet_01v8_lvt"
w = 56
l = 0.9
fingers = 14

[bias.pmos]
device = "pfet_01v8_lvt"
w = 2
l = 1
fingers = 1

[bias.resistor]
device = "res_xhigh_po"
w = 0.35
l = 125.82
segments = 4

[topology]
header = "each_half"
load_resistor = "series"
