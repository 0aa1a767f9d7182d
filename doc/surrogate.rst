Surrogate
=========

The surrogate predicts the tables of a pad at a pad supply and temperature that were never simulated. ``thrupad::train -cell C -samples N`` runs the pad at N points of a fixed design over the training box of 3.0 V to 3.6 V and -40 C to 125 C at one process corner (``-corner``, default typ), fits every table point as a smooth function of supply and temperature by least squares, and writes the fit to ``build/surrogate/CELL/CORNER.fit``. ``thrupad::predict -cell C -vdd V -temp T`` reads the fit and returns a model dict for the point, with every table that an extraction gives, and ``-out FILE`` writes it as an IBIS file. The core supply stays at the corner's value. ``thrupad::score -cell C`` compares the predictions with direct extractions at held-out points.

Training
--------

You train one cell in one ngspice session. Its control script sets each point with ``alter VIOVDD`` and ``option temp`` and runs the DC sweeps of every driver state from -4.2 V to the point's supply plus 4.2 V, the C_comp analysis and the receiver sweeps at every point, and then the four transients of every point, to 15 ns each. The DC parts run ahead of the first transient, since after a transient the off sweep of an InOut pad can converge to a second solution. The session is cached like an extraction. With ten points, the count that CI trains, the sessions of the ``.ci/run`` at commit 331b0eb took 51.1 s, 56.4 s and 51.7 s for sg13g2_IOPadTriOut4mA at typ, min and max, 63.4 s, 71.0 s and 62.2 s for sg13g2_IOPadOut16mA and 5.8 s, 5.2 s and 5.5 s for sg13g2_IOPadIn, on one core each (8-core host, the nine sessions in one pool).

The design takes the four corners of the box, then points of the Halton sequence in bases 2 and 3 from index 2. Supplies are rounded to 10 mV in whole millivolts with halves up, so that every fit grid point is a swept point of every sample. Six points add 3.15 V, 70 C and 3.45 V, -21.6667 C. Supply and temperature are scaled to -1 and +1. The terms are 1, v, t, v·t and t², and v² from seven points, except for the clamp tables of a pad with an off state, which are fitted in temperature alone (see Fits), and the waveforms, which add v·t² and t³ from ten points (see Waveforms and [Ramp]). The full design and every leave-one-out subset must have a condition number of at most 1000 with every term set in use, which is checked for every accepted N (6 to 12) in ``tests/surrogate.test`` and again at run time. The worst leave-one-out condition number is 201 at N = 6 for the two-axis terms, 87.8 at N = 8 for the terms in temperature alone and 54 at N = 10 for the waveform terms.

Fits
----

======================  ==============================================================
table                   fitted on
======================  ==============================================================
[Pulldown]              pad voltage; an Output pad's points above the supply as the
                        pad voltage minus Vcc
[Pullup]                Vcc minus the pad voltage; an Output pad's points below
                        ground as the pad voltage
[GND Clamp]             pad voltage, held at its Vcc value above Vcc, in temperature
                        alone
[POWER Clamp]           Vcc minus the pad voltage, in temperature alone
C_comp, Vinl, Vinh      single values
======================  ==============================================================

Every I-V grid is 10 mV and every current is fitted as it is. An Output pad's driving tables keep the clamp currents, whose knees sit at a fixed distance from their own rail, so the points beyond the far rail are fitted in that rail's frame. The predicted tables are built on the axes that an extraction at the same supply uses and placed as extracted tables are.

The clamp tables of the 3-state, I/O and Input pads hang on one rail each. [GND Clamp] is the off current against the pad voltage, and [POWER Clamp] the off current against Vcc minus the pad voltage, with the driver's gates held at their own rails. In these frames the current does not depend on the pad supply: over the 30 points of the DC grid the tables of every such pad at 3.0 V and at 3.6 V differ from those at 3.3 V by at most 0.0008 % of max(|I|, 2 mA) (``scripts/study_surrogate.tcl`` data, sg13g2_IOPadTriOut30mA [POWER Clamp] 0.54 V above Vcc at 110 C). They are therefore fitted in temperature alone, so that every sample counts towards the temperature curve:

