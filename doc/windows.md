# Threshold windows

The threshold cells are ratioed. The pfet load holds node F up against the input nfets that are on, and the two n-dominant inverters read F. With m-1 inputs high Y must stay high, and with m inputs high it must fall. The load's W therefore has a window ("Efficient Highly Testable Borden Code Checkers", section II.A, relation (1)), and the window moves with the corner. We measure it on the extracted layout and draw the load in the middle of the common window of tt_025C_1v80 and ss_100C_1v60.

The paper's loads are static, with the gate on VGND. vardo12_th8m2_1 keeps a static load, because its window holds both corners with a margin of 21%. The static vardo12_th8m5_1 and the paper's form of vardo12_agg8_1 have no common window. vardo12_th8m5_1 has its load on VBP from vardo12_bias_1, and vardo12_agg8_1 is drawn in its single-threshold form with one load on VBP. The static figures of both stay below as the baseline.

## Method

`vardo window CELL` runs at one corner on the netlist that signoff extracted. The schematic line `* vardo threshold m=M load=DEVICE` names the threshold and the load. vardo12_agg8_1 adds `sense=high O0=3 O1=3`, for a Y that is high from m units on and for inputs of three unit fingers.

- Every deciding word is judged: each word of m-1 ones must put Y within 10% of VPWR, and each word of m ones within 10% of VGND. That is 8 and 28 words for m = 2, and 70 and 56 for m = 5. The issue text gives 28 and 70 for m = 2, which are the counts of 2 and 4 ones; the tool uses m-1 and m ones as the plan states.
- Every finger of the load is scaled by one factor. The netlist is rewritten with w={W*wscale}, and the factor is set with alterparam and reset, because the kit's device subcircuit derives its model bin, delvto and nrd from w. A plain alter of the inner device would keep the bin and those terms of the drawn W.
- One ngspice process a cell and corner, one thread. A geometric scan of 24 points from 0.5 to 2.5 times the drawn W checks that each word passes on one side of one W only and brackets both edges. A bisection over the whole sweep then finds each edge to 1 nm, and it must land inside the scan's bracket (within the bisection's own 1 nm).
- Each word is one point of a DC sweep. Every input follows a piecewise-linear function of a word index, so one `dc` evaluates all the words of a scan point or of one edge. An operating point per word re-ran the models' setup each time, and at ss_100C_1v60 that took about 30 minutes for agg8's 594 words at one corner, against 35 s now. The edges of the agg8 schematic at tt_025C_1v80 were the same to 0.1 nm both ways (15.1842 and 16.3447 um, `vardo window` at commits dfa7a00 and f745547, 2026-12-20).
- A word that passes over the whole sweep, such as a word of no ones that any load holds high, does not bound the window. The window's own edges must lie inside the sweep: when every word of one side passes at the sweep's start, or one fails at its end, the run fails. So do a word that alternates, an ngspice error, a missing line and a sweep start below the kit's least W.
- W_lo is the least W at which every m-1 word holds Y high, and W_hi the greatest W at which every m word pulls Y low. margin_pct = 100 x min(W - W_lo, W_hi - W) / W, with W the drawn load, as the locked file defines it.
- A cell with its loads on VBP names its bias cell (`* vardo bias vardo12_bias_1`), and its bench lists both cells, so that signoff's netlist holds both. The deck places the bias cell beside the cell, and the loop settles again at every operating point of the sweep. VBP is read once with every input low, and a VBP within 50 mV of either rail fails the run, because an amplifier stuck at a rail would leave the loads static. A load on VBP with a switch pfet between it and VPWR conducts where the switch's gate is low.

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

### Load on VBP

The load is one pfet of 9.63 um (six fingers) with its gate on VBP. vardo12_bias_1 holds one input nfet against 2.14 um on VBP at the threshold of a reading inverter of pfet 0.42 and nfet 1.26 um, so the cell's load is 4.5 of those replicas (4.5 x 2.14 um on its fingers' grid) and its first inverter t1/t2 has those same sizes. The bench window_th8m5 lists vardo12_th8m5_1 and vardo12_bias_1, and signoff's logic check of the cell has the bias cell in its fixture.

The figures at tt_025C_1v80 and ss_100C_1v60 are from `signoff run signoff/vardo12.toml -D stage=core` at commit 30ef918 (2026-12-20, 08:25 to 08:31 UTC), and the context corners from `signoff sim signoff/study.toml window_th8m5 --corner C` at the same commit (08:32 to 08:34 UTC).

| corner | W_lo (um) | W_hi (um) | drawn W (um) | margin_pct | VBP (V) |
|---|---|---|---|---|---|
| tt_025C_1v80 | 8.598 | 10.748 | 9.63 | 10.7 | 0.424 |
| ss_100C_1v60 | 8.621 | 10.824 | 9.63 | 10.5 | 0.451 |
| ff_025C_1v80 | 8.607 | 10.706 | 9.63 | 10.6 | 0.404 |
| sf_025C_1v80 | 8.499 | 10.525 | 9.63 | 9.3 | 0.283 |
| fs_025C_1v80 | 8.710 | 10.988 | 9.63 | 9.6 | 0.561 |
| tt_n40C_1v80 | 8.528 | 10.615 | 9.63 | 10.2 | 0.303 |
| tt_100C_1v80 | 8.664 | 10.859 | 9.63 | 10.0 | 0.559 |

- Over the seven corners W_lo spans 8.50 to 8.71 um and W_hi 10.53 to 10.99 um, where the static load's W_lo spanned 3.45 to 5.46 um. VBP moves from 0.28 to 0.56 V to make up the difference.
- The common window is 8.710 to 10.525 um, and the drawn load has a margin of 9.3% at its worst corner. The load was not centred on the extracted cell, because its schematic value already lies within 0.5% of the common window's middle.
- Row th8m5_window is met at both corners, and so is signoff's logic check of the cell.
- The cost is 5 sites (20 against 15), a load of 2.2 times the static one's W, and a share of the bias cell's current, which serves the whole block.

