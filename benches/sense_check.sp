sram16x16 sense path with the real timing control: SAE width and Q for a 45 mV split

.include $ROOT/build/seq/sleep_sequencer.sp
.include $ROOT/spice/column.sp
.param dv=45m
.param split_cm=0.1
.csparam half={vdd/2}

vdd vdd 0 {vdd}

* a read: access register, timing control, replica detector and SAE latch
vclk clk_src 0 pwl(0 0 1n 0 1.1n {vdd} 6n {vdd} 6.1n 0)
rclk clk_src clk 100
xfrd clk vdd done_n 0 0 vdd vdd rd sky130_fd_sc_hd__dfrtp_1
xtc clk rd 0 rdet sae pchb wlen wen done_n vdd 0 timing_ctrl
xpg pchb vdd pch_n vdd 0 precharge_gate
vrbl rbl_src 0 pwl(0 {vdd} 2.4n {vdd} 2.6n 0)
rrbl rbl_src rbl 100
xrs rbl rd pch_n sae rdet vdd 0 replica_sense
csae sae 0 110f
cpch pch_n 0 60f

* one column with its idle cells, the split applied through 1 kohm
xcol bl blb pch_n 0 0 sae q vdd 0 column
xc0 bl blb 0 0 vdd 0 bitcell
xc1 bl blb 0 0 vdd 0 bitcell
xc2 bl blb 0 0 vdd 0 bitcell
xc3 bl blb 0 0 vdd 0 bitcell
xc4 bl blb 0 0 vdd 0 bitcell
xc5 bl blb 0 0 vdd 0 bitcell
xc6 bl blb 0 0 vdd 0 bitcell
xc7 bl blb 0 0 vdd 0 bitcell
cbl bl 0 9f
cblb blb 0 9f
cq q 0 10f

* idle cells in alternating states; left to the operating point, they sit at their trip point at ff
.ic v(xc0.q)=0 v(xc0.qb)={vdd} v(xc1.q)={vdd} v(xc1.qb)=0
.ic v(xc2.q)=0 v(xc2.qb)={vdd} v(xc3.q)={vdd} v(xc3.qb)=0
.ic v(xc4.q)=0 v(xc4.qb)={vdd} v(xc5.q)={vdd} v(xc5.qb)=0
.ic v(xc6.q)=0 v(xc6.qb)={vdd} v(xc7.q)={vdd} v(xc7.qb)=0

vbl bl_src 0 pwl(0 {vdd} 2n {vdd} 2.1n {vdd-split_cm+dv/2})
rbl bl_src bl 1k
vblb blb_src 0 pwl(0 {vdd} 2n {vdd} 2.1n {vdd-split_cm-dv/2})
rblb blb_src blb 1k

.option klu

.control
tran 5p 8n 0 20p
meas tran width trig v(sae) val=$&half rise=1 targ v(sae) val=$&half fall=1
meas tran high find v(q) at=7.9n
let value = width * 1e9
set width = $&value
let value = high
set high = $&value

alterparam dv = -45m
reset
tran 5p 8n 0 20p
meas tran low find v(q) at=7.9n
echo "sae_width_ns = $width"
echo "q_for_plus_45mv_v = $high"
echo "q_for_minus_45mv_v = $&low"
.endc
.end
