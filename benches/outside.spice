* Outside world of every whole-circuit bench: package, bias source and antenna port

* PACKAGE
* make package sets these again after this file is read, in copies of the pulse bench.
.param pin_inductance = 0.5n
.param pad_capacitance = 100f

* SUPPLIES, PIN INDUCTANCE AND 0.2 OHM A PIN
VVDD VDD_S 0 {vdd}
LVDD VDD_S VDD_L {pin_inductance}
RVDD VDD_L VDD 0.2
VVSS VSS_S 0 0
LVSS VSS_S VSS_L {pin_inductance}
RVSS VSS_L VSS 0.2
VVDDTX VDDTX_S 0 {vdd}
LVDDTX VDDTX_S VDDTX_L {pin_inductance}
RVDDTX VDDTX_L VDDTX 0.2
VVSSTX VSSTX_S 0 0
LVSSTX VSSTX_S VSSTX_L {pin_inductance}
RVSSTX VSSTX_L VSSTX 0.2

* BIAS CURRENT INTO THE PIN
IIBIAS 0 IBIAS 20u
RIBIAS IBIAS 0 10Meg

* ANTENNA PORT
* VOUT only measures the pin current. The choke has Q = 20 at 4 GHz.
VOUT OUT PAD 0
CPAD PAD 0 {pad_capacitance}
LCHOKE PAD CHOKE 22n
RCHOKE CHOKE MID 27.6
VMID MID 0 {vdd/2}
CAC PAD ANT 10n
RANT ANT 0 50

XDUT CLK POL PD MASK2 MASK1 MASK0 IBIAS OUT VDD VSS VDDTX VSSTX kutpulse

* CONTROL PINS THROUGH 50 OHM
RCLK CLK_S CLK 50
RPOL POL_S POL 50
RPD PD_S PD 50
RMASK2 MASK2_S MASK2 50
RMASK1 MASK1_S MASK1 50
RMASK0 MASK0_S MASK0 50