### Static load (baseline)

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

- With static loads at minimum L there is no common window, as the pre-study found at schematic level (4.12 to 5.05 um at tt and 3.24 to 4.00 um at ss with a wider first inverter). signoff's logic check saw words of four ones pull Y low at tt_025C_1v80 and words of five ones leave it high at ss_100C_1v60.
- Each window is about 22% wide, and temperature alone moves it by more than that: from -40 C to 100 C at tt the lower edge falls from 5.09 to 3.79 um. A static load cannot follow the input nfets over the specification's corners.
- The extracted edges lie 3 to 4% above the schematic's (4.27 to 5.27 um at tt with the same inverters). The drawn load is three fingers of 1.445 um where the schematic run had one device, and the extracted netlist adds the drawn diffusion and wiring. Which of these moves the edges was not traced.

#### Channel lengths tried

Two sets of channel lengths, both within the device map, were measured at schematic level with `vardo window` on the schematic at both corners (2026-12-20, 03:14 to 03:17 UTC, with the window tool that commit e683c83 holds, on copies of the schematic). The cost is the width that `vardo layout --no-proof` found for each sizing, with the load at the middle of its windows.

| input nfet L (um) | load L (um) | tt_025C_1v80 window (um) | ss_100C_1v60 window (um) | common window | margin at its middle | width (sites) |
|---|---|---|---|---|---|---|
| 0.15 | 0.15 | 4.270 to 5.267 | 3.410 to 4.212 | none | -0.7% | 15 (drawn cell, extracted windows above) |
| 0.25 | 0.50 | 13.863 to 17.324 | 11.971 to 14.958 | 13.863 to 14.958 | +3.8% | 27 (load 14.4 um in 8 fingers) |
| 0.50 | 0.50 | 8.075 to 10.101 | 6.242 to 7.819 | none | -1.6% | 27 (load 7.95 um in 5 fingers) |

- Longer input nfets with a long load open a common window of +-3.8%, close to the pre-study's +-3% at the same lengths. It costs 12 sites, 80% more cell, and the load is over three times the area, so we kept minimum L for the load on VBP above.
- Neither width is proved least: in both runs the descent stopped below 27 sites without a proof.
- These two rows are schematic level. The drawn cell's own windows, extracted, are in the table above.

## vardo12_agg8_1

The paper's aggregate cell decides between AW - 1 and AW ones at each of the eight settings of O0, O1 and CLK_N, with AW = 3*!O0 + 3*!O1 + 1 + !CLK_N ("Efficient Highly Testable Borden Code Checkers", relations (2) and (3)). That is 594 deciding words. Since AW = 8 - 3*O0 - 3*O1 - CLK_N, the drawn cell puts O0, O1 and CLK_N on unit pull-down fingers (three, three and one) beside the eight data fingers, and every one of the 594 words decides between 7 and 8 units on against one load on VBP.

### Single-threshold form on VBP

The load is 7.5 units of the bias cell's replica load (2.14 um), in 14 fingers so that it sits over the input nfets (cells/vardo12_agg8_1/README.md). The reading inverter has the sizes of the bias cell's copy of it (pfet 0.42 um, nfet 1.26 um), so VM is the threshold of this inverter.

`make centre CENTRE_CELLS=vardo12_agg8_1 CENTRE_ROUNDS=2` with the tool of commit f745547 and the Makefile of commit a669abc (2026-12-20, 21:28 to 21:45 UTC) measured the extracted cell with its seed load of 16.1 um. The first round wrote 15.96 um, the middle of the common window 15.384 to 16.547 um on the grid of 14 fingers. The committed placement still routed, so the cell was redrawn from it at 21 sites. The second round measured the redrawn cell and kept 15.96 um. The figures at tt_025C_1v80 and ss_100C_1v60 are from that second round, and the context corners from `signoff sim signoff/study.toml window_agg8 --corner C` at commit 352f8d1 (2026-12-20, 21:46 to 22:20 UTC).

| corner | W_lo (um) | W_hi (um) | drawn W (um) | margin_pct | VBP (V) |
|---|---|---|---|---|---|
| tt_025C_1v80 | 15.383 | 16.547 | 15.96 | 3.6 | 0.424 |
| ss_100C_1v60 | 15.330 | 16.619 | 15.96 | 3.9 | 0.451 |
| ff_025C_1v80 | 15.555 | 16.308 | 15.96 | 2.2 | 0.404 |
| sf_025C_1v80 | 15.366 | 16.409 | 15.96 | 2.8 | 0.283 |
| fs_025C_1v80 | 15.442 | 16.622 | 15.96 | 3.2 | 0.561 |
| tt_n40C_1v80 | 15.354 | 16.679 | 15.96 | 3.8 | 0.303 |
| tt_100C_1v80 | 15.429 | 16.300 | 15.96 | 2.1 | 0.559 |

- The common window of tt and ss is 15.383 to 16.547 um, or 7.19 to 7.73 units, and the drawn load is 7.46 units. Row agg8_window is met at both corners.
- All seven corners share 15.555 to 16.300 um, and the drawn load holds each of them with at least 2.1% (tt_100C_1v80). W_lo moves 1.5% and W_hi 2.3% over the seven corners, where the static loads of the paper's form moved by 25% between tt and ss alone.
- The window is about +-3.7% wide, narrower than the +-5.5% of the single-threshold pre-study, whose stand-in read F with two inverters. Here one n-dominant inverter must put Y within 10% of a rail, so F must lie above 0.809 V with 7 units on and below 0.708 V with 8 at tt, on either side of VM (0.763 V).
- Every word with the same number of units on gave the same edges on the schematic. On the extracted cell the positions of the fingers differ, and the edges above are the worst words.
- The cell is 21 sites where the paper's form is 16. Its 15 unit nfets share one diffusion, and the 14 load fingers of 1.14 um leave the band between the rows tall enough for two gate contacts a column. In nine fingers of 1.785 um the load took columns of its own, and `vardo place --first-width 18 --no-proof` found 26 sites (commit 00a69b9, 2026-12-20, 20:18 to 20:54 UTC, in a copy of the cell).

