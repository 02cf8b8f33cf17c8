* MCML buffer, OUTP follows INP

.subckt mcml_stage INP INN OUTP OUTN VBN VBP VDD VSS

* LOADS
XML1 OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.93 as=0.93 pd=6.98 ps=6.98  $ triode, 2.5 kohm at vbp 0.1 V in ss 1.62 V -40 C
XML2 OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.93 as=0.93 pd=6.98 ps=6.98

* PAIR
XMD1 OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ switches fully at 0.4 V swing
XMD2 OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TAIL
XMT TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 110 uA, sets the 29 ps slot into the next stage and a converter; one finger, since fingered L = 0.5 devices bin badly

.ends mcml_stage
