# Design review: what covers each finding

The plan's design review (rows R1 to R15, held before the first issue) found fifteen faults in the
plan. This table names, for each row, the test or run that covers it in this repository, or 'not
yet' with the issue that will. A row says only what the named test or run does.

| id | finding | covered by | status |
|---|---|---|---|
| R1 | The column grid cannot be drawn. | x in 5 nm units; every width and spacing from include/vardo/rules.hpp, named after its kit rule; tests/unit/test_rules.cpp derives the contacted gate pitch, the diffusion break and the li1 pitch from the rules; signoff's drc (Magic and KLayout) on vardo12_th8m2_1 in stage core. | covered (issue 2) |
| R2 | The grid charges two sites for every gate longer than 0.15 um. | The model's gate pitch is L + 2 x licon.11 + licon.1 (src/smt/model.cpp); tests/unit/test_rules.cpp checks 0.53 um at L = 0.25 um and the model's lower bound at L = 0.25 um. No cell with L > 0.15 um is drawn yet. | covered in the model; no drawn cell yet |
| R3 | The 0.36 um nfet has models only at short L. | One device map, include/vardo/devices.hpp; tests/unit/test_devices.cpp (0.36 x 0.25 refused, limits each side); the schematic reader refuses a size the map refuses (tests/unit/test_netlist.cpp). | covered (issue 2) |
| R4 | agg8's narrowest decision was not studied, and its loads were centred one at a time. | The window method is `vardo window` (src/window/window.cpp). At each corner it judges every deciding word on the extracted netlist, with the load's W changed in one ngspice process a cell and corner. tests/unit/test_window.cpp holds an edge just past each end of the sweep, a load on an edge, two orders of the words, a missing load, a garbled netlist, a second simulation of the edges, relation (1)'s edge ratio and a two-load aggregate cell. vardo12_agg8_1's four loads are centred together by one scale from the sweep of all of them (`make centre`, two counted rounds), and its 594 deciding words are judged on the final extracted netlist (doc/windows.md). Biased loads: the tool places the bias cell beside the cell and fails on VBP within 50 mV of a rail (a test feeds it a bias whose amplifier is stuck at VPWR); vardo12_th8m5_1's load on VBP holds both corners and five context corners (doc/windows.md). The switched loads of vardo12_agg8_1 on VBP are not drawn. | covered for the static loads and for vardo12_th8m5_1 on VBP (issues 3 and 4); agg8 on VBP not yet (issue 4) |
| R5 | Pending rows of one stage fail the other stage. | signoff/vardo12.toml sets name = "vardo12-$stage"; signoff/pending keys rows vardo12:, vardo12-core: or vardo12-full:. Stage full is not configured yet. | covered for stage core (issue 2) |
| R6 | Kind analog needs a typical corner and two extremes. | signoff/checker.toml is not written (build step 6). | not yet (no issue filed) |
| R7 | A planted SMT fault can crash the build or trip the wrong check. | The realiser writes the .mag and lists its own violations beside it (build/mag/NAME.violations); it never stops the build (src/cellgen/cellgen.cpp). The [[fault]] load_outside_window of signoff/core.toml names one catcher, spec:th8m2_window, and was run on a clean and a patched copy (doc/windows.md). The two [[fault]] entries for a deleted spacing constraint and the tfrtp_1 feedback cut are not written. | partly (issues 2 and 3); SMT faults not yet (no issue filed) |
| R8 | z3 errors pass as answers. | src/smt/z3run.cpp fails on a non-zero exit, any "(error" line, output on stderr, an unknown verdict, or a count of answers other than the count of check-sat; tests/unit/test_z3run.cpp with canned outputs in tests/cases/z3/. | covered (issue 2) |
| R9 | Enumeration and the unsat proof ignore input symmetry. | The model orders the fingers of interchangeable inputs ("* vardo symmetric" in the schematic); tests/unit/test_layout.cpp relabels the ladder th4m2's inputs on the devices and gets the same width, proved in both runs. The enumerator (src/enumerate/) is not built. | covered for the model; enumerator not yet (no issue filed) |
| R10 | The proof rule was stated for every cell. | A schematic line "* vardo proof" requires the proof, and an unknown then fails the cell; other cells report "not proved" and keep their best layout. tests/unit/test_layout.cpp holds both: the ladder th4m2 with a small rlimit fails naming the width, the ladder D flop keeps its layout. vardo12_inv_1 and vardo12_conb_1 are not drawn yet. | covered (issue 8) |
| R11 | Centring in the build undoes the planted load fault. | `make centre` is a design-time target that writes the schematic and is never part of `make`, `make check` or CI. CI runs only the window benches, which measure. The planted fault's build (`make redraw-vardo12_th8m2_1`) redraws the cell from the patched schematic without centring it. | covered (issue 3) |
| R12 | The loop re-solves candidates that cannot change area. | `vardo size` is not built (build step 5). | not yet (no issue filed) |
| R13 | The fault study in CI overruns. | `make faults` is not built (build step 6). | not yet (no issue filed) |
| R14 | The expected misses departed from the paper. | The fault study is not built (build step 6). | not yet (no issue filed) |
| R15 | The product block carried cells that only the routed check needs. | flow/checker2.v and the coverage blocks are not written (build step 6). | not yet (no issue filed) |

