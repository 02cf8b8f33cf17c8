.subckt bias IBIAS BIAS_EN VBN VBP VGN VGP VDD VSS VDDTX VSSTX
Xcore IBIAS BIAS_EN BOOST BOOSTB LONG LONGB PG VBN VBP VBP VGN VGP VGP VDD VSS VDDTX VSSTX bias_core

* BOOST WINDOW
* A PMOS mirror unit charges 0.42 pF and about 0.1 pF of wiring, so in the drawn cell BOOST ends 24 to 39 ns after
* BIAS_EN rises and LONG at 35 to 43 ns, set by the bench current rather than by a resistor. Both are timed from
* BIAS_EN alone, so charge that the taps put on VGN or VGP never re-arms them, and the ramp draws nothing once it
* has reached VDD. The unit hangs on the PMOS mirror and not on IBIAS, because a few fC on IBIAS move VGP by
* several mV.
Xtu ramp PG VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one PMOS unit, 20 uA
Xtc ramp VSS sky130_fd_pr__cap_mim_m3_1 W=14 L=14 $ 0.42 pF
Xtep off BIAS_EN VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xten off BIAS_EN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtr ramp off VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ empties the ramp in power-down
Xdlp ramp_b ramp VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long, limits crowbar on the slow ramp
Xdln ramp_b ramp VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xbnp1 BOOSTB BIAS_EN VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbnp2 BOOSTB ramp_b VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbnn1 BOOSTB BIAS_EN boost_m VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbnn2 boost_m ramp_b VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbip BOOST BOOSTB VDD VDD sky130_fd_pr__pfet_01v8_hvt W=5.5 L=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58
Xbin BOOST BOOSTB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlgp late_b ramp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong pull-up, trips later on the ramp
Xlgn late_b ramp VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlnp1 LONGB BIAS_EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlnp2 LONGB late_b VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlnn1 LONGB BIAS_EN long_m VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlnn2 long_m late_b VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlip LONG LONGB VDD VDD sky130_fd_pr__pfet_01v8_hvt W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xlin LONG LONGB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VBN BOOST
* Six more PMOS units into six more tail fingers until a unit has charged 0.2 pF and 0.08 pF of wiring (16 to
* 26 ns drawn), so VBN settles within about 15 ns. It ends this early because its switches kick the PMOS mirror,
* which has then long recovered when the rest of the boost closes.
Xeu early_ramp PG VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one PMOS unit
Xec early_ramp VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ 0.2 pF
Xer early_ramp off VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xegp early early_ramp VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xegn early early_ramp VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xenp1 vbn_boost_b BIAS_EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xenp2 vbn_boost_b early VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xenn1 vbn_boost_b BIAS_EN en_m VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xenn2 en_m early VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xeip vbn_boost vbn_boost_b VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xein vbn_boost vbn_boost_b VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnbf1 nb_f PG VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xnbf2 nb_f PG VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xnbf3 nb_f PG VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xnbf4 nb_f PG VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xnbf5 nb_f PG VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xnbf6 nb_f PG VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xnbs nb_f vbn_boost_b VBN VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xnbw VBN vbn_boost nb_d VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xnbd1 nb_d VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnbd2 nb_d VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnbd3 nb_d VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnbd4 nb_d VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnbd5 nb_d VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnbd6 nb_d VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bias

* The replica load gate comes out on its own port (VBP_SENSE) so that the
* stability testbench can open the VBP loop at the gate node. bias ties it to VBP.
* BOOST, LONG and their complements come from the window in bias, or from the testbench.
.subckt bias_core IBIAS BIAS_EN BOOST BOOSTB LONG LONGB pg_d VBN VBP VBP_SENSE VGN VGP VGP_SENSE VDD VSS VDDTX VSSTX

* ENABLE
Xenp enb BIAS_EN VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the power-down pulls
Xenn enb BIAS_EN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, no timing on enb

* REFERENCE DIODE
* Kept on in power-down, so the mirror gates never have to be recharged.
Xref IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low density for headroom under VGP

