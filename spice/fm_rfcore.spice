* ---------------------------------------------------------------------------
* fm_rfcore.spice  Drawn core of quad, gate bias network and trim DAC
* ---------------------------------------------------------------------------

* ----------------------------------------------------------------- drawn core
* The gate wires g1 to g4, the half nodes hp and hn and the reference pair
* rref_a and rref_b are drawn in this cell, so they are extracted with it.
.subckt fm_rfcore rf_p rf_n x_p x_n lo_p lo_n vgate ibias
+ trim5 trim4 trim3 trim2 trim1 trim0 trim_sign enable vdd vss
xquad     rf_p rf_n x_p x_n g1 g2 g3 g4 vss                    fm_quad
xlo_bias  lo_p lo_n g1 g2 g3 g4 hp hn vgate rref_a rref_b vss  fm_lo_bias
xtrim_dac hp hn rref_a rref_b vgate ibias trim5 trim4 trim3 trim2 trim1
+         trim0 trim_sign enable vdd vss                       fm_trim_dac
.ends fm_rfcore
