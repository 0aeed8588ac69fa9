sram16x16 standby: supply current of each group, clock stopped awake and asleep, clocked asleep

.include $ROOT/build/seq/sleep_sequencer.sp
.include $ROOT/spice/array.sp
.include $ROOT/spice/row_decoder.sp
.include $ROOT/spice/column.sp
.include $ROOT/spice/sram_core.sp
.include $ROOT/spice/registers.sp
.include $ROOT/build/benches/standby_stim.sp
.include $ROOT/build/benches/standby_states.sp
.param vsl_start=0.2
.param device_listing=0
.csparam device_listing={device_listing}
.csparam supply={vdd}
.csparam t_stop={t_stop}
.csparam t_awake_from={t_awake_from}
.csparam t_awake_to={t_awake_to}
.csparam t_asleep_from={t_asleep_from}
.csparam t_asleep_to={t_asleep_to}
.csparam t_clocked_from={t_clocked_from}
.csparam t_clocked_to={t_clocked_to}

* one grounded supply a group
vdd_seq vdd_seq 0 {vdd}
vdd_reg vdd_reg 0 {vdd}
vdd_dec vdd_dec 0 {vdd}
vdd_col vdd_col 0 {vdd}
vdd_ctl vdd_ctl 0 {vdd}
vdd_arr vdd_arr 0 {vdd}

* the top cell's instances, each group on its own supply (tests/test_standby.py)
XSEQ CLK RST_N SLEEP CE WE SWON_IN READY RD_REQ WR_REQ VDD_SEQ 0 sleep_sequencer
XREG CLK READY RST_N A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 RD_REQ WR_REQ DONE_N AQ0 AQ1 AQ2 AQ3 DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 DQ7 DQ8 DQ9 DQ10 DQ11 DQ12 DQ13 DQ14 DQ15 RD WR GCLK VDD_REG 0 registers
XCORE AQ0 AQ1 AQ2 AQ3 DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 DQ7 DQ8 DQ9 DQ10 DQ11 DQ12 DQ13 DQ14 DQ15 RD WR GCLK SWON_IN DONE_N Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ VDD_DEC VDD_COL VDD_CTL VDD_ARR 0 sram_core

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
* first solution and the bench stops there.
vpctl pctl 0 pwl(0 0 {t_preset_on} 0 {t_preset_on+50p} 1 {t_preset_off} 1 {t_preset_off+50p} 0)
.model preset sw vt=0.5 vh=0.1 ron=200 roff=1e18
vpre_sl0 pre_sl0 0 {vdd}
spre_sl0 xcore.xarray.sl0 pre_sl0 pctl 0 preset
vpre_sl1 pre_sl1 0 {vdd}
spre_sl1 xcore.xarray.sl1 pre_sl1 pctl 0 preset
vpre_sl2 pre_sl2 0 {vdd}
spre_sl2 xcore.xarray.sl2 pre_sl2 pctl 0 preset
vpre_sl3 pre_sl3 0 {vdd}
spre_sl3 xcore.xarray.sl3 pre_sl3 pctl 0 preset
vpre_sl4 pre_sl4 0 {vdd}
spre_sl4 xcore.xarray.sl4 pre_sl4 pctl 0 preset
vpre_sl5 pre_sl5 0 {vdd}
spre_sl5 xcore.xarray.sl5 pre_sl5 pctl 0 preset
vpre_sl6 pre_sl6 0 {vdd}
spre_sl6 xcore.xarray.sl6 pre_sl6 pctl 0 preset
vpre_sl7 pre_sl7 0 {vdd}
spre_sl7 xcore.xarray.sl7 pre_sl7 pctl 0 preset
vpre_sl8 pre_sl8 0 {vdd}
spre_sl8 xcore.xarray.sl8 pre_sl8 pctl 0 preset
vpre_sl9 pre_sl9 0 {vdd}
spre_sl9 xcore.xarray.sl9 pre_sl9 pctl 0 preset
vpre_sl10 pre_sl10 0 {vdd}
spre_sl10 xcore.xarray.sl10 pre_sl10 pctl 0 preset
vpre_sl11 pre_sl11 0 {vdd}
spre_sl11 xcore.xarray.sl11 pre_sl11 pctl 0 preset
vpre_sl12 pre_sl12 0 {vdd}
spre_sl12 xcore.xarray.sl12 pre_sl12 pctl 0 preset
vpre_sl13 pre_sl13 0 {vdd}
spre_sl13 xcore.xarray.sl13 pre_sl13 pctl 0 preset
vpre_sl14 pre_sl14 0 {vdd}
spre_sl14 xcore.xarray.sl14 pre_sl14 pctl 0 preset
vpre_sl15 pre_sl15 0 {vdd}
spre_sl15 xcore.xarray.sl15 pre_sl15 pctl 0 preset
vpre_rsl pre_rsl 0 {vdd}
spre_rsl xcore.xarray.rsl pre_rsl pctl 0 preset

