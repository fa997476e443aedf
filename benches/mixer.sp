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

* Gain is read over one IF period after 100 ns; the IF response runs
* read one period of 2 MHz and two of 10 MHz.
.param t_start = 100n
.param t_stop  = 300n
.param fif_low  = 2e6
.param t_low    = 600n
.param fif_high = 10e6
.param t_high   = 300n
.csparam vrf      = {vrf}
.csparam fif      = {fif}
.csparam t_start  = {t_start}
.csparam t_stop   = {t_stop}
.csparam fif_low  = {fif_low}
.csparam t_low    = {t_low}
.csparam fif_high = {fif_high}
.csparam t_high   = {t_high}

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
+    trim5 trim4 trim3 trim2 trim1 trim0 trim_sign vdd vdd 0 fantail_mixer
cl_p if_p 0 2p
cl_n if_n 0 2p

.control
set num_threads = 1
set wr_singlescale
set wr_vecnames
option noinit
save v(if_p) v(if_n) v(vdd) v(vcm) v(vgate) i(vdd) i(vcm) i(vgate)

* conditions for the post-processing
let condition = vector(8)
let condition[0] = vrf
let condition[1] = fif
let condition[2] = t_start
let condition[3] = t_stop
let condition[4] = fif_low
let condition[5] = t_low
let condition[6] = fif_high
let condition[7] = t_high
let condition_index = vector(8)
setscale condition condition_index
wrdata mixer_conditions condition
let run_low = fif_low
let run_high = fif_high
let stop_low = t_low
let stop_high = t_high

* Codes at both ends of the trim range as well as 0, because a large gate
* shift weakens one half of the quad.
foreach c -63 0 63
  alterparam code = $c
  reset
  tran 10p $&t_stop 0 10p
  wrdata mixer_$c v(if_p) v(if_n) v(vdd) v(vcm) v(vgate) i(vdd) i(vcm) i(vgate)
end

* IF response at code 0
alterparam code = 0
alterparam fif = $&run_low
reset
tran 10p $&stop_low 0 10p
wrdata mixer_if_low v(if_p) v(if_n) v(vdd) v(vcm) v(vgate) i(vdd) i(vcm) i(vgate)
alterparam fif = $&run_high
reset
tran 10p $&stop_high 0 10p
wrdata mixer_if_high v(if_p) v(if_n) v(vdd) v(vcm) v(vgate) i(vdd) i(vcm) i(vgate)
quit
.endc

.end
