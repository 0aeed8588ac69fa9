sram16x16 replica read: bitline split at SAE and SAE width over four reads of one column

.include $ROOT/spice/array.sp
.include $ROOT/build/benches/array_states.sp
.include $ROOT/spice/row_decoder.sp
.include $ROOT/spice/column.sp
.csparam half={vdd/2}

vdd vdd 0 {vdd}

* clock at 100 MHz, four rising edges at 5, 15, 25 and 35 ns
vclk clk_src 0 pwl(0 0 4.9375n 0 5.0625n {vdd} 9.9375n {vdd} 10.0625n 0
+ 14.9375n 0 15.0625n {vdd} 19.9375n {vdd} 20.0625n 0
+ 24.9375n 0 25.0625n {vdd} 29.9375n {vdd} 30.0625n 0
+ 34.9375n 0 35.0625n {vdd} 39.9375n {vdd} 40.0625n 0)
rclk clk_src clk 100

* rows 0, 15, 0, 15: every address bit changes while the clock is low
va a_src 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd})
ra a_src a 100

* access register, set at every edge and cleared by the timing control
xfrd clk vdd done_n 0 0 vdd vdd rd sky130_fd_sc_hd__dfrtp_1
* the register powers up in either state, so it is cleared for the first nanosecond
vclear clear 0 pwl(0 1 1n 1 1.05n 0)
.model clearsw sw vt=0.5 vh=0.1 ron=10 roff=1e18
sclear done_n 0 clear 0 clearsw

* timing control, decoder, replica detector and SAE driver
xtc clk rd 0 rdet sae pchb wlen wen done_n vdd 0 timing_ctrl
xpg pchb vdd pch_n vdd 0 precharge_gate
xdec a a a a wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl vdd 0 row_decoder
xrs rbl rd pch_n sae rdet vdd 0 replica_sense

* estimated wire loads, and the sense amplifiers of the other 15 columns on SAE
csae sae 0 110f
cpch pch_n 0 10f
cwen wen 0 10f
cwlen wlen 0 5f

* the measured column
xcol bl0 blb0 pch_n 0 wen sae q vdd 0 column
cq q 0 10f

* the drawn array, switches on; rows 0 and 15 are read, so each row's switch carries 16 read currents
xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl rbl rblb vdd vdd 0 array

* precharge of the other 15 columns and of the replica column
xpc1 bl1 blb1 pch_n vdd precharge
xpc2 bl2 blb2 pch_n vdd precharge
xpc3 bl3 blb3 pch_n vdd precharge
xpc4 bl4 blb4 pch_n vdd precharge
xpc5 bl5 blb5 pch_n vdd precharge
xpc6 bl6 blb6 pch_n vdd precharge
xpc7 bl7 blb7 pch_n vdd precharge
xpc8 bl8 blb8 pch_n vdd precharge
xpc9 bl9 blb9 pch_n vdd precharge
xpc10 bl10 blb10 pch_n vdd precharge
xpc11 bl11 blb11 pch_n vdd precharge
xpc12 bl12 blb12 pch_n vdd precharge
xpc13 bl13 blb13 pch_n vdd precharge
xpc14 bl14 blb14 pch_n vdd precharge
xpc15 bl15 blb15 pch_n vdd precharge
xpcr rbl rblb pch_n vdd precharge

* checkerboard: row 0 holds 0 and row 15 holds 1 in column 0, so every read flips Q
.param vsl_start=0

.option klu

.control
save clk sae bl0 blb0 q wl0 wl15 xarray.xr0c0_q xarray.xr15c0_q
tran 10p 45n 0 20p

* a read cell of the measured column at its stored state
let stored = -1
let stored = v(xarray.xr15c0_q)[0] - v(xarray.xr0c0_q)[0]
if stored < 1.6 * half
  echo "note: the read cells are missing or did not start at their stored state"
  quit 1
end

* each read: SAE rises within its cycle, then the split at that rise, the SAE pulse and Q
let reads = 4
let smallest_split = 10
let shortest_width = 1
let errors = 0
let read = 1
while read <= reads
  let edge = 5e-9 + (read - 1) * 10e-9
  let sae_on = -1
  meas tran sae_on when v(sae)=$&half rise=$&read
  if sae_on < edge
    echo "note: SAE did not rise in read $&read"
    quit 1
  end
  if sae_on > edge + 5e-9
    echo "note: SAE did not rise in read $&read"
    quit 1
  end
  let sae_off = -1
  meas tran sae_off when v(sae)=$&half fall=$&read
  if sae_off < sae_on
    echo "note: SAE did not fall after read $&read"
    quit 1
  end
  let bl_at = -1
  meas tran bl_at find v(bl0) when v(sae)=$&half rise=$&read
  let blb_at = -1
  meas tran blb_at find v(blb0) when v(sae)=$&half rise=$&read
  if bl_at < 0
    echo "note: no bitline value at SAE in read $&read"
    quit 1
  end
  if blb_at < 0
    echo "note: no bitline value at SAE in read $&read"
    quit 1
  end
  let split = abs(bl_at - blb_at)
  if split < smallest_split
    let smallest_split = split
  end
  let width = sae_off - sae_on
  if width < shortest_width
    let shortest_width = width
  end
  let q_end = -10
  let sample_at = edge + 9e-9
  meas tran q_end find v(q) at=$&sample_at
  if q_end < -1
    echo "note: no Q at the end of read $&read"
    quit 1
  end
  let odd = read - 2 * floor(read / 2)
  if odd > 0.5
    if q_end > half
      let errors = errors + 1
    end
  else
    if q_end < half
      let errors = errors + 1
    end
  end
  let read = read + 1
end

* longest wordline pulse of the two read rows
let wl_width = 0
foreach row 0 15
  let wl_on = -1
  meas tran wl_on when v(wl{$row})=$&half rise=1
  let wl_off = -1
  meas tran wl_off when v(wl{$row})=$&half fall=1
  if wl_off < wl_on
    echo "note: wordline $row did not pulse"
    quit 1
  end
  if wl_off - wl_on > wl_width
    let wl_width = wl_off - wl_on
  end
end

let bl_split_mv = smallest_split * 1e3
let sae_width_ns = shortest_width * 1e9
let wl_width_ns = wl_width * 1e9
echo "reads = $&reads"
echo "read_errors = $&errors"
echo "bl_split_mv = $&bl_split_mv"
echo "sae_width_ns = $&sae_width_ns"
echo "wl_width_ns = $&wl_width_ns"
.endc
.end
