* bench conditions with an out-of-range shift step
.param shift_step=1e999
.param input_frequency=10k
.param clatch=20f
.param c1=1p
.param c2=0.5p
