* tub_n_medium : nfet_01v8_lvt isolated well with gate and body exchanged, W=4 L=0.5 nf=2 mult=1
.subckt tub_n_medium d g s body tub sub
XM1 d body s g sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=2 m=1
.ends
