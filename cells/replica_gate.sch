v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

C {devices/iopin.sym} 0 -40 0 1 {name=p1 lab=RSL}
C {devices/ipin.sym} 0 160 0 0 {name=p2 lab=SWON}
C {devices/iopin.sym} 0 100 0 1 {name=p3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 30 0 0 {name=MSW
L=0.18
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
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
N 0 -40 220 -40 {}
N 220 -40 400 -40 {}
N 400 -40 440 -40 {}
N 0 100 220 100 {}
N 220 100 440 100 {}
N 0 160 160 160 {}
T {one finger of the row switch:
4 of 16 read currents at the same density} 160 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 30 0 0 {name=MCL
L=16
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
N 440 0 440 -40 {}
N 400 30 400 -40 {}
N 440 30 440 60 {}
N 440 60 440 100 {}
T {as in the row clamp} 480 20 0 0 0.2 0.2 {}
