* Device line with a width that is not a number
X1 outp inp source body sky130_fd_pr__nfet_01v8_lvt w=1x l=0.5
