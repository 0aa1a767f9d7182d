Kit reference
=============

The kit ships timing Liberty files of the sg13g2_io pads at three corners, made outside this project. They give the c2p to pad delay and transition against input transition and load capacitance, so they are an independent reference for the written models. The ``kitref`` bench (``bench/kitref.tcl``) drives every load of a pad's kit tables at the kit's smallest input transition with two circuits, the behavioural buffer of the written IBIS model and the transistor pad, and compares both with the kit's table of the corner. The netlists carry no extracted parasitics, so row kit_reference holds the median error to 25 %. No number of a kit Liberty file enters a written model.

Reading the kit's files
-----------------------

``thrupad::read_liberty`` reads the groups, simple and complex attributes, strings, comments and line continuations of a Liberty file, and keeps what the bench needs: the time and capacitance units, the delay and slew thresholds with ``slew_derate_from_library``, the nominal voltage and temperature, the ``voltage_map`` supplies, and per cell the combinational arcs with their ``cell_rise``, ``cell_fall``, ``rise_transition`` and ``fall_transition`` tables in seconds and farads. A table takes its axes from its own ``index_1`` and ``index_2`` or from its template. Three-state arcs are left out. Anything the reader cannot parse fails with the file and line, and so does a garbled table (a row of the wrong length, a value that is not a number, a missing index, an index that does not rise). ``thrupad::liberty_lookup`` interpolates a table bilinearly and extrapolates linearly past its axes. The kit's typ file reads in about 0.1 s.

The kit's ``sg13g2_io_dummy.lib`` does not read, because its ``area : 32400.0`` at line 91 (cell ``sg13g2_Corner``) has no semicolon. It holds the corner and filler cells, which have no timing arcs, so the bench does not need it. The ``sg13g2_IOPadAnalog`` arc reads, but its values (1000 ns delay on axes of 10 ns to 200 ns and 500 pF to 30000 pF) are placeholders, and the bench skips it because the pad drives nothing from c2p.

The bench
---------

The bench takes the kit's file of its corner (``sg13g2_io_typ_1p2V_3p3V_25C.lib`` at typ) and fails when its ``nom_voltage``, ``nom_temperature`` or ``iovdd`` supply differs from the run's, so that a wrong corner shows as an error and not as a figure. For every driving model of the written file with a c2p to pad arc in that file, it takes the loads of the arc's tables (1 pF to 15 pF on Out16mA, 2 pF to 30 pF on Out30mA, 1 pF to 10 pF on the others) at the smallest input transition (0.02 ns), and runs each load as a capacitor to ground, rising and falling.

The behavioural buffer runs as in playback, with the 50 ps c2p edge of the extraction from which its switching coefficients were solved, since an IBIS model has no input-slew dependence. The transistor pad runs with c2p ramped over the kit's transition stretched to the full swing (0.02 ns between 10 % and 90 % is a 25 ps ramp), for 1.5 times the time the buffer took to settle, and again in twice the window while it has not settled. Both are measured with the file's own thresholds, which Liberty gives as shares of the rail-to-rail voltage: the delay from c2p at its input threshold to the pad at its output threshold, and the transition between the pad's slew thresholds divided by ``slew_derate_from_library``. The pad's rails are the start and end of its own run. Each figure's error is taken in percent of the kit's value.

The bench prints one line per load and edge with the kit's value and both circuits' values and errors, then per cell ``median_pct_CELL`` (buffer) and ``transistor_median_pct_CELL`` over its 24 errors (six loads, two edges, delay and transition), the worst point of each circuit, and over all cells ``transistor_median_pct`` and ``median_pct``, which row kit_reference judges. The transistor pad's median is printed beside the buffer's, so that a wrong corner or unit in the bench would show in both.

Results at typ
--------------

The CI sample, from the ``kitref`` bench of the ``signoff run`` in the ``.ci/run`` at commit d7fa33c:

.. list-table::
   :header-rows: 1

   * - Cell
     - buffer median (%)
     - transistor median (%)
     - worst point of the buffer
   * - sg13g2_IOPadOut16mA
     - 5.80
     - 6.10
     - falling into 1 pF, delay, 15.19 %
   * - sg13g2_IOPadTriOut4mA
     - 4.71
     - 4.39
     - falling into 1 pF, delay, 13.72 %
   * - sg13g2_IOPadInOut30mA
     - 8.19
     - 6.97
     - falling into 1 pF, transition, 29.86 %

``median_pct`` over the three cells is 7.20 % and ``transistor_median_pct`` 6.13 %. At min they are 5.95 % and 5.49 %, and at max 6.72 % and 6.25 %.

All nine driving pads, from ``bash scripts/kitref_study.sh``, which runs the same bench outside signoff on the file that ``tclsh scripts/playback_study.tcl`` writes (report ``reports/kit_reference_typ.txt``):

.. list-table::
   :header-rows: 1

   * - Cell
     - buffer median (%)
     - transistor median (%)
   * - Out4mA
     - 4.22
     - 4.20
   * - Out16mA
     - 5.80
     - 6.10
   * - Out30mA
     - 5.57
     - 5.87
   * - TriOut4mA
     - 4.86
     - 4.39
   * - TriOut16mA
     - 9.31
     - 7.61
   * - TriOut30mA
     - 9.02
     - 7.63
   * - InOut4mA
     - 5.35
     - 4.66
   * - InOut16mA
     - 8.58
     - 7.03
   * - InOut30mA
     - 8.23
     - 6.97

Over the nine pads the buffer's median is 7.34 % and the transistor pad's 6.10 %. The transistor pad is faster than the kit's tables at every point of the CI sample, by 3.5 % to 14.5 % in delay, with the largest share at the lightest load.

The buffer's worst point is sg13g2_IOPadTriOut30mA falling into 1 pF. Its transition is 629.2 ps against the kit's 899.4 ps (30.03 %), while the transistor pad gives 877.2 ps (2.47 %), so at this load the model, not the kit, is off. The 30 mA pads' buffers miss the transistor pad at the lightest loads: playback into 1 pF gives 25.1 % in 20 % to 80 % time on Out30mA rising and 22.9 % on TriOut30mA falling, and the test ``light-load-out30`` stands as a listed miss (``doc/playback.rst``, Limits). The bound of row kit_reference is on the median, so it does not judge a single point such as this one.
