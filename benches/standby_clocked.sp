sram16x16 standby clocked: supply current of each group, asleep with the clock running

.include $ROOT/build/seq/sleep_sequencer.sp
.include $ROOT/spice/array.sp
.include $ROOT/spice/row_decoder.sp
.include $ROOT/spice/column.sp
.include $ROOT/spice/sram_core.sp
.include $ROOT/spice/registers.sp
.include $ROOT/build/benches/standby_clocked_stim.sp
.include $ROOT/build/benches/standby_states.sp
.include $ROOT/benches/standby_macro.sp
.param vsl_start=0.2
.csparam supply={vdd}
.csparam t_stop={t_stop}
.csparam t_clocked_from={t_clocked_from}
.csparam t_clocked_to={t_clocked_to}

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

* The running clock's charge needs the 100 ps step: with 1 ns the figure read 3.9% low.
save clk ready swon_in xcore.swon rd wr xcore.sae q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ xcore.xarray.sl0 xcore.xarray.sl1 xcore.xarray.sl2 xcore.xarray.sl3 xcore.xarray.sl4 xcore.xarray.sl5 xcore.xarray.sl6 xcore.xarray.sl7 xcore.xarray.sl8 xcore.xarray.sl9 xcore.xarray.sl10 xcore.xarray.sl11 xcore.xarray.sl12 xcore.xarray.sl13 xcore.xarray.sl14 xcore.xarray.sl15 xcore.xarray.rsl
+ vdd_seq#branch vdd_reg#branch vdd_dec#branch vdd_col#branch vdd_ctl#branch vdd_arr#branch
tran 20p $&t_stop 0 100p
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


* the state the window assumes, then the current of every group
* Q holds word 1, which has its even bits set.
let from = t_clocked_from
let to = t_clocked_to
let state = 1
set nodes = ( swon_in xcore.swon ready )
set names = ( swon_in swon ready )
foreach k 1 2 3
  set node = $nodes[$k]
  set name = $names[$k]
  let high = 1e30
  meas tran high max v($node) from=$&from to=$&to
  if high > 0.1 * supply
    echo "note: $node rises to $&high V in the clocked window, which assumes it low"
    let state = 0
  end
  echo "asleep_{$name}_v = $&high"
end
foreach node rd wr xcore.sae
  let high = 1e30
  meas tran high max v($node) from=$&from to=$&to
  if high > 0.1 * supply
    echo "note: $node rises to $&high V in the clocked window, which assumes it low"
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
echo "asleep_q_bits = $&held"
if held < 16
  echo "note: Q does not hold word 1 through the clocked window"
  let state = 0
end

if state > 0
  let total = 0
  foreach group seq reg dec col ctl arr
    let current = 1e30
    meas tran current avg i(vdd_$group) from=$&from to=$&to
    if current > 1e29
      echo "note: the $group supply current was not measured in the clocked window"
      let state = 0
    end
    let figure = -current * 1e6
    let total = total + figure
    echo "asleep_{$group}_ua = $&figure"
  end
  if state > 0
    echo "asleep_ua = $&total"
  end
end

* sleeping lines against their preset values
let drift = 0
foreach line sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 rsl
  let level = 1e30
  meas tran level find v(xcore.xarray.$line) at=$&to
  let move = abs(level - v(xcore.xarray.$line)[0])
  if move > drift
    let drift = move
  end
end
let drift = drift * 1e3
echo "asleep_sl_drift_mv = $&drift"
.endc
.end
