.subckt p_close1 IN EN GATE VDD VSS VDDTX VSSTX VDDG VDDTXG
* NAND2 WITH THE ENABLE
XG1 A1 IN M1 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ the same stack as its mirror, so X and XB carry one load
XG2 M1 EN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XG3 A1 IN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ re-arm edge only
XG4 A1 EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* STAGE 2
XI2P A2 A1 VDDG VDD sky130_fd_pr__pfet_01v8 w=3.95 l=0.15 ad=1.145 as=1.145 pd=8.48 ps=8.48  $ timed, on the gated rail
XI2N A2 A1 VSS VSS sky130_fd_pr__nfet_01v8 w=9.2 l=0.15 nf=2 ad=1.334 as=2.668 pd=9.78 ps=19.56  $ untimed, its gate sets the delay of the first stage
* STAGE 3
XI3N A3 A2 VSS VSS sky130_fd_pr__nfet_01v8 w=2.85 l=0.15 ad=0.8265 as=0.8265 pd=6.28 ps=6.28  $ timed
XI3P A3 A2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
* STAGE 4
XI4P A4 A3 VDDG VDD sky130_fd_pr__pfet_01v8 w=8.2 l=0.15 nf=2 ad=1.189 as=2.378 pd=8.78 ps=17.56  $ timed, on the gated rail
XI4N A4 A3 VSS VSS sky130_fd_pr__nfet_01v8 w=4.1 l=0.15 ad=1.189 as=1.189 pd=8.78 ps=8.78
* LAST STAGE ON THE TAP RAILS
XI5N GATE A4 VSSTX VSSTX sky130_fd_pr__nfet_01v8 w=16.15 l=0.15 nf=3 ad=3.122 as=3.122 pd=22.69 ps=22.69  $ timed
* HOLDING PAIR
XH GATE AS HS VDDTX sky130_fd_pr__pfet_01v8 w=8.1 l=0.15 nf=2 ad=1.174 as=2.349 pd=8.68 ps=17.36  $ its gate ramps over nanoseconds at re-arm, so the branch closes slowly and draws microamps from OUT
XI5P HS A4 VDDTX VDDTX sky130_fd_pr__pfet_01v8 w=8.1 l=0.15 nf=2 ad=1.174 as=2.349 pd=8.68 ps=17.36  $ holds the switch in its armed state
* RAMP OF THE HOLDING GATE
XR1 B A4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR2 B A4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR3 AS B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long, slow fall at re-arm
XR4 AS B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ off in power-down
.ends p_close1

.subckt n_close1 IN EN GATE VDD VSS VDDTX VSSTX VDDG VDDTXG
* NOR2 WITH THE ENABLE
XG1 A1 IN M1 VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ the same stack as its mirror, so X and XB carry one load
XG2 M1 EN VDDG VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ timed, on the gated rail
XG3 A1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ re-arm edge only
XG4 A1 EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* STAGE 2
XI2N A2 A1 VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38  $ timed
XI2P A2 A1 VDD VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78  $ untimed, its gate sets the delay of the first stage
* STAGE 3
XI3P A3 A2 VDDG VDD sky130_fd_pr__pfet_01v8 w=2.9 l=0.15 ad=0.841 as=0.841 pd=6.38 ps=6.38  $ timed, on the gated rail
XI3N A3 A2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.45 l=0.15 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
* STAGE 4
XI4N A4 A3 VSS VSS sky130_fd_pr__nfet_01v8 w=6.15 l=0.15 ad=1.784 as=1.784 pd=12.88 ps=12.88  $ timed
XI4P A4 A3 VDD VDD sky130_fd_pr__pfet_01v8 w=3.05 l=0.15 ad=0.8845 as=0.8845 pd=6.68 ps=6.68
* LAST STAGE ON THE TAP RAILS
XI5P GATE A4 VDDTXG VDDTX sky130_fd_pr__pfet_01v8 w=8.7 l=0.15 nf=2 ad=1.261 as=2.523 pd=9.28 ps=18.56  $ timed, on the gated rail
* HOLDING PAIR
XH GATE AS HS VSSTX sky130_fd_pr__nfet_01v8 w=4.35 l=0.15 ad=1.261 as=1.261 pd=9.28 ps=9.28  $ its gate ramps over nanoseconds at re-arm, so the branch closes slowly and draws microamps from OUT
XI5N HS A4 VSSTX VSSTX sky130_fd_pr__nfet_01v8 w=4.35 l=0.15 ad=1.261 as=1.261 pd=9.28 ps=9.28  $ holds the switch in its armed state
* RAMP OF THE HOLDING GATE
XR1 B A4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR2 B A4 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ off in power-down
XR3 AS B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR4 AS B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long, slow rise at re-arm
.ends n_close1

