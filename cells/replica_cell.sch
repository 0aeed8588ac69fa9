v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=RBL}
C {devices/iopin.sym} -200 20 0 0 {name=p2 lab=RBLB}
C {devices/ipin.sym} -200 40 0 0 {name=p3 lab=RWL}
C {devices/iopin.sym} -200 60 0 0 {name=p4 lab=RSL}
C {devices/iopin.sym} -200 80 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -200 100 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 100 0 0 {name=MPUL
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
C {devices/lab_pin.sym} 120 130 0 1 {name=l0b sig_type=std_logic lab=RQ}
C {devices/lab_pin.sym} 80 100 0 0 {name=l0c sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 100 0 1 {name=l0d sig_type=std_logic lab=VDD}
T {as in the bit cell, held off} 160 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 100 0 0 {name=MPDL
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
C {devices/lab_pin.sym} 480 70 0 1 {name=l1a sig_type=std_logic lab=RQ}
C {devices/lab_pin.sym} 480 130 0 1 {name=l1b sig_type=std_logic lab=RSL}
C {devices/lab_pin.sym} 440 100 0 0 {name=l1c sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 100 0 1 {name=l1d sig_type=std_logic lab=VSS}
T {as in the bit cell, held on} 520 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 100 0 0 {name=MPGL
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
C {devices/lab_pin.sym} 840 70 0 1 {name=l2a sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 840 130 0 1 {name=l2b sig_type=std_logic lab=RQ}
C {devices/lab_pin.sym} 800 100 0 0 {name=l2c sig_type=std_logic lab=RWL}
C {devices/lab_pin.sym} 840 100 0 1 {name=l2d sig_type=std_logic lab=VSS}
T {as in the bit cell} 880 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1180 100 0 0 {name=MPUR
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
C {devices/lab_pin.sym} 1200 70 0 1 {name=l3a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1200 130 0 1 {name=l3b sig_type=std_logic lab=RQB}
C {devices/lab_pin.sym} 1160 100 0 0 {name=l3c sig_type=std_logic lab=RQ}
C {devices/lab_pin.sym} 1200 100 0 1 {name=l3d sig_type=std_logic lab=VDD}
T {as in the bit cell} 1240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 260 0 0 {name=MPDR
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
C {devices/lab_pin.sym} 120 230 0 1 {name=l4a sig_type=std_logic lab=RQB}
C {devices/lab_pin.sym} 120 290 0 1 {name=l4b sig_type=std_logic lab=RSL}
C {devices/lab_pin.sym} 80 260 0 0 {name=l4c sig_type=std_logic lab=RQ}
C {devices/lab_pin.sym} 120 260 0 1 {name=l4d sig_type=std_logic lab=VSS}
T {as in the bit cell} 160 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 260 0 0 {name=MPGR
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
C {devices/lab_pin.sym} 480 230 0 1 {name=l5a sig_type=std_logic lab=RBLB}
C {devices/lab_pin.sym} 480 290 0 1 {name=l5b sig_type=std_logic lab=RQB}
C {devices/lab_pin.sym} 440 260 0 0 {name=l5c sig_type=std_logic lab=RWL}
C {devices/lab_pin.sym} 480 260 0 1 {name=l5d sig_type=std_logic lab=VSS}
T {as in the bit cell} 520 300 0 0 0.2 0.2 {}
T {The gates of the left half are tied high, so RQ always stores a 0 and the cell draws a read current on RBL whenever RWL is high.} 100 460 0 0 0.25 0.25 {}
