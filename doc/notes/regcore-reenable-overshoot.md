# Overshoot after a re-enable

## Failure

After a 2 us EN-low pulse at no load, VREG rose to 2.983 V at slow, 3.119 V at typical and 3.142 V at fast, up to 12% over 2.8 V, and took about 10 us to come back. A start from a discharged output peaked at 2.8005 V. The figures are vreg_peak_v of the re-enable testbench in the review runs at the three corners (`make -j3 review`, 2026-12-25, schematic, before the fix).

## Cause

While EN was low only VREG was discharged. VPUMP bled down to about 2.7 V to 2.8 V, which is above the VPUMP detector's trip, and the detector's output node kept its high level because its current sink is switched off with EN. When EN rose, the core's enable latch set at once, while the clock generator was still in its soft drive. The soft start then asked for about 200 uA to recharge the output, which the soft drive cannot supply, so VPUMP fell to about 2.2 V and the regulator ran in dropout with its pass gate pulled low. When the plate drive went to full, VPUMP rose to 3.4 V through a fully-on pass device, and VREG followed it until the amplifier came out of saturation.

A hand-run copy of the testbench at typical, printing every 0.5 us, showed the sequence: the core's enable high 0.5 us after EN, VPUMP at 2.24 V and the pass gate at 1.00 V 2.5 us after EN, then VREG at 3.10 V 4 us after EN.

## Fix

Two devices in the regulator core make every enable after an EN-low pulse a start like the one after power-up:

- An NMOS driven from VDD empties VPUMP while EN is low. It is half the width of the output's discharge device for half the capacitance, so both rails fall at the same rate and VREG never rises over VPUMP, which would forward-bias the pass device's drain.
- An NMOS driven from VDD clears the VPUMP detector's output while EN is low, so the enable latch waits for VPUMP again.

| Re-enable testbench, 0 uA | Slow | Typical | Fast |
|---------------------------|------|---------|------|
| vreg_peak_v (V), before | 2.983 | 3.119 | 3.142 |
| vreg_peak_v (V), after | 2.8000 | 2.8000 | 2.8002 |
| vpump_reenable_v (V), after | 0.024 | 0.035 | 0.063 |
| pass_drain_fwd_v (V), after | -0.019 | -0.025 | -0.045 |

The figures after the fix come from `signoff run signoff/jars.toml` of 2026-12-25 (the run record "Sign-off run, 2026-12-25"), on the schematic. The own rows reenable_vpump, reenable_peak and reenable_pass_drain now hold them.

## What is left

Emptying VPUMP is a power-down of the VPUMP domain, and nodes that sit a threshold below VPUMP, or that the Miller capacitor ties to the pass gate, are pulled under ground by up to 0.73 V, and stay below -0.3 V for 0.5 us to 1.4 us of each EN-low pulse, forward-biasing the drains of small NMOS to the substrate. The most negative junction nodes in hand-run copies of the re-enable testbench, saving every node from 15 us to 20 us:

| Node, lowest voltage (V) | Slow | Typical | Fast |
|--------------------------|------|---------|------|
| amplifier first-stage output n1 | -0.73 | -0.61 | -0.51 |
| amplifier mirror node nd | -0.72 | -0.59 | -0.48 |
| amplifier bias node | -0.59 | -0.47 | -0.33 |

An estimate of the charge, from the Miller capacitor's change of voltage (about 9 pF times about 2.5 V), is about 20 pC per pulse. An NMOS clamp from VDD on those nodes would need a VDD-level input on the amplifier, which its ports do not have. This stays on the pending list. The enable level shifter's nodes already went to -0.55 V for about a nanosecond at each falling edge of EN before this change.

Power-good after a re-enable now comes 3.6 us to 6.4 us after EN, against 5.3 us to 6.9 us after power-up. The difference at typical and fast comes from the parked pass device, which at a start after power-up conducts while VPUMP ramps and lets VREG reach 0.60 V to 0.76 V before the core is enabled (review table, row B5). After a re-enable the pass gate starts above VPUMP and the device stays off.