=========  ===========================
samples    terms
=========  ===========================
6          1, t, t²
7          1, t, t², t³
8 to 12    1, t, t², t³, t⁴
=========  ===========================

At 6, 7 and 8 samples the design holds one temperature more than its terms need (four, five and six temperatures), so a leave-one-out subset that drops an interior sample keeps exactly as many temperatures as terms and is solved exactly; from 9 samples each subset keeps at least one more (test ``rail-design-temperatures``). ``train`` checks the assumption on its own samples: wherever two samples share a temperature at different supplies (the box corners), their clamp currents must agree at every grid point within 0.1 % of max(|I|, 2 mA), and otherwise ``train`` fails with the table, the voltage, the two supplies and the temperature. A netlist whose clamps follow the supply is therefore never fitted in temperature alone without a word.

Clamp knees
-----------

The clamp knees were the hardest part of the fit. At 0.84 V above the supply the [POWER Clamp] current of sg13g2_IOPadTriOut30mA is 2.82 mA at -40 C, 3.01 mA at 0 C, 3.39 mA at 25 C, 6.01 mA at 85 C and 8.82 mA at 125 C at every supply, because the output PMOS, whose gate and well sit at iovdd, conducts backwards once the pad is a threshold above the rail, and its threshold falls with temperature. The curve is flat and then steep. In the logarithm it bends twice, which a polynomial in temperature follows worse than the current itself. The fits below were scored with ``thrupad::score``'s formulas on direct extractions at the 33 default points of the score and five more (3.6 V at 40 C, 3.0 V at 100 C, and 3.3 V at -40 C, 40 C and 125 C), all taken from the same cached sessions by ``scripts/study_surrogate.tcl``. The figures are the worst [POWER Clamp] error of sg13g2_IOPadTriOut30mA over those 38 points, in percent of max(|I|, 2 mA), for each sample count:

==========================================================  =====  =====  =====  =====  =====  =====  =====
fit                                                         6      7      8      9      10     11     12
==========================================================  =====  =====  =====  =====  =====  =====  =====
arsinh(I / 1 uA) on 1, v, t, v·t, t² (v² from 7)            8.56   9.29   10.98  8.88   8.89   9.59   7.28
arsinh(I / 1 uA) in temperature alone, cubic from 7         8.14   6.85   4.48   4.89   5.48   4.14   4.14
current in temperature alone, cubic from 7                  20.77  6.01   3.80   4.17   4.65   3.53   3.54
current in temperature alone, cubic at 7, quartic from 8    20.77  6.01   2.19   2.19   2.15   2.49   2.49
==========================================================  =====  =====  =====  =====  =====  =====  =====

The last row is the package's fit. The first was the fit before, which missed at every count. The quadratic of six samples (20.77 % at 0 C) cannot follow the knee with four temperatures, and seven samples still leave 5.22 % at 110 C and 6.01 % at 3.0 V and 100 C, so the two 30 mA pads with a driver off need eight samples. sg13g2_IOPadTriOut16mA and sg13g2_IOPadInOut16mA miss at six (11.05 % at 0 C) and meet from seven (3.23 %). The review of the earlier fit also tried 1/T as the temperature variable (12.7 %), a frame that follows the knee voltage (5.8 %) and other arsinh scales, on its own sweeps; none of those was run here.

Waveforms and [Ramp]
--------------------

Each of the four transients of a sample (rising and falling, into 50 ohm to 0 V and to Vcc) is reduced to a fixed set of 110 numbers, which are fitted one by one like the I-V points. The pad does not move monotonically: the output gates couple to the pad, so it first moves with its edge by up to about 1 % of the swing, then against it, and only then swings. The waveform is therefore split at its main dip, the deepest excursion against the edge before the 10 % crossing (the last of equally deep samples).