.subckt p_close2 IN EN GATE VDD VSS VDDTX VSSTX VDDG VDDTXG
* NAND2 WITH THE ENABLE
XG1 A1 IN M1 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ the same stack as its mirror, so X and XB carry one load
XG2 M1 EN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XG3 A1 IN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ re-arm edge only
XG4 A1 EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* STAGE 2
XI2P A2 A1 VDDG VDD sky130_fd_pr__pfet_01v8 w=5.1 l=0.15 ad=1.479 as=1.479 pd=10.78 ps=10.78  $ timed, on the gated rail
XI2N A2 A1 VSS VSS sky130_fd_pr__nfet_01v8 w=8.5 l=0.15 nf=2 ad=1.232 as=2.465 pd=9.08 ps=18.16  $ untimed, its gate sets the delay of the first stage
* STAGE 3
XI3N A3 A2 VSS VSS sky130_fd_pr__nfet_01v8 w=5.4 l=0.15 ad=1.566 as=1.566 pd=11.38 ps=11.38  $ timed
XI3P A3 A2 VDD VDD sky130_fd_pr__pfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98
* STAGE 4
XI4P A4 A3 VDDG VDD sky130_fd_pr__pfet_01v8 w=15.35 l=0.15 nf=3 ad=2.968 as=2.968 pd=21.63 ps=21.63  $ timed, on the gated rail
XI4N A4 A3 VSS VSS sky130_fd_pr__nfet_01v8 w=7.65 l=0.15 nf=2 ad=1.109 as=2.219 pd=8.23 ps=16.46
* LAST STAGE ON THE TAP RAILS
XI5N GATE A4 VSSTX VSSTX sky130_fd_pr__nfet_01v8 w=31.3 l=0.15 nf=6 ad=4.538 as=6.051 pd=33.04 ps=44.05  $ timed
* HOLDING PAIR
XH GATE AS HS VDDTX sky130_fd_pr__pfet_01v8 w=15.65 l=0.15 nf=3 ad=3.026 as=3.026 pd=22.03 ps=22.03  $ its gate ramps over nanoseconds at re-arm, so the branch closes slowly and draws microamps from OUT
XI5P HS A4 VDDTX VDDTX sky130_fd_pr__pfet_01v8 w=15.65 l=0.15 nf=3 ad=3.026 as=3.026 pd=22.03 ps=22.03  $ holds the switch in its armed state
* RAMP OF THE HOLDING GATE
XR1 B A4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR2 B A4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR3 AS B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long, slow fall at re-arm
XR4 AS B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ off in power-down
.ends p_close2

.subckt n_close2 IN EN GATE VDD VSS VDDTX VSSTX VDDG VDDTXG
* NOR2 WITH THE ENABLE
XG1 A1 IN M1 VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ the same stack as its mirror, so X and XB carry one load
XG2 M1 EN VDDG VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ timed, on the gated rail
XG3 A1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ re-arm edge only
XG4 A1 EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* STAGE 2
XI2N A2 A1 VSS VSS sky130_fd_pr__nfet_01v8 w=3.35 l=0.15 ad=0.9715 as=0.9715 pd=7.28 ps=7.28  $ timed
XI2P A2 A1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.85 l=0.15 ad=0.5365 as=0.5365 pd=4.28 ps=4.28  $ untimed, its gate sets the delay of the first stage
* STAGE 3
XI3P A3 A2 VDDG VDD sky130_fd_pr__pfet_01v8 w=5.05 l=0.15 ad=1.464 as=1.464 pd=10.68 ps=10.68  $ timed, on the gated rail
XI3N A3 A2 VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
* STAGE 4
XI4N A4 A3 VSS VSS sky130_fd_pr__nfet_01v8 w=10.45 l=0.15 nf=2 ad=1.515 as=3.03 pd=11.03 ps=22.06  $ timed
XI4P A4 A3 VDD VDD sky130_fd_pr__pfet_01v8 w=5.25 l=0.15 ad=1.522 as=1.522 pd=11.08 ps=11.08
* LAST STAGE ON THE TAP RAILS
XI5P GATE A4 VDDTXG VDDTX sky130_fd_pr__pfet_01v8 w=16.45 l=0.15 nf=3 ad=3.18 as=3.18 pd=23.09 ps=23.09  $ timed, on the gated rail
* HOLDING PAIR
XH GATE AS HS VSSTX sky130_fd_pr__nfet_01v8 w=8.25 l=0.15 nf=2 ad=1.196 as=2.392 pd=8.83 ps=17.66  $ its gate ramps over nanoseconds at re-arm, so the branch closes slowly and draws microamps from OUT
XI5N HS A4 VSSTX VSSTX sky130_fd_pr__nfet_01v8 w=8.25 l=0.15 nf=2 ad=1.196 as=2.392 pd=8.83 ps=17.66  $ holds the switch in its armed state
* RAMP OF THE HOLDING GATE
XR1 B A4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR2 B A4 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ off in power-down
XR3 AS B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR4 AS B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long, slow rise at re-arm
.ends n_close2

