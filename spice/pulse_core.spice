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
XLATCH CKP FIRE8 TAP_EN POL_Q EP EPB EN ENB BIAS_EN VDD VSS enable_latch

* SLOTS
XC1 D1P D1N FIRE1 FIREB1 VBN BIAS_EN BIAS_ENB VDD VSS converter
XR1 FIRE1 ENB GN1 VDD VSS VDDTX VSSTX n_close_branch
XF1 FIRE1 EP GP1 VDD VSS VDDTX VSSTX p_close_branch
XL1N VSS FIRE1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ load of the latch opener on FIRE8
XL1P VDD FIRE1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC2 D2P D2N FIRE2 FIREB2 VBN BIAS_EN BIAS_ENB VDD VSS converter
XR2 FIRE2 ENB GN2 VDD VSS VDDTX VSSTX n_close_branch
XF2 FIRE2 EP GP2 VDD VSS VDDTX VSSTX p_close_branch
XL2N VSS FIRE2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL2P VDD FIRE2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC3 D3P D3N FIRE3 FIREB3 VBN BIAS_EN BIAS_ENB VDD VSS converter
XR3 FIRE3 ENB GN3 VDD VSS VDDTX VSSTX n_close_branch
XF3 FIRE3 EP GP3 VDD VSS VDDTX VSSTX p_close_branch
XL3N VSS FIRE3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL3P VDD FIRE3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC4 D4P D4N FIRE4 FIREB4 VBN BIAS_EN BIAS_ENB VDD VSS converter
XR4 FIRE4 EPB GP4 VDD VSS VDDTX VSSTX p_open_group
XF4 FIRE4 EN GN4 VDD VSS VDDTX VSSTX n_open_group
XL4N VSS FIRE4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL4P VDD FIRE4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC5 D5P D5N FIRE5 FIREB5 VBN BIAS_EN BIAS_ENB VDD VSS converter
XR5 FIRE5 EPB GN5 VDD VSS VDDTX VSSTX n_close_group
XF5 FIRE5 EN GP5 VDD VSS VDDTX VSSTX p_close_group
XL5N VSS FIRE5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL5P VDD FIRE5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC6 D6P D6N FIRE6 FIREB6 VBN BIAS_EN BIAS_ENB VDD VSS converter
XR6 FIRE6 ENB GP6 VDD VSS VDDTX VSSTX p_open_branch
XF6 FIRE6 EP GN6 VDD VSS VDDTX VSSTX n_open_branch
XL6N VSS FIRE6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL6P VDD FIRE6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC7 D7P D7N FIRE7 FIREB7 VBN BIAS_EN BIAS_ENB VDD VSS converter
XR7 FIRE7 ENB GP7 VDD VSS VDDTX VSSTX p_open_branch
XF7 FIRE7 EP GN7 VDD VSS VDDTX VSSTX n_open_branch
XL7N VSS FIRE7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL7P VDD FIRE7 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC8 D8P D8N FIRE8 FIREB8 VBN BIAS_EN BIAS_ENB VDD VSS converter
XR8 FIRE8 ENB GP8 VDD VSS VDDTX VSSTX p_open_branch
XF8 FIRE8 EP GN8 VDD VSS VDDTX VSSTX n_open_branch

XTAPS OUT GN1 GP1 GN2 GP2 GN3 GP3 GN4 GP4 GN5 GP5 GN6 GP6 GN7 GP7 GN8 GP8 VGN VGP VDDTX VSSTX tap_array
XDEC VDDTX VSSTX VGN VGP decap

.ends pulse_core
