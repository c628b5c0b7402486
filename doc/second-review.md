# Second review of the plan (issue 6): runs on vardo12_th8m2_1

Each case below names its run. Every run used the netlist of the drawn vardo12_th8m2_1 that
`signoff extract` writes (C-only, Magic), with the kit's combined models, through `signoff sim`.

- Date: 2026-12-19, 20:55 to 21:05 UTC.
- Commit: 22cf8b6 (layout built by `make all` from it; build/mag/vardo12_th8m2_1.mag md5 15a3feb5).
- Configuration: signoff/study.toml (benches th8m2_deep_rise and th8m2_arcs, no limits; CI does
  not run it) and signoff/core.toml (bench th8m2_mismatch and its row th8m2_decision_mm; CI runs it).
- Decks: benches/study/th8m2_deep_rise.sp, benches/study/th8m2_arcs.sp, benches/th8m2_mismatch.sp.
  Scripts: benches/study/crossings.py and benches/study/mismatch_stats.py, each with its tests
  (benches/study/test_*.py, run by ctest).
- Delays move with the layout: the first layout of the day (commit 68fee61) gave a single-input
  rise of 338 ps at tt_025C_1v80, this one 330 ps. The DC figures move less: the extraction is
  C-only, but the order of devices in the netlist, which deals the mismatch draws, changes.

## Case 2: Liberty delays and the several-input rise

Commands:

    signoff sim -j 3 --out build/signoff/study-deep signoff/study.toml th8m2_deep_rise
    signoff sim -j 3 --out build/signoff/study-arcs signoff/study.toml th8m2_arcs

Set-up:
- Y carries 5 fF and nothing else.
- Inputs are ideal straight ramps, 83.3 ps from 0 to 100% (50 ps from 20 to 80%).
- Delay: from the switching input's 50% to Y's 50%.
- Deep transitions: A1 to A6 switch together, A0 stays high, A7 stays low.
- th8m2_arcs times all 56 single-input arcs: each pin against each side input held high.

| figure | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|
| V(F) at rest, 2 ones (A0, A1) | 333 mV | 456 mV |
| V(F) at rest, 7 ones (A0 to A6) | 83 mV | 99 mV |
| single rise: A1 high, A0 falls (2 -> 1) | 329.8 ps | 364.0 ps |
| single-input rise arcs, least to largest over 56 | 326.5 to 329.8 ps | 360.0 to 364.0 ps |
| deep rise: A1 to A6 fall (7 -> 1) | 356.0 ps | 406.3 ps |
| deep rise / largest single-input rise arc | 1.079 | 1.116 |
| single fall: A1 high, A0 rises (1 -> 2) | 235.5 ps | 531.2 ps |
| single-input fall arcs, least to largest over 56 | 234.0 to 235.5 ps | 529.2 to 531.2 ps |
| deep fall: A1 to A6 rise (1 -> 7) | 163.1 ps | 269.2 ps |

Second measurement: crossings.py reads the wrdata waveform and finds the 50% crossings by linear
interpolation, after checking that Y is within 10% of the rail it leaves. For all four delays at
both corners its difference from the deck's meas prints as 0 ps (bound: 1 ps or 1%); a
disagreement makes it exit 1, which fails the run.

Reading: the case holds for the design as built. The 7 -> 1 rise is 7.9% later than the slowest
single-input rise arc at tt_025C_1v80 and 11.6% later at ss_100C_1v60. Before it, F rests at 83
to 99 mV; before a single-input rise, at 333 to 456 mV. The falls are not at risk: the deep fall
is faster. A Liberty arc switches one input, and signoff's arcs check holds each table within 5%
of the single-input simulation, so the table can neither hold nor be padded for this rise. The
rule goes to the characteriser and to block timing (row plan:study:char in signoff/pending).

## Case 1: mismatch and the window margin

