# VCM step when the precharge turns off

With the precharge switches at the rails and the resistors running straight to vcm, the
divider bench showed a step at the falling edge of vcm_fast. The PMOS is driven through
an inverter, so it opens later than the NMOS, and the 9 uA precharge current keeps
flowing from one rail for that time. With PMOS 27/0.3 and NMOS 6/0.3 the step was
+7.7 mV at ff_hot, and VCM needed 19 to 23 us to settle. Smaller switches (hvt PMOS
8/0.35, NMOS 2 to 8 um wide) gave steps of +1.0 to +3.5 mV and precharge errors of up to
-3.6 mV from the unequal on-resistances, and a 200 ns fall of vcm_fast gave -27 mV.
Trimming the two errors against each other was rejected as too fragile.

The fix is a pass gate between the precharge midpoint and vcm. Its NMOS is driven by
vcm_fast directly and its PMOS one inverter later, while the rail switches open two and
three inverter delays after vcm_fast falls. The gate carries almost no current when it
opens, so the rail switches' skew no longer reaches vcm. The step is now -0.39 to
-0.50 mV at the three corners.

The separate precharge pair and this pass gate were later replaced by the main strings in
parallel and an isolation switch (see the note on the VCM step when the strings go back
to series).
