Sizing
======

Every SPL cell is sized for the smallest area that meets all of its rows, because a synthesis flow picks cells by their Liberty area. The sweep in ``sizing/`` tries points of both output stages, simulates every row of the cell at every locked corner and the cross-corner rows at both ss corners, and records each figure. A point is accepted only if every row that gates sign-off holds, with the cold-rise mismatch row held over two independent sets of 30 seeds.

Running a sweep
---------------

A points file gives one point a line: a label, the output stage (``one`` or ``two``) and the parameters that differ from the defaults in ``sizing/netlist.tcl``. The two-stage defaults are the cells as drawn before the sweep (points t1 and u1), and ``_pl`` names a pMOS length. Run it from the project's root::

    tclsh sizing/sweep.tcl ma_spl_mux2_1 sizing/points/mux2_first.points sizing/results/mux2.csv
    tclsh sizing/table.tcl ma_spl_mux2_1 sizing/results/mux2.csv sizing/points/mux2_*.points > doc/sizing/mux2.rst

For each point the sweep copies the project into ``build/sizing/runs/CELL-POINT``, writes the point's netlist as the cell's schematic there, and runs ``signoff sim --schematic`` on the cell's restore, pair and cross benches. A point of the other output stage also takes that stage's restore decks and cell description from ``sizing/one_stage``. The restore edge bench runs 60 mismatch samples, and seeds 1 to 30 (set A) and 31 to 60 (set B) are judged apart. A point takes 3 to 8 minutes on 8 cores. The results file holds every row at every corner, each seed set's worst sample, and the slowest arc of the pair bench.

Netlist and sites
-----------------

Each device is written as it can be drawn. A device of ``nf`` fingers becomes ``nf`` devices of ``w/nf``, so that the kit's binning and mismatch see what extraction gives. An lvt pass strip holds fingers of at most 0.5 um, so a wider lvt finger is drawn as its own device with the gate along the strip, and the site estimate counts it that way. Diffusion areas follow the drawn contacts (0.285 um for an end contact, 0.14 um for a shared one). Every inner net and pin carries the wiring capacitance of its net in the extracted cells, scaled by 1.3.

The scale was set on the drawn points, against the sign-off netlists extracted from the layouts at 5a958be, at ss -40 C:

.. list-table::
   :header-rows: 1

   * - figure
     - extracted
     - sweep netlist
   * - ma_spl_mux2_1 A1 to X rise behind nand2_1 (ps)
     - 512.3
     - 510.8
   * - ma_spl_mux2_1 A1 to X fall behind nand2_1 (ps)
     - 372.9
     - 383.0
   * - ma_spl_mux2_1 slowest arc at 20 fF (ps)
     - 907.7
     - 913.9
   * - ma_spl_mux2_1 fs ratio
     - 1.1862
     - 1.1849
   * - ma_spl_maj3_1 C to X rise behind nand2_1 (ps)
     - 597.9
     - 611.7
   * - ma_spl_maj3_1 C to X fall behind nand2_1 (ps)
     - 510.6
     - 537.2
   * - ma_spl_maj3_1 slowest arc at 5 and 20 fF (ps)
     - 946.5, 1111.4
     - 937.1, 1101.3
   * - ma_spl_maj3_1 fs ratio
     - 1.2108
     - 1.2003

With the wiring as extracted and no scale, the slowest arcs came out 4 to 6 % fast (889.8 against 946.5 ps for the majority). ``sizing/sites.tcl`` estimates the sites from the drawn dimensions of the nMOS row (0.43 um a contacted gate, 0.29 um of end contacts a strip, 0.27 or 0.30 um between strips) and gives 14 and 26 sites for the drawn cells, as drawn.

Points tried
------------

Each table gives the site estimate, the slowest arc of the pair bench at ss -40 C, the largest cross-corner ratios, the worst cold rise of each seed set and the rows that reject the point. Rows that were open before the sweep (``cross_mux2_fs`` and ``cross_maj3_fs`` at ss -40 C, and ``pair_maj3_slowest`` and ``pair_maj3_slowest_20f``) do not reject a point, and stretch rows and the kit twin's cross-corner row are left out. Every other figure is in ``sizing/results``.

ma_spl_mux2_1
~~~~~~~~~~~~~

.. include:: sizing/mux2.rst

