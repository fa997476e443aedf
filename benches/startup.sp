* Fantail mixer: IF common mode after power-up and from the all-high state
* ---------------------------------------------------------------------------
* startup.sp  Supply ramp and held-high start, LO off
* ---------------------------------------------------------------------------

.include $ROOT/spice/fm_core.spice
.include $ROOT/spice/fantail_mixer.spice
.include $ROOT/benches/trim_drive.spice

.param tramp = 10u
.param held  = 0
.csparam supply = {vdd}

* ----------------------------------------------------------------- supplies and references
vdd   vdd   0 pwl(0 {held * vdd} {tramp} {vdd})
vcm   vcm   0 {vcm}
vgate vgate 0 {vgate}
iib   vdd   ibias 10u

* ----------------------------------------------------------------- idle RF and LO sources, trim at code 0
rrf_p rf_p 0 50
rrf_n rf_n 0 50
rlo_p lo_p 0 50
rlo_n lo_n 0 50
xtrim trim5 trim4 trim3 trim2 trim1 trim0 trim_sign trim_drive code=0

* ----------------------------------------------------------------- device under test, next-stage load
xdut rf_p rf_n lo_p lo_n if_p if_n vcm vgate ibias
+    trim5 trim4 trim3 trim2 trim1 trim0 trim_sign vdd vdd 0 fantail_mixer
cl_p if_p 0 2p
cl_n if_n 0 2p

* Both outputs and both op-amp inputs start at 0 for the ramp and at the
* full supply for the held-high start.
.ic v(if_p)={held * vdd} v(if_n)={held * vdd} v(xdut.xcore.x_p)={held * vdd} v(xdut.xcore.x_n)={held * vdd}

.control
set num_threads = 1
option noinit
save v(if_p) v(if_n) v(vcm)

* supply ramp from zero
tran 5n 16u uic
let last = length(time) - 1
let ramp_cm_error_mv = 1e3 * ((v(if_p)[last] + v(if_n)[last]) / 2 - v(vcm)[last])

* Held high with the supply up from time zero. The outputs must reach vdd
* within the first ns, or the run never started in the all-high state. The
* Miller capacitors kick them above vdd as d1 and d2 charge, and the second
* stage then pulls them about 140 mV down by 1 ns, so their peak is read and
* not their value at 1 ns.
alterparam held = 1
reset
tran 0.1n 6u 0 5n uic
let last = length(time) - 1
let held_cm_error_mv = 1e3 * ((v(if_p)[last] + v(if_n)[last]) / 2 - v(vcm)[last])
let held_p_1ns_v = 0
let held_n_1ns_v = 0
meas tran held_p_1ns_v max v(if_p) from = 0 to = 1n
meas tran held_n_1ns_v max v(if_n) from = 0 to = 1n
let held_1ns_v = min(held_p_1ns_v, held_n_1ns_v)

let ramp_cm_error_mv = tran1.ramp_cm_error_mv
let cm_error_mv = abs(held_cm_error_mv)
if abs(ramp_cm_error_mv) > cm_error_mv
  let cm_error_mv = abs(ramp_cm_error_mv)
end
if held_1ns_v < supply - 0.1
  echo "startup: outputs never reached vdd in the first ns, so the held-high state was never reached"
  let cm_error_mv = 1000
end
print ramp_cm_error_mv held_cm_error_mv held_1ns_v cm_error_mv
quit
.endc

.end
