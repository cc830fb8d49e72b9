# crossings.py test input: locked rows, a mismatch twin and a whole-circuit row
[[spec]]
name = "vmref_accuracy"
figure = "sampler.vmref_err_pct"
unit = "%"
min = -1
max = 1
at = {vdd = [0.9, 1.3]}

[[spec]]
name = "vmref_mismatch"
figure = "sampler.vmref_err_pct"
unit = "%"
min = -1
max = 1
samples = 30

[[spec]]
name = "function_tt"
figure = "system.vcell_err_pct"
min = -3
max = 3