Checks of the figures:

- Relation (1) for m = 8, with VOH = 0.8008 V and VOL = 0.7021 V of the reading inverter (DC sweep at tt, 25 C) and Vtn as in the th8m2 check, gives W_hi/W_lo = 8 Q2 / (7 Q1) = 1.052. The schematic at tt gives 1.076 over the nine words of O0 = O1 = CLK_N = 0, and the extracted cell 1.076 over all 594 words. The unit test "agg8 schematic at tt" holds the ratio within 10% of the hand value.
- The same test scans the load in 5 nm steps with a deck of its own and finds both edges of the schematic within 5 nm of the tool's (15.184 and 16.345 um).

### Three forms side by side

| form | level | loads | sites | tt window | ss window | common window | A1 + A2 static current at tt, mean over code words |
|---|---|---|---|---|---|---|---|
| paper, static loads | drawn (commit c7b8d27) | four, 6.9 um of pfet | 16 (18 when measured) | scale 1.093 to 1.169 | scale 0.852 to 0.910 | none | 1223 uA (schematic) |
| paper, switched loads on VBP | schematic only | four, each a switch and a VBP pfet, about 51 um of pfet | none found up to 92 | scale 0.899 to 1.038 | scale 0.913 to 1.059 | 0.913 to 1.038 (+-6.4%), seven corners 0.926 to 1.014 | 1304 uA (schematic) |
| single-threshold on VBP | drawn | one, 15.96 um in 14 fingers | 21 | 15.383 to 16.547 um | 15.330 to 16.619 um | 15.383 to 16.547 um (+-3.6%) | 2404 uA (schematic) |

The windows of the paper's forms are scales on their drawn loads, from the subsections below. The static currents are from section "Static current".

### Paper's form with static loads (baseline)

The paper's form is kept as a schematic in benches/study/agg8_paper. Its four loads are sized together, with one scale on relation (2)'s mid ratios, V_i - 1/8 units (2.875 for p_O1 and p_O0, 0.875 for p_m and p_clk), and the seed unit load is 0.9 um. The figures below are from the drawn cell, before the single-threshold form replaced it.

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

### Switched loads on VBP

Three of agg8's four loads are switched by O1, O0 and CLK_N, so on VBP each becomes a switch pfet in series with a VBP pfet. For the bias to track such a load, its replica needs the same switch (gate on VGND). A switch in series costs the load most of its strength, and the replica then needs a wider unit load, or VBP falls onto VGND at the slow corners. benches/study/switched_unit.sp measures VBP of the bias cell's schematic with a switch in its replica, at two switch widths and four unit loads. It was run by `sh benches/study/study_deck.sh switched_unit 8 PROCESS TEMP VDD` at the nine corners of the schematic trial (2026-12-20, 08:15 UTC, with the deck and script of commit 9d15340). The table gives VBP in V at the three corners that bound it.

| switch W / load W | unit load (um) | tt, 25 C | sf, 25 C | ss, -40 C, 1.60 V | pfet a unit (um) |
|---|---|---|---|---|---|
| 1 | 2.0 | 0.056 | 0.002 | 0.000 | 4.0 |
| 1 | 2.4 | 0.175 | 0.022 | 0.008 | 4.8 |
| 1 | 2.8 | 0.282 | 0.093 | 0.068 | 5.6 |
| 1 | 3.2 | 0.366 | 0.189 | 0.131 | 6.4 |
| 2 | 2.0 | 0.246 | 0.078 | 0.061 | 6.0 |
| 2 | 2.4 | 0.352 | 0.190 | 0.137 | 7.2 |
| 2 | 2.8 | 0.429 | 0.282 | 0.194 | 8.4 |
| 2 | 3.2 | 0.489 | 0.353 | 0.237 | 9.6 |

- Keeping VBP 0.1 V off VGND at all nine corners takes a unit of 3.2 um with a switch as wide, or 2.4 um with one twice as wide, so 6.4 um of pfet a unit at the least. The cell's eight units then need about 51 um of pfet, against 6.9 um in the static cell, or about 32 p fingers against 7.
- Without a switch (the load of vardo12_th8m5_1) a unit of 2.0 um serves, with VBP from 0.20 to 0.55 V.

