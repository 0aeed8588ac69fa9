sram16x16 march: checkerboard, 20 cycles asleep from the settled source line, wake, read back, inverse

.include $ROOT/build/seq/sleep_sequencer.sp
.include $ROOT/spice/array.sp
.include $ROOT/spice/row_decoder.sp
.include $ROOT/spice/column.sp
.include $ROOT/spice/sram_core.sp
.include $ROOT/spice/registers.sp
.include $ROOT/spice/sram16x16.sp
.include $ROOT/build/benches/march_stim.sp
.include $ROOT/build/benches/march_states.sp
.include $ROOT/build/benches/wake_phases.sp
.param vsl_start=0.2
.csparam t_stop={t_stop}
.csparam t_preset_on={t_preset_on}
.csparam t_preset_off={t_preset_off}
.csparam t_sleep_on={t_sleep_on}
.csparam t_wake_read={t_wake_read}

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

* source-line preset, each line to its own settled value
* Each preset source starts at VDD, so a line that is not a net of the array reads high at the
* first solution and the march stops there.
vpctl pctl 0 pwl(0 0 {t_preset_on} 0 {t_preset_on+50p} 1 {t_preset_off} 1 {t_preset_off+50p} 0)
.model preset sw vt=0.5 vh=0.1 ron=200 roff=1e18
vpre_sl0 pre_sl0 0 {vdd}
spre_sl0 xdut.xcore.xarray.sl0 pre_sl0 pctl 0 preset
vpre_sl1 pre_sl1 0 {vdd}
spre_sl1 xdut.xcore.xarray.sl1 pre_sl1 pctl 0 preset
vpre_sl2 pre_sl2 0 {vdd}
spre_sl2 xdut.xcore.xarray.sl2 pre_sl2 pctl 0 preset
vpre_sl3 pre_sl3 0 {vdd}
spre_sl3 xdut.xcore.xarray.sl3 pre_sl3 pctl 0 preset
vpre_sl4 pre_sl4 0 {vdd}
spre_sl4 xdut.xcore.xarray.sl4 pre_sl4 pctl 0 preset
vpre_sl5 pre_sl5 0 {vdd}
spre_sl5 xdut.xcore.xarray.sl5 pre_sl5 pctl 0 preset
vpre_sl6 pre_sl6 0 {vdd}
spre_sl6 xdut.xcore.xarray.sl6 pre_sl6 pctl 0 preset
vpre_sl7 pre_sl7 0 {vdd}
spre_sl7 xdut.xcore.xarray.sl7 pre_sl7 pctl 0 preset
vpre_sl8 pre_sl8 0 {vdd}
spre_sl8 xdut.xcore.xarray.sl8 pre_sl8 pctl 0 preset
vpre_sl9 pre_sl9 0 {vdd}
spre_sl9 xdut.xcore.xarray.sl9 pre_sl9 pctl 0 preset
vpre_sl10 pre_sl10 0 {vdd}
spre_sl10 xdut.xcore.xarray.sl10 pre_sl10 pctl 0 preset
vpre_sl11 pre_sl11 0 {vdd}
spre_sl11 xdut.xcore.xarray.sl11 pre_sl11 pctl 0 preset
vpre_sl12 pre_sl12 0 {vdd}
spre_sl12 xdut.xcore.xarray.sl12 pre_sl12 pctl 0 preset
vpre_sl13 pre_sl13 0 {vdd}
spre_sl13 xdut.xcore.xarray.sl13 pre_sl13 pctl 0 preset
vpre_sl14 pre_sl14 0 {vdd}
spre_sl14 xdut.xcore.xarray.sl14 pre_sl14 pctl 0 preset
vpre_sl15 pre_sl15 0 {vdd}
spre_sl15 xdut.xcore.xarray.sl15 pre_sl15 pctl 0 preset
vpre_rsl pre_rsl 0 {vdd}
spre_rsl xdut.xcore.xarray.rsl pre_rsl pctl 0 preset

* The control state is unknown at the first solution, so the macro is held idle and asleep there:
* switches open, wordlines low, precharge on, write drivers and sense amplifiers off.
.ic v(xdut.swon_in)=0 v(xdut.xcore.pch_n)=0 v(xdut.xcore.wen)=0 v(xdut.xcore.sae)=0 v(xdut.xcore.rwl)=0
.ic v(xdut.xcore.wl0)=0 v(xdut.xcore.wl1)=0 v(xdut.xcore.wl2)=0 v(xdut.xcore.wl3)=0 v(xdut.xcore.wl4)=0 v(xdut.xcore.wl5)=0
.ic v(xdut.xcore.wl6)=0 v(xdut.xcore.wl7)=0 v(xdut.xcore.wl8)=0 v(xdut.xcore.wl9)=0 v(xdut.xcore.wl10)=0 v(xdut.xcore.wl11)=0
.ic v(xdut.xcore.wl12)=0 v(xdut.xcore.wl13)=0 v(xdut.xcore.wl14)=0 v(xdut.xcore.wl15)=0

.option klu

.control
* the sleeping operating point, every cell's high node held by .ic
option gmin=1e-16
tran 1p 2p
let supply = v(vdd)[0]
let vsl = 0
let dqmin = supply
foreach line sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 rsl
  let found = 0
  let found = length(v(xdut.xcore.xarray.$line))
  let value = supply
  if found > 0
    let value = v(xdut.xcore.xarray.$line)[0]
  end
  if value > 0.5 * supply
    echo "note: the source line $line is not a net of the array, the march is not run"
    quit
  end
  alter vpre_$line dc = $&value
  if value > vsl
    let vsl = value
  end
