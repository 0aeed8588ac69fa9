* a cell's worth of drawn devices, with a continuation line
.subckt other A B
X9 A B A B sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=1
.ends
.subckt array BL WL VDD VSS sl0
X1 xr0c0_q xr0c0_qb sl0 VSS sky130_fd_pr__nfet_01v8 ad=0.09575 pd=0.965 as=0.21875 ps=2.15 w=0.64 l=0.15
X2 BL WL xr0c0_q VSS sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7
+ as=0.09575 ps=0.965 w=0.42 l=0.15
X3 xr0c0_q xr0c0_qb VDD VDD sky130_fd_pr__pfet_01v8_hvt ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.65
C1 BL VSS 1f
.ends