* PMOS MIRROR
* The diode takes two units at twice the current, so its gate, which carries some 30 units and their wiring,
* falls twice as fast after BIAS_EN rises.
Xpgsw pg_d BIAS_EN pg_s VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ enable switch, about 10 mV at 40 uA
Xpgsink1 pg_s IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two reference units, 40 uA
Xpgsink2 pg_s IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xpgdio1 pg_d pg_d VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two PMOS units, 20 uA each
Xpgdio2 pg_d pg_d VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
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
Xrt1 rtail VBN VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ MCML tail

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
Xgpsw gp_s VSS gp_g VDD sky130_fd_pr__pfet_01v8 W=9 L=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ branch switch finger, held on
Xgpgs gp_g VSS VDD VDD sky130_fd_pr__pfet_01v8 W=9 L=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ group switch finger, held on
Xgpdev gp_d VGP_SENSE gp_s VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tap current device finger
Xgpfol VDD gp_d VGP VSS sky130_fd_pr__nfet_01v8_lvt W=24 L=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ wide low-Vt follower puts the replica drain at 1.0 V
Xgpfsw VGP BIAS_EN gp_f VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xgpf1 gp_f IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ three reference units, 60 uA pull-down of the follower
Xgpf2 gp_f IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xgpf3 gp_f IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xgpsw0 gp_d BIAS_EN gp_k VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 mV at 200 uA
Xgpk1 gp_k IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ nine reference units, 180 uA; ten left the P lobes of a pulse about 5 % above the N lobes at tt
Xgpk2 gp_k IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xgpk3 gp_k IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xgpk4 gp_k IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xgpk5 gp_k IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xgpk6 gp_k IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xgpk7 gp_k IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xgpk8 gp_k IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xgpk9 gp_k IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xgpoff VGP BIAS_EN VDDTX VDDTX sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds vgp at VDDTX in power-down

* START-UP BOOST
* Every boost ends for good within the window from bias and is off in power-down, so it draws nothing once the
* bias has settled and pulse charge on VGN or VGP never restarts it. Boost currents are mirrored from the PMOS
* mirror or VBN, never from IBIAS, because VGP moves by about 10 mV for every mV on IBIAS.

* VBP BOOST
* The OTA pair has no headroom for a larger tail, so a pull-up of 27 to 79 uA helps VBP up instead. A comparator
* with a 1:2 pair ends it shortly before rep reaches swref, that is with VBP some percent below its final value,
* and the OTA settles the rest. The end is latched until the next wake.
Xcmt cm_t VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail finger
Xcmw cm_s helping cm_t VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcma compare rep cm_s VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcmb cm_d swref cm_s VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice as wide, the offset that ends the help early
Xcml1 cm_d cm_d VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low Vt, leaves the pair in saturation
Xcml2 compare cm_d VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcsp far compare VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second stage, the pair output stays above 1 V
Xcsn far VBN cs_k VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail finger
Xcsw cs_k helping VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcdp1 cd_m far VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcdp2 help_done unarmed cd_m VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcdn1 help_done far VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcdn2 help_done unarmed VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xh1p1 h1_m help_done VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xh1p2 help_on help_off h1_m VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xh1n1 help_on help_done VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xh1n2 help_on help_off VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xh2p1 h2_m help_on VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xh2p2 help_off enb h2_m VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xh2n1 help_off help_on VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xh2n2 help_off enb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xhwp1 helping_b help_on VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xhwp2 helping_b LONG VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xhwn1 helping_b help_on hw_m VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xhwn2 hw_m LONG VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xhwip helping helping_b VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xhwin helping helping_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xhgp1 help_b helping VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xhgp2 help_b armed VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xhgn1 help_b helping hg_m VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xhgn2 hg_m armed VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xhup VBP help_b VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 52 uA at tt

