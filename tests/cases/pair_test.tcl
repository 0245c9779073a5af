# pair_test.tcl : written by tests/freeze_pair_tcl.py, not edited by hand
drc off
snap internal
load pair_test -silent
box 0 0 0 0
set unit [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt w 1 l 0.5 nf 2 m 1 guard 0 topc 1 botc 0]
load pair_test
set dummy [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt w 1 l 0.5 nf 1 m 1 guard 0 topc 1 botc 0]
load pair_test
box -0.37um -1.05um 5.42um -0.75um
paint metal2
box 6.22um -1.55um 12.01um -1.25um
paint metal2
box -0.37um -1.55um 5.97um -1.25um
paint metal2
box 5.67um -1.05um 12.01um -0.75um
paint metal2
box 5.67um -1.55um 5.97um -0.75um
paint metal2
box 5.02um -1.6um 5.42um -0.7um
paint metal3
box 5.02um -1.6um 6.62um -1.2um
paint metal3
box 5.08um -1.04um 5.36um -0.76um
paint via2
box 6.28um -1.54um 6.56um -1.26um
paint via2
box -0.37um 1.64um 5.42um 1.94um
paint metal2
box 6.22um 2.14um 12.01um 2.44um
paint metal2
box -0.37um 2.14um 5.97um 2.44um
paint metal2
box 5.67um 1.64um 12.01um 1.94um
paint metal2
box 5.67um 1.64um 5.97um 2.44um
paint metal2
box 5.02um 1.59um 5.42um 2.49um
paint metal3
box 5.02um 2.09um 6.62um 2.49um
paint metal3
box 5.08um 1.65um 5.36um 1.93um
paint via2
box 6.28um 2.15um 6.56um 2.43um
paint via2
box -0.37um -0.55um 12.01um -0.25um
paint metal2
box 0.54um 0.655um 0.54um 0.655um
getcell $dummy child 0 0 parent 0.54um 0.655um
identify row0_0
box 0.03um -0.55um 0.26um 0.005um
paint metal1
box 0.015um -0.56um 0.275um -0.24um
paint via1
box 0.82um -0.55um 1.05um 0.005um
paint metal1
box 0.805um -0.56um 1.065um -0.24um
paint via1
box 0.03um 0.995um 0.26um 1.39um
paint metal1
box 0.03um 1.16um 0.77um 1.39um
paint metal1
box 2.415um 0.655um 2.415um 0.655um
getcell $unit child 0 0 parent 2.415um 0.655um
identify row0_1
box 1.51um -0.55um 1.74um 0.005um
paint metal1
box 1.495um -0.56um 1.755um -0.24um
paint via1
box 2.3um -1.05um 2.53um 0.005um
paint metal1
box 2.285um -1.06um 2.545um -0.74um
paint via1
box 3.09um -0.55um 3.32um 0.005um
paint metal1
box 3.075um -0.56um 3.335um -0.24um
paint via1
box 1.89um 1.16um 2.15um 1.94um
paint metal1
box 1.89um 1.63um 2.15um 1.95um
paint via1
box 2.68um 1.16um 2.94um 1.94um
paint metal1
box 2.68um 1.63um 2.94um 1.95um
paint via1
box 4.685um 0.655um 4.685um 0.655um
getcell $unit child 0 0 parent 4.685um 0.655um
identify row0_2
box 3.78um -0.55um 4.01um 0.005um
paint metal1
box 3.765um -0.56um 4.025um -0.24um
paint via1
box 4.57um -1.55um 4.8um 0.005um
paint metal1
box 4.555um -1.56um 4.815um -1.24um
paint via1
box 5.36um -0.55um 5.59um 0.005um
paint metal1
box 5.345um -0.56um 5.605um -0.24um
paint via1
box 4.16um 1.16um 4.42um 2.44um
paint metal1
box 4.16um 2.13um 4.42um 2.45um
paint via1
box 4.95um 1.16um 5.21um 2.44um
paint metal1
box 4.95um 2.13um 5.21um 2.45um
paint via1
box 6.955um 0.655um 6.955um 0.655um
getcell $unit child 0 0 parent 6.955um 0.655um
identify row0_3
box 6.05um -0.55um 6.28um 0.005um
paint metal1
box 6.035um -0.56um 6.295um -0.24um
paint via1
box 6.84um -1.05um 7.07um 0.005um
paint metal1
box 6.825um -1.06um 7.085um -0.74um
paint via1
box 7.63um -0.55um 7.86um 0.005um
paint metal1
box 7.615um -0.56um 7.875um -0.24um
paint via1
box 6.43um 1.16um 6.69um 1.94um
paint metal1
box 6.43um 1.63um 6.69um 1.95um
paint via1
box 7.22um 1.16um 7.48um 1.94um
paint metal1
box 7.22um 1.63um 7.48um 1.95um
paint via1
box 9.225um 0.655um 9.225um 0.655um
getcell $unit child 0 0 parent 9.225um 0.655um
identify row0_4
box 8.32um -0.55um 8.55um 0.005um
paint metal1
box 8.305um -0.56um 8.565um -0.24um
paint via1
box 9.11um -1.55um 9.34um 0.005um
paint metal1
box 9.095um -1.56um 9.355um -1.24um
paint via1
box 9.9um -0.55um 10.13um 0.005um
paint metal1
box 9.885um -0.56um 10.145um -0.24um
paint via1
box 8.7um 1.16um 8.96um 2.44um
paint metal1
box 8.7um 2.13um 8.96um 2.45um
paint via1
box 9.49um 1.16um 9.75um 2.44um
paint metal1
box 9.49um 2.13um 9.75um 2.45um
paint via1
box 11.1um 0.655um 11.1um 0.655um
getcell $dummy child 0 0 parent 11.1um 0.655um
identify row0_5
box 10.59um -0.55um 10.82um 0.005um
paint metal1
box 10.575um -0.56um 10.835um -0.24um
paint via1
box 11.38um -0.55um 11.61um 0.005um
paint metal1
box 11.365um -0.56um 11.625um -0.24um
paint via1
box 11.38um 0.995um 11.61um 1.39um
paint metal1
box 10.87um 1.16um 11.61um 1.39um
paint metal1
box -1.18um -2.36um 12.82um -1.95um
paint psubdiff
box -1.18um 2.84um 12.82um 3.25um
paint psubdiff
box -1.18um -2.36um -0.77um 3.25um
paint psubdiff
box 12.41um -2.36um 12.82um 3.25um
paint psubdiff
box -1.14um -2.32um 12.78um -1.99um
paint locali
box -1.14um 2.88um 12.78um 3.21um
paint locali
box -1.14um -2.32um -0.81um 3.21um
paint locali
box 12.45um -2.32um 12.78um 3.21um
paint locali
box -0.65um -2.24um 12.29um -2.07um
paint psubdiffcont
box -0.65um 2.96um 12.29um 3.13um
paint psubdiffcont
box -1.06um -1.83um -0.89um 2.72um
paint psubdiffcont
box 12.53um -1.83um 12.7um 2.72um
paint psubdiffcont
box -1.12um -2.3um 12.76um -2.01um
paint metal1
box -1.12um 2.9um 12.76um 3.19um
paint metal1
box -1.12um -2.3um -0.83um 3.19um
paint metal1
box 12.47um -2.3um 12.76um 3.19um
paint metal1
box -0.65um -2.24um 12.29um -2.07um
paint viali
box -0.65um 2.96um 12.29um 3.13um
paint viali
box -1.06um -1.83um -0.89um 2.72um
paint viali
box 12.53um -1.83um 12.7um 2.72um
paint viali
box -0.37um 1.64um 5.42um 1.94um
label inp FreeSans 0.1 0 0 0 c metal2
port inp make 1
box -0.37um 2.14um 5.97um 2.44um
label inn FreeSans 0.1 0 0 0 c metal2
port inn make 2
box -0.37um -1.05um 5.42um -0.75um
label outp FreeSans 0.1 0 0 0 c metal2
port outp make 3
box -0.37um -1.55um 5.97um -1.25um
label outn FreeSans 0.1 0 0 0 c metal2
port outn make 4
box -0.37um -0.55um 12.01um -0.25um
label source FreeSans 0.1 0 0 0 c metal2
port source make 5
box -1.12um -2.3um 12.76um -2.01um
label body FreeSans 0.1 0 0 0 c metal1
port body make 6
load pair_test
select top cell
expand
gds write pair_test.gds
quit -noprompt