=========================  ==================================================================
part                       fitted as
=========================  ==================================================================
before the dip             the voltage, in shares of the swing, at 51 equal shares of the
                           dip's time, plus that time and the dip's depth
edge from the dip          the crossing times of 0 %, 0.5 %, 1 %, 2 %, 4 % ... 98 %, 99 %,
                           99.5 %, 99.9 % and 100 % of its own extent (56 levels)
end                        the extraction's table end, 1.2 times the time after which the
                           pad stays within 0.1 % of its final value (the 100 % level)
=========================  ==================================================================

The times (the dip's time, the edge's crossing times and the end) are fitted as log(t + 50 ps), where 50 ps is the c2p edge, because supply and temperature scale a delay by a factor rather than shift it, and the offset keeps a dip at t = 0 finite. The shares are fitted as they are. On sg13g2_IOPadTriOut4mA with seven samples the worst waveform voltage over the 38 study points fell from 3.20 % with the times fitted as they are to 2.12 % in the logarithm, and the worst [Ramp] error from 0.86 % to 0.51 %. With six samples it fell from 6.24 % to 5.49 % and still misses at 3.6 V (5.16 % at 25 C, rising into 50 ohm to 0 V), so CI trained seven before the min and max fits came in.

At the min corner (mos_ss with a core supply of 1.08 V) the rising delay bends in temperature much more at the top of the supply range than at its foot. The 50 % crossing of sg13g2_IOPadTriOut4mA rising into 50 ohm to 0 V, from direct extractions, moves from 1479 ps at -40 C to 1850 ps at 25 C and 2005 ps at 85 C at 3.6 V, where it is flat from 85 C to 125 C, while at 3.0 V it rises from 1188 ps to 1416 ps, 1580 ps and 1667 ps at 125 C. The two-axis terms give every supply the same curvature in temperature, so the fit misses between the box corners at 3.6 V. The waveform fits therefore take their own terms, the design's terms and from ten samples v·t² and t³ as well:

==========  ==========================================
samples     waveform terms
==========  ==========================================
6           1, v, t, v·t, t²
7 to 9      1, v, t, v·t, t², v²
10 to 12    1, v, t, v·t, t², v², v·t², t³
==========  ==========================================

``reports/surrogate_study_min.txt`` (``tclsh scripts/study_surrogate.tcl -corner min`` with the variants of ``scripts/study_wave_terms.tcl``) scores both term sets on sg13g2_IOPadOut16mA and sg13g2_IOPadTriOut4mA at min for 7 to 12 samples. With the design's terms alone the waveform voltage misses at 3.6 V and 25 C at every count (18.33 % and 44.89 % at seven samples, 6.96 % and 15.86 % at ten), and with the waveform terms at ten samples the worst figures are 0.88 % and 2.20 %. At nine samples the eight terms would meet too (4.68 % on sg13g2_IOPadTriOut4mA, variant from_nine), but they would pass the noise of one sample to a held-out point up to 25.6 times, against 3.4 times at ten (``tests/surrogate.test``: wave-terms-noise-gain), so they start at ten. CI and ``make signoff-full`` train ten samples, and ``train`` without ``-samples`` runs ten.

The small wiggles near the input edge come and go across the box, so a fit that cut the waveform at every reversal would change its structure from sample to sample. As voltages at fixed shares of the dip's time they stay smooth amplitudes, and samples with different numbers of wiggles train together (``tests/wave_shape.test``: train-wiggle-counts). The edge after the dip must be monotonic within 0.05 % of the swing, and ``train`` fails with the point of a sample whose edge turns back by more. The crossings are taken on the running maximum of the edge, so a smaller turn back does not move them.

A predicted waveform is rebuilt from its shares between a start and an end voltage, which come from the operating points of the predicted I-V tables in its fixture, so that its end points agree with its own I-V tables. The rebuilt points are placed as extracted waveforms are. [Ramp] is computed from the rebuilt waveforms into 50 ohm to 0 V (rising) and to Vcc (falling), in the same way as extraction computes it.

