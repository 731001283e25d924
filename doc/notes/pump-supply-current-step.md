# Supply current of the pump bench at a 0.5 ns step

The pump bench takes the no-load supply current (`iq_ua`) as the mean VDD current over the last 20 clock periods of a 25 us run with a 0.5 ns largest step. When the VPUMP-low gate of the power-good comparator was replaced, this figure rose from 121.7 uA to 177.1 uA at the typical corner on the extracted core, although the new gate draws only about 3.3 uA from VDD and 3.6 uA from VPUMP, about 10 uA from VDD in all.

## Cause

The figure scatters with changes to the netlist that leave the circuit as it was. Hand-run copies of the bench at typical, no load, gave these figures (extracted core, 2026-12-25):

| Copy of the bench | Gate before | Gate after |
|---|---|---|
| As signoff runs it, 0.5 ns step | 121.7 uA | 177.1 uA |
| Zero-volt sources in series with each block's VDD pin | 149.5 uA | 159.7 uA |
| Extra breakpoints every 0.1 ns during the measuring window | 121.7 uA | 177.2 uA |
| Relative tolerance 1e-4 | 120.4 uA | 175.2 uA |
| Gear integration, 0.5 ns step | 163.1 uA, 152.6 uA with the zero-volt sources | 159.4 uA, 163.1 uA with the zero-volt sources |
| 0.1 ns largest step for the whole run | 164.8 uA, 166.5 uA with the zero-volt sources | 172.8 uA, 176.4 uA with the zero-volt sources |

The mean is a few hundred microamps taken from plate edges of several tens of milliamps. The error builds up over the whole run at the 0.5 ns step, not in the measuring window, since breakpoints there change nothing. Only a 0.1 ns step for the whole run brings the copies within 6 uA of each other and gives the expected 10 uA between the two gates. In the same copies the clock generator's shared pull-up header carried 114 uA to 118 uA, and a separate supply for the doubler showed 38 uA to 42 uA.

## Status

The bench keeps its 0.5 ns step, because a 0.1 ns step makes each run about five times longer and would put CI over its time. You should read the supply current as about 170 uA at typical, with about 30 uA of numerical scatter in each figure the bench prints. The `iq` row's limit of 300 uA is met with that scatter. The pending list holds what is not met, so the scatter is not on it; the README and the datasheet state it beside the figure.
