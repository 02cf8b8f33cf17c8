kutpulse bias start-up from power-down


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

* Ammeters on the bias cell's own supply pins.
Vidd vdd vdd_bias 0
Viddtx vddtx vddtx_bias 0

* BENCH CURRENT AND PORT
Iibias 0 ibias 20u
Ribias 0 ibias 10Meg
Vport port 0 {vdd/2}

* ENABLE
Ven en_in 0 pwl(0 0 200n 0 200.1n {vdd})
Xbuf en_in vss vss vdd vdd bias_en sky130_fd_sc_hd__buf_4

* DEVICE UNDER TEST
Xbias ibias bias_en vbn vbp vgn vgp vdd_bias vss vddtx_bias vsstx bias
* The real pulse core loads every bias net, held with CLK low and the taps masked.
Xload vss vdd vss vss bias_en vbn vbp vgn vgp port vdd vss vddtx vsstx pulse_core

.save v(bias_en) v(vbn) v(vbp) v(vgn) v(vgp) i(Vidd) i(Viddtx) v(vdd_src)
.tran 0.1n 1200n 0 0.5n

.control
set num_threads=1
run

* FINAL VALUES AND CURRENTS
meas tran vbn_fin avg v(vbn) from=1150n to=1200n
meas tran vbp_fin avg v(vbp) from=1150n to=1200n
meas tran vgn_fin avg v(vgn) from=1150n to=1200n
meas tran vgp_fin avg v(vgp) from=1150n to=1200n
let isup = i(Vidd) + i(Viddtx)
meas tran ioff avg isup from=100n to=190n
meas tran ion avg isup from=1100n to=1200n

* SETTLING
meas tran vsupply avg v(vdd_src) from=0 to=100n
let vhalf = vsupply / 2
meas tran t_en when v(bias_en)=vhalf rise=1
let err_vbn = abs(v(vbn) - vbn_fin) / abs(vbn_fin)
let err_vbp = abs(v(vbp) - vbp_fin) / abs(vbp_fin)
let err_vgn = abs(v(vgn) - vgn_fin) / abs(vgn_fin)
let err_vgp = abs(v(vgp) - vgp_fin) / abs(vgp_fin)
meas tran t_vbn when err_vbn=0.02 cross=last
meas tran t_vbp when err_vbp=0.02 cross=last
meas tran t_vgn when err_vgn=0.02 cross=last
meas tran t_vgp when err_vgp=0.02 cross=last

let t_last = t_vbn
if t_vbp > t_last
  let t_last = t_vbp
end
if t_vgn > t_last
  let t_last = t_vgn
end
if t_vgp > t_last
  let t_last = t_vgp
end

* FIGURES
let settle_ns = (t_last - t_en) * 1e9
let vbn_v = vbn_fin
let vbp_v = vbp_fin
let vgn_v = vgn_fin
let vgp_v = vgp_fin
let bias_on_ua = ion * 1e6
let bias_off_ua = ioff * 1e6
print settle_ns
print vbn_v vbp_v vgn_v vgp_v
print bias_on_ua bias_off_ua
.endc
.end
