# Review table

Each finding of the design review is listed with the test or run that shows its fix and where it stands. A finding is closed only when the named run passes in CI on the extracted netlist, or on the schematic where the specification allows it.

| ID | Finding | Test or run that shows the fix | State |
|---|---|---|---|
| R1 | Core drains on VDD fail line regulation | Core bench on the extracted vref_core at tt, ss_cold and ff_hot, `[[goal]]` on spec.core_line at 3 mV/V in signoff/vref_sky130.toml; the solver's dVREF/dVDD against it comes with the core solver | Shown on the core with its native cascodes. The solver comparison is open (gimlet:solver:line_sensitivity) |
| R2 | Integrator and follower follow VDD | psrr and ripple benches, open-loop sensitivity in the sizing report | Open until the integrator is built |
| R3 | Self-biased stages overrun the current at ff | supply bench at ff_hot, branch table in the sizing report | Open until the integrator is built |
| R4 | No binding bench starts from 0 V | line bench ramps VDD from 0 V, dead-start case gimlet:fault:startup_disabled | Open until the start-up circuit and the line bench are built |
| R5 | The VDS fault cannot be caught on SKY130 | VDS fault on the SG13G2 plain core, flag asserted first | Open until the core solver is built |
| R6 | Benches may measure an unsettled loop | drift figure and its `[[goal]]` in every clocked bench | Open until the clocked benches are built. The core bench is a DC bench with no loop to settle |
| R7 | Ripple bench subtracts the aliased error | quiet-window mean, four phases against CLK | Open until the ripple bench is built |
| R8 | Noise band cannot be simulated whole in CI | split-band noise, `make noise` against it | Open until the noise bench is built |
| R9 | Noise leaves out kT/C | kT/C sources, hand figure m kT / (2 beta CF) | Open until the noise bench is built |
| R10 | Bench runs overrun the CI budget | stage times printed by .ci/run | The stage times are printed on every CI run. The budget holds only for the core so far |

## Second review of the plan

A second reading of the plan and the specification raised two cases. Neither could be simulated yet, because the line, start-up and ripple benches and the clocked loop are not built. Each rule below goes into the bench when it is built, and each case stays on signoff/pending under the row it concerns.

1. A reference that never starts can pass the line rows. If the start-up fails and VREF sits at a steady wrong level (50 mV, or any level above the start-up threshold) at every supply, the line bench reads zero deviation and zero line sensitivity, and the startup bench takes the wrong level as settled. No row bounds the level itself. The line and startup benches will print the settled VREF against the value reached from the solver's operating point at the same corner and supply, and a `[[goal]]` will hold it within 1 %.
2. A 50 % duty cycle hides the amplifier's supply error in the ripple bench. At 100 kHz the two phases end 5 us apart, five periods of the 1 MHz ripple, so both correlated double samples see the same VDD and the error cancels. At 45 % duty they end 4.5 us apart and see levels 50 mV apart with the same sign every cycle, so the loop integrates a steady error that 1/beta (7 to 20) multiplies. The port table of the block will state a CLK duty range, and the ripple bench will also run at a duty inside it that puts the two sampling edges half a ripple period apart (45 % at 100 kHz).
