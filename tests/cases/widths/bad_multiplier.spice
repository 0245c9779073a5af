* Device line with a multiplier that is not a whole number
X1 outp inp source body sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 m=1.5
