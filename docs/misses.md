# Daelith: listed misses

Test cases that fail and stay in, marked `xfail(strict=True)` so that CI runs them, does not fail
on them, and fails if one starts to pass (then it leaves this list). Each names what fails and why.

| test | what fails | why | state |
|---|---|---|---|
| tests/unit/test_modulator.py::test_two_cap_noise_is_the_folded_power_plus_the_shaped_noise[2level-osr64] and [2level-osr128] | the two-capacitor DAC's in-band noise with the 2-level quantizer lies 3.18 and 3.46 dB under the folded plus shaped noise of derivation 1 (bound 2 dB); the 9-level quantizer is within 0.11 dB (`make model`, docs/model.md) | derivation 1 takes the quantizer as a gain of 1, as the thesis's formula does, and a 1-bit loop is not expected to meet that: fitted on the run, the 2-level quantizer's gain is 0.626, which puts \|NTF\| at fs/2 at 1.89 instead of 4. With that gain the hand figure meets the model within 0.21 dB (test_two_cap_noise_is_the_k_model_folded_power_plus_the_shaped_noise, bound 1 dB) | open: kept as the gain-1 figure |
| tests/unit/test_modulator.py::test_ideal_sqnr_is_the_formula[2level-osr8], [2level-osr64] and [2level-osr128] | the ideal loop's SQNR with the 2-level quantizer lies 3.31, 3.04 and 3.49 dB under equation 5.1 of the thesis (bound 3 dB); OSR 16 and 32 pass by 0.21 and 0.11 dB only; the 9-level quantizer is within 0.52 dB (`make model`, docs/model.md) | equation 5.1 is the thesis's formula for a quantizer taken as a gain of 1 with a white error of step^2/12, which a 1-bit loop is not expected to meet: the fitted gain of 0.626 raises the in-band noise by 4.1 dB. With that gain the hand SQNR meets the model within 1.07 dB (test_ideal_sqnr_is_the_k_model, bound 2 dB) | open: kept as the thesis's formula |
| tests/crosscheck/test_noise_runs.py::test_tt_rms_over_the_nyquist_band_against_the_noise_figures | the noise bench's tt run reads 795.8 uV over 0 to 20 MHz against the hand estimate of 580.6 uV from the same run's .noise figures, 37% over (bound 20%); the .noise figures themselves moved by under 3% | the deck's sources draw a new sequence under seed 1 since the reset gained its plate-to-plate switch, and one 2 us run gives 67 differences: the same tt deck read 669, 651 and 638 uV with seeds 2, 3 and 4, and the deck before the change 596, 653, 579 and 640 uV with seeds 1 to 4 (ngspice on signoff's tt deck, seed line edited) | open: the row is a stretch row; a steadier figure needs more steps (design review R25) |
