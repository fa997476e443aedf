============================
Fantail-Mixer: design notes
============================

These notes keep the measurements that chose the design, and every design
failure met while building it, with its cause and fix. Figures name the run
that made them. All figures in this revision come from schematics (netlists
of the xschem leaves with estimated wire loads), never from an extracted
layout or from the model.

1. Circuit as built
===================

The mixer is a current-mode passive quad of four nfet_01v8 switches (W 100,
L 0.15, 20 fingers each) driven from the LO through 2 pF MIM capacitors and
biased at 1.2 V through res_high_po resistors. The quad feeds a fully
differential two-stage Miller op-amp whose feedback is RF 3 kohm, CF 5 pF and
an input capacitor C_X of 100 pF per side. The offset trim is a 6-bit plus
sign current DAC that sinks current from one half node of the gate bias
network, which lowers the two gates that feed x_p (M1, M2) or x_n (M3, M4).
Its step is 2 mV of gate shift per code, a resistor ratio of vgate.

The table below gives the leaves and their main sizes.

=============  =====================================================================
Cell           Contents
=============  =====================================================================
fm_quad        M1 to M4, nfet_01v8 W 100 L 0.15 nf 20, 25 ohm at the LO peak;
               bias sinks RB 10 kohm (2) from the RF nodes to vss
fm_lo_bias     C_LO 2 pF (4), R2 20 kohm (4), R1 16.6 kohm (2), R_REF four
               segments of the R1 size in series
fm_trim_dac    replica switch on R_REF, NMOS-input reference amplifier, 64:1
               mirror, 63 unit sinks W 1 L 20, bit and sign switches, sign
               inverter
fm_opamp       pfet_01v8_lvt input pair 3000 um2 a side, NMOS loads, NMOS common
               source second stage, 0.56 pF Miller capacitors, CMFB with 50 kohm
               sense, 40 uA always-on output pull-downs
fm_feedback    RF 3 kohm, CF 5 pF, C_X 100 pF, each side
=============  =====================================================================

2. Choice of gate wiring and step
=================================

The trim's authority was measured with ``make characterise`` at tt
(1.80 V, 27 C) on the schematic, at codes -63, -32, 0, +32 and +63, first on
the matched circuit with a 0.2 mV source in series with one op-amp input,
then with a 3 mV source in series with the gate of M1, then over 8 mismatch
samples (seeds 1 to 8). The DAC step was 2 mV of gate shift per code
(126.0 mV at code 63). Offsets are the mean differential IF over 20 LO
periods after 200 ns, in mV.

The table below gives the offsets and the least-squares slope.

=====  ===========  ====  ======  ======  ======  ======  ======  =======  =====
Wiring Case         Seed   -63     -32      0      +32     +63    mV/code  Roots
=====  ===========  ====  ======  ======  ======  ======  ======  =======  =====
half   0.2 mV amp   -      2.135   3.732   5.077   5.351   5.569   0.0269    0
half   3 mV gate    -     -1.733  -0.825  -0.016   0.788   1.696   0.0268    1
LO     0.2 mV amp   -      3.856   4.542   5.076   4.541   3.854   0.0000    0
LO     3 mV gate    -     -0.019  -0.019  -0.016  -0.019  -0.019   0.0000    0
half   mismatch     1     -0.643   0.474   1.427   2.075   2.801   0.0269    1
half   mismatch     2     -0.174   1.094   2.230   2.847   3.437   0.0284    1
half   mismatch     3     -9.870 -10.535 -10.902  -8.780  -6.243   0.0285    0
half   mismatch     4      1.186   2.709   4.088   4.477   4.718   0.0280    0
half   mismatch     5    -12.612 -13.847 -14.642 -12.105  -9.017   0.0283    0
half   mismatch     6      2.474   4.084   5.449   5.682   5.830   0.0263    0
half   mismatch     7     -7.708  -7.899  -7.926  -6.243  -4.239   0.0272    0
half   mismatch     8      4.494   6.424   8.027   7.990   7.835   0.0261    0
LO     mismatch     1..8   symmetric about code 0 in every sample   0.0000    0
=====  ===========  ====  ======  ======  ======  ======  ======  =======  =====

The figure below plots the same runs (``make plots``, from the results of
``make characterise``, schematic).

.. image:: figures/trim_authority.png

The results are these:

