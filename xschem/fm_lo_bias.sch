v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fm_lo_bias  LO coupling and gate bias} -200 -420 0 0 0.5 0.5 {}
C {ipin.sym} -400 -340 0 0 {name=p1 lab=lo_p}
C {ipin.sym} -400 -300 0 0 {name=p2 lab=lo_n}
C {opin.sym} -400 -260 0 0 {name=p3 lab=g1}
C {opin.sym} -400 -220 0 0 {name=p4 lab=g2}
C {opin.sym} -400 -180 0 0 {name=p5 lab=g3}
C {opin.sym} -400 -140 0 0 {name=p6 lab=g4}
C {iopin.sym} -400 -100 0 0 {name=p7 lab=hp}
C {iopin.sym} -400 -60 0 0 {name=p8 lab=hn}
C {ipin.sym} -400 -20 0 0 {name=p9 lab=vgate}
C {iopin.sym} -400 20 0 0 {name=p10 lab=rref_a}
C {iopin.sym} -400 60 0 0 {name=p11 lab=rref_b}
C {iopin.sym} -400 100 0 0 {name=p12 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -200 0 0 {name=C1 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -230 0 1 {name=l1 lab=lo_p}
C {lab_pin.sym} 0 -170 0 1 {name=l2 lab=g1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 -200 0 0 {name=C2 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 160 -230 0 1 {name=l3 lab=lo_n}
C {lab_pin.sym} 160 -170 0 1 {name=l4 lab=g2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 -200 0 0 {name=C3 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=l5 lab=lo_p}
C {lab_pin.sym} 320 -170 0 1 {name=l6 lab=g3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 -200 0 0 {name=C4 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 -230 0 1 {name=l7 lab=lo_n}
C {lab_pin.sym} 480 -170 0 1 {name=l8 lab=g4}
T {C_LO 32 x 32 um, 2 pF: ten times the switch gate,} 0 -300 0 0 0.2 0.2 {}
T {so the gates keep 90% of the LO swing} 0 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R2a W=0.69 L=41.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 1 {name=l9 lab=g1}
C {lab_pin.sym} 0 30 0 1 {name=l10 lab=hp}
C {lab_pin.sym} -20 0 0 0 {name=l11 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 160 0 0 0 {name=R2b W=0.69 L=41.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 160 -30 0 1 {name=l12 lab=g2}
C {lab_pin.sym} 160 30 0 1 {name=l13 lab=hp}
C {lab_pin.sym} 140 0 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 320 0 0 0 {name=R2c W=0.69 L=41.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 320 -30 0 1 {name=l15 lab=g3}
C {lab_pin.sym} 320 30 0 1 {name=l16 lab=hn}
C {lab_pin.sym} 300 0 0 0 {name=l17 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 480 0 0 0 {name=R2d W=0.69 L=41.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 480 -30 0 1 {name=l18 lab=g4}
C {lab_pin.sym} 480 30 0 1 {name=l19 lab=hn}
C {lab_pin.sym} 460 0 0 0 {name=l20 lab=vss}
T {R2 W 0.69 L 41.1, 20 kohm: 400 times the C_LO reactance at the LO,} 0 60 0 0 0.2 0.2 {}
T {so it barely loads the gate swing} 0 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=R1a W=1.41 L=71 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 170 0 1 {name=l21 lab=vgate}
C {lab_pin.sym} 0 230 0 1 {name=l22 lab=hp}
C {lab_pin.sym} -20 200 0 0 {name=l23 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 160 200 0 0 {name=R1b W=1.41 L=71 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 160 170 0 1 {name=l24 lab=vgate}
C {lab_pin.sym} 160 230 0 1 {name=l25 lab=hn}
C {lab_pin.sym} 140 200 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 320 200 0 0 {name=R_REFa W=1.41 L=71 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 320 170 0 1 {name=l27 lab=rref_a}
C {lab_pin.sym} 320 230 0 1 {name=l28 lab=rref_1}
C {lab_pin.sym} 300 200 0 0 {name=l29 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 480 200 0 0 {name=R_REFb W=1.41 L=71 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 480 170 0 1 {name=l30 lab=rref_1}
C {lab_pin.sym} 480 230 0 1 {name=l31 lab=rref_2}
C {lab_pin.sym} 460 200 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 640 200 0 0 {name=R_REFc W=1.41 L=71 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 640 170 0 1 {name=l33 lab=rref_2}
C {lab_pin.sym} 640 230 0 1 {name=l34 lab=rref_3}
C {lab_pin.sym} 620 200 0 0 {name=l35 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 200 0 0 {name=R_REFd W=1.41 L=71 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 170 0 1 {name=l36 lab=rref_3}
C {lab_pin.sym} 800 230 0 1 {name=l37 lab=rref_b}
C {lab_pin.sym} 780 200 0 0 {name=l38 lab=vss}
T {R1 W 1.41 L 71, 16.6 kohm: sets the gate shift per DAC code} 0 260 0 0 0.2 0.2 {}
T {R_REF four segments of the R1 size, drawn beside R1, so R_REF / R1 is exactly 4} 0 280 0 0 0.2 0.2 {}
