v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fm_lo_bias  LO coupling and gate bias} -520 -500 0 0 0.5 0.5 {}
C {ipin.sym} -500 -400 0 0 {name=p1 lab=lo_p}
C {ipin.sym} -500 -360 0 0 {name=p2 lab=lo_n}
C {opin.sym} -500 -320 0 0 {name=p3 lab=g1}
C {opin.sym} -500 -280 0 0 {name=p4 lab=g2}
C {opin.sym} -500 -240 0 0 {name=p5 lab=g3}
C {opin.sym} -500 -200 0 0 {name=p6 lab=g4}
C {iopin.sym} -500 -160 0 0 {name=p7 lab=hp}
C {iopin.sym} -500 -120 0 0 {name=p8 lab=hn}
C {ipin.sym} -500 -80 0 0 {name=p9 lab=vgate}
C {iopin.sym} -500 -40 0 0 {name=p10 lab=rref_a}
C {iopin.sym} -500 0 0 0 {name=p11 lab=rref_b}
C {iopin.sym} -500 40 0 0 {name=p12 lab=vss}
T {Operating point at tt with the LO off, code 0,} -520 100 0 0 0.2 0.2 {layer=8}
T {and code +63 where given, from the schematic} -520 120 0 0 0.2 0.2 {layer=8}
T {netlists (xschem/op_tt.py)} -520 140 0 0 0.2 0.2 {layer=8}
L 4 -160 -440 780 -440 {dash=5}
L 4 780 -440 780 -150 {dash=5}
L 4 780 -150 -160 -150 {dash=5}
L 4 -160 -150 -160 -440 {dash=5}
T {LO coupling} -150 -430 0 0 0.4 0.4 {}
T {C_LO 32 x 32 um, 2 pF: ten times the switch gate,} 220 -430 0 0 0.2 0.2 {}
T {so the gates keep 90% of the LO swing} 220 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -200 0 0 {name=C2 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -200 0 0 {name=C1 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -200 0 0 {name=C3 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -200 0 0 {name=C4 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
N -80 -340 0 -340 {}
N 0 -340 600 -340 {}
N 0 -340 0 -230 {}
N 600 -340 600 -230 {}
C {lab_pin.sym} -80 -340 0 0 {name=l1 lab=lo_n}
T {0 V DC} -130 -370 0 0 0.2 0.2 {layer=8}
N 120 -290 200 -290 {}
N 200 -290 400 -290 {}
N 200 -290 200 -230 {}
N 400 -290 400 -230 {}
C {lab_pin.sym} 120 -290 0 0 {name=l2 lab=lo_p}
T {0 V DC} 70 -320 0 0 0.2 0.2 {layer=8}
N 0 -170 0 -130 {}
N 0 -130 0 -50 {}
C {lab_pin.sym} 0 -130 0 0 {name=l3 lab=g2}
N 200 -170 200 -130 {}
N 200 -130 200 -50 {}
C {lab_pin.sym} 200 -130 0 0 {name=l4 lab=g1}
N 400 -170 400 -130 {}
N 400 -130 400 -50 {}
C {lab_pin.sym} 400 -130 0 0 {name=l5 lab=g3}
N 600 -170 600 -130 {}
N 600 -130 600 -50 {}
C {lab_pin.sym} 600 -130 0 0 {name=l6 lab=g4}
T {1.20 V} 5 -120 0 0 0.2 0.2 {layer=8}
T {1.20 V} 205 -120 0 0 0.2 0.2 {layer=8}
T {1.20 V} 405 -120 0 0 0.2 0.2 {layer=8}
T {1.20 V} 605 -120 0 0 0.2 0.2 {layer=8}
L 4 -160 -110 780 -110 {dash=5}
L 4 780 -110 780 340 {dash=5}
L 4 780 340 -160 340 {dash=5}
L 4 -160 340 -160 -110 {dash=5}
T {Gate bias} -150 -100 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 0 -20 0 0 {name=R2b W=0.69 L=41.1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 200 -20 0 0 {name=R2a W=0.69 L=41.1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 400 -20 0 0 {name=R2c W=0.69 L=41.1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 600 -20 0 0 {name=R2d W=0.69 L=41.1 model=res_high_po spiceprefix=X mult=1}
N -40 -20 -20 -20 {}
C {lab_pin.sym} -40 -20 0 0 {name=l7 lab=vss}
N 160 -20 180 -20 {}
C {lab_pin.sym} 160 -20 0 0 {name=l8 lab=vss}
N 360 -20 380 -20 {}
C {lab_pin.sym} 360 -20 0 0 {name=l9 lab=vss}
N 560 -20 580 -20 {}
C {lab_pin.sym} 560 -20 0 0 {name=l10 lab=vss}
N 0 10 0 60 {}
N 200 10 200 60 {}
N 0 60 100 60 {}
N 100 60 200 60 {}
C {lab_pin.sym} 0 60 0 0 {name=l11 lab=hp}
T {1.20 V, 1.079 V at +63} -130 70 0 0 0.2 0.2 {layer=8}
N 400 10 400 60 {}
N 600 10 600 60 {}
N 400 60 500 60 {}
N 500 60 600 60 {}
C {lab_pin.sym} 600 60 0 1 {name=l12 lab=hn}
T {1.20 V} 620 70 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 100 140 2 0 {name=R1a W=1.41 L=35.5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 500 140 2 0 {name=R1b W=1.41 L=35.5 model=res_high_po spiceprefix=X mult=1}
N 100 60 100 110 {}
N 500 60 500 110 {}
N 120 140 140 140 {}
C {lab_pin.sym} 140 140 0 1 {name=l13 lab=vss}
N 520 140 540 140 {}
C {lab_pin.sym} 540 140 0 1 {name=l14 lab=vss}
T {0, 14.3 uA at +63} -70 90 0 0 0.2 0.2 {layer=8}
T {0 at code 0} 330 90 0 0 0.2 0.2 {layer=8}
N 100 170 100 210 {}
N 500 170 500 210 {}
N 100 210 500 210 {}
C {lab_pin.sym} 100 210 0 0 {name=l15 lab=vgate}
T {1.20 V} 45 220 0 0 0.2 0.2 {layer=8}
T {R2 W 0.69 L 41.1, 20 kohm: 400 times the C_LO reactance at the LO,} -140 250 0 0 0.2 0.2 {}
T {so it barely loads the gate swing} -140 270 0 0 0.2 0.2 {}
T {R1 W 1.41 L 35.5, 8.3 kohm: gate shift per code; short, so the gates settle fast} -140 300 0 0 0.2 0.2 {}
L 4 820 -440 1340 -440 {dash=5}
L 4 1340 -440 1340 340 {dash=5}
L 4 1340 340 820 340 {dash=5}
L 4 820 340 820 -440 {dash=5}
T {Reference resistor} 830 -430 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 1000 -250 0 0 {name=R_REFa W=1.41 L=35.5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1000 -130 0 0 {name=R_REFb W=1.41 L=35.5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1000 -10 0 0 {name=R_REFc W=1.41 L=35.5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1000 110 0 0 {name=R_REFd W=1.41 L=35.5 model=res_high_po spiceprefix=X mult=1}
N 1000 -320 1000 -280 {}
C {lab_pin.sym} 1000 -320 0 0 {name=l16 lab=rref_a}
T {1.200 V} 920 -310 0 0 0.2 0.2 {layer=8}
N 1000 -220 1000 -190 {}
N 1000 -190 1000 -160 {}
C {lab_pin.sym} 1000 -190 0 0 {name=l17 lab=rref_1}
T {1.056 V} 890 -180 0 0 0.2 0.2 {layer=8}
N 1000 -100 1000 -70 {}
N 1000 -70 1000 -40 {}
C {lab_pin.sym} 1000 -70 0 0 {name=l18 lab=rref_2}
T {0.913 V} 890 -60 0 0 0.2 0.2 {layer=8}
N 1000 20 1000 50 {}
N 1000 50 1000 80 {}
C {lab_pin.sym} 1000 50 0 0 {name=l19 lab=rref_3}
T {0.770 V} 890 60 0 0 0.2 0.2 {layer=8}
N 1000 140 1000 180 {}
C {lab_pin.sym} 1000 180 0 0 {name=l20 lab=rref_b}
T {0.627 V} 920 190 0 0 0.2 0.2 {layer=8}
T {I_REF 16.9 uA} 1010 -310 0 0 0.2 0.2 {layer=8}
N 960 -250 980 -250 {}
C {lab_pin.sym} 960 -250 0 0 {name=l21 lab=vss}
N 960 -130 980 -130 {}
C {lab_pin.sym} 960 -130 0 0 {name=l22 lab=vss}
N 960 -10 980 -10 {}
C {lab_pin.sym} 960 -10 0 0 {name=l23 lab=vss}
N 960 110 980 110 {}
C {lab_pin.sym} 960 110 0 0 {name=l24 lab=vss}
T {R_REF four segments of the R1 size, drawn beside R1,} 840 260 0 0 0.2 0.2 {}
T {so R_REF / R1 is exactly 4} 840 280 0 0 0.2 0.2 {}
