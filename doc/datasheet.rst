==========================
Fantail-Mixer: datasheet
==========================

1. Description
==============

Fantail-Mixer is a 1.5 GHz direct-conversion downconversion mixer for
SKY130 at 1.8 V. It converts an RF input from a 100 ohm differential source
to a zero-IF voltage with 27 dB of conversion gain and an IF band of at
least 10 MHz,
for one channel of an I/Q receiver.

The RF input is AC-coupled by 10 pF MIM capacitors into a passive quad of
four nfet_01v8 switches in triode. The quad commutates the RF current into
the virtual ground of a fully differential two-stage Miller op-amp with a
PMOS input pair, whose RF-CF feedback (3 kohm, 2.2 pF) sets the gain and
the IF pole. A 50 pF capacitor across the op-amp inputs holds them quiet
at the LO, and 5 pF from each input to vss holds their common mode there,
which would otherwise curve the switches. A resistive-sense common-mode
loop holds the outputs, and
through RF the switch channels, at vcm. The LO is AC-coupled onto the
switch gates by 2 pF MIM capacitors, and res_high_po resistors bias the
gates at vgate.

The output offset is trimmed without a DC servo in the IF path. A 6-bit
plus sign current DAC sinks current from one of the two gate bias nodes,
which shifts the DC level of the LO on one half of the quad. A 45 uA bias
current flows through each RF node of the quad, and the shift steers it
between the halves, so the output offset moves by about 0.51 mV a code,
33 to 35 mV each way over the code range. The DAC's LSB current follows the
overdrive of a replica switch, so the reach holds over process, supply
and temperature. Each part's code is found by a three-point fit of the
offset against the shift (section 5).

The figure below shows the signal path. The quad, the LO coupling and bias
network and the DAC form the drawn core (fm_rfcore). The op-amp and the
feedback network are schematic cells.

::

              10 pF                 fm_quad                      fm_opamp
   rf_p ------||-----+----------- M1..M4 ------- x_p -----+---[>  ]---+----- if_p
   rf_n ------||-----+              ||||         x_n -----+---[   ]---+----- if_n
                                  g1..g4                  |  RF || CF  |
                                    ||                    +------------+
   lo_p, lo_n -- C_LO (fm_lo_bias) -++-- R2 -- hp, hn -- R1 -- vgate
                                               |
                    trim5..trim0, trim_sign -> fm_trim_dac (sinks from hp or hn)

The IP contains no logic. The trim code is applied at the pins.

2. Ports
========

The top cell is ``fantail_mixer`` (spice/fantail_mixer.spice), with the
ports below in this order.

==============  =========  ====================================  ==========================================
Port            Direction  Level                                 Function
==============  =========  ====================================  ==========================================
rf_p, rf_n      in         AC, 100 ohm differential source       RF input
lo_p, lo_n      in         0.5 V peak per side through 50 ohm    LO input, 1.5 GHz
if_p, if_n      out        0.6 V common mode                     IF output, for 2 pF per side
vcm             in         0.6 V                                 IF common-mode reference
vgate           in         1.2 V                                 gate bias reference, sources the DAC current
ibias           in         10 uA into the pin                    op-amp bias
trim5 to trim0  in         CMOS, 0 or vdd                        DAC magnitude, trim5 is the MSB
trim_sign       in         CMOS, 0 or vdd                        0 lowers the half feeding x_p, 1 the other
enable          in         CMOS, 0 or vdd                        high to operate, low for power-down
vdd, vss        supply     1.71 to 1.89 V                        supply and ground
==============  =========  ====================================  ==========================================

3. Operating conditions
=======================

The IP is specified over the conditions below. The four sign-off corners
are tt (1.80 V, 27 C), ss_cold (ss, 1.71 V, -40 C, resistors and
capacitors high), ss_hot (ss, 1.71 V, 85 C, high) and ff_hot (ff, 1.89 V,
85 C, low).

=========================  =====================================
Condition                  Value
=========================  =====================================
Supply vdd                 1.71 to 1.89 V
Temperature                -40 to 85 C
LO                         1.5 GHz, 0.5 V peak per side, 50 ohm
RF source                  100 ohm differential
IF load                    2 pF per side
vcm, vgate, ibias          0.6 V, 1.2 V, 10 uA
=========================  =====================================

4. Electrical characteristics
=============================

The figures come from the runs below. Source E is the whole mixer with the
drawn core extracted from its layout and the op-amp and feedback network
as schematics with estimated wire loads, S is the whole mixer on
schematics, and M is the Verilog-A model fitted at the same corner
(section 7).

====  ===============================================================================
Run   Command
====  ===============================================================================
A     ``signoff run signoff/fantail.toml`` made by ``.ci/run`` on a clean clone of
      revision 95239f5, with an empty HOME
