kutpulse PD setup bench: routed sequencer alone, PD raised ever earlier before a falling edge

.include ../spice/sequencer_cells.spice

* ESTIMATED LOADS
* The enable latch's request gates on TAP_EN and POL_Q, clkbuf, bias and the core's headers on BIAS_EN.
CTAP TAP_EN 0 10f
CPOL POL_Q 0 10f
CBIAS BIAS_EN 0 50f

* STIMULUS
* Rising CLK edges at 10 ns + k 50 ns (crossing 50 ps later), MASK = 0. PD repeats every 299.9 ns against a
* 300 ns block of six CLK cycles: it is released about 10 ns after the third rising edge of a block and rises
* before the falling edge at 285.05 ns into it, first 0.2 ns after that edge and then 0.1 ns earlier each block,
* up to 1.6 ns before it in the nineteenth.
VVDD VDD 0 {vdd}
VCLK CLK_S 0 pulse(0 {vdd} 10n 100p 100p 24.9n 50n)
VPD PD_S 0 pulse({vdd} 0 119.9n 200p 200p 165.05n 299.9n)
RCLK CLK_S CLK 50
RPD PD_S PD 50
XSEQ CLK PD VDD 0 0 0 BIAS_EN TAP_EN POL_Q VDD 0 sequencer

* Time steps follow the truncation error with Gear integration, as in the whole-circuit benches.
.options klu trtol=1 method=gear
.save v(clk) v(pd) v(tap_en) v(vdd)
.tran 10p 5760n 0 100p

.control
run
let clk = v(clk)
let pd = v(pd)
let tap = v(tap_en)
let vdd = v(vdd)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata pd_setup.txt clk pd tap vdd
.endc
.end
