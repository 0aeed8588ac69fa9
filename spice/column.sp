* one column: precharge, write driver, sense amplifier and output latch
.subckt column BL BLB PCH_N D WEN SAE Q VDD VSS
XPC BL BLB PCH_N VDD precharge
XWD BL BLB D WEN VDD VSS write_driver
XSA BL BLB SAE X XB VDD VSS sense_amp
XOL X XB SAE Q VDD VSS dout_latch
.ends column