.subckt p_close3 IN EN GATE VDD VSS VDDTX VSSTX VDDG VDDTXG
* NAND2 WITH THE ENABLE
XG1 A1 IN M1 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ the same stack as its mirror, so X and XB carry one load
XG2 M1 EN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XG3 A1 IN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ re-arm edge only
XG4 A1 EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* STAGE 2
XI2P A2 A1 VDDG VDD sky130_fd_pr__pfet_01v8 w=3.7 l=0.15 ad=1.073 as=1.073 pd=7.98 ps=7.98  $ timed, on the gated rail
XI2N A2 A1 VSS VSS sky130_fd_pr__nfet_01v8 w=9.35 l=0.15 nf=2 ad=1.356 as=2.711 pd=9.93 ps=19.86  $ untimed, its gate sets the delay of the first stage
* STAGE 3
XI3N A3 A2 VSS VSS sky130_fd_pr__nfet_01v8 w=2.3 l=0.15 ad=0.667 as=0.667 pd=5.18 ps=5.18  $ timed
XI3P A3 A2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
* STAGE 4
XI4P A4 A3 VDDG VDD sky130_fd_pr__pfet_01v8 w=6.65 l=0.15 ad=1.928 as=1.928 pd=13.88 ps=13.88  $ timed, on the gated rail
XI4N A4 A3 VSS VSS sky130_fd_pr__nfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18
* LAST STAGE ON THE TAP RAILS
XI5N GATE A4 VSSTX VSSTX sky130_fd_pr__nfet_01v8 w=12.15 l=0.15 nf=3 ad=2.349 as=2.349 pd=17.36 ps=17.36  $ timed
* HOLDING PAIR
XH GATE AS HS VDDTX sky130_fd_pr__pfet_01v8 w=6.1 l=0.15 ad=1.769 as=1.769 pd=12.78 ps=12.78  $ its gate ramps over nanoseconds at re-arm, so the branch closes slowly and draws microamps from OUT
XI5P HS A4 VDDTX VDDTX sky130_fd_pr__pfet_01v8 w=6.1 l=0.15 ad=1.769 as=1.769 pd=12.78 ps=12.78  $ holds the switch in its armed state
* RAMP OF THE HOLDING GATE
XR1 B A4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR2 B A4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR3 AS B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long, slow fall at re-arm
XR4 AS B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ off in power-down
.ends p_close3

.subckt n_close3 IN EN GATE VDD VSS VDDTX VSSTX VDDG VDDTXG
* NOR2 WITH THE ENABLE
XG1 A1 IN M1 VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ the same stack as its mirror, so X and XB carry one load
XG2 M1 EN VDDG VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ timed, on the gated rail
XG3 A1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ re-arm edge only
XG4 A1 EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* STAGE 2
XI2N A2 A1 VSS VSS sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98  $ timed
XI2P A2 A1 VDD VDD sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18  $ untimed, its gate sets the delay of the first stage
* STAGE 3
XI3P A3 A2 VDDG VDD sky130_fd_pr__pfet_01v8 w=2.3 l=0.15 ad=0.667 as=0.667 pd=5.18 ps=5.18  $ timed, on the gated rail
XI3N A3 A2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
* STAGE 4
XI4N A4 A3 VSS VSS sky130_fd_pr__nfet_01v8 w=5.1 l=0.15 ad=1.479 as=1.479 pd=10.78 ps=10.78  $ timed
XI4P A4 A3 VDD VDD sky130_fd_pr__pfet_01v8 w=2.55 l=0.15 ad=0.7395 as=0.7395 pd=5.68 ps=5.68
* LAST STAGE ON THE TAP RAILS
XI5P GATE A4 VDDTXG VDDTX sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58  $ timed, on the gated rail
* HOLDING PAIR
XH GATE AS HS VSSTX sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58  $ its gate ramps over nanoseconds at re-arm, so the branch closes slowly and draws microamps from OUT
XI5N HS A4 VSSTX VSSTX sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58  $ holds the switch in its armed state
* RAMP OF THE HOLDING GATE
XR1 B A4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR2 B A4 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ off in power-down
XR3 AS B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR4 AS B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long, slow rise at re-arm
.ends n_close3

