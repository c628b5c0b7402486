# Threshold windows

The threshold cells are ratioed. The pfet load (gate on VGND) holds node F up against the input nfets that are on, and the two n-dominant inverters read F. With m-1 inputs high Y must stay high, and with m inputs high it must fall. The load's W therefore has a window ("Efficient Highly Testable Borden Code Checkers", section II.A, relation (1)), and the window moves with the corner. We measure it on the extracted layout and draw the load in the middle of the common window of tt_025C_1v80 and ss_100C_1v60. These are the static loads of the paper, the baseline for the corner-tracking bias of the next step.

## Method

`vardo window CELL` runs at one corner on the netlist that signoff extracted. The schematic line `* vardo threshold m=M load=DEVICE` names the threshold and the load.

- Every deciding word is judged: each word of m-1 ones must put Y within 10% of VPWR, and each word of m ones within 10% of VGND. That is 8 and 28 words for m = 2, and 70 and 56 for m = 5. The issue text gives 28 and 70 for m = 2, which are the counts of 2 and 4 ones; the tool uses m-1 and m ones as the plan states.
- Every finger of the load is scaled by one factor. The netlist is rewritten with w={W*wscale}, and the factor is set with alterparam and reset, because the kit's device subcircuit derives its model bin, delvto and nrd from w. A plain alter of the inner device would keep the bin and those terms of the drawn W.
- One ngspice process a cell and corner, one thread. A geometric scan of 24 points from 0.5 to 2.5 times the drawn W checks that each word passes on one side of one W only and brackets both edges. A bisection over the whole sweep then finds each edge to 1 nm, and it must land inside the scan's bracket. A word that passes at the sweep's start or end (an edge outside the sweep), a word that alternates, an ngspice error, a missing line or a sweep start below the kit's least W fails the run.
- W_lo is the least W at which every m-1 word holds Y high, and W_hi the greatest W at which every m word pulls Y low. margin_pct = 100 x min(W - W_lo, W_hi - W) / W, with W the drawn load, as the locked file defines it.

The benches window_th8m2 and window_th8m5 of signoff/core.toml call the tool under `signoff run`, so the rows th8m2_window and th8m5_window are judged at both corners on every landing. CI only measures. `make centre` writes the load's W into the schematic at design time (R11).

### Checks of the figures

- Relation (1) with Q1 and Q2 from the kit's BSIM4 cards (nfet_01v8 0.42/0.15 in nshort_model.48: binned vth0 0.4095 V and u0 0.0321 m²/Vs at 25 C, KPn 267 uA/V²; pfet_01v8 1.3/0.15 in pshort_model.32: vth0 -1.047 V, KPp 22.4 uA/V²) puts both th8m2 edges at tt about 13 times wider than ngspice (14.35 and 28.59 um against 1.105 and 2.180 um). The square law misses twice here. The on nfet is velocity-saturated at V(F) of 0.83 V (162.6 uA against 608 uA), and the load carries 3.5 times the square-law current, because its effective threshold is near 0.65 V and not the card's vth0.
- In the ratio of the edges, KPn/KPp and (Vdd + Vtp)² cancel. With VOH = 0.8335 V and VOL = 0.8278 V (V(F) at which the reading inverters put Y at 90% and 10% of 1.8 V), relation (1) gives W_hi/W_lo = 1.992 for m = 2, and the tool measures 1.97. The unit test holds the ratio within 10%, which catches swapped edges or a factor of 2 on either edge.
- The absolute edges are compared with a second simulation, a plain 5 nm scan of the load with its own deck (tests/unit/test_window.cpp). The two agree within 5 nm at tt.

## vardo12_th8m2_1

`make centre` at commit 7de2a91 plus the working tree of this change (2026-12-20, 03:23 to 03:34 UTC) measured the extracted cell with its seed load of 1.325 um and wrote 1.405 um, the middle of the common window 1.104 to 1.710 um. The cell was then redrawn, still 12 sites and proved least. The figures below are from `signoff sim signoff/study.toml window_th8m2 --corner C` on the redrawn cell, run at 03:38 UTC.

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
