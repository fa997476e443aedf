v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fm_quad  passive switching quad} -200 -380 0 0 0.5 0.5 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=rf_p}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=rf_n}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=x_p}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=x_n}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=g1}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=g2}
C {ipin.sym} -400 -60 0 0 {name=p7 lab=g3}
C {ipin.sym} -400 -20 0 0 {name=p8 lab=g4}
C {iopin.sym} -400 20 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=100 L=0.15 nf=20 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=rf_p}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=g1}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=x_p}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 240 0 0 0 {name=M2 W=100 L=0.15 nf=20 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 260 -30 0 1 {name=l5 lab=rf_n}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=g2}
C {lab_pin.sym} 260 30 0 1 {name=l7 lab=x_p}
C {lab_pin.sym} 260 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=M3 W=100 L=0.15 nf=20 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 500 -30 0 1 {name=l9 lab=rf_n}
C {lab_pin.sym} 460 0 0 0 {name=l10 lab=g3}
C {lab_pin.sym} 500 30 0 1 {name=l11 lab=x_n}
C {lab_pin.sym} 500 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=M4 W=100 L=0.15 nf=20 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 -30 0 1 {name=l13 lab=rf_p}
C {lab_pin.sym} 700 0 0 0 {name=l14 lab=g4}
C {lab_pin.sym} 740 30 0 1 {name=l15 lab=x_n}
C {lab_pin.sym} 740 0 0 1 {name=l16 lab=vss}
T {W 100 L 0.15: 25 ohm at the LO peak (gate 1.65 V, source 0.6 V),} 0 80 0 0 0.2 0.2 {}
T {min length for speed, 20 fingers of 5 um} 0 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 240 0 0 {name=RBp W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 210 0 1 {name=l17 lab=rf_p}
C {lab_pin.sym} 0 270 0 1 {name=l18 lab=vss}
C {lab_pin.sym} -20 240 0 0 {name=l19 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 240 240 0 0 {name=RBn W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 240 210 0 1 {name=l20 lab=rf_n}
C {lab_pin.sym} 240 270 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 220 240 0 0 {name=l22 lab=vss}
T {RB W 1.41 L 42.2, 10 kohm: sinks I_B, about 45 uA a node at tt, for 40 mV of reach} 0 300 0 0 0.2 0.2 {}
T {through the switches, which the gate shift steers} 0 320 0 0 0.2 0.2 {}
