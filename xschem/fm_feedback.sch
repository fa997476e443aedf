v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fm_feedback  transimpedance feedback network} -320 -160 0 0 0.5 0.5 {}
C {iopin.sym} -260 -80 0 0 {name=p1 lab=x_p}
C {iopin.sym} -260 -40 0 0 {name=p2 lab=x_n}
C {iopin.sym} -260 0 0 0 {name=p3 lab=if_p}
C {iopin.sym} -260 40 0 0 {name=p4 lab=if_n}
C {iopin.sym} -260 80 0 0 {name=p5 lab=vss}
T {RF 3 kohm sets the conversion gain, and CF 2.2 pF puts the RF-CF pole near 24 MHz,} 0 -100 0 0 0.2 0.2 {}
T {so the 2 to 10 MHz fall stays under 2.5 dB with passives high. C_X across the inputs holds them quiet} 0 -80 0 0 0.2 0.2 {}
T {at the LO, R_X in series keeps the no-LO input resistive, and a 5 pF shunt each side holds their common mode.} 0 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 100 0 0 {name=RFp W=2 L=17.2 model=res_high_po spiceprefix=X mult=1}
T {W 2 L 17.2, 3 kohm} 110 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 100 0 0 {name=CFp model=cap_mim_m3_1 W=33 L=33 MF=1 spiceprefix=X}
T {33 x 33 um, 2.2 pF} 310 40 0 0 0.2 0.2 {}
N 100 70 100 20 {}
N 300 70 300 20 {}
N 100 20 300 20 {}
C {lab_pin.sym} 100 20 0 0 {name=l1 lab=if_p}
N 100 130 100 180 {}
N 300 130 300 180 {}
N 100 180 300 180 {}
C {lab_pin.sym} 100 180 0 0 {name=l2 lab=x_p}
N 80 100 60 100 {}
C {lab_pin.sym} 60 100 0 0 {name=l5 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 100 0 0 {name=RFn W=2 L=17.2 model=res_high_po spiceprefix=X mult=1}
T {W 2 L 17.2, 3 kohm} 610 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 100 0 0 {name=CFn model=cap_mim_m3_1 W=33 L=33 MF=1 spiceprefix=X}
T {33 x 33 um, 2.2 pF} 810 40 0 0 0.2 0.2 {}
N 600 70 600 20 {}
N 800 70 800 20 {}
N 600 20 800 20 {}
C {lab_pin.sym} 600 20 0 0 {name=l7 lab=if_n}
N 600 130 600 180 {}
N 800 130 800 180 {}
N 600 180 800 180 {}
C {lab_pin.sym} 600 180 0 0 {name=l8 lab=x_n}
N 580 100 560 100 {}
C {lab_pin.sym} 560 100 0 0 {name=l11 lab=vss}
T {Operating point at tt with the LO off and code 0,} -320 160 0 0 0.2 0.2 {layer=8}
T {from the schematic netlists (xschem/op_tt.py)} -320 180 0 0 0.2 0.2 {layer=8}
L 4 -40 -30 1020 -30 {dash=5}
L 4 1020 -30 1020 200 {dash=5}
L 4 1020 200 -40 200 {dash=5}
L 4 -40 200 -40 -30 {dash=5}
T {RF-CF feedback} -30 -20 0 0 0.4 0.4 {}
L 4 -40 215 1020 215 {dash=5}
L 4 1020 215 1020 470 {dash=5}
L 4 1020 470 -40 470 {dash=5}
L 4 -40 470 -40 215 {dash=5}
T {Input shunt} -30 225 0 0 0.4 0.4 {}
T {0.597 V} 120 0 0 0 0.2 0.2 {layer=8}
T {0.462 V} 120 185 0 0 0.2 0.2 {layer=8}
T {45.2 uA} 20 130 0 0 0.2 0.2 {layer=8}
T {0.597 V} 620 0 0 0 0.2 0.2 {layer=8}
T {0.462 V} 620 185 0 0 0.2 0.2 {layer=8}
T {45.2 uA} 520 130 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po.sym} 340 260 0 0 {name=RXp W=16 L=1 model=res_high_po spiceprefix=X mult=1}
T {W 16 L 1, 47 ohm} 365 232 0 0 0.2 0.2 {}
N 300 180 340 180 {}
N 340 180 340 230 {}
N 320 260 300 260 {}
C {lab_pin.sym} 300 260 0 0 {name=l3 lab=vss}
N 340 290 340 330 {}
N 340 330 440 330 {}
C {lab_pin.sym} 340 330 0 0 {name=l4 lab=cx_p}
C {sky130_fd_pr/res_high_po.sym} 840 260 0 0 {name=RXn W=16 L=1 model=res_high_po spiceprefix=X mult=1}
T {W 16 L 1, 47 ohm} 865 232 0 0 0.2 0.2 {}
N 800 180 840 180 {}
N 840 180 840 230 {}
N 820 260 800 260 {}
C {lab_pin.sym} 800 260 0 0 {name=l6 lab=vss}
N 840 290 840 330 {}
N 740 330 840 330 {}
C {lab_pin.sym} 840 330 0 1 {name=l9 lab=cx_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 590 300 1 0 {name=CXa model=cap_mim_m3_1 W=50 L=50 MF=5 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 590 380 3 0 {name=CXb model=cap_mim_m3_1 W=50 L=50 MF=5 spiceprefix=X}
N 440 330 440 300 {}
N 440 300 560 300 {}
N 620 300 740 300 {}
N 740 300 740 330 {}
N 440 330 440 380 {}
N 440 380 560 380 {}
N 620 380 740 380 {}
N 740 380 740 330 {}
T {C_X 50 pF across the inputs: two 5 x 50 x 50 um halves,} 450 400 0 0 0.2 0.2 {}
T {top plates on opposite sides so x_p and x_n see equal plate loads} 450 420 0 0 0.2 0.2 {}
L 4 1200 -140 1760 -140 {dash=5}
L 4 1760 -140 1760 300 {dash=5}
L 4 1760 300 1200 300 {dash=5}
L 4 1200 300 1200 -140 {dash=5}
T {Common-mode shunt} 1210 -130 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 100 0 0 {name=CGp model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1540 100 0 0 {name=CGn model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
N 1300 70 1300 20 {}
N 1300 130 1300 180 {}
N 1540 70 1540 20 {}
N 1540 130 1540 180 {}
C {lab_pin.sym} 1300 20 0 0 {name=l10 lab=x_p}
C {lab_pin.sym} 1300 180 0 0 {name=l12 lab=vss}
C {lab_pin.sym} 1540 20 0 1 {name=l13 lab=x_n}
C {lab_pin.sym} 1540 180 0 1 {name=l14 lab=vss}
T {1 x 50 x 50 um, 5 pF each side to vss. C_X leaves the x nodes' common mode} 1210 -100 0 0 0.2 0.2 {}
T {free at the LO, and the switches' on-resistance follows it. With the shunt the in-band} 1210 -80 0 0 0.2 0.2 {}
T {products at -49 dBm a tone fell from -82.4 to -84.4 dBc at tt (two-tone testbench).} 1210 -60 0 0 0.2 0.2 {}
T {10 and 20 pF cut them further but took pm_dm under 55 deg at the slow crossings,} 1210 -40 0 0 0.2 0.2 {}
T {and a series resistor lost the gain: the common mode that matters is at the LO.} 1210 -20 0 0 0.2 0.2 {}
