Design review
=============

The document *Design review of the thru-pad architecture* gives twelve faults that were worked out on concrete cases of the kit's netlists before design work, each with its failing case and the fix made in the architecture. The table gives the project's state for each: the test or run that covers it now, or the part that will cover it and its row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - An Output pad's C_comp cannot be checked by charge over swing, because Out16mA carries 16 mA of DC current against about 1 pC of charge. On off pads the mean of the two end values is 7.7% to 8.5% off the swing average.
     - high
     - Both methods measure the mean small-signal capacitance: against a slow ramp for off pads, against 50 mV steps less the DC charge that the I-V slope predicts for Output pads.
     - ``ccomp`` bench and row c_comp (0.387% worst at typ on Out16mA and TriOut4mA in the run of ``.ci/run``). ``tests/ccomp.test``: bench-linear-ramp, bench-linear-steps, step-hand.
   * - 2
     - ``train -samples 6`` with terms 1, v, t, v·t, t² on a Halton design from index 0 puts a point on a corner, and a leave-one-out subset has rank 4.
     - high
     - Halton from index 1, and each accepted sample count is checked for full rank and a condition number of at most 1000 in the full design and every leave-one-out subset. Row 15 moves the start to index 2.
     - ``tests/surrogate.test``: design-every-count, design-index-one-singular; ``check_design`` again at run time in ``train``.
   * - 3
     - The CI budget summed to about 103 CPU minutes with separate transistor runs per bench, fixed 40 ns windows and all ten pads at three corners.
     - high
     - One shared transient bench, windows that end at settling, a CI sample of four cells, and a full run of ten pads outside CI.
     - CI wall time, given in each issue's closing note. An extraction session of Out16mA at typ (I-V, C_comp and four transients) takes about 7 s, and the ``transient`` bench ran the nine driving pads at typ in 23.5 s.
   * - 4
     - The typ surrogate scored against ss and ff runs mixes process into the score (11.6% and 10.2% off at 3.15 V, 85 C).
     - high
     - Surrogate rows judge only the corner whose process section was trained.
     - Rows surrogate_iv, surrogate_ccomp and surrogate_thresholds carry ``corners = ["typ"]`` with this reason, in the ``signoff run`` of ``.ci/run``, and so do rows surrogate_vt and surrogate_ramp.
   * - 5
     - Crossing-time errors divided by the time from the input edge let a table of Out30mA stretched by 1.49 about its 50% point pass.
     - medium
     - The 50% crossing is judged against the delay, and the 10% and 90% crossings, taken from the 50% crossing, against the edge time, each with a 40 ps floor.
     - ``tests/transient.test``: vt-stretched-table, floor-delay-inside, floor-delay-past, floor-edge-inside, floor-edge-past. Row tables_vt on the written tables of both CI pads, with fault swap_rising_falling.
   * - 6
     - A step-count rule for stuck sessions failed every healthy run, and a crawling 4 mA session never ends.
     - medium
     - ``stop after N`` with N four times stop time over maximum step, then a check that the last time point reached the stop time.
     - ``tests/overlay.test``: overlay-kit-darea-stuck, where the extraction session of TriOut4mA with the kit's darea ends as stuck at 1.04 ns of 2 ns by its step limit in about 7.5 s. ``tests/transient.test``: real-tri4-kit-diodes, the same for the bench. ``tests/bench.test``: tran-limit-stuck, tran-limit-own. ``tests/session.test``: session-check-stop-reached, session-check-stop-short.
   * - 7
     - A cache key over the deck's includes misses the OSDI models and the files that corner sections pull in, so a rebuilt model would reuse stale tables.
     - medium
     - The key hashes every file of the kit's ``models`` and ``osdi`` folders, the netlist, the overlay, the ``.spiceinit`` and the ngspice version line.
     - ``tests/session.test``: cache-key-model-byte, cache-key-osdi-byte, cache-key-netlist-byte, cache-key-overlay, cache-key-stable.
   * - 8
     - A session looping over six training points and four edges keeps 24 plots, about 0.76 GB for InOut30mA.
     - medium
     - ``save`` only the written vectors, ``destroy all`` after each ``wrdata``, ``set norefvalue``.
     - Every extraction deck does all three, and each session's progress line gives ngspice's peak size: 27 MB for the sessions of all ten pads at typ with I-V sweeps, C_comp and four transients.
   * - 9
     - At min and max the columns are NA, so a bench would error or print nothing.
     - medium
     - Corners enter the locked configuration as their columns land, and a bench fails on an NA column.
     - The lock holds typ only. ``tests/bench.test``: sum-na-column, points-na.
   * - 10
     - The specification's walk-through plays back sg13g2_IOPadOut16mA from a file written without it.
     - medium
     - The README's walk-through writes the 16 mA pad too, and playback names the models a file holds.
     - ``tests/playback.test``: walk-through-playback runs the README's playback line on a written file, playback-unknown-cell-in-file and playback-missing-model check the list of models in the error.
   * - 11
     - ngspice's ``pwl()`` continues the end segments linearly, where the model holds end values.
     - medium
     - Each table gets a guard point far outside its range that repeats its end value.
     - ``tests/playback.test``: guard-points-hold sweeps the behavioural buffer from -15 V to 15 V in ngspice and finds the end currents past every table end. The ``iv`` bench holds end values in its sum: ``tests/bench.test`` sum-hold-below, sum-hold-above.
   * - 12
     - With the enable fault planted, the enabled transients never switch and the extraction stops with an error, which signoff counts as no catch.
     - medium
     - The fault's build runs the I-V stage alone with ``thrupad::extract -tables iv``.
     - Fault enable_inverted, built with ``scripts/ibis.tcl -tables iv``. signoff caught it with tables_iv at 219%.

Second reading
--------------

A second reading of the architecture raised two more cases, each checked here with the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - A per-point fit of the I-V tables in supply and temperature misses where a clamp knee moves. The temperature half does not hold on this kit: the TriOut4mA ground clamp carries 17.9 µA to 62.4 µA at -0.6 V from -40 C to 125 C, because a series resistance limits the knee, and a quadratic through -40 C, 25 C and 125 C gives 46.5 µA at 85 C against 44.6 µA. The supply half holds: the Out16mA low-state current at a pad voltage of 4.2 V is 25.2 mA, 19.3 mA and 18.9 mA at 3.0 V, 3.3 V and 3.6 V, and a term linear in supply is 2.8 mA (14%) off at 3.3 V.
     - high
     - Each table is fitted on its own IBIS axis, and an Output pad's points beyond the far rail in that rail's frame.
     - Row surrogate_iv (1.6298 % worst over the nine held-out points in the ``.ci/run`` at b6d726e). Fault surrogate_one_frame, which puts Out16mA's points above the supply on the pad-voltage axis, was caught at 12.64 % in the same run's fault group. ``scripts/study_clamp_knee.sh`` gives the figures of the failing case (ngspice 45, tt, operating points).
   * - 14
     - The architecture did not say where ``write_ibs`` gets the models of cells that were never extracted, so the specification's script could write empty models.
     - medium
     - ``write_ibs`` extracts every listed cell at every landed corner through the cache, with the netlist of the kit loaded last.
     - ``tests/extract.test``: write-ibs-never-extracted, which runs extract and ``write_ibs`` in a new tclsh with an empty cache.

Review of the changes
---------------------

