kutpulse standby bench: PD held high, CLK running, then CLK stopped

* The sequencer is the routed netlist of kit cells, so the supply current counts its leakage and clock gate.
.include ../spice/sequencer_cells.spice
.include ../spice/kutpulse.spice
.include outside.spice

* STIMULUS
* CLK runs until 460 ns and then stays low. The supply current is read over 300 to 400 ns and 600 to 700 ns.
VCLK CLK_S 0 pwl(0 0 10n 0 10.1n {vdd} 35n {vdd} 35.1n 0 60n 0 60.1n {vdd} 85n {vdd} 85.1n 0 110n 0 110.1n {vdd}
+ 135n {vdd} 135.1n 0 160n 0 160.1n {vdd} 185n {vdd} 185.1n 0 210n 0 210.1n {vdd} 235n {vdd} 235.1n 0
+ 260n 0 260.1n {vdd} 285n {vdd} 285.1n 0 310n 0 310.1n {vdd} 335n {vdd} 335.1n 0 360n 0 360.1n {vdd}
+ 385n {vdd} 385.1n 0 410n 0 410.1n {vdd} 435n {vdd} 435.1n 0)
VPD PD_S 0 {vdd}
VPOL POL_S 0 0
VMASK2 MASK2_S 0 {vdd}
VMASK1 MASK1_S 0 0
VMASK0 MASK0_S 0 0

.options klu
.save v(clk) v(vdd_s) i(vvdd) i(vvddtx)
.tran 1p 700n 0 100p

.control
run
let clk = v(clk)
let vdd = v(vdd_s)
let idd = -i(vvdd)
let itx = -i(vvddtx)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata standby.txt clk vdd idd itx
.endc
.end
