/* Lucil Liberty view of corner tt_027C_1v80: written by `lucil liberty` from Lucil's own ngspice runs
   on the Magic-extracted netlists (resistance and capacitance: extresist on the capacitance
   extraction, `lucil extract --rc`) and the kit's models, section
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
    lu_table_template ("vio_5_5") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
        index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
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

    cell ("dlat_p") {
        leakage_power () {
            value : 0.3405470000;
            when : "!D&!GATE&Q";
        }
        leakage_power () {
            value : 0.4437540000;
            when : "!D&!GATE&!Q";
        }
        leakage_power () {
            value : 0.6654270000;
            when : "!D&GATE&!Q";
        }
        leakage_power () {
            value : 0.1270620000;
            when : "D&!GATE&Q";
        }
        leakage_power () {
            value : 0.4437940000;
            when : "D&!GATE&!Q";
        }
        leakage_power () {
            value : 0.3487350000;
            when : "D&GATE&Q";
        }
        area : 10.9480000000;
        cell_footprint : "lucil_dlat_p";
        cell_leakage_power : 0.3948865000;
        latch ("IQ","IQ_N") {
            data_in : "D";
            enable : "GATE";
        }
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
        pin ("D") {
            capacitance : 0.0013354333;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0013268556;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0013440111;
            timing () {
                fall_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("0.1137776693, 0.1264892578, 0.1664428711, 0.2466674805, 0.3627421061", \
                        "0.0990966797, 0.1119384766, 0.1528727214, 0.2324422201, 0.3481852214", \
                        "0.0800903320, 0.0947672526, 0.1395670573, 0.2164713542, 0.3233439128", \
                        "0.0768066406, 0.0882466634, 0.1253255208, 0.1907958984, 0.2892150879", \
                        "0.0995930990, 0.1071675618, 0.1244710286, 0.1719360352, 0.2519531250");
                }
                related_pin : "GATE";
                rise_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("0.0769449870, 0.0883544922, 0.1242553711, 0.1782307943, 0.2305236816", \
                        "0.0937255859, 0.1053873698, 0.1428426107, 0.1955668132, 0.2375183105", \
                        "0.1733642578, 0.1826171875, 0.2054850260, 0.2443847656, 0.2933959961", \
                        "0.4317911784, 0.4300435384, 0.4098714193, 0.4031982422, 0.4323120117", \
                        "1.0186828613, 0.9938151042, 0.8848673503, 0.7929382324, 0.8078613281");
                }
                timing_type : "setup_falling";
            }
            timing () {
                fall_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("-0.0946044922, -0.1082275391, -0.1512817383, -0.2309122721, -0.3447123210", \
                        "-0.0811035156, -0.0948486328, -0.1380004883, -0.2176920573, -0.3306884766", \
                        "-0.0603149414, -0.0750528971, -0.1196289063, -0.1973876953, -0.3055623372", \
                        "-0.0526814779, -0.0643412272, -0.0991210938, -0.1651611328, -0.2653198242", \
                        "-0.0442159017, -0.0559895833, -0.0818888346, -0.1359558105, -0.2226562500");
                }
                related_pin : "GATE";
                rise_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("-0.0618082682, -0.0741210938, -0.1110717773, -0.1634602865, -0.2124938965", \
                        "-0.0735839844, -0.0857340495, -0.1207071940, -0.1683553060, -0.2152099609", \
                        "-0.1206298828, -0.1307373047, -0.1582845052, -0.1979573568, -0.2419230143", \
                        "-0.1870930990, -0.1970926921, -0.2193196615, -0.2581787109, -0.3065185547", \
                        "-0.2601440430, -0.2694498698, -0.2896525065, -0.3312377930, -0.3911132812");
                }
                timing_type : "hold_falling";
            }
        }
        pin ("GATE") {
            capacitance : 0.0025624111;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0023752778;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0027495444;
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.0400000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.1179280000, 0.1376260000, 0.1645910000, 0.2273830000, 0.3595790000", \
                        "0.1315260000, 0.1512150000, 0.1781710000, 0.2409760000, 0.3731770000", \
                        "0.1749600000, 0.1947490000, 0.2218210000, 0.2847690000, 0.4170650000", \
                        "0.2543620000, 0.2775750000, 0.3084480000, 0.3762760000, 0.5111010000", \
                        "0.3694860000, 0.3981550000, 0.4353790000, 0.5116630000, 0.6512900000");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0744778000, 0.0924188000, 0.1212500000, 0.2071920000, 0.4170730000", \
                        "0.0865297000, 0.1046480000, 0.1334640000, 0.2194020000, 0.4293150000", \
                        "0.1242860000, 0.1433360000, 0.1724400000, 0.2585290000, 0.4685660000", \
                        "0.1792800000, 0.2022260000, 0.2337430000, 0.3208260000, 0.5312580000", \
                        "0.2321940000, 0.2626680000, 0.3006920000, 0.3912360000, 0.6017880000");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0222922000, 0.0356271000, 0.0568629000, 0.1184550000, 0.2795920000", \
                        "0.0222842000, 0.0356854000, 0.0568647000, 0.1184620000, 0.2795930000", \
                        "0.0229817000, 0.0359602000, 0.0573370000, 0.1186090000, 0.2796200000", \
                        "0.0287152000, 0.0439113000, 0.0658479000, 0.1252470000, 0.2827940000", \
                        "0.0387260000, 0.0564855000, 0.0802440000, 0.1379540000, 0.2894270000");
                }
                related_pin : "D";
                rise_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0203740000, 0.0374668000, 0.0729640000, 0.1949690000, 0.5071930000", \
                        "0.0196860000, 0.0375551000, 0.0730449000, 0.1949780000, 0.5072050000", \
                        "0.0227474000, 0.0394236000, 0.0739668000, 0.1950710000, 0.5072030000", \
                        "0.0286726000, 0.0459090000, 0.0787225000, 0.1967220000, 0.5077490000", \
                        "0.0396478000, 0.0607543000, 0.0911761000, 0.2012770000, 0.5088640000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.1204540000, 0.1401150000, 0.1670100000, 0.2298450000, 0.3620530000", \
                        "0.1312770000, 0.1509840000, 0.1779290000, 0.2407440000, 0.3729570000", \
                        "0.1509640000, 0.1704670000, 0.1972930000, 0.2601760000, 0.3923990000", \
                        "0.1724830000, 0.1919600000, 0.2187910000, 0.2815640000, 0.4136340000", \
                        "0.1898230000, 0.2094450000, 0.2365540000, 0.2995450000, 0.4316730000");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0610301000, 0.0794479000, 0.1083880000, 0.1942650000, 0.4040560000", \
                        "0.0745035000, 0.0927862000, 0.1216130000, 0.2075590000, 0.4174250000", \
                        "0.1144570000, 0.1341760000, 0.1637370000, 0.2500940000, 0.4601770000", \
                        "0.1610690000, 0.1872870000, 0.2209840000, 0.3092590000, 0.5201770000", \
                        "0.2009070000, 0.2374170000, 0.2828260000, 0.3760030000, 0.5858280000");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0219340000, 0.0358799000, 0.0568847000, 0.1184780000, 0.2795870000", \
                        "0.0223141000, 0.0356586000, 0.0568916000, 0.1184940000, 0.2796000000", \
                        "0.0212157000, 0.0355080000, 0.0568090000, 0.1184040000, 0.2795930000", \
                        "0.0213600000, 0.0354383000, 0.0567150000, 0.1183300000, 0.2794820000", \
                        "0.0222022000, 0.0358112000, 0.0573234000, 0.1185920000, 0.2793320000");
                }
                related_pin : "GATE";
                rise_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0206406000, 0.0377001000, 0.0730174000, 0.1949780000, 0.5072060000", \
                        "0.0203960000, 0.0376486000, 0.0730196000, 0.1949770000, 0.5072050000", \
                        "0.0246666000, 0.0410030000, 0.0751331000, 0.1954390000, 0.5072460000", \
                        "0.0347871000, 0.0523911000, 0.0834301000, 0.1985270000, 0.5083180000", \
                        "0.0487068000, 0.0747332000, 0.1051770000, 0.2046150000, 0.5088730000");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
        }
    }

    cell ("dlat_n") {
        leakage_power () {
            value : 0.4437540000;
            when : "!D&!GATE_N&!Q";
        }
        leakage_power () {
            value : 0.5622200000;
            when : "!D&GATE_N&Q";
        }
        leakage_power () {
            value : 0.6654270000;
            when : "!D&GATE_N&!Q";
        }
        leakage_power () {
            value : 0.1270620000;
            when : "D&!GATE_N&Q";
        }
        leakage_power () {
            value : 0.3487350000;
            when : "D&GATE_N&Q";
        }
        leakage_power () {
            value : 0.6654670000;
            when : "D&GATE_N&!Q";
        }
        area : 10.9480000000;
        cell_footprint : "lucil_dlat_n";
        cell_leakage_power : 0.4687775000;
        latch ("IQ","IQ_N") {
            data_in : "D";
            enable : "!GATE_N";
        }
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
        pin ("D") {
            capacitance : 0.0013355028;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0013268944;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0013441111;
            timing () {
                fall_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("0.1243733724, 0.1375000000, 0.1796264648, 0.2570068359, 0.3713277181", \
                        "0.1415283203, 0.1549479167, 0.1971435547, 0.2713521322, 0.3779296875", \
                        "0.2185180664, 0.2310384115, 0.2693684896, 0.3352457682, 0.4389241536", \
                        "0.4884114583, 0.4951477051, 0.5112711589, 0.5375976563, 0.6015014648", \
                        "1.1139831543, 1.1127929687, 1.0837402344, 1.0371093750, 1.0418701172");
                }
                related_pin : "GATE_N";
                rise_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("0.0688720703, 0.0792236328, 0.1150268555, 0.1708455404, 0.2232259115", \
                        "0.0553222656, 0.0660807292, 0.1044514974, 0.1589457194, 0.2099609375", \
                        "0.0557006836, 0.0664062500, 0.0996907552, 0.1495361328, 0.1937255859", \
                        "0.0822224935, 0.0905354818, 0.1125081380, 0.1501464844, 0.1840209961", \
                        "0.1631266276, 0.1657816569, 0.1651814779, 0.1862182617, 0.2061767578");
                }
                timing_type : "setup_rising";
            }
            timing () {
                fall_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("-0.1077229818, -0.1216552734, -0.1644653320, -0.2417439779, -0.3524393717", \
                        "-0.1165527344, -0.1307373047, -0.1732788086, -0.2482096354, -0.3564961751", \
                        "-0.1717163086, -0.1853841146, -0.2242024740, -0.2908121745, -0.3925984701", \
                        "-0.2791625977, -0.2924601237, -0.3252766927, -0.3881835938, -0.4894409180", \
                        "-0.4232706706, -0.4365437826, -0.4674682617, -0.5328369141, -0.6448974609");
                }
                related_pin : "GATE_N";
                rise_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("-0.0504557292, -0.0614990234, -0.0992065430, -0.1536132813, -0.2051961263", \
                        "-0.0418945313, -0.0529785156, -0.0906168620, -0.1431783040, -0.1924641927", \
                        "-0.0398803711, -0.0508422852, -0.0826009115, -0.1304524740, -0.1759440104", \
                        "-0.0546508789, -0.0645955404, -0.0874430339, -0.1234130859, -0.1587524414", \
                        "-0.0957295736, -0.1049804688, -0.1240030924, -0.1499633789, -0.1732177734");
                }
                timing_type : "hold_rising";
            }
        }
        pin ("GATE_N") {
            capacitance : 0.0025392778;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0027391444;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0023394111;
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.0400000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.1168650000, 0.1365940000, 0.1635560000, 0.2262940000, 0.3584350000", \
                        "0.1307770000, 0.1505050000, 0.1774560000, 0.2402160000, 0.3723630000", \
                        "0.1744950000, 0.1943080000, 0.2213510000, 0.2842730000, 0.4165140000", \
                        "0.2540940000, 0.2773850000, 0.3082630000, 0.3760740000, 0.5108410000", \
                        "0.3693360000, 0.3980780000, 0.4353400000, 0.5116490000, 0.6512150000");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0768251000, 0.0948851000, 0.1237200000, 0.2097370000, 0.4196390000", \
                        "0.0882263000, 0.1061840000, 0.1350850000, 0.2211000000, 0.4310240000", \
                        "0.1247830000, 0.1438760000, 0.1730830000, 0.2592210000, 0.4692700000", \
                        "0.1794730000, 0.2023550000, 0.2339310000, 0.3210950000, 0.5315410000", \
                        "0.2323230000, 0.2626970000, 0.3007010000, 0.3913230000, 0.6019050000");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0223274000, 0.0354844000, 0.0568657000, 0.1183530000, 0.2795160000", \
                        "0.0223896000, 0.0355641000, 0.0568672000, 0.1183780000, 0.2795240000", \
                        "0.0230672000, 0.0360183000, 0.0573824000, 0.1185160000, 0.2795480000", \
                        "0.0287996000, 0.0440000000, 0.0658824000, 0.1251940000, 0.2827240000", \
                        "0.0388810000, 0.0566124000, 0.0803438000, 0.1379480000, 0.2893470000");
                }
                related_pin : "D";
                rise_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0212028000, 0.0379244000, 0.0731201000, 0.1949640000, 0.5072060000", \
                        "0.0206005000, 0.0375345000, 0.0730762000, 0.1950130000, 0.5071980000", \
                        "0.0226505000, 0.0394499000, 0.0741623000, 0.1951430000, 0.5072210000", \
                        "0.0283977000, 0.0458844000, 0.0788430000, 0.1967960000, 0.5077680000", \
                        "0.0394664000, 0.0606092000, 0.0911636000, 0.2013770000, 0.5088930000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0953823000, 0.1152020000, 0.1421490000, 0.2049050000, 0.3370110000", \
                        "0.1063730000, 0.1260580000, 0.1529190000, 0.2157170000, 0.3478270000", \
                        "0.1572810000, 0.1775040000, 0.2047370000, 0.2678840000, 0.4001660000", \
                        "0.2388170000, 0.2646630000, 0.2972270000, 0.3666120000, 0.5027510000", \
                        "0.3453050000, 0.3782480000, 0.4217320000, 0.5030140000, 0.6426590000");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0925884000, 0.1108110000, 0.1396480000, 0.2255540000, 0.4354980000", \
                        "0.1091150000, 0.1270610000, 0.1558620000, 0.2418360000, 0.4517630000", \
                        "0.1473990000, 0.1655580000, 0.1944980000, 0.2805630000, 0.4905170000", \
                        "0.1995350000, 0.2177720000, 0.2465880000, 0.3326420000, 0.5426470000", \
                        "0.2757890000, 0.2943880000, 0.3235380000, 0.4098730000, 0.6198910000");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0218569000, 0.0355190000, 0.0569203000, 0.1182810000, 0.2794830000", \
                        "0.0213108000, 0.0356013000, 0.0570165000, 0.1182440000, 0.2794630000", \
                        "0.0233969000, 0.0374038000, 0.0577461000, 0.1188100000, 0.2796030000", \
                        "0.0344525000, 0.0495016000, 0.0704133000, 0.1280820000, 0.2847720000", \
                        "0.0488251000, 0.0692932000, 0.0942438000, 0.1444730000, 0.2908120000");
                }
                related_pin : "GATE_N";
                rise_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0198410000, 0.0376901000, 0.0732288000, 0.1950500000, 0.5072180000", \
                        "0.0209480000, 0.0376525000, 0.0730542000, 0.1950180000, 0.5071880000", \
                        "0.0198333000, 0.0376774000, 0.0733659000, 0.1951400000, 0.5072520000", \
                        "0.0215234000, 0.0382637000, 0.0733399000, 0.1950530000, 0.5073750000", \
                        "0.0218164000, 0.0386439000, 0.0739838000, 0.1953990000, 0.5071590000");
                }
                timing_sense : "non_unate";
                timing_type : "falling_edge";
            }
        }
    }

    cell ("dlat_r") {
        leakage_power () {
            value : 0.4437300000;
            when : "!D&!GATE&!RESET_B&!Q";
        }
        leakage_power () {
            value : 0.5623040000;
            when : "!D&!GATE&RESET_B&Q";
        }
        leakage_power () {
            value : 0.4437540000;
            when : "!D&!GATE&RESET_B&!Q";
        }
        leakage_power () {
            value : 0.6654030000;
            when : "!D&GATE&!RESET_B&!Q";
        }
        leakage_power () {
            value : 0.6654270000;
            when : "!D&GATE&RESET_B&!Q";
        }
        leakage_power () {
            value : 0.4437320000;
            when : "D&!GATE&!RESET_B&!Q";
        }
        leakage_power () {
            value : 0.3488190000;
            when : "D&!GATE&RESET_B&Q";
        }
        leakage_power () {
            value : 0.4437940000;
            when : "D&!GATE&RESET_B&!Q";
        }
        leakage_power () {
            value : 0.6654880000;
            when : "D&GATE&!RESET_B&!Q";
        }
        leakage_power () {
            value : 0.5704930000;
            when : "D&GATE&RESET_B&Q";
        }
        area : 12.0428000000;
        cell_footprint : "lucil_dlat_r";
        cell_leakage_power : 0.5252944000;
        latch ("IQ","IQ_N") {
            clear : "!RESET_B";
            data_in : "D";
            enable : "GATE";
        }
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
        pin ("D") {
            capacitance : 0.0013364528;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0013276500;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0013452556;
            timing () {
                fall_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("0.1180664063, 0.1305175781, 0.1700683594, 0.2501139323, 0.3640299479", \
                        "0.1036621094, 0.1162109375, 0.1566772461, 0.2365112305, 0.3494974772", \
                        "0.0860229492, 0.0996093750, 0.1436360677, 0.2207438151, 0.3256835938", \
                        "0.0807454427, 0.0923156738, 0.1293131510, 0.1959228516, 0.2933349609", \
                        "0.1030273438, 0.1097920736, 0.1282145182, 0.1771545410, 0.2556152344");
                }
                related_pin : "GATE";
                rise_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("0.1054524740, 0.1165527344, 0.1558959961, 0.2220499674, 0.2944864909", \
                        "0.1232666016, 0.1347249349, 0.1746622721, 0.2372741699, 0.2991943359", \
                        "0.1947875977, 0.2057902018, 0.2384440104, 0.2893880208, 0.3565673828", \
                        "0.4485310872, 0.4514058431, 0.4426269531, 0.4409179688, 0.4787292480", \
                        "1.0349955241, 1.0204976400, 0.9274495443, 0.8184814453, 0.8111572266");
                }
                timing_type : "setup_falling";
            }
            timing () {
                fall_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("-0.0981363932, -0.1111816406, -0.1539184570, -0.2338663737, -0.3451416016", \
                        "-0.0851318359, -0.0979817708, -0.1407674154, -0.2209981283, -0.3315633138", \
                        "-0.0649291992, -0.0788574219, -0.1228841146, -0.2008056641, -0.3064982096", \
                        "-0.0556355794, -0.0671386719, -0.1025390625, -0.1691894531, -0.2677917480", \
                        "-0.0480794271, -0.0594889323, -0.0846964518, -0.1398010254, -0.2244873047");
                }
                related_pin : "GATE";
                rise_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("-0.0877929688, -0.0999023438, -0.1400756836, -0.2048177083, -0.2738810221", \
                        "-0.0977539063, -0.1099446615, -0.1494140625, -0.2095540365, -0.2760111491", \
                        "-0.1476562500, -0.1587524414, -0.1900227865, -0.2395426432, -0.3004150391", \
                        "-0.2294352214, -0.2393086751, -0.2628987630, -0.3057861328, -0.3658447266", \
                        "-0.3253946940, -0.3350626628, -0.3546956380, -0.3966064453, -0.4617919922");
                }
                timing_type : "hold_falling";
            }
        }
        pin ("GATE") {
            capacitance : 0.0025613528;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0023754500;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0027472556;
        }
        pin ("RESET_B") {
            capacitance : 0.0012801694;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0013010667;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0012592722;
            timing () {
                related_pin : "GATE";
                rise_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("0.1104980469, 0.1211181641, 0.1516113281, 0.2062947591, 0.2700174967", \
                        "0.1283691406, 0.1392822266, 0.1701660156, 0.2245585124, 0.2860717773", \
                        "0.1997314453, 0.2102864583, 0.2372233073, 0.2836914062, 0.3453369141", \
                        "0.4524698893, 0.4575093587, 0.4628499349, 0.4643554688, 0.4949340820", \
                        "1.0362833659, 1.0327453613, 0.9920247396, 0.9047241211, 0.8679199219");
                }
                timing_type : "recovery_falling";
            }
            timing () {
                related_pin : "GATE";
                rise_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("-0.0933430990, -0.1047363281, -0.1357910156, -0.1890625000, -0.2464070638", \
                        "-0.1033935547, -0.1147867839, -0.1456095378, -0.1976013184, -0.2558898926", \
                        "-0.1532592773, -0.1646321615, -0.1916503906, -0.2355550130, -0.2896525065", \
                        "-0.2358357747, -0.2466837565, -0.2711588542, -0.3105468750, -0.3614501953", \
                        "-0.3318339030, -0.3420613607, -0.3663940430, -0.4073181152, -0.4610595703");
                }
                timing_type : "removal_falling";
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.0400000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.1224390000, 0.1423890000, 0.1696750000, 0.2332080000, 0.3658450000", \
                        "0.1355760000, 0.1555220000, 0.1828110000, 0.2463570000, 0.3789980000", \
                        "0.1782290000, 0.1983350000, 0.2257350000, 0.2894210000, 0.4221540000", \
                        "0.2579590000, 0.2815060000, 0.3127710000, 0.3812770000, 0.5166210000", \
                        "0.3709890000, 0.4001570000, 0.4379890000, 0.5155020000, 0.6560360000");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.1011370000, 0.1230530000, 0.1564130000, 0.2461150000, 0.4565560000", \
                        "0.1132250000, 0.1351410000, 0.1684920000, 0.2581850000, 0.4686410000", \
                        "0.1542140000, 0.1766390000, 0.2101910000, 0.2998970000, 0.5104260000", \
                        "0.2218400000, 0.2481270000, 0.2843140000, 0.3757290000, 0.5871120000", \
                        "0.2951960000, 0.3291960000, 0.3733460000, 0.4693900000, 0.6808010000");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0217948000, 0.0361790000, 0.0578774000, 0.1191740000, 0.2800160000", \
                        "0.0218418000, 0.0362161000, 0.0578804000, 0.1191790000, 0.2800090000", \
                        "0.0224363000, 0.0370012000, 0.0581294000, 0.1194730000, 0.2800810000", \
                        "0.0289342000, 0.0444238000, 0.0664287000, 0.1261650000, 0.2832890000", \
                        "0.0396740000, 0.0576802000, 0.0815371000, 0.1396910000, 0.2904740000");
                }
                related_pin : "D";
                rise_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0246541000, 0.0447001000, 0.0811705000, 0.1989210000, 0.5081450000", \
                        "0.0249255000, 0.0446571000, 0.0811971000, 0.1989350000, 0.5081550000", \
                        "0.0255271000, 0.0457473000, 0.0817421000, 0.1990520000, 0.5081720000", \
                        "0.0325603000, 0.0528688000, 0.0875929000, 0.2018830000, 0.5092490000", \
                        "0.0436181000, 0.0694210000, 0.1029650000, 0.2078310000, 0.5106920000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.1225400000, 0.1424710000, 0.1696970000, 0.2332390000, 0.3658990000", \
                        "0.1339090000, 0.1539210000, 0.1812280000, 0.2447770000, 0.3774340000", \
                        "0.1541330000, 0.1740320000, 0.2013300000, 0.2648460000, 0.3975210000", \
                        "0.1759000000, 0.1956640000, 0.2228190000, 0.2862720000, 0.4187970000", \
                        "0.1930400000, 0.2129410000, 0.2404000000, 0.3041140000, 0.4366720000");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0804085000, 0.1023940000, 0.1363040000, 0.2263130000, 0.4366780000", \
                        "0.0923658000, 0.1143430000, 0.1482020000, 0.2382200000, 0.4486270000", \
                        "0.1357360000, 0.1585210000, 0.1928500000, 0.2829180000, 0.4934850000", \
                        "0.1937090000, 0.2223400000, 0.2608420000, 0.3539150000, 0.5658250000", \
                        "0.2519040000, 0.2911390000, 0.3438300000, 0.4431890000, 0.6540740000");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0217956000, 0.0362011000, 0.0579281000, 0.1192180000, 0.2800270000", \
                        "0.0222710000, 0.0364740000, 0.0578148000, 0.1193320000, 0.2800480000", \
                        "0.0216070000, 0.0357415000, 0.0576137000, 0.1194250000, 0.2801380000", \
                        "0.0210436000, 0.0358023000, 0.0576861000, 0.1191310000, 0.2799720000", \
                        "0.0219366000, 0.0364752000, 0.0583275000, 0.1193290000, 0.2797510000");
                }
                related_pin : "GATE";
                rise_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0248250000, 0.0448982000, 0.0817214000, 0.1991250000, 0.5081470000", \
                        "0.0250430000, 0.0447606000, 0.0817440000, 0.1991400000, 0.5081500000", \
                        "0.0271655000, 0.0470256000, 0.0834540000, 0.1995380000, 0.5082040000", \
                        "0.0378603000, 0.0585937000, 0.0925010000, 0.2042730000, 0.5099070000", \
                        "0.0527205000, 0.0838882000, 0.1186060000, 0.2122880000, 0.5110370000");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
            timing () {
                cell_fall ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0758531000, 0.0937457000, 0.1168280000, 0.1717240000, 0.3006120000", \
                        "0.0917878000, 0.1096500000, 0.1328160000, 0.1877570000, 0.3166520000", \
                        "0.1504570000, 0.1688970000, 0.1920640000, 0.2469660000, 0.3759710000", \
                        "0.2422640000, 0.2668090000, 0.2937390000, 0.3504560000, 0.4799310000", \
                        "0.3545480000, 0.3863670000, 0.4171160000, 0.4757010000, 0.6050240000");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0184502000, 0.0314856000, 0.0483665000, 0.1079190000, 0.2748210000", \
                        "0.0193759000, 0.0312874000, 0.0481177000, 0.1077920000, 0.2748110000", \
                        "0.0200916000, 0.0325965000, 0.0487441000, 0.1078470000, 0.2747810000", \
                        "0.0299566000, 0.0434938000, 0.0564093000, 0.1103830000, 0.2756010000", \
                        "0.0440904000, 0.0582787000, 0.0657317000, 0.1135590000, 0.2762070000");
                }
                related_pin : "RESET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
            }
        }
    }
}
