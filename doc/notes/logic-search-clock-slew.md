# Logic: slew of the search clock

Without a clock tree behind the root gate, the search gate drives 17 flip-flops, the two DAC
gates and the wire between them. As a `dlclkp_1` it left 1.62 ns of slew at ss on every pin of
that net against the Liberty's 1.5 ns, and its output just over its 0.08 pF limit: 16 to 28 slew and
capacitance violations in five flow runs of the design, and none in two others, as placement
moved the cells. flow/figures.tcl only printed the count.

Fix: the search gate is a `dlclkp_2` (the same CLK pin energy, 5 fJ more per output edge), and
flow/figures.tcl now fails on any slew or capacitance violation.
