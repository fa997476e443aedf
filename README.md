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
by about 36 mV each way at every corner. The DAC's LSB current follows the
overdrive of a replica switch, so the reach tracks the quad over the
corners. The op-amp has an error-amplifier CMFB. The quad, the gate bias
network and the DAC are drawn as one Magic cell, fm_rfcore, which every
testbench simulates from its extracted layout. A Verilog-A model
(`model/fantail_mixer.va`) is fitted at each corner from that corner's
transistor runs and agrees with the transistor gain within 0.02 dB.

Every row of the specification is met at every corner and over mismatch,
including the model's agreement. The stretch row iip3 is not met: the
model's intercept is about -6 dBm against +5 dBm. The trim testbench reads
its offsets before the IF has fully settled, by up to 1.3 mV at the end
codes, and this error is listed. Every unmet row, missed planted case and
known testbench error is listed, with its figure and reason, in
`signoff/pending`, which CI prints.

The IP has no logic. The trim code is set at the pins, and the code of a
part is found by the trim testbench's search. No OpenROAD flow, logic
testbench, reset test or logic fault applies for that reason.

The datasheet is [doc/datasheet.rst](doc/datasheet.rst), and the
measurements that chose the design, with every design failure, are in
[doc/design_notes.rst](doc/design_notes.rst).

## 2. Results

The figures below come from the `signoff run signoff/fantail.toml` that
`.ci/run` made on a clean clone of revision 8a75980 with an empty HOME
(38.5 minutes of wall time for the whole of CI on 8 cores); the commits
after it change only documents and figures. The drawn core (fm_rfcore) is
extracted and the op-amp and feedback network are schematics with
estimated wire loads, so the source of every transistor figure is
"extracted core" although signoff prints "schematic" for a mixed netlist.
The rows model_gain and iip3 come from the model, fitted at each corner in
the same run. The table gives the limit, the typical figure (tt), and the
worst figure with its corner.

| Row | Limit | Typical (tt) | Worst | Corner |
|---|---|---|---|---|
| gain_tt | at least 20 dB | 26.37 dB | 26.37 dB | tt, code +63 |
| gain | at least 20 dB | 26.37 dB | 24.94 dB | ff_hot |
| offset (after trim, 8 samples) | within +-3 mV | -0.37 to 0.30 mV | -0.375 mV | ff_hot sample 5 |
| offset_before_sigma (reported) | none | 5.09 mV | 5.48 mV | ss_hot |
| dac_step | at most 1 mV | 0.778 mV | 0.869 mV | ss_cold sample 7 |
| dac_span (sigma of before/span) | at most 0.25 | 0.143 | 0.149 | ss_hot |
| noise (.noise estimate) | at most 12 nV/rtHz | 6.02 nV/rtHz | 6.98 nV/rtHz | ff_hot |
| pm_dm (running loop and no LO) | at least 55 deg | 70.7 deg | 70.7 deg | tt |
| pm_cm | at least 45 deg | 62.5 deg | 61.5 deg | ff_hot |
| startup | at most 30 mV | 2.88 mV | 4.56 mV | ss_cold |
| power | at most 5 mW | 3.25 mW | 3.25 mW | tt |
| model_gain (model against transistors) | at most 1 dB | 0.0098 dB | 0.012 dB | ff_hot |
| iip3 (stretch, model) | at least +5 dBm | -6.09 dBm | -8.15 dBm, not met | ss_hot |
| if_rolloff (project row) | at most 3 dB | 1.67 dB | 2.84 dB | ss_hot |
| loop_op_cm (project row) | at most 30 mV | 2.89 mV | 4.63 mV | ss_cold |
| pair_headroom (project row) | at least 0.1 V | 0.280 V | 0.151 V | ff_hot |
| tail_headroom (project row) | at least 0.1 V | 0.506 V | 0.277 V | ss_cold |
| trim_4sigma (project row) | within +-3 mV | -0.132 to 0.119 mV | 0.156 mV | ss_cold |
| dac_dnl (project row, matched) | at most 0.3 LSB | 0.0049 LSB | 0.0057 LSB | ff_hot |
| span_mean (project row) | mean +- 3 sigma within +-0.75 | 0.466 | 0.482 | ss_hot |
| gate_swing (fm_rfcore configuration) | at least 0.45 V | 0.457 V | 0.452 V | ff_hot |

The trim offsets are read 200 ns after the start of each transient, while
the IF still settles with a time constant of about 300 ns. In the
four-sigma case at ss_cold the chosen code settles at 1.5 mV, against
about 0.2 mV read at 200 ns (design notes, section 8.3). Every offset row
keeps its limit with that error, which stands in the pending list.

The planted fault dac_msb_high (MSB units 5% wide in sheet and layout) was
caught by dac_dnl, feedback_cap_doubled (both feedback capacitors entered
with MF=2, which moves the model's IF pole from 13.9 to 6.9 MHz at tt) by
if_rolloff, and the layout fault r2_to_wrong_half of fm_rfcore by its LVS.
The planted fault quad_switch_to_wrong_half was not caught: the miswired
quad still gives 20.77 dB at tt, and it stands in the pending list as a
listed miss.

The figure below shows the offset before and after trim over the eight
mismatch samples of each corner, from the same run (`make plots`). The
datasheet has the other figures.

![Offset before and after trim](doc/figures/offset_trim.png)

The trim's reach (35.9 mV each way at tt, the weakest corner), its end
steps and the noise gain at the four corners, the model's fit and its long
records, the check of the transient loop method against AC, and the
crossing corners are recorded with their commands in the design notes
(sections 2.3, 5, 6 and 7).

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

`.ci/run` on a clean clone of revision 8a75980 with an empty HOME took
38.5 minutes of wall time on 8 cores and 230 CPU minutes. The trim
testbench now runs its transients with a 15 ps step in place of 10 ps and
writes only the averaging window (design notes, section 8.3), which cut a
sample from 262 s to 184 s at tt on one core. The model testbench (about
5 minutes a corner) and the planted fault feedback_cap_doubled (the mixer
testbench at four corners) add about as much as that saves, so the whole
run still needs about 230 CPU minutes against the plan's budget of 130. On
a 2-core machine CI would therefore take close to two hours, at the
120-minute limit of CI (design review, rows R8 and R20). A whole
`signoff run signoff/fantail.toml -j 2` of the previous revision on 2
cores took 119.6 minutes. The benches at tt, one core each (`signoff sim
signoff/fantail.toml BENCH --corner tt -j 1`), took: trim about 185 s a
sample, noise 437 s, trim_4sigma 390 s, model about 300 s, mixer 260 s,
loop 173 s, dac 27 s and startup 10 s.

These targets run outside CI, and their results are in the design notes:

| Target | What it runs |
|---|---|
| `make characterise` | trim reach, end steps and noise gain at the four corners, eight mismatch samples at tt (18 CPU minutes) |
| `make loop-check` | the loop testbench with the LO off, to check the transient loop method against AC |
| `make crossings` | the shortest testbenches at the crossing corners (benches/crossings.toml) |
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
