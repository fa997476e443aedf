* Fantail mixer: conversion gain and power at 5 MHz IF
* ---------------------------------------------------------------------------
* mixer.sp  Conversion gain and power, whole mixer
* ---------------------------------------------------------------------------

.include $ROOT/spice/fm_core.spice
.include $ROOT/spice/fantail_mixer.spice
.include $ROOT/benches/trim_drive.spice

* ----------------------------------------------------------------- stimulus
* -40 dBm available from 100 ohm differential: 8.94 mV peak open-circuit
.param prf_dbm = -40
.param vrf     = {sqrt(800 * 1e-3 * pwr(10, prf_dbm / 10))}
.param flo     = 1.5e9
.param fif     = 5e6
.param code    = 0

* ----------------------------------------------------------------- supplies and references
vdd   vdd   0 {vdd}
vcm   vcm   0 {vcm}
vgate vgate 0 {vgate}
iib   vdd   ibias 10u

* ----------------------------------------------------------------- RF source, 100 ohm differential
vrfp  rfs_p 0 sin(0 {vrf / 2} {flo + fif})
vrfn  rfs_n 0 sin(0 {-vrf / 2} {flo + fif})
rrfp  rfs_p rf_p 50
rrfn  rfs_n rf_n 50

* ----------------------------------------------------------------- LO, 0.5 V peak each side through 50 ohm
vlop  los_p 0 sin(0 0.5 {flo})
vlon  los_n 0 sin(0 -0.5 {flo})
rlop  los_p lo_p 50
rlon  los_n lo_n 50

* ----------------------------------------------------------------- trim pins
xtrim trim5 trim4 trim3 trim2 trim1 trim0 trim_sign trim_drive code={code}

* ----------------------------------------------------------------- device under test, next-stage load
xdut rf_p rf_n lo_p lo_n if_p if_n vcm vgate ibias
+    trim5 trim4 trim3 trim2 trim1 trim0 trim_sign vdd 0 fantail_mixer
cl_p if_p 0 2p
cl_n if_n 0 2p

.control
set num_threads = 1
set wr_singlescale
set wr_vecnames
option noinit
save v(if_p) v(if_n) v(vdd) v(vcm) v(vgate) i(vdd) i(vcm) i(vgate)

* Codes at both ends of the trim range as well as 0, because a large gate
* shift weakens one half of the quad.
foreach c -63 0 63
  alterparam code = $c
  reset
  tran 10p 300n 0 10p
  wrdata mixer_$c v(if_p) v(if_n) v(vdd) v(vcm) v(vgate) i(vdd) i(vcm) i(vgate)
end

* IF response at code 0: one period of 2 MHz, two of 10 MHz
alterparam code = 0
alterparam fif = 2e6
reset
tran 10p 600n 0 10p
wrdata mixer_if2 v(if_p) v(if_n) v(vdd) v(vcm) v(vgate) i(vdd) i(vcm) i(vgate)
alterparam fif = 10e6
reset
tran 10p 300n 0 10p
wrdata mixer_if10 v(if_p) v(if_n) v(vdd) v(vcm) v(vgate) i(vdd) i(vcm) i(vgate)
quit
.endc

.end
