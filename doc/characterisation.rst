Characterisation
================

``make lib`` characterises every cell at the three locked corners with ``char/char.tcl``, then assembles ``build/lib/marrow__CORNER.lib``, writes the Verilog models into ``build/verilog`` and the datasheets into ``build/doc/datasheets``. ``make`` copies them over the committed views in ``lib/``, ``verilog/`` and ``doc/datasheets/``, and sign-off compares the two. The corners are read from ``signoff/marrow.limits.toml``.

The characteriser simulates the netlist that ``signoff extract`` writes into ``build/extracted``, with the kit's combined device models, so that it sees exactly what the arcs check simulates. The runs of a cell at a corner are split into pieces: one piece holds the operating points of every input vector, and each input pin has a piece for its capacitance runs (``PIN_cap``) and one for all its other runs (``PIN``). A pin's net capacitance search stays in the piece of its timing runs, which read the search's result. Every piece is one ngspice process with its own deck, log and figures under ``build/char/CELL/CORNER/``, named by the piece. The pieces are started largest first, and no more run at once than ``JOBS`` or the number of cores, whichever is smaller.

Each run sets every source, series resistor and load capacitor of the fixture with ``alter`` (``@V[pwl]``, ``@R[resistance]``, ``@C[capacitance]``) and never resets, because a reset parses the deck and the kit's models again. A run sets every one of them, so nothing carries over from the run before it, and each transient starts from its own operating point. After its measures a run destroys its vectors. The driver reads back only the lines that the measures print.

ngspice ignores ``OMP_NUM_THREADS`` and starts two threads when ``num_threads`` is unset, and two threads a run slow every run on a busy machine many times over. The characteriser therefore writes a ``.spiceinit`` with ``set num_threads=1`` into each run's folder, and refuses to start ngspice where the start-up file that ngspice will read (``SPICE_USERINIT_DIR``'s, when that is set) does not hold it. ``tools/simulation.tcl`` does the same for the second simulations.

When the last piece of a cell and corner has finished, its figures are reduced once over the logs of all its pieces, because energy and timing runs subtract the leakage of the end state, which only the operating-point piece measures. A name printed by two pieces fails. The driver prints its planned count of transients first, then each piece as it ends with its CPU time, which it reads from ``/usr/bin/time``, and last the cost of every cell and corner, which it also writes into ``build/char/cost.csv``.

Tables and thresholds
---------------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Value
   * - Delay threshold
     - 50 % of VDD on input and output
   * - Transition thresholds
     - 20 % and 80 %, derate 1
   * - Input transition, gate inputs (ns)
     - 0.01, 0.04, 0.15, 0.5, 1.5
   * - Input transition, diffusion inputs (ns)
     - the pin's own transition behind buf_1 in the arc: 0.12, 0.22, 0.42, 0.8, 1.5 for ma_spl_mux2_1, 0.19, 0.32, 0.53, 0.9, 1.5 for ma_spl_maj3_1 and 0.32, 0.47, 0.69, 1.02, 1.5 for ma_spl_xor3_1
   * - Output load (pF)
     - 0.0005, 0.002, 0.006, 0.018, 0.05 (``max_capacitance`` 0.05)
   * - Capacitance and input energy
     - an ideal ramp of 50 ps on the pin, 0.5 fF on the output
   * - Side states
     - every one is simulated, and the slowest delay, transition and energy are kept

Each run has one input edge. Its window is the ramp plus a settling time by load index, 1.5 times the slowest delay plus transition of ma_spl_mux2_1 at ss_n40C_1v60. The driver fails on any ngspice error line, a failed, missing or non-numeric measure, a net capacitance search that lands more than 1 % from its target, a diffusion pin whose own transition in a timing run lies more than 1 % from its index, and an output that is more than 5 % of VDD from its rail at the edge or at the window's end. A window that ends before the last crossing fails in the last of these.

Liberty contents
----------------

Every cell carries a footprint of its own (``ma_spl_mux2`` for ``ma_spl_mux2_1``), because the sky130hd flow swaps cells that share a kit footprint. Leakage is given for every input vector, as the power from all sources with the inputs held by ideal sources, and the cell's figure is their mean. Internal energy of an output is the supply energy of the edge less leakage over the window, and less the load's C times VDD squared on a rising output. Input energy is taken with the output quiet. Rise and fall capacitance of a pin is the charge over swing from an ideal ramp, the largest over every state of the other inputs.

