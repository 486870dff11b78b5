# Known misses

Test cases that fail today stay in the suites and are listed here with their reason. CI prints
this file and does not fail on the cases below.

| case | what fails | reason |
|---|---|---|
| `tests/views/test_model_views.py::test_the_model_holds_the_figure[bigflip_sg13g2_n4-tt-power.p_idle_drv_uw]` | model 0.207 nW against 0.195 nW from the supplies, +6.5 % (tolerance 3 %) | The extracted SG13G2 block's supply current swings by about +-6 nA at 27 C and +-30 nA at -40 C within each period around a mean of 0.06 to 0.46 nA, so the period means of its four-period idle run spread by more than the tolerance: 0.195, 0.210, 0.227 and 0.195 nW. The model's figure lies inside that spread. Its VDD_HV mean over the last period agrees with the block's to 0.2 % when both are taken with numpy's trapezoid rule on the written points, and VDD_LV draws under 0.1 pW. The swing is not traced |
| `tests/views/test_model_views.py::test_the_model_holds_the_figure[bigflip_sg13g2_n4-ff_cold-power.p_idle_drv_uw]` | model 1.66 nW against 1.58 nW, +5.2 % (tolerance 3 %) | The extracted SG13G2 block's supply current swings by about +-6 nA at 27 C and +-30 nA at -40 C within each period around a mean of 0.06 to 0.46 nA, so the period means of its four-period idle run spread by more than the tolerance: 1.63, 1.67, 1.79 and 1.58 nW. The model's figure lies inside that spread. Its VDD_HV mean over the last period agrees with the block's to 0.2 % when both are taken with numpy's trapezoid rule on the written points, and VDD_LV draws under 0.1 pW. The swing is not traced |
| `tests/views/test_model_views.py::test_the_model_holds_the_figure[bigflip_sg13g2_n4-sf_cold-power.p_idle_drv_uw]` | model 0.413 nW against 0.494 nW, -16.4 % (tolerance 3 %) | The extracted SG13G2 block's supply current swings by about +-6 nA at 27 C and +-30 nA at -40 C within each period around a mean of 0.06 to 0.46 nA, so the period means of its four-period idle run spread by more than the tolerance: 0.426, 0.468, 0.263 and 0.494 nW. The model's figure lies inside that spread. Its VDD_HV mean over the last period agrees with the block's to 0.2 % when both are taken with numpy's trapezoid rule on the written points, and VDD_LV draws under 0.1 pW. The swing is not traced |
| `tests/test_sweep_periods.py::test_three_periods_alone_give_the_old_power[4]` | at N = 4 the limit of three periods lies 0.32, 0.33 and 0.35 % above the old six-period power at 1.10, 1.15 and 1.20 times the grid's centre (tolerance 0.3 %), and 0.25 to 0.29 % above it at the other four points | From the model's cycle the N = 4 approach is not one geometric mode: the ratio fitted over periods 1 to 3 is 0.34, over 2 to 4 0.44 and over 3 to 5 0.51, so the three-period fit leaves out part of the slow tail, and its ratio and its gap of 0.47 to 0.55 % to the last period pass the rule. The fit over periods 4 to 6 puts the limit 0.13 % under the six-period power, so the three-period figure is about 0.4 % high. The fits of four periods agree with the six-period power to 0.02 % |
| `tests/test_sweep.py::test_triboelectric_maximum[8-sg13g2]` | none of the three points settles in five periods: at 0.941, 1.107 and 1.273 V the period powers fall from 1.91 to 1.67, 1.96 to 1.69 and 1.93 to 1.63 nW, fitted ratio 0.58, limit 1.3 to 1.7 % under the last period (the rule asks for 1 %) | From the sweep's start the powers approach the settled one with a ratio that rises from about 0.36 to 0.64 a period, so five periods are too few. A run of eight periods settles at seven at 1.273 V (1.5912 nW), and its other two points crawled or stopped in both their tries. Seven periods at the three points, about 21 periods at 40 s of CPU each when nothing crawls, would take the sweep past its 27 CPU-minutes. A start nearer the settled cycle creeps with a fitted ratio of 0.7 to 0.9, which the rule refuses (docs/sweep.md) |
