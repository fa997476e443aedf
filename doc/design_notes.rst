============================
Fantail-Mixer: design notes
============================

These notes keep the measurements that chose the design, and every design
failure met while building it, with its cause and fix. Each figure names the
run that made it and its source: the schematic (netlists of the xschem
leaves with estimated wire loads), the extracted core (fm_rfcore from its
layout, with the op-amp and feedback network as schematics), or the model.

1. Circuit as built
===================

The mixer is a current-mode passive quad of four nfet_01v8 switches driven
from the LO through 2 pF MIM capacitors and biased at vgate (1.2 V) through
res_high_po resistors. A DC bias current flows through the quad into two
sinks at the RF nodes, and the trim steers it between the two halves by
lowering the gates of one half, so the output offset moves with the code.
The quad feeds a fully differential two-stage Miller op-amp with RF 3 kohm,
CF 2.2 pF and an input capacitor C_X of 50 pF across its inputs. The DAC sinks a
current from one half node of the gate bias network (hp or hn), and its LSB
current follows the overdrive of a replica switch.

The table below gives the leaves and their main sizes.

=============  =====================================================================
Cell           Contents
=============  =====================================================================
fm_quad        M1 to M4, nfet_01v8 W 100 L 0.15 nf 20, 25 ohm at the LO peak;
               RB 10 kohm (res_high_po W 1.41 L 42.2) from each RF node to vss
fm_lo_bias     C_LO 2 pF (4), R2 20 kohm W 0.69 L 41.1 (4), R1 8.3 kohm W 1.41
               L 35.5 (2), R_REF four segments of the R1 size in series
fm_trim_dac    replica switch MREP (nfet_01v8 W 20 L 0.15 nf 4) under R_REF,
               NMOS-input reference amplifier, mirror of 19 unit inputs to 63
               unit sinks (W 1 L 20), bit and sign switches, sign inverter
fm_opamp       pfet_01v8_lvt input pair 7200 um2 a side, 900 uA tail, NMOS loads
               W 750 L 8 with 0.5 pF across each RL, NMOS common-source second
               stage, 0.51 pF Miller capacitors with 6 kohm in series,
               error-amplifier CMFB, 10 uA output pull-downs
fm_feedback    RF 3 kohm and CF 2.2 pF each side, C_X 50 pF across the inputs with
               R_X 47 ohm on each side
fm_rfcore      fm_quad, fm_lo_bias and fm_trim_dac drawn as one cell (section 4)
=============  =====================================================================

Every leaf sheet is drawn with wires and has each stage in a titled box, and
carries its operating point at tt with the LO off (code 0, and code +63 where
marked), written on the nets. The op-amp sheet also gives the source-drain
voltage over saturation of its input pair and tail. The figures come from
``make schematic-op``, an operating point of the whole mixer on the schematic
netlists. The trim DAC sheet is drawn by hand, with one bus-indexed instance
for each group of equal units. The five redrawn sheets netlist to the same
device lines and port order as the sheets they replaced. The pictures below
come from ``make schematic-plots``, from the schematic.

.. image:: figures/fm_quad.png
.. image:: figures/fm_lo_bias.png
.. image:: figures/fm_trim_dac.png
.. image:: figures/fm_opamp.png
.. image:: figures/fm_feedback.png

2. Offset trim
==============

2.1 Steered bias current
------------------------

A DC bias current I_B flows through the quad, and the gate shift steers it
between x_p and x_n by the conductance ratio of the two halves, so the output
moves by about RF x I_B x (delta g / g). RB of 10 kohm from each RF node to
vss sinks about 44 uA a node at tt, drawn through the switches from x and
through RF from the outputs. The op-amp inputs then sit at 0.44 V at every
corner, because I_B x RF is a resistor ratio times the x level. Sinks were
kept rather than sources from vgate or PMOS sources into x, because the
lowered channel raises the switches' overdrive and so the gain at the slow
corners (26.0 dB at ss_cold at the end codes, against 21.2 dB in the first
revision with no I_B). The cost is headroom for the op-amp's input pair at
ff_hot, which rows pair_headroom and tail_headroom hold.

2.2 Tracking reference
----------------------

The steered share follows the switches' overdrive at the LO crossing, so a
fixed gate step spreads the reach over the corners. The first circuit with
20 kohm sinks and a resistor-ratio step reached 0.199 mV of offset per mV of
gate shift at tt, 0.243 at ss_cold, 0.207 at ss_hot and 0.176 at ff_hot,
corrected for the op-amp's finite gain in place. The gate step therefore
follows the overdrive too. R_REF (four segments of the R1 size) runs from
rref_a, which the reference amplifier holds at vgate, down to a replica
switch MREP (nfet_01v8 W 20 L 0.15, four fingers of 5 um, diode connected to
vss). Over the corners, vgate less the replica's Vgs at 0.2 to 1 uA/um
follows the inverse of the reach per mV to within 5 to 7%. The reference
current is (vgate - Vgs of MREP) / (4 R1), a quarter of it is copied into
the mirror's 19 unit inputs, and each of the 63 unit sinks carries
I_REF / 76. The gate shift per code is that voltage over 304, about
2.05 mV at tt on the extracted core. The reference amplifier has an
NMOS input pair (its inputs sit at 1.2 V) with pfet_01v8_lvt loads and
mirror devices, so rref_a stays at vgate with vdd at 1.71 V. CC of 1.8 pF on
its output is needed, since the loop rings without it.

2.3 Characterisation
--------------------

The figures below come from ``make characterise`` (``benches/characterise.py``,
three jobs) on revision 95239f5, on the schematic, with the locked
corners, in 20.8 CPU minutes and 7.7 minutes of wall time. Offsets are read as the trim testbench reads them (the last
10 ns of a 500 ns transient, fitted for its residue, section 2.5), with
the LO running and no RF input. The noise gain is the output
change for a 0.2 mV source in series with one op-amp input at code 0, with
the LO running. The operating-point figures are taken at code 0 with the LO
off.

The table below gives the matched circuit at each corner.

=======  ========  =======  =======  ========  =====  =======  =====  =====  =====  ======
Corner   Shift 63  Step     Reach +  End step  Noise  Op-amp   Pair   Tail   x      IF CM
         (mV)      (mV)     (mV)     (mV)      gain   DC gain  (V)    (V)    (V)    (mV)
=======  ========  =======  =======  ========  =====  =======  =====  =====  =====  ======
tt       120.66    1.915    32.99    0.627     35.8   781      0.307  0.517  0.462  -2.7
ss_cold  105.27    1.671    33.79    0.658     36.2   1279     0.452  0.289  0.467  -4.5
ss_hot   123.22    1.956    34.70    0.660     38.9   793      0.269  0.435  0.461  -3.2
ff_hot   134.64    2.137    34.74    0.658     31.9   500      0.181  0.728  0.463  -0.5
=======  ========  =======  =======  ========  =====  =======  =====  =====  =====  ======

Step is the gate shift per code. Reach + is the smaller of the two reaches
(they agree within 0.02 mV), End step the larger of the two end steps, and
Pair and Tail the source-drain voltage over saturation of the input pair and
the tail. The reach spreads by 1.05 over the four corners, against 1.97 for
the first circuit with 20 kohm sinks and a resistor-ratio step, so the
tracking reference does its work. The weakest reach is 32.99 mV at tt and
the largest matched end step 0.660 mV at ss_hot (32.10 mV and 0.651 mV
before the power-down switches and the common-mode shunt). The reach was 35.89 mV at
tt before R1 and R_REF were halved (section 3.1).

The table below gives eight mismatch samples at tt (seeds 1 to 8), with the
offsets in mV at codes -63, 0 and +63.

====  =======  =======  =======  =====  ========  =====  ======
Seed  -63      0        +63      Roots  Shift 63  DNL    IF CM
                                        (mV)      (LSB)  (mV)
====  =======  =======  =======  =====  ========  =====  ======
1     31.977   -0.754   -33.589  1      119.25    0.105  -1.4
2     29.943   -3.394   -35.911  1      120.76    0.088  -3.1
3     27.540   -5.477   -37.535  1      120.41    0.056  -4.5
4     28.096   -5.086   -36.918  1      121.50    0.136  -6.0
5     31.512   -1.169   -34.250  1      119.61    0.082  -0.3
6     32.714   -0.469   -33.357  1      120.60    0.030  -2.7
7     28.093   -5.516   -37.412  1      119.47    0.090  -1.8
8     37.238   6.084    -27.426  1      120.44    0.017  -5.5
====  =======  =======  =======  =====  ========  =====  ======

Every sample has a root in range. The before-trim offset has a mean of
-1.97 mV and a sigma of 3.89 mV over these eight samples, inside the 7 mV of
the offset budget, and the IF common mode stays within 6.0 mV of vcm. Every
reading's fitted residue is within 0.005 mV.

The reach falls short of the 40 mV each way that the trim was first sized
for. That figure allowed a before-trim sigma of 10 mV. The measured sigma is
5.2 to 6.4 mV over the sign-off draws of eight samples a corner and 3.9 mV
here, and another draw of eight can move each by about a quarter either way.
The 33.0 mV is 4.7 sigma at the budget's 7 mV, and row dac_span (4 sigma)
reads 0.186 or less on the sign-off draws. Both 40 mV
of reach and a 1 mV end step over mismatch cannot be had from one binary
DAC on this curve (section 2.4): the 17-unit mirror gave 41.3 mV of reach
and missed dac_step at 1.073 mV.

2.4 Mirror ratio
----------------

