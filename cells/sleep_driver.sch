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
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=MP1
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
C {devices/lab_pin.sym} 120 70 0 1 {name=l0a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 130 0 1 {name=l0b sig_type=std_logic lab=SWONB}
C {devices/lab_pin.sym} 80 100 0 0 {name=l0c sig_type=std_logic lab=SWON_IN}
C {devices/lab_pin.sym} 120 100 0 1 {name=l0d sig_type=std_logic lab=VDD}
T {first stage, sized for the second's input} 160 140 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 480 70 0 1 {name=l1a sig_type=std_logic lab=SWONB}
C {devices/lab_pin.sym} 480 130 0 1 {name=l1b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 100 0 0 {name=l1c sig_type=std_logic lab=SWON_IN}
C {devices/lab_pin.sym} 480 100 0 1 {name=l1d sig_type=std_logic lab=VSS}
T {half the pull-up width, for a threshold near VDD/2} 520 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 100 0 0 {name=MP2
L=0.15
W=8.0
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 840 70 0 1 {name=l2a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 840 130 0 1 {name=l2b sig_type=std_logic lab=SWON}
C {devices/lab_pin.sym} 800 100 0 0 {name=l2c sig_type=std_logic lab=SWONB}
C {devices/lab_pin.sym} 840 100 0 1 {name=l2d sig_type=std_logic lab=VDD}
T {17 switch gates, about 250 fF estimated, aimed at a 0.2 ns edge} 880 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 100 0 0 {name=MN2
L=0.15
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
T {half the pull-up width, for a threshold near VDD/2} 1240 140 0 0 0.2 0.2 {}
