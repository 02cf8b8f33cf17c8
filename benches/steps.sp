kutpulse steps bench: pulse_core with OUT held at VDD/2, one positive and one negative pulse

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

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

.options klu method=gear
.save v(clk) v(vdd_s) i(vout) i(vvddtx)
.tran 1p 189.9n 0 10p

.control
run
let clk = v(clk)
let vdd = v(vdd_s)
let iout = i(vout)
let itx = -i(vvddtx)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata steps.txt clk vdd iout itx
.endc
.end
