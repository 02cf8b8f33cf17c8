.subckt bias IBIAS BIAS_EN VBN VBP VGN VGP VDD VSS VDDTX VSSTX
Xcore IBIAS BIAS_EN VBN VBP VBP VGN VGP VGP VDD VSS VDDTX VSSTX bias_core
.ends bias

* The replica load gate comes out on its own port (VBP_SENSE) so that the
* stability testbench can open the VBP loop at the gate node. bias ties it to VBP.
.subckt bias_core IBIAS BIAS_EN VBN VBP VBP_SENSE VGN VGP VGP_SENSE VDD VSS VDDTX VSSTX

* ENABLE
Xenp enb BIAS_EN VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the power-down pulls
Xenn enb BIAS_EN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, no timing on enb

* REFERENCE DIODE
* Kept on in power-down, so the mirror gates never have to be recharged.
Xref IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low density for headroom under VGP

* PMOS MIRROR
Xpgsw pg_d BIAS_EN pg_s VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ enable switch, few mV at 20 uA
Xpgsink pg_s IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 20 uA, one reference unit
Xpgdio pg_d pg_d VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ PMOS unit, 20 uA
Xpgoff pg_d BIAS_EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror off in power-down

* VBN
* Own diode at the tail density, fed 40 uA, so VBN starts fast and stays stiff.
Xbnf1 VBN pg_d VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbnf2 VBN pg_d VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbnd1 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail finger, 20 uA
Xbnd2 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbnoff VBN enb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ empties VBN within 2 ns

* REPLICA HALF-STAGE
Xrload rep VBP_SENSE VDD VDD sky130_fd_pr__pfet_01v8 W=3.2 L=0.15 ad=0.93 as=0.93 pd=6.98 ps=6.98 $ MCML load
Xrpair rep VDD rtail VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ MCML pair, held on
Xrt1 rtail VBN VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ MCML tail

* SWING REFERENCE
* A tail finger current through 20 kohm sets the 0.40 V swing below VDD.
Xswr VDD swref VSS sky130_fd_pr__res_high_po_0p35 L=19.2 $ 20 kohm, 0.400 V at tt
Xswt swref VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail finger, 20 uA

* VBP AMPLIFIER
* Symmetrical OTA, one high-impedance node at VBP. VBP follows rep.
Xotat otail VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail finger, 20 uA
Xinr ota_a swref otail VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low Vt for tail headroom at 1.62 V
Xins ota_b rep otail VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlda ota_a ota_a VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low Vt keeps the pair saturated at 1.62 V
Xldb ota_b ota_b VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmra ota_c ota_a VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmrb VBP ota_b VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmnc ota_c ota_c VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide, keeps gain with VBP near 0.2 V
Xmno VBP ota_c VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xoffa ota_a BIAS_EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, holds the mirrors off
Xoffb ota_b BIAS_EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xcvbp VBP VDD sky130_fd_pr__cap_mim_m3_1 W=31 L=31 $ 2 pF, dominant pole for 70 deg and more
Xbpoff VBP enb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ empties 2 pF within 5 ns

* N TAP REPLICA
* Both tap replicas run from the core rails, so the tap rails carry only tap and driver current and show
* at once any tap that conducts between pulses.
* Eleven PMOS units into one tap finger pair. The eleventh makes up for the lower output current of the
* PMOS mirror against the NMOS sink of the P replica, so the N and P taps match within 1 % at tt.
Xgnf1 VGN pg_d VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xgnf2 VGN pg_d VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xgnf3 VGN pg_d VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xgnf4 VGN pg_d VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xgnf5 VGN pg_d VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xgnf6 VGN pg_d VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xgnf7 VGN pg_d VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xgnf8 VGN pg_d VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xgnf9 VGN pg_d VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xgnf10 VGN pg_d VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xgnf11 VGN pg_d VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xgndev VGN VGN gn_s VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ tap current device finger
Xgnsw gn_s VDD gn_g VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ branch switch finger, held on
Xgngs gn_g VDD VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ group switch finger, held on
Xgnoff VGN enb VSSTX VSSTX sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ empties 10 pF in about 20 ns

* P TAP REPLICA
* An NMOS follower from the replica drain to VGP holds that drain near mid-supply, where the tap drains sit. A
* diode-connected replica would see 1.5 V more drain-source voltage than a tap and set the P steps low.
Xgpsw gp_s VSS gp_g VDD sky130_fd_pr__pfet_01v8 W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ branch switch finger, held on
Xgpgs gp_g VSS VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ group switch finger, held on
Xgpdev gp_d VGP_SENSE gp_s VDD sky130_fd_pr__pfet_01v8 W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ tap current device finger
Xgpfol VDD gp_d VGP VSS sky130_fd_pr__nfet_01v8_lvt W=24 L=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ wide low-Vt follower puts the replica drain at 1.0 V
Xgpfsw VGP BIAS_EN gp_f VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xgpf1 gp_f IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ three reference units, 60 uA pull-down of the follower
Xgpf2 gp_f IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xgpf3 gp_f IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xgpsw0 gp_d BIAS_EN gp_k VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 mV at 200 uA
Xgpk1 gp_k IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ ten reference units, 200 uA
Xgpk2 gp_k IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xgpk3 gp_k IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xgpk4 gp_k IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xgpk5 gp_k IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xgpk6 gp_k IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xgpk7 gp_k IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xgpk8 gp_k IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xgpk9 gp_k IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xgpk10 gp_k IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xgpoff VGP BIAS_EN VDDTX VDDTX sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fills 10 pF in about 30 ns

* START-UP BOOST
* A pull-down helps the 200 uA sink slew the 10 pF on VGP. A copy of the P
* replica, loaded with 160 uA, turns it off once VGP is within about 40 mV of
* its final value. Both run only in a window of about 45 ns after BIAS_EN, so
* they draw nothing afterwards and pulse charge on VGP never re-arms them.
Xtr BIAS_EN dly VSS sky130_fd_pr__res_high_po_0p35 L=53 $ about 53 kohm
Xtc dly VSS sky130_fd_pr__cap_mim_m3_1 W=27 L=27 $ 1.5 pF, window of about 45 ns at tt
Xdlp dly_b dly VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long, limits crowbar on the slow ramp
Xdln dly_b dly VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xbnp1 boost_b BIAS_EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum NAND
Xbnp2 boost_b dly_b VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbnn1 boost_b BIAS_EN boost_m VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbnn2 boost_m dly_b VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbip boost boost_b VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
Xbin boost boost_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdts det_s VSS VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ tap switch finger
Xdtd det VGP det_s VDD sky130_fd_pr__pfet_01v8 W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ tap device finger, same VGP as the replica
Xdtw det boost det_k VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small drop at 160 uA
Xdtk1 det_k VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ eight tail fingers, trips at 80% of 200 uA
Xdtk2 det_k VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdtk3 det_k VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdtk4 det_k VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdtk5 det_k VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdtk6 det_k VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdtk7 det_k VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdtk8 det_k VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdtr det enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, clears det in power-down
Xdip det_b det VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
Xdin det_b det VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xkp1 VGP det_b kick_m VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 1 kohm with Xkp2
Xkp2 kick_m boost VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends bias_core
