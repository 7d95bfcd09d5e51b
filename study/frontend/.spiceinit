* SKY130 ngspice init for hand runs
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
