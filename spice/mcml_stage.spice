* MCML buffer, OUTP follows INP

.subckt mcml_stage INP INN OUTP OUTN VBN VBP VDD VSS

* LOADS
XML1 OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18  $ triode; 1.5 times the bias cell's replica, as are the pair and tail, so the replica still sets the swing
XML2 OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18

* PAIR
XMD1 OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ switches fully at 0.4 V swing
XMD2 OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* TAIL
XMT TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58  $ 195 uA, against the drawn wiring of each output; one finger, since fingered L = 0.5 devices bin badly

.ends mcml_stage
