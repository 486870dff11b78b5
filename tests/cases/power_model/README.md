# Power model check inputs

These inputs are written for tests/test_power_model.py and come from no run. `power.json` has the
shape of the power bench's report at tt, with bench powers placed within about 1 % of the model,
and `flip_output.txt` has the shape of the flip bench's output (a `.log` name would be hidden by
.gitignore).
