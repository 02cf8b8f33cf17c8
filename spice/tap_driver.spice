.subckt n_close_branch FIRE EN GATE VDD VSS VDDTX VSSTX

* NAND2, TIMED FALL
XG1 A1 FIRE M1 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18
XG2 M1 EN VSS VSS sky130_fd_pr__nfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18
XG3 A1 FIRE VDD VDD sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XG4 A1 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98

* INVERTERS, TIMED RISE, FALL, RISE
XI21 A2 A1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XI22 A2 A1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XI31 A3 A2 VSS VSS sky130_fd_pr__nfet_01v8 w=34 l=0.15 nf=8 ad=4.93 as=6.162 pd=36.32 ps=45.4
XI32 A3 A2 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XI41 GATE A3 VSSTX VSSTX sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XI42 GATE A3 VDDTX VDDTX sky130_fd_pr__pfet_01v8_hvt w=150 l=0.15 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.3  $ hvt, off in power-down
.ends n_close_branch

.subckt p_close_branch FIRE EN GATE VDD VSS VDDTX VSSTX

* NAND2, TIMED FALL
XG1 A1 FIRE M1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XG2 M1 EN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XG3 A1 FIRE VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
XG4 A1 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18

* INVERTERS, TIMED RISE, FALL
XI21 A2 A1 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XI22 A2 A1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16
XI31 GATE A2 VSSTX VSSTX sky130_fd_pr__nfet_01v8 w=75 l=0.15 nf=19 ad=11.45 as=11.45 pd=84.75 ps=84.75
XI32 GATE A2 VDDTX VDDTX sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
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
XI41 GATE A3 VSSTX VSSTX sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XI42 GATE A3 VDDTX VDDTX sky130_fd_pr__pfet_01v8_hvt w=150 l=0.15 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.3  $ hvt, off in power-down
.ends n_close_group

.subckt p_close_group FIRE EN GATE VDD VSS VDDTX VSSTX

* NAND2, TIMED FALL
XG1 A1 FIRE M1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XG2 M1 EN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XG3 A1 FIRE VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
XG4 A1 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18

* INVERTERS, TIMED RISE, FALL
XI21 A2 A1 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XI22 A2 A1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16
XI31 GATE A2 VSSTX VSSTX sky130_fd_pr__nfet_01v8 w=75 l=0.15 nf=19 ad=11.45 as=11.45 pd=84.75 ps=84.75
XI32 GATE A2 VDDTX VDDTX sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends p_close_group

.subckt p_open_group FIRE EN GATE VDD VSS VDDTX VSSTX

* NAND2, TIMED FALL
XG1 A1 FIRE M1 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18
XG2 M1 EN VSS VSS sky130_fd_pr__nfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18
XG3 A1 FIRE VDD VDD sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XG4 A1 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98

* INVERTERS, TIMED RISE, FALL, RISE
XI21 A2 A1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI22 A2 A1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
XI31 A3 A2 VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=15 ad=9.28 as=9.28 pd=68.64 ps=68.64
XI32 A3 A2 VDD VDD sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
XI41 GATE A3 VSSTX VSSTX sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI42 GATE A3 VDDTX VDDTX sky130_fd_pr__pfet_01v8_hvt w=250 l=0.15 nf=50 ad=36.25 as=37.7 pd=264.5 ps=275.1  $ hvt, off in power-down
.ends p_open_group

.subckt n_open_group FIRE EN GATE VDD VSS VDDTX VSSTX

* NAND2, TIMED FALL
XG1 A1 FIRE M1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG2 M1 EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG3 A1 FIRE VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XG4 A1 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* INVERTERS, TIMED RISE, FALL
XI21 A2 A1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI22 A2 A1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XI31 GATE A2 VSSTX VSSTX sky130_fd_pr__nfet_01v8 w=45 l=0.15 nf=11 ad=7.118 as=7.118 pd=52.57 ps=52.57
XI32 GATE A2 VDDTX VDDTX sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends n_open_group

.subckt p_open_branch FIRE EN GATE VDD VSS VDDTX VSSTX

* NAND2, TIMED FALL
XG1 A1 FIRE M1 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18
XG2 M1 EN VSS VSS sky130_fd_pr__nfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18
XG3 A1 FIRE VDD VDD sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XG4 A1 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98

* INVERTERS, TIMED RISE, FALL, RISE
XI21 A2 A1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI22 A2 A1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
XI31 A3 A2 VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=15 ad=9.28 as=9.28 pd=68.64 ps=68.64
XI32 A3 A2 VDD VDD sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
XI41 GATE A3 VSSTX VSSTX sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI42 GATE A3 VDDTX VDDTX sky130_fd_pr__pfet_01v8_hvt w=250 l=0.15 nf=50 ad=36.25 as=37.7 pd=264.5 ps=275.1  $ hvt, off in power-down
.ends p_open_branch

.subckt n_open_branch FIRE EN GATE VDD VSS VDDTX VSSTX

* NAND2, TIMED FALL
XG1 A1 FIRE M1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XG2 M1 EN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XG3 A1 FIRE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG4 A1 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* INVERTERS, TIMED RISE, FALL
XI21 A2 A1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XI22 A2 A1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
XI31 GATE A2 VSSTX VSSTX sky130_fd_pr__nfet_01v8 w=45 l=0.15 nf=11 ad=7.118 as=7.118 pd=52.57 ps=52.57
XI32 GATE A2 VDDTX VDDTX sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends n_open_branch
