* one grounded supply a group
vdd_seq vdd_seq 0 {vdd}
vdd_reg vdd_reg 0 {vdd}
vdd_dec vdd_dec 0 {vdd}
vdd_col vdd_col 0 {vdd}
vdd_ctl vdd_ctl 0 {vdd}
vdd_arr vdd_arr 0 {vdd}

* the top cell's instances, each group on its own supply (tests/test_standby.py)
XSEQ CLK RST_N SLEEP CE WE SWON_IN READY RD_REQ WR_REQ VDD_SEQ 0 sleep_sequencer
XREG CLK READY RST_N A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 RD_REQ WR_REQ DONE_N AQ0 AQ1 AQ2 AQ3 DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 DQ7 DQ8 DQ9 DQ10 DQ11 DQ12 DQ13 DQ14 DQ15 RD WR GCLK VDD_REG 0 registers
XCORE AQ0 AQ1 AQ2 AQ3 DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 DQ7 DQ8 DQ9 DQ10 DQ11 DQ12 DQ13 DQ14 DQ15 RD WR GCLK SWON_IN DONE_N Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ VDD_DEC VDD_COL VDD_CTL VDD_ARR 0 sram_core

* output loads, a register input and 8 fF of wire each
cq0 q0 0 10f
cq1 q1 0 10f
cq2 q2 0 10f
cq3 q3 0 10f
cq4 q4 0 10f
cq5 q5 0 10f
cq6 q6 0 10f
cq7 q7 0 10f
cq8 q8 0 10f
cq9 q9 0 10f
cq10 q10 0 10f
cq11 q11 0 10f
cq12 q12 0 10f
cq13 q13 0 10f
cq14 q14 0 10f
cq15 q15 0 10f
cready ready 0 5f

