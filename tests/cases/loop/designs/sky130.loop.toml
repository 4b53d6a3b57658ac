# Loop table for the bench tests: tau_periods 2.0 at every point but 27 C, 1.8 V (2.5), landing_mv
# 0.01 * temp + 2 * vdd, and start_mv 0.2 but 0.05 at -20 C, 1.2 V

[tt]
start_mv = 3.0000
startup_mv = 3.0000
release_mv = 3.0000
hold_mv = 1.0000
points = [
    [-20, 1.2, 2.000, 2.2000, 0.0500],
    [0, 1.2, 2.000, 2.4000, 0.2000],
    [27, 1.2, 2.000, 2.6700, 0.2000],
    [50, 1.2, 2.000, 2.9000, 0.2000],
    [85, 1.2, 2.000, 3.2500, 0.2000],
    [27, 1, 2.000, 2.2700, 0.2000],
    [27, 1.8, 2.500, 3.8700, 0.2000]]

[ss_cold]
start_mv = 4.0000
startup_mv = 4.0000
release_mv = 4.0000
hold_mv = 1.5000
points = [
    [-20, 1.2, 3.500, -0.5000, 0.2000],
    [-20, 1, 3.500, -0.4000, 0.2000]]
