kutpulse mask0 bench: wake with MASK = 0, then POL = 1 and 0 on the first two unmasked edges

.include ../spice/sequencer_cosim.spice
.include ../spice/kutpulse.spice
.include outside.spice

* STIMULUS
* Rising CLK edges at 10 ns + k 50 ns. PD falls 0.1 ns after the edge at 110 ns, bias_en rises at the edge at
* 210 ns, and the edges at 260 and 310 ns send the first pair. POL moves 5 ns after the edge at 260 ns and is
* sampled at the falling edge that follows.
VCLK CLK_S 0 pulse(0 {vdd} 10n 100p 100p 24.9n 50n)
VPD PD_S 0 pwl(0 {vdd} 110.1n {vdd} 110.2n 0)
VPOL POL_S 0 pwl(0 {vdd} 265n {vdd} 265.1n 0)
VMASK2 MASK2_S 0 0
VMASK1 MASK1_S 0 0
VMASK0 MASK0_S 0 0

* Time steps follow the truncation error (trtol = 1), down to a few ps at the edges and up to 100 ps where the
* circuit is quiet. Gear integration, because the trapezoidal rule rings numerically on the port current over
* long steps (a quiet window's mean port current read 3.2 uA against 0.6 uA with 10 ps steps).
.options klu trtol=1 method=gear
.save v(ant) v(clk) v(pol) v(pd) v(vdd_s) i(vvdd) i(vvddtx) i(vout)
.tran 10p 359.9n 0 100p

.control
run
let ant = v(ant)
let clk = v(clk)
let pol = v(pol)
let pd = v(pd)
let vdd = v(vdd_s)
let idd = -i(vvdd)
let itx = -i(vvddtx)
let iout = i(vout)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata mask0.txt ant clk pol pd vdd idd itx iout
.endc
.end
