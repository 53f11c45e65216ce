/* Small Liberty case of the datasheet tests: the latch, 3 by 3 tables */
library ("latch_tt") {
    time_unit : "1ns";
    capacitive_load_unit (1.0, "pf");
    leakage_power_unit : "1nW";
    operating_conditions ("tt_025C_1v80") {
        process : 1.0;
        temperature : 25.0;
        voltage : 1.80;
    }
    voltage_map ("VPWR", 1.80);
    voltage_map ("VPB", 1.80);
    voltage_map ("VGND", 0.00);
    voltage_map ("VNB", 0.00);
    lu_table_template ("delay_3x3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.1, 1.5");
        index_2 ("0.0005, 0.005, 0.13");
    }
    lu_table_template ("constraint_3x3") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("0.01, 0.2, 1.5");
        index_2 ("0.01, 0.2, 1.5");
    }
    lu_table_template ("width_3") {
        variable_1 : "related_pin_transition";
        index_1 ("0.01, 0.2, 1.5");
    }
    cell ("sleepshift__isolatch_1") {
        area : 17.5168;
        is_isolation_cell : "true";
        leakage_power () {
            value : 0.0018;
            when : "!D&!Q&SLEEP_B";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 0.0036;
            when : "!D&!Q&SLEEP_B";
            related_pg_pin : "VPB";
        }
        leakage_power () {
            value : 0.0009;
            when : "D&Q&SLEEP_B";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 0.0054;
            when : "D&Q&SLEEP_B";
            related_pg_pin : "VPB";
        }
        leakage_power () {
            value : 0.0027;
            when : "!D&!Q&!SLEEP_B";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 0.0018;
            when : "!D&!Q&!SLEEP_B";
            related_pg_pin : "VPB";
        }
        leakage_power () {
            value : 0.0009;
            when : "!D&Q&!SLEEP_B";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 0.0072;
            when : "!D&Q&!SLEEP_B";
            related_pg_pin : "VPB";
        }
        leakage_power () {
            value : 0.0036;
            when : "D&!Q&!SLEEP_B";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 0.0018;
            when : "D&!Q&!SLEEP_B";
            related_pg_pin : "VPB";
        }
        leakage_power () {
            value : 0.0009;
            when : "D&Q&!SLEEP_B";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 0.0063;
            when : "D&Q&!SLEEP_B";
            related_pg_pin : "VPB";
        }
        pg_pin ("VGND") { pg_type : "primary_ground"; voltage_name : "VGND"; }
        pg_pin ("VNB") { pg_type : "pwell"; voltage_name : "VNB"; }
        pg_pin ("VPB") { pg_type : "nwell"; voltage_name : "VPB"; }
        pg_pin ("VPWR") { pg_type : "primary_power"; voltage_name : "VPWR"; }
        latch ("IQ", "IQ_N") {
            data_in : "D";
            enable : "SLEEP_B";
        }
        pin ("D") {
            direction : "input";
            rise_capacitance : 0.0017;
            fall_capacitance : 0.0016;
            related_power_pin : "VPWR";
            isolation_cell_data_pin : "true";
            timing () {
                related_pin : "SLEEP_B";
                timing_type : "setup_falling";
                rise_constraint ("constraint_3x3") {
                    values ( \
                    "0.10, 0.12, 0.20", \
                    "0.08, 0.10, 0.18", \
                    "0.02, 0.04, 0.12");
                }
                fall_constraint ("constraint_3x3") {
                    values ( \
                    "0.15, 0.17, 0.30", \
                    "0.13, 0.15, 0.28", \
                    "0.05, 0.07, 0.21");
                }
            }
            timing () {
                related_pin : "SLEEP_B";
                timing_type : "hold_falling";
                rise_constraint ("constraint_3x3") {
                    values ( \
                    "-0.05, -0.08, -0.20", \
                    "0.01, -0.02, -0.15", \
                    "0.11, 0.09, -0.03");
                }
                fall_constraint ("constraint_3x3") {
                    values ( \
                    "-0.04, -0.06, -0.18", \
                    "0.02, -0.01, -0.12", \
                    "0.09, 0.07, -0.02");
                }
            }
        }
        pin ("SLEEP_B") {
            direction : "input";
            rise_capacitance : 0.0021;
            fall_capacitance : 0.0022;
            related_power_pin : "VPWR";
            clock : "true";
            isolation_cell_enable_pin : "true";
            timing () {
                related_pin : "SLEEP_B";
                timing_type : "min_pulse_width";
                rise_constraint ("width_3") {
                    values ( \
                    "0.20, 0.31, 1.12");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "D";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_3x3") {
                    values ( \
                    "0.20, 0.25, 1.40", \
                    "0.22, 0.27, 1.42", \
                    "0.40, 0.45, 1.60");
                }
                rise_transition ("delay_3x3") {
                    values ( \
                    "0.03, 0.06, 1.10", \
                    "0.04, 0.07, 1.11", \
                    "0.20, 0.22, 1.20");
                }
                cell_fall ("delay_3x3") {
                    values ( \
                    "0.24, 0.29, 1.00", \
                    "0.26, 0.31, 1.02", \
                    "0.50, 0.55, 1.26");
                }
                fall_transition ("delay_3x3") {
                    values ( \
                    "0.02, 0.05, 0.70", \
                    "0.03, 0.06, 0.71", \
                    "0.15, 0.17, 0.80");
                }
            }
            timing () {
                related_pin : "SLEEP_B";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("delay_3x3") {
                    values ( \
                    "0.30, 0.35, 1.50", \
                    "0.32, 0.37, 1.52", \
                    "0.60, 0.65, 1.80");
                }
                rise_transition ("delay_3x3") {
                    values ( \
                    "0.03, 0.06, 1.10", \
                    "0.04, 0.07, 1.11", \
                    "0.20, 0.22, 1.20");
                }
                cell_fall ("delay_3x3") {
                    values ( \
                    "0.28, 0.33, 1.04", \
                    "0.30, 0.35, 1.06", \
                    "0.58, 0.63, 1.32");
                }
                fall_transition ("delay_3x3") {
                    values ( \
                    "0.02, 0.05, 0.70", \
                    "0.03, 0.06, 0.71", \
                    "0.15, 0.17, 0.80");
                }
            }
        }
    }
}