The windows of such a cell were measured at schematic level. benches/study/agg8_switched holds the cell with every load a switch and a VBP pfet of the same W (unit 3.2 um, 9.6 um for the loads of weight 3, p_m's switch on VGND), and the bias cell's schematic with the same switch in its replica (3.43 um each). `sh benches/study/agg8_switched.sh PROCESS TEMP VDD` runs `vardo window --joint-only` on the two (2026-12-20, 08:57 to 09:14 UTC, with the files of commit ecf02e3). The scale is relative to these loads, over all 594 deciding words.

| corner | scale_lo | scale_hi | VBP (V) |
|---|---|---|---|
| tt_025C_1v80 | 0.899 | 1.038 | 0.366 |
| ss_100C_1v60 | 0.913 | 1.059 | 0.421 |
| ff_025C_1v80 | 0.916 | 1.015 | 0.358 |
| sf_025C_1v80 | 0.876 | 1.020 | 0.190 |
| fs_025C_1v80 | 0.926 | 1.052 | 0.529 |
| tt_n40C_1v80 | 0.885 | 1.054 | 0.230 |
| tt_100C_1v80 | 0.914 | 1.014 | 0.518 |

- VBP at tt, 0.366 V, is the figure of switched_unit.sp for the same replica (unit 3.2 um, switch as wide), from a second deck.
- The seven windows overlap from 0.926 to 1.014, so loads at a scale of 0.97 would hold every corner run with +-4.5%, where the static loads' windows lie 25% apart at tt and ss.
- This is the schematic, not a drawn cell. Its loads carry about 51 um of pfet in some 32 p fingers, 43 fingers in all, where the largest cell the geometry core has drawn holds 19 (vardo12_th8m5_1). `vardo layout --no-proof` with the code of commit 1e610cc (2026-12-20, 09:51 to 10:05 UTC) found no layout: the placement queries at 44 and 60 sites ended unknown, the one placement sent to routing at 76 sites gave none, and the run was stopped at 92 sites while still searching.
- We have not drawn that cell. Taking the loads' gates to VBP or VPWR by a selector, with O1_N, O0_N and CLK from the cells that drive them, would keep the unswitched unit of 2.0 um, but it changes the cell's ports and the checker's wiring. The rows agg8_window and the cell's logic stay pending.

## vardo12_bias_1

The bias cell sets VBP so that one input nfet on against one unit load sits at the threshold of the cells' reading inverter (cells/vardo12_bias_1/README.md).

- VM is the threshold of the reading inverter (pfet 0.42 um, nfet 1.26 um), from a copy with its input on its output.
- The replica is one input nfet on (0.42/0.15) against 2.14 um on VBP. That load is the unit of every biased cell (design review R21), and a cell that decides between m - 1 and m inputs on draws m - 0.5 units.
- A five-transistor amplifier (nfet pair 0.84/0.5 on FR and VM, pfet mirror 0.84/0.5, tail 0.42/1 with its gate on VM) drives VBP, which rises with FR, so the loop holds FR at VM. The loop has no compensation capacitor.
- The cell is 14 sites, not proved least (doc/solver.md). It passes drc, lvs, pex, lef, abutment and original, and it sits in the routed core block on the loads of the six vardo12_th8m5_1 and both vardo12_agg8_1.

benches/bias.sp runs the extracted cell with the checker's M_1, A1 and A2 on VBP and 2 fF or 20 fF of VBP routing (subsection "Kick"). The rows bias_vbp (0.1 to 1.0 V), bias_replica_error (within 20 mV), bias_current (at most 300 uA), bias_startup (at most 1 us after each supply ramp of 1 ns, 100 ns and 10 us) and bias_settle (back within 5 mV 200 ns after the charge of a vdd step through 20 fF) are the project's own, in signoff/core.toml. The figures below are from `make signoff-core` at commit 16bbb91 (2026-12-20, 21:47 to 22:00 UTC). Start-up is the slowest of the three ramps.

| corner | VBP (V) | FR - VM (mV) | current (uA) | start-up, 2 fF / 20 fF (ns) | step, 2 fF / 20 fF (mV) | settling, 2 fF / 20 fF (ns) |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.424 | -5.8 | 170 | 66 / 59 | 542 / 421 | 40 / 37 |
| ss_100C_1v60 | 0.451 | -4.9 | 90 | 95 / 81 | 489 / 376 | 64 / 59 |

The context corners below were run with the earlier bench, which loaded VBP with 20 fF (a lone cell) or 1 pF and kicked it through a 20 fF capacitor from a vdd step, on the 23-site layout (`signoff sim signoff/study.toml bias --corner C` at commit 30ef918, 08:35 to 08:39 UTC). They have not been run with the checker's cells on VBP.

| corner | VBP (V) | FR - VM (mV) | current (uA) | start-up, 20 fF / 1 pF (ns) | step, 20 fF / 1 pF (mV) | settling, 20 fF / 1 pF (ns) |
|---|---|---|---|---|---|---|
| ff_025C_1v80 | 0.404 | -6.7 | 211 | 8 / 180 | 757 / 35 | 32 / 54 |
| sf_025C_1v80 | 0.283 | -7.9 | 189 | 12 / 274 | 767 / 35 | 73 / 119 |
| fs_025C_1v80 | 0.561 | -4.1 | 150 | 9 / 188 | 749 / 35 | 25 / 33 |
| tt_n40C_1v80 | 0.303 | -6.3 | 181 | 10 / 215 | 762 / 35 | 55 / 69 |
| tt_100C_1v80 | 0.559 | -5.6 | 161 | 10 / 228 | 755 / 35 | 31 / 51 |

- Rows bias_vbp, bias_replica_error, bias_current, bias_startup and bias_settle hold at both corners. The least margin is the settling at ss with 2 fF, 64 ns against 200 ns.
- The replica's error of -4 to -8 mV is the amplifier's systematic offset.
- Most of the current is the replica's: one input nfet on against its load at F = VM. At schematic level the replica draws 159.7 uA at tt_025C_1v80 and 85.3 uA at ss_100C_1v60, the VM copy 9.4 and 4.5 uA and the amplifier 1.1 and 0.6 uA (`sh benches/study/study_deck.sh bias_branches 3 PROCESS TEMP VDD`, 2026-12-20, 09:19 UTC, with the deck of commit f689dbb). The replica cannot be narrower than one input nfet, so trimming it means a longer L for both its devices. That was not tried, because the replica's devices are kept equal to the cells' own so that they track. The three branches add up to 170.2 uA at tt, the extracted cell's ivdd_ua in the table.
- The 10 us ramp leaves VBP settled by its end at every corner, so its start-up figure is 0.
- The bench's own figures are compared with hand values on an RC stand-in of the cell (tests/unit/test_bias_deck.cpp): DC values to 1%, and the start-up, step and settling times of the stand-in's time constant to 5%.

Local mismatch moves the loop far more than the corners do. `signoff sim signoff/vardo12.toml bias --corner tt_025C_1v80 --samples 30` at commit 65d5655 (2026-12-20, 09:51 to 09:55 UTC) gives VBP 0.308 to 0.488 V with a sigma of 43 mV, FR - VM from -36 to +20 mV (sigma 14 mV) and a current of 147 to 214 uA. The windows of vardo12_th8m5_1's schematic at tt with VBP held by a source at the nominal 0.424 V and 43 mV either side (`vardo window` on the schematic with a stand-in bias cell, 10:00 UTC, same commit) are:

| VBP (V) | W_lo (um) | W_hi (um) | margin at 9.63 um |
|---|---|---|---|
| 0.381 | 7.645 | 9.548 | -0.9% |
| 0.424 | 8.460 | 10.563 | 9.7% |
| 0.467 | 9.436 | 11.781 | 2.0% |

One sigma of the bias cell's mismatch therefore takes up the th8m5 margin. The row bias_vbp_mm of signoff/core.toml bounds sigma(VBP) at 10 mV, a quarter of that, and stays pending (42.9 mV in `signoff run signoff/vardo12.toml -D stage=core --only spec` at commit fc54614). A replica of several input nfets against their loads in parallel and a wider amplifier pair are the remedies, and neither was tried. If sigma falls with the square root of the replica's area, 10 mV takes about 18 replicas, some 3 mA at tt, so a bias that holds under mismatch needs more than a larger copy of this one.

### Kick

In the checker, M_1 and one aggregate module often decide a word together. Their F nodes then fall at once, and the gate-drain capacitance of their loads pulls VBP down. On the next word they rise and lift it. VBP carries only the load gates of the block's ratioed cells, some 50 fF, so benches/bias.sp puts the checker's cells themselves on VBP: one vardo12_th8m5_1 (M_1) and two vardo12_agg8_1, A1 with CLK_N = !clk and A2 with CLK_N = clk. The parameter cvbp stays as the routing of VBP, which the cells' netlists leave out. The routed VBP of the core coverage block is about 41 um of met1 and met2 for seven pins (read from its DEF), a few fF, and the rows are judged at 2 fF and 20 fF, because the smaller gives the larger kick and the larger the slower loop. The 1 pF of the first bench is gone.

The inputs are ideal sources with edges of 100 ps. The eight data inputs are shared, O0 and O1 follow the word at once, and clk changes with every word, as the divider makes it in the checker. In the checker O0 and O1 lag the word, so M_1 and both aggregate modules swing together and VBP moves further than these figures, most of all as it rises. The rows miss there too.

| from tword | word | clk | F nodes |
|---|---|---|---|
| 0 | 0 to 7 ones (A0 to A6) | falls | M_1 falls, A1 falls (6 to 8 units), A2 stays at 7 units |
| 0.5 us | 7 ones to 0 | rises | M_1 and A1 rise |
| 1.0 us | 0 | falls | A1 and A2 trade 6 and 7 units and both stay high |
| 1.5 us | 0 to 7 ones | rises | M_1 falls, A2 falls (6 to 8 units), A1 stays at 7 units |

- kick_mv is the largest excursion of VBP from its DC value once the word is held, from the end of the edge on. It is printed for clk low and then for clk high. During the edge O0 and O1 fall while the data rise, and in the waveforms of a trial run at tt both aggregate F nodes jumped up for some 50 ps and VBP first moved up. No word is held then, so the figure leaves it out.
- kick_settle_ns runs from the start of the edge until VBP stays within ktol (9 mV, below).
- kick_rise_mv is the excursion after the word back to 0.
- In the checker O0 and O1 come from M_0 and M_1 a cell delay after the word, so the aggregate F nodes first fall further (up to 13 units on) before they settle. The bench does not model that lag, and the kick in the checker can be larger.
- The step of the first bench stays as the test of the loop's recovery (step_mv, settle_ns, row bias_settle). It is now the charge of a vdd step through 20 fF, put into VBP over 1 ns, because the 20 fF capacitor stayed on VBP in every run and would have taken some 30% off the kick.
- The bias cell has its own supply source, so ivdd_ua still counts the bias cell alone.

#### Tolerance

The narrowest window is the 7 against 8 units of vardo12_agg8_1. `sh benches/study/kick_window.sh PROCESS TEMP VDD VBP` runs `vardo window` on its schematic with a stand-in bias cell that holds VBP at the given value, here the bias cell's DC value (from its schematic) and 5 mV either side. The runs were made at commit 4364830 (2026-12-20, 20:51 to 20:56 UTC for ss and 20:56 to 21:04 UTC for tt), on the single-threshold schematic of vardo12_agg8_1 with its load of 16.1 um in 14 fingers, which the working tree held and which was not yet committed.

| corner | VBP (V) | W_lo (um) | W_hi (um) | margin at 16.1 um |
|---|---|---|---|---|
| tt_025C_1v80 | 0.418 | 15.000 | 16.149 | 0.3% |
| tt_025C_1v80 | 0.423 | 15.184 | 16.345 | 1.5% |
| tt_025C_1v80 | 0.428 | 15.372 | 16.544 | 2.8% |
| ss_100C_1v60 | 0.443 | 15.224 | 16.511 | 2.6% |
| ss_100C_1v60 | 0.448 | 15.481 | 16.786 | 3.8% |
| ss_100C_1v60 | 0.453 | 15.745 | 17.070 | 2.2% |

- A lower VBP makes the load stronger, so the window moves down, by 0.039 um of load per mV at tt and 0.053 um at ss.
- At tt the drawn load lies 0.245 um below W_hi. VBP may fall 6.3 mV before a word of 8 units fails to pull Y high, and it may rise 24.4 mV. At ss the load lies 0.619 um above W_lo. VBP may rise 11.7 mV before a word of 7 units pulls Y high, and it may fall 12.5 mV.
- The window spans 29 mV of VBP at tt and 24 mV at ss.
- `make centre` then moved the load to 15.96 um. There the margin is used up when VBP falls 9.8 mV at tt or rises 9.1 mV at ss, both a little beyond the 5 mV either side that was run. Rows bias_kick and bias_kick_rise therefore hold kick_mv and kick_rise_mv to 9 mV (commit ee08587). While the peak stays inside its band no held word sees VBP outside it, and the settling has no row.
- The same script on the earlier load of 16.065 um at tt (commit b62ffa2, 20:37 to 20:49 UTC) gave edges within 1 nm of these and a tolerance of 7.2 mV.

#### Results

On the extracted cells (`make signoff-core` at commit 16bbb91, 2026-12-20, 21:47 to 22:00 UTC, with the load at 15.96 um and ktol still 6 mV):

| corner | kick_mv, 2 fF / 20 fF (mV) | kick_rise_mv, 2 fF / 20 fF (mV) | kick_settle_ns, 2 fF / 20 fF (ns) |
|---|---|---|---|
| tt_025C_1v80 | 36.8 / 29.1 | 40.4 / 32.2 | 2.6 / 2.9 |
| ss_100C_1v60 | 33.6 / 26.8 | 38.2 / 30.7 | 4.1 / 4.4 |

Both rows miss at both corners, by a factor of 3 to 4.5 against 9 mV, and stay pending. The extracted kick is about 30% above the schematic's. Which of the extracted capacitances adds it was not traced. The schematic figures below came first.

The schematic figures are from `signoff sim signoff/vardo12.toml bias --schematic --corner C` at commit 863ef5b (2026-12-20, 21:06 to 21:11 UTC for tt and 21:11 to 21:15 UTC for ss), on the same schematic of vardo12_agg8_1. The extracted cells have not been run, because vardo12_agg8_1 had no layout yet. Each kick figure is the same in both clk phases, because A1 and A2 are one cell that trade roles.

tt_025C_1v80:

| figure | bound | cvbp 2 fF | cvbp 20 fF |
|---|---|---|---|
| kick_mv, clk low and clk high (mV) | at most 6 | 27.9 | 20.7 |
| kick_rise_mv (mV) | at most 11 | 26.5 | 20.1 |
| kick_settle_ns, back within 6 mV (ns) | | 1.9 | 2.1 |
| step_mv (mV) | | 682 | 498 |
| settle_ns (ns) | at most 200 | 41.4 | 39.3 |
| startup_ns, slowest ramp (ns) | at most 1000 | 61.4 | 53.8 |
| vbp_v (V) | 0.1 to 1.0 | 0.423 | 0.423 |
| replica_error_mv (mV) | -20 to 20 | -5.8 | -5.8 |
| ivdd_ua (uA) | at most 300 | 170 | 170 |

ss_100C_1v60:

| figure | bound | cvbp 2 fF | cvbp 20 fF |
|---|---|---|---|
| kick_mv, clk low and clk high (mV) | at most 6 | 29.7 | 22.4 |
| kick_rise_mv (mV) | at most 11 | 34.6 | 26.5 |
| kick_settle_ns, back within 6 mV (ns) | | 3.3 | 3.6 |
| step_mv (mV) | | 637 | 452 |
| settle_ns (ns) | at most 200 | 67.2 | 63.7 |
| startup_ns, slowest ramp (ns) | at most 1000 | 89.0 | 74.0 |
| vbp_v (V) | 0.1 to 1.0 | 0.448 | 0.448 |
| replica_error_mv (mV) | -20 to 20 | -5.0 | -5.0 |
| ivdd_ua (uA) | at most 300 | 90 | 90 |

- Rows bias_kick and bias_kick_rise fail at both corners, by a factor of 1.8 to 5.
- The loop is quick on some 50 fF and brings VBP back within 6 mV in 1.9 to 3.6 ns. The kick is short, but it comes exactly while the aggregate cell decides.
- In the same runs, 30 mismatch samples at the deck's default cvbp of 10 fF give kick_mv from 21.7 to 27.7 mV at tt and from 21.7 to 29.2 mV at ss, a sigma of about 1.5 mV.
- The other rows of the bias cell hold with the cells on VBP, and bias_vbp_mm still fails (sigma of VBP 35 mV on the schematic at both corners).

#### Check by charge sharing

At tt with 2 fF, the bench's DC states give the swings of F: M_1 from 1.800 to 0.358 V, A1 from 1.151 to 0.679 V, and A2 none. The kit's pshort_model cards for L = 0.15 um give cgdo = 0.0525 fF/um and cf = 0.0120 fF/um, 0.0645 fF/um of gate-drain overlap and fringe, so the charge is 0.0645 x (9.63 x 1.442 + 16.1 x 0.473) = 1.39 fC. The cards' toxe of 4.23 nm gives Cox = 8.16 fF/um², and with Leff = 0.156 um (dlc = -3 nm) a load in saturation holds 2/3 Cox W Leff plus the overlap on both sides, 0.98 fF per um of W. VBP carries 44.0 um of load (9.63, 2 x 16.1 and the replica's 2.14), 43.0 fF, plus 0.3 fF of amplifier drains and 2 fF of cvbp, 45.3 fF in all. The hand value is 1.39 fC / 45.3 fF = 30.6 mV, against 27.9 mV simulated. At 20 fF it is 21.9 mV against 20.7 mV.

