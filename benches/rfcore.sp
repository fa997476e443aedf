* Fantail mixer: LO swing at the switch gates of the drawn core
* ---------------------------------------------------------------------------
* rfcore.sp  Gate swing of the extracted core at code 0
* ---------------------------------------------------------------------------

.include $ROOT/spice/fm_rfcore.spice
.include $ROOT/benches/trim_drive.spice

.param flo = 1.5e9

* ----------------------------------------------------------------- supplies and references
vdd   vdd   0 {vdd}
vcm   vcm   0 {vcm}
vgate vgate 0 {vgate}

* ----------------------------------------------------------------- bias pin into the op-amp's reference diode
iib   vdd ibias 10u
xmb0  ibias ibias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------- LO, 0.5 V peak each side through 50 ohm
vlop  los_p 0 sin(0 0.5 {flo})
vlon  los_n 0 sin(0 -0.5 {flo})
rlop  los_p lo_p 50
rlon  los_n lo_n 50

* ----------------------------------------------------------------- RF side: coupling capacitors to the 100 ohm source
crf_p rf_p rfs_p 10p
crf_n rf_n rfs_n 10p
rrf_p rfs_p 0 50
rrf_n rfs_n 0 50

* ----------------------------------------------------------------- op-amp side: C_X and RF to an output held at vcm
cx_p  x_p 0 100p
cx_n  x_n 0 100p
rfb_p x_p vcm 3k
rfb_n x_n vcm 3k

* ----------------------------------------------------------------- trim pins at code 0
xtrim trim5 trim4 trim3 trim2 trim1 trim0 trim_sign trim_drive code=0

* ----------------------------------------------------------------- device under test
xdut rf_p rf_n x_p x_n lo_p lo_n vgate ibias trim5 trim4 trim3 trim2 trim1 trim0
+    trim_sign vdd vdd 0 fm_rfcore

.control
set num_threads = 1
option noinit
save v(xdut.g1) v(xdut.g2) v(xdut.g3) v(xdut.g4)
tran 2p 20n 0 2p

* 15 LO periods after 10 ns. Each figure is preset so that a failed
* meas gives a negative swing instead of an old value.
let g1_max = 0
meas tran g1_max max v(xdut.g1) from=10n to=20n
let g1_min = 10
meas tran g1_min min v(xdut.g1) from=10n to=20n
let g2_max = 0
meas tran g2_max max v(xdut.g2) from=10n to=20n
let g2_min = 10
meas tran g2_min min v(xdut.g2) from=10n to=20n
let g3_max = 0
meas tran g3_max max v(xdut.g3) from=10n to=20n
let g3_min = 10
meas tran g3_min min v(xdut.g3) from=10n to=20n
let g4_max = 0
meas tran g4_max max v(xdut.g4) from=10n to=20n
let g4_min = 10
meas tran g4_min min v(xdut.g4) from=10n to=20n
let g1_swing_v = (g1_max - g1_min) / 2
let g2_swing_v = (g2_max - g2_min) / 2
let g3_swing_v = (g3_max - g3_min) / 2
let g4_swing_v = (g4_max - g4_min) / 2
let gate_swing_v = g1_swing_v
if g2_swing_v < gate_swing_v
  let gate_swing_v = g2_swing_v
end
if g3_swing_v < gate_swing_v
  let gate_swing_v = g3_swing_v
end
if g4_swing_v < gate_swing_v
  let gate_swing_v = g4_swing_v
end
print g1_swing_v g2_swing_v g3_swing_v g4_swing_v gate_swing_v
quit
.endc

.end
