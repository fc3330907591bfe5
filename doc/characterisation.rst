Characterisation rules
======================

The characteriser is not built yet. These are the rules it must follow, with the review case that sets each one (see ``doc/design_review.rst``).

Diffusion inputs
----------------

A diffusion input is any input pin that connects to a source or drain, including the drain of a restore pMOS. In ma_spl_mux2_1 these are A0 and A1, and in ma_sphl_ebuf_1 it is A (R4). Every arc that involves such a pin is characterised with sky130_fd_sc_hd__buf_1 driving it, and the Liberty comment of the pin says so. Index 1 is the pin's own 20 % to 80 % transition, reached with a net capacitance added at the pin, and the delay is taken from the pin's 50 % point (L2).

Every diffusion input that stays static during an arc is held through buf_1 as well, because the pass node charges and discharges through its driver (R1). On the extracted ma_spl_mux2_1 (14 sites), S to X falling is 14.3 % slower at tt, 17.7 % at ss 100 C and 11.5 % at ss -40 C when A0 is held low by buf_1 than when it is held by an ideal source, and 21.8 %, 27.6 % and 17.9 % slower when nand2_1 holds it (``select_behind_buf1`` bench in ``make test``). The tables cover drivers as strong as buf_1 only. Such arcs then differ from the arcs check, which holds static pins with ideal sources, so they stand on a pending row that starts with 'tool:', and benches/diffusion re-simulates them behind buf_1.

Constraints
-----------

A setup, hold, recovery or removal step passes only if the right value is captured and CLK to Q is at most 10 % above its value with data that settled early (R2). The bracket is -2.5 to +2.5 ns, both ends are simulated first, and the search fails unless one end passes and the other fails (L5).

Three-state outputs
-------------------

The capacitance of a three-state pin is measured with the driver off, in both internal states, and the larger is written (L3). Each enable arc of ma_sphl_ebuf_1 starts with an enabled phase at the opposite A, then disables the buffer and changes A, and the slower delay is written. The pulse on Z at re-enable is bounded by a bench (R3).
