Design review
=============

The plan was reviewed before any design work, a second set of cases came later from a
reading of the plan and the specification, and a third from a review of the first whole
circuit (its numbers, 11 to 19, are the review's own). Each case below was worked through the plan, the
plan or the design was changed where it held, and the last column names what shows it now.
Runs named "schematic" are ``signoff sim`` runs of the transistor netlists; the CDAC array is
simulated from its extracted layout wherever it appears.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - fatal
     - RLSB-first jump from code 17 to +FS at 1.62 V: starting from the recoded code leaves a
       residue of 1007 LSB, a top plate goes below ground and the off sampling switch leaks
       for microseconds.
     - The first decision of every conversion is taken at S0. RLSB-first starts from the
       recoded previous code only when that decision agrees with the previous code's MSB,
       else from S0, so the residue stays within 512 LSB.
     - ``tests/rtl/tb_search.sv`` checks the residue at every decision for every previous code
       and every input (beyond full scale only by the overrange itself). The sequence bench
       runs 17 to +FS and 1006 to -FS and prints both top-plate extremes. The boot bench
       prints the hold leakage at the worst terminal voltages.
   * - 2
     - serious
     - A recode by plain Rule Y gives 17 -> 00000 1/2 1/2 1/2 11 and five decisions for 17 to
       18, one repeating an earlier answer.
     - The Encode and Decode modules of the thesis (Ch. 7), DIR = 1 tested first, and a trial
       is never taken when the bounds fixed by earlier decisions already answer it.
     - ``tests/rtl/tb_codec.sv`` (golden vectors, all 1024 round trips) and ``tb_search.sv``
       (17 to 18 in four bit-cycles, 511 to 514 in five, no trial with a known answer over
       all previous codes and inputs). The logic bench around the model (``logic``, Icarus)
       prints 4 bit-cycles for 17 to 18, 10 in MSB-first mode, 5 for 511 to 514 and no code
       error over the swept steps; fault encode_rule_y_own_pair (Rule Y on the slice's own
       pair) fails row logic_code_errors.
   * - 3
     - serious
     - The up array drawn under top_p: a +2.5 LSB input converts to 1023.
     - Arrays named by their top plate, "up" on top_n; the comparator sense is stated.
     - The sequence bench prints ``dir_step_mv``, the fall of top_p - top_n when DIR is set
       (about +2.3 mV), and checks every code.
   * - 4
     - serious
     - Previous code 1023 and an input of +1.21 V: no bit can move up and the search overruns.
     - The conversion ends at the end code when no bit can move, and the DIR test at +/-VREF
       is skipped.
     - ``tb_search.sv`` runs inputs to FS + 21 LSB and -21 LSB from every previous code in
       both modes; the sequence bench converts +/-1.21 V.
   * - 5
     - serious
     - PD with START high and CLK running: the dead comparator walks the DAC every frame and
       PD mid-search posts a false VALID.
     - PD aborts the search, parks the DAC at S0, holds sample and comp_en low, posts no
       VALID and sets the previous code to 512.
     - The pd bench (START high, CLK running, PD in cycle 12) prints the current and
       ``valid_in_pd``. The Icarus reset test (``reset``) raises PD in a search and prints
       no unknown output and no power-down error (rows logic_reset_unknowns and
       reset_power_down_errors).
   * - 6
     - serious
     - About 50 flops clocked at 2 MHz draw about 4.6 uW, above the whole macro budget.
     - DVDD is a pin of its own and the logic is budgeted at 1.0 uW with gated register
       banks. The wake, search and result banks are behind latch clock gates, mapped to the
       kit's dlclkp by the flow.
     - Open: the flow bench (OpenSTA report_power at tt with gate-level activity of the step
       sequence) gives 2.92 uW on the RLSB-first steps in the CI run of 6fc41ae (5.62 uW
       before the redesign of case 16), over the budget; the attempts and the reason are in
       doc/notes/logic-power.md. The project's row logic_power judges the flow's figure
       against the budget and stands in signoff/pending.
   * - 7
     - serious
     - The DC budget did not close with a 0.2% top-plate parasitic.
     - Parasitic budget of 20 fF per top plate, DC inputs at code centres, 25 fF of estimated
       wiring on each top plate until the array is drawn.
     - The dc bench at every corner; the extracted top-plate capacitance comes with the
       drawn array.
   * - 8
     - serious
     - A 26-frame whole-circuit bench takes about 9 min at tt.
     - No whole-circuit bench runs more than 18 frames; every bench's CPU time is logged.
     - ``make frame-time``; ``.ci/run`` prints the transient time of every run.
   * - 9
     - minor
     - The unit is 34.4 fF, not 32 fF (29.3 to 40.2 fF over the corners).
     - Drivers sized for 40 fF units.
     - The driver bench at ss_cold (``settle_ns``).
   * - 10
     - minor
     - VALID defined both as a change flag and as one pulse a conversion.
     - One VALID at the end of every conversion.
     - ``tb_search.sv`` waits for a VALID for every conversion and checks its code, repeated
       inputs included.

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - serious
     - The switches stayed on while START was low, so the boost capacitors drained and the
       first code after a long idle was wrong by hundreds of LSB.
     - sample is low while idle, in reset and in power-down, and the first frame closes the
       switches in cycle 0; the boost capacitor recharges whenever the switch is off.
     - The boot bench starts once with the boost capacitor empty (``cold_start_error_mv``);
       every whole-circuit bench idles with sample low for 10 us before its first frame.
   * - S2
     - serious
     - With START high through power-down, the first VALID after PD falls came from a sample
       taken at 2 us, before VCM had settled.
     - No frame starts until 20 cycles after PD falls (and after reset).
     - The wake bench holds START high, converts +7/8 of full scale and judges the first
       VALID code.
   * - S3
     - serious
     - AVDD at 1.98 V with DVDD at 1.62 V leaves the PMOS of every interface buffer fed by a
       high line partly on in power-down, about 100 nA in all.
     - DVDD must be tied to AVDD (port table). The interface buffers run on AVDD.
     - The benches tie DVDD to AVDD; a split supply is outside the port rules, so no bench
       runs one.
   * - S4
     - serious
     - With VCM clamped to VSS in power-down, an input centred on VCM at +7/8 of full scale
       goes to -0.53 V and forward-biases the sampling switch.
     - INP and INN must stay between VSS and AVDD in every state (port table); bench sources
       clip there.
     - The pd bench clips its source and prints ``input_na``.

Review of the first whole circuit
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 11
     - serious
     - VCM start-up under resistor mismatch: the precharge level came from its own 100 kohm
       pair, and 20 draws at ss_cold settled in up to 10.44 us, 2.18 mV off when vcm_fast
       fell; the 45 us divider bench had not reached its settled value.
     - The precharge puts the main strings' own segments in parallel (seven a side), so both
       levels come from the same resistors; an isolation switch keeps the strings' return to
       series off VCM and closes after a 1 us RC delay. The bench runs to 110 us.
     - Row vcm_settle_mismatch of signoff/neve_sar.toml (divider bench, 20 fixed-seed draws
       at every corner): at most 1.54 us at ss_cold; ``vcm_drift_uv`` below 0.1 uV over the
       last 10 us. A copy with every res_xhigh_po 7% longer, for the tempco that ngspice
       drops, gave at most 1.59 us.
   * - 12
     - serious
     - The comparator's SR latch and output inverter sat on the switched cmp_supply, so in
       power-down ``decision`` followed the rail's decay through mid-rail into the always-on
       logic, and one kit gate reading it drew microamps for seconds.
     - The stage that drives ``decision`` is a NOR of q_b and PD on the always-on AVDD, so PD
       holds ``decision`` low from the always-on side. No other net crosses from the switched
       rail: clk, comp_en and PD enter the comparator from AVDD buffers. Every whole-circuit
       bench reads ``decision`` through a kit buffer on AVDD.
     - Row pd_decay_current (pd_decay bench: the rail set by .ic at eight levels from AVDD
       to 0, latch holding 1 and 0): 38.4 nA worst at ff_hot; the first circuit gave 22.7 uA
       in the same bench. Fault comparator_isolation_tied (isolation input tied off) fails
       that row.
   * - 13
     - serious
     - A 1.2 V input step while tracking at ff_hot put the switch gate 2.05 V above the top
       plate for 9.6 ns with a 1 kohm source and 2.60 V with 100 ohm, and 2.95 V at the
       first track after a full-scale jump with a 0 ohm source.
     - A 450 ohm kit resistor between the pin and the channel takes most of a step, so the
       cell holds at any source impedance and the port table sets none. The switch is 15 um
       in two fingers, so the cell's Ron stays at 650 ohm at ss_cold, and the hold devices
       are W = 4, so an input edge in hold moves the gate by 2 mV at most.
     - Row switch_stress (boot bench, full-scale steps from 0 and 100 ohm, every terminal pair
       of every device, 10 mV resolution): 0.29 ns at ff_hot. At 1 mV resolution the bench
       prints 1.0 ns (``overstress_strict_ns``), the 2 mV dip of the gate in hold.
   * - 14
     - minor
     - Previous code 1023 and an input just above mid-scale jump the DAC from S0 to the
       recoded 1023 after the range decision, with a top-plate undershoot like the one at the
       return to S0.
     - No change: the case converts correctly at every corner. The undershoot comes before
       the switches close, and the switch's hold leakage is covered at the worst terminal
       voltages.
     - Sequence bench frame 13 (1023, then +0.5 LSB), every code checked; it prints
       ``hold_min_v``/``hold_max_v`` over all holds and ``from_full_min_v``/``from_full_max_v``
       for frame 13.
   * - 15
     - note
     - Charge per conversion grows with the distance of the operating code from mid-scale,
       because every conversion moves the DAC from S0 to the recoded previous code and back.
     - No change to the specification's rows, which sit at mid-scale.
     - Step bench at mid-scale (step_charge_ratio). The model bench prints the charge at
       seven operating codes in both modes (doc/blocks/model.md: at tt 0.68 pC at
       mid-scale, 13 to 15 pC at +/-64 and +/-256 LSB, against 30 to 33 pC MSB-first); the
       point 64 LSB above mid-scale agreed with the transistors to 0.16 %.
   * - 16
     - serious
     - The port table ties DVDD to AVDD, so the AVDD pin carries the logic's current, which the
       benches cannot see (the logic runs in d_cosim). The flow gave 5.62 uW of logic on the
       steps beside 0.50 uW of analog, and 2.23 uW (1.24 uA) in power-down with CLK running.
     - The logic was redesigned for energy: the search held in the DAC register without
       bounds, one root clock gate that closes once PD has parked the banks, a ripple frame
       counter, finer gates, no clock tree behind the root gate. Rows logic_power,
       logic_pd_current and logic_pd_current_hot, and goals for the tied pin. The step power
       fell to 2.92 uW and the power-down current at tt to 32 nA (met); the 1.0 uW budget is
       out of reach by its energy budget (14.3 of its 16 pJ go to what runs on every edge), and
       at ff_hot the logic's leakage alone is 249 nA. Both stand in signoff/pending with the
       goals; the fix for the leakage, a switched logic supply, is not built.
     - Flow bench (figures logic_power and logic_pd_current, and logic_pd_current_hot from the
       routed netlist on transistors); ``make logic-equivalence``, ``make search-exhaustive``,
       ``make rtl-tests`` and the logic bench for the pins; ``make logic-budget``;
       ``make logic-spice`` for the step sequence on transistors (doc/blocks/flow.md);
       doc/notes/logic-power.md and doc/notes/logic-pd-leakage.md.
   * - 17
     - serious
     - The array's top plate is capm wired on met4 with nothing above it. A met5 strap or
       shield laid over it at integration loads one side's top plate and gives that side a
       gain error that the array-only extraction does not show.
     - The layout script paints a met5 obstruction over the whole cell, written to the GDS as
       the met5 fill block and to the LEF as a met5 OBS; the datasheet's integration notes
       extend the keep-out over the top-plate route.
     - ``make layout`` checks that the keep-out covers the cell in GDS and LEF
       (scripts/cdac_keepout.py); tests/test_cdac_layout.py catches a planted copy without
       it; the lef check of signoff/cdac_array.toml reads the LEF. ``make met5-cost``
       extracted one array with a met5 plane over it: 627.7 fF more on the top plate, 3.39 %
       gain on that side, 15.2 LSB at 7/8 of full scale (doc/blocks/cdac_layout.md).
   * - 18
     - minor
     - The plan's fix for case 6 was a ripple frame counter; the counter was synchronous on
       CLK, five flip-flops every cycle, and no recorded attempt tried to lower it.
     - The frame counter ripples: bit 0 on the root clock, each further bit a dfrbp_1 clocked
       by the Q_N of the bit below, generated clocks in the SDC; PD clears it through the
       powered_down register.
     - ``make logic-equivalence`` (0 mismatches against the RTL of 4571811 in Icarus, Verilator
       and d_cosim); the energy budget's counter rows (5.6 pJ a frame) and the flow's power of
       its five flip-flops (0.33 uW, flow run at 3035aa2) against 5 x 46 fJ x 32 = 7.4 pJ for
       a synchronous counter's clock pins alone.
   * - 19
     - minor
     - The datasheet labelled the source-impedance row "extracted" while citing the boot
       bench, a schematic block bench.
     - The row is split: the conversion rows' 1 kohm (dc and sequence, extracted) and the
       switch stress row's 0 and 100 ohm (boot, schematic). Every row's Source column names
       the kind of its bench.
     - The datasheet's table was read row by row against the benches of signoff/neve_sar.toml
       and against the figures of the CI run of a13a56a that it cites; the model's linearity
       rows come from a separate model run, which was not repeated.

Open items found while building
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 40 30 22

   * - Severity
     - Case
     - Status
     - Covered by
   * - minor
     - boot_switch: the first cut's discharge device saw vin + AVDD (about 2.8 V) for about
       0.2 ns at the hold edge.
     - Fixed with the pedestal fix below (the discharge device is gone). The gate-boost
       pairs still reach 2.28 V for under 0.3 ns at ff_hot, inside case 13's bound.
     - boot bench ``stress_peak_v`` and ``overstress_ns`` (row switch_stress)
   * - minor
     - Returning the DAC to S0 from codes 1023 and 0 moves many bottom plates at once; the
       plates of the groups that hold are dragged along and the top plate overshoots, to
       -78 mV at ss_cold for a few nanoseconds on the extracted array in the CI run of
       signoff/neve_sar.toml (-145 mV with the first circuit's 25 fF wiring estimate).
     - Open; it comes before the switches close and no code error has been traced to it
       (case 14 above).
     - sequence bench ``top_min_v`` and ``hold_min_v``
   * - serious
     - The sampling switch stepped each top plate down by 5 to 9 mV at the hold edge, more at
       low input levels, so the sampled difference was off by 1.6 LSB near full scale at
       ff_hot, and dc_inputs and conversion_corners read 3 LSB there.
     - Fixed: the boost capacitor's discharge current was drawn from the input pin while the
       switch was still closed. The cell now cuts the pin off first and then releases the
       gate into the grounded boost capacitor (doc/notes).
     - boot bench ``pedestal_spread_mv`` (0.089 mV at ff_hot with the 15 um switch); sequence and dc benches at
       ff_hot (1 LSB)
   * - serious
     - In power-down with CLK running and START high the logic still drew 2.23 uW on DVDD
       (flow bench, power-down activity run): the clock root, the frame counter and the
       frame edge bank kept running.
     - Fixed with review case 16: one root clock gate closes once PD has parked the banks,
       and only it sees CLK. 32.0 nA at tt (OpenSTA) in the CI run of 6fc41ae; at ff_hot the
       logic's leakage, 249 nA, keeps logic_pd_current_hot open (signoff/pending).
     - flow bench ``pd_current_na`` (row logic_pd_current) and ``pd_current_hot_na``
   * - serious
     - The first drawing of the comparator crossed its latch outputs on tracks beside eval
       and eval_b, which switch in opposite directions at the firing edge; extracted, the
       latch left reset already tipped, and outn won every cycle, also with fp 2.7 mV below
       fn.
     - Fixed: the crossing lies between two vss shields and the latch verticals moved away
       from the clock gate (doc/notes). Offset without mismatch 0.27 mV at tt (offset bench
       with no draw, run outside sign-off).
     - comparator rows of signoff/neve_sar.toml on the extracted cell (dc, sequence, offset);
       the comparator bench on the extracted cell, run outside sign-off
   * - minor
     - Each top plate carries 28 to 29 fF to fixed nodes with the comparator and the switch
       drawn (top_plate bench, CI run of 0ce28a2), against the architecture's 20 fF: the drawn switch adds 10 to 11 fF against
       the 8.0 fF junction estimate and the comparator's input 5.9 fF against 3.6 fF.
     - Open (row top_plate_parasitic in signoff/pending). The DC rows hold with it; a
       smaller switch is bounded by the gate-stress fix (doc/notes).
     - top_plate bench (row top_plate_parasitic); dc and sequence rows
   * - minor
     - The drawn sampling switch takes 503 fJ a sample from AVDD at tt against 232 fJ on the
       schematic (boot bench of signoff/boot_switch.toml, CI run of 0ce28a2): the wiring of the minimum-size hold-edge chain slows it, and xpgate_up
       fights xpgate_start longer at the start of track.
     - Open; 31 nW a switch at 62.5 kS/s, counted in the step_power figure. Stronger chain devices
       or a chain placed beside its loads would take most of it back (doc/notes).
     - boot bench ``energy_fj`` in signoff/boot_switch.toml
   * - minor
     - The offset sigma over 20 draws at tt is 8.09 mV on the extracted comparator (CI run of
       0ce28a2) against 4.54 mV on the schematic (CI run of 6fc41ae); the kit's threshold mismatch puts both near 6 to 7 mV, so
       the schematic's figure was a low draw. The stretch rows for the offset are missed.
     - Kept: a sigma of one LSB needs 12 times the pair's area and about 40 fF more on each
       top plate. The search runs with mean plus 3 sigma of the extracted run (11.03 LSB).
     - offset bench (stretch rows); ``make rtl-tests``
   * - minor
     - With CLK running in power-down, the kit buffer that drove the comparator's clock
       toggled on AVDD at 2 MHz and charged the comparator's clock inputs, about 95 % of
       the analog power-down current (39.6 nA of AVDD plus VREF at ff_hot with the drawn
       comparator's clock wiring, CI run of 01a9e30).
     - Fixed: a kit OR gate with PD drives the comparator's clock and holds it high (reset)
       in power-down; 1.75 nA at ff_hot in the CI run of 0ce28a2 (doc/notes).
     - pd bench (rows pd_current and pd_current_hot_typical) and pd_decay bench
       (row pd_decay_current)
   * - serious
     - The README and datasheet called step_power and pd_current met, counting only the
       analog part of the tied AVDD pin.
     - Fixed in the documents; both rows are missed.
     - signoff/pending, goals macro_step_power and macro_pd_current
