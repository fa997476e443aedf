v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fm_opamp  IF op-amp, two-stage Miller with CMFB} -620 -460 0 0 0.5 0.5 {}
C {ipin.sym} -560 -360 0 0 {name=p1 lab=inp}
C {ipin.sym} -560 -320 0 0 {name=p2 lab=inn}
C {opin.sym} -560 -280 0 0 {name=p3 lab=outp}
C {opin.sym} -560 -240 0 0 {name=p4 lab=outn}
C {ipin.sym} -560 -200 0 0 {name=p5 lab=sense_p}
C {ipin.sym} -560 -160 0 0 {name=p6 lab=sense_n}
C {ipin.sym} -560 -120 0 0 {name=p7 lab=vcm}
C {ipin.sym} -560 -80 0 0 {name=p8 lab=ibias}
C {ipin.sym} -560 -40 0 0 {name=p11 lab=enable}
C {iopin.sym} -560 0 0 0 {name=p9 lab=vdd}
C {iopin.sym} -560 40 0 0 {name=p10 lab=vss}
T {The sense inputs are pins so that the loop testbench} -620 80 0 0 0.2 0.2 {}
T {can break the CMFB loop at the outputs. fm_core ties} -620 100 0 0 0.2 0.2 {}
T {them to the outputs.} -620 120 0 0 0.2 0.2 {}
T {Operating point at tt with the LO off and code 0,} -620 160 0 0 0.2 0.2 {layer=8}
T {from the schematic netlists (xschem/op_tt.py)} -620 180 0 0 0.2 0.2 {layer=8}
L 4 -300 -60 340 -60 {dash=5}
L 4 340 -60 340 420 {dash=5}
L 4 340 420 -300 420 {dash=5}
L 4 -300 420 -300 -60 {dash=5}
T {Bias} -290 -50 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 300 0 0 {name=MB0 W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W 4 L 2, 10 uA reference diode} -155 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -60 300 0 0 {name=MB1 W=8 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W 8 L 2, 20 uA into MB2} -15 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -60 210 0 0 {name=MEB W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W 4 L 0.15, cuts MB1 in power-down} -15 200 0 0 0.2 0.2 {}
C {lab_pin.sym} -80 210 0 0 {name=l70 lab=enable}
N -40 210 -20 210 {}
C {lab_pin.sym} -20 210 0 1 {name=l71 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -60 60 0 0 {name=MB2 W=16 L=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W 16 L 1, PMOS diode} -15 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 60 0 0 {name=MT W=720 L=1 nf=36 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W 720 L 1, 900 uA tail,} 145 35 0 0 0.2 0.2 {}
T {Vdsat under 0.2 V at ss_cold} 145 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 60 0 0 {name=MTC W=20 L=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W 20 L 1,} 285 35 0 0 0.2 0.2 {}
T {25 uA CMFB tail} 285 55 0 0 0.2 0.2 {}
N -180 270 -180 240 {}
N -220 300 -240 300 {}
N -240 300 -240 240 {}
N -80 300 -100 300 {}
N -100 300 -100 240 {}
N -240 240 -180 240 {}
N -180 240 -100 240 {}
C {lab_pin.sym} -240 240 0 0 {name=l1 lab=ibias}
N -40 270 -40 255 {}
N -40 255 -40 240 {}
C {lab_pin.sym} -40 255 0 0 {name=l72 lab=mb1_d}
N -40 180 -40 160 {}
N -40 90 -40 160 {}
N -80 60 -100 60 {}
N -100 60 -100 160 {}
N 80 60 60 60 {}
N 60 60 60 160 {}
N 220 60 200 60 {}
N 200 60 200 160 {}
N -100 160 -40 160 {}
N -40 160 60 160 {}
N 60 160 200 160 {}
C {lab_pin.sym} 200 160 0 1 {name=l2 lab=pbias}
N 120 90 120 120 {}
C {lab_pin.sym} 120 120 0 1 {name=l3 lab=tail}
N 260 90 260 120 {}
C {lab_pin.sym} 260 120 0 1 {name=l4 lab=tailc}
N -180 330 -180 350 {}
C {lab_pin.sym} -180 350 0 1 {name=l5 lab=vss}
N -180 300 -160 300 {}
C {lab_pin.sym} -160 300 0 1 {name=l6 lab=vss}
N -40 330 -40 350 {}
C {lab_pin.sym} -40 350 0 1 {name=l7 lab=vss}
N -40 300 -20 300 {}
C {lab_pin.sym} -20 300 0 1 {name=l8 lab=vss}
N -40 30 -40 10 {}
C {lab_pin.sym} -40 10 0 1 {name=l9 lab=vdd}
N -40 60 -20 60 {}
C {lab_pin.sym} -20 60 0 1 {name=l10 lab=vdd}
N 120 30 120 10 {}
C {lab_pin.sym} 120 10 0 1 {name=l11 lab=vdd}
N 120 60 140 60 {}
C {lab_pin.sym} 140 60 0 1 {name=l12 lab=vdd}
N 260 30 260 10 {}
C {lab_pin.sym} 260 10 0 1 {name=l13 lab=vdd}
N 260 60 280 60 {}
C {lab_pin.sym} 280 60 0 1 {name=l14 lab=vdd}
T {0.756 V} -290 250 0 0 0.2 0.2 {layer=8}
T {0.604 V} 215 170 0 0 0.2 0.2 {layer=8}
T {1.11 V} 135 130 0 0 0.2 0.2 {layer=8}
T {1.32 V} 275 130 0 0 0.2 0.2 {layer=8}
T {MT 914 uA} 70 185 0 0 0.2 0.2 {layer=8}
T {Vsd - Vdsat 0.507 V} 70 205 0 0 0.2 0.2 {layer=8}
T {MTC 25.8 uA} 275 150 0 0 0.2 0.2 {layer=8}
L 4 400 -60 1180 -60 {dash=5}
L 4 1180 -60 1180 460 {dash=5}
L 4 1180 460 400 460 {dash=5}
L 4 400 460 400 -60 {dash=5}
T {Input stage} 410 -50 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 100 0 0 {name=M1A W=2400 L=1.5 nf=96 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 100 0 0 {name=M1B W=2400 L=1.5 nf=96 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 100 0 0 {name=M2A W=2400 L=1.5 nf=96 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 100 0 0 {name=M2B W=2400 L=1.5 nf=96 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {M1A, M1B, M2A, M2B: lvt W 2400 L 1.5 each, 7200 um2 a side for} 410 -20 0 0 0.2 0.2 {}
T {0.18 mV of pair offset; bulk at vdd lifts Vt for headroom at ff_hot} 410 0 0 0 0.2 0.2 {}
N 520 100 540 100 {}
C {lab_pin.sym} 540 100 0 1 {name=l15 lab=vdd}
N 520 70 520 20 {}
N 640 100 660 100 {}
C {lab_pin.sym} 660 100 0 1 {name=l16 lab=vdd}
N 640 70 640 20 {}
N 920 100 940 100 {}
C {lab_pin.sym} 940 100 0 1 {name=l17 lab=vdd}
N 920 70 920 20 {}
N 1040 100 1060 100 {}
C {lab_pin.sym} 1060 100 0 1 {name=l18 lab=vdd}
N 1040 70 1040 20 {}
N 520 20 640 20 {}
N 640 20 920 20 {}
N 920 20 1040 20 {}
C {lab_pin.sym} 520 20 0 0 {name=l19 lab=tail}
N 480 100 480 240 {}
N 600 100 600 240 {}
N 480 240 600 240 {}
C {lab_pin.sym} 480 240 0 0 {name=l20 lab=inp}
N 880 100 880 240 {}
N 1000 100 1000 240 {}
N 880 240 1000 240 {}
C {lab_pin.sym} 1000 240 0 1 {name=l21 lab=inn}
C {sky130_fd_pr/nfet_01v8.sym} 540 330 0 0 {name=M3 W=750 L=8 nf=16 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 960 330 0 0 {name=M4 W=750 L=8 nf=16 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {M3, M4: W 750 L 8, long strongly inverted loads; d1 low enough for pair headroom at fs and ff, hot, 1.71 V} 410 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 260 0 0 {name=RL1 W=0.35 L=55 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 820 260 0 0 {name=RL2 W=0.35 L=55 model=res_high_po spiceprefix=X mult=1}
T {RL1, RL2: 50 k, first-stage} 680 300 0 0 0.2 0.2 {}
T {common-mode sense} 680 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 330 0 0 {name=CZ1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 850 330 0 0 {name=CZ2 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
N 660 180 660 300 {}
N 660 360 660 420 {}
N 850 180 850 300 {}
N 850 360 850 420 {}
T {CZ1, CZ2: 0.5 pF across RL, lead that damps} 600 490 0 0 0.2 0.2 {}
T {the load's common-mode loop near 5 MHz} 600 510 0 0 0.2 0.2 {}
N 520 130 520 180 {}
N 640 130 640 180 {}
N 560 300 560 180 {}
N 720 230 720 180 {}
N 520 180 560 180 {}
N 560 180 640 180 {}
N 640 180 660 180 {}
N 660 180 720 180 {}
C {lab_pin.sym} 520 180 0 0 {name=l22 lab=d1}
N 920 130 920 180 {}
N 1040 130 1040 180 {}
N 980 300 980 180 {}
N 820 230 820 180 {}
N 820 180 850 180 {}
N 850 180 920 180 {}
N 920 180 980 180 {}
N 980 180 1040 180 {}
C {lab_pin.sym} 1040 180 0 1 {name=l23 lab=d2}
N 520 330 500 330 {}
N 500 330 500 420 {}
N 940 330 920 330 {}
N 920 330 920 420 {}
N 720 290 720 420 {}
N 820 290 820 420 {}
N 500 420 660 420 {}
N 660 420 720 420 {}
N 720 420 820 420 {}
N 820 420 850 420 {}
N 850 420 920 420 {}
C {lab_pin.sym} 500 420 0 0 {name=l24 lab=lgate}
N 700 260 680 260 {}
C {lab_pin.sym} 680 260 0 0 {name=l25 lab=vss}
N 800 260 780 260 {}
C {lab_pin.sym} 780 260 0 0 {name=l26 lab=vss}
N 560 360 560 380 {}
C {lab_pin.sym} 560 380 0 1 {name=l27 lab=vss}
N 560 330 580 330 {}
C {lab_pin.sym} 580 330 0 1 {name=l28 lab=vss}
N 980 360 980 380 {}
C {lab_pin.sym} 980 380 0 1 {name=l29 lab=vss}
N 980 330 1000 330 {}
C {lab_pin.sym} 1000 330 0 1 {name=l30 lab=vss}
T {1.11 V} 460 30 0 0 0.2 0.2 {layer=8}
T {0.462 V} 420 250 0 0 0.2 0.2 {layer=8}
T {0.462 V} 1010 250 0 0 0.2 0.2 {layer=8}
T {0.724 V} 460 190 0 0 0.2 0.2 {layer=8}
T {0.724 V} 1050 190 0 0 0.2 0.2 {layer=8}
T {0.724 V} 445 430 0 0 0.2 0.2 {layer=8}
T {229 uA} 525 140 0 0 0.2 0.2 {layer=8}
T {229 uA} 645 140 0 0 0.2 0.2 {layer=8}
T {229 uA} 925 140 0 0 0.2 0.2 {layer=8}
T {229 uA} 1045 140 0 0 0.2 0.2 {layer=8}
T {Vsd - Vdsat 0.301 V each} 680 40 0 0 0.2 0.2 {layer=8}
L 4 1280 -60 2060 -60 {dash=5}
L 4 2060 -60 2060 460 {dash=5}
L 4 2060 460 1280 460 {dash=5}
L 4 1280 460 1280 -60 {dash=5}
T {Second stage and compensation} 1290 -50 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 100 0 0 {name=M8 W=175 L=0.5 nf=10 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W 175 L 0.5, CMFB-set source; high} 1445 75 0 0 0.2 0.2 {}
T {Vsg keeps pgate low at ff_hot} 1445 125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 330 0 0 {name=M6 W=122 L=0.5 nf=7 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W 122 L 0.5, 450 uA at tt with no LO,} 1445 305 0 0 0.2 0.2 {}
T {its gm sets the second pole} 1445 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1520 260 0 0 {name=CC1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
T {0.51 pF} 1545 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1520 350 0 0 {name=RZ1 W=1 L=18.75 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1920 350 0 0 {name=RZ2 W=1 L=18.75 model=res_high_po spiceprefix=X mult=1}
N 1500 350 1490 350 {}
C {lab_pin.sym} 1490 350 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 1520 320 0 1 {name=l92 lab=mz1}
C {lab_pin.sym} 1920 320 0 1 {name=l93 lab=mz2}
N 1900 350 1890 350 {}
C {lab_pin.sym} 1890 350 0 0 {name=l91 lab=vss}
T {RZ1, RZ2: 6 k, W 1 L 18.75, puts the Miller zero} 1545 440 0 0 0.2 0.2 {}
T {in the left half plane, pm_dm at slow cold crossings} 1545 460 0 0 0.2 0.2 {}
T {Miller, sets GBW} 1545 255 0 0 0.2 0.2 {}
N 1420 70 1420 50 {}
C {lab_pin.sym} 1420 50 0 1 {name=l31 lab=vdd}
N 1420 100 1440 100 {}
C {lab_pin.sym} 1440 100 0 1 {name=l32 lab=vdd}
N 1380 100 1360 100 {}
C {lab_pin.sym} 1360 100 0 0 {name=l33 lab=pgate}
N 1420 130 1420 200 {}
N 1420 200 1420 300 {}
N 1520 230 1520 200 {}
N 1420 200 1520 200 {}
N 1520 200 1600 200 {}
C {lab_pin.sym} 1600 200 0 1 {name=l34 lab=outp}
N 1380 330 1360 330 {}
N 1360 330 1360 420 {}
N 1360 420 1520 420 {}
N 1520 290 1520 320 {}
N 1520 380 1520 420 {}
C {lab_pin.sym} 1360 420 0 0 {name=l35 lab=d1}
N 1420 360 1420 380 {}
C {lab_pin.sym} 1420 380 0 1 {name=l36 lab=vss}
N 1420 330 1440 330 {}
C {lab_pin.sym} 1440 330 0 1 {name=l37 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 100 0 0 {name=M9 W=175 L=0.5 nf=10 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W 175 L 0.5} 1845 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 330 0 0 {name=M7 W=122 L=0.5 nf=7 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W 122 L 0.5} 1845 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 260 0 0 {name=CC2 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
N 1820 70 1820 50 {}
C {lab_pin.sym} 1820 50 0 1 {name=l38 lab=vdd}
N 1820 100 1840 100 {}
C {lab_pin.sym} 1840 100 0 1 {name=l39 lab=vdd}
N 1780 100 1760 100 {}
C {lab_pin.sym} 1760 100 0 0 {name=l40 lab=pgate}
N 1820 130 1820 200 {}
N 1820 200 1820 300 {}
N 1920 230 1920 200 {}
N 1820 200 1920 200 {}
N 1920 200 2000 200 {}
C {lab_pin.sym} 2000 200 0 1 {name=l41 lab=outn}
N 1780 330 1760 330 {}
N 1760 330 1760 420 {}
N 1760 420 1920 420 {}
N 1920 290 1920 320 {}
N 1920 380 1920 420 {}
C {lab_pin.sym} 1760 420 0 0 {name=l42 lab=d2}
N 1820 360 1820 380 {}
C {lab_pin.sym} 1820 380 0 1 {name=l43 lab=vss}
N 1820 330 1840 330 {}
C {lab_pin.sym} 1840 330 0 1 {name=l44 lab=vss}
T {0.631 V} 1310 110 0 0 0.2 0.2 {layer=8}
T {0.597 V} 1610 210 0 0 0.2 0.2 {layer=8}
T {0.724 V} 1300 430 0 0 0.2 0.2 {layer=8}
T {505 uA} 1430 150 0 0 0.2 0.2 {layer=8}
T {450 uA} 1373 255 0 0 0.2 0.2 {layer=8}
T {0.631 V} 1710 110 0 0 0.2 0.2 {layer=8}
T {0.597 V} 2010 210 0 0 0.2 0.2 {layer=8}
T {0.724 V} 1700 430 0 0 0.2 0.2 {layer=8}
T {505 uA} 1830 150 0 0 0.2 0.2 {layer=8}
T {450 uA} 1773 255 0 0 0.2 0.2 {layer=8}
L 4 2100 -60 2520 -60 {dash=5}
L 4 2520 -60 2520 460 {dash=5}
L 4 2520 460 2100 460 {dash=5}
L 4 2100 460 2100 -60 {dash=5}
T {Start-up} 2110 -50 0 0 0.4 0.4 {}
T {M10, M11: W 4 L 2, 10 uA always-on} 2110 -20 0 0 0.2 0.2 {}
T {pull-downs, pull the outputs out} 2110 0 0 0 0.2 0.2 {}
T {of the all-high state} 2110 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 330 0 0 {name=M10 W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 2220 300 2220 260 {}
C {lab_pin.sym} 2220 260 0 1 {name=l45 lab=outp}
N 2180 330 2160 330 {}
C {lab_pin.sym} 2160 330 0 0 {name=l46 lab=ibias}
N 2220 360 2220 380 {}
C {lab_pin.sym} 2220 380 0 1 {name=l47 lab=vss}
N 2220 330 2240 330 {}
C {lab_pin.sym} 2240 330 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 330 0 0 {name=M11 W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 2420 300 2420 260 {}
C {lab_pin.sym} 2420 260 0 1 {name=l49 lab=outn}
N 2380 330 2360 330 {}
C {lab_pin.sym} 2360 330 0 0 {name=l50 lab=ibias}
N 2420 360 2420 380 {}
C {lab_pin.sym} 2420 380 0 1 {name=l51 lab=vss}
N 2420 330 2440 330 {}
C {lab_pin.sym} 2440 330 0 1 {name=l52 lab=vss}
T {0.597 V} 2230 230 0 0 0.2 0.2 {layer=8}
T {0.597 V} 2430 230 0 0 0.2 0.2 {layer=8}
T {0.756 V} 2110 340 0 0 0.2 0.2 {layer=8}
T {0.756 V} 2310 340 0 0 0.2 0.2 {layer=8}
T {9.90 uA} 2230 395 0 0 0.2 0.2 {layer=8}
T {9.90 uA} 2430 395 0 0 0.2 0.2 {layer=8}
L 4 400 560 1620 560 {dash=5}
L 4 1620 560 1620 1160 {dash=5}
L 4 1620 1160 400 1160 {dash=5}
L 4 400 1160 400 560 {dash=5}
T {CMFB} 410 570 0 0 0.4 0.4 {}
T {RS1, RS2: 50 k sense, light output load; CS1, CS2: 0.5 pF, cancel the sense pole} 410 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 750 0 0 {name=RS1 W=0.35 L=55 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 750 0 0 {name=CS1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 700 750 0 0 {name=RS2 W=0.35 L=55 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 750 0 0 {name=CS2 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
N 500 720 500 680 {}
N 500 780 500 820 {}
N 600 720 600 680 {}
N 600 780 600 820 {}
N 500 680 600 680 {}
C {lab_pin.sym} 500 680 0 0 {name=l53 lab=sense_p}
N 700 720 700 680 {}
N 700 780 700 820 {}
N 800 720 800 680 {}
N 800 780 800 820 {}
N 700 680 800 680 {}
C {lab_pin.sym} 800 680 0 1 {name=l54 lab=sense_n}
N 480 750 460 750 {}
C {lab_pin.sym} 460 750 0 0 {name=l55 lab=vss}
N 680 750 660 750 {}
C {lab_pin.sym} 660 750 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 900 0 0 {name=MC1 W=40 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 900 0 0 {name=MC2 W=40 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MC1, MC2: lvt W 40 L 2, bulk at vdd keeps MC2} 880 640 0 0 0.2 0.2 {}
T {saturated at ff_hot} 880 660 0 0 0.2 0.2 {}
N 960 900 960 820 {}
N 500 820 600 820 {}
N 600 820 700 820 {}
N 700 820 800 820 {}
N 800 820 960 820 {}
C {lab_pin.sym} 960 820 0 1 {name=l57 lab=sense}
N 1180 900 1160 900 {}
C {lab_pin.sym} 1160 900 0 0 {name=l58 lab=vcm}
N 1000 870 1000 850 {}
N 1000 900 1020 900 {}
C {lab_pin.sym} 1020 900 0 1 {name=l59 lab=vdd}
N 1220 870 1220 850 {}
N 1220 900 1240 900 {}
C {lab_pin.sym} 1240 900 0 1 {name=l60 lab=vdd}
N 1000 850 1220 850 {}
C {lab_pin.sym} 1000 850 0 0 {name=l61 lab=tailc}
C {sky130_fd_pr/nfet_01v8.sym} 980 1060 0 0 {name=MC3 W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1060 0 0 {name=MC4 W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MC3, MC4: W 4 L 4 mirror load, output drives pgate directly} 880 1130 0 0 0.2 0.2 {}
N 1000 930 1000 980 {}
N 1000 1030 1000 980 {}
N 960 1060 940 1060 {}
N 940 1060 940 980 {}
N 1180 1060 1160 1060 {}
N 1160 1060 1160 980 {}
N 940 980 1000 980 {}
N 1000 980 1160 980 {}
C {lab_pin.sym} 940 980 0 0 {name=l62 lab=cfb}
N 1220 930 1220 1000 {}
N 1220 1000 1220 1030 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 1060 0 0 {name=CM1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 1060 0 0 {name=CM2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {CM1, CM2: 0.2 pF, Miller} 1300 930 0 0 0.2 0.2 {}
T {compensation of the CMFB} 1300 950 0 0 0.2 0.2 {}
N 1360 1030 1360 1000 {}
N 1480 1030 1480 1000 {}
N 1220 1000 1360 1000 {}
N 1360 1000 1480 1000 {}
C {lab_pin.sym} 1480 1000 0 1 {name=l63 lab=pgate}
N 1360 1090 1360 1110 {}
C {lab_pin.sym} 1360 1110 0 1 {name=l64 lab=outp}
N 1480 1090 1480 1110 {}
C {lab_pin.sym} 1480 1110 0 1 {name=l65 lab=outn}
N 1000 1090 1000 1110 {}
C {lab_pin.sym} 1000 1110 0 1 {name=l66 lab=vss}
N 1000 1060 1020 1060 {}
C {lab_pin.sym} 1020 1060 0 1 {name=l67 lab=vss}
N 1220 1090 1220 1110 {}
C {lab_pin.sym} 1220 1110 0 1 {name=l68 lab=vss}
N 1220 1060 1240 1060 {}
C {lab_pin.sym} 1240 1060 0 1 {name=l69 lab=vss}
T {0.597 V} 440 690 0 0 0.2 0.2 {layer=8}
T {0.597 V} 810 690 0 0 0.2 0.2 {layer=8}
T {0.597 V} 970 830 0 0 0.2 0.2 {layer=8}
T {1.32 V} 1050 835 0 0 0.2 0.2 {layer=8}
T {0.600 V} 1105 910 0 0 0.2 0.2 {layer=8}
T {0.871 V} 885 990 0 0 0.2 0.2 {layer=8}
T {0.631 V} 1490 1010 0 0 0.2 0.2 {layer=8}
T {13.0 uA} 1005 940 0 0 0.2 0.2 {layer=8}
T {12.8 uA} 1225 940 0 0 0.2 0.2 {layer=8}
T {0.597 V} 1310 1120 0 0 0.2 0.2 {layer=8}
T {0.597 V} 1490 1120 0 0 0.2 0.2 {layer=8}
L 4 2600 -60 3300 -60 {dash=5}
L 4 3300 -60 3300 460 {dash=5}
L 4 3300 460 2600 460 {dash=5}
L 4 2600 460 2600 -60 {dash=5}
T {Power-down} 2610 -50 0 0 0.4 0.4 {}
T {enable low: pbias and pgate to vdd turn off every bias branch,} 2610 -20 0 0 0.2 0.2 {}
T {MEB opens MB1, and the outputs are held at vss} 2610 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 100 0 0 {name=MPB W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 2720 70 2720 50 {}
C {lab_pin.sym} 2720 50 0 1 {name=lpd1 lab=vdd}
N 2720 100 2740 100 {}
C {lab_pin.sym} 2740 100 0 1 {name=lpd2 lab=vdd}
N 2720 130 2720 160 {}
C {lab_pin.sym} 2720 160 0 1 {name=lpd3 lab=pbias}
C {lab_pin.sym} 2680 100 0 0 {name=lpd4 lab=enable}
C {sky130_fd_pr/pfet_01v8.sym} 2880 100 0 0 {name=MPG W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 2900 70 2900 50 {}
C {lab_pin.sym} 2900 50 0 1 {name=lpd5 lab=vdd}
N 2900 100 2920 100 {}
C {lab_pin.sym} 2920 100 0 1 {name=lpd6 lab=vdd}
N 2900 130 2900 160 {}
C {lab_pin.sym} 2900 160 0 1 {name=lpd7 lab=pgate}
C {lab_pin.sym} 2860 100 0 0 {name=lpd8 lab=enable}
T {W 1 L 0.15, pull-ups,} 2625 185 0 0 0.2 0.2 {}
T {off in operation} 2625 205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 330 0 0 {name=MPD1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 2720 300 2720 270 {}
C {lab_pin.sym} 2720 270 0 1 {name=lpd9 lab=outp}
N 2720 330 2740 330 {}
C {lab_pin.sym} 2740 330 0 1 {name=lpd10 lab=vss}
N 2720 360 2720 380 {}
C {lab_pin.sym} 2720 380 0 1 {name=lpd11 lab=vss}
C {lab_pin.sym} 2680 330 0 0 {name=lpd12 lab=enable_n}
C {sky130_fd_pr/nfet_01v8.sym} 2880 330 0 0 {name=MPD2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 2900 300 2900 270 {}
C {lab_pin.sym} 2900 270 0 1 {name=lpd13 lab=outn}
N 2900 330 2920 330 {}
C {lab_pin.sym} 2920 330 0 1 {name=lpd14 lab=vss}
N 2900 360 2900 380 {}
C {lab_pin.sym} 2900 380 0 1 {name=lpd15 lab=vss}
C {lab_pin.sym} 2860 330 0 0 {name=lpd16 lab=enable_n}
T {W 1 L 0.15, outputs to vss} 2625 405 0 0 0.2 0.2 {}
T {in power-down} 2625 425 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 100 0 0 {name=MIP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 3100 330 0 0 {name=MIN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 3120 70 3120 50 {}
C {lab_pin.sym} 3120 50 0 1 {name=lpd17 lab=vdd}
N 3120 100 3140 100 {}
C {lab_pin.sym} 3140 100 0 1 {name=lpd18 lab=vdd}
N 3120 360 3120 380 {}
C {lab_pin.sym} 3120 380 0 1 {name=lpd19 lab=vss}
N 3120 330 3140 330 {}
C {lab_pin.sym} 3140 330 0 1 {name=lpd20 lab=vss}
N 3120 130 3120 215 {}
N 3120 215 3120 300 {}
N 3120 215 3180 215 {}
C {lab_pin.sym} 3180 215 0 1 {name=lpd21 lab=enable_n}
N 3080 100 3060 100 {}
N 3060 100 3060 215 {}
N 3060 215 3060 330 {}
N 3060 330 3080 330 {}
N 3060 215 3040 215 {}
C {lab_pin.sym} 3040 215 0 0 {name=lpd22 lab=enable}
T {Inverter, P W 1 / N W 0.42,} 3040 405 0 0 0.2 0.2 {}
T {L 0.15, no static current} 3040 425 0 0 0.2 0.2 {}
