* bench conditions with an option line
.param shift_step=18m
.param input_frequency=10k
.param clatch=20f
.param c1=1p
.param c2=0.5p
.option reltol=1e-4