Diffusion inputs
----------------

A diffusion input is any input pin that connects to a source or drain, including the drain of a restore pMOS. In ma_spl_mux2_1 these are A0 and A1, and in ma_sphl_ebuf_1 it is A (R4). Every arc that involves such a pin is characterised with sky130_fd_sc_hd__buf_1 driving it, and the Liberty comment of the pin says so. Index 1 is the pin's own 20 % to 80 % transition in the arc, and the delay is taken from the pin's 50 % point (L2). The transition is set by a net capacitance added at the pin, which is searched for each corner, side state, edge and index value in the arc's own fixture. Two fitting runs at 0 and 100 fF are followed by three steps: the chord of the fitting runs, a secant to the fitting run on the other side of the target, and a secant through the last two steps. The pin's transition in each timing run is read back, and the driver fails when it lies more than 1 % from its index. The X load hardly moves it, and in the present cells every timing run lies within 0.15 %.

The search can only add capacitance, so the first index of a cell must be at or above the edge that buf_1 alone gives the selected pin, in every side state and at every corner. The driver fails when the fitting run at 0 fF is slower than the first index. Each index starts at that edge rounded up to 10 ps and rises in about equal ratios to 1.5 ns.

.. list-table:: Slowest edge of the selected pin behind buf_1 alone, with 0.5 fF on X, from ``make lib``
   :header-rows: 1

   * - Cell, pin
     - tt_025C_1v80 (ps)
     - ss_100C_1v60 (ps)
     - ss_n40C_1v60 (ps)
     - First index (ps)
   * - ma_spl_mux2_1 A0, A1
     - 80.4
     - 105.6
     - 115.0
     - 120
   * - ma_spl_maj3_1 C
     - 126.6
     - 153.1
     - 183.5
     - 190
   * - ma_spl_xor3_1 C
     - 224.3
     - 260.0
     - 311.9
     - 320

The slowest edge is a rise in each cell, except at ss_100C_1v60 in ma_spl_mux2_1, where A1 falls in 105.6 ps. C of ma_spl_xor3_1 is slowest with A and B equal, where it also drives the gates of the C inverter and two pass devices in series to N.

Every diffusion input that stays static during an arc is held through buf_1 as well, because the pass node charges and discharges through its driver (R1). The tables therefore cover drivers at least as strong as buf_1. The arcs check drives the switching pin from an ideal ramp and holds static pins with ideal sources, so these arcs stand on pending rows that start with 'tool:', and ``benches/diffusion`` re-simulates them behind buf_1 at a grid point and halfway to the next point, within 5 % or 2 ps (rows ``diffusion_mux2_arcs``, ``diffusion_maj3_arcs`` and ``diffusion_xor3_arcs``). The bench searches its own net capacitance for every arc, side state and edge, in the arc's fixture and at the arc's load, so that the pin's transition in the arc equals the index (C1).

For capacitance, ``signoff run --only arcs`` drives the pin from an ideal straight ramp of 50 ps (20 % to 80 %) with 0.5 fF on X, in every state in which the pin moves, selected and deselected, and accepts a figure within a factor of 1.35 of that range. At tt it measured 0.60 to 7.84 fF for A0, so the selected-state figure of 7.84 fF lies at the top of the range.

Cross corners
-------------

The locked corners hold no process skew, and a pass-transistor rise is slower at fs than at ss because a narrow nfet_01v8_lvt near threshold carries less current there while the stronger pMOS raises the trip point. ``benches/cross/run.tcl`` therefore runs at both ss corners as a command bench of the sign-off run. For each cell it writes three decks from ``$SIGNOFF_NETLIST``. The first includes sign-off's header as it is, and the other two a copy of it with the fs or sf model files in place of the ss ones, at the same temperature and supply. The bench stops unless each of the three process files appears exactly once in the header, because sign-off replaces a deck's own model lines with the corner's, and a deck left that way reads 1.

