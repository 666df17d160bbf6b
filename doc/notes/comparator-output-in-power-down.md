# comparator: decision in power-down

The comparator's SR latch and output inverter sat on cmp_supply, which the power_down
header switches off. In power-down that rail decays through leakage alone, over seconds,
so `decision` followed it through mid-rail and the logic's first gate, on the always-on
supply, drew a crowbar current. The pd bench did not see it: it averages from 20 to 52 us,
when the rail has barely moved, and the adc_bridge that read `decision` drew no current.

The pd_decay bench sets cmp_supply by .ic at eight levels from AVDD to 0 with the latch
holding 1 and 0, and loads `decision` with a kit buffer on AVDD. On the first circuit it
gave 22.7 uA at ff_hot with the rail at 0.6 AVDD.

The output inverter is now a NOR of q_b and the buffered PD on the always-on AVDD, so PD
holds `decision` low from the always-on side whatever the rail does. The worst current
over the decay is now the clock buffer's and the header's own leakage (pd_decay bench,
17.4 nA at tt and 38.4 nA at ff_hot). Every whole-circuit bench now reads `decision`
through a kit buffer on AVDD, as the logic's first gate.
