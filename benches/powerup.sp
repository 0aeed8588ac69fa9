sram16x16 power-up with both access registers set, then the reset schedule

.include $ROOT/build/seq/sleep_sequencer.sp
.include $ROOT/spice/array.sp
.include $ROOT/spice/row_decoder.sp
.include $ROOT/spice/column.sp
.include $ROOT/spice/sram_core.sp
.include $ROOT/spice/registers.sp
.include $ROOT/spice/sram16x16.sp
.include $ROOT/build/benches/reset_stim.sp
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


* both access registers powered up set: slave latch holding Q high, master agreeing
.ic v(xdut.xreg.xfrd.a_1108_47#)={vdd} v(xdut.xreg.xfrd.a_1283_21#)=0 v(xdut.xreg.xfrd.a_761_289#)={vdd} v(xdut.xreg.xfrd.a_543_47#)=0
.ic v(xdut.xreg.xfwr.a_1108_47#)={vdd} v(xdut.xreg.xfwr.a_1283_21#)=0 v(xdut.xreg.xfwr.a_761_289#)={vdd} v(xdut.xreg.xfwr.a_543_47#)=0

.option klu

.control
save vdd#branch xdut.rd xdut.wr xdut.done_n xdut.xcore.wlen xdut.xcore.wen clk q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
tran 20p $&t_stop 0 100p

* register state and access controls before the first clock edge
meas tran rd_start_v find v(xdut.rd) at=20p
meas tran wr_start_v find v(xdut.wr) at=20p
meas tran rd_before_edge_v find v(xdut.rd) at=4.9n
meas tran wr_before_edge_v find v(xdut.wr) at=4.9n
meas tran done_n_min_v min v(xdut.done_n) from=0 to=4.9n
meas tran wlen_max_v max v(xdut.xcore.wlen) from=0 to=4.9n
meas tran wen_max_v max v(xdut.xcore.wen) from=0 to=4.9n
meas tran supply avg i(vdd) from=1n to=4.9n
let powerup_supply_ua = -supply * 1e6
echo "powerup_supply_ua = $&powerup_supply_ua"

set wr_singlescale
set wr_vecnames
wrdata reset.dat clk q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
.endc
.end
