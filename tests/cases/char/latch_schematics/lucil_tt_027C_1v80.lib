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
            capacitance : 0.0013348361;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0013262833;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0013433889;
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
            capacitance : 0.0025610833;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0023715611;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0027506056;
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
                    values("0.1178000000, 0.1374900000, 0.1644540000, 0.2272400000, 0.3594310000", \
                        "0.1313880000, 0.1510700000, 0.1780250000, 0.2408250000, 0.3730220000", \
                        "0.1748270000, 0.1946110000, 0.2216830000, 0.2846270000, 0.4169210000", \
                        "0.2542710000, 0.2774900000, 0.3083620000, 0.3761920000, 0.5110180000", \
                        "0.3694420000, 0.3981070000, 0.4353330000, 0.5116160000, 0.6512440000");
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
                    values("0.0222807000, 0.0355866000, 0.0568614000, 0.1184500000, 0.2795910000", \
                        "0.0222782000, 0.0356470000, 0.0568644000, 0.1184570000, 0.2795920000", \
                        "0.0229694000, 0.0359657000, 0.0573562000, 0.1186010000, 0.2796180000", \
                        "0.0286829000, 0.0439097000, 0.0658510000, 0.1252480000, 0.2827940000", \
                        "0.0387059000, 0.0564810000, 0.0802452000, 0.1379520000, 0.2894280000");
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
                    values("0.1204560000, 0.1401170000, 0.1670120000, 0.2298460000, 0.3620540000", \
                        "0.1312790000, 0.1509870000, 0.1779320000, 0.2407460000, 0.3729600000", \
                        "0.1509650000, 0.1704680000, 0.1972940000, 0.2601770000, 0.3924000000", \
                        "0.1724840000, 0.1919600000, 0.2187920000, 0.2815640000, 0.4136350000", \
                        "0.1898230000, 0.2094450000, 0.2365550000, 0.2995450000, 0.4316720000");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0611256000, 0.0795379000, 0.1084790000, 0.1943580000, 0.4041500000", \
                        "0.0745954000, 0.0928754000, 0.1217040000, 0.2076510000, 0.4175180000", \
                        "0.1146060000, 0.1343180000, 0.1638810000, 0.2502290000, 0.4603130000", \
                        "0.1613250000, 0.1875160000, 0.2212020000, 0.3094710000, 0.5203890000", \
                        "0.2012630000, 0.2377390000, 0.2831310000, 0.3762870000, 0.5861110000");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0219339000, 0.0358805000, 0.0568849000, 0.1184780000, 0.2795870000", \
                        "0.0223144000, 0.0356596000, 0.0568914000, 0.1184940000, 0.2796000000", \
                        "0.0212164000, 0.0355085000, 0.0568060000, 0.1184040000, 0.2795930000", \
                        "0.0213602000, 0.0354390000, 0.0567151000, 0.1183290000, 0.2794820000", \
                        "0.0222024000, 0.0358126000, 0.0573236000, 0.1185900000, 0.2793320000");
                }
                related_pin : "GATE";
                rise_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0205999000, 0.0376856000, 0.0730182000, 0.1949780000, 0.5072060000", \
                        "0.0203568000, 0.0376348000, 0.0730209000, 0.1949770000, 0.5072050000", \
                        "0.0246336000, 0.0409755000, 0.0751347000, 0.1954390000, 0.5072470000", \
                        "0.0347734000, 0.0523399000, 0.0833816000, 0.1985120000, 0.5083190000", \
                        "0.0485879000, 0.0746766000, 0.1051240000, 0.2046060000, 0.5088710000");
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
            capacitance : 0.0013354806;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0013275444;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0013434167;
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
            capacitance : 0.0025395944;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0027384333;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0023407556;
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
                    values("0.1167430000, 0.1364630000, 0.1634230000, 0.2261560000, 0.3582910000", \
                        "0.1306450000, 0.1503640000, 0.1773130000, 0.2400680000, 0.3722110000", \
                        "0.1743640000, 0.1941720000, 0.2212080000, 0.2841320000, 0.4163720000", \
                        "0.2540050000, 0.2773010000, 0.3081790000, 0.3759910000, 0.5107590000", \
                        "0.3692930000, 0.3980320000, 0.4352940000, 0.5116030000, 0.6511690000");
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
                    values("0.0222954000, 0.0354879000, 0.0568602000, 0.1183440000, 0.2795140000", \
                        "0.0223698000, 0.0355161000, 0.0568640000, 0.1183700000, 0.2795220000", \
                        "0.0230424000, 0.0360234000, 0.0574023000, 0.1185070000, 0.2795450000", \
                        "0.0287648000, 0.0439969000, 0.0658841000, 0.1251950000, 0.2827250000", \
                        "0.0388617000, 0.0566073000, 0.0803445000, 0.1379460000, 0.2893490000");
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
                    values("0.0953717000, 0.1151910000, 0.1421390000, 0.2048940000, 0.3370000000", \
                        "0.1063640000, 0.1260500000, 0.1529110000, 0.2157080000, 0.3478180000", \
                        "0.1572770000, 0.1775010000, 0.2047340000, 0.2678810000, 0.4001630000", \
                        "0.2388200000, 0.2646680000, 0.2972310000, 0.3666150000, 0.5027540000", \
                        "0.3453200000, 0.3782660000, 0.4217500000, 0.5030280000, 0.6426720000");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0926712000, 0.1108860000, 0.1397240000, 0.2256310000, 0.4355750000", \
                        "0.1091790000, 0.1271300000, 0.1559260000, 0.2419000000, 0.4518270000", \
                        "0.1474400000, 0.1655950000, 0.1945370000, 0.2806020000, 0.4905560000", \
                        "0.1995460000, 0.2177840000, 0.2466010000, 0.3326540000, 0.5426600000", \
                        "0.2757900000, 0.2943890000, 0.3235390000, 0.4098740000, 0.6198920000");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0218519000, 0.0355204000, 0.0569209000, 0.1182790000, 0.2794830000", \
                        "0.0213134000, 0.0356020000, 0.0570160000, 0.1182430000, 0.2794630000", \
                        "0.0233978000, 0.0374054000, 0.0577454000, 0.1188090000, 0.2796030000", \
                        "0.0344529000, 0.0495042000, 0.0704134000, 0.1280810000, 0.2847720000", \
                        "0.0488273000, 0.0692952000, 0.0942416000, 0.1444680000, 0.2908110000");
                }
                related_pin : "GATE_N";
                rise_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0197823000, 0.0376875000, 0.0732257000, 0.1950500000, 0.5072170000", \
                        "0.0209683000, 0.0376708000, 0.0730599000, 0.1950160000, 0.5071890000", \
                        "0.0198047000, 0.0376824000, 0.0733670000, 0.1951400000, 0.5072520000", \
                        "0.0215237000, 0.0382655000, 0.0733401000, 0.1950530000, 0.5073750000", \
                        "0.0218167000, 0.0386444000, 0.0739840000, 0.1953990000, 0.5071590000");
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
            capacitance : 0.0013359972;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0013272000;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0013447944;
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
            capacitance : 0.0025602889;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0023717889;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0027487889;
        }
        pin ("RESET_B") {
            capacitance : 0.0012798056;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0013003556;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0012592556;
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
                    values("0.1222950000, 0.1422420000, 0.1695310000, 0.2330620000, 0.3656930000", \
                        "0.1354210000, 0.1553650000, 0.1826570000, 0.2462010000, 0.3788380000", \
                        "0.1780900000, 0.1981910000, 0.2255930000, 0.2892760000, 0.4220080000", \
                        "0.2578660000, 0.2814070000, 0.3126710000, 0.3811800000, 0.5165260000", \
                        "0.3709400000, 0.4001070000, 0.4379400000, 0.5154530000, 0.6559870000");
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
                    values("0.0218163000, 0.0361900000, 0.0578698000, 0.1191750000, 0.2800100000", \
                        "0.0218663000, 0.0362395000, 0.0578714000, 0.1191790000, 0.2800030000", \
                        "0.0224946000, 0.0369978000, 0.0581091000, 0.1194800000, 0.2800850000", \
                        "0.0289497000, 0.0444237000, 0.0664320000, 0.1261690000, 0.2832950000", \
                        "0.0396625000, 0.0576683000, 0.0815412000, 0.1396940000, 0.2904730000");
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
                    values("0.1225420000, 0.1424730000, 0.1696990000, 0.2332410000, 0.3659010000", \
                        "0.1339120000, 0.1539250000, 0.1812320000, 0.2447800000, 0.3774370000", \
                        "0.1541350000, 0.1740350000, 0.2013330000, 0.2648480000, 0.3975230000", \
                        "0.1759010000, 0.1956650000, 0.2228200000, 0.2862730000, 0.4187970000", \
                        "0.1930400000, 0.2129410000, 0.2404010000, 0.3041130000, 0.4366710000");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0805434000, 0.1025250000, 0.1364230000, 0.2264250000, 0.4367920000", \
                        "0.0924957000, 0.1144730000, 0.1483230000, 0.2383350000, 0.4487400000", \
                        "0.1359190000, 0.1586960000, 0.1930080000, 0.2830650000, 0.4936330000", \
                        "0.1940080000, 0.2226090000, 0.2610830000, 0.3541400000, 0.5660510000", \
                        "0.2522940000, 0.2914970000, 0.3441440000, 0.4434650000, 0.6543500000");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0217956000, 0.0362018000, 0.0579280000, 0.1192170000, 0.2800270000", \
                        "0.0222705000, 0.0364743000, 0.0578151000, 0.1193310000, 0.2800480000", \
                        "0.0216070000, 0.0357416000, 0.0576135000, 0.1194250000, 0.2801380000", \
                        "0.0210443000, 0.0358030000, 0.0576862000, 0.1191300000, 0.2799720000", \
                        "0.0219369000, 0.0364762000, 0.0583275000, 0.1193280000, 0.2797510000");
                }
                related_pin : "GATE";
                rise_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0247961000, 0.0448978000, 0.0817040000, 0.1991170000, 0.5081460000", \
                        "0.0250274000, 0.0447745000, 0.0817309000, 0.1991330000, 0.5081480000", \
                        "0.0272349000, 0.0470229000, 0.0834284000, 0.1995300000, 0.5082020000", \
                        "0.0377641000, 0.0585278000, 0.0924780000, 0.2042540000, 0.5099040000", \
                        "0.0526941000, 0.0838146000, 0.1185300000, 0.2122700000, 0.5110350000");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
            timing () {
                cell_fall ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0758081000, 0.0936777000, 0.1167370000, 0.1716290000, 0.3005160000", \
                        "0.0917394000, 0.1095800000, 0.1327270000, 0.1876640000, 0.3165600000", \
                        "0.1504020000, 0.1688180000, 0.1919740000, 0.2468730000, 0.3758780000", \
                        "0.2421550000, 0.2666800000, 0.2935790000, 0.3503020000, 0.4797780000", \
                        "0.3543880000, 0.3861930000, 0.4169190000, 0.4754810000, 0.6048100000");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0183903000, 0.0314524000, 0.0483499000, 0.1079160000, 0.2748210000", \
                        "0.0193557000, 0.0312655000, 0.0480985000, 0.1077970000, 0.2748120000", \
                        "0.0200408000, 0.0325454000, 0.0487237000, 0.1078390000, 0.2747790000", \
                        "0.0298572000, 0.0434569000, 0.0563766000, 0.1103700000, 0.2755990000", \
                        "0.0440262000, 0.0582089000, 0.0657079000, 0.1135620000, 0.2762100000");
                }
                related_pin : "RESET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
            }
        }
    }
}