end
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let line = v(xdut.xcore.xarray.sl{$row})[0]
  foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let found = 0
    let found = length(v(xdut.xcore.xarray.xr{$row}c{$column}_q)) + length(v(xdut.xcore.xarray.xr{$row}c{$column}_qb))
    if found < 2
      echo "note: a storage node of cell xr{$row}c{$column} is not a net of the array, the march is not run"
      quit
    end
    let dq = abs(v(xdut.xcore.xarray.xr{$row}c{$column}_q)[0] - v(xdut.xcore.xarray.xr{$row}c{$column}_qb)[0]) / (supply - line)
    if dq < dqmin
      let dqmin = dq
    end
  end
end
echo "sleep_sl_v = $&vsl"
echo "sleep_cell_split = $&dqmin"
if dqmin < 0.8
  echo "note: a cell lost its state at the sleeping operating point, the march is not run"
  quit
end

* A deck learns its temperature only through temper, so SLEEP's fall is moved here to the
* worst phase that the wake bench found at this supply and temperature.
let lead = v(wake_lead)[0]
if lead < 1
  echo "note: the wake phase table has no row for this supply and temperature, the march is not run"
  quit
end
echo "wake_lead_ns = $&lead"
let sleep_start = t_sleep_on - 62.5p
let sleep_end = t_sleep_on + 62.5p
let wake_start = t_wake_read - lead * 1n - 62.5p
let wake_end = t_wake_read - lead * 1n + 62.5p
alter @vsleep[pwl] = [ 0 0 $&sleep_start 0 $&sleep_end $&supply $&wake_start $&supply $&wake_end 0 $&t_stop 0 ]
destroy all
save clk sleep ready q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 xdut.xcore.sae
+ xdut.xcore.bl0 xdut.xcore.bl1 xdut.xcore.bl2 xdut.xcore.bl3 xdut.xcore.bl4 xdut.xcore.bl5 xdut.xcore.bl6 xdut.xcore.bl7
+ xdut.xcore.bl8 xdut.xcore.bl9 xdut.xcore.bl10 xdut.xcore.bl11 xdut.xcore.bl12 xdut.xcore.bl13 xdut.xcore.bl14 xdut.xcore.bl15
+ xdut.xcore.blb0 xdut.xcore.blb1 xdut.xcore.blb2 xdut.xcore.blb3 xdut.xcore.blb4 xdut.xcore.blb5 xdut.xcore.blb6 xdut.xcore.blb7
+ xdut.xcore.blb8 xdut.xcore.blb9 xdut.xcore.blb10 xdut.xcore.blb11 xdut.xcore.blb12 xdut.xcore.blb13 xdut.xcore.blb14 xdut.xcore.blb15
+ xdut.xcore.wl0 xdut.xcore.wl1 xdut.xcore.wl2 xdut.xcore.wl3 xdut.xcore.wl4 xdut.xcore.wl5 xdut.xcore.wl6 xdut.xcore.wl7
+ xdut.xcore.wl8 xdut.xcore.wl9 xdut.xcore.wl10 xdut.xcore.wl11 xdut.xcore.wl12 xdut.xcore.wl13 xdut.xcore.wl14 xdut.xcore.wl15
* The march's own transient starts from the held control and cells (uic) rather than a second
* operating point, which fell to gmin stepping at tt, ff_hot and fs_hot and cost minutes. Reset and the
* checkerboard's writes come before the first read, so no figure depends on the start.
tran 20p $&t_stop 0 100p uic
set wr_singlescale
set wr_vecnames
wrdata march.dat clk sleep ready xdut.xcore.sae q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ xdut.xcore.bl0 xdut.xcore.bl1 xdut.xcore.bl2 xdut.xcore.bl3 xdut.xcore.bl4 xdut.xcore.bl5 xdut.xcore.bl6 xdut.xcore.bl7
+ xdut.xcore.bl8 xdut.xcore.bl9 xdut.xcore.bl10 xdut.xcore.bl11 xdut.xcore.bl12 xdut.xcore.bl13 xdut.xcore.bl14 xdut.xcore.bl15
+ xdut.xcore.blb0 xdut.xcore.blb1 xdut.xcore.blb2 xdut.xcore.blb3 xdut.xcore.blb4 xdut.xcore.blb5 xdut.xcore.blb6 xdut.xcore.blb7
+ xdut.xcore.blb8 xdut.xcore.blb9 xdut.xcore.blb10 xdut.xcore.blb11 xdut.xcore.blb12 xdut.xcore.blb13 xdut.xcore.blb14 xdut.xcore.blb15
+ xdut.xcore.wl0 xdut.xcore.wl1 xdut.xcore.wl2 xdut.xcore.wl3 xdut.xcore.wl4 xdut.xcore.wl5 xdut.xcore.wl6 xdut.xcore.wl7
+ xdut.xcore.wl8 xdut.xcore.wl9 xdut.xcore.wl10 xdut.xcore.wl11 xdut.xcore.wl12 xdut.xcore.wl13 xdut.xcore.wl14 xdut.xcore.wl15
.endc
.end
