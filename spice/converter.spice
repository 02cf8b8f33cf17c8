* MCML to CMOS converter of one slot: X rises and XB falls when the stage output INP rises

.subckt converter INP INN X XB VBN BIAS_EN BIAS_ENB VDD VDDG VSS

* AMPLIFIER, OA FALLS WHEN THE SLOT FIRES
XA1 MA INN TA VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ standard Vt, so the tail node sits low enough to turn the stage below fully on
XA2 OA INP TA VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA3 MA MA VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ small mirror keeps OA near 6 fF
XA4 OA MA VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XAT TA VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ about 90 uA
XAH OA BIAS_EN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds OA high in power-down

* STAGE REFERRED TO VDD
* OA swings from VDD down to about one gate-source voltage below the stage output, above the trip point of
* an inverter when hot, so a PMOS common source turns it into a CMOS level. Its NMOS load only re-arms Y.
XY1 Y OA VDDG VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ on the gated rail, off in power-down
XY2 Y VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ about 20 uA while the slot is fired
XY3 Y BIAS_ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* COMPLEMENTARY OUTPUTS
XB1 XB Y VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ one inversion, weaker than the two of X, so both cross together at tt
XB2 XB Y VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XM1 YB Y VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM2 YB Y VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XT1 X YB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT2 X YB VDDG VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ on the gated rail

* CROSS-COUPLED ALIGNMENT
* The pull-ups of X sit on the gated rail VDDG with the other timed PMOS, because a standard-Vt PMOS that is off
* in power-down leaks about 0.2 uA/um at ff, 1.98 V, 125 C, and a high-Vt one tracks the NMOS badly over the corners.
XK1 X XB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK2 X XB VDDG VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XK3 XB X VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK4 XB X VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends converter
