# CI time

One run of .ci/run on a fresh clone of main, on this machine with nothing else running.

- Command: `d=$(mktemp -d); git clone -q . $d/p && cd $d/p && HOME=$(mktemp -d) CI=true bash .ci/run`
- Commit: 7f683e9. Date: 2026-12-19, about 21:10 UTC.
- Machine: `nproc` 8, 23 GiB. make and ctest run with -j8 (NPROC is `nproc`).
- The Debian packages were installed already, so apt-install only checked them; a new machine
  also downloads them. The clone lay outside the shared folder, so signoff's lock check was not
  applicable there; in CI the shared folder lies beside the clone and lock is judged.

| step | what it runs | seconds |
|---|---|---|
| apt-update | apt-get update | 2 |
| apt-install | apt-get install of the Debian packages | 3 |
| venv | python3 -m venv .venv; pip install z3-solver==5.4.0.0 | 13 |
| check: test | cmake configure and build; ctest, 90 tests (76 s) | 111 |
| check: all | vardo layout of vardo12_tap_1 and vardo12_th8m2_1; Magic GDS and LEF | 33 |
| check: signoff-core | signoff run signoff/vardo12.toml -D stage=core (SIGNOFF OPEN) | 27 |
| total | | 189 |

The longest tests are the two that solve vardo12_th8m2_1 with z3 (two layouts each). On a
machine with 2 cores the z3 and build steps run side by side less; that was not measured here.