Commands (samples 1 to 100, seeds 1 to 100: signoff writes `.option seed=K` for sample K):

    signoff sim -j 3 --out build/signoff/study-mm-tt signoff/study.toml th8m2_mismatch --corner tt_025C_1v80 --samples 100
    signoff sim -j 3 --out build/signoff/study-mm-ss signoff/study.toml th8m2_mismatch --corner ss_100C_1v60 --samples 100
    signoff sim -j 2 --out build/signoff/study-mm-nom signoff/study.toml th8m2_mismatch --samples 0
    python3 benches/study/mismatch_stats.py build/signoff/study-mm-tt/spec/th8m2_mismatch   (and -ss)

Set-up:
- Each sample takes a DC operating point at every deciding word: the 8 one-hot words (Y at least
  0.9 VDD) and the 28 two-hot words (Y at most 0.1 VDD).
- vth_f: the V(F) at which Y crosses VDD/2 while the eight inputs are swept together.
- margin1 = least V(F) over the one-hot words - vth_f; margin2 = vth_f - largest V(F) over the
  two-hot words.

| figure, mV | tt nominal | tt mean | tt sigma | ss nominal | ss mean | ss sigma |
|---|---|---|---|---|---|---|
| V(F), A0 alone | 1104.6 | 1118.3 | 75.3 | 1180.2 | 1190.0 | 48.4 |
| V(F), A0 and A1 | 333.2 | 338.5 | 20.8 | 456.4 | 479.6 | 65.2 |
| least V(F), one-hot | 1104.6 | 949.5 | 83.2 | 1180.2 | 1083.3 | 51.3 |
| largest V(F), two-hot | 333.2 | 370.4 | 20.7 | 456.4 | 594.6 | 79.1 |
| vth_f | 830.6 | 829.9 | 37.8 | 793.8 | 792.0 | 36.2 |
| margin1 | 274.0 | 119.6 | 85.2 | 386.4 | 291.3 | 57.1 |
| margin2 | 497.4 | 459.5 | 39.4 | 337.4 | 197.4 | 80.0 |

Decision fails, N = 100 at each corner:
- tt_025C_1v80: 11 of 100 samples, one word each, all one-hot words with Y low (seeds 6, 9, 18,
  30, 37, 41, 43, 44, 82, 87, 90). The least margin1 is -114.7 mV.
- ss_100C_1v60: 1 of 100 samples (seed 49), a two-hot word with Y high. The least margin2 is
  -24.2 mV.
- Nominal: no word fails at either corner.

Reading: the case holds for the design as built, and goes further than the issue says. The seed
load gives nominal F margins of 274 mV or more, yet under local mismatch the weaker side keeps
120 mV mean against 85 mV sigma at tt_025C_1v80, and 197 mV against 80 mV at ss_100C_1v60: about
one sample in ten already misjudges a word. A loop that ships a ratioed cell on its nominal
window margin, 0% or more, ships cells that misjudge under mismatch.

## What stands in the project

- signoff/core.toml holds the case as the project's own row th8m2_decision_mm: bench
  th8m2_mismatch, figure fails, max 0, 100 samples, at both corners. It fails today and is
  pending (vardo12-core:spec:th8m2_decision_mm); sizing the cell for mismatch belongs to the
  window study (issue 3) and the bias (issue 4).
- Rules for the parts not built, written into their pending rows:
  - `vardo size` keeps a candidate only if every deciding word holds in each of 100 mismatch
    samples at both corners, never on a nominal margin alone (plan:study:sizing).
  - `vardo char` also times each ratioed cell's rise from its deepest code-word state and carries
    the ratio to the slowest single-input arc into block timing; the function bench puts every
    7 -> 1 and 4 -> 1 step at the signed clock period (plan:study:char).
  - Where the bias is adopted, the fault study holds the extracted vardo12_bias_1 and its VBP net
    in the fault core, with their stuck-on, stuck-open and bridge faults (plan:study:faults).
