* ---------------------------------------------------------------------------
* fm_core.spice  Quad, gate network, trim DAC and IF amplifier
* ---------------------------------------------------------------------------

* ----------------------------------------------------------------- core
.subckt fm_core rf_p rf_n lo_p lo_n if_p if_n vcm vgate ibias
+ trim5 trim4 trim3 trim2 trim1 trim0 trim_sign enable vdd vss
xopen  rf_p rf_n lo_p lo_n if_p if_n x_p x_n vgate ibias
+      trim5 trim4 trim3 trim2 trim1 trim0 trim_sign enable vdd vss fm_core_open
xopamp x_n x_p if_p if_n if_p if_n vcm ibias enable vdd vss fm_opamp
.ends fm_core

* ----------------------------------------------------------------- core less its op-amp
* The loop testbench breaks the op-amp outputs from this network, so it
* holds everything but the op-amp.
.subckt fm_core_open rf_p rf_n lo_p lo_n if_p if_n x_p x_n vgate ibias
+ trim5 trim4 trim3 trim2 trim1 trim0 trim_sign enable vdd vss

* ----------------------------------------------------------------- drawn core and feedback
* fm_rfcore is extracted from its layout, wires between its leaves
* included, so it carries no estimated wire loads here.
xrfcore   rf_p rf_n x_p x_n lo_p lo_n vgate trim5 trim4 trim3 trim2 trim1 trim0
+         trim_sign vdd vss                                    fm_rfcore
xfeedback x_p x_n if_p if_n vss                                fm_feedback

* ----------------------------------------------------------------- wire loads, fm_opamp
cw_amp_ifp  if_p vss 30f
cw_amp_ifn  if_n vss 30f
cw_amp_xp   x_p  vss 15f
cw_amp_xn   x_n  vss 15f

* ----------------------------------------------------------------- wire loads, fm_feedback
cw_fb_ifp   if_p vss 10f
cw_fb_ifn   if_n vss 10f

.ends fm_core_open
