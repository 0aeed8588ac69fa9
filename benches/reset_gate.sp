sram16x16 reset at the edge after a write with an access presented at the reset edge, every written word read back, then a write and a read each presented at the edge that takes SLEEP

.include $ROOT/build/seq/sleep_sequencer.sp
.include $ROOT/spice/array.sp
.include $ROOT/spice/row_decoder.sp
.include $ROOT/spice/column.sp
.include $ROOT/spice/sram_core.sp
.include $ROOT/spice/registers.sp
.include $ROOT/spice/sram16x16.sp
.include $ROOT/build/benches/reset_gate_stim.sp
.include $ROOT/build/benches/march_states.sp
.param vsl_start=0
.csparam t_stop={t_stop}

vdd vdd 0 {vdd}

xdut clk rst_n ce we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 sleep ready vdd 0 sram16x16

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

* The transient starts from these values (uic), the control idle and asleep as in the march. The
* operating point fell to dynamic gmin stepping at some corners, held or not, which cost about 100 s
* of CPU at tt. Reset and wake come before any check.
.ic v(xdut.swon_in)=0 v(xdut.xcore.pch_n)=0 v(xdut.xcore.wen)=0 v(xdut.xcore.sae)=0 v(xdut.xcore.rwl)=0
.ic v(xdut.xcore.wl0)=0 v(xdut.xcore.wl1)=0 v(xdut.xcore.wl2)=0 v(xdut.xcore.wl3)=0 v(xdut.xcore.wl4)=0 v(xdut.xcore.wl5)=0
.ic v(xdut.xcore.wl6)=0 v(xdut.xcore.wl7)=0 v(xdut.xcore.wl8)=0 v(xdut.xcore.wl9)=0 v(xdut.xcore.wl10)=0 v(xdut.xcore.wl11)=0
.ic v(xdut.xcore.wl12)=0 v(xdut.xcore.wl13)=0 v(xdut.xcore.wl14)=0 v(xdut.xcore.wl15)=0

.option klu

.control
save xdut.gclk xdut.rd xdut.wr xdut.rd_req xdut.wr_req q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
tran 20p $&t_stop 0 100p uic
set wr_singlescale
set wr_vecnames
wrdata reset_gate.dat xdut.gclk xdut.rd xdut.wr xdut.rd_req xdut.wr_req q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
.endc
.end
