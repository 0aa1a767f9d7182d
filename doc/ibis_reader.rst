IBIS reader
===========

``thrupad::read_ibs FILE`` reads the IBIS files that ``thrupad::write_ibs`` writes and returns a dict of the file's header fields and its model dicts. It reads the keywords that the writer uses, and it fails on every line that it does not understand and on every file that breaks a rule below. Each error names the file and, where the fault sits on one line, the line number (``pads.ibs:97: [Pulldown] appears twice in [Model] sg13g2_IOPadOut16mA, first at line 35``). A file that the writer wrote, read and written again, gives the same text.

Files written with some table sets
----------------------------------

``write_ibs -tables iv`` or ``-tables ccomp`` writes a file that lacks keywords which IBIS requires. Such a file carries a header comment that names the sets and the missing keywords, and ``write_ibs`` prints it when the file is written::

    | not complete IBIS: written with -tables iv, without C_comp

The reader accepts a missing C_comp or missing driving tables only in a file whose header says so, and it fails on a model that holds a keyword that the header says is missing. The iv bench reads the file that the enable_inverted fault builds with ``-tables iv``, so the reader must accept it.

Non-monotonic tables
--------------------

``write_ibs`` reads the written file back and prints every stretch of an I-V column whose current runs against the overall trend of that column, with the cell, keyword, column, voltages and the size of the reversal. These are the columns on which the IBIS golden parser (ibischk) warns. It was not run here, because it cannot be installed on this machine. At typ the only stretch in the two CI pads is in [Pulldown] of sg13g2_IOPadTriOut4mA from -3.3 V to -2.33 V (272.09 µA). A reversal is legal IBIS, so the file is still written.

Rules
-----

The IBIS rules in the table were read in the I-V table usage rules of IBIS 3.2 as quoted on the IBIS Open Forum mailing lists, in the IBIS 5.0 table of contents and keyword descriptions of [IBIS Ver] and [Component], in the IBIS keyword trees of versions 3.2 and 6.1, and in the BIRD *Section 3 Reserved Word Guideline Update*. The full IBIS 5.0 text was not read. The other rules are the reader's own, because the benches and playback need what they check.

.. list-table::
   :header-rows: 1
   :widths: 40 15 45

   * - Case
     - Result
     - Basis
   * - I-V table with voltages falling throughout
     - read
     - IBIS sets no order. The table is reversed so that voltages rise.
   * - I-V table whose voltages change direction, or repeat
     - error
     - The reader's rule, because a lookup needs one order.
   * - I-V table of 101 or more rows, or of 1 row
     - error
     - IBIS allows 2 to 100 rows.
   * - I-V column that is NA in every row of typ
     - error
     - IBIS requires data in the typ column.
   * - I-V column that is NA in only some rows
     - error
     - The reader's rule. IBIS allows NA inside a column, but the writer never writes it.
   * - the same keyword or parameter twice in a [Model]
     - error
     - The reader's rule.
   * - Output, 3-state or I/O model without [Pulldown] or [Pullup]
     - error
     - ibischk warns on it, and the benches need both tables.
   * - [Model] name used twice
     - error
     - The reader's rule.
   * - [Pin] naming a model that is not in the file, or a [Model] that no [Pin] names
     - error
     - The pin rule is IBIS. POWER, GND and NC are reserved model names, matched in any case because reserved words are case-insensitive.
   * - no [Component], or a component without [Pin] rows
     - error
     - IBIS requires [Component] and lists every pin of a component under [Pin].
   * - no [Model]
     - error
     - The reader's rule, because such a file has nothing to read.
   * - a second [Component]
     - read
     - IBIS allows several components in one file. Each must name the same kit in [Manufacturer], and each keeps its own pins.
   * - C_comp missing, NA in typ, or zero or negative in any column
     - error
     - C_comp is required by IBIS. The sign rule is the reader's, because a pad always has capacitance.
   * - [Voltage Range] missing, NA in typ, or zero or negative in any column
     - error
     - The reader's rule, because the tables hang from the pad supply.
   * - a number outside the double range (``1e400``)
     - error
     - The reader's rule.
   * - Model_type other than Input, Output, 3-state or I/O
     - error
     - The reader handles the types of the sg13g2_io pads only.
   * - [IBIS Ver] missing, or after another keyword
     - error
     - IBIS requires [IBIS Ver] as the first keyword of a file.
   * - a file header keyword ([File Name], [Date] and the like) twice
     - error
     - The reader's rule, because the second would hide the first.
   * - [IBIS Ver] other than 5.0
     - error
     - The reader knows the rules of the version that the writer writes.
