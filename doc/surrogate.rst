Surrogate
=========

The surrogate predicts the tables of a pad at a pad supply and temperature that were never simulated. ``thrupad::train -cell C -samples N`` runs the pad at N points of a fixed design over the training box of 3.0 V to 3.6 V and -40 C to 125 C at one process corner (``-corner``, default typ), fits every table point as a smooth function of supply and temperature by least squares, and writes the fit to ``build/surrogate/CELL/CORNER.fit``. ``thrupad::predict -cell C -vdd V -temp T`` reads the fit and returns a model dict for the point, with every table that an extraction gives, and ``-out FILE`` writes it as an IBIS file. The core supply stays at the corner's value. ``thrupad::score -cell C`` compares the predictions with direct extractions at held-out points.

Training
--------

You train one cell in one ngspice session. Its control script sets each point with ``alter VIOVDD`` and ``option temp`` and runs the DC sweeps of every driver state from -4.2 V to the point's supply plus 4.2 V, the C_comp analysis and the receiver sweeps at every point, and then the four transients of every point, to 15 ns each. The DC parts run ahead of the first transient, since after a transient the off sweep of an InOut pad can converge to a second solution. The session is cached like an extraction. With six points the session took 27.2 s for sg13g2_IOPadTriOut4mA, 32.9 s for sg13g2_IOPadOut16mA and 2.5 s for sg13g2_IOPadIn on one core each (8-core host, one pool of three).

The design takes the four corners of the box, then points of the Halton sequence in bases 2 and 3 from index 2. Supplies are rounded to 10 mV in whole millivolts with halves up, so that every fit grid point is a swept point of every sample. Six points add 3.15 V, 70 C and 3.45 V, -21.6667 C. Supply and temperature are scaled to -1 and +1. The terms are 1, v, t, v·t and t², and v² from seven points. The full design and every leave-one-out subset must have a condition number of at most 1000, which is checked for every accepted N (6 to 12) in ``tests/surrogate.test`` and again at run time. The worst leave-one-out condition number is 201 at N = 6.

Fits
----

======================  ==========================================================
table                   fitted on
======================  ==========================================================
[Pulldown]              pad voltage; an Output pad's points above the supply as the
                        pad voltage minus Vcc
[Pullup]                Vcc minus the pad voltage; an Output pad's points below
                        ground as the pad voltage
[GND Clamp]             pad voltage, held at its Vcc value above Vcc, as arsinh(I / 1 uA)
[POWER Clamp]           Vcc minus the pad voltage, as arsinh(I / 1 uA)
C_comp, Vinl, Vinh      single values
======================  ==========================================================

Every I-V grid is 10 mV. The clamp currents are fitted as arsinh(I / 1 uA), which is linear below 1 uA and logarithmic above it, because a diode knee that moves with temperature changes its current at a fixed voltage by orders of magnitude, which a quadratic in temperature cannot follow while its logarithm is smooth. An Output pad's driving tables keep the clamp currents, whose knees sit at a fixed distance from their own rail, so the points beyond the far rail are fitted in that rail's frame. The predicted tables are built on the axes that an extraction at the same supply uses and placed as extracted tables are.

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

The small wiggles near the input edge come and go across the box, so a fit that cut the waveform at every reversal would change its structure from sample to sample. As voltages at fixed shares of the dip's time they stay smooth amplitudes, and samples with different numbers of wiggles train together (``tests/wave_shape.test``: train-wiggle-counts). The edge after the dip must be monotonic within 0.05 % of the swing, and ``train`` fails with the point of a sample whose edge turns back by more. The crossings are taken on the running maximum of the edge, so a smaller turn back does not move them.

A predicted waveform is rebuilt from its shares between a start and an end voltage, which come from the operating points of the predicted I-V tables in its fixture, so that its end points agree with its own I-V tables. The rebuilt points are placed as extracted waveforms are. [Ramp] is computed from the rebuilt waveforms into 50 ohm to 0 V (rising) and to Vcc (falling), in the same way as extraction computes it.

Predicted IBIS file
-------------------

``thrupad::predict ... -out FILE`` writes the predicted model with the project's writer and reads it back, as every written file is read back. The typ column holds the prediction, and min and max are NA. [Voltage Range] and [Temperature Range] hold the point. The header names the cell, the corner's sections, the number of training samples and the flags. ``thrupad::playback`` plays the file back against the transistor pad at the point of its typ column, so you can check a prediction in your own load::

    thrupad::predict -cell sg13g2_IOPadTriOut4mA -vdd 3.15 -temp 85 -out tri.ibs
    thrupad::playback tri.ibs -cell sg13g2_IOPadTriOut4mA -fixture {Vf 0 Rf 50}

In ``tests/predict.test`` (predict-playback) this file played back within 0.167 % (falling 20 % to 80 % time) into 50 ohm to 0 V and within 0.201 % (rising 20 % to 80 % time) into 50 ohm to 3.15 V. ``tests/peers.test`` (peers-predicted) reads it with both peer readers.

