* a device without its junction perimeters
.subckt array BL WL VSS
X1 BL WL VSS VSS sky130_fd_pr__nfet_01v8 ad=0.0588 as=0.09575 w=0.42 l=0.15
.ends
