.include mcml_stage.spice
.include delay_line.spice
.include converter.spice
.include tap_driver.spice
.include enable_latch.spice
.include tap_array.spice
.include decap.spice

.subckt pulse_core CKP CKN TAP_EN POL_Q BIAS_EN VBN VBP VGN VGP OUT VDD VSS VDDTX VSSTX

XLINE CKP CKN D1P D1N D2P D2N D3P D3N D4P D4N D5P D5N D6P D6N D7P D7N D8P D8N VBN VBP VDD VSS delay_line

* ENABLES
XE1 BIAS_ENB BIAS_EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XE2 BIAS_ENB BIAS_EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLATCH CKP X8 TAP_EN POL_Q EP EPB EN ENB BIAS_EN VDD VSS enable_latch

* GATED RAILS
* Every timed PMOS of the converters and chains is off between pulses and in power-down. They are standard Vt,
* so that the P and N halves of a path move alike over the corners, and their sources sit on VDDG and VDDTXG,
* which high-Vt headers cut in power-down. The rails' own decoupling supplies the edges of a pulse.
XHG VDDG BIAS_ENB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=96 l=0.15 nf=16 ad=13.92 as=15.66 pd=100.6 ps=113.2  $ carries the 160 uA of the fired converters
XHT VDDTXG BIAS_ENB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=192 l=0.15 nf=32 ad=27.84 as=29.58 pd=201.3 ps=213.9  $ refills the driver rail from VDD within a few ns, so the drivers' leakage stays off VDDTX

* SLOTS
* Each slot has one converter. Its P path starts from X and its N path from XB, both gated at their first
* stage by the enable of the polarity that uses them.
XC1 D1P D1N X1 XB1 VBN BIAS_EN BIAS_ENB VDD VDDG VSS converter
XP1 X1 EP GP1 VDD VSS VDDTX VSSTX VDDG VDDTXG p_close1
XN1 XB1 ENB GN1 VDD VSS VDDTX VSSTX VDDG VDDTXG n_close1
XL1N VSS X1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ load of the latch opener on X8
XL1P VDD X1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC2 D2P D2N X2 XB2 VBN BIAS_EN BIAS_ENB VDD VDDG VSS converter
XP2 X2 EP GP2 VDD VSS VDDTX VSSTX VDDG VDDTXG p_close2
XN2 XB2 ENB GN2 VDD VSS VDDTX VSSTX VDDG VDDTXG n_close2
XL2N VSS X2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL2P VDD X2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC3 D3P D3N X3 XB3 VBN BIAS_EN BIAS_ENB VDD VDDG VSS converter
XP3 X3 EP GP3 VDD VSS VDDTX VSSTX VDDG VDDTXG p_close3
XN3 XB3 ENB GN3 VDD VSS VDDTX VSSTX VDDG VDDTXG n_close3
XL3N VSS X3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL3P VDD X3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC4 D4P D4N X4 XB4 VBN BIAS_EN BIAS_ENB VDD VDDG VSS converter
XP4 X4 EP GP4 VDD VSS VDDTX VSSTX VDDG VDDTXG p_open4
XN4 XB4 ENB GN4 VDD VSS VDDTX VSSTX VDDG VDDTXG n_open4
XL4N VSS X4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL4P VDD X4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC5 D5P D5N X5 XB5 VBN BIAS_EN BIAS_ENB VDD VDDG VSS converter
XP5 X5 EN GP5 VDD VSS VDDTX VSSTX VDDG VDDTXG p_close5
XN5 XB5 EPB GN5 VDD VSS VDDTX VSSTX VDDG VDDTXG n_close5
XL5N VSS X5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL5P VDD X5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC6 D6P D6N X6 XB6 VBN BIAS_EN BIAS_ENB VDD VDDG VSS converter
XP6 X6 EN GP6 VDD VSS VDDTX VSSTX VDDG VDDTXG p_open6
XN6 XB6 EPB GN6 VDD VSS VDDTX VSSTX VDDG VDDTXG n_open6
XL6N VSS X6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL6P VDD X6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC7 D7P D7N X7 XB7 VBN BIAS_EN BIAS_ENB VDD VDDG VSS converter
XP7 X7 EN GP7 VDD VSS VDDTX VSSTX VDDG VDDTXG p_open7
XN7 XB7 EPB GN7 VDD VSS VDDTX VSSTX VDDG VDDTXG n_open7
XL7N VSS X7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL7P VDD X7 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC8 D8P D8N X8 XB8 VBN BIAS_EN BIAS_ENB VDD VDDG VSS converter
XP8 X8 EN GP8 VDD VSS VDDTX VSSTX VDDG VDDTXG p_open8
XN8 XB8 EPB GN8 VDD VSS VDDTX VSSTX VDDG VDDTXG n_open8

XTAPS OUT GN1 GP1 GN2 GP2 GN3 GP3 GN4 GP4 GN5 GP5 GN6 GP6 GN7 GP7 GN8 GP8 VGN VGP VDDTX VSSTX tap_array
XDEC VDD VSS VDDG VDDTX VDDTXG VSSTX VGN VGP decap

.ends pulse_core