The three decks run at once, one ngspice process each. Each holds every arc and side state of the characteriser's list at 0.5, 6 and 50 fF, for the cell and its paired kit cell in the same deck, and runs each arc's rising and falling input edge as a transient of its own (``benches/arcs.tcl``, which the pair bench shares). Gate inputs switch with an ideal 150 ps ramp, and diffusion inputs, switching or static, are driven through sky130_fd_sc_hd__buf_1 as in the tables. The bench prints the ratio of every arc at the skew to the same arc at the locked corner, the largest ratio of each skew, and on its log the arc that sets it. It also prints the kit cell's slowest arc at each skew over its slowest arc at ss, the larger of the two, and rows ``cross_mux2_twin``, ``cross_maj3_twin`` and ``cross_xor3_twin`` hold that to at most 0.99. The kit cells run at most 0.986 times there, and a deck left on the ss models reads exactly 1, so it cannot pass (fault ``cross_deck_on_locked_models``).

The largest ratios are recorded, rounded up to the next hundredth, as ``cross_ratio`` in the cell's ``cell.tcl``, and ``tools/derate_check.tcl`` in ``make crosscheck`` fails when a record differs from the sign-off run's figure. Where a ratio exceeds 1, the Liberty file of that corner carries it in a comment on the cell as a late derate, the datasheet gives it, and ``block/timing.tcl`` applies it to every instance of the cell with ``set_timing_derate -late -cell_delay`` and reports the slack again. ``tools/cross_check.tcl`` simulates the carry arc of ma_spl_maj3_1 (C to X rising with A high and B low, 6 fF, fs at -40 C) again in a deck of its own, with the model section copied from the kit's ``sky130.lib.spice``, and requires the same ratio within 1 %.

Benches
-------

Every transient of a bench has a maximum step of 5 ps. Without one, ngspice steps at the print step, so ``.tran 1p 12n`` takes 12,000 steps. The deck benches declare ``.param max_step=5p`` and use it in their ``tran`` lines, and the command benches take it from ``simulation::max_step`` in ``tools/simulation.tcl``. Sign-off's ``--at max_step=1p`` sets a smaller step for the comparison below, and a command bench refuses any step above 5 ps.

A bench that times many arcs runs each arc and input edge as a short transient of its own, from its own operating point, with the sources and loads set by ``alter`` as the characteriser sets them. No transient depends on the window before it. The pair and cross benches write their decks with ``benches/arcs.tcl``, which puts the cell and its kit twin in one deck, each input behind its own buf_1 or ideal ramp. The window after each edge is interpolated by load: 1.7 ns at 0.5 fF, 2.0 ns at 6 fF and 4.2 ns at 50 fF, which is 1.5 times the latest that any output came within 5 % of its rail in these benches (1.13, 1.32 and 2.81 ns). A run fails when an output has not settled by the end of its window. The earlier pair decks timed every falling input 5 ns after the rising one, and their figures moved by up to 7.2 ps when each edge started from its operating point (B to X falling of ma_spl_maj3_1 at ss_100C_1v60, 653.5 to 660.7 ps). The diffusion bench runs its net capacitance searches in ngspice's control language and its timing runs after them, in one process a corner.

The restore edge decks keep one cell a pass path, with both input edges as two transients from their operating points, because a mismatch sample draws each instance apart. One cell for all paths gives the other paths other draws, and turned the mismatch row of ma_spl_maj3_1 from 756 to 930 ps in sample 15. The earlier decks timed the second edge 5 ns after the first, before every inner node had settled, so ma_spl_xor3_1's fall at ss_100C_1v60 read 840.2 ps there and reads 847.8 ps from its operating point. These decks no longer carry the kit twin, which no row read, and the pair bench compares every arc with the twin at every corner. The level decks sweep the forced pass node from 0 to 2 V in 50 mV steps for the fight levels and a first trip point, then at 1 mV over that step and 10 mV either side. The fine points lie on the 1 mV grid of the full sweep, so the trip point is the same to 7 digits.

``make stepcheck`` runs each bench with a transient again at a 1 ps step, at the corner and sample of its row figure nearest the limit in the last sign-off run, and fails when any row figure of the bench there moves by more than its distance to its limit (``tools/step_check.tcl``).