Predicted IBIS file
-------------------

``thrupad::predict ... -out FILE`` writes the predicted model with the project's writer and reads it back, as every written file is read back. With one supply and one temperature, the typ column holds the prediction, and min and max are NA. [Voltage Range] and [Temperature Range] hold the point. The header names the cell, the corner's sections, the number of training samples and the flags. ``thrupad::playback`` plays the file back against the transistor pad at the point of its typ column, so you can check a prediction in your own load::

    thrupad::predict -cell sg13g2_IOPadTriOut4mA -vdd 3.15 -temp 85 -out tri.ibs
    thrupad::playback tri.ibs -cell sg13g2_IOPadTriOut4mA -fixture {Vf 0 Rf 50}

In ``tests/predict.test`` (predict-playback, on a fit of six samples) this file played back within 0.051 % (falling 20 % to 80 % time) into 50 ohm to 0 V and within 0.103 % (falling 20 % to 80 % time) into 50 ohm to 3.15 V, in the tests of the ``.ci/run`` at commit d7fa33c. ``tests/peers.test`` (peers-predicted) reads it with both peer readers.

Three process corners
---------------------

``thrupad::train -corner min`` and ``-corner max`` fit the ss and ff sections over the same box and with the same design as typ. The session runs the pad with the corner's own device sections and core supply, and only the pad supply and temperature move with the design points. Each corner has a fit file of its own beside ``typ.fit``:

======  ==========================  ============  ===================================
corner  device sections             core supply   fit
======  ==========================  ============  ===================================
typ     mos_tt, dio_tt, res_typ     1.2 V         ``build/surrogate/CELL/typ.fit``
min     mos_ss, dio_ss, res_wcs     1.08 V        ``build/surrogate/CELL/min.fit``
max     mos_ff, dio_ff, res_bcs     1.32 V        ``build/surrogate/CELL/max.fit``
======  ==========================  ============  ===================================

``thrupad::predict -corner min -vdd V -temp T`` returns the ss prediction at your point. Given as three values each, in typ, min, max order, ``-vdd`` and ``-temp`` ask for a three-column model, and with ``-out`` for a three-column IBIS file. This is the file that a signal-integrity user wants: your own supply tolerance and temperature range, in the columns that every IBIS simulator reads::

    thrupad::train -cell sg13g2_IOPadTriOut4mA -corner min -samples 10
    thrupad::train -cell sg13g2_IOPadTriOut4mA -corner max -samples 10
    thrupad::predict -cell sg13g2_IOPadTriOut4mA -vdd {3.3 3.05 3.55} -temp {25 110 -30} -out tri3.ibs
    thrupad::playback tri3.ibs -cell sg13g2_IOPadTriOut4mA -corner min -fixture {Vf 0 Rf 50}

Each column comes from its own section's fit at its own point. [Voltage Range] and [Temperature Range] hold the three points, and the header names each column's sections, point and fit file. The I-V rows of the three columns are placed jointly and each waveform table has one time axis for its three columns, as in an extracted file. A flag names the column that it belongs to. ``thrupad::playback -corner min`` plays the min column back against the transistor pad with the ss sections at that column's own point.

``predict`` fails before any fit is evaluated when one of the three sections has no fit, and names the ``train`` command with its ``-corner``. It also fails when ``-corner`` is given with three values, when ``-vdd`` and ``-temp`` do not both hold one value or both hold three, and when the supply of any column lies outside the box. ``-out`` with ``-corner min`` or ``-corner max`` alone fails, because an IBIS file needs its typ column.

C_comp, Vinl and Vinh are written by value, as in every file: the smallest value under min and the largest under max, with a comment line that names the corner of each column. Three values fit that form only when typ's lies between the other two, and at one common point the three sections do not always give that order. From direct extraction, sg13g2_IOPadInOut30mA at 3.15 V and 85 C has a C_comp of 240.47 fF at tt, 243.79 fF at ss and 241.82 fF at ff, so typ lies below both. Different points per column move the values further apart: on sg13g2_IOPadTriOut4mA with fits of six samples, typ at 3.0 V and 125 C predicts 115.05 fF, and min and max at 3.6 V and -40 C predict 105.51 fF and 104.56 fF. In such a case ``predict`` fails as the writer does for an extraction, names the parameter, typ's value, the three points and the sections in its message, and writes no file.

