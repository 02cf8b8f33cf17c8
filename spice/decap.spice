* Decoupling of the tap rails, the core supply, the gated driver rails and the static tap gates, in kit MIM units
* of 1.8 pF and thin-gate NMOS units of 3.4 pF

.subckt decap VDD VSS VDDG VDDTX VDDTXG VSSTX VGN VGP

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

* CORE SUPPLY, 43 PF OF MIM AND 34 PF OF GATE, AND ITS DAMPING
* The 1 nH of the VDD and VSS pins against it rings near 600 MHz, damped by 14 pF in series with 4 ohm.
XCV1 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV2 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV3 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV4 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV5 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV6 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV7 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV8 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV9 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV10 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV11 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV12 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV13 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV14 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV15 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV16 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV17 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV18 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV19 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV20 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV21 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV22 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV23 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV24 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XMV1 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=4 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5  $ 3.4 pF of thin gate in 400 um2, four times denser than MIM
XMV2 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=4 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XMV3 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=4 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XMV4 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=4 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XMV5 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=4 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XMV6 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=4 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XMV7 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=4 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XMV8 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=4 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XMV9 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=4 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XMV10 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=4 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XRV VDD DAMPV sky130_fd_pr__res_generic_po w=12 l=1  $ 4 ohm
XCW1 DAMPV VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCW2 DAMPV VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCW3 DAMPV VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCW4 DAMPV VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCW5 DAMPV VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCW6 DAMPV VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCW7 DAMPV VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCW8 DAMPV VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* GATED RAILS, 52 PF AND 97 PF
* The timed edges of a pulse take about 2 pC from VDDG and 4 pC from VDDTXG, so each rail holds within about
* 40 mV before its header refills it.
XCG1 VDDG VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCG2 VDDG VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCG3 VDDG VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCG4 VDDG VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCG5 VDDG VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCG6 VDDG VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XMG1 VSS VDDG VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=4 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XMG2 VSS VDDG VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=4 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XMG3 VSS VDDG VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=4 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XMG4 VSS VDDG VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=4 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XMG5 VSS VDDG VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=4 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XMG6 VSS VDDG VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=4 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XMG7 VSS VDDG VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=4 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XMG8 VSS VDDG VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=4 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XMG9 VSS VDDG VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=4 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XMG10 VSS VDDG VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=4 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XMG11 VSS VDDG VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=4 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XMG12 VSS VDDG VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=4 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XCX1 VDDTXG VSSTX sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX2 VDDTXG VSSTX sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX3 VDDTXG VSSTX sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX4 VDDTXG VSSTX sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX5 VDDTXG VSSTX sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX6 VDDTXG VSSTX sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX7 VDDTXG VSSTX sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX8 VDDTXG VSSTX sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX9 VDDTXG VSSTX sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX10 VDDTXG VSSTX sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX11 VDDTXG VSSTX sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX12 VDDTXG VSSTX sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX13 VDDTXG VSSTX sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX14 VDDTXG VSSTX sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX15 VDDTXG VSSTX sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX16 VDDTXG VSSTX sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XMX1 VSSTX VDDTXG VSSTX VSSTX sky130_fd_pr__nfet_01v8 w=100 l=4 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XMX2 VSSTX VDDTXG VSSTX VSSTX sky130_fd_pr__nfet_01v8 w=100 l=4 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XMX3 VSSTX VDDTXG VSSTX VSSTX sky130_fd_pr__nfet_01v8 w=100 l=4 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XMX4 VSSTX VDDTXG VSSTX VSSTX sky130_fd_pr__nfet_01v8 w=100 l=4 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XMX5 VSSTX VDDTXG VSSTX VSSTX sky130_fd_pr__nfet_01v8 w=100 l=4 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XMX6 VSSTX VDDTXG VSSTX VSSTX sky130_fd_pr__nfet_01v8 w=100 l=4 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XMX7 VSSTX VDDTXG VSSTX VSSTX sky130_fd_pr__nfet_01v8 w=100 l=4 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XMX8 VSSTX VDDTXG VSSTX VSSTX sky130_fd_pr__nfet_01v8 w=100 l=4 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XMX9 VSSTX VDDTXG VSSTX VSSTX sky130_fd_pr__nfet_01v8 w=100 l=4 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XMX10 VSSTX VDDTXG VSSTX VSSTX sky130_fd_pr__nfet_01v8 w=100 l=4 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XMX11 VSSTX VDDTXG VSSTX VSSTX sky130_fd_pr__nfet_01v8 w=100 l=4 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XMX12 VSSTX VDDTXG VSSTX VSSTX sky130_fd_pr__nfet_01v8 w=100 l=4 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XMX13 VSSTX VDDTXG VSSTX VSSTX sky130_fd_pr__nfet_01v8 w=100 l=4 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XMX14 VSSTX VDDTXG VSSTX VSSTX sky130_fd_pr__nfet_01v8 w=100 l=4 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XMX15 VSSTX VDDTXG VSSTX VSSTX sky130_fd_pr__nfet_01v8 w=100 l=4 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XMX16 VSSTX VDDTXG VSSTX VSSTX sky130_fd_pr__nfet_01v8 w=100 l=4 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XMX17 VSSTX VDDTXG VSSTX VSSTX sky130_fd_pr__nfet_01v8 w=100 l=4 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XMX18 VSSTX VDDTXG VSSTX VSSTX sky130_fd_pr__nfet_01v8 w=100 l=4 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XMX19 VSSTX VDDTXG VSSTX VSSTX sky130_fd_pr__nfet_01v8 w=100 l=4 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XMX20 VSSTX VDDTXG VSSTX VSSTX sky130_fd_pr__nfet_01v8 w=100 l=4 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5

.ends decap