* Neither wiring reaches the op-amp's offset. The before-trim spread over the
  8 samples is 8.0 mV (sigma), while the half wiring moves the offset by
  about 1.7 mV each way at full scale, and the LO wiring not at all in odd
  part. Only 2 of 8 samples have a root in range with the half wiring, and 0
  of 8 with the LO wiring.
* The half wiring's slope, 0.027 mV per code (0.013 mV per mV of gate shift),
  is the same in the matched circuit and in every sample. It comes from the
  LO leakage at the RF nodes, rectified by a quad whose two halves are driven
  unequally, and not from mismatch. A 3 mV gate offset alone gives 0.02 mV.
* The op-amp's offset reaches the output with a gain of 25 (0.2 mV gives
  5.08 mV), and a gate shift changes it only evenly: it falls 24% at 126 mV
  of shift in either wiring, because the weakened switches raise the source
  impedance that the op-amp sees.
* The LO wiring keeps the quad symmetric, so its curve is even in every
  sample and its span is zero.

The half wiring is therefore kept, as the only wiring with any odd
authority. The step was chosen from the gain cost of a large shift rather
than from the slope: at 5 mV a code the mixer testbench at tt gave 25.7 dB at
code 0, 24.7 dB at code 16, 22.6 dB at code 32 and 18.2 dB at code 48 (8.3 dB
at code 63), so that DAC range cost the gain row. At 2 mV a code the gain at
codes +-63 is 22.5 dB against 24.6 dB at code 0, and the output step is
0.054 mV, far inside the 1 mV limit. The rows offset and dac_span stay unmet
with this result and are listed in the pending file.

3. Design failures
==================

Each entry gives what failed, its cause and the fix.

PMOS tail out of headroom
  With pfet_01v8 input devices the tail sat at 1.64 V or more, leaving under
  70 mV for the tail source at 1.71 V, and at ss_cold the op-amp drew 133 uA.
  The cause is the threshold of long pfet_01v8 devices (about 1.0 V at
  L 1 um), not the 0.7 V the plan assumed. The input pair and the CMFB pair
  are pfet_01v8_lvt, and the tail now sits at 1.34 V at ss_cold.

Input pair near triode at ff_hot
  The first-stage output sat at 0.82 V and the pair had 0.14 V across it.
  Wider loads lowered that node to 0.72 V.

CMFB margin of 42 degrees
  The sense node pole (25 kohm against the CMFB gate capacitance, about
  28 MHz) cost the margin. Bypass capacitors of 0.4 pF across the sense
  resistors cancel it.

CMFB loop not broken by the loop testbench
  With the sense resistors inside fm_opamp, a break at the op-amp outputs
  left the CMFB loop closed and the common-mode loop gain read zero. The sense
  inputs are now pins, tied to the outputs in fm_core and on the load side of
  the probe in the loop testbench.

Differential loop margin of 8 degrees with the real quad
  The op-amp was first tested on a fixture with 65 ohm to a DC source at each
  input. The real quad reaches the source only through the RF coupling
  capacitors, so the input is capacitive and the loop gain at DC is that of
  the op-amp. With CF of 1 pF the feedback zero sat above the crossover.
  CF is now 5 pF and C_X 100 pF, which gives 38 degrees at tt (loop
  testbench). The row is still short, see section 4.

Gain lost at large gate shifts
  At 5 mV a code the lowered half of the quad hardly conducts at code 63 and
  the gain fell to 8.3 dB at tt. The step is now 2 mV a code.

Floating rref_b
  xschem drops one of two ports that are joined by a label, so R_REF's lower
  end was left open. An always-on NMOS strap ties it to vss, and the divider
  returns to the same node so the strap's drop is common to both.

DNL at the 31 to 32 step
  Equal bit switches left the MSB node 70 mV lower than the others, a fixed
  DNL of -0.046 LSB. The switch width now follows the bit weight.

Step spread from the reference OTA
  With small devices its offset sigma was 3.8 mV, 1.3% of the step. A larger
  input pair and loads brought it to 2.3 mV. At 2 mV a code the reference is
  0.12 V, so the OTA offset spreads the step by about 2% a part.

Unit sinks at L 30
  The nfet_01v8 model has no size bin there. The units are L 20.

Common-mode error over mismatch
  The characterisation runs showed the IF common mode up to 33.7 mV from
  0.6 V in one of 8 samples, beyond the 30 mV that every transient testbench
  allows. The CMFB's loop gain at DC is only about 10 dB, so the offset of
  its pair and the first stage reaches the output nearly unreduced. The
  error grows with the gate shift: in ss_hot sample 7 of the sign-off run it
  is 15.1 mV at code 0 and 35.8 mV at code -63. Halving the CMFB
  degeneration (a scratch run of that sample at code 0) only took it to
  13.2 mV, so the loop's gain is lost elsewhere, most likely in its small
  mirrors. Not fixed in this revision.

