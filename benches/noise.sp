* Fantail mixer: input-referred noise with the quad held static
* ---------------------------------------------------------------------------
* noise.sp  Static .noise estimate, referred through the running gain
* ---------------------------------------------------------------------------

.include $ROOT/spice/fm_core.spice
.include $ROOT/benches/trim_drive.spice

* ----------------------------------------------------------------- conditions
* The gain that refers the noise is the conversion gain at the noise
* frequency, read over one IF period (1500 LO periods) after settling.
.param code    = 0
.param lo_pk   = 0.45
.param lo_amp  = 0.5
.param rforce  = 1
.param flo     = 1.5e9
.param fif     = 1e6
.param prf_dbm = -40
.param vrf     = {sqrt(800 * 1e-3 * pwr(10, prf_dbm / 10))}
.param t_start = 100n
.param t_stop  = 1.1u
.csparam fif     = {fif}
.csparam vrf     = {vrf}
.csparam t_start = {t_start}
.csparam t_stop  = {t_stop}

* ----------------------------------------------------------------- supplies and references
vdd   vdd   0 {vdd}
vcm   vcm   0 {vcm}
vgate vgate 0 {vgate}
iib   vdd   ibias 10u

* ----------------------------------------------------------------- source straight at the quad
* The coupling capacitors would be open at 1 MHz, while in operation the
* quad sees them at the LO frequency, so the 100 ohm source is tied to the
* quad's RF side. The blocking capacitors return it at the RF nodes' own
* DC, which the bias sinks set below vcm. They are 0.16 ohm at 1 MHz; 1 F
* made the transient take many times longer with rejected steps.
vsrc_p src_p 0 dc 0 ac 0.5 sin(0 {vrf / 2} {flo + fif})
vsrc_n src_n 0 dc 0 ac 0.5 180 sin(0 {-vrf / 2} {flo + fif})
rsrc_p src_p blk_p 50
rsrc_n src_n blk_n 50
cblk_p blk_p rf_p 1u
cblk_n blk_n rf_n 1u

* ----------------------------------------------------------------- LO through 50 ohm, trim pins
vlop  los_p 0 dc 0 sin(0 {lo_amp} {flo})
vlon  los_n 0 dc 0 sin(0 {-lo_amp} {flo})
rlop  los_p lo_p 50
rlon  los_n lo_n 50
xtrim trim5 trim4 trim3 trim2 trim1 trim0 trim_sign trim_drive code={code}

* ----------------------------------------------------------------- device under test, next-stage load
xdut rf_p rf_n lo_p lo_n if_p if_n vcm vgate ibias
+    trim5 trim4 trim3 trim2 trim1 trim0 trim_sign vdd vdd 0 fm_core
cl_p if_p 0 2p
cl_n if_n 0 2p

* ----------------------------------------------------------------- one phase held on for .noise
* Each gate sits at its half node plus or minus the LO peak. The two
* gates on one half node carry equal and opposite currents through R2,
* so the DAC's shift of that node is kept. rforce = 1T releases the gates
* to the LO for the gain run.
bg1 gs1 0 v = v(xdut.xopen.xrfcore.hp) + lo_pk
bg2 gs2 0 v = v(xdut.xopen.xrfcore.hp) - lo_pk
bg3 gs3 0 v = v(xdut.xopen.xrfcore.hn) + lo_pk
bg4 gs4 0 v = v(xdut.xopen.xrfcore.hn) - lo_pk
rg1 gs1 xdut.xopen.xrfcore.g1 {rforce}
rg2 gs2 xdut.xopen.xrfcore.g2 {rforce}
rg3 gs3 xdut.xopen.xrfcore.g3 {rforce}
rg4 gs4 xdut.xopen.xrfcore.g4 {rforce}

.control
set num_threads = 1
set wr_singlescale
set wr_vecnames
option noinit

* conditions for the post-processing
let condition = vector(4)
let condition[0] = fif
let condition[1] = vrf
let condition[2] = t_start
let condition[3] = t_stop
let condition_index = vector(4)
setscale condition condition_index
wrdata noise_conditions condition

foreach c -63 0 63
  alterparam code = $c

  * conversion gain with the LO running
  alterparam rforce = 1e12
  alterparam lo_amp = 0.5
  reset
  save v(if_p) v(if_n) v(vcm)
  tran 10p $&t_stop 0 10p
  wrdata noise_tran_$c v(if_p) v(if_n) v(vcm)
  destroy all

  * static noise, one phase on
  alterparam rforce = 1
  alterparam lo_amp = 0
  reset
  ac dec 10 100k 10meg
  let gain = mag(v(if_p) - v(if_n))
  wrdata noise_gain_$c gain
  noise v(if_p, if_n) vsrc_p dec 10 100k 10meg
  setplot previous
  wrdata noise_out_$c onoise_spectrum
  destroy all
end
quit
.endc

.end
