* bench conditions of the amplifier pair
.param shift_step=18m
.param input_frequency=10k
.param clatch=20f
* C1 and C2 are written by wharf size with the chosen sizes
.param c1=0.739p
.param c2=0.426p
