* bench conditions with a zero input frequency
.param shift_step=18m
.param input_frequency=0
.param clatch=20f
.param c1=1p
.param c2=0.5p
