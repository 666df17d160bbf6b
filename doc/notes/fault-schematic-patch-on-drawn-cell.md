# Planted fault on a schematic that is no longer simulated

## Cause
The fault comparator_isolation_tied patched cells/comparator.spice alone. Once the
comparator's layout key was in signoff/neve_sar.toml, every bench simulated the extracted
layout, which the patch does not touch, so pd_decay_current stayed met and the fault was
not caught (CI run of 01a9e30: "no item of spec:pd_decay_current went from pass to fail").

## Fix
The patch now makes the same slip in the layout script and in the schematic: the output
NOR's isolation gates are strapped to the vss vertical and the pd pad is left on its own.
LVS still matches, and the extracted comparator fails pd_decay_current (2.8 uA at tt in a
`signoff sim` run of a patched copy; caught in the CI run of 0ce28a2). The fault's build
remakes the comparator's GDS. A fault on a drawn block has to reach its layout.
