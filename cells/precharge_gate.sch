v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=PCHB}
C {devices/ipin.sym} -200 20 0 0 {name=p2 lab=SWON}
C {devices/opin.sym} -200 40 0 0 {name=p3 lab=PCH_N}
C {devices/iopin.sym} -200 60 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -200 80 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 100 0 0 {name=MP1
L=0.18
W=6.0
nf=1
mult=1
ad=1.74
pd=12.58
as=1.74
ps=12.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 120 70 0 1 {name=lMP1s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 130 0 1 {name=lMP1d sig_type=std_logic lab=PCH_N}
C {devices/lab_pin.sym} 80 100 0 0 {name=lMP1g sig_type=std_logic lab=PCHB}
C {devices/lab_pin.sym} 120 100 0 1 {name=lMP1b sig_type=std_logic lab=VDD}
T {17 precharge cells, about 60 fF estimated; hvt, off awake, widened so the precharge still ends early} 160 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 460 100 0 0 {name=MP2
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 480 70 0 1 {name=lMP2s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 130 0 1 {name=lMP2d sig_type=std_logic lab=PCH_N}
C {devices/lab_pin.sym} 440 100 0 0 {name=lMP2g sig_type=std_logic lab=SWON}
C {devices/lab_pin.sym} 480 100 0 1 {name=lMP2b sig_type=std_logic lab=VDD}
T {holds the precharge off asleep; no timing, hvt since it is off in awake standby} 520 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 100 0 0 {name=MN1
L=0.15
W=4.0
nf=1
mult=1
ad=1.16
pd=8.58
as=0.58
ps=4.29
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 840 70 0 1 {name=lMN1d sig_type=std_logic lab=PCH_N}
C {devices/lab_pin.sym} 840 130 0 1 {name=lMN1s sig_type=std_logic lab=PCH_N_1}
C {devices/lab_pin.sym} 800 100 0 0 {name=lMN1g sig_type=std_logic lab=PCHB}
C {devices/lab_pin.sym} 840 100 0 1 {name=lMN1b sig_type=std_logic lab=VSS}
T {twice the inverter's 2 um, as it is stacked} 880 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 100 0 0 {name=MN2
L=0.25
W=4.0
nf=1
mult=1
ad=0.58
pd=4.29
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 70 0 1 {name=lMN2d sig_type=std_logic lab=PCH_N_1}
C {devices/lab_pin.sym} 1200 130 0 1 {name=lMN2s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 100 0 0 {name=lMN2g sig_type=std_logic lab=SWON}
C {devices/lab_pin.sym} 1200 100 0 1 {name=lMN2b sig_type=std_logic lab=VSS}
T {as MN1; returns the precharge when SWON rises; 0.25 um, off asleep, as in sleep_driver} 1240 140 0 0 0.2 0.2 {}
