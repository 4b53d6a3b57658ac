# Made-up rows over two benches; the file it includes holds two rows on one figure
include = "tests/cases/long_form/limits.toml"

[[spec]]
name = "settle_drift"
figure = "settle.drift_uv"
max = 50
unit = "uV"

[[spec]]
name = "block_vds"
figure = "settle.vds_mv"
min = 125
unit = "mV"
at = {vdd = 1.0}

[[spec]]
name = "settle_level"
figure = "settle.level_v"
min = 0.55
max = 0.70
unit = "V"

[[spec]]
name = "vref_spread"
figure = "settle.vref_v"
samples = 30
statistic = "sigma/mean"
max = 0.01

[[spec]]
name = "noise_rms"
figure = "noise.vn_uv_rms"
max = 330
unit = "uV rms"
