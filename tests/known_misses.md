# Known misses

Test cases that fail today stay in the suites and are listed here with their reason. CI prints
this file and does not fail on the cases below.

| case | what fails | reason |
|---|---|---|
| `tests/test_transducer_cases.py::test_triboelectric_maximum_lies_inside_the_window[sg13g2]` | `bigflip size --kit sg13g2` stops, because kits/sg13g2.toml does not exist | the SG13G2 kit file comes with the SG13G2 study and leaf cells; teng_b7_sg13g2's Voc was chosen with the model at a 0.47 V drop and V_REC,max of 2.0 V |
