sram16x16 periphery standby current by leaf cell, awake and asleep with the clock stopped

.include $ROOT/spice/array.sp
.include $ROOT/build/benches/array_states.sp
.param vsl_start=0.1
.param clk_level=0

* a supply for each leaf cell kind, so that each kind's current is read alone
varr vdd_arr 0 {vdd}
vpc vdd_pc 0 {vdd}
vwd vdd_wd 0 {vdd}
vsa vdd_sa 0 {vdd}
vol vdd_ol 0 {vdd}
vpre vdd_pre 0 {vdd}
vwl vdd_wl 0 {vdd}
vtc vdd_tc 0 {vdd}
vrs vdd_rs 0 {vdd}
vpg vdd_pg 0 {vdd}
vsd vdd_sd 0 {vdd}

* access registers cleared, address 0 held, data alternating, clock stopped
vclk clk 0 {clk_level}
vrd rd 0 0
vwr wr 0 0
vswin swin 0 {vdd}
va0 a0 0 0
va1 a1 0 0
va2 a2 0 0
va3 a3 0 0
vd0 d0 0 0
vd1 d1 0 {vdd}
vd2 d2 0 0
vd3 d3 0 {vdd}
vd4 d4 0 0
vd5 d5 0 {vdd}
vd6 d6 0 0
vd7 d7 0 {vdd}
vd8 d8 0 0
vd9 d9 0 {vdd}
vd10 d10 0 0
vd11 d11 0 {vdd}
vd12 d12 0 0
vd13 d13 0 {vdd}
vd14 d14 0 0
vd15 d15 0 {vdd}

xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl rbl rblb swon vdd_arr 0 array

* column
xpc0 bl0 blb0 pch_n vdd_pc precharge
xwd0 bl0 blb0 d0 wen vdd_wd 0 write_driver
xsa0 bl0 blb0 sae x0 xb0 vdd_sa 0 sense_amp
xol0 x0 xb0 sae q0 vdd_ol 0 dout_latch
xpc1 bl1 blb1 pch_n vdd_pc precharge
xwd1 bl1 blb1 d1 wen vdd_wd 0 write_driver
xsa1 bl1 blb1 sae x1 xb1 vdd_sa 0 sense_amp
xol1 x1 xb1 sae q1 vdd_ol 0 dout_latch
xpc2 bl2 blb2 pch_n vdd_pc precharge
xwd2 bl2 blb2 d2 wen vdd_wd 0 write_driver
xsa2 bl2 blb2 sae x2 xb2 vdd_sa 0 sense_amp
xol2 x2 xb2 sae q2 vdd_ol 0 dout_latch
xpc3 bl3 blb3 pch_n vdd_pc precharge
xwd3 bl3 blb3 d3 wen vdd_wd 0 write_driver
xsa3 bl3 blb3 sae x3 xb3 vdd_sa 0 sense_amp
xol3 x3 xb3 sae q3 vdd_ol 0 dout_latch
xpc4 bl4 blb4 pch_n vdd_pc precharge
xwd4 bl4 blb4 d4 wen vdd_wd 0 write_driver
xsa4 bl4 blb4 sae x4 xb4 vdd_sa 0 sense_amp
xol4 x4 xb4 sae q4 vdd_ol 0 dout_latch
xpc5 bl5 blb5 pch_n vdd_pc precharge
xwd5 bl5 blb5 d5 wen vdd_wd 0 write_driver
xsa5 bl5 blb5 sae x5 xb5 vdd_sa 0 sense_amp
xol5 x5 xb5 sae q5 vdd_ol 0 dout_latch
xpc6 bl6 blb6 pch_n vdd_pc precharge
xwd6 bl6 blb6 d6 wen vdd_wd 0 write_driver
xsa6 bl6 blb6 sae x6 xb6 vdd_sa 0 sense_amp
xol6 x6 xb6 sae q6 vdd_ol 0 dout_latch
xpc7 bl7 blb7 pch_n vdd_pc precharge
xwd7 bl7 blb7 d7 wen vdd_wd 0 write_driver
xsa7 bl7 blb7 sae x7 xb7 vdd_sa 0 sense_amp
xol7 x7 xb7 sae q7 vdd_ol 0 dout_latch
xpc8 bl8 blb8 pch_n vdd_pc precharge
xwd8 bl8 blb8 d8 wen vdd_wd 0 write_driver
xsa8 bl8 blb8 sae x8 xb8 vdd_sa 0 sense_amp
xol8 x8 xb8 sae q8 vdd_ol 0 dout_latch
xpc9 bl9 blb9 pch_n vdd_pc precharge
xwd9 bl9 blb9 d9 wen vdd_wd 0 write_driver
xsa9 bl9 blb9 sae x9 xb9 vdd_sa 0 sense_amp
xol9 x9 xb9 sae q9 vdd_ol 0 dout_latch
xpc10 bl10 blb10 pch_n vdd_pc precharge
xwd10 bl10 blb10 d10 wen vdd_wd 0 write_driver
xsa10 bl10 blb10 sae x10 xb10 vdd_sa 0 sense_amp
xol10 x10 xb10 sae q10 vdd_ol 0 dout_latch
xpc11 bl11 blb11 pch_n vdd_pc precharge
xwd11 bl11 blb11 d11 wen vdd_wd 0 write_driver
xsa11 bl11 blb11 sae x11 xb11 vdd_sa 0 sense_amp
xol11 x11 xb11 sae q11 vdd_ol 0 dout_latch
xpc12 bl12 blb12 pch_n vdd_pc precharge
xwd12 bl12 blb12 d12 wen vdd_wd 0 write_driver
xsa12 bl12 blb12 sae x12 xb12 vdd_sa 0 sense_amp
xol12 x12 xb12 sae q12 vdd_ol 0 dout_latch
xpc13 bl13 blb13 pch_n vdd_pc precharge
xwd13 bl13 blb13 d13 wen vdd_wd 0 write_driver
xsa13 bl13 blb13 sae x13 xb13 vdd_sa 0 sense_amp
xol13 x13 xb13 sae q13 vdd_ol 0 dout_latch
xpc14 bl14 blb14 pch_n vdd_pc precharge
xwd14 bl14 blb14 d14 wen vdd_wd 0 write_driver
xsa14 bl14 blb14 sae x14 xb14 vdd_sa 0 sense_amp
xol14 x14 xb14 sae q14 vdd_ol 0 dout_latch
xpc15 bl15 blb15 pch_n vdd_pc precharge
xwd15 bl15 blb15 d15 wen vdd_wd 0 write_driver
xsa15 bl15 blb15 sae x15 xb15 vdd_sa 0 sense_amp
xol15 x15 xb15 sae q15 vdd_ol 0 dout_latch
xpcr rbl rblb pch_n vdd_pc precharge

