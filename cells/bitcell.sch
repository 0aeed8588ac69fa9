v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} -200 20 0 0 {name=p2 lab=BLB}
C {devices/ipin.sym} -200 40 0 0 {name=p3 lab=WL}
C {devices/iopin.sym} -200 60 0 0 {name=p4 lab=SL}
C {devices/iopin.sym} -200 80 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -200 100 0 0 {name=p6 lab=VSS}
C {bitcell_half.sym} 200 0 0 0 {name=xa}
C {devices/lab_pin.sym} 50 -40 0 0 {name=l1 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 50 -20 0 0 {name=l2 sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} 50 0 0 0 {name=l3 sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 50 20 0 0 {name=l4 sig_type=std_logic lab=SL}
C {devices/lab_pin.sym} 350 -40 0 1 {name=l5 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 350 -20 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 350 0 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {bitcell_half.sym} 200 200 0 0 {name=xb}
C {devices/lab_pin.sym} 50 160 0 0 {name=l8 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 50 180 0 0 {name=l9 sig_type=std_logic lab=BLB}
C {devices/lab_pin.sym} 50 200 0 0 {name=l10 sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 50 220 0 0 {name=l11 sig_type=std_logic lab=SL}
C {devices/lab_pin.sym} 350 160 0 1 {name=l12 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 350 180 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 350 200 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {two cross-coupled halves; Q is the node on BL} 50 280 0 0 0.25 0.25 {}