The reach and the end step both scale with the gate step, and the end step
grows faster than the reach, because the offset bends upward at large
shifts. The mirror's input sets that scale. The runs below are on the
extracted core, except the first, which is the matched schematic of ``make
characterise``: the trim testbench at each corner over 8 mismatch samples
(``signoff sim signoff/fantail.toml trim --corner CORNER --samples 8``, or
the whole ``signoff run``). The samples are drawn afresh whenever the
netlist's devices change, so each attempt has its own draws.

==========  ======================  ===================  ==============  =================
Mirror      Run                     Worst dac_step       Worst           Worst span_mean
input                               (mV)                 dac_span
==========  ======================  ===================  ==============  =================
16 units    characterise, matched   0.975 (ss_cold)      not run         not run
17 units    signoff run             1.073 (ss_cold)      0.161 (ss_hot)  0.49 (ss_hot)
20 units    signoff sim, 3 corners  0.777 (ss_cold)      0.224 (ss_hot)  -0.7496 (ss_hot)
19 units    signoff sim, 4 corners  0.874 (ss_cold)      0.148 (ss_hot)  0.481 (ss_hot)
==========  ======================  ===================  ==============  =================

Sixteen units left the matched end step 2.5% under its limit, and 17 units
missed over mismatch (5 of the 32 runs over 1 mV), because mismatch moves
the curve's vertex and steepens one end by 10 to 20%. Twenty units met
dac_step with 22% to spare but left the project's row span_mean within
0.0004 of its bound at ss_hot (the 20-unit runs at tt and ss_cold gave
-0.718 and -0.669). Nineteen units balance the two, and that is the
design. The 20-unit run at ff_hot was not made.

The attempts above were run with the op-amp's first-stage loads at W 480.
The table below gives the 19-unit mirror with the loads at W 600 (section
7.2), from the trim testbench of the whole ``signoff run`` that ``.ci/run``
made on a clean clone of this revision, on the extracted core. It gives, at
each corner, the gate shift at code +63 over the samples, the before-trim
sigma, the offset after trim, the worst step, the sigma of before/span and
the codes chosen.

=======  ==============  ========  ================  ========  ==========  ===========
Corner   Shift at +63    Before    After trim        dac_step  dac_span    Codes
         (mV)            sigma     (mV)              (mV)                  chosen
                         (mV)
=======  ==============  ========  ================  ========  ==========  ===========
tt       127.1 to 131.5  5.09      -0.368 to 0.296   0.775     0.143       -13 to +19
ss_cold  109.9 to 114.9  5.18      -0.272 to 0.344   0.874     0.134       -13 to +19
ss_hot   130.1 to 134.5  5.48      -0.288 to 0.303   0.811     0.149       -14 to +20
ff_hot   142.4 to 146.4  4.23      -0.372 to 0.276   0.769     0.116       -10 to +16
=======  ==============  ========  ================  ========  ==========  ===========

Row span_mean (mean plus and minus three sigma of before/span) reads at
most 0.482, at ss_hot. At the 7 mV of the offset budget the reach at
ss_hot would still give a ratio of about 0.19.

2.5 Settled readings
--------------------

Each trim reading runs one transient from the operating point to 500 ns
with the LO running, and writes the running integral of the differential
IF at every 10 ns (15 LO periods, so the LO ripple cancels). The means of
the windows from 100 ns are fitted with one exponential, final + amplitude
exp(-t / tau), by a 60-point grid in tau refined by 40 golden-section
steps. The reading is the last window's mean and its residue is that mean
less the fitted final value. A record can hold terms of both signs (at
ss, 85 C and 1.71 V with passives low the four-sigma reading at code +63
rose, fell and rose again by 0.01 mV). The whole record is fitted first.
A fit whose tau sits at the slow end of the grid with a drift of more
than 0.002 mV, or whose means lie more than 0.01 mV rms from the curve, is
undecided. The record's final approach is then fitted alone: a sum of
three exponentials turns at most twice, so that fit starts after the last
turn, at the steepest step, and a record that turns three times is taken
as a ring. A record still undecided, or with fewer than eight windows in
its final approach, fails the run (``fantail/settle.py``). Rows
trim_settling and trim_4sigma_settling hold every residue within 0.05 mV.

The slowest term left is the gates' DC level after the LO starts (section
3.1), about 115 ns at ss_hot. Window means of 900 ns runs at codes -63, 0
and +63 at the four corners, matched, gave the record length: fits from
100 ns to 300 ns were off by up to 0.03 mV from the 900 ns values, fits
to 350 ns by 0.02 mV, and fits to 400 ns agreed within 0.011 mV with
residues of at most 0.011 mV. Fits that started at 150 ns were unstable
(undecided at ss_hot, 0.067 mV at 350 ns), so the fit starts at 100 ns.
The four-sigma case at the crossing ff, -40 C, 1.89 V with passives high
then fitted 0.051 mV at 400 ns (tau 254 ns), so the records end at 500 ns,
where it fits 0.022 mV (``signoff sim benches/crossings.toml trim_4sigma
--corner ff_cold_rhigh``).

The 2 us check ran once on this circuit and this testbench, outside CI:
``signoff sim benches/settle_check.toml settle_check --corner
tt,ss_cold,ss_hot,ff_hot --samples 2 -j 3`` and ``signoff sim
benches/settle_check.toml settle_check_4sigma --corner ss_cold --samples
0``, the two halves of ``make settle-check``. signoff draws no fewer than
two samples, so each corner has two. The check runs the trim search as
sign-off does, then carries codes -63, 0, +63 and the chosen code on to
2 us in the same session. The table below gives the largest difference
between a reading and its 2 us value, and the largest fitted residue.

=======================  ==========  ===============  ==================
Case                     Readings    Largest diff     Largest residue  
                                     (mV)             (mV)
=======================  ==========  ===============  ==================
tt, 2 samples            6           0.0017           0.0049
ss_cold, 2 samples       7           0.0029           0.0077
ss_hot, 2 samples        7           0.0051           0.0073
ff_hot, 2 samples        6           0.0005           0.0009
four-sigma, ss_cold      8           0.0039           0.0099
=======================  ==========  ===============  ==================

A sample's chosen code can be one of the three fixed codes, so a sample
gives three or four readings. Every reading agrees with its 2 us value
within 0.006 mV, against 0.05 mV. The check took 24 CPU minutes for the
eight samples and 7 for the four-sigma case.

3. Op-amp and feedback network
==============================

The op-amp keeps the first revision's topology, a PMOS input pair into NMOS
loads with a resistive first-stage common-mode sense, then NMOS
common-source second stages with Miller compensation. It was resized for
the inputs at 0.44 V that the bias sinks give, for the no-LO state that sets
the differential margin, and for a CMFB with real loop gain. The table below
gives the main devices and the reason for each size.

=============  ==================================  ================================================
Device         Size                                Reason
=============  ==================================  ================================================
MB0, MB1       nfet_01v8 W 16 and 32 L 8           bias diode and its mirror into the tail's
                                                   reference; L 8 like the loads, so the ibias
                                                   diode holds their gate in power-down
MT             pfet_01v8 W 720 L 1                 848 uA tail at tt, Vdsat under 0.2 V at ss_cold
M1A to M2B     pfet_01v8_lvt W 2400 L 1.5, 2 a     7200 um2 a side for 0.18 mV of pair offset;
               side, bulk at vdd                   L 1.5 keeps the pair fast; bulk at vdd raises
                                                   Vt for headroom at ff_hot
M3, M4         nfet_01v8 W 750 L 8                 long, strongly inverted loads, 0.04 mV; width
                                                   sets d1 for the pair's headroom at fs and ff,
                                                   85 C, 1.71 V
M6, M7         nfet_01v8 W 122 L 0.5               450 uA at tt with no LO, gm sets the
                                                   second pole
M8, M9         pfet_01v8 W 175 L 0.5               CMFB-driven current sources
CC1, CC2       MIM 16 x 16 um, 0.51 pF             gain-bandwidth for the IF fall at the crossings
RZ1, RZ2       res_high_po W 1 L 18.75, 6 kohm     Miller zero in the left half plane, pm_dm at
                                                   the slow, cold crossings
CZ1, CZ2       MIM 16 x 16 um, 0.5 pF across RL    lead that damps the loads' common-mode loop
M10, M11       nfet_01v8 W 16 L 8                  always-on pull-downs for the all-high state,
                                                   mirrored from MB0
MC1, MC2       pfet_01v8_lvt W 40 L 2, bulk at     CMFB error amplifier, saturated at ff_hot
               vdd
MC3, MC4       nfet_01v8 W 4 L 4                   mirror load, high-impedance output on pgate
CM1, CM2       MIM 10 x 10 um, 0.2 pF              Miller compensation of the CMFB, pgate to out
RS, CS         50 kohm, 0.5 pF                     output common-mode sense, sense pole cancelled
CF             MIM 33 x 33 um, 2.2 pF              RF-CF pole near 24 MHz, so the IF fall keeps
                                                   0.5 dB of margin with R and C high
C_X, R_X       50 pF across the inputs, 47 ohm     quiet inputs at the LO, common mode free; R_X
               in series on each side              keeps the input resistive with no LO
CGp, CGn       MIM 50 x 50 um, 5 pF from each x    common mode held at the LO, which curves the
               node to vss                         switches (section 3.2)
MEB, MCS,      W 1 to 4 L 0.15                     power-down switches: MB1's drain and MC2's
MPB, MPG,                                          source opened, pbias and pgate to vdd, RL
MLS1, MLS2,                                        opened, outputs to vss, the load gate held
MPD1, MPD2,                                        from the ibias diode; MIP and MIN make
MLH                                                enable_n (section 8.6)
=============  ==================================  ================================================

