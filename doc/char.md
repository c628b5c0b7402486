# Characterisation

`vardo char` writes the Liberty of every vardo12 cell at tt_025C_1v80 and ss_100C_1v60 (views/lib/vardo12__tt_025C_1v80.lib and views/lib/vardo12__ss_100C_1v60.lib). It simulates the netlists that `signoff extract` writes, with the kit's combined models, in one ngspice process a cell and corner with one thread. `make char` runs both steps and takes about 40 minutes on 8 cores, so it is a design-time target that CI never runs. `vardo char --update` replaces the named cells in the libraries already written and keeps the others.

The libraries follow the kit's conventions: 50% delay thresholds, 20% and 80% slew thresholds, a straight input ramp, ns and pF. The delay and slew tables have eight input slews (0.01 to 1.5 ns) and eight loads (0.5 to 64 fF), each a factor of two from the next, so that a table interpolates within a few percent between points. The flop's constraint tables have three slews (0.01, 0.16 and 1.5 ns).

## What the libraries hold

| cell | arcs | leakage | notes |
|---|---|---|---|
| vardo12_tap_1 | none | none | area and its two rails |
| vardo12_th8m2_1 | A0 to A7 to Y, negative unate | the static supply current of each of the 256 input states | |
| vardo12_th8m5_1 | A0 to A7 to Y, negative unate | the same, of the cell alone | VBP is an input pin with its capacitance |
| vardo12_agg8_1 | A0 to A7, CLK_N, O0 and O1 to Y, positive unate | the same over 2048 states, of the cell alone | VBP as above |
| vardo12_bias_1 | none, its bench stands in | its supply current at the operating point | VBP is an output with no function |
| vardo12_tfrtp_1 | CLK to Q (rising_edge), RESET_B to Q (clear) | six states, each held 400 ns | recovery, removal and the CLK and RESET_B pulse widths |

