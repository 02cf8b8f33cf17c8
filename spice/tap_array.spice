.subckt tap_array OUT GN1 GP1 GN2 GP2 GN3 GP3 GN4 GP4 GN5 GP5 GN6 GP6 GN7 GP7 GN8 GP8 VGN VGP VDDTX VSSTX

* FINGERS
* Per side two groups of three weighted branches. A branch is a current device at OUT with its gate at vgn or vgp,
* over or under its own branch switch, and the three branch switches of a group reach the tap rail through one
* group switch. A finger carries about 200 uA, so 8, 16 and 6 fingers give steps of 0.267, 0.533 and 0.2 of the
* 6 mA peak against the target's 0.261, 0.539 and 0.199. N fingers are 3 um. A P finger is an 8 um current device
* under 9 um switches, which carries 216 uA at ss, 1.62 V, -40 C with its gate at ground and OUT 0.25 V above
* mid-supply, so vgp stays above ground there. The switch gates carry no padding, so each
* slot's drivers are sized to their own switch.

* N GROUP A
XSN4 NGA GN4 VSSTX VSSTX sky130_fd_pr__nfet_01v8 w=90 l=0.15 nf=30 ad=13.05 as=13.92 pd=98.7 ps=105.3  $ group switch, 200 uA a finger with every branch on
XSN1 NB1 GN1 NGA VSSTX sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9  $ branch switch, the fingers of its current device
XCN1 OUT VGN NB1 VSSTX sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9  $ saturated down to OUT = 0.5 V at vgn
XSN2 NB2 GN2 NGA VSSTX sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=16 ad=6.96 as=7.83 pd=52.64 ps=59.22
XCN2 OUT VGN NB2 VSSTX sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=16 ad=6.96 as=7.83 pd=52.64 ps=59.22
XSN3 NB3 GN3 NGA VSSTX sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=6 ad=2.61 as=3.48 pd=19.74 ps=26.32
XCN3 OUT VGN NB3 VSSTX sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=6 ad=2.61 as=3.48 pd=19.74 ps=26.32

* N GROUP B
XSN5 NGB GN5 VSSTX VSSTX sky130_fd_pr__nfet_01v8 w=90 l=0.15 nf=30 ad=13.05 as=13.92 pd=98.7 ps=105.3
XSN6 NB6 GN6 NGB VSSTX sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=6 ad=2.61 as=3.48 pd=19.74 ps=26.32
XCN6 OUT VGN NB6 VSSTX sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=6 ad=2.61 as=3.48 pd=19.74 ps=26.32
XSN7 NB7 GN7 NGB VSSTX sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=16 ad=6.96 as=7.83 pd=52.64 ps=59.22
XCN7 OUT VGN NB7 VSSTX sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=16 ad=6.96 as=7.83 pd=52.64 ps=59.22
XSN8 NB8 GN8 NGB VSSTX sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9
XCN8 OUT VGN NB8 VSSTX sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9

* P GROUP A
XSP4 PGA GP4 VDDTX VDDTX sky130_fd_pr__pfet_01v8 w=270 l=0.15 nf=30 ad=39.15 as=41.76 pd=278.7 ps=297.3
XSP1 PB1 GP1 PGA VDDTX sky130_fd_pr__pfet_01v8 w=72 l=0.15 nf=8 ad=10.44 as=13.05 pd=74.32 ps=92.9
XCP1 OUT VGP PB1 VDDTX sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
XSP2 PB2 GP2 PGA VDDTX sky130_fd_pr__pfet_01v8 w=144 l=0.15 nf=16 ad=20.88 as=23.49 pd=148.6 ps=167.2
XCP2 OUT VGP PB2 VDDTX sky130_fd_pr__pfet_01v8 w=128 l=0.15 nf=16 ad=18.56 as=20.88 pd=132.6 ps=149.2
XSP3 PB3 GP3 PGA VDDTX sky130_fd_pr__pfet_01v8 w=54 l=0.15 nf=6 ad=7.83 as=10.44 pd=55.74 ps=74.32
XCP3 OUT VGP PB3 VDDTX sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32

* P GROUP B
XSP5 PGB GP5 VDDTX VDDTX sky130_fd_pr__pfet_01v8 w=270 l=0.15 nf=30 ad=39.15 as=41.76 pd=278.7 ps=297.3
XSP6 PB6 GP6 PGB VDDTX sky130_fd_pr__pfet_01v8 w=54 l=0.15 nf=6 ad=7.83 as=10.44 pd=55.74 ps=74.32
XCP6 OUT VGP PB6 VDDTX sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32
XSP7 PB7 GP7 PGB VDDTX sky130_fd_pr__pfet_01v8 w=144 l=0.15 nf=16 ad=20.88 as=23.49 pd=148.6 ps=167.2
XCP7 OUT VGP PB7 VDDTX sky130_fd_pr__pfet_01v8 w=128 l=0.15 nf=16 ad=18.56 as=20.88 pd=132.6 ps=149.2
XSP8 PB8 GP8 PGB VDDTX sky130_fd_pr__pfet_01v8 w=72 l=0.15 nf=8 ad=10.44 as=13.05 pd=74.32 ps=92.9
XCP8 OUT VGP PB8 VDDTX sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9

.ends tap_array
