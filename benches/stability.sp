kutpulse bias loop stability, settled and with the start-up boost held on
.include ../spice/bias.spice


* SUPPLIES AND PACKAGE
Vvdd vdd_src 0 {vdd}
Rvdd vdd_src vdd_r 0.2
Lvdd vdd_r vdd 0.5n
Vvss vss_src 0 0
Rvss vss_src vss_r 0.2
Lvss vss_r vss 0.5n
Vvddtx vddtx_src 0 {vdd}
Rvddtx vddtx_src vddtx_r 0.2
Lvddtx vddtx_r vddtx 0.5n
Vvsstx vsstx_src 0 0
Rvsstx vsstx_src vsstx_r 0.2
Lvsstx vsstx_r vsstx 0.5n

* BENCH CURRENT AND PORT
Iibias 0 ibias 20u
Ribias 0 ibias 10Meg
Vport port 0 {vdd/2}

* ENABLE AND BOOST WINDOW
* The window of bias is replaced by levels, so that each loop can also be measured with BOOST held high and the
* VGN copies on. LONG stays low, which leaves the VGP pull-down and the VBP help off as they are once they have
* tripped. Before they trip they are current sources, which close no loop, and with LONG held high a DC solution
* can leave their latches half-way, a state that the transient never holds.
Ven en_in 0 {vdd}
Xbuf en_in vss vss vdd vdd bias_en sky130_fd_sc_hd__buf_4
Vboost boost_in 0 0
Xbbuf boost_in vss vss vdd vdd boost sky130_fd_sc_hd__buf_4
Vboostb boostb_in 0 {vdd}
Xbbbuf boostb_in vss vss vdd vdd boostb sky130_fd_sc_hd__buf_4
Vlong long_in 0 0
Xlbuf long_in vss vss vdd vdd long sky130_fd_sc_hd__buf_4
Vlongb longb_in 0 {vdd}
Xlbbuf longb_in vss vss vdd vdd longb sky130_fd_sc_hd__buf_4

* DEVICE UNDER TEST
* Each loop is opened at a gate node: the VBP loop between the OTA output with the VBP loads (vbp) and the
* replica load gate (vbp_sense), the VGP loop between the follower output with the tap gates (vgp) and the P
* replica gate (vgp_sense). A 1 GH inductor closes a loop for the operating point and a 1 F capacitor
* injects the test signal. The loop not under test is closed by altering its inductor to 1 pH.
Xbias ibias bias_en boost boostb long longb pg vbn vbp vbp_sense vgn vgp vgp_sense vdd vss vddtx vsstx bias_core
* The real pulse core loads every bias net, held with CLK low and the taps masked.
Xload vss vdd vss vss bias_en vbn vbp vgn vgp port vdd vss vddtx vsstx pulse_core
Lbreak vbp vbp_sense 1G
Cinject inject vbp_sense 1
Vinject inject 0 dc 0 ac 1
Lgbreak vgp vgp_sense 1p
Cginject ginject vgp_sense 1a
Vginject ginject 0 dc 0 ac 0

.ac dec 50 1 10G

.control
set num_threads=1
op
let supply = v(vdd_src)
set supply = $&supply

* SETTLED, VBP LOOP
run
let loop = -v(vbp) / v(vbp_sense)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
let loop_gain_db = loop_db[0]
print loop_gain_db
meas ac f_cross when loop_db=0 fall=1
meas ac phase_cross find loop_phase at=f_cross
let crossover_mhz = f_cross / 1e6
let phase_margin_deg = 180 + phase_cross
print crossover_mhz
print phase_margin_deg

* SETTLED, VGP LOOP
alter lbreak = 1e-12
alter cinject = 1e-18
alter vinject ac = 0
alter lgbreak = 1e9
alter cginject = 1
alter vginject ac = 1
unlet f_cross phase_cross crossover_mhz phase_margin_deg
run
let loop = -v(vgp) / v(vgp_sense)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
let loop_gain_db = loop_db[0]
print loop_gain_db
meas ac f_cross when loop_db=0 fall=1
meas ac phase_cross find loop_phase at=f_cross
let crossover_mhz = f_cross / 1e6
let phase_margin_deg = 180 + phase_cross
print crossover_mhz
print phase_margin_deg

* BOOST HELD ON, VGP LOOP
alter vboost dc = $supply
alter vboostb dc = 0
unlet f_cross phase_cross crossover_mhz phase_margin_deg
run
let loop = -v(vgp) / v(vgp_sense)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
let loop_gain_db = loop_db[0]
print loop_gain_db
meas ac f_cross when loop_db=0 fall=1
meas ac phase_cross find loop_phase at=f_cross
let crossover_mhz = f_cross / 1e6
let phase_margin_deg = 180 + phase_cross
print crossover_mhz
print phase_margin_deg

* BOOST HELD ON, VBP LOOP
alter lgbreak = 1e-12
alter cginject = 1e-18
alter vginject ac = 0
alter lbreak = 1e9
alter cinject = 1
alter vinject ac = 1
unlet f_cross phase_cross crossover_mhz phase_margin_deg
run
let loop = -v(vbp) / v(vbp_sense)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
let loop_gain_db = loop_db[0]
print loop_gain_db
meas ac f_cross when loop_db=0 fall=1
meas ac phase_cross find loop_phase at=f_cross
let crossover_mhz = f_cross / 1e6
let phase_margin_deg = 180 + phase_cross
print crossover_mhz
print phase_margin_deg
.endc
.end