* source-line preset, each line to the level it has at the sleeping operating point
* The sampling switch holds each line's level on a capacitor from the first solution on, and the
* preset switch later drives the line to it. A line that is not a net of the array is pulled to VDD
* by the 1e15 ohm, so the deck refuses it. The buffer avoids an alter in a paused transient, which
* lost the clock's breakpoints (failure note standby_paused_alter_breakpoints).
vpctl pctl 0 pwl(0 0 {t_preset_on} 0 {t_preset_on+50p} 1 {t_preset_off} 1 {t_preset_off+50p} 0)
vpsample psample 0 pwl(0 1 1p 1 1.05p 0)
.model preset sw vt=0.5 vh=0.1 ron=200 roff=1e18
vhold vhold 0 {vdd}
ssample_sl0 held_sl0 xcore.xarray.sl0 psample 0 preset
chold_sl0 held_sl0 0 1p
rhold_sl0 held_sl0 vhold 1e15
epre_sl0 pre_sl0 0 held_sl0 0 1
spre_sl0 xcore.xarray.sl0 pre_sl0 pctl 0 preset
ssample_sl1 held_sl1 xcore.xarray.sl1 psample 0 preset
chold_sl1 held_sl1 0 1p
rhold_sl1 held_sl1 vhold 1e15
epre_sl1 pre_sl1 0 held_sl1 0 1
spre_sl1 xcore.xarray.sl1 pre_sl1 pctl 0 preset
ssample_sl2 held_sl2 xcore.xarray.sl2 psample 0 preset
chold_sl2 held_sl2 0 1p
rhold_sl2 held_sl2 vhold 1e15
epre_sl2 pre_sl2 0 held_sl2 0 1
spre_sl2 xcore.xarray.sl2 pre_sl2 pctl 0 preset
ssample_sl3 held_sl3 xcore.xarray.sl3 psample 0 preset
chold_sl3 held_sl3 0 1p
rhold_sl3 held_sl3 vhold 1e15
epre_sl3 pre_sl3 0 held_sl3 0 1
spre_sl3 xcore.xarray.sl3 pre_sl3 pctl 0 preset
ssample_sl4 held_sl4 xcore.xarray.sl4 psample 0 preset
chold_sl4 held_sl4 0 1p
rhold_sl4 held_sl4 vhold 1e15
epre_sl4 pre_sl4 0 held_sl4 0 1
spre_sl4 xcore.xarray.sl4 pre_sl4 pctl 0 preset
ssample_sl5 held_sl5 xcore.xarray.sl5 psample 0 preset
chold_sl5 held_sl5 0 1p
rhold_sl5 held_sl5 vhold 1e15
epre_sl5 pre_sl5 0 held_sl5 0 1
spre_sl5 xcore.xarray.sl5 pre_sl5 pctl 0 preset
ssample_sl6 held_sl6 xcore.xarray.sl6 psample 0 preset
chold_sl6 held_sl6 0 1p
rhold_sl6 held_sl6 vhold 1e15
epre_sl6 pre_sl6 0 held_sl6 0 1
spre_sl6 xcore.xarray.sl6 pre_sl6 pctl 0 preset
ssample_sl7 held_sl7 xcore.xarray.sl7 psample 0 preset
chold_sl7 held_sl7 0 1p
rhold_sl7 held_sl7 vhold 1e15
epre_sl7 pre_sl7 0 held_sl7 0 1
spre_sl7 xcore.xarray.sl7 pre_sl7 pctl 0 preset
ssample_sl8 held_sl8 xcore.xarray.sl8 psample 0 preset
chold_sl8 held_sl8 0 1p
rhold_sl8 held_sl8 vhold 1e15
epre_sl8 pre_sl8 0 held_sl8 0 1
spre_sl8 xcore.xarray.sl8 pre_sl8 pctl 0 preset
ssample_sl9 held_sl9 xcore.xarray.sl9 psample 0 preset
chold_sl9 held_sl9 0 1p
rhold_sl9 held_sl9 vhold 1e15
epre_sl9 pre_sl9 0 held_sl9 0 1
spre_sl9 xcore.xarray.sl9 pre_sl9 pctl 0 preset
ssample_sl10 held_sl10 xcore.xarray.sl10 psample 0 preset
chold_sl10 held_sl10 0 1p
rhold_sl10 held_sl10 vhold 1e15
epre_sl10 pre_sl10 0 held_sl10 0 1
spre_sl10 xcore.xarray.sl10 pre_sl10 pctl 0 preset
ssample_sl11 held_sl11 xcore.xarray.sl11 psample 0 preset
chold_sl11 held_sl11 0 1p
rhold_sl11 held_sl11 vhold 1e15
epre_sl11 pre_sl11 0 held_sl11 0 1
spre_sl11 xcore.xarray.sl11 pre_sl11 pctl 0 preset
ssample_sl12 held_sl12 xcore.xarray.sl12 psample 0 preset
chold_sl12 held_sl12 0 1p
rhold_sl12 held_sl12 vhold 1e15
epre_sl12 pre_sl12 0 held_sl12 0 1
spre_sl12 xcore.xarray.sl12 pre_sl12 pctl 0 preset
ssample_sl13 held_sl13 xcore.xarray.sl13 psample 0 preset
chold_sl13 held_sl13 0 1p
rhold_sl13 held_sl13 vhold 1e15
epre_sl13 pre_sl13 0 held_sl13 0 1
spre_sl13 xcore.xarray.sl13 pre_sl13 pctl 0 preset
ssample_sl14 held_sl14 xcore.xarray.sl14 psample 0 preset
chold_sl14 held_sl14 0 1p
rhold_sl14 held_sl14 vhold 1e15
epre_sl14 pre_sl14 0 held_sl14 0 1
spre_sl14 xcore.xarray.sl14 pre_sl14 pctl 0 preset
ssample_sl15 held_sl15 xcore.xarray.sl15 psample 0 preset
chold_sl15 held_sl15 0 1p
rhold_sl15 held_sl15 vhold 1e15
epre_sl15 pre_sl15 0 held_sl15 0 1
spre_sl15 xcore.xarray.sl15 pre_sl15 pctl 0 preset
ssample_rsl held_rsl xcore.xarray.rsl psample 0 preset
chold_rsl held_rsl 0 1p
rhold_rsl held_rsl vhold 1e15
epre_rsl pre_rsl 0 held_rsl 0 1
spre_rsl xcore.xarray.rsl pre_rsl pctl 0 preset