B     ``make model-sweeps RUN=...`` and ``make model-trim RUN=...`` on the run
      folder of run A
C     ``make crossings`` (design notes, section 7), outside the locked corners
D     ``make characterise`` (design notes, section 2.3) on revision 95239f5,
      matched circuit
====  ===============================================================================

The table below gives the minimum, typical (tt) and maximum over the four
corners, and over the eight mismatch samples a corner where the row is
statistical. Gain is quoted from the source's open-circuit voltage with
-40 dBm available, 5 MHz above the LO.

===================================  ==================  =======  =======  =======  =========  ======  ===
Parameter                            Condition           Min      Typ      Max      Unit       Source  Run
===================================  ==================  =======  =======  =======  =========  ======  ===
Conversion gain                      code 0              26.24    27.66    28.18    dB         E       A
Conversion gain                      codes -63, 0, +63   25.48    26.88    28.18    dB         E       A
Conversion gain, guaranteed          every code          24                         dB
IF roll-off, 2 to 10 MHz             code 0              0.29     0.74     1.58     dB         E       A
IF 3 dB corner                       code 0              13.8     21.4     34.7     MHz        M       B
Input noise at 1 MHz                 .noise estimate     4.92     6.35     7.35     nV/rtHz    E       A
Input 1 dB compression               code 0              -23.8    -22.8    -22.4    dBm        M       B
IIP3, in band                        5 and 6 MHz tones   -10.32   -8.85    -7.07    dBm        M       A
IIP3, out of band                    20 and 35 MHz       -7.38    -3.74    -0.09    dBm        M       A
                                     tones
Output offset before trim            one draw of 8       5.23     5.83     6.37     mV         E       A
Output offset after trim             8 samples           -0.319            0.300    mV         E       A
DAC step at the output               8 samples           0.652             0.759    mV         E       A
Gate shift per code                  matched             1.670    1.921    2.149    mV         E       A
Trim reach at the output             matched, each way   32.99    32.99    34.74    mV         S       D
Offset over reach                    one draw of 8       0.153    0.179    0.186               E       A
DAC DNL                              matched             0.0042   0.0043   0.0048   LSB        E       A
Phase margin, differential loop      LO on and off       68.6     75.6     95.1     deg        E       A
Phase margin, common-mode loop       LO on and off       52.9     55.0     58.3     deg        E       A
IF common mode after start-up        from 0.6 V          0.09     2.14     3.90     mV         E       A
Power                                tt                           3.32              mW         E       A
Model gain error                     codes -63, 0, +63   0.0130   0.0201   0.0272   dB         M       A
===================================  ==================  =======  =======  =======  =========  ======  ===

Typical is the tt corner, and for conversion gain over codes and the two
phase margins the lowest figure at tt, for noise the highest. The
before-trim offset and the offset over reach are each the sigma of one draw
of eight mismatch samples a corner, which another draw of eight can move by
about a quarter either way. The minimum conversion gain of the
IP is 24 dB over the four corners and the whole code range, 1.48 dB
under the lowest figure measured, and the sign-off holds the gain at tt to
it at codes -63, 0 and +63 (row gain_typical). The reach is read by the
model testbench at codes -63 and +63 (transistor runs, 100 to 300 ns).
Each output offset is the mean of the last 10 ns of a 500 ns transient,
and an exponential fit of the 10 ns window means from 100 ns gives its
residue, held within 0.05 mV at every corner and sample (design notes,
section 2.5).

The noise figure is a ``.noise`` estimate with one phase of the quad held
on, referred to the input through the conversion gain measured with the LO
running, because ngspice has no periodic noise analysis. IIP3 and the
compression point are from the model, whose third-order term is fitted from
the transistors' two-tone products at -46 and -40 dBm a tone at the same
corner (section 4.2). The IIP3 misses the specification's stretch figure of
+5 dBm.

4.1 Power-down
--------------

With enable low the op-amp's bias branches, its CMFB and the DAC's
reference amplifier, mirror and sinks carry no current, both sign switches
are open and the IF outputs are held at vss. The trim pins keep their code.
The ibias pin's 10 uA keeps flowing into its reference diode, which holds
the op-amp's load gate and the DAC mirror's gate near their operating
levels, so the mixer wakes without recharging them from zero. The figures
below are from the power-down testbench, fm_rfcore extracted and the
op-amp and feedback network from their schematics (run A), codes -63
and +63, LO and RF running.

