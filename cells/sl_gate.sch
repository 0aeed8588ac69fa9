v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

C {devices/iopin.sym} 0 -40 0 1 {name=p1 lab=SL}
C {devices/ipin.sym} 0 160 0 0 {name=p2 lab=SWON}
C {devices/iopin.sym} 0 100 0 1 {name=p3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 30 0 0 {name=MSW1
L=0.18
W=1.6
nf=1
mult=1
ad=0.224
pd=1.88
as=0.448
ps=3.76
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
W=1.6
nf=1
mult=1
ad=0.224
pd=1.88
as=0.224
ps=1.88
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
C {sky130_fd_pr/nfet_01v8.sym} 520 30 0 0 {name=MSW3
L=0.18
W=1.6
nf=1
mult=1
ad=0.224
pd=1.88
as=0.224
ps=1.88
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 540 0 540 -40 {}
N 540 30 540 60 {}
N 540 60 540 100 {}
N 500 30 480 30 {}
N 480 30 480 160 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 30 0 0 {name=MSW4
L=0.18
W=1.6
nf=1
mult=1
ad=0.224
pd=1.88
as=0.224
ps=1.88
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 700 0 700 -40 {}
N 700 30 700 60 {}
N 700 60 700 100 {}
N 660 30 640 30 {}
N 640 30 640 160 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 30 0 0 {name=MSW5
L=0.18
W=1.6
nf=1
mult=1
ad=0.448
pd=3.76
as=0.224
ps=1.88
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 860 0 860 -40 {}
N 860 30 860 60 {}
N 860 60 860 100 {}
N 820 30 800 30 {}
N 800 30 800 160 {}
N 0 -40 220 -40 {}
N 220 -40 380 -40 {}
N 380 -40 540 -40 {}
N 540 -40 700 -40 {}
N 700 -40 860 -40 {}
N 860 -40 1040 -40 {}
N 1040 -40 1080 -40 {}
N 0 100 220 100 {}
N 220 100 380 100 {}
N 380 100 540 100 {}
N 540 100 700 100 {}
N 700 100 860 100 {}
N 860 100 1080 100 {}
N 0 160 160 160 {}
N 160 160 320 160 {}
N 320 160 480 160 {}
N 480 160 640 160 {}
N 640 160 800 160 {}
T {five 1.6/0.18 um fingers, drains shared in pairs: W 1-3 um at L 0.18 um is the kit's
least leaking bin for its on-resistance, and 1.6 um is the widest finger the row pitch
holds. 8 um in all carries 16 read currents at ss and -40 C.
a shared end carries half its diffusion on each finger} 160 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 30 0 0 {name=MCL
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
N 1080 0 1080 -40 {}
N 1040 30 1040 -40 {}
N 1080 30 1080 60 {}
N 1080 60 1080 100 {}
T {0.42/16 um sinks least at the 0.2 V
the line reaches at ff and sf.
the ss model fails at L = 20 um} 1100 20 0 0 0.2 0.2 {}