.. list-table:: Row figure nearest its limit in each bench, at 5 ps in the CI sign-off run of commit 81e91a2 and at 1 ps in ``make stepcheck`` on the same tree
   :header-rows: 1

   * - Bench
     - Row
     - Where
     - 5 ps
     - 1 ps
     - Move
     - Distance to the limit
   * - select_behind_buf1
     - select_arc_behind_buf1
     - ss_n40C_1v60
     - 11.5232
     - 11.5191
     - 0.0041
     - -6.52
   * - restore_mux2_edge
     - restore_mux2_node_rise_mismatch
     - ss_n40C_1v60 sample 27
     - 626.251
     - 626.324
     - 0.0736
     - 185
   * - pair_mux2
     - pair_mux2_worst
     - ss_n40C_1v60
     - 0.996065
     - 0.996116
     - 5.1e-05
     - 0.00394
   * - cross_mux2
     - cross_mux2_twin
     - ss_n40C_1v60
     - 0.981
     - 0.981
     - 0
     - 0.009
   * - diffusion_mux2
     - diffusion_mux2_arcs
     - tt_025C_1v80
     - 0.9635
     - 0.9614
     - 0.0021
     - 0.0365
   * - restore_maj3_edge
     - restore_maj3_node_rise_mismatch
     - ss_n40C_1v60 sample 15
     - 756.034
     - 756.045
     - 0.0112
     - 137
   * - pair_maj3
     - pair_maj3_worst_20f
     - tt_025C_1v80
     - 1.01884
     - 1.01886
     - 2e-05
     - -0.0188
   * - cross_maj3
     - cross_maj3_twin
     - ss_n40C_1v60
     - 0.9856
     - 0.9856
     - 0
     - 0.0044
   * - diffusion_maj3
     - diffusion_maj3_arcs
     - ss_100C_1v60
     - 0.4538
     - 0.451
     - 0.0028
     - 0.546
   * - restore_xor3_edge
     - restore_xor3_node_rise_mismatch
     - ss_n40C_1v60 sample 15
     - 981.173
     - 981.252
     - 0.079
     - -0.173
   * - pair_xor3
     - pair_xor3_slowest_20f
     - ss_n40C_1v60
     - 1105.13
     - 1105.05
     - 0.08
     - 7.87
   * - cross_xor3
     - cross_xor3_fs
     - ss_100C_1v60
     - 1.0413
     - 1.0412
     - 0.0001
     - -0.0413
   * - diffusion_xor3
     - diffusion_xor3_arcs
     - tt_025C_1v80
     - 1.302
     - 1.305
     - 0.003
     - -0.302

A negative distance is a row that misses at both steps. Every other row figure of each bench at the same place moved less than its own distance too, and the largest move of a delay was 0.08 ps. Sample 15 of ma_spl_xor3_1's cold rise reads 981.17 ps at 5 ps and 981.25 ps at 1 ps, past the 981 ps row at both, where a 20 ps step read 979.51 ps and passed it (V5).

Cost of the benches
~~~~~~~~~~~~~~~~~~~

The plan gives a cell's benches 2 minutes of ngspice time over every corner and sample. ``make benchcost`` runs every bench through ``signoff sim`` and adds up the CPU time of each ngspice process, which it reads from GNU time (``tools/bench_cost.tcl``).

.. list-table:: ngspice CPU time over every corner and sample, s, before (commit 36044b6) and after (commit 81e91a2), each from ``tclsh tools/bench_cost.tcl --jobs 4`` held to six cores
   :header-rows: 1

   * - Bench
     - ma_spl_mux2_1
     - ma_spl_maj3_1
     - ma_spl_xor3_1
   * - restore level
     - 37, 8
     - 211, 17
     - 524, 36
   * - restore edge
     - 157, 24
     - 393, 42
     - 1278, 87
   * - pair
     - 141, 25
     - 188, 31
     - 514, 75
   * - diffusion
     - 40, 27
     - 37, 27
     - 67, 49
   * - cross
     - 239, 83
     - 264, 92
     - 1109, 225
   * - select arc behind a held input
     - 12, 3
     - 
     - 
   * - Cell
     - 627, 169
     - 1092, 210
     - 3492, 472

Each entry gives the time before and after. The benches of the three cells took 5,211 s before and 851 s after. The first measurement of the old benches, on a busier machine, gave 4,984 s, with single benches up to 1.7 times apart between the two runs, so read the table to about 20 %. As a second measure, cross_xor3's six decks run again one at a time under Python's ``resource.getrusage`` took 189.7 s, against the 225.1 s that the shim read with the decks side by side.

