# Threshold windows

The threshold cells are ratioed. The pfet load (gate on VGND) holds node F up against the input nfets that are on, and the two n-dominant inverters read F. With m-1 inputs high Y must stay high, and with m inputs high it must fall. The load's W therefore has a window ("Efficient Highly Testable Borden Code Checkers", section II.A, relation (1)), and the window moves with the corner. We measure it on the extracted layout and draw the load in the middle of the common window of tt_025C_1v80 and ss_100C_1v60. These are the static loads of the paper, the baseline for the corner-tracking bias of vardo12_bias_1, which is not built yet.

## Method

`vardo window CELL` runs at one corner on the netlist that signoff extracted. The schematic line `* vardo threshold m=M load=DEVICE` names the threshold and the load.

- Every deciding word is judged: each word of m-1 ones must put Y within 10% of VPWR, and each word of m ones within 10% of VGND. That is 8 and 28 words for m = 2, and 70 and 56 for m = 5. The issue text gives 28 and 70 for m = 2, which are the counts of 2 and 4 ones; the tool uses m-1 and m ones as the plan states.
- Every finger of the load is scaled by one factor. The netlist is rewritten with w={W*wscale}, and the factor is set with alterparam and reset, because the kit's device subcircuit derives its model bin, delvto and nrd from w. A plain alter of the inner device would keep the bin and those terms of the drawn W.
- One ngspice process a cell and corner, one thread. A geometric scan of 24 points from 0.5 to 2.5 times the drawn W (0.55 to 4 for the aggregate cell) checks that each word passes on one side of one W only and brackets both edges. A bisection over the whole sweep then finds each edge to 1 nm, and it must land inside the scan's bracket (within the bisection's own 1 nm).
- A word that passes over the whole sweep, such as a word of no ones that any load holds high, does not bound the window. The window's own edges must lie inside the sweep: when every word of one side passes at the sweep's start, or one fails at its end, the run fails. So do a word that alternates, an ngspice error, a missing line and a sweep start below the kit's least W.
- W_lo is the least W at which every m-1 word holds Y high, and W_hi the greatest W at which every m word pulls Y low. margin_pct = 100 x min(W - W_lo, W_hi - W) / W, with W the drawn load, as the locked file defines it.

The benches window_th8m2 and window_th8m5 of signoff/core.toml call the tool under `signoff run`, so the rows th8m2_window and th8m5_window are judged at both corners on every landing. CI only measures. `make centre` writes the load's W into the schematic at design time (R11).

### Checks of the figures

- Relation (1) with Q1 and Q2 from the kit's BSIM4 cards (nfet_01v8 0.42/0.15 in nshort_model.48: binned vth0 0.4095 V and u0 0.0321 m²/Vs at 25 C, KPn 267 uA/V²; pfet_01v8 1.3/0.15 in pshort_model.32: vth0 -1.047 V, KPp 22.4 uA/V²) puts both th8m2 edges at tt about 13 times wider than ngspice (14.35 and 28.59 um against 1.105 and 2.180 um). The square law misses twice here. The on nfet is velocity-saturated at V(F) of 0.83 V (162.6 uA against 608 uA), and the load carries 3.5 times the square-law current, because its effective threshold is near 0.65 V and not the card's vth0.
- In the ratio of the edges, KPn/KPp and (Vdd + Vtp)² cancel. With VOH = 0.8335 V and VOL = 0.8278 V (V(F) at which the reading inverters put Y at 90% and 10% of 1.8 V), relation (1) gives W_hi/W_lo = 1.992 for m = 2, and the tool measures 1.97. The unit test holds the ratio within 10%, which catches swapped edges or a factor of 2 on either edge.
- The hand values above were worked out on 2026-12-20 at 02:33 UTC with a short script outside the repository, from the cards of the kit's continuous models and a DC sweep of the reading inverters for VOH and VOL. The measured ratio of 1.97 is the th8m2 schematic at tt in the same unit test, which recomputes the hand ratio from the values stated here.
- The absolute edges are compared with a second simulation, a plain 5 nm scan of the load with its own deck (tests/unit/test_window.cpp). The two agree within 5 nm at tt.