ma_spl_maj3_1
~~~~~~~~~~~~~

.. include:: sizing/maj3.rst

ma_spl_xor3_1
~~~~~~~~~~~~~

No row was open before this sweep, so every miss is listed. Every two-stage point misses ``cross_xor3_fs`` at ss -40 C, at 1.12 to 1.13, as the other two cells do, and the row stands in ``signoff/pending``.

.. include:: sizing/xor3.rst

Output stage
------------

Every one-stage point of ma_spl_mux2_1 and ma_spl_maj3_1 that finished the cross bench misses ``cross_mux2_sf`` or ``cross_maj3_sf`` at ss -40 C by 8 to 9 %, whatever its pass and output widths. The arc that sets it is X falling into 50 fF after the pass node rises. The node sits a threshold below VPWR until X has fallen far enough to turn the restore pMOS on, so the output pMOS is not quite off, and at sf it is fast enough to hold X back. In a two-stage cell the small restoring inverter drives the restore pMOS, whatever the load, and the largest sf ratio at ss -40 C is 0.93 to 0.94. A longer output pMOS (point m6) leaves X rising into 50 fF short of its rail at the end of the window. The one-stage muxes of 12 sites or more are faster on the slowest arc at ss -40 C (487 to 567 ps against 687 ps), but a stage that misses a row is not drawn, so both cells keep two stages.

ma_spl_xor3_1 needs no leaf inverter of its own for one stage, because swapping the leaves C and CB complements N. Its one-stage point o1 fails the same way: ``cross_xor3_sf`` at ss -40 C is 1.089, and ``cross_xor3_fs`` is 1.34 at ss 100 C and 1.57 at ss -40 C. It also misses ``pair_xor3_slowest_20f`` (1185 ps against 1113). It keeps two stages.

Chosen points
-------------

ma_spl_maj3_1 is drawn at point u11, 25 sites instead of 26. Its restoring pull-down is 2.0 um instead of 2.5 um, against a restoring pMOS 0.2 um long instead of 0.15 um, so the trip point stays low. A longer pMOS lowers the trip point further and speeds the rise, but the node must then fall further against the restore pMOS: at 0.3 um (u8) the slowest arc at tt grew from 401 to 521 ps, and at 0.2 um it is 436 ps. Point u11 is also better at fs -40 C (1.13 against 1.20), a row that was open before and stays open.

ma_spl_mux2_1 stays at point t1, as drawn, 14 sites. No point of 12 or 13 sites held the cold rise over both seed sets, and at 14 sites a longer restoring pMOS (t8) bought 6 % at fs -40 C for 43 % on the slowest arc at tt.

ma_spl_xor3_1 is drawn at point w10, 34 sites. The rise that sets its size follows CB: C falls, the C inverter raises CB, and N climbs through two pass devices in series to about 0.83 V at ss -40 C and then creeps, so the restoring inverter trips late and mismatch of the pass devices and the pull-down spreads that rise widely. Three changes bought it back: a C inverter pMOS of 1.26 um (two fingers of 0.63 um), A and B inverters of 0.65 um, which the B to X arcs of the pair bench need, and a restoring pull-down of 4.0 um, which lowers the trip point. At 3.0 um (w8) the worst of seeds 31 to 60 was 1049 ps and at 3.5 um (w9) 995 ps, against 981. On the extracted cell the 30 seeds of the sign-off run reach 986.1 ps, 2 % over the bound, because the met1 tracks over its strip add wiring that the sweep netlist, which takes its wiring from ma_spl_maj3_1, leaves out. That row stands in ``signoff/pending``. Point w7, with three root fingers and a 3.0 um pull-down, also holds both seed sets, and the estimate gives it the same 29 sites as w10. w10 is drawn because its strip keeps two fingers to every device, so N lies at both ends and in the middle, clear of the joins of N1 and N0 under the strip. With three root fingers N falls between contacts of N1 and N0, and that strip is not drawn yet. The wider pull-down costs fs at ss 100 C: w7 reads 0.954 and w10 0.996, and the extracted w10 reads 1.041, which stands in ``signoff/pending``. The site estimate runs low for this cell: it gives 25 sites for w1, which takes 29 as drawn, because it does not count the met1 tracks that carry N, CB, C, B and BB above the strip, the pin grid, or the N via between the A inverter and the pull-down.
