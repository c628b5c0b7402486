import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
CASES = Path("tests/cases/flow")
RUNS = Path("build/test/flow")
PDK_ROOT = os.environ.get("PDK_ROOT", "")
TECH_LEF = f"{PDK_ROOT}/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
LAYER_MAP = f"{PDK_ROOT}/sky130A/libs.tech/klayout/tech/sky130A.map"
# The tests place an abstract of their own beside the library's tap, so that their site counts
# do not move when a library cell is redrawn.
CELL_LEFS = ["views/lef/vardo12_tap_1.lef", str(CASES / "flowtest_wide_1.lef")]

results = []


def record(name, passed, detail=""):
    results.append((name, passed))
    print(f"{'pass' if passed else 'FAIL'}  {name}" + ("" if passed else f"\n      {detail}"))


def run(command, env=None):
    done = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def last_lines(text, count=5):
    return " | ".join(text.strip().splitlines()[-count:])


# PNR.TCL
def pnr(block, netlist, sites, rows, **extra):
    out = RUNS / f"pnr{len(results)}"
    env = {key: value for key, value in os.environ.items()
           if key not in ("BLOCK", "NETLIST", "SITES", "ROWS", "OUT", "CELL_LEFS", "STOP_AFTER")}
    env.update(BLOCK=block, NETLIST=str(netlist), SITES=str(sites), ROWS=str(rows),
               OUT=str(out), CELL_LEFS=" ".join(CELL_LEFS), STOP_AFTER="place")
    for key, value in extra.items():
        if value is None:
            env.pop(key, None)
        else:
            env[key] = value
    return run(["openroad", "-no_splash", "-no_init", "-exit", "flow/pnr.tcl"], env) + (out,)


def expect_failure(name, says, result, says_not=None):
    code, output = result[:2]
    if code == 0:
        record(name, False, "exit code 0")
    elif says not in output:
        record(name, False, f"no '{says}' in: {last_lines(output)}")
    elif says_not is not None and says_not in output:
        record(name, False, f"'{says_not}' in: {last_lines(output)}")
    else:
        record(name, True)


def pnr_cases():
    expect_failure("pnr: a cell without LEF is named",
                   "cell vardo12_th8m9_1 (instance second) has no LEF among",
                   pnr("missing_cell", CASES / "missing_cell.v", 30, 2))

    # Two cells take 22 sites and a row of N sites gets 2 taps at its ends.
    expect_failure("pnr: one site short of cells and taps",
                   "cannot be placed: its cells take 22 sites and its taps 2, but 1 rows of 23 sites hold 23",
                   pnr("two_cells", CASES / "two_cells.v", 23, 1))
    code, output, placed = pnr("two_cells", CASES / "two_cells.v", 24, 1)
    report = (ROOT / placed / "block.txt").read_text() if (ROOT / placed / "block.txt").is_file() else ""
    record("pnr: cells and taps fill the row exactly and are placed",
           code == 0 and (ROOT / placed / "placed.def").is_file() and "\ncells 2\n" in report,
           f"exit code {code}: {last_lines(output)}")

    code, output, routed = pnr("two_cells", CASES / "two_cells.v", 30, 1, STOP_AFTER=None)
    written = all((ROOT / routed / name).is_file() for name in ("final.odb", "final.def", "routing.txt", "steps.txt"))
    record("pnr: a small block is routed to the end with no violation",
           code == 0 and written and "routed with no violation" in output,
           f"exit code {code}: {last_lines(output)}")

    # A tap at site 32 leaves 31 and 6 free sites: room for two cells of 11, not three.
    expect_failure("pnr: enough sites in all, too few in one piece",
                   "cannot be placed: detailed placement left 1 instances without a legal site",
                   pnr("three_cells", CASES / "three_cells.v", 40, 1))

    expect_failure("pnr: garbled netlist", "pnr: garbled: read failed",
                   pnr("garbled", CASES / "garbled.v", 30, 2))
    expect_failure("pnr: netlist missing", "netlist tests/cases/flow/absent.v does not exist",
                   pnr("absent", CASES / "absent.v", 30, 2))
    expect_failure("pnr: SITES not a number", "SITES must be a whole number above 0, not 'abc'",
                   pnr("two_cells", CASES / "two_cells.v", "abc", 1))
    expect_failure("pnr: ROWS zero", "ROWS must be a whole number above 0, not '0'",
                   pnr("two_cells", CASES / "two_cells.v", 24, 0))
    expect_failure("pnr: BLOCK not set", "the environment variable BLOCK is not set",
                   pnr("two_cells", CASES / "two_cells.v", 24, 1, BLOCK=None))
    expect_failure("pnr: no cell LEF", "no cell LEF: CELL_LEFS is empty",
                   pnr("two_cells", CASES / "two_cells.v", 24, 1, CELL_LEFS=""))
    expect_failure("pnr: STOP_AFTER garbled", "STOP_AFTER must be place or route, not 'fill'",
                   pnr("two_cells", CASES / "two_cells.v", 24, 1, STOP_AFTER="fill"))
    return placed / "placed.def", routed / "final.def"


