* Device line with three terminals
X1 outp inp source sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
