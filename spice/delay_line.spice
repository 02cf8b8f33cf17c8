
.subckt delay_line CKP CKN D1P D1N D2P D2N D3P D3N D4P D4N D5P D5N D6P D6N D7P D7N D8P D8N VBN VBP VDD VSS
X1 CKP CKN D1P D1N VBN VBP VDD VSS mcml_stage
X2 D1P D1N D2P D2N VBN VBP VDD VSS mcml_stage
X3 D2P D2N D3P D3N VBN VBP VDD VSS mcml_stage
X4 D3P D3N D4P D4N VBN VBP VDD VSS mcml_stage
X5 D4P D4N D5P D5N VBN VBP VDD VSS mcml_stage
X6 D5P D5N D6P D6N VBN VBP VDD VSS mcml_stage
X7 D6P D6N D7P D7N VBN VBP VDD VSS mcml_stage
X8 D7P D7N D8P D8N VBN VBP VDD VSS mcml_stage

* WIRING
* Estimated wiring of each stage output, from the drawn line of slices.
CW1P D1P VSS 8f
CW1N D1N VSS 8f
CW2P D2P VSS 8f
CW2N D2N VSS 8f
CW3P D3P VSS 8f
CW3N D3N VSS 8f
CW4P D4P VSS 8f
CW4N D4N VSS 8f
CW5P D5P VSS 8f
CW5N D5N VSS 8f
CW6P D6P VSS 8f
CW6N D6N VSS 8f
CW7P D7P VSS 8f
CW7N D7N VSS 8f
CW8P D8P VSS 8f
CW8N D8N VSS 8f

* TERMINATION
* The eighth stage sees the input pair of a stage with no tail, so that it has the load of the others.
XT1 VDD D8P VDD VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XT2 VDD D8N VDD VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends delay_line