A later review read the changed sections of the architecture (surrogate frames, writer, substrate node, sessions, thresholds, kit reference) with short ngspice runs of IOPadIn at three corners and rank checks, and found five more cases.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - With Halton points from index 1, ``train -samples 6`` has a singular leave-one-out subset. Without the corner at 3.6 V and 125 C, the other five points satisfy 1 + 4v + 4t + 4vt + 3t² = 0 (condition number 1.4e17).
     - high
     - Halton from index 2, which gives a worst leave-one-out condition number of 201 at six samples and at most 17 for seven to twelve.
     - ``tests/surrogate.test``: design-six-points, design-every-count (worst leave-one-out condition number 201 at six samples), design-index-one-singular.
   * - 16
     - A reader that fails on a missing C_comp would crash the ``iv`` bench on the file that the enable_inverted fault builds with ``-tables iv``, and signoff counts a crash as no catch.
     - high
     - ``read_ibs`` reads every file that ``write_ibs`` writes under each ``-tables`` option, and a subset file says in its header which keywords it lacks.
     - ``tests/reader.test``: write-read-each-option, subset-iv-accepted, subset-line-missing. Fault enable_inverted, which signoff catches with tables_iv.
   * - 17
     - spicelib 1.6.4 rejects ``Vsub sub! 0 0`` in a deck, follows ``.include`` into the same error, and rejects lower-case element names such as ``vvdd``.
     - medium
     - The substrate tie is section ``substrate`` of the overlay library, read with ``.lib``, and deck elements are named in upper case.
     - ``tests/peers.test``: spicelib-decks and spicelib-values, on the extraction deck and the three bench decks of both landed pads.
   * - 18
     - signoff names a figure by bench and name, so ``vt.*`` and ``playback.*`` figures printed by a bench named ``transient`` would match no row.
     - medium
     - Rows use ``transient.vt_worst_pct`` and ``transient.ramp_worst_pct``, and the playback rows the figures of a bench named ``playback`` (row 49).
     - Rows tables_vt and ramp, whose figures the ``transient`` bench prints, and rows playback_timing and playback_unseen from the ``playback`` bench.
   * - 19
     - signoff's ``at`` runs every combination of its values, so six listed pairs would become 36 points against a budget of nine. The last interval was defined between the outermost training levels and the domain edge, which is empty because the corners are training points.
     - medium
     - The unseen points are the grid {3.05, 3.15, 3.55} V by {-30, 85, 118} C, and an interval lies between neighbouring training levels.
     - Rows surrogate_iv, surrogate_ccomp and surrogate_thresholds with ``at = {iovdd = [3.05, 3.15, 3.55], temp = [-30, 85, 118]}``, judged at all nine points in the ``.ci/run`` at b6d726e, and rows surrogate_vt and surrogate_ramp with the same lists at all nine points in the ``.ci/run`` at 19c6af5. ``tests/surrogate.test``: held-out-grid, which checks the lists of all five rows. Since row 91 the rows run on the two grids of section Surrogate over the box, and held-out-grid checks them.

Review of the landed tree
-------------------------

A review of the first slice ran all ten pads through extraction and the ``iv`` and ``ccomp`` benches, timed the session pool against bare ngspice, and fed about thirty garbled files to ``read_ibs``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - The kit netlist names the substrate ``sub!`` without ``.global``, so it floats in every instance. On the four pads with a p2c port the operating point came from a transient fallback, the InOut16mA off sweep held a false +0.31 mA, and the ``iv`` bench read 97.5% on IOPadIn.
     - high
     - Section ``substrate`` of the overlay library declares ``.global sub!`` and ties it to ground. Every extraction and bench deck reads it with ``.lib`` ahead of the kit.
     - ``tests/extract.test``: substrate-tie-decks, substrate-tie-input, substrate-tie-inout16. ``tests/bench.test``: bench-substrate-line, bench-substrate-input. All ten pads at typ give iv figures of 0.241% to 0.304% with the tie.
   * - 21
     - The session check accepted a log with a singular matrix, failed gmin and source stepping, and a transient fallback operating point.
     - high
     - Each of those log lines fails the session with its run folder and log.
     - ``tests/session.test``: session-floating-node and one case per log pattern.
   * - 22
     - The session pipe reached end of file when ngspice started, and the handler's blocking ``close`` stalled the event loop, so freed slots stayed empty and ten pads took 1.48 times the wall time of bare ngspice.
     - medium
     - The pipe stays open until ngspice exits and carries its exit status. Each model is built from its session's folder as the session ends, while the others run.
     - ``tests/session.test``: session-pool-refill, session-hand-over-order, session-status-missing. ``scripts/pool_ratio.tcl`` gives the ratio, 0.977 over six rounds of all ten pads at four jobs.
   * - 23
     - ``read_ibs`` returned silently on files that are broken as a whole, such as a table whose voltages turn back, a [Pin] naming a missing model, or a C_comp of zero.
     - medium
     - The reader has a procedure per section and checks the whole file. The cases and their basis are listed in ``doc/ibis_reader.rst``.
     - ``tests/reader.test``.
   * - 24
     - The ``ccomp`` bench set ``c2p_en`` and ``c2p`` on every pad that is not an Output, so it failed on IOPadIn, which has neither.
     - medium
     - The off state sets only the inputs of the pad's model type.
     - ``tests/ccomp.test``: deck-input-inputs, deck-io-inputs.

Review of the transient part
----------------------------

One fresh reviewer read the landed transient part (waveform and [Ramp] extraction, the diode overlay, the step limit, the ``transient`` bench and its rows, and the writer and reader of the new keywords) against the specification and the architecture. The review extracted six cells at min and max and three at typ, ran the bench at min on a three-corner file, scored altered tables with the bench's own procedures, and found seven cases.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - Row tables_vt saw nothing before the 10 % or after the 90 % crossing apart from the first and last voltage. On TriOut4mA falling into 50 ohm to 3.3 V, a table with its 4.78 % overshoot clipped, one with a bump of 30 % of the swing after the edge, and one held at 9 % of the swing up to the edge all scored 0.0131 %, as the true table did.
     - medium
     - The vt figure also takes the voltage at every run point outside the edge, from one edge time before the 10 % crossing and after the 90 % crossing, with the table holding its last value, in percent of the swing.
     - ``tests/transient.test``: vt-late-bump, vt-early-step, vt-late-offset-inside-past, vt-edge-not-counted-twice.
   * - 26
     - Row ramp judged only the ratio DV/DT, so 776.419m/743.517p (the whole swing) and 465.852u/446.11f (a unit slip on both parts) passed at 0.0000 % on Out16mA.
     - medium
     - The ramp figure is the greatest of the slope, DV against 60 % of the run's swing, and DT against the run's 20 % to 80 % time.
     - ``tests/transient.test``: ramp-scaled-parts, ramp-parts-inside-past, ramp-worst-both-orders, ramp-swapped.
   * - 27
     - ``write_ibs`` with typ, min and max fails on every driving pad, because each corner places its I-V points alone on its own -Vcc to 2 Vcc, so the union holds 168 rows in Out16mA's [Pulldown] against the 100 that IBIS allows.
     - medium
     - The min and max columns share one set of points, placed once for all corners (issue "Three corners on one axis").
     - ``tests/extract.test``: write-three-corners, which passes since that issue.
   * - 28
     - At 125 C the overlay lowers C_comp by 1.07 % on IOPadIn (0.71 % on TriOut4mA), more than the figures measured at typ.
     - low
     - None. The quasi-static diffusion capacitance of the kit's 0.7 us transit time holds only far below the 1 MHz of the AC runs, and the ``ccomp`` bench's transient cannot run without the overlay. The effect is measured and bounded at typ, and the min figures are given in ``doc/waveforms.rst``.
     - ``tests/overlay.test``: overlay-ccomp-typ (under 0.5 %, 0.242 % worst on IOPadIn) and overlay-ccomp-min (under 1.5 %, 1.062 % on IOPadIn in the clean-clone ``.ci/run`` at 33ddde5).
   * - 29
     - At 125 C darea transit times of 1 ns and 10 ns stop TriOut4mA with "Timestep too small", so the overlay study as written would fail at its 1 ns point once min lands. 1 ps to 0.3 ns give the crossings of 0 to five digits.
     - low
     - The study takes transit times of 0, 1 ps and 0.3 ns at min and at max.
     - ``tests/overlay.test``: overlay-study-corners.
   * - 30
     - ``delete all``, which clears the stop condition of the run before, also clears the ``save`` list, so each transient kept 194 vectors instead of 2.
     - low
     - Each transient gives its ``save`` line again after ``delete all``, in the extraction and in the benches.
     - ``tests/waveforms.test``: vt-deck-limits. ``tests/bench.test``: tran-limit-saves.
   * - 31
     - The bench took its run length from the file, so a table whose last row is at 1 s gave a run of 3e11 steps that would hang until the CI limit.
     - low
     - The bench refuses a table that ends after 50 ns, before any run.
     - ``tests/transient.test``: runs-longest-table.

