# Open-loop GBW read at the unity crossing

Seen in the loop bench at tt and ff_hot, schematic. `gbw_mhz` read 1.9 to 2.7 GHz, or nothing,
for an amplifier whose dominant-pole slope gives about 1 GHz.

## Cause

The compensation zeros flatten |A| at 3 to 6 dB from about 500 MHz up to the non-dominant
poles, so the frequency where |A| falls through 1 moved by octaves or lay past the sweep.

## Fix

The gain-bandwidth product is read as f times |A| where |A| falls through 10, inside the
dominant-pole slope. A known-answer test with such a shelf holds it to the exact value.
