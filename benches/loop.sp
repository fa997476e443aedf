* Fantail mixer: differential and common-mode loop phase margin
* ---------------------------------------------------------------------------
* loop.sp  Tian double injection at the op-amp outputs
* ---------------------------------------------------------------------------

.include $ROOT/spice/fm_core.spice
.include $ROOT/benches/trim_drive.spice

* ----------------------------------------------------------------- conditions
* Injected tones fit a whole number of periods into the 100 to 300 ns
* window, as do 300 LO periods, so each phasor is read free of the LO.
.param lo_amp = 0.5
.param flo    = 1.5e9
.param tone_v = 0
.param tone_i = 0
.param side_n = -1
.param f1 = 5e6
.param f2 = 10e6
.param f3 = 15e6
.param f4 = 20e6
.param f5 = 25e6
.param f6 = 30e6
.param f7 = 40e6
.param f8 = 50e6
.param f9 = 70e6
.param f10 = 100e6
.func tones(t) = {sin(2*pi*f1*t) + sin(2*pi*f2*t) + sin(2*pi*f3*t) + sin(2*pi*f4*t)
+ + sin(2*pi*f5*t) + sin(2*pi*f6*t) + sin(2*pi*f7*t) + sin(2*pi*f8*t)
+ + sin(2*pi*f9*t) + sin(2*pi*f10*t)}
.csparam lo_amp = {lo_amp}
.csparam f1 = {f1}
.csparam f2 = {f2}
.csparam f3 = {f3}
.csparam f4 = {f4}
.csparam f5 = {f5}
.csparam f6 = {f6}
.csparam f7 = {f7}
.csparam f8 = {f8}
.csparam f9 = {f9}
.csparam f10 = {f10}

* ----------------------------------------------------------------- supplies and references
vdd   vdd   0 {vdd}
vcm   vcm   0 {vcm}
vgate vgate 0 {vgate}
iib   vdd   ibias 10u

* ----------------------------------------------------------------- RF source and coupling, as in fantail_mixer
rrf_p rf_p 0 50
rrf_n rf_n 0 50
xcrf_p1 rf_p sw_p sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
xcrf_p2 rf_p sw_p sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
xcrf_n1 rf_n sw_n sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
xcrf_n2 rf_n sw_n sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1

* ----------------------------------------------------------------- LO through 50 ohm, trim at code 0
vlop  los_p 0 dc 0 sin(0 {lo_amp} {flo})
vlon  los_n 0 dc 0 sin(0 {-lo_amp} {flo})
rlo_p los_p lo_p 50
rlo_n los_n lo_n 50
xtrim trim5 trim4 trim3 trim2 trim1 trim0 trim_sign trim_drive code=0

* ----------------------------------------------------------------- loop broken at the op-amp outputs
* vz and iz carry the AC injections, bz and bi the transient tones; vs
* senses the current that the op-amp delivers into the load side, vsi
* the injected current.
xopen sw_p sw_n lo_p lo_n if_p if_n x_p x_n vgate ibias
+     trim5 trim4 trim3 trim2 trim1 trim0 trim_sign vdd vdd 0 fm_core_open
xamp  x_n x_p amp_p amp_n if_p if_n vcm ibias vdd vdd 0 fm_opamp
vs_p  amp_p mid_p dc 0
vs_n  amp_n mid_n dc 0
vz_p  mid_p tone_p dc 0 ac 0
vz_n  mid_n tone_n dc 0 ac 0
bz_p  tone_p if_p v = {tone_v} * tones(time)
bz_n  tone_n if_n v = {side_n * tone_v} * tones(time)
iz_p  0 if_p dc 0 ac 0
iz_n  0 if_n dc 0 ac 0
bi_p  0 inj_p i = {tone_i} * tones(time)
bi_n  0 inj_n i = {side_n * tone_i} * tones(time)
vsi_p inj_p if_p dc 0
vsi_n inj_n if_n dc 0
cl_p  if_p 0 2p
cl_n  if_n 0 2p

.control
set num_threads = 1
set wr_singlescale
set wr_vecnames
option noinit

* ----------------------------------------------------------------- running loop, transient
let tone_hz = vector(10)
let tone_hz[0] = f1
let tone_hz[1] = f2
let tone_hz[2] = f3
let tone_hz[3] = f4
let tone_hz[4] = f5
let tone_hz[5] = f6
let tone_hz[6] = f7
let tone_hz[7] = f8
let tone_hz[8] = f9
let tone_hz[9] = f10
let tone_index = vector(10)
setscale tone_hz tone_index
wrdata loop_tones tone_hz
let lo_peak_v = vector(1)
let lo_peak_v[0] = lo_amp
let lo_index = vector(1)
setscale lo_peak_v lo_index
wrdata loop_lo lo_peak_v
save v(amp_p) v(amp_n) v(if_p) v(if_n) v(vcm) i(vs_p) i(vs_n) i(vsi_p) i(vsi_n)