* bitline preset asleep, every pair to VDD once the precharge is off and the clock has stopped
* PCH_N rising at sleep entry lifts the floating pairs above VDD, and they fall back only through
* the precharge devices' off current: at fs_hot and 85 C every pair was still 9 mV above VDD 259 ns
* later, and the column's supply read -7.05 nA in the asleep window (failure note on the pairs). Floating, the pairs settle
* within a few mV of VDD, where that same off current holds them (leakage bench).
vpblctl pblctl 0 pwl(0 0 {t_preset_off+5n} 0 {t_preset_off+5.05n} 1 {t_preset_off+7n} 1 {t_preset_off+7.05n} 0)
vpre_bl pre_bl 0 {vdd}
spre_bl0 xcore.bl0 pre_bl pblctl 0 preset
spre_blb0 xcore.blb0 pre_bl pblctl 0 preset
spre_bl1 xcore.bl1 pre_bl pblctl 0 preset
spre_blb1 xcore.blb1 pre_bl pblctl 0 preset
spre_bl2 xcore.bl2 pre_bl pblctl 0 preset
spre_blb2 xcore.blb2 pre_bl pblctl 0 preset
spre_bl3 xcore.bl3 pre_bl pblctl 0 preset
spre_blb3 xcore.blb3 pre_bl pblctl 0 preset
spre_bl4 xcore.bl4 pre_bl pblctl 0 preset
spre_blb4 xcore.blb4 pre_bl pblctl 0 preset
spre_bl5 xcore.bl5 pre_bl pblctl 0 preset
spre_blb5 xcore.blb5 pre_bl pblctl 0 preset
spre_bl6 xcore.bl6 pre_bl pblctl 0 preset
spre_blb6 xcore.blb6 pre_bl pblctl 0 preset
spre_bl7 xcore.bl7 pre_bl pblctl 0 preset
spre_blb7 xcore.blb7 pre_bl pblctl 0 preset
spre_bl8 xcore.bl8 pre_bl pblctl 0 preset
spre_blb8 xcore.blb8 pre_bl pblctl 0 preset
spre_bl9 xcore.bl9 pre_bl pblctl 0 preset
spre_blb9 xcore.blb9 pre_bl pblctl 0 preset
spre_bl10 xcore.bl10 pre_bl pblctl 0 preset
spre_blb10 xcore.blb10 pre_bl pblctl 0 preset
spre_bl11 xcore.bl11 pre_bl pblctl 0 preset
spre_blb11 xcore.blb11 pre_bl pblctl 0 preset
spre_bl12 xcore.bl12 pre_bl pblctl 0 preset
spre_blb12 xcore.blb12 pre_bl pblctl 0 preset
spre_bl13 xcore.bl13 pre_bl pblctl 0 preset
spre_blb13 xcore.blb13 pre_bl pblctl 0 preset
spre_bl14 xcore.bl14 pre_bl pblctl 0 preset
spre_blb14 xcore.blb14 pre_bl pblctl 0 preset
spre_bl15 xcore.bl15 pre_bl pblctl 0 preset
spre_blb15 xcore.blb15 pre_bl pblctl 0 preset
spre_rbl xcore.rbl pre_bl pblctl 0 preset
spre_rblb xcore.rblb pre_bl pblctl 0 preset

* The control state is unknown at the first solution, so the macro is held idle and asleep there:
* switches open, wordlines low, precharge on, write drivers and sense amplifiers off.
.ic v(swon_in)=0 v(xcore.pch_n)=0 v(xcore.wen)=0 v(xcore.sae)=0 v(xcore.rwl)=0
.ic v(xcore.wl0)=0 v(xcore.wl1)=0 v(xcore.wl2)=0 v(xcore.wl3)=0 v(xcore.wl4)=0 v(xcore.wl5)=0
.ic v(xcore.wl6)=0 v(xcore.wl7)=0 v(xcore.wl8)=0 v(xcore.wl9)=0 v(xcore.wl10)=0 v(xcore.wl11)=0
.ic v(xcore.wl12)=0 v(xcore.wl13)=0 v(xcore.wl14)=0 v(xcore.wl15)=0