Op-amp offset above its budget
  The before-trim spread (8 mV sigma at tt over the characterisation's
  samples, up to 15 mV in the sign-off samples) with a gain of 25 from the
  op-amp input points to about 0.3 mV of input offset sigma, twice the
  0.15 mV budget. The NMOS loads (W 64 L 2) and the lvt pair, whose matching
  coefficient was not checked against the 5.9 mV um of pfet_01v8, are the
  likely sources. Not fixed in this revision.

Loop margins from a lost operating point
  While sizing the op-amp, variants with a larger second stage showed good
  margins with the CMFB out of range and the outputs near 0.5 V. The loop
  testbench now prints ``op_cm_error_mv`` for both static states, and row
  loop_op_cm holds it to 30 mV.

Loop testbench vectors
  ngspice keeps each analysis in its own plot, so quantities from four AC
  runs could not be combined by name. The loop testbench keeps the plot name
  of each run and reads its vectors from there.

4. Rows not met
===============

Each unmet row is listed in the pending file with its figure. The attempts
so far are below.

pm_dm (at least 55 degrees)
  Attempt 1, CF 5 pF and C_X 100 pF (from CF 1 pF and C_X 10 pF, which gave
  8 degrees): 37.6 degrees at tt and 33.4 degrees at ff_hot in the full run,
  crossover near 21 MHz.

  Attempt 2, op-amp sizing on the loop testbench at tt and ff_hot (scratch
  runs of the testbench's own deck with edited netlists): M6 and M7 at L 0.5
  gave 41.1 and 34.6 degrees, Miller capacitors of 1 pF gave 40.3 and 34.7,
  the input pair at L 4 gave 29.6 and 21.5, and a 500 uA tail lost the
  operating point.

  Analysis: with the RF side AC-coupled the feedback factor has a pole at
  1/(2 pi RF (C_X + CF)), about 0.5 MHz, and a zero at 1/(2 pi RF CF),
  10.6 MHz, and the zero also sets the IF bandwidth, so it cannot move down.
  The margin is then roughly atan(fc/10.6 MHz) less the op-amp's own lag at
  the crossover fc, and fc is the op-amp's GBW times CF/(CF + C_in), about
  0.043. Reaching 55 degrees needs fc near 30 MHz, so a GBW near 740 MHz with
  the second pole above 100 MHz into about 7 pF. The present op-amp has
  about 540 MHz and a second pole near 40 MHz, set by 2 to 2.5 pF on the
  first-stage output (the input pair's drains and the gate of M6).

  Attempt 3, a re-sized op-amp in scratch runs of the loop testbench's deck
  at all four corners: tail 550 uA, loads W 100, M6 and M7 at W 128 L 0.5
  (about 750 uA a side), M8 and M9 at W 220, Miller capacitors of 2 pF and
  C_X of 40 pF. The differential margin rose to 47 to 59 degrees (47 at
  ff_hot), but the CMFB margin fell to 39 degrees at ss_cold, the supply
  current rose to 2.3 mA, and the output common mode moved by 30 mV for a
  5% change in the CMFB mirror ratio. Not adopted: it trades one failed row
  for another. Earlier steps of this attempt looked better (52 degrees at
  every corner) only because the CMFB had lost its operating point, with the
  outputs near 0.5 V, which the loop testbench did not check. The loop
  testbench now prints its operating point's common-mode error, and the
  project's row loop_op_cm holds it to 30 mV. The next step is a CMFB with
  more gain and its own compensation, so that the second stage can take the
  current that the differential loop needs.

noise (at most 12 nV/rtHz)
  Attempt 1, the first op-amp: 10.2 to 14.0 nV/rtHz over corners and codes,
  13.96 at ff_hot. The op-amp alone gives 7.3 nV/rtHz at tt, 79% of it from
  the NMOS loads, and the referral to the input multiplies it by about 1.6.

  Attempt 2, scratch runs of the noise testbench's deck at tt and ff_hot,
  code 0: loads at L 3 (W 96) gave 10.7 and 12.4 nV/rtHz but cost the CMFB
  margin (54 degrees at tt, and 39 degrees at ss_cold in the op-amp's own
  fixture). Loads of half the width with M6 at W 100 gave 11.8 nV/rtHz at tt
  and lost the operating point at ff_hot.

offset, dac_span
  The DAC cannot reach the before-trim spread (section 2). In the full run
  the trim moved the offset by about 2.5 to 5.6 mV at code +-63, more than
  the characterisation's odd part alone, because the even fall of the op-amp
  term helps on the side that the search picks. Between 3 and 4 of 8 samples
  end inside +-3 mV at each corner.

if_rolloff (project row, at most 3 dB)
  Attempt 1, the first op-amp with CF 5 pF: 4.12 dB at ss_hot (section 5).

5. IF bandwidth
===============

The gain rows read 5 MHz alone, so the mixer testbench also runs code 0 with
the IF at 2 MHz (one period after 100 ns) and at 10 MHz (two periods), and
prints the fall between them as ``if_rolloff_db``. The project's own row
if_rolloff holds it to 3 dB, which keeps the IF band at 10 MHz. The table
below gives the figures of ``signoff sim signoff/fantail.toml mixer`` at each
corner, on the schematic.

=======  ===========  ============  ==========
Corner   2 MHz (dB)   10 MHz (dB)   Fall (dB)
=======  ===========  ============  ==========
tt       25.43        22.62         2.81
ss_cold  25.50        21.88         3.62
ss_hot   25.69        21.57         4.12
ff_hot   23.99        22.16         1.83
=======  ===========  ============  ==========

The falls agree with those of the full ``signoff run`` to the last digit
printed. The band is short at both slow corners. The cause is the same as
the loop margin's: the RF-CF pole at 10.6 MHz and the op-amp's
gain-bandwidth of about 540 MHz against a noise gain near 47 each take part
of the 3 dB.

6. Steered bias current and tracking trim reference
===================================================

A DC bias current I_B flows through the quad, and the gate shift steers it
between x_p and x_n by the conductance ratio of the two halves, so the output
moves by about RF x I_B x (delta g / g). RB of 10 kohm (res_high_po W 1.41
L 42.2) from each RF node to vss sinks about 44 uA a node at tt, drawn
through the switches from x and through RF from the outputs. The op-amp
inputs then sit at 0.44 V at every corner, because I_B x RF is a resistor
ratio times the x level. Sinks were kept rather than sources from vgate or
PMOS sources into x, because the lowered channel raises the switches'
overdrive and so the gain at the slow corners (26.0 dB at ss_cold at the end
codes, against 21.2 dB in the first revision with no I_B). The cost is
headroom for the op-amp's input pair at ff_hot (section 6.1).

The gate step follows the switches' overdrive. R_REF (four segments of the
R1 size) runs from rref_a, which the reference amplifier holds at vgate,
down to a replica switch MREP (nfet_01v8 W 20 L 0.15, four fingers of 5 um,
diode connected to vss). The reference current is therefore
(vgate - Vgs of MREP) / (4 R1), and the gate shift per code is that voltage
over 256, which is 2.48 mV at tt. The reference amplifier has an NMOS input
pair (its inputs sit at 1.2 V) with pfet_01v8_lvt loads and mirror devices,
so rref_a stays at vgate with vdd at 1.71 V. CC of 1.8 pF on its output is
needed, since the loop rings without it.

The replica's current density was chosen from the quad's own spread. The
reach per mV of gate shift of the first circuit with 20 kohm sinks, corrected
for the op-amp's finite gain in place, was 0.199 at tt, 0.243 at ss_cold,
0.207 at ss_hot and 0.176 at ff_hot. Over the corners, vgate less the replica's
Vgs at 0.2 to 1 uA/um follows the inverse of that figure to within 5 to 7%.

6.1 Characterisation
--------------------

The figures below come from ``python3 benches/characterise.py --jobs 2``
(the ``characterise`` target), on the schematic, with the locked corners of
the sign-off configuration. They took 13.0 CPU minutes and 6.6 minutes of
wall time. Offsets are the mean differential IF over 20 LO periods after
200 ns, with the LO running and no RF input, and the noise gain is the
output change for a 0.2 mV source in series with one op-amp input at code 0.
The operating-point figures are taken at code 0 with the LO off.

The table below gives the matched circuit at each corner.

=======  ========  =======  =======  ========  =====  =======  =======  =====  ======
Corner   Shift 63  Reach +  Reach -  End step  Noise  Op-amp   Pair     x      IF CM
         (mV)      (mV)     (mV)     (mV)      gain   DC gain  (V)      (V)    (mV)
=======  ========  =======  =======  ========  =====  =======  =======  =====  ======
tt       156.1     -41.80   41.80    0.789     36.4   340      0.114    0.440  -30.3
ss_cold  135.6     -43.81   43.81    0.831     38.8   915      0.299    0.436  -38.2
ss_hot   159.8     -43.19   43.18    0.827     37.7   270      0.090    0.446  -21.6
ff_hot   172.4     -15.78   15.78    0.333     12.1   17       -0.052   0.437  -33.0
=======  ========  =======  =======  ========  =====  =======  =======  =====  ======

Pair is the input pair's source-drain voltage over saturation. The tail
keeps 0.374 V or more at every corner. At tt, ss_cold and ss_hot the reach
spreads by 1.048, against 1.97 for the first circuit with 20 kohm sinks and
a resistor-ratio step. At ff_hot the present op-amp's input pair is in
triode with the inputs at 0.44 V, its DC gain in place falls to 17, and the
reach and the noise gain collapse with it. Over all four corners the spread
is therefore 2.78. The op-amp must keep its pair 0.1 V over saturation with
its inputs at 0.437 V at ff_hot for the trim to reach 40 mV there.

The table below gives eight mismatch samples at tt (seeds 1 to 8), with the
offsets in mV at codes -63, 0 and +63.

====  =======  =======  =======  =====  ========  =====  ======
Seed  -63      0        +63      Roots  Shift 63  DNL    IF CM
                                        (mV)      (LSB)  (mV)
====  =======  =======  =======  =====  ========  =====  ======
1     35.948   1.497    -33.196  1      155.54    0.038  -70.8
2     40.162   -6.426   -50.277  1      159.83    0.065  -19.6
3     25.476   -21.997  -62.662  1      157.42    0.048  -20.3
4     50.514   6.134    -40.138  1      158.19    0.072  -15.7
5     23.918   -22.904  -62.214  1      154.11    0.063  -21.5
6     41.819   2.191    -38.839  1      158.25    0.027  -41.9
7     51.981   9.591    -35.954  1      154.25    0.210  -16.8
8     50.124   8.649    -35.300  1      156.26    0.209  -26.3
====  =======  =======  =======  =====  ========  =====  ======

Every sample has a root in range. The before-trim offset has a mean of
-2.91 mV and a sigma of 13.06 mV (eight samples), against the 7 mV of the
offset budget, because the noise gain rose from 25 to 36 with I_B flowing
and the op-amp's input offset is about 0.35 mV sigma. The mismatch samples
were run at tt only.

6.2 Conversion gain at the end codes
------------------------------------

The table below gives the mixer testbench's gain (``signoff sim
signoff/fantail.toml mixer --corner CORNER``) with the 10 kohm sinks. The
runs at tt, ss_cold and ff_hot were stopped by the 30 mV common-mode check,
so their gains were read from the same waveforms with the testbench's own
measurement and are not sign-off figures.

