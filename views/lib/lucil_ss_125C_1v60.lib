/* Lucil Liberty view of corner ss_125C_1v60: written by `lucil liberty` from Lucil's own ngspice runs
   on the Magic-extracted netlists (with parasitic capacitance) and the kit's models, section
   ss of the combined sky130.lib.spice, at 125 C and 1.6 V. Input ramps are linear; a table's
   input transition is the ramp's 20-80 % time, its full swing taking that time / 0.6. */
library ("lucil_ss_125C_1v60") {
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
    default_operating_conditions : "ss_125C_1v60";
    operating_conditions ("ss_125C_1v60") {
        voltage : 1.6000000000;
        process : 1.0000000000;
        temperature : 125.0000000000;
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
    voltage_map("VPB", 1.6000000000);
    voltage_map("VPWR", 1.6000000000);
    input_threshold_pct_fall : 50.0000000000;
    input_threshold_pct_rise : 50.0000000000;
    nom_process : 1.0000000000;
    nom_temperature : 125.0000000000;
    nom_voltage : 1.6000000000;
    output_threshold_pct_fall : 50.0000000000;
    output_threshold_pct_rise : 50.0000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.0000000000;
    slew_lower_threshold_pct_rise : 20.0000000000;
    slew_upper_threshold_pct_fall : 80.0000000000;
    slew_upper_threshold_pct_rise : 80.0000000000;

    cell ("inv_x1") {
        leakage_power () {
            value : 5.3174600000;
            when : "A";
        }
        leakage_power () {
            value : 0.0141504000;
            when : "!A";
        }
        area : 3.2844000000;
        cell_footprint : "lucil_inv";
        cell_leakage_power : 2.6658052000;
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
            capacitance : 0.0021403156;
            direction : "input";
            fall_capacitance : 0.0021403750;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0021402562;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("-0.0012877112, -0.0031105672, -0.0068986104, -0.0196663816, -0.0516556840", \
                        "-0.0015935528, -0.0033605816, -0.0070615272, -0.0197384392, -0.0516861576", \
                        "-0.0016364312, -0.0035228024, -0.0072724136, -0.0198943256, -0.0517657096", \
                        "-0.0009255448, -0.0030288920, -0.0070109928, -0.0198744280, -0.0518077336", \
                        "0.0013343048, -0.0010800376, -0.0054800104, -0.0189859144, -0.0513927125");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0053087068, 0.0073401788, 0.0112434748, 0.0240836348, 0.0560978748", \
                        "0.0050932828, 0.0071162908, 0.0110748348, 0.0240018748, 0.0560634748", \
                        "0.0052357468, 0.0071364188, 0.0109874748, 0.0238754748, 0.0559823548", \
                        "0.0061069948, 0.0078671868, 0.0115353148, 0.0241236348, 0.0560372348", \
                        "0.0084669468, 0.0100179868, 0.0134244348, 0.0255247548, 0.0568721148");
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
                    values("0.0230268000, 0.0346473000, 0.0570194000, 0.1306450000, 0.3142240000", \
                        "0.0384851000, 0.0506152000, 0.0733774000, 0.1474610000, 0.3312580000", \
                        "0.0729392000, 0.0980397000, 0.1330290000, 0.2114070000, 0.3953980000", \
                        "0.1228510000, 0.1673980000, 0.2303670000, 0.3638120000, 0.5682030000", \
                        "0.1937490000, 0.2638870000, 0.3643790000, 0.5809660000, 0.9087110000");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0262694000, 0.0413551000, 0.0703272000, 0.1655370000, 0.4028370000", \
                        "0.0411453000, 0.0560320000, 0.0852443000, 0.1809640000, 0.4185610000", \
                        "0.0690517000, 0.1001150000, 0.1422870000, 0.2402100000, 0.4779340000", \
                        "0.0911577000, 0.1461820000, 0.2245850000, 0.3869020000, 0.6385020000", \
                        "0.0976302000, 0.1793370000, 0.3011980000, 0.5698880000, 0.9680140000");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0156070000, 0.0302990000, 0.0597135000, 0.1578000000, 0.4030240000", \
                        "0.0189029000, 0.0311287000, 0.0597156000, 0.1578000000, 0.4030240000", \
                        "0.0441028000, 0.0598145000, 0.0822603000, 0.1617200000, 0.4030240000", \
                        "0.0904838000, 0.1178260000, 0.1560910000, 0.2392870000, 0.4258610000", \
                        "0.1708880000, 0.2148190000, 0.2757570000, 0.4060020000, 0.6096210000");
                }
                related_pin : "A";
                rise_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0232764000, 0.0445104000, 0.0869866000, 0.2285540000, 0.5824550000", \
                        "0.0272679000, 0.0452707000, 0.0869882000, 0.2285540000, 0.5824550000", \
                        "0.0609298000, 0.0816697000, 0.1111080000, 0.2311840000, 0.5824550000", \
                        "0.1139430000, 0.1538110000, 0.2070750000, 0.3156290000, 0.6004910000", \
                        "0.1952610000, 0.2576940000, 0.3482590000, 0.5326770000, 0.7994970000");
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
