# Second review of the plan (issue 6): runs on vardo12_th8m2_1

Each case below names its run. Every run used the netlist of the drawn vardo12_th8m2_1 that
`signoff extract` writes (C-only, Magic), and the kit's combined models, through
`signoff sim` with signoff/study.toml. CI does not run that file. Its benches hold no limit.

- Date: 2026-12-19, 20:24 to 20:31 UTC.
- Commit: 68fee61, with the working tree's uncommitted generator changes (src/smt/model.cpp,
  src/geom/layout.cpp and others). build/mag/vardo12_th8m2_1.mag md5 9acee05f; its netlist body
  (past the title line) md5 9e65b74a, the same in every run folder.
- Decks: benches/study/th8m2_deep_rise.sp, th8m2_arcs.sp, th8m2_mismatch.sp. Scripts:
  benches/study/crossings.py (its tests are in test_crossings.py) and mismatch_stats.py (its tests
  are in test_mismatch_stats.py).
- Layout changes move the delays. The earlier layout of the same day gave a single-input rise of
  338 ps at tt_025C_1v80. DC figures do not move, because the extraction is C-only.

## Case 2: Liberty delays and the several-input rise

Commands:

    signoff sim -j 2 --out build/signoff/study-deep signoff/study.toml th8m2_deep_rise
    signoff sim -j 2 --out build/signoff/study-arcs signoff/study.toml th8m2_arcs

Set-up:
- Y carries 5 fF and nothing else.
- Inputs are ideal straight ramps, 83.3 ps from 0 to 100% (50 ps from 20 to 80%).
- Delay is measured from the switching input's 50% to Y's 50%.
- In the deep transitions, A1 to A6 switch together, A0 stays high and A7 stays low.
- th8m2_arcs times all 56 single-input arcs: each pin against each side input held high.

| figure | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|
| V(F) at rest, 2 ones (A0, A1) | 333 mV | 456 mV |
| V(F) at rest, 7 ones (A0 to A6) | 83 mV | 99 mV |
| single rise: A1 high, A0 falls (2 -> 1) | 300.4 ps | 328.2 ps |
| single-input rise arcs, least to largest over 56 | 300.4 to 301.5 ps | 328.2 to 330.0 ps |
| deep rise: A1 to A6 fall (7 -> 1) | 330.5 ps | 375.9 ps |
| deep rise / single rise (A0) | 1.100 | 1.145 |
| deep rise / largest single-input rise arc | 1.096 | 1.139 |
| single fall: A1 high, A0 rises (1 -> 2) | 207.2 ps | 466.4 ps |
| single-input fall arcs, least to largest over 56 | 207.2 to 207.7 ps | 466.4 to 467.0 ps |
| deep fall: A1 to A6 rise (1 -> 7) | 143.4 ps | 237.0 ps |

Second measurement: crossings.py reads the wrdata waveform and finds the 50% crossings of
SIGNOFF_VDD by linear interpolation. Before each edge, it checks that Y is within 10% of the
rail it leaves. For all four delays, at both corners, it agrees with the deck's meas to better
than 0.0001 ps; the bound is 1 ps or 1%. If the two disagree, crossings.py exits 1, and signoff
reports the run as failed.

Reading: the case holds for the design as built. The 7 -> 1 rise is 9.6% later than the slowest
single-input rise arc at tt_025C_1v80, and 13.9% later at ss_100C_1v60. Before that rise, F
rests at 83 to 99 mV; before any single-input rise arc, it rests at 333 to 456 mV. The falls are
not at risk: the deep fall is faster than the single-input fall. A Liberty arc switches one
input, so no table can hold this rise. signoff's arcs check keeps each table within 5% of the
single-input simulation, so the table cannot be padded either. The rule therefore goes to the
characteriser and to block timing (pending rows below).

## Case 1: mismatch and the window margin

Commands (samples 1 to 100, seeds 1 to 100: signoff writes `.option seed=K` for sample K):

    signoff sim -j 2 --out build/signoff/study-mm-tt signoff/study.toml th8m2_mismatch --corner tt_025C_1v80 --samples 100
    signoff sim -j 2 --out build/signoff/study-mm-ss signoff/study.toml th8m2_mismatch --corner ss_100C_1v60 --samples 100
    signoff sim -j 2 --out build/signoff/study-mm-nom signoff/study.toml th8m2_mismatch
    python3 benches/study/mismatch_stats.py build/signoff/study-mm-tt/spec/th8m2_mismatch   (and -ss)

Set-up:
- Each sample takes a DC operating point at every deciding word:
  - the 8 one-hot words, where Y must be at least 0.9 VDD;
  - the 28 two-hot words, where Y must be at most 0.1 VDD.
- vth_f is the V(F) at which Y crosses VDD/2 while the eight inputs are swept together.
- margin1 = (least V(F) over the one-hot words) - vth_f.
- margin2 = vth_f - (largest V(F) over the two-hot words).
- "nominal" is the run without mismatch.

