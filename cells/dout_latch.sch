v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=X}
C {devices/ipin.sym} -200 20 0 0 {name=p2 lab=XB}
C {devices/ipin.sym} -200 40 0 0 {name=p3 lab=SAE}
C {devices/opin.sym} -200 60 0 0 {name=p4 lab=Q}
C {devices/iopin.sym} -200 80 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -200 100 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 100 0 0 {name=MP1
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 120 70 0 1 {name=l0a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 130 0 1 {name=l0b sig_type=std_logic lab=XI}
C {devices/lab_pin.sym} 80 100 0 0 {name=l0c sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 120 100 0 1 {name=l0d sig_type=std_logic lab=VDD}
T {low threshold, ignores the common-mode dip at firing; hvt at 0.18 um wherever off in standby} 160 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 100 0 0 {name=MN1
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
C {devices/lab_pin.sym} 480 70 0 1 {name=l1a sig_type=std_logic lab=XI}
C {devices/lab_pin.sym} 480 130 0 1 {name=l1b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 100 0 0 {name=l1c sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 480 100 0 1 {name=l1d sig_type=std_logic lab=VSS}
T {wider than the pull-up, so the threshold sits low} 520 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 820 100 0 0 {name=MP2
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 840 70 0 1 {name=l2a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 840 130 0 1 {name=l2b sig_type=std_logic lab=XBI}
C {devices/lab_pin.sym} 800 100 0 0 {name=l2c sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 840 100 0 1 {name=l2d sig_type=std_logic lab=VDD}
T {as above} 880 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 100 0 0 {name=MN2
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
C {devices/lab_pin.sym} 1200 70 0 1 {name=l3a sig_type=std_logic lab=XBI}
C {devices/lab_pin.sym} 1200 130 0 1 {name=l3b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 100 0 0 {name=l3c sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 1200 100 0 1 {name=l3d sig_type=std_logic lab=VSS}
T {wider than the pull-up, so the threshold sits low} 1240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 260 0 0 {name=MP3a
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
C {devices/lab_pin.sym} 120 230 0 1 {name=l4a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 290 0 1 {name=l4b sig_type=std_logic lab=SETN}
C {devices/lab_pin.sym} 80 260 0 0 {name=l4c sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 120 260 0 1 {name=l4d sig_type=std_logic lab=VDD}
T {SAE gates the set, so only a fired read moves Q} 160 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 260 0 0 {name=MP3b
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
C {devices/lab_pin.sym} 480 230 0 1 {name=l5a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 290 0 1 {name=l5b sig_type=std_logic lab=SETN}
C {devices/lab_pin.sym} 440 260 0 0 {name=l5c sig_type=std_logic lab=XBI}
C {devices/lab_pin.sym} 480 260 0 1 {name=l5d sig_type=std_logic lab=VDD}
T {same as the first device of the gate} 520 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 260 0 0 {name=MN3a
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
C {devices/lab_pin.sym} 840 230 0 1 {name=l6a sig_type=std_logic lab=SETN}
C {devices/lab_pin.sym} 840 290 0 1 {name=l6b sig_type=std_logic lab=SETN_3}
C {devices/lab_pin.sym} 800 260 0 0 {name=l6c sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 840 260 0 1 {name=l6d sig_type=std_logic lab=VSS}
T {stacked pair} 880 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 260 0 0 {name=MN3b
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
C {devices/lab_pin.sym} 1200 230 0 1 {name=l7a sig_type=std_logic lab=SETN_3}
C {devices/lab_pin.sym} 1200 290 0 1 {name=l7b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 260 0 0 {name=l7c sig_type=std_logic lab=XBI}
C {devices/lab_pin.sym} 1200 260 0 1 {name=l7d sig_type=std_logic lab=VSS}
T {same as the first device of the gate} 1240 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 420 0 0 {name=MP4a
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
C {devices/lab_pin.sym} 120 390 0 1 {name=l8a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 450 0 1 {name=l8b sig_type=std_logic lab=RSTN}
C {devices/lab_pin.sym} 80 420 0 0 {name=l8c sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 120 420 0 1 {name=l8d sig_type=std_logic lab=VDD}
T {same as its partner in the gate} 160 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 420 0 0 {name=MP4b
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
C {devices/lab_pin.sym} 480 390 0 1 {name=l9a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 450 0 1 {name=l9b sig_type=std_logic lab=RSTN}
C {devices/lab_pin.sym} 440 420 0 0 {name=l9c sig_type=std_logic lab=XI}
C {devices/lab_pin.sym} 480 420 0 1 {name=l9d sig_type=std_logic lab=VDD}
T {same as the first device of the gate} 520 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 420 0 0 {name=MN4a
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
C {devices/lab_pin.sym} 840 390 0 1 {name=l10a sig_type=std_logic lab=RSTN}
C {devices/lab_pin.sym} 840 450 0 1 {name=l10b sig_type=std_logic lab=RSTN_4}
C {devices/lab_pin.sym} 800 420 0 0 {name=l10c sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 840 420 0 1 {name=l10d sig_type=std_logic lab=VSS}
T {stacked pair} 880 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 420 0 0 {name=MN4b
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
C {devices/lab_pin.sym} 1200 390 0 1 {name=l11a sig_type=std_logic lab=RSTN_4}
C {devices/lab_pin.sym} 1200 450 0 1 {name=l11b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 420 0 0 {name=l11c sig_type=std_logic lab=XI}
C {devices/lab_pin.sym} 1200 420 0 1 {name=l11d sig_type=std_logic lab=VSS}
T {same as the first device of the gate} 1240 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 580 0 0 {name=MP5a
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
C {devices/lab_pin.sym} 120 610 0 1 {name=l12b sig_type=std_logic lab=QI}
C {devices/lab_pin.sym} 80 580 0 0 {name=l12c sig_type=std_logic lab=SETN}
C {devices/lab_pin.sym} 120 580 0 1 {name=l12d sig_type=std_logic lab=VDD}
T {set-reset latch holds Q until the next read} 160 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 460 580 0 0 {name=MP5b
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
C {devices/lab_pin.sym} 480 610 0 1 {name=l13b sig_type=std_logic lab=QI}
C {devices/lab_pin.sym} 440 580 0 0 {name=l13c sig_type=std_logic lab=QIB}
C {devices/lab_pin.sym} 480 580 0 1 {name=l13d sig_type=std_logic lab=VDD}
T {same as the first device of the gate} 520 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 580 0 0 {name=MN5a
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
C {devices/lab_pin.sym} 840 550 0 1 {name=l14a sig_type=std_logic lab=QI}
C {devices/lab_pin.sym} 840 610 0 1 {name=l14b sig_type=std_logic lab=QI_5}
C {devices/lab_pin.sym} 800 580 0 0 {name=l14c sig_type=std_logic lab=SETN}
C {devices/lab_pin.sym} 840 580 0 1 {name=l14d sig_type=std_logic lab=VSS}
T {stacked pair} 880 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 580 0 0 {name=MN5b
L=0.18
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
C {devices/lab_pin.sym} 1200 550 0 1 {name=l15a sig_type=std_logic lab=QI_5}
C {devices/lab_pin.sym} 1200 610 0 1 {name=l15b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 580 0 0 {name=l15c sig_type=std_logic lab=QIB}
C {devices/lab_pin.sym} 1200 580 0 1 {name=l15d sig_type=std_logic lab=VSS}
T {0.18 um wherever off in standby} 1240 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 740 0 0 {name=MP6a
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
C {devices/lab_pin.sym} 120 710 0 1 {name=l16a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 770 0 1 {name=l16b sig_type=std_logic lab=QIB}
C {devices/lab_pin.sym} 80 740 0 0 {name=l16c sig_type=std_logic lab=RSTN}
C {devices/lab_pin.sym} 120 740 0 1 {name=l16d sig_type=std_logic lab=VDD}
T {same as its partner in the gate} 160 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 460 740 0 0 {name=MP6b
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
C {devices/lab_pin.sym} 480 710 0 1 {name=l17a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 770 0 1 {name=l17b sig_type=std_logic lab=QIB}
C {devices/lab_pin.sym} 440 740 0 0 {name=l17c sig_type=std_logic lab=QI}
C {devices/lab_pin.sym} 480 740 0 1 {name=l17d sig_type=std_logic lab=VDD}
T {same as the first device of the gate} 520 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 740 0 0 {name=MN6a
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
C {devices/lab_pin.sym} 840 710 0 1 {name=l18a sig_type=std_logic lab=QIB}
C {devices/lab_pin.sym} 840 770 0 1 {name=l18b sig_type=std_logic lab=QIB_6}
C {devices/lab_pin.sym} 800 740 0 0 {name=l18c sig_type=std_logic lab=RSTN}
C {devices/lab_pin.sym} 840 740 0 1 {name=l18d sig_type=std_logic lab=VSS}
T {stacked pair} 880 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 740 0 0 {name=MN6b
L=0.18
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
C {devices/lab_pin.sym} 1200 710 0 1 {name=l19a sig_type=std_logic lab=QIB_6}
C {devices/lab_pin.sym} 1200 770 0 1 {name=l19b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 740 0 0 {name=l19c sig_type=std_logic lab=QI}
C {devices/lab_pin.sym} 1200 740 0 1 {name=l19d sig_type=std_logic lab=VSS}
T {same as the first device of the gate} 1240 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 900 0 0 {name=MP7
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
C {devices/lab_pin.sym} 120 870 0 1 {name=l20a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 930 0 1 {name=l20b sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 80 900 0 0 {name=l20c sig_type=std_logic lab=QIB}
C {devices/lab_pin.sym} 120 900 0 1 {name=l20d sig_type=std_logic lab=VDD}
T {output, 20 fF of pin load, aimed at a 100 ps edge; widened for the hvt} 160 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 900 0 0 {name=MN7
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
C {devices/lab_pin.sym} 480 870 0 1 {name=l21a sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 480 930 0 1 {name=l21b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 900 0 0 {name=l21c sig_type=std_logic lab=QIB}
C {devices/lab_pin.sym} 480 900 0 1 {name=l21d sig_type=std_logic lab=VSS}
T {0.18 um, off while Q is high} 520 940 0 0 0.2 0.2 {}