=======  ========  ========  ========  ======
Corner   -63 (dB)  0 (dB)    +63 (dB)  IF CM
                                       (mV)
=======  ========  ========  ========  ======
tt       25.34     25.93     25.31     -30.8
ss_cold  26.06     26.85     26.01     -38.3
ss_hot   24.95     25.50     24.86     -22.8
ff_hot   16.29     15.86     16.26     -32.0
=======  ========  ========  ========  ======

At ff_hot the gain falls 5.4 dB from the 21.7 dB that the first circuit
with 20 kohm sinks gave at its end codes, for the same cause as the reach.

6.3 Design failures
-------------------

Each entry gives what failed, its cause and the fix.

Reference amplifier pinned low
  With W 2 L 8 pfet_01v8 loads and a 3.6 uA tail the loads could not carry
  half the tail below 1.4 V of source-gate voltage, both input devices fell
  into triode and rref_a sat at 1.66 V. The loads are pfet_01v8_lvt W 8 L 2.

rref_a short of vgate at ss_cold
  The mirror devices at pfet_01v8 W 4 L 4 needed more source-gate voltage
  than the amplifier's output could give at 1.71 V and -40 C, so rref_a sat
  22 mV above vgate. They are pfet_01v8_lvt W 16 L 4.

Reference loop oscillation
  With no compensation, rref_a swung between 1.05 and 1.37 V at tt after a
  supply ramp. CC of 1.8 pF on the amplifier output settles it at tt,
  ss_cold and ff_hot.

