* row decoder: two predecoders, 16 wordline drivers and the replica wordline
.subckt row_decoder A0 A1 A2 A3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11
+ WL12 WL13 WL14 WL15 RWL VDD VSS

* low pair gated by the wordline enable
XPL A0 A1 WLEN PL0 PL1 PL2 PL3 VDD VSS predecoder
XPH A2 A3 VDD PH0 PH1 PH2 PH3 VDD VSS predecoder

XW0 PL0 PH0 WL0 VDD VSS wl_driver
XW1 PL1 PH0 WL1 VDD VSS wl_driver
XW2 PL2 PH0 WL2 VDD VSS wl_driver
XW3 PL3 PH0 WL3 VDD VSS wl_driver
XW4 PL0 PH1 WL4 VDD VSS wl_driver
XW5 PL1 PH1 WL5 VDD VSS wl_driver
XW6 PL2 PH1 WL6 VDD VSS wl_driver
XW7 PL3 PH1 WL7 VDD VSS wl_driver
XW8 PL0 PH2 WL8 VDD VSS wl_driver
XW9 PL1 PH2 WL9 VDD VSS wl_driver
XW10 PL2 PH2 WL10 VDD VSS wl_driver
XW11 PL3 PH2 WL11 VDD VSS wl_driver
XW12 PL0 PH3 WL12 VDD VSS wl_driver
XW13 PL1 PH3 WL13 VDD VSS wl_driver
XW14 PL2 PH3 WL14 VDD VSS wl_driver
XW15 PL3 PH3 WL15 VDD VSS wl_driver

* replica wordline through the same two stages as a real one
XPR VSS VSS WLEN PR0 PR1 PR2 PR3 VDD VSS predecoder
XWR PR0 VDD RWL VDD VSS wl_driver
.ends row_decoder
