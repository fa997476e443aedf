v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -1200 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -1160 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -1120 0 0 {name=p3 lab=outp}
C {opin.sym} -400 -1080 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 -1040 0 0 {name=p9 lab=sense_p}
C {ipin.sym} -400 -1000 0 0 {name=p10 lab=sense_n}
C {ipin.sym} -400 -960 0 0 {name=p5 lab=vcm}
C {ipin.sym} -400 -920 0 0 {name=p6 lab=ibias}
C {iopin.sym} -400 -880 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -840 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1000 0 0 {name=MB0 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -1030 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 -1000 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 -970 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 -1000 0 1 {name=l4 lab=vss}
T {10 uA diode, takes ibias} 60 -940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -1000 0 0 {name=MB1 W=8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -1030 0 1 {name=l5 lab=pbias}
C {lab_pin.sym} 380 -1000 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 420 -970 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 420 -1000 0 1 {name=l8 lab=vss}
T {2x MB0, 20 uA into PMOS diode} 460 -940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -1000 0 0 {name=MB2 W=16 L=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -970 0 1 {name=l9 lab=pbias}
C {lab_pin.sym} 780 -1000 0 0 {name=l10 lab=pbias}
C {lab_pin.sym} 820 -1030 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 820 -1000 0 1 {name=l12 lab=vdd}
T {PMOS diode, low Vov for tail headroom} 860 -940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -1000 0 0 {name=MT W=280 L=1 nf=14 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -970 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 1180 -1000 0 0 {name=l14 lab=pbias}
C {lab_pin.sym} 1220 -1030 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1220 -1000 0 1 {name=l16 lab=vdd}
T {tail 350 uA, 17.5x MB2} 1260 -940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -1000 0 0 {name=MTC W=32 L=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 -970 0 1 {name=l17 lab=tailc}
C {lab_pin.sym} 1580 -1000 0 0 {name=l18 lab=pbias}
C {lab_pin.sym} 1620 -1030 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1620 -1000 0 1 {name=l20 lab=vdd}
T {CMFB tail 40 uA} 1660 -940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -1000 0 0 {name=M1A W=750 L=2 nf=25 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 -970 0 1 {name=l21 lab=d1}
C {lab_pin.sym} 1980 -1000 0 0 {name=l22 lab=inp}
C {lab_pin.sym} 2020 -1030 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 2020 -1000 0 1 {name=l24 lab=tail}
T {half of M1, 2 x 1500 um2 for 0.15 mV offset} 2060 -940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -680 0 0 {name=M1B W=750 L=2 nf=25 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -650 0 1 {name=l25 lab=d1}
C {lab_pin.sym} -20 -680 0 0 {name=l26 lab=inp}
C {lab_pin.sym} 20 -710 0 1 {name=l27 lab=tail}
C {lab_pin.sym} 20 -680 0 1 {name=l28 lab=tail}
T {half of M1, low Vt leaves tail headroom} 60 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -680 0 0 {name=M2A W=750 L=2 nf=25 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -650 0 1 {name=l29 lab=d2}
C {lab_pin.sym} 380 -680 0 0 {name=l30 lab=inn}
C {lab_pin.sym} 420 -710 0 1 {name=l31 lab=tail}
C {lab_pin.sym} 420 -680 0 1 {name=l32 lab=tail}
T {half of M2, 2 x 1500 um2 for 0.15 mV offset} 460 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -680 0 0 {name=M2B W=750 L=2 nf=25 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -650 0 1 {name=l33 lab=d2}
C {lab_pin.sym} 780 -680 0 0 {name=l34 lab=inn}
C {lab_pin.sym} 820 -710 0 1 {name=l35 lab=tail}
C {lab_pin.sym} 820 -680 0 1 {name=l36 lab=tail}
T {half of M2, low Vt leaves tail headroom} 860 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -680 0 0 {name=M3 W=64 L=2 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -710 0 1 {name=l37 lab=d1}
C {lab_pin.sym} 1180 -680 0 0 {name=l38 lab=lgate}
C {lab_pin.sym} 1220 -650 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1220 -680 0 1 {name=l40 lab=vss}
T {first-stage load, long L for flicker} 1260 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -680 0 0 {name=M4 W=64 L=2 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 -710 0 1 {name=l41 lab=d2}
C {lab_pin.sym} 1580 -680 0 0 {name=l42 lab=lgate}
C {lab_pin.sym} 1620 -650 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1620 -680 0 1 {name=l44 lab=vss}
T {first-stage load, long L for flicker} 1660 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 -680 0 0 {name=RL1 W=0.35 L=55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -710 0 1 {name=l45 lab=d1}
C {lab_pin.sym} 2000 -650 0 1 {name=l46 lab=lgate}
C {lab_pin.sym} 1980 -680 0 0 {name=l47 lab=vss}
T {50k, sets first-stage common mode} 2060 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -360 0 0 {name=RL2 W=0.35 L=55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -390 0 1 {name=l48 lab=d2}
C {lab_pin.sym} 0 -330 0 1 {name=l49 lab=lgate}
C {lab_pin.sym} -20 -360 0 0 {name=l50 lab=vss}
T {50k, sets first-stage common mode} 60 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -360 0 0 {name=M6 W=140 L=1 nf=14 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -390 0 1 {name=l51 lab=outp}
C {lab_pin.sym} 380 -360 0 0 {name=l52 lab=d1}
C {lab_pin.sym} 420 -330 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 420 -360 0 1 {name=l54 lab=vss}
T {about 560 uA, short L keeps first-stage node light} 460 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -360 0 0 {name=M7 W=140 L=1 nf=14 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -390 0 1 {name=l55 lab=outn}
C {lab_pin.sym} 780 -360 0 0 {name=l56 lab=d2}
C {lab_pin.sym} 820 -330 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 820 -360 0 1 {name=l58 lab=vss}
T {about 560 uA, short L keeps first-stage node light} 860 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -360 0 0 {name=M8 W=112 L=0.35 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -330 0 1 {name=l59 lab=outp}
C {lab_pin.sym} 1180 -360 0 0 {name=l60 lab=pgate}
C {lab_pin.sym} 1220 -390 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1220 -360 0 1 {name=l62 lab=vdd}
T {600 uA source set by CMFB} 1260 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -360 0 0 {name=M9 W=112 L=0.35 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 -330 0 1 {name=l63 lab=outn}
C {lab_pin.sym} 1580 -360 0 0 {name=l64 lab=pgate}
C {lab_pin.sym} 1620 -390 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1620 -360 0 1 {name=l66 lab=vdd}
T {600 uA source set by CMFB} 1660 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -360 0 0 {name=M10 W=16 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 -390 0 1 {name=l67 lab=outp}
C {lab_pin.sym} 1980 -360 0 0 {name=l68 lab=ibias}
C {lab_pin.sym} 2020 -330 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 2020 -360 0 1 {name=l70 lab=vss}
T {always-on 40 uA pull-down for start-up} 2060 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -40 0 0 {name=M11 W=16 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -70 0 1 {name=l71 lab=outn}
C {lab_pin.sym} -20 -40 0 0 {name=l72 lab=ibias}
C {lab_pin.sym} 20 -10 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 20 -40 0 1 {name=l74 lab=vss}
T {always-on 40 uA pull-down for start-up} 60 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -40 0 0 {name=CC1 model=cap_mim_m3_1 W=16.5 L=16.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -70 0 1 {name=l75 lab=d1}
C {lab_pin.sym} 400 -10 0 1 {name=l76 lab=outp}
T {Miller cap 0.56 pF} 460 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -40 0 0 {name=CC2 model=cap_mim_m3_1 W=16.5 L=16.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -70 0 1 {name=l77 lab=d2}
C {lab_pin.sym} 800 -10 0 1 {name=l78 lab=outn}
T {Miller cap 0.56 pF} 860 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 -40 0 0 {name=RS1 W=0.35 L=55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -70 0 1 {name=l79 lab=sense_p}
C {lab_pin.sym} 1200 -10 0 1 {name=l80 lab=sense}
C {lab_pin.sym} 1180 -40 0 0 {name=l81 lab=vss}
T {50k sense, light load on the output} 1260 20 0 0 0.2 0.2 {}
T {The sense inputs are pins so the loop testbench can break the CMFB loop at the outputs.} 1200 60 0 0 0.2 0.2 {}
T {fm_core ties them to the outputs.} 1200 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 -40 0 0 {name=RS2 W=0.35 L=55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -70 0 1 {name=l82 lab=sense_n}
C {lab_pin.sym} 1600 -10 0 1 {name=l83 lab=sense}
C {lab_pin.sym} 1580 -40 0 0 {name=l84 lab=vss}
T {50k sense, light load on the output} 1660 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -40 0 0 {name=CS1 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 -70 0 1 {name=l85 lab=sense_p}
C {lab_pin.sym} 2000 -10 0 1 {name=l86 lab=sense}
T {0.4 pF, cancels the sense pole} 2060 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 280 0 0 {name=CS2 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 250 0 1 {name=l87 lab=sense_n}
C {lab_pin.sym} 0 310 0 1 {name=l88 lab=sense}
T {0.4 pF, cancels the sense pole} 60 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 280 0 0 {name=MC1 W=40 L=1 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 310 0 1 {name=l89 lab=cfb1}
C {lab_pin.sym} 380 280 0 0 {name=l90 lab=sense}
C {lab_pin.sym} 420 250 0 1 {name=l91 lab=sdeg1}
C {lab_pin.sym} 420 280 0 1 {name=l92 lab=tailc}
T {CMFB pair, sense side} 460 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 280 0 0 {name=MC2 W=40 L=1 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 310 0 1 {name=l93 lab=cfb2}
C {lab_pin.sym} 780 280 0 0 {name=l94 lab=vcm}
C {lab_pin.sym} 820 250 0 1 {name=l95 lab=sdeg2}
C {lab_pin.sym} 820 280 0 1 {name=l96 lab=tailc}
T {CMFB pair, reference side} 860 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 280 0 0 {name=RD1 W=0.69 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 250 0 1 {name=l97 lab=tailc}
C {lab_pin.sym} 1200 310 0 1 {name=l98 lab=sdeg1}
C {lab_pin.sym} 1180 280 0 0 {name=l99 lab=vss}
T {5k degeneration, sets CMFB gm} 1260 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 280 0 0 {name=RD2 W=0.69 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 250 0 1 {name=l100 lab=tailc}
C {lab_pin.sym} 1600 310 0 1 {name=l101 lab=sdeg2}
C {lab_pin.sym} 1580 280 0 0 {name=l102 lab=vss}
T {5k degeneration, sets CMFB gm} 1660 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 280 0 0 {name=MC3 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 250 0 1 {name=l103 lab=cfb1}
C {lab_pin.sym} 1980 280 0 0 {name=l104 lab=cfb1}
C {lab_pin.sym} 2020 310 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 2020 280 0 1 {name=l106 lab=vss}
T {diode load, 20 uA} 2060 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MC4 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 570 0 1 {name=l107 lab=cfb2}
C {lab_pin.sym} -20 600 0 0 {name=l108 lab=cfb2}
C {lab_pin.sym} 20 630 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l110 lab=vss}
T {dummy diode, keeps pair symmetric} 60 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MC5 W=6 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 570 0 1 {name=l111 lab=pgate}
C {lab_pin.sym} 380 600 0 0 {name=l112 lab=cfb1}
C {lab_pin.sym} 420 630 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 420 600 0 1 {name=l114 lab=vss}
T {3x MC3, 60 uA into PMOS diode} 460 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MC6 W=11.2 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 630 0 1 {name=l115 lab=pgate}
C {lab_pin.sym} 780 600 0 0 {name=l116 lab=pgate}
C {lab_pin.sym} 820 570 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 820 600 0 1 {name=l118 lab=vdd}
T {1/10 of M8, sets output sources} 860 660 0 0 0.2 0.2 {}
T {fm_opamp.sch  IF op-amp, two-stage Miller with CMFB} -400 -1400 0 0 0.4 0.4 {}
T {bias} 0 -1080 0 0 0.4 0.4 {}
T {input pair and first stage} 400 -1080 0 0 0.4 0.4 {}
T {second stage} 0 -440 0 0 0.4 0.4 {}
T {common-mode feedback} 1200 -120 0 0 0.4 0.4 {}
