sram16x16 write margin: the designed write pulse against the shortest one that writes

.include $ROOT/build/seq/sleep_sequencer.sp
.include $ROOT/spice/column.sp
.param width=0.5n
.csparam half={vdd/2}

vdd vdd 0 {vdd}

* designed pulse: access register, timing control, predecoder and driver
vclk clk_src 0 pwl(0 0 1n 0 1.1n {vdd} 6n {vdd} 6.1n 0)
rclk clk_src clk 100
xfwr clk vdd done_n 0 0 vdd vdd wr sky130_fd_sc_hd__dfrtp_1
* the register powers up in either state under mismatch, so it is cleared until 0.5 ns
vclear clear 0 pwl(0 1 0.5n 1 0.55n 0)
.model clearsw sw vt=0.5 vh=0.1 ron=10 roff=1e18
sclear done_n 0 clear 0 clearsw
xtc clk 0 wr 0 0 pchb wlen wen done_n vdd 0 timing_ctrl
xpg pchb vdd pch_n vdd 0 precharge_gate
xpd 0 0 wlen p0 p1 p2 p3 vdd 0 predecoder
xwd p0 vdd wla vdd 0 wl_driver
* the other 15 columns of the row
cwla wla 0 15f
xcola bla blba pch_n vdd wen 0 qa vdd 0 column
cbla bla 0 6f
cblba blba 0 6f

xa0 bla blba wla 0 vdd 0 bitcell
xa1 bla blba 0 0 vdd 0 bitcell
xa2 bla blba 0 0 vdd 0 bitcell
xa3 bla blba 0 0 vdd 0 bitcell
xa4 bla blba 0 0 vdd 0 bitcell
xa5 bla blba 0 0 vdd 0 bitcell
xa6 bla blba 0 0 vdd 0 bitcell
xa7 bla blba 0 0 vdd 0 bitcell
xa8 bla blba 0 0 vdd 0 bitcell
xa9 bla blba 0 0 vdd 0 bitcell
xa10 bla blba 0 0 vdd 0 bitcell
xa11 bla blba 0 0 vdd 0 bitcell
xa12 bla blba 0 0 vdd 0 bitcell
xa13 bla blba 0 0 vdd 0 bitcell
xa14 bla blba 0 0 vdd 0 bitcell
xa15 bla blba 0 0 vdd 0 bitcell

* bench pulse of adjustable width into the same driver, drivers and precharge held
vpb pb_src 0 pwl(0 0 1.5n 0 1.55n {vdd} {1.55n+width} {vdd} {1.6n+width} 0)
rpb pb_src pb 100
xwdb pb vdd wlb vdd 0 wl_driver
cwlb wlb 0 15f
vpchb pchb_src 0 pwl(0 0 1n 0 1.1n {vdd})
rpchb pchb_src pchb 100
xcolb blb blbb pchb vdd vdd 0 qb vdd 0 column
cblb blb 0 6f
cblbb blbb 0 6f
xb0 blb blbb wlb 0 vdd 0 bitcell
xb1 blb blbb 0 0 vdd 0 bitcell
xb2 blb blbb 0 0 vdd 0 bitcell
xb3 blb blbb 0 0 vdd 0 bitcell
xb4 blb blbb 0 0 vdd 0 bitcell
xb5 blb blbb 0 0 vdd 0 bitcell
xb6 blb blbb 0 0 vdd 0 bitcell
xb7 blb blbb 0 0 vdd 0 bitcell
xb8 blb blbb 0 0 vdd 0 bitcell
xb9 blb blbb 0 0 vdd 0 bitcell
xb10 blb blbb 0 0 vdd 0 bitcell
xb11 blb blbb 0 0 vdd 0 bitcell
xb12 blb blbb 0 0 vdd 0 bitcell
xb13 blb blbb 0 0 vdd 0 bitcell
xb14 blb blbb 0 0 vdd 0 bitcell
xb15 blb blbb 0 0 vdd 0 bitcell

