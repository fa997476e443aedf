* ---------------------------------------------------------------------------
* fantail_mixer.spice  Top level: mixer core with RF coupling
* ---------------------------------------------------------------------------

.subckt fantail_mixer rf_p rf_n lo_p lo_n if_p if_n vcm vgate ibias
+ trim5 trim4 trim3 trim2 trim1 trim0 trim_sign enable vdd vss

* ----------------------------------------------------------------- RF coupling
* 2 x 50 x 50 um MIM, 10 pF: 11 ohm at the LO against the 50 ohm source half
xcrf_p1 rf_p sw_p sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
xcrf_p2 rf_p sw_p sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
xcrf_n1 rf_n sw_n sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
xcrf_n2 rf_n sw_n sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1

* ----------------------------------------------------------------- core
xcore sw_p sw_n lo_p lo_n if_p if_n vcm vgate ibias
+     trim5 trim4 trim3 trim2 trim1 trim0 trim_sign enable vdd vss fm_core

.ends fantail_mixer