* VGN BOOST
* A separate mirror feeds six copies of the N tap replica with 220 uA each, the current of the replica
* itself, so VGN slews seven times faster towards the same value. The master and the outputs see different
* drain voltages, so the boosted VGN lies 0.7 % below its value at tt, 3.4 % below at ss_cold and 2.4 % above at
* ff_hot, and the last step settles after the window.
Xvbk1 vb_k master_bias VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xvbk2 vb_k master_bias VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xvbk3 vb_k master_bias VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xvbk4 vb_k master_bias VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xvbk5 vb_k master_bias VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xvbk6 vb_k master_bias VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xvbk7 vb_k master_bias VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xvbk8 vb_k master_bias VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xvbk9 vb_k master_bias VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xvbk10 vb_k master_bias VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xvbk11 vb_k master_bias VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The master sinks have their own diode, three PMOS units into three tail fingers, which is up a few ns after
* the PMOS mirror, well before VBN.
Xmbf1 mb_f pg_d VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmbf2 mb_f pg_d VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmbf3 mb_f pg_d VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmbs mb_f BOOSTB master_bias VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmbd1 master_bias master_bias VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmbd2 master_bias master_bias VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmbd3 master_bias master_bias VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmbr master_bias BOOSTB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xvbw vb_d master_on vb_k VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xvbs vb_s BOOSTB VDD VDD sky130_fd_pr__pfet_01v8_hvt W=20 L=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same drop as each output switch
Xvbd vb_d vb_d vb_s VDD sky130_fd_pr__pfet_01v8_lvt W=44 L=0.5 ad=12.76 as=12.76 pd=88.58 ps=88.58 $ eleven PMOS units
Xvbr BOOST master_on VSS sky130_fd_pr__res_high_po_0p35 L=50 $ about 50 kohm
Xvbc master_on VSS sky130_fd_pr__cap_mim_m3_1 W=7 L=7 $ 0.1 pF, the sinks let go of VBN over about 5 ns
Xvbu vb_d BOOST VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the boost mirror off
Xvos1 vo_s1 BOOSTB VDD VDD sky130_fd_pr__pfet_01v8_hvt W=20 L=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xvof1 VGN vb_d vo_s1 VDD sky130_fd_pr__pfet_01v8_lvt W=44 L=0.5 ad=12.76 as=12.76 pd=88.58 ps=88.58
Xvos2 vo_s2 BOOSTB VDD VDD sky130_fd_pr__pfet_01v8_hvt W=20 L=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xvof2 VGN vb_d vo_s2 VDD sky130_fd_pr__pfet_01v8_lvt W=44 L=0.5 ad=12.76 as=12.76 pd=88.58 ps=88.58
Xvos3 vo_s3 BOOSTB VDD VDD sky130_fd_pr__pfet_01v8_hvt W=20 L=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xvof3 VGN vb_d vo_s3 VDD sky130_fd_pr__pfet_01v8_lvt W=44 L=0.5 ad=12.76 as=12.76 pd=88.58 ps=88.58
Xvos4 vo_s4 BOOSTB VDD VDD sky130_fd_pr__pfet_01v8_hvt W=20 L=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xvof4 VGN vb_d vo_s4 VDD sky130_fd_pr__pfet_01v8_lvt W=44 L=0.5 ad=12.76 as=12.76 pd=88.58 ps=88.58
Xvos5 vo_s5 BOOSTB VDD VDD sky130_fd_pr__pfet_01v8_hvt W=20 L=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xvof5 VGN vb_d vo_s5 VDD sky130_fd_pr__pfet_01v8_lvt W=44 L=0.5 ad=12.76 as=12.76 pd=88.58 ps=88.58
Xvos6 vo_s6 BOOSTB VDD VDD sky130_fd_pr__pfet_01v8_hvt W=20 L=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xvof6 VGN vb_d vo_s6 VDD sky130_fd_pr__pfet_01v8_lvt W=44 L=0.5 ad=12.76 as=12.76 pd=88.58 ps=88.58
Xgbd1 VGN VGN gb_s1 VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xgbw1 gb_s1 BOOST gb_g1 VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xgbg1 gb_g1 BOOST VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xgbd2 VGN VGN gb_s2 VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xgbw2 gb_s2 BOOST gb_g2 VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xgbg2 gb_g2 BOOST VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xgbd3 VGN VGN gb_s3 VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xgbw3 gb_s3 BOOST gb_g3 VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xgbg3 gb_g3 BOOST VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xgbd4 VGN VGN gb_s4 VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xgbw4 gb_s4 BOOST gb_g4 VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xgbg4 gb_g4 BOOST VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xgbd5 VGN VGN gb_s5 VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xgbw5 gb_s5 BOOST gb_g5 VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xgbg5 gb_g5 BOOST VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xgbd6 VGN VGN gb_s6 VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xgbw6 gb_s6 BOOST gb_g6 VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xgbg6 gb_g6 BOOST VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* VGP BOOST
* VGP is pulled down until a copy of the P replica, loaded with nine tail fingers (about 96 % of the replica
* current), conducts more than its load. That happens some 20 mV above the final value at tt, and the pull-down
* then stays off until the next wake, so the loop settles VGP from above on its own. Letting the loop catch a fast
* fall instead leaves VGP far below its value, because the replica drain charges slowly, and the follower then
* overshoots. Where the P replica has no headroom left (ss_cold, sf_hot) the copy never wins, and the pull-down
* ends with LONG.
Xdgs dt_g fast_b VDD VDD sky130_fd_pr__pfet_01v8 W=9 L=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ group switch finger
Xdbs dt_s fast_b dt_g VDD sky130_fd_pr__pfet_01v8 W=9 L=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ branch switch finger
Xdtd det VGP dt_s VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tap device finger
Xdtw det fast dt_k VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdtk1 dt_k VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdtk2 dt_k VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdtk3 dt_k VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdtk4 dt_k VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdtk5 dt_k VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdtk6 dt_k VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdtk7 dt_k VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdtk8 dt_k VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdtk9 dt_k VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdtr det fast_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ clears det once the pull-down has ended
Xdtb det unarmed VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds det low until the load is up

