* NEVE-SAR macro: sar_analog with the conversion logic in d_cosim
.subckt neve_sar inp inn vcm avdd vss vref clk rst_n start pd msb_first
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 valid
+ cycles0 cycles1 cycles2 cycles3 cycles4

* the logic's first gate on decision, on DVDD (tied to AVDD)
* A bridge draws no current and has no threshold, so the bridge reads this kit gate's output
* and decision sees a real load.
xdecision_gate decision vss vss avdd avdd decision_logic sky130_fd_sc_hd__buf_1

* logic inputs
ain [clk rst_n start pd msb_first decision_logic] [dclk drst_n dstart dpd dmsb ddecision] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

alogic [dclk drst_n dstart dpd dmsb ddecision]
+ [dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dl8 dl9 dl10 dl11 dl12 dl13 dl14 dl15 dl16 dl17 dl18 dl19
+  dsample dcomp_en dvcm_fast dc0 dc1 dc2 dc3 dc4 dc5 dc6 dc7 dc8 dc9 dvalid dy0 dy1 dy2 dy3 dy4]
+ sar_logic_model
.model sar_logic_model d_cosim simulation="$ROOT/build/cosim/sar_cosim.so" delay=100p

* logic outputs: 0.5 ns edges into the kit buffers
aout [dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dl8 dl9 dl10 dl11 dl12 dl13 dl14 dl15 dl16 dl17 dl18 dl19
+     dsample dcomp_en dvcm_fast]
+    [line0 line1 line2 line3 line4 line5 line6 line7 line8 line9 line10 line11 line12 line13
+     line14 line15 line16 line17 line18 line19 line_sample line_comp_en line_vcm_fast] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.5n t_fall=0.5n

* result pins, read by the bench at 1 V
aresult [dc0 dc1 dc2 dc3 dc4 dc5 dc6 dc7 dc8 dc9 dvalid dy0 dy1 dy2 dy3 dy4]
+       [code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 valid
+        cycles0 cycles1 cycles2 cycles3 cycles4] result_out
.model result_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n

xanalog inp inn vcm avdd vss vref clk pd
+ line0 line1 line2 line3 line4 line5 line6 line7 line8 line9
+ line10 line11 line12 line13 line14 line15 line16 line17 line18 line19
+ line_sample line_comp_en line_vcm_fast decision sar_analog
.ends