* bitline preset asleep, every pair to VDD once the precharge is off and the clock has stopped
* PCH_N rising at sleep entry lifts the floating pairs above VDD, and they fall back only through
* the precharge devices' off current: at fs_hot and 85 C every pair was still 9 mV above VDD 259 ns
* later, and the column's supply read -7.05 nA in the asleep window (failure note on the pairs). Floating, the pairs settle
* within a few mV of VDD, where that same off current holds them (leakage bench).
vpblctl pblctl 0 pwl(0 0 {t_preset_off+5n} 0 {t_preset_off+5.05n} 1 {t_preset_off+7n} 1 {t_preset_off+7.05n} 0)
vpre_bl pre_bl 0 {vdd}
spre_bl0 xcore.bl0 pre_bl pblctl 0 preset
spre_blb0 xcore.blb0 pre_bl pblctl 0 preset
spre_bl1 xcore.bl1 pre_bl pblctl 0 preset
spre_blb1 xcore.blb1 pre_bl pblctl 0 preset
spre_bl2 xcore.bl2 pre_bl pblctl 0 preset
spre_blb2 xcore.blb2 pre_bl pblctl 0 preset
spre_bl3 xcore.bl3 pre_bl pblctl 0 preset
spre_blb3 xcore.blb3 pre_bl pblctl 0 preset
spre_bl4 xcore.bl4 pre_bl pblctl 0 preset
spre_blb4 xcore.blb4 pre_bl pblctl 0 preset
spre_bl5 xcore.bl5 pre_bl pblctl 0 preset
spre_blb5 xcore.blb5 pre_bl pblctl 0 preset
spre_bl6 xcore.bl6 pre_bl pblctl 0 preset
spre_blb6 xcore.blb6 pre_bl pblctl 0 preset
spre_bl7 xcore.bl7 pre_bl pblctl 0 preset
spre_blb7 xcore.blb7 pre_bl pblctl 0 preset
spre_bl8 xcore.bl8 pre_bl pblctl 0 preset
spre_blb8 xcore.blb8 pre_bl pblctl 0 preset
spre_bl9 xcore.bl9 pre_bl pblctl 0 preset
spre_blb9 xcore.blb9 pre_bl pblctl 0 preset
spre_bl10 xcore.bl10 pre_bl pblctl 0 preset
spre_blb10 xcore.blb10 pre_bl pblctl 0 preset
spre_bl11 xcore.bl11 pre_bl pblctl 0 preset
spre_blb11 xcore.blb11 pre_bl pblctl 0 preset
spre_bl12 xcore.bl12 pre_bl pblctl 0 preset
spre_blb12 xcore.blb12 pre_bl pblctl 0 preset
spre_bl13 xcore.bl13 pre_bl pblctl 0 preset
spre_blb13 xcore.blb13 pre_bl pblctl 0 preset
spre_bl14 xcore.bl14 pre_bl pblctl 0 preset
spre_blb14 xcore.blb14 pre_bl pblctl 0 preset
spre_bl15 xcore.bl15 pre_bl pblctl 0 preset
spre_blb15 xcore.blb15 pre_bl pblctl 0 preset
spre_rbl xcore.rbl pre_bl pblctl 0 preset
spre_rblb xcore.rblb pre_bl pblctl 0 preset

* The control state is unknown at the first solution, so the macro is held idle and asleep there:
* switches open, wordlines low, precharge on, write drivers and sense amplifiers off.
.ic v(swon_in)=0 v(xcore.pch_n)=0 v(xcore.wen)=0 v(xcore.sae)=0 v(xcore.rwl)=0
.ic v(xcore.wl0)=0 v(xcore.wl1)=0 v(xcore.wl2)=0 v(xcore.wl3)=0 v(xcore.wl4)=0 v(xcore.wl5)=0
.ic v(xcore.wl6)=0 v(xcore.wl7)=0 v(xcore.wl8)=0 v(xcore.wl9)=0 v(xcore.wl10)=0 v(xcore.wl11)=0
.ic v(xcore.wl12)=0 v(xcore.wl13)=0 v(xcore.wl14)=0 v(xcore.wl15)=0

.option klu