Tail device outside the model bins
  An nfet_01v8 W 0.42 L 20 tail stopped ngspice at ss_cold on a parameter
  check. The tail is W 1 L 20, the size of the unit sinks.

6.4 Targets not met
-------------------

Reach at ff_hot
  15.78 mV each way against 40 mV, with the present op-amp, whose input pair
  is in triode there. The quad's own spread (1.048 over the other three
  corners) leaves about 40 mV at ff_hot once the op-amp keeps its gain.

Conversion gain at ff_hot
  16.3 dB at the end codes against 20 dB, for the same cause.

IF common mode
  -30.3 to -38.2 mV at three corners on the matched circuit and -70.8 mV in
  one mismatch sample at tt, against 30 mV, from the present CMFB.

Before-trim sigma
  13.06 mV at tt against the 7 mV of the offset budget.

7. Revision with the steered bias current and the drawn core
=============================================================

Op-amp and feedback network
===========================

The op-amp keeps the first revision's topology, a PMOS input pair into NMOS
loads with a resistive first-stage common-mode sense, then NMOS
common-source second stages with Miller compensation. It was resized for
the inputs at 0.44 V that the bias sinks give, for the no-LO state that sets
the differential margin, and for a CMFB with real loop gain. The table below
gives the main devices and the reason for each size.

