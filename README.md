# Fantail-Mixer

Fantail-Mixer is a 1.5 GHz direct-conversion downconversion mixer IP for
SKY130 at 1.8 V. A passive quad of four nfet_01v8 switches commutates the RF
current into a fully differential two-stage Miller op-amp whose RF-CF
feedback turns it into a zero-IF voltage. The output offset is trimmed by a
6-bit plus sign current DAC that shifts the DC level of the LO at the switch
gates, so no DC servo sits in the IF path.

```
            10 pF                    fm_quad                    fm_opamp
 rf_p ------||------+------------ M1..M4 ------- x_p ------+---[>  ]---+------ if_p
 rf_n ------||------+               ||||         x_n ------+---[   ]---+------ if_n
                                  g1..g4                   |  fm_feedback   |
                                    ||                     +--RF || CF------+
 lo_p, lo_n --- C_LO (fm_lo_bias) --++-- R2 -- hp, hn --R1-- vgate
                                              |
                           trim5..trim0, trim_sign --> fm_trim_dac (sinks from hp or hn)
```

## 1. Status

A DC bias current flows through the quad (RB of 10 kohm from each RF node
to vss), and the gate shift steers it, so the trim moves the output offset
by 32 to 35 mV each way over the corners. The DAC's LSB current follows the
overdrive of a replica switch, so the reach tracks the quad over the
corners. The op-amp has an error-amplifier CMFB, and its input capacitor
C_X (50 pF) sits across the inputs, with 5 pF from each input to vss. The quad, the gate bias network and
the DAC are drawn as one Magic cell, fm_rfcore, which every testbench
simulates from its extracted layout with parallel fingers merged. A
Verilog-A model (`model/fantail_mixer.va`) is fitted at each corner from
that corner's transistor runs. With enable low the bias branches of the
op-amp and the DAC carry no current and the IF outputs sit at vss; the
ibias pin holds the op-amp's load gate and the DAC mirror's gate, and the
mixer wakes within 1.22 us at every corner (power-down testbench).

Every row of the specification is met at every corner and over mismatch,
including the model's agreement, and every trim reading is proven settled
to within 0.05 mV by an exponential fit of its window means. The stretch
row iip3 is not met: the switch quad's channels set the third-order term,
a 5 pF common-mode shunt on each op-amp input is the kept one of the
attempts (design notes, section 3.2), and the model's a3 is fitted from
transistor two-tone runs. The model has the enable port and prints an
out-of-band IIP3 beside the row. The op-amp, the feedback network and the
macro are not yet drawn; they are listed in `signoff/pending`, with every
unmet row and missed planted case and its reason, and CI prints it.

The IP has no logic. The trim code is set at the pins, and the code of a
part is found by the trim testbench's search. No OpenROAD flow, logic
testbench, reset test or logic fault applies for that reason.

The datasheet is [doc/datasheet.rst](doc/datasheet.rst), and the
measurements that chose the design, with every design failure, are in
[doc/design_notes.rst](doc/design_notes.rst).

## 2. Results

The figures below come from the `signoff run signoff/fantail.toml` that
`.ci/run` made on a clean clone of revision 95239f5 with an empty HOME; the
commits after it change only documents, figures and the order of the
steps of `make crossings`. The drawn core
(fm_rfcore) is simulated from its extraction with parallel fingers merged,
and the op-amp and feedback network are schematics with estimated wire
loads, so the source of every transistor figure is "extracted core"
although signoff prints "schematic" for a mixed netlist. The rows
model_gain and iip3 come from the model, fitted at each corner in the same
run. The table gives the limit, the typical figure (tt, over codes or
samples where the row has several), and the worst figure with its corner.

