=============================
Fantail-Mixer: design review
=============================

1. Method
=========

The plan was read against the specification by reviewers who had no part in
it. Each fault below was worked through as a concrete case (headroom, range,
stability and start-up at the worst corner, the CPU time of the longest run)
and is kept here with its fix and the testbench or run that now covers it.
Where nothing covers a row yet, the table says so. The second part of the
table holds the cases of a later review of the same plan.

2. Findings
===========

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
       2: neither wiring reaches the op-amp offset.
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
     - Loop testbench, both static states, every corner, with its operating
       point's common mode held by row loop_op_cm. Its CMFB break needs the
       sense inputs outside the op-amp, which fm_opamp now has. The
       differential margin is still short (design notes, section 4). The
       open-loop AC of fm_opamp was run only as a scratch deck.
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
       large step at the start, the carry and the end. The planted MSB fault
       is not yet in, because row dac_step is not met on its own merit.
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
     - A whole ``signoff run -j 2`` took 2,091 s (35 minutes), recorded in the
       README.
   * - R9
     - The model's a3 fitted at -25 and -15 dBm measures clipping.
     - moderate
     - a3 from -35 and -30 dBm, with a separate soft clip.
     - None yet. The model is not built.
   * - C1
     - The op-amp's own roll-off narrows the IF bandwidth below 10 MHz, and
       no row reads it.
     - serious
     - The mixer testbench also measures the gain at 2 MHz and 10 MHz, and
       the project's row if_rolloff holds the fall to 3 dB. The circuit does
       not meet it at the slow corners yet.
     - Mixer testbench, row if_rolloff (design notes, section 5).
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
     - Trim testbench. The case with an injected 4 sigma offset is not built.
   * - C4
     - A DAC with no reach prints 1000 in every sample, so the spread of the
       ratio is zero and the row passes.
     - serious
     - A span of zero fails the trim testbench.
     - ``tests/test_trim.py`` (even curve, flat fit). The project check that
       the mean ratio plus four sigma stays under one is not built.
   * - C5
     - The drawn core is never assembled, so the wires between its cells
       appear in no netlist.
     - serious
     - None yet. Nothing is drawn in this revision.
     - None yet.
