* an off pull-up into a source line, which the switch holds at VSS when awake
.subckt array VDD VSS SWON
X1 sl0 VDD VDD VDD sky130_fd_pr__pfet_01v8_hvt ad=0 pd=0 as=0 ps=0 w=0.42 l=0.65
X2 VSS SWON sl0 VSS sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0 ps=0 w=1 l=0.18
.ends
