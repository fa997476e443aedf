=============================
Fantail-Mixer: design review
=============================

1. Method
=========

The plan was read against the specification by reviewers who had no part in
it. Each fault below was worked through as a concrete case (headroom, range,
stability and start-up at the worst corner, the CPU time of the longest run)
and is kept here with its fix and the testbench or run that now covers it.
Where nothing covers a row yet, the table says so. Rows C1 to C5 are the
cases of a later review of the same plan. The second round (section 3) read
the first whole circuit on transistors and the plan's second revision in the
same way.

2. First round
==============

The table below lists each finding, its severity, the fix, and its coverage in
this revision.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The op-amp offset reaches the output through a DC noise gain of about
       47, and a gate shift changes that term only evenly. The half wiring's
       slope depends on the in-phase part of the LO leakage, which nobody
       could estimate.
     - serious
     - The slope is measured before the DAC range is set. The op-amp input
       pair is sized for 0.15 mV sigma.
     - ``make characterise`` (both wirings, 0.2 mV at one op-amp input, 3 mV
       at one gate, 8 mismatch samples). Result in the design notes, section
       10.1: neither wiring reaches the op-amp offset.
   * - R2
     - A static noise deck on fantail_mixer sees the RF coupling capacitors
       open at 1 MHz and reads 40 to 90 nV/rtHz.
     - serious
     - The noise testbench instantiates fm_core with the source tied to the
       quad and centred at vcm, and divides by its own static gain times
       2/pi.
     - Noise testbench at every corner; it prints ``switched_gain_db`` beside
       ``vn_in_nv``. The comparison run on fantail_mixer was not made.
   * - R3
     - The second pole cannot reach 200 MHz with the planned currents, and a
       CMFB with full transconductance has 18 to 30 degrees.
     - serious
     - GBW near 300 MHz, second stage about 600 uA a side, CMFB at a fifth of
       the pair's transconductance with its sense pole cancelled.
     - Loop testbench at every corner, with the LO running (transient) and
       with no LO (AC), rows pm_dm, pm_cm and loop_op_cm. The open-loop AC of
       fm_opamp with its real load was run only as a scratch deck.
   * - R4
     - I_LSB from the fixed ibias makes the gate step follow R1 over
       corners.
     - serious
     - I_LSB is a fraction of vgate across R_REF, a res_high_po matched to
       R1, so the step is a resistor ratio.
     - Trim testbench at every corner and sample prints the shift at codes
       +63 and -63 (``shift_63_mv``, ``shift_m63_mv``).
   * - R5
     - The op-amp has a second stable state with outputs and inputs at vdd.
     - serious
     - Always-on 40 uA pull-downs at each output, CMFB on the second stage.
     - Startup testbench (supply ramp and held-high start) at every corner.
       The mixer and trim testbenches fail a run whose IF common mode ends
       more than 30 mV from 0.6 V.
   * - R6
     - A step from a three-point parabola cannot see the binary carry of the
       DAC.
     - serious
     - The trim testbench takes the DC shift at all 127 codes in the same
       session and multiplies the largest adjacent step by the local slope.
       Unit sinks are W 1 L 20 for 0.7% current sigma.
     - Trim testbench; ``tests/test_trim.py`` pins the step search with a
       large step at the start, the carry and the end. The planted fault
       dac_msb_high (MSB units 5% wide in sheet and layout) is aimed at row
       dac_dnl of the single-run DAC testbench.
   * - R7
     - Edge cases of the trim search and unsigned reaches.
     - moderate
     - Candidates are in-range roots, the vertex in range and both ends.
       Reaches are signed and a curve that cannot move one way has span zero,
       which fails the testbench.
     - ``tests/test_trim.py``: root at code 66, roots at +-20 codes, equal
       points, vertex with no root, even-only curve.
   * - R8
     - CI time of about 100 CPU minutes.
     - moderate
     - Faults only on single-run rows.
     - Timed, and not met. On the first circuit a whole ``signoff run -j 2``
       took 2,091 s (35 minutes). On the revision before the model it took
       119.6 minutes of wall time and 236 CPU minutes on 2 cores. The trim
       testbench's step is now 15 ps, which cuts a sample by 30%, and the
       model testbench and the fault feedback_cap_doubled add about as much.
       ``.ci/run`` took 38.5 minutes on 8 cores and 230 CPU minutes, so a
       2-core machine would still need about two hours. The settling time
       cannot be cut, because the offset still settles at 200 ns (time
       constant about 300 ns). The README records the runs and each
       testbench's time at tt. Open.
   * - R9
     - The model's a3 fitted at -25 and -15 dBm measures clipping.
     - moderate
     - a3 from -35 and -30 dBm, with a separate soft clip.
     - The model testbench fits a3 from the 15 MHz harmonic at -35 and
       -30 dBm and v_clip from a separate run at -20 dBm, where the output
       peak is 0.61 of its linear value at tt. It prints the harmonic's
       slope between the two levels (3.2 dB a dB at tt) and the intercept
       that a1 and a3 predict beside the two-tone figure. The model's soft
       clip has a twelfth-order knee, so its own terms stay off the harmonic
       below clipping. ``tests/test_model.py`` checks the fits.
   * - C1
     - The op-amp's own roll-off narrows the IF bandwidth below 10 MHz, and
       no row reads it.
     - serious
     - The mixer testbench also measures the gain at 2 MHz and 10 MHz, and
       the project's row if_rolloff holds the fall to 3 dB.
     - Mixer testbench, row if_rolloff at every corner.
   * - C2
     - Gain and noise are never checked at the trim codes parts will use.
     - serious
     - The mixer and noise testbenches run codes -63, 0 and +63 at every
       corner, and every value is judged.
     - Mixer and noise testbenches.
   * - C3
     - A fit through -63, 0 and +63 is blind to the odd curvature of the half
       wiring.
     - serious
     - After the first fit the trim testbench refits on the side that holds
       the null (codes 0, +-32, +-63), chooses within that side, and takes the
       larger step of the two fits.
     - Trim testbench; testbench trim_4sigma (0.8 mV injected at one op-amp
       input, each way) and row trim_4sigma at every corner.
   * - C4
     - A DAC with no reach prints 1000 in every sample, so the spread of the
       ratio is zero and the row passes.
     - serious
     - A span of zero fails the trim testbench.
     - ``tests/test_trim.py`` (even curve, flat fit); row span_mean (mean
       plus and minus three sigma of before/span within 0.75, every
       corner).
   * - C5
     - The drawn core is never assembled, so the wires between its cells
       appear in no netlist.
     - serious
     - fm_rfcore is drawn as one Magic cell with the nets between its
       leaves, and every testbench that simulates the core uses its
       extracted netlist.
     - Configuration fm_rfcore (DRC, LVS, row gate_swing on the extracted
       core, planted layout fault r2_to_wrong_half); every row of the
       mixer's configuration.