The sum agrees better than its parts. `sh benches/study/study_deck.sh kick_charge 4 tt 25 1.8` (commit 24b713f, 2026-12-20, 21:07 UTC) holds each load's gate at VBP and moves its drain through the same swing. M_1's load takes 1.39 fC against 0.90 fC of overlap, because its channel leaves the linear region, and A1's takes 0.05 fC against 0.49 fC, because its saturated channel gives back nearly all of its overlap charge. The two add up to 1.45 fC, within 5% of the overlap estimate.

#### Capacitor on VBP

The kick is charge sharing, so it falls as one over VBP's capacitance. `sh benches/study/kick_cap.sh PROCESS TEMP VDD CVBP` runs the bench on the same schematics with a larger cvbp (commit 4364830, 2026-12-20, 20:56 to 21:03 UTC). The first line is from the sign-off runs above.

| cvbp (fF) | tt kick_mv | tt kick_rise_mv | ss kick_mv | ss kick_rise_mv |
|---|---|---|---|---|
| 2 | 27.9 | 26.5 | 29.7 | 34.6 |
| 222 | 5.32 | 5.37 | 5.95 | 7.34 |
| 252 | 4.80 | 4.84 | 5.37 | 6.63 |

- 220 fF more than the 2 fF of routing meets both rows at both corners, with ss's kick_mv at 5.95 mV against 6 mV, so we would size it at 250 fF. For the kick a capacitor to VPWR acts like this one to ground, because the bench's VPWR is ideal. Start-up and the step would differ, and they are to be run again once the capacitor is in the bias cell's netlist.
- As a pfet MOS capacitor (gate on VBP, source, drain and well on VPWR), 250 fF at the cards' Cox is 30.6 um² of gate. `sh benches/study/study_deck.sh kick_moscap 2 PROCESS TEMP VDD` (commit 8b61c4f, 2026-12-20, 21:17 UTC) gives a pfet of 1.835/2 um in this bias 7.2 fF/um² at tt and 6.6 fF/um² at ss (89% and 81% of Cox), so ss needs about 38 um². With the row's tallest p diffusion of 1.835 um that is 20.6 um of gate length. As 21 fingers of 1 um with a contact between each two (0.28 um) it is about 27.4 um wide, 60 sites, four times the bias cell. Longer fingers save contacts (12 fingers of 1.72 um take about 54 sites), but by an estimate of some 40 kohm a square for the channel, not simulated, such a finger charges in about the time of the kick's edge.
- The n row could carry part of it as an nfet with its gate on VPWR and its channel on VBP, which should be inverted at both corners. It has not been sized.
- Nothing is drawn, and the rows stay as derived.

