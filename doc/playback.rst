Playback
========

``thrupad::playback FILE -cell C -fixture LOAD`` plays one model of a written IBIS file back against the transistor pad. The model is read with ``thrupad::read_ibs`` and turned into a behavioural buffer, an ngspice subcircuit with the pad's own ports, built from the template ``decks/buffer.sp``. Both circuits are then run in the same load with the same input edge, and the buffer's delay and edge time are compared with the pad's.

.. code-block:: tcl

   thrupad::kit ihp-sg13g2
   thrupad::write_ibs -cells sg13g2_IOPadOut16mA -out pads.ibs
   set result [thrupad::playback pads.ibs -cell sg13g2_IOPadOut16mA -fixture {Vf 0 Rf 50}]

The behavioural buffer
----------------------

The buffer draws this current into the pad:

.. code-block:: text

   I = Ku(t) Ipu(Vcc - V) + Kd(t) Ipd(V) + Igc(V) + Ipc(Vcc - V) + C_comp dV/dt

Each I-V table of the column is a B-source ``pwl()`` on the pad voltage, and [Pullup] and [POWER Clamp] are on Vcc minus the pad voltage, as IBIS defines them. ngspice continues the end segments of ``pwl()`` linearly, whereas an IBIS simulator holds a table's end values, so each table gets a guard point 100 V past each end that repeats the end value. C_comp is a capacitor from the pad to ground. The receiver of an I/O pad is not modelled, and its p2c port is tied to ground through 1 Gohm so that it has a DC path.

Ku(t) and Kd(t) are PWL voltage sources inside the subcircuit, one pair per edge, with t = 0 at the start of the input edge, where the waveform tables start. Past the last point each source holds its value, as the waveform tables do.

Switching coefficients
----------------------

For each edge, the two waveform tables (into R_fixture to 0 V and to Vcc) give at each time two equations in Ku and Kd:

.. code-block:: text

   Ku Ipu(Vcc - V) + Kd Ipd(V) = (V_fixture - V) / R_fixture - Igc(V) - Ipc(Vcc - V) - C_comp dV/dt

The clamp currents and the C_comp current are taken out of the fixture current because the buffer carries both. Left in, the fixtures themselves were missed by up to 9.2 % of the swing in an earlier solve without the C_comp term (the design review, finding 21).

The equations are solved at every row time of both tables and at steps of at most 5 ps between them. Each table holds its last value past its own end. dV/dt is the central difference over the neighbouring solve times, and it is set to zero at the first and last time, because there the pad sits at its DC operating point. A one-sided slope at t = 0 moved the buffer's own starting point off the table by 1.2 % of the swing on sg13g2_IOPadOut4mA (50 ohm to Vcc, rising) and put its 20 % to 80 % time 2.4 % off. With a zero slope the two agree to 0.02 %.

The solve fails, rather than clip, fill or smooth any value, in these cases:

.. list-table::
   :header-rows: 1

   * - Case
     - Limit
     - The error names
   * - the 2 by 2 system is badly conditioned at a time point
     - condition number above 100, after each column is scaled to a largest entry of 1
     - cell, edge and time
   * - Ku or Kd is NaN or lies outside the band
     - -0.2 to 1.2
     - cell, edge, time and value
   * - the edge does not start and end in its held states
     - Ku and Kd within 0.2 of 0 and 1 (rising: Ku from 0 to 1, Kd from 1 to 0)
     - cell, edge and the coefficient
   * - an edge has not exactly one table to 0 V and one to Vcc, or a column is NA
     -
     - cell and edge

A badly conditioned time point is thus never dropped. On the nine driving pads at typ (the file written by ``tclsh scripts/playback_study.tcl``) the largest condition number is 2.37 (sg13g2_IOPadOut30mA, falling), and Ku and Kd lie between -0.055 and 1.016. The 4 mA pads swing only 0.2 V into 50 ohm, but each fixture holds the pad near one rail, so the two equations stay independent.

Runs and figures
----------------

A load is a dict of ``Rf`` and ``Vf`` (a resistor to a voltage) and ``Cf`` (a capacitor from the pad to ground). Vf is 0 V when it is left out, and values take SPICE suffixes, for example ``{Cf 5p}`` or ``{Rf 1k Cf 10p}``. A load with neither Rf nor Cf, Vf without Rf, an unknown key, or a value that is not a positive number fails.

