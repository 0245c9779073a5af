* Device line with a word after the parameters
X1 outp inp source body sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 junk
