v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} -200 20 0 0 {name=p2 lab=BLB}
C {devices/ipin.sym} -200 40 0 0 {name=p3 lab=SAE}
C {devices/opin.sym} -200 60 0 0 {name=p4 lab=X}
C {devices/opin.sym} -200 80 0 0 {name=p5 lab=XB}
C {devices/iopin.sym} -200 100 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -200 120 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=MIS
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
C {devices/lab_pin.sym} 120 70 0 1 {name=l0a sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} 120 130 0 1 {name=l0b sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 80 100 0 0 {name=l0c sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 120 100 0 1 {name=l0d sig_type=std_logic lab=VDD}
T {isolation, cut when SAE rises} 160 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 100 0 0 {name=MISB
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
C {devices/lab_pin.sym} 480 70 0 1 {name=l1a sig_type=std_logic lab=BLB}
C {devices/lab_pin.sym} 480 130 0 1 {name=l1b sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 440 100 0 0 {name=l1c sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 480 100 0 1 {name=l1d sig_type=std_logic lab=VDD}
T {as MIS} 520 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 100 0 0 {name=MPL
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
C {devices/lab_pin.sym} 840 70 0 1 {name=l2a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 840 130 0 1 {name=l2b sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 800 100 0 0 {name=l2c sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 840 100 0 1 {name=l2d sig_type=std_logic lab=VDD}
T {latch load, longer for matching} 880 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1180 100 0 0 {name=MPLB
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
C {devices/lab_pin.sym} 1200 70 0 1 {name=l3a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1200 130 0 1 {name=l3b sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 1160 100 0 0 {name=l3c sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1200 100 0 1 {name=l3d sig_type=std_logic lab=VDD}
T {as MPL} 1240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 260 0 0 {name=MNL
L=0.4
W=2.0
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 230 0 1 {name=l4a sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 120 290 0 1 {name=l4b sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 80 260 0 0 {name=l4c sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 120 260 0 1 {name=l4d sig_type=std_logic lab=VSS}
T {latch pair, 0.8 um2 for an offset sigma under 10 mV} 160 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 260 0 0 {name=MNLB
L=0.4
W=2.0
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 480 230 0 1 {name=l5a sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 480 290 0 1 {name=l5b sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 440 260 0 0 {name=l5c sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 480 260 0 1 {name=l5d sig_type=std_logic lab=VSS}
T {as MNL} 520 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 260 0 0 {name=MTL
L=0.18
W=2.0
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 840 230 0 1 {name=l6a sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 840 290 0 1 {name=l6b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 260 0 0 {name=l6c sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 840 260 0 1 {name=l6d sig_type=std_logic lab=VSS}
T {tail, sized to resolve 100 mV within about 100 ps; 0.18 um, off in standby} 880 300 0 0 0.2 0.2 {}
