* bench conditions with c1 twice
.param shift_step=18m
.param input_frequency=10k
.param clatch=20f
.param c1=1p
.param c2=0.5p
.param c1=2p
