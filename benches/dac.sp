* Fantail mixer: gate shift and DNL of the trim DAC
* ---------------------------------------------------------------------------
* dac.sp  DC shift between the half nodes at every code
* ---------------------------------------------------------------------------

.include $ROOT/spice/fm_core.spice
.include $ROOT/spice/fantail_mixer.spice

.csparam supply = {vdd}

* ----------------------------------------------------------------- supplies and references
vdd   vdd   0 {vdd}
vcm   vcm   0 {vcm}
vgate vgate 0 {vgate}
iib   vdd   ibias 10u

* ----------------------------------------------------------------- idle RF and LO sources
rrf_p rf_p 0 50
rrf_n rf_n 0 50
rlo_p lo_p 0 50
rlo_n lo_n 0 50

* ----------------------------------------------------------------- trim pins through 1 kohm
vt5 t5 0 0
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
vts ts 0 0
rt5 t5 trim5     1k
rt4 t4 trim4     1k
rt3 t3 trim3     1k
rt2 t2 trim2     1k
rt1 t1 trim1     1k
rt0 t0 trim0     1k
rts ts trim_sign 1k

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

* one operating point a code, -63 to +63
let shift_mv = vector(127)
let code_index = vector(127) - 63
let k = 0
while k < 127
  let magnitude = abs(k - 63)
  let bit5 = floor(magnitude / 32)
  let bit4 = floor(magnitude / 16) - 2 * floor(magnitude / 32)
  let bit3 = floor(magnitude / 8) - 2 * floor(magnitude / 16)
  let bit2 = floor(magnitude / 4) - 2 * floor(magnitude / 8)
  let bit1 = floor(magnitude / 2) - 2 * floor(magnitude / 4)
  let bit0 = magnitude - 2 * floor(magnitude / 2)
  let pin5 = bit5 * supply
  let pin4 = bit4 * supply
  let pin3 = bit3 * supply
  let pin2 = bit2 * supply
  let pin1 = bit1 * supply
  let pin0 = bit0 * supply
  let pins = 0
  if k < 63
    let pins = supply
  end
  alter vt5 dc = $&pin5
  alter vt4 dc = $&pin4
  alter vt3 dc = $&pin3
  alter vt2 dc = $&pin2
  alter vt1 dc = $&pin1
  alter vt0 dc = $&pin0
  alter vts dc = $&pins
  op
  let shift_mv[k] = 1e3 * (v(xdut.xcore.xopen.xrfcore.hn) - v(xdut.xcore.xopen.xrfcore.hp))
  destroy all
  let k = k + 1
end
setscale shift_mv code_index
wrdata dac_shift shift_mv
quit
.endc

.end