.ic v(xa0.q)=0 v(xa0.qb)={vdd}
.ic v(xa1.q)=0 v(xa1.qb)={vdd}
.ic v(xa2.q)=0 v(xa2.qb)={vdd}
.ic v(xa3.q)=0 v(xa3.qb)={vdd}
.ic v(xa4.q)=0 v(xa4.qb)={vdd}
.ic v(xa5.q)=0 v(xa5.qb)={vdd}
.ic v(xa6.q)=0 v(xa6.qb)={vdd}
.ic v(xa7.q)=0 v(xa7.qb)={vdd}
.ic v(xa8.q)=0 v(xa8.qb)={vdd}
.ic v(xa9.q)=0 v(xa9.qb)={vdd}
.ic v(xa10.q)=0 v(xa10.qb)={vdd}
.ic v(xa11.q)=0 v(xa11.qb)={vdd}
.ic v(xa12.q)=0 v(xa12.qb)={vdd}
.ic v(xa13.q)=0 v(xa13.qb)={vdd}
.ic v(xa14.q)=0 v(xa14.qb)={vdd}
.ic v(xa15.q)=0 v(xa15.qb)={vdd}
.ic v(xb0.q)=0 v(xb0.qb)={vdd}
.ic v(xb1.q)=0 v(xb1.qb)={vdd}
.ic v(xb2.q)=0 v(xb2.qb)={vdd}
.ic v(xb3.q)=0 v(xb3.qb)={vdd}
.ic v(xb4.q)=0 v(xb4.qb)={vdd}
.ic v(xb5.q)=0 v(xb5.qb)={vdd}
.ic v(xb6.q)=0 v(xb6.qb)={vdd}
.ic v(xb7.q)=0 v(xb7.qb)={vdd}
.ic v(xb8.q)=0 v(xb8.qb)={vdd}
.ic v(xb9.q)=0 v(xb9.qb)={vdd}
.ic v(xb10.q)=0 v(xb10.qb)={vdd}
.ic v(xb11.q)=0 v(xb11.qb)={vdd}
.ic v(xb12.q)=0 v(xb12.qb)={vdd}
.ic v(xb13.q)=0 v(xb13.qb)={vdd}
.ic v(xb14.q)=0 v(xb14.qb)={vdd}
.ic v(xb15.q)=0 v(xb15.qb)={vdd}

.option klu

.control
* shortest pulse that writes, by bisection on the bench pulse
let low = 1e-11
let high = 1e-9
let steps = 0
while steps < 12
  let middle = (low + high) / 2
  alterparam width = $&middle
  reset
  tran 5p 6n 0 20p
  meas tran written_b find v(xb0.q) at=5.9n
  if written_b > half
    let high = middle
  else
    let low = middle
  end
  let steps = steps + 1
end
alterparam width = $&high
reset
tran 5p 6n 0 20p
let shortest = -1
meas tran shortest trig v(wlb) val=$&half rise=1 targ v(wlb) val=$&half fall=1
if shortest < 0
  echo "note: no pulse on the bench wordline"
  quit 1
end
let value = shortest
set shortest = $&value

* designed pulse
tran 5p 6n 0 20p
let designed = -1
meas tran designed trig v(wla) val=$&half rise=1 targ v(wla) val=$&half fall=1
if designed < 0
  echo "note: no designed pulse on the wordline"
  quit 1
end
let written_a = -1
meas tran written_a find v(xa0.q) at=5.9n
if written_a < -0.5
  echo "note: no final state of the written cell"
  quit 1
end
let value = designed
set designed = $&value
let value = written_a
set written_a = $&value

let designed_ns = $designed * 1e9
let shortest_ns = $shortest * 1e9
let margin = $designed / $shortest
echo "write_pulse_ns = $&designed_ns"
echo "write_shortest_ns = $&shortest_ns"
echo "write_pulse_margin = $&margin"
echo "write_designed_q_v = $written_a"
.endc
.end
