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

This revision is the first whole circuit on transistors. Nothing is drawn,
the Verilog-A model is not written, and several specification rows are not
met yet. Every unmet row and unbuilt part is listed, with its figure and
reason, in `signoff/pending`, which CI prints.

## 2. Results

The figures below come from the schematic (xschem leaves with estimated wire
loads), from `signoff run signoff/fantail.toml` unless the run is named. No
figure here comes from an extracted layout or from the model.

| Row | Limit | Figure | Run | Source |
|---|---|---|---|---|
| gain_tt | at least 20 dB | 22.52 dB (codes -63, 0, +63; 24.64 at code 0) | signoff run | schematic |
| gain | at least 20 dB, every corner | 21.21 dB at ss_cold | signoff run | schematic (no layout yet) |
| power | at most 5 mW, tt | 3.10 mW | signoff run | schematic |
| noise | at most 12 nV/rtHz | 13.96 nV/rtHz at ff_hot, 10.2 at best | signoff run | schematic, .noise estimate |
| pm_dm | at least 55 deg | 33.4 deg at ff_hot, 45.0 at best | signoff run | schematic |
| pm_cm | at least 45 deg | 59.4 deg at ss_cold | signoff run | schematic |
| startup | at most 30 mV | 9.1 mV at ss_cold | signoff run | schematic |
| offset | within +-3 mV after trim | up to 9.8 mV; 3 to 4 of 8 samples inside | signoff run | schematic |
| dac_step | at most 1 mV | 0.03 to 0.18 mV (30 of 32 runs) | signoff run | schematic |
| dac_span | sigma at most 0.25 | not met: reach far below the spread | signoff run | schematic |
| loop_op_cm (project row) | at most 30 mV | 9.1 mV at ss_cold | signoff run | schematic |
| if_rolloff (project row) | at most 3 dB, 2 to 10 MHz | 4.12 dB at ss_hot, 1.83 at ff_hot | signoff run | schematic |
| model_gain, iip3 | 1 dB, +5 dBm | no model yet | none | none |

The trim's authority of the first circuit, measured at tt on the schematic
by `make characterise` with `--wirings` and plotted by `make plots`, is shown
below. Neither gate wiring reaches the
spread of the op-amp's offset; the design notes give the numbers.

![Offset against trim code](doc/figures/trim_authority.png)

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
| tests/ | unit tests, planted faults (tests/faults) |
| signoff/ | sign-off configuration, locked limits and corners, pending list |
| doc/ | design notes and design review |
