* fingers.spice  Hand-written extraction for the finger merge tests
.subckt fingers a b mid g vdd vss
* three fingers of one switch, unequal areas, the second with drain and source swapped
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1.55 pd=10.62 as=0.825 ps=5.33 w=5 l=0.15
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=1.55 ps=10.62 w=5 l=0.15
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=2 as=1.45 ps=10.58 w=5 l=0.15
* series pair through mid
X3 a g mid vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X4 mid g b vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
* same nets as the switch, longer gate
X5 a g b vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.3
* load pair of pfets
X6 vdd g a vdd sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=0 ps=0 w=8 l=2
X7 a g vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58
+ as=4.64 ps=32.58 w=8 l=2
X8 a mid vss sky130_fd_pr__res_high_po_0p69 l=20.55
X9 a g sky130_fd_pr__cap_mim_m3_1 l=16 w=16
C0 a vss 1.5f
C1 b g 0.25f
C2 mid vss 0.031f
.ends fingers
