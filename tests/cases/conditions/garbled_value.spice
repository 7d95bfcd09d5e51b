* bench conditions with a garbled c1
.param shift_step=18m
.param input_frequency=10k
.param clatch=20f
.param c1=1px
.param c2=0.5p
