* input and access registers, kit flip-flops on a supply of their own
.subckt registers CLK A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 RD_REQ WR_REQ DONE_N AQ0 AQ1 AQ2 AQ3 DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 DQ7 DQ8 DQ9 DQ10 DQ11 DQ12 DQ13 DQ14 DQ15 RD WR VDD VSS

XFA0 CLK A0 VSS VSS VDD VDD AQ0 sky130_fd_sc_hd__dfxtp_1
XFA1 CLK A1 VSS VSS VDD VDD AQ1 sky130_fd_sc_hd__dfxtp_1
XFA2 CLK A2 VSS VSS VDD VDD AQ2 sky130_fd_sc_hd__dfxtp_1
XFA3 CLK A3 VSS VSS VDD VDD AQ3 sky130_fd_sc_hd__dfxtp_1
XFD0 CLK D0 VSS VSS VDD VDD DQ0 sky130_fd_sc_hd__dfxtp_1
XFD1 CLK D1 VSS VSS VDD VDD DQ1 sky130_fd_sc_hd__dfxtp_1
XFD2 CLK D2 VSS VSS VDD VDD DQ2 sky130_fd_sc_hd__dfxtp_1
XFD3 CLK D3 VSS VSS VDD VDD DQ3 sky130_fd_sc_hd__dfxtp_1
XFD4 CLK D4 VSS VSS VDD VDD DQ4 sky130_fd_sc_hd__dfxtp_1
XFD5 CLK D5 VSS VSS VDD VDD DQ5 sky130_fd_sc_hd__dfxtp_1
XFD6 CLK D6 VSS VSS VDD VDD DQ6 sky130_fd_sc_hd__dfxtp_1
XFD7 CLK D7 VSS VSS VDD VDD DQ7 sky130_fd_sc_hd__dfxtp_1
XFD8 CLK D8 VSS VSS VDD VDD DQ8 sky130_fd_sc_hd__dfxtp_1
XFD9 CLK D9 VSS VSS VDD VDD DQ9 sky130_fd_sc_hd__dfxtp_1
XFD10 CLK D10 VSS VSS VDD VDD DQ10 sky130_fd_sc_hd__dfxtp_1
XFD11 CLK D11 VSS VSS VDD VDD DQ11 sky130_fd_sc_hd__dfxtp_1
XFD12 CLK D12 VSS VSS VDD VDD DQ12 sky130_fd_sc_hd__dfxtp_1
XFD13 CLK D13 VSS VSS VDD VDD DQ13 sky130_fd_sc_hd__dfxtp_1
XFD14 CLK D14 VSS VSS VDD VDD DQ14 sky130_fd_sc_hd__dfxtp_1
XFD15 CLK D15 VSS VSS VDD VDD DQ15 sky130_fd_sc_hd__dfxtp_1

* access registers, cleared by the timing control once the access is done
XFRD CLK RD_REQ DONE_N VSS VSS VDD VDD RD sky130_fd_sc_hd__dfrtp_1
XFWR CLK WR_REQ DONE_N VSS VSS VDD VDD WR sky130_fd_sc_hd__dfrtp_1
.ends registers