* row decoder
xpl a0 a1 wlen pl0 pl1 pl2 pl3 vdd_pre 0 predecoder
xph a2 a3 vdd_pre ph0 ph1 ph2 ph3 vdd_pre 0 predecoder
xpr 0 0 wlen pr0 pr1 pr2 pr3 vdd_pre 0 predecoder
xw0 pl0 ph0 wl0 vdd_wl 0 wl_driver
xw1 pl1 ph0 wl1 vdd_wl 0 wl_driver
xw2 pl2 ph0 wl2 vdd_wl 0 wl_driver
xw3 pl3 ph0 wl3 vdd_wl 0 wl_driver
xw4 pl0 ph1 wl4 vdd_wl 0 wl_driver
xw5 pl1 ph1 wl5 vdd_wl 0 wl_driver
xw6 pl2 ph1 wl6 vdd_wl 0 wl_driver
xw7 pl3 ph1 wl7 vdd_wl 0 wl_driver
xw8 pl0 ph2 wl8 vdd_wl 0 wl_driver
xw9 pl1 ph2 wl9 vdd_wl 0 wl_driver
xw10 pl2 ph2 wl10 vdd_wl 0 wl_driver
xw11 pl3 ph2 wl11 vdd_wl 0 wl_driver
xw12 pl0 ph3 wl12 vdd_wl 0 wl_driver
xw13 pl1 ph3 wl13 vdd_wl 0 wl_driver
xw14 pl2 ph3 wl14 vdd_wl 0 wl_driver
xw15 pl3 ph3 wl15 vdd_wl 0 wl_driver
xwr pr0 vdd_wl rwl vdd_wl 0 wl_driver

* control
xrs rbl rd pch_n sae rdet vdd_rs 0 replica_sense
xtc clk rd wr rdet sae pchb wlen wen done_n vdd_tc 0 timing_ctrl
xpg pchb swon pch_n vdd_pg 0 precharge_gate
xsd swin swon vdd_sd 0 sleep_driver

* output latches hold alternating words; the SAE latch and the done latch cleared,
* as the awake state leaves them when SWON falls
.ic v(xrs.slt)=0 v(xrs.slb)={vdd} v(xtc.hold)=0 v(xtc.holdb)={vdd}
.ic v(xol0.qib)={vdd} v(xol0.qi)=0
.ic v(xol1.qi)={vdd} v(xol1.qib)=0
.ic v(xol2.qib)={vdd} v(xol2.qi)=0
.ic v(xol3.qi)={vdd} v(xol3.qib)=0
.ic v(xol4.qib)={vdd} v(xol4.qi)=0
.ic v(xol5.qi)={vdd} v(xol5.qib)=0
.ic v(xol6.qib)={vdd} v(xol6.qi)=0
.ic v(xol7.qi)={vdd} v(xol7.qib)=0
.ic v(xol8.qib)={vdd} v(xol8.qi)=0
.ic v(xol9.qi)={vdd} v(xol9.qib)=0
.ic v(xol10.qib)={vdd} v(xol10.qi)=0
.ic v(xol11.qi)={vdd} v(xol11.qib)=0
.ic v(xol12.qib)={vdd} v(xol12.qi)=0
.ic v(xol13.qi)={vdd} v(xol13.qib)=0
.ic v(xol14.qib)={vdd} v(xol14.qi)=0
.ic v(xol15.qi)={vdd} v(xol15.qib)=0

* estimated wire loads across the 17 columns
csae sae 0 10f
cpch pch_n 0 10f
cwen wen 0 10f
cwlen wlen 0 5f

.option klu
.option gmin=1e-16

.control
* awake, then asleep, each a transient from its own operating point with the inputs held,
* averaged over its last 30 ns
foreach state awake asleep
  strcmp sleeping $state asleep
  if $sleeping = 0
    alter vswin dc=0
  end
  tran 0.5n 200n
  let high = 0
  foreach net sae wen wlen
    if v($net)[length(v($net)) - 1] > 0.1
      echo "note: $net is not low, $state"
      let high = 1
    end
  end
  if high > 0
    quit
  end
  foreach kind arr pc wd sa ol pre wl tc rs pg sd
    meas tran current avg i(v$kind) from=170n to=200n
    let pa = -current * 1e12
    echo {$state}_{$kind}_pa = $&pa
  end
end
let lowest = vecmin(v(bl0))
echo asleep_bl0_v = $&lowest
.endc
.end
