v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=A0}
C {devices/ipin.sym} -200 20 0 0 {name=p2 lab=A1}
C {devices/ipin.sym} -200 40 0 0 {name=p3 lab=EN}
C {devices/opin.sym} -200 60 0 0 {name=p4 lab=P0}
C {devices/opin.sym} -200 80 0 0 {name=p5 lab=P1}
C {devices/opin.sym} -200 100 0 0 {name=p6 lab=P2}
C {devices/opin.sym} -200 120 0 0 {name=p7 lab=P3}
C {devices/iopin.sym} -200 140 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -200 160 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 100 0 0 {name=MP1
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
C {devices/lab_pin.sym} 120 70 0 1 {name=l0a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 130 0 1 {name=l0b sig_type=std_logic lab=A0B}
C {devices/lab_pin.sym} 80 100 0 0 {name=l0c sig_type=std_logic lab=A0}
C {devices/lab_pin.sym} 120 100 0 1 {name=l0d sig_type=std_logic lab=VDD}
T {address inverters, minimum; hvt at 0.18 um wherever off in standby: 5 pA at ff_hot against 70 pA at 0.15 um} 160 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 100 0 0 {name=MN1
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
C {devices/lab_pin.sym} 480 70 0 1 {name=l1a sig_type=std_logic lab=A0B}
C {devices/lab_pin.sym} 480 130 0 1 {name=l1b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 100 0 0 {name=l1c sig_type=std_logic lab=A0}
C {devices/lab_pin.sym} 480 100 0 1 {name=l1d sig_type=std_logic lab=VSS}
T {half the pull-up width; 0.18 um wherever off in standby, 5 pA at ff_hot} 520 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 820 100 0 0 {name=MP2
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
C {devices/lab_pin.sym} 840 70 0 1 {name=l2a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 840 130 0 1 {name=l2b sig_type=std_logic lab=A1B}
C {devices/lab_pin.sym} 800 100 0 0 {name=l2c sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 840 100 0 1 {name=l2d sig_type=std_logic lab=VDD}
T {sized with its partner} 880 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 100 0 0 {name=MN2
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
C {devices/lab_pin.sym} 1200 70 0 1 {name=l3a sig_type=std_logic lab=A1B}
C {devices/lab_pin.sym} 1200 130 0 1 {name=l3b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 100 0 0 {name=l3c sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 1200 100 0 1 {name=l3d sig_type=std_logic lab=VSS}
T {half the pull-up width, for a threshold near VDD/2} 1240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 260 0 0 {name=MP10a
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
C {devices/lab_pin.sym} 120 230 0 1 {name=l4a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 290 0 1 {name=l4b sig_type=std_logic lab=PN0}
C {devices/lab_pin.sym} 80 260 0 0 {name=l4c sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 120 260 0 1 {name=l4d sig_type=std_logic lab=VDD}
T {3-stack, 1.26 um pull-down} 160 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 460 260 0 0 {name=MP10b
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
C {devices/lab_pin.sym} 480 230 0 1 {name=l5a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 290 0 1 {name=l5b sig_type=std_logic lab=PN0}
C {devices/lab_pin.sym} 440 260 0 0 {name=l5c sig_type=std_logic lab=A1B}
C {devices/lab_pin.sym} 480 260 0 1 {name=l5d sig_type=std_logic lab=VDD}
T {same as the first device of the gate} 520 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 820 260 0 0 {name=MP10c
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
C {devices/lab_pin.sym} 840 230 0 1 {name=l6a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 840 290 0 1 {name=l6b sig_type=std_logic lab=PN0}
C {devices/lab_pin.sym} 800 260 0 0 {name=l6c sig_type=std_logic lab=A0B}
C {devices/lab_pin.sym} 840 260 0 1 {name=l6d sig_type=std_logic lab=VDD}
T {same as the first device of the gate} 880 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 260 0 0 {name=MN10a
L=0.18
W=1.26
nf=1
mult=1
ad=0.3654
pd=3.1
as=0.252
ps=2.92
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 230 0 1 {name=l7a sig_type=std_logic lab=PN0}
C {devices/lab_pin.sym} 1200 290 0 1 {name=l7b sig_type=std_logic lab=PN0_101}
C {devices/lab_pin.sym} 1160 260 0 0 {name=l7c sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1200 260 0 1 {name=l7d sig_type=std_logic lab=VSS}
T {three-high stack, 1.26 um} 1240 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 420 0 0 {name=MN10b
L=0.18
W=1.26
nf=1
mult=1
ad=0.252
pd=2.92
as=0.252
ps=2.92
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 390 0 1 {name=l8a sig_type=std_logic lab=PN0_101}
C {devices/lab_pin.sym} 120 450 0 1 {name=l8b sig_type=std_logic lab=PN0_102}
C {devices/lab_pin.sym} 80 420 0 0 {name=l8c sig_type=std_logic lab=A1B}
C {devices/lab_pin.sym} 120 420 0 1 {name=l8d sig_type=std_logic lab=VSS}
T {same as the first device of the gate} 160 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 420 0 0 {name=MN10c
L=0.18
W=1.26
nf=1
mult=1
ad=0.252
pd=2.92
as=0.3654
ps=3.1
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 480 390 0 1 {name=l9a sig_type=std_logic lab=PN0_102}
C {devices/lab_pin.sym} 480 450 0 1 {name=l9b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 420 0 0 {name=l9c sig_type=std_logic lab=A0B}
C {devices/lab_pin.sym} 480 420 0 1 {name=l9d sig_type=std_logic lab=VSS}
T {same as the first device of the gate} 520 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 820 420 0 0 {name=MP20
L=0.18
W=3.0
nf=1
mult=1
ad=0.87
pd=6.58
as=0.87
ps=6.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 840 390 0 1 {name=l10a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 840 450 0 1 {name=l10b sig_type=std_logic lab=P0}
C {devices/lab_pin.sym} 800 420 0 0 {name=l10c sig_type=std_logic lab=PN0}
C {devices/lab_pin.sym} 840 420 0 1 {name=l10d sig_type=std_logic lab=VDD}
T {drives four wordline NAND inputs; widened for the hvt} 880 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 420 0 0 {name=MN20
L=0.18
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
C {devices/lab_pin.sym} 1200 390 0 1 {name=l11a sig_type=std_logic lab=P0}
C {devices/lab_pin.sym} 1200 450 0 1 {name=l11b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 420 0 0 {name=l11c sig_type=std_logic lab=PN0}
C {devices/lab_pin.sym} 1200 420 0 1 {name=l11d sig_type=std_logic lab=VSS}
T {half the pull-up width, for a threshold near VDD/2} 1240 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 580 0 0 {name=MP11a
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
C {devices/lab_pin.sym} 120 550 0 1 {name=l12a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 610 0 1 {name=l12b sig_type=std_logic lab=PN1}
C {devices/lab_pin.sym} 80 580 0 0 {name=l12c sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 120 580 0 1 {name=l12d sig_type=std_logic lab=VDD}
T {same as its partner in the gate} 160 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 460 580 0 0 {name=MP11b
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
C {devices/lab_pin.sym} 480 550 0 1 {name=l13a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 610 0 1 {name=l13b sig_type=std_logic lab=PN1}
C {devices/lab_pin.sym} 440 580 0 0 {name=l13c sig_type=std_logic lab=A1B}
C {devices/lab_pin.sym} 480 580 0 1 {name=l13d sig_type=std_logic lab=VDD}
T {same as the first device of the gate} 520 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 820 580 0 0 {name=MP11c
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
C {devices/lab_pin.sym} 840 550 0 1 {name=l14a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 840 610 0 1 {name=l14b sig_type=std_logic lab=PN1}
C {devices/lab_pin.sym} 800 580 0 0 {name=l14c sig_type=std_logic lab=A0}
C {devices/lab_pin.sym} 840 580 0 1 {name=l14d sig_type=std_logic lab=VDD}
T {same as the first device of the gate} 880 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 580 0 0 {name=MN11a
L=0.18
W=1.26
nf=1
mult=1
ad=0.3654
pd=3.1
as=0.252
ps=2.92
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 550 0 1 {name=l15a sig_type=std_logic lab=PN1}
C {devices/lab_pin.sym} 1200 610 0 1 {name=l15b sig_type=std_logic lab=PN1_111}
C {devices/lab_pin.sym} 1160 580 0 0 {name=l15c sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1200 580 0 1 {name=l15d sig_type=std_logic lab=VSS}
T {three-high stack, 1.26 um} 1240 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 740 0 0 {name=MN11b
L=0.18
W=1.26
nf=1
mult=1
ad=0.252
pd=2.92
as=0.252
ps=2.92
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 710 0 1 {name=l16a sig_type=std_logic lab=PN1_111}
C {devices/lab_pin.sym} 120 770 0 1 {name=l16b sig_type=std_logic lab=PN1_112}
C {devices/lab_pin.sym} 80 740 0 0 {name=l16c sig_type=std_logic lab=A1B}
C {devices/lab_pin.sym} 120 740 0 1 {name=l16d sig_type=std_logic lab=VSS}
T {same as the first device of the gate} 160 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 740 0 0 {name=MN11c
L=0.18
W=1.26
nf=1
mult=1
ad=0.252
pd=2.92
as=0.3654
ps=3.1
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 480 710 0 1 {name=l17a sig_type=std_logic lab=PN1_112}
C {devices/lab_pin.sym} 480 770 0 1 {name=l17b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 740 0 0 {name=l17c sig_type=std_logic lab=A0}
C {devices/lab_pin.sym} 480 740 0 1 {name=l17d sig_type=std_logic lab=VSS}
T {same as the first device of the gate} 520 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 820 740 0 0 {name=MP21
L=0.18
W=3.0
nf=1
mult=1
ad=0.87
pd=6.58
as=0.87
ps=6.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 840 710 0 1 {name=l18a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 840 770 0 1 {name=l18b sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 800 740 0 0 {name=l18c sig_type=std_logic lab=PN1}
C {devices/lab_pin.sym} 840 740 0 1 {name=l18d sig_type=std_logic lab=VDD}
T {sized with its partner} 880 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 740 0 0 {name=MN21
L=0.18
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
C {devices/lab_pin.sym} 1200 710 0 1 {name=l19a sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 1200 770 0 1 {name=l19b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 740 0 0 {name=l19c sig_type=std_logic lab=PN1}
C {devices/lab_pin.sym} 1200 740 0 1 {name=l19d sig_type=std_logic lab=VSS}
T {half the pull-up width, for a threshold near VDD/2} 1240 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 900 0 0 {name=MP12a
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
C {devices/lab_pin.sym} 120 870 0 1 {name=l20a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 930 0 1 {name=l20b sig_type=std_logic lab=PN2}
C {devices/lab_pin.sym} 80 900 0 0 {name=l20c sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 120 900 0 1 {name=l20d sig_type=std_logic lab=VDD}
T {same as its partner in the gate} 160 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 460 900 0 0 {name=MP12b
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
C {devices/lab_pin.sym} 480 870 0 1 {name=l21a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 930 0 1 {name=l21b sig_type=std_logic lab=PN2}
C {devices/lab_pin.sym} 440 900 0 0 {name=l21c sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 480 900 0 1 {name=l21d sig_type=std_logic lab=VDD}
T {same as the first device of the gate} 520 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 820 900 0 0 {name=MP12c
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
C {devices/lab_pin.sym} 840 870 0 1 {name=l22a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 840 930 0 1 {name=l22b sig_type=std_logic lab=PN2}
C {devices/lab_pin.sym} 800 900 0 0 {name=l22c sig_type=std_logic lab=A0B}
C {devices/lab_pin.sym} 840 900 0 1 {name=l22d sig_type=std_logic lab=VDD}
T {same as the first device of the gate} 880 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 900 0 0 {name=MN12a
L=0.18
W=1.26
nf=1
mult=1
ad=0.3654
pd=3.1
as=0.252
ps=2.92
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 870 0 1 {name=l23a sig_type=std_logic lab=PN2}
C {devices/lab_pin.sym} 1200 930 0 1 {name=l23b sig_type=std_logic lab=PN2_121}
C {devices/lab_pin.sym} 1160 900 0 0 {name=l23c sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1200 900 0 1 {name=l23d sig_type=std_logic lab=VSS}
T {three-high stack, 1.26 um} 1240 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1060 0 0 {name=MN12b
L=0.18
W=1.26
nf=1
mult=1
ad=0.252
pd=2.92
as=0.252
ps=2.92
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 1030 0 1 {name=l24a sig_type=std_logic lab=PN2_121}
C {devices/lab_pin.sym} 120 1090 0 1 {name=l24b sig_type=std_logic lab=PN2_122}
C {devices/lab_pin.sym} 80 1060 0 0 {name=l24c sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 120 1060 0 1 {name=l24d sig_type=std_logic lab=VSS}
T {same as the first device of the gate} 160 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 1060 0 0 {name=MN12c
L=0.18
W=1.26
nf=1
mult=1
ad=0.252
pd=2.92
as=0.3654
ps=3.1
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 480 1030 0 1 {name=l25a sig_type=std_logic lab=PN2_122}
C {devices/lab_pin.sym} 480 1090 0 1 {name=l25b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 1060 0 0 {name=l25c sig_type=std_logic lab=A0B}
C {devices/lab_pin.sym} 480 1060 0 1 {name=l25d sig_type=std_logic lab=VSS}
T {same as the first device of the gate} 520 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 820 1060 0 0 {name=MP22
L=0.18
W=3.0
nf=1
mult=1
ad=0.87
pd=6.58
as=0.87
ps=6.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 840 1030 0 1 {name=l26a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 840 1090 0 1 {name=l26b sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 800 1060 0 0 {name=l26c sig_type=std_logic lab=PN2}
C {devices/lab_pin.sym} 840 1060 0 1 {name=l26d sig_type=std_logic lab=VDD}
T {sized with its partner} 880 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 1060 0 0 {name=MN22
L=0.18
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
C {devices/lab_pin.sym} 1200 1030 0 1 {name=l27a sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 1200 1090 0 1 {name=l27b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 1060 0 0 {name=l27c sig_type=std_logic lab=PN2}
C {devices/lab_pin.sym} 1200 1060 0 1 {name=l27d sig_type=std_logic lab=VSS}
T {half the pull-up width, for a threshold near VDD/2} 1240 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 1220 0 0 {name=MP13a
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
C {devices/lab_pin.sym} 120 1190 0 1 {name=l28a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 1250 0 1 {name=l28b sig_type=std_logic lab=PN3}
C {devices/lab_pin.sym} 80 1220 0 0 {name=l28c sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 120 1220 0 1 {name=l28d sig_type=std_logic lab=VDD}
T {same as its partner in the gate} 160 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 460 1220 0 0 {name=MP13b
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
C {devices/lab_pin.sym} 480 1190 0 1 {name=l29a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 1250 0 1 {name=l29b sig_type=std_logic lab=PN3}
C {devices/lab_pin.sym} 440 1220 0 0 {name=l29c sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 480 1220 0 1 {name=l29d sig_type=std_logic lab=VDD}
T {same as the first device of the gate} 520 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 820 1220 0 0 {name=MP13c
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
C {devices/lab_pin.sym} 840 1190 0 1 {name=l30a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 840 1250 0 1 {name=l30b sig_type=std_logic lab=PN3}
C {devices/lab_pin.sym} 800 1220 0 0 {name=l30c sig_type=std_logic lab=A0}
C {devices/lab_pin.sym} 840 1220 0 1 {name=l30d sig_type=std_logic lab=VDD}
T {same as the first device of the gate} 880 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 1220 0 0 {name=MN13a
L=0.18
W=1.26
nf=1
mult=1
ad=0.3654
pd=3.1
as=0.252
ps=2.92
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 1190 0 1 {name=l31a sig_type=std_logic lab=PN3}
C {devices/lab_pin.sym} 1200 1250 0 1 {name=l31b sig_type=std_logic lab=PN3_131}
C {devices/lab_pin.sym} 1160 1220 0 0 {name=l31c sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1200 1220 0 1 {name=l31d sig_type=std_logic lab=VSS}
T {three-high stack, 1.26 um} 1240 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1380 0 0 {name=MN13b
L=0.18
W=1.26
nf=1
mult=1
ad=0.252
pd=2.92
as=0.252
ps=2.92
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 1350 0 1 {name=l32a sig_type=std_logic lab=PN3_131}
C {devices/lab_pin.sym} 120 1410 0 1 {name=l32b sig_type=std_logic lab=PN3_132}
C {devices/lab_pin.sym} 80 1380 0 0 {name=l32c sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 120 1380 0 1 {name=l32d sig_type=std_logic lab=VSS}
T {same as the first device of the gate} 160 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 1380 0 0 {name=MN13c
L=0.18
W=1.26
nf=1
mult=1
ad=0.252
pd=2.92
as=0.3654
ps=3.1
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 480 1350 0 1 {name=l33a sig_type=std_logic lab=PN3_132}
C {devices/lab_pin.sym} 480 1410 0 1 {name=l33b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 1380 0 0 {name=l33c sig_type=std_logic lab=A0}
C {devices/lab_pin.sym} 480 1380 0 1 {name=l33d sig_type=std_logic lab=VSS}
T {same as the first device of the gate} 520 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 820 1380 0 0 {name=MP23
L=0.18
W=3.0
nf=1
mult=1
ad=0.87
pd=6.58
as=0.87
ps=6.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 840 1350 0 1 {name=l34a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 840 1410 0 1 {name=l34b sig_type=std_logic lab=P3}
C {devices/lab_pin.sym} 800 1380 0 0 {name=l34c sig_type=std_logic lab=PN3}
C {devices/lab_pin.sym} 840 1380 0 1 {name=l34d sig_type=std_logic lab=VDD}
T {sized with its partner} 880 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 1380 0 0 {name=MN23
L=0.18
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
C {devices/lab_pin.sym} 1200 1350 0 1 {name=l35a sig_type=std_logic lab=P3}
C {devices/lab_pin.sym} 1200 1410 0 1 {name=l35b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 1380 0 0 {name=l35c sig_type=std_logic lab=PN3}
C {devices/lab_pin.sym} 1200 1380 0 1 {name=l35d sig_type=std_logic lab=VSS}
T {half the pull-up width, for a threshold near VDD/2} 1240 1420 0 0 0.2 0.2 {}
