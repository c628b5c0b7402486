; Test model for the z3 runner (design-review R8): x is not declared, so z3 drops the
; assertion, prints (error "... unknown constant x"), still answers and exits 1. The run must fail.
(set-option :smt.random_seed 1)
(declare-const y Int)
(assert (> x 3))
(assert (< y 2))
(check-sat)
