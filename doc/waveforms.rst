Waveforms and ramp
==================

Each driving pad (Model_type Output, 3-state and I/O) is run four times in the same ngspice session as its DC sweeps and C_comp: a rising and a falling edge, each into a 50 ohm fixture to 0 V and to Vcc. c2p switches at t = 0 with a 50 ps edge, so every [Rising Waveform] and [Falling Waveform] table starts at the input edge and holds the pad's delay. c2p_en is set as in the driving states of the I-V sweeps, so an enable fault shows in the transients too. The tables are written Vf = 0 first, then Vf = Vcc, with V_fixture_min and V_fixture_max once those columns land.

The pad source of the deck template sits behind a resistor, ``RFIX``, which is 1 uohm in the DC sweeps and the AC runs and 50 ohm in the transients. At 30 mA it shifts the pad by 30 nV, far below anything a table can show.

Runs
----

Every transient runs to 15 ns with a 5 ps maximum step. A step of 10 ps instead of 1 ps moved the 10 %, 50 % and 90 % crossings of Out16mA (rising, Vf = 0) and TriOut4mA (falling, Vf = Vcc) by at most 0.6 ps, and 5 ps by at most 0.3 ps.

ngspice 45 can crawl at femtosecond steps without ever reporting an error, which is what the kit's own darea diode does (see below). Each transient therefore runs under ``stop after N``, with N four times its window over its maximum step (12000 steps), and the session checks after each run that the last time point reached 15 ns. A run that ends short prints a line that starts with ``stuck:`` and ends the session, which then fails with that line, its run folder and its log. The session also checks each output file for its stop time. ngspice keeps a stop condition across analyses, so each transient deletes the one before it.

Tables
------

A table ends at 1.2 times the settling time, the last time at which the pad lies outside 0.1 % of its swing around its final voltage (the voltage at 15 ns). A pad that settles later than 12.5 ns fails, and so does a pad that moves by less than 1 mV, which has not switched. Points are then chosen from the ngspice time points, adding each time the one that the straight segments miss most, until no segment misses by more than 0.02 % of the swing. The limit of 1000 rows is never reached: at typ the tables hold 70 to 111 rows.

[Ramp] is taken from the same runs before the points are chosen. dV is 60 % of the swing from the first to the final voltage, and dt the time between the first crossings of 20 % and 80 % of it, by linear interpolation. The rising slope comes from the rising edge into the load to ground and the falling slope from the falling edge into the load to Vcc, with R_load = 50 ohm.

Results at typ
--------------

The table gives, for each driving pad, the rows and the last time of each waveform table and the two [Ramp] slopes, as read back from the file written by ``tclsh scripts/ibis.tcl`` with all ten cells and ``-out build/ibis/all.ibs``. The last two columns are the figures that ``bench/transient.tcl`` printed for the same file, run outside signoff with the typ header and netlist of a ``signoff run`` (rows tables_vt and ramp, bound 5 %).

.. list-table::
   :header-rows: 1

   * - Cell
     - rising, 0 V
     - rising, Vcc
     - falling, 0 V
     - falling, Vcc
     - dV/dt_r (V/ns)
     - dV/dt_f (V/ns)
     - vt (%)
     - ramp (%)
   * - Out4mA
     - 111, 1.81 ns
     - 107, 1.55 ns
     - 99, 1.43 ns
     - 93, 1.47 ns
     - 0.782
     - 0.789
     - 0.069
     - 0.0004
   * - Out16mA
     - 85, 3.20 ns
     - 98, 2.66 ns
     - 98, 2.09 ns
     - 78, 2.55 ns
     - 1.044
     - 0.886
     - 0.031
     - 0.0001
   * - Out30mA
     - 84, 5.27 ns
     - 92, 3.70 ns
     - 90, 2.99 ns
     - 71, 4.10 ns
     - 1.033
     - 0.851
     - 0.035
     - 0.0001
   * - TriOut4mA
     - 105, 1.88 ns
     - 105, 1.62 ns
     - 100, 1.49 ns
     - 93, 1.57 ns
     - 0.772
     - 0.924
     - 0.041
     - 0.0004
   * - TriOut16mA
     - 86, 3.26 ns
     - 95, 2.73 ns
     - 97, 2.15 ns
     - 77, 2.62 ns
     - 1.041
     - 0.960
     - 0.028
     - 0.0001
   * - TriOut30mA
     - 84, 5.34 ns
     - 90, 3.77 ns
     - 93, 3.04 ns
     - 70, 4.16 ns
     - 1.031
     - 0.890
     - 0.035
     - 0.0001
   * - InOut4mA
     - 105, 1.89 ns
     - 104, 1.63 ns
     - 99, 1.51 ns
     - 94, 1.58 ns
     - 0.771
     - 0.920
     - 0.029
     - 0.0004
   * - InOut16mA
     - 85, 3.27 ns
     - 94, 2.74 ns
     - 96, 2.16 ns
     - 77, 2.62 ns
     - 1.041
     - 0.959
     - 0.029
     - 0.0002
   * - InOut30mA
     - 84, 5.35 ns
     - 92, 3.77 ns
     - 93, 3.04 ns
     - 70, 4.16 ns
     - 1.031
     - 0.890
     - 0.034
     - 0.0001

