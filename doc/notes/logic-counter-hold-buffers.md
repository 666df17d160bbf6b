# Logic: hold buffers on the frame counter's outputs

With CYCLES taken from the frame counter on the search's last edge, the counter's bits fed the
result bank, whose clock passes three gates (root, control, result) while the counter's bit 0
sits behind one. Hold repair put two delay cells in series on bit 0 and two on bit 1, nets that
switch on every edge or every other edge: 0.25 uW of hold buffers on the steps (flow run with
CTS limited to the clk port, before the fix).

Fix: CYCLES is a five-bit count of decisions in the search control bank, copied to the result
bank on the last edge, and the frame-end limit of a search counts decisions too, so the DAC
banks take nothing from the counter. The hold buffers on the steps dropped to 0.08 uW.
