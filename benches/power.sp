kutpulse power bench: 16 edges of fixed pseudo-random polarity after a wake with MASK = 1

.include ../spice/sequencer_cosim.spice
.include ../spice/kutpulse.spice
.include outside.spice

* STIMULUS
* Pulses at 310 ns + k 50 ns, k = 0 to 15. POL carries 1011 0010 1110 0010, changing 5 ns after a rising edge.
VCLK CLK_S 0 pulse(0 {vdd} 10n 100p 100p 24.9n 50n)
VPD PD_S 0 pwl(0 {vdd} 110.1n {vdd} 110.2n 0)
VPOL POL_S 0 pwl(0 {vdd} 315n {vdd} 315.1n 0 365n 0 365.1n {vdd} 465n {vdd} 465.1n 0 565n 0 565.1n {vdd}
+ 615n {vdd} 615.1n 0 665n 0 665.1n {vdd} 815n {vdd} 815.1n 0 965n 0 965.1n {vdd} 1015n {vdd} 1015.1n 0)
VMASK2 MASK2_S 0 0
VMASK1 MASK1_S 0 0
VMASK0 MASK0_S 0 {vdd}

* Time steps follow the truncation error (trtol = 1), down to a few ps at the edges and up to 100 ps where the
* circuit is quiet. Gear integration, because the trapezoidal rule rings numerically on the port current over
* long steps (a quiet window's mean port current read 3.2 uA against 0.6 uA with 10 ps steps).
.options klu trtol=1 method=gear
.save v(clk) v(vdd_s) v(vddtx_s) i(vvdd) i(vvddtx)
.tran 10p 1109.9n 0 100p

.control
run
let clk = v(clk)
let vdd = v(vdd_s)
let vtx = v(vddtx_s)
let idd = -i(vvdd)
let itx = -i(vvddtx)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata power.txt clk vdd vtx idd itx
.endc
.end