.subckt p_open4 IN EN GATE VDD VSS VDDTX VSSTX VDDG VDDTXG
* NAND2 WITH THE ENABLE
XG1 A1 IN M1 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ the same stack as its mirror, so X and XB carry one load
XG2 M1 EN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XG3 A1 IN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ re-arm edge only
XG4 A1 EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* STAGE 2
XI2P A2 A1 VDDG VDD sky130_fd_pr__pfet_01v8 w=19.85 l=0.15 nf=4 ad=2.878 as=4.317 pd=21.01 ps=31.52  $ timed, on the gated rail
XI2N A2 A1 VSS VSS sky130_fd_pr__nfet_01v8 w=19.2 l=0.15 nf=4 ad=2.784 as=4.176 pd=20.36 ps=30.54  $ untimed, its gate sets the delay of the first stage
* STAGE 3
XI3N A3 A2 VSS VSS sky130_fd_pr__nfet_01v8 w=24.45 l=0.15 nf=5 ad=4.254 as=4.254 pd=31.08 ps=31.08  $ timed
XI3P A3 A2 VDD VDD sky130_fd_pr__pfet_01v8 w=12.25 l=0.15 nf=3 ad=2.368 as=2.368 pd=17.49 ps=17.49
* LAST STAGE ON THE TAP RAILS
XI4P GATE A3 VDDTXG VDDTX sky130_fd_pr__pfet_01v8 w=184 l=0.15 nf=31 ad=27.54 as=27.54 pd=199.2 ps=199.2  $ timed, on the gated rail
* HOLDING PAIR
XH GATE AS HS VSSTX sky130_fd_pr__nfet_01v8 w=92 l=0.15 nf=16 ad=13.34 as=15.01 pd=96.64 ps=108.7  $ its gate ramps over nanoseconds at re-arm, so the branch closes slowly and draws microamps from OUT
XI4N HS A3 VSSTX VSSTX sky130_fd_pr__nfet_01v8 w=92 l=0.15 nf=16 ad=13.34 as=15.01 pd=96.64 ps=108.7  $ holds the switch in its armed state
* RAMP OF THE HOLDING GATE
XR1 B A3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR2 B A3 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ off in power-down
XR3 AS B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR4 AS B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long, slow rise at re-arm
.ends p_open4

.subckt n_open4 IN EN GATE VDD VSS VDDTX VSSTX VDDG VDDTXG
* NOR2 WITH THE ENABLE
XG1 A1 IN M1 VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ the same stack as its mirror, so X and XB carry one load
XG2 M1 EN VDDG VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ timed, on the gated rail
XG3 A1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ re-arm edge only
XG4 A1 EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* STAGE 2
XI2N A2 A1 VSS VSS sky130_fd_pr__nfet_01v8 w=11.7 l=0.15 nf=2 ad=1.696 as=3.393 pd=12.28 ps=24.56  $ timed
XI2P A2 A1 VDD VDD sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18  $ untimed, its gate sets the delay of the first stage
* STAGE 3
XI3P A3 A2 VDDG VDD sky130_fd_pr__pfet_01v8 w=18.3 l=0.15 nf=4 ad=2.653 as=3.98 pd=19.46 ps=29.19  $ timed, on the gated rail
XI3N A3 A2 VSS VSS sky130_fd_pr__nfet_01v8 w=9.15 l=0.15 nf=2 ad=1.327 as=2.653 pd=9.73 ps=19.46
* LAST STAGE ON THE TAP RAILS
XI4N GATE A3 VSSTX VSSTX sky130_fd_pr__nfet_01v8 w=74.95 l=0.15 nf=13 ad=11.7 as=11.7 pd=84.78 ps=84.78  $ timed
* HOLDING PAIR
XH GATE AS HS VDDTX sky130_fd_pr__pfet_01v8 w=37.45 l=0.15 nf=7 ad=6.206 as=6.206 pd=45.12 ps=45.12  $ its gate ramps over nanoseconds at re-arm, so the branch closes slowly and draws microamps from OUT
XI4P HS A3 VDDTX VDDTX sky130_fd_pr__pfet_01v8 w=37.45 l=0.15 nf=7 ad=6.206 as=6.206 pd=45.12 ps=45.12  $ holds the switch in its armed state
* RAMP OF THE HOLDING GATE
XR1 B A3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR2 B A3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR3 AS B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long, slow fall at re-arm
XR4 AS B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ off in power-down
.ends n_open4

