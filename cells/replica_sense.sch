v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=RBL}
C {devices/ipin.sym} -200 20 0 0 {name=p2 lab=RD}
C {devices/ipin.sym} -200 40 0 0 {name=p3 lab=PCH_N}
C {devices/opin.sym} -200 60 0 0 {name=p4 lab=SAE}
C {devices/opin.sym} -200 80 0 0 {name=p5 lab=RDET}
C {devices/iopin.sym} -200 100 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -200 120 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 100 0 0 {name=MPDT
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
C {devices/lab_pin.sym} 120 70 0 1 {name=l0a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 130 0 1 {name=l0b sig_type=std_logic lab=RDET}
C {devices/lab_pin.sym} 80 100 0 0 {name=l0c sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 120 100 0 1 {name=l0d sig_type=std_logic lab=VDD}
T {strong pull-up moves the trip point above VDD/2; hvt, off in standby, widened to keep the trip point} 160 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 100 0 0 {name=MNDT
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
C {devices/lab_pin.sym} 480 70 0 1 {name=l1a sig_type=std_logic lab=RDET}
C {devices/lab_pin.sym} 480 130 0 1 {name=l1b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 100 0 0 {name=l1c sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 480 100 0 1 {name=l1d sig_type=std_logic lab=VSS}
T {minimum pull-down of the detector} 520 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 100 0 0 {name=MP1a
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
C {devices/lab_pin.sym} 840 70 0 1 {name=l2a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 840 130 0 1 {name=l2b sig_type=std_logic lab=SETN}
C {devices/lab_pin.sym} 800 100 0 0 {name=l2c sig_type=std_logic lab=RDET}
C {devices/lab_pin.sym} 840 100 0 1 {name=l2d sig_type=std_logic lab=VDD}
T {read flag gates SAE} 880 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1180 100 0 0 {name=MP1b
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
C {devices/lab_pin.sym} 1200 70 0 1 {name=l3a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1200 130 0 1 {name=l3b sig_type=std_logic lab=SETN}
C {devices/lab_pin.sym} 1160 100 0 0 {name=l3c sig_type=std_logic lab=RD}
C {devices/lab_pin.sym} 1200 100 0 1 {name=l3d sig_type=std_logic lab=VDD}
T {same as the first device of the gate} 1240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 260 0 0 {name=MN1a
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
C {devices/lab_pin.sym} 120 230 0 1 {name=l4a sig_type=std_logic lab=SETN}
C {devices/lab_pin.sym} 120 290 0 1 {name=l4b sig_type=std_logic lab=SETN_1}
C {devices/lab_pin.sym} 80 260 0 0 {name=l4c sig_type=std_logic lab=RDET}
C {devices/lab_pin.sym} 120 260 0 1 {name=l4d sig_type=std_logic lab=VSS}
T {stacked pair} 160 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 260 0 0 {name=MN1b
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
C {devices/lab_pin.sym} 480 230 0 1 {name=l5a sig_type=std_logic lab=SETN_1}
C {devices/lab_pin.sym} 480 290 0 1 {name=l5b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 260 0 0 {name=l5c sig_type=std_logic lab=RD}
C {devices/lab_pin.sym} 480 260 0 1 {name=l5d sig_type=std_logic lab=VSS}
T {same as the first device of the gate} 520 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 820 260 0 0 {name=MP2a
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
C {devices/lab_pin.sym} 840 230 0 1 {name=l6a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 840 290 0 1 {name=l6b sig_type=std_logic lab=SLT}
C {devices/lab_pin.sym} 800 260 0 0 {name=l6c sig_type=std_logic lab=SETN}
C {devices/lab_pin.sym} 840 260 0 1 {name=l6d sig_type=std_logic lab=VDD}
T {SAE latch, cleared when the precharge returns; hvt at 0.18 um wherever off in standby} 880 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1180 260 0 0 {name=MP2b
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
C {devices/lab_pin.sym} 1200 230 0 1 {name=l7a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1200 290 0 1 {name=l7b sig_type=std_logic lab=SLT}
C {devices/lab_pin.sym} 1160 260 0 0 {name=l7c sig_type=std_logic lab=SLB}
C {devices/lab_pin.sym} 1200 260 0 1 {name=l7d sig_type=std_logic lab=VDD}
T {same as the first device of the gate} 1240 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 420 0 0 {name=MN2a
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
C {devices/lab_pin.sym} 120 390 0 1 {name=l8a sig_type=std_logic lab=SLT}
C {devices/lab_pin.sym} 120 450 0 1 {name=l8b sig_type=std_logic lab=SLT_2}
C {devices/lab_pin.sym} 80 420 0 0 {name=l8c sig_type=std_logic lab=SETN}
C {devices/lab_pin.sym} 120 420 0 1 {name=l8d sig_type=std_logic lab=VSS}
T {stacked pair} 160 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 420 0 0 {name=MN2b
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
C {devices/lab_pin.sym} 480 390 0 1 {name=l9a sig_type=std_logic lab=SLT_2}
C {devices/lab_pin.sym} 480 450 0 1 {name=l9b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 420 0 0 {name=l9c sig_type=std_logic lab=SLB}
C {devices/lab_pin.sym} 480 420 0 1 {name=l9d sig_type=std_logic lab=VSS}
T {same as the first device of the gate} 520 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 420 0 0 {name=MP3a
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
C {devices/lab_pin.sym} 840 390 0 1 {name=l10a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 840 450 0 1 {name=l10b sig_type=std_logic lab=SLB}
C {devices/lab_pin.sym} 800 420 0 0 {name=l10c sig_type=std_logic lab=PCH_N}
C {devices/lab_pin.sym} 840 420 0 1 {name=l10d sig_type=std_logic lab=VDD}
T {same as its partner in the gate} 880 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1180 420 0 0 {name=MP3b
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
C {devices/lab_pin.sym} 1200 390 0 1 {name=l11a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1200 450 0 1 {name=l11b sig_type=std_logic lab=SLB}
C {devices/lab_pin.sym} 1160 420 0 0 {name=l11c sig_type=std_logic lab=SLT}
C {devices/lab_pin.sym} 1200 420 0 1 {name=l11d sig_type=std_logic lab=VDD}
T {same as the first device of the gate} 1240 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 580 0 0 {name=MN3a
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
C {devices/lab_pin.sym} 120 550 0 1 {name=l12a sig_type=std_logic lab=SLB}
C {devices/lab_pin.sym} 120 610 0 1 {name=l12b sig_type=std_logic lab=SLB_3}
C {devices/lab_pin.sym} 80 580 0 0 {name=l12c sig_type=std_logic lab=PCH_N}
C {devices/lab_pin.sym} 120 580 0 1 {name=l12d sig_type=std_logic lab=VSS}
T {stacked pair} 160 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 580 0 0 {name=MN3b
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
C {devices/lab_pin.sym} 480 550 0 1 {name=l13a sig_type=std_logic lab=SLB_3}
C {devices/lab_pin.sym} 480 610 0 1 {name=l13b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 580 0 0 {name=l13c sig_type=std_logic lab=SLT}
C {devices/lab_pin.sym} 480 580 0 1 {name=l13d sig_type=std_logic lab=VSS}
T {off in standby, 0.18 um} 520 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 580 0 0 {name=MP4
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
C {devices/lab_pin.sym} 840 550 0 1 {name=l14a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 840 610 0 1 {name=l14b sig_type=std_logic lab=SAEB}
C {devices/lab_pin.sym} 800 580 0 0 {name=l14c sig_type=std_logic lab=SLT}
C {devices/lab_pin.sym} 840 580 0 1 {name=l14d sig_type=std_logic lab=VDD}
T {tapered driver} 880 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 580 0 0 {name=MN4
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
C {devices/lab_pin.sym} 1200 550 0 1 {name=l15a sig_type=std_logic lab=SAEB}
C {devices/lab_pin.sym} 1200 610 0 1 {name=l15b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 580 0 0 {name=l15c sig_type=std_logic lab=SLT}
C {devices/lab_pin.sym} 1200 580 0 1 {name=l15d sig_type=std_logic lab=VSS}
T {0.18 um, off in standby; widened for the larger driver} 1240 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 740 0 0 {name=MP5
L=0.18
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 120 710 0 1 {name=l16a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 770 0 1 {name=l16b sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 80 740 0 0 {name=l16c sig_type=std_logic lab=SAEB}
C {devices/lab_pin.sym} 120 740 0 1 {name=l16d sig_type=std_logic lab=VDD}
T {16 amplifiers and latches, about 120 fF estimated; hvt, widened} 160 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 740 0 0 {name=MN5
L=0.15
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 480 710 0 1 {name=l17a sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 480 770 0 1 {name=l17b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 740 0 0 {name=l17c sig_type=std_logic lab=SAEB}
C {devices/lab_pin.sym} 480 740 0 1 {name=l17d sig_type=std_logic lab=VSS}
T {half the pull-up width, for a threshold near VDD/2} 520 780 0 0 0.2 0.2 {}
