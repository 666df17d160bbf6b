/* Two cells with round tables; supply 2 V, so V^2 = 4 */
library ("sky130_fd_sc_hd__tiny") {
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    capacitive_load_unit(1.0000000000, "pf");
    nom_voltage : 2.0000000000;
    voltage_map("VPWR", 2.0000000000);
    voltage_map("VGND", 0.0000000000);
    power_lut_template ("power_inputs_1") {
        variable_1 : "input_transition_time";
        index_1("1, 2");
    }
    power_lut_template ("power_outputs_1") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }
    /* load first, slew second */
    power_lut_template ("power_load_slew") {
        variable_1 : "total_output_net_capacitance";
        variable_2 : "input_transition_time";
        index_1("0.0010000000, 0.0110000000");
        index_2("0.1000000000, 0.5000000000");
    }
    cell ("sky130_fd_sc_hd__dfxtp_1") {
        pin ("CLK") {
            capacitance : 0.0020000000;
            clock : "true";
            direction : "input";
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.1000000000, 0.5000000000");
                    values("0.0200000000, 0.0600000000");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.1000000000, 0.5000000000");
                    values("0.0100000000, 0.0300000000");
                }
            }
        }
        pin ("D") {
            capacitance : 0.0015000000;
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.1000000000, 0.5000000000");
                    index_2("0.0010000000, 0.0110000000");
                    values("0.0020000000, -0.0100000000", \
                        "0.0060000000, -0.0140000000");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.1000000000, 0.5000000000");
                    index_2("0.0010000000, 0.0110000000");
                    values("0.0100000000, 0.0300000000", \
                        "0.0500000000");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__nand2_1") {
        pin ("A") {
            capacitance : 0.0023000000;
            direction : "input";
        }
        pin ("B") {
            capacitance : 0.0023000000;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
            internal_power () {
                fall_power ("power_load_slew") {
                    values("0.0000000000, 0.0040000000", \
                        "-0.0200000000, -0.0160000000");
                }
                related_pin : "A";
                rise_power ("power_load_slew") {
                    values("0.0040000000, 0.0080000000", \
                        "0.0240000000, 0.0280000000");
                }
                when : "B";
            }
            internal_power () {
                fall_power ("scalar") {
                    values("0.0010000000");
                }
                related_pin : "A";
                rise_power ("scalar") {
                    values("0.0050000000");
                }
                when : "!B";
            }
            internal_power () {
                fall_power ("scalar") {
                    values("0.0100000000");
                }
                related_pin : "B";
                rise_power ("scalar") {
                    values("0.0200000000");
                }
            }
        }
    }
}
