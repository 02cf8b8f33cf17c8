.subckt n_close_branch FIRE ENB GATE VDD VSS VDDTX VSSTX

* INVERTER, TIMED FALL
* The chain makes its own FIREB from FIRE. The converter's FIREB comes through the other amplifier and
* moves by up to 180 ps against FIRE over the corners, which no sizing of the chains can follow.
XI11 FIREB FIRE VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XI12 FIREB FIRE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NOR2, TIMED RISE
XG1 A1 FIREB M1 VDD sky130_fd_pr__pfet_01v8 w=7.2 l=0.15 nf=2 ad=1.044 as=2.088 pd=7.78 ps=15.56  $ sets the N closing step against its P mirror
XG2 M1 ENB VDD VDD sky130_fd_pr__pfet_01v8 w=7.2 l=0.15 nf=2 ad=1.044 as=2.088 pd=7.78 ps=15.56  $ standard Vt, the stack is off in power-down and leaks little
XG3 A1 FIREB VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XG4 A1 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98

* INVERTERS, TIMED FALL, RISE
XI21 A2 A1 VSS VSS sky130_fd_pr__nfet_01v8 w=26 l=0.15 nf=6 ad=3.77 as=5.027 pd=27.74 ps=36.99
XI22 A2 A1 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XI31 GATE A2 VSSTX VSSTX sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ re-arm edge only
XI32 GATE A2 VDDTX VDDTX sky130_fd_pr__pfet_01v8_hvt w=110 l=0.15 nf=22 ad=15.95 as=17.4 pd=116.4 ps=127  $ hvt, off in power-down
.ends n_close_branch

.subckt p_close_branch FIRE EN GATE VDD VSS VDDTX VSSTX

* NAND2, TIMED FALL
XG1 A1 FIRE M1 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XG2 M1 EN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XG3 A1 FIRE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG4 A1 EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INVERTERS, TIMED RISE, FALL
XI21 A2 A1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XI22 A2 A1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06  $ hvt, off in power-down
XI31 GATE A2 VSSTX VSSTX sky130_fd_pr__nfet_01v8 w=135 l=0.15 nf=34 ad=19.57 as=20.73 pd=144.9 ps=153.4  $ sets the P closing edge; 1.8 times the N chains for the 9 um P switch gates
XI32 GATE A2 VDDTX VDDTX sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ re-arm edge only, slow enough that its gate kick through the switch stays under 20 mV on OUT at ff_hot
.ends p_close_branch

.subckt p_open_group FIRE ENB GATE VDD VSS VDDTX VSSTX

* INVERTER, TIMED FALL
* The chain makes its own FIREB from FIRE. The converter's FIREB comes through the other amplifier and
* moves by up to 180 ps against FIRE over the corners, which no sizing of the chains can follow.
XI11 FIREB FIRE VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XI12 FIREB FIRE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NOR2, TIMED RISE
XG1 A1 FIREB M1 VDD sky130_fd_pr__pfet_01v8 w=43 l=0.15 nf=9 ad=6.928 as=6.928 pd=50.68 ps=50.68  $ sets the P opening step of group A
XG2 M1 ENB VDD VDD sky130_fd_pr__pfet_01v8 w=43 l=0.15 nf=9 ad=6.928 as=6.928 pd=50.68 ps=50.68  $ standard Vt, the stack is off in power-down and leaks little
XG3 A1 FIREB VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XG4 A1 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98

* INVERTERS, TIMED FALL, RISE
XI21 A2 A1 VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4
XI22 A2 A1 VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
XI31 GATE A2 VSSTX VSSTX sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ weak, closes group switch A over a few ns once its branches have opened
XI32 GATE A2 VDDTX VDDTX sky130_fd_pr__pfet_01v8_hvt w=450 l=0.15 nf=90 ad=65.25 as=66.7 pd=476.1 ps=486.7  $ hvt, off in power-down
.ends p_open_group

.subckt n_open_group FIRE EN GATE VDD VSS VDDTX VSSTX