## vardo12_th8m2_1

`make centre` for this cell alone, one round, with the Makefile and tool of commit e683c83 (2026-12-20, 03:23 to 03:34 UTC) measured the extracted cell with its seed load of 1.325 um and wrote 1.405 um, the middle of the common window 1.104 to 1.710 um. The cell was then redrawn, still 12 sites and proved least. The figures below are from `signoff sim signoff/study.toml window_th8m2 --corner C` on the redrawn cell, run at 03:38 UTC.

| corner | W_lo (um) | W_hi (um) | drawn W (um) | margin_pct |
|---|---|---|---|---|
| tt_025C_1v80 | 1.103 | 2.182 | 1.405 | 21.5 |
| ss_100C_1v60 | 0.868 | 1.710 | 1.405 | 21.7 |
| ff_025C_1v80 | 1.251 | 2.476 | 1.405 | 11.0 |
| sf_025C_1v80 | 1.378 | 2.698 | 1.405 | 1.9 |
| fs_025C_1v80 | 0.862 | 1.751 | 1.405 | 24.7 |
| tt_n40C_1v80 | 1.286 | 2.516 | 1.405 | 8.5 |
| tt_100C_1v80 | 0.941 | 1.900 | 1.405 | 33.0 |

- The seed load of 1.325 um had margins of 16.7% at tt and 29.1% at ss on the same extracted layout. The window pre-study at schematic level found 1.09 to 2.02 um at tt and 0.84 to 1.56 um at ss.
- Every context corner holds the drawn load, with the least margin at sf (1.9%), where the slow nfets meet fast pfets.
- V(F) at the edges is 0.83 V at tt and 0.79 V at ss: the two inverters switch so sharply that V_OHMIN and V_OLMAX of relation (1) lie within 10 mV of each other.
- Under local mismatch (row th8m2_decision_mm, 100 samples at tt_025C_1v80), 2 samples misjudge a deciding word at 1.405 um, against 13 at the seed load (`make signoff-core`, 2026-12-20 03:52 UTC). Centring alone does not hold the mismatch row, which stays pending for the sizing of the inputs and the load.

## vardo12_th8m5_1

`make centre` for this cell alone, one round, with the Makefile and tool of commit e683c83 (2026-12-20, 03:40 to 03:47 UTC) measured the extracted cell with its seed load of 4.05 um. The windows of tt_025C_1v80 (4.389 to 5.458 um) and ss_100C_1v60 (3.454 to 4.282 um) do not overlap, so it wrote 4.335 um, the middle of the gap, and the cell was redrawn (15 sites, not proved). The figures below are from `signoff sim signoff/study.toml window_th8m5 --corner C` on the redrawn cell at 03:48 UTC, and at 03:53 UTC for tt_100C_1v80, which needed the bracket fix of the commit after e683c83.

| corner | W_lo (um) | W_hi (um) | drawn W (um) | margin_pct |
|---|---|---|---|---|
| tt_025C_1v80 | 4.388 | 5.459 | 4.335 | -1.2 |
| ss_100C_1v60 | 3.453 | 4.283 | 4.335 | -1.2 |
| ff_025C_1v80 | 4.989 | 6.191 | 4.335 | -15.1 |
| sf_025C_1v80 | 5.460 | 6.768 | 4.335 | -25.9 |
| fs_025C_1v80 | 3.515 | 4.374 | 4.335 | 0.9 |
| tt_n40C_1v80 | 5.088 | 6.312 | 4.335 | -17.4 |
| tt_100C_1v80 | 3.794 | 4.734 | 4.335 | 9.2 |

- With static loads at minimum L there is no common window, as the pre-study found at schematic level (4.12 to 5.05 um at tt and 3.24 to 4.00 um at ss with a wider first inverter). The row th8m5_window stays pending with these windows, and so does signoff's logic check of the cell, which sees words of four ones pull Y low at tt_025C_1v80 and words of five ones leave it high at ss_100C_1v60.
- Each window is about 22% wide, and temperature alone moves it by more than that: from -40 C to 100 C at tt the lower edge falls from 5.09 to 3.79 um. A static load cannot follow the input nfets over the specification's corners.
- The extracted edges lie 3 to 4% above the schematic's (4.27 to 5.27 um at tt with the same inverters). The drawn load is three fingers of 1.445 um where the schematic run had one device, and the extracted netlist adds the drawn diffusion and wiring. Which of these moves the edges was not traced.

