v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=IN}
C {devices/opin.sym} -200 20 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} -200 40 0 0 {name=p3 lab=BL}
C {devices/ipin.sym} -200 60 0 0 {name=p4 lab=WL}
C {devices/iopin.sym} -200 80 0 0 {name=p5 lab=SL}
C {devices/iopin.sym} -200 100 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -200 120 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 100 0 0 {name=MPU
L=0.65
W=0.42
nf=1
mult=1
ad=0.084
pd=1.24
as=0.0609
ps=0.71
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 120 70 0 1 {name=l0a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 130 0 1 {name=l0b sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 80 100 0 0 {name=l0c sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 120 100 0 1 {name=l0d sig_type=std_logic lab=VDD}
T {long hvt pull-up, under 2% of awake leakage at 85 C and weak for writes; 0.5 um has no valid ss model} 160 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 100 0 0 {name=MPD
L=0.15
W=0.64
nf=1
mult=1
ad=0.128
pd=1.68
as=0.0928
ps=0.93
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 480 70 0 1 {name=l1a sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 480 130 0 1 {name=l1b sig_type=std_logic lab=SL}
C {devices/lab_pin.sym} 440 100 0 0 {name=l1c sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 480 100 0 1 {name=l1d sig_type=std_logic lab=VSS}
T {1.5 times the access device for read stability} 520 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 100 0 0 {name=MPG
L=0.15
W=0.42
nf=1
mult=1
ad=0.0609
pd=0.71
as=0.084
ps=1.24
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 840 70 0 1 {name=l2a sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} 840 130 0 1 {name=l2b sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 800 100 0 0 {name=l2c sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 840 100 0 1 {name=l2d sig_type=std_logic lab=VSS}
T {narrowest access device} 880 140 0 0 0.2 0.2 {}
T {Junction areas are those of a mirrored cell that shares its bitline, supply and source-line contacts.} 100 300 0 0 0.25 0.25 {}
