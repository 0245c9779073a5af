* op_standin_flat : the stand-in gribo_ota flat, as an extraction names it
* Devices are numbered, each finger of a boost device is a device of its own,
* several have drain and source exchanged, and the wiring holds a capacitor.
.subckt gribo_ota vdd vss inp inn outp outn ibias vcm
X0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
X1 xp ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
X2 vss ibias xn vss sky130_fd_pr__nfet_01v8 w=2 l=1
X3 lift_n ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
X4 pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
X5 xp vcm outp vss sky130_fd_pr__nfet_01v8 w=2 l=1
X6 outn vcm xn vss sky130_fd_pr__nfet_01v8 w=2 l=1
X7a vdd ibias lift_n xp sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
X7b vdd ibias lift_n xp sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
X8a lift_n ibias vdd xn sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
X8b lift_n ibias vdd xn sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
X9 outp vss yp vdd sky130_fd_pr__pfet_01v8 w=4 l=1
X10 outn vss yn vdd sky130_fd_pr__pfet_01v8 w=4 l=1
X11 yp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
X12 vdd pbias yn vdd sky130_fd_pr__pfet_01v8 w=4 l=1
X13 lift_p pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
X14 vdd pbias pbias vdd sky130_fd_pr__pfet_01v8 w=4 l=1
X15a vss pbias lift_p yp sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
X15b vss pbias lift_p yp sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
X16a lift_p pbias vss yn sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
X16b lift_p pbias vss yn sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
R0 outp vcm 20k
R1 outn vcm 20k
C0 xp vss 1.2f
.ends