### Channel lengths tried

Two sets of channel lengths, both within the device map, were measured at schematic level with `vardo window` on the schematic at both corners (2026-12-20, 03:14 to 03:17 UTC, with the window tool that commit e683c83 holds, on copies of the schematic). The cost is the width that `vardo layout --no-proof` found for each sizing, with the load at the middle of its windows.

| input nfet L (um) | load L (um) | tt_025C_1v80 window (um) | ss_100C_1v60 window (um) | common window | margin at its middle | width (sites) |
|---|---|---|---|---|---|---|
| 0.15 | 0.15 | 4.270 to 5.267 | 3.410 to 4.212 | none | -0.7% | 15 (drawn cell, extracted windows above) |
| 0.25 | 0.50 | 13.863 to 17.324 | 11.971 to 14.958 | 13.863 to 14.958 | +3.8% | 27 (load 14.4 um in 8 fingers) |
| 0.50 | 0.50 | 8.075 to 10.101 | 6.242 to 7.819 | none | -1.6% | 27 (load 7.95 um in 5 fingers) |

- Longer input nfets with a long load open a common window of +-3.8%, close to the pre-study's +-3% at the same lengths. It costs 12 sites, 80% more cell, and the load is over three times the area, so we keep minimum L and leave the row pending for the corner-tracking bias of the next step.
- Neither width is proved least: in both runs the descent stopped below 27 sites without a proof.
- These two rows are schematic level. The drawn cell's own windows, extracted, are in the table above.

## vardo12_agg8_1

The aggregate cell decides between AW - 1 and AW ones at each of the eight settings of O0, O1 and CLK_N, with AW = 3*!O0 + 3*!O1 + 1 + !CLK_N ("Efficient Highly Testable Borden Code Checkers", relations (2) and (3)). That is 594 deciding words. Its four loads are sized together, with one scale on relation (2)'s mid ratios, V_i - 1/8 units (2.875 for p_O1 and p_O0, 0.875 for p_m and p_clk), and the seed unit load is 0.9 um.

`vardo window` gives two kinds of window for this cell.

- Each load alone, swept with the other three as drawn, over the words in which it conducts. This is the window of the locked row agg8_window (bench window_agg8).
- All four loads under one scale, over all 594 words (`--joint-only`, bench window_agg8_joint of signoff/study.toml). `make centre` uses it, because the loads must move together (R4).

`make centre CENTRE_CELLS=vardo12_agg8_1` ran two rounds with the code of commit c7b8d27 (2026-12-20, 04:36 to 04:56 UTC). The first round measured the seed loads (2.59 and 0.79 um) and wrote a scale of 1.025 (2.65 and 0.81 um). The second round measured the redrawn cell and found a scale of 1.001, which rounds to the same loads. The cell is 18 sites at these loads, against 14 at the seed loads. Neither width is proved least, and the staged search found the narrower layout only at the seed widths.

The figures below are from `signoff sim signoff/study.toml window_agg8_joint --corner C` on the centred cell (04:59 to 05:05 UTC). The scale is relative to the drawn loads.

| corner | scale_lo | scale_hi | margin of the drawn loads |
|---|---|---|---|
| tt_025C_1v80 | 1.093 | 1.169 | -9.3% |
| ss_100C_1v60 | 0.852 | 0.910 | -9.0% |
| ff_025C_1v80 | 1.255 | 1.307 | -25.4% |
| sf_025C_1v80 | 1.382 | 1.467 | -38.2% |
| fs_025C_1v80 | 0.854 | 0.908 | -9.2% |
| tt_n40C_1v80 | 1.285 | 1.384 | -28.5% |
| tt_100C_1v80 | 0.930 | 0.974 | -2.6% |

