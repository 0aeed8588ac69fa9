* one access device from a storage node at 1 to its bitline, beside the source line of model_line.spice
.subckt array BL0 WL0 VDD VSS SWON
X1 BL0 WL0 xr0c0_qb VSS sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0 ps=0 w=0.5 l=0.15
X2 VDD WL0 sl0 VSS sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0 ps=0 w=0.5 l=0.15
X3 sl0 SWON VSS VSS sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0 ps=0 w=1 l=0.18
.ends
