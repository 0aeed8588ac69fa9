* a device with a parameter that has no value
.subckt array BL WL VSS
X1 BL WL VSS VSS sky130_fd_pr__nfet_01v8 ad=0.0588 pd 0.7 as=0.09575 ps=0.965 w=0.42 l=0.15
.ends
