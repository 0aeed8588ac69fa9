sram16x16 standby: supply current of each group, clock stopped awake and asleep

.include $ROOT/build/seq/sleep_sequencer.sp
.include $ROOT/spice/array.sp
.include $ROOT/spice/row_decoder.sp
.include $ROOT/spice/column.sp
.include $ROOT/spice/sram_core.sp
.include $ROOT/spice/registers.sp
.include $ROOT/build/benches/standby_stim.sp
.include $ROOT/build/benches/standby_states.sp
.include $ROOT/benches/standby_macro.sp
.param vsl_start=0.2
.param device_listing=0
.csparam device_listing={device_listing}
.csparam supply={vdd}
.csparam t_stop={t_stop}
.csparam t_awake_from={t_awake_from}
.csparam t_awake_to={t_awake_to}
.csparam t_awake_half_from={t_awake_half_from}
.csparam t_awake_half_to={t_awake_half_to}
.csparam t_asleep_from={t_asleep_from}
.csparam t_asleep_to={t_asleep_to}
.csparam t_asleep_half_from={t_asleep_half_from}
.csparam t_asleep_half_to={t_asleep_half_to}

* window edges as breakpoints, so that the long steps of a stopped clock land on them
vwindows windows 0 pwl(0 0 {t_awake_half_from} 0 {t_awake_half_to} 0 {t_awake_from} 0 {t_awake_to} 0
+ {t_asleep_half_from} 0 {t_asleep_half_to} 0 {t_asleep_from} 0 {t_asleep_to} 0)
rwindows windows 0 1k

.option klu

.control
* the sleeping operating point is the transient's first point, every cell's high node held by .ic
option gmin=1e-16
save xcore.xarray.sl0 xcore.xarray.sl1 xcore.xarray.sl2 xcore.xarray.sl3 xcore.xarray.sl4 xcore.xarray.sl5
+ xcore.xarray.sl6 xcore.xarray.sl7 xcore.xarray.sl8 xcore.xarray.sl9 xcore.xarray.sl10 xcore.xarray.sl11
+ xcore.xarray.sl12 xcore.xarray.sl13 xcore.xarray.sl14 xcore.xarray.sl15 xcore.xarray.rsl
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    save xcore.xarray.xr{$row}c{$column}_q xcore.xarray.xr{$row}c{$column}_qb
  end
end

* With the clock stopped nothing switches, so the steps grow to microseconds and each window
* reads the operating point that the last access and the sleep entry left. Gear integration,
* because trapezoidal steps ringed in the supply currents after each breakpoint.
option method=gear
let tmax = 5u

* device listing: the transient ends 1 ns before the end of a stopped window, where every
* device's current and every node is written (build/benches/standby_devices.sp, .option savecurrents)
if device_listing > 0
  set filetype=ascii
  save all
  foreach window awake asleep
    let listing_to = t_{$window}_to - 1n
    let listing_from = listing_to - 1n
    tran 20p $&listing_to $&listing_from $&tmax
    remzerovec
    write devices_{$window}.raw
    destroy all
  end
  quit
end

save ready swon_in xcore.swon rd wr xcore.sae q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ xcore.xarray.sl0 xcore.xarray.sl1 xcore.xarray.sl2 xcore.xarray.sl3 xcore.xarray.sl4 xcore.xarray.sl5 xcore.xarray.sl6 xcore.xarray.sl7 xcore.xarray.sl8 xcore.xarray.sl9 xcore.xarray.sl10 xcore.xarray.sl11 xcore.xarray.sl12 xcore.xarray.sl13 xcore.xarray.sl14 xcore.xarray.sl15 xcore.xarray.rsl
+ vdd_seq#branch vdd_reg#branch vdd_dec#branch vdd_col#branch vdd_ctl#branch vdd_arr#branch
tran 20p $&t_stop 0 $&tmax
let reached = time[length(time) - 1]
if reached < t_stop - 1p
  echo "note: the transient stopped at $&reached s, no figure is given"
  quit
end

* the operating point: each source line a net of the array, every cell's state held
foreach line sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 rsl
  let found = 0
  let found = length(v(xcore.xarray.$line))
  let value = supply
  if found > 0
    let value = v(xcore.xarray.$line)[0]
  end
  if value > 0.5 * supply
    echo "note: the source line $line is not a net of the array, no figure is given"
    quit
  end