* NAND2, TIMED FALL
XG1 A1 FIRE M1 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XG2 M1 EN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XG3 A1 FIRE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG4 A1 EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INVERTERS, TIMED RISE, FALL
XI21 A2 A1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XI22 A2 A1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58  $ small, holds the N opening of group A back to the P opening; hvt, off in power-down
XI31 GATE A2 VSSTX VSSTX sky130_fd_pr__nfet_01v8 w=45 l=0.15 nf=11 ad=7.118 as=7.118 pd=52.57 ps=52.57
XI32 GATE A2 VDDTX VDDTX sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ weak, as in p_open_group
.ends n_open_group

.subckt n_close_group FIRE ENB GATE VDD VSS VDDTX VSSTX

* INVERTER, TIMED FALL
* The chain makes its own FIREB from FIRE. The converter's FIREB comes through the other amplifier and
* moves by up to 180 ps against FIRE over the corners, which no sizing of the chains can follow.
XI11 FIREB FIRE VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XI12 FIREB FIRE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NOR2, TIMED RISE
XG1 A1 FIREB M1 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  $ sets the N closing step of group B
XG2 M1 ENB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  $ standard Vt, the stack is off in power-down and leaks little
XG3 A1 FIREB VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XG4 A1 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98

* INVERTERS, TIMED FALL, RISE
XI21 A2 A1 VSS VSS sky130_fd_pr__nfet_01v8 w=34 l=0.15 nf=7 ad=5.634 as=5.634 pd=41.18 ps=41.18
XI22 A2 A1 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XI31 GATE A2 VSSTX VSSTX sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XI32 GATE A2 VDDTX VDDTX sky130_fd_pr__pfet_01v8_hvt w=150 l=0.15 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.3  $ hvt, off in power-down
.ends n_close_group

.subckt p_close_group FIRE EN GATE VDD VSS VDDTX VSSTX

* NAND2, TIMED FALL
XG1 A1 FIRE M1 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XG2 M1 EN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XG3 A1 FIRE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG4 A1 EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INVERTERS, TIMED RISE, FALL
XI21 A2 A1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XI22 A2 A1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06  $ hvt, off in power-down
XI31 GATE A2 VSSTX VSSTX sky130_fd_pr__nfet_01v8 w=135 l=0.15 nf=34 ad=19.57 as=20.73 pd=144.9 ps=153.4  $ sets the P closing edge of group B
XI32 GATE A2 VDDTX VDDTX sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends p_close_group

.subckt p_open_branch FIRE ENB GATE VDD VSS VDDTX VSSTX

* INVERTER, TIMED FALL
* The chain makes its own FIREB from FIRE. The converter's FIREB comes through the other amplifier and
* moves by up to 180 ps against FIRE over the corners, which no sizing of the chains can follow.
XI11 FIREB FIRE VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XI12 FIREB FIRE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NOR2, TIMED RISE
XG1 A1 FIREB M1 VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9  $ sets the P opening step
XG2 M1 ENB VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9  $ standard Vt, the stack is off in power-down and leaks little
XG3 A1 FIREB VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XG4 A1 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98

* INVERTERS, TIMED FALL, RISE
XI21 A2 A1 VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4
XI22 A2 A1 VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
XI31 GATE A2 VSSTX VSSTX sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ weak, as in p_open_group
XI32 GATE A2 VDDTX VDDTX sky130_fd_pr__pfet_01v8_hvt w=450 l=0.15 nf=90 ad=65.25 as=66.7 pd=476.1 ps=486.7  $ hvt, off in power-down
.ends p_open_branch

.subckt n_open_branch FIRE EN GATE VDD VSS VDDTX VSSTX

* NAND2, TIMED FALL
XG1 A1 FIRE M1 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XG2 M1 EN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XG3 A1 FIRE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG4 A1 EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INVERTERS, TIMED RISE, FALL
XI21 A2 A1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XI22 A2 A1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98  $ small, holds the N opening of slots 6 to 8 back so that the second lobes of both polarities match; hvt, off in power-down
XI31 GATE A2 VSSTX VSSTX sky130_fd_pr__nfet_01v8 w=45 l=0.15 nf=11 ad=7.118 as=7.118 pd=52.57 ps=52.57
XI32 GATE A2 VDDTX VDDTX sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ weak, so group B branches close over a few ns and their refill charge reaches OUT as microamps
.ends n_open_branch
