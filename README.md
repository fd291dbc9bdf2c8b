# wuwiredelay

Wire-delay models for the clock nets of sky130_fd_sc_hd sequential cells, built from moments and checked against ngspice. The cell delays come from the project's own characterisation of the sequential cells and their clock driver, written as Liberty.

This release holds the first part of the chain: the ngspice reference runner with its cache, the characterisation of sky130_fd_sc_hd__clkbuf_8 and sky130_fd_sc_hd__dfrtp_4 at tt, the Liberty and Verilog writers, the SPEF reader with its connectivity pass and the MNA stamp of each net, the moments and Elmore delay of every sink, AWE with its order selection and the delay and slew of pole-residue models, the synthetic clock nets with their SPICE netlists, the Tcl SPEF to SPICE converter for reference netlists, the ngspice reference decks of nets, the wires bench with its Elmore histogram and AWE rows, and the sign-off configuration. The parts not built yet are listed in signoff/pending.

## Commands

Main job, the built-in sample (clkbuf_8 and dfrtp_4 at tt, written to build/sample/wuwiredelay_sample_tt.lib with its report, and build/verilog), with its interpolation check at the unseen points, the energy of two dfrtp_4 clock periods against their own run, the dfrtp_4 timing checks against a second bisection, and the reads of the library and models by OpenSTA, Yosys and Icarus:

    make sample

Tests (unit tests, command tests with golden logs, the synthetic nets and the converter against OpenSTA and ngspice, 200,000 executions of the SPEF reader under libFuzzer, the sample with its interpolation check, the check of every committed library against its report, and the sign-off run, which runs the wires bench and its four fault entries):

    make check

A full corner is rebuilt with `make lib CORNER=tt` and copied with its report to the committed lib/tt/ (and verilog/ at tt); ss and ff are not characterised yet. At tt it also refreshes the committed sample lib/sample/wuwiredelay_sample_tt.lib from `make sample`. `make libcheck` holds every committed library to its report without simulating. `JOBS=N` sets the number of ngspice workers (default: the core count), and a long run prints one line per finished deck on stderr.

`make bench-moments` times the moments of generated trees of 10,000 to 160,000 nodes against one ngspice reference run and writes build/bench/moments.txt, and `make bench-awe` times AWE and PRIMA at order 8 on the 10,000-node tree beside OpenSTA's arnoldi calculator and writes build/bench/awe.txt (doc/performance.rst); they are benchmarks, not tests, and CI does not run them. `make fuzz FUZZ_RUNS=N` runs the SPEF reader fuzz target alone with a fixed seed (doc/parasitics.rst). In the shell, `read_liberty FILE`, `read_spef [-coupling_factor K] FILE` and `report_net NET` read and report nets in the manner of OpenSTA, `report_elmore NET` and `report_moments NET` print the Elmore delay and the moments of every sink, `report_awe NET [-netlist FILE]` the AWE fit of every sink with the order chosen against ngspice (doc/moments.rst, doc/awe.rst), `report_prima NET [-order N]` every PRIMA order of the net with its passivity and the order chosen on its own convergence (doc/moments.rst, doc/prima.rst), `write_pi NET FILE` writes the net's pi model and `write_spice_reduced NET FILE [-order N]` its PRIMA model as SPICE subcircuits (doc/reduced.rst), and `tclsh tcl/ref/spef_to_spice.tcl SPEF` converts the nets of a SPEF file into SPICE subcircuits (doc/nets.rst). `build/cmake/wuwiredelay tcl/bench/wires.tcl` runs the wires bench by hand and writes its report, AWE and PRIMA tables and Elmore histogram to build/bench/wires (doc/wires.rst), `tclsh tcl/bench/awe_tables.tcl build/bench/wires/awe.tsv RUN doc/awe_tables.rst` makes the AWE tables of doc/awe.rst from it, and `tclsh tcl/bench/prima_tables.tcl build/bench/wires/prima.tsv build/bench/wires/awe.tsv RUN doc/prima_tables.rst` the PRIMA tables of doc/prima.rst. The playback bench runs inside sign-off once a corner; by hand, `build/cmake/wuwiredelay tcl/bench/playback.tcl -corner tt -vdd 1.8 -header H -netlist N` takes the model header and clkbuf_8 netlist of a sign-off run and writes build/bench/playback/tt, `tclsh tcl/bench/playback_tables.tcl RUN doc/playback_tables.rst build/bench/playback/*/playback.tsv` makes the tables of doc/reduced.rst, and `make fault-playback` plays the V != U fault back on one stage at tt in a patched copy of the tree (doc/reduced.rst).