### Schematic trial

benches/study/bias_trial.sp was the schematic-level trial before the cell, with the same circuit and two copies of agg8's narrowest decision on VBP (eight inputs against 7 and against 8 unit loads of 2.0 um, 200 fF on VBP). It was run by `sh benches/study/bias_trial.sh PROCESS TEMP VDD` at commit c7b8d27 with the trial files of the next commit (2026-12-20, 05:06 UTC). That script is now `sh benches/study/study_deck.sh bias_trial 4 PROCESS TEMP VDD`. One unit load of 2.0 um decided the narrowest word correctly at nine corners (tt, ss, ff, sf, fs at their usual temperatures and supplies, tt at -40 and 100 C, ss at -40 C and 1.60 V, ff at -40 C and 1.95 V), with VBP from 0.20 to 0.55 V.

## Static current

A ratioed cell draws its load current for as long as F is held low, so its static current is set by its deciding states and not by leakage. benches/static_current.sp powers each ratioed cell from its own supply, with vardo12_bias_1 on a further supply driving VBP, and runs a DC operating point at every deciding word in one ngspice process:

- vardo12_th8m2_1, the 36 words of 1 and 2 ones
- vardo12_th8m5_1, the 126 words of 4 and 5 ones
- vardo12_agg8_1, the 594 words whose weighted sum A0+...+A7 + 3 O0 + 3 O1 + CLK_N is 7 or 8

