# crossings.py test input: a configuration with rows of every sort
include = "tests/cases/crossings_limits.toml"

[[bench]]
name = "sampler"
command = "python3 benches/sampler_load.py"

[[bench]]
name = "wcmp"
deck = "benches/wcmp.spice"

[[spec]]
name = "wcmp_delay"
figure = "wcmp.delay_us"
unit = "us"
min = -25
max = 50

[[spec]]
name = "wcmp_current"
figure = "wcmp.icmp_na"
unit = "nA"
max = 30
corners = ["tt"]
