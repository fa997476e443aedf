* ---------------------------------------------------------------------------
* fm_core.spice  Quad, gate network, trim DAC and IF amplifier
* ---------------------------------------------------------------------------

* ----------------------------------------------------------------- core
.subckt fm_core rf_p rf_n lo_p lo_n if_p if_n vcm vgate ibias
+ trim5 trim4 trim3 trim2 trim1 trim0 trim_sign vdd vss
xopen  rf_p rf_n lo_p lo_n if_p if_n x_p x_n vgate
+      trim5 trim4 trim3 trim2 trim1 trim0 trim_sign vdd vss fm_core_open
xopamp x_n x_p if_p if_n if_p if_n vcm ibias vdd vss       fm_opamp
.ends fm_core

* ----------------------------------------------------------------- core less its op-amp
* The loop testbench breaks the op-amp outputs from this network, so it
* holds everything but the op-amp.
.subckt fm_core_open rf_p rf_n lo_p lo_n if_p if_n x_p x_n vgate
+ trim5 trim4 trim3 trim2 trim1 trim0 trim_sign vdd vss

* ----------------------------------------------------------------- leaves
xquad     rf_p rf_n x_p x_n g1 g2 g3 g4 vss                    fm_quad
xlo_bias  lo_p lo_n g1 g2 g3 g4 hp hn vgate rref_a rref_b vss  fm_lo_bias
xtrim_dac hp hn rref_a rref_b vgate trim5 trim4 trim3 trim2 trim1 trim0
+         trim_sign vdd vss                                    fm_trim_dac
xfeedback x_p x_n if_p if_n vss                                fm_feedback

* ----------------------------------------------------------------- wire loads, fm_quad
* Estimates for the undrawn quad: gate straps, RF and IF rails of a
* 100 um common-centroid array.
cw_quad_g1  g1   vss 12f
cw_quad_g2  g2   vss 12f
cw_quad_g3  g3   vss 12f
cw_quad_g4  g4   vss 12f
cw_quad_rfp rf_p vss 20f
cw_quad_rfn rf_n vss 20f
cw_quad_xp  x_p  vss 20f
cw_quad_xn  x_n  vss 20f

* ----------------------------------------------------------------- wire loads, fm_lo_bias
cw_bias_lop lo_p vss 15f
cw_bias_lon lo_n vss 15f
cw_bias_hp  hp   vss 5f
cw_bias_hn  hn   vss 5f
cw_bias_ra  rref_a vss 3f

* ----------------------------------------------------------------- wire loads, fm_trim_dac
cw_dac_hp   hp   vss 8f
cw_dac_hn   hn   vss 8f

* ----------------------------------------------------------------- wire loads, fm_opamp
cw_amp_ifp  if_p vss 30f
cw_amp_ifn  if_n vss 30f
cw_amp_xp   x_p  vss 15f
cw_amp_xn   x_n  vss 15f

* ----------------------------------------------------------------- wire loads, fm_feedback
cw_fb_ifp   if_p vss 10f
cw_fb_ifn   if_n vss 10f

.ends fm_core_open