.control
* the sleeping operating point, every cell's high node held by .ic
* (every node saved: the device listing's savecurrents alone would save only the currents)
option gmin=1e-16
save all
tran 1p 2p
foreach line sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 rsl
  let found = 0
  let found = length(v(xcore.xarray.$line))
  let value = supply
  if found > 0
    let value = v(xcore.xarray.$line)[0]
  end
  if value > 0.5 * supply
    echo "note: the source line $line is not a net of the array, the bench is not run"
    quit
  end
  alter vpre_$line dc = $&value
end
let dqmin = supply
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let line = v(xcore.xarray.sl{$row})[0]
  foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let dq = abs(v(xcore.xarray.xr{$row}c{$column}_q)[0] - v(xcore.xarray.xr{$row}c{$column}_qb)[0]) / (supply - line)
    if dq < dqmin
      let dqmin = dq
    end
  end
end
echo "sleep_cell_split = $&dqmin"
if dqmin < 0.8
  echo "note: a cell lost its state at the sleeping operating point, the bench is not run"
  quit
end
destroy all

* device listing: the transient ends 1 ns before the end of a stopped window, clear of the
* clock's next ramp, where every device's current is written (build/benches/standby_devices.sp,
* .option savecurrents)
if device_listing > 0
  set filetype=ascii
  foreach window awake asleep
    let listing_to = t_{$window}_to - 1n
    let listing_from = listing_to - 0.2n
    save swon_in xcore.swon ready
    tran 20p $&listing_to $&listing_from 100p
    remzerovec
    write devices_{$window}.raw
    destroy all
  end
  quit
end

save clk ready swon_in xcore.swon rd wr xcore.sae q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ xcore.xarray.sl0 xcore.xarray.sl1 xcore.xarray.sl2 xcore.xarray.sl3 xcore.xarray.sl4 xcore.xarray.sl5 xcore.xarray.sl6 xcore.xarray.sl7 xcore.xarray.sl8 xcore.xarray.sl9 xcore.xarray.sl10 xcore.xarray.sl11 xcore.xarray.sl12 xcore.xarray.sl13 xcore.xarray.sl14 xcore.xarray.sl15 xcore.xarray.rsl
+ vdd_seq#branch vdd_reg#branch vdd_dec#branch vdd_col#branch vdd_ctl#branch vdd_arr#branch
tran 20p $&t_stop 0 100p
let reached = time[length(time) - 1]
if reached < t_stop - 1p
  echo "note: the transient stopped at $&reached s, no figure is given"
  quit
end

* each window: the state it assumes, then the current of every group
* Q holds word 1, which has its even bits set.
set windows = ( awake asleep clocked )
set labels = ( awake asleep asleep_clocked )
set units = ( na na ua )
set scales = ( 1e9 1e9 1e6 )
set awake = ( 1 0 0 )
set stops = ( 1 1 0 )
set groups = ( seq reg dec col ctl arr )
set nodes = ( swon_in xcore.swon ready )
set names = ( swon_in swon ready )
foreach index 1 2 3
  set window = $windows[$index]
  set label = $labels[$index]
  set unit = $units[$index]
  let scale = $scales[$index]
  let want = $awake[$index]
  let from = t_{$window}_from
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
        echo "note: $node falls to $&low V in the $label window, which assumes it high"
        let state = 0
      end
    else
      let level = high
      if high > 0.1 * supply
        echo "note: $node rises to $&high V in the $label window, which assumes it low"
        let state = 0
      end
    end
    echo "{$label}_{$name}_v = $&level"
  end
  foreach node rd wr xcore.sae
    let high = 1e30
    meas tran high max v($node) from=$&from to=$&to
    if high > 0.1 * supply
      echo "note: $node rises to $&high V in the $label window, which assumes it low"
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
  echo "{$label}_q_bits = $&held"
  if held < 16
    echo "note: Q does not hold word 1 through the $label window"
    let state = 0
  end

  if state > 0
    let total = 0
    let earlier = 0
    let earlier_from = from - (to - from)
    foreach group $groups
      let current = 1e30
      let previous = 1e30
      meas tran current avg i(vdd_$group) from=$&from to=$&to
      meas tran previous avg i(vdd_$group) from=$&earlier_from to=$&from
      if current > 1e29
        echo "note: the $group supply current was not measured in the $label window"
        let state = 0
      end
      let figure = -current * scale
      let total = total + figure
      let earlier = earlier - previous * scale
      echo "{$label}_{$group}_{$unit} = $&figure"
    end
    if state > 0
      echo "{$label}_{$unit} = $&total"
    end

    * a stopped window's total against the 30 ns before it
    let stopped = $stops[$index]
    if stopped > 0
      let settle = 100 * (total - earlier) / total
      echo "{$label}_settle_pct = $&settle"
      if abs(settle) > 2
        echo "note: the $label current moved by $&settle % from the 30 ns before its window"
      end
    end
  end
end

* asleep lines against their preset values
let drift = 0
foreach line sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 rsl
  let level = 1e30
  meas tran level find v(xcore.xarray.$line) at=$&t_asleep_to
  let move = abs(level - @vpre_{$line}[dc])
  if move > drift
    let drift = move
  end
end
let drift = drift * 1e3
echo "asleep_sl_drift_mv = $&drift"
.endc
.end
