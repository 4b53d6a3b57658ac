# Costs for the budget tests: unequal costs a period, so that a row priced from the wrong key shows

[period.sky130_extracted]
value = 0.10
kind = "measured"
source = "made up for the tests"

[period.sky130_ripple]
value = 0.20
kind = "estimate"
source = "made up for the tests"

[period.sky130_noise]
value = 0.12
kind = "estimate"
source = "made up for the tests"

[period.sg13g2_schematic]
value = 0.15
kind = "estimate"
source = "made up for the tests"

[period.sg13g2_ripple]
value = 0.30
kind = "estimate"
source = "made up for the tests"

[period.dsm]
value = 0.05
kind = "estimate"
source = "made up for the tests"

[serial.install]
value = 60
kind = "measured"
source = "made up for the tests"

[serial.tests]
value = 120
kind = "measured"
source = "made up for the tests"

[serial.fits_size_agreement]
value = 600
kind = "measured"
source = "made up for the tests"

[serial.builds_checks]
value = 30
kind = "measured"
source = "made up for the tests"

[serial.vref_sky130]
value = 300
kind = "measured"
source = "made up for the tests"

[serial.vref_sg13g2]
value = 240
kind = "estimate"
source = "made up for the tests"

[serial.dsm_sky130]
value = 30
kind = "estimate"
source = "made up for the tests"

[serial.dsm_sg13g2]
value = 30
kind = "estimate"
source = "made up for the tests"

[later]
ripple_quiet_periods = 4
ripple_tau_count = 10
noise_periods_each = 500
dsm_inputs = 5
dsm_periods_each = 128
