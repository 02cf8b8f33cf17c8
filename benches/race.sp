kutpulse race bench: PD raised while CLK is low, shortly before a rising edge, three times

* The sequencer is the routed netlist of kit cells, whose own delays set where PD meets CLK.
.include ../spice/sequencer_cells.spice
.include ../spice/kutpulse.spice
.include outside.spice

* LEADS OF PD OVER THE RISING EDGE
* make pd-sweep sets these again, in copies of this bench. PD is read at its 50 % point and CLK at its own.
.param lead_a = 0.5n
.param lead_b = 0.8n
.param lead_c = 1.2n

* STIMULUS
* Rising CLK edges at 10 ns + k 50 ns (crossing 50 ps later), MASK = 0. Each wake releases PD 0.1 ns after an
* edge, sends two pulses and raises PD the given lead before the third, with POL = 1, 0 and 1 for the three
* wakes. PD rises 200 ps long before the edges at 360, 710 and 1060 ns.
VCLK CLK_S 0 pulse(0 {vdd} 10n 100p 100p 24.9n 50n)
VPD PD_S 0 pwl(0 {vdd} 110.1n {vdd} 110.2n 0 {360.05n-lead_a-0.1n} 0 {360.05n-lead_a+0.1n} {vdd}
+ 460.1n {vdd} 460.2n 0 {710.05n-lead_b-0.1n} 0 {710.05n-lead_b+0.1n} {vdd}
+ 810.1n {vdd} 810.2n 0 {1060.05n-lead_c-0.1n} 0 {1060.05n-lead_c+0.1n} {vdd})
VPOL POL_S 0 pwl(0 {vdd} 465n {vdd} 465.1n 0 815n 0 815.1n {vdd})
VMASK2 MASK2_S 0 0
VMASK1 MASK1_S 0 0
VMASK0 MASK0_S 0 0

* Time steps follow the truncation error with Gear integration, as in the wake bench.
.options klu trtol=1 method=gear
.save v(ant) v(clk) v(pol) v(pd) v(vdd_s)
.tran 10p 1161n 0 100p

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
wrdata race.txt ant clk pol pd vdd
.endc
.end
