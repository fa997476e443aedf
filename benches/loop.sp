* Fantail mixer: differential and common-mode loop phase margin
* ---------------------------------------------------------------------------
* loop.sp  Tian double injection at the op-amp outputs
* ---------------------------------------------------------------------------

.include $ROOT/spice/fm_core.spice
.include $ROOT/benches/trim_drive.spice

.param lo_pk  = 0.45
.param rforce = 1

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

* ----------------------------------------------------------------- LO pins idle, trim at code 0
rlo_p lo_p 0 50
rlo_n lo_n 0 50
xtrim trim5 trim4 trim3 trim2 trim1 trim0 trim_sign trim_drive code=0

* ----------------------------------------------------------------- loop broken at the op-amp outputs
xopen sw_p sw_n lo_p lo_n if_p if_n x_p x_n vgate
+     trim5 trim4 trim3 trim2 trim1 trim0 trim_sign vdd 0 fm_core_open
xamp  x_n x_p amp_p amp_n if_p if_n vcm ibias vdd 0 fm_opamp
vz_p  amp_p if_p dc 0 ac 0
vz_n  amp_n if_n dc 0 ac 0
iz_p  0 if_p dc 0 ac 0
iz_n  0 if_n dc 0 ac 0
cl_p  if_p 0 2p
cl_n  if_n 0 2p

* ----------------------------------------------------------------- static quad states
* rforce = 1 holds one phase on at the LO peak; rforce = 1T releases the
* gates to the bias network, as with no LO.
bg1 gs1 0 v = v(xopen.hp) + lo_pk
bg2 gs2 0 v = v(xopen.hp) - lo_pk
bg3 gs3 0 v = v(xopen.hn) + lo_pk
bg4 gs4 0 v = v(xopen.hn) - lo_pk
rg1 gs1 xopen.g1 {rforce}
rg2 gs2 xopen.g2 {rforce}
rg3 gs3 xopen.g3 {rforce}
rg4 gs4 xopen.g4 {rforce}

.control
set num_threads = 1
option noinit

foreach force 1 1e12
  alterparam rforce = $force
  reset

  * the margins mean little unless the CMFB holds its operating point
  op
  let op_cm_error_mv = abs(1e3 * ((v(if_p) + v(if_n)) / 2 - v(vcm)))
  print op_cm_error_mv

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
  let ia_dm = {$curr_dm}.vz_p#branch - {$curr_dm}.vz_n#branch
  let ti_dm = -ia_dm / (ia_dm + 2)
  let t_dm = (tv_dm * ti_dm - 1) / (tv_dm + ti_dm + 2)
  let tv_cm = -({$volt_cm}.v(amp_p) + {$volt_cm}.v(amp_n)) / ({$volt_cm}.v(if_p) + {$volt_cm}.v(if_n))
  let ia_cm = vz_p#branch + vz_n#branch
  let ti_cm = -ia_cm / (ia_cm + 2)
  let t_cm = (tv_cm * ti_cm - 1) / (tv_cm + ti_cm + 2)

  * margins at the unity crossing
  let dm_db = db(t_dm)
  let dm_deg = 180 / pi * cph(t_dm)
  let cm_db = db(t_cm)
  let cm_deg = 180 / pi * cph(t_cm)
  meas ac f_dm when dm_db = 0 fall = 1
  meas ac ph_dm find dm_deg at = f_dm
  meas ac f_cm when cm_db = 0 fall = 1
  meas ac ph_cm find cm_deg at = f_cm
  let pm_dm_deg = 180 + ph_dm
  let pm_cm_deg = 180 + ph_cm
  let dc_loop_dm_db = dm_db[0]
  print dc_loop_dm_db f_dm pm_dm_deg f_cm pm_cm_deg
  destroy all
end
quit
.endc

.end
