* bench conditions without c2
.param shift_step=18m
.param input_frequency=10k
.param clatch=20f
.param c1=1p
