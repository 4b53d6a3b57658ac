# Loop table for the bench tests: landing_mv = 0.01 * temp + 2 * vdd at each point, and tau_periods the
# same at every point

[tt]
tau_periods = [[2.000, 2.000], [2.000, 2.000], [2.000, 2.000]]
start_mv = 3.0000
hold_mv = 1.0000
temps = [-20, 27, 85]
vdds = [1, 1.8]
landing_mv = [[1.8000, 3.4000], [2.2700, 3.8700], [2.8500, 4.4500]]

[ss_cold]
tau_periods = [[3.500, 3.500], [3.500, 3.500], [3.500, 3.500]]
start_mv = 4.0000
hold_mv = 1.5000
temps = [-20, 27, 85]
vdds = [1, 1.8]
landing_mv = [[-0.5000, -0.4000], [-0.3000, -0.2000], [-0.1000, 0.0000]]