* 1 mV and 1 uA a side at each tone
alterparam tone_v = 1m
alterparam side_n = -1
reset
tran 10p 300n 0 10p
wrdata loop_volt_dm v(amp_p) v(amp_n) v(if_p) v(if_n) v(vcm) i(vs_p) i(vs_n) i(vsi_p) i(vsi_n)
destroy all
alterparam tone_v = 0
alterparam tone_i = 1u
reset
tran 10p 300n 0 10p
wrdata loop_curr_dm v(amp_p) v(amp_n) v(if_p) v(if_n) v(vcm) i(vs_p) i(vs_n) i(vsi_p) i(vsi_n)
destroy all
alterparam tone_v = 1m
alterparam tone_i = 0
alterparam side_n = 1
reset
tran 10p 300n 0 10p
wrdata loop_volt_cm v(amp_p) v(amp_n) v(if_p) v(if_n) v(vcm) i(vs_p) i(vs_n) i(vsi_p) i(vsi_n)
destroy all
alterparam tone_v = 0
alterparam tone_i = 1u
reset
tran 10p 300n 0 10p
wrdata loop_curr_cm v(amp_p) v(amp_n) v(if_p) v(if_n) v(vcm) i(vs_p) i(vs_n) i(vsi_p) i(vsi_n)
destroy all

* ----------------------------------------------------------------- no LO, AC
alterparam tone_i = 0
alterparam lo_amp = 0
reset

* the margins mean little unless the CMFB holds its operating point
op
let op_cm_error_mv = abs(1e3 * ((v(if_p) + v(if_n)) / 2 - v(vcm)))
print op_cm_error_mv

* input pair and tail source: headroom over saturation
let pair_vsd_v = v(xamp.tail) - max(v(xamp.d1), v(xamp.d2))
let pair_vdsat_v = max(@m.xamp.xm1a.msky130_fd_pr__pfet_01v8_lvt[vdsat], @m.xamp.xm2a.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let tail_vsd_v = v(vdd) - v(xamp.tail)
let tail_vdsat_v = @m.xamp.xmt.msky130_fd_pr__pfet_01v8[vdsat]
let pair_headroom_v = pair_vsd_v - abs(pair_vdsat_v)
let tail_headroom_v = tail_vsd_v - abs(tail_vdsat_v)
print pair_vsd_v pair_vdsat_v tail_vsd_v tail_vdsat_v pair_headroom_v tail_headroom_v

* four injections: voltage and current, differential and common mode
alter @vz_p[acmag] = 1
alter @vz_n[acmag] = -1
ac dec 40 10k 3g
set volt_dm = "$curplot"
alter @vz_p[acmag] = 0
alter @vz_n[acmag] = 0
alter @iz_p[acmag] = 1
alter @iz_n[acmag] = -1
ac dec 40 10k 3g
set curr_dm = "$curplot"
alter @iz_p[acmag] = 0
alter @iz_n[acmag] = 0
alter @vz_p[acmag] = 1
alter @vz_n[acmag] = 1
ac dec 40 10k 3g
set volt_cm = "$curplot"
alter @vz_p[acmag] = 0
alter @vz_n[acmag] = 0
alter @iz_p[acmag] = 1
alter @iz_n[acmag] = 1
ac dec 40 10k 3g
alter @iz_p[acmag] = 0
alter @iz_n[acmag] = 0

* Tian: T = (Tv Ti - 1) / (Tv + Ti + 2)
let tv_dm = -({$volt_dm}.v(amp_p) - {$volt_dm}.v(amp_n)) / ({$volt_dm}.v(if_p) - {$volt_dm}.v(if_n))
let ia_dm = {$curr_dm}.vs_p#branch - {$curr_dm}.vs_n#branch
let ti_dm = -ia_dm / (ia_dm + 2)
let t_dm = (tv_dm * ti_dm - 1) / (tv_dm + ti_dm + 2)
let tv_cm = -({$volt_cm}.v(amp_p) + {$volt_cm}.v(amp_n)) / ({$volt_cm}.v(if_p) + {$volt_cm}.v(if_n))
let ia_cm = vs_p#branch + vs_n#branch
let ti_cm = -ia_cm / (ia_cm + 2)
let t_cm = (tv_cm * ti_cm - 1) / (tv_cm + ti_cm + 2)
* Margins at the unity crossing. A meas that finds no crossing keeps the
* value set before it, so each figure starts at one that fails its row.
let dm_db = db(t_dm)
let dm_deg = 180 / pi * cph(t_dm)
let cm_db = db(t_cm)
let cm_deg = 180 / pi * cph(t_cm)
wrdata loop_ac_dm dm_db dm_deg
wrdata loop_ac_cm cm_db cm_deg
let f_dm = 0
let ph_dm = -360
let f_cm = 0
let ph_cm = -360
meas ac f_dm when dm_db = 0 fall = 1
meas ac ph_dm find dm_deg at = f_dm
meas ac f_cm when cm_db = 0 fall = 1
meas ac ph_cm find cm_deg at = f_cm
let ac_pm_dm_deg = 180 + ph_dm
let ac_pm_cm_deg = 180 + ph_cm
let dc_loop_dm_db = dm_db[0]
let dc_loop_cm_db = cm_db[0]
print dc_loop_dm_db dc_loop_cm_db f_dm ac_pm_dm_deg f_cm ac_pm_cm_deg
quit
.endc

.end