The bench runs the same simulator with the same step settings as the extraction, so its figures show that the tables are written and read back faithfully (a table stretched by 1.2 about its 50 % point, or one edge written under the other's keyword, fails the row). They do not show how well an IBIS simulator reproduces the pad, which is what playback will judge.

The 4 mA pads swing only about 0.2 V into 50 ohm. At the min corner (mos_ss, 3.0 V, 125 C) an extraction of Out30mA and Out4mA, run with ``thrupad::extract_models`` outside the landed corners, gave a longest table of 7.96 ns (Out30mA, rising into 0 V), inside the 15 ns window.

Diode overlay
-------------

The kit's ``darea`` diode model, which the pads use for the gate protection of their output clamps and for their ESD diodes, has a transit time of 0.7 us. With it, the 4 mA pad's rising edge crawls: a run of TriOut4mA with a 10 ns window was halted by ``stop after 8000`` at 1.04 ns after 46 s. Every deck therefore reads section ``diodes`` of the overlay library in its run folder, ahead of the kit's corner libraries. The section is a copy of the kit's ``diodes.lib``, made at run time, in which only the darea ``tt`` is set to 0, and ngspice keeps the first definition that it reads. The kit's ``dperim`` model carries the same transit time and is left as it is, because every run ends with it unchanged.

``tests/overlay.test`` repeats the study behind the overlay on every run of the tests:

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - Crossing times at 10 %, 50 % and 90 % of all four edges, darea ``tt`` at 0, 1 ps, 0.1 ns and 1 ns
     - worst change 1.3e-6 of the time (Out16mA), 3.5e-7 (TriOut4mA), 1.2e-6 (InOut30mA), against the bound of 1e-3
   * - I-V tables with the overlay and with the kit's darea, Out16mA, TriOut4mA, InOut30mA and IOPadIn
     - equal within 1e-9 at every point
   * - TriOut4mA with the kit's darea and a 2 ns window
     - the session fails as stuck at 1.04 ns, after about 7.5 s

The Input pad has no transient in the extraction, so the study runs on the three driving types. Its C_comp ramp in the ``ccomp`` bench, which stalled at 12.6 ns of 120 ns without the overlay, now ends.

The overlay is not free of effect on small-signal runs. The AC analysis includes the diffusion capacitance (tt times the diode conductance) of the diodes near zero bias, so C_comp moves by a small amount. ``tests/overlay.test`` (overlay-ccomp-typ) measures it at typ on every run and holds it under 0.5 %: 370.88 fF with the overlay against 371.06 fF with the kit's darea on Out16mA (0.048 %), 109.99 fF against 110.17 fF on TriOut4mA (0.162 %), and 110.87 fF against 111.14 fF on IOPadIn (0.242 %). At the min corner (125 C) the review of this part measured 115.01 fF against 116.24 fF on IOPadIn (1.07 %), 0.71 % on TriOut4mA and 0.22 % on Out16mA, and 0.05 % at max.

The written C_comp is the one with the overlay, like every other table, for two reasons. The quasi-static diffusion capacitance of a 0.7 us transit time only holds well below 1/(2 pi tt), about 0.23 MHz, which is under the 1 MHz of the AC runs and far under the frequencies of a pad edge. The second method of the ``ccomp`` bench is a transient, which cannot run with the kit's darea, so both methods use the overlay.

At 125 C the study's margin is smaller than at typ. The review found that transit times of 1 ns and 10 ns stop with "Timestep too small" on TriOut4mA at min, while 1 ps, 10 ps, 0.1 ns and 0.3 ns give the crossings of 0 to five digits, and that the clamp gate goes at most 11 mV below iovss during the edges. The study at min and max (``tests/overlay.test`` overlay-study-corners) therefore takes transit times of 0, 1 ps and 0.3 ns, and the same three at max, where 1 ns was not run. In the clean-clone ``.ci/run`` at commit 33ddde5, no crossing time moved by more than 1.55e-4 % at min or 2.24e-6 % at max. The overlay's C_comp effect at min is held under 1.5 % by overlay-ccomp-min, and the same run measured 0.216 % on Out16mA, 0.708 % on TriOut4mA and 1.062 % on IOPadIn.