====================================  =========  ===========  ==================
Parameter                             Limit      Typical      Worst (corner)
====================================  =========  ===========  ==================
Off current, vdd, vcm and vgate       1 uA (tt)  0.033 uA     0.115 uA (ff_hot)
Output level in power-down            none       0.04 mV      0.04 mV (ss_hot)
Wake to gain within 0.5 dB            none       0.57 us      0.72 us (ss_hot)
Wake to offset within 0.5 mV          none       0.98 us      1.22 us (ss_hot)
Wake to IF common mode within 10 mV   none       0.56 us      0.72 us (ss_hot)
Wake time, all three                  1.5 us     0.98 us      1.22 us (ss_hot)
====================================  =========  ===========  ==================

The off-current row at every corner holds 10 uA. The wake is read from one
IF period (10 MHz) window means, each credited at its end, starting from
the power-down operating point, which is the state after a long
power-down. The offset at the end codes is the slowest figure, because the
sink drains rise from 0 V at the edge and lift the DAC mirror's gate, which
then recovers with its own time constant of about 325 ns.

4.2 Third-order intercept
-------------------------

The in-band IIP3 of the table in section 4 is the model's, from two tones 5
and 6 MHz above the LO at -40 dBm a tone, with the model's a3 fitted at
each corner from transistor two-tone runs at -46 and -40 dBm. The
out-of-band figure is the model's for tones 20 and 35 MHz above the LO,
whose lower product falls at 5 MHz, referred to the input through the gain
at 5 MHz; it is printed beside the iip3 row and never replaces it. The
table below is the check on transistors at tt, code 0, from the two-tone
testbench (``make two-tone``; ``--at level_low=... --at level_high=...``
for other levels), fm_rfcore extracted and the op-amp and feedback network
from their schematics, commit 95239f5, read over 800 ns to 1.8 us.

==========  ===========  =====================  =====================
Tones       Tone level   Products               IIP3
            (dBm)        (dBc)                  (dBm)
==========  ===========  =====================  =====================
in band     -55          -97.98                 -6.01
in band     -49          -84.44                 -6.78
in band     -43          -68.76                 -8.62
in band     -37          -60.44                 -6.78
out of      -55          -92.02                 -8.99
band
out of      -49          -77.60                 -10.20
band
==========  ===========  =====================  =====================

In band the products rise 3.26 dB a dB from -55 to -49 dBm and 2.4 from
-43 to -37 dBm, so the intercept moves within 2.6 dB over the four levels.
The model's figure at tt, -8.85 dBm at -40 dBm a tone, lies between the
transistors' -8.62 and -6.78 dBm at -43 and -37 dBm. Out of band the
products rise only 2.4 dB a dB, and the transistors' intercept, -9.0 to
-10.2 dBm, is about 5 to 6 dB under the model's -3.74 dBm at tt. The
model's cubic acts after its IF pole, which has already cut the 20 and
35 MHz tones, while on transistors the quad curves them before the op-amp
filters them, so the model's out-of-band figure is optimistic by that
much. The design notes (section 3.2) give the check before the shunt and
the attempts.

5. Offset trim
==============

The offset is trimmed once per part, at its operating corner, with no RF
input and the LO running. The output offset is measured at codes -63, 0 and
+63, and the DC shift between the gate bias nodes hp and hn at every code.
A parabola is fitted to the offset against the measured shift. The
candidates are the roots in range, the vertex if it is in range, and both
end codes, and the candidate with the smallest fitted offset is chosen. A
refit on the side that holds the null, with codes nearer to it, follows,
and one confirming run at the chosen code gives the offset after trim. The
trim testbench (``benches/trim.py``) runs exactly this search.

The figure below shows the offset against code at the four corners, each
sample's measured points and fits, and the DC gate shift against code
(run A, source E).

.. image:: figures/offset_code.png

The figure below shows the offset before and after trim over the eight
mismatch samples of each corner (run A, source E).

.. image:: figures/offset_trim.png

On the model, 100 parts a corner drawn with the before-trim spread of run A
all end within +-0.28 mV after the same search (run B). For the same
samples the model chooses codes up to 3 smaller in size than the
transistors, because its offset is a parabola and the transistors' offset
bends at the ends.

6. Typical characteristics
==========================

The figure below shows the model's gain against IF frequency at the four
corners, with the transistor gains at 2, 5 and 10 MHz as markers (run B
from the model fitted in run A, and run A for the markers).

.. image:: figures/gain_if.png

The figure below shows the input-referred noise density against frequency,
a ``.noise`` estimate with the switches held static (run A, source E).

.. image:: figures/noise_frequency.png

The figure below shows the differential loop gain and phase, with the LO
running (transient injection) and with no LO (AC analysis) (run A,
source E).

.. image:: figures/loop_gain.png

7. Behavioural model
====================

