* macro core: decoder, array, columns, replica timing and the switch driver
.subckt sram_core A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 RD WR CLK SWON_IN DONE_N Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ VDDDEC VDDCOL VDDCTL VDDARR VSS

XDEC A0 A1 A2 A3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL VDDDEC VSS row_decoder
XARRAY BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL RBL RBLB SWON VDDARR VSS array

XCOL0 BL0 BLB0 PCH_N D0 WEN SAE Q0 VDDCOL VSS column
XCOL1 BL1 BLB1 PCH_N D1 WEN SAE Q1 VDDCOL VSS column
XCOL2 BL2 BLB2 PCH_N D2 WEN SAE Q2 VDDCOL VSS column
XCOL3 BL3 BLB3 PCH_N D3 WEN SAE Q3 VDDCOL VSS column
XCOL4 BL4 BLB4 PCH_N D4 WEN SAE Q4 VDDCOL VSS column
XCOL5 BL5 BLB5 PCH_N D5 WEN SAE Q5 VDDCOL VSS column
XCOL6 BL6 BLB6 PCH_N D6 WEN SAE Q6 VDDCOL VSS column
XCOL7 BL7 BLB7 PCH_N D7 WEN SAE Q7 VDDCOL VSS column
XCOL8 BL8 BLB8 PCH_N D8 WEN SAE Q8 VDDCOL VSS column
XCOL9 BL9 BLB9 PCH_N D9 WEN SAE Q9 VDDCOL VSS column
XCOL10 BL10 BLB10 PCH_N D10 WEN SAE Q10 VDDCOL VSS column
XCOL11 BL11 BLB11 PCH_N D11 WEN SAE Q11 VDDCOL VSS column
XCOL12 BL12 BLB12 PCH_N D12 WEN SAE Q12 VDDCOL VSS column
XCOL13 BL13 BLB13 PCH_N D13 WEN SAE Q13 VDDCOL VSS column
XCOL14 BL14 BLB14 PCH_N D14 WEN SAE Q14 VDDCOL VSS column
XCOL15 BL15 BLB15 PCH_N D15 WEN SAE Q15 VDDCOL VSS column

* replica column precharge
XPCR RBL RBLB PCH_N VDDCOL precharge

XRS RBL RD PCH_N SAE RDET VDDCTL VSS replica_sense
XTC CLK RD WR RDET SAE PCHB WLEN WEN DONE_N VDDCTL VSS timing_ctrl
* precharge held off asleep; on the always-on supply
XPG PCHB SWON PCH_N VDDCTL VSS precharge_gate
XSD SWON_IN SWON VDDCTL VSS sleep_driver

* estimated wire loads across the 17 columns
CSAE SAE VSS 10f
CPCH PCH_N VSS 10f
CWEN WEN VSS 10f
CWLEN WLEN VSS 5f
.ends sram_core
