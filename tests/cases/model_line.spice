* one source line: an off device from VDD into it, one switch finger out of it
.subckt array VDD VSS SWON WL0
X1 VDD WL0 sl0 VSS sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0 ps=0 w=0.5 l=0.15
X2 sl0 SWON VSS VSS sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0 ps=0 w=1 l=0.18
.ends
