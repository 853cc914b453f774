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
            capacitance : 0.0013223344;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0013130875;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0013315812;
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
            capacitance : 0.0025394625;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0023667250;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0027122000;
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
                    values("0.1685830000, 0.1984880000, 0.2403440000, 0.3416970000, 0.5640200000", \
                        "0.1824300000, 0.2123340000, 0.2541980000, 0.3555570000, 0.5779120000", \
                        "0.2234270000, 0.2531650000, 0.2949140000, 0.3963700000, 0.6188850000", \
                        "0.2997320000, 0.3335700000, 0.3793570000, 0.4853110000, 0.7094300000", \
                        "0.3849670000, 0.4255690000, 0.4789450000, 0.5949410000, 0.8241780000");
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
                    values("0.0311666000, 0.0541281000, 0.0893992000, 0.1964940000, 0.4799580000", \
                        "0.0311641000, 0.0541798000, 0.0894691000, 0.1964980000, 0.4799490000", \
                        "0.0319183000, 0.0543667000, 0.0898183000, 0.1965920000, 0.4799860000", \
                        "0.0388646000, 0.0628484000, 0.0982095000, 0.2023700000, 0.4817090000", \
                        "0.0510175000, 0.0782226000, 0.1154200000, 0.2167640000, 0.4890410000");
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
                    values("0.1763300000, 0.2062700000, 0.2480490000, 0.3494340000, 0.5719370000", \
                        "0.1915370000, 0.2214950000, 0.2633180000, 0.3647100000, 0.5872120000", \
                        "0.2336130000, 0.2635760000, 0.3054030000, 0.4067850000, 0.6292620000", \
                        "0.2996140000, 0.3295400000, 0.3713730000, 0.4727050000, 0.6954910000", \
                        "0.4040680000, 0.4340760000, 0.4762040000, 0.5777810000, 0.8000880000");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.1010400000, 0.1285650000, 0.1691780000, 0.2824710000, 0.5540350000", \
                        "0.1151920000, 0.1426500000, 0.1832430000, 0.2965980000, 0.5681820000", \
                        "0.1714810000, 0.1990880000, 0.2395810000, 0.3530640000, 0.6248620000", \
                        "0.2708030000, 0.3069370000, 0.3525030000, 0.4695800000, 0.7418730000", \
                        "0.4071700000, 0.4587160000, 0.5196970000, 0.6446070000, 0.9175950000");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0317364000, 0.0542293000, 0.0896703000, 0.1966070000, 0.4799810000", \
                        "0.0313367000, 0.0541708000, 0.0894923000, 0.1965760000, 0.4799630000", \
                        "0.0318782000, 0.0542505000, 0.0896762000, 0.1965830000, 0.4799860000", \
                        "0.0311504000, 0.0539492000, 0.0894453000, 0.1965930000, 0.4804120000", \
                        "0.0320363000, 0.0546561000, 0.0904294000, 0.1967370000, 0.4794750000");
                }
                related_pin : "GATE";
                rise_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0313455000, 0.0544339000, 0.0996518000, 0.2540830000, 0.6541310000", \
                        "0.0314481000, 0.0544354000, 0.0997202000, 0.2540820000, 0.6541370000", \
                        "0.0335396000, 0.0556725000, 0.1004200000, 0.2541550000, 0.6541370000", \
                        "0.0480043000, 0.0702309000, 0.1110320000, 0.2586940000, 0.6547400000", \
                        "0.0695722000, 0.1007540000, 0.1391380000, 0.2681130000, 0.6575190000");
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
            capacitance : 0.0013216375;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0013112875;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0013319875;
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
            capacitance : 0.0025174281;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0026982562;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0023366000;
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
                    values("0.1667240000, 0.1965650000, 0.2383170000, 0.3395660000, 0.5618060000", \
                        "0.1810330000, 0.2108800000, 0.2526410000, 0.3539030000, 0.5761750000", \
                        "0.2226510000, 0.2523130000, 0.2939630000, 0.3953040000, 0.6177420000", \
                        "0.2994200000, 0.3332180000, 0.3789410000, 0.4848030000, 0.7088460000", \
                        "0.3849730000, 0.4255730000, 0.4789080000, 0.5948420000, 0.8239670000");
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
                    values("0.0315880000, 0.0540152000, 0.0893943000, 0.1963650000, 0.4798620000", \
                        "0.0313781000, 0.0539273000, 0.0893005000, 0.1963540000, 0.4798790000", \
                        "0.0319692000, 0.0542720000, 0.0896921000, 0.1964460000, 0.4798930000", \
                        "0.0388285000, 0.0627838000, 0.0980731000, 0.2022020000, 0.4816140000", \
                        "0.0510930000, 0.0781970000, 0.1153640000, 0.2166280000, 0.4889160000");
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
                    values("0.1398410000, 0.1698970000, 0.2117610000, 0.3129950000, 0.5353400000", \
                        "0.1501420000, 0.1801520000, 0.2219790000, 0.3232440000, 0.5455880000", \
                        "0.1988400000, 0.2285230000, 0.2702210000, 0.3716710000, 0.5942110000", \
                        "0.2844070000, 0.3185640000, 0.3647080000, 0.4721280000, 0.6972870000", \
                        "0.3661360000, 0.4095650000, 0.4662420000, 0.5840900000, 0.8137340000");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.1465240000, 0.1737930000, 0.2142500000, 0.3276950000, 0.5994660000", \
                        "0.1624400000, 0.1898000000, 0.2302740000, 0.3437010000, 0.6154600000", \
                        "0.2043540000, 0.2316160000, 0.2721180000, 0.3855990000, 0.6573210000", \
                        "0.2469070000, 0.2739290000, 0.3143520000, 0.4278700000, 0.6999080000", \
                        "0.2793060000, 0.3068270000, 0.3475050000, 0.4612680000, 0.7330330000");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0313297000, 0.0540589000, 0.0893789000, 0.1963940000, 0.4798440000", \
                        "0.0316131000, 0.0539568000, 0.0893371000, 0.1963940000, 0.4798770000", \
                        "0.0317713000, 0.0544527000, 0.0897571000, 0.1965230000, 0.4798660000", \
                        "0.0419684000, 0.0650078000, 0.1004560000, 0.2052300000, 0.4828410000", \
                        "0.0594499000, 0.0868442000, 0.1235380000, 0.2201550000, 0.4916140000");
                }
                related_pin : "GATE_N";
                rise_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0311433000, 0.0547780000, 0.1002580000, 0.2542000000, 0.6541790000", \
                        "0.0308691000, 0.0548497000, 0.1001150000, 0.2542320000, 0.6541610000", \
                        "0.0312513000, 0.0547810000, 0.1002170000, 0.2541710000, 0.6541780000", \
                        "0.0309922000, 0.0545768000, 0.1001310000, 0.2542780000, 0.6545740000", \
                        "0.0312111000, 0.0552344000, 0.1007300000, 0.2544800000, 0.6541050000");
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
            capacitance : 0.0013226937;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0013136562;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0013317312;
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
            capacitance : 0.0025390875;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0023670562;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0027111187;
        }
        pin ("RESET_B") {
            capacitance : 0.0012614437;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0012821937;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0012406937;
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
                    values("0.1744870000, 0.2048310000, 0.2472530000, 0.3495750000, 0.5723430000", \
                        "0.1883670000, 0.2187280000, 0.2611640000, 0.3635040000, 0.5863080000", \
                        "0.2285200000, 0.2588180000, 0.3012130000, 0.4036120000, 0.6266010000", \
                        "0.3058420000, 0.3399850000, 0.3863130000, 0.4931370000, 0.7177060000", \
                        "0.3902000000, 0.4314170000, 0.4855860000, 0.6028480000, 0.8329970000");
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
                    values("0.0324979000, 0.0551009000, 0.0907796000, 0.1977140000, 0.4805140000", \
                        "0.0324534000, 0.0550805000, 0.0907414000, 0.1977050000, 0.4805060000", \
                        "0.0321264000, 0.0553094000, 0.0909493000, 0.1978340000, 0.4805130000", \
                        "0.0387969000, 0.0635492000, 0.0992988000, 0.2034520000, 0.4821790000", \
                        "0.0517129000, 0.0792962000, 0.1170080000, 0.2186550000, 0.4900750000");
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
                    values("0.1795100000, 0.2099800000, 0.2523870000, 0.3547180000, 0.5777250000", \
                        "0.1951350000, 0.2255850000, 0.2679870000, 0.3703240000, 0.5933270000", \
                        "0.2380840000, 0.2686000000, 0.3110680000, 0.4133910000, 0.6363650000", \
                        "0.3046080000, 0.3349680000, 0.3773520000, 0.4796370000, 0.7029240000", \
                        "0.4088320000, 0.4393780000, 0.4821050000, 0.5846500000, 0.8074550000");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.1381970000, 0.1725380000, 0.2225400000, 0.3456880000, 0.6193410000", \
                        "0.1501680000, 0.1844760000, 0.2344890000, 0.3576860000, 0.6313340000", \
                        "0.2030250000, 0.2370300000, 0.2867540000, 0.4099430000, 0.6837480000", \
                        "0.3161700000, 0.3569960000, 0.4109820000, 0.5378030000, 0.8119930000", \
                        "0.4747890000, 0.5311580000, 0.6031830000, 0.7394590000, 1.0158500000");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0321245000, 0.0552687000, 0.0908833000, 0.1978640000, 0.4805060000", \
                        "0.0325035000, 0.0551647000, 0.0909544000, 0.1978620000, 0.4805270000", \
                        "0.0321302000, 0.0552259000, 0.0908449000, 0.1978430000, 0.4805150000", \
                        "0.0323583000, 0.0550203000, 0.0908598000, 0.1978600000, 0.4809750000", \
                        "0.0322730000, 0.0554539000, 0.0913292000, 0.1978850000, 0.4799940000");
                }
                related_pin : "GATE";
                rise_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0402876000, 0.0680731000, 0.1169190000, 0.2645970000, 0.6570100000", \
                        "0.0400798000, 0.0679708000, 0.1169420000, 0.2646130000, 0.6570380000", \
                        "0.0394323000, 0.0679140000, 0.1172950000, 0.2647660000, 0.6570480000", \
                        "0.0542699000, 0.0807821000, 0.1270690000, 0.2695870000, 0.6576500000", \
                        "0.0766031000, 0.1151430000, 0.1601570000, 0.2824480000, 0.6625040000");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
            timing () {
                cell_fall ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.1076890000, 0.1354840000, 0.1718540000, 0.2633070000, 0.4828290000", \
                        "0.1234770000, 0.1512150000, 0.1876080000, 0.2790730000, 0.4985980000", \
                        "0.1833660000, 0.2105570000, 0.2466700000, 0.3383020000, 0.5580140000", \
                        "0.2857050000, 0.3190530000, 0.3582430000, 0.4513390000, 0.6714120000", \
                        "0.3870030000, 0.4302310000, 0.4736610000, 0.5685840000, 0.7887420000");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0274298000, 0.0481165000, 0.0774518000, 0.1841230000, 0.4750430000", \
                        "0.0272059000, 0.0478731000, 0.0773171000, 0.1840910000, 0.4750270000", \
                        "0.0278147000, 0.0479787000, 0.0774897000, 0.1841150000, 0.4750450000", \
                        "0.0389365000, 0.0586037000, 0.0839577000, 0.1862750000, 0.4754550000", \
                        "0.0578296000, 0.0766525000, 0.0944042000, 0.1894940000, 0.4767380000");
                }
                related_pin : "RESET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
            }
        }
    }
}
