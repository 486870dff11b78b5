# Power model check inputs

We wrote these files by hand for tests/test_power_model.py. `power.json` has the shape of the power bench's report at tt, with bench powers placed within about 1 % of the model, and `flip_output.txt` has the shape of the flip bench's output (a `.log` name would be hidden by .gitignore). Neither is the result of a run.
