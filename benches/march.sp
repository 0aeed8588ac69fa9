sram16x16 march: checkerboard, 20 cycles asleep from the settled source line, wake, read back, inverse

.include $ROOT/build/seq/sleep_sequencer.sp
.include $ROOT/spice/array.sp
.include $ROOT/spice/array_row.sp
.include $ROOT/spice/row_decoder.sp
.include $ROOT/spice/column.sp
.include $ROOT/spice/sram_core.sp
.include $ROOT/spice/sram16x16.sp
.include $ROOT/benches/march_stim.sp
.include $ROOT/benches/march_states.sp
.include $ROOT/benches/sleeping_row.sp
.param vsl_start=0
.csparam t_stop={t_stop}
.csparam t_preset_on={t_preset_on}
.csparam t_preset_off={t_preset_off}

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

* source-line preset: every line of the sleeping macro starts at the settled value
vpre presl 0 0
vpctl pctl 0 pwl(0 0 {t_preset_on} 0 {t_preset_on+50p} 1 {t_preset_off} 1 {t_preset_off+50p} 0)
.model preset sw vt=0.5 vh=0.1 ron=200 roff=1e18
spre0 xdut.xcore.xarray.sl0 presl pctl 0 preset
spre1 xdut.xcore.xarray.sl1 presl pctl 0 preset
spre2 xdut.xcore.xarray.sl2 presl pctl 0 preset
spre3 xdut.xcore.xarray.sl3 presl pctl 0 preset
spre4 xdut.xcore.xarray.sl4 presl pctl 0 preset
spre5 xdut.xcore.xarray.sl5 presl pctl 0 preset
spre6 xdut.xcore.xarray.sl6 presl pctl 0 preset
spre7 xdut.xcore.xarray.sl7 presl pctl 0 preset
spre8 xdut.xcore.xarray.sl8 presl pctl 0 preset
spre9 xdut.xcore.xarray.sl9 presl pctl 0 preset
spre10 xdut.xcore.xarray.sl10 presl pctl 0 preset
spre11 xdut.xcore.xarray.sl11 presl pctl 0 preset
spre12 xdut.xcore.xarray.sl12 presl pctl 0 preset
spre13 xdut.xcore.xarray.sl13 presl pctl 0 preset
spre14 xdut.xcore.xarray.sl14 presl pctl 0 preset
spre15 xdut.xcore.xarray.sl15 presl pctl 0 preset
spre16 xdut.xcore.xarray.rsl presl pctl 0 preset

.option gmin=1e-12 klu

.control
* a first solution at a large gmin, then the sleeping figures at gmin 1e-16
op
option gmin=1e-16
op
let vsl = v(rowsl)
let held = v(vdd) - vsl
let dqmin = v(vdd)
foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let dq = abs(v(xrow.xc{$column}.q) - v(xrow.xc{$column}.qb))
  if dq < dqmin
    let dqmin = dq
  end
end
echo "sleep_sl_v = $&vsl"
echo "sleep_cell_split_v = $&dqmin"
if dqmin < 0.8 * held
  echo "note: a cell of the sleeping row lost its state at the operating point, the march is not run"
  quit
end

alter vpre dc = $&vsl
save clk sleep ready q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 xdut.xcore.sae
+ xdut.xcore.bl0 xdut.xcore.bl1 xdut.xcore.bl2 xdut.xcore.bl3 xdut.xcore.bl4 xdut.xcore.bl5 xdut.xcore.bl6 xdut.xcore.bl7
+ xdut.xcore.bl8 xdut.xcore.bl9 xdut.xcore.bl10 xdut.xcore.bl11 xdut.xcore.bl12 xdut.xcore.bl13 xdut.xcore.bl14 xdut.xcore.bl15
+ xdut.xcore.blb0 xdut.xcore.blb1 xdut.xcore.blb2 xdut.xcore.blb3 xdut.xcore.blb4 xdut.xcore.blb5 xdut.xcore.blb6 xdut.xcore.blb7
+ xdut.xcore.blb8 xdut.xcore.blb9 xdut.xcore.blb10 xdut.xcore.blb11 xdut.xcore.blb12 xdut.xcore.blb13 xdut.xcore.blb14 xdut.xcore.blb15
+ xdut.xcore.wl0 xdut.xcore.wl1 xdut.xcore.wl2 xdut.xcore.wl3 xdut.xcore.wl4 xdut.xcore.wl5 xdut.xcore.wl6 xdut.xcore.wl7
+ xdut.xcore.wl8 xdut.xcore.wl9 xdut.xcore.wl10 xdut.xcore.wl11 xdut.xcore.wl12 xdut.xcore.wl13 xdut.xcore.wl14 xdut.xcore.wl15
+ xdut.xcore.xarray.sl0 xdut.swon_in
tran 20p $&t_stop 0 100p
set wr_singlescale
set wr_vecnames
wrdata march.dat clk sleep xdut.xcore.sae q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ xdut.xcore.bl0 xdut.xcore.bl1 xdut.xcore.bl2 xdut.xcore.bl3 xdut.xcore.bl4 xdut.xcore.bl5 xdut.xcore.bl6 xdut.xcore.bl7
+ xdut.xcore.bl8 xdut.xcore.bl9 xdut.xcore.bl10 xdut.xcore.bl11 xdut.xcore.bl12 xdut.xcore.bl13 xdut.xcore.bl14 xdut.xcore.bl15
+ xdut.xcore.blb0 xdut.xcore.blb1 xdut.xcore.blb2 xdut.xcore.blb3 xdut.xcore.blb4 xdut.xcore.blb5 xdut.xcore.blb6 xdut.xcore.blb7
+ xdut.xcore.blb8 xdut.xcore.blb9 xdut.xcore.blb10 xdut.xcore.blb11 xdut.xcore.blb12 xdut.xcore.blb13 xdut.xcore.blb14 xdut.xcore.blb15
+ xdut.xcore.wl0 xdut.xcore.wl1 xdut.xcore.wl2 xdut.xcore.wl3 xdut.xcore.wl4 xdut.xcore.wl5 xdut.xcore.wl6 xdut.xcore.wl7
+ xdut.xcore.wl8 xdut.xcore.wl9 xdut.xcore.wl10 xdut.xcore.wl11 xdut.xcore.wl12 xdut.xcore.wl13 xdut.xcore.wl14 xdut.xcore.wl15
.endc
.end