Errors
------

``train`` returns the leave-one-out error of each table type with the sample where it is worst. At N = 6 a left-out box corner is an extrapolation with a leverage close to 1 (0.99995 for 3.6 V and 125 C), so these figures are large (sg13g2_IOPadTriOut4mA [Pulldown] 450 %, sg13g2_IOPadIn Vinh 32.9 mV). The clamp tables, fitted in arsinh, extrapolate exponentially there, and their leave-one-out figures reach 1e7 % to 1e13 % (sg13g2_IOPadTriOut30mA [POWER Clamp] 3.19e13 %). These figures say that a box corner cannot be predicted from the other five points. They are not the error of a prediction inside the box.

The signoff rows judge the predictions at nine held-out points against direct runs of the transistor pad. In the ``.ci/run`` at commit 19c6af5 (8 cores, no ``LANG``, empty HOME), on the CI cells, the worst figures were:

====================  ==========  ========================  ===============
row                   worst       cell                      point
====================  ==========  ========================  ===============
surrogate_iv          1.6429 %    sg13g2_IOPadTriOut4mA     3.55 V, 85 C
surrogate_ccomp       2.3843 %    sg13g2_IOPadIn            3.05 V, 118 C
surrogate_thresholds  0.3409 mV   sg13g2_IOPadIn            3.05 V, -30 C
surrogate_vt          2.8590 %    sg13g2_IOPadTriOut4mA     3.55 V, 85 C
surrogate_ramp        0.6132 %    sg13g2_IOPadTriOut4mA     3.15 V, 118 C
====================  ==========  ========================  ===============

The worst surrogate_vt term lies in the recovery from the main dip to the 10 % crossing (rising into 50 ohm to 0 V, at 917.5 ps). In the same run the faults raised their rows as follows: surrogate_one_frame to 12.64 % and surrogate_axes_swapped to 86.89 % (surrogate_iv), surrogate_dip_scaled to 10.63 % and surrogate_axes_swapped_vt to 317.9 % (surrogate_vt). With surrogate_dip_scaled the terms of tables_vt stayed at 3.24 % at most, so the dip terms alone catch it.

On all ten pads (a signoff run of ``build/probe_surrogate.toml``, the surrogate bench and rows alone, with ``-D sample=full``, at the tree of f6c78fa), row surrogate_iv misses on sg13g2_IOPadTriOut30mA and sg13g2_IOPadInOut30mA, with 5.94 % at 3.55 V and 85 C in the [POWER Clamp] knee about 0.7 V above Vcc. Both stand in ``signoff/pending`` and are left out of the full sample's trained cells. That run was made before the recovery terms were added to row surrogate_vt.

Outside the training box the prediction is flagged and has no limit. A review probe of sg13g2_IOPadTriOut30mA at 3.3 V found its [POWER Clamp] 20.5 % off at 150 C and 11.1 % off at -60 C.

A function outside the span of the terms is fitted with a bounded error. ``tests/surrogate.test`` (fit-outside-span-bound) fits 12 mA · ((v - 0.7)/2.6)^1.4 · (T/298.15 K)^-1.2, whose temperature factor is more curved than that of the pads' currents, and requires at most 3 % at the nine held-out points for every N. The measured worst is 1.50 % at N = 6 and 2.45 % at N = 7.

The training loop gives the same numbers as a separate deck. In ``tests/predict.test`` (training-loop-against-deck), point 4 of the six-point session of sg13g2_IOPadIn (3.15 V, 70 C, after four other points) and a separate extraction at that point agree in all 1082 clamp currents, C_comp, Vinl and Vinh to the digits that ngspice writes.

Scoring
-------

``thrupad::score -cell C`` extracts the cell directly at the nine held-out points (``-vdd`` and ``-temp``, cached like any session), predicts the same points, and prints for each table type a text histogram of the error over every compared point, with the worst error and its point. The error formulas are those of the signoff rows:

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

``reports/surrogate_typ.txt`` holds the histograms of all ten pads, made by ``tclsh scripts/surrogate_report.tcl``, which trains and extracts in a build folder of its own with an empty session cache and names the commit. It also gives the time of ``predict`` beside the time of a direct extraction of 3.15 V and 85 C.

Flags
-----

A supply outside the box is refused with the box in the message. A temperature outside the box is accepted and flagged as surrogate extrapolation, and outside -40 C to 125 C also as model extrapolation, in the result's ``flags`` and the log. ``thrupad::extract -vdd V -temp T`` flags model extrapolation in the same way and writes it as a comment line in the [Model] of an IBIS file that holds the model. The file's header then gives the point's supply and temperature, and [Temperature Range] holds it (``tests/predict.test``: extract-own-point-flag, at 130 C).
