sram16x16 array leakage, awake standby and asleep at the settled source lines and bitlines

.include $ROOT/spice/array.sp
.include $ROOT/build/benches/leakage_states.sp
.param vsl_start=0.2

vdd vdd 0 {vdd}
vswin swin 0 {vdd}
* every current out of the array's VSS pin
vss_array array_vss 0 0

xarray abl0 abl1 abl2 abl3 abl4 abl5 abl6 abl7 abl8 abl9 abl10 abl11 abl12 abl13 abl14 abl15 ablb0 ablb1 ablb2 ablb3 ablb4 ablb5 ablb6 ablb7 ablb8 ablb9 ablb10 ablb11 ablb12 ablb13 ablb14 ablb15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl arbl arblb swon vdd array_vss array

* every current out of the array through its bitlines
vout_bl0 abl0 bl0 0
vout_bl1 abl1 bl1 0
vout_bl2 abl2 bl2 0
vout_bl3 abl3 bl3 0
vout_bl4 abl4 bl4 0
vout_bl5 abl5 bl5 0
vout_bl6 abl6 bl6 0
vout_bl7 abl7 bl7 0
vout_bl8 abl8 bl8 0
vout_bl9 abl9 bl9 0
vout_bl10 abl10 bl10 0
vout_bl11 abl11 bl11 0
vout_bl12 abl12 bl12 0
vout_bl13 abl13 bl13 0
vout_bl14 abl14 bl14 0
vout_bl15 abl15 bl15 0
vout_blb0 ablb0 blb0 0
vout_blb1 ablb1 blb1 0
vout_blb2 ablb2 blb2 0
vout_blb3 ablb3 blb3 0
vout_blb4 ablb4 blb4 0
vout_blb5 ablb5 blb5 0
vout_blb6 ablb6 blb6 0
vout_blb7 ablb7 blb7 0
vout_blb8 ablb8 blb8 0
vout_blb9 ablb9 blb9 0
vout_blb10 ablb10 blb10 0
vout_blb11 ablb11 blb11 0
vout_blb12 ablb12 blb12 0
vout_blb13 ablb13 blb13 0
vout_blb14 ablb14 blb14 0
vout_blb15 ablb15 blb15 0
vout_rbl arbl rbl 0
vout_rblb arblb rblb 0

* column loads: precharge on awake, held off asleep by its gate
xpc0 bl0 blb0 pch_n vdd precharge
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

* decoder loads: every wordline driven low
xwl0 0 0 wl0 vdd 0 wl_driver
xwl1 0 0 wl1 vdd 0 wl_driver
xwl2 0 0 wl2 vdd 0 wl_driver
xwl3 0 0 wl3 vdd 0 wl_driver
xwl4 0 0 wl4 vdd 0 wl_driver
xwl5 0 0 wl5 vdd 0 wl_driver
xwl6 0 0 wl6 vdd 0 wl_driver
xwl7 0 0 wl7 vdd 0 wl_driver
xwl8 0 0 wl8 vdd 0 wl_driver
xwl9 0 0 wl9 vdd 0 wl_driver
xwl10 0 0 wl10 vdd 0 wl_driver
xwl11 0 0 wl11 vdd 0 wl_driver
xwl12 0 0 wl12 vdd 0 wl_driver
xwl13 0 0 wl13 vdd 0 wl_driver
xwl14 0 0 wl14 vdd 0 wl_driver
xwl15 0 0 wl15 vdd 0 wl_driver
xwlr 0 0 rwl vdd 0 wl_driver

xsd swin swon vdd 0 sleep_driver
xpg vdd swon pch_n vdd 0 precharge_gate

.option klu

.control
* awake standby, then asleep at the settled lines, each solved first at a large gmin and then at 1e-16
foreach state awake asleep
  strcmp sleeping $state asleep
  if $sleeping = 0
    alter vswin dc=0
  end
  option gmin=1e-12
  op
  option gmin=1e-16
  op
  let worst = 10
  foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let found = 0
    let found = length(v(xarray.sl{$row}))
    if found < 1
      echo "note: the source line sl$row is not a net of the array"
      quit
    end
    let line = v(xarray.sl{$row})
    foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let found = 0
      let found = length(v(xarray.xr{$row}c{$column}_q)) + length(v(xarray.xr{$row}c{$column}_qb))
      if found < 2
        echo "note: a storage node of cell xr{$row}c{$column} is not a net of the array"
        quit
      end
      let margin = abs(v(xarray.xr{$row}c{$column}_q) - v(xarray.xr{$row}c{$column}_qb)) - 0.8 * (v(vdd) - line)
      if margin < worst
        let worst = margin
      end
    end
  end
  if worst < 0
    echo "note: a cell sits within 20% of its trip point at the $state operating point"
    quit
  end
  let current = i(vss_array)
  let leaving = 0
  let lowest = 10
  foreach bitline bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 rbl rblb
    let leaving = leaving + (abs(i(vout_$bitline)) + i(vout_$bitline)) / 2
    if v(a$bitline) < lowest
      let lowest = v(a$bitline)
    end
  end
  let current = current + leaving
  set $state = $&current
  set bitline_leaving = $&leaving
  set bitline_lowest = $&lowest
end

let found = 0
let found = length(v(xarray.rsl))
if found < 1
  echo "note: the replica source line rsl is not a net of the array"
  quit
end
let value = v(xarray.sl0)
set line = $&value
let value = v(xarray.rsl)
set replica_line = $&value

* the same sleeping state at a tenth of the gmin
option gmin=1e-17
op
let current = i(vss_array)
foreach bitline bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 rbl rblb
  let current = current + (abs(i(vout_$bitline)) + i(vout_$bitline)) / 2
end
let gmin_shift = 100 * abs(current / $asleep - 1)
let awake_pa = $awake * 1e12
let asleep_pa = $asleep * 1e12
echo "awake_pa = $&awake_pa"
echo "asleep_pa = $&asleep_pa"
echo "sl_v = $line"
echo "replica_sl_v = $replica_line"
* the asleep state was the last one measured
let leaving_pa = $bitline_leaving * 1e12
echo "asleep_bitline_out_pa = $&leaving_pa"
echo "asleep_bitline_min_v = $bitline_lowest"
echo "gmin_shift_pct = $&gmin_shift"
if gmin_shift > 2
  echo "note: the sleeping current moved by more than 2% with gmin, so no ratio is given"
  quit
end
let ratio = $awake / $asleep
echo "sleep_ratio = $&ratio"
.endc
.end
