sram16x16 wake: asleep from the settled source line, SLEEP dropped at a swept and bisected phase, word 0 read at every edge

.include $ROOT/build/seq/sleep_sequencer.sp
.include $ROOT/spice/array.sp
.include $ROOT/spice/row_decoder.sp
.include $ROOT/spice/column.sp
.include $ROOT/spice/sram_core.sp
.include $ROOT/spice/registers.sp
.include $ROOT/spice/sram16x16.sp
.include $ROOT/build/benches/wake_stim.sp
.include $ROOT/build/benches/march_states.sp
.param vsl_start=0.2
.param wake_sweep=0
.param wake_rise=1
.csparam wake_sweep={wake_sweep}
.csparam wake_rise={wake_rise}
.csparam t_stop={t_stop}
.csparam t_preset_on={t_preset_on}
.csparam t_preset_off={t_preset_off}
.csparam t_sweep_start={t_sweep_start}
.csparam t_rise_edge={t_rise_edge}
.csparam t_fall_edge={t_fall_edge}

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

* Q holds the complement of word 0, so that every bit flips on the first read. The read and
* write registers can come up set, and a read at the first edge would overwrite Q, so DONE_N
* holds them clear at the first solution.
.ic v(xdut.done_n)=0
.ic v(xdut.xcore.xcol0.xol.qi)={vdd} v(xdut.xcore.xcol0.xol.qib)=0
.ic v(xdut.xcore.xcol1.xol.qi)=0 v(xdut.xcore.xcol1.xol.qib)={vdd}
.ic v(xdut.xcore.xcol2.xol.qi)={vdd} v(xdut.xcore.xcol2.xol.qib)=0
.ic v(xdut.xcore.xcol3.xol.qi)=0 v(xdut.xcore.xcol3.xol.qib)={vdd}
.ic v(xdut.xcore.xcol4.xol.qi)={vdd} v(xdut.xcore.xcol4.xol.qib)=0
.ic v(xdut.xcore.xcol5.xol.qi)=0 v(xdut.xcore.xcol5.xol.qib)={vdd}
.ic v(xdut.xcore.xcol6.xol.qi)={vdd} v(xdut.xcore.xcol6.xol.qib)=0
.ic v(xdut.xcore.xcol7.xol.qi)=0 v(xdut.xcore.xcol7.xol.qib)={vdd}
.ic v(xdut.xcore.xcol8.xol.qi)={vdd} v(xdut.xcore.xcol8.xol.qib)=0
.ic v(xdut.xcore.xcol9.xol.qi)=0 v(xdut.xcore.xcol9.xol.qib)={vdd}
.ic v(xdut.xcore.xcol10.xol.qi)={vdd} v(xdut.xcore.xcol10.xol.qib)=0
.ic v(xdut.xcore.xcol11.xol.qi)=0 v(xdut.xcore.xcol11.xol.qib)={vdd}
.ic v(xdut.xcore.xcol12.xol.qi)={vdd} v(xdut.xcore.xcol12.xol.qib)=0
.ic v(xdut.xcore.xcol13.xol.qi)=0 v(xdut.xcore.xcol13.xol.qib)={vdd}
.ic v(xdut.xcore.xcol14.xol.qi)={vdd} v(xdut.xcore.xcol14.xol.qib)=0
.ic v(xdut.xcore.xcol15.xol.qi)=0 v(xdut.xcore.xcol15.xol.qib)={vdd}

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
    echo "note: the source line $line is not a net of the array, the wake is not run"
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
      echo "note: a storage node of cell xr{$row}c{$column} is not a net of the array, the wake is not run"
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
  echo "note: a cell lost its state at the sleeping operating point, the wake is not run"
  quit
end

* Every run starts from the same sleeping state and differs only in SLEEP's fall.
* Vectors made by let after a transient belong to its plot, so the search state is kept
* in shell variables across destroy.
set supply_text = $&supply
destroy all
let supply = $supply_text
let half = supply / 2

* The presets hold every line at its settled value, found above at gmin 1e-16, and a line
* then moves only slowly, by leakage, so the runs keep the default gmin, whose operating
* point takes a quarter of the time.
option gmin=1e-12

