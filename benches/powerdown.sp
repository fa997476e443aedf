* Fantail mixer: off current and wake from power-down
* ---------------------------------------------------------------------------
* powerdown.sp  Off current and wake from power-down, whole mixer
* ---------------------------------------------------------------------------

.include $ROOT/spice/fm_core.spice
.include $ROOT/spice/fantail_mixer.spice
.include $ROOT/benches/trim_drive.spice

* ----------------------------------------------------------------- stimulus
.param prf_dbm = -40
.param vrf     = {sqrt(800 * 1e-3 * pwr(10, prf_dbm / 10))}
.param flo     = 1.5e9
.param fif     = 10e6
.param code    = 63

* The run starts from the power-down operating point, the state after a
* long power-down. The off current is read over whole LO periods with the
* LO and RF running, then enable rises.
.param t_off_start = 10n
.param t_off_stop  = 40n
.param t_on        = 50n
.param t_edge      = 1n
.param t_end       = 2.05u
.param t_hold      = 0.5u
.param t_step      = 5n

* Wake bands: gain, output offset and IF common mode against their final values
.param gain_band_db   = 0.5
.param offset_band_mv = 0.5
.param cm_band_mv     = 10
.csparam vrf         = {vrf}
.csparam fif         = {fif}
.csparam t_off_start = {t_off_start}
.csparam t_off_stop  = {t_off_stop}
.csparam t_on        = {t_on}
.csparam t_end       = {t_end}
.csparam t_hold      = {t_hold}
.csparam t_step      = {t_step}
.csparam gain_band_db   = {gain_band_db}
.csparam offset_band_mv = {offset_band_mv}
.csparam cm_band_mv     = {cm_band_mv}

* ----------------------------------------------------------------- supplies and references
vdd    vdd    0 {vdd}
vcm    vcm    0 {vcm}
vgate  vgate  0 {vgate}
* The ibias reference comes from the SoC's bias block, so its own supply
* keeps it out of the off current.
vref    ref    0 {vdd}
iib     ref    ibias 10u
venable enable 0 pwl(0 0 {t_on} 0 {t_on + t_edge} {vdd})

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
+    trim5 trim4 trim3 trim2 trim1 trim0 trim_sign enable vdd 0 fantail_mixer
cl_p if_p 0 2p
cl_n if_n 0 2p

.control
set num_threads = 1
set wr_singlescale
set wr_vecnames
option noinit
save v(if_p) v(if_n) i(vdd) i(vcm) i(vgate)

* conditions for the post-processing
let condition = vector(11)
let condition[0] = vrf
let condition[1] = fif
let condition[2] = t_off_start
let condition[3] = t_off_stop
let condition[4] = t_on
let condition[5] = t_end
let condition[6] = t_hold
let condition[7] = t_step
let condition[8] = gain_band_db
let condition[9] = offset_band_mv
let condition[10] = cm_band_mv
let condition_index = vector(11)
setscale condition condition_index
wrdata powerdown_conditions condition

* Both end codes, because the DAC's mirror must return to its full current
foreach c -63 63
  alterparam code = $c
  reset
  tran 10p $&t_end 0 10p
  wrdata powerdown_$c v(if_p) v(if_n) i(vdd) i(vcm) i(vgate)
end
quit
.endc

.end