- Each arc holds the slowest side state of its edge at the middle point of the grid (0.16 ns, 8 fF), and no arc carries a `when`.
- A ratioed cell's leakage is its load current, which is what a block's power report must see (design review R24). Its energy is the supply charge of the edge less that of a run held in the final state, and less the load's CV^2 where the cell charges it.
- The flop's RESET_B to Q delay and RESET_B pulse width are the greater of the two CLK phases, and each CLK pulse width the greater of the two Q states.
- The cells on VBP are characterised with vardo12_bias_1 beside them and nothing else on VBP, as their fixture in signoff/core.toml places them. The bias cell has a supply of its own (VPWRB), so their static current and energy are their own. The bias cell's own current is in its Liberty (170.2 uA at tt and 90.5 uA at ss), where a block counts it once.
- What else a block hangs on VBP (other cells' load gates and routing, some 100 fF) changes the ratioed cells' delays. The derate study below measures both, and we take the fixture's figures until rows bias_kick and bias_kick_rise are met.

### Numerical notes

- Each run of the flop drives CLK and RESET_B through 1 ohm. With the sources on the pins, runs at the slowest ramps aborted in ngspice (timestep too small on vrst#branch) in the full runs of 2026-12-21 before commit 94e0cb5, though the same run alone finished. The resistor adds some 2 fs to a ramp (1 ohm against a few fF of gate).
- Should a flop run still abort, the deck takes it again once with 1 ps steps and echoes the retry. `vardo char` fails on any abort that has no retry. In the run below the flop's deck took two runs again at each corner, on vdd#branch at 20.7 and 21.2 ns.
- The flop's leakage states are each held 400 ns. After the 20 ns held at first, the state RESET_B&!CLK&Q still read 334 pA at tt, against 221 pA after 100 ns and 196 pA after 400 ns, because internal nodes were still settling. These come from a scratch copy of the leakage run of the tt deck of commit 94e0cb5 with the three holds (2026-12-21, 02:48 UTC), which was not kept. signoff's arcs check had read 341.8 pW in that state against our 601.9 pW (`signoff run signoff/vardo12.toml -D stage=core --only liberty,arcs` on the libraries of edebadc, 2026-12-21, 02:46 UTC).

### The runs

| libraries | command | commit | date (UTC) |
|---|---|---|---|
| every cell, both corners | `make char`, which runs `signoff extract` and `vardo char` | b431c06 | 2026-12-21, 12:23 to 13:05 |

## Sign-off of the libraries

signoff/core.toml gives both libraries to the corners. signoff/library.toml reads the Verilog models that `make` writes into build/verilog, and signoff's rebuilt check holds the committed views/verilog equal to them. `make signoff-core` at commit 724dad0 (2026-12-21, 13:05 to 13:16 UTC) gave:

| check | items | what it judged |
|---|---|---|
| liberty | 68 of 68 | OpenSTA and Yosys read both libraries, pins, area, senses and capacitances agree with the other views, and each specify delay lies within its tables |
| arcs | 335 of 335 | each delay and slew table within 5% or 2 ps of ngspice, at a grid point and between points, in the slowest side state; the flop's recovery, removal and pulse widths at one grid point; pin capacitance, three leakage states and each pin's energy within a factor of 1.35 |
| logic | 17 of 18 | every cell's Liberty and Verilog function at both corners, vardo12_tfrtp_1 on signoff's own sequence of 19 steps; the bias bench's item is open (signoff/pending) |
| faults | 3 of 3 | among them tests/faults/tfrtp_feedback_cut.patch, caught by the logic check, and tests/faults/tfrtp_clk_pulse_halved.patch, caught by row tfrtp_constraints |

The fourth planted fault, tests/faults/tfrtp_clk_high_one_state.patch, sets the CLK high pulse at tt and 0.16 ns to the run from Q low alone (212.5 ps). Row tfrtp_constraints caught it in the .ci/run of commit bea0b53 (2026-12-21, 13:44 UTC, faults 4 of 4, doc/ci.md).

- signoff does not simulate the flop's CLK energy, which no allowed input sequence shows. The CLK energy is the supply charge of a falling CLK that leaves Q high, less leakage. benches/study/tfrtp_clk_energy.sp measures it again over another window, with its own leakage, and gave 61.01 fJ at tt and 48.77 fJ at ss at 0.16 ns, against the Liberty's 61.00 and 48.76 fJ (`signoff sim -j 2 --out build/signoff/charstudy-clk signoff/char_study.toml tfrtp_clk_energy --corner tt_025C_1v80,ss_100C_1v60`, commit 9ecf799, 2026-12-21, 03:19 UTC).
- The bias cell has no arcs, and its bench stands in for logic and arcs.
- The earlier libraries, with the flop's leakage held 20 ns, missed one item of arcs, the leakage of state RESET_B&!CLK&Q at tt (601.9 against 341.8 pW).

### The flop's constraints

`vardo char` bisects each constraint of vardo12_tfrtp_1 at the three constraint slews with 5 fF on Q. Each CLK pulse is bisected from both Q states, because the flop needs a wider pulse on one of them.

- A high pulse that takes Q from high to low must carry m2 through the slave's input gate onto s1 before CLK falls, and s1 is still short of the slave's threshold when the slave's feedback closes.
- A low pulse before a rise that takes Q from low to high must carry s1 through the master's input gate onto m1, which shares its charge with s1 and is still below the NAND's threshold when CLK rises.

The Liberty gives each CLK pulse as the greater of its two runs, and the RESET_B pulse as the greater of its two CLK phases.

| constraint at 0.16 ns | tt_025C_1v80 (ps) | ss_100C_1v60 (ps) |
|---|---|---|
| recovery of RESET_B to CLK | -65.1 | -66.6 |
| removal of RESET_B from CLK | 65.3 | 66.8 |
| CLK high pulse, Q rising | 212.5 | 327.6 |
| CLK high pulse, Q falling | 309.8 | 475.3 |
| CLK low pulse, before Q rises | 421.1 | 686.7 |
| CLK low pulse, before Q falls | 276.9 | 376.6 |
| RESET_B low pulse, CLK high | 292.3 | 369.5 |
| RESET_B low pulse, CLK low | 405.7 | 591.0 |

| Liberty min_pulse_width at 0.01, 0.16 and 1.5 ns (ps) | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|
| CLK high (rise_constraint) | 295.7, 309.8, 563.6 | 461.0, 475.3, 1014.1 |
| CLK low (fall_constraint) | 415.4, 421.1, 753.3 | 689.4, 686.7, 908.1 |

These are the working ends of the bisections in `make char` at commit b431c06 (2026-12-21, 12:23 to 13:05 UTC, the flop's runs until 12:39). Recovery and removal are nearly equal and opposite because both are bisected to the same point: RESET_B may rise up to 65 ps after CLK and still let that CLK edge toggle Q.

signoff's arcs check runs each constraint at one grid point (0.01 ns for the pulses). Row tfrtp_constraints (`vardo constraints`) reads the Liberty at each corner and runs the extracted netlist at 0.16 ns, with each CLK pulse from both Q states and the RESET_B pulse in both CLK phases. Every run must work at the Liberty value, and 30% short of it at least one run must fail. In the run of `make signoff-core` above the row had no miss at either corner, and 30% short of each CLK pulse the run from the other Q state still worked. On the libraries before the CLK pulses were taken from both Q states, signoff's arcs check passed the high pulse of 176.2 ps at tt and 0.01 ns, with the flop working at 187 ps, where the run from Q high needs 295.7 ps. The row is kept for that reason.

benches/study/tfrtp_clk_pulse.sp bisects the same two pulses on a running clock instead, whose other phase is 3 ns, so that Q enters the pulses high and low in turn, and a width works when Q takes its rail after each of six rises. At 0.16 ns it gave 309.78 and 421.09 ps at tt and 475.26 and 686.72 ps at ss, against the Liberty's 309.8, 421.1, 475.3 and 686.7 ps (`signoff sim -j 2 --out build/signoff/charstudy-pulse signoff/char_study.toml tfrtp_clk_pulse --corner tt_025C_1v80,ss_100C_1v60`, commit 724dad0, 2026-12-21, 13:06 UTC). The two decks share no code, so a swapped state or edge in either would show.

## Deep-state derate

In a ratioed cell the load holds node F up against the input nfets that are on, and F rests lower the more inputs are on. The slow edge of each cell is the one on which F rises. F must then climb from its resting level to the reading inverter's threshold against the inputs left on. A single-input arc starts one input above the threshold, but the checker also switches several inputs at once, from states that leave F lower. The slow edge after such a state can be later than any single-input arc, and no Liberty table can hold it, because signoff's arcs check holds each table within 5% of the single-input simulation. We therefore measure how much later it is and carry that into block timing as a late derate.

### Transitions

The checker's code words have 1, 4 or 7 ones of 8 ("Efficient Highly Testable Borden Code Checkers", section II.B). In the checker, O0 = !(ones >= 2) and O1 = !(ones >= 5) follow the word after the delays of M_0 and M_1, and CLK_N is !clk in module A1 and clk in A2.

| cell | slow edge | deepest state | deep transitions | single-input arcs |
|---|---|---|---|---|
| vardo12_th8m2_1 | Y rises | 7 ones | 7 -> 1 ones, every kind, 64 | every pin falling with one side input high (2 -> 1), 56 |
| vardo12_th8m5_1 | Y rises | 7 ones | 7 -> 4 ones, every kind, 560 | every pin falling with four side inputs high (5 -> 4), 280 |
| vardo12_agg8_1 | Y falls | 11, 13 and 14 units on | the late O0, O1 and CLK_N falling together, leaving 7 units, 24 | one input falling to leave 7 units on, 134 of the 1728 |

- vardo12_th8m2_1. Y rises only when the word falls to 1 one, from 4 or from 7 ones. 7 ones leaves F lowest, as the second review of the plan took it (case 2).
- vardo12_th8m5_1. Y rises when the word falls from 7 ones to 4 or to 1. Both start from 7 ones, the deepest state. The fall to 4 ones is the slower one, because it leaves four inputs on against the load of 4.5 units, so half a unit of net current lifts F through the threshold. A fall to 1 one leaves 3.5 units to lift it. Both were timed.
- vardo12_agg8_1. The cell decides between 7 and 8 units on (units = A0+...+A7 + CLK_N + 3 O0 + 3 O1), and Y is high from 8 units. Its slow edge is Y's fall, when F rises against the 7 units left on to settle just above the threshold. Every settled code word has 7 + CLK_N units on (1 one with O0 and O1 high, 4 ones with O1 high, 7 ones with neither), so no settled code word is deeper than 8 units. The checker drives the cell deeper between words, because new inputs rise at once while O0 and O1 wait for M_0 and M_1. From 1 to 7 ones the cell holds 13 units until O0 and O1 fall (14 if CLK_N falls late, with them). From 1 to 4 ones it holds 10 units until O0 falls (11 if CLK_N falls late, with it). Each deep transition starts from the held state, the deepest F can reach. A late O input falling alone, from 10 units to 7, is a single-input arc of O0 or O1 and is among the arcs compared.

For th8m2 and th8m5 every 7-ones word is taken with every end word, both those inside it (only inputs fall) and those that take the eighth input (it rises as the others fall, and turns on before they turn off, so F dips for a moment). For agg8 every 7-ones word is taken for the 13- and 14-unit falls, and Ai to Ai+3 (mod 8) for the 11-unit fall. Its single-input arcs are every arc with O0 and O1 both high and two of each other kind (O0 alone, O1 alone, neither), because all 1728 did not fit the time box. In the extracted agg8, V(F) and the delay of an arc depend on the pin that switches and not on which side inputs are high (each of the 14 arcs of a unit pin gives the same delay to 0.1 ps), so the sample holds each pin's slowest arc.

### Two figures

- ratio: the slowest deep transition over the slowest single-input arc of the cell, as the second review of the plan took it.
- derate: the largest, over the deep transitions, of the delay over the slowest single-input arc of the slowest of its falling pins. All the pins of a transition switch at once, so static timing gives the transition the largest Liberty arc among its falling pins, and the derate is the factor that the arc needs. It is the figure that block timing takes. Where the pins' arcs differ, as in agg8, it is larger than the ratio.

### Set-up

- The extracted netlists, through `signoff sim signoff/char_study.toml BENCH --corner C`. th8m5 and agg8 have vardo12_bias_1 on their VBP, on the same supply, as their fixture placed it at the time (VBP 424 mV at tt and 451 mV at ss).
- The fixture puts nothing else on VBP, so the cell's own F edge kicks VBP through the load's gate-drain capacitance. A block's VBP also carries the load gates of the other ratioed cells (some 100 fF, VARDO architecture, section 6, "Kick"). Each biased cell is therefore run twice, with cvbp of 0 (the fixture) and of 100 fF from VBP to VGND.
- Inputs switch by straight ramps of 83.3 ps from 0 to 100% (50 ps from 20% to 80%), all at the same instant. Y carries 5 fF and nothing else.
- Each transition starts from the DC operating point of its first word, so F has settled.
- Delay is from the 50% of the lowest-numbered falling input to Y's 50%.
- Every transition must find Y within 10% of the rail it leaves before the edge and of its other rail at the end (edges_bad, 0 in every run below). A delay that is not found voids the run.

### Results

| cell | corner | cvbp | slowest single-input arc (ps) | slowest deep transition (ps) | ratio | derate |
|---|---|---|---|---|---|---|
| vardo12_th8m2_1 | tt_025C_1v80 | | 260.4 | 288.9 | 1.109 | 1.109 |
| vardo12_th8m2_1 | ss_100C_1v60 | | 308.1 | 353.4 | 1.147 | 1.147 |
| vardo12_th8m5_1 | tt_025C_1v80 | 0 | 260.6 | 315.2 | 1.209 | 1.211 |
| vardo12_th8m5_1 | tt_025C_1v80 | 100 fF | 246.0 | 272.8 | 1.109 | 1.110 |
| vardo12_th8m5_1 | ss_100C_1v60 | 0 | 509.7 | 845.7 | 1.659 | 1.659 |
| vardo12_th8m5_1 | ss_100C_1v60 | 100 fF | 447.2 | 496.2 | 1.110 | 1.111 |
| vardo12_agg8_1 | tt_025C_1v80 | 0 | 317.1 | 214.1 | 0.675 | 0.902 |
| vardo12_agg8_1 | tt_025C_1v80 | 100 fF | 254.5 | 241.7 | 0.950 | 0.998 |
| vardo12_agg8_1 | ss_100C_1v60 | 0 | 813.4 | 481.5 | 0.592 | 0.874 |
| vardo12_agg8_1 | ss_100C_1v60 | 100 fF | 535.7 | 491.3 | 0.917 | 0.990 |

The transitions behind these figures, with words as the inputs that are high:

- th8m2, at both corners. Slowest arc: A2 falls with A0 high. Slowest deep transition and derate: A0 to A6 high, A0 to A5 fall. V(F) rests at 359 and 89 mV before them at tt, and at 512 and 106 mV at ss. Each pin's slowest arc lies between 255.0 and 260.4 ps at tt and between 301.0 and 308.1 ps at ss.
- th8m5 at tt, both cvbp. Slowest arc: A3 falls with A0, A1, A2 and A4 high. Slowest deep transition: A0 to A6 high, A1, A3 and A4 fall. The derate comes from A1, A4 and A5 falling, from A0 to A6 (cvbp 0) or from all but A6 (100 fF). V(F) rests at 600 and 351 mV before them.
- th8m5 at ss with cvbp 0. Slowest arc: A3 falls with A1, A5, A6 and A7 high. Slowest deep transition and derate: A0 to A6 high, A7 rises as A1, A3, A4 and A5 fall. With 100 fF the slowest arc is the one at tt, and the slowest deep transition is A1, A3 and A4 falling from all but A2. V(F) rests at 557 and 325 mV. Each pin's slowest arc lies between 230.7 and 260.6 ps at tt and 423.1 and 509.7 ps at ss with cvbp 0, and within 240.1 to 246.0 and 432.4 to 447.2 ps with 100 fF.
- agg8, at both corners and both cvbp. Slowest arc: O1 falls with O0 and A0 to A3 high (10 to 7 units). Slowest deep transition: the 13-unit fall (A0 to A6, O0 and O1 high, then O0 and O1 fall). Derate: the 11-unit fall (A0 to A3, CLK_N, O0 and O1 high, then CLK_N and O0 fall), 191.1 ps at tt with cvbp 0 against CLK_N's slowest arc of 211.8 ps. The pins' slowest arcs span 203.8 (O0) to 317.1 ps (O1) at tt with cvbp 0, and 207.6 to 254.5 ps with 100 fF.

The other groups, for context (largest delay in ps):

| cell | group | tt | ss |
|---|---|---|---|
| vardo12_th8m2_1 | 7 -> 1 ones, inside the 7-ones word | 288.9 | 353.4 |
| vardo12_th8m2_1 | 7 -> 1 ones, the eighth input rising | 252.1 | 328.8 |
| vardo12_th8m2_1 | 4 -> 1 ones (Ai to Ai+3, to Ai) | 279.4 | 340.8 |
| vardo12_th8m5_1, cvbp 0 | 7 -> 4 ones inside the word, and with the eighth input rising | 315.2, 309.1 | 677.3, 845.7 |
| vardo12_th8m5_1, cvbp 100 fF | the same | 272.8, 222.4 | 496.2, 457.7 |
| vardo12_th8m5_1, cvbp 0 and 100 fF | 7 -> 1 ones | 119.6, 118.6 | 184.0, 181.6 |
| vardo12_agg8_1, cvbp 0 | 13 -> 7 units, 14 -> 7, 11 -> 7 | 214.1, 195.6, 191.1 | 481.5, 423.0, 408.0 |
| vardo12_agg8_1, cvbp 100 fF | 13 -> 7 units, 14 -> 7, 11 -> 7 | 241.7, 237.6, 230.0 | 491.3, 478.0, 464.5 |
| vardo12_agg8_1, cvbp 0 | word within 1 or 7 ones as CLK_N falls (8 -> 7 units) | 160.5 | 472.7 |
| vardo12_agg8_1, cvbp 100 fF | the same | 132.0 | 362.5 |

### Reading

- vardo12_th8m2_1 needs a derate of 1.109 at tt_025C_1v80 and 1.147 at ss_100C_1v60. Both are larger than the second review's 1.079 and 1.116, which were measured on the seed load of 1.325 um. The cell now carries the centred load of 1.405 um. V(F) before a single-input rise is higher with it (359 against 333 mV at tt), while the 7-ones level hardly moves, so the deep state is relatively deeper.
- vardo12_th8m5_1 needs the largest derate, 1.211 at tt_025C_1v80 and 1.659 at ss_100C_1v60 in the fixture, and 1.110 and 1.111 with 100 fF on VBP. Its deep step ends with half a unit of net current, so the depth of F before it counts for more than in th8m2. The fixture's figure at ss comes from the word change in which the eighth input rises as four fall. The rising gate and the rising F both lift VBP through their coupling, the load weakens, and F climbs more slowly. With 100 fF on VBP that word change is no longer the slowest.
- Which VBP to take: the Liberty is characterised in the fixture, so the fixture's derate is the one consistent with its arcs. A block's VBP carries more capacitance, but the other cells' F edges also kick it, and the rows bias_kick and bias_kick_rise are pending with kicks of 27 to 37 mV against 9 mV. We therefore carry the fixture's figures until those rows are met, and the 100 fF figures show what a quiet VBP would need.
- vardo12_agg8_1 needs no derate at either corner. Every deep transition is faster than the slowest arc among its falling pins, because the unit inputs that stay on sit at the same level in the 7-unit state whatever came before. The margin is small with a loaded VBP (0.998 at tt with 100 fF), and on the schematic the 11-unit fall is later than the O1 arc (below). The cell's 8-unit state already rests close to the threshold (V(F) 652 mV at tt), so its single-input arcs are slow in their own right.
- In the fixture, the pins' arcs of agg8 differ by a factor of 1.56 at tt, and O1's arc is the slowest. With 100 fF on VBP they differ by 1.23, and O1's arc falls from 317.1 to 254.5 ps. The F edge kicks VBP, and in the extracted layout O0 couples 268 aF into VBP against O1's 50 aF, so O0's own falling edge pulls VBP back down and speeds its arc. The Liberty is taken with the fixture's VBP, and its agg8 arcs will therefore be up to 25% slower (O1 at tt) than in a block whose VBP carries 100 fF.

### Second simulation

benches/study/deep_rise_check_th8m2.sp and benches/study/deep_rise_check_agg8.sp each time one cell's slowest single-input arc and one of its deep transitions in a single transient that walks through the words, so each start state is reached and held by the transient rather than set by a DC operating point, and each checks Y at four rest points. They run on the extracted cell and, with --schematic, on the schematic.

| cell, figure | netlist | tt_025C_1v80 (ps) | ss_100C_1v60 (ps) | sweep (ps) |
|---|---|---|---|---|
| th8m2, slowest single rise | extracted | 260.41 | 308.14 | 260.41 and 308.14 |
| th8m2, slowest deep rise | extracted | 288.85 | 353.35 | 288.85 and 353.35 |
| th8m2, ratio | extracted | 1.1092 | 1.1467 | 1.1092 and 1.1467 |
| th8m2, slowest single rise | schematic | 139.1 | 165.7 | |
| th8m2, slowest deep rise | schematic | 162.2 | 197.7 | |
| th8m2, ratio | schematic | 1.166 | 1.193 | |
| agg8, O1 falls (10 -> 7 units) | extracted | 317.06 | 813.43 | 317.06 and 813.43 |
| agg8, 11 -> 7 units | extracted | 193.34 | 407.19 | 191.10 and 407.98 |
| agg8, O1 falls (10 -> 7 units) | schematic | 146.7 | 667.0 | |
| agg8, 11 -> 7 units | schematic | 151.6 | 798.0 | |

- The second review's own deck (`signoff sim signoff/study.toml th8m2_deep_rise`, commit bb5c664, 22:41 UTC, the same layouts), which times one single arc and one deep transition, gave ratios of 1.105 at tt and 1.144 at ss.
- On the extracted cells the two methods agree to the printed digits for th8m2 and for agg8's single arc. agg8's 11-unit fall is 1.2% later at tt in the walking transient, where VBP has had 3 ns to recover from the previous edge's kick. A factor of 2 or a swapped edge in either deck would show.
- On the schematic the th8m2 delays are about half as long, because the extracted wiring capacitance slows both edges alike, and the ratio is higher (1.166 and 1.193). A derate taken from the schematic would be some 5 points larger than the one that the extracted cell, and its Liberty, need.
- On the agg8 schematic the 11-unit fall is later than the O1 arc (1.03 times at tt, 1.20 at ss). On the extracted cell it is well inside it. The agg8 figures of this note hold for the layout as extracted, and a new layout of agg8 is to be measured again before the absence of a derate is carried over.

### Runs

Date 2026-12-20, UTC. The decks are those of commit 6cf63b2 (the sweeps) and of commits 55289d4 and 4fd2aff (the second simulations), on the layouts in build/ of that day (vardo12_th8m2_1, vardo12_th8m5_1 and vardo12_bias_1 drawn at 21:27, vardo12_agg8_1 at 22:23).

| figures | command | time |
|---|---|---|
| th8m2 sweep | `signoff sim -j 2 --out build/signoff/charstudy-th8m2 signoff/char_study.toml deep_rise_th8m2 --corner tt_025C_1v80,ss_100C_1v60` | 23:26 to 23:28 |
| th8m5 sweep | `signoff sim -j 4 --out build/signoff/charstudy-th8m5 signoff/char_study.toml deep_rise_th8m5 --corner tt_025C_1v80,ss_100C_1v60 --at cvbp=0,100f` | 23:25 to 00:00 (2026-12-21) |
| agg8 sweep | `signoff sim -j 4 --out build/signoff/charstudy-agg8 signoff/char_study.toml deep_rise_agg8 --corner tt_025C_1v80,ss_100C_1v60 --at cvbp=0,100f` | 23:28 to 23:39 |
| th8m2 second simulation | `signoff sim -j 2 --out build/signoff/charstudy-check-ext signoff/char_study.toml deep_rise_check_th8m2 --corner tt_025C_1v80,ss_100C_1v60`, and the same with --schematic | 22:52 to 22:55 |
| agg8 second simulation | `signoff sim -j 2 --out build/signoff/charstudy-check-agg8 signoff/char_study.toml deep_rise_check_agg8 --corner tt_025C_1v80,ss_100C_1v60`, and the same with --schematic | 23:40 to 23:41 |

## Block timing

The Liberty holds the single-input delays, and block timing multiplies the slow edge of each ratioed cell by its derate, rounded up to the next 0.01, as a late cell-delay derate at each corner. The derate belongs to every instance of the cell, so it is set on the library cell. vardo12_agg8_1 takes none. A block's constraints source views/sdc/vardo12_derate__tt_025C_1v80.sdc or views/sdc/vardo12_derate__ss_100C_1v60.sdc with the library of that corner.

The derates were measured at 0.05 ns input transitions and 5 fF. At 0.16 ns and 8 fF the deep-state rise of vardo12_th8m2_1 at both corners and of vardo12_th8m5_1 at tt_025C_1v80 is later than the derated arc, so these files do not cover it there.

| cell | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|
| vardo12_th8m2_1 | 1.11 | 1.15 |
| vardo12_th8m5_1 | 1.22 | 1.66 |

Note that in OpenSTA 3.1.0, the version on this machine, `-rise` and `-fall` of set_timing_derate select an arc by the edge of its input, not of its output. On the kit's sky130_fd_sc_hd__nor4_1 driving an inv_1, with 0.05 ns on its inputs, `-fall 1.11` on the library cell turned the rise of Y after A falls from 251.1 to 278.7 ps and left the fall of Y after A rises at 44.6 ps. The slow edge of each ratioed cell follows a falling input (th8m2 and th8m5 invert), so the derate takes `-fall`. The test "derate: OpenSTA stretches the ratioed cells' rise of Y and only that" (tests/unit/test_derate.cpp) times A0 to Y of both cells at both corners through OpenSTA with and without the files, and requires the rise to grow by the file's factor and the fall to stay. On th8m2 at tt, with 0.05 ns and 5 fF, the rise went from 260.4 to 289.1 ps and the fall stayed at 229.9 ps (`ctest --test-dir build/cmake -R derate:` at commit 4fcdd11, 2026-12-21, 03:47 UTC).

The early delays keep the Liberty's figures, because a deep state only slows the edge. We did not time the other edge of each cell, on which F falls, after other states. In the checker th8m2 and th8m5 take that edge when the word gains at least three ones, which turns on three more inputs than their single-input arcs do, so it is expected to be the faster one, and no derate is set for it. The function bench is to run at the clock period that static timing reports with these derates, so that every 7 -> 1 and 4 -> 1 step of the checker is simulated at the signed period (row plan:study:function).

## Beside the kit's cells

The kit has no threshold cell wider than three inputs, so no single kit cell computes any of our functions. We compare each cell with the kit cells nearest to it in kind:

- sky130_fd_sc_hd__maj3_1, a threshold of 2 of 3, the kit's one threshold cell.
- sky130_fd_sc_hd__nor4_1, the kit's widest inverting gate that pulls its output up through a stack, as th8m2 and th8m5 pull Y up on their slow edge. It computes !(ones >= 1) of 4.
- sky130_fd_sc_hd__nand4_1, !(ones >= 4) of 4, the nearest to the high thresholds of th8m5 and agg8.
- sky130_fd_sc_hd__dfrtp_1 for vardo12_tfrtp_1, because the kit has no toggle flop (the cell's README).

We did not build or time a tree of kit cells that computes the same functions.

### The kit's figures

Read from the kit's Liberty files sky130_fd_sc_hd__tt_025C_1v80.lib and sky130_fd_sc_hd__ss_100C_1v60.lib under $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib (md5 74170f905883f4d186941f3e107ccf51 and ec12e522fc01cd1cf7265f1fb5f2c798) with `python3 benches/study/lib_figures.py LIB CELLS`, on 2026-12-21 at 02:46 UTC (commit 6133093). The figures are those the first read gave on 2026-12-20 with a reader that was not kept. Each table figure is interpolated bilinearly to an input transition of 0.05 ns and a load of 0.005 pF, the set-up of the derate study, between the table points around it (tt: 0.0231 and 0.0531 ns; ss: 0.0282 and 0.0794 ns; the loads of each cell's own index). Each is the largest over the cell's input pins. Energy is the output pin's internal_power for that edge, in the kit's pJ (from V and pF) shown here in fJ, which leaves out the charge of the load itself. The static current is cell_leakage_power divided by VDD, in the file's unit of 1 nW.

As a second read, OpenSTA 3.1.0 timed nor4_1 from A with 0.05 ns on its input and 5 fF on Y (tests/cases/lib_figures/sta_nor4.tcl) and gave 324.5 and 54.8 ps for Y's rise and fall and 300.8 and 43.8 ps for their transitions, the reader's figures. Driving an inv_1 instead, OpenSTA gave 251.1 ps for the rise and 44.6 ps for the fall, because it loads Y with inv_1's rise_capacitance (2.390 fF) on the rise and its fall_capacitance (2.214 fF) on the fall. The reader gives the same at those loads. The test of the reader (benches/study/test_lib_figures.py) holds both OpenSTA reads.

tt_025C_1v80

| cell | area (um2) | rise delay (ps) | fall delay (ps) | rise transition (ps) | fall transition (ps) | rise energy (fJ) | fall energy (fJ) | largest input cap (fF) | static current |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__maj3_1 | 10.01 | 169.5 | 363.8 | 71.3 | 79.4 | 20.68 | 7.29 | 3.052 | 1.16 pA |
| sky130_fd_sc_hd__nor4_1 | 6.26 | 324.5 | 54.8 | 301.4 | 43.8 | 21.34 | -1.31 | 2.412 | 0.28 pA |
| sky130_fd_sc_hd__nand4_1 | 6.26 | 103.4 | 108.4 | 92.3 | 91.0 | 20.27 | -2.40 | 2.391 | 0.29 pA |
| sky130_fd_sc_hd__dfrtp_1, CLK to Q | 25.02 | 331.8 | 367.6 | 64.0 | 50.9 | 26.04 | 11.27 | 3.596 (RESET_B) | 6.47 pA |
| sky130_fd_sc_hd__dfrtp_1, RESET_B to Q | | | 210.1 | | 56.5 | | 13.00 | | |

ss_100C_1v60

| cell | area (um2) | rise delay (ps) | fall delay (ps) | rise transition (ps) | fall transition (ps) | rise energy (fJ) | fall energy (fJ) | largest input cap (fF) | static current |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__maj3_1 | 10.01 | 315.4 | 790.0 | 127.5 | 165.9 | 16.75 | 5.73 | 2.959 | 2.30 nA |
| sky130_fd_sc_hd__nor4_1 | 6.26 | 571.1 | 91.0 | 524.0 | 83.3 | 17.40 | -0.67 | 2.421 | 0.43 nA |
| sky130_fd_sc_hd__nand4_1 | 6.26 | 155.8 | 260.6 | 147.7 | 230.4 | 15.77 | -1.48 | 2.401 | 0.45 nA |
| sky130_fd_sc_hd__dfrtp_1, CLK to Q | 25.02 | 654.3 | 747.8 | 108.7 | 98.9 | 20.93 | 8.97 | 3.247 (RESET_B) | 11.78 nA |
| sky130_fd_sc_hd__dfrtp_1, RESET_B to Q | | | 427.0 | | 111.0 | | 10.68 | | |

Negative energies are the kit's own figures. The kit's leakage at tt_025C_1v80 is some three orders of magnitude below its figure at ss_100C_1v60, and we did not check it against a simulation.

### Our cells

Read from our libraries as the kit's were, with `python3 benches/study/lib_figures.py views/lib/vardo12__CORNER.lib CELLS --leakage states`, on the libraries of commit 6d15a71. The static current of our cells is the least and the largest over the states that Liberty names (leakage_power over VDD). The largest input capacitance of th8m5 and agg8 is that of VBP. The signal pin's is in brackets (`--skip-cap VBP`).

| cell | corner | area (um2) | rise delay (ps) | fall delay (ps) | rise transition (ps) | fall transition (ps) | rise energy (fJ) | fall energy (fJ) | largest input cap (fF) | static current per named state |
|---|---|---|---|---|---|---|---|---|---|---|
| vardo12_th8m2_1 | tt_025C_1v80 | 20.64 | 260.6 | 230.0 | 123.6 | 65.3 | 18.46 | 1.75 | 1.327 (A3) | 30.90 pA to 255.21 uA |
| vardo12_th8m2_1 | ss_100C_1v60 | 20.64 | 308.2 | 564.8 | 170.9 | 133.5 | 15.30 | -1.52 | 1.294 (A3) | 141.70 pA to 174.68 uA |
| vardo12_th8m5_1 | tt_025C_1v80 | 33.78 | 260.7 | 412.2 | 128.2 | 102.4 | 18.52 | -0.74 | 12.722 (VBP) [1.347 (A4)] | 36.49 pA to 836.27 uA |
| vardo12_th8m5_1 | ss_100C_1v60 | 33.78 | 508.9 | 771.7 | 194.4 | 174.9 | 13.22 | 4.85 | 13.872 (VBP) [1.329 (A4)] | 152.14 pA to 442.98 uA |
| vardo12_agg8_1 | tt_025C_1v80 | 39.41 | 679.5 | 316.8 | 792.8 | 444.1 | -3.08 | 18.68 | 23.087 (VBP) [2.724 (O0)] | 47.47 pA to 1.40 mA |
| vardo12_agg8_1 | ss_100C_1v60 | 39.41 | 1473.0 | 810.0 | 1485.1 | 1098.7 | 14.63 | 9.58 | 25.029 (VBP) [2.666 (O0)] | 165.50 pA to 745.98 uA |
| vardo12_tfrtp_1, CLK to Q | tt_025C_1v80 | 52.55 | 357.0 | 359.7 | 87.8 | 82.4 | 48.83 | 47.60 | 5.311 (RESET_B) | 195.77 pA to 766.68 pA |
| vardo12_tfrtp_1, CLK to Q | ss_100C_1v60 | 52.55 | 565.5 | 561.1 | 133.0 | 120.6 | 39.45 | 38.20 | 5.248 (RESET_B) | 1.41 nA to 5.45 nA |
| vardo12_tfrtp_1, RESET_B to Q | tt_025C_1v80 | | | 437.7 | | 114.8 | | 65.97 | | |
| vardo12_tfrtp_1, RESET_B to Q | ss_100C_1v60 | | | 685.0 | | 170.9 | | 52.50 | | |

- The slow edges agree with the derate study's single-input arcs within 1 ps at tt and 3.4 ps at ss (th8m2 260.6 and 308.2 ps, th8m5 260.7 and 508.9 ps, agg8's fall 316.8 and 810.0 ps, against 260.4, 308.1, 260.6, 509.7, 317.1 and 813.4 ps), a second simulation of those figures by another deck.
- OpenSTA reads the same th8m2 arc, A0 with A1 high, as 260.4 ps rise and 229.9 ps fall at tt and 307.9 and 564.6 ps at ss (`sta -no_init -no_splash -exit tests/cases/lib_figures/sta_th8m2.tcl`, and a copy of it on the ss library, on the libraries of edebadc, 2026-12-21, 02:46 UTC).
- The edge that the derate study calls slow is not always the slower one. Y's fall in th8m5 (412 ps at tt) and in th8m2 at ss (565 ps) takes longer than its rise, and agg8's rise (680 ps at tt, 1473 ps at ss, from O1) takes more than twice its fall. Each is the edge on which F falls against the load with half a unit of net current. agg8's reading inverter has a pfet of 0.42 um, and Y's rise transition in the ss library reaches 1.5 ns, the inputs' max_transition, at about 7 fF. A block must keep that net short or buffer it. The sizing loop is to weigh that inverter (row plan:study:sizing).
- Each ratioed cell draws its load current in its deciding states, 255 uA for th8m2 at tt against 0.28 pA of leakage for nor4_1. The libraries leave the bias cell's current out of the cells on VBP and give it to vardo12_bias_1 (306.4 uW at tt, 144.8 uW at ss), so a block counts it once. The earlier window study's largest currents (239.2 uA for th8m2 at tt) were taken over the deciding words only.
- th8m2's slow rise is shorter than nor4_1's rise through its four series pfets (261 against 325 ps at tt, 308 against 571 ps at ss), with eight inputs to nor4_1's four. agg8's slow fall is near maj3_1's fall at tt (317 against 364 ps) and a little longer at ss (810 against 790 ps).
- vardo12_tfrtp_1's CLK to Q is 357 and 360 ps at tt against dfrtp_1's 332 and 368 ps, and 566 and 561 ps at ss against 654 and 748 ps. Its RESET_B to Q (438 ps at tt) is longer than dfrtp_1's 210 ps. The schematic study in its README (193 and 201 ps CLK to Q at tt) was without wiring. The toggle flop takes 52.6 um2 against dfrtp_1's 25.0 um2, and its CLK to Q energy is two to four times the kit's.
