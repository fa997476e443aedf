v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fm_feedback  transimpedance feedback network} -200 -380 0 0 0.5 0.5 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=x_p}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=x_n}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=if_p}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=if_n}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -200 0 0 {name=RFp W=2 L=17.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -230 0 1 {name=l1 lab=if_p}
C {lab_pin.sym} 0 -170 0 1 {name=l2 lab=x_p}
C {lab_pin.sym} -20 -200 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 160 -200 0 0 {name=RFn W=2 L=17.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 160 -230 0 1 {name=l4 lab=if_n}
C {lab_pin.sym} 160 -170 0 1 {name=l5 lab=x_n}
C {lab_pin.sym} 140 -200 0 0 {name=l6 lab=vss}
T {RF W 2 L 17.2, 3 kohm: sets the conversion gain} 0 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -200 0 0 {name=CFp model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -230 0 1 {name=l7 lab=if_p}
C {lab_pin.sym} 400 -170 0 1 {name=l8 lab=x_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 -200 0 0 {name=CFn model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 560 -230 0 1 {name=l9 lab=if_n}
C {lab_pin.sym} 560 -170 0 1 {name=l10 lab=x_n}
T {CF 50 x 50 um, 5 pF: IF pole at 10.6 MHz, and the zero that the loop} 400 -140 0 0 0.2 0.2 {}
T {needs with the RF side AC-coupled} 400 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 60 0 0 {name=CXp model=cap_mim_m3_1 W=50 L=50 MF=20 spiceprefix=X}
C {lab_pin.sym} 0 30 0 1 {name=l11 lab=x_p}
C {lab_pin.sym} 0 90 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 60 0 0 {name=CXn model=cap_mim_m3_1 W=50 L=50 MF=20 spiceprefix=X}
C {lab_pin.sym} 160 30 0 1 {name=l13 lab=x_n}
C {lab_pin.sym} 160 90 0 1 {name=l14 lab=vss}
T {C_X 20 x 50 x 50 um, 100 pF: holds the op-amp input quiet at the LO,} 0 130 0 0 0.2 0.2 {}
T {and sets the loop crossover below the op-amp's second pole} 0 150 0 0 0.2 0.2 {}