.subckt p_close5 IN EN GATE VDD VSS VDDTX VSSTX VDDG VDDTXG
* NAND2 WITH THE ENABLE
XG1 A1 IN M1 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ the same stack as its mirror, so X and XB carry one load
XG2 M1 EN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XG3 A1 IN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ re-arm edge only
XG4 A1 EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* STAGE 2
XI2P A2 A1 VDDG VDD sky130_fd_pr__pfet_01v8 w=6.9 l=0.15 ad=2.001 as=2.001 pd=14.38 ps=14.38  $ timed, on the gated rail
XI2N A2 A1 VSS VSS sky130_fd_pr__nfet_01v8 w=7.3 l=0.15 nf=2 ad=1.058 as=2.117 pd=7.88 ps=15.76  $ untimed, its gate sets the delay of the first stage
* STAGE 3
XI3N A3 A2 VSS VSS sky130_fd_pr__nfet_01v8 w=10.15 l=0.15 nf=2 ad=1.472 as=2.943 pd=10.73 ps=21.46  $ timed
XI3P A3 A2 VDD VDD sky130_fd_pr__pfet_01v8 w=5.05 l=0.15 ad=1.464 as=1.464 pd=10.68 ps=10.68
* STAGE 4
XI4P A4 A3 VDDG VDD sky130_fd_pr__pfet_01v8 w=27 l=0.15 nf=5 ad=4.698 as=4.698 pd=34.14 ps=34.14  $ timed, on the gated rail
XI4N A4 A3 VSS VSS sky130_fd_pr__nfet_01v8 w=13.5 l=0.15 nf=3 ad=2.61 as=2.61 pd=19.16 ps=19.16
* LAST STAGE ON THE TAP RAILS
XI5N GATE A4 VSSTX VSSTX sky130_fd_pr__nfet_01v8 w=52.4 l=0.15 nf=9 ad=8.442 as=8.442 pd=61.12 ps=61.12  $ timed
XI5P GATE A4 VDDTX VDDTX sky130_fd_pr__pfet_01v8 w=26.2 l=0.15 nf=5 ad=4.559 as=4.559 pd=33.18 ps=33.18  $ holds the switch in its armed state
.ends p_close5

.subckt n_close5 IN EN GATE VDD VSS VDDTX VSSTX VDDG VDDTXG
* NOR2 WITH THE ENABLE
XG1 A1 IN M1 VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ the same stack as its mirror, so X and XB carry one load
XG2 M1 EN VDDG VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ timed, on the gated rail
XG3 A1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ re-arm edge only
XG4 A1 EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* STAGE 2
XI2N A2 A1 VSS VSS sky130_fd_pr__nfet_01v8 w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58  $ timed
XI2P A2 A1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ untimed, its gate sets the delay of the first stage
* STAGE 3
XI3P A3 A2 VDDG VDD sky130_fd_pr__pfet_01v8 w=9.5 l=0.15 nf=2 ad=1.377 as=2.755 pd=10.08 ps=20.16  $ timed, on the gated rail
XI3N A3 A2 VSS VSS sky130_fd_pr__nfet_01v8 w=4.75 l=0.15 ad=1.377 as=1.377 pd=10.08 ps=10.08
* STAGE 4
XI4N A4 A3 VSS VSS sky130_fd_pr__nfet_01v8 w=18.8 l=0.15 nf=4 ad=2.726 as=4.089 pd=19.96 ps=29.94  $ timed
XI4P A4 A3 VDD VDD sky130_fd_pr__pfet_01v8 w=9.4 l=0.15 nf=2 ad=1.363 as=2.726 pd=9.98 ps=19.96
* LAST STAGE ON THE TAP RAILS
XI5P GATE A4 VDDTXG VDDTX sky130_fd_pr__pfet_01v8 w=29.25 l=0.15 nf=5 ad=5.089 as=5.089 pd=36.84 ps=36.84  $ timed, on the gated rail
XI5N GATE A4 VSSTX VSSTX sky130_fd_pr__nfet_01v8 w=14.6 l=0.15 nf=3 ad=2.823 as=2.823 pd=20.63 ps=20.63  $ holds the switch in its armed state
.ends n_close5

