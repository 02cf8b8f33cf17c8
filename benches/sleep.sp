kutpulse sleep bench: wake with MASK = 4, then sleep with CLK low

.include ../spice/sequencer_cosim.spice
.include ../spice/kutpulse.spice
.include outside.spice

* STIMULUS
* Rising CLK edges at 10 ns + k 50 ns (crossing 50 ps later). PD is released 0.1 ns after the edge at 110 ns and
* raised 1 ns before the edge at 560 ns, which still sends its pulse; the edges after it must send nothing. The
* run ends 200 ns later.
VCLK CLK_S 0 pulse(0 {vdd} 10n 100p 100p 24.9n 50n)
VPD PD_S 0 pwl(0 {vdd} 110.1n {vdd} 110.2n 0 558.95n 0 559.05n {vdd})
VPOL POL_S 0 {vdd}
VMASK2 MASK2_S 0 {vdd}
VMASK1 MASK1_S 0 0
VMASK0 MASK0_S 0 0

* Time steps follow the truncation error (trtol = 1), down to a few ps at the edges and up to 100 ps where the
* circuit is quiet. Gear integration, because the trapezoidal rule rings numerically on the port current over
* long steps (a quiet window's mean port current read 3.2 uA against 0.6 uA with 10 ps steps).
.options klu trtol=1 method=gear
.save v(ant) v(clk) v(pol) v(pd) v(vdd_s)
.tran 10p 760n 0 100p

.control
run
let ant = v(ant)
let clk = v(clk)
let pol = v(pol)
let pd = v(pd)
let vdd = v(vdd_s)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata sleep.txt ant clk pol pd vdd
.endc
.end
