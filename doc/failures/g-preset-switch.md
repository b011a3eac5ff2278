# G precharge that did not reach G

In the first wake-up transient (hand run, tt, VCM = VDDA = 1.2 V, 25 mV, schematic with stand-in logic) the MS
replica settled at its level (0.77 V) within 50 ns of PRE, but G stayed near RSN and was even kicked to 1.38 V by
X through Cc. G only came down after PRE ended, and the output rose 0.7 µs after EN.

## Cause

G was joined to the replica's diode node by an NMOS switch with its gate at VDDA. With the source at 0.77 V and
the body at VSS, its VGS of 0.43 V was below its threshold, so the switch never conducted.

## Fix

The switch is a transmission gate (NMOS on PRE, PMOS on a local PRE_N), because G must be preset anywhere from
about 0.4 V to 1.2 V. In the same run G then followed the replica within 80 ns, and OUT was within 1 % of its
final value 1.14 µs after EN.
