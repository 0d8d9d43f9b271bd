# stand-in search over alpha.sp and beta.sp
limits = "signoff/meteor_lock.limits.toml"
corners = ["tt", "slow"]
options = "reltol=1e-4"

[samples]
train = 20
holdout = 8
train_seed = 11
holdout_seed = 29

[network]
hidden = 4
decay = 1e-4
restarts = 4
seed = 5

[colony]
sources = 20
cycles = 150
seed = 3

[objective]
corner = "tt"
phase_noise = "pn_dbchz"
frequency_mhz = "f_mhz"
power_mw = "p_mw"

[[bench]]
name = "alpha"
deck = "tests/cases/search/alpha.sp"
figures = ["vmid_mv", "pn_dbchz", "f_mhz", "p_mw"]

# the same deck again at slow only, on a lower supply, for one figure
[[bench]]
name = "alpha_low"
deck = "tests/cases/search/alpha.sp"
variables = "alpha"
corners = ["slow"]
figures = ["vdd_mv"]
params = { slow = { vdd = 1.055 } }

[[bench]]
name = "beta"
deck = "tests/cases/search/beta.sp"
figures = ["gsq"]

[[variable]]
name = "ra"
bench = "alpha"
cell = "alpha_cell"
min = 1
max = 4
unit = "k"
step = 0.01

[[variable]]
name = "rb"
bench = "alpha"
cell = "alpha_cell"
min = 1
max = 5
unit = "k"
step = 0.01

[[variable]]
name = "g"
bench = "beta"
cell = "beta_cell"
min = 0.5
max = 2
step = 0.01

[[constraint]]
figure = "vmid_mv"
corners = ["tt"]
max = 650

[[constraint]]
figure = "gsq"
corners = ["tt", "slow"]
max = 2
