# comparator: clock buffer toggling in power-down

## Cause
sar_analog drove the comparator's clock through a kit buf_1 on AVDD straight from CLK. CLK
may keep running in power-down, so the buffer switched at 2 MHz and charged its own
internal nodes and the comparator's clock inputs from AVDD, although the comparator sits in
reset with its supply off. That was nearly all of the analog power-down current: 15.3, 12.0
and 36.2 nA at tt, ss_cold and ff_hot in the CI run of 6fc41ae. The drawn comparator's clock
wiring raised it to 18.7, 15.1 and 39.6 nA (CI run of 01a9e30), and pd_current_hot_typical
(tt at 70 C) went to 20.6 nA, over its 20 nA stretch limit.

## Fix
A kit or2_1 of CLK and PD drives the comparator's clock, so it stands high, the reset state,
in power-down, and only the OR gate's input sees CLK. pd_decay's copies use the same gate.
In the CI run of 0ce28a2 pd_current is 0.37, 0.29 and 1.75 nA, pd_current_hot_typical 0.51 nA
and pd_decay_current 0.13 to 0.27 nA; the wake bench's first code and every conversion row
are unchanged.