* the sweep (wake_sweep=1), then a bisection around the rising edge (unless wake_rise=0)
* and the falling edge
let mode = 1
let edge = t_rise_edge
set kind = rise
if wake_rise < 1
  let mode = 2
  let edge = t_fall_edge
  set kind = fall
end
if wake_sweep > 0
  let mode = 0
end
let step = 0
let stage = 0
let runs = 0
let lo = 0
let hi = 0
let lo_taken = 0
save clk sleep ready xdut.swon_in q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ xdut.xcore.xarray.sl0 xdut.xcore.xarray.sl1 xdut.xcore.xarray.sl2 xdut.xcore.xarray.sl3 xdut.xcore.xarray.sl4 xdut.xcore.xarray.sl5 xdut.xcore.xarray.sl6 xdut.xcore.xarray.sl7
+ xdut.xcore.xarray.sl8 xdut.xcore.xarray.sl9 xdut.xcore.xarray.sl10 xdut.xcore.xarray.sl11 xdut.xcore.xarray.sl12 xdut.xcore.xarray.sl13 xdut.xcore.xarray.sl14 xdut.xcore.xarray.sl15 xdut.xcore.xarray.rsl
while mode < 3
  if mode eq 0
    set kind = sweep
    let t_fall = t_sweep_start + step * 1n
  else
    if stage eq 0
      let t_fall = edge - 1.08n
    end
    if stage eq 1
      let t_fall = edge + 0.2n
    end
    if stage eq 2
      let t_fall = (lo + hi) / 2
    end
  end
  let t_start = t_fall - 62.5p
  let t_end = t_fall + 62.5p
  alter @vsleep[pwl] = [ 0 $&supply $&t_start $&supply $&t_end 0 $&t_stop 0 ]
  tran 20p $&t_stop 0 100p
  let t_ready = 0
  meas tran t_ready when v(ready)=$&half rise=1
  set ready_text = $&t_ready
  set wr_singlescale
  set wr_vecnames
  wrdata wake_{$kind}_{$&runs}.dat clk sleep ready xdut.swon_in q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ xdut.xcore.xarray.sl0 xdut.xcore.xarray.sl1 xdut.xcore.xarray.sl2 xdut.xcore.xarray.sl3 xdut.xcore.xarray.sl4 xdut.xcore.xarray.sl5 xdut.xcore.xarray.sl6 xdut.xcore.xarray.sl7
+ xdut.xcore.xarray.sl8 xdut.xcore.xarray.sl9 xdut.xcore.xarray.sl10 xdut.xcore.xarray.sl11 xdut.xcore.xarray.sl12 xdut.xcore.xarray.sl13 xdut.xcore.xarray.sl14 xdut.xcore.xarray.sl15 xdut.xcore.xarray.rsl
  echo "wake run $&runs ($kind): sleep falls at $&t_fall s, ready rises at $&t_ready s"
  destroy all

  let runs = runs + 1
  let t_ready = $ready_text
  let taken = 0
  if t_ready < edge + 2.5n
    let taken = 1
  end
  if t_ready < t_fall
    echo "note: ready rises before sleep falls in run $&runs, the search stops"
    quit
  end
  if mode eq 0
    let step = step + 1
    if step > 9
      let mode = 1
      set kind = rise
      if wake_rise < 1
        let mode = 2
        set kind = fall
      end
    end
  else
    if stage eq 2
      if taken > 0
        let lo = t_fall
      else
        let hi = t_fall
      end
      if hi - lo < 10.5p
        let stage = 3
      end
    end
    if stage eq 1
      let hi = t_fall
      let stage = 2
      if taken > 0
        echo "note: the $kind edge takes sleep even 0.2 ns after it, no bisection"
        let stage = 3
      end
      if lo_taken eq 0
        echo "note: the $kind edge does not take a sleep fall 1.08 ns ahead of it, no bisection"
        let stage = 3
      end
    end
    if stage eq 0
      let lo = t_fall
      let lo_taken = taken
      let stage = 1
    end
    if stage eq 3
      let stage = 0
      let mode = mode + 1
      let edge = t_fall_edge
      set kind = fall
    end
  end
end
echo "wake_runs = $&runs"
.endc
.end