Because a three-column file cannot always be written, and because its rows are shared with the other two columns, the signoff rows judge each section through ``predict -corner``. ``tests/predict.test`` checks that every column of a three-column file agrees with the single-corner prediction at its point, with unequal points in both orders of min and max, and that the same comparison fails with the min and max columns exchanged.

Errors
------

``train`` returns the leave-one-out error of each table type with the sample where it is worst. A left-out box corner is an extrapolation with a leverage close to 1 (0.99995 for 3.6 V and 125 C at N = 6), so the figures of the two-axis terms are large. With ten samples the training of the ``.ci/run`` at commit 9a2eeec gave 5.70 %, 5.62 % and 7.62 % for the [Pulldown] of sg13g2_IOPadTriOut4mA at typ, min and max, 4.32 %, 4.32 % and 4.26 % for that of sg13g2_IOPadOut16mA, 20.9 % for the crossing times of sg13g2_IOPadTriOut4mA at max, and 3.46 % and 9.02 % for the C_comp of sg13g2_IOPadIn at typ and max. These figures say that a box corner cannot be predicted from the other points. They are not the error of a prediction inside the box. The clamp tables fitted in temperature alone keep a sample at the same temperature when a box corner is left out, so their figures are small (0.139 % and 0.623 % for the clamps of sg13g2_IOPadTriOut4mA at typ, 0.0114 % and 0.016 % for sg13g2_IOPadIn, in the same run).

The signoff rows judge the predictions at the points of two held-out grids against direct runs of the transistor pad, with the transistor pad simulated afresh by the benches:

==============  ====================================================  ===================================================
bench           rows                                                  grid
==============  ====================================================  ===================================================
surrogate_iv    surrogate_iv                                          3.0 V, 3.1 V, 3.3 V, 3.5 V and 3.6 V against -30 C,
                                                                      0 C, 25 C, 55 C, 85 C and 110 C (30 points)
surrogate_dc    surrogate_ccomp, surrogate_thresholds                 the same 30 points
surrogate_tr    surrogate_vt, surrogate_ramp                          3.0 V, 3.3 V and 3.6 V against -30 C, 25 C, 85 C
                                                                      and 118 C (12 points)
==============  ====================================================  ===================================================

Both grids hold the supply edges and the nominal point 3.3 V, 25 C, and neither lists -40 C or 125 C, so no training point of any accepted N lies on them (``tests/surrogate.test``: held-out-grid, held-out-grid-sizes, score-points-union). The grids and the fits were chosen together: the study below scored every fit on the points of both grids, so the rows' figures are not those of points that the choice of fit never saw. Every row runs at typ, min and max, each corner's bench predicting from that corner's own fit. In the ``.ci/run`` at commit 331b0eb (8 cores, ten samples, ``env -i`` with PATH and PDK_ROOT alone), the worst figures were:

====================  ==========================  ==========================  ==========================
row                   typ                         min                         max
====================  ==========================  ==========================  ==========================
surrogate_iv          1.7555 % Out16mA,           2.2048 % Out16mA,           1.3864 % Out16mA,
                      3.0 V, 85 C                 3.0 V, 85 C                 3.0 V, 85 C
surrogate_ccomp       2.1864 % IOPadIn,           0.5994 % IOPadIn,           2.9561 % IOPadIn,
                      3.0 V, 110 C                3.0 V, 85 C                 3.0 V, 25 C
surrogate_thresholds  0.3210 mV IOPadIn,          0.4380 mV IOPadIn,          0.1943 mV IOPadIn,
                      3.6 V, 0 C                  3.3 V, 0 C                  3.3 V, 85 C
