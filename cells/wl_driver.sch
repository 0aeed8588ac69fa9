v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=PA}
C {devices/ipin.sym} -200 20 0 0 {name=p2 lab=PB}
C {devices/opin.sym} -200 40 0 0 {name=p3 lab=WL}
C {devices/iopin.sym} -200 60 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -200 80 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=MP1a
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 70 0 1 {name=l0a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 130 0 1 {name=l0b sig_type=std_logic lab=WLB}
C {devices/lab_pin.sym} 80 100 0 0 {name=l0c sig_type=std_logic lab=PA}
C {devices/lab_pin.sym} 120 100 0 1 {name=l0d sig_type=std_logic lab=VDD}
T {sized for the driver inverter's input} 160 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 100 0 0 {name=MP1b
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 480 70 0 1 {name=l1a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 130 0 1 {name=l1b sig_type=std_logic lab=WLB}
C {devices/lab_pin.sym} 440 100 0 0 {name=l1c sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 480 100 0 1 {name=l1d sig_type=std_logic lab=VDD}
T {same as the first device of the gate} 520 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 100 0 0 {name=MN1a
L=0.18
W=1.0
nf=1
mult=1
ad=0.29
pd=2.58
as=0.2
ps=2.4
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 840 70 0 1 {name=l2a sig_type=std_logic lab=WLB}
C {devices/lab_pin.sym} 840 130 0 1 {name=l2b sig_type=std_logic lab=WLB_1}
C {devices/lab_pin.sym} 800 100 0 0 {name=l2c sig_type=std_logic lab=PA}
C {devices/lab_pin.sym} 840 100 0 1 {name=l2d sig_type=std_logic lab=VSS}
T {PA is low in standby, so 0.18 um; the pull-ups stay on} 880 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 100 0 0 {name=MN1b
L=0.15
W=1.0
nf=1
mult=1
ad=0.2
pd=2.4
as=0.29
ps=2.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 70 0 1 {name=l3a sig_type=std_logic lab=WLB_1}
C {devices/lab_pin.sym} 1200 130 0 1 {name=l3b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 100 0 0 {name=l3c sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1200 100 0 1 {name=l3d sig_type=std_logic lab=VSS}
T {same as the first device of the gate} 1240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 260 0 0 {name=MP2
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
C {devices/lab_pin.sym} 120 230 0 1 {name=l4a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 290 0 1 {name=l4b sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 80 260 0 0 {name=l4c sig_type=std_logic lab=WLB}
C {devices/lab_pin.sym} 120 260 0 1 {name=l4d sig_type=std_logic lab=VDD}
T {32 access gates and 60 um of wordline, aimed at a 60 ps edge; hvt, off in standby, widened for the hvt} 160 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 260 0 0 {name=MN2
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
C {devices/lab_pin.sym} 480 230 0 1 {name=l5a sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 480 290 0 1 {name=l5b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 260 0 0 {name=l5c sig_type=std_logic lab=WLB}
C {devices/lab_pin.sym} 480 260 0 1 {name=l5d sig_type=std_logic lab=VSS}
T {half the pull-up width, for a threshold near VDD/2} 520 300 0 0 0.2 0.2 {}