| figure, mV | tt nominal | tt mean | tt sigma | ss nominal | ss mean | ss sigma |
|---|---|---|---|---|---|---|
| V(F), A0 alone | 1104.6 | 1065.7 | 90.7 | 1180.2 | 1157.0 | 56.5 |
| Y, A0 alone | 1800.0 | 1746.0 | 307.3 | 1600.0 | 1600.0 | 0.0 |
| V(F), A0 and A1 | 333.2 | 328.7 | 21.6 | 456.4 | 451.5 | 62.3 |
| Y, A0 and A1 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| least V(F), one-hot | 1104.6 | 939.5 | 74.8 | 1180.2 | 1077.6 | 46.0 |
| largest V(F), two-hot | 333.2 | 370.3 | 22.6 | 456.4 | 594.6 | 84.0 |
| vth_f | 830.6 | 829.4 | 37.7 | 793.8 | 791.6 | 36.3 |
| margin1 | 274.0 | 110.1 | 87.2 | 386.4 | 286.1 | 61.7 |
| margin2 | 497.4 | 459.0 | 42.4 | 337.4 | 196.9 | 88.4 |

Decision fails, N = 100 at each corner:
- tt_025C_1v80: 13 of 100 samples fail, with 14 words in all. Every fail is a one-hot word with Y
  low. The seeds are 28, 30, 37, 40, 41, 48 (2 words), 66, 69, 76, 87, 90, 96 and 99. The least
  margin1 is -98 mV.
- ss_100C_1v60: 2 of 100 samples fail, with 5 words in all. Every fail is a two-hot word with Y
  high. The seeds are 15 (4 words) and 88 (1 word). The least margin2 is -122 mV.
- Nominal: no word fails at either corner.
- A seed deals its draws to the devices in the netlist's order. The earlier layout ordered its
  devices differently, and gave 6 of 100 at tt_025C_1v80. Read each count as a sample of a fail
  rate near 10% at tt_025C_1v80, not as a fixed figure.

Reading: the case holds for the design as built, and it goes further than the issue says.
- The seed load sizes the cell, and its nominal F margins are 274 mV or more.
- Under local mismatch, the weaker side keeps 110 mV mean against 87 mV sigma at tt_025C_1v80,
  and 197 mV against 88 mV at ss_100C_1v60.
- Some decisions already fail: 13% of samples at tt_025C_1v80 and 2% at ss_100C_1v60.
- A loop that ships any cell on its nominal window margin, 0% included, ships cells that
  mis-decide under mismatch.
- The window bench (issue 3) and the loop are not built. The rule and the rows below stand for
  them.

## Rules for the parts not built

- `vardo size` (architecture section 8) keeps a candidate only if the window bench, run with
  mismatch samples (fixed seeds, N = 100) at tt_025C_1v80 and ss_100C_1v60, gives
  margin_pct >= 0 in every sample. A nominal margin alone never ships a ratioed cell.
- `vardo char` (architecture section 7) also times each ratioed cell's Y rise from its deepest
  code-word state: for vardo12_th8m2_1, 7 ones -> 1 one. It prints the ratio of that rise to the
  slowest single-input rise arc, per corner. The block's timing applies that ratio as a
  cell-delay derate on the rise arcs of the ratioed cells. The function bench (section 9) orders
  its words so that every 7 -> 1 and 4 -> 1 step occurs at the clock period that timing signs.

## Proposed rows (not written into signoff/)

- `vardo12:spec:th8m2_decision_mm`: a [[bench]] th8m2_mismatch with a [[spec]] row (figure
  th8m2_mismatch.fails, max = 0, samples = 100). At the seed sizing, 13 of 100 samples at
  tt_025C_1v80 and 2 of 100 at ss_100C_1v60 mis-decide a one-hot or two-hot word. The row waits
  for the window study (issue 3) to size the cell for mismatch.
- `vardo12:spec:th8m2_window_mm`: a [[spec]] row (figure window_th8m2.margin_pct, min = 0,
  samples = 100). The window bench is not built (vardo window).
- `vardo12:spec:th8m2_deep_rise`: a [[bench]] th8m2_deep_rise with a [[spec]] row (figure
  th8m2_deep_rise.rise_ratio, max = the rise derate of the block's timing). There is no Liberty
  and no derate yet (vardo char is not built). The study measured 1.096 at tt_025C_1v80 and 1.139
  at ss_100C_1v60 against the slowest single-input arc.
- `plan:study:char_deep_rise`: vardo char is not built. Per ratioed cell, the deep-state rise is
  to be timed beside the arcs and carried into block timing as a derate (rule above).
- `plan:study:sizing_mismatch`: vardo size is not built. It is to keep a candidate only on the
  window margin of every mismatch sample (rule above).
