/* Lucil Liberty view of corner tt_027C_1v80: written by `lucil liberty` from Lucil's own ngspice runs
   on the Magic-extracted netlists (with parasitic capacitance) and the kit's models, section
   tt of the combined sky130.lib.spice, at 27 C and 1.8 V. Input ramps are linear; a table's
   input transition is the ramp's 20-80 % time, its full swing taking that time / 0.6. */
library ("lucil_tt_027C_1v80") {
    technology("cmos");
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    revision : 1.0000000000;
    default_cell_leakage_power : 0.0000000000;
    default_fanout_load : 1.0000000000;
    default_inout_pin_cap : 0.0000000000;
    default_input_pin_cap : 0.0000000000;
    default_max_transition : 1.5000000000;
    default_output_pin_cap : 0.0000000000;
    default_operating_conditions : "tt_027C_1v80";
    operating_conditions ("tt_027C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 27.0000000000;
        tree_type : "balanced_tree";
    }
    power_lut_template ("power_outputs_1") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
        index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
    }
    lu_table_template ("del_1_5_5") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
        index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
    }
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.8000000000);
    voltage_map("VPWR", 1.8000000000);
    input_threshold_pct_fall : 50.0000000000;
    input_threshold_pct_rise : 50.0000000000;
    nom_process : 1.0000000000;
    nom_temperature : 27.0000000000;
    nom_voltage : 1.8000000000;
    output_threshold_pct_fall : 50.0000000000;
    output_threshold_pct_rise : 50.0000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.0000000000;
    slew_lower_threshold_pct_rise : 20.0000000000;
    slew_upper_threshold_pct_fall : 80.0000000000;
    slew_upper_threshold_pct_rise : 80.0000000000;

    cell ("inv_x1") {
        leakage_power () {
            value : 0.3101530000;
            when : "A";
        }
        leakage_power () {
            value : 0.0001127470;
            when : "!A";
        }
        area : 3.2844000000;
        cell_footprint : "lucil_inv";
        cell_leakage_power : 0.1551328735;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A") {
            capacitance : 0.0021590278;
            direction : "input";
            fall_capacitance : 0.0021589778;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0021590778;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("-0.0018062216, -0.0040990994, -0.0088806122, -0.0250318718, -0.0655144154", \
                        "-0.0021621644, -0.0044215946, -0.0091062890, -0.0251367218, -0.0655587710", \
                        "-0.0020458682, -0.0045081530, -0.0093120956, -0.0253273796, -0.0656642132", \
                        "-0.0004789736, -0.0033796898, -0.0086478128, -0.0251365922, -0.0656523872", \
                        "0.0040924828, 0.0006478048, -0.0054537632, -0.0233232434, -0.0647716697");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0064120304, 0.0090356744, 0.0140299184, 0.0303263984, 0.0708636584", \
                        "0.0062094944, 0.0087274424, 0.0137287784, 0.0301444184, 0.0707790584", \
                        "0.0066425024, 0.0089903864, 0.0137896184, 0.0300014984, 0.0706274984", \
                        "0.0084203804, 0.0105401144, 0.0150632984, 0.0307744184, 0.0709306184", \
                        "0.0130625264, 0.0147963584, 0.0188618384, 0.0337957184, 0.0729858584");
                }
            }
            max_capacitance : 0.0400000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0147485000, 0.0219010000, 0.0356228000, 0.0806937000, 0.1930240000", \
                        "0.0258087000, 0.0358866000, 0.0503523000, 0.0956440000, 0.2081010000", \
                        "0.0401272000, 0.0609340000, 0.0901798000, 0.1521550000, 0.2650660000", \
                        "0.0483871000, 0.0839627000, 0.1346890000, 0.2444180000, 0.4117460000", \
                        "0.0381476000, 0.0926375000, 0.1714110000, 0.3442300000, 0.6129290000");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0201742000, 0.0321541000, 0.0550168000, 0.1296390000, 0.3152400000", \
                        "0.0346795000, 0.0473070000, 0.0700261000, 0.1450290000, 0.3309960000", \
                        "0.0612573000, 0.0879975000, 0.1248870000, 0.2052800000, 0.3909170000", \
                        "0.0962931000, 0.1400050000, 0.2046490000, 0.3438500000, 0.5543960000", \
                        "0.1476850000, 0.2096040000, 0.3041440000, 0.5229410000, 0.8634490000");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0090577400, 0.0179403000, 0.0357278000, 0.0950651000, 0.2434130000", \
                        "0.0157483000, 0.0224931000, 0.0370990000, 0.0950659000, 0.2434140000", \
                        "0.0369037000, 0.0500912000, 0.0686429000, 0.1124260000, 0.2442630000", \
                        "0.0774273000, 0.0994454000, 0.1308730000, 0.1997120000, 0.3106510000", \
                        "0.1524970000, 0.1859460000, 0.2340500000, 0.3401760000, 0.5084720000");
                }
                related_pin : "A";
                rise_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0172045000, 0.0338661000, 0.0671764000, 0.1782020000, 0.4557520000", \
                        "0.0235647000, 0.0362345000, 0.0671808000, 0.1782030000, 0.4557520000", \
                        "0.0513539000, 0.0704779000, 0.0967651000, 0.1850220000, 0.4557520000", \
                        "0.0948443000, 0.1290520000, 0.1772420000, 0.2758280000, 0.4877890000", \
                        "0.1706100000, 0.2179780000, 0.2925790000, 0.4572120000, 0.6980300000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("tap") {
        area : 1.0948000000;
        cell_footprint : "lucil_tap";
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
    }

    cell ("fill1") {
        area : 1.0948000000;
        cell_footprint : "lucil_fill";
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
    }
}