surrogate_vt          1.1627 % Out16mA,           2.2037 % TriOut4mA,         1.2076 % TriOut4mA,
                      3.0 V, 85 C                 3.6 V, 85 C                 3.0 V, 25 C
surrogate_ramp        0.5062 % TriOut4mA,         0.4606 % TriOut4mA,         0.5363 % TriOut4mA,
                      3.0 V, 25 C                 3.0 V, 25 C                 3.0 V, 25 C
====================  ==========================  ==========================  ==========================

In the same run the faults raised their rows as follows: surrogate_one_frame to 8.07 % (surrogate_iv, sg13g2_IOPadOut16mA at min, 3.3 V and 110 C, 8 of the 90 points outside the bound), surrogate_axes_swapped to 94.26 % (surrogate_iv at max, 3.0 V and 110 C, every point outside), surrogate_corner_swapped to 60.84 % (surrogate_iv at min, 3.6 V and -30 C, the 60 points of min and max outside and none of typ), and surrogate_dip_scaled to 12.26 % (surrogate_vt, sg13g2_IOPadTriOut4mA at max, 3.0 V and -30 C, all 36 points outside). The patch of surrogate_axes_swapped is entered against row surrogate_iv alone.

Sample counts
-------------

Each pad was trained on the 12-point design and fitted on its first N points for every N from 6 to 12, which gives the same numbers as a training session of N points, because the design of N points is the first N points of every larger design. Each fit was scored with the formulas of ``thrupad::score`` against direct extractions at the 33 default points and at five more (3.6 V at 40 C, 3.0 V at 100 C, and 3.3 V at -40 C, 40 C and 125 C), by ``tclsh scripts/study_surrogate.tcl -cells CELL -points POINTS``. The least count at which every table type met its bound at every point:

==============================================  =====  ==============================================================
pad                                             count  worst miss at fewer samples
==============================================  =====  ==============================================================
sg13g2_IOPadOut4mA, Out16mA, Out30mA            6      none (worst figure 4.50 %, Out4mA waveform voltage at 3.6 V
                                                       and 55 C)
sg13g2_IOPadIn                                  6      none
sg13g2_IOPadTriOut4mA, sg13g2_IOPadInOut4mA     7      waveform voltage at six, 5.49 % and 5.41 % at 3.6 V and 40 C
                                                       (5.16 % and 5.07 % at 3.6 V and 25 C on the grid)
sg13g2_IOPadTriOut16mA, sg13g2_IOPadInOut16mA   7      [POWER Clamp] at six, 11.05 % and 11.04 % at 0 C
sg13g2_IOPadTriOut30mA, sg13g2_IOPadInOut30mA   8      [POWER Clamp] at six, 20.77 % at 0 C, and at seven, 6.01 % at
                                                       3.0 V and 100 C (5.22 % at 110 C on the grid)
==============================================  =====  ==============================================================

