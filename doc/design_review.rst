Design review
=============

The design review of the plan found R1 to R15 before the first issue, R16 to R20 after the first
landing and R21 to R25 after the third landing. The second review of the plan (issue 6) added
cases 1 to 3, whose runs and figures are in doc/second-review.md. Each row gives the failing case,
the fix we made or planned (or the reason for none), and the test or run that covers it here. A
row claims only what its named test or run does, and "not yet" names the issue that builds it.

High marks a fault that lets a wrong cell or a false pass through or keeps a stage from sign-off,
medium one that costs area or run time or fails a run visibly, and low one that changes no result.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - The column grid cannot be drawn. z3's optimum for inv_1 breaks li.3 and difftap.3.
     - high
     - x in 5 nm units, every width and spacing taken from its kit rule in
       include/vardo/rules.hpp.
     - tests/unit/test_rules.cpp derives the gate pitch, diffusion break and li1 pitch from the
       rules. signoff's drc (Magic and KLayout) on every drawn cell in stage core.
   * - R2
     - Every gate longer than 0.15 um costs two sites.
     - medium
     - The gate pitch is L + 2 x licon.11 + licon.1.
     - tests/unit/test_rules.cpp checks 0.53 um and the model's lower bound at L = 0.25 um.
       vardo12_bias_1 (gates of L = 0.5 and 1 um) passes drc and lvs in stage core
       (doc/windows.md).
   * - R3
     - A 0.36 x 0.25 um nfet passes drc and lvs, then every ngspice run finds no model.
     - medium
     - One device map (include/vardo/devices.hpp), which the schematic reader obeys.
     - tests/unit/test_devices.cpp (0.36 x 0.25 refused, limits each side) and
       tests/unit/test_netlist.cpp.
   * - R4
     - agg8's 7 against 8 decision was not studied, and centring its loads one at a time
       diverges.
     - high
     - `vardo window` judges every deciding word on the extracted netlist. `make centre` scales
       agg8's loads together. Loads on VBP fail within 50 mV of a rail.
     - tests/unit/test_window.cpp. agg8's static loads have no common window (doc/windows.md).
       vardo12_th8m5_1 on VBP and the single-threshold vardo12_agg8_1 on VBP hold both corners
       on the extracted cells (rows th8m5_window and agg8_window, `make signoff-core`).
   * - R5
     - Pending rows of one stage fail the other stage.
     - high
     - name = "vardo12-$stage", rows keyed vardo12:, vardo12-core: or vardo12-full:.
     - signoff/vardo12.toml and signoff/pending in stage core. Stage full is not configured yet.
   * - R6
     - Kind analog at tt and ss alone fails its corners item on every run.
     - high
     - Declare tt, ss and ff, with ff as context.
     - Not yet (no issue filed). signoff/checker.toml is not written.
   * - R7
     - A planted SMT fault crashes the build or trips a check other than the one named.
     - medium
     - The realiser lists its violations beside the .mag and never stops the build. Each
       [[fault]] names one catcher.
     - [[fault]] load_outside_window (catcher spec:th8m2_window), run on a clean and a patched
       copy (doc/windows.md). SMT fault entries are not yet written (no issue filed), the tfrtp_1
       feedback cut not yet (issue 16).
   * - R8
     - z3 prints an error, drops an assertion and still answers unsat.
     - high
     - Fail on a non-zero exit, an "(error" line, stderr output, unknown, or a wrong count of
       answers.
     - tests/unit/test_z3run.cpp with canned outputs in tests/cases/z3/.
   * - R9
     - Enumeration and proof ignore input symmetry (th8m2 needs 8! relabellings refuted).
     - high
     - Interchangeable input fingers are ordered (`* vardo symmetric`).
     - tests/unit/test_layout.cpp relabels the ladder th4m2 and proves the same width. The
       enumerator is not yet built (no issue filed).
   * - R10
     - A proof required of every cell blocks tfrtp_1.
     - high
     - The proof binds only cells marked `* vardo proof`, the others keep their best width.
     - In tests/unit/test_layout.cpp ([search] cases, `make test-search`) the ladder th4m2 with a
       small rlimit fails naming the width, and the ladder D flop keeps its first layout, not
       proved (doc/solver.md).
   * - R11
     - Centring in the build undoes the planted load fault.
     - high
     - `make centre` is a design-time target that CI never runs.
     - The planted fault's build (`make redraw-vardo12_th8m2_1`) redraws the cell without
       centring it, and spec:th8m2_window catches it.
   * - R12
     - The sizing loop re-solves candidates that cannot change area.
     - medium
     - Loop moves are finger-count vectors, each solved once.
     - Not yet (no issue filed). `vardo size` is not built.
   * - R13
     - The fault study in CI overruns 60 minutes.
     - medium
     - The full study is `make faults`, CI runs a fixed sample.
     - Not yet (no issue filed). `make faults` is not built.
   * - R14
     - The expected misses departed from the paper.
     - medium
     - Expected misses come from sections III.A item 1 and III.B of the paper.
     - Not yet (no issue filed). The fault study is not built.
   * - R15
     - The product block carried cells that only the routed check needs.
     - medium
     - The routed check uses coverage blocks of their own.
     - flow/core_coverage.v for stage core. flow/checker2.v and the full coverage block are
       not yet written (no issue filed).
   * - Case 1
     - A ratioed cell can ship at 0% window margin, with mismatch never gated.
     - high
     - The sizing loop keeps only sizings that hold every deciding word in 100 mismatch samples
       at both corners (row plan:study:sizing).
     - th8m2_mismatch, 100 samples a corner on the extracted vardo12_th8m2_1. Row
       th8m2_decision_mm is pending (samples 18 and 30 at tt misjudge a word).
   * - Case 2
     - Liberty misses the slower rise when several inputs switch.
     - high
     - vardo char also times each ratioed cell's deepest code-word rise, carried as a late
       derate.
     - doc/char.md, "Deep-state derate": th8m2 needs 1.11 (tt) and 1.15 (ss) on the centred
       load, th8m5 1.21 and 1.66 with nothing else on VBP, agg8 none, each checked at one point
       by a second deck. views/sdc carries them as late derates on the library cells, and
       tests/unit/test_derate.cpp times them through OpenSTA.
   * - Case 3
     - The fault study leaves out the bias cell, whose faults reach both checker outputs.
     - high
     - The fault core holds the extracted vardo12_bias_1 and its VBP net (row
       plan:study:faults).
     - Not yet (no issue filed). The fault study is not built.
   * - R16
     - A staged search cannot prove one site less.
     - high
     - Staging only finds layouts. The query at one site less is one whole problem.
     - tests/unit/test_layout.cpp reads th8m2's proof file for placement and routing and sees the
       proof unsat. Its case that the placement query alone is sat one site below is a listed miss
       since issue 14, because th8m2's 11 sites are now set by placement (doc/solver.md).
   * - R17
     - A slot grid cannot state the pin-access rules.
     - high
     - Each slot boundary is an integer x in 5 nm, the sum of the slot widths before it.
     - tests/unit/test_layout.cpp checks that every pin of vardo12_th8m2_1 and the ladder nand2
       covers a track crossing in tracks 3 to 8.
   * - R18
     - The sizing loop ignores mismatch and undoes the mismatch sizing.
     - high
     - Keep only sizings that hold 4 sigma of mismatch (row plan:study:sizing).
     - Not yet (no issue filed). `vardo size` is not built.
   * - R19
     - The routability exit rule is void in SKY130.
     - high
     - Pins leave on met2, from at most two access points on a vertical track, each with its
       mcon and via1. Internal met1 on a middle track keeps m1.2 to every access pad.
     - tests/unit/test_access.cpp on every committed cell LEF, with cases just past each spacing,
       a met1 trunk on a middle track at m1.2 and 5 nm past, and the unroutable cell of commit
       3688a98. The routed core block (`make block`) and signoff's routed check (doc/routing.md).
   * - R20
     - With loads on VBP a stuck-on p or p_m moves the threshold, so it is no expected miss.
     - high
     - Derive the expected misses again for the biased cells (row plan:study:faults).
     - Not yet (no issue filed). The fault study is not built.
   * - R21
     - agg8's load of 7 replicas holds F at the reading inverter's threshold for every word
       with 7 units on.
     - high
     - A unit is the replica's load, and a decision between m - 1 and m inputs takes m - 0.5
       units.
     - tests/unit/test_window.cpp derives the loads of vardo12_th8m5_1 (4.5 units) and
       vardo12_agg8_1 (7.5 units) from the replica load of vardo12_bias_1 and holds each within
       a quarter unit. agg8's window on the extracted cell (doc/windows.md).
   * - R22
     - The 10 mV bound on sigma(VBP) comes from th8m5, so agg8 fails 100 of 100 about half the
       time.
     - high
     - Derive the bound from agg8's decision in quadrature with the cell's own 4 sigma (near
       5 mV).
     - Not yet (no issue filed). Issue 15 left the bias cell's mismatch alone, and row
       bias_vbp_mm still bounds 10 mV and is pending at 43 mV.
   * - R23
     - Falling F nodes kick VBP by some 80 to 190 mV against about 27 mV of tolerance.
     - high
     - The bias bench switches the block's extracted load gates together, and a capacitor from
       VBP to VPWR is sized from the kick.
     - benches/bias.sp puts M_1, A1 and A2 on VBP and switches them in both clk phases (rows
       bias_kick and bias_kick_rise, 9 mV from agg8's window). They miss at 27 to 40 mV on the
       extracted cells and stay pending. The capacitor that meets them, some 180 fF and 43
       sites as a pfet, is sized in doc/windows.md and not drawn.
   * - R24
     - The single-threshold cell draws about 2.3 mA in every state, and no row bounds it.
     - medium
     - A static-current row for each ratioed cell, and energy as supply charge less that of a run
       held in the final state.
     - Rows th8m2_static, th8m5_static and agg8_static (benches/static_current.sp), met at
       both corners, and the checker core beside the paper's form in doc/windows.md. views/lib
       takes each state's static current as leakage and energy as supply charge less that of
       a run held in the final state (vardo char, doc/char.md), and signoff's arcs check
       compares both within 1.35.
   * - R25
     - A flop search on every landing overruns CI's 60 minutes.
     - high
     - `make place` searches at design time and commits the placement, and the build only routes
       it.
     - tests/unit/test_layout.cpp: a committed placement builds the search's .mag byte for byte,
       one that no longer fits and garbled place lines fail naming the cell or line. `make test`
       leaves out every [search] case. .ci/run's step times in doc/ci.md.
   * - Issue 32
     - vardo12_tfrtp_1's CLK pulse widths held its fast Q state only.
     - high
     - Each CLK pulse is bisected from both Q states, the greater kept.
     - Row tfrtp_constraints at 0.16 ns and benches/study/tfrtp_clk_pulse.sp.