R_X is the change that moved the no-LO margin from about 35 to over 60
degrees. It sits on the ground side of C_X, because between x and C_X the
uncharged midpoint discharged x in the held-high start. The input-referred
offset sigma was 0.153 mV at tt, ss_cold and ff_hot with loads of W 480,
from 16 fixed-seed draws (seeds 1 to 16) of the op-amp alone in unity
feedback with its inputs at 0.52 V. The loads' share does not change with
their width to first order, because their gm grows as their mismatch falls;
that run was not repeated at W 600. The kit's matching constants (10.89 mV
um for pfet_01v8_lvt and 3.356 mV um for nfet_01v8) predict 0.185 mV, of
which the loads give a fifth. The CMFB's DC loop gain, from a scratch copy
of the loop testbench swept from 1 Hz, was 64.5 to 69.4 dB over the four
corners, and the loop testbench prints 62.7 to 66.7 dB at the crossings
(``dc_loop_cm_db``).

The op-amp was designed on the schematic with the first 20 kohm sinks and
checked with 12 and 25 kohm in scratch runs. Its failures during design are
listed under design failures below.

3.1 C_X across the inputs
-------------------------

The second revision put 100 pF from each x node to vss (20 units of 50 by
50 um each, about 0.1 mm2 of MIM). The x nodes' common mode then settled
through RF into 2 x 100 pF with a time constant of 250 to 360 ns, and every
trim reading was taken unsettled. One capacitor of 50 pF now sits across
the inputs, as two antiparallel halves of five units each, with R_X
(47 ohm) in series on each side. The differential half circuit is the
same, and the capacitor area is 25,000 um2, a quarter. CZ1 and CZ2 below
add 512 um2.

A 2 us transient of the trim testbench's conditions at tt, code +63, on
the circuit with the moved C_X still read 0.092 mV at 195 ns against its
settled value. Window means of every node showed two causes.

- The IF common mode, pgate and the x common mode rang at about 5.5 MHz
  and fell by 2.5 each half period, and at the end codes the ring reached
  the differential output. The no-LO common-mode loop gain had a notch at
  4.7 MHz where its phase reached -155 degrees. The notch moved with the
  capacitance on lgate (to 3 MHz with 80 pF added) and with RL (to 6.7 MHz
  at half RL), and it stayed when the x common mode was held by 1 nF, so
  it is the loads' own common-mode loop (RL into the 80 pF of the M3 and M4
  gates) and not the x nodes. The second revision had it as well (-147
  degrees), hidden under the slower x settling. CZ1 and CZ2 (0.5 pF across
  each RL) put a lead in that loop: the margin from -180 degrees at the
  notch rose from 20 to 48 degrees at the worst passive crossing, and the IF common mode's
  ripple after 150 ns fell from 0.87 to 0.09 mV peak to peak.
- The gates' DC level rose by 1.3 mV after the LO started, from the
  charge that the gate capacitance rectifies, and settled through R1 and
  R2 into C_LO with a time constant of about 130 ns. At the end codes the
  output follows about 7% of that change. R1 and every part of R_REF were
  halved together (L 71 to 35.5 um), which keeps the gate shift and doubles
  the DAC's current. The schematic's residue at 205 ns fell from 0.060 to
  0.023 mV. Halving R2 as well read 0.007 mV but left the LO swing at the
  gates at 0.4506 V at ff_hot against the 0.45 V row, so R2 was kept. The
  shift at code 63 fell by about 6% at every corner (127.8 to 120.6 mV at
  tt on the schematic) because the sinks carry twice the current, and the
  DNL is unchanged (0.0043 LSB).

CZ cost about 5 degrees of pm_dm, and RZ in series with each Miller
capacitor gives it back (section 7.1). These runs used a copy of the trim
testbench that writes 10 ns window means of every node
(``signoff sim`` of a scratch configuration outside the project, one
ngspice run a code and corner).

3.2 The third-order term
------------------------

The two-tone testbench (``benches/two_tone.sp``, ``make two-tone``) runs the
whole mixer on transistors (fm_rfcore extracted, the op-amp and feedback
network from their schematics) with two equal tones 5 and 6 MHz above the
LO at code 0, at two levels a run, and reads the tones and the products at
4 and 7 MHz over 800 ns to 1.8 us, the worse side. Its reltol is 1e-5,
set after each reset: at the default the records carry a numerical floor
of 0.1 to 0.3 uV in each 1 MHz bin, as large as the products below
-55 dBm, and 1e-5 takes it under 0.03 uV. The table gives the check at tt
before the common-mode shunt below (commit 7f22b36; ``signoff sim
benches/two_tone.toml two_tone --corner tt`` with ``--at level_low=-61
--at level_high=-43`` for the outer pair).

========  ==========  ==========
Tone      Products    IIP3
(dBm)     (dBc)       (dBm)
========  ==========  ==========
-61       -103.57     -9.21
-55       -97.26      -6.37
-49       -82.39      -7.80
-43       -66.07      -9.97
========  ==========  ==========

The products rose 3.5 dB a dB from -55 to -49 dBm and 3.7 from -49 to
-43 dBm, faster than a cube, so a second, higher-order mechanism added to
the third order over the whole range. At -61 dBm the product (0.12 uV) is
within a factor of four of the floor, and that point is not used. The
model testbench then read -11.44 dBm at tt, 1.5 dB under the transistors
at -43 dBm, because its a3 came from the 15 MHz third harmonic of one tone
at -35 and -30 dBm, which rose 3.8 dB a dB as the outputs neared their
swing and which the IF amplifier's falling loop gain at 15 MHz enlarges.
a3 now comes from transistor two-tone runs at the model's own tones at -46
and -40 dBm (section 5.2), and the model reads -9.45 dBm at tt.

To find the curved stage, scratch copies of the two-tone testbench outside
the project (at -49 dBm a tone, tt, on the earlier op-amp bias with its
914 uA tail, where the products were -81.3 dBc) replaced one stage's
devices at a time with linear stand-ins at their operating point: each
switch by a conductance set by its gate voltage alone, and the op-amp's
devices by currents linear in their gate and drain voltages with the
operating point's gm and gds. The products fell to -90.6 dBc with the
switches linear, to -84.2 dBc with the input pair linear and to -82.6 dBc
with M6 and M7 linear, and did not move with M8 and M9 linear. The quad
dominates: its on-resistance follows the voltage on its channel, which at
the x side is the op-amp's input. C_X holds the x nodes' difference at
the LO but leaves their common mode free.

Three attempts were then made on the circuit of commit 7f22b36, each with
the model testbench at the four corners (IIP3 at -40 dBm a tone, fitted
from the transistors at that corner) and the loop testbench at the four
corners, and the mixer, noise and two-tone testbenches at tt (``signoff
sim signoff/fantail.toml model loop``, ``mixer noise`` and ``signoff sim
benches/two_tone.toml two_tone`` on a working copy with the change). The
trim, power-down, start-up and DAC rows were run on the kept one only.

==  ==============================  ======  =======  ======  =======  =========  =====  =====  =====  ======
No  Change                          IIP3    IIP3     IIP3    IIP3     Two-tone   Power  pm_dm  pm_cm  Gain
                                    tt      ss_cold  ss_hot  ff_hot   tt, -55    tt     worst  worst  tt
                                    (dBm)   (dBm)    (dBm)   (dBm)    and -49    (mW)   (deg)  (deg)  (dB)
                                                                      dBm
==  ==============================  ======  =======  ======  =======  =========  =====  =====  =====  ======
0   none (commit 7f22b36)           -9.45   -8.39    -10.76  -10.30   -6.37,     3.32   70.7   51.2   26.83
                                                                      -7.80
1   20 pF from each x node to vss   -8.05   -4.77    -9.90   -9.36    -5.83,     3.33   65.7   55.5   26.95
                                                                      -6.05
2   second stage M6, M7 W 174 and   -8.99   -7.96    -10.48  -9.90    -5.88,     3.94   65.6   45.2   26.93
    M8, M9 W 245, CC 0.30 pF                                          -7.66
3   RF 2.55 kohm, CF 2.59 pF, 1.5   -8.84   -8.72    -10.19  -9.69    -7.68,     3.33   67.3   48.6   25.28
    dB of the gain margin                                             -8.26
==  ==============================  ======  =======  ======  =======  =========  =====  =====  =====  ======

The IIP3 columns are the model testbench's; the two-tone column is the
transistors' at the two levels. Row 0's power, phase margins and gain are
from the clean CI run of commit cab694c, whose op-amp and feedback network
are the same.

Attempt 1 gave the most, but its pm_dm at the slow crossing (ss, 85 C,
1.71 V, passives low) fell to 54.5 degrees against 60.6 without it and the
row's 55, so it was varied there (loop testbench at that crossing and
ss_cold, model and two-tone testbenches at tt):

- 20 pF through about 235 ohm (res_high_po W 8 L 4.8), which matches R_X's
  time constant: pm_dm 59.5 degrees, but the model's IIP3 went back to
  -9.52 dBm and the two-tone to -6.57 and -7.85 dBm, so the common mode
  that curves the switches is at the LO and its products, where the
  resistor leaves the shunt open.
- 20 pF through 47 ohm: 55.5 degrees and -9.31 dBm, for the same reason.
- C_X at 40 pF with the 20 pF shunt, the same differential capacitance as
  before: 51.2 degrees, worse, so the margin is lost to the shunt's lack
  of a series resistor, not to its capacitance.
- 20 pF with RZ at 8 kohm: 56.6 degrees at the crossing but 59.4 at
  ss_cold, from 65.7.
