# Trim DAC loop gain lost at fast_hot

With the preset in place, the dacstab bench printed no margin at fast_hot, because the loop gain at 1 kHz was only
17 dB against 36 dB at tt and slow_cold (signoff sim of the dacstab bench, schematic).

## Cause

The level shift was a copy of the follower at an eighth of its current, so REF sat 34 mV below the gate line. At
fast_hot the gate line is only 0.18 V, so REF was at 0.146 V and the three-device reference units had too little
drain voltage to stay saturated. Their output resistance, which sets the loop's DC gain, collapsed.

## Fix

The level shift was made four times wider (6/0.13 µm), which lifts REF about 15 mV above the gate line. The loop
gain at 1 kHz is now 32 dB at fast_hot, and the margin is 59° there. The preset replica was resized (6 µm to 2.6 µm
wide) to follow REF's new level.