| Row | Limit | Typical (tt) | Worst | Corner |
|---|---|---|---|---|
| gain_tt | at least 20 dB | 26.88 to 27.66 dB | 26.88 dB | tt |
| gain | at least 20 dB | 26.88 to 27.66 dB | 25.48 dB | ff_hot |
| offset (after trim, 8 samples) | within +-3 mV | -0.319 to 0.300 mV | -0.319 mV | tt sample 7 |
| offset_before_sigma (reported, one draw of 8) | none | 5.83 mV | 6.37 mV | ss_hot |
| dac_step | at most 1 mV | 0.652 to 0.703 mV | 0.759 mV | ss_cold sample 1 |
| dac_span (sigma of before/span, one draw of 8) | at most 0.25 | 0.179 | 0.186 | ss_hot |
| noise (.noise estimate) | at most 12 nV/rtHz | 6.07 to 6.35 nV/rtHz | 7.35 nV/rtHz | ff_hot |
| pm_dm (running loop and no LO) | at least 55 deg | 75.6 deg | 68.6 deg | ss_cold |
| pm_cm | at least 45 deg | 55.0 deg | 52.9 deg | ff_hot |
| startup | at most 30 mV | 2.14 mV | 3.90 mV | ss_cold |
| power | at most 5 mW | 3.32 mW | 3.32 mW | tt |
| model_gain (model against transistors) | at most 1 dB | 0.0201 dB | 0.0272 dB | ff_hot |
| iip3 (stretch, model) | at least +5 dBm | -8.85 dBm | -10.32 dBm, not met | ss_hot |
| iip3_oob_dbm (printed beside iip3, model) | none | -3.74 dBm | -7.38 dBm | ff_hot |
| if_rolloff (project row) | at most 3 dB | 0.743 dB | 1.58 dB | ss_hot |
| gain_typical (project row) | at least 24 dB | 26.88 to 27.66 dB | 26.88 dB | tt |
| loop_op_cm (project row) | at most 30 mV | 2.16 mV | 3.99 mV | ss_cold |
| pair_headroom (project row) | at least 0.1 V | 0.310 V | 0.184 V | ff_hot |
| tail_headroom (project row) | at least 0.1 V | 0.515 V | 0.287 V | ss_cold |
| trim_4sigma (project row) | within +-3 mV | 0.234 to 0.369 mV | 0.369 mV | tt |
| dac_dnl (project row, matched) | at most 0.3 LSB | 0.0043 LSB | 0.0048 LSB | ff_hot |
| span_mean (project row) | mean +- 3 sigma within +-0.75 | -0.46 to 0.62 | 0.641 | ss_hot |
| trim_settling (project row) | within +-0.05 mV | -0.006 to 0.006 mV | 0.0106 mV | ss_cold sample 1 |
| trim_4sigma_settling (project row) | within +-0.05 mV | -0.004 to 0.005 mV | 0.0128 mV | ss_cold |
| off_current_tt (project row) | at most 1 uA | 0.033 uA | 0.033 uA | tt |
| off_current (project row) | at most 10 uA | 0.033 uA | 0.115 uA | ff_hot |
| wake (project row) | at most 1.5 us | 0.98 us | 1.22 us | ss_hot |
| gate_swing (fm_rfcore configuration) | at least 0.45 V | 0.457 V | 0.452 V | ff_hot |

The in-band IIP3 was checked once on transistors at tt with the two-tone
testbench (`make two-tone`): -6.01 dBm at -55 dBm a tone, -6.78 at -49,
-8.62 at -43 and -6.78 at -37, against the model's -8.85 dBm at -40. Out of
band the transistors read -9.0 and -10.2 dBm at -55 and -49 dBm, 5 to 6 dB
under the model (datasheet, section 4.2).

Every trim reading is the last 10 ns of a 500 ns transient, and its
residue from an exponential fit of the window means is printed and held to
0.05 mV. Once, outside CI, the readings of two samples at each corner and
of the four-sigma case at ss_cold were compared with the same codes run
for 2 us, and agreed within 0.006 mV (design notes, section 2.5).

