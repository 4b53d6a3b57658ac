# Loop table for the budget tests. At tt the 27 C, 1.2 V point is the slowest at 1.2 V and 27 C, 1.8 V
# the slowest at 27 C; at ss_cold -20 C, 1.2 V is the slowest pass and -20 C, 1.8 V the slowest at -20 C.
# points: temperature (C), supply (V), tau_periods, landing_mv, start_mv

[tt]
start_mv = 1.0
startup_mv = 1.0
release_mv = 1.0
hold_mv = 2.0
points = [
    [-20, 1.2, 2.0, -1.0, 0.2],
    [0, 1.2, 2.0, -1.0, 0.2],
    [27, 1.2, 3.0, -1.0, 0.2],
    [50, 1.2, 2.5, -1.0, 0.2],
    [85, 1.2, 2.0, -1.0, 0.2],
    [27, 1.0, 2.0, -1.0, 0.2],
    [27, 1.8, 4.0, -1.0, 0.2]]

[ss_cold]
start_mv = 1.5
startup_mv = 1.5
release_mv = 1.5
hold_mv = 3.0
points = [
    [-20, 1.2, 4.0, -1.0, 0.2],
    [0, 1.2, 3.0, -1.0, 0.2],
    [27, 1.2, 3.0, -1.0, 0.2],
    [50, 1.2, 3.0, -1.0, 0.2],
    [85, 1.2, 3.0, -1.0, 0.2],
    [-20, 1.0, 3.5, -1.0, 0.4],
    [-20, 1.8, 5.0, -1.0, 0.2]]

[ff_hot]
start_mv = 0.5
startup_mv = 0.5
release_mv = 0.5
hold_mv = 1.0
points = [
    [-20, 1.2, 1.5, -1.0, 0.2],
    [0, 1.2, 1.5, -1.0, 0.2],
    [27, 1.2, 1.5, -1.0, 0.2],
    [50, 1.2, 1.5, -1.0, 0.2],
    [85, 1.2, 2.0, -1.0, 0.2],
    [85, 1.0, 1.5, -1.0, 0.2],
    [85, 1.8, 2.5, -1.0, 0.1]]
