sram16x16 array leakage, awake standby and asleep at the settled source lines

.include $ROOT/spice/array.sp
.include $ROOT/benches/leakage_states.sp
.param vsl_start=0.2

vdd vdd 0 {vdd}
vswin swin 0 {vdd}
* every current out of the array's VSS pin
vss_array array_vss 0 0

xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl rbl rblb swon vdd array_vss array

* column loads: precharge on, as in standby
xpc0 bl0 blb0 0 vdd precharge
xpc1 bl1 blb1 0 vdd precharge
xpc2 bl2 blb2 0 vdd precharge
xpc3 bl3 blb3 0 vdd precharge
xpc4 bl4 blb4 0 vdd precharge
xpc5 bl5 blb5 0 vdd precharge
xpc6 bl6 blb6 0 vdd precharge
xpc7 bl7 blb7 0 vdd precharge
xpc8 bl8 blb8 0 vdd precharge
xpc9 bl9 blb9 0 vdd precharge
xpc10 bl10 blb10 0 vdd precharge
xpc11 bl11 blb11 0 vdd precharge
xpc12 bl12 blb12 0 vdd precharge
xpc13 bl13 blb13 0 vdd precharge
xpc14 bl14 blb14 0 vdd precharge
xpc15 bl15 blb15 0 vdd precharge
xpcr rbl rblb 0 vdd precharge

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
  set $state = $&current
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
let gmin_shift = 100 * abs(i(vss_array) / $asleep - 1)
let awake_pa = $awake * 1e12
let asleep_pa = $asleep * 1e12
echo "awake_pa = $&awake_pa"
echo "asleep_pa = $&asleep_pa"
echo "sl_v = $line"
echo "replica_sl_v = $replica_line"
echo "gmin_shift_pct = $&gmin_shift"
if gmin_shift > 2
  echo "note: the sleeping current moved by more than 2% with gmin, so no ratio is given"
  quit
end
let ratio = $awake / $asleep
echo "sleep_ratio = $&ratio"
.endc
.end
