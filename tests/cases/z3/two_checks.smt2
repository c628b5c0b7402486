; Test model for the z3 runner: two check-sat commands, so two verdicts are expected.
(declare-const w Int)
(assert (>= w 3))
(check-sat)
(assert (<= w 2))
(check-sat)