3. Second round
===============

The table below lists the findings of the second round in the same form.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - Static one-phase states behind the RF coupling capacitors misread the
       running loop by tens of degrees either way, and the no-LO state had
       about 35 degrees.
     - serious
     - The running loop is measured in transient by ten-tone Tian injection
       with the LO on, the no-LO state by AC, and each margin row takes the
       lower of the two. The op-amp was redesigned for the no-LO state.
     - Loop testbench at every corner. The transient method was checked once
       against the AC analysis on the static state (``make loop-check``):
       0.002 dB and 0.005 degrees differential, 0.29 dB and 3.1 degrees
       common mode (design notes, section on testbench methods).
   * - R11
     - The half wiring's odd authority was 1.7 mV each way against 8 mV of
       before-trim sigma.
     - serious
     - RB of 10 kohm from each RF node to vss draws a bias current through
       the quad that the gate shift steers.
     - ``make characterise`` (reach each way, end steps, noise gain at four
       corners, roots in range over 8 samples at tt); rows offset, dac_span
       and span_mean at every corner.
   * - R12
     - The CMFB's DC loop gain of about 10 dB let the IF common mode move up
       to 36 mV over mismatch.
     - serious
     - An error-amplifier CMFB with its own compensation.
     - Loop testbench (dc_loop_cm_db, pm_cm, loop_op_cm); every transient
       testbench fails a run whose common mode ends more than 30 mV off.
   * - R13
     - The noise was referred through the static gain times 2/pi, which
       overstated the conversion gain.
     - serious
     - The noise testbench measures the conversion gain at 1 MHz with the LO
       running, at the same corner and code, and refers through it.
     - Noise testbench at every corner and code; ``tests/test_posts.py`` and
       ``tests/test_power_noise.py`` with known gains.
   * - R14
     - Slow transistors with low passives take about 2 dB from the end-code
       gain.
     - serious
     - Gain margin at the end codes from the bias current.
     - ``make crossings`` (ss_hot_rlow among three crossing corners),
       outside CI: 24.6 dB at the end codes there, every row met (design
       notes, section 7).
   * - R15
     - The held-high start never reached the all-high state.
     - moderate
     - vdd is at its full value from time zero, and the run prints the
       outputs at 1 ns; below vdd less 0.1 V the start-up figure is set to
       a failing value.
     - Startup testbench at every corner (held_1ns_v, cm_error_mv).
   * - R16
     - The steered share follows the switches' overdrive, so a fixed gate
       step spreads the reach by 2.0 over the corners.
     - serious
     - The LSB current is (vgate less the Vgs of a replica switch) over
       R_REF, which follows the quad's sensitivity.
     - ``make characterise`` at four corners; trim testbench (shift_63_mv,
       step_mv) and testbench trim_4sigma at every corner.
   * - R17
     - Sinking I_B through RF lowers the input pair near triode at ff_hot.
     - serious
     - Sinks kept for their gain, the op-amp's input pair and tail sized for
       the lowered inputs.
     - Rows pair_headroom and tail_headroom (loop testbench, every corner),
       and at the crossings by ``make crossings``, where the fast low-supply
       case first missed and led to wider op-amp loads.
   * - R18
     - The offset budget fails on its own figures at a noise gain of 36.
     - serious
     - Op-amp input offset sized against the measured noise gain.
     - ``make characterise`` (noise gain at four corners); row
       offset_before_sigma.
   * - R19
     - A fitted average slope reads an odd curve's end step 10% low.
     - moderate
     - The trim testbench measures the change between codes 62 and 63 and
       between -62 and -63 and reports the larger of those and the fitted
       step.
     - Trim testbench; ``tests/test_trim.py`` (bent curve, both orders).
   * - R20
     - The plan's CPU budget was short.
     - moderate
     - Budget corrected to 130 CPU minutes.
     - Whole-run time recorded in the README: 230 CPU minutes, so the
       corrected budget is exceeded (see R8). Open.

