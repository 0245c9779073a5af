* Resistor among the devices
X1 outp inp source body sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
R1 outp source 100
