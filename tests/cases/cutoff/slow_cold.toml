# The slow and cold crossing, which the cut-off comparator's locked corners leave out.
# python3 benches/cutoff.py --limits tests/cases/cutoff/slow_cold.toml --corner ss_cold

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 4.5
temp = -40
params = {vdd_lv = 1.62}
