# Plate hold while EN is low

At slow transistors, 1.71 V and 85 C, the doubler testbench showed a top plate 0.323 V over its well. The case is the start from discharged and the restart after a 2 us EN-low pulse. While EN is low, both bottom plates are held down only by the soft drivers through the output pull-downs. When a top plate charges from VDD through its precharge junction within a nanosecond, the bottom plate rises with it through the flying capacitor, so the top plate charges faster than the well follower can lift the well.

## Fix

A 32 um NMOS under the output pull-downs (`XMhold` in the clock generator) ties the shared pull-down foot to ground while EN is low, so each bottom plate sees about 50 ohm and stays near ground. Its gate follows EN low through 400 kohm and 1 pF, about 0.4 us, so the last soft edges before a stop finish before the hold turns on, and it is released within a few nanoseconds of EN rising. The doubler testbench at slow, 85 C now gives 0.250 V (schematic, `signoff sim signoff/jars.toml doubler --corner slow --at temp=85`, 2026-12-25), and the own row `plate_bias_doubler_hot` holds it.