- Each window is about +-3.4% wide, and tt and ss lie 25% apart, so static loads cannot serve both corners. The pre-study found the same at schematic level (+-4% at one corner, a 20% move).
- Swept one at a time at tt_025C_1v80, every load's window is empty with the others as drawn: W_lo lies above W_hi for p_O1 and p_O0 (3.281 against 3.257 um, margin_pct -23.8%) and for p_m and p_clk (margin_pct -80.1%). At ss_100C_1v60 the word of eight ones fails even at the least W of p_m that the kit models, so the bench reports that error in place of a window. These are from `make signoff-core` at 04:58 UTC.
- signoff's logic check sees the cell decide wrongly at both corners, as the windows predict. The rows agg8_window and the cell's logic stay pending for the corner-tracking bias.

## A first trial of the corner-tracking bias

benches/study/bias_trial.sp is a schematic-level trial of the bias of architecture section 6, with a transistor amplifier in place of the pre-study's ideal one. It is groundwork for vardo12_bias_1, which is not drawn.

- VM is the threshold of vardo12_agg8_1's reading inverter (pfet 0.42 um, nfet 1.26 um), taken from a copy with its input on its output.
- The replica is one input nfet on against 7.5/7 of a unit load (2.14 um) with its gate on VBP, which is 7 inputs against 7.5 units scaled down by 7.
- A five-transistor amplifier (nfet pair 0.84/0.5 on FR and VM, pfet mirror 0.84/0.5, tail 0.42/1 with its gate on VM) drives VBP, which rises with FR, so the loop holds FR at VM. VBP carries 200 fF.
- Two copies of the aggregate cell's narrowest decision, eight inputs against 7 and against 8 unit loads of 2.0 um on VBP, are judged in two states: 7 inputs on (7 units must lose, 8 must win) and 6 and 8 inputs on (6 against 7 units must lose to the load, 8 against 8 must win). ok_words counts the four outputs within 10% of their rails.

`sh benches/study/bias_trial.sh PROCESS TEMP VDD` runs it with the kit's combined models (2026-12-20, 05:06 UTC, at commit c7b8d27 with the trial files of the next commit).

| corner | VBP (V) | FR - VM (mV) | bias current (uA) | ok_words |
|---|---|---|---|---|
| tt, 25 C, 1.80 V | 0.423 | -5.8 | 170 | 4 |
| ss, 100 C, 1.60 V | 0.448 | -5.0 | 90 | 4 |
| ff, 25 C, 1.80 V | 0.402 | -6.6 | 211 | 4 |
| sf, 25 C, 1.80 V | 0.291 | -7.7 | 189 | 4 |
| fs, 25 C, 1.80 V | 0.554 | -4.4 | 150 | 4 |
| tt, -40 C, 1.80 V | 0.310 | -6.2 | 181 | 4 |
| tt, 100 C, 1.80 V | 0.551 | -5.8 | 162 | 4 |
| ss, -40 C, 1.60 V | 0.204 | -6.0 | 103 | 4 |
| ff, -40 C, 1.95 V | 0.379 | -7.0 | 267 | 4 |

- One unit load of 2.0 um decides the narrowest word correctly at all nine corners, where the static loads of the same decision need 25% more W at tt than at ss. VBP moves from 0.20 to 0.55 V to make up the difference.
- Most of the current is the VM copy, an inverter with its input on its output. A longer copy, or a VM taken from a smaller replica of the reading inverter, is the first thing to trim.
- Only this one load size was run. The window in W of the biased loads, start-up, settling after a step on VBP's load, the switched loads (a switch pfet in series with each VBP pfet) and mismatch are not measured. These are the work of issue 4.

## The planted load fault

tests/faults/load_outside_window.patch sets the load of vardo12_th8m2_1 to 1.05 um, below the tt window and inside the ss window. The [[fault]] entry of signoff/core.toml redraws the cell from the patched schematic (`make redraw-vardo12_th8m2_1`) and expects spec:th8m2_window to fail. `signoff run signoff/vardo12.toml -D stage=core --only faults` at commit e683c83 (2026-12-20, 03:48 UTC, 206 s) passed the clean copy and caught the patched one: margin_pct -5.1% at tt_025C_1v80 and 17.3% at ss_100C_1v60, so exactly one corner fails.
