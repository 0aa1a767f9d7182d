I-V tables
==========

Each I-V table is a difference of two DC sweeps of the whole pad, taken from
-4.2 V to 7.2 V in 10 mV steps at every corner. [Pulldown] is the current of the driving-low
state less the current of the off state, and [Pullup] the same for the
driving-high state. An IBIS simulator adds the clamp tables back, so the sum
that it forms is the transistor pad's own current in each state. The ``iv``
bench checks that sum against fresh sweeps.

A difference of two monotonic currents need not be monotonic. The IBIS golden
parser warns about such a table, and ``write_ibs`` prints every stretch of a
written table whose current turns back, so that you see the warning before
you run the parser.

Non-monotonic [Pulldown] of TriOut4mA
-------------------------------------

At typ, the [Pulldown] of sg13g2_IOPadTriOut4mA is -4.73 mA at -2.25 V and
falls in magnitude to -4.45 mA at -3.3 V. Both sweeps behind it are monotonic
over that stretch (the low-state current goes from -9.87 mA to -13.85 mA and
the off current from -5.15 mA to -9.40 mA), so the dip lies in their
difference and not in either sweep.

The dip belongs to the device. ``scripts/study_pulldown_dip.sh`` runs the two
NMOS fingers of the pad's driver (``sg13g2_Clamp_N2N2D``, two
``sg13_hv_nmos`` of 4.4 um by 0.6 um) alone at tt and 25 C, with the gate at
3.3 V for the low state and at 0 V for the off state. Their difference is
-4.4504 mA at -3.3 V and -4.7254 mA at -2.25 V, equal to the pad's
[Pulldown] to four digits, so the ESD diodes and the clamp split take no
part in it. Below ground the pad is the source of both fingers. The finger
with its gate at 0 V turns on once the pad is a threshold below ground, and
from about -2.25 V down its current grows faster than that of the finger
with its gate at 3.3 V.

The 16 mA and 30 mA pads of the 3-state and I/O kinds show the same stretch in
their [Pulldown] at typ, from -3.3 V to -2.31 V (1.09 mA) and from -3.3 V to
-2.24 V (2.06 mA), as ``write_ibs`` printed for all ten pads. The finger study
was run on the 4 mA driver only. The I/O pads give the same stretches as the
3-state pads of the same strength.

The tables are therefore written as extracted. Making it monotonic would move
current between states and break the sum that the ``iv`` bench checks.