The review found sound: the first and last table voltages against the DC levels of the file's own I-V tables in the same fixture (within 0.21 % of the swing in 16 cell and corner cases), the 15 ns window (longest table 8.08 ns, InOut30mA at min), the 5 ps step against 1 ps (0.17 ps at most on Out4mA at max), both new faults, the union of the waveform tables' corner times (206 to 263 rows), and the 1 uohm ``RFIX``.

Review of the reader and the end-point read-back
------------------------------------------------

A review of the landed tree fed 64 edited copies of a written file to ``read_ibs`` and both peer readers, and checked the waveform end points of all ten pads at typ against the load lines of their I-V tables. It found rows 32 and 33. Row 34 was found when the planted faults were run against the new read-back. One fresh reviewer then read the change (the reader's file rules, the end-point check, the read-back in ``write_ibs`` and the reworked faults) against the specification and the architecture, ran probes of the package on hand-made and committed models, and found rows 35 to 41.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 32
     - ``read_ibs`` read eight broken files: a data row and a comment line of 130 characters, a [File Name] other than the file's name, a [File Name] in upper case, no [File Rev], a byte outside ASCII in [Notes], a [Component] without [Package], and the Out16mA rising waveform into 50 ohm to Vcc starting 1 V below its I-V load line.
     - medium
     - Each fails with the file and line. The waveform ends are judged against the DC operating point of the model's own I-V tables in the table's fixture, with a warning above 2 % and an error above 10 % of the swing.
     - ``tests/reader.test``: line-row-121, line-row-130, line-comment-130, file-name-differs, file-name-upper, file-rev-missing, ascii-notes, package-missing. ``tests/end_points.test``: case-supply-start-low, rising-past-limit, falling-past-limit and the cases just inside.
   * - 33
     - ``read_ibs`` refused four legal files: no [Date], ``Model_type output``, a [Comment Char] that sets another character, and [Pin] with the R_pin, L_pin and C_pin columns.
     - low
     - All four read. The type is kept as ``Output``, and the pin parasitics are kept with the pin.
     - ``tests/reader.test``: date-missing-accepted, model-type-case-accepted, comment-char-accepted, pin-parasitics-accepted.
   * - 34
     - With the read-back, ``write_ibs`` refuses a complete file under the faults swap_pullup_pulldown (three operating points in the low state), milliamps_under_amp_header (324 % of the swing) and swap_rising_falling (100 %), so their builds failed, and signoff counts a failed build as no catch.
     - medium
     - The two I-V writer faults are built with ``-tables iv`` and must still fail row tables_iv. Two entries with the same patches expect ``write_ibs`` to refuse the complete file, and swap_rising_falling is entered the same way. The new fault trimmed_delay, which drops the pad's delay and keeps the end voltages, must fail row tables_vt.
     - signoff faults: 9 of 9 caught in the run of ``.ci/run`` (tables_iv 317.6 % and 100204 %, tables_vt 99.08 % on trimmed_delay).
   * - 35
     - The planned swap_min_max fault swaps the tables and [Ramp] so that the file still reads. With the read-back, a three-corner TriOut4mA with min and max swapped is refused at 47.69 % of the swing in column min, so the fault as planned would fail its build.
     - medium
     - The fault is built with ``-tables iv`` for row tables_iv, like the two I-V writer faults, and a second entry expects ``write_ibs`` to refuse the complete file. See also row 58.
     - signoff faults swap_min_max and swap_min_max_complete.
   * - 36
     - One model that missed its end points removed the whole file, and only the first failing table was named.
     - medium
     - Every failing table of every model is named in one error. Leaving one cell or corner out of a written file stays the project's step: a cell that misses at typ is left out of ``-cells``, and a column of one cell is left out by ``write_ibs -leave_out`` (row 57).
     - ``tests/end_points.test``: several-models. ``tests/extract.test``: write-leave-out.
   * - 37
     - The fault swap_pullup_pulldown_complete expected the text of the three operating points, which only Out16mA gives. With TriOut4mA first in the file, the same fault fails at 201 % and would not have been counted.
     - low
     - The three entries expect ``(the file was removed)``, which ``write_ibs`` prints for any file that does not read back.
     - signoff faults.
   * - 38
     - ``[Comment Char] #_char | from here on`` was refused, although the new character holds only from the next line.
     - low
     - A comment in the old character after the value is read.
     - ``tests/reader.test``: comment-char-trailing-accepted, comment-char-trailing-text.
   * - 39
     - Reserved words in other places kept their case rule: ``r_pkg`` was refused, and Polarity and Enable read any text.
     - low
     - [Package] rows are read in any case, and Polarity and Enable take only the words that IBIS names, in any case.
     - ``tests/reader.test``: package-case-accepted, polarity-case-accepted, polarity-unknown, enable-unknown.
   * - 40
     - ``pads.v2.ibs``, ``pads.ibis`` and ``pads+1.ibs`` were written and read, although IBIS file names take a fixed set of characters and the extension .ibs.
     - low
     - The writer and the reader refuse such names, and the reader warns on a base name of more than 40 characters.
     - ``tests/reader.test``: file-name-characters, file-name-extension, file-name-40-accepted, file-name-41, file-name-writer-period.
   * - 41
     - No test ran the end-point check with clamp tables, at three corners, with V_fixture_min and V_fixture_max, or on a column that takes typ's I-V tables.
     - low
     - A 3-state hand model at three corners covers all four, against operating points worked out by hand.
     - ``tests/end_points.test``: corners-clamps-hand.

The fresh review found sound: the written Out16mA and TriOut4mA files read back with no warning (worst end points 0.178 % and 0.180 % of the swing), a 4 mA pad whose driving tables are 5 % low stays a warning, so the 10 % limit never refuses a model that passes row tables_iv, an Output pad's driving tables count no clamp current twice, the multiple operating points arise only with swapped tables, and the two I-V faults built with ``-tables iv`` write the same I-V tables as a complete build.

Playback
--------

The review of the transient part and the corners in *Design review of the thru-pad architecture* gives three findings on playback, which its fixes placed in the architecture before playback was built. Building playback found two more, each shown by the run named in the table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 42
     - Playback judged on 50 ohm and 100 ohm to Vcc/2 within 10 % would leave every driving cell out of the written file. The two-waveform method misses there by up to 23.25 % in 20 % to 80 % time (Out30mA rising into 100 ohm to 1.65 V) with the end voltages in agreement, because the output gates couple to the pad and the pre-driver's timing moves with the load.
     - high
     - Row playback_timing judges the two 50 ohm fixtures and row playback_unseen three loads to ground (33 ohm, 5 pF, 1 kohm with 10 pF) at twice the 5 % of unseen points. The mid-rail loads are tests that stand as listed misses, and the README and ``doc/playback.rst`` give them as a limit.
     - Rows playback_timing and playback_unseen. ``tests/playback.test``: mid-rail-50-ohm and mid-rail-100-ohm in ``tests/misses``. ``reports/playback_typ.txt`` (nine pads): fixtures 0.04 %, unseen loads 9.02 %, mid-rail 23.25 %. ``scripts/study_gate_coupling.sh``: the Out30mA pull-up gate's 50 % crossing moves by 158 ps (rising) and 452 ps (falling) between loads.
   * - 43
     - Solving Ku and Kd without the C_comp current, while the buffer keeps C_comp, misses the fixtures themselves.
     - medium
     - The clamp and C_comp currents are taken out of the fixture current in the solve.
     - ``tests/playback.test``: solve-hand-rising, solve-hand-falling and solve-needs-c-comp, on waveforms integrated from known Ku, Kd and C_comp. Row playback_timing.
   * - 44
     - The solve took dV/dt at the first row from the first segment of the table, where the pad already moves. On Out4mA into 50 ohm to 3.3 V, rising, the buffer then started 2.3 mV (1.2 % of the swing) off the table, and its 20 % to 80 % time was 2.4 % off against 0.00 % after the fix.
     - medium
     - The first and last rows are held states, where dV/dt is taken as zero, so the buffer's operating point is the table's first voltage.
     - ``tests/playback.test``: solve-held-start. Row playback_timing.
   * - 45
     - A behavioural buffer held high into a capacitor alone starts Newton at 0 V, where its tables are flat, and ngspice reports a singular matrix, which fails the session.
     - low
     - The buffer deck sets ``.nodeset`` on the pad to the rail of the edge's held state.
     - Row playback_unseen, whose 5 pF load runs on both cells of the CI sample.
   * - 46
     - The loads of row playback_unseen stop at 5 pF and 33 ohm. The kit reference bench drove the kit's lightest loads and found the 30 mA pads' buffers far from the transistor pad there: into 1 pF the 20 % to 80 % time is 25.1 % off on Out30mA rising and 22.9 % on TriOut30mA falling, and into 2 pF 13.7 % and 16.6 %.
     - medium
     - None known. The case is a test that stands as a listed miss, and the README and ``doc/playback.rst`` give it as a limit. Row kit_reference judges the median, which the point does not move past its bound (7.34 % over nine pads).
     - ``tests/playback.test``: light-load-out30 in ``tests/misses``. ``reports/kit_reference_typ.txt``.

Receiver thresholds
-------------------

Building Vinl and Vinh and their bench showed two more cases, each with the run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 47
     - The receiver's DC sweep ran after the transients in the session. There the sweep of sg13g2_IOPadInOut30mA with its driver off converged to a second solution, with 1.1 mA from iovdd into the pad and both unit-gain points 35 mV low (0.5490 V and 0.5576 V against 0.5846 V and 0.5931 V from a fresh operating point). The operating point alone at 0.57 V gave the first solution, so the sweep's start from the last transient state led it there.
     - high
     - Every DC and AC part of a session runs ahead of the transients (table set order iv, ccomp, thresholds, vt).
     - ``tests/receiver.test``: vin-after-every-set. Row thresholds, whose bench runs each pad from a fresh operating point.
   * - 48
     - The threshold bench's slow ramp was to take about 10 us across 100 mV. At its peak gain the receiver has a pole near 0.9 MHz (about 180 ns), so on that ramp each p2c crossing lagged the DC switch point by about 1.1 mV, a fifth of the 5 mV bound.
     - medium
     - The ramp takes 1 ms across 100 mV (0.1 mV/us), which leaves about 0.02 mV.
     - ``bench/thresholds.tcl``; row thresholds (IOPadIn: ramp crossings 0.58873 V up and 0.58869 V down).

Playback bench
--------------

The CI sample of four cells showed that the shared transient bench of the architecture couples its rows. The fix changes the architecture's bench layout, and the review of that change is recorded below it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 49
     - The ``transient`` bench printed the waveform, [Ramp] and playback figures from shared transistor runs, as the architecture planned to save runs. A model whose switching coefficients cannot be solved stopped the whole bench, so the rows tables_vt and ramp got no figure either. The fault trimmed_delay, which must turn tables_vt from pass to fail, was counted as not caught once sg13g2_IOPadInOut30mA joined the CI sample: its trimmed falling tables solve to Ku = 1.202 at 170 ps, past the 1.2 limit, and the playback part raised that error.
     - high
     - Playback has its own bench (``bench/playback.tcl``), which runs the fixture transients again, so a model that cannot be played back stops rows playback_timing and playback_unseen alone. The rows read ``playback.playback_worst_pct`` and ``playback.playback_unseen_worst_pct``. The second set of fixture runs costs about 5 s per cell at typ.
     - Fault trimmed_delay in the ``signoff run`` of ``.ci/run`` with the four-cell sample.

One fresh reviewer then read the split and its neighbours, ran the transient and playback benches on the CI file and on copies with the fault patches applied, and showed five more cases. The two benches wrote identical fixture decks and byte-identical outputs, and the playback bench took 37.3 s against 7.2 s for the transient bench on the four-cell CI file.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 50
     - On the trimmed_delay copy the playback bench measured Out16mA and TriOut4mA (delay errors of 49 % to 63 %) and then stopped at InOut30mA (Ku = 1.202), printing no figure. A fault aimed at the playback rows with such a model would count as no catch.
     - medium
     - None in the bench: a model whose coefficients cannot be solved gives no playback figure, and no figure is made up for it. The bench fails, which fails both playback rows. A fault for these rows must be one whose coefficients still solve (row 51).
     - signoff fault switching_typ_column, whose coefficients solve at every corner.
   * - 51
     - No planted fault exercises rows c_comp, playback_timing, playback_unseen, kit_reference or thresholds. Two candidates for the playback rows were tried: a C_comp term of the wrong sign in the solve moves playback_timing to 4.76 % only (the solver tests catch it), and the pullup read on the pad voltage stops the buffer from switching, a crash.
     - medium
     - Faults ccomp_driver_on, by_value_typ_columns and switching_typ_column for rows c_comp, thresholds and playback_timing (row 77). Rows playback_unseen and kit_reference stay listed.
     - signoff faults ccomp_driver_on, by_value_typ_columns, switching_typ_column. ``signoff/pending`` todo:fault:rows. ``tests/playback.test``: solve-hand-rising, solve-needs-c-comp.
   * - 52
     - The architecture still names ``transient.playback_worst_pct`` and ``transient.playback_unseen_worst_pct`` and a single transient bench, which the project cannot edit. Rows taken into the lock under those names would read figures that no bench prints.
     - medium
     - Listed until the lock took the ``playback.*`` names, which the architecture's Sign-off section now gives.
     - The locked limits hold rows playback_timing and playback_unseen with ``playback.playback_worst_pct`` and ``playback.playback_unseen_worst_pct``, judged by ``signoff run`` in CI.
   * - 53
     - ``scripts/signoff_report.tcl`` wrote ``-``, which its header defines as a row that does not apply, for every cell of a bench that stopped, and ``make signoff-full`` did not call it.
     - low
     - A column whose bench printed no closing figure reads ``failed``, and ``make signoff-full`` writes the report after the run, whatever its verdict.
     - ``reports/signoff_full.txt``.
   * - 54
     - ``signoff/pending`` still said that ``make signoff-full`` was not written and that sg13g2_IOPadInOut30mA and sg13g2_IOPadIn were not in the written model.
     - low
     - The rows of the pads that pass the full run and the row of the full run are removed.
     - ``signoff/pending``.

Min and max under sign-off
--------------------------

Running every bench at the min and max corners showed two more cases.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 55
     - The kitref transistor run of Out16mA into 7 pF, falling, stopped with "Timestep too small" at its own stop time of 6.7875 ns, which fell between the 1 ps print steps. The stop times come from the buffer's settling time, so any change of the tables could move one onto such a point.
     - medium
     - Every stop time derived from a settling time is rounded up to a whole print step, in playback and in the transient, playback and kitref benches.
     - The ``signoff run`` of ``.ci/run`` at three corners; ``thrupad::whole_steps``.
   * - 56
     - At min, sg13g2_IOPadInOut30mA plays back into 5 pF (falling) 10.40 % off in 20 % to 80 % time, over the 10 % of row playback_unseen (8.92 % at typ, 7.29 % at max; these two were first written the other way round). A column left NA at min would fail every bench at that corner.
     - high
     - At first the model was left out of the written file at every corner, so the CI file held no I/O model. Row 57 replaced that with leaving out column min alone.
     - ``signoff/pending`` model:sg13g2_IOPadInOut30mA/min; row 57.


One column left out
-------------------

The review of the min and max landing found that a miss at one corner took the whole cell out of the file. Leaving out one column of one cell, and the work around it, showed these cases.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 57
     - Row 56 left sg13g2_IOPadInOut30mA out of the written file at typ and max too, where it passes every row, so the CI file held no I/O model and no 30 mA driver. Row 36 had given the leaving out of one corner of one cell to the landing of min and max, and it was not built there.
     - high
     - ``write_ibs -leave_out`` drops every table, value and range of one corner from one cell before the rows are placed, so that column is NA, with a comment under [Model]. ``scripts/ibis.tcl`` passes it each ``model:CELL/CORNER`` row of ``signoff/pending`` away from typ. A by-value parameter with one corner beside typ puts it under min if it lies below typ's value and under max otherwise. The benches skip exactly the listed columns and print them, fail on an unlisted NA column, and fail on a listed column that holds data.
     - ``tests/extract.test``: write-leave-out, write-leave-out-typ, write-leave-out-other-cell, write-leave-out-corner, write-leave-out-garbled. ``tests/bench.test``: left-out-skipped, left-out-other-corner, left-out-unlisted-na, left-out-listed-data, left-out-listed-value, left-out-garbled, left-out-missing. ``tests/corners.test``: by-value-two-below, by-value-two-above. A ``signoff run --only spec`` gave 8 of 8 rows with the I/O pad judged at typ and max.
   * - 58
     - The swap faults move the NA of a left-out column into the other column. The reader then refuses the complete file at "[Rising Waveform] of sg13g2_IOPadInOut30mA gives V_fixture_max, but its column max is NA", and the ``iv`` bench stops at min on "signoff/pending leaves out column min, but the file gives it", before any figure. Signoff counted swap_min_max as no catch and swap_min_max_complete as not printing its text.
     - high
     - The three swap builds run ``scripts/ibis.tcl -left_out cell``, which leaves such a cell out whole, so the faults act on the cells written at all three corners. ``swap_min_max_complete`` now expects ``column min:`` from the end-point check rather than the general ``(the file was removed)``.
     - signoff faults: swap_min_max caught by tables_iv at 161.67 % at min (2 of 3 corners outside), swap_min_max_complete printed ``column min:``.
   * - 59
     - [Ramp] with its min and max columns exchanged was judged by no entry. swap_min_max is built with ``-tables iv``, which writes no [Ramp], and its complete file is refused for the waveform tables.
     - medium
     - Fault swap_min_max_ramp exchanges the columns of [Ramp] alone, which the read-back does not see, and must fail row ramp.
     - signoff fault swap_min_max_ramp: caught by ramp at 464.44 % at min (2 of 3 corners outside).
   * - 60
     - The ``iv`` bench judged the written rows inside -Vcc to 2 Vcc and the midpoints between them, never the range ends, so IOPadIn at min was judged from -2.36 V to 4.72 V of -3 V to 6 V.
     - medium
     - Each state's points take the corner's own -Vcc and 2 Vcc before the midpoints are formed. IOPadIn's figure at typ rose from 0.1151 % to 0.2448 % (off at 5.81 V).
     - ``tests/bench.test``: points-ends-3v0, points-ends-3v6, points-just-past-ends.
   * - 61
     - The ``thresholds`` and ``playback`` benches ran at typ on a file whose corners lines were deleted, because Vinl and Vinh were exempt at typ and ``thrupad::playback`` asks for C_comp's line only away from typ.
     - medium
     - ``bench::by_value`` refuses a missing corners line at every corner, and the ``playback`` and ``kitref`` benches look C_comp up through it before they run. The package command keeps reading foreign files at typ.
     - ``tests/thresholds.test``: written-no-line-typ, written-no-line-min, real-bench-no-line. ``tests/ccomp.test``: written-missing-typ.
   * - 62
     - A row of a [Pulldown] or [GND Clamp] table that is no number was dropped by ``iv::test_points``, since Tcl compared it as a string.
     - low
     - Such a row fails with the cell, table and corner.
     - ``tests/bench.test``: points-garbled-row.
   * - 63
     - The long_nmos patch no longer applied once ``scripts/ibis.tcl`` changed, which signoff reports as an error of that fault.
     - low
     - The patch was made again against the new script.
     - signoff fault long_nmos: caught by tables_iv at 23.68 % at typ.

Review of the column left out
-----------------------------

One fresh review of rows 57 to 63 ran the written CI file through pyibis-ami and read the change. Its cases, and what was done with each:

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 64
     - pyibis-ami reads sg13g2_IOPadInOut30mA's column min as typ's values (voltage range 3.3 3.3 3.6, C_comp max equal to typ), as IBIS prescribes for NA. A simulator at min then runs this pad on typ data, while the other drivers' rising dV/dt at min is 0.41 (Out16mA) and 0.39 (TriOut4mA) of typ's. Only a comment line said so.
     - high
     - [Notes], which tools show, names each cell and column that is NA and says that a simulator uses its typ data there; the comment under [Model] says the same. The cell stays in the file for typ and max, where it passes every row.
     - ``tests/extract.test``: write-leave-out.
   * - 65
     - The new peer test failed: pyibis-ami fills an NA column of a range or C_comp row from typ once min or max holds a value, so it gave three differences on the file with the left-out column.
     - medium
     - The test's own lines for pyibis-ami apply the same rule to those rows. The table rows are compared raw, as before.
     - ``tests/peers.test``: pyibis-ami-left-out.
   * - 66
     - The comment ``| left out and written as NA: column min`` stood above ``C_comp 235.456f 225.658f NA``, whose column min holds data.
     - medium
     - The comment says that column min is NA in every table, [Ramp] and range, and that C_comp, Vinl and Vinh stand by value.
     - ``tests/extract.test``: write-leave-out.
   * - 67
     - A cell with columns min and max left out got Vinl and Vinh under [Model] alone, with no corners line, so the ``thresholds`` bench would fail at typ, where the cell passes.
     - medium
     - A cell with a left-out column always gets [Model Spec] with the corners lines of Vinl and Vinh.
     - ``tests/extract.test``: write-leave-out-both.
   * - 68
     - The reader read ``C_comp 110f 115f NA`` (min above typ), and a corners line that names column min where [Voltage Range] leaves it NA. Writing it out showed a third case: a C_comp of three corners with typ's value above both others was written as ``| corners: typ min typ``, which the reader refused.
     - medium
     - The reader refuses min above typ, typ above max and min above max, and a corners line that names a column which [Voltage Range] leaves NA. The writer fails when typ's value lies outside the other two, and otherwise puts the smaller of min and max under min. The reader still reads an NA I-V column where [Voltage Range] gives the corner, which is legal IBIS and has its own end-point tests.
     - ``tests/corners.test``: order-min-above-typ, order-typ-above-max, order-typ-between, by-value-corners-line-range, by-value-typ-above, by-value-typ-below, by-value-two-equal, by-value-two-min-above.
   * - 69
     - With ``scripts/ibis.tcl -left_out cell`` and no pending row for a cell, signoff would pass on a file that lacks that cell of the sample, since the benches judge what the file holds.
     - medium
     - Each bench fails when a cell of the sample is missing from the file and the pending list has no row for it.
     - ``tests/bench.test``: sample-cell-missing, sample-cell-listed, sample-none.
   * - 70
     - A left-out column is not simulated again, so its figure in the pending list is never refreshed, and a column that would now pass is not noticed. The one row also stands for the seven other rows of that column.
     - medium
     - Not fixed. The README says so. A fix would write a second file with every column for the benches alone and fail when a listed column passes every row.
     - ``signoff/pending`` rows model:sg13g2_IOPadInOut30mA/min and model:sg13g2_IOPadTriOut30mA/min give the run that measured them.
   * - 71
     - The three swap faults use ``-left_out cell``, so none acts on the file as it is written, with its NA column.
     - low
     - Fault swap_min_max_left_out expects the read-back to refuse the swapped file with its NA column.
     - signoff fault swap_min_max_left_out.
   * - 72
     - The mapping from pending rows to ``-leave_out`` pairs had no test. A row of a cell outside the sample was dropped without a word, a wildcard in the cell name was read as a name, and ``left_out_corners`` was not used.
     - low
     - ``thrupad::leave_out_plan`` holds the mapping and names each row that names no cell of the sample. A wildcard fails. ``left_out_corners`` is gone.
     - ``tests/pending.test``: plan-column, plan-typ, plan-cell, plan-two-columns, plan-mode, left-out-wildcard.
   * - 73
     - The ``thresholds`` and ``playback`` benches said that the file held no receiver or driver when the pending list had left out every one at the corner, and the report marked ``left out`` in rows that do not apply to the cell.
     - low
     - The messages say "judged at this corner", and the report marks a row ``left out`` only where the cell has a figure at another corner.
     - ``tests/thresholds.test``: receivers-none, file-no-receiver. ``tests/transient.test``: the playback bench message. ``reports/signoff_full.txt``.

Review repairs
--------------

Running CI with no ``LANG``, timing the extraction pool at three corners and planting faults for the rows that had none showed four more cases.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 74
     - With no ``LANG`` the system encoding is Latin-1, and test ascii-notes wrote its é as the single byte 0xE9. Under a UTF-8 locale the run folder's ``overlay.lib`` held each degree sign of the kit's ``diodes.lib`` comments as four bytes, because the bytes that ``read_file`` returns were written as text.
     - medium
     - Text made by the project is written as UTF-8 with LF line ends, and the bytes of kit files are written as bytes, through ``thrupad::write_file``. Deck templates are read as UTF-8, netlists and IBIS files as bytes.
     - ``tests/reader.test``: ascii-notes-latin1, locale-same-file. ``tests/session.test``: session-overlay-bytes. ``.ci/run`` with no ``LANG`` and an empty HOME.
   * - 75
     - ``write_ibs`` ran one pool per corner, so the cores waited at each corner's end for InOut30mA (about 16 s against 6 s for Out16mA). A cold extraction of ten pads at three corners took 46.9 s wall on 8 cores against 28.4 s of session time over the jobs.
     - low
     - One pool over every cell and corner, started in the order of the pad's device count times its transients plus one. The same run took 30.3 s against 28.8 s.
     - ``reports/pool_full.txt``. ``tests/extract.test``: pool-order-longest, pool-order-weight, pool-one-run. ``tests/kit.test``: kit-devices-hand, kit-devices-leaf, kit-devices-loop.
   * - 76
     - With Ku and Kd exchanged the behavioural buffer falls on a rising edge and rises on a falling one. Playback measured it on its own swing and gave a delay and an edge time like any run (Out16mA and TriOut4mA in the 50 ohm fixtures at typ: errors of 2.4 % to 87 %), so a pad whose edges were alike would have passed.
     - medium
     - A run whose pad moves against its input fails with both directions in the message.
     - ``tests/playback.test``: edge-timing-against-rising, edge-timing-against-falling.
   * - 77
     - Rows c_comp, thresholds and playback_timing had no planted fault. Ku and Kd exchanged would now stop the bench (row 76), which signoff counts as no catch.
     - medium
     - ``ccomp_driver_on`` takes C_comp of the 3-state and I/O pads in the held states (16 % to 19 % high on TriOut4mA, 281 % to 304 % on InOut30mA). ``by_value_typ_columns`` writes typ's value in all three by-value columns (Vinl and Vinh 23 mV to 28 mV off at min and max). ``switching_typ_column`` plays every corner back with typ's coefficients (51 % to 83 % off at min and max). The figures in brackets come from probes of the package on the CI sample, which are not committed.
     - signoff faults ccomp_driver_on (302.87 %), by_value_typ_columns (28.72 mV), switching_typ_column (83.32 %), in the ``signoff run`` of ``.ci/run``.

Surrogate at typ
----------------

The review of the surrogate sections in *Design review of the thru-pad architecture* gives seven findings, which its fixes placed in the architecture before the surrogate was built. The table gives the cover of each.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 78
     - CI was to train Out16mA and TriOut4mA only. Neither has Vinl or Vinh, so row surrogate_thresholds would have nothing to judge and fail.
     - high
     - CI also trains sg13g2_IOPadIn, whose six-point session takes about 3 s.
     - Row surrogate_thresholds (0.3409 mV worst, at 3.05 V and -30 C) in the ``.ci/run`` at b6d726e. ``scripts/samples.tcl`` names the three trained cells of the CI sample.
   * - 79
     - Training sweeps that end at 7.2 V give a sample at supply Vs far-rail data only up to 7.2 V - Vs. At 4.2 V above the rail only the two 3.0 V samples would have data, fewer than the five terms.
     - medium
     - Each sample sweeps from -4.2 V to its supply plus 4.2 V. ``predict`` refuses a supply outside the box, and ``extract -vdd`` sweeps to 2 Vcc where that lies beyond 7.2 V.
     - ``tests/surrogate.test``: sweep-range-wide. ``tests/predict.test``: predict-box-edge, predict-low-edge. Row surrogate_iv.
   * - 80
     - A fit file without a trace of the netlist lets ``predict`` return the kit netlist's model after ``thrupad::kit ihp-sg13g2 -netlist COPY``.
     - medium
     - The fit holds the kit key of its training session (netlist, overlay, .spiceinit, model files and ngspice version), built by the same ``key_data`` as the session cache key. ``predict`` fails with the ``train`` command when it differs.
     - ``tests/predict.test``: predict-other-kit, predict-garbled-fit, predict-missing-fit.
   * - 81
     - Each surrogate fault runs the bench again at all nine points, which the budget did not count.
     - low
     - Counted in the CI wall time of each closing note.
     - The ``.ci/run`` at b6d726e took 603 s on 8 cores. Its fault group ran 18 faults in 150 s, and a probe run of the two surrogate faults alone took 82 s.
   * - 82
     - With v² added at N = 7 the worst leave-one-out condition number is 30.6. Halton indices 6 and 7 give 3.225 V and 3.525 V, which a rounding of the floating-point value places differently in different languages.
     - low
     - Supplies are rounded in whole millivolts with halves up.
     - ``tests/surrogate.test``: design-rounding-halves-up (3.23 V and 3.53 V), design-every-count.
   * - 83
     - Row surrogate_vt was to judge the dip with the tables_vt formula, whose voltage term skips one edge time before the 10 % crossing, where the dip lies. On TriOut4mA a predicted table with its dip three times too deep is 9.56 % of the swing off, and that formula sees 2.46 %.
     - high
     - The row adds the table's voltage at every local extreme of the run before the 10 % crossing, and the time of the run's main dip over max(t50, 40 ps).
     - Row surrogate_vt. Fault surrogate_dip_scaled, caught at 10.63 % (3.05 V, -30 C) in the ``.ci/run`` at 19c6af5, where the terms of tables_vt stayed at 3.24 % at most. ``tests/surrogate_bench.test``: dip-figure-deep-hand, dip-figure-late-hand, early-extremes-count, main-dip-both-orders.
   * - 84
     - Before the dip the pad first moves with its edge, and a straight line from the dip's extreme to the 2 % crossing misses the recovery by up to 2.2 % of the swing. Cutting every waveform at every reversal fails in turn, because the number of reversals above 0.05 % of the swing changes across the box (TriOut4mA rising into 50 ohm to 0 V: three at typ and max, two at min).
     - low
     - Each waveform is split at its main dip only. The edge from the dip is fitted as crossing times of 0 % to 100 % of its own extent with a dense start, and the part before the dip as voltages at fixed shares of the dip's time.
     - ``tests/wave_shape.test``: bump-dip-found, two-dips-deeper-first, two-dips-deeper-second, wiggle-count-values, train-wiggle-counts, reversal-over-limit, reversal-under-limit, sample-reversal-names-point. Row surrogate_vt (2.859 % worst, sg13g2_IOPadTriOut4mA at 3.55 V and 85 C, in the ``.ci/run`` at 19c6af5). Three tests of the rebuild from a shape on made waveforms are listed misses at 0.122 % to 0.123 % of the swing against their own bound of 0.1 % (``tests/misses``).

Review of the surrogate's second part
-------------------------------------

The second part changed the fits beyond the architecture (clamp currents in arsinh, the ground clamp held above Vcc, the two 30 mA pads with a driver off left out of the full sample) and playback (the transistor pad runs at the file's own point). One fresh reviewer read the change against the specification and the architecture, scored altered tables with the package's and the bench's own procedures on the cached direct runs at the held-out points, retrained from cached sessions with the dip fault applied, and ran four small ngspice sessions. It found five cases.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 85
     - Row surrogate_vt and the score's waveform voltage compared nothing between the main dip and the 10 % crossing. A table that creeps 1 % of the swing from the dip and then jumps to the 10 % level was 7.9 % to 12.1 % off the direct runs of TriOut4mA and Out30mA at 3.15 V and 85 C, and the row's terms gave at most 1.05 %.
     - high
     - Both add a voltage term at every run sample from the main dip to the 10 % crossing.
     - ``tests/surrogate_bench.test``: dip-figure-recovery. ``tests/wave_shape.test``: wave-errors-recovery. Row surrogate_vt.
   * - 86
     - Fault surrogate_dip_scaled tripled the dip share too, which moves every edge level, so the tables_vt terms alone reached 6.25 % and the fault was caught without the dip terms.
     - medium
     - The patch scales only the shares before the dip and keeps the dip share and the edge.
     - Fault surrogate_dip_scaled, caught by row surrogate_vt at 10.63 % in the ``.ci/run`` at 19c6af5 with the terms of tables_vt at 3.24 % at most.
   * - 87
     - A file whose [Temperature Range] is NA played back at the corner's temperature without a word: a prediction at 3.15 V and 85 C ran the transistor pad at 25 C and reported 19.36 % instead of 0.17 %.
     - medium
     - Playback fails on a column without a temperature, and its result gives the point it ran at.
     - ``tests/predict.test``: playback-temperature-na, predict-playback.
   * - 88
     - With the clamps fitted in arsinh, a left-out box corner extrapolates exponentially, and ``train`` reports leave-one-out clamp errors such as 3.19e13 % (sg13g2_IOPadTriOut30mA [POWER Clamp]). Outside the training box the prediction is flagged but has no limit: that [POWER Clamp] was 20.5 % off at 150 C and 11.1 % at -60 C (3.3 V).
     - low
     - The figures are kept as measured, and ``doc/surrogate.rst`` says what they mean and gives the out-of-box errors.
     - ``doc/surrogate.rst``, section Errors. The figures come from the review's probes, which are not committed.
   * - 89
     - The report said that its errors were those of the signoff rows, but it compares each table with the direct extraction's own table, while row surrogate_iv sums the tables of each state against fresh sweeps (sg13g2_IOPadTriOut30mA at 3.15 V and 85 C: 4.98 % in the score, 5.05 % in the row).
     - low
     - The report's header says that it uses the rows' formulas on the extraction's own tables, so its figures are close to the rows' but not the same.
     - ``reports/surrogate_typ.txt`` and ``scripts/surrogate_report.tcl``.


Surrogate over the box
----------------------

The review of the surrogate over the box, the process corners and gate modulation in *Design review of the thru-pad architecture* gives two findings on the held-out grids and the budget, rows 36 and 37 there. Their state here:

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 90
     - Finding 36. ``score`` at six samples on the transient grid misses on sg13g2_IOPadTriOut4mA at typ at 3.6 V and 25 C (6.02 %, rising into 50 ohm to 0 V), and the rule that a pad that misses is left out of the trained cells would empty rows surrogate_vt and surrogate_ramp and leave the surrogate faults without a cell.
     - high
     - A surrogate step lands only when every CI-trained cell meets both grids at every corner it judges. The waveform times are fitted in the logarithm, and CI trains seven samples, the least count at which all three CI cells meet. Each surrogate fault names its target cell and model type in ``scripts/samples.tcl``, and a test fails when a target is not trained.
     - Rows surrogate_vt and surrogate_ramp on the 12-point grid at typ in the ``.ci/run`` at d7fa33c (1.74 % and 0.51 %). ``tests/surrogate_bench.test``: fault-targets-trained, fault-targets-untrained, fault-targets-missing. At min and max the rows wait for the fits of the ss and ff sections (``signoff/pending``: todo:surrogate_corners).
   * - 91
     - Finding 37. The budget's fallback cut the transient grid to three supplies against -30 C and 118 C, which passes both CI cells that the full grid fails, and drops the nominal point.
     - high
     - No held-out point with a measured miss, no supply edge and not the nominal point is cut. Fault surrogate_axes_swapped_vt is dropped, since row surrogate_iv catches its patch.
     - ``signoff/thrupad.toml`` holds both grids whole, and ``tests/surrogate.test`` (held-out-grid, held-out-grid-sizes) checks them against the package. The ``.ci/run`` at d7fa33c took 1251 s wall on 8 cores (signoff rows 106 s, the 19 faults 477 s).

A fresh review of this change (the grids, the fits in temperature alone, the logarithmic times and the sample counts) read the changed files, ran the tests of the surrogate, refitted the study's cached data at N = 6 to 12 and checked the supply independence of the clamps, the condition numbers and the fault patches. It found:

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 92
     - ``tests/misses`` still listed the eight review misses with the old fit's figures after the fit met them, so a later regression of those cases would count as a listed miss.
     - medium
     - The eight lines are gone, and ``tests/all.tcl`` names every listed miss whose test passed, so that its line is dropped.
     - ``tests/surrogate_misses.test`` (eight review-point cases) passing in the ``.ci/run`` at d7fa33c.
   * - 93
     - ``signoff/pending`` still held rows surrogate:sg13g2_IOPadTriOut30mA and surrogate:sg13g2_IOPadInOut30mA, measured on the six-sample fit.
     - medium
     - ``make signoff-full`` trains all ten pads with eight samples and judges them; the rows are dropped where that run meets.
     - The full run, the steps of ``make signoff-full`` on the code of commit db1b626: SIGNOFF PASS with both pads at eight samples, worst surrogate_iv 2.1394 % (sg13g2_IOPadInOut30mA at 3.1 V, 110 C) and 2.1411 % (sg13g2_IOPadTriOut30mA at 3.3 V, 110 C), ``reports/signoff_full.txt``.
   * - 94
     - ``reports/surrogate_typ.txt`` was still the report of the nine held-out points.
     - low
     - Made again on the 33 default points of ``score`` at eight samples.
     - ``reports/surrogate_typ.txt``, made at commit a2057c3.
   * - 95
     - The rail terms' comment and ``doc/surrogate.rst`` said that every leave-one-out subset keeps one temperature more than the terms need; at 6, 7 and 8 samples a subset that drops an interior sample keeps exactly as many.
     - low
     - Both say what the designs hold.
     - ``tests/surrogate.test``: rail-design-temperatures.
   * - 96
     - The architecture still gives the arsinh transform and the two-axis terms for every table, six CI samples in "Budgets" and a leave-one-out condition of at most 17 from N = 8, which the package no longer follows; the architecture is not this project's to edit.
     - low
     - ``doc/surrogate.rst`` (Departures from the architecture) lists each departure with its measurement.
     - ``doc/surrogate.rst``.
   * - 97
     - ``train`` defaulted to six samples, at which the 16 mA and 30 mA pads with an off state miss [POWER Clamp] by up to 20.77 %, and ``read_fit``'s message told the user to train six.
     - medium
     - ``train`` defaults to eight, the least count at which all ten pads met, and the message names that count.
     - ``tests/predict.test``: predict-missing-fit.

Surrogate at min and max
------------------------

Finding 36 of *Design review of the thru-pad architecture* measured Out16mA at min missing the transient grid at 3.6 V with six samples. The fits of the ss and ff sections were scored with ``thrupad::score`` on the 33 default points before the rows were run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 98
     - Finding 36 at min and max. With the two-axis terms for every table, sg13g2_IOPadOut16mA and sg13g2_IOPadTriOut4mA at min miss the transient grid at 3.6 V and 25 C at every count from 7 to 12 (waveform voltage 18.33 % and 44.89 % at seven, 6.96 % and 15.86 % at ten): the rising delay at 3.6 V bends in temperature much more than at 3.0 V. Both CI driving cells would have to leave the rows at min.
     - high
     - The waveform fits take v·t² and t³ as well from ten samples, and CI, ``make signoff-full`` and ``train``'s default use ten samples at every corner.
     - ``reports/surrogate_study_min.txt`` (0.88 % and 2.20 % at ten). Rows surrogate_vt and surrogate_ramp at typ, min and max in the ``.ci/run`` at 331b0eb (worst 2.2037 %, TriOut4mA at min, 3.6 V, 85 C). ``reports/surrogate_min.txt`` and ``reports/surrogate_max.txt``: all ten pads meet every table type.
   * - 99
     - Training at min or max with six samples stopped in the leave-one-out report: a waveform predicted at a left-out box corner (3.6 V, 125 C) never crossed one of the run's levels, and the error named no cell or waveform.
     - medium
     - A leave-one-out or scored table that misses a level of its run counts as an infinite time error; the run missing a level fails with its label.
     - ``tests/wave_shape.test``: wave-errors-short-table. ``tests/predict.test`` trains sg13g2_IOPadTriOut4mA at min and max on six samples.
   * - 100
     - The three-column file's waveforms differ from the single-corner prediction by up to 0.27 % of the swing, against the 0.1 % that the test first allowed, because each file takes its end voltages from its own placed I-V rows.
     - low
     - The test's bound follows from the row placement: two placements within 0.25 % of max(\|I\|, 2 mA) each move an end voltage of the 4 mA pad into 50 ohm by up to 0.5 % of its swing. The bound stays far below the exchanged columns' figures (34.7 % to 498.5 %).
     - ``tests/predict.test``: predict-three-columns-min-hot, predict-three-columns-min-cold.
   * - 101
     - signoff gives each of the 20 fault entries one core, and each of the three faults against row surrogate_iv ran the DC bench at 90 points on it, C_comp steps and thresholds included: in the ``.ci/run`` at 331b0eb those faults set the length of the fault group, and CI took 2588 s wall (signoff rows 222 s, the 20 faults 1508 s).
     - high
     - Row surrogate_iv has a bench of its own, ``surrogate_iv``, on the same 30-point grid, so that a fault against it runs the DC sweeps alone. No held-out point is cut.
     - The ``.ci/run`` at 9a2eeec: 1594 s wall, the faults 279 s, every row's figure as at 331b0eb. ``tests/surrogate.test``: held-out-grid, held-out-grid-sizes; ``tests/surrogate_rows.test``.
   * - 102
     - At nine samples the eight waveform terms leave one degree of freedom and pass a sample's noise to 3.6 V, 25 C up to 25.6 times (3.4 times at ten).
     - medium
     - The waveform terms add v·t² and t³ from ten samples.
     - ``tests/surrogate.test``: wave-terms-noise-gain, design-wave-terms.
   * - 103
     - ``train`` defaulted to eight samples and ``read_fit`` named eight in its message; at eight the min corner misses the transient grid.
     - medium
     - The default is ten.
     - ``tests/predict.test``: predict-missing-fit.
   * - 104
     - No test reached the waveform terms of ten samples or a fit whose waveform rows do not match its terms.
     - low
     - A test of a function in the span of the waveform terms off the training grid, and a fit with waveform terms of another width, which must fail.
     - ``tests/surrogate.test``: wave-terms-in-span-off-grid; ``tests/predict.test``: predict-wave-term-width.
   * - 105
     - A fit kept only its corner's name, so a fit trained before a change of sections or core supply would be used without a word.
     - low
     - A fit holds its corner's values, and ``predict`` refuses a fit whose corner has changed.
     - ``tests/predict.test``: predict-fit-corner-values.
   * - 106
     - ``scripts/study_surrogate.tcl`` left a variant's redefined procedures in place for the variants after it.
     - low
     - The study sources the package's fit files again before each variant.
     - ``reports/surrogate_study_min.txt``, made by the study with three variants.
   * - 107
     - The joint placement of three predicted columns at three supplies is exercised on sg13g2_IOPadTriOut4mA alone; an Output pad's far-rail seam sits at each column's own Vcc, so a 30 mA pad could need more than 100 rows, and ``predict -out`` would then fail.
     - low
     - Not built. A run of three-column files of every pad would show the row counts.
     - Open; named in the closing note of this change.
   * - 108
     - Outside the temperature range the waveform terms amplify noise more (at 150 C and 3.6 V, 6.0 against 3.5 inside), and a wild predicted edge can make ``predict`` fail in its [Ramp] instead of returning a flagged model.
     - low
     - Not built; the waveform error outside the box was not measured.
     - Open; named in the closing note of this change.