end
let dqmin = supply
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let line = v(xcore.xarray.sl{$row})[0]
  foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let found = 0
    let found = length(v(xcore.xarray.xr{$row}c{$column}_q)) + length(v(xcore.xarray.xr{$row}c{$column}_qb))
    if found < 2
      echo "note: a storage node of cell xr{$row}c{$column} is not a net of the array, no figure is given"
      quit
    end
    let dq = abs(v(xcore.xarray.xr{$row}c{$column}_q)[0] - v(xcore.xarray.xr{$row}c{$column}_qb)[0]) / (supply - line)
    if dq < dqmin
      let dqmin = dq
    end
  end
end
echo "sleep_cell_split = $&dqmin"
if dqmin < 0.8
  echo "note: a cell lost its state at the sleeping operating point, no figure is given"
  quit
end
* the total at every point, for a look at the settling (not a figure)
let macro_current = -(i(vdd_seq) + i(vdd_reg) + i(vdd_dec) + i(vdd_col) + i(vdd_ctl) + i(vdd_arr))
wrdata settling.dat macro_current

* each window: the state it assumes over the second half of its stop, then the current of every
* group at the end of the stop and half the stopped time before
* Q holds word 1, which has its even bits set.
set windows = ( awake asleep )
set awake = ( 1 0 )
set groups = ( seq reg dec col ctl arr )
set nodes = ( swon_in xcore.swon ready )
set names = ( swon_in swon ready )
foreach index 1 2
  set window = $windows[$index]
  let want = $awake[$index]
  let from = t_{$window}_half_from
  let to = t_{$window}_to
  let state = 1

  foreach k 1 2 3
    set node = $nodes[$k]
    set name = $names[$k]
    let low = -1e30
    let high = 1e30
    meas tran low min v($node) from=$&from to=$&to
    meas tran high max v($node) from=$&from to=$&to
    if want > 0.5
      let level = low
      if low < 0.9 * supply
        echo "note: $node falls to $&low V in the $window window, which assumes it high"
        let state = 0
      end
    else
      let level = high
      if high > 0.1 * supply
        echo "note: $node rises to $&high V in the $window window, which assumes it low"
        let state = 0
      end
    end
    echo "{$window}_{$name}_v = $&level"
  end
  foreach node rd wr xcore.sae
    let high = 1e30
    meas tran high max v($node) from=$&from to=$&to
    if high > 0.1 * supply
      echo "note: $node rises to $&high V in the $window window, which assumes it low"
      let state = 0
    end
  end
  let held = 0
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let low = -1e30
    let high = 1e30
    meas tran low min v(q$bit) from=$&from to=$&to
    meas tran high max v(q$bit) from=$&from to=$&to
    let even = 1 - ($bit % 2)
    if even > 0.5
      if low > 0.9 * supply
        let held = held + 1
      end
    else
      if high < 0.1 * supply
        let held = held + 1
      end
    end
  end
  echo "{$window}_q_bits = $&held"
  if held < 16
    echo "note: Q does not hold word 1 through the $window window"
    let state = 0
  end

  let window_from = t_{$window}_from
  let window_to = t_{$window}_to
  let half_from = t_{$window}_half_from
  let half_to = t_{$window}_half_to
  * meas takes each edge as printed, to six digits
  let off = abs($&window_from - window_from) + abs($&window_to - window_to)
  let off = off + abs($&half_from - half_from) + abs($&half_to - half_to)
  if off > 1p
    echo "note: an edge of the $window windows is printed off its value by $&off s, no figure is given"
    let state = 0
  end

  if state > 0
    let total = 0
    let early = 0
    foreach group $groups
      let current = 1e30
      let previous = 1e30
      meas tran current avg i(vdd_$group) from=$&window_from to=$&window_to
      meas tran previous avg i(vdd_$group) from=$&half_from to=$&half_to
      if current > 1e29
        echo "note: the $group supply current was not measured in the $window window"
        let state = 0
      end
      if previous > 1e29
        echo "note: the $group supply current was not measured half the stop before the $window window"
        let state = 0
      end
      if state > 0
        let figure = -current * 1e9
        let total = total + figure
        let early = early - previous * 1e9
        echo "{$window}_{$group}_na = $&figure"
      end
    end

    * the window against its copy half the stopped time before
    if state > 0
      echo "{$window}_na = $&total"
      let drift = 100 * (total - early) / total
      echo "{$window}_drift_pct = $&drift"
    end
  end
end

* asleep lines against their preset values
let drift = 0
foreach line sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 rsl
  let level = 1e30
  meas tran level find v(xcore.xarray.$line) at=$&t_asleep_to
  let move = abs(level - v(xcore.xarray.$line)[0])
  if move > drift
    let drift = move
  end
end
let drift = drift * 1e3
echo "asleep_sl_drift_mv = $&drift"
.endc
.end
