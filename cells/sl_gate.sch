v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=SL}
C {devices/ipin.sym} -200 20 0 0 {name=p2 lab=SWON}
C {devices/iopin.sym} -200 40 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=MSW
L=0.15
W=8
nf=1
mult=1
ad=2.9
pd=20.58
as=2.9
ps=20.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 70 0 1 {name=l0a sig_type=std_logic lab=SL}
C {devices/lab_pin.sym} 120 130 0 1 {name=l0b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 100 0 0 {name=l0c sig_type=std_logic lab=SWON}
C {devices/lab_pin.sym} 120 100 0 1 {name=l0d sig_type=std_logic lab=VSS}
T {sized by hand for 16 read currents at about 60 mV of bounce at ss_cold; 8 um keeps its off leak under a quarter of the row at ss and 85 C} 160 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 100 0 0 {name=MCL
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 480 70 0 1 {name=l1a sig_type=std_logic lab=SL}
C {devices/lab_pin.sym} 480 130 0 1 {name=l1b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 100 0 0 {name=l1c sig_type=std_logic lab=SL}
C {devices/lab_pin.sym} 480 100 0 1 {name=l1d sig_type=std_logic lab=VSS}
T {smallest clamp, so the line rises as far as the junctions allow} 520 140 0 0 0.2 0.2 {}
