* Device line with a zero width
X1 outp inp source body sky130_fd_pr__nfet_01v8_lvt w=0 l=0.5
