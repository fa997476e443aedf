v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -500 -1160 200 -1160 {dash=5}
L 4 200 -1160 200 -580 {dash=5}
L 4 -500 -580 200 -580 {dash=5}
L 4 -500 -1160 -500 -580 {dash=5}
L 4 240 -1160 1200 -1160 {dash=5}
L 4 1200 -1160 1200 -580 {dash=5}
L 4 240 -580 1200 -580 {dash=5}
L 4 240 -1160 240 -580 {dash=5}
L 4 140 -480 1900 -480 {dash=5}
L 4 1900 -480 1900 -170 {dash=5}
L 4 140 -170 1900 -170 {dash=5}
L 4 140 -480 140 -170 {dash=5}
L 4 -20 -160 1900 -160 {dash=5}
L 4 1900 -160 1900 50 {dash=5}
L 4 -20 50 1900 50 {dash=5}
L 4 -20 -160 -20 50 {dash=5}
L 4 -20 60 1900 60 {dash=5}
L 4 1900 60 1900 420 {dash=5}
L 4 -20 420 1900 420 {dash=5}
L 4 -20 60 -20 420 {dash=5}
L 4 -500 -160 -60 -160 {dash=5}
L 4 -60 -160 -60 420 {dash=5}
L 4 -500 420 -60 420 {dash=5}
L 4 -500 -160 -500 420 {dash=5}
T {fm_trim_dac  offset trim current DAC} -900 -1300 0 0 0.5 0.5 {}
T {Operating point at tt with the LO off, code 0,} -900 -500 0 0 0.2 0.2 {layer=8}
T {and code +63 where given, from the schematic} -900 -480 0 0 0.2 0.2 {layer=8}
T {netlists (xschem/op_tt.py)} -900 -460 0 0 0.2 0.2 {layer=8}
T {Reference amplifier} -490 -1150 0 0 0.4 0.4 {}
T {1.186 V} -370 -930 0 0 0.2 0.2 {layer=8}
T {1.125 V} -90 -930 0 0 0.2 0.2 {layer=8}
T {1.200 V} -430 -850 0 0 0.2 0.2 {layer=8}
T {2.39 uA each side} -280 -910 0 0 0.2 0.2 {layer=8}
T {0.471 V} -370 -790 0 0 0.2 0.2 {layer=8}
T {4.78 uA} -190 -795 0 0 0.2 0.2 {layer=8}
T {MA, MB W 8 L 4, an NMOS pair for inputs at 1.2 V, 32 um2 for low offset} -490 -670 0 0 0.2 0.2 {}
T {MLA, MLB lvt W 8 L 2 keep the pair out of triode at ss_cold} -490 -650 0 0 0.2 0.2 {}
T {MT W 1 L 20 with its gate at vdd, 3 to 5 uA over corners without a bias pin} -490 -630 0 0 0.2 0.2 {}
T {CC 30 x 30 um, 1.8 pF, because the loop rings without it} -490 -610 0 0 0.2 0.2 {}
T {Reference current and replica switch} 250 -1150 0 0 0.4 0.4 {}
T {1.200 V, 4 x 4.23 uA = I_REF} 450 -890 0 0 0.2 0.2 {layer=8}
T {0.627 V, I_REF 16.9 uA} 450 -790 0 0 0.2 0.2 {layer=8}
T {MP1a to MP1d lvt W 16 L 4 carry I_REF, and MP2, a fifth unit, copies a quarter} 580 -1110 0 0 0.2 0.2 {}
T {lvt so rref_a can sit at vgate with vdd at 1.71 V} 580 -1090 0 0 0.2 0.2 {}
T {R_REF (four R1 segments in fm_lo_bias) runs from rref_a, held at vgate,} 580 -865 0 0 0.2 0.2 {}
T {down to the replica switch, so I_REF = (vgate - Vgs of a switch at the} 580 -845 0 0 0.2 0.2 {}
T {x level) / (4 R1), and the gate step follows the switches' overdrive} 580 -825 0 0 0.2 0.2 {}
T {MREP W 20 L 0.15 nf 4, 5 um fingers as in M1 to M4, about 0.45 uA/um} 580 -690 0 0 0.2 0.2 {}
T {at tt where the step tracks the steered share, 2.48 mV a code} 580 -670 0 0 0.2 0.2 {}
T {Sign switches} 150 -470 0 0 0.4 0.4 {}
T {1.80 V} 420 -290 0 0 0.2 0.2 {layer=8}
T {1.200 V, 1.079 V at +63} 630 -370 0 0 0.2 0.2 {layer=8}
T {1.200 V} 980 -370 0 0 0.2 0.2 {layer=8}
T {14.3 uA at +63} 630 -240 0 0 0.2 0.2 {layer=8}
T {MSP, MSN W 2 L 0.5. Near 1.2 V they saturate as followers,} 1150 -440 0 0 0.2 0.2 {}
T {and sum stays above the sink compliance} 1150 -420 0 0 0.2 0.2 {}
T {MIP W 1, MIN W 0.42, L 0.15, small since sign_n drives only MSP} 1150 -390 0 0 0.2 0.2 {}
T {Bit switches} -10 -150 0 0 0.4 0.4 {}
T {1.200 V, 0.844 V at +63} 1450 -100 0 0 0.2 0.2 {layer=8}
T {MS5 to MS0 L 0.5 keeps code-0 leakage in the pA range} 1480 -50 0 0 0.2 0.2 {}
T {W scales with the bit weight down to 0.42 um,} 1480 -30 0 0 0.2 0.2 {}
T {so every bit node sits near 0.87 V at +63} 1480 -10 0 0 0.2 0.2 {}
T {Binary-weighted unit sinks} -10 70 0 0 0.4 0.4 {}
T {7.24 uA at +63} 130 110 0 0 0.2 0.2 {layer=8}
T {3.62 uA at +63} 380 110 0 0 0.2 0.2 {layer=8}
T {1.81 uA at +63} 630 110 0 0 0.2 0.2 {layer=8}
T {0.905 uA at +63} 880 110 0 0 0.2 0.2 {layer=8}
T {0.453 uA at +63} 1130 110 0 0 0.2 0.2 {layer=8}
T {0.226 uA at +63} 1380 110 0 0 0.2 0.2 {layer=8}
T {Unit sinks W 1 L 20, 0.7% current sigma each, so 3 sigma DNL} 1480 140 0 0 0.2 0.2 {}
T {at the 31 to 32 step is about 0.17 LSB} 1480 160 0 0 0.2 0.2 {}
T {0.226 uA a unit at +63, bit nodes at vss at code 0} 1480 200 0 0 0.2 0.2 {layer=8}
T {Sink bias} -490 -150 0 0 0.4 0.4 {}
T {4.29 uA} -270 30 0 0 0.2 0.2 {layer=8}
T {0.745 V} -410 110 0 0 0.2 0.2 {layer=8}
T {19 x 0.226 uA} -270 60 0 0 0.2 0.2 {layer=8}
T {MR, 19 units, gives 2.0 mV a code at tt,} -490 310 0 0 0.2 0.2 {}
T {an end step under 1 mV and a reach over 4 sigma} -490 330 0 0 0.2 0.2 {}
T {Same unit as the sinks, so I_LSB = I_REF / 76} -490 360 0 0 0.2 0.2 {}
N -300 -1050 -300 -1030 {lab=vdd}
N -100 -1050 -100 -1030 {lab=vdd}
N -320 -1000 -300 -1000 {lab=vdd}
N -100 -1000 -80 -1000 {lab=vdd}
N -260 -1000 -200 -1000 {lab=amp_d}
N -200 -1000 -140 -1000 {lab=amp_d}
N -200 -1000 -200 -940 {lab=amp_d}
N -300 -970 -300 -940 {lab=amp_d}
N -300 -940 -300 -890 {lab=amp_d}
N -300 -940 -200 -940 {lab=amp_d}
N -100 -970 -100 -940 {lab=amp_out}
N -100 -940 -100 -890 {lab=amp_out}
N -100 -940 100 -940 {lab=amp_out}
N 100 -1020 100 -1000 {lab=vdd}
N -360 -860 -340 -860 {lab=rref_a}
N -60 -860 -40 -860 {lab=vgate}
N -300 -860 -280 -860 {lab=vss}
N -120 -860 -100 -860 {lab=vss}
N -300 -830 -300 -800 {lab=tail}
N -300 -800 -200 -800 {lab=tail}
N -200 -800 -100 -800 {lab=tail}
N -100 -830 -100 -800 {lab=tail}
N -200 -800 -200 -770 {lab=tail}
N -260 -740 -240 -740 {lab=vdd}
N -200 -710 -200 -690 {lab=vss}
N -200 -740 -180 -740 {lab=vss}
N 100 -940 360 -940 {lab=amp_out}
N 360 -1000 360 -940 {lab=amp_out}
N 360 -1000 400 -1000 {lab=amp_out}
N 440 -1050 440 -1030 {lab=vdd}
N 440 -1000 460 -1000 {lab=vdd}
N 440 -970 440 -900 {lab=rref_a}
N 440 -740 440 -710 {lab=rref_b}
N 440 -760 440 -740 {lab=rref_b}
N 380 -740 440 -740 {lab=rref_b}
N 380 -740 380 -680 {lab=rref_b}
N 380 -680 400 -680 {lab=rref_b}
N 440 -650 440 -630 {lab=vss}
N 440 -680 460 -680 {lab=vss}
N 320 -410 320 -390 {lab=vdd}
N 320 -360 340 -360 {lab=vdd}
N 320 -210 320 -190 {lab=vss}
N 320 -240 340 -240 {lab=vss}
N 260 -360 280 -360 {lab=trim_sign}
N 260 -360 260 -300 {lab=trim_sign}
N 260 -300 260 -240 {lab=trim_sign}
N 260 -240 280 -240 {lab=trim_sign}
N 220 -300 260 -300 {lab=trim_sign}
N 320 -330 320 -300 {lab=sign_n}
N 320 -300 320 -270 {lab=sign_n}
N 320 -300 500 -300 {lab=sign_n}
N 500 -300 580 -300 {lab=sign_n}
N 620 -380 620 -330 {lab=hp}
N 620 -300 640 -300 {lab=vss}
N 970 -380 970 -330 {lab=hn}
N 910 -300 930 -300 {lab=trim_sign}
N 970 -300 990 -300 {lab=vss}
N 620 -270 620 -200 {lab=sum}
N 970 -270 970 -200 {lab=sum}
N 620 -200 800 -200 {lab=sum}
N 800 -200 970 -200 {lab=sum}
N 800 -200 800 -110 {lab=sum}
N 120 -110 370 -110 {lab=sum}
N 370 -110 620 -110 {lab=sum}
N 620 -110 800 -110 {lab=sum}
N 800 -110 870 -110 {lab=sum}
N 870 -110 1120 -110 {lab=sum}
N 1120 -110 1370 -110 {lab=sum}
N 1370 -110 1440 -110 {lab=sum}
N 120 -110 120 -50 {lab=sum}
N 370 -110 370 -50 {lab=sum}
N 620 -110 620 -50 {lab=sum}
N 870 -110 870 -50 {lab=sum}
N 1120 -110 1120 -50 {lab=sum}
N 1370 -110 1370 -50 {lab=sum}
N 60 -20 80 -20 {lab=trim5}
N 310 -20 330 -20 {lab=trim4}
N 560 -20 580 -20 {lab=trim3}
N 810 -20 830 -20 {lab=trim2}
N 1060 -20 1080 -20 {lab=trim1}
N 1310 -20 1330 -20 {lab=trim0}
N 120 -20 140 -20 {lab=vss}
N 370 -20 390 -20 {lab=vss}
N 620 -20 640 -20 {lab=vss}
N 870 -20 890 -20 {lab=vss}
N 1120 -20 1140 -20 {lab=vss}
N 1370 -20 1390 -20 {lab=vss}
N 120 10 120 100 {lab=bit5}
N 120 100 120 150 {lab=bit5}
N 370 10 370 100 {lab=bit4}
N 370 100 370 150 {lab=bit4}
N 620 10 620 100 {lab=bit3}
N 620 100 620 150 {lab=bit3}
N 870 10 870 100 {lab=bit2}
N 870 100 870 150 {lab=bit2}
N 1120 10 1120 100 {lab=bit1}
N 1120 100 1120 150 {lab=bit1}
N 1370 10 1370 100 {lab=bit0}
N 1370 100 1370 150 {lab=bit0}
N 120 210 120 230 {lab=vss}
N 370 210 370 230 {lab=vss}
N 620 210 620 230 {lab=vss}
N 870 210 870 230 {lab=vss}
N 1120 210 1120 230 {lab=vss}
N 1370 210 1370 230 {lab=vss}
N 120 180 140 180 {lab=vss}
N 370 180 390 180 {lab=vss}
N 620 180 640 180 {lab=vss}
N 870 180 890 180 {lab=vss}
N 1120 180 1140 180 {lab=vss}
N 1370 180 1390 180 {lab=vss}
N 80 180 80 270 {lab=nbias}
N 330 180 330 270 {lab=nbias}
N 580 180 580 270 {lab=nbias}
N 830 180 830 270 {lab=nbias}
N 1080 180 1080 270 {lab=nbias}
N 1330 180 1330 270 {lab=nbias}
N -340 270 80 270 {lab=nbias}
N 80 270 330 270 {lab=nbias}
N 330 270 580 270 {lab=nbias}
N 580 270 830 270 {lab=nbias}
N 830 270 1080 270 {lab=nbias}
N 1080 270 1330 270 {lab=nbias}
N -280 -70 -280 -50 {lab=vdd}
N -280 -20 -260 -20 {lab=vdd}
N -340 -20 -320 -20 {lab=amp_out}
N -280 10 -280 100 {lab=nbias}
N -280 100 -280 150 {lab=nbias}
N -340 100 -280 100 {lab=nbias}
N -340 100 -340 180 {lab=nbias}
N -340 180 -320 180 {lab=nbias}
N -340 180 -340 270 {lab=nbias}
N -280 210 -280 230 {lab=vss}
N -280 180 -260 180 {lab=vss}
C {iopin.sym} -880 -1120 0 0 {name=p1 lab=hp}
C {iopin.sym} -880 -1080 0 0 {name=p2 lab=hn}
C {iopin.sym} -880 -1040 0 0 {name=p3 lab=rref_a}
C {iopin.sym} -880 -1000 0 0 {name=p4 lab=rref_b}
C {ipin.sym} -880 -960 0 0 {name=p5 lab=vgate}
C {ipin.sym} -880 -920 0 0 {name=p6 lab=trim5}
C {ipin.sym} -880 -880 0 0 {name=p7 lab=trim4}
C {ipin.sym} -880 -840 0 0 {name=p8 lab=trim3}
C {ipin.sym} -880 -800 0 0 {name=p9 lab=trim2}
C {ipin.sym} -880 -760 0 0 {name=p10 lab=trim1}
C {ipin.sym} -880 -720 0 0 {name=p11 lab=trim0}
C {ipin.sym} -880 -680 0 0 {name=p12 lab=trim_sign}
C {iopin.sym} -880 -640 0 0 {name=p13 lab=vdd}
C {iopin.sym} -880 -600 0 0 {name=p14 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -280 -1000 0 1 {name=MLA W=8 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -120 -1000 0 0 {name=MLB W=8 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} -320 -860 0 0 {name=MA W=8 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} -80 -860 0 1 {name=MB W=8 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} -220 -740 0 0 {name=MT W=1 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -970 0 0 {name=CC model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} -300 -1050 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -100 -1050 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -320 -1000 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -80 -1000 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} -300 -940 0 0 {name=l5 lab=amp_d}
C {lab_pin.sym} -100 -940 0 1 {name=l6 lab=amp_out}
C {lab_pin.sym} 100 -1020 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} -360 -860 0 0 {name=l8 lab=rref_a}
C {lab_pin.sym} -40 -860 0 1 {name=l9 lab=vgate}
C {lab_pin.sym} -280 -860 0 1 {name=l10 lab=vss}
C {lab_pin.sym} -120 -860 0 0 {name=l11 lab=vss}
C {lab_pin.sym} -300 -800 0 0 {name=l12 lab=tail}
C {lab_pin.sym} -260 -740 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} -200 -690 0 1 {name=l14 lab=vss}
C {lab_pin.sym} -180 -740 0 1 {name=l15 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 -1000 0 0 {name=MP1a,MP1b,MP1c,MP1d W=16 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 420 -680 0 0 {name=MREP W=20 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 -1050 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 460 -1000 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 440 -900 0 1 {name=l18 lab=rref_a}
C {lab_pin.sym} 440 -760 0 1 {name=l19 lab=rref_b}
C {lab_pin.sym} 440 -630 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 460 -680 0 1 {name=l21 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -360 0 0 {name=MIP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 300 -240 0 0 {name=MIN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=MSP W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 950 -300 0 0 {name=MSN W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -410 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 340 -360 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 320 -190 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 340 -240 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 220 -300 0 0 {name=l26 lab=trim_sign}
C {lab_pin.sym} 500 -300 0 1 {name=l27 lab=sign_n}
C {lab_pin.sym} 620 -380 0 1 {name=l28 lab=hp}
C {lab_pin.sym} 640 -300 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 970 -380 0 1 {name=l30 lab=hn}
C {lab_pin.sym} 910 -300 0 0 {name=l31 lab=trim_sign}
C {lab_pin.sym} 990 -300 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 -20 0 0 {name=MS5 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 350 -20 0 0 {name=MS4 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 600 -20 0 0 {name=MS3 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 850 -20 0 0 {name=MS2 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -20 0 0 {name=MS1 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1350 -20 0 0 {name=MS0 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1440 -110 0 1 {name=l33 lab=sum}
C {lab_pin.sym} 60 -20 0 0 {name=l34 lab=trim5}
C {lab_pin.sym} 310 -20 0 0 {name=l35 lab=trim4}
C {lab_pin.sym} 560 -20 0 0 {name=l36 lab=trim3}
C {lab_pin.sym} 810 -20 0 0 {name=l37 lab=trim2}
C {lab_pin.sym} 1060 -20 0 0 {name=l38 lab=trim1}
C {lab_pin.sym} 1310 -20 0 0 {name=l39 lab=trim0}
C {lab_pin.sym} 140 -20 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 390 -20 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 640 -20 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 890 -20 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1140 -20 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 1390 -20 0 1 {name=l45 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 180 0 0 {name=MU5_[1..32] W=1 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 350 180 0 0 {name=MU4_[1..16] W=1 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 600 180 0 0 {name=MU3_[1..8] W=1 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 850 180 0 0 {name=MU2_[1..4] W=1 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1100 180 0 0 {name=MU1_[1..2] W=1 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1350 180 0 0 {name=MU0_1 W=1 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 100 0 1 {name=l46 lab=bit5}
C {lab_pin.sym} 370 100 0 1 {name=l47 lab=bit4}
C {lab_pin.sym} 620 100 0 1 {name=l48 lab=bit3}
C {lab_pin.sym} 870 100 0 1 {name=l49 lab=bit2}
C {lab_pin.sym} 1120 100 0 1 {name=l50 lab=bit1}
C {lab_pin.sym} 1370 100 0 1 {name=l51 lab=bit0}
C {lab_pin.sym} 120 230 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 370 230 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 620 230 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 870 230 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1120 230 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 1370 230 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 140 180 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 390 180 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 640 180 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 890 180 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 1140 180 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 1390 180 0 1 {name=l63 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -20 0 0 {name=MP2 W=16 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} -300 180 0 0 {name=MR[1..19] W=1 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -280 -70 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} -260 -20 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} -340 -20 0 0 {name=l66 lab=amp_out}
C {lab_pin.sym} -340 100 0 0 {name=l67 lab=nbias}
C {lab_pin.sym} -280 230 0 1 {name=l68 lab=vss}
C {lab_pin.sym} -260 180 0 1 {name=l69 lab=vss}
