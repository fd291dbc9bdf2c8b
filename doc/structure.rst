================
Source structure
================

The sources are split into modules that depend on each other in one
direction only: util, then spice and liberty, then charz, then check, and tcl
on top. The net side follows the same rule: parasitics uses util and liberty
(for pin capacitances), mna uses parasitics, and moments uses mna. delay
uses liberty for its thresholds, and awe and prima use moments and delay.
The wires and playback benches in check use awe, prima and the net decks of
spice, and prima uses the reduced subcircuit text of spice. Nothing in
liberty includes charz, so the Liberty reader and writer serve the
wire-delay parts without the characterisation.

.. list-table::
   :header-rows: 1

   * - Module
     - Contents
     - Message numbers
   * - src/util
     - the reporter of numbered messages, the atomic file write, the
       whole-file read, and the text helpers (trim, lower case and printf
       formatting)
     - 1000 to 1099
   * - src/spice
     - deck templates, the reference runner and its cache, the reduced model
       include, the text of the pi model subcircuit and of the reduced
       subcircuit
     - 1100 to 1299
   * - src/charz
     - cell recipes, decks, table refinement, the measurements and the
       characterisation report
     - 1300 to 1599
   * - src/liberty
     - the lookup table type, the one Liberty reader, the expression parser,
       kit lookup, LEF area, the Liberty and Verilog writers
     - 1600 to 1899
   * - src/check
     - the interpolation check, the library check, cycle energy, the
       second bisection, the wires bench and the playback bench
     - 1900 to 2099
   * - src/tcl
     - the commands with their option tables
     - 2100 to 2299
   * - src/parasitics
     - the SPEF reader, the connectivity pass, sink loads from Liberty or
       ``*L``, and the text of ``report_net``
     - 2300 to 2499
   * - src/mna
     - the MNA stamp of a net, its charge-balanced G, and the branch list
       of the same stamp for the Gram forms of PRIMA
     - 2500 to 2599
   * - src/moments
     - one factorization per net, the moment recursion, Elmore per sink with
       its mesh flag, the pi model, and the text of ``report_moments`` and
       ``report_elmore``
     - 2600 to 2699
   * - src/awe
     - AWE orders 1 to 8 per sink with their outcomes, order selection, and
       the text of ``report_awe``
     - 2700 to 2799
   * - src/delay
     - delay and slew of a pole-residue model for a step or a ramp at the
       driver pin
     - 2800 to 2899
   * - src/prima
     - Arnoldi, the basis, the congruence in Gram form, the passivity
       figure, the pole form of the internal pencil, the reduced moments,
       order selection, the real block-diagonal realisation of the internal
       pencil for the subcircuit, and the text of ``report_prima``
     - 2900 to 2999

doc/messages.rst lists every message with its number and text.

Messages
========

An error is raised as ``report::error(ID, "text with {} marks", values...)``,
or ``report::fileError`` with a file and a line when it is about a place in a
file. ``report::warn`` goes to stderr. The error text starts with
``[ERROR WWD-ID]``, and a file error names the file and line next, in the
manner of OpenSTA's SpefReader. The Tcl commands set ``errorCode`` to
``WWD ID``, so a script can tell errors apart without reading their text.

``tcl/messages.tcl`` reads every ``report::`` call of src and writes
doc/messages.rst. It fails when an id is not a literal number, is used twice,
or lies outside its module's range, when a text is not a string literal, and
when the count of ``{}`` marks differs from the count of values. The ctest
``messages_doc`` fails when the committed table differs from the sources, and
``tcl_messages_cases`` runs the generator on small broken trees.

Commands
========

Every command is described by a table of its options (name, kind of value,
help and default), from which the usage line, ``-help`` and ``help`` are made.
The values are checked before the command does anything, with one check per
kind, shared by every command:

.. list-table::
   :header-rows: 1

   * - Kind
     - Accepted
   * - count
     - a whole number from 1 to 1000000, digits only
   * - number
     - a positive finite number
   * - time, capacitance
     - a positive number with its unit, read as a Liberty unit (50ps, 1.5ns,
       5fF, 0.002pF)
   * - file, folder
     - an existing file or folder
   * - kit, corner
     - sky130hd, and a corner of that kit (tt, ss, ff)
   * - cells
     - cells with a characterisation recipe, each named once
   * - flag
     - 0 or 1

An error names the command, the option and the value. The flows of tcl/ take
their options through ``flow_options`` with a table of the same kinds, and
take ``-help`` too. The tests in tests/tcl run Tcl scripts and hold their
output to golden ``.ok`` logs, as OpenSTA's own command tests do
(``UPDATE=1 tests/tcl/golden.sh SHELL SCRIPT`` rewrites a log).

Files split and joined
======================

- src/charz/charz.cpp held every measurement and the orchestration in 812
  lines. It was split by measurement: arcs.cpp (delay, transition and energy
  of the arcs), capacitance.cpp (pin capacitance), leakage.cpp,
  energy.cpp (energy windows and the pins' own edge energy), measure.cpp
  (the deck runner and level checks they share), charz.cpp (options, model
  include and the characterisation run) and makeReport in report.cpp. Each
  measurement can now be read and changed without the others.
- The lookup table type moved from src/charz to src/liberty/table.hpp,
  because the Liberty model holds tables and liberty must not include charz.
- Three Liberty readers (a line reader for the header, a streaming reader for
  single attributes, the full parser) and two regular-expression readers in
  src/check became one parser in src/liberty/reader.cpp. It reads a whole
  file, the library group up to its first cell, or one named cell, and every
  group keeps its line and its byte range in the source.
- The Liberty function tokenizer of src/charz/logic.cpp and the one of the
  Verilog writer became src/liberty/expression.cpp.
- The report is written and read through one schema of record kinds and
  columns, and read by column name from its own column lines.
- Four temporary-and-rename writers became util::writeFileAtomically.
- The fixed ramp of every edge that does not take a table slew is one option,
  ``fixedEdgeSlew`` (50 ps), in place of literals on five lines.
- The unseen-points gate is now the interpolation check, because the clock
  gating cells bring GATE pins.

No figure moved. At commit 54ca441, ``make lib CORNER=tt`` (which runs
``make sample``) took every run from the cache filled before the split and
wrote lib/tt, the sample library and both Verilog models byte-identical to
the committed ones; ``make libcheck`` replayed the 49 deck keys of lib/tt
and passed. Sign-off's rebuilt check compares the sample and the models
again on every CI run.
