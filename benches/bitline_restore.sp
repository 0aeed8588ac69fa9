sram16x16 bitline restore at wake, both lines of every pair starting at VSS

.include $ROOT/spice/array.sp
.include $ROOT/build/benches/array_states.sp
.param vsl_start=0.1
.include $ROOT/spice/column.sp

vdd vdd 0 {vdd}

* the sequencer's SWON_IN rises at 2 ns; everything else idles as after the last access
vswin swin 0 pwl(0 0 2n 0 2.1n {vdd})
xsd swin swon vdd 0 sleep_driver
xpg vdd swon pch_n vdd 0 precharge_gate

xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl rbl rblb swon vdd 0 array

* the 16 columns, the replica precharge and its detector, which holds SAE low
xcol0 bl0 blb0 pch_n 0 0 sae q0 vdd 0 column
xcol1 bl1 blb1 pch_n 0 0 sae q1 vdd 0 column
xcol2 bl2 blb2 pch_n 0 0 sae q2 vdd 0 column
xcol3 bl3 blb3 pch_n 0 0 sae q3 vdd 0 column
xcol4 bl4 blb4 pch_n 0 0 sae q4 vdd 0 column
xcol5 bl5 blb5 pch_n 0 0 sae q5 vdd 0 column
xcol6 bl6 blb6 pch_n 0 0 sae q6 vdd 0 column
xcol7 bl7 blb7 pch_n 0 0 sae q7 vdd 0 column
xcol8 bl8 blb8 pch_n 0 0 sae q8 vdd 0 column
xcol9 bl9 blb9 pch_n 0 0 sae q9 vdd 0 column
xcol10 bl10 blb10 pch_n 0 0 sae q10 vdd 0 column
xcol11 bl11 blb11 pch_n 0 0 sae q11 vdd 0 column
xcol12 bl12 blb12 pch_n 0 0 sae q12 vdd 0 column
xcol13 bl13 blb13 pch_n 0 0 sae q13 vdd 0 column
xcol14 bl14 blb14 pch_n 0 0 sae q14 vdd 0 column
xcol15 bl15 blb15 pch_n 0 0 sae q15 vdd 0 column
xpcr rbl rblb pch_n vdd precharge
xrs rbl 0 pch_n sae rdet vdd 0 replica_sense

* every wordline driven low
xwl0 0 0 wl0 vdd 0 wl_driver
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

* estimated wire loads, as in the core
csae sae 0 10f
cpch pch_n 0 10f

* asleep long enough for the lowest level the floating pairs reach
.ic v(bl0)=0
.ic v(bl1)=0
.ic v(bl2)=0
.ic v(bl3)=0
.ic v(bl4)=0
.ic v(bl5)=0
.ic v(bl6)=0
.ic v(bl7)=0
.ic v(bl8)=0
.ic v(bl9)=0
.ic v(bl10)=0
.ic v(bl11)=0
.ic v(bl12)=0
.ic v(bl13)=0
.ic v(bl14)=0
.ic v(bl15)=0
.ic v(blb0)=0
.ic v(blb1)=0
.ic v(blb2)=0
.ic v(blb3)=0
.ic v(blb4)=0
.ic v(blb5)=0
.ic v(blb6)=0
.ic v(blb7)=0
.ic v(blb8)=0
.ic v(blb9)=0
.ic v(blb10)=0
.ic v(blb11)=0
.ic v(blb12)=0
.ic v(blb13)=0
.ic v(blb14)=0
.ic v(blb15)=0
.ic v(rbl)=0
.ic v(rblb)=0

.option klu

.control
tran 5p 8n
let supply = v(vdd)[0]
let half = supply / 2
let restored = 0.97 * supply
let t_swon = -1
meas tran t_swon when v(swon)=$&half rise=1
if t_swon < 0
  echo "note: SWON never rose"
  quit
end
let latest = 0
foreach bitline bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 rbl rblb
  let t_line = -1
  meas tran t_line when v($bitline)=$&restored rise=1
  if t_line < 0
    echo "note: $bitline never came within 3% of VDD"
    quit
  end
  if t_line > latest
    let latest = t_line
  end
end
let restore = (latest - t_swon) * 1e9
let peak = -1
meas tran peak min i(vdd) from=2n to=8n
let peak_ma = -peak * 1e3
echo "restore_ns = $&restore"
echo "wake_peak_supply_ma = $&peak_ma"
.endc
.end