The Verilog-A model ``model/fantail_mixer.va`` has the ports of
fantail_mixer and compiles with OpenVAF (``make model``). Its differential
IF output is a1 (1 + g1 d + g2 d^2) u + a3 u^3 + c0 + c1 d + c2 d^2,
soft-clipped at v_clip, where u is the RF voltage times tanh(k_lo v_LO)
through one IF pole f_pole and d is the gate shift that the trim pins set.
It carries the input noise (white and 1/f) as noise sources, an input
resistance r_in and the supply current. With enable low it draws i_off and
pulls each IF pin to v_off through r_off (750 ohm), fitted from an
enable-low transistor run and checked against it to 1 nA and 0.1 mV. The model testbench fits every
parameter from transistor runs at the corner in question and writes the
card to ``model_parameters.json`` in its run folder. The table below gives
the main parameters (run A).

=======  ======  =======  =======  ======  =====  ======  =======  ========
Corner   a1      f_pole   a3       v_clip  r_in   c1      d_code   vn_white
                 (MHz)    (1/V2)   (V)     (ohm)          (mV)     (nV/rtHz)
=======  ======  =======  =======  ======  =====  ======  =======  ========
tt       89.53   21.56    -15852   1.328   77.1   -0.277  1.921    2.65
ss_cold  87.38   16.49    -8760    1.450   93.0   -0.336  1.670    2.43
ss_hot   89.13   13.82    -19843   1.285   92.3   -0.286  1.956    3.33
ff_hot   74.23   35.14    -16052   1.175   78.1   -0.258  2.149    3.09
=======  ======  =======  =======  ======  =====  ======  =======  ========

vn_white is referred to the RF pins. It is instantiated as an OSDI device,
for example ``N1 rf_p rf_n lo_p lo_n if_p if_n vcm vgate ibias trim5 trim4
trim3 trim2 trim1 trim0 trim_sign enable vdd 0 fm`` with ``.model fm
fantail_mixer a1=89.53 ...``, after ``osdi build/model/fantail_mixer.osdi``.

8. Circuit
==========

The leaf sheets below are drawn in xschem with each stage in a titled box,
and carry the operating point at tt with the LO off (code 0, and code +63
where marked), from ``make schematic-op`` on the schematic netlists. The
pictures come from ``make schematic-plots``. The trim DAC sheet is drawn by
hand, with one bus-indexed instance for each group of equal units.

The switch quad and its RF-side bias sinks:

.. image:: figures/fm_quad.png

The LO coupling, the gate bias network and the reference resistor:

.. image:: figures/fm_lo_bias.png

The trim DAC, with its replica switch, reference, unit sinks and sign
steering:

.. image:: figures/fm_trim_dac.png

The op-amp, with its bias, input stage, second stage, CMFB and start-up
pull-downs:

.. image:: figures/fm_opamp.png

The RF-CF feedback network, the input capacitor C_X and the common-mode
shunt:

.. image:: figures/fm_feedback.png

9. Layout
=========

The drawn core fm_rfcore is 133.7 by 306.4 um. It places the quad as a
common-centroid array of finger pairs with dummies and a guard ring, the
four LO capacitors and gate resistors as matched arrays, and the DAC's unit
sinks as one array with dummies. It has no DRC error and matches its
schematic in LVS (``signoff run signoff/fm_rfcore.toml``), and its smallest
gate swing is 0.452 V at ff_hot. The op-amp and feedback network are not
drawn.

.. image:: figures/fm_rfcore_layout.png

10. Verification
================

The sign-off configuration judges every row of the specification at the
four corners, with eight mismatch samples a corner for the trim rows. The
planted faults below are patches to a copy of the project that a designer
could make.

============================  ============================================  ======================
Fault                         Change                                        Result
============================  ============================================  ======================
dac_msb_high                  MSB unit sinks 5% wide, sheet and layout      caught, dac_dnl
quad_switch_to_wrong_half     switch M2 on the x_n rail, sheet and layout   caught, gain_typical
feedback_cap_doubled          both CF entered with MF=2                     caught, if_rolloff
r2_to_wrong_half              a gate resistor on the wrong half node        caught, LVS
bias_branch_on_in_power_down  MB1's enable switch tied to vdd               caught, off_current_tt
============================  ============================================  ======================

The miswired quad still gives about 21 dB at tt, over the 20 dB limit of
the gain row, because the steered bias current keeps one half working, and
the 24 dB minimum catches it.

Outside the four corners, the shortest testbenches were run at three
crossings that the specification's ranges allow, and the mixer and loop
testbenches with resistors and capacitors both high and both low at every
transistor corner, both temperature ends and both supply ends (run C,
source E). Every row of the specification was met there. The IF fall from
2 to 10 MHz stayed at or under 2.22 dB (fs, 85 C, 1.71 V, passives high)
and the differential margin at or over 62.2 degrees (ss, -40 C, 1.71 V,
passives low). At fs, 85 C and 1.71 V the input pair keeps 0.052 V over
saturation, and with passives low the gain there is 23.9 dB (design notes,
section 7.1).