Each run drives c2p with a 50 ps edge from t = 0, holds c2p_en at the core supply and loads p2c with 10 fF, as in the extraction. The runs use a 5 ps maximum step and a step limit of four times the window over that step. Each edge of each circuit is its own ngspice session. The buffer runs first, in a 100 ns window, and its Newton iteration starts at the rail of the held state (``.nodeset``), because from 0 V a pad held high into a capacitor alone sees flat tables and ngspice reports a singular matrix. The transistor pad then runs for 1.5 times the time that the buffer took to settle within 0.1 % of its swing. A run has settled when the pad stays within that band over at least the last sixth of its window. The buffer fails when it has not. A transistor run that has not settled runs again in twice the window, at most three times in all, so that a model which settles too early (for example one whose waveform tables lost the pad's delay) cannot cut the reference short. The test ``window-doubles`` plays back such a model.

Each run is measured on its own swing, from its first to its last pad voltage:

.. list-table::
   :header-rows: 1

   * - Figure
     - From
     - To
   * - delay
     - c2p at half the core supply
     - pad at 50 % of its swing
   * - edge time
     - pad at 20 % of its swing
     - pad at 80 % of its swing

A pad must move in the sense of its input, since the models are non-inverting. A run that falls on a rising input fails, because on its own swing it would still give a delay and an edge time, and a buffer with Ku and Kd exchanged would be timed as a healthy one.

The error of each is the difference in percent of the transistor's value. Playback prints one line per edge and returns a dict with, per edge, both circuits' figures (``buffer`` and ``transistor``, each with ``delay``, ``edge_time``, ``start`` and ``end``), ``delay_pct`` and ``edge_time_pct``, and over both edges ``worst_pct`` with its edge and figure in ``worst``.

Results at typ
--------------

``tclsh scripts/playback_study.tcl`` writes the nine driving pads at typ and plays each back in seven loads. Its report is ``reports/playback_typ.txt``. The table gives the worst error of delay and edge time over both edges in each group of loads.

.. list-table::
   :header-rows: 1

   * - Cell
     - 50 ohm fixtures (%)
     - unseen loads (%)
     - mid-rail loads (%)
   * - Out4mA
     - 0.02
     - 1.31
     - 15.73
   * - Out16mA
     - 0.02
     - 0.78
     - 20.37
   * - Out30mA
     - 0.02
     - 5.46
     - 23.25
   * - TriOut4mA
     - 0.04
     - 0.69
     - 16.73
   * - TriOut16mA
     - 0.03
     - 3.13
     - 21.25
   * - TriOut30mA
     - 0.02
     - 9.02
     - 20.27
   * - InOut4mA
     - 0.04
     - 0.70
     - 16.87
   * - InOut16mA
     - 0.02
     - 3.12
     - 21.32
   * - InOut30mA
     - 0.02
     - 8.97
     - 20.04

The unseen loads are 33 ohm to 0 V, 5 pF to ground and 1 kohm to 0 V with 10 pF. Their worst case is sg13g2_IOPadTriOut30mA falling into 5 pF, whose 20 % to 80 % time is 9.02 % off. The mid-rail loads are 50 ohm and 100 ohm to Vcc/2. Row playback_timing holds the 50 ohm fixtures of the written file to 10 % and row playback_unseen holds the unseen loads to 10 %, twice the 5 % of unseen points, for the reason below. The ``playback`` bench under signoff runs the same buffer against its own transistor runs. The table was made while the I-V tables still spanned -Vcc to 2 Vcc. With the axes of three corners (-3.6 V to 7.2 V), the ``.ci/run`` at the commit that moved them gave 0.0899 % in the fixtures (TriOut4mA falling into 50 ohm to 0 V, against 0.04 % here) and 8.97 % in the unseen loads (InOut30mA falling into 5 pF). The table was not made again.

Limits
------

Switching coefficients from two fixtures do not follow these pads into a load terminated at mid-rail. The edge time is off by up to 23.25 % (sg13g2_IOPadOut30mA rising into 100 ohm to Vcc/2), while the start and end voltages agree. The output devices' gates couple to the pad, so the pre-driver switches earlier or later as the load changes, and the coefficients of the two fixtures hold only for those fixtures. ``scripts/study_gate_coupling.sh`` measured the 50 % crossings of the output gates of sg13g2_IOPadOut30mA and sg13g2_IOPadOut16mA in six loads. On Out30mA the pull-up gate's crossing moved by 158 ps on the rising edge and by 452 ps on the falling edge, and the pull-down gate's by 40 ps and 30 ps. The same coupling gives the smaller errors of the unseen loads to ground.

The same holds at the lightest capacitive loads of the 30 mA pads, which the loads of row playback_unseen do not include. Into 1 pF the 20 % to 80 % time of sg13g2_IOPadOut30mA rising is 25.1 % off (380.8 ps against 304.4 ps) and that of sg13g2_IOPadTriOut30mA falling 22.9 %, and into 2 pF 13.7 % and 16.6 %. sg13g2_IOPadOut16mA stays within 7.6 % there. The kit reference bench showed it first (``doc/kit_reference.rst``), and the test ``light-load-out30`` stands as a listed miss.

A load of 50 ohm to 0 V with 5 pF to ground is a limit at max (ff, 3.6 V, -40 C). There the falling 20 % to 80 % time is 12.35 % off on sg13g2_IOPadOut30mA (425.9 ps against 379.1 ps) and 10.72 % on sg13g2_IOPadOut16mA (323.5 ps against 292.2 ps), while the rising edges and the delays stay within 2.9 %. At typ the same load gives 7.25 % on Out16mA falling. The tests ``mixed-load-out30-max`` and ``mixed-load-out16-max`` in ``tests/playback.test`` stand as listed misses against the 10 % bound, and ``mixed-load-out16-typ`` passes. The cause of these two misses was not studied.

A third pair of waveform tables into 50 ohm to Vcc/2 was tried by an independent implementation of the same method, outside this project, and is no remedy (thru-pad architecture, section Playback). It was not tried here. The mid-rail cases are the tests ``mid-rail-50-ohm`` and ``mid-rail-100-ohm`` in ``tests/playback.test``, which play sg13g2_IOPadOut16mA back into 50 ohm and 100 ohm to 1.65 V against a 10 % bound and stand as listed misses in ``tests/misses`` (20.4 % and 14.3 % in edge time). Nothing in the method is tuned to them.
