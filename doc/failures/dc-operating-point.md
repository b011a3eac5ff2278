# No operating point with EN high

With the first wake cell, ngspice found no operating point for the whole macro with EN high: dynamic and true
gmin stepping, source stepping and the transient operating point all failed, at tt and slow_cold (hand runs). The
DC decks (gain, offset, dac and trim) could not run.

## Cause

That timer charged its capacitor towards VDDA through 300 kΩ while EN was high, so in the enabled DC state the
timing node sat at VDDA behind a high resistance. Under the large gmin of the first homotopy steps the node reads
near VSS, so END is low and PRE high, and the whole circuit changes configuration partway along the homotopy.
Replacing only the kit resistor and capacitor by ideal ones made the run converge, and replacing the timer by a
direct copy of EN did too, which points at the timer and not at the analog core.

## Fix

The timer is inverted. Its capacitor is held at VDDA while EN is low and runs down through the resistor once EN
rises, so in the enabled DC state the timing node sits at VSS, where every gmin agrees with it. END is the NOR of
EN inverted and the ramp. The plain operating point now converges at tt, slow_cold and fast_hot, and a DC sweep
over the 31 trim codes takes 43 s of CPU at tt (hand runs, schematic).
