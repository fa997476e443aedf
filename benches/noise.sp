* Fantail mixer: input-referred noise with the quad held static
* ---------------------------------------------------------------------------
* noise.sp  Static .noise estimate of the core
* ---------------------------------------------------------------------------

.include $ROOT/spice/fm_core.spice
.include $ROOT/benches/trim_drive.spice

.param code  = 0
.param lo_pk = 0.45

* ----------------------------------------------------------------- supplies and references
vdd   vdd   0 {vdd}
vcm   vcm   0 {vcm}
vgate vgate 0 {vgate}
iib   vdd   ibias 10u

* ----------------------------------------------------------------- source straight at the quad
* The coupling capacitors would be open at 1 MHz, while in operation the
* quad sees them at the LO frequency, so the source is tied to the quad's
* RF side and centred at vcm.
vsrc_p src_p vcm dc 0 ac 0.5
vsrc_n src_n vcm dc 0 ac 0.5 180
rsrc_p src_p rf_p 50
rsrc_n src_n rf_n 50

* ----------------------------------------------------------------- LO pins idle, trim pins
rlo_p lo_p 0 50
rlo_n lo_n 0 50
xtrim trim5 trim4 trim3 trim2 trim1 trim0 trim_sign trim_drive code={code}

* ----------------------------------------------------------------- device under test, next-stage load
xdut rf_p rf_n lo_p lo_n if_p if_n vcm vgate ibias
+    trim5 trim4 trim3 trim2 trim1 trim0 trim_sign vdd 0 fm_core
cl_p if_p 0 2p
cl_n if_n 0 2p

* ----------------------------------------------------------------- one phase held on
* Each gate sits at its half node plus or minus the LO peak. The two
* gates on one half node carry equal and opposite currents through R2,
* so the DAC's shift of that node is kept.
bg1 xdut.xopen.g1 0 v = v(xdut.xopen.hp) + lo_pk
bg2 xdut.xopen.g2 0 v = v(xdut.xopen.hp) - lo_pk
bg3 xdut.xopen.g3 0 v = v(xdut.xopen.hn) + lo_pk
bg4 xdut.xopen.g4 0 v = v(xdut.xopen.hn) - lo_pk

.control
set num_threads = 1
set wr_singlescale
set wr_vecnames
option noinit

foreach c -63 0 63
  alterparam code = $c
  reset
  ac dec 10 100k 10meg
  let gain = mag(v(if_p) - v(if_n))
  wrdata noise_gain_$c gain
  noise v(if_p, if_n) vsrc_p dec 10 100k 10meg
  display
  setplot previous
  wrdata noise_out_$c onoise_spectrum
  destroy all
end
quit
.endc

.end
