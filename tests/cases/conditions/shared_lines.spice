* bench conditions on shared lines in upper case
.PARAM SHIFT_STEP = 18M INPUT_FREQUENCY=0.01MEG
.Param Clatch=2E-14 C1=.739P C2=426F
