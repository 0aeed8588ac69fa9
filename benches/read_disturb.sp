sram16x16 read disturb: highest 0 node of a read row and its state after the wordline falls

.include $ROOT/spice/array.sp
.include $ROOT/spice/column.sp
.include $ROOT/build/benches/array_states.sp
.param vsl_start=0
.csparam half={vdd/2}

vdd vdd 0 {vdd}

* precharge off from 1 ns to 4.4 ns, row 0 selected from 1.1 ns to 4.1 ns
vpch pch_src 0 pwl(0 0 1n 0 1.05n {vdd} 4.4n {vdd} 4.45n 0)
rpch pch_src pch_n 100
vsel sel_src 0 pwl(0 0 1.1n 0 1.15n {vdd} 4.1n {vdd} 4.15n 0)
rsel sel_src sel 100

xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl rbl rblb vdd vdd 0 array

* wordline drivers, only row 0 selected
xwl0 sel vdd wl0 vdd 0 wl_driver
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

* columns with SAE held low, so the amplifiers load the bitlines for the whole pulse
xcol0 bl0 blb0 pch_n 0 0 0 q0 vdd 0 column
xcol1 bl1 blb1 pch_n 0 0 0 q1 vdd 0 column
xcol2 bl2 blb2 pch_n 0 0 0 q2 vdd 0 column
xcol3 bl3 blb3 pch_n 0 0 0 q3 vdd 0 column
xcol4 bl4 blb4 pch_n 0 0 0 q4 vdd 0 column
xcol5 bl5 blb5 pch_n 0 0 0 q5 vdd 0 column
xcol6 bl6 blb6 pch_n 0 0 0 q6 vdd 0 column
xcol7 bl7 blb7 pch_n 0 0 0 q7 vdd 0 column
xcol8 bl8 blb8 pch_n 0 0 0 q8 vdd 0 column
xcol9 bl9 blb9 pch_n 0 0 0 q9 vdd 0 column
xcol10 bl10 blb10 pch_n 0 0 0 q10 vdd 0 column
xcol11 bl11 blb11 pch_n 0 0 0 q11 vdd 0 column
xcol12 bl12 blb12 pch_n 0 0 0 q12 vdd 0 column
xcol13 bl13 blb13 pch_n 0 0 0 q13 vdd 0 column
xcol14 bl14 blb14 pch_n 0 0 0 q14 vdd 0 column
xcol15 bl15 blb15 pch_n 0 0 0 q15 vdd 0 column
xpcr rbl rblb pch_n vdd precharge

.option klu

.control
save wl0 xarray.sl0
+ xarray.xr0c0_q xarray.xr0c1_q xarray.xr0c2_q xarray.xr0c3_q xarray.xr0c4_q xarray.xr0c5_q xarray.xr0c6_q xarray.xr0c7_q
+ xarray.xr0c8_q xarray.xr0c9_q xarray.xr0c10_q xarray.xr0c11_q xarray.xr0c12_q xarray.xr0c13_q xarray.xr0c14_q xarray.xr0c15_q
+ xarray.xr0c0_qb xarray.xr0c1_qb xarray.xr0c2_qb xarray.xr0c3_qb xarray.xr0c4_qb xarray.xr0c5_qb xarray.xr0c6_qb xarray.xr0c7_qb
+ xarray.xr0c8_qb xarray.xr0c9_qb xarray.xr0c10_qb xarray.xr0c11_qb xarray.xr0c12_qb xarray.xr0c13_qb xarray.xr0c14_qb xarray.xr0c15_qb
tran 5p 6n 0 10p

* the wordline must have pulsed
let wl_on = -1
meas tran wl_on when v(wl0)=$&half rise=1
let wl_off = -1
meas tran wl_off when v(wl0)=$&half fall=1
if wl_on < 0
  echo "note: wordline 0 did not rise"
  quit 1
end
if wl_off < wl_on
  echo "note: wordline 0 did not fall"
  quit 1
end

* each cell of the row: its 0 node during the read, its state at the end
let highest = -1
let flipped = 0
let cells = 0
foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let split = 0
  let split = v(xarray.xr0c{$column}_qb)[0] - v(xarray.xr0c{$column}_q)[0]
  if abs(split) < 1.6 * half
    echo "note: cell $column of row 0 is missing or did not start at a stored state"
    quit 1
  end
  if split > 0
    set low = q
    set high = qb
  else
    set low = qb
    set high = q
  end
  let peak = -1
  meas tran peak max v(xarray.xr0c{$column}_{$low}) from=1n to=6n
  let low_end = -10
  meas tran low_end find v(xarray.xr0c{$column}_{$low}) at=5.95n
  let high_end = -10
  meas tran high_end find v(xarray.xr0c{$column}_{$high}) at=5.95n
  if peak < -0.5
    echo "note: no peak for cell $column"
    quit 1
  end
  if low_end < -1
    echo "note: no final state for cell $column"
    quit 1
  end
  if high_end < -1
    echo "note: no final state for cell $column"
    quit 1
  end
  if peak > highest
    let highest = peak
  end
  if high_end - low_end < 0
    let flipped = flipped + 1
  end
  let cells = cells + 1
end

let line_peak = -1
meas tran line_peak max v(xarray.sl0) from=1n to=6n
if line_peak < -0.5
  echo "note: no source line peak"
  quit 1
end

let zero_peak_mv = highest * 1e3
let sl_peak_mv = line_peak * 1e3
let wl_width_ns = (wl_off - wl_on) * 1e9
echo "cells_read = $&cells"
echo "flipped_cells = $&flipped"
echo "zero_peak_mv = $&zero_peak_mv"
echo "sl_peak_mv = $&sl_peak_mv"
echo "wl_width_ns = $&wl_width_ns"
.endc
.end
