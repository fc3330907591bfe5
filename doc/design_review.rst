Design review
=============

This table holds every finding against the plan ("marrow-slice architecture") and the cases found since. Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. A row whose part is not built yet names the part and its row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1
     - A restore pMOS of 0.42/0.15 um beats a depth-2 pass chain driven by buf_1 at ss: the node settles at 0.93 V, above the trip point, and the cell sticks. Behind nand2_1 it is still at 1.6 V after 28 ns. Sign-off drives pins from ideal sources and passes.
     - high
     - The restore pMOS is 0.42 um wide with L = ``restore_length`` (0.5 um) from the template, and is never scaled with drive.
     - ``tools/check_devices.tcl`` (restore L at least 0.5 um, tests in ``tests/test_devices.tcl``), rows ``restore_mux2_margin``, ``restore_mux2_low`` and ``restore_mux2_node_fall`` of ``benches/restore``, and in ``make crosscheck`` ``tools/level_check.tcl`` (the bench's low level against a lone nand2_1, pass nfet and restore pfet, within 15 mV) and ``tools/edge_check.tcl`` (the bench's rise and fall against a deck of its own with crossings found from the waveform, within 2 % or 2 ps).
   * - O2
     - Arcs of diffusion inputs characterised behind buf_1 cannot agree with the arcs check, which drives the pin from an ideal ramp (A0 to X falling, 199 ps ideal against 164 ps behind buf_1 at tt).
     - high
     - Superseded by L2. Those arcs go on a pending row starting with 'tool:' and benches/diffusion stands in.
     - Three 'tool:' rows ``marrow:arcs:ma_spl_mux2_1/*/delay/A0-X/*`` (and A1-X, S-X) in ``signoff/pending``, and row ``diffusion_mux2_arcs`` of ``benches/diffusion``.
   * - O3
     - A single gated inverter makes ma_sphl_ebuf_1 inverting (Z = !A).
     - high
     - Two stages: the SPHL stage, then a three-state inverter.
     - Pending with the cell (``mission:cell:ma_sphl_ebuf_1``).
   * - O4, B5
     - MAJ(A, B, C) needs 10 nFETs in two strips, 11 to 14 sites against maj3_1's 8.
     - medium
     - Cell area comes from the recorded sizing (S1). The hd area is a comparison, and stretch rows ``area_mux2`` and ``area_maj3`` hold it. ma_spl_maj3_1 has 12 pass fingers in one strip, and with its inverters, restore and output it takes 25 sites.
     - The README cell table and the Area section of each datasheet: ma_spl_mux2_1 takes 14 sites against mux2_1's 9, and ma_spl_maj3_1 takes 25 against maj3_1's 8.
   * - O5
     - The chain study had nothing to set, because every cell restores its own output.
     - medium
     - The study includes the driver and the restore pMOS and sets D_max, the deepest pass path of any cell.
     - Pending (``mission:study:chain``).
   * - L1
     - At ss with buf_1 driving, the node's low level at depth 8 is 1.08 V with L = 0.5 um, so the cell sticks.
     - high
     - A depth is accepted only if the node stays 0.2 V below the trip point at every corner with the restore pMOS fully on. ma_spl_mux2_1 has depth 1. Its restoring inverter is nfet_01v8_lvt 1.5 um against pfet_01v8 0.42 um, which puts the trip point at 0.655 V at ss 100 C 1.6 V, and the node's low level behind nand2_1 is 0.091 V there.
     - Row ``restore_mux2_margin`` (at least 0.2 V at every corner and at 1.60, 1.80 and 1.95 V, least 0.564 V in ``make test``), and ``tools/trip_check.tcl``, which compares the bench's trip point at tt with a DC sweep of a lone inverter of the same devices. The depth limit is pending (``mission:study:chain``).
   * - L2
     - Behind buf_1 the pin sees only 16 to 75 ps for any input ramp, so the ramp into buf_1 cannot be the table index. A0's charge over swing depends on state (0.36 fF deselected, 4.4 fF selected and falling).
     - high
     - Index 1 is the pin's own transition, reached with an added net capacitance. Capacitance is written for the selected state. The arcs check takes charge over swing from an ideal 50 ps ramp in every state in which the pin moves (0.60 to 7.84 fF for A0 at tt), so the selected-state figure of 7.84 fF passes it.
     - The search's 1 % limit in ``tests/test_char.tcl``, row ``diffusion_mux2_arcs``, and the capacitance items of the arcs check.
   * - L3
     - The holder's pin has no driver-off state, and the ebuf capacitance fault gives -25 fF with Z held high, which would crash a characteriser instead of failing the arcs check.
     - high
     - The holder is signed off by a bench. Z is measured in both internal states, and the fault is planted with Z driven low.
     - Pending (``mission:cell:ma_sphl_hold_1``, ``mission:fault:ebuf_cap_driver_on``).
   * - L4
     - An nfet_01v8 passes only 0.92 V at ss, so rises creep and a measure window sized at tt can end before the crossing.
     - medium
     - Pass devices that pass a high are nfet_01v8_lvt (both pass devices of ma_spl_mux2_1), the trip point is set low, and the characteriser fails on a missing measure.
     - LVS of ma_spl_mux2_1 (device kinds), ``tools/check_devices.tcl``, and ``tests/test_char.tcl`` (error line, failed, missing and non-numeric measures, an output 5.1 % from its rail at either end of the window).
   * - L5
     - Setup and hold of dfxtp_1 span -1.6 to +2.0 ns at ss, so a bracket starting at zero returns its own end.
     - medium
     - Bracket -2.5 to +2.5 ns, both ends simulated first, 14 steps.
     - Pending with ma_dff2_1.
   * - B1
     - Characterisation at 7 by 7 with one deck per arc takes about 45 minutes on 2 cores.
     - high
     - One ngspice process per cell and corner, 5 by 5 tables, and a unit test on the planned run count. ma_spl_mux2_1 plans 432 transients a corner, 1296 in all, against 5200 for the library; ``make lib`` took 182 s with three processes here. Since then the runs are split by pin (N3) and the budget is two counts (V2).
     - ``tests/test_char.tcl`` (the budget reached passes, one past fails, and the library's plan is within it).
   * - B2
     - The ebuf capacitance fault would characterise the whole library again inside the sign-off run.
     - high
     - Liberty fragments per cell and corner under ``build/char``, and ``make capacitance CELL=... PIN=...``, which measures one pin again in one short process per corner.
     - The ebuf fault itself is pending (``mission:fault:ebuf_cap_driver_on``).
   * - B3
     - A 16-stage chain with 8 loads at ss needs more than a 200 ns window.
     - medium
     - Windows of 60 ns at tt and 400 ns at ss, 50 ps maximum step.
     - Pending (``mission:study:chain``).
   * - B4
     - 100 adds of the extracted slice take 18.5 minutes a version at tt.
     - medium
     - 32 adds from a fixed seed.
     - Pending (``mission:study:adder_comparison``).
   * - R1
     - The select arcs (S to X) are run with the data inputs held by ideal sources. With A0 low and S falling, the pass node discharges through A0's driver as well.
     - high
     - Holds. The ``select_behind_buf1`` bench on the extracted 14-site ma_spl_mux2_1 measures S to X falling at 247 ps with A0 ideal and 282 ps with A0 held by buf_1 at tt (+14.3 %), and 368 ps against 433 ps at ss 100 C (+17.7 %). Held by nand2_1 the arc is 21.8 % and 27.6 % slower. The characteriser must hold every static diffusion input through buf_1 (``doc/characterisation.rst``).
     - The characteriser holds A0 and A1 through buf_1 in the S arcs, and row ``diffusion_mux2_arcs`` re-simulates them. Stretch rows ``select_arc_behind_buf1`` and ``select_arc_behind_nand2``, and ``mission:case:select_arc_behind_nand2`` for drivers weaker than buf_1.
   * - R2
     - The setup and hold search has no limit on CLK to Q, so it stops where the latch only just resolves and Q is late.
     - high
     - Not built yet. A pass is defined as the right value with CLK to Q at most 10 % above its early-data value (``doc/characterisation.rst``).
     - ``mission:case:constraint_pass``.
   * - R3
     - A re-enabled ma_sphl_ebuf_1 first drives the value left on its inner node, and a run that starts disabled never sees it.
     - medium
     - Not built yet. Each enable measurement starts from an enabled phase at the opposite A (``doc/characterisation.rst``).
     - ``mission:case:ebuf_enable_history``.
   * - R4
     - Pin A of ma_sphl_ebuf_1 carries the drain of its restore pMOS, but the narrow definition of a diffusion input leaves it with an ideal source.
     - medium
     - Not built yet. A diffusion input is any input pin on a source or drain, a restore pMOS's included (``doc/characterisation.rst``). ma_spl_mux2_1 has no such pin beyond A0 and A1.
     - ``mission:case:ebuf_a_diffusion``.
   * - R5
     - A vertical lvt pass gate 0.42 um wide near VGND puts lvtn within 0.38 um of the lvtn of a cell flipped about VGND and shifted by whole sites (lvtn.2 and lvtn.1a in the abutment check).
     - high
     - The pass strip of ma_spl_mux2_1 starts at y = 0.37 um, so its lvtn keeps 0.19 um from the VGND edge. No hd cell draws lvtn, and hvtp of a neighbour lies outside the cell's lvtn in x, so lvtn.9 holds.
     - The abutment check of ``signoff run``.
   * - R6
     - Every hd cell carries hvtp from y = 1.25 to 2.72 um across its whole width, and ma_spl_mux2_1 carried none. Where an hd cell in the next row overlaps the cell's edge by less than 0.38 um, their hvtp meets corner to corner (hvtp.1 and hvtp.2 in the abutment check at 13 sites). The 9-site drawing had the same gap, which the sampled rows did not reach.
     - high
     - Every row cell draws an hvtp band from y = 2.34 to 2.72 um (``hvtp_band_y`` in the template), so the band is continuous along VPWR. pMOS gates stay 0.18 um below it, and ``layout::finish`` refuses a cell that breaks this, because no DRC deck here checks hvtp against gates. The output pMOS is 0.65 um wide to fit.
     - The abutment check of ``signoff run``, and ``tests/test_layout.tcl``.
   * - R7
     - The first redraw folded the 1.5 um restoring pull-down into three 0.5 um fingers. Near threshold at ss -40 C an nfet_01v8_lvt of 0.5 um carries 0.99 uA/um against 2.14 uA/um at 1.5 um (Vgs 0.7 V, Vds 0.8 V, one operating-point deck), so the folded cell rose in 679 ps behind buf_1 at ss -40 C against 512 ps with the fingers merged in the same extraction.
     - high
     - The pull-down is drawn unfolded, with its gate along the strip. The pass devices stay two 0.5 um fingers each, because unfolded they would cost about three more sites. With them merged as well, the same extraction rises in 453 ps.
     - Rows ``restore_mux2_node_rise`` and ``restore_mux2_node_rise_mismatch``.
   * - W1
     - A1 to X through buf_1, 5 fF, ss 100 C. The pass node reaches about 0.83 V fast and then creeps, the restoring inverter (nfet_01v8 0.65 um against pfet_01v8 0.42 um) trips at 0.75 V, and X rises in 685 ps against mux2_1's 248 ps.
     - high
     - The restoring pull-down is nfet_01v8_lvt 1.5 um in one piece, and the pass devices are nfet_01v8_lvt 1.0 um. In the ``pair_mux2`` deck the rise went from 667 to 244 ps at ss 100 C (mux2_1 260 ps).
     - Rows ``restore_mux2_trip`` (at most 0.8 V) and ``restore_mux2_node_rise`` (at most 811 ps, every corner).
   * - W2
     - The 1.0 um lvt pull-down design rises in 392 ps at ss 100 C but 824 ps at ss -40 C and 1354 ps at fs -40 C, so a Liberty file at ss 100 C alone understates the worst rise.
     - high
     - ss_n40C_1v60 joins the locked corners and has its Liberty path in ``signoff/marrow.toml``. With the sizes of W1 the ``pair_mux2`` deck gives an A1 to X rise of 476 ps at ss -40 C (was 1982 ps, mux2_1 271 ps).
     - Every bench and row runs at ss_n40C_1v60. The Liberty file of that corner is pending with the characteriser.
   * - W3
     - Mismatch spreads the cold rise by 11 to 33 % of the mean.
     - high
     - Row ``restore_mux2_node_rise_mismatch`` holds every one of 30 mismatch samples at ss_n40C_1v60 to 811 ps. ``make test`` gives 405 to 626 ps, sigma 56 ps.
     - Row ``restore_mux2_node_rise_mismatch``.
   * - W4
     - The fight margin is smallest at fs, hot, at high VDD.
     - medium
     - Row ``restore_mux2_margin`` holds the margin at every locked corner at 1.60, 1.80 and 1.95 V. fs is no locked corner, so the ``restore_mux2_level`` deck that sign-off wrote for ss_100C_1v60 at 1.95 V was run once outside CI with the fs model files in its header: trip point 0.778 V, low level 0.175 V, margin 0.603 V.
     - Row ``restore_mux2_margin``. fs is covered only by that one run.
   * - R8
     - At fs -40 C, which is no locked corner, the resized ma_spl_mux2_1 rises in 608 ps behind nand2_1 against 204 ps for mux2_1, and its slowest arc (S to X rising, 688 ps) is 1.80 times mux2_1's slowest. Over every side state (P1) that arc takes 712 ps with A0 high and A1 low, 1.72 times. sf and fs at 100 C and sf at -40 C stay below mux2_1 (ratios 0.64 to 0.94). These come from the ``restore_mux2_edge`` and ``pair_mux2`` decks that sign-off wrote for ss_n40C_1v60, run once outside CI with the sf or fs model files in their header and the temperature set.
     - medium
     - The specification names no cross corner, so the locked ss corners bound them (X1).
     - Rows ``cross_mux2_fs`` and ``cross_mux2_sf`` of ``benches/cross``.
   * - C1
     - Net capacitances searched with the pin deselected indexed a faster edge than the selected pin's, so falls read up to 11.5 % slow and C rises of ma_spl_maj3_1 8.2 ps fast.
     - high
     - Searched in each arc's side state and edge.
     - Rows ``diffusion_*_arcs``, ``tests/test_char.tcl``.
   * - C2
     - S to X rising at tt, halfway between the transition points 0.15 and 0.5 ns and the loads 6 and 18 fF, is 397.8 ps in the table against 379.2 ps in ngspice, 4.9 % and 0.98 of the allowed miss (``signoff sim signoff/marrow.toml diffusion_mux2 --corner tt_025C_1v80``). The ss corners reach 0.41 at most.
     - medium
     - None yet. A sixth transition point would add a fifth of the runs; it is the first change to make if a redraw moves this arc.
     - Row ``diffusion_mux2_arcs``.
   * - C3
     - At 150 ps and 6 fF, ma_spl_mux2_1 takes 38 to 54 fJ for a rise and a fall of X at tt, against 20 to 22 fJ for mux2_1 in the kit's Liberty, because the pass node fights the restore pMOS and the devices are larger.
     - low
     - None. The datasheet gives both.
     - ``doc/datasheets/ma_spl_mux2_1.md`` and the energy items of the arcs check.
   * - K1
     - In the routed block, placement buffers drive A0 and A1 of ma_spl_mux2_1 with 38 to 98 ps on most reported paths, below that cell's first index (120 ps), and a carry drives the next C with 102 ps at tt and 152 ps at ss_100C_1v60, below ma_spl_maj3_1's first index (190 ps). OpenSTA extrapolates such arcs (``make block``, ``build/block/timing.rpt``).
     - medium
     - None yet. The first index lies at or above the selected pin's own edge behind buf_1 alone, and a driver stronger than buf_1 gives a faster one. A lower first index needs a negative net capacitance in the search (M1).
     - ``tools/stage_check.tcl`` in ``make crosscheck``, which recomputes each stage with the same extrapolation and marks it in its log.
   * - M1
     - Pin C of ma_spl_maj3_1 carries the diffusion of both C pass devices, so buf_1 alone already gives it a 69 ps edge at ss_n40C_1v60 (first drawing, 19 sites). That is above the library's first diffusion index of 60 ps, and the net capacitance search failed there.
     - medium
     - A cell may set its own diffusion index in its description. With the drawn cell's C selected, buf_1 alone gives it 184 ps at ss_n40C_1v60, so ma_spl_maj3_1 uses 0.19, 0.32, 0.53, 0.9 and 1.5 ns, and the search lands within 1 % at every point and corner.
     - ``tests/test_char.tcl`` (the pin's own index reaches the plan, and a bare edge above the first index fails), and ``make lib``.
   * - M2
     - In the first drawing, with 0.5 um C pass devices and a 1.5 um pull-down, C to X rising behind nand2_1 at ss_n40C_1v60 took 864 ps (A high, B low) and 885 ps (A low, B high) against 893 ps. Over 30 mismatch samples, 9 were over and the worst took 1298 ps (``signoff sim`` of ``restore_maj3_edge``, run once outside CI).
     - high
     - The C pass devices became two fingers of 0.5 um and the pull-down 2.0 um (23 sites), which gave 708 ps with 2 of 30 samples still over (893.3 and 956.4 ps). The root devices then became three fingers, the pull-down 2.5 um and the output pMOS two fingers of 0.5 um (26 sites). The recorded sizing (S1) later narrowed the pull-down to 2.0 um against a 0.2 um long restoring pMOS (25 sites). The edge deck drives both pass paths and keeps the slower.
     - Rows ``restore_maj3_node_rise``, ``restore_maj3_node_fall`` and ``restore_maj3_node_rise_mismatch``.
   * - M3
     - Behind buf_1 with 5 fF, B to X rising at ss_n40C_1v60 takes 980.2 ps and A to X 897.3 ps, against 893 ps, maj3_1's slowest arc in the kit's Liberty at 50 ps and 5 fF, and 1.26 times maj3_1's slowest arc behind buf_1 in the same deck over every side state. At 50 ps the Liberty gives 868 and 855 ps, because buf_1 gives B and A a slower edge than 50 ps. ma_spl_maj3_1's falls are faster than maj3_1's at both ss corners. The 25-site drawing (S1) is 3.6 % slower here than the 26-site one (946.5 ps).
     - medium
     - None yet. In a resized copy of the first drawing's extracted netlist (C devices at 1.0 um, ideal 150 ps ramp on A, B high, C low, 6 fF), A to X rising took 823 ps with a 1.5 um pull-down and 923 ps with 2.0 um, and a 1.0 um rail device left it at 823 ps. The larger pull-down that the C path needs for its mismatch margin (M2) slows these arcs. The sweep (S1) found no point of 25 sites or fewer that holds every other row and this one.
     - Row ``pair_maj3_slowest``, on ``signoff/pending``, and the stretch row ``pair_maj3_worst``.
   * - M4
     - In the first routed block with ma_spl_maj3_1, the router left met1 shorts between each carry net and the next cell's B run. Pin C's grid point lay between the cell's own N run (y 0.765 to 0.905 um) and its B run (y 1.45 to 1.615 um), 0.14 um from each, so a wire out of C could neither pass on met1 nor clear the B run.
     - high
     - The B run moved up to y 1.70 to 1.84 um. The detailed router then ends with no violation.
     - The routed check of ``signoff run`` (DRC and LVS of the block's GDS), and ``make block``.
   * - T1
     - ``tools/check_devices.tcl`` found the restore pMOS by its instance name, so a restore device named otherwise escaped the length floor.
     - medium
     - It finds the restore by its connection: a pfet_01v8 from VPWR to an inverter's input whose gate is that inverter's output. A device named as a restore but not wired as one is a violation.
     - ``tests/test_devices.tcl`` (a renamed restore at 0.49 and 0.5 um, an inverter pMOS, swapped gate and drain, another net, an inverter inside an instance).
   * - T2
     - Only ``layout::pin`` held a signal pin to the met1 grid, and signoff's lef check does not judge track access, so a pin drawn another way would pass until the router met it. ``layout::pin`` also compared edges without tolerance and refused some pins exactly on the cut.
     - medium
     - A unit test reads every committed LEF and fails when a signal pin holds no grid point with its mcon inside. ``layout::pin`` compares within 1 nm.
     - ``tests/test_lef_pins.tcl`` (5 nm short on each side, one axis only, garbled input) and ``tests/test_layout.tcl``.
   * - T3
     - The sky130hd flow sets MATCH_CELL_FOOTPRINT, so a cell that shares a kit footprint can be swapped for a kit cell by timing repair.
     - high
     - Every cell's footprint is its name without the drive suffix, and a test fails on a missing, doubled or kit footprint.
     - ``tests/test_footprint.tcl`` on every committed Liberty file.
   * - T4
     - ``tools/swing_check.tcl`` knew only the mux function, and ``char/liberty.tcl`` dropped characters it could not read.
     - low
     - The level check takes the cell's function and pass node from its description, and the Liberty reader refuses a stray character.
     - ``tests/test_swing_check.tcl`` and ``tests/test_char.tcl``.
   * - M5
     - At 50 ps and 5 fF at tt, a rise and a fall of X take 80, 92 and 49 fJ from A, B and C, against 27, 24 and 27 fJ for maj3_1 in the kit's Liberty, because the pass node fights the restore pMOS and the pull-down and output devices are large.
     - low
     - None. The datasheet gives both at 150 ps and 6 fF.
     - ``doc/datasheets/ma_spl_maj3_1.md`` and the energy items of the arcs check.
   * - M6
     - At fs -40 C 1.6 V, which is no locked corner, ma_spl_maj3_1's C to X rise behind nand2_1 is 713 ps against 172 ps for maj3_1 in the same deck, and its fall 389 ps against 305 ps. At sf -40 C it rises in 140 ps and falls in 430 ps, and at fs 100 C it rises in 286 ps. These come from the ``restore_maj3_edge`` deck on the extracted cell, run once outside CI with the cross-corner model sections.
     - medium
     - The locked ss corners bound the cross corners (X1).
     - Rows ``cross_maj3_fs`` and ``cross_maj3_sf`` of ``benches/cross``, and the stretch row ``cross_maj3_carry_fs`` on the carry arc.
   * - X1
     - One ratio for the slowest arc hides the arcs that a cross corner hurts most. At fs -40 C the slowest arc of ma_spl_maj3_1 is 1.08 times its ss -40 C value, but its carry arc (C to X) is 1.21 times and the A1 arc of ma_spl_mux2_1 1.20 times, and a stand-in of the block's carry path loses about 265 ps there against 183 ps of slack.
     - high
     - ``benches/cross`` takes every arc and side state at 0.5, 6 and 50 fF at fs and sf against the locked ss corner of the same temperature, and reports the largest ratio. In ``make test`` that is 1.1862 for ma_spl_mux2_1 (A1 to X rising, A0 low, S high, 6 fF) and 1.1378 for ma_spl_maj3_1 (C to X rising, A high, B low, 6 fF) at fs -40 C, and at most 0.99 elsewhere. ma_spl_xor3_1 reads 1.0410 at fs 100 C (C to X rising, A and B low, 0.5 fF) and 1.0863 at fs -40 C (C to X rising, A and B high, 6 fF), in the bench run on the extracted cell. Until a row holds, the ratio stands in the datasheet and the Liberty comment as a late derate, and ``block/timing.tcl`` applies it to every ma_ cell: the block's worst setup slack at ss_n40C_1v60 goes from 0.146 to -0.266 ns. One derate for every arc of a cell is pessimistic for the arcs that a skew hurts less, such as B to X on the carry path.
     - Rows ``cross_mux2_fs``, ``cross_mux2_sf``, ``cross_maj3_fs``, ``cross_maj3_sf``, ``cross_xor3_fs`` and ``cross_xor3_sf`` (the three fs rows on ``signoff/pending``), ``tools/derate_check.tcl`` (recorded ratios against the bench) and ``tools/cross_check.tcl`` (the carry arc again in a deck of its own, within 1 %) in ``make crosscheck``, and ``tests/test_cross.tcl``.
   * - X3
     - A deck that loads its own cross-corner models still runs ss, because sign-off replaces a deck's model lines with the corner's. A copy of the pair deck with the fs section added gave S to X in 637 ps at ss_n40C_1v60, the ss value, so every cross row would read 1.000.
     - high
     - ``benches/cross`` is a command bench that writes its own decks, with a copy of ``$SIGNOFF_HEADER`` in which the three process files of ss are replaced by those of fs or sf. It stops unless each appears exactly once, and runs the kit twin in the same decks. Rows ``cross_mux2_twin`` and ``cross_maj3_twin`` hold the twin's slowest arc at either skew to at most 0.99 times its slowest arc at ss (0.65 and 0.979 for mux2_1 at fs and sf -40 C, 0.65 and 0.986 for maj3_1). A first version stopped the bench instead, which the sign-off run counts as a crash and not as a caught fault.
     - The fault ``cross_deck_on_locked_models`` of the sign-off run, which writes the ss header for each skew and must fail row ``cross_mux2_twin``, and the header cases of ``tests/test_cross.tcl``.
   * - X2
     - In a one-stage cell the slow edge is X falling, because X falls when the pass node creeps up, and a mismatch row on X rising samples the fast edge. On the plan's stand-ins at ss -40 C the one-stage creep edge spread from 286 to 443 ps over 30 seeds while its X rise took 307 ps.
     - high
     - The restore rows are named by the pass node's edge: ``restore_CELL_node_rise``, ``restore_CELL_node_fall`` and ``restore_CELL_node_rise_mismatch``. In the two-stage cells the node's rise is X rising. The one-stage decks in ``sizing/one_stage`` measure X falling after the node's rise, and the sweep puts the 30-sample row there. Stages are compared on every row and on the slowest arc of the pair bench.
     - Rows ``restore_mux2_node_rise_mismatch`` and ``restore_maj3_node_rise_mismatch``, the one-stage points of ``doc/sizing.rst``, and ``tools/edge_check.tcl``, which maps each X edge to its row by the cell's stage (tests in ``tests/test_edge_check.tcl``).
   * - X4
     - Sizing to the smallest area against 30 fixed samples sizes to the edge of one draw. Two sets of 30 seeds of the same circuit differ by 14 % in their worst sample, and a redraw that renumbers devices draws new samples.
     - medium
     - The sweep runs 60 samples of the cold rise and judges seeds 1 to 30 and 31 to 60 apart, and a point is accepted only if both hold. The sets differed by up to 27 % on the same netlist (u2 of ma_spl_maj3_1, 1236 and 976 ps; t4 of ma_spl_mux2_1, 861 and 1023 ps). Sign-off's row stays at 30 samples.
     - ``sweep::group`` in ``sizing/sweep.tcl`` with its cases in ``tests/test_sizing.tcl`` (sample 30 in set A, 31 in set B, 61 refused), and both sets of every point in ``doc/sizing.rst``.
   * - X5
     - An lvt pass strip holds fingers of at most 0.5 um, and fs near threshold punishes exactly those, so a sweep that models wider fingers than can be drawn, or runs only at the locked corners, picks points that fail at fs.
     - medium
     - The sweep writes each device as its drawn fingers, and a finger wider than 0.5 um only as one device with its gate along the strip, which the site estimate counts as such and refuses in a strip. Every point runs the cross-corner rows at both ss corners. Pass devices of one 0.5 um finger put fs at ss 100 C over 1 in every two-stage point that tried them (t2, t3, t5 and u3), and a lower trip point takes the fs ratio at ss -40 C from 1.21 to 1.14 for ma_spl_maj3_1.
     - ``sizing/sites.tcl`` with its case of a 0.55 um finger in ``tests/test_sizing.tcl``, the cross columns of ``doc/sizing.rst``, and rows ``cross_mux2_fs`` and ``cross_maj3_fs``.
   * - S1
     - The widths of both cells were raised one row at a time, as each row failed, and no record showed that a smaller cell would fail. A synthesis flow maps by Liberty area and does not pick a cell larger than its kit twin: ma_spl_mux2_1 was 1.56 times mux2_1 and ma_spl_maj3_1 3.25 times maj3_1.
     - high
     - ``sizing/`` sweeps points of both output stages on a netlist calibrated to the extracted cells (within 5 % on every figure compared) and records every row at every corner. ma_spl_maj3_1 takes 25 sites instead of 26: its restoring pull-down is 2.0 um against a 0.2 um long restoring pMOS (point u11), which lowers the trip point. Every two-stage point of 24 sites or fewer missed the cold rise over at least one seed set. ma_spl_mux2_1 keeps its 14 sites: every two-stage point of 12 or 13 sites missed the cold rise over one seed set or more and the 20 fF row, and a longer restoring pMOS at 14 sites (t8) slowed its slowest arc at tt by 43 %. Every one-stage point missed a cross-corner row (S2). Neither cell reaches the plan's 13 and 21 sites, which a sweep made without the two seed sets, the cross-corner rows and the 20 fF rows reported, and both stay above their twins' area.
     - ``doc/sizing.rst`` with ``sizing/results``, ``tests/test_sizing.tcl`` (the tables equal their generator's output), and stretch rows ``area_mux2`` (17.52 against 11.26 um2) and ``area_maj3`` (31.28 against 12.01 um2).
   * - S2
     - A one-stage cell, in which the output inverter restores and the inputs reach the network through local inverters, has no diffusion input and runs faster on its slowest arc, but its X fall into a large load depends on X itself turning the restore pMOS on.
     - high
     - Every one-stage point misses ``cross_mux2_sf`` or ``cross_maj3_sf`` at ss -40 C, at 1.08 to 1.09, whatever its pass and output widths (m1 to m5, j1 to j4), on X falling into 50 fF after the pass node rises. The node sits a threshold below VPWR until X has fallen far enough to turn the restore pMOS on, and at sf the output pMOS is fast enough to hold X back. A longer output pMOS (m6) leaves X rising into 50 fF short of its rail. Both cells keep two stages, so their diffusion inputs, the 'tool:' arcs rows and ``benches/diffusion`` stay.
     - The one-stage points of ``doc/sizing.rst`` and the decks of ``sizing/one_stage``, and rows ``cross_mux2_sf`` and ``cross_maj3_sf``.
   * - S3
     - Sign-off's figure ``CELL.area_um2`` is the bounding box of the cell's GDS, which includes the nwell's 0.19 um overhang on each side and the implants above VPWR and below VGND: 21.82 um2 for ma_spl_mux2_1, 38.02 um2 for ma_spl_maj3_1 and 51.26 um2 for ma_spl_xor3_1, against the abutment boxes of 17.52, 31.28 and 42.54 um2 that the LEF and Liberty give and a mapper uses. The kit's areas, the bounds of the area rows, are abutment boxes.
     - low
     - None in sign-off, whose figure cannot be changed here, and rows ``area_mux2``, ``area_maj3`` and ``area_xor3`` are stretch rows, so nothing fails and no pending row can stand. Their about text says which area they read, and the abutment area is the sites times 1.2512 um2, as the characteriser writes it.
     - The Liberty area from the sites in ``tests/test_char.tcl``, and the sign-off check ``lef`` (the LEF size against the GDS).
   * - X6
     - X of ma_spl_xor3_1 follows C in every state of A and B, so the characteriser, which searches a diffusion pin's net capacitance with the pin deselected, found no state for C and stopped.
     - medium
     - Superseded by C1. The net capacitance is searched in each arc's own side state, so every diffusion pin has a search state.
     - ``tests/test_char.tcl`` (C of ma_spl_xor3_1 has a search in each of its four side states and both edges), and row ``diffusion_xor3_arcs``.
   * - S4
     - In ma_spl_xor3_1 the slowest rise of the pass node follows CB, the complement leaf from the C inverter: N climbs through two pass devices in series to about 0.83 V at ss -40 C and creeps, so the restoring inverter trips late. With the majority's restoring stage (2.0 um pull-down) and a 0.84 um C pMOS, the worst cold rise of a set of 30 seeds was 1008 to 1151 ps against 981 ps (points w1 to w3).
     - high
     - The sweep widened the C inverter's pMOS to 1.26 um, the A and B inverters to 0.65 um and the restoring pull-down to 4.0 um (point w10). The pull-down at 3.0 um (w8) missed seeds 31 to 60 at 1049 ps, and at 3.5 um (w9) at 995 ps. The cell takes 34 sites, 1.79 times sky130_fd_sc_hd__xor3_1. The wider pull-down costs fs at ss 100 C: 0.996 on the schematic at w10 and 1.041 on the extracted cell, against 0.954 at w7, which holds both seed sets with three root fingers and a 3.0 um pull-down at the same estimated 29 sites but needs a strip arranged around an odd number of root fingers, and is not drawn.
     - ``doc/sizing.rst`` with ``sizing/results/xor3.csv``, rows ``restore_xor3_node_rise`` and ``restore_xor3_node_rise_mismatch``, and the stretch row ``area_xor3``.
   * - S5
     - The site estimate of the sizing sweep leaves out the routing of ma_spl_xor3_1: met1 tracks for N, CB, C, B and BB above the strip, the C and A pins on the met1 grid, and the N via between the A inverter and the pull-down. It gave 25 sites for point w1, which took 29 as drawn, and 29 for w10, which takes 34.
     - low
     - None. The estimate ranks points of one cell, and the drawn size is the one recorded. Every point of ma_spl_xor3_1 is judged by its rows, and the estimate chose only between w7 and w10, which it gives the same 29 sites.
     - ``tests/test_sizing.tcl`` (the estimate of w1 is 25 sites), and ``doc/sizing.rst``.
   * - B6
     - With the sum path missing setup at ss_n40C_1v60, the flow's timing repair at global route swapped two ma_spl_maj3_1 of the block for sky130_fd_sc_hd__maj3_2, although the platform sets ``MATCH_CELL_FOOTPRINT``. This flow passes that variable to the floorplan, place, CTS and route stages but not to global route, whose ``repair_timing`` ran without ``-match_cell_footprint``.
     - high
     - ``block/config.mk`` sets ``DONT_USE_CELLS`` to the kit's mux2, maj3 and xor3 cells, so no repair can reach a kit twin. The block then keeps eight of each row cell, and its setup slack at ss_n40C_1v60 is -0.453 ns, which stands in ``signoff/pending``.
     - No check of its own. In this run ``6_final.v`` holds eight each of ma_spl_mux2_1, ma_spl_maj3_1 and ma_spl_xor3_1 and no kit mux2, maj3 or xor3 cell. The footprints themselves are held by ``tests/test_footprint.tcl`` (T3).
   * - D1
     - A draw of 24 random mutations against commit a5ddf67 (seed 20261220) left three that sign off within the rows' margins, each narrowed in schematic and layout together: the output pMOS of ma_spl_maj3_1 from 1.0 to 0.9 um (C to X rise at ss -40 C 597.9 to 606.8 ps), its output nMOS from 0.65 to 0.6 um (fall at ss 100 C 543.4 to 547.3 ps), and the output pMOS of ma_spl_mux2_1 from 0.65 to 0.6 um (rise at ss -40 C 512.3 to 522.5 ps).
     - low
     - None in sign-off. Each survivor is a legal design point that meets every row, and a row tight enough to catch a 2 % move would fail on the next honest resize. None of the three widths changes a cell's sites. Such drift shows as a change of the committed ``cdl/`` and Liberty files, which the rebuilt check holds until the views are written again, and against the recorded sizing (S1), which names each cell's widths.
     - ``doc/sizing.rst`` and ``sizing/netlist.tcl`` (the chosen widths), and the rebuilt check.
   * - E1
     - After a device changed in both schematic and layout, ``make`` stopped in its extraction, because ``signoff extract`` held the layout to the committed ``cdl/``, which ``make`` writes only later.
     - medium
     - The configuration names the schematic through ``[vars] cdl``, and ``make`` extracts the project's cells with ``-D cdl=build/cdl``. ``signoff run`` still holds the layout to the committed ``cdl/``.
     - ``tests/test_make_extract.tcl``, which narrows the output pMOS of ma_spl_mux2_1 in a copy of the project and requires extraction to stop on the schematic alone and to pass with the layout changed too.
   * - P1
     - The pair decks switched each pin under one side state only. They missed maj3_1's slowest arc (C to X falling with A low and B high), so ma_spl_maj3_1 read 1.26 times its pair at ss_n40C_1v60 instead of 1.21, and the mux deck missed its own slowest arc at fs (S to X with A0 high and A1 low).
     - medium
     - The pair bench takes every side state of every pin from the cell description, at 5 and 20 fF, now as one short transient an arc and edge (N4). Rows ``pair_mux2_slowest_20f`` (935 ps) and ``pair_maj3_slowest_20f`` (1024 ps) hold each cell's slowest arc at 20 fF to its pair's in the kit's ss_n40C_1v60 Liberty at 50 ps. ma_spl_mux2_1 takes 908 ps there and ma_spl_maj3_1 1146 ps (B to X rising, A high, C low), which stands in ``signoff/pending``.
     - ``tests/test_arcs.tcl`` (every case and edge is a transient that sets every input and both loads, and the slowest arc at each load is taken over every arc), and the pair rows of the sign-off run.
   * - N1
     - ngspice ignores ``OMP_NUM_THREADS`` and starts two OpenMP threads when ``num_threads`` is unset, so every characterisation run had two. The same 48 transients of ma_spl_xor3_1 took 15 s as 1, 2 or 4 copies at once, but 133 to 209 s as 8 copies on 8 cores, and 284 to 298 s as 2 copies held to two cores. With one thread they took 19 to 21 s in every case.
     - high
     - Every run that the characteriser and ``tools/simulation.tcl`` start reads a ``.spiceinit`` with ``set num_threads=1`` in its folder (``char/spiceinit.tcl``), and no run starts where the start-up file that ngspice will read lacks it. Under sign-off, ``SPICE_USERINIT_DIR`` names sign-off's own file, which sets one thread. ``tools/trip_check.tcl`` now runs through ``tools/simulation.tcl``.
     - ``tests/test_char.tcl``: a folder without the file, a file with two threads and one with no thread count fail, and ``char/char.tcl`` with ``SPICE_USERINIT_DIR`` on a folder without the file starts no run.
   * - N2
     - Each characterisation run set its parameters with ``alterparam`` and reset, which parses the deck and the kit's models again: 0.45 s a run on one thread against 0.19 s with ``alter`` and no reset, for the same delays and slews.
     - high
     - Every run sets each source's PWL, each series resistor and each load with ``alter``, all of them in every run, so nothing carries over from the run before, and no run resets. Each run destroys its vectors after its measures.
     - ``tests/test_char.tcl`` (every run of ma_spl_mux2_1 alters all 13 elements of its fixture, and none resets or alters a parameter). The Liberty files of the three cells from the new characteriser agree with those of commit 8611507 at every point of the three corners within 0.5 % or 0.5 ps (``tools/lib_compare.tcl``, tested in ``tests/test_lib_compare.tcl``). The largest time difference was 0.31 ps (0.27 %), the rise transition of ma_spl_xor3_1 from A at ss_n40C_1v60, 1.5 ns and 2 fF. Energies take a floor of 0.01 fJ, a tenth of ngspice's charge tolerance times VDD: 23 input-energy points of ma_spl_mux2_1 (rising S and A0 at 10 ps) moved by more than 0.5 %, each by at most 0.002 fJ on values of at most 0.35 fJ.
   * - N3
     - Nine runs, one per cell and corner, went to eight cores, so ma_spl_xor3_1 at ss_n40C_1v60 (648 transients, 580 s) started only when the first run ended, at 222 s.
     - medium
     - The runs of a cell and corner are split into pieces by pin (V4), 63 for the three cells, started largest first with at most one process a core. The characteriser then took 95 s on 8 cores (``make JOBS=8``), against 1,314 s in the CI run at 8611507.
     - ``tests/test_char.tcl`` (the pieces by pin, and every run in exactly one piece), and the lib stage time that ``make test`` prints.
   * - N4
     - A bench deck with ``.tran 1p 12n`` and no maximum step steps at the print step, 12,000 steps: the restore edge bench of ma_spl_xor3_1 took 25.3 s a run at ss_n40C_1v60 that way and 3.9 s with ``.tran 10p 12n 0 20p``, its four figures within 2.1 ps. The sign-off run of a clean clone at 8611507 spent about 5,800 s of ngspice on the project's benches, 2,126 s of it on the 33 runs of that bench.
     - high
     - Every bench transient has a maximum step of 5 ps (V5). Benches that time many arcs run each arc and edge as a short transient from its operating point, set by ``alter`` (``benches/arcs.tcl`` for the pair and cross benches, the diffusion bench in one process a corner), and the level decks sweep coarsely before their 1 mV sweep. The benches of the three cells took 5,211 s of ngspice before and 851 s after (``make benchcost``, ``doc/characterisation.rst``). The sign-off stage of CI at commit 81e91a2 took 138 s on 8 cores and 634 s held to two.
     - ``tests/test_arcs.tcl`` (one transient a case and edge, every input and load set by ``alter``, no reset, a 5 ps step, decks side by side), ``tests/test_bench_cost.tcl``, and the spec rows of the sign-off run.
   * - V3
     - ma_spl_xor3_1's benches alone exceeded the bench budget: one cross_xor3 deck (36 cases beside the kit twin) took 130 to 135 s of CPU and about 1.4 GB, and its three decks ran one after another at each corner.
     - medium
     - A cell's benches get 2 minutes of ngspice time over every corner and sample. The cross decks run side by side, each arc as a short transient (N4). The benches of ma_spl_mux2_1, ma_spl_maj3_1 and ma_spl_xor3_1 now take 169, 210 and 472 s, so none reaches the 2 minutes. The cross bench sets each cell's time (83, 92 and 225 s), because it runs every arc and side state at three loads beside the twin under three model sets at two corners. CI at commit 81e91a2 took 411 s on 8 cores and 1,200 s held to two, against the 15 and 40 minutes of the plan.
     - ``make benchcost`` and the cost table of ``doc/characterisation.rst``, and the stage times that ``make test`` prints.
   * - V5
     - A 20 ps step passes a mismatch sample that fails: restore_xor3_edge sample 15 read 981.24 ps at 1 ps, 981.17 ps at 5 ps and 979.51 ps at 20 ps against the 981 ps row, and sample 27 read 986.08, 985.99 and 983.54 ps. At the locked corners the 20 ps deck moved every figure by 2.3 ps or less, so a comparison within 0.5 % or 1 ps at one corner would pass.
     - medium
     - Bench transients step at most 5 ps, and each bench with a transient is compared once with its 1 ps run at the corner and sample of its row figure nearest the limit, failing when a figure moves by more than that row's distance to its limit. No figure moved past its distance. Sample 15 reads 981.17 ps at 5 ps and 981.25 ps at 1 ps, so it fails at both, and the largest move of a delay was 0.08 ps.
     - ``make stepcheck`` (``tools/step_check.tcl``, tested in ``tests/test_step_check.tcl`` with moves just inside and just past a distance, in both senses, and a missing or garbled value), and its table in ``doc/characterisation.rst``.
   * - V2
     - A flip-flop transient costs about ten times a combinational one: a stand-in of one ma_dff2_1 constraint step took 2.0 s of CPU for a 17 ns window that served four tables, against 0.16 s for an arc of ma_spl_xor3_1. A single count of transients would pass while the time fails.
     - high
     - The budget is two counts, 7,500 combinational transients at 0.15 s and 2,000 flip-flop transients at 0.6 s on one core, and a cell with a clock counts as a flip-flop. The characteriser prints both counts first and stops on either one past its budget. The constraint search itself comes with ma_dff2_1.
     - ``tests/test_char.tcl`` (both budgets reached pass, one past either fails, a missing or garbled count fails, and the library's plan is within both). The search stands in ``signoff/pending`` as ``mission:case:constraint_pass``.
   * - V4
     - Split by pin, the energy and timing runs of pin S of ma_spl_mux2_1 subtract the leakage of the end state, which comes from operating points planned once per cell, so a piece without them stops on a missing value. Every piece would also write the same deck, log, figures and fragment, and the last would leave only its own pin's arcs.
     - medium
     - Each piece has its own deck and log, named by the piece. A cell's figures at a corner are reduced once, after its last piece, over the logs of all its pieces, and a name printed by two pieces fails. ``make capacitance`` runs one pin's ``PIN_cap`` piece and reduces over all the logs again.
     - ``tests/test_char.tcl`` (merged values of two pieces, a name printed by both and an error line in one fail), and the Liberty comparison of N2.
