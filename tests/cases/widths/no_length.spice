* Device line without a length
X1 outp inp source body sky130_fd_pr__nfet_01v8_lvt w=1
