/* Small Liberty case of the datasheet tests: one cell, 3 by 3 tables */
library ("small_tt") {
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
        index_1 ("0.01, 0.08, 0.2");
        index_2 ("0.0005, 0.002, 0.006");
    }
    cell ("small__iso0p_1") {
        area : 10.0096;
        is_isolation_cell : "true";
        leakage_power () {
            value : 0.0036;
            when : "!A&!SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 0.0018;
            when : "!A&!SLEEP";
            related_pg_pin : "VPB";
        }
        leakage_power () {
            value : 0.0009;
            when : "!A&SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 0.0009;
            when : "!A&SLEEP";
            related_pg_pin : "VPB";
        }
        leakage_power () {
            value : 0.0009;
            when : "A&!SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 0.0009;
            when : "A&!SLEEP";
            related_pg_pin : "VPB";
        }
        leakage_power () {
            value : 0.0009;
            when : "A&SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 0.0009;
            when : "A&SLEEP";
            related_pg_pin : "VPB";
        }
        pg_pin ("VGND") { pg_type : "primary_ground"; voltage_name : "VGND"; }
        pg_pin ("VNB") { pg_type : "pwell"; voltage_name : "VNB"; }
        pg_pin ("VPB") { pg_type : "nwell"; voltage_name : "VPB"; }
        pg_pin ("VPWR") { pg_type : "primary_power"; voltage_name : "VPWR"; }
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
            rise_capacitance : 0.0021;
            fall_capacitance : 0.0019;
            related_power_pin : "VPWR";
        }
        pin ("SLEEP") {
            direction : "input";
            capacitance : 0.002;
            rise_capacitance : 0.002;
            fall_capacitance : 0.002;
            related_power_pin : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A & !SLEEP)";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                cell_rise ("delay_3x3") {
                    values ( \
                    "0.1, 0.15, 0.25", \
                    "0.12, 0.2, 0.3", \
                    "0.2, 0.4, 0.6");
                }
                rise_transition ("delay_3x3") {
                    values ("0.01, 0.02, 0.03", "0.02, 0.03, 0.04", "0.03, 0.04, 0.05");
                }
                cell_fall ("delay_3x3") {
                    values ("1.1, 1.15, 1.25", "1.12, 1.2, 1.3", "1.2, 1.4, 1.6");
                }
                fall_transition ("delay_3x3") {
                    values ("0.01, 0.02, 0.03", "0.02, 0.03, 0.04", "0.03, 0.04, 0.05");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                cell_rise ("delay_3x3") {
                    values ("0.3, 0.35, 0.45", "0.32, 0.4, 0.5", "0.4, 0.6, 0.8");
                }
                rise_transition ("delay_3x3") {
                    values ("0.01, 0.02, 0.03", "0.02, 0.03, 0.04", "0.03, 0.04, 0.05");
                }
                cell_fall ("delay_3x3") {
                    values ("0.5, 0.55, 0.65", "0.52, 0.6, 0.7", "0.6, 0.8, 1.0");
                }
                fall_transition ("delay_3x3") {
                    values ("0.01, 0.02, 0.03", "0.02, 0.03, 0.04", "0.03, 0.04, 0.05");
                }
            }
        }
    }
}