=============  ==================================  ================================================
Device         Size                                Reason
=============  ==================================  ================================================
MT             pfet_01v8 W 720 L 1                 900 uA tail with Vdsat under 0.2 V for ss_cold
M1A to M2B     pfet_01v8_lvt W 2400 L 1.5, 2 a     7200 um2 a side for 0.18 mV of pair offset;
               side, bulk at vdd                   L 1.5 keeps the pair fast; bulk at vdd raises
                                                   Vt for headroom at ff_hot
M3, M4         nfet_01v8 W 480 L 8                 long, strongly inverted loads, 0.04 mV
M6, M7         nfet_01v8 W 70 L 0.5                about 490 uA and 5.5 mS for the second pole
M8, M9         pfet_01v8 W 100 L 0.5               CMFB-driven current sources
CC1, CC2       MIM 18 x 18 um, 0.65 pF             gain-bandwidth against the no-LO margin
M10, M11       nfet_01v8 W 4 L 2                   10 uA always-on pull-downs for the all-high state
MC1, MC2       pfet_01v8_lvt W 40 L 2, bulk at vdd CMFB error amplifier, saturated at ff_hot
MC3, MC4       nfet_01v8 W 4 L 4                   mirror load, high-impedance output on pgate
CM1, CM2       MIM 12 x 12 um, 0.3 pF              Miller compensation of the CMFB, pgate to out
RS, CS         50 kohm, 1 pF                       output common-mode sense, sense pole cancelled
CF             MIM 41.5 x 41.5 um, 3.5 pF          RF-CF pole at 15.3 MHz, 12.1 MHz with R and C high
C_X, R_X       100 pF in series with 47 ohm        quiet inputs at the LO; R_X keeps the input
                                                   resistive above about 3 MHz with no LO
=============  ==================================  ================================================

R_X is the change that moved the no-LO margin from about 35 to over 60
degrees. It sits on the ground side of C_X, because between x and C_X the
uncharged midpoint discharged x in the held-high start. The input-referred
offset sigma is 0.153 mV at tt, ss_cold and ff_hot, from 16 fixed-seed
draws (seeds 1 to 16) of the op-amp alone in unity feedback with its inputs
at 0.52 V. The kit's matching constants (10.89 mV um for pfet_01v8_lvt and
3.356 mV um for nfet_01v8) predict 0.185 mV, of which the loads give a
fifth. The CMFB's DC loop gain, from a scratch copy of the loop testbench
swept from 1 Hz, is 64.5 to 69.4 dB over the four corners.

The op-amp was designed on the schematic with the first 20 kohm sinks and
checked with 12 and 25 kohm in scratch runs. Its failures during design are
listed under design failures below.

Drawn core
==========

fm_rfcore places fm_quad, fm_lo_bias and fm_trim_dac and draws the nets
between them, from four Magic Tcl scripts under layout/ that use the kit's
device generators. The quad is a common-centroid array of finger pairs
(pattern 1 3 2 4 4 2 3 1, repeated) with dummies at both ends and a guard
ring, and its gate tracks are grouped by LO phase. The four LO capacitors
are each four 16 by 16 um units, because the generator stops at 30 um, and
a metal 2 shield under each capacitor column is tied to its LO input. The
DAC's 17 mirror inputs and 63 unit sinks form one two-column array with a
dummy at each end, the bits spread along it by error diffusion. The cell is
133.7 by 303.8 um (40,628 um2) and its extracted wiring is 2306 fF.