.subckt p_open6 IN EN GATE VDD VSS VDDTX VSSTX VDDG VDDTXG
* NAND2 WITH THE ENABLE
XG1 A1 IN M1 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ the same stack as its mirror, so X and XB carry one load
XG2 M1 EN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XG3 A1 IN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ re-arm edge only
XG4 A1 EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* STAGE 2
XI2P A2 A1 VDDG VDD sky130_fd_pr__pfet_01v8 w=9.55 l=0.15 nf=2 ad=1.385 as=2.769 pd=10.13 ps=20.26  $ timed, on the gated rail
XI2N A2 A1 VSS VSS sky130_fd_pr__nfet_01v8 w=20.25 l=0.15 nf=4 ad=2.936 as=4.404 pd=21.41 ps=32.12  $ untimed, its gate sets the delay of the first stage
* STAGE 3
XI3N A3 A2 VSS VSS sky130_fd_pr__nfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38  $ timed
XI3P A3 A2 VDD VDD sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
* LAST STAGE ON THE TAP RAILS
XI4P GATE A3 VDDTXG VDDTX sky130_fd_pr__pfet_01v8 w=29.7 l=0.15 nf=5 ad=5.168 as=5.168 pd=37.38 ps=37.38  $ timed, on the gated rail
* HOLDING PAIR
XH GATE AS HS VSSTX sky130_fd_pr__nfet_01v8 w=14.85 l=0.15 nf=3 ad=2.871 as=2.871 pd=20.96 ps=20.96  $ its gate ramps over nanoseconds at re-arm, so the branch closes slowly and draws microamps from OUT
XI4N HS A3 VSSTX VSSTX sky130_fd_pr__nfet_01v8 w=14.85 l=0.15 nf=3 ad=2.871 as=2.871 pd=20.96 ps=20.96  $ holds the branch switch closed between pulses
* RAMP OF THE HOLDING GATE
XR1 B A3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR2 B A3 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ off in power-down
XR3 AS B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR4 AS B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long, slow rise at re-arm
.ends p_open6

.subckt n_open6 IN EN GATE VDD VSS VDDTX VSSTX VDDG VDDTXG
* NOR2 WITH THE ENABLE
XG1 A1 IN M1 VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ the same stack as its mirror, so X and XB carry one load
XG2 M1 EN VDDG VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ timed, on the gated rail
XG3 A1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ re-arm edge only
XG4 A1 EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* STAGE 2
XI2N A2 A1 VSS VSS sky130_fd_pr__nfet_01v8 w=6.05 l=0.15 ad=1.754 as=1.754 pd=12.68 ps=12.68  $ timed
XI2P A2 A1 VDD VDD sky130_fd_pr__pfet_01v8 w=6.25 l=0.15 ad=1.812 as=1.812 pd=13.08 ps=13.08  $ untimed, its gate sets the delay of the first stage
* STAGE 3
XI3P A3 A2 VDDG VDD sky130_fd_pr__pfet_01v8 w=4.9 l=0.15 ad=1.421 as=1.421 pd=10.38 ps=10.38  $ timed, on the gated rail
XI3N A3 A2 VSS VSS sky130_fd_pr__nfet_01v8 w=2.45 l=0.15 ad=0.7105 as=0.7105 pd=5.48 ps=5.48
* LAST STAGE ON THE TAP RAILS
XI4N GATE A3 VSSTX VSSTX sky130_fd_pr__nfet_01v8 w=17.2 l=0.15 nf=3 ad=3.325 as=3.325 pd=24.09 ps=24.09  $ timed
* HOLDING PAIR
XH GATE AS HS VDDTX sky130_fd_pr__pfet_01v8 w=8.6 l=0.15 nf=2 ad=1.247 as=2.494 pd=9.18 ps=18.36  $ its gate ramps over nanoseconds at re-arm, so the branch closes slowly and draws microamps from OUT
XI4P HS A3 VDDTX VDDTX sky130_fd_pr__pfet_01v8 w=8.6 l=0.15 nf=2 ad=1.247 as=2.494 pd=9.18 ps=18.36  $ holds the branch switch closed between pulses
* RAMP OF THE HOLDING GATE
XR1 B A3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR2 B A3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR3 AS B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long, slow fall at re-arm
XR4 AS B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ off in power-down
.ends n_open6

