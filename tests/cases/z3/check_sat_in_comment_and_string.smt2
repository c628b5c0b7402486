; Test text for count_check_sat: 3 commands count; (check-sat) in this comment does not.
(set-info :source "a string with (check-sat) inside, and a "" quote (check-sat) after it")
(declare-const |odd (check-sat) name| Int)
(declare-const b Bool)
(echo "(check-sat)")
(check-sat) ; (check-sat)
( check-sat
)
(push 1)
(check-sat-assuming (b))
(pop 1)
(check-satx)
