sram16x16 hold static noise margin asleep, at the settled source line

.include $ROOT/spice/array_row.sp
.include $ROOT/benches/sleeping_row.sp

vdd vdd 0 {vdd}

* the two halves of one cell, loop opened, sources on the settled line
vsl cellsl 0 0
vin in 0 0
xa in outa bla 0 cellsl vdd 0 bitcell_half
xb in outb blb 0 cellsl vdd 0 bitcell_half
xpc bla blb 0 vdd precharge

.option gmin=1e-12 klu

.control
* settled line from the sleeping row, every cell checked
* a first solution at a large gmin, then the sleeping figures at gmin 1e-16
op
option gmin=1e-16
op
let value = v(vdd)
set supply = $&value
let value = v(rowsl)
set line = $&value
let worst = 10
foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let margin = abs(v(xrow.xc{$column}.q) - v(xrow.xc{$column}.qb)) - 0.8 * (v(vdd) - v(rowsl))
  if margin < worst
    let worst = margin
  end
end
if worst < 0
  echo "note: a cell of the sleeping row sits within 20% of its trip point"
  quit
end
echo "sl_v = $line"

alter vsl dc = $line
dc vin 0 $supply 0.005
set wr_singlescale
set wr_vecnames
wrdata snm.dat outa outb

* the same at a tenth of the gmin
option gmin=1e-17
op
let value = v(rowsl)
set line_low_gmin = $&value
alter vsl dc = $line_low_gmin
dc vin 0 $supply 0.005
wrdata snm_gmin.dat outa outb
.endc
.end