Every pad met at every count from 8 to 12. At eight samples the worst figures over the ten pads were 3.20 % (I-V, [Pulldown] of the 3-state and I/O pads at 3.3 V and 125 C), 2.72 % (C_comp, sg13g2_IOPadIn at 3.0 V and 85 C), 2.33 % (waveform voltage, sg13g2_IOPadTriOut4mA at 3.6 V and 55 C), 1.15 % (crossing times, sg13g2_IOPadOut4mA), 0.50 % ([Ramp], sg13g2_IOPadInOut4mA) and 0.21 mV (Vinl). This study was made at typ with the waveform terms that the package still uses below ten samples; at min the waveforms need the terms of ten samples (Waveforms and [Ramp]), so CI, ``make signoff-full`` and ``train`` use ten at every corner. The review of the earlier fit measured misses at eight points of its own; ``tests/surrogate_misses.test`` scores the package's fits of ten samples at those points against direct extractions, and in the ``.ci/run`` at commit 331b0eb they were 1.13 %, 0.59 %, 1.98 % and 1.90 % ([POWER Clamp] of sg13g2_IOPadTriOut30mA at 3.3 V and 0 C, 3.6 V and 40 C, 3.0 V and 100 C, 3.3 V and 25 C), 0.66 % and 0.31 % ([POWER Clamp] of sg13g2_IOPadInOut16mA at 3.3 V and 0 C and 3.6 V and 40 C), and 0.23 % and 0.20 % (waveform voltage of sg13g2_IOPadTriOut4mA at 3.6 V and 40 C and at 3.6 V and 25 C). The rows of ``make signoff-full`` were run on all ten pads at typ, min and max with ten samples (``signoff run signoff/thrupad.toml -D sample=full --only spec`` after ``make ibis-full`` and ``make surrogate-full`` on the code of commit 22b8aca, 13 of 13 rows passed in 1632 s, SIGNOFF PARTIAL because the faults were not run): every pad met every surrogate row at every corner, with worst figures of 2.2578 % (surrogate_iv, sg13g2_IOPadTriOut30mA at min, 3.5 V, 110 C), 2.9561 % (surrogate_ccomp, sg13g2_IOPadIn at max, 3.0 V, 25 C), 0.4381 mV (surrogate_thresholds at min, 3.3 V, 0 C), 2.2037 % (surrogate_vt, sg13g2_IOPadTriOut4mA and sg13g2_IOPadInOut4mA at min, 3.6 V, 85 C) and 0.5844 % (surrogate_ramp, sg13g2_IOPadInOut4mA at min, 3.0 V, 25 C). ``reports/signoff_full.txt`` gives each cell's worst figure of each row with its point. The score compares each predicted table with the direct extraction's own table, while the rows sum the tables of each state against fresh sweeps, so the rows' figures are close to these but not the same.

Outside the training box the prediction is flagged and has no limit. A review probe of the earlier fit of sg13g2_IOPadTriOut30mA at 3.3 V found its [POWER Clamp] 20.5 % off at 150 C and 11.1 % off at -60 C. The package's fit of eight samples, scored the same way against two direct extractions by a probe that is not committed, is 11.62 % off in [POWER Clamp], 7.42 % in [GND Clamp] and 7.24 % in [Pulldown] at 150 C, and 9.29 %, 3.29 % and 5.17 % at -60 C, because a quartic in temperature runs away beyond its samples as fast as the logarithm did.

A function outside the span of the terms is fitted with a bounded error, but not always within the 3 % that the test states. ``tests/surrogate.test`` (fit-outside-span-bound) fits 12 mA · ((v - 0.7)/2.6)^1.4 · (T/298.15 K)^-1.2, whose temperature factor is more curved than that of the pads' currents, on the two-axis terms and scores it at the 33 default points for every N. The worst is 1.87 % at N = 6, and 3.63 %, 3.24 % and 3.53 % at N = 7 to 9, all at 3.6 V and 25 C, where v² rests on one to three interior supplies, so the case stands as a listed miss in ``tests/misses``. The pads' own [Pulldown] shows the same rise there (sg13g2_IOPadOut16mA 3.09 % at seven samples, within the bound of 5 %).

The training loop gives the same numbers as a separate deck. In ``tests/predict.test`` (training-loop-against-deck), point 4 of the six-point session of sg13g2_IOPadIn (3.15 V, 70 C, after four other points) and a separate extraction at that point agree in all 1082 clamp currents, C_comp, Vinl and Vinh to the digits that ngspice writes.

Departures from the architecture
--------------------------------

The package departs from "Training" and "Fits" in the architecture in these points, each measured above:

