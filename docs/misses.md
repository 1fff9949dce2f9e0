# Daelith: listed misses

Test cases that fail and stay in, marked `xfail(strict=True)` so that CI runs them, does not fail
on them, and fails if one starts to pass (then it leaves this list). Each names what fails and why.

| test | what fails | why | state |
|---|---|---|---|
| tests/extracted/test_diff_pair_extracted.py::test_drain_wiring_is_equal_side_for_side | diff_pair_n_w2_l0p5: DA to B 0.56 fF against DB to B 1.92 fF; DA to S 2.37 fF against DB to S 1.06 fF (signoff extract, 2026-12-20) | the drain straps lie one above the other in the channel under the row, so one drain sits next to the source strap and the other next to the body strap; the straps are mirror-symmetric left to right, not side for side | open |
