* MCML buffer, OUTP follows INP

.subckt mcml_stage INP INN OUTP OUTN VBN VBP VDD VSS

* LOADS
XML1 OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6.4 l=0.15 ad=1.856 as=1.856 pd=13.38 ps=13.38  $ triode; twice the bias cell's replica, as is the tail, so the replica still sets the swing
XML2 OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6.4 l=0.15 ad=1.856 as=1.856 pd=13.38 ps=13.38

* PAIR
XMD1 OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ switches fully at 0.4 V swing
XMD2 OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* TAIL
XMT TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58  $ with XMT2 260 uA, which sets the slot with the converter and 8 fF of wiring on each output
XMT2 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ a second device, because one of 12 um stopped the steps bench at its first time step

.ends mcml_stage
