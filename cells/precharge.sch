v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} -200 20 0 0 {name=p2 lab=BLB}
C {devices/ipin.sym} -200 40 0 0 {name=p3 lab=PCH_N}
C {devices/iopin.sym} -200 60 0 0 {name=p4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=MPB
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
C {devices/lab_pin.sym} 120 130 0 1 {name=l0b sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} 80 100 0 0 {name=l0c sig_type=std_logic lab=PCH_N}
C {devices/lab_pin.sym} 120 100 0 1 {name=l0d sig_type=std_logic lab=VDD}
T {sized to restore a fully discharged bitline within 1 ns; regular vt, since asleep its off current holds the floating pair at VDD} 160 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 100 0 0 {name=MPBB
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
C {devices/lab_pin.sym} 480 130 0 1 {name=l1b sig_type=std_logic lab=BLB}
C {devices/lab_pin.sym} 440 100 0 0 {name=l1c sig_type=std_logic lab=PCH_N}
C {devices/lab_pin.sym} 480 100 0 1 {name=l1d sig_type=std_logic lab=VDD}
T {as MPB} 520 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 100 0 0 {name=MEQ
L=0.15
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 840 70 0 1 {name=l2a sig_type=std_logic lab=BLB}
C {devices/lab_pin.sym} 840 130 0 1 {name=l2b sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} 800 100 0 0 {name=l2c sig_type=std_logic lab=PCH_N}
C {devices/lab_pin.sym} 840 100 0 1 {name=l2d sig_type=std_logic lab=VDD}
T {equalize, minimum} 880 140 0 0 0.2 0.2 {}
