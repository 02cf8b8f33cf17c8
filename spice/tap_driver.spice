.subckt n_close_branch FIRE EN GATE VDD VSS VDDTX VSSTX

* NAND2, TIMED FALL
XG1 A1 FIRE M1 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18
XG2 M1 EN VSS VSS sky130_fd_pr__nfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18
XG3 A1 FIRE VDD VDD sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XG4 A1 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98

* INVERTERS, TIMED RISE, FALL, RISE
XI21 A2 A1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XI22 A2 A1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58
XI31 A3 A2 VSS VSS sky130_fd_pr__nfet_01v8 w=34 l=0.15 nf=8 ad=4.93 as=6.162 pd=36.32 ps=45.4
XI32 A3 A2 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XI41 GATE A3 VSSTX VSSTX sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ re-arm edge only
XI42 GATE A3 VDDTX VDDTX sky130_fd_pr__pfet_01v8_hvt w=150 l=0.15 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.3  $ hvt, off in power-down
.ends n_close_branch

.subckt p_close_branch FIRE EN GATE VDD VSS VDDTX VSSTX

* NAND2, TIMED FALL
XG1 A1 FIRE M1 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XG2 M1 EN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XG3 A1 FIRE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG4 A1 EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INVERTERS, TIMED RISE, FALL
XI21 A2 A1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XI22 A2 A1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ smaller than in the group chain, so a P branch of slots 1 to 3 closes with its N mirror
XI31 GATE A2 VSSTX VSSTX sky130_fd_pr__nfet_01v8 w=135 l=0.15 nf=34 ad=19.57 as=20.73 pd=144.9 ps=153.4  $ sets the P closing edge; 1.8 times the N chains for the 9 um P switch gates
XI32 GATE A2 VDDTX VDDTX sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ re-arm edge only, slow enough that its gate kick through the switch stays under 20 mV on OUT at ff_hot
.ends p_close_branch

.subckt n_close_group FIRE EN GATE VDD VSS VDDTX VSSTX

* NAND2, TIMED FALL
XG1 A1 FIRE M1 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18
XG2 M1 EN VSS VSS sky130_fd_pr__nfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18
XG3 A1 FIRE VDD VDD sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XG4 A1 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98

* INVERTERS, TIMED RISE, FALL, RISE
XI21 A2 A1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XI22 A2 A1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58
XI31 A3 A2 VSS VSS sky130_fd_pr__nfet_01v8 w=34 l=0.15 nf=8 ad=4.93 as=6.162 pd=36.32 ps=45.4
XI32 A3 A2 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XI41 GATE A3 VSSTX VSSTX sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XI42 GATE A3 VDDTX VDDTX sky130_fd_pr__pfet_01v8_hvt w=150 l=0.15 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.3  $ hvt, off in power-down
.ends n_close_group

.subckt p_close_group FIRE EN GATE VDD VSS VDDTX VSSTX

* NAND2, TIMED FALL
XG1 A1 FIRE M1 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XG2 M1 EN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XG3 A1 FIRE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG4 A1 EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INVERTERS, TIMED RISE, FALL
XI21 A2 A1 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XI22 A2 A1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=27 l=0.15 nf=5 ad=4.698 as=4.698 pd=34.14 ps=34.14
XI31 GATE A2 VSSTX VSSTX sky130_fd_pr__nfet_01v8 w=135 l=0.15 nf=34 ad=19.57 as=20.73 pd=144.9 ps=153.4  $ sets the P closing edge of group B
XI32 GATE A2 VDDTX VDDTX sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends p_close_group

.subckt p_open_group FIRE EN GATE VDD VSS VDDTX VSSTX

* NAND2, TIMED FALL
XG1 A1 FIRE M1 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XG2 M1 EN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XG3 A1 FIRE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG4 A1 EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INVERTERS, TIMED RISE, FALL, RISE
XI21 A2 A1 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XI22 A2 A1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XI31 A3 A2 VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=25 ad=15.08 as=15.08 pd=111.5 ps=111.5
XI32 A3 A2 VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
XI41 GATE A3 VSSTX VSSTX sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ weak, closes group switch A over a few ns once its branches have opened
XI42 GATE A3 VDDTX VDDTX sky130_fd_pr__pfet_01v8_hvt w=450 l=0.15 nf=90 ad=65.25 as=66.7 pd=476.1 ps=486.7  $ hvt, off in power-down
.ends p_open_group

.subckt n_open_group FIRE EN GATE VDD VSS VDDTX VSSTX

* NAND2, TIMED FALL
XG1 A1 FIRE M1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XG2 M1 EN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XG3 A1 FIRE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG4 A1 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* INVERTERS, TIMED RISE, FALL
XI21 A2 A1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XI22 A2 A1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
XI31 GATE A2 VSSTX VSSTX sky130_fd_pr__nfet_01v8 w=45 l=0.15 nf=11 ad=7.118 as=7.118 pd=52.57 ps=52.57  $ sets the N opening edge of group A
XI32 GATE A2 VDDTX VDDTX sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ weak, as in p_open_group
.ends n_open_group

.subckt p_open_branch FIRE EN GATE VDD VSS VDDTX VSSTX

* NAND2, TIMED FALL
XG1 A1 FIRE M1 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XG2 M1 EN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XG3 A1 FIRE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG4 A1 EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INVERTERS, TIMED RISE, FALL, RISE
XI21 A2 A1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XI22 A2 A1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
XI31 A3 A2 VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=25 ad=15.08 as=15.08 pd=111.5 ps=111.5
XI32 A3 A2 VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
XI41 GATE A3 VSSTX VSSTX sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI42 GATE A3 VDDTX VDDTX sky130_fd_pr__pfet_01v8_hvt w=450 l=0.15 nf=90 ad=65.25 as=66.7 pd=476.1 ps=486.7  $ hvt, off in power-down
.ends p_open_branch

.subckt n_open_branch FIRE EN GATE VDD VSS VDDTX VSSTX

* NAND2, TIMED FALL
XG1 A1 FIRE M1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XG2 M1 EN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XG3 A1 FIRE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG4 A1 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* INVERTERS, TIMED RISE, FALL
XI21 A2 A1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XI22 A2 A1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98  $ small, holds the N opening of slots 6 to 8 back to the P opening
XI31 GATE A2 VSSTX VSSTX sky130_fd_pr__nfet_01v8 w=45 l=0.15 nf=11 ad=7.118 as=7.118 pd=52.57 ps=52.57  $ sets the N opening edge
XI32 GATE A2 VDDTX VDDTX sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ weak, so group B branches close over a few ns and their refill charge reaches OUT as microamps
.ends n_open_branch
