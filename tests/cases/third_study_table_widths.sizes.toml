# Third study sizes with the load and bias PMOS on table widths

[amplifier.nmos]
device = "nfet_01v8_lvt"
w = 32.0
l = 0.35
fingers = 8

[amplifier.pmos]
device = "pfet_01v8_lvt"
w = 33.6
l = 0.35
fingers = 16

[load]
source = "vdd"

[load.nmos]
device = "nfet_01v8_lvt"
w = 2.0
l = 0.35
fingers = 1
stack = 10

# Take 4.0 um in place of 3.4 um, which the tables blend from 2.5 um and 4.0 um across the kit's
# width bin edge at 3 um
[load.pmos]
device = "pfet_01v8_lvt"
w = 4.0
l = 0.35
fingers = 1
stack = 3

[load.resistor]
device = "res_xhigh_po"
w = 1.41
l = 6.0
segments = 1

[header.pmos]
device = "pfet_01v8_lvt"
w = 16.0
l = 0.5
fingers = 4

# Take 1.5 um in place of 1.0 um, which sits on the kit's width bin edge between the table widths
# 0.8 um and 1.5 um
[bias.pmos]
device = "pfet_01v8_lvt"
w = 1.5
l = 0.5
fingers = 1

[bias.resistor]
device = "res_xhigh_po"
w = 0.35
l = 62.0
segments = 2

[topology]
header = "each_half"
load_resistor = "series"
