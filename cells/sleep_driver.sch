v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=SWON_IN}
C {devices/opin.sym} -200 20 0 0 {name=p2 lab=SWON}
C {devices/iopin.sym} -200 40 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -200 60 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 100 0 0 {name=MP1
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
C {devices/lab_pin.sym} 120 70 0 1 {name=l0a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 130 0 1 {name=l0b sig_type=std_logic lab=SWONB}
C {devices/lab_pin.sym} 80 100 0 0 {name=l0c sig_type=std_logic lab=SWON_IN}
C {devices/lab_pin.sym} 120 100 0 1 {name=l0d sig_type=std_logic lab=VDD}
T {first stage, sized for the second's input; hvt, off awake} 160 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 100 0 0 {name=MN1
L=0.18
W=1.26
nf=1
mult=1
ad=0.3654
pd=3.1
as=0.3654
ps=3.1
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 480 70 0 1 {name=l1a sig_type=std_logic lab=SWONB}
C {devices/lab_pin.sym} 480 130 0 1 {name=l1b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 100 0 0 {name=l1c sig_type=std_logic lab=SWON_IN}
C {devices/lab_pin.sym} 480 100 0 1 {name=l1d sig_type=std_logic lab=VSS}
T {half the pull-up width; 0.18 um, off asleep} 520 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 820 100 0 0 {name=MP2
L=0.18
W=12.0
nf=1
mult=1
ad=3.48
pd=24.58
as=3.48
ps=24.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 840 70 0 1 {name=l2a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 840 130 0 1 {name=l2b sig_type=std_logic lab=SWON}
C {devices/lab_pin.sym} 800 100 0 0 {name=l2c sig_type=std_logic lab=SWONB}
C {devices/lab_pin.sym} 840 100 0 1 {name=l2d sig_type=std_logic lab=VDD}
T {17 switch gates, about 250 fF estimated; hvt, off asleep, widened to keep a 0.2 ns edge} 880 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 100 0 0 {name=MN2
L=0.25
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 70 0 1 {name=l3a sig_type=std_logic lab=SWON}
C {devices/lab_pin.sym} 1200 130 0 1 {name=l3b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 100 0 0 {name=l3c sig_type=std_logic lab=SWONB}
C {devices/lab_pin.sym} 1200 100 0 1 {name=l3d sig_type=std_logic lab=VSS}
T {off awake: at 0.15 um the 4 um device leaks 0.37 nA at ff_hot, at 0.25 um 29 pA} 1240 140 0 0 0.2 0.2 {}