- 10 pF a side: 57.3 degrees at the crossing, the model's IIP3 -8.45 dBm
  at tt and the two-tone -6.00 and -6.35 dBm, rising 3.12 dB a dB. The
  crossings of ``make crossings`` then found 54.7 degrees at ss with
  passives low, -40 C and 1.71 V, where the circuit without a shunt gives
  58.7 degrees of pm_dm but 44.9 degrees of pm_cm, under the row's 45.
- 5 pF a side: 56.6 and 48.6 degrees at that crossing, 57.4 and 60.3
  degrees of pm_dm at fs and tt with passives low there, the model's IIP3
  -8.85 dBm at tt and -10.32 dBm at ss_hot, and the two-tone -6.01 and
  -6.78 dBm (-97.98 and -84.44 dBc), rising 3.26 dB a dB. This is kept.

The shunt is one unit of 50 by 50 um a side (5,000 um2 of MIM, against
C_X's 25,000). Its figures at every corner are those of the sign-off run
(datasheet, section 4), and its crossings are in section 7.2. With the
20 pF shunt the trim testbench's fitted time constants were 41 to 117 ns
and every residue at most 0.0037 mV (tt and ss_cold, two samples, tt over
its eight, and the four-sigma case at tt and ss_hot), and the wake 0.96 us
at tt and 1.215 us at ss_hot against 0.98 and 1.22 us without it; the
sign-off run gives them for the kept 5 pF. Attempt 2 took 3.94 mW against the 3.5 mW
budget and left pm_cm at 45.2 degrees (limit 45) at ss_cold. Attempt 3
spent 1.5 dB of gain for 0.6 dB of IIP3 at tt and lost 0.3 dB at ss_cold.
The stretch row (+5 dBm) stays out of reach: in the scratch run above,
linear switches gave only 4.6 dB more IIP3 at tt.

4. Drawn core
=============

fm_rfcore places fm_quad, fm_lo_bias and fm_trim_dac and draws the nets
between them, from four Magic Tcl scripts under layout/ that use the kit's
device generators. The quad is a common-centroid array of finger pairs
(pattern 1 3 2 4 4 2 3 1, repeated) with dummies at both ends and a guard
ring, and its gate tracks are grouped by LO phase. The four LO capacitors
are each four 16 by 16 um units, because the generator stops at 30 um, and
a metal 2 shield under each capacitor column is tied to its LO input. The
DAC's 19 mirror inputs and 63 unit sinks form one two-column array with a
dummy at each end, the bits spread along it by error diffusion. The cell is
133.7 by 306.4 um (40,949 um2) and its extracted wiring is 2330 fF
(``signoff run signoff/fm_rfcore.toml``).

The LO coupling onto each RF node from its two gates balances within 2 aF
in the extracted core (rf_p 2.071 against 2.073 fF), and the x nodes within
8 aF.

The figure below shows the drawn core (``make layout-plot``, from the built
layout).

.. image:: figures/fm_rfcore_layout.png

5. Behavioural model
====================

5.1 Equations
-------------

The Verilog-A model (``model/fantail_mixer.va``, compiled by OpenVAF with
``make model``) has the ports of fantail_mixer. The RF pins see a resistor
r_in. The RF voltage is multiplied by tanh(k_lo v_LO), with k_lo 20 /V, and
the product m passes through one IF pole, u + du/dt / (2 pi f_pole) = m.
The differential IF output is

    y = a1 (1 + g1 d + g2 d^2) u + a3 u^3 + c0 + c1 d + c2 d^2

soft-clipped as y / (1 + (y / v_clip)^12)^(1/12), about vcm. The gate shift
d is d_zero + d_code x code, where the code is read from the trim pins
against half the supply. A compressive cubic is held at its turning point,
so the output never turns back under heavy drive. The input noise
(vn_white at the RF pins and a 1/f corner f_corner) enters at the pole's
node through its commutated equivalent, conv x vn_white, where conv is the
commutation factor of the nominal 1 V peak differential LO. The supply draws
i_dd and the ibias pin sees 70 kohm. The model is continuous-time only.

The enable pin is read through a smooth step from 40% to 60% of the supply.
With enable low the supply draws i_off instead of i_dd and each IF pin is
pulled to v_off above vss through r_off (750 ohm, from 10 uA into one
transistor output moving it 7.6 mV at tt and 10.0 mV at ss_hot). Between
the rails each pin and the supply current blend the two states by the
step.

5.2 Fitting testbench
---------------------

The model testbench (``benches/model.py``) is one command testbench that
fits every parameter from transistor runs at the corner being judged, on the
same netlists as the other testbenches (extracted core, schematic op-amp and
feedback network), then runs the model in the mixer testbench's conditions.
It prints gain_error_db (row model_gain) and iip3_dbm (stretch row iip3),
and writes the fitted card to model_parameters.json in its run folder. The
table below gives the transistor runs and what each one fits. Every
transient runs 300 ns in steps of 10 ps and is read over 100 to 300 ns.

=============================  ==============================================
Transistor run                 Fits
=============================  ==============================================
DC operating point at codes    d_zero and d_code (shift between hp and hn)
-63, 0 and +63
-40 dBm at 5 and 10 MHz IF     a1 and f_pole from the two gains (one pole),
together, codes -63, 0, +63    g1 and g2 from the 5 MHz gain at the three
                               codes, c0 to c2 from the mean output, r_in
                               from the RF pin amplitude, i_dd
-46 and -40 dBm a tone at 5    a3 from the products at 4 and 7 MHz, the
and 6 MHz IF, read over 1 us   worse side, with its sign from the product's
                               phase against its tones'
-20 dBm at 5 MHz IF            v_clip from the output peak
enable low, LO and a -40 dBm   i_off and v_off, read over 20 to 40 ns from
tone running                   the enable-low operating point
``.noise`` of the noise deck   vn_white and f_corner, least squares over
(one phase on, code 0)         100 kHz to 2 MHz
=============================  ==============================================

The offsets that fit c0 to c2 are window means over 100 to 300 ns, so
they carry the same slow settling as the trim testbench's (section 8.3):
about 1% of the 36 mV reached at the end codes at tt. The model's offset at
codes -63 and +63 at tt (36.23 and -36.28 mV) agrees with the reach of
``make characterise`` (35.89 mV, read after 200 ns) within 1.1%.

The noise is referred through the fitted gain at each frequency, not
through a running-gain transient as in the noise testbench, to avoid a
further 1 us transient a corner. At 1 MHz the two referrals differ by about
3%. The model's input noise at tt is 5.82 nV/rtHz against 6.02 nV/rtHz
from the noise testbench.

The model runs repeat the -40 dBm runs at the three codes, so the gain error
is the largest difference of the three. IIP3 comes from a two-tone run of
the model at 5 and 6 MHz IF, -40 dBm a tone, read over 1 us after 100 ns,
as the lower of the intercepts at 4 and 7 MHz. The testbench also prints the
intercept that a1 and a3 predict (iip3_estimate_dbm) and the slope of the
transistors' worse product between -46 and -40 dBm (im3_slope, 3 for a pure
cubic). Beside the row it prints iip3_oob_dbm: the model's two tones 20 and
35 MHz above the LO at -40 and -35 dBm, run at 5 ps steps and read over 200
to 400 ns, the lower product (5 MHz) referred to the input through the gain
at 5 MHz, with a check that the product rises 2.8 to 3.2 dB a dB. Last it
runs the model with enable low and checks its off current and output level
against the transistors' to 1 nA and 0.1 mV.

5.3 Fitted model at the four corners
------------------------------------

The table below comes from the model testbench in the sign-off run that
``.ci/run`` made on a clean clone of revision 95239f5 (model fitted from the
extracted core, fingers merged, with the schematic op-amp and feedback
network). vn is the fitted white input noise referred to the source's
open-circuit voltage.

=======  ======  =======  =======  ======  =====  ======  =======  ======  ======  ======  ======
Corner   a1      f_pole   a3       v_clip  r_in   c1      d_code   vn      Gain    IIP3    IIP3,
                 (MHz)    (1/V2)   (V)     (ohm)          (mV)     (nV/    error   (dBm)   out of
                                                                   rtHz)   (dB)            band
                                                                                           (dBm)
=======  ======  =======  =======  ======  =====  ======  =======  ======  ======  ======  ======
tt       89.53   21.56    -15852   1.328   77.1   -0.277  1.921    6.08    0.0201  -8.85   -3.74
ss_cold  87.38   16.49    -8760    1.450   93.0   -0.336  1.670    5.05    0.0130  -7.07   -0.09
ss_hot   89.13   13.82    -19843   1.285   92.3   -0.286  1.956    6.93    0.0259  -10.32  -1.97
ff_hot   74.23   35.14    -16052   1.175   78.1   -0.258  2.149    7.06    0.0272  -9.96   -7.38
=======  ======  =======  =======  ======  =====  ======  =======  ======  ======  ======  ======

Row model_gain is met with 0.027 dB at worst (ff_hot). The stretch row iip3
is not met: the model's intercept is -7.1 to -10.3 dBm against at least
+5 dBm. The transistors' products rise 1.95 to 4.07 dB a dB between -46 and
-40 dBm (im3_slope), so a3 is an average over that range and the intercept
depends on the level (section 3.2). The model's off current (0.027 to
0.068 uA) and output level in power-down (0.008 to 0.011 mV) reproduce the
transistors' within the checks. The out-of-band figure is
optimistic against the transistors by 5 to 6 dB at tt (datasheet, section
4.2), because the model's cubic follows its IF pole.

5.4 Departures from the plan
----------------------------

The plan puts the cubic on the commutated product m before the pole. On m
the cubic also mixes the RF third harmonic with the LO's third harmonic, so
its 15 MHz harmonic and its two-tone product no longer keep the ratio of 1
to 3 that a harmonic fit relies on (for a square-wave LO the ratio becomes
1 to 9). The cubic therefore acts on u, after the pole, as the op-amp's own
distortion would.

