sram16x16 sense amplifier input offset, bisection on the bitline split

.include $ROOT/spice/column.sp
.param dv=0
.param split_cm=0.1

vdd vdd 0 {vdd}

* a column with its 16 idle cells and wire load
xcol bl blb pch_n 0 0 sae q vdd 0 column
xc0 bl blb 0 0 vdd 0 bitcell
xc1 bl blb 0 0 vdd 0 bitcell
xc2 bl blb 0 0 vdd 0 bitcell
xc3 bl blb 0 0 vdd 0 bitcell
xc4 bl blb 0 0 vdd 0 bitcell
xc5 bl blb 0 0 vdd 0 bitcell
xc6 bl blb 0 0 vdd 0 bitcell
xc7 bl blb 0 0 vdd 0 bitcell
xc8 bl blb 0 0 vdd 0 bitcell
xc9 bl blb 0 0 vdd 0 bitcell
xc10 bl blb 0 0 vdd 0 bitcell
xc11 bl blb 0 0 vdd 0 bitcell
xc12 bl blb 0 0 vdd 0 bitcell
xc13 bl blb 0 0 vdd 0 bitcell
xc14 bl blb 0 0 vdd 0 bitcell
xc15 bl blb 0 0 vdd 0 bitcell
cbl bl 0 6f
cblb blb 0 6f
cq q 0 10f

* idle cells in alternating states; left to the operating point, they sit at their trip point at ff
.ic v(xc0.q)=0 v(xc0.qb)={vdd} v(xc1.q)={vdd} v(xc1.qb)=0
.ic v(xc2.q)=0 v(xc2.qb)={vdd} v(xc3.q)={vdd} v(xc3.qb)=0
.ic v(xc4.q)=0 v(xc4.qb)={vdd} v(xc5.q)={vdd} v(xc5.qb)=0
.ic v(xc6.q)=0 v(xc6.qb)={vdd} v(xc7.q)={vdd} v(xc7.qb)=0
.ic v(xc8.q)=0 v(xc8.qb)={vdd} v(xc9.q)={vdd} v(xc9.qb)=0
.ic v(xc10.q)=0 v(xc10.qb)={vdd} v(xc11.q)={vdd} v(xc11.qb)=0
.ic v(xc12.q)=0 v(xc12.qb)={vdd} v(xc13.q)={vdd} v(xc13.qb)=0
.ic v(xc14.q)=0 v(xc14.qb)={vdd} v(xc15.q)={vdd} v(xc15.qb)=0

* precharge released at 1 ns, then the split applied through 1 kohm
vpch pch_src 0 pwl(0 0 1n 0 1.1n {vdd})
rpch pch_src pch_n 100
vbl bl_src 0 pwl(0 {vdd} 1.1n {vdd} 1.2n {vdd-split_cm+dv/2})
rbl bl_src bl 1k
vblb blb_src 0 pwl(0 {vdd} 1.1n {vdd} 1.2n {vdd-split_cm-dv/2})
rblb blb_src blb 1k

* SAE from the replica detector and its driver, with the other 15 columns as load
vrbl rbl_src 0 pwl(0 {vdd} 1.6n {vdd} 1.8n 0)
rrbl rbl_src rbl 100
xrs rbl vdd pch_n sae rdet vdd 0 replica_sense
csae sae 0 110f

.option klu

.control
let low = -0.06
let high = 0.06
let steps = 0
while steps < 12
  let middle = (low + high) / 2
  alterparam dv = $&middle
  reset
  tran 10p 4n 0 20p
  meas tran qend find v(q) at=3.9n
  meas tran saeend find v(sae) at=3.9n
  if saeend < 0.5 * v(vdd)[0]
    echo "note: SAE did not fire"
    quit
  end
  if qend > 0.5 * v(vdd)[0]
    let high = middle
  else
    let low = middle
  end
  let steps = steps + 1
end
let offset = 500 * (low + high)
echo "offset_mv = $&offset"
.endc
.end