.subckt p_open7 IN EN GATE VDD VSS VDDTX VSSTX VDDG VDDTXG
* NAND2 WITH THE ENABLE
XG1 A1 IN M1 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ the same stack as its mirror, so X and XB carry one load
XG2 M1 EN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XG3 A1 IN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ re-arm edge only
XG4 A1 EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* STAGE 2
XI2P A2 A1 VDDG VDD sky130_fd_pr__pfet_01v8 w=13.4 l=0.15 nf=3 ad=2.591 as=2.591 pd=19.03 ps=19.03  $ timed, on the gated rail
XI2N A2 A1 VSS VSS sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=3 ad=3.48 as=3.48 pd=25.16 ps=25.16  $ untimed, its gate sets the delay of the first stage
* STAGE 3
XI3N A3 A2 VSS VSS sky130_fd_pr__nfet_01v8 w=10.25 l=0.15 nf=2 ad=1.486 as=2.972 pd=10.83 ps=21.66  $ timed
XI3P A3 A2 VDD VDD sky130_fd_pr__pfet_01v8 w=5.15 l=0.15 ad=1.494 as=1.494 pd=10.88 ps=10.88
* LAST STAGE ON THE TAP RAILS
XI4P GATE A3 VDDTXG VDDTX sky130_fd_pr__pfet_01v8 w=68 l=0.15 nf=12 ad=9.86 as=11.5 pd=71.48 ps=83.39  $ timed, on the gated rail
* HOLDING PAIR
XH GATE AS HS VSSTX sky130_fd_pr__nfet_01v8 w=34 l=0.15 nf=6 ad=4.93 as=6.573 pd=35.74 ps=47.65  $ its gate ramps over nanoseconds at re-arm, so the branch closes slowly and draws microamps from OUT
XI4N HS A3 VSSTX VSSTX sky130_fd_pr__nfet_01v8 w=34 l=0.15 nf=6 ad=4.93 as=6.573 pd=35.74 ps=47.65  $ holds the branch switch closed between pulses
* RAMP OF THE HOLDING GATE
XR1 B A3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR2 B A3 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ off in power-down
XR3 AS B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR4 AS B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long, slow rise at re-arm
.ends p_open7

.subckt n_open7 IN EN GATE VDD VSS VDDTX VSSTX VDDG VDDTXG
* NOR2 WITH THE ENABLE
XG1 A1 IN M1 VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ the same stack as its mirror, so X and XB carry one load
XG2 M1 EN VDDG VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ timed, on the gated rail
XG3 A1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ re-arm edge only
XG4 A1 EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* STAGE 2
XI2N A2 A1 VSS VSS sky130_fd_pr__nfet_01v8 w=9.95 l=0.15 nf=2 ad=1.443 as=2.885 pd=10.53 ps=21.06  $ timed
XI2P A2 A1 VDD VDD sky130_fd_pr__pfet_01v8 w=3.25 l=0.15 ad=0.9425 as=0.9425 pd=7.08 ps=7.08  $ untimed, its gate sets the delay of the first stage
* STAGE 3
XI3P A3 A2 VDDG VDD sky130_fd_pr__pfet_01v8 w=11.1 l=0.15 nf=2 ad=1.609 as=3.219 pd=11.68 ps=23.36  $ timed, on the gated rail
XI3N A3 A2 VSS VSS sky130_fd_pr__nfet_01v8 w=5.55 l=0.15 ad=1.609 as=1.609 pd=11.68 ps=11.68
* LAST STAGE ON THE TAP RAILS
XI4N GATE A3 VSSTX VSSTX sky130_fd_pr__nfet_01v8 w=40.95 l=0.15 nf=7 ad=6.786 as=6.786 pd=49.12 ps=49.12  $ timed
* HOLDING PAIR
XH GATE AS HS VDDTX sky130_fd_pr__pfet_01v8 w=20.45 l=0.15 nf=4 ad=2.965 as=4.448 pd=21.61 ps=32.41  $ its gate ramps over nanoseconds at re-arm, so the branch closes slowly and draws microamps from OUT
XI4P HS A3 VDDTX VDDTX sky130_fd_pr__pfet_01v8 w=20.45 l=0.15 nf=4 ad=2.965 as=4.448 pd=21.61 ps=32.41  $ holds the branch switch closed between pulses
* RAMP OF THE HOLDING GATE
XR1 B A3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR2 B A3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR3 AS B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long, slow fall at re-arm
XR4 AS B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ off in power-down
.ends n_open7