The soft clip has a twelfth-order knee. With a fourth-order knee its own
fifth-order term fell on the harmonic and the product below clipping
(section 8.4).

The clipping run is read for its common mode as the mean over its last IF
period, and so are the other runs of the testbench, because a clipping
output carries common-mode ripple at twice the IF (section 8.4).

5.5 Long records on the model
-----------------------------

Two make targets outside CI run the model with the card that the model
testbench fitted at each corner of a sign-off run
(spec/model/CORNER/model_parameters.json) and write small tables to
build/records. ``make model-sweeps RUN=folder`` sweeps RF power, two tones
and the IF frequency. ``make model-trim RUN=folder TRIM_RUN=folder`` runs
the trim search on the model. Both stop with a message and a non-zero exit
when a card or trim log is missing or garbled.

Every sweep is at code 0 with the mixer testbench's sources, and each figure
is read as a phasor over whole periods after 100 ns. The power sweep runs
one tone at 5 MHz IF from -50 to 0 dBm in 2.5 dB steps, and the compression
point is interpolated where the gain has fallen 1 dB below its value at -50
dBm. The two-tone sweep runs equal tones at 5 and 6 MHz IF from -50 to -15
dBm a tone, reads the tones and the products at 4 and 7 MHz over 1 us, and
fits lines of slope 1 and 3 over the lowest run of at least three levels
where the product rises at 3 +- 0.3 dB/dB. The IIP3 is the lower of the two
sides. The IF sweep runs 16 frequencies from 0.5 to 40 MHz at -40 dBm. The
table below gives the figures from ``make model-sweeps`` on the folder of
the sign-off run of revision 95239f5 (above).

=======  ========  ===========  =========  ===========  ===========
Corner   Gain      Compression  IIP3       Gain at      IF 3 dB
         (dB)      (dBm)        (dBm)      0.5 MHz      corner
                                           (dB)         (MHz)
=======  ========  ===========  =========  ===========  ===========
tt       27.66     -22.76       -8.90      27.88        21.42
ss_cold  28.18     -22.37       -7.11      28.55        16.34
ss_hot   28.16     -23.80       -10.31     28.68        13.76
ff_hot   26.23     -22.44       -9.99      26.31        34.74
=======  ========  ===========  =========  ===========  ===========

The sweep's IIP3 agrees with the model testbench's one-level figure within
0.06 dB at every corner, because the knee of the clip keeps its own terms
off the product below about -30 dBm a tone.

The trim search on the model takes d_zero + d_code x code as its shift
table. Each offset that the search asks for is the differential output of a
DC operating point of the model at that code, with c0 set so that the offset
at code 0 equals the part's before-trim offset. The search is the trim
testbench's own: a fit through codes -63, 0 and +63, a refit on the null's
side, and the chosen code's offset as the after-trim offset. One hundred
parts a corner are drawn from a normal distribution of zero mean with the
sigma of the transistor samples' before-trim offsets at that corner, from
numpy's default_rng(20261), and the eight transistor samples of each corner
are then run on the model with their own before-trim offsets. The table
below gives the result from ``make model-trim`` on the same run's cards and
trim samples, in a few seconds.

=======  ========  =======  ==========  ==========  ==============
Corner   Sigma     Within   Worst       Codes       Samples: code
         (mV)      +-3 mV   after (mV)              change, most
=======  ========  =======  ==========  ==========  ==============
tt       5.834     100/100  -0.264      -24 to 34   2
ss_cold  5.950     100/100  -0.280      -23 to 32   3
ss_hot   6.373     100/100  -0.273      -25 to 35   2
ff_hot   5.231     100/100  0.275       -21 to 29   2
=======  ========  =======  ==========  ==========  ==============

The model picks a code of smaller size than the transistors by up to
3 codes. Its offset is nearly a straight line in the shift (c2
under 0.001 /V), with the slope of the chord from code -63 to +63, while a
sample's offset is flatter near code 0 and bends upward at the ends. A
parabola through three codes cannot hold that odd bend, so the model's code
is the one it predicts, not the transistors'. Both end well inside +-3 mV.

6. Testbench methods
====================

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

============  ==============  ===============  ==================  ===========
Loop          Gain error      Phase error      Margin, transient   Margin, AC
============  ==============  ===============  ==================  ===========
differential  0.002 dB        0.005 deg        42.69 deg           42.85 deg
common mode   0.289 dB        3.12 deg         68.75 deg           65.98 deg
============  ==============  ===============  ==================  ===========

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

Each trim transient starts from the operating point at its code and runs
to 500 ns with a largest step of 15 ps. ngspice integrates the
differential IF and writes the integral only at the 10 ns window edges from
100 ns, and the reading is the last window's mean, fitted for its residue
(section 2.5). The trim testbench also measures the offset at codes
62 and -62, and step_mv is the larger of the fitted adjacent step and the
two measured end steps.
The four-sigma case (testbench trim_4sigma) injects 0.8 mV, four times the
budget's op-amp offset sigma, in series with one op-amp input of the matched
circuit, each way, and trims it as a part. The DAC testbench takes the DC
shift at every code and prints its largest DNL, so a DAC fault is caught on
one short run a corner.

7. Crossings
============

The specification's ranges allow corners beyond the four locked ones. Three
crossings are defined in ``benches/crossings.toml`` (which includes the
sign-off configuration): ff_hot_low (ff, 85 C, 1.71 V, passives typical),
ss_hot_rlow (ss, 85 C, 1.71 V, resistors and capacitors low) and
ff_cold_rhigh (ff, -40 C, 1.89 V, resistors and capacitors high). Slow and
cold is the locked corner ss_cold. ``make crossings`` runs the mixer, loop,
noise, startup, DAC and four-sigma trim testbenches there with
``signoff sim``, outside CI, on the extracted core, in 9.7 minutes of wall
time (58 CPU minutes).

The first run, with the op-amp's loads at W 480, missed one row: the input
pair had 0.092 V over saturation at ff_hot_low against 0.1 V (section 8.2).
Every other row was met. The loads are now W 600, and the table below gives
the second run, in which every row is met.

==============  ===========  ===========  =============
Row             ff_hot_low   ss_hot_rlow  ff_cold_rhigh
==============  ===========  ===========  =============
gain (dB)       25.91        24.64        27.77
noise (nV)      7.03         7.00         4.84
pm_dm (deg)     84.5         58.2         80.4
pm_cm (deg)     63.5         60.1         64.0
startup (mV)    3.87         3.77         2.22
power (mW)      3.15         3.19         3.21
if_rolloff      2.10         0.75         2.66
(dB)
pair (V)        0.122        0.238        0.336
tail (V)        0.569        0.423        0.578
trim_4sigma     0.443        0.046        0.468
(mV)
dac_dnl (LSB)   0.0055       0.0045       0.0059
==============  ===========  ===========  =============

Gain is the lowest of codes -63, 0 and +63, noise the highest, and
trim_4sigma the largest offset after trim of the two injected cases. The
slow crossing with low passives, the known risk to the end-code gain, keeps
24.6 dB, because the bias current raises the switches' overdrive. Its
no-LO margin, 58.2 degrees, is the smallest margin met anywhere, so the
crossing stays in ``make crossings`` for every later change to the op-amp.

7.1 Passive crossings
---------------------

Resistors and capacitors are also crossed with every transistor corner:
``benches/crossings.toml`` holds ten corners (tt, ss, ff, sf and fs, each
with resistors and capacitors both high and both low), and ``make
crossings`` runs the mixer and loop testbenches at each of them at both
temperature ends (-40 and 85 C) and both supply ends (1.71 and 1.89 V),
40 cases. The aim is 0.5 dB of margin on if_rolloff (at most 2.5 dB) and
5 degrees on pm_dm (at least 60 degrees) in every case.

The first full run, with CZ and RZ of 4 kohm on the second revision's
op-amp, read if_rolloff up to 3.67 dB (ff, passives high, 85 C, 1.71 V),
and the circuit with only C_X moved had a no-LO pm_dm of 55.3 degrees (ss,
passives low, -40 C, 1.71 V). The two pull against each other: the fall at 10 MHz
needs gain-bandwidth and a high RF-CF pole, and the margin at slow, cold
corners with low capacitors needs the opposite. The attempts that chose
the op-amp, each read from the no-LO AC margin over the 40 cases and the
mixer testbench at the worst fall, are in section 8.5. The design now has
a second stage of W 122 and W 175 (from 70 and 100) over loads of W 750
(from 600), CC of 0.51 pF with RZ of 6 kohm, CS of 0.5 pF, CM of 0.2 pF
and CF of 2.2 pF. Power at tt rose from 3.25 to 3.61 mW, inside the
specification's 5 mW and over the plan's 3.5 mW aim (section 8.5).

The table below gives the final run (``make crossings``, second half,
13.6 minutes of wall time on 5 cores, 66 CPU minutes), each figure the
worst of the four temperature and supply ends, on the extracted core with
the op-amp and feedback network as schematics. Every case keeps the
margins.

==========  ===========  ===========  ===========  ==========  ==========
Corner      if_rolloff   pm_dm (deg)  pm_cm (deg)  gain (dB)   pair (V)
            (dB)
==========  ===========  ===========  ===========  ==========  ==========
tt, high    1.80         69.0         55.7         27.75       0.207
tt, low     0.27         65.1         49.2         25.52       0.207
ss, high    1.59         67.3         52.7         27.19       0.265
ss, low     0.17         62.2         46.3         24.82       0.265
ff, high    1.95         74.0         58.1         27.59       0.149
ff, low     0.35         70.6         51.7         25.39       0.149
sf, high    1.93         76.5         56.5         28.20       0.354
sf, low     0.34         70.6         50.2         25.99       0.355
fs, high    2.22         66.0         54.4         26.01       0.052
fs, low     0.53         62.9         48.0         23.91       0.053
==========  ===========  ===========  ===========  ==========  ==========

