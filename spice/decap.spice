* Kit MIM decoupling of the tap rails and of the static tap gates, in 30 x 30 um units of 1.8 pF

.subckt decap VDDTX VSSTX VGN VGP

* TAP RAILS, 61 PF
XCT1 VDDTX VSSTX sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ holds the rail within 35 mV over a 2 pC pulse
XCT2 VDDTX VSSTX sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCT3 VDDTX VSSTX sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCT4 VDDTX VSSTX sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCT5 VDDTX VSSTX sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCT6 VDDTX VSSTX sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCT7 VDDTX VSSTX sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCT8 VDDTX VSSTX sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCT9 VDDTX VSSTX sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCT10 VDDTX VSSTX sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCT11 VDDTX VSSTX sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCT12 VDDTX VSSTX sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCT13 VDDTX VSSTX sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCT14 VDDTX VSSTX sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCT15 VDDTX VSSTX sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCT16 VDDTX VSSTX sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCT17 VDDTX VSSTX sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCT18 VDDTX VSSTX sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCT19 VDDTX VSSTX sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCT20 VDDTX VSSTX sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCT21 VDDTX VSSTX sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCT22 VDDTX VSSTX sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCT23 VDDTX VSSTX sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCT24 VDDTX VSSTX sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCT25 VDDTX VSSTX sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCT26 VDDTX VSSTX sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCT27 VDDTX VSSTX sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCT28 VDDTX VSSTX sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCT29 VDDTX VSSTX sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCT30 VDDTX VSSTX sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCT31 VDDTX VSSTX sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCT32 VDDTX VSSTX sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCT33 VDDTX VSSTX sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCT34 VDDTX VSSTX sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* VGN TO VSSTX, 10.8 PF, AND VGP TO VDDTX, 18 PF
* vgp carries more decoupling than vgn because the P current devices have more gate area. 18 pF is 5/3 of vgn, short
* of the 8/3 of the gate areas, so that the start-up boost can still settle vgp within 50 ns.
XCN1 VGN VSSTX sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ static gates follow the tap rails
XCN2 VGN VSSTX sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCN3 VGN VSSTX sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCN4 VGN VSSTX sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCN5 VGN VSSTX sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCN6 VGN VSSTX sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCP1 VDDTX VGP sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCP2 VDDTX VGP sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCP3 VDDTX VGP sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCP4 VDDTX VGP sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCP5 VDDTX VGP sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCP6 VDDTX VGP sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCP7 VDDTX VGP sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCP8 VDDTX VGP sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCP9 VDDTX VGP sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCP10 VDDTX VGP sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* DAMPING
* The package resonance of the tap rails (1 nH against 61 pF, about 650 MHz) is damped by 29 pF in series
* with 4 ohm, close to its characteristic impedance, so the tap supply is quiet long before the next pulse.
XRD VDDTX DAMP sky130_fd_pr__res_generic_po w=12 l=1  $ 4 ohm
XCD1 DAMP VSSTX sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD2 DAMP VSSTX sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD3 DAMP VSSTX sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD4 DAMP VSSTX sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD5 DAMP VSSTX sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD6 DAMP VSSTX sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD7 DAMP VSSTX sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD8 DAMP VSSTX sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD9 DAMP VSSTX sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD10 DAMP VSSTX sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD11 DAMP VSSTX sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD12 DAMP VSSTX sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD13 DAMP VSSTX sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD14 DAMP VSSTX sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD15 DAMP VSSTX sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD16 DAMP VSSTX sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends decap