In the `wuwiredelay` shell, `help` lists the commands and `COMMAND -help` prints the options of one; each flow of tcl/ takes `-help` too. Every error and warning carries a number (`[ERROR WWD-2110]`), listed with its text in doc/messages.rst, which `tclsh tcl/messages.tcl -write doc/messages.rst` makes from the sources.

## Requirements

| tool | use |
|---|---|
| cmake, ninja, g++ (C++17) | build |
| clang 14 with libFuzzer (clang-14, libclang-rt-14-dev) | the SPEF reader fuzz target |
| Eigen 3.4, Tcl 8.6, OpenSSL libcrypto, GoogleTest | libraries (libeigen3-dev, tcl-dev, libssl-dev, libgtest-dev) |
| ngspice 45 | every simulation |
| yosys, sta (OpenSTA), iverilog | reads of the written Liberty and Verilog models |
| sky130A in $PDK_ROOT | models, extracted cells, kit Liberty headers and LEF |
| `signoff` | extraction of the cell netlists and the project's sign-off |

`signoff` is needed: `make extract` takes the cell netlists from `signoff extract`, and `make check` ends with `signoff run signoff/wuwiredelay.toml`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything failing is listed in signoff/pending. signoff/pending also holds the project's own rows (key `wwd:`) for the parts not built yet, the ss and ff libraries among them. signoff does not judge those rows, so its last line can read SIGNOFF PASS while they stand, and nothing is released until the list is empty.

.ci/run installs the Debian packages and runs `make check` with an empty HOME.

## Layout

| path | contents |
|---|---|
| src/spice | deck templates, reference runner, cache, reduced model include, the pi model subcircuit and the reduced subcircuit writer |
| src/charz | cell recipes, tables, refinement, characterisation |
| src/liberty | kit lookup, Liberty header reader, LEF area, Liberty and Verilog writers |
| src/check | interpolation check, library check, cycle energy, second bisection, the wires bench and the playback bench (doc/reduced.rst) |
| src/parasitics, src/mna | SPEF reader, connectivity pass, sink loads, `report_net`; MNA stamp of a net |
| src/moments | one factorization per net, moments of every sink and of the admittance, Elmore with its mesh mark, the pi model (doc/reduced.rst) |
| src/prima | PRIMA by Arnoldi on the net's own factor with V = orth[e_d, e_i, K_q], the Gram-form congruence, the passivity figure, the pole form of the internal pencil with its direct term, the moment figure, order selection and the real block-diagonal realisation of the subcircuit (doc/prima.rst, doc/reduced.rst) |
| src/awe, src/delay | AWE orders 1 to 8 per sink with their outcomes and order selection, `report_awe`; delay and slew of a pole-residue model for a step or a ramp |
| src/util | numbered messages (reporter), the atomic file write and the text helpers |
| src/tcl, src/app | Tcl commands with their option tables, and the `wuwiredelay` shell |
| decks/charz, decks/ref | SPICE deck templates of the characterisation and of the net references |
| tcl/ | flows, and the generator of the message table |
| tcl/ref | SPEF to SPICE converter for reference netlists of design nets |
| tcl/bench | the wires bench of the sign-off run, its histogram script and the AWE table generator |
| tests/unit | GoogleTest |
| tests/tcl | command and flow tests with golden `.ok` logs, run by ctest |
| tests/map, tests/sta, tests/cases/verilog | Yosys, OpenSTA and Icarus reads of the written Liberty and Verilog models |
| tests/cases | inputs the project writes; tests/cases/nets and tests/cases/wires hold the synthetic nets with their generators, tests/cases/spef hand-written SPEF files, tests/cases/sta a library of an earlier build that holds every timing check, which the OpenSTA read cases edit |
| tests/faults | deliberate test bug patches that the sign-off run plants in a copy |
| tests/bench | benchmark trees and programs, and the side-by-side runner against OpenSTA with its cases |
| tests/ref | converter tests against the generated cases, OpenSTA and ngspice |
| tests/fuzz | libFuzzer target and dictionary of the SPEF reader |
| lib/CORNER/, verilog/ | committed full libraries with their reports, and Verilog models, generated by `make lib` |
| lib/sample/ | committed CI sample, generated by `make sample` |
| signoff/ | configuration, locked limits, pending list |
| doc/ | characterisation notes, nets and their MNA systems, net cases, moments, AWE, the wires bench, performance, source structure, the message table and the design review table |