Rows th8m2_static, th8m5_static and agg8_static of signoff/core.toml bound the largest current at 360, 900 and 1440 uA. In a word of m units on, F lies below the reading inverter's threshold while the load is inside its window, so each unit nfet carries at most its current with its drain at that threshold (162.6 uA for th8m2's inverter and 159.7 uA for the bias cell's VM at tt). A bound is m times 163 uA plus 10% for the reading inverter and the extracted wiring. VBP within 50 mV of a rail leaves out the figures of the cells on VBP, so that their rows fail, because a bias stuck high would turn the loads off and read as a low current.

The figures below are from `signoff sim signoff/vardo12.toml static_current --corner C` on the extracted cells at commit 352f8d1 (2026-12-20, 21:45 to 21:47 UTC), with vardo12_agg8_1 in its single-threshold form and its load at 15.96 um. Every row is met at both corners.

tt_025C_1v80 (VBP 0.424 V)

| cell | words | largest (uA) | least (uA) | mean (uA) | bound (uA) |
|---|---|---|---|---|---|
| vardo12_th8m2_1 | 36 | 239.2 | 172.0 | 224.3 | 360 |
| vardo12_th8m5_1 | 126 | 761.4 | 668.3 | 709.7 | 900 |
| vardo12_agg8_1 | 594 | 1243.5 | 1152.2 | 1197.8 | 1440 |

ss_100C_1v60 (VBP 0.451 V)

| cell | words | largest (uA) | least (uA) | mean (uA) | bound (uA) |
|---|---|---|---|---|---|
| vardo12_th8m2_1 | 36 | 157.7 | 94.2 | 143.6 | 360 |
| vardo12_th8m5_1 | 126 | 404.8 | 357.4 | 378.5 | 900 |
| vardo12_agg8_1 | 594 | 663.5 | 616.1 | 639.8 | 1440 |