The planted faults were all caught: quad_switch_to_wrong_half (M2 on the
x_n rail, 21.1 dB at tt) by gain_typical, dac_msb_high (MSB units 5% wide)
by dac_dnl, feedback_cap_doubled (both CF entered with MF=2) by
if_rolloff, bias_branch_on_in_power_down (MB1's enable switch tied to vdd)
by off_current_tt, and the layout fault r2_to_wrong_half of fm_rfcore by
its LVS.

The figure below shows the offset before and after trim over the eight
mismatch samples of each corner, from the same run (`make plots`), with
every reading fitted as settled. The datasheet has the other figures.

![Offset before and after trim](doc/figures/offset_trim.png)

The passive crossings (resistors and capacitors both high and both low at
every transistor corner, temperature end and supply end), the trim's reach
and end steps, the model's fit and the 2 us check are recorded with their
commands in the design notes (sections 2, 5 and 7).

## 3. Ports

The top cell `fantail_mixer` (spice/fantail_mixer.spice) has the ports below,
in this order.

| Port | Direction | Level | Function |
|---|---|---|---|
| rf_p, rf_n | in | AC | RF input from a 100 ohm differential source |
| lo_p, lo_n | in | 0.5 V peak per side through 50 ohm | LO input, 1.5 GHz |
| if_p, if_n | out | 0.6 V common mode | IF output, for 2 pF per side |
| vcm | in | 0.6 V | IF common-mode reference |
| vgate | in | 1.2 V | gate bias reference, also sources the DAC current |
| ibias | in | 10 uA into the pin | op-amp bias |
| trim5 to trim0 | in | CMOS | DAC magnitude, trim5 is the MSB |
| trim_sign | in | CMOS | 0 lowers the half feeding x_p, 1 the half feeding x_n |
| enable | in | CMOS | high to operate, low for power-down |
| vdd, vss | supply | 1.71 to 1.89 V | |

## 4. Build and test

The flow needs the SKY130A PDK under `$PDK_ROOT`, ngspice, xschem, Magic,
OpenVAF, GNU make, Python 3 with the packages of `requirements.txt`, and
`signoff`. `signoff` is
the project's sign-off command and a required tool: only a run whose last
line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed is on the pending list.

On a fresh machine, these two commands run the main job (the mixer
testbench at the typical corner, printing gain and power) and the whole test:

    python3 -m pip install -r requirements.txt && make mixer
    make check

`make check` builds the netlists from the schematics, the model with
OpenVAF and the drawn core from its Tcl scripts (Magic), runs the Python
tests, and runs `signoff run` on every configuration in `signoff/`. CI
(`.ci/run`) installs what it needs and runs `make check`.

`.ci/run` on a clean clone of revision d4b9849 with an empty HOME took
13.1 minutes of wall time on 8 cores and 73.5 CPU minutes, and on a clean
clone of revision 94d04ed (the same circuits and testbenches, with the
figure scripts' record reader changed) 12.1 minutes and 77.9 CPU minutes,
both SIGNOFF PASS. Two other single-threaded simulations ran on the
machine during the first. The second revision's run took 38.5 minutes and
230 CPU minutes. With the power-down testbench and its planted fault,
`.ci/run` on a clean clone of revision cab694c with an empty HOME took 22.0
minutes of wall time and 125 CPU minutes (user and system) on 8 cores
shared with other simulation jobs, SIGNOFF PASS for fantail and fm_rfcore,
so a 2-core machine needs about an hour, inside the 180 CPU-minute budget. With the model's two-tone fit, its out-of-band and power-down runs and
the common-mode shunt, `.ci/run` on a clean clone of revision 95239f5 with
an empty HOME took 19.0 minutes of wall time and 122.8 CPU minutes on 8
cores with no other job running, SIGNOFF PASS for fantail and fm_rfcore
with all five planted faults caught. On revision b2c13a7, which changes
only documents since 95239f5, `.ci/run` on a clean clone with an empty HOME
took 50.8 minutes of wall time and 340 CPU minutes on 8 cores of a slower
machine, with the same verdicts and all five faults caught. There the model
testbench alone at tt takes 287 CPU s (142 on the machine of the 95239f5
run) and the mixer testbench 159 CPU s, and in the run's parallel jobs they
took 1.3 and 1.8 times as long. That run is over the 150 CPU-minute aim,
and `signoff/pending` lists it.

The drawn core is simulated from its extraction with parallel fingers
merged (`layout/merge_fingers.py`, 198 MOS fingers in 31 lines, each with
m and mult so the kit's mismatch term is kept), and each trim reading is a
400 ns transient fitted for its residue. The table below gives the CPU
time of each testbench at tt on one core (`signoff sim
signoff/fantail.toml BENCH --corner tt -j 1`), before these changes
(revision 655d3b4, one core each on a quiet machine) and after (this
revision, one core each beside other runs on 8 cores).

| Testbench | Before (CPU s) | After (CPU s) |
|---|---|---|
| trim, one sample | 130 | 64 |
| trim_4sigma | 390 | 114 |
| model | about 300 | 55 |
| mixer | 190 | 52 |
| noise | 437 | 93 |
| loop | 173 | 41 |
| dac | 27 | 17 |
| startup | 10 | 4 |

The before column takes the mixer and trim times from runs made for this
table; the others are the README's figures of the previous revision. On
revision 95239f5 (one core each, two at a time on a quiet machine) the
model testbench, which now also fits a3 from two 1.1 us two-tone runs,
runs the out-of-band pair at 5 ps and checks the power-down state, took
142 CPU s at tt, and the power-down testbench 166 CPU s.

These targets run outside CI, and their results are in the design notes:

| Target | What it runs |
|---|---|
| `make characterise` | trim reach, end steps and noise gain at the four corners, eight mismatch samples at tt (20 CPU minutes) |
| `make loop-check` | the loop testbench with the LO off, to check the transient loop method against AC |
| `make crossings` | the shortest testbenches at three crossing corners, and the mixer and loop testbenches with resistors and capacitors both high and both low at every transistor corner, temperature end and supply end (benches/crossings.toml), then the power-down testbench at the slow and cold crossings |
| `make two-tone` | the two-tone testbench on transistors, in band (5 and 6 MHz) and out of band (20 and 35 MHz), at `TWO_TONE_CORNERS` (tt by default) |
| `make settle-check` | trim readings against the same codes run for 2 us, two samples at each corner of `SETTLE_CORNERS`, and the four-sigma case |
| `make model-sweeps` | RF power, two-tone and IF sweeps of the model fitted in a sign-off run, at the four corners (about 1 CPU minute a corner) |
| `make model-trim` | the trim search on the fitted model: 100 drawn parts a corner, and the transistor samples' offsets (seconds) |
| `make plots` | the datasheet's figures from a sign-off run (`RUN=folder`), the IF figure after `make model-sweeps` on the same run |
| `make schematic-op` | the operating point at tt that the sheets carry |
| `make schematic-plots` | pictures of the five leaf sheets (needs rsvg-convert and ImageMagick) |
| `make layout-plot` | the picture of the drawn core |

## 5. Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics: fm_quad, fm_lo_bias, fm_trim_dac, fm_opamp, fm_feedback |
| spice/ | hand-written upper levels: fm_rfcore, fm_core, fantail_mixer |
| model/ | Verilog-A model of fantail_mixer |
| layout/ | Magic Tcl scripts of the drawn core, one a leaf and one for fm_rfcore |
| benches/ | ngspice testbenches and their Python post-processing |
| fantail/ | measurement library (tone phasor, power, noise referral, trim fit, model fits, sweeps) |
| tests/ | unit tests; planted faults in tests/cases/faults |
| signoff/ | sign-off configuration, locked limits and corners, pending list |
| doc/ | datasheet, design notes, design review, and the figures with their scripts |