## Second review (issue 6)

Three cases from a second reading of the plan. Each was run where a part exists; the runs and
figures are in doc/second-review.md.

| case | finding | what was run | status |
|---|---|---|---|
| 1 | The sizing loop may ship a ratioed cell at 0% window margin, with mismatch never gated. | signoff sim, th8m2_mismatch, 100 mismatch samples at tt_025C_1v80 and ss_100C_1v60 on the extracted vardo12_th8m2_1. At the seed sizing some samples misjudge a one-hot word at tt_025C_1v80 and a two-hot word at ss_100C_1v60. | held; row th8m2_decision_mm in signoff/core.toml (pending, issue 3); the loop's rule in the plan:study:sizing row |
| 2 | Liberty delays of the ratioed cells miss their slowest transition when several inputs switch. | signoff sim, th8m2_deep_rise and th8m2_arcs at both corners: the 7-to-1 rise of Y is later than every single-input rise arc. | held; vardo char is not built: its rule in the plan:study:char row |
| 3 | The fault study leaves out the bias cell, whose faults hit both checker outputs. | vardo12_bias_1 is drawn; the fault study is not built. | not built yet: the rule in the plan:study:faults row |

## Review of the changed plan (R16 to R20)

The rows the plan's second review added after the first landing. Each names the test or run
that covers it here, or says not yet with the issue that takes it.

| id | finding | covered by | status |
|---|---|---|---|
| R16 | A staged search cannot prove one site less. | The staged search (placement, then routing on it, a counted number of placements a width) only finds layouts. The query at one site less is one whole problem with placement and routing (src/cellgen/cellgen.cpp, Stage::whole). tests/unit/test_layout.cpp reads vardo12_th8m2_1's build/smt proof file for the placement variables and the li1, pin and li.3 constraints, runs the placement query of the same width and sees sat, and runs the proof file and sees unsat. | covered (issue 8) |
| R17 | A slot grid cannot state the pin-access rules. | Every column x is an integer in 5 nm, the sum of slot widths and slack (src/smt/model.cpp), and a pin covers a site-centre crossing stated against it. tests/unit/test_layout.cpp checks every pin label of vardo12_th8m2_1 (eight gates that drift against the tracks) and of the ladder nand2 for a 0.17 um square of li1 on a track crossing in tracks 3 to 8. | covered (issue 8) |
| R18 | The sizing loop ignores mismatch and undoes the mismatch sizing. | `vardo size` is not built. Its rule is in the plan:study:sizing row of signoff/pending. | not yet (no issue filed) |
| R19 | The routability exit rule is void in SKY130. | The model keeps internal met1 to tracks 1 and 10, puts every signal pin's access point on a site centre of tracks 3 to 8, and allows at most two access points on a vertical track, two tracks apart (src/smt/model.cpp). tests/unit/test_access.cpp holds the rules on every committed cell LEF (one access point a pin, ct.2, via.2, m1.2 to other pads and the cell's met1, two a vertical track), with cases just past each spacing. The routed stage core block (flow/core_coverage.v, `make block`) and signoff's routed check judge routability itself, with figures in doc/routing.md. The first model's 11-site cell (commit 3688a98), which did not route, fails them: A0, A2, A7 and Y have no pad clear of its met1 (a case in the same test). | covered (issue 9) |
| R20 | The expected misses do not fit biased loads. | The fault study is not built. Its rule is in the plan:study:faults row of signoff/pending. | not yet (issue 4 and the fault study) |