Two figures fall outside limits that hold only at the locked corners. At
fs, 85 C and 1.71 V the input pair keeps 0.052 V over saturation against
the 0.1 V of row pair_headroom (0.025 V before the loads were widened),
because fast loads and slow PMOS meet at the low supply. The gain there
with low passives is 23.9 dB, under the datasheet's 24 dB minimum, which
is given for the four locked corners, and over the 20 dB of the
specification.

7.2 After the power-down switches and the common-mode shunt
-----------------------------------------------------------

``make crossings`` was run again on revision 95239f5 (18.8 minutes of wall
time and 112 CPU minutes for the three crossings and the 40 passive cases,
on 8 cores shared with the characterisation run and two two-tone runs; the
power-down runs came after, separately, because the passive run's known
miss stopped make before them, and the target now runs them first). The shunt was
chosen from the first runs of these crossings (section 3.2): with 10 pF a
side pm_dm was 54.7 degrees at ss with passives low, -40 C and 1.71 V,
and without a shunt pm_cm was 44.9 degrees there. The table below gives
the three crossings, gain and noise over codes -63, 0 and +63 (lowest
gain, highest noise) and trim_4sigma the larger after-trim offset of the
two injected cases.

==============  ===========  ===========  =============
Row             ff_hot_low   ss_hot_rlow  ff_cold_rhigh
==============  ===========  ===========  =============
gain (dB)       26.70        25.07        28.40
noise (nV)      7.38         7.40         5.07
pm_dm (deg)     85.1         58.9         75.6
pm_cm (deg)     56.6         50.0         58.8
startup (mV)    2.89         2.77         1.67
power (mW)      3.32         3.29         3.24
if_rolloff      1.00         0.09         1.50
(dB)
pair (V)        0.155        0.272        0.361
tail (V)        0.576        0.433        0.586
trim_4sigma     -0.140       -0.292       -0.148
(mV)
dac_dnl (LSB)   0.0047       0.0040       0.0050
==============  ===========  ===========  =============

The passive crossings, each figure the worst of the four temperature and
supply ends:

==========  ===========  ===========  ===========  ==========  ==========
Corner      if_rolloff   pm_dm (deg)  pm_cm (deg)  gain (dB)   pair (V)
            (dB)
==========  ===========  ===========  ===========  ==========  ==========
tt, high    1.80         70.2         56.9         27.78       0.213
tt, low     0.21         60.3         50.3         25.55       0.213
ss, high    1.58         68.4         55.0         27.25       0.272
ss, low     0.10         56.6         48.6         24.87       0.272
ff, high    1.95         75.6         58.6         27.62       0.154
ff, low     0.30         66.4         52.2         25.42       0.155
sf, high    1.93         77.8         57.3         28.23       0.359
sf, low     0.30         66.3         50.8         26.01       0.360
fs, high    2.19         67.9         56.4         26.16       0.060
fs, low     0.46         57.4         49.9         24.04       0.060
==========  ===========  ===========  ===========  ==========  ==========

Every row is met in every case except pair_headroom at fs, 85 C and
1.71 V (0.060 V against 0.1 V), as before (section 7.1). The margins
with low passives at -40 C and 1.71 V are lower than the 60 degrees aimed
at in section 7.1: 56.6 degrees at ss and 57.4 at fs. The loads' bias
moved with the power-down hold (section 8.6), and the shunt takes about
2 degrees of pm_dm there (58.7 degrees without it) and gives 3.7 degrees
of pm_cm. The gain at fs with low passives, 24.04 dB, is over the
datasheet's 24 dB minimum.

The power-down testbench at the slow and cold crossings (ss_hot_rlow,
ff_cold_rhigh, and ss with passives high and low at -40 and 85 C and
1.71 V) read off currents of 0.022 to 0.045 uA and wake times of 0.66 to
1.22 us, the longest at ss with passives high, 85 C and 1.71 V, against
the wake row's 1.5 us.

8. Design failures
==================

Each entry gives what failed, its cause and the fix. Section 8.1 holds the
first circuit, section 8.2 the revision with the steered bias current, the
new op-amp and the drawn core, section 8.3 the testbenches and section 8.4
the model.

8.1 First circuit
-----------------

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
  CF went to 5 pF and C_X to 100 pF, which gave 38 degrees at tt (loop
  testbench). The second revision's op-amp meets the row (section 3).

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
  mirrors. The second revision's error-amplifier CMFB fixed it (section 3).

Op-amp offset above its budget
  The before-trim spread (8 mV sigma at tt over the characterisation's
  samples, up to 15 mV in the sign-off samples) with a gain of 25 from the
  op-amp input points to about 0.3 mV of input offset sigma, twice the
  0.15 mV budget. The NMOS loads (W 64 L 2) and the lvt pair, whose matching
  coefficient was not checked against the 5.9 mV um of pfet_01v8, are the
  likely sources. The second revision's op-amp has 0.153 mV (section 3).

Loop margins from a lost operating point
  While sizing the op-amp, variants with a larger second stage showed good
  margins with the CMFB out of range and the outputs near 0.5 V. The loop
  testbench now prints ``op_cm_error_mv`` for both static states, and row
  loop_op_cm holds it to 30 mV.

Loop testbench vectors
  ngspice keeps each analysis in its own plot, so quantities from four AC
  runs could not be combined by name. The loop testbench keeps the plot name
  of each run and reads its vectors from there.

8.2 Steered bias current, op-amp and drawn core
-----------------------------------------------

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

Pair headroom at the fast crossing
  At ff, 85 C and 1.71 V (``make crossings``) the input pair had 0.092 V
  over saturation against the 0.1 V of row pair_headroom, with loads of
  W 480. The lower supply lowers the pair's back-gate bias, and with it the
  pair's Vt and its source. Loads of W 600 lower d1 by about 25 mV, for
  0.122 V there and 0.151 V at ff_hot. In single runs at the worst corners
  the cost was 3 degrees of pm_dm at ss_cold (71.0) and 0.1 nV/rtHz at
  ff_hot (6.98), and if_rolloff at ss_hot went from 2.89 to 2.84 dB.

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
  ss_cold against 1 mV, with 44.6 mV of reach at tt. A replica of three
  fingers in place of four moved the shift only 2% and was not kept. The
  mirror's input was raised to 19 units (section 2.4).

Quad fault no longer seen
  The planted quad fault changed only the fm_quad sheet, which the whole
  mixer no longer simulates once the core is extracted. Both planted
  circuit faults now change the sheet and the layout script alike, so the
  core still matches and only the simulated figure catches them.

8.3 Testbenches
---------------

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

Whole run over its CPU budget (not mended)
  A whole ``signoff run signoff/fantail.toml -j 2`` on 2 cores took 119.6
  minutes and 236 CPU minutes, against the plan's budget of 130 CPU minutes
  (design review, row R20; figures in the README, section 4). The trim
  testbench takes about 130 of them. Each of its 32 samples runs seven or
  eight transients of 213 ns with 10 ps steps, 246 s a sample at tt on one
  core. The step has since been raised to 15 ps, which cuts a sample by
  30%. The settling time could not be cut, as the next entry shows.

