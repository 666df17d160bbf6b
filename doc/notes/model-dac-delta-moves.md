# Model: DAC lines that move in separate delta cycles

With the DAC register split over clock gates (DIR in the search control bank, bits 9 to 5 and
bits 4 to 1 with the LSB behind their own gates), the lines of one edge change in Icarus in
two or three delta cycles of the same time step. The model took each change as a move of its
own, so an edge that loads or parks the DAC charged VREF through intermediate states. Its
RLSB-first step charge at tt went from 0.6836 to 0.6905 pC while the transistors' stayed at
0.6822 pC, and model_charge_agreement from 0.40 to 1.36 % (CI run of e40b465); the MSB-first
charge, whose DIR line does not move with the bits, did not change.

Fix: the model takes the lines 1 ps after the first change of a time step, as one move; the
transistor benches, where d_cosim drives every line at once, are what it is compared with.
