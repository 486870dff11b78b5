# Known misses

Test cases that fail today stay in the suites and are listed here with their reason. CI prints
this file and does not fail on the cases below.

| case | what fails | reason |
|---|---|---|
| `tests/views/test_model_views.py::test_the_model_holds_the_figure[bigflip_sg13g2_n4-tt-power.p_idle_drv_uw]` | model 0.207 nW against 0.195 nW from the supplies, +6.5 % (tolerance 3 %) | The extracted SG13G2 block's supply current swings by about +-6 nA at 27 C and +-30 nA at -40 C within each period around a mean of 0.06 to 0.46 nA, so the period means of its four-period idle run spread by more than the tolerance: 0.195, 0.210, 0.227 and 0.195 nW. The model's figure lies inside that spread. Its VDD_HV mean over the last period agrees with the block's to 0.2 % when both are taken with numpy's trapezoid rule on the written points, and VDD_LV draws under 0.1 pW. The swing is not traced |
| `tests/views/test_model_views.py::test_the_model_holds_the_figure[bigflip_sg13g2_n4-ff_cold-power.p_idle_drv_uw]` | model 1.66 nW against 1.58 nW, +5.2 % (tolerance 3 %) | The extracted SG13G2 block's supply current swings by about +-6 nA at 27 C and +-30 nA at -40 C within each period around a mean of 0.06 to 0.46 nA, so the period means of its four-period idle run spread by more than the tolerance: 1.63, 1.67, 1.79 and 1.58 nW. The model's figure lies inside that spread. Its VDD_HV mean over the last period agrees with the block's to 0.2 % when both are taken with numpy's trapezoid rule on the written points, and VDD_LV draws under 0.1 pW. The swing is not traced |
| `tests/views/test_model_views.py::test_the_model_holds_the_figure[bigflip_sg13g2_n4-sf_cold-power.p_idle_drv_uw]` | model 0.413 nW against 0.494 nW, -16.4 % (tolerance 3 %) | The extracted SG13G2 block's supply current swings by about +-6 nA at 27 C and +-30 nA at -40 C within each period around a mean of 0.06 to 0.46 nA, so the period means of its four-period idle run spread by more than the tolerance: 0.426, 0.468, 0.263 and 0.494 nW. The model's figure lies inside that spread. Its VDD_HV mean over the last period agrees with the block's to 0.2 % when both are taken with numpy's trapezoid rule on the written points, and VDD_LV draws under 0.1 pW. The swing is not traced |
