v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} -200 20 0 0 {name=p2 lab=RD}
C {devices/ipin.sym} -200 40 0 0 {name=p3 lab=WR}
C {devices/ipin.sym} -200 60 0 0 {name=p4 lab=RDET}
C {devices/ipin.sym} -200 70 0 0 {name=p11 lab=SAE}
C {devices/opin.sym} -200 80 0 0 {name=p5 lab=PCHB}
C {devices/opin.sym} -200 100 0 0 {name=p6 lab=WLEN}
C {devices/opin.sym} -200 120 0 0 {name=p7 lab=WEN}
C {devices/opin.sym} -200 140 0 0 {name=p8 lab=DONE_N}
C {devices/iopin.sym} -200 160 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -200 180 0 0 {name=p10 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=MP1a
L=0.15
W=1.68
nf=1
mult=1
ad=0.336
pd=3.76
as=0.4872
ps=3.94
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 70 0 1 {name=l0a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 130 0 1 {name=l0b sig_type=std_logic lab=ACTB_1}
C {devices/lab_pin.sym} 80 100 0 0 {name=l0c sig_type=std_logic lab=RD}
C {devices/lab_pin.sym} 120 100 0 1 {name=l0d sig_type=std_logic lab=VDD}
T {access active} 160 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 100 0 0 {name=MP1b
L=0.15
W=1.68
nf=1
mult=1
ad=0.4872
pd=3.94
as=0.336
ps=3.76
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 480 70 0 1 {name=l1a sig_type=std_logic lab=ACTB_1}
C {devices/lab_pin.sym} 480 130 0 1 {name=l1b sig_type=std_logic lab=ACTB}
C {devices/lab_pin.sym} 440 100 0 0 {name=l1c sig_type=std_logic lab=WR}
C {devices/lab_pin.sym} 480 100 0 1 {name=l1d sig_type=std_logic lab=VDD}
T {same as the first device of the gate} 520 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 100 0 0 {name=MN1a
L=0.18
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 840 70 0 1 {name=l2a sig_type=std_logic lab=ACTB}
C {devices/lab_pin.sym} 840 130 0 1 {name=l2b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 100 0 0 {name=l2c sig_type=std_logic lab=RD}
C {devices/lab_pin.sym} 840 100 0 1 {name=l2d sig_type=std_logic lab=VSS}
T {same as its partner in the gate; 0.18 um wherever off in standby} 880 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 100 0 0 {name=MN1b
L=0.18
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 70 0 1 {name=l3a sig_type=std_logic lab=ACTB}
C {devices/lab_pin.sym} 1200 130 0 1 {name=l3b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 100 0 0 {name=l3c sig_type=std_logic lab=WR}
C {devices/lab_pin.sym} 1200 100 0 1 {name=l3d sig_type=std_logic lab=VSS}
T {same as the first device of the gate} 1240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 260 0 0 {name=MP2
L=0.18
W=2.52
nf=1
mult=1
ad=0.7308
pd=5.62
as=0.7308
ps=5.62
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 120 230 0 1 {name=l4a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 290 0 1 {name=l4b sig_type=std_logic lab=ACT}
C {devices/lab_pin.sym} 80 260 0 0 {name=l4c sig_type=std_logic lab=ACTB}
C {devices/lab_pin.sym} 120 260 0 1 {name=l4d sig_type=std_logic lab=VDD}
T {hvt at 0.18 um wherever off in standby; widened on the wordline path} 160 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 260 0 0 {name=MN2
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 480 230 0 1 {name=l5a sig_type=std_logic lab=ACT}
C {devices/lab_pin.sym} 480 290 0 1 {name=l5b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 260 0 0 {name=l5c sig_type=std_logic lab=ACTB}
C {devices/lab_pin.sym} 480 260 0 1 {name=l5d sig_type=std_logic lab=VSS}
T {half the pull-up width, for a threshold near VDD/2} 520 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 260 0 0 {name=MP3
L=0.15
W=1.68
nf=1
mult=1
ad=0.4872
pd=3.94
as=0.4872
ps=3.94
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 840 230 0 1 {name=l6a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 840 290 0 1 {name=l6b sig_type=std_logic lab=WLENB}
C {devices/lab_pin.sym} 800 260 0 0 {name=l6c sig_type=std_logic lab=ACT}
C {devices/lab_pin.sym} 840 260 0 1 {name=l6d sig_type=std_logic lab=VDD}
T {wordline enable lags the address registers by two stages} 880 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 260 0 0 {name=MN3
L=0.18
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 230 0 1 {name=l7a sig_type=std_logic lab=WLENB}
C {devices/lab_pin.sym} 1200 290 0 1 {name=l7b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 260 0 0 {name=l7c sig_type=std_logic lab=ACT}
C {devices/lab_pin.sym} 1200 260 0 1 {name=l7d sig_type=std_logic lab=VSS}
T {half the pull-up width, for a threshold near VDD/2} 1240 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 420 0 0 {name=MP4a
L=0.15
W=4.0
nf=1
mult=1
ad=0.8
pd=8.4
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 120 390 0 1 {name=l8a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 450 0 1 {name=l8b sig_type=std_logic lab=WLEN_4}
C {devices/lab_pin.sym} 80 420 0 0 {name=l8c sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 120 420 0 1 {name=l8d sig_type=std_logic lab=VDD}
T {wordline ends at SAE; twice the 2.0 um inverter, two in series} 160 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 420 0 0 {name=MN4
L=0.15
W=1.0
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 480 390 0 1 {name=l9a sig_type=std_logic lab=WLEN}
C {devices/lab_pin.sym} 480 450 0 1 {name=l9b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 420 0 0 {name=l9c sig_type=std_logic lab=WLENB}
C {devices/lab_pin.sym} 480 420 0 1 {name=l9d sig_type=std_logic lab=VSS}
T {as in the inverter it replaced} 520 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 420 0 0 {name=MP5
L=0.3
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 840 390 0 1 {name=l10a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 840 450 0 1 {name=l10b sig_type=std_logic lab=AD1}
C {devices/lab_pin.sym} 800 420 0 0 {name=l10c sig_type=std_logic lab=ACT}
C {devices/lab_pin.sym} 840 420 0 1 {name=l10d sig_type=std_logic lab=VDD}
T {hold-off chain, precharge returns after the wordline and drivers end; long chains keep the regular vt: the 0.84/0.3 um pull-up leaks 1.3 pA off at ff_hot} 880 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 420 0 0 {name=MN5
L=0.3
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 390 0 1 {name=l11a sig_type=std_logic lab=AD1}
C {devices/lab_pin.sym} 1200 450 0 1 {name=l11b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 420 0 0 {name=l11c sig_type=std_logic lab=ACT}
C {devices/lab_pin.sym} 1200 420 0 1 {name=l11d sig_type=std_logic lab=VSS}
T {long channel, part of the delay chain} 1240 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 580 0 0 {name=MP6
L=0.3
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 550 0 1 {name=l12a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 610 0 1 {name=l12b sig_type=std_logic lab=AD2}
C {devices/lab_pin.sym} 80 580 0 0 {name=l12c sig_type=std_logic lab=AD1}
C {devices/lab_pin.sym} 120 580 0 1 {name=l12d sig_type=std_logic lab=VDD}
T {long channel, part of the delay chain} 160 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 580 0 0 {name=MN6
L=0.3
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 480 550 0 1 {name=l13a sig_type=std_logic lab=AD2}
C {devices/lab_pin.sym} 480 610 0 1 {name=l13b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 580 0 0 {name=l13c sig_type=std_logic lab=AD1}
C {devices/lab_pin.sym} 480 580 0 1 {name=l13d sig_type=std_logic lab=VSS}
T {long channel, part of the delay chain} 520 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 580 0 0 {name=MP7
L=0.3
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 840 550 0 1 {name=l14a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 840 610 0 1 {name=l14b sig_type=std_logic lab=AD3}
C {devices/lab_pin.sym} 800 580 0 0 {name=l14c sig_type=std_logic lab=AD2}
C {devices/lab_pin.sym} 840 580 0 1 {name=l14d sig_type=std_logic lab=VDD}
T {long channel, part of the delay chain} 880 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 580 0 0 {name=MN7
L=0.3
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 550 0 1 {name=l15a sig_type=std_logic lab=AD3}
C {devices/lab_pin.sym} 1200 610 0 1 {name=l15b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 580 0 0 {name=l15c sig_type=std_logic lab=AD2}
C {devices/lab_pin.sym} 1200 580 0 1 {name=l15d sig_type=std_logic lab=VSS}
T {long channel, part of the delay chain} 1240 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 740 0 0 {name=MP8
L=0.3
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 710 0 1 {name=l16a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 770 0 1 {name=l16b sig_type=std_logic lab=ACTD}
C {devices/lab_pin.sym} 80 740 0 0 {name=l16c sig_type=std_logic lab=AD3}
C {devices/lab_pin.sym} 120 740 0 1 {name=l16d sig_type=std_logic lab=VDD}
T {long channel, part of the delay chain} 160 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 740 0 0 {name=MN8
L=0.3
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 480 710 0 1 {name=l17a sig_type=std_logic lab=ACTD}
C {devices/lab_pin.sym} 480 770 0 1 {name=l17b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 740 0 0 {name=l17c sig_type=std_logic lab=AD3}
C {devices/lab_pin.sym} 480 740 0 1 {name=l17d sig_type=std_logic lab=VSS}
T {long channel, part of the delay chain} 520 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 740 0 0 {name=MP9a
L=0.15
W=1.68
nf=1
mult=1
ad=0.336
pd=3.76
as=0.4872
ps=3.94
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 840 710 0 1 {name=l18a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 840 770 0 1 {name=l18b sig_type=std_logic lab=PCHB_9}
C {devices/lab_pin.sym} 800 740 0 0 {name=l18c sig_type=std_logic lab=ACT}
C {devices/lab_pin.sym} 840 740 0 1 {name=l18d sig_type=std_logic lab=VDD}
T {same as its partner in the gate} 880 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1180 740 0 0 {name=MP9b
L=0.15
W=1.68
nf=1
mult=1
ad=0.4872
pd=3.94
as=0.336
ps=3.76
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 710 0 1 {name=l19a sig_type=std_logic lab=PCHB_9}
C {devices/lab_pin.sym} 1200 770 0 1 {name=l19b sig_type=std_logic lab=PCHB}
C {devices/lab_pin.sym} 1160 740 0 0 {name=l19c sig_type=std_logic lab=ACTD}
C {devices/lab_pin.sym} 1200 740 0 1 {name=l19d sig_type=std_logic lab=VDD}
T {same as the first device of the gate} 1240 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 900 0 0 {name=MN9a
L=0.18
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 870 0 1 {name=l20a sig_type=std_logic lab=PCHB}
C {devices/lab_pin.sym} 120 930 0 1 {name=l20b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 900 0 0 {name=l20c sig_type=std_logic lab=ACT}
C {devices/lab_pin.sym} 120 900 0 1 {name=l20d sig_type=std_logic lab=VSS}
T {same as its partner in the gate} 160 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 900 0 0 {name=MN9b
L=0.18
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 480 870 0 1 {name=l21a sig_type=std_logic lab=PCHB}
C {devices/lab_pin.sym} 480 930 0 1 {name=l21b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 900 0 0 {name=l21c sig_type=std_logic lab=ACTD}
C {devices/lab_pin.sym} 480 900 0 1 {name=l21d sig_type=std_logic lab=VSS}
T {same as the first device of the gate} 520 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1060 0 0 {name=MP11
L=0.15
W=1.68
nf=1
mult=1
ad=0.4872
pd=3.94
as=0.4872
ps=3.94
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 1030 0 1 {name=l24a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 1090 0 1 {name=l24b sig_type=std_logic lab=WENB}
C {devices/lab_pin.sym} 80 1060 0 0 {name=l24c sig_type=std_logic lab=WR}
C {devices/lab_pin.sym} 120 1060 0 1 {name=l24d sig_type=std_logic lab=VDD}
T {sized with its partner} 160 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 1060 0 0 {name=MN11
L=0.18
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 480 1030 0 1 {name=l25a sig_type=std_logic lab=WENB}
C {devices/lab_pin.sym} 480 1090 0 1 {name=l25b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 1060 0 0 {name=l25c sig_type=std_logic lab=WR}
C {devices/lab_pin.sym} 480 1060 0 1 {name=l25d sig_type=std_logic lab=VSS}
T {half the pull-up width, for a threshold near VDD/2} 520 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 820 1060 0 0 {name=MP12
L=0.18
W=4.0
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 840 1030 0 1 {name=l26a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 840 1090 0 1 {name=l26b sig_type=std_logic lab=WEN}
C {devices/lab_pin.sym} 800 1060 0 0 {name=l26c sig_type=std_logic lab=WENB}
C {devices/lab_pin.sym} 840 1060 0 1 {name=l26d sig_type=std_logic lab=VDD}
T {16 write drivers, about 60 fF estimated; widened for the hvt} 880 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 1060 0 0 {name=MN12
L=0.15
W=1.5
nf=1
mult=1
ad=0.435
pd=3.58
as=0.435
ps=3.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 1030 0 1 {name=l27a sig_type=std_logic lab=WEN}
C {devices/lab_pin.sym} 1200 1090 0 1 {name=l27b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 1060 0 0 {name=l27c sig_type=std_logic lab=WENB}
C {devices/lab_pin.sym} 1200 1060 0 1 {name=l27d sig_type=std_logic lab=VSS}
T {half the pull-up width, for a threshold near VDD/2} 1240 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1220 0 0 {name=MP17
L=0.3
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 1190 0 1 {name=l28a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 1250 0 1 {name=l28b sig_type=std_logic lab=RT1}
C {devices/lab_pin.sym} 80 1220 0 0 {name=l28c sig_type=std_logic lab=RDET}
C {devices/lab_pin.sym} 120 1220 0 1 {name=l28d sig_type=std_logic lab=VDD}
T {read end, after SAE and the output latches} 160 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 1220 0 0 {name=MN17
L=0.3
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 480 1190 0 1 {name=l29a sig_type=std_logic lab=RT1}
C {devices/lab_pin.sym} 480 1250 0 1 {name=l29b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 1220 0 0 {name=l29c sig_type=std_logic lab=RDET}
C {devices/lab_pin.sym} 480 1220 0 1 {name=l29d sig_type=std_logic lab=VSS}
T {long channel, part of the delay chain} 520 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 1220 0 0 {name=MP18
L=0.3
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 840 1190 0 1 {name=l30a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 840 1250 0 1 {name=l30b sig_type=std_logic lab=RT2}
C {devices/lab_pin.sym} 800 1220 0 0 {name=l30c sig_type=std_logic lab=RT1}
C {devices/lab_pin.sym} 840 1220 0 1 {name=l30d sig_type=std_logic lab=VDD}
T {long channel, part of the delay chain} 880 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 1220 0 0 {name=MN18
L=0.3
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 1190 0 1 {name=l31a sig_type=std_logic lab=RT2}
C {devices/lab_pin.sym} 1200 1250 0 1 {name=l31b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 1220 0 0 {name=l31c sig_type=std_logic lab=RT1}
C {devices/lab_pin.sym} 1200 1220 0 1 {name=l31d sig_type=std_logic lab=VSS}
T {long channel, part of the delay chain} 1240 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1380 0 0 {name=MP19
L=0.3
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 1350 0 1 {name=l32a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 1410 0 1 {name=l32b sig_type=std_logic lab=RT3}
C {devices/lab_pin.sym} 80 1380 0 0 {name=l32c sig_type=std_logic lab=RT2}
C {devices/lab_pin.sym} 120 1380 0 1 {name=l32d sig_type=std_logic lab=VDD}
T {long channel, part of the delay chain} 160 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 1380 0 0 {name=MN19
L=0.3
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 480 1350 0 1 {name=l33a sig_type=std_logic lab=RT3}
C {devices/lab_pin.sym} 480 1410 0 1 {name=l33b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 1380 0 0 {name=l33c sig_type=std_logic lab=RT2}
C {devices/lab_pin.sym} 480 1380 0 1 {name=l33d sig_type=std_logic lab=VSS}
T {long channel, part of the delay chain} 520 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 1380 0 0 {name=MP20
L=0.3
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 840 1350 0 1 {name=l34a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 840 1410 0 1 {name=l34b sig_type=std_logic lab=RDETD}
C {devices/lab_pin.sym} 800 1380 0 0 {name=l34c sig_type=std_logic lab=RT3}
C {devices/lab_pin.sym} 840 1380 0 1 {name=l34d sig_type=std_logic lab=VDD}
T {long channel, part of the delay chain} 880 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 1380 0 0 {name=MN20
L=0.3
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 1350 0 1 {name=l35a sig_type=std_logic lab=RDETD}
C {devices/lab_pin.sym} 1200 1410 0 1 {name=l35b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 1380 0 0 {name=l35c sig_type=std_logic lab=RT3}
C {devices/lab_pin.sym} 1200 1380 0 1 {name=l35d sig_type=std_logic lab=VSS}
T {long channel, part of the delay chain} 1240 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1540 0 0 {name=MP21a
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 1510 0 1 {name=l36a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 1570 0 1 {name=l36b sig_type=std_logic lab=DONERN}
C {devices/lab_pin.sym} 80 1540 0 0 {name=l36c sig_type=std_logic lab=RD}
C {devices/lab_pin.sym} 120 1540 0 1 {name=l36d sig_type=std_logic lab=VDD}
T {same as its partner in the gate} 160 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 1540 0 0 {name=MP21b
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 480 1510 0 1 {name=l37a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 1570 0 1 {name=l37b sig_type=std_logic lab=DONERN}
C {devices/lab_pin.sym} 440 1540 0 0 {name=l37c sig_type=std_logic lab=RDETD}
C {devices/lab_pin.sym} 480 1540 0 1 {name=l37d sig_type=std_logic lab=VDD}
T {same as the first device of the gate} 520 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 1540 0 0 {name=MN21a
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.168
ps=2.08
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 840 1510 0 1 {name=l38a sig_type=std_logic lab=DONERN}
C {devices/lab_pin.sym} 840 1570 0 1 {name=l38b sig_type=std_logic lab=DONERN_21}
C {devices/lab_pin.sym} 800 1540 0 0 {name=l38c sig_type=std_logic lab=RD}
C {devices/lab_pin.sym} 840 1540 0 1 {name=l38d sig_type=std_logic lab=VSS}
T {stacked pair} 880 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 1540 0 0 {name=MN21b
L=0.15
W=0.84
nf=1
mult=1
ad=0.168
pd=2.08
as=0.2436
ps=2.26
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 1510 0 1 {name=l39a sig_type=std_logic lab=DONERN_21}
C {devices/lab_pin.sym} 1200 1570 0 1 {name=l39b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 1540 0 0 {name=l39c sig_type=std_logic lab=RDETD}
C {devices/lab_pin.sym} 1200 1540 0 1 {name=l39d sig_type=std_logic lab=VSS}
T {same as the first device of the gate} 1240 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1700 0 0 {name=MP30
L=0.5
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 1670 0 1 {name=l40a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 1730 0 1 {name=l40b sig_type=std_logic lab=WT1}
C {devices/lab_pin.sym} 80 1700 0 0 {name=l40c sig_type=std_logic lab=WR}
C {devices/lab_pin.sym} 120 1700 0 1 {name=l40d sig_type=std_logic lab=VDD}
T {write pulse chain, well over 1.5 times the shortest write at sf_cold} 160 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 1700 0 0 {name=MN30
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 480 1670 0 1 {name=l41a sig_type=std_logic lab=WT1}
C {devices/lab_pin.sym} 480 1730 0 1 {name=l41b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 1700 0 0 {name=l41c sig_type=std_logic lab=WR}
C {devices/lab_pin.sym} 480 1700 0 1 {name=l41d sig_type=std_logic lab=VSS}
T {long channel, part of the delay chain} 520 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 1700 0 0 {name=MP31
L=0.5
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 840 1670 0 1 {name=l42a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 840 1730 0 1 {name=l42b sig_type=std_logic lab=WT2}
C {devices/lab_pin.sym} 800 1700 0 0 {name=l42c sig_type=std_logic lab=WT1}
C {devices/lab_pin.sym} 840 1700 0 1 {name=l42d sig_type=std_logic lab=VDD}
T {long channel, part of the delay chain} 880 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 1700 0 0 {name=MN31
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 1670 0 1 {name=l43a sig_type=std_logic lab=WT2}
C {devices/lab_pin.sym} 1200 1730 0 1 {name=l43b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 1700 0 0 {name=l43c sig_type=std_logic lab=WT1}
C {devices/lab_pin.sym} 1200 1700 0 1 {name=l43d sig_type=std_logic lab=VSS}
T {long channel, part of the delay chain} 1240 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1860 0 0 {name=MP32
L=0.5
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 1830 0 1 {name=l44a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 1890 0 1 {name=l44b sig_type=std_logic lab=WT3}
C {devices/lab_pin.sym} 80 1860 0 0 {name=l44c sig_type=std_logic lab=WT2}
C {devices/lab_pin.sym} 120 1860 0 1 {name=l44d sig_type=std_logic lab=VDD}
T {long channel, part of the delay chain} 160 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 1860 0 0 {name=MN32
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 480 1830 0 1 {name=l45a sig_type=std_logic lab=WT3}
C {devices/lab_pin.sym} 480 1890 0 1 {name=l45b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 1860 0 0 {name=l45c sig_type=std_logic lab=WT2}
C {devices/lab_pin.sym} 480 1860 0 1 {name=l45d sig_type=std_logic lab=VSS}
T {long channel, part of the delay chain} 520 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 1860 0 0 {name=MP33
L=0.5
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 840 1830 0 1 {name=l46a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 840 1890 0 1 {name=l46b sig_type=std_logic lab=WT4}
C {devices/lab_pin.sym} 800 1860 0 0 {name=l46c sig_type=std_logic lab=WT3}
C {devices/lab_pin.sym} 840 1860 0 1 {name=l46d sig_type=std_logic lab=VDD}
T {long channel, part of the delay chain} 880 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 1860 0 0 {name=MN33
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 1830 0 1 {name=l47a sig_type=std_logic lab=WT4}
C {devices/lab_pin.sym} 1200 1890 0 1 {name=l47b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 1860 0 0 {name=l47c sig_type=std_logic lab=WT3}
C {devices/lab_pin.sym} 1200 1860 0 1 {name=l47d sig_type=std_logic lab=VSS}
T {long channel, part of the delay chain} 1240 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2020 0 0 {name=MP34
L=0.5
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 1990 0 1 {name=l48a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 2050 0 1 {name=l48b sig_type=std_logic lab=WT5}
C {devices/lab_pin.sym} 80 2020 0 0 {name=l48c sig_type=std_logic lab=WT4}
C {devices/lab_pin.sym} 120 2020 0 1 {name=l48d sig_type=std_logic lab=VDD}
T {long channel, part of the delay chain} 160 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 2020 0 0 {name=MN34
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 480 1990 0 1 {name=l49a sig_type=std_logic lab=WT5}
C {devices/lab_pin.sym} 480 2050 0 1 {name=l49b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 2020 0 0 {name=l49c sig_type=std_logic lab=WT4}
C {devices/lab_pin.sym} 480 2020 0 1 {name=l49d sig_type=std_logic lab=VSS}
T {long channel, part of the delay chain} 520 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 2020 0 0 {name=MP35
L=0.5
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 840 1990 0 1 {name=l50a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 840 2050 0 1 {name=l50b sig_type=std_logic lab=WT6}
C {devices/lab_pin.sym} 800 2020 0 0 {name=l50c sig_type=std_logic lab=WT5}
C {devices/lab_pin.sym} 840 2020 0 1 {name=l50d sig_type=std_logic lab=VDD}
T {long channel, part of the delay chain} 880 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 2020 0 0 {name=MN35
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 1990 0 1 {name=l51a sig_type=std_logic lab=WT6}
C {devices/lab_pin.sym} 1200 2050 0 1 {name=l51b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 2020 0 0 {name=l51c sig_type=std_logic lab=WT5}
C {devices/lab_pin.sym} 1200 2020 0 1 {name=l51d sig_type=std_logic lab=VSS}
T {long channel, part of the delay chain} 1240 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2180 0 0 {name=MP36
L=0.5
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 2150 0 1 {name=l52a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 2210 0 1 {name=l52b sig_type=std_logic lab=WT7}
C {devices/lab_pin.sym} 80 2180 0 0 {name=l52c sig_type=std_logic lab=WT6}
C {devices/lab_pin.sym} 120 2180 0 1 {name=l52d sig_type=std_logic lab=VDD}
T {long channel, part of the delay chain} 160 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 2180 0 0 {name=MN36
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 480 2150 0 1 {name=l53a sig_type=std_logic lab=WT7}
C {devices/lab_pin.sym} 480 2210 0 1 {name=l53b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 2180 0 0 {name=l53c sig_type=std_logic lab=WT6}
C {devices/lab_pin.sym} 480 2180 0 1 {name=l53d sig_type=std_logic lab=VSS}
T {long channel, part of the delay chain} 520 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 2180 0 0 {name=MP37
L=0.5
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 840 2150 0 1 {name=l54a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 840 2210 0 1 {name=l54b sig_type=std_logic lab=WRD}
C {devices/lab_pin.sym} 800 2180 0 0 {name=l54c sig_type=std_logic lab=WT7}
C {devices/lab_pin.sym} 840 2180 0 1 {name=l54d sig_type=std_logic lab=VDD}
T {long channel, part of the delay chain} 880 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 2180 0 0 {name=MN37
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 2150 0 1 {name=l55a sig_type=std_logic lab=WRD}
C {devices/lab_pin.sym} 1200 2210 0 1 {name=l55b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 2180 0 0 {name=l55c sig_type=std_logic lab=WT7}
C {devices/lab_pin.sym} 1200 2180 0 1 {name=l55d sig_type=std_logic lab=VSS}
T {long channel, part of the delay chain} 1240 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2340 0 0 {name=MP22a
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 2310 0 1 {name=l56a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 2370 0 1 {name=l56b sig_type=std_logic lab=DONEWN}
C {devices/lab_pin.sym} 80 2340 0 0 {name=l56c sig_type=std_logic lab=WR}
C {devices/lab_pin.sym} 120 2340 0 1 {name=l56d sig_type=std_logic lab=VDD}
T {same as its partner in the gate} 160 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 2340 0 0 {name=MP22b
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 480 2310 0 1 {name=l57a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 2370 0 1 {name=l57b sig_type=std_logic lab=DONEWN}
C {devices/lab_pin.sym} 440 2340 0 0 {name=l57c sig_type=std_logic lab=WRD}
C {devices/lab_pin.sym} 480 2340 0 1 {name=l57d sig_type=std_logic lab=VDD}
T {same as the first device of the gate} 520 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 2340 0 0 {name=MN22a
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.168
ps=2.08
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 840 2310 0 1 {name=l58a sig_type=std_logic lab=DONEWN}
C {devices/lab_pin.sym} 840 2370 0 1 {name=l58b sig_type=std_logic lab=DONEWN_22}
C {devices/lab_pin.sym} 800 2340 0 0 {name=l58c sig_type=std_logic lab=WR}
C {devices/lab_pin.sym} 840 2340 0 1 {name=l58d sig_type=std_logic lab=VSS}
T {stacked pair} 880 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 2340 0 0 {name=MN22b
L=0.15
W=0.84
nf=1
mult=1
ad=0.168
pd=2.08
as=0.2436
ps=2.26
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 2310 0 1 {name=l59a sig_type=std_logic lab=DONEWN_22}
C {devices/lab_pin.sym} 1200 2370 0 1 {name=l59b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 2340 0 0 {name=l59c sig_type=std_logic lab=WRD}
C {devices/lab_pin.sym} 1200 2340 0 1 {name=l59d sig_type=std_logic lab=VSS}
T {same as the first device of the gate} 1240 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 2500 0 0 {name=MP23a
L=0.18
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 120 2470 0 1 {name=l60a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 2530 0 1 {name=l60b sig_type=std_logic lab=DONE}
C {devices/lab_pin.sym} 80 2500 0 0 {name=l60c sig_type=std_logic lab=DONERN}
C {devices/lab_pin.sym} 120 2500 0 1 {name=l60d sig_type=std_logic lab=VDD}
T {same as its partner in the gate} 160 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 460 2500 0 0 {name=MP23b
L=0.18
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 480 2470 0 1 {name=l61a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 2530 0 1 {name=l61b sig_type=std_logic lab=DONE}
C {devices/lab_pin.sym} 440 2500 0 0 {name=l61c sig_type=std_logic lab=DONEWN}
C {devices/lab_pin.sym} 480 2500 0 1 {name=l61d sig_type=std_logic lab=VDD}
T {same as the first device of the gate} 520 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 2500 0 0 {name=MN23a
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.168
ps=2.08
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 840 2470 0 1 {name=l62a sig_type=std_logic lab=DONE}
C {devices/lab_pin.sym} 840 2530 0 1 {name=l62b sig_type=std_logic lab=DONE_23}
C {devices/lab_pin.sym} 800 2500 0 0 {name=l62c sig_type=std_logic lab=DONERN}
C {devices/lab_pin.sym} 840 2500 0 1 {name=l62d sig_type=std_logic lab=VSS}
T {stacked pair} 880 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 2500 0 0 {name=MN23b
L=0.15
W=0.84
nf=1
mult=1
ad=0.168
pd=2.08
as=0.2436
ps=2.26
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 2470 0 1 {name=l63a sig_type=std_logic lab=DONE_23}
C {devices/lab_pin.sym} 1200 2530 0 1 {name=l63b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 2500 0 0 {name=l63c sig_type=std_logic lab=DONEWN}
C {devices/lab_pin.sym} 1200 2500 0 1 {name=l63d sig_type=std_logic lab=VSS}
T {same as the first device of the gate} 1240 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 2660 0 0 {name=MP25
L=0.18
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 120 2630 0 1 {name=l64a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 2690 0 1 {name=l64b sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 80 2660 0 0 {name=l64c sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 120 2660 0 1 {name=l64d sig_type=std_logic lab=VDD}
T {sized with its partner} 160 2700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 2660 0 0 {name=MN25
L=0.18
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 480 2630 0 1 {name=l65a sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 480 2690 0 1 {name=l65b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 2660 0 0 {name=l65c sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 480 2660 0 1 {name=l65d sig_type=std_logic lab=VSS}
T {half the pull-up width, for a threshold near VDD/2} 520 2700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 820 2660 0 0 {name=MP26a
L=0.18
W=1.68
nf=1
mult=1
ad=0.336
pd=3.76
as=0.4872
ps=3.94
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 840 2630 0 1 {name=l66a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 840 2690 0 1 {name=l66b sig_type=std_logic lab=HOLD_26}
C {devices/lab_pin.sym} 800 2660 0 0 {name=l66c sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 840 2660 0 1 {name=l66d sig_type=std_logic lab=VDD}
T {done latch: holds the register reset until the clock falls, so the flop's master clears too} 880 2700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1180 2660 0 0 {name=MP26b
L=0.18
W=1.68
nf=1
mult=1
ad=0.4872
pd=3.94
as=0.336
ps=3.76
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 2630 0 1 {name=l67a sig_type=std_logic lab=HOLD_26}
C {devices/lab_pin.sym} 1200 2690 0 1 {name=l67b sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 1160 2660 0 0 {name=l67c sig_type=std_logic lab=HOLDB}
C {devices/lab_pin.sym} 1200 2660 0 1 {name=l67d sig_type=std_logic lab=VDD}
T {same as the first device of the gate} 1240 2700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2820 0 0 {name=MN26a
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 2790 0 1 {name=l68a sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 120 2850 0 1 {name=l68b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 2820 0 0 {name=l68c sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 120 2820 0 1 {name=l68d sig_type=std_logic lab=VSS}
T {same as its partner in the gate} 160 2860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 2820 0 0 {name=MN26b
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 480 2790 0 1 {name=l69a sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 480 2850 0 1 {name=l69b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 2820 0 0 {name=l69c sig_type=std_logic lab=HOLDB}
C {devices/lab_pin.sym} 480 2820 0 1 {name=l69d sig_type=std_logic lab=VSS}
T {same as the first device of the gate} 520 2860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 2820 0 0 {name=MP27a
L=0.15
W=1.68
nf=1
mult=1
ad=0.336
pd=3.76
as=0.4872
ps=3.94
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 840 2790 0 1 {name=l70a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 840 2850 0 1 {name=l70b sig_type=std_logic lab=HOLDB_27}
C {devices/lab_pin.sym} 800 2820 0 0 {name=l70c sig_type=std_logic lab=DONE}
C {devices/lab_pin.sym} 840 2820 0 1 {name=l70d sig_type=std_logic lab=VDD}
T {same as its partner in the gate} 880 2860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1180 2820 0 0 {name=MP27b
L=0.15
W=1.68
nf=1
mult=1
ad=0.4872
pd=3.94
as=0.336
ps=3.76
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 2790 0 1 {name=l71a sig_type=std_logic lab=HOLDB_27}
C {devices/lab_pin.sym} 1200 2850 0 1 {name=l71b sig_type=std_logic lab=HOLDB}
C {devices/lab_pin.sym} 1160 2820 0 0 {name=l71c sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 1200 2820 0 1 {name=l71d sig_type=std_logic lab=VDD}
T {same as the first device of the gate} 1240 2860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2980 0 0 {name=MN27a
L=0.18
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 2950 0 1 {name=l72a sig_type=std_logic lab=HOLDB}
C {devices/lab_pin.sym} 120 3010 0 1 {name=l72b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 2980 0 0 {name=l72c sig_type=std_logic lab=DONE}
C {devices/lab_pin.sym} 120 2980 0 1 {name=l72d sig_type=std_logic lab=VSS}
T {same as its partner in the gate} 160 3020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 2980 0 0 {name=MN27b
L=0.18
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 480 2950 0 1 {name=l73a sig_type=std_logic lab=HOLDB}
C {devices/lab_pin.sym} 480 3010 0 1 {name=l73b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 2980 0 0 {name=l73c sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 480 2980 0 1 {name=l73d sig_type=std_logic lab=VSS}
T {same as the first device of the gate} 520 3020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 2980 0 0 {name=MP24
L=0.15
W=1.68
nf=1
mult=1
ad=0.4872
pd=3.94
as=0.4872
ps=3.94
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 840 2950 0 1 {name=l74a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 840 3010 0 1 {name=l74b sig_type=std_logic lab=DONE_N}
C {devices/lab_pin.sym} 800 2980 0 0 {name=l74c sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 840 2980 0 1 {name=l74d sig_type=std_logic lab=VDD}
T {clears the access registers} 880 3020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 2980 0 0 {name=MN24
L=0.18
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 2950 0 1 {name=l75a sig_type=std_logic lab=DONE_N}
C {devices/lab_pin.sym} 1200 3010 0 1 {name=l75b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 2980 0 0 {name=l75c sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 1200 2980 0 1 {name=l75d sig_type=std_logic lab=VSS}
T {half the pull-up width, for a threshold near VDD/2} 1240 3020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 3140 0 0 {name=MP4b
L=0.15
W=4.0
nf=1
mult=1
ad=1.16
pd=8.58
as=0.8
ps=8.4
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 120 3110 0 1 {name=l76a sig_type=std_logic lab=WLEN_4}
C {devices/lab_pin.sym} 120 3170 0 1 {name=l76b sig_type=std_logic lab=WLEN}
C {devices/lab_pin.sym} 80 3140 0 0 {name=l76c sig_type=std_logic lab=WLENB}
C {devices/lab_pin.sym} 120 3140 0 1 {name=l76d sig_type=std_logic lab=VDD}
T {same as the first device of the gate; nearest the output, so the stack is charged when WLENB falls} 160 3180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 3140 0 0 {name=MN4b
L=0.15
W=1.0
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 480 3110 0 1 {name=l77a sig_type=std_logic lab=WLEN}
C {devices/lab_pin.sym} 480 3170 0 1 {name=l77b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 3140 0 0 {name=l77c sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 480 3140 0 1 {name=l77d sig_type=std_logic lab=VSS}
T {same as the other pull-down, the wordline's fall after SAE} 520 3180 0 0 0.2 0.2 {}