- The clamp tables of the 3-state, I/O and Input pads are fitted in temperature alone with 3 to 5 terms, not on 1, v, t, v·t and t² (v² from 7); the other tables keep the architecture's terms.
- Currents are fitted as they are; the arsinh transform that the architecture's paragraph on the clamp knees measured is gone, since it did worse in temperature alone from eight samples (4.48 % against 2.19 %, Clamp knees).
- Waveform times are fitted as log(t + 50 ps).
- The worst leave-one-out condition number of the terms in temperature alone is 87.8 at N = 8, against the architecture's figure of at most 17 for N from 8 to 12, which holds for the two-axis terms; both stay within the limit of 1000.
- The waveforms are fitted with v·t² and t³ as well from ten samples, since the min corner's rising delay bends in temperature more at 3.6 V than at 3.0 V (Waveforms and [Ramp]).
- CI and ``make signoff-full`` train ten samples per cell and corner, not the six that "Budgets" counts, and ``train`` without ``-samples`` runs ten.
- A fit holds its corner's sections, core supply and values, and ``predict`` refuses a fit whose corner has changed since it was trained.
- Row surrogate_iv has a bench of its own, ``surrogate_iv``, on the DC grid. signoff gives each of the 20 fault entries one core, and a fault caught by row surrogate_iv runs that row's bench again at the 30 points of every corner on that core. With the I-V, C_comp and threshold measurements in one bench, each such run repeated the C_comp steps of the Output pad (22 transients per point, about 10 s of the 14 s of a point), and in the ``.ci/run`` at commit 331b0eb the three faults against surrogate_iv set the length of the whole fault group: CI took 2588 s, the faults 1508 s. With the bench of its own the ``.ci/run`` at commit 9a2eeec took 1594 s, the faults 279 s and the rows 299 s, with every figure as before.

Scoring
-------

``thrupad::score -cell C`` extracts the cell directly at its default points, the 33 points of the union of both grids (``-vdd`` and ``-temp``, cached like any session), predicts the same points, and prints for each table type a text histogram of the error over every compared point, with the worst error and its point. The error formulas are those of the signoff rows:

==========================  ===============================================================
table type                  error
==========================  ===============================================================
I-V tables                  difference over max(|I|, 2 mA) at every point of the direct
                            table from -Vcc to 2 Vcc
waveform crossing times     the 50 % delay over max(t50, 40 ps), the crossings of 10 % to
                            90 % about the 50 % point over max(t90 - t10, 40 ps), and the
                            main dip's time over max(t50, 40 ps)
waveform voltage            over the swing: start, end, every run sample away from the
                            edge, and every local extreme before the 10 % crossing
[Ramp]                      dV/dt, DV and DT against the direct [Ramp]
C_comp                      percent of the direct value
Vinl, Vinh                  difference in mV
==========================  ===============================================================

``reports/surrogate_typ.txt``, ``reports/surrogate_min.txt`` and ``reports/surrogate_max.txt`` hold the histograms of all ten pads at ten samples at each corner, made by ``tclsh scripts/surrogate_report.tcl -corner CORNER``, which trains and extracts in a build folder of its own with an empty session cache and names the commit. Every pad met every table type at min and max: the worst figures were 3.18 % ([Pulldown] of the 3-state and I/O pads) and 2.33 % ([POWER Clamp] of the 30 mA pads) at min, and 3.61 % (C_comp of sg13g2_IOPadIn at 3.1 V and -30 C) and 2.87 % ([Pulldown]) at max. The direct C_comp of sg13g2_IOPadIn at max lies above the values at 3.0 V and 3.3 V at every temperature at 3.1 V alone (113.59 fF at -40 C against 110.19 fF and 107.98 fF), which the smooth fit does not follow; the cause was not studied. Row surrogate_ccomp, which measures C_comp by the charge of a slow ramp, found at most 2.96 % on that pad at max. It also gives the time of ``predict`` beside the time of a direct extraction of 3.3 V and 25 C.

Flags
-----

A supply outside the box is refused with the box in the message. A temperature outside the box is accepted and flagged as surrogate extrapolation, and outside -40 C to 125 C also as model extrapolation, in the result's ``flags`` and the log. ``thrupad::extract -vdd V -temp T`` flags model extrapolation in the same way and writes it as a comment line in the [Model] of an IBIS file that holds the model. The file's header then gives the point's supply and temperature, and [Temperature Range] holds it (``tests/predict.test``: extract-own-point-flag, at 130 C).
