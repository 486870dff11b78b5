# Model comparison inputs

These inputs are written for tests/test_model_compare.py and come from no run. `sign_off/` has the
layout of a sign-off run of bigflip_sky130_n4 at tt alone. The benches' printed lines are kept in
`command.txt`, which the tests copy to `command.log` (a `.log` name would be hidden by .gitignore).
`model.json` holds the model's figures at tt, each a little off the block's and well inside its
tolerance.
