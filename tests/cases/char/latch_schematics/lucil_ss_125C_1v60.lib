/* Lucil Liberty view of corner ss_125C_1v60: written by `lucil liberty` from Lucil's own ngspice runs
   on the Magic-extracted netlists (resistance and capacitance: extresist on the capacitance
   extraction, `lucil extract --rc`) and the kit's models, section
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
    lu_table_template ("vio_5_5") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
        index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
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

    cell ("dlat_p") {
        leakage_power () {
            value : 7.2560300000;
            when : "!D&!GATE&Q";
        }
        leakage_power () {
            value : 8.4773200000;
            when : "!D&!GATE&!Q";
        }
        leakage_power () {
            value : 12.7147000000;
            when : "!D&GATE&!Q";
        }
        leakage_power () {
            value : 3.6920100000;
            when : "D&!GATE&Q";
        }
        leakage_power () {
            value : 8.4778300000;
            when : "D&!GATE&!Q";
        }
        leakage_power () {
            value : 7.9293800000;
            when : "D&GATE&Q";
        }
        area : 10.9480000000;
        cell_footprint : "lucil_dlat_p";
        cell_leakage_power : 8.0912116667;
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
            capacitance : 0.0013210625;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0013097375;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0013323875;
            timing () {
                fall_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("0.1647379557, 0.1775146484, 0.2155517578, 0.2899943034, 0.3743326823", \
                        "0.1485107422, 0.1612141927, 0.1995646159, 0.2749125163, 0.3595581055", \
                        "0.1278808594, 0.1428426107, 0.1831054688, 0.2543538411, 0.3294270833", \
                        "0.1452433268, 0.1576741536, 0.1934000651, 0.2578125000, 0.3282165527", \
                        "0.2365336100, 0.2445170085, 0.2583007812, 0.2993774414, 0.3438720703");
                }
                related_pin : "GATE";
                rise_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("0.1359781901, 0.1501220703, 0.1974243164, 0.3013183594, 0.4593302409", \
                        "0.1544189453, 0.1689046224, 0.2172037760, 0.3211975098, 0.4680379232", \
                        "0.2274169922, 0.2414143880, 0.2884928385, 0.3862304688, 0.5395304362", \
                        "0.4908732096, 0.5009969076, 0.5266520182, 0.5800781250, 0.6940612793", \
                        "1.1139831543, 1.1149800618, 1.0926310221, 1.0590820312, 1.0982666016");
                }
                timing_type : "setup_falling";
            }
            timing () {
                fall_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("-0.1347167969, -0.1485107422, -0.1888549805, -0.2658691406, -0.3498636882", \
                        "-0.1189697266, -0.1327311198, -0.1736246745, -0.2504984538, -0.3341878255", \
                        "-0.0992065430, -0.1148274740, -0.1574707031, -0.2290039063, -0.3046264648", \
                        "-0.1147176107, -0.1269022624, -0.1595052083, -0.2215576172, -0.2908630371", \
                        "-0.1725708008, -0.1845906576, -0.2058919271, -0.2493896484, -0.2977294922");
                }
                related_pin : "GATE";
                rise_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("-0.1079752604, -0.1235351562, -0.1736938477, -0.2781778971, -0.4322855632", \
                        "-0.1184326172, -0.1338704427, -0.1840006510, -0.2853393555, -0.4361063639", \
                        "-0.1766601562, -0.1919555664, -0.2384440104, -0.3301188151, -0.4726155599", \
                        "-0.3003336589, -0.3148396810, -0.3537597656, -0.4376220703, -0.5751342773", \
                        "-0.4807942708, -0.4947204590, -0.5306396484, -0.6135864258, -0.7587890625");
                }
                timing_type : "hold_falling";
            }
        }
        pin ("GATE") {
            capacitance : 0.0025408531;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0023696375;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0027120687;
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
                    values("0.1687890000, 0.1987080000, 0.2405730000, 0.3419310000, 0.5644050000", \
                        "0.1826720000, 0.2125890000, 0.2544590000, 0.3558240000, 0.5783030000", \
                        "0.2236680000, 0.2534220000, 0.2951810000, 0.3966440000, 0.6192150000", \
                        "0.2999480000, 0.3338040000, 0.3795830000, 0.4855360000, 0.7096590000", \
                        "0.3850680000, 0.4256640000, 0.4790420000, 0.5950370000, 0.8242720000");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.1262430000, 0.1534600000, 0.1939430000, 0.3073190000, 0.5790290000", \
                        "0.1415620000, 0.1688700000, 0.2093480000, 0.3227470000, 0.5944360000", \
                        "0.1923960000, 0.2195340000, 0.2599360000, 0.3733540000, 0.6451540000", \
                        "0.2986330000, 0.3299370000, 0.3731410000, 0.4882900000, 0.7604150000", \
                        "0.4573750000, 0.4979820000, 0.5484820000, 0.6685850000, 0.9416900000");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0311353000, 0.0541704000, 0.0894427000, 0.1964930000, 0.4799470000", \
                        "0.0312301000, 0.0542166000, 0.0895111000, 0.1965150000, 0.4799380000", \
                        "0.0319062000, 0.0543713000, 0.0898160000, 0.1965890000, 0.4799830000", \
                        "0.0389107000, 0.0628364000, 0.0982302000, 0.2023700000, 0.4817060000", \
                        "0.0510336000, 0.0782228000, 0.1154230000, 0.2167600000, 0.4890400000");
                }
                related_pin : "D";
                rise_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0311954000, 0.0546774000, 0.1000480000, 0.2540180000, 0.6541570000", \
                        "0.0304891000, 0.0546205000, 0.0999738000, 0.2540770000, 0.6541440000", \
                        "0.0317422000, 0.0549872000, 0.1001590000, 0.2541080000, 0.6541570000", \
                        "0.0385640000, 0.0622814000, 0.1056880000, 0.2561710000, 0.6544950000", \
                        "0.0529600000, 0.0787849000, 0.1201470000, 0.2625200000, 0.6565660000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.1763180000, 0.2062570000, 0.2480350000, 0.3494210000, 0.5719250000", \
                        "0.1915240000, 0.2214820000, 0.2633050000, 0.3646960000, 0.5871990000", \
                        "0.2336080000, 0.2635710000, 0.3053980000, 0.4067800000, 0.6292570000", \
                        "0.2996140000, 0.3295390000, 0.3713730000, 0.4727050000, 0.6954900000", \
                        "0.4040700000, 0.4340770000, 0.4762040000, 0.5777820000, 0.8000890000");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.1007800000, 0.1283150000, 0.1689250000, 0.2822200000, 0.5537770000", \
                        "0.1149350000, 0.1424080000, 0.1829980000, 0.2963530000, 0.5679320000", \
                        "0.1711960000, 0.1988160000, 0.2393130000, 0.3527940000, 0.6245910000", \
                        "0.2702990000, 0.3064890000, 0.3520750000, 0.4691670000, 0.7414640000", \
                        "0.4064960000, 0.4581000000, 0.5191370000, 0.6440870000, 0.9170720000");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0317384000, 0.0542296000, 0.0896714000, 0.1966080000, 0.4799770000", \
                        "0.0313394000, 0.0541683000, 0.0894933000, 0.1965770000, 0.4799630000", \
                        "0.0318784000, 0.0542501000, 0.0896765000, 0.1965840000, 0.4799860000", \
                        "0.0311503000, 0.0539474000, 0.0894455000, 0.1965930000, 0.4804120000", \
                        "0.0320366000, 0.0546547000, 0.0904287000, 0.1967380000, 0.4794750000");
                }
                related_pin : "GATE";
                rise_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0312784000, 0.0544373000, 0.0996208000, 0.2540870000, 0.6541280000", \
                        "0.0314034000, 0.0544034000, 0.0996937000, 0.2540830000, 0.6541340000", \
                        "0.0335884000, 0.0556992000, 0.1004080000, 0.2541590000, 0.6541350000", \
                        "0.0481965000, 0.0702937000, 0.1110720000, 0.2586980000, 0.6547460000", \
                        "0.0695876000, 0.1009260000, 0.1392680000, 0.2681730000, 0.6575220000");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
        }
    }

    cell ("dlat_n") {
        leakage_power () {
            value : 8.4773200000;
            when : "!D&!GATE_N&!Q";
        }
        leakage_power () {
            value : 11.4934000000;
            when : "!D&GATE_N&Q";
        }
        leakage_power () {
            value : 12.7147000000;
            when : "!D&GATE_N&!Q";
        }
        leakage_power () {
            value : 3.6920100000;
            when : "D&!GATE_N&Q";
        }
        leakage_power () {
            value : 7.9293800000;
            when : "D&GATE_N&Q";
        }
        leakage_power () {
            value : 12.7152000000;
            when : "D&GATE_N&!Q";
        }
        area : 10.9480000000;
        cell_footprint : "lucil_dlat_n";
        cell_leakage_power : 9.5036683333;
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
            capacitance : 0.0013211906;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0013095875;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0013327938;
            timing () {
                fall_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("0.1733154297, 0.1866455078, 0.2260986328, 0.3003336589, 0.3833475749", \
                        "0.1877197266, 0.2013753255, 0.2400309245, 0.3117879232, 0.3862406413", \
                        "0.2508178711, 0.2642415365, 0.3031412760, 0.3711344401, 0.4473470052", \
                        "0.5046590169, 0.5139668783, 0.5374755859, 0.5657958984, 0.5973815918", \
                        "1.1187052409, 1.1219787598, 1.1104125977, 1.0648498535, 1.0213623047");
                }
                related_pin : "GATE_N";
                rise_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("0.1231119792, 0.1366943359, 0.1822631836, 0.2870402018, 0.4455932617", \
                        "0.1031250000, 0.1167805990, 0.1635945638, 0.2710978190, 0.4299825033", \
                        "0.0797607422, 0.0951131185, 0.1436360677, 0.2463785807, 0.3972778320", \
                        "0.0704060872, 0.0839233398, 0.1239013672, 0.2131347656, 0.3534851074", \
                        "0.0772705078, 0.0879211426, 0.1118367513, 0.1782531738, 0.2955322266");
                }
                timing_type : "setup_rising";
            }
            timing () {
                fall_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("-0.1498535156, -0.1643554688, -0.2053344727, -0.2796549479, -0.3597371419", \
                        "-0.1544189453, -0.1689046224, -0.2102864583, -0.2820332845, -0.3582458496", \
                        "-0.2036865234, -0.2178955078, -0.2575683594, -0.3212890625, -0.3869832357", \
                        "-0.3146118164, -0.3288269043, -0.3603108724, -0.4127197266, -0.4688415527", \
                        "-0.4391540527, -0.4527282715, -0.4815063477, -0.5320129395, -0.5928955078");
                }
                related_pin : "GATE_N";
                rise_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("-0.0900634766, -0.1047363281, -0.1542480469, -0.2604532878, -0.4181193034", \
                        "-0.0743896484, -0.0891520182, -0.1397298177, -0.2464294434, -0.4032999674", \
                        "-0.0533935547, -0.0691731771, -0.1171875000, -0.2187500000, -0.3701375326", \
                        "-0.0329874674, -0.0475565592, -0.0874430339, -0.1735839844, -0.3136596680", \
                        "-0.0055806478, -0.0192464193, -0.0542805990, -0.1252441406, -0.2457275391");
                }
                timing_type : "hold_rising";
            }
        }
        pin ("GATE_N") {
            capacitance : 0.0025168906;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0026990125;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0023347688;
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
                    values("0.1669170000, 0.1967740000, 0.2385350000, 0.3397910000, 0.5621810000", \
                        "0.1812580000, 0.2111210000, 0.2528920000, 0.3541590000, 0.5765530000", \
                        "0.2228890000, 0.2525680000, 0.2942290000, 0.3955780000, 0.6180720000", \
                        "0.2996360000, 0.3334410000, 0.3791610000, 0.4850210000, 0.7090680000", \
                        "0.3850720000, 0.4256650000, 0.4790030000, 0.5949370000, 0.8240600000");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.1295940000, 0.1569740000, 0.1975750000, 0.3110400000, 0.5827580000", \
                        "0.1443790000, 0.1717370000, 0.2123430000, 0.3258170000, 0.5975500000", \
                        "0.1937630000, 0.2209890000, 0.2614970000, 0.3750290000, 0.6468480000", \
                        "0.2992240000, 0.3305270000, 0.3738170000, 0.4890740000, 0.7612220000", \
                        "0.4577790000, 0.4982380000, 0.5487200000, 0.6689300000, 0.9420850000");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0315676000, 0.0540153000, 0.0893883000, 0.1963700000, 0.4798540000", \
                        "0.0313428000, 0.0539198000, 0.0892855000, 0.1963550000, 0.4798700000", \
                        "0.0319686000, 0.0542842000, 0.0896972000, 0.1964460000, 0.4798910000", \
                        "0.0388750000, 0.0627749000, 0.0980675000, 0.2022030000, 0.4816120000", \
                        "0.0511113000, 0.0781980000, 0.1153690000, 0.2166230000, 0.4889130000");
                }
                related_pin : "D";
                rise_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0310599000, 0.0548982000, 0.1000460000, 0.2541880000, 0.6541570000", \
                        "0.0314813000, 0.0548890000, 0.1000140000, 0.2541970000, 0.6541680000", \
                        "0.0315991000, 0.0551038000, 0.1004000000, 0.2541780000, 0.6541850000", \
                        "0.0385938000, 0.0622953000, 0.1058040000, 0.2563050000, 0.6545200000", \
                        "0.0527207000, 0.0785862000, 0.1201400000, 0.2626660000, 0.6566150000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.1398330000, 0.1698890000, 0.2117520000, 0.3129870000, 0.5353320000", \
                        "0.1501340000, 0.1801430000, 0.2219700000, 0.3232390000, 0.5455790000", \
                        "0.1988260000, 0.2285090000, 0.2702070000, 0.3716580000, 0.5941980000", \
                        "0.2843730000, 0.3185320000, 0.3646760000, 0.4720990000, 0.6972570000", \
                        "0.3660750000, 0.4095030000, 0.4661840000, 0.5840350000, 0.8136810000");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.1463010000, 0.1735590000, 0.2140130000, 0.3274620000, 0.5992340000", \
                        "0.1622550000, 0.1896120000, 0.2300830000, 0.3435100000, 0.6152710000", \
                        "0.2042500000, 0.2315080000, 0.2720060000, 0.3854890000, 0.6572110000", \
                        "0.2468630000, 0.2738840000, 0.3143060000, 0.4278240000, 0.6998610000", \
                        "0.2793000000, 0.3068200000, 0.3474970000, 0.4612610000, 0.7330260000");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0313265000, 0.0540575000, 0.0893783000, 0.1963950000, 0.4798440000", \
                        "0.0316145000, 0.0539563000, 0.0893379000, 0.1963970000, 0.4798770000", \
                        "0.0317673000, 0.0544516000, 0.0897560000, 0.1965230000, 0.4798660000", \
                        "0.0419748000, 0.0650099000, 0.1004600000, 0.2052320000, 0.4828420000", \
                        "0.0594616000, 0.0868482000, 0.1235450000, 0.2201620000, 0.4916130000");
                }
                related_pin : "GATE_N";
                rise_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0312140000, 0.0548000000, 0.1002620000, 0.2541950000, 0.6541790000", \
                        "0.0307858000, 0.0548340000, 0.1001310000, 0.2542330000, 0.6541620000", \
                        "0.0312802000, 0.0547885000, 0.1002180000, 0.2541690000, 0.6541780000", \
                        "0.0310015000, 0.0545776000, 0.1001290000, 0.2542800000, 0.6545740000", \
                        "0.0312138000, 0.0552326000, 0.1007300000, 0.2544810000, 0.6541050000");
                }
                timing_sense : "non_unate";
                timing_type : "falling_edge";
            }
        }
    }

    cell ("dlat_r") {
        leakage_power () {
            value : 8.4768800000;
            when : "!D&!GATE&!RESET_B&!Q";
        }
        leakage_power () {
            value : 11.4935000000;
            when : "!D&!GATE&RESET_B&Q";
        }
        leakage_power () {
            value : 8.4773200000;
            when : "!D&!GATE&RESET_B&!Q";
        }
        leakage_power () {
            value : 12.7143000000;
            when : "!D&GATE&!RESET_B&!Q";
        }
        leakage_power () {
            value : 12.7147000000;
            when : "!D&GATE&RESET_B&!Q";
        }
        leakage_power () {
            value : 8.4768900000;
            when : "D&!GATE&!RESET_B&!Q";
        }
        leakage_power () {
            value : 7.9298000000;
            when : "D&!GATE&RESET_B&Q";
        }
        leakage_power () {
            value : 8.4778300000;
            when : "D&!GATE&RESET_B&!Q";
        }
        leakage_power () {
            value : 12.7147000000;
            when : "D&GATE&!RESET_B&!Q";
        }
        leakage_power () {
            value : 12.1672000000;
            when : "D&GATE&RESET_B&Q";
        }
        area : 12.0428000000;
        cell_footprint : "lucil_dlat_r";
        cell_leakage_power : 10.3643120000;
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
            capacitance : 0.0013215812;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0013105937;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0013325687;
            timing () {
                fall_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("0.1702880859, 0.1834228516, 0.2201660156, 0.2959025065, 0.3794840495", \
                        "0.1544189453, 0.1674804688, 0.2047526042, 0.2810160319, 0.3648071289", \
                        "0.1348022461, 0.1490681966, 0.1883951823, 0.2609049479, 0.3359781901", \
                        "0.1511515299, 0.1635233561, 0.1996663411, 0.2658691406, 0.3364562988", \
                        "0.2408264160, 0.2484537760, 0.2634480794, 0.3073425293, 0.3526611328");
                }
                related_pin : "GATE";
                rise_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("0.1924886068, 0.2057128906, 0.2524658203, 0.3672932943, 0.5499084473", \
                        "0.2135009766, 0.2267252604, 0.2728881836, 0.3847757975, 0.5577087402", \
                        "0.2831176758, 0.2964070638, 0.3434244792, 0.4557291667, 0.6331176758", \
                        "0.5273071289, 0.5383809408, 0.5750732422, 0.6478271484, 0.7800292969", \
                        "1.1431742350, 1.1473490397, 1.1450398763, 1.1260986328, 1.1704101562");
                }
                timing_type : "setup_falling";
            }
            timing () {
                fall_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("-0.1390055339, -0.1528076172, -0.1928100586, -0.2703002930, -0.3532979329", \
                        "-0.1235351562, -0.1375732422, -0.1774291992, -0.2555847168, -0.3381245931", \
                        "-0.1051391602, -0.1200154622, -0.1619466146, -0.2344156901, -0.3093058268", \
                        "-0.1186564128, -0.1312255859, -0.1643473307, -0.2281494141, -0.2969055176", \
                        "-0.1777221680, -0.1894022624, -0.2101033529, -0.2557067871, -0.3039550781");
                }
                related_pin : "GATE";
                rise_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("-0.1599446615, -0.1740234375, -0.2234619141, -0.3392293294, -0.5168538411", \
                        "-0.1683837891, -0.1825764974, -0.2320760091, -0.3458658854, -0.5200907389", \
                        "-0.2228027344, -0.2369181315, -0.2860514323, -0.3910725911, -0.5554402669", \
                        "-0.3618774414, -0.3751118978, -0.4147135417, -0.5053710938, -0.6580810547", \
                        "-0.5713724772, -0.5839538574, -0.6190795898, -0.7020263672, -0.8547363281");
                }
                timing_type : "hold_falling";
            }
        }
        pin ("GATE") {
            capacitance : 0.0025407531;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0023699125;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0027115938;
        }
        pin ("RESET_B") {
            capacitance : 0.0012616844;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0012826688;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0012407000;
            timing () {
                related_pin : "GATE";
                rise_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("0.2018229167, 0.2156494141, 0.2570800781, 0.3535074870, 0.5151367188", \
                        "0.2226318359, 0.2364095052, 0.2773844401, 0.3718058268, 0.5288391113", \
                        "0.2923461914, 0.3064371745, 0.3479003906, 0.4443359375, 0.6078491211", \
                        "0.5351847331, 0.5470275879, 0.5819091797, 0.6558837891, 0.7855224609", \
                        "1.1487548828, 1.1539103190, 1.1679687500, 1.1829528809, 1.2341308594");
                }
                timing_type : "recovery_falling";
            }
            timing () {
                related_pin : "GATE";
                rise_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("-0.1697835286, -0.1844970703, -0.2284057617, -0.3249511719, -0.4820821126", \
                        "-0.1783203125, -0.1931152344, -0.2369181315, -0.3334045410, -0.4899088542", \
                        "-0.2326904297, -0.2476399740, -0.2909342448, -0.3848063151, -0.5367228190", \
                        "-0.3727091471, -0.3865559896, -0.4275309245, -0.5130615234, -0.6545104980", \
                        "-0.5825337728, -0.5957641602, -0.6354573568, -0.7196044922, -0.8616943359");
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
                    values("0.1746960000, 0.2050600000, 0.2474910000, 0.3498190000, 0.5727800000", \
                        "0.1886110000, 0.2189910000, 0.2614380000, 0.3637810000, 0.5867400000", \
                        "0.2287840000, 0.2590920000, 0.3014940000, 0.4038950000, 0.6269560000", \
                        "0.3060740000, 0.3402270000, 0.3865550000, 0.4933730000, 0.7179510000", \
                        "0.3903190000, 0.4315310000, 0.4856970000, 0.6029610000, 0.8331060000");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.1799330000, 0.2141700000, 0.2633580000, 0.3858630000, 0.6595840000", \
                        "0.1940770000, 0.2283000000, 0.2774910000, 0.4000360000, 0.6737440000", \
                        "0.2438240000, 0.2779410000, 0.3270700000, 0.4495790000, 0.7233440000", \
                        "0.3614020000, 0.3987690000, 0.4502770000, 0.5745050000, 0.8485480000", \
                        "0.5445800000, 0.5914890000, 0.6516380000, 0.7822070000, 1.0583800000");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0325026000, 0.0551147000, 0.0907781000, 0.1977180000, 0.4805010000", \
                        "0.0324469000, 0.0550841000, 0.0907345000, 0.1977070000, 0.4804940000", \
                        "0.0322200000, 0.0553178000, 0.0909730000, 0.1978400000, 0.4805130000", \
                        "0.0387485000, 0.0635624000, 0.0992732000, 0.2034480000, 0.4821760000", \
                        "0.0517077000, 0.0793094000, 0.1170080000, 0.2186510000, 0.4900710000");
                }
                related_pin : "D";
                rise_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0402783000, 0.0679090000, 0.1160610000, 0.2640790000, 0.6569660000", \
                        "0.0401777000, 0.0678601000, 0.1161120000, 0.2641230000, 0.6569920000", \
                        "0.0396995000, 0.0676493000, 0.1161580000, 0.2641860000, 0.6570030000", \
                        "0.0457786000, 0.0738643000, 0.1213650000, 0.2664420000, 0.6573360000", \
                        "0.0609171000, 0.0929146000, 0.1386210000, 0.2752550000, 0.6611410000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.1794900000, 0.2099600000, 0.2523660000, 0.3546990000, 0.5777050000", \
                        "0.1951150000, 0.2255650000, 0.2679670000, 0.3703050000, 0.5933080000", \
                        "0.2380740000, 0.2685900000, 0.3110570000, 0.4133810000, 0.6363550000", \
                        "0.3046070000, 0.3349660000, 0.3773500000, 0.4796350000, 0.7029220000", \
                        "0.4088330000, 0.4393790000, 0.4821050000, 0.5846510000, 0.8074560000");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.1378120000, 0.1721500000, 0.2221780000, 0.3453560000, 0.6190060000", \
                        "0.1497980000, 0.1841020000, 0.2341390000, 0.3573510000, 0.6310010000", \
                        "0.2026630000, 0.2366620000, 0.2864080000, 0.4096220000, 0.6834250000", \
                        "0.3156080000, 0.3564660000, 0.4104950000, 0.5373570000, 0.8115540000", \
                        "0.4739980000, 0.5304550000, 0.6025870000, 0.7389340000, 1.0153300000");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0321220000, 0.0552678000, 0.0908822000, 0.1978640000, 0.4805090000", \
                        "0.0325006000, 0.0551631000, 0.0909544000, 0.1978630000, 0.4805270000", \
                        "0.0321291000, 0.0552252000, 0.0908444000, 0.1978440000, 0.4805150000", \
                        "0.0323580000, 0.0550193000, 0.0908595000, 0.1978610000, 0.4809750000", \
                        "0.0322731000, 0.0554554000, 0.0913291000, 0.1978860000, 0.4799940000");
                }
                related_pin : "GATE";
                rise_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0402505000, 0.0680622000, 0.1169550000, 0.2646170000, 0.6570220000", \
                        "0.0399917000, 0.0679364000, 0.1169820000, 0.2646330000, 0.6570340000", \
                        "0.0394123000, 0.0679448000, 0.1173480000, 0.2647860000, 0.6570480000", \
                        "0.0543111000, 0.0809231000, 0.1271700000, 0.2696140000, 0.6576580000", \
                        "0.0767109000, 0.1153290000, 0.1603950000, 0.2825040000, 0.6625190000");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
            timing () {
                cell_fall ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.1077880000, 0.1356240000, 0.1720130000, 0.2634680000, 0.4829890000", \
                        "0.1235900000, 0.1513570000, 0.1877640000, 0.2792330000, 0.4987570000", \
                        "0.1834650000, 0.2107030000, 0.2468250000, 0.3384580000, 0.5581700000", \
                        "0.2858920000, 0.3192890000, 0.3584870000, 0.4515830000, 0.6716550000", \
                        "0.3873200000, 0.4306030000, 0.4740450000, 0.5689550000, 0.7891110000");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0274691000, 0.0481646000, 0.0774649000, 0.1841220000, 0.4750430000", \
                        "0.0272415000, 0.0479053000, 0.0773337000, 0.1840980000, 0.4750250000", \
                        "0.0278544000, 0.0480519000, 0.0775206000, 0.1841190000, 0.4750460000", \
                        "0.0389682000, 0.0586494000, 0.0839798000, 0.1862690000, 0.4754550000", \
                        "0.0579098000, 0.0766964000, 0.0943919000, 0.1895040000, 0.4767420000");
                }
                related_pin : "RESET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
            }
        }
    }
}
