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
T {Operating point at tt with the LO off, code 0,} -900 -470 0 0 0.2 0.2 {layer=8}
T {and code +63 where given, from the schematic} -900 -450 0 0 0.2 0.2 {layer=8}
T {netlists (xschem/op_tt.py)} -900 -430 0 0 0.2 0.2 {layer=8}
T {Reference amplifier} -490 -1150 0 0 0.4 0.4 {}
T {1.186 V} -370 -930 0 0 0.2 0.2 {layer=8}
T {1.125 V} -90 -930 0 0 0.2 0.2 {layer=8}
T {1.200 V} -430 -850 0 0 0.2 0.2 {layer=8}
T {2.39 uA each side} -280 -910 0 0 0.2 0.2 {layer=8}
T {0.471 V} -370 -790 0 0 0.2 0.2 {layer=8}
T {4.78 uA} -190 -795 0 0 0.2 0.2 {layer=8}
T {MA, MB W 8 L 4, an NMOS pair for inputs at 1.2 V, 32 um2 for low offset} -490 -670 0 0 0.2 0.2 {}
T {MLA, MLB lvt W 8 L 2 keep the pair out of triode at ss_cold} -490 -655 0 0 0.2 0.2 {}
T {MT W 1 L 20 with its gate on enable, 3 to 5 uA over corners without a bias pin} -490 -640 0 0 0.2 0.2 {}
T {CC and CK 30 x 15 um, 1.8 pF together, because the loop rings without it} -490 -625 0 0 0.2 0.2 {}
T {CK on enable_n pulls amp_out down at wake, sparing the tail a 0.7 V slew} -490 -610 0 0 0.2 0.2 {}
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
N -260 -740 -240 -740 {lab=enable}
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
N 620 -380 620 -330 {lab=hp}
N 620 -300 640 -300 {lab=vss}
N 970 -380 970 -330 {lab=hn}
N 910 -300 930 -300 {lab=gate_n}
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
C {ipin.sym} -880 -920 0 0 {name=p6 lab=ibias}
C {ipin.sym} -880 -880 0 0 {name=p7 lab=trim5}
C {ipin.sym} -880 -840 0 0 {name=p8 lab=trim4}
C {ipin.sym} -880 -800 0 0 {name=p9 lab=trim3}
C {ipin.sym} -880 -760 0 0 {name=p10 lab=trim2}
C {ipin.sym} -880 -720 0 0 {name=p11 lab=trim1}
C {ipin.sym} -880 -680 0 0 {name=p12 lab=trim0}
C {ipin.sym} -880 -640 0 0 {name=p13 lab=trim_sign}
C {ipin.sym} -880 -600 0 0 {name=p14 lab=enable}
C {iopin.sym} -880 -560 0 0 {name=p15 lab=vdd}
C {iopin.sym} -880 -520 0 0 {name=p16 lab=vss}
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -970 0 0 {name=CC model=cap_mim_m3_1 W=30 L=15 MF=1 spiceprefix=X}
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
C {lab_pin.sym} -260 -740 0 0 {name=l13 lab=enable}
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
C {lab_pin.sym} 910 -300 0 0 {name=l31 lab=gate_n}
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 -970 0 0 {name=CK model=cap_mim_m3_1 W=30 L=15 MF=1 spiceprefix=X}
N 160 -1040 160 -1000 {lab=enable_n}
C {lab_pin.sym} 160 -1040 0 0 {name=l101 lab=enable_n}
N 100 -940 160 -940 {lab=amp_out}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1100 0 0 {name=MPU W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 20 -1150 20 -1130 {lab=vdd}
C {lab_pin.sym} 20 -1150 0 1 {name=l102 lab=vdd}
N 20 -1070 20 -1050 {lab=amp_out}
C {lab_pin.sym} 20 -1050 0 1 {name=l103 lab=amp_out}
N -40 -1100 -20 -1100 {lab=enable}
C {lab_pin.sym} -40 -1100 0 0 {name=l104 lab=enable}
N 20 -1100 40 -1100 {lab=vdd}
C {lab_pin.sym} 40 -1100 0 1 {name=l105 lab=vdd}
T {MPU W 1 L 0.5, low leakage} 90 -1110 0 0 0.2 0.2 {}
T {1.80 V off} 50 -1030 0 0 0.2 0.2 {layer=8}
N 560 -300 580 -300 {lab=gate_p}
C {lab_pin.sym} 560 -300 0 0 {name=l106 lab=gate_p}
N -280 130 -280 150 {lab=mirror}
C {lab_pin.sym} -280 130 0 1 {name=l107 lab=mirror}
L 4 -500 460 1000 460 {dash=5}
L 4 1000 460 1000 840 {dash=5}
L 4 -500 840 1000 840 {dash=5}
L 4 -500 460 -500 840 {dash=5}
T {Mirror hold} -490 470 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 600 0 0 {name=MSD W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -380 550 -380 570 {lab=nbias}
C {lab_pin.sym} -380 550 0 1 {name=l148 lab=nbias}
N -380 630 -380 650 {lab=mirror}
C {lab_pin.sym} -380 650 0 1 {name=l149 lab=mirror}
N -440 600 -420 600 {lab=enable}
C {lab_pin.sym} -440 600 0 0 {name=l150 lab=enable}
N -380 600 -360 600 {lab=vss}
C {lab_pin.sym} -360 600 0 1 {name=l151 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -150 600 0 0 {name=MH W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -130 550 -130 570 {lab=ibias}
C {lab_pin.sym} -130 550 0 1 {name=l152 lab=ibias}
N -130 630 -130 650 {lab=nbias}
C {lab_pin.sym} -130 650 0 1 {name=l153 lab=nbias}
N -190 600 -170 600 {lab=enable_n}
C {lab_pin.sym} -190 600 0 0 {name=l154 lab=enable_n}
N -130 600 -110 600 {lab=vss}
C {lab_pin.sym} -110 600 0 1 {name=l155 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 600 0 0 {name=MXS W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 120 550 120 570 {lab=ibias}
C {lab_pin.sym} 120 550 0 1 {name=l156 lab=ibias}
N 120 630 120 650 {lab=hold}
C {lab_pin.sym} 120 650 0 1 {name=l157 lab=hold}
N 60 600 80 600 {lab=enable_n}
C {lab_pin.sym} 60 600 0 0 {name=l158 lab=enable_n}
N 120 600 140 600 {lab=vss}
C {lab_pin.sym} 140 600 0 1 {name=l159 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 350 600 0 0 {name=MD[1..4] W=1 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 370 550 370 570 {lab=hold}
C {lab_pin.sym} 370 550 0 1 {name=l160 lab=hold}
N 370 630 370 650 {lab=vss}
C {lab_pin.sym} 370 650 0 1 {name=l161 lab=vss}
N 310 600 330 600 {lab=nbias}
C {lab_pin.sym} 310 600 0 0 {name=l162 lab=nbias}
N 370 600 390 600 {lab=vss}
C {lab_pin.sym} 390 600 0 1 {name=l163 lab=vss}
T {MSD closes the mirror diodes only while enabled, so in power-down they carry no current} -490 680 0 0 0.2 0.2 {}
T {and MH holds nbias at the ibias pin with no current into nbias. MXS adds MD1 to MD4,} -490 700 0 0 0.2 0.2 {}
T {units like MR, beside the op-amp's reference diode, which pulls ibias from 0.756 V to} -490 720 0 0 0.2 0.2 {}
T {the mirror's 0.745 V at tt. The hold cannot follow I_REF over corners (3.4 to 5.4 uA} -490 740 0 0 0.2 0.2 {}
T {against a fixed 10 uA), so it lands 19 mV high at ss_cold and 24 mV low at ff_hot.} -490 760 0 0 0.2 0.2 {}
T {Switches W 1 L 0.5, low leakage, no DC current through any of them when enabled} -490 780 0 0 0.2 0.2 {}
T {0.746 V held (0.745 V enabled)} -330 560 0 0 0.2 0.2 {layer=8}
T {0.746 V held, 0 V enabled} 420 560 0 0 0.2 0.2 {layer=8}
T {0 V held} -330 660 0 0 0.2 0.2 {layer=8}
L 4 1260 -1160 1900 -1160 {dash=5}
L 4 1900 -1160 1900 -580 {dash=5}
L 4 1260 -580 1900 -580 {dash=5}
L 4 1260 -1160 1260 -580 {dash=5}
T {Power-down logic} 1270 -1150 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 -1040 0 0 {name=MEP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1360 -1090 1360 -1070 {lab=vdd}
C {lab_pin.sym} 1360 -1090 0 1 {name=l301 lab=vdd}
N 1360 -1010 1360 -990 {lab=enable_n}
C {lab_pin.sym} 1360 -990 0 1 {name=l302 lab=enable_n}
N 1300 -1040 1320 -1040 {lab=enable}
C {lab_pin.sym} 1300 -1040 0 0 {name=l303 lab=enable}
N 1360 -1040 1380 -1040 {lab=vdd}
C {lab_pin.sym} 1380 -1040 0 1 {name=l304 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1340 -920 0 0 {name=MEN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1360 -970 1360 -950 {lab=enable_n}
C {lab_pin.sym} 1360 -970 0 1 {name=l305 lab=enable_n}
N 1360 -890 1360 -870 {lab=vss}
C {lab_pin.sym} 1360 -870 0 1 {name=l306 lab=vss}
N 1300 -920 1320 -920 {lab=enable}
C {lab_pin.sym} 1300 -920 0 0 {name=l307 lab=enable}
N 1360 -920 1380 -920 {lab=vss}
C {lab_pin.sym} 1380 -920 0 1 {name=l308 lab=vss}
T {0 V on, 1.80 V off} 1380 -985 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -1090 0 0 {name=MGP1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1660 -1140 1660 -1120 {lab=vdd}
C {lab_pin.sym} 1660 -1140 0 1 {name=l309 lab=vdd}
N 1600 -1090 1620 -1090 {lab=enable_n}
C {lab_pin.sym} 1600 -1090 0 0 {name=l310 lab=enable_n}
C {lab_pin.sym} 1660 -1090 0 1 {name=l311 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -990 0 0 {name=MGP2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1660 -1060 1660 -1020 {lab=nor_p}
C {lab_pin.sym} 1660 -1040 0 1 {name=l312 lab=nor_p}
N 1600 -990 1620 -990 {lab=trim_sign}
C {lab_pin.sym} 1600 -990 0 0 {name=l313 lab=trim_sign}
C {lab_pin.sym} 1660 -990 0 1 {name=l314 lab=vdd}
N 1660 -960 1660 -910 {lab=gate_p}
N 1600 -910 1740 -910 {lab=gate_p}
C {lab_pin.sym} 1800 -910 0 1 {name=l315 lab=gate_p}
N 1740 -910 1800 -910 {lab=gate_p}
C {sky130_fd_pr/nfet_01v8.sym} 1580 -850 0 0 {name=MGP3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1600 -910 1600 -880 {lab=gate_p}
N 1600 -820 1600 -800 {lab=vss}
C {lab_pin.sym} 1600 -800 0 1 {name=l316 lab=vss}
N 1540 -850 1560 -850 {lab=trim_sign}
C {lab_pin.sym} 1540 -850 0 0 {name=l317 lab=trim_sign}
C {lab_pin.sym} 1600 -850 0 1 {name=l318 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1760 -850 0 1 {name=MGP4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1740 -910 1740 -880 {lab=gate_p}
N 1740 -820 1740 -800 {lab=vss}
C {lab_pin.sym} 1740 -800 0 1 {name=l319 lab=vss}
N 1780 -850 1800 -850 {lab=enable_n}
C {lab_pin.sym} 1800 -850 0 1 {name=l320 lab=enable_n}
C {lab_pin.sym} 1740 -850 0 0 {name=l321 lab=vss}
T {1.80 V at code +63} 1720 -920 0 0 0.2 0.2 {layer=8}
T {gate_p = trim_sign NOR enable_n, so MSP opens in power-down} 1270 -700 0 0 0.2 0.2 {}
T {whatever the code, and gate_n likewise for MSN} 1270 -680 0 0 0.2 0.2 {}
T {Minimum devices (PMOS W 1, NMOS W 0.42, L 0.15),} 1270 -660 0 0 0.2 0.2 {}
T {each drives one switch gate} 1270 -640 0 0 0.2 0.2 {}
L 4 1040 460 1900 460 {dash=5}
L 4 1900 460 1900 840 {dash=5}
L 4 1040 840 1900 840 {dash=5}
L 4 1040 460 1040 840 {dash=5}
T {Power-down logic, hn switch} 1050 470 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 530 0 0 {name=MGN1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1420 480 1420 500 {lab=vdd}
C {lab_pin.sym} 1420 480 0 1 {name=l322 lab=vdd}
N 1360 530 1380 530 {lab=enable_n}
C {lab_pin.sym} 1360 530 0 0 {name=l323 lab=enable_n}
C {lab_pin.sym} 1420 530 0 1 {name=l324 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 630 0 0 {name=MGN2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1420 560 1420 600 {lab=nor_n}
C {lab_pin.sym} 1420 580 0 1 {name=l325 lab=nor_n}
N 1360 630 1380 630 {lab=sign_n}
C {lab_pin.sym} 1360 630 0 0 {name=l326 lab=sign_n}
C {lab_pin.sym} 1420 630 0 1 {name=l327 lab=vdd}
N 1420 660 1420 710 {lab=gate_n}
N 1360 710 1500 710 {lab=gate_n}
C {lab_pin.sym} 1560 710 0 1 {name=l328 lab=gate_n}
N 1500 710 1560 710 {lab=gate_n}
C {sky130_fd_pr/nfet_01v8.sym} 1340 770 0 0 {name=MGN3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1360 710 1360 740 {lab=gate_n}
N 1360 800 1360 820 {lab=vss}
C {lab_pin.sym} 1360 820 0 1 {name=l329 lab=vss}
N 1300 770 1320 770 {lab=sign_n}
C {lab_pin.sym} 1300 770 0 0 {name=l330 lab=sign_n}
C {lab_pin.sym} 1360 770 0 1 {name=l331 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1520 770 0 1 {name=MGN4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1500 710 1500 740 {lab=gate_n}
N 1500 800 1500 820 {lab=vss}
C {lab_pin.sym} 1500 820 0 1 {name=l332 lab=vss}
N 1540 770 1560 770 {lab=enable_n}
C {lab_pin.sym} 1560 770 0 1 {name=l333 lab=enable_n}
C {lab_pin.sym} 1500 770 0 0 {name=l334 lab=vss}
T {0 V at code +63} 1480 700 0 0 0.2 0.2 {layer=8}