The LO coupling onto each RF node from its two gates balances within 2 aF
in the extracted core (rf_p 2.071 against 2.073 fF), and the x nodes within
8 aF.

The figure below shows the drawn core (``make layout-plot``, from the built
layout).

.. image:: figures/fm_rfcore_layout.png

Testbench methods
=================

The loop testbench breaks both loops at the op-amp outputs by Tian's double
injection. The running loop (LO at 0.5 V peak through 50 ohm) is measured in
transient: tones of 1 mV and 1 uA a side at 5, 10, 15, 20, 25, 30, 40, 50, 70
and 100 MHz are injected together, each phasor is read over 100 to 300 ns,
which holds a whole number of periods of every tone and 300 LO periods, and
the return ratio is formed tone by tone. The no-LO state is an AC analysis.
Each margin row takes the lower margin of the two conditions, and the
testbench also prints the common mode of every transient.

The transient method was checked against the AC analysis on the static
no-LO state (``make loop-check``, which runs the same deck with the LO
amplitude at zero, at tt on the schematic). The table below gives the largest
difference over the ten tones and the two margins.

===========  ==============  ===============  ==================  ===========
Loop         Gain error      Phase error      Margin, transient   Margin, AC
===========  ==============  ===============  ==================  ===========
differential 0.002 dB        0.005 deg        42.69 deg           42.85 deg
common mode  0.289 dB        3.12 deg         68.75 deg           65.98 deg
===========  ==============  ===============  ==================  ===========

Both agree within the 1 dB and 5 degrees required of the method, so the
transient figures of the running loop are trusted. The circuit was the first
op-amp with 20 kohm bias sinks.

The noise testbench holds one phase of the quad on for ``.noise`` and refers
the output noise through the conversion gain at 1 MHz, measured in the same
testbench with the LO running, the gates released and the same code, over
one IF period after 100 ns. With the first op-amp and 20 kohm sinks at tt the
running gain was 26.35 to 27.25 dB over codes -63 to +63, against 27.5 to
28.0 dB from the static gain times 2/pi, so the old referral understated the
noise by about 1 dB.

The trim testbench also measures the offset at codes 62 and -62, and step_mv
is the larger of the fitted adjacent step and the two measured end steps.
The four-sigma case (testbench trim_4sigma) injects 0.8 mV, four times the
budget's op-amp offset sigma, in series with one op-amp input of the matched
circuit, each way, and trims it as a part. The DAC testbench takes the DC
shift at every code and prints its largest DNL, so a DAC fault is caught on
one short run a corner.

Testbench failures
==================

Each entry gives what failed, its cause and the fix.

Noise transient many times too slow
  With 1 F blocking capacitors between the source and the RF nodes, the
  running-gain transient at code -63 rejected about 6% of its time points
  and took three times as long as with 1 uF (60 ns scratch runs at tt,
  16.5 s against 5.4 s). The capacitors are 1 uF, 0.16 ohm at 1 MHz.

Tone list not written
  wrdata refuses a vector with no scale while wr_singlescale is set, and
  any ngspice error voids the run. The conditions that a deck passes to its
  post-processing are written with an index vector as their scale.

Deck margins not judged
  With a post-processing script, a figure that the deck prints and the
  script prints again under the same name is judged on the script's value
  alone. The no-LO margins are therefore formed in the script from the AC
  analysis, with the same crossing method as the tones, and the deck prints
  its own measured margins as ac_pm_dm_deg and ac_pm_cm_deg.

Design failures of this revision
================================

Slow large input pair
  A pair of W 1800 L 4 a side at 450 uA gave 31 to 37 degrees with no LO.
  Its fT was about 11 MHz, and its drain transcapacitance (3.25 pF against
  1.35 mS a device) put a right-half-plane zero near 66 MHz. The tail is
  900 uA and the pair L 1.5 at the same area.

Input pair in triode at ff_hot
  With the inputs at 0.44 V the pair sat 0.047 V inside triode with its
  bulk at the tail, which cut the op-amp's DC gain in place to 17 and the
  trim's reach at ff_hot to 15.8 mV. The pair's bulk is at vdd, which
  raises Vt, and wider loads lower the first-stage output, for 0.12 V over
  saturation in the whole mixer at ff_hot.

