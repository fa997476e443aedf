* Fantail mixer: two-tone third-order intercept
* ---------------------------------------------------------------------------
* two_tone.sp  Two-tone intermodulation, whole mixer
* ---------------------------------------------------------------------------

.include $ROOT/spice/fm_core.spice
.include $ROOT/spice/fantail_mixer.spice
.include $ROOT/benches/trim_drive.spice

* ----------------------------------------------------------------- stimulus
* Tone offsets from the LO. The in-band pair (5 and 6 MHz) has its
* products at 4 and 7 MHz; band = 1 moves the tones to 20 and 35 MHz,
* whose lower product falls at 5 MHz.
.param band    = 0
.param f1      = {band > 0.5 ? 20e6 : 5e6}
.param f2      = {band > 0.5 ? 35e6 : 6e6}
.param flo     = 1.5e9
.param code    = 0
.param level_low  = -55
.param level_high = -49
.param prf_dbm = {level_low}
.param vrf     = {sqrt(800 * 1e-3 * pwr(10, prf_dbm / 10))}

* Both tone sets and the LO repeat every 1 us, so each record is read
* over exactly that period. The tones' own amplitude settles by about
* 40 ppm until 500 ns, and its skirt would reach the product bins, so the
* window opens at 800 ns.
.param t_start = 800n
.param t_stop  = 1.8u
.param fref    = {band > 0.5 ? 2 * f1 - f2 : f1}
.param tones   = 1
.param vtone   = {tones * vrf}
.param vref    = {(1 - tones) * vrf}
.csparam band       = {band}
.csparam f1         = {f1}
.csparam f2         = {f2}
.csparam t_start    = {t_start}
.csparam t_stop     = {t_stop}
.csparam level_low  = {level_low}
.csparam level_high = {level_high}

* ----------------------------------------------------------------- supplies and references
vdd   vdd   0 {vdd}
vcm   vcm   0 {vcm}
vgate vgate 0 {vgate}
iib   vdd   ibias 10u

* ----------------------------------------------------------------- RF source, two tones, 100 ohm differential
vrf1p rfr_p rft_p sin(0 {vtone / 2} {flo + f1})
vrf2p rft_p 0     sin(0 {vtone / 2} {flo + f2})
vrf1n rfr_n rft_n sin(0 {-vtone / 2} {flo + f1})
vrf2n rft_n 0     sin(0 {-vtone / 2} {flo + f2})
vrf3p rfs_p rfr_p sin(0 {vref / 2} {flo + fref})
vrf3n rfs_n rfr_n sin(0 {-vref / 2} {flo + fref})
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

let condition = vector(7)
let condition[0] = band
let condition[1] = f1
let condition[2] = f2
let condition[3] = t_start
let condition[4] = t_stop
let condition[5] = level_low
let condition[6] = level_high
let condition_index = vector(7)
setscale condition condition_index
wrdata two_tone_conditions condition
let run_low = level_low
let run_high = level_high
let stop = t_stop
save v(if_p) v(if_n) v(xdut.xcore.x_p) v(xdut.xcore.x_n)

* Two levels, 6 dB apart. The default reltol leaves a numerical floor of
* 0.1 to 0.3 uV in every 1 MHz bin of a two-tone record, as large as the
* products below -55 dBm, and 1e-5 takes it under 0.03 uV. reset restores
* the deck's own options, so reltol is set after each reset.
alterparam prf_dbm = $&run_low
reset
option reltol = 1e-5
tran 10p $&stop 0 10p
wrdata two_tone_low v(if_p) v(if_n) v(xdut.xcore.x_p) v(xdut.xcore.x_n)
destroy all
alterparam prf_dbm = $&run_high
reset
option reltol = 1e-5
tran 10p $&stop 0 10p
wrdata two_tone_high v(if_p) v(if_n) v(xdut.xcore.x_p) v(xdut.xcore.x_n)

* An out-of-band product is referred to the input through the gain at its
* own IF, from one tone there at the low level.
if band > 0.5
  destroy all
  alterparam prf_dbm = $&run_low
  alterparam tones = 0
  reset
  option reltol = 1e-5
  tran 10p $&stop 0 10p
  wrdata two_tone_gain v(if_p) v(if_n)
end
quit
.endc

.end