* DETECTOR ARMING
* The load of the detector is valid once VBN has settled. A tail finger is weighed against 0.9 of a PMOS mirror
* unit, and waiting falls when the finger wins, that is once less than a tenth of the VBN feed still charges VBN.
* Until then only a weaker pull-down acts, too weak to bring VGP to the trip point at the fastest corner. The
* armed state is latched, because VBN dips when its own boost ends.
Xwts wt_s LONGB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xwtp waiting pg_d wt_s VDD sky130_fd_pr__pfet_01v8 W=3.6 L=0.5 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ 0.9 of a PMOS unit
Xwtn waiting VBN wt_k VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail finger
Xwtw wt_k LONG VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xwtu waiting LONG VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ starts high, so nothing is armed before VBN rises
Xwip armed_raw waiting VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xwin armed_raw waiting VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xa1p1 a1_m LONGB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xa1p2 armed unarmed a1_m VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xa1n1 armed LONGB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xa1n2 armed unarmed VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xa2p1 a2_m armed_raw VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xa2p2 unarmed armed a2_m VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xa2n1 unarmed armed_raw VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xa2n2 unarmed armed VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PULL-DOWN LATCH
Xl1p1 l1_m det VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xl1p2 enable enable_b l1_m VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xl1n1 enable det VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xl1n2 enable enable_b VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xl2p1 l2_m enable VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xl2p2 enable_b enb l2_m VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xl2n1 enable_b enable VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xl2n2 enable_b enb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfnp1 fast_b enable VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfnp2 fast_b LONG VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfnn1 fast_b enable fn_m VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfnn2 fn_m LONG VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfip fast fast_b VDD VDD sky130_fd_pr__pfet_01v8_hvt W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xfin fast fast_b VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsnp1 strong_b fast VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsnp2 strong_b armed VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsnn1 strong_b fast sn_m VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsnn2 sn_m armed VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsip strong strong_b VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xsin strong strong_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xgpa VGP fast VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 0.4 to 0.7 mA
Xgpb VGP strong gp_bs VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xgpk gp_bs sink_bias VSS VSS sky130_fd_pr__nfet_01v8 W=75 L=0.5 ad=21.75 as=21.75 pd=150.6 ps=150.6 $ 75 tail fingers in one, 1.1 to 1.5 mA
* The sink has its own diode, because on VBN it would slow VBN down by half.
Xsbs sb_s LONGB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsbf1 sink_bias pg_d sb_s VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsbf2 sink_bias pg_d sb_s VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsbf3 sink_bias pg_d sb_s VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsbf4 sink_bias pg_d sb_s VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsbd sink_bias sink_bias VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four tail fingers
Xsbr sink_bias LONGB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* REPLICA DRAIN PRESET
* While VGP falls, a diode-connected copy of the follower holds gp_d one follower Vgs above VGP, so the loop
* takes over at the trip within its linear range. Left to itself, gp_d sits at VSS and the follower wakes up
* only after VGP has fallen well below its value.
Xgcf gp_c fast_b VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 400 uA, more than the replica sink
Xgcd gp_c gp_c VGP VSS sky130_fd_pr__nfet_01v8_lvt W=48 L=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ twice the follower, which then carries about 60 uA
Xgcn gp_c fast gp_d VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xgcp gp_c fast_b gp_d VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends bias_core
