# vcm_divider: a false DC operating point in ngspice

## Cause
The kit gives the res_xhigh_po body negative voltage coefficients (vc1_body -1.0e-3 and
vc2_body -1.0e-4 in sky130_fd_pr__res_xhigh_po__base), so a segment's resistance falls as
the voltage across it grows and turns negative far outside the rails. ngspice's DC operating
point can then settle in a state that no chip reaches, with a string segment or the
reconnect-delay resistor (Xdelay, held to hold_low) far outside the rails, and keep it for
the whole transient: VCM far from AVDD/2, or milliamperes from AVDD. A whole-circuit deck
that differs from the project's harness only in its sources and loads has settled there.
That deck is not among the project's runs, and no figure of it is given here. The
project's harness and divider bench set no .nodeset; their runs start at the physical point
(VCM at AVDD/2 in the wake and divider benches of every CI run).

## Fix
None in the circuit: silicon starts from unpowered nodes. A deck that holds vcm_divider sets
.nodeset of held and hold_low to 0 V and of the string nodes to their divided levels, or
starts from a supply ramp; the datasheet's integration notes say so. The project's own
benches were left without that guard.
