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

This revision carries a DC bias current through the quad (RB of 10 kohm
from each RF node to vss) that the gate shift steers, a DAC whose LSB
current follows a replica switch's overdrive, a reworked op-amp with an
error-amplifier CMFB, and the drawn core fm_rfcore (quad, gate bias network
and DAC in Magic Tcl), which every testbench simulates from its extracted
layout. The Verilog-A model and the datasheet are not written yet. Every
unmet row, missed planted case and unbuilt part is listed, with its figure
and reason, in `signoff/pending`, which CI prints.

## 2. Results

The figures below come from one `signoff run signoff/fantail.toml` of this
revision. The drawn core (fm_rfcore) is extracted and the op-amp and
feedback network are schematics with estimated wire loads, so the source of
every figure is "extracted core". No figure comes from the model. The table
gives the limit, the typical figure (tt), and the worst figure with its
corner.

| Row | Limit | Typical (tt) | Worst | Corner |
|---|---|---|---|---|
| gain_tt | at least 20 dB | 26.23 dB | 26.23 dB | tt, codes +-63 |
| gain | at least 20 dB | 26.23 dB | 24.69 dB | ff_hot |
| offset (after trim, 8 samples) | within +-3 mV | | -0.47 mV | ss_hot sample 2 |
| offset_before_sigma (reported) | none | 6.30 mV | 6.83 mV | |
| dac_step | at most 1 mV | | 1.073 mV, not met | ss_cold sample 7 |
| dac_span (sigma of before/span) | at most 0.25 | | 0.161 | ss_hot |
| noise (.noise estimate) | at most 12 nV/rtHz | | 6.87 nV/rtHz | ff_hot |
| pm_dm (running loop and no LO) | at least 55 deg | | 74.1 deg | ss_cold |
| pm_cm | at least 45 deg | | 63.1 deg | ff_hot |
| startup | at most 30 mV | | 4.97 mV | ss_cold |
| power | at most 5 mW | 3.73 mW | 3.73 mW | tt |
| model_gain, iip3 | 1 dB, +5 dBm | no model yet | | |
| if_rolloff (project row) | at most 3 dB | | 2.89 dB | ss_hot |
| loop_op_cm (project row) | at most 30 mV | | 5.05 mV | ss_cold |
| pair_headroom (project row) | at least 0.1 V | | 0.120 V | ff_hot |
| tail_headroom (project row) | at least 0.1 V | | 0.277 V | ss_cold |
| trim_4sigma (project row) | within +-3 mV | | -0.49 mV | ss_cold |
| dac_dnl (project row, matched) | at most 0.3 LSB | | 0.006 LSB | ff_hot |
| span_mean (project row) | mean +- 3 sigma within +-0.75 | | 0.49 | ss_hot |
| gate_swing (fm_rfcore configuration) | at least 0.45 V | 0.457 V | 0.452 V | ff_hot |

The planted fault dac_msb_high (MSB units 5% wide in sheet and layout) was
caught by dac_dnl. The planted fault quad_switch_to_wrong_half was not
caught: the miswired quad still gives 20.60 dB at tt, and it stands in the
pending list as a listed miss. The whole run took 31.7 minutes of wall time
on 8 cores (205 CPU minutes). A run with `-j 2` was not timed in this
revision.

The trim's reach and end step, measured on the matched schematic at the
four corners by `make characterise`, are in the design notes. The offset
before and after trim over the samples is plotted by `make plots` from a
sign-off run.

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

The flow needs the SKY130A PDK under `$PDK_ROOT`, ngspice, xschem, GNU make,
Python 3 with the packages of `requirements.txt`, and `signoff`. `signoff` is
the project's sign-off command and a required tool: only a run whose last
line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed is on the pending list.

On a fresh machine, these two commands run the main job (the mixer
testbench at the typical corner, printing gain and power) and the whole test:

    python3 -m pip install -r requirements.txt && make mixer
    make check

`make check` builds the netlists from the schematics, runs the Python tests,
and runs `signoff run` on every configuration in `signoff/`. CI
(`.ci/run`) installs what it needs and runs `make check`.
A whole `signoff run signoff/fantail.toml -j 2` took 35 minutes of wall time
(2,091 s) on this machine, and about 7 minutes with all 8 cores; the trim
testbench's 32 runs take most of it.
`make characterise` measures the trim's reach, end steps and noise gain at
the four corners and eight mismatch samples at tt (13 CPU minutes, outside
CI). `CHARACTERISE_FLAGS='--jobs 3 --wirings'` adds the gate wiring study
that `make plots` draws.

## 5. Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics: fm_quad, fm_lo_bias, fm_trim_dac, fm_opamp, fm_feedback |
| spice/ | hand-written upper levels: fm_core, fantail_mixer |
| benches/ | ngspice testbenches and their Python post-processing |
| fantail/ | measurement library (tone phasor, power, noise referral, trim fit) |
| tests/ | unit tests, planted faults (tests/cases/faults) |
| signoff/ | sign-off configuration, locked limits and corners, pending list |
| doc/ | design notes and design review |
