kutpulse steps bench: pulse_core with OUT held at VDD/2, one positive and one negative pulse


* SUPPLIES, 0.5 NH AND 0.2 OHM A PIN
VVDD VDD_S 0 {vdd}
LVDD VDD_S VDD_L 0.5n
RVDD VDD_L VDD 0.2
VVSS VSS_S 0 0
LVSS VSS_S VSS_L 0.5n
RVSS VSS_L VSS 0.2
VVDDTX VDDTX_S 0 {vdd}
LVDDTX VDDTX_S VDDTX_L 0.5n
RVDDTX VDDTX_L VDDTX 0.2
VVSSTX VSSTX_S 0 0
LVSSTX VSSTX_S VSSTX_L 0.5n
RVSSTX VSSTX_L VSSTX 0.2

* BIAS CURRENT AND PORT
IIBIAS 0 IBIAS 20u
RIBIAS IBIAS 0 10Meg
VOUT OUT 0 {vdd/2}

* CONTROLS
* The sequencer's outputs come through the kit buffers that it drives. TAP_EN rises 0.3 ns after the falling
* edge at 85 ns and POL_Q falls 0.3 ns after the one at 135 ns, as the registers on the falling edge would.
VCLK CLK_S 0 pulse(0 {vdd} 10n 100p 100p 24.9n 50n)
RCLK CLK_S CLK 50
VEN EN_S 0 pwl(0 0 1n 0 1.1n {vdd})
VTAP TAP_S 0 pwl(0 0 85.35n 0 85.45n {vdd})
VPOL POL_S 0 pwl(0 {vdd} 135.35n {vdd} 135.45n 0)
XBEN EN_S VSS VSS VDD VDD BIAS_EN sky130_fd_sc_hd__buf_4
XBTAP TAP_S VSS VSS VDD VDD TAP_EN sky130_fd_sc_hd__buf_4
XBPOL POL_S VSS VSS VDD VDD POL_Q sky130_fd_sc_hd__buf_4

* CORE WITH ITS BIAS AND CLOCK BUFFER
XCLK CLK BIAS_EN CKP CKN VDD VSS clkbuf
XBIAS IBIAS BIAS_EN VBN VBP VGN VGP VDD VSS VDDTX VSSTX bias
XCORE CKP CKN TAP_EN POL_Q BIAS_EN VBN VBP VGN VGP OUT VDD VSS VDDTX VSSTX pulse_core

* Time steps follow the truncation error (trtol = 1), down to a few ps at the edges and up to 100 ps where the
* circuit is quiet.
.options klu trtol=1 method=gear
.save v(clk) v(vdd_s) v(vdd) i(vout) i(vvddtx)
* line outputs, converter outputs and switch gates of every slot
.save v(xcore.d1p) v(xcore.d1n) v(xcore.x1) v(xcore.xb1) v(xcore.gp1) v(xcore.gn1) v(xcore.d2p) v(xcore.d2n) v(xcore.x2) v(xcore.xb2) v(xcore.gp2) v(xcore.gn2) v(xcore.d3p) v(xcore.d3n) v(xcore.x3) v(xcore.xb3) v(xcore.gp3) v(xcore.gn3) v(xcore.d4p) v(xcore.d4n) v(xcore.x4) v(xcore.xb4) v(xcore.gp4) v(xcore.gn4) v(xcore.d5p) v(xcore.d5n) v(xcore.x5) v(xcore.xb5) v(xcore.gp5) v(xcore.gn5) v(xcore.d6p) v(xcore.d6n) v(xcore.x6) v(xcore.xb6) v(xcore.gp6) v(xcore.gn6) v(xcore.d7p) v(xcore.d7n) v(xcore.x7) v(xcore.xb7) v(xcore.gp7) v(xcore.gn7) v(xcore.d8p) v(xcore.d8n) v(xcore.x8) v(xcore.xb8) v(xcore.gp8) v(xcore.gn8)
.tran 10p 189.9n 0 100p

.control
run
let clk = v(clk)
let vcore = v(vdd)
let vdd = v(vdd_s)
let iout = i(vout)
let itx = -i(vvddtx)
let d1p = v(xcore.d1p)
let d1n = v(xcore.d1n)
let x1 = v(xcore.x1)
let xb1 = v(xcore.xb1)
let gp1 = v(xcore.gp1)
let gn1 = v(xcore.gn1)
let d2p = v(xcore.d2p)
let d2n = v(xcore.d2n)
let x2 = v(xcore.x2)
let xb2 = v(xcore.xb2)
let gp2 = v(xcore.gp2)
let gn2 = v(xcore.gn2)
let d3p = v(xcore.d3p)
let d3n = v(xcore.d3n)
let x3 = v(xcore.x3)
let xb3 = v(xcore.xb3)
let gp3 = v(xcore.gp3)
let gn3 = v(xcore.gn3)
let d4p = v(xcore.d4p)
let d4n = v(xcore.d4n)
let x4 = v(xcore.x4)
let xb4 = v(xcore.xb4)
let gp4 = v(xcore.gp4)
let gn4 = v(xcore.gn4)
let d5p = v(xcore.d5p)
let d5n = v(xcore.d5n)
let x5 = v(xcore.x5)
let xb5 = v(xcore.xb5)
let gp5 = v(xcore.gp5)
let gn5 = v(xcore.gn5)
let d6p = v(xcore.d6p)
let d6n = v(xcore.d6n)
let x6 = v(xcore.x6)
let xb6 = v(xcore.xb6)
let gp6 = v(xcore.gp6)
let gn6 = v(xcore.gn6)
let d7p = v(xcore.d7p)
let d7n = v(xcore.d7n)
let x7 = v(xcore.x7)
let xb7 = v(xcore.xb7)
let gp7 = v(xcore.gp7)
let gn7 = v(xcore.gn7)
let d8p = v(xcore.d8p)
let d8n = v(xcore.d8n)
let x8 = v(xcore.x8)
let xb8 = v(xcore.xb8)
let gp8 = v(xcore.gp8)
let gn8 = v(xcore.gn8)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata steps.txt clk vdd iout itx vcore d1p d1n x1 xb1 gp1 gn1 d2p d2n x2 xb2 gp2 gn2 d3p d3n x3 xb3 gp3 gn3 d4p d4n x4 xb4 gp4 gn4 d5p d5n x5 xb5 gp5 gn5 d6p d6n x6 xb6 gp6 gn6 d7p d7n x7 xb7 gp7 gn7 d8p d8n x8 xb8 gp8 gn8
.endc
.end