# ROUTING_LOG.TCL
def read_routing_log(case):
    script = ROOT / RUNS / "routing_log.tcl"
    script.write_text(
        "source flow/routing_log.tcl\n"
        f"set channel [open {CASES / 'routing_log' / case}]\n"
        "set text [read $channel]\n"
        "close $channel\n"
        "if {[catch {violations_by_iteration $text} result]} {\n"
        "    puts \"error: $result\"\n"
        "    exit 1\n"
        "}\n"
        "puts \"iterations: $result\"\n")
    return run(["openroad", "-no_splash", "-no_init", "-exit", str(RUNS / "routing_log.tcl")])


def routing_log_cases():
    code, output = read_routing_log("good.txt")
    expected = ("iterations: 0 optimization 143 1 optimization 167 2 optimization 12 3 skip {} "
                "4 {guides tiles} 3 5 {stubborn tiles} 0")
    record("routing log: every iteration and its count, skip and tile flows included",
           code == 0 and expected in output, last_lines(output))

    bad = {
        "count_first.txt": "violation count before the first iteration",
        "no_count.txt": "iteration 1 printed no violation count",
        "missing_count.txt": "iteration 0 printed no violation count",
        "two_counts.txt": "iteration 0 printed a second violation count",
        "out_of_order.txt": "iteration '2' follows iteration 0",
        "not_a_number.txt": "violation count 'many' is not a whole number",
        "negative.txt": "violation count '-1' is not a whole number",
        "empty.txt": "no detailed routing iteration in the log",
    }
    for case, says in bad.items():
        expect_failure(f"routing log: {case}", f"error: {says}", read_routing_log(case))


# GDS.PY
def stand_in_gds(path, *names):
    layout = db.Layout()
    layout.dbu = 0.001
    metal = layout.layer(68, 20)
    for name in names:
        layout.create_cell(name).shapes(metal).insert(db.Box(0, 0, 460, 4080))
    layout.write(str(ROOT / path))
    return path


def gds(def_path, gds_paths, out):
    command = [sys.executable, "flow/gds.py", "--def", str(def_path), "--map", LAYER_MAP,
               "--lef", TECH_LEF, "--lef", "views/lef/vardo12_site.lef",
               "--out", str(out)]
    for path in CELL_LEFS:
        command += ["--lef", path]
    for path in gds_paths:
        command += ["--gds", str(path)]
    return run(command)


def gds_cases(placed_def, routed_def):
    tap = stand_in_gds(RUNS / "tap.gds", "vardo12_tap_1")
    wide = stand_in_gds(RUNS / "wide.gds", "flowtest_wide_1")
    tap_copy = stand_in_gds(RUNS / "tap_copy.gds", "vardo12_tap_1")
    both = stand_in_gds(RUNS / "both.gds", "vardo12_tap_1", "flowtest_wide_1")
    out = RUNS / "two_cells.gds"

    code, output = gds(placed_def, [tap, wide], out)
    merged_cells = set()
    if code == 0 and (ROOT / out).is_file():
        layout = db.Layout()
        layout.read(str(ROOT / out))
        top = layout.top_cell()
        merged_cells = {layout.cell(index).name for index in top.each_child_cell()
                        if not layout.cell(index).is_empty()}
    record("gds.py: placed DEF and one GDS per cell",
           {"vardo12_tap_1", "flowtest_wide_1"} <= merged_cells, last_lines(output))

    code, output = gds(routed_def, [tap, wide], RUNS / "routed.gds")
    record("gds.py: routed DEF", code == 0 and (ROOT / RUNS / "routed.gds").is_file(), last_lines(output))

    expect_failure("gds.py: a placed cell without GDS is named",
                   "no GDS for flowtest_wide_1", gds(placed_def, [tap], out))
    garbled = RUNS / "garbled.def"
    (ROOT / garbled).write_text("VERSION 5.8 ;\nDESIGN garbled ;\nCOMPONENTS 1 ;\n - th0 ; ;\n")
    expect_failure("gds.py: garbled DEF", "cannot be read", gds(garbled, [tap, wide], out))
    expect_failure("gds.py: DEF missing", "absent.def does not exist",
                   gds(RUNS / "absent.def", [tap, wide], out))
    garbled_gds = RUNS / "garbled.gds"
    (ROOT / garbled_gds).write_text("not a GDS stream\n")
    expect_failure("gds.py: garbled GDS", "garbled.gds cannot be read", gds(placed_def, [tap, garbled_gds], out))
    expect_failure("gds.py: a GDS with two top cells", "has 2 top cells", gds(placed_def, [both], out))
    expect_failure("gds.py: one cell in two GDS files", "cell vardo12_tap_1 is in both",
                   gds(placed_def, [tap, tap_copy, wide], out))


def main():
    if not PDK_ROOT or not Path(PDK_ROOT, "sky130A").is_dir():
        print(f"FAIL  PDK_ROOT is unset or holds no sky130A: '{PDK_ROOT}'")
        return 1
    shutil.rmtree(ROOT / RUNS, ignore_errors=True)
    (ROOT / RUNS).mkdir(parents=True)
    placed_def, routed_def = pnr_cases()
    routing_log_cases()
    gds_cases(placed_def, routed_def)
    failed = [name for name, passed in results if not passed]
    print(f"{len(results) - len(failed)} of {len(results)} flow cases pass")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