- The largest is the deepest deciding state (2, 5 and 8 units on). agg8's words divide 297 and 297 between 7 and 8 units, so its mean lies midway.
- The extracted netlists carry capacitance and no resistance, so the DC figures are those of the devices, and th8m2's equal its schematic's. The largest of th8m5 and agg8 lie within 1% of their schematics' (768.4 and 1249.9 uA at tt, 403.6 and 657.9 uA at ss, with `--schematic` at the same commit), lower at tt and higher at ss. The extracted bias cell holds VBP 1.4 mV higher at tt and 3.6 mV higher at ss, and the loads are folded into fingers. Which of the two moves the current was not traced.
- vardo12_bias_1 drew 170.2 uA at tt and 90.5 uA at ss in the same runs, which row bias_current bounds.
- Check against a second simulation: the single-threshold pre-study's stand-in (vardo12_th8m5_1's schematic with m = 8 and 16.05 um on VBP, in its own deck) drew 1.156 mA with seven inputs on and 1.254 mA with eight at tt. agg8 draws 1152.2 and 1243.5 uA with 7 and 8 units, 0.3% and 0.8% less, and its load is 0.6% narrower than the stand-in's.
- Check against a hand value: 8 units at the bias replica's 159.7 uA give 1277.6 uA, an upper value because F lies below VM with 8 units on. agg8's 1243.5 uA is 2.7% below it, and th8m5's 761.4 uA is 4.6% below 5 x 159.7 uA.
- tests/unit/test_static_current.cpp runs the deck on stand-in cells whose current rises with the input's index in one file and falls in the other. It checks the count, largest, least, mean and word of the largest against its own enumeration of the deciding words, VBP at 49 and 51 mV from each rail, and a missing and a truncated cell file.

### Checker core

benches/study/static_core.sp holds the checker core as the block wires it: M_0 (vardo12_th8m2_1), M_1 (vardo12_th8m5_1), A1 with CLK_N = !clk, A2 with CLK_N = clk, and vardo12_bias_1, each on its own supply, with O0 and O1 from the outputs of M_0 and M_1. It runs the 86 code words in both clk phases, 172 operating points. `sh benches/study/static_core.sh FORM PROCESS TEMP VDD` puts in the aggregate cell in one of three forms, all at schematic level:

- single, the single-threshold cell
- paper, the paper's form with its four static loads (benches/study/agg8_paper)
- switched, the switched loads on VBP with their own bias cell (benches/study/agg8_switched), whose current is then counted in the core

The core's figure is the sum of every supply. M_0 drew 243.6 uA on average at tt and 163.9 uA at ss, M_1 640.6 and 340.2 uA, and each bias cell 170.2 and 90.4 uA, in every form. The runs were at tt 25 C 1.80 V and ss 100 C 1.60 V with commit 16bbb91 (2026-12-20, 21:48 to 21:52 UTC), with the single-threshold load at 15.96 um.

tt_025C_1v80

| aggregate cell | core mean (uA) | core largest (uA) | A1 + A2 mean (uA) | A1 + A2 at weight 1 / 4 / 7 (uA) | states with a module off its rail |
|---|---|---|---|---|---|
| single-threshold | 3459 | 3664 | 2404 | 2404 / 2404 / 2404 | 0 |
| paper, static loads | 2277 | 3361 | 1223 | 311 / 1226 / 2101 | 156 of 172 |
| switched loads on VBP | 2529 | 3685 | 1304 | 335 / 1306 / 2256 | 0 |

ss_100C_1v60

| aggregate cell | core mean (uA) | core largest (uA) | A1 + A2 mean (uA) | A1 + A2 at weight 1 / 4 / 7 (uA) | states with a module off its rail |
|---|---|---|---|---|---|
| single-threshold | 1866 | 1970 | 1271 | 1271 / 1271 / 1271 | 0 |
| paper, static loads | 1313 | 1948 | 718 | 184 / 719 / 1250 | 172 of 172 |
| switched loads on VBP | 1380 | 1988 | 695 | 180 / 696 / 1199 | 0 |

- Every code word puts 7 units on in one module and 8 in the other, so the single-threshold pair draws the same current in every state. At tt that is 2404 uA, the least and largest of agg8's schematic in the bench above added (1154.5 and 1249.9 uA), against about 2.3 mA in design review R24.
- Against the paper's form the pair draws 2.0 times as much on average at tt, 7.7 times on weight-1 words, 2.0 times on weight-4 words and 1.14 times on weight-7 words (1.8, 6.9, 1.8 and 1.02 at ss). The whole core draws 1.52 times as much at tt and 1.42 times at ss.
- The core's largest is at the words of 7 ones in every form. Its figure less the modules' weight-7 figure and the bias cells leaves 1089 uA for M_0 and M_1 at tt in each form. There the paper's loads are all on, so the core's largest differs by less than 10% between forms.
- The clk phases give equal means, because A1 and A2 are equal cells that swap roles.
- The paper's form with static loads has no common window (section vardo12_agg8_1), and a module's Y lies off its rail in 156 of 172 states at tt and in all of them at ss. Its currents are those of the drawn loads and stand only as the baseline. O0 and O1 were on their rails in every state of every form.

## The planted load fault

tests/faults/load_outside_window.patch sets the load of vardo12_th8m2_1 to 1.05 um, below the tt window and inside the ss window. The [[fault]] entry of signoff/core.toml redraws the cell from the patched schematic (`make redraw-vardo12_th8m2_1`) and expects spec:th8m2_window to fail. `signoff run signoff/vardo12.toml -D stage=core --only faults` at commit e683c83 (2026-12-20, 03:48 UTC, 206 s) passed the clean copy and caught the patched one: margin_pct -5.1% at tt_025C_1v80 and 17.3% at ss_100C_1v60, so exactly one corner fails.
