* op_tiny : one nfet and one pfet with forward-biased bodies, nested one level
.subckt op_tiny d g s b dp gp sp bp
xn d g s b op_tiny_n
xp dp gp sp bp op_tiny_p
.ends

.subckt op_tiny_n d g s b
XMn d g s b sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=1
.ends

.subckt op_tiny_p d g s b
XMp d g s b sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 m=1
.ends