Lost operating point with short loads
  Loads of W 20 L 8 left d1 at 1.39 V and the op-amp drew 8.5 mA. The loads
  are W 480 L 8.

CMFB unstable
  A capacitor from pgate to vdd gave -28 degrees and large Miller
  capacitors 5 degrees, the rest being set by the sense pole. CS of 1 pF
  across the sense resistors and CM of 0.3 pF from pgate to the outputs
  give 63 to 65 degrees.

CMFB error at ff_hot
  8.8 mV, because MC2 sat near triode. The CMFB pair's bulk is at vdd,
  for 1.8 mV.

IF band lost to damping
  R_X with a large Miller capacitor raised the no-LO margin to 63 to 80
  degrees but the IF fall reached 5.6 to 7.4 dB, from the low
  gain-bandwidth and R_X damping the C_X peaking. R_X is 47 ohm and the
  Miller capacitors 0.65 pF.

IF fall at ss_hot
  3.30 dB with CF of 4 pF. CF is 3.5 pF, for 2.63 dB in the op-amp's own
  runs.

Held-high start lost through R_X
  With R_X between x and C_X the uncharged midpoint discharged x, and the
  outputs read 1.655 V at 1 ns at tt. R_X is on the ground side of C_X.

No-LO margin at the slow crossing
  50.9 degrees at ss, 85 C with resistors and capacitors low, with R_X of
  37 ohm and CF of 3.6 pF. R_X of 47 ohm and CF of 3.5 pF give 55.4 degrees
  there.

Gate swing of the drawn core
  The first drawing gave 0.4476 V at tt and 0.4412 V at ff_hot against
  0.45 V, because each gate carried about 30 fF to ground, mostly the MIM
  bottom plate, and about 24 fF to gates of the opposite phase. Grouping the
  gate tracks by phase, reordering the fingers and the capacitor columns
  gave 0.4491 V at ff_hot. A metal 2 shield under each capacitor column,
  tied to its LO input, moves about 15 fF a gate from ground to the LO and
  gives 0.452 V at ff_hot. It adds about 110 fF of LO-to-gate coupling,
  about 5% of C_LO.

Latch-up rules in the DAC
  LU.2 and LU.3 (15 and 84 hits) with taps only at the row ends. Tap
  strips run under and over the device rows and beside each unit column.

DAC ports shorted in LVS
  A pfet drain stub and an nfet gate stub fell in one column and joined
  trim3 to vdd. The nfet row slides in 0.1 um steps, at most 300 of them,
  until no stub shares a column.

Replica switch drawn at the earlier size
  The sheet's replica went from three fingers to four after the DAC
  script was written, and LVS of the core failed on MREP (W 20 against
  W 15). The script draws four fingers. Note that ``signoff sim`` still
  simulates an extracted core that does not match its sheet, so the core's
  own configuration must pass before the whole mixer's figures count.

Characterisation lost the kit's binning
  The characterisation's own ngspice runs stopped with 'could not find a
  valid modelname' on the new input pair (25 um fingers), while the
  sign-off runs of the same netlist passed. The kit's models bin
  multi-finger devices in ngspice's hsa compatibility mode, which the
  sign-off decks start in. The characterisation now starts its runs with
  the same mode.

End step too close to its limit
  With the final op-amp the characterisation gave 0.975 mV of end step at
  ss_cold against 1 mV, with 44.6 mV of reach at tt. The reach and the step
  both scale with the gate step, and the pair of targets holds for a scale
  of 0.90 to 1.03, so the mirror's input has 17 units in place of 16
  (x 0.941). A replica of three fingers in place of four moved the shift
  only 2% and was not kept.

Quad fault no longer seen
  The planted quad fault changed only the fm_quad sheet, which the whole
  mixer no longer simulates once the core is extracted. Both planted
  circuit faults now change the sheet and the layout script alike, so the
  core still matches and only the simulated figure catches them.

dac_step attempts
=================

Attempt 1, mirror of 16 units (2.48 mV a code at tt): 0.975 mV end step at ss_cold on the matched schematic (make characterise). Attempt 2, 17 units (2.27 mV a code): 0.886 mV matched, but 0.873 to 1.073 mV over the 32 mismatch runs of signoff run, 5 over 1 mV. Attempt 3, 20 units, is drawn and passes LVS in a branch but was not run in full, so it is not in this revision.
