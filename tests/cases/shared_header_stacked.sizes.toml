# Shared header with series load resistors and short stacked loads, the amplifier PMOS at 0.5 um

[amplifier.nmos]
device = "nfet_01v8_lvt"
w = 32.0
l = 0.35
fingers = 8

[amplifier.pmos]
device = "pfet_01v8_lvt"
w = 33.6
l = 0.5
fingers = 16

[load]
source = "vdd"

[load.nmos]
device = "nfet_01v8_lvt"
w = 2.0
l = 0.35
fingers = 1
stack = 4

[load.pmos]
device = "pfet_01v8_lvt"
w = 2.7
l = 0.35
fingers = 1
stack = 3

[load.resistor]
device = "res_xhigh_po"
w = 1.41
l = 12.0
segments = 2

[header.pmos]
device = "pfet_01v8_lvt"
w = 40.0
l = 0.5
fingers = 8

[bias.pmos]
device = "pfet_01v8_lvt"
w = 1.0
l = 0.5
fingers = 1

[bias.resistor]
device = "res_xhigh_po"
w = 0.35
l = 62.0
segments = 2

[topology]
header = "shared"
load_resistor = "series"