Trim offsets still settling at 200 ns (mended in section 3.1)
  The mean differential IF keeps drifting long after the start of each trim
  transient. The drift was measured on transients of 1 us at the 10 ps step,
  run on the netlists and mismatch draws of the clean sign-off run of
  revision a099f6a (schematic op-amp with extracted core), the reference run
  below. The window mean over 20 LO periods was taken every 10 ns and fitted
  with one exponential beyond 300 ns, with a residual of 2.4 uV rms or less.

  The table below gives the window mean at 200 ns (the reference run),
  the last window at 990 ns and the fitted final value.

  =================  ====  ====  =========  =========  =======  ==========
  Case               Code  Tau   At 200 ns  At 990 ns  Final    To 0.01 mV
                           (ns)  (mV)       (mV)       (mV)     (us)
  =================  ====  ====  =========  =========  =======  ==========
  tt, sample 1       0     268   -1.646     -1.655     -1.656   0.2
  tt, sample 1       +63   244   -38.159    -37.883    -37.873  1.0
  ss_cold, sample 1  0     330   -1.580     -1.617     -1.620   0.7
  ss_cold, sample 1  +63   341   -41.081    -39.865    -39.735  1.9
  ss_cold, +0.8 mV   +44   356   0.183      1.388      1.529    1.9
  =================  ====  ====  =========  =========  =======  ==========

  The fast part of the start-up is over by about 100 ns. The slow part is
  largest at the end codes and smallest at code 0, so it tilts the fitted
  parabola. At ss_cold with 0.8 mV injected, the code that the testbench
  chose (+44) leaves about 1.5 mV once settled, not the 0.18 mV that it
  prints. Every offset of the trim testbench, and of ``make
  characterise``, which uses the same window, carries an error of this
  kind. Settling to 0.01 mV needs 1 to 2 us, five to ten times the present
  transient.

  A shorter run was sought that finds the same codes and offsets as the
  reference run (codes equal, offsets within 0.1 mV, step and
  before-over-span within 3%). Each idea was tried on single codes of
  tt sample 1, ss_cold sample 1 and the ss_cold case with 0.8 mV
  injected, against the reference waveforms. The window of the reference
  waveforms moved to an earlier start gives the effect of a shorter
  settling time without a new run.

  ==================================  ==========================  ===========
  Change                              Offset change               Time a code
  ==================================  ==========================  ===========
  none (10 ps, 200 ns, whole record)  0                           28 to 35 s
  record only from 199 ns (tstart)    below 0.00001 mV            29 to 31 s
  window from 150 ns                  up to 0.31 mV               0.77 of it
  window from 100 ns                  up to 0.69 mV               0.53 of it
  largest step 15 ps                  up to 0.040 mV (end codes)  20 s (tt)
  largest step 20 ps                  0.122 mV at +63 (tt)        16 s
  KLU in place of Sparse 1.3          below 0.00001 mV            33 to 35 s
  reltol 3e-3                         0.016 mV at +63 (tt)        29 s
  ==================================  ==========================  ===========

  Three scratch runs shared the cores, so times within a few seconds are
  alike. The run at +63 spends 20.3 s of its 28.9 s in loading the device
  models, over 21442 time points and 2.9 iterations each, with no time
  point rejected, so only fewer time points save much. A shorter settling
  time fails the comparison by the drift above. The shift table of 127
  operating points takes 23 to 33 s a sample. Neither skipping the first
  Newton iteration (noopiter) nor one DC sweep of a code that behavioural
  sources decode into the pins shortened it (the sweep gave the same table
  to 1e-8 mV, in 38.8 s against 33.1 s).

  The testbench now runs with the 15 ps step and writes only the window.
  It was compared with the reference run by ``signoff sim
  signoff/fantail.toml trim trim_4sigma --corner tt,ss_cold,ff_hot
  --samples 8 -j 3``, with the same mismatch draws (shift_63_mv equal in
  every sample). Every case meets the comparison. The table below gives
  the largest change of each figure from the reference run, in mV for the
  offsets before and after trim and in percent for step_mv and
  before_over_span.

  ===========  =======  =====  ==========  ==========  =======  =========
  Testbench    Corner   Codes  Before      After       step_mv  before/
                        equal  (mV)        (mV)        (%)      span (%)
  ===========  =======  =====  ==========  ==========  =======  =========
  trim         tt       8/8    0.007       0.006       0.44     0.14
  trim         ss_cold  8/8    0.005       0.013       0.56     0.12
  trim         ff_hot   8/8    0.003       0.003       0.28     0.04
  trim_4sigma  tt       2/2    0.008       0.039       -        -
  trim_4sigma  ss_cold  2/2    0.006       0.063       -        -
  trim_4sigma  ff_hot   2/2    0.009       0.013       -        -
  ===========  =======  =====  ==========  ==========  =======  =========

  Run at the same time on tt sample 1, one core each, the search and the
  end codes took 184 s with the 15 ps step and 262 s with the 10 ps step.
  Through ``signoff sim --corner tt --samples 2 -j 1`` a sample took 185
  and 192 s, against 283 and 291 s for the 10 ps testbench under a heavier
  load on the other cores. The cut is 30%, short of the 40% that was
  sought, and the step's own error grows about twice (from the
  differences between 10, 15 and 20 ps). Starting the transient with the x
  nodes held at their settled common mode by ``.ic`` (tt sample 1, code
  +63) brought the window mean at 100 ns to within 0.01 mV of the window
  at 990 ns, against 0.45 mV from the operating point, but it then drifted
  0.035 mV past that value by 200 ns. The slow part is therefore mostly
  the common mode of the x nodes, and a smaller part remains. This start
  was not carried further. The x nodes carry C_X (100 pF a side to vss
  through R_X), and the differential loop does not hold their common mode,
  which RF (3 kohm) charges with a time constant of about 300 ns, as
  measured. The error stands in the pending list.

8.4 Model
---------

Clipping run stopped on its common mode
  The first clip level, -10 dBm, drove the output 13 dB into compression,
  and the IF common mode ended 33 mV from vcm at tt, so the testbench failed
  the run. At -20 dBm the output peak is 0.61 of its linear value and the
  common mode ended 10 mV away. With the planted fault feedback_cap_doubled
  the same run ended 51 mV away while its mean over the window was 2.9 mV
  off, because a clipping output carries common-mode ripple of about 67 mV
  at twice the IF. Every run of the model testbench is now judged on the
  common mode averaged over its last IF period, still against 30 mV.

Fourth-order clip knee
  The first soft clip, y / (1 + (y / v_clip)^4)^(1/4), has no cubic term,
  but its fifth-order term falls on the third harmonic and the two-tone
  product below clipping. At tt the two-tone IIP3 read -9.35 dBm against
  -6.11 dBm predicted from a1 and a3, and the long two-tone sweep found no
  range of 3 dB a dB slope. The knee is now of twelfth order, which gives
  -6.09 dBm against -6.11 dBm.

Noise run of the model voided
  The model's ``.noise`` run stopped with no output, because the RF source
  had no AC value. The first RF source of the testbench now has one.

First candidates for the model's planted fault
  A feedback capacitor entered as W 415 (a slipped decimal point, ten times
  the capacitance) and a feedback resistor entered as L 7.2 were each
  caught by gain_tt at tt (12.9 dB and 18.8 dB), but neither left a
  response that one IF pole describes: the gain from 5 to 10 MHz fell by a
  ratio of 2.18 with the capacitor, more than one pole can give, and rose
  with the resistor. The model testbench refused both fits, so neither fault
  moved a figure of the model. The fault kept is both capacitors entered
  with MF=2. It moves the model's pole from 13.9 MHz to 6.85 MHz at tt
  (``signoff sim`` of the mixer and model testbenches on a patched copy)
  and is caught by if_rolloff, 4.48 dB at tt against 3 dB.

8.5 Third revision
------------------

The attempts below were scratch runs outside the project on copies of the
netlists: the no-LO AC loop gain of the loop testbench over the 40 passive
crossings (pm_dm is the lowest margin there) and the mixer testbench at the
worst crossings for the IF fall (passives high, 85 C, 1.71 V). Each line
gives the change against the line before unless it says otherwise.

==  =====================================================  ========  ==========  ===================================
No  Change                                                 pm_dm     if_rolloff  Result
                                                           (deg)     (dB)
==  =====================================================  ========  ==========  ===================================
1   CZ 0.5 pF across RL on the op-amp with C_X moved       50.5      not run     ring damped, but CZ loads d1 and d2
2   80 pF and 240 pF on lgate in place of CZ               not run   not run     notch margin 33 and 41 degrees; 240
                                                                                 pF is 0.028 mm2 of gate
3   R2 halved as well as R1                                not run   not run     gate swing 0.4506 V at ff_hot
                                                                                 against 0.45 V; R2 kept
4   CF 2.6 pF alone on the second revision's sizes         50.3      not run     the RF-CF zero is lead in the
                                                                                 feedback factor
5   RZ 3 and 4 kohm with CZ, CC 0.65 pF                    60.3,     3.67        margin back, fall too deep
                                                           62.0
6   R_X at half, a quarter and twice its width             47.2,     not run     R_X stays 47 ohm
                                                           30.2,
                                                           47.0
7   C_X 40 and 30 pF                                       56.5,     3.56, 3.51  the fall is not set by C_X
                                                           49.6
8   CC 0.39 pF, RZ 8 kohm, CF 2.6 pF                       51.9      2.16        fall met, margin lost
9   as 8 with second stage W 91 and 130, CS 0.29 pF        59.2      2.18        pm_cm 40.6 at the crossings
10  second stage W 112 and 160, CC 0.45 pF, RZ 6 kohm, CF  62.0      2.11        3.94 mW with passives high at 85 C
    2.5 pF                                                                       and 1.71 V
11  second stage W 98 and 140, CS 0.65 pF, else as 10      61.3      2.12        the full run fell 2.74 dB at fs
                                                                                 with passives high, 85 C, 1.71 V,
                                                                                 where the pair kept 0.025 V over
                                                                                 saturation
12  CF 2.2 pF on 11                                        60.1      2.47        no margin on either
13  loads W 750, second stage W 122 and 175 on 11          59.5      2.35        fall met, margin short
14  13 with CS 0.5 pF, CM 0.2 pF, CC 0.51 pF, CF 2.2 pF    62.2      2.22        kept; full run in section 7.1
==  =====================================================  ========  ==========  ===================================

The first trim fit (records to 800 ns, fitted from 400 ns) was chosen on
the circuit that still rang at 5 MHz, and one exponential cannot follow a
ring. With CZ and the halved R1 the fit starts at 100 ns, and the records
ended at 400 ns until the ff, cold, passives-high crossing fitted 0.051 mV
there (section 2.5). The same crossings found a four-sigma record at ss,
85 C, 1.71 V with passives low that rose, fell and rose again by 0.015 mV,
which one exponential over the whole record left undecided; the fit now
starts at the record's final approach.

The held-high start checked that the outputs were still within 0.1 V of
vdd at 1 ns. With the wider second stage they read 1.66 V at tt, because
the Miller capacitors first kick them to 2.4 V as d1 and d2 charge and the
second stage then pulls them down, so the check now takes their peak over
the first ns (2.45 to 2.59 V at the four corners).

8.6 Power-down
--------------

enable cuts every bias branch and holds the outputs at vss. The op-amp
pulls pbias and pgate to vdd, opens MB1 with a series switch and opens RL
from the load gate, and the DAC gates its tail with enable, pulls amp_out
to vdd, opens both sign switches through NOR gates and cuts its mirror
diodes. The ibias pin's current holds the op-amp's load gate and the DAC
mirror's gate, so neither recharges from zero at the wake. Figures are from
scratch runs of the power-down testbench at tt (fm_rfcore extracted) and,
where named, the whole four-corner run of commit cab694c.

