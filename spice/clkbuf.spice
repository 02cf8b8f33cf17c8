* CLK pin to the complementary CMOS pair that starts the delay line, held low while BIAS_EN is low

.subckt clkbuf CLK BIAS_EN CKP CKN VDD VSS

* GATE
XG1 G CLK GM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pin capacitance about 3 fF
XG2 GM BIAS_EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG3 G CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG4 G BIAS_EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TRUE PATH, THREE INVERSIONS
XA11 A1 G VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA12 A1 G VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2.5 l=0.15 ad=0.72 as=0.72 pd=5.58 ps=5.58
XA21 A2 A1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA22 A2 A1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XA31 CKP A2 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ drives one MCML input and the cross-coupled pair
XA32 CKP A2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* COMPLEMENT PATH, TWO SLOWER INVERSIONS
XB11 B1 G VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78  $ weak first stage stands for the extra inversion
XB12 B1 G VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.43 as=0.43 pd=3.58 ps=3.58
XB21 CKN B1 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XB22 CKN B1 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* CROSS-COUPLED ALIGNMENT
XK11 CKN CKP VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78  $ a fifth of the drivers, pulls the crossings together
XK12 CKN CKP VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98
XK21 CKP CKN VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78
XK22 CKP CKN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.43 as=0.43 pd=3.58 ps=3.58

.ends clkbuf
