* sram16x16 top level
* Each group has a supply port of its own, so that a standby deck can read the current of
* each; they are joined here at the macro's VDD pin.
.subckt sram16x16 CLK RST_N CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 SLEEP READY VDD VSS

XSEQ CLK RST_N SLEEP CE WE SWON_IN READY RD_REQ WR_REQ VDD VSS sleep_sequencer
XREG CLK READY RST_N A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 RD_REQ WR_REQ DONE_N AQ0 AQ1 AQ2 AQ3 DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 DQ7 DQ8 DQ9 DQ10 DQ11 DQ12 DQ13 DQ14 DQ15 RD WR GCLK VDD VSS registers
XCORE AQ0 AQ1 AQ2 AQ3 DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 DQ7 DQ8 DQ9 DQ10 DQ11 DQ12 DQ13 DQ14 DQ15 RD WR GCLK SWON_IN DONE_N Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ VDD VDD VDD VDD VSS sram_core
.ends sram16x16