- pgate pulled to vdd alone drew 75 uA in power-down, back through MC2 into
  the CMFB pair and MC3, and through MC4. MCS now opens MC2 from pgate.
- With the load gate left to discharge, the first stage had no load at the
  edge, d1 and d2 rose to vdd and the outputs sat near 0.14 V for about
  1 us (gain within 0.5 dB after 1.35 us). The load gate is now held.
- Held from the ibias diode at L 2 (0.756 V against 0.724 V), the loads
  sank twice the tail current and the outputs stayed dead for 550 ns. The
  reference diode and its mirrors now have the loads' L of 8 and about
  their current density (0.727 V against 0.717 V). MB1 now gives 19.93 uA
  instead of 21.3 uA, so the tail is 848 uA instead of 914 uA and the power
  at tt 3.32 mW instead of 3.61 mW. Every row is still met at the four
  corners (clean CI run of cab694c), but the model's in-band IIP3, then
  fitted from the 15 MHz harmonic, fell from -6.42 to -11.44 dBm at tt and
  from -9.56 to -12.60 dBm at ss_hot (section 3.2).
- RL connected to the held gate drew 4.7 uA of the ibias current and left
  the gate at 0.47 V. MLS1 and MLS2 open RL in power-down.
- Opening the loads' sources instead, so that d1 and d2 are held with the
  gate, kicked the gate down 0.27 V through the loads' gate-source
  capacitance at the edge and woke slower (gain after more than 1 us).
- In the DAC, amp_out pulled to vdd alone woke the gate shift to 1% in
  1.40 us, because the tail slewed it 0.7 V; CK, half of the amplifier's
  capacitor moved onto enable_n, pulls it down at the edge.
- nbias left to discharge woke the gate shift to 1% in 2.28 us, so it is
  held. ibias straight onto the mirror diodes landed 27 to 55 mV low; the
  diodes are cut and four units beside MB0 centre tt, and the hold is still
  22 mV high at ss_cold and 20 mV low at ff_hot, because a fixed 10 uA
  cannot follow the mirror's 3.4 to 5.4 uA.
- The offset at the end codes is the last figure to settle (0.98 us at tt,
  1.22 us at ss_hot), against the plan's 1 us aim. The sink drains rise
  from 0 V at the edge and lift nbias by about 80 mV, which decays with the
  mirror's own 325 ns. The wake row is set at 1.5 us from these figures.

The off current is 0.03 to 0.12 uA at the four corners, leakage only, so
the rows hold 1 uA at tt and 10 uA at every corner.

8.7 Third-order term
--------------------

Scratch runs of the two-tone testbench at tt (section 3.2); the three
lines after the first were on the earlier op-amp bias (914 uA tail), with
the IIP3 at -55 dBm a tone on transistors.

- The plan's products that fell only 12.8 dB for 6 dB below -41 dBm were
  a numerical floor of the default reltol. The first testbench set a
  tighter reltol before reset, which restored the deck's options, and the
  tones' own settling reached the product bins before 500 ns. reltol is
  now set after each reset, and the window opens at 800 ns.
- Tail 710 uA with CC 0.37 pF: -7.19 dBm against -7.30, at 2.76 mW; the
  pair's and loads' curvature is not the main term.
- Then the second stage at W 174 and 245 with CC 0.25 pF: -6.96 dBm at
  3.24 mW; loop gain at the IF gives little.
- Then the 20 pF shunt with CC 0.30 pF: -6.56 dBm, the start of attempt 1.
- The model's a3 from the 15 MHz harmonic read -11.44 dBm at tt against
  -7.80 to -9.97 dBm on transistors: the harmonic rose 3.8 dB a dB as the
  outputs neared their swing, and the IF amplifier's distortion grows with
  frequency, which a memoryless cubic cannot follow. a3 is now fitted from
  two tones at the model's own frequencies.
- The 20 pF shunt left pm_dm at 54.5 degrees at the slow crossing against
  55; a series resistor or a smaller C_X did not give the margin back
  without losing the gain. 10 pF a side kept 57.3 degrees there but 54.7
  at ss with passives low, -40 C and 1.71 V; 5 pF a side keeps both
  margins (section 3.2).

9. Rows not met
===============

Every row of the specification is met at every corner and over mismatch in
this revision, and so are the model's agreement (row model_gain) and the
project's rows. The stretch row iip3 is not met. The pending file lists
the parts not yet built: the layouts of the op-amp, the feedback network
and the macro, and review rows R26, R27 and R30 that come with them.

iip3 (stretch row, not met)
  The model's intercept at -40 dBm a tone, fitted from the transistors'
  two-tone products at each corner, is given by the sign-off run in the
  datasheet (section 4), against at least +5 dBm. The switch quad sets
  it: its on-resistance follows the voltage on its channels. Three
  recorded attempts and the kept common-mode shunt are in section 3.2,
  and linear switches in a scratch run gave only 4.6 dB more. The row
  gates nothing.

Planted fault quad_switch_to_wrong_half (caught)
  The fault moves M2 to the x_n rail in the sheet and the layout alike.
  With the bias current steered through the quad, the miswired circuit
  still gives about 21 dB at tt, over the 20 dB of row gain_tt. Row
  gain_typical holds the gain at tt at all three codes to the datasheet's
  24 dB minimum, chosen from the spread (the lowest of the four corners is
  about 25 dB and the codes at tt spread by 0.8 dB), and it catches the
  fault at 21.08 dB.

dac_step (met)
  The attempts are in section 2.4. The first run of 16 units missed on the
  matched circuit's margin, the second of 17 units missed over mismatch at
  1.073 mV, and the 19-unit mirror meets the row at every corner.

10. Studies of the first circuit
================================

The first circuit had no bias current through the quad, a fixed gate step of
2 mV a code and the first op-amp. Its studies chose the gate wiring and
showed why the bias current was needed. They are kept for that reason, and
no figure in this section describes the present circuit.

10.1 Gate wiring
----------------

The trim's authority was measured with ``make characterise`` at tt
(1.80 V, 27 C) on the schematic, at codes -63, -32, 0, +32 and +63, first on
the matched circuit with a 0.2 mV source in series with one op-amp input,
then with a 3 mV source in series with the gate of M1, then over 8 mismatch
samples (seeds 1 to 8). The DAC step was 2 mV of gate shift per code
(126.0 mV at code 63). Offsets are the mean differential IF over 20 LO
periods after 200 ns, in mV.

The table below gives the offsets and the least-squares slope.

=======  ============  =====  ========  ========  ========  ========  ========  ========  ======
Wiring   Case          Seed   -63       -32       0         +32       +63       mV/code   Roots
=======  ============  =====  ========  ========  ========  ========  ========  ========  ======
half     0.2 mV amp    -      2.135     3.732     5.077     5.351     5.569     0.0269    0
half     3 mV gate     -      -1.733    -0.825    -0.016    0.788     1.696     0.0268    1
LO       0.2 mV amp    -      3.856     4.542     5.076     4.541     3.854     0.0000    0
LO       3 mV gate     -      -0.019    -0.019    -0.016    -0.019    -0.019    0.0000    0
half     mismatch      1      -0.643    0.474     1.427     2.075     2.801     0.0269    1
half     mismatch      2      -0.174    1.094     2.230     2.847     3.437     0.0284    1
half     mismatch      3      -9.870    -10.535   -10.902   -8.780    -6.243    0.0285    0
half     mismatch      4      1.186     2.709     4.088     4.477     4.718     0.0280    0
half     mismatch      5      -12.612   -13.847   -14.642   -12.105   -9.017    0.0283    0
half     mismatch      6      2.474     4.084     5.449     5.682     5.830     0.0263    0
half     mismatch      7      -7.708    -7.899    -7.926    -6.243    -4.239    0.0272    0
half     mismatch      8      4.494     6.424     8.027     7.990     7.835     0.0261    0
=======  ============  =====  ========  ========  ========  ========  ========  ========  ======

The figure below plots the same runs (``make wirings-plot``, from the
results of the first circuit's ``make characterise`` with ``--wirings``,
schematic).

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
* The LO wiring keeps the quad symmetric, so its curve was even in each of
  the 8 mismatch samples, with no root, and its span is zero.

The half wiring is therefore kept, as the only wiring with any odd
authority. The step was chosen from the gain cost of a large shift rather
than from the slope: at 5 mV a code the mixer testbench at tt gave 25.7 dB at
code 0, 24.7 dB at code 16, 22.6 dB at code 32 and 18.2 dB at code 48 (8.3 dB
at code 63), so that DAC range cost the gain row. At 2 mV a code the gain at
codes +-63 is 22.5 dB against 24.6 dB at code 0, and the output step is
0.054 mV, far inside the 1 mV limit. The rows offset and dac_span were unmet
with this result.

10.2 Attempts on the first op-amp
---------------------------------

These rows were unmet with the first op-amp, and the second revision's
op-amp meets them (section 3). The attempts are kept as the record.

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
  the second pole above 100 MHz into about 7 pF. The first op-amp had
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
  project's row loop_op_cm holds it to 30 mV. The second revision took the
  next step, a CMFB with more gain and its own compensation, so that the
  second stage can take the current that the differential loop needs.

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
  The DAC could not reach the before-trim spread (section 10.1). In the full run
  the trim moved the offset by about 2.5 to 5.6 mV at code +-63, more than
  the characterisation's odd part alone, because the even fall of the op-amp
  term helps on the side that the search picks. Between 3 and 4 of 8 samples
  end inside +-3 mV at each corner.

if_rolloff (project row, at most 3 dB)
  Attempt 1, the first op-amp with CF 5 pF: 4.12 dB at ss_hot (section 10.3).

10.3 IF bandwidth of the first op-amp
-------------------------------------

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

