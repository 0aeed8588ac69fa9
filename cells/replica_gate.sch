v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

C {devices/iopin.sym} 0 -40 0 1 {name=p1 lab=RSL}
C {devices/ipin.sym} 0 160 0 0 {name=p2 lab=SWON}
C {devices/iopin.sym} 0 100 0 1 {name=p3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 30 0 0 {name=MSW1
L=0.18
W=1.0
nf=1
mult=1
ad=0.14
pd=1.28
as=0.28
ps=2.56
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 220 0 220 -40 {}
N 220 30 220 60 {}
N 220 60 220 100 {}
N 180 30 160 30 {}
N 160 30 160 160 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 30 0 0 {name=MSW2
L=0.18
W=1.0
nf=1
mult=1
ad=0.14
pd=1.28
as=0.28
ps=2.56
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 380 0 380 -40 {}
N 380 30 380 60 {}
N 380 60 380 100 {}
N 340 30 320 30 {}
N 320 30 320 160 {}
N 0 -40 220 -40 {}
N 220 -40 380 -40 {}
N 380 -40 560 -40 {}
N 560 -40 600 -40 {}
N 0 100 220 100 {}
N 220 100 380 100 {}
N 380 100 600 100 {}
N 0 160 160 160 {}
N 160 160 320 160 {}
T {two 1/0.18 um fingers: 2 um for 4 of 16 read currents,
the current density of the row switch} 160 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 30 0 0 {name=MCL
L=16
W=0.42
nf=1
mult=1
ad=0.1176
pd=1.4
as=0.1176
ps=1.4
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 600 0 600 -40 {}
N 560 30 560 -40 {}
N 600 30 600 60 {}
N 600 60 600 100 {}
T {as in the row clamp} 620 20 0 0 0.2 0.2 {}