4. Third round
==============

The third round read the signed-off second revision and the plan's third
revision. The table below lists its findings in the same form. R26, R27
and R30 belong to the layout work that follows, and nothing covers them
yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R21
     - The trim testbench read each offset 200 ns after the start while the
       x nodes' common mode still settled through RF into 2 x 100 pF (0.35
       mV of error at tt and 1.39 mV at ss_cold at code +63).
     - serious
     - One 50 pF C_X across the op-amp inputs with R_X on each side. The
       residue it left (0.09 mV at tt) came from a 5 MHz ring of the loads'
       common-mode loop and from the gates' DC settling after the LO
       starts; CZ across RL damps the first, and R1 and R_REF halved speed
       up the second.
     - Rows trim_settling and trim_4sigma_settling (trim testbenches at every
       corner and sample); the 2 us check of ``make settle-check``,
       recorded in the design notes.
   * - R22
     - A quad with one switch on the wrong half gave 20.77 dB at tt, over
       the 20 dB row, so the planted fault was missed.
     - serious
     - Row gain_typical holds the gain at tt, at codes -63, 0 and +63, to
       the datasheet's minimum of 24 dB.
     - Planted fault quad_switch_to_wrong_half, aimed at gain_typical.
   * - R23
     - The trim DAC's sheet was written by a committed generator.
     - moderate
     - The sheet is drawn in xschem with one vector instance for each group
       of equal units; the generator is deleted.
     - ``make netlists`` (the same 104 devices) and the LVS of fm_rfcore.
   * - R24
     - The whole run took 38.6 minutes on 8 cores, and each extracted
       finger was one instance.
     - serious
     - fm_rfcore is simulated from its extraction with parallel fingers
       merged (m and mult, so the kit's mismatch term is kept), and the
       trim transients are fitted rather than waited out.
     - Whole-run time and the per-testbench times at tt in the README.
   * - R25
     - In-band IIP3 is -6.1 to -8.2 dBm on the model, and a floor sits
       under the transistor two-tone.
     - serious
     - The floor was numerical (reltol lost at reset, and the tones'
       settling in the product bins). Linear stand-ins found the switch
       quad dominant, its channels curved by the x nodes' common mode at
       the LO. A 5 pF shunt from each x node to vss holds it; three
       recorded attempts and the variants of the kept one are in the
       design notes, section 3.2. The model's a3 is fitted from
       transistor two-tone runs. The stretch row stays unmet with its
       best figure.
     - Two-tone testbench on transistors at tt (``make two-tone``), recorded
       against the model; model testbench at every corner, with the
       out-of-band figure beside the row; ``tests/test_two_tone.py`` and
       ``tests/test_model.py``.
   * - R26
     - Probes of device internals fail once fm_opamp is extracted.
     - serious
     - Later work.
     - None yet.
   * - R27
     - The macro's LVS would meet fm_core's ideal wire loads.
     - serious
     - Later work.
     - None yet.
   * - R28
     - A drift between two adjacent windows understates the residue by the
       time constant over the window.
     - serious
     - The trim testbench fits one exponential to 10 ns window means from
       100 ns and prints each reading's extrapolated residue.
     - Rows trim_settling and trim_4sigma_settling; ``tests/test_settle.py``
       (known exponentials, both signs, a ringing and a short record).
   * - R29
     - The DAC mirror's gate takes 3 to 5 us to recharge after power-down.
     - serious
     - In power-down both sign switches are opened by NOR gates, the
       mirror diodes are cut off and the mirror's gate is held from the
       ibias pin. The op-amp's load gate is held from the same pin, whose
       reference diode now has the loads' length and current density. The
       wake limit (1.5 us) is set from the mirror's remaining recovery.
     - Rows off_current_tt, off_current and wake on the power-down
       testbench at every corner; planted fault
       bias_branch_on_in_power_down; ``tests/test_wake.py``.
   * - R30
     - A drawn op-amp extracted finger by finger would double the run.
     - serious
     - Later work.
     - None yet.
