* input and access registers, kit flip-flops on a supply of their own
.subckt registers CLK READY RST_N A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 RD_REQ WR_REQ DONE_N AQ0 AQ1 AQ2 AQ3 DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 DQ7 DQ8 DQ9 DQ10 DQ11 DQ12 DQ13 DQ14 DQ15 RD WR GCLK VDD VSS

* clock gate, open while READY is high or during reset
* The gate's delay adds to the read access, so the kit's strongest size drives the 22 flops and
* the timing control.
* SCE runs the clock through reset: READY is low there, and an access register that powered
* up set is cleared only by a clock edge or by DONE_N while GCLK is high.
XRSTINV RST_N VSS VSS VDD VDD RESET sky130_fd_sc_hd__inv_1
XCG CLK READY RESET VSS VSS VDD VDD GCLK sky130_fd_sc_hd__sdlclkp_4

XFA0 GCLK A0 VSS VSS VDD VDD AQ0 sky130_fd_sc_hd__dfxtp_1
XFA1 GCLK A1 VSS VSS VDD VDD AQ1 sky130_fd_sc_hd__dfxtp_1
XFA2 GCLK A2 VSS VSS VDD VDD AQ2 sky130_fd_sc_hd__dfxtp_1
XFA3 GCLK A3 VSS VSS VDD VDD AQ3 sky130_fd_sc_hd__dfxtp_1
XFD0 GCLK D0 VSS VSS VDD VDD DQ0 sky130_fd_sc_hd__dfxtp_1
XFD1 GCLK D1 VSS VSS VDD VDD DQ1 sky130_fd_sc_hd__dfxtp_1
XFD2 GCLK D2 VSS VSS VDD VDD DQ2 sky130_fd_sc_hd__dfxtp_1
XFD3 GCLK D3 VSS VSS VDD VDD DQ3 sky130_fd_sc_hd__dfxtp_1
XFD4 GCLK D4 VSS VSS VDD VDD DQ4 sky130_fd_sc_hd__dfxtp_1
XFD5 GCLK D5 VSS VSS VDD VDD DQ5 sky130_fd_sc_hd__dfxtp_1
XFD6 GCLK D6 VSS VSS VDD VDD DQ6 sky130_fd_sc_hd__dfxtp_1
XFD7 GCLK D7 VSS VSS VDD VDD DQ7 sky130_fd_sc_hd__dfxtp_1
XFD8 GCLK D8 VSS VSS VDD VDD DQ8 sky130_fd_sc_hd__dfxtp_1
XFD9 GCLK D9 VSS VSS VDD VDD DQ9 sky130_fd_sc_hd__dfxtp_1
XFD10 GCLK D10 VSS VSS VDD VDD DQ10 sky130_fd_sc_hd__dfxtp_1
XFD11 GCLK D11 VSS VSS VDD VDD DQ11 sky130_fd_sc_hd__dfxtp_1
XFD12 GCLK D12 VSS VSS VDD VDD DQ12 sky130_fd_sc_hd__dfxtp_1
XFD13 GCLK D13 VSS VSS VDD VDD DQ13 sky130_fd_sc_hd__dfxtp_1
XFD14 GCLK D14 VSS VSS VDD VDD DQ14 sky130_fd_sc_hd__dfxtp_1
XFD15 GCLK D15 VSS VSS VDD VDD DQ15 sky130_fd_sc_hd__dfxtp_1

* access registers, cleared by the timing control once the access is done
XFRD GCLK RD_REQ DONE_N VSS VSS VDD VDD RD sky130_fd_sc_hd__dfrtp_1
XFWR GCLK WR_REQ DONE_N VSS VSS VDD VDD WR sky130_fd_sc_hd__dfrtp_1
.ends registers
