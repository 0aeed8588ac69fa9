sram16x16 power, alternating reads and writes at 100 MHz, every word preset to the data its writes would leave

.include $ROOT/build/seq/sleep_sequencer.sp
.include $ROOT/spice/array.sp
.include $ROOT/spice/row_decoder.sp
.include $ROOT/spice/column.sp
.include $ROOT/spice/sram_core.sp
.include $ROOT/spice/registers.sp
.include $ROOT/spice/sram16x16.sp
.include $ROOT/build/benches/power_stim.sp
.include $ROOT/build/benches/power_states.sp
.param vsl_start=0
.csparam t_stop={t_stop}
.csparam t_cells={t_cells}
.csparam supply={vdd}
.csparam t_window_start={t_window_start}
.csparam t_window_stop={t_window_stop}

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

* The transient starts from these values (uic), the control idle and asleep as in the march, since
* with the preset words the operating point fell to dynamic gmin stepping, held or not, which cost
* about 50 s of CPU at tt. Reset and wake come before any access, and the cells are checked after them.
.ic v(xdut.swon_in)=0 v(xdut.xcore.pch_n)=0 v(xdut.xcore.wen)=0 v(xdut.xcore.sae)=0 v(xdut.xcore.rwl)=0
.ic v(xdut.xcore.wl0)=0 v(xdut.xcore.wl1)=0 v(xdut.xcore.wl2)=0 v(xdut.xcore.wl3)=0 v(xdut.xcore.wl4)=0 v(xdut.xcore.wl5)=0
.ic v(xdut.xcore.wl6)=0 v(xdut.xcore.wl7)=0 v(xdut.xcore.wl8)=0 v(xdut.xcore.wl9)=0 v(xdut.xcore.wl10)=0 v(xdut.xcore.wl11)=0
.ic v(xdut.xcore.wl12)=0 v(xdut.xcore.wl13)=0 v(xdut.xcore.wl14)=0 v(xdut.xcore.wl15)=0

.option klu

.control
save vdd#branch
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save xdut.xcore.xarray.sl{$row}
  foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    save xdut.xcore.xarray.xr{$row}c{$column}_q xdut.xcore.xarray.xr{$row}c{$column}_qb
  end
end
tran 20p $&t_stop 0 100p uic

* every cell must still hold its preset word before the first access
let before = time le t_cells
let index = floor(mean(before) * length(before) + 0.5) - 1
let wrong = 0
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let word = preset_word{$row}
  let found = 0
  let found = length(v(xdut.xcore.xarray.sl{$row}))
  if found < 1
    echo "note: the source line sl{$row} is not a net of the array, the power is not taken"
    quit
  end
  let line = v(xdut.xcore.xarray.sl{$row})[$&index]
  foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let found = 0
    let found = length(v(xdut.xcore.xarray.xr{$row}c{$column}_q)) + length(v(xdut.xcore.xarray.xr{$row}c{$column}_qb))
    if found < 2
      echo "note: a storage node of cell xr{$row}c{$column} is not a net of the array, the power is not taken"
      quit
    end
    let bit = floor(word / 2^$column) - 2 * floor(word / 2^($column + 1))
    let held = (v(xdut.xcore.xarray.xr{$row}c{$column}_q)[$&index] - v(xdut.xcore.xarray.xr{$row}c{$column}_qb)[$&index]) * (2 * bit - 1) / (supply - line)
    if held < 0.8
      let wrong = wrong + 1
    end
  end
end
if wrong > 0
  echo "note: $&wrong cells do not hold their preset word before the first access, the power is not taken"
  quit
end
let held_cells = 256 - wrong
echo "preset_cells_held = $&held_cells"

* the supply delivers a negative i(vdd), so a failed measure that leaves the 1 stops the run
let supply_current = 1
meas tran supply_current avg i(vdd) from=$&t_window_start to=$&t_window_stop
if supply_current >= 0
  echo "note: no supply current was measured over the window"
  quit
end
let power = -1000 * supply_current * supply
let cycles = (t_window_stop - t_window_start) / 10n
echo "power_mw = $&power"
echo "window_cycles = $&cycles"
.endc
.end