The diffusion bench now searches a net capacitance for every arc, side state and edge of a diffusion pin (C1), and ``tclsh tools/bench_cost.tcl --jobs 3 diffusion_mux2 diffusion_maj3 diffusion_xor3`` gave 52.4, 41.8 and 94.6 s for it, on a machine that ran about 20 % slower than for the table.

No cell reaches 2 minutes, and the cross bench sets the time of each: it runs every arc and side state at three loads beside the kit twin, under three model sets at two corners, which is 432 transients of ma_spl_xor3_1 and its twin at about 0.5 s each. Without it, in the table's run, ma_spl_mux2_1 takes 86 s and ma_spl_maj3_1 118 s. ma_spl_xor3_1 still takes 247 s, led by its restore edge bench (33 runs of four cells, one a pass path) and its pair bench (24 arcs of two cells at each corner).

Capacitance of one pin
----------------------

``make capacitance CELL=ma_spl_mux2_1 PIN=S`` runs the pin's ``S_cap`` piece again at every corner, in one short ngspice process each, then reduces the cell's figures again over the logs of all its pieces and rewrites its fragments. The next ``make lib`` reassembles the library files from them.

Cost
----

The plan gives characterisation 20 minutes on 2 cores for the whole library: at most 7,500 combinational transients at 0.15 s and 2,000 flip-flop transients at 0.6 s on one core. A cell with a clock counts as a flip-flop. ``tests/test_char.tcl`` holds both counts for the cells in the Makefile, and the characteriser stops before any run when its plan exceeds either. Every combinational cell plans the same transients at each corner.

.. list-table:: Transients and CPU time on one core, from ``make JOBS=8``, which ran ``tclsh char/char.tcl --jobs 8 ma_spl_mux2_1 ma_spl_maj3_1 ma_spl_xor3_1`` on 8 cores (``build/char/cost.csv``)
   :header-rows: 1

   * - Cell
     - Transients a corner
     - tt_025C_1v80 (s)
     - ss_100C_1v60 (s)
     - ss_n40C_1v60 (s)
     - s a transient
   * - ma_spl_mux2_1
     - 520
     - 51.8
     - 52.2
     - 85.5
     - 0.121
   * - ma_spl_maj3_1
     - 452
     - 60.7
     - 62.6
     - 57.2
     - 0.133
   * - ma_spl_xor3_1
     - 760
     - 125.5
     - 120.1
     - 126.3
     - 0.163
   * - Library
     - 1,732
     - 238.0
     - 234.9
     - 269.0
     - 0.143

The CPU time includes loading the kit's models, about 1 s a piece. In another run of the same command alone, on a machine that ran about 20 % slower that day, the pieces' CPU times added up to 895 s, and the shell's ``time`` gave 908 s of user and system time for the whole command, the driver's own share included. ma_spl_xor3_1 takes 0.16 s a transient, above the plan's 0.15 s, because its extracted netlist is the largest, and ma_spl_mux2_1 0.164 s at ss_n40C_1v60, against 0.10 s at the other corners. The library averages 0.143 s, so its 5,196 transients take 742 s on one core, or about 6 minutes on 2 cores. Before the pieces, with one ngspice process per cell and corner, two threads a run and a reset before every run, ma_spl_mux2_1 alone took 653 s of CPU for its 1,296 transients with three processes on an idle 8-core machine, 2.0 transients per CPU second, against 8.3 now.

Constraints
-----------

No cell with a constraint is built yet. A setup, hold, recovery or removal step passes only if the right value is captured and CLK to Q is at most 10 % above its value with data that settled early (R2). The bracket is -2.5 to +2.5 ns, both ends are simulated first, and the search fails unless one end passes and the other fails (L5).

Three-state outputs
-------------------

No three-state cell is built yet. The capacitance of a three-state pin is measured with the driver off, in both internal states, and the larger is written (L3). Each enable arc of ma_sphl_ebuf_1 starts with an enabled phase at the opposite A, then disables the buffer and changes A, and the slower delay is written. The pulse on Z at re-enable is bounded by a bench (R3).
