v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fm_quad  passive switching quad} -420 -380 0 0 0.5 0.5 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=rf_p}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=rf_n}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=x_p}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=x_n}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=g1}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=g2}
C {ipin.sym} -400 -60 0 0 {name=p7 lab=g3}
C {ipin.sym} -400 -20 0 0 {name=p8 lab=g4}
C {iopin.sym} -400 20 0 0 {name=p9 lab=vss}
T {Operating point at tt with the LO off and code 0,} -420 80 0 0 0.2 0.2 {layer=8}
T {from the schematic netlists (xschem/op_tt.py)} -420 100 0 0 0.2 0.2 {layer=8}
L 4 -140 -220 780 -220 {dash=5}
L 4 780 -220 780 160 {dash=5}
L 4 780 160 -140 160 {dash=5}
L 4 -140 160 -140 -220 {dash=5}
T {Switch quad} -130 -210 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=100 L=0.15 nf=20 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M2 W=100 L=0.15 nf=20 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M3 W=100 L=0.15 nf=20 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M4 W=100 L=0.15 nf=20 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -60 -140 20 -140 {}
N 20 -140 620 -140 {}
N 20 -140 20 -30 {}
N 620 -140 620 -30 {}
C {lab_pin.sym} -60 -140 0 0 {name=l1 lab=rf_p}
T {0.452 V} -110 -170 0 0 0.2 0.2 {layer=8}
N 160 -90 220 -90 {}
N 220 -90 420 -90 {}
N 220 -90 220 -30 {}
N 420 -90 420 -30 {}
C {lab_pin.sym} 160 -90 0 0 {name=l2 lab=rf_n}
T {0.452 V} 250 -120 0 0 0.2 0.2 {layer=8}
N -60 90 20 90 {}
N 20 90 220 90 {}
N 20 30 20 90 {}
N 220 30 220 90 {}
C {lab_pin.sym} -60 90 0 0 {name=l3 lab=x_p}
T {0.462 V} -110 100 0 0 0.2 0.2 {layer=8}
N 420 90 620 90 {}
N 620 90 700 90 {}
N 420 30 420 90 {}
N 620 30 620 90 {}
C {lab_pin.sym} 700 90 0 1 {name=l4 lab=x_n}
T {0.462 V} 680 100 0 0 0.2 0.2 {layer=8}
N -40 0 -20 0 {}
C {lab_pin.sym} -40 0 0 0 {name=l5 lab=g1}
N 160 0 180 0 {}
C {lab_pin.sym} 160 0 0 0 {name=l6 lab=g2}
N 360 0 380 0 {}
C {lab_pin.sym} 360 0 0 0 {name=l7 lab=g3}
N 560 0 580 0 {}
C {lab_pin.sym} 560 0 0 0 {name=l8 lab=g4}
T {1.20 V} -90 10 0 0 0.2 0.2 {layer=8}
T {1.20 V} 110 10 0 0 0.2 0.2 {layer=8}
T {1.20 V} 310 10 0 0 0.2 0.2 {layer=8}
T {1.20 V} 510 10 0 0 0.2 0.2 {layer=8}
N 20 0 40 0 {}
C {lab_pin.sym} 40 0 0 1 {name=l9 lab=vss}
N 220 0 240 0 {}
C {lab_pin.sym} 240 0 0 1 {name=l10 lab=vss}
N 420 0 440 0 {}
C {lab_pin.sym} 440 0 0 1 {name=l11 lab=vss}
N 620 0 640 0 {}
C {lab_pin.sym} 640 0 0 1 {name=l12 lab=vss}
T {22.6 uA} 25 -70 0 0 0.2 0.2 {layer=8}
T {22.6 uA} 225 -70 0 0 0.2 0.2 {layer=8}
T {22.6 uA} 425 -70 0 0 0.2 0.2 {layer=8}
T {22.6 uA} 625 -70 0 0 0.2 0.2 {layer=8}
T {W 100 L 0.15: 25 ohm at the LO peak (gate 1.65 V, source 0.6 V),} 0 110 0 0 0.2 0.2 {}
T {min length for speed, 20 fingers of 5 um} 0 130 0 0 0.2 0.2 {}
L 4 -140 200 780 200 {dash=5}
L 4 780 200 780 500 {dash=5}
L 4 780 500 -140 500 {dash=5}
L 4 -140 500 -140 200 {dash=5}
T {RF-side bias sinks} -130 210 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 0 340 0 0 {name=RBp W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
N 0 270 0 310 {}
C {lab_pin.sym} 0 270 0 0 {name=l13 lab=rf_p}
T {0.452 V} -60 280 0 0 0.2 0.2 {layer=8}
N -40 340 -20 340 {}
N -40 340 -40 400 {}
N -40 400 0 400 {}
N 0 370 0 400 {}
N 0 400 0 420 {}
C {lab_pin.sym} 0 420 0 1 {name=l14 lab=vss}
T {45.2 uA} 10 290 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 240 340 0 0 {name=RBn W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
N 240 270 240 310 {}
C {lab_pin.sym} 240 270 0 0 {name=l15 lab=rf_n}
T {0.452 V} 180 280 0 0 0.2 0.2 {layer=8}
N 200 340 220 340 {}
N 200 340 200 400 {}
N 200 400 240 400 {}
N 240 370 240 400 {}
N 240 400 240 420 {}
C {lab_pin.sym} 240 420 0 1 {name=l16 lab=vss}
T {45.2 uA} 250 290 0 0 0.2 0.2 {layer=8}
T {RB W 1.41 L 42.2, 10 kohm: sinks I_B, about 45 uA a node at tt, for 40 mV of reach} 0 440 0 0 0.2 0.2 {}
T {through the switches, which the gate shift steers} 0 460 0 0 0.2 0.2 {}
