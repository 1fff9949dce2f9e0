# Daelith: listed misses

Test cases that fail and stay in, marked `xfail(strict=True)` so that CI runs them, does not fail
on them, and fails if one starts to pass (then it leaves this list). Each names what fails and why.

| test | what fails | why | state |
|---|---|---|---|
| tests/unit/test_modulator.py::test_two_cap_noise_is_the_folded_power_plus_the_shaped_noise[2level-osr64] and [2level-osr128] | the two-capacitor DAC's in-band noise with the 2-level quantizer lies 3.15 and 3.44 dB under the hand-derived folded plus shaped noise (bound 2 dB); the 9-level quantizer is within 0.1 dB (`make model`, docs/model.md) | the hand model takes the quantizer's gain as 1; fitted on the run, the 2-level quantizer's gain is 0.626, which puts \|NTF\| at fs/2 near 1.88 instead of 4 (about 3.3 dB less folded noise) | open |
| tests/unit/test_modulator.py::test_ideal_sqnr_is_the_formula[2level-osr8], [2level-osr64] and [2level-osr128] | the ideal loop's SQNR with the 2-level quantizer lies 3.37, 3.12 and 3.76 dB under the thesis's formula for an L-th order loop (bound 3 dB); OSR 16 and 32 pass by 0.19 and 0.09 dB only; the 9-level quantizer is within 0.6 dB | the same quantizer gain of 0.626, which the formula leaves out, raises the in-band noise by about 4 dB | open |
