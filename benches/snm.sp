sram16x16 hold static noise margin asleep, at the settled source line, with the access devices' drains at VDD and at VSS

.include $ROOT/spice/array_row.sp
.include $ROOT/build/benches/snm_states.sp
.param vsl_start=0.2

vdd vdd 0 {vdd}

* a sleeping row of the drawn array, with its wordline and switch-driver loads, which gives the
* settled source line. Its pairs are held at VDD by the precharge. Floating, they sit within 4 mV
* of VDD at 85 C (leakage bench), and in one sample at sf_cold they fell to 1.2 to 1.3 V and the
* row's operating point landed on a flipped cell at one of the two gmin values (failure note on
* the SNM row's floating pairs). Pairs at VDD feed the most access leakage into the line, so the
* line is at its highest.
xrow rowbl0 rowbl1 rowbl2 rowbl3 rowbl4 rowbl5 rowbl6 rowbl7 rowbl8 rowbl9 rowbl10 rowbl11 rowbl12 rowbl13 rowbl14 rowbl15 rowblb0 rowblb1 rowblb2 rowblb3 rowblb4 rowblb5 rowblb6 rowblb7 rowblb8 rowblb9 rowblb10 rowblb11 rowblb12 rowblb13 rowblb14 rowblb15 rowwl rowswon vdd 0 array_row
xrowpc0 rowbl0 rowblb0 0 vdd precharge
xrowpc1 rowbl1 rowblb1 0 vdd precharge
xrowpc2 rowbl2 rowblb2 0 vdd precharge
xrowpc3 rowbl3 rowblb3 0 vdd precharge
xrowpc4 rowbl4 rowblb4 0 vdd precharge
xrowpc5 rowbl5 rowblb5 0 vdd precharge
xrowpc6 rowbl6 rowblb6 0 vdd precharge
xrowpc7 rowbl7 rowblb7 0 vdd precharge
xrowpc8 rowbl8 rowblb8 0 vdd precharge
xrowpc9 rowbl9 rowblb9 0 vdd precharge
xrowpc10 rowbl10 rowblb10 0 vdd precharge
xrowpc11 rowbl11 rowblb11 0 vdd precharge
xrowpc12 rowbl12 rowblb12 0 vdd precharge
xrowpc13 rowbl13 rowblb13 0 vdd precharge
xrowpc14 rowbl14 rowblb14 0 vdd precharge
xrowpc15 rowbl15 rowblb15 0 vdd precharge

* in HSPICE mode ngspice solves every DC sweep point from scratch, the row included, and asleep at
* gmin 1e-16 the row can need gmin stepping at each point. The row is woken with its wordline high
* for the sweeps (rowwake at VDD), where it solves in a few iterations. It shares only the ideal
* VDD and ground with the half cells, so their curves do not change.
vrowwake rowwake 0 0
xrowwl rowwake rowwake rowwl vdd 0 wl_driver
xrowsd rowwake rowswon vdd 0 sleep_driver

* the two halves of one cell, loop opened, sources on the settled line; the access devices'
* drains at either end of the range of the floating pairs, VDD and VSS
vsl cellsl 0 0
vin in 0 0
vdrain drain 0 0
xa in outa drain 0 cellsl vdd 0 bitcell_half
xb in outb drain 0 cellsl vdd 0 bitcell_half

.option klu

.control
* the settled line at gmin 1e-16 and again at 1e-17, every cell's high node held by .ic
foreach result snm.dat snm_gmin.dat
  strcmp low_gmin $result snm_gmin.dat
  if $low_gmin = 0
    option gmin=1e-17
  else
    option gmin=1e-16
  end
  tran 1p 2p
  let found = 0
  let found = length(v(xrow.sl))
  if found < 1
    echo "note: the source line sl is not a net of the row"
    quit
  end
  let supply = v(vdd)[0]
  let line = v(xrow.sl)[0]
  if v(rowswon)[0] > 0.1 * supply or v(rowwl)[0] > 0.1 * supply
    echo "note: the row is not asleep with its wordline low"
    quit
  end
  let worst = 10
  foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let found = 0
    let found = length(v(xrow.xc{$column}_q)) + length(v(xrow.xc{$column}_qb))
    if found < 2
      echo "note: a storage node of cell xc{$column} is not a net of the row"
      quit
    end
    let margin = abs(v(xrow.xc{$column}_q)[0] - v(xrow.xc{$column}_qb)[0]) - 0.8 * (supply - line)
    if margin < worst
      let worst = margin
    end
  end
  if worst < 0
    echo "note: a cell of the sleeping row sits within 20% of its trip point"
    quit
  end
  set line_value = "$&line"
  set supply_value = "$&supply"
  if $low_gmin <> 0
    echo "sl_v = $line_value"
  end

  alter vsl dc = $line_value
  alter vrowwake dc = $supply_value
  set wr_singlescale
  set wr_vecnames
  alter vdrain dc = $supply_value
  dc vin 0 $supply_value 0.005
  wrdata $result outa outb
  alter vdrain dc = 0
  dc vin 0 $supply_value 0.005
  wrdata low_$result outa outb
  alter vrowwake dc = 0
end
.endc
.end