.subckt p_open8 IN EN GATE VDD VSS VDDTX VSSTX VDDG VDDTXG
* NAND2 WITH THE ENABLE
XG1 A1 IN M1 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ the same stack as its mirror, so X and XB carry one load
XG2 M1 EN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XG3 A1 IN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ re-arm edge only
XG4 A1 EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* STAGE 2
XI2P A2 A1 VDDG VDD sky130_fd_pr__pfet_01v8 w=10.3 l=0.15 nf=2 ad=1.494 as=2.987 pd=10.88 ps=21.76  $ timed, on the gated rail
XI2N A2 A1 VSS VSS sky130_fd_pr__nfet_01v8 w=19.8 l=0.15 nf=4 ad=2.871 as=4.306 pd=20.96 ps=31.44  $ untimed, its gate sets the delay of the first stage
* STAGE 3
XI3N A3 A2 VSS VSS sky130_fd_pr__nfet_01v8 w=5.55 l=0.15 ad=1.609 as=1.609 pd=11.68 ps=11.68  $ timed
XI3P A3 A2 VDD VDD sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
* LAST STAGE ON THE TAP RAILS
XI4P GATE A3 VDDTXG VDDTX sky130_fd_pr__pfet_01v8 w=37.4 l=0.15 nf=7 ad=6.198 as=6.198 pd=45.06 ps=45.06  $ timed, on the gated rail
* HOLDING PAIR
XH GATE AS HS VSSTX sky130_fd_pr__nfet_01v8 w=18.7 l=0.15 nf=4 ad=2.711 as=4.067 pd=19.86 ps=29.79  $ its gate ramps over nanoseconds at re-arm, so the branch closes slowly and draws microamps from OUT
XI4N HS A3 VSSTX VSSTX sky130_fd_pr__nfet_01v8 w=18.7 l=0.15 nf=4 ad=2.711 as=4.067 pd=19.86 ps=29.79  $ holds the branch switch closed between pulses
* RAMP OF THE HOLDING GATE
XR1 B A3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR2 B A3 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ off in power-down
XR3 AS B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR4 AS B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long, slow rise at re-arm
.ends p_open8

.subckt n_open8 IN EN GATE VDD VSS VDDTX VSSTX VDDG VDDTXG
* NOR2 WITH THE ENABLE
XG1 A1 IN M1 VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ the same stack as its mirror, so X and XB carry one load
XG2 M1 EN VDDG VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ timed, on the gated rail
XG3 A1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ re-arm edge only
XG4 A1 EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* STAGE 2
XI2N A2 A1 VSS VSS sky130_fd_pr__nfet_01v8 w=6.9 l=0.15 ad=2.001 as=2.001 pd=14.38 ps=14.38  $ timed
XI2P A2 A1 VDD VDD sky130_fd_pr__pfet_01v8 w=5.6 l=0.15 ad=1.624 as=1.624 pd=11.78 ps=11.78  $ untimed, its gate sets the delay of the first stage
* STAGE 3
XI3P A3 A2 VDDG VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ timed, on the gated rail
XI3N A3 A2 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* LAST STAGE ON THE TAP RAILS
XI4N GATE A3 VSSTX VSSTX sky130_fd_pr__nfet_01v8 w=21.45 l=0.15 nf=4 ad=3.11 as=4.665 pd=22.61 ps=33.91  $ timed
* HOLDING PAIR
XH GATE AS HS VDDTX sky130_fd_pr__pfet_01v8 w=10.75 l=0.15 nf=2 ad=1.559 as=3.117 pd=11.33 ps=22.66  $ its gate ramps over nanoseconds at re-arm, so the branch closes slowly and draws microamps from OUT
XI4P HS A3 VDDTX VDDTX sky130_fd_pr__pfet_01v8 w=10.75 l=0.15 nf=2 ad=1.559 as=3.117 pd=11.33 ps=22.66  $ holds the branch switch closed between pulses
* RAMP OF THE HOLDING GATE
XR1 B A3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR2 B A3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR3 AS B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long, slow fall at re-arm
XR4 AS B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ off in power-down
.ends n_open8
