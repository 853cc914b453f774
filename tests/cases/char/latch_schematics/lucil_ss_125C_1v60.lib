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
            capacitance : 0.0013222312;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0013117375;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0013327250;
            timing () {
                fall_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("0.1647379557, 0.1769775391, 0.2148925781, 0.2895019531, 0.3739034017", \
                        "0.1495849609, 0.1620686849, 0.2002563477, 0.2756754557, 0.3604329427", \
                        "0.1285400391, 0.1428426107, 0.1831054688, 0.2546386719, 0.3298950195", \
                        "0.1457356771, 0.1576741536, 0.1936848958, 0.2578125000, 0.3284912109", \
                        "0.2369628906, 0.2440795898, 0.2583007812, 0.2993774414, 0.3438720703");
                }
                related_pin : "GATE";
                rise_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("0.1364827474, 0.1506591797, 0.1974243164, 0.3013183594, 0.4593302409", \
                        "0.1541503906, 0.1686197917, 0.2168579102, 0.3206888835, 0.4680379232", \
                        "0.2274169922, 0.2414143880, 0.2884928385, 0.3862304688, 0.5395304362", \
                        "0.4903808594, 0.5022684733, 0.5269368490, 0.5797119141, 0.6940612793", \
                        "1.1135538737, 1.1136678060, 1.0930989583, 1.0588073730, 1.0982666016");
                }
                timing_type : "setup_falling";
            }
            timing () {
                fall_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("-0.1344645182, -0.1479736328, -0.1891845703, -0.2658691406, -0.3494344076", \
                        "-0.1203125000, -0.1335856120, -0.1739705404, -0.2515157064, -0.3350626628", \
                        "-0.1001953125, -0.1148274740, -0.1578776042, -0.2292887370, -0.3050944010", \
                        "-0.1152099609, -0.1271565755, -0.1597900391, -0.2215576172, -0.2914123535", \
                        "-0.1734293620, -0.1845906576, -0.2058919271, -0.2496643066, -0.2980957031");
                }
                related_pin : "GATE";
                rise_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("-0.1082275391, -0.1235351562, -0.1736938477, -0.2776855469, -0.4322855632", \
                        "-0.1187011719, -0.1341552734, -0.1843465169, -0.2853393555, -0.4365437826", \
                        "-0.1769897461, -0.1916097005, -0.2384440104, -0.3301188151, -0.4726155599", \
                        "-0.3008260091, -0.3148396810, -0.3537597656, -0.4379882812, -0.5751342773", \
                        "-0.4812235514, -0.4947204590, -0.5306396484, -0.6135864258, -0.7587890625");
                }
                timing_type : "hold_falling";
            }
        }
        pin ("GATE") {
            capacitance : 0.0025408250;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0023659125;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0027157375;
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
                    values("0.1691030000, 0.1990660000, 0.2409430000, 0.3423180000, 0.5646160000", \
                        "0.1824060000, 0.2122970000, 0.2541070000, 0.3555150000, 0.5778410000", \
                        "0.2234050000, 0.2531970000, 0.2949910000, 0.3964300000, 0.6189260000", \
                        "0.2996960000, 0.3336150000, 0.3793990000, 0.4853690000, 0.7094710000", \
                        "0.3847530000, 0.4255070000, 0.4789150000, 0.5949670000, 0.8242120000");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.1263510000, 0.1538870000, 0.1943570000, 0.3076630000, 0.5792980000", \
                        "0.1420420000, 0.1691340000, 0.2096210000, 0.3229560000, 0.5946080000", \
                        "0.1925310000, 0.2196810000, 0.2600480000, 0.3734090000, 0.6451570000", \
                        "0.2984590000, 0.3299750000, 0.3732410000, 0.4883810000, 0.7604430000", \
                        "0.4572240000, 0.4980180000, 0.5485050000, 0.6686640000, 0.9417250000");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0335242000, 0.0551769000, 0.0900616000, 0.1967250000, 0.4799810000", \
                        "0.0323959000, 0.0548035000, 0.0902891000, 0.1966780000, 0.4800410000", \
                        "0.0332317000, 0.0546442000, 0.0898502000, 0.1968770000, 0.4799880000", \
                        "0.0391504000, 0.0630657000, 0.0989089000, 0.2026980000, 0.4817730000", \
                        "0.0514650000, 0.0788921000, 0.1160000000, 0.2170610000, 0.4891200000");
                }
                related_pin : "D";
                rise_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0332566000, 0.0559120000, 0.1001880000, 0.2542150000, 0.6541570000", \
                        "0.0328655000, 0.0552321000, 0.1004930000, 0.2540260000, 0.6541700000", \
                        "0.0328256000, 0.0553604000, 0.1006430000, 0.2540800000, 0.6541660000", \
                        "0.0393934000, 0.0627558000, 0.1063370000, 0.2563390000, 0.6545030000", \
                        "0.0534701000, 0.0799650000, 0.1207710000, 0.2627360000, 0.6566000000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.1770660000, 0.2069420000, 0.2486550000, 0.3500540000, 0.5725320000", \
                        "0.1906670000, 0.2206750000, 0.2625200000, 0.3639150000, 0.5864020000", \
                        "0.2337620000, 0.2637150000, 0.3054910000, 0.4069020000, 0.6293540000", \
                        "0.2997130000, 0.3296580000, 0.3714690000, 0.4728440000, 0.6956100000", \
                        "0.4040540000, 0.4341200000, 0.4762430000, 0.5778930000, 0.8001710000");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.1020050000, 0.1294090000, 0.1700720000, 0.2832960000, 0.5548300000", \
                        "0.1156900000, 0.1432720000, 0.1837330000, 0.2971210000, 0.5686420000", \
                        "0.1720230000, 0.1996880000, 0.2402650000, 0.3536360000, 0.6254090000", \
                        "0.2718400000, 0.3077960000, 0.3534570000, 0.4704880000, 0.7427480000", \
                        "0.4084080000, 0.4597190000, 0.5206220000, 0.6456100000, 0.9185540000");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0319143000, 0.0548339000, 0.0902385000, 0.1968630000, 0.4800370000", \
                        "0.0336154000, 0.0551369000, 0.0899872000, 0.1968540000, 0.4799590000", \
                        "0.0320205000, 0.0547959000, 0.0902380000, 0.1967930000, 0.4800390000", \
                        "0.0325159000, 0.0548822000, 0.0903335000, 0.1968150000, 0.4804720000", \
                        "0.0329849000, 0.0555245000, 0.0910333000, 0.1967670000, 0.4795360000");
                }
                related_pin : "GATE";
                rise_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0318357000, 0.0551640000, 0.1002580000, 0.2540770000, 0.6541750000", \
                        "0.0335001000, 0.0554500000, 0.1001110000, 0.2541710000, 0.6541090000", \
                        "0.0332187000, 0.0564456000, 0.1006610000, 0.2542490000, 0.6541620000", \
                        "0.0495741000, 0.0708340000, 0.1113520000, 0.2588380000, 0.6547190000", \
                        "0.0700714000, 0.1013500000, 0.1395130000, 0.2682930000, 0.6575250000");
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
            capacitance : 0.0013217844;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0013118875;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0013316813;
            timing () {
                fall_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("0.1740722656, 0.1869140625, 0.2264282227, 0.3008260091, 0.3829182943", \
                        "0.1877197266, 0.2008056641, 0.2396850586, 0.3112792969, 0.3862406413", \
                        "0.2514770508, 0.2642415365, 0.3027343750, 0.3711344401, 0.4473470052", \
                        "0.5036743164, 0.5137125651, 0.5374755859, 0.5654296875, 0.5973815918", \
                        "1.1191345215, 1.1219787598, 1.1104125977, 1.0643005371, 1.0213623047");
                }
                related_pin : "GATE_N";
                rise_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("0.1228597005, 0.1361572266, 0.1819335938, 0.2865478516, 0.4451639811", \
                        "0.1039306641, 0.1176350911, 0.1635945638, 0.2718607585, 0.4308573405", \
                        "0.0800903320, 0.0954589844, 0.1436360677, 0.2469482422, 0.3977457682", \
                        "0.0704060872, 0.0841776530, 0.1239013672, 0.2131347656, 0.3537597656", \
                        "0.0772705078, 0.0879211426, 0.1118367513, 0.1782531738, 0.2958984375");
                }
                timing_type : "setup_rising";
            }
            timing () {
                fall_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("-0.1501057943, -0.1638183594, -0.2053344727, -0.2796549479, -0.3597371419", \
                        "-0.1552246094, -0.1689046224, -0.2102864583, -0.2822875977, -0.3586832682", \
                        "-0.2043457031, -0.2178955078, -0.2575683594, -0.3212890625, -0.3874511719", \
                        "-0.3155965169, -0.3288269043, -0.3603108724, -0.4130859375, -0.4688415527", \
                        "-0.4400126139, -0.4531656901, -0.4819742839, -0.5320129395, -0.5928955078");
                }
                related_pin : "GATE_N";
                rise_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("-0.0898111979, -0.1044677734, -0.1539184570, -0.2604532878, -0.4176900228", \
                        "-0.0754638672, -0.0902913411, -0.1404215495, -0.2474466960, -0.4037373861", \
                        "-0.0540527344, -0.0695190430, -0.1175944010, -0.2193196615, -0.3710734049", \
                        "-0.0329874674, -0.0475565592, -0.0877278646, -0.1739501953, -0.3142089844", \
                        "-0.0060099284, -0.0192464193, -0.0542805990, -0.1255187988, -0.2460937500");
                }
                timing_type : "hold_rising";
            }
        }
        pin ("GATE_N") {
            capacitance : 0.0025243187;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0026987500;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0023498875;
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
                    values("0.1672460000, 0.1971510000, 0.2389410000, 0.3401810000, 0.5624040000", \
                        "0.1809190000, 0.2107920000, 0.2525440000, 0.3538460000, 0.5760910000", \
                        "0.2226390000, 0.2523600000, 0.2940550000, 0.3953760000, 0.6177920000", \
                        "0.2993650000, 0.3332770000, 0.3789870000, 0.4848580000, 0.7088840000", \
                        "0.3847560000, 0.4255110000, 0.4788780000, 0.5948690000, 0.8240020000");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.1299090000, 0.1573390000, 0.1979950000, 0.3113420000, 0.5830490000", \
                        "0.1446780000, 0.1720240000, 0.2125110000, 0.3259870000, 0.5976570000", \
                        "0.1938700000, 0.2211780000, 0.2616060000, 0.3750880000, 0.6468540000", \
                        "0.2991040000, 0.3305820000, 0.3739160000, 0.4891660000, 0.7612480000", \
                        "0.4576260000, 0.4982710000, 0.5487420000, 0.6690100000, 0.9421200000");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0335142000, 0.0548020000, 0.0895974000, 0.1966390000, 0.4798680000", \
                        "0.0328088000, 0.0549462000, 0.0901525000, 0.1964090000, 0.4799420000", \
                        "0.0329525000, 0.0546103000, 0.0898329000, 0.1967110000, 0.4799150000", \
                        "0.0391811000, 0.0629968000, 0.0987668000, 0.2025390000, 0.4816880000", \
                        "0.0515545000, 0.0788699000, 0.1159440000, 0.2169230000, 0.4889810000");
                }
                related_pin : "D";
                rise_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0319989000, 0.0555060000, 0.1004500000, 0.2542630000, 0.6542110000", \
                        "0.0335477000, 0.0556204000, 0.1006130000, 0.2542590000, 0.6541610000", \
                        "0.0330987000, 0.0556172000, 0.1008120000, 0.2542610000, 0.6541740000", \
                        "0.0392818000, 0.0626185000, 0.1064810000, 0.2564630000, 0.6545370000", \
                        "0.0532070000, 0.0797773000, 0.1207600000, 0.2628830000, 0.6566540000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.1398170000, 0.1699370000, 0.2118110000, 0.3130840000, 0.5353940000", \
                        "0.1498680000, 0.1799310000, 0.2217640000, 0.3230680000, 0.5453830000", \
                        "0.1986640000, 0.2284370000, 0.2701380000, 0.3716350000, 0.5941390000", \
                        "0.2841510000, 0.3185710000, 0.3646450000, 0.4721040000, 0.6972480000", \
                        "0.3660420000, 0.4095700000, 0.4661820000, 0.5840760000, 0.8137260000");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.1481960000, 0.1753190000, 0.2158270000, 0.3291760000, 0.6009100000", \
                        "0.1626700000, 0.1901980000, 0.2306090000, 0.3440030000, 0.6157080000", \
                        "0.2049410000, 0.2321060000, 0.2726530000, 0.3860140000, 0.6577080000", \
                        "0.2472900000, 0.2743290000, 0.3146640000, 0.4281280000, 0.7001060000", \
                        "0.2794360000, 0.3070960000, 0.3476730000, 0.4614340000, 0.7331480000");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0335055000, 0.0550759000, 0.0899764000, 0.1965460000, 0.4799000000", \
                        "0.0331000000, 0.0550073000, 0.0901095000, 0.1964210000, 0.4799320000", \
                        "0.0331677000, 0.0554728000, 0.0903886000, 0.1966230000, 0.4799230000", \
                        "0.0424529000, 0.0654963000, 0.1010520000, 0.2055510000, 0.4828930000", \
                        "0.0593702000, 0.0870888000, 0.1240210000, 0.2202920000, 0.4917510000");
                }
                related_pin : "GATE_N";
                rise_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0324854000, 0.0554279000, 0.1006920000, 0.2541920000, 0.6542020000", \
                        "0.0335466000, 0.0560515000, 0.1004450000, 0.2543600000, 0.6541670000", \
                        "0.0318043000, 0.0553916000, 0.1005710000, 0.2542180000, 0.6542060000", \
                        "0.0329519000, 0.0549872000, 0.1005590000, 0.2544310000, 0.6545770000", \
                        "0.0340609000, 0.0564533000, 0.1010140000, 0.2546070000, 0.6540940000");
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
            capacitance : 0.0013204187;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0013129812;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0013278562;
            timing () {
                fall_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("0.1700358073, 0.1826171875, 0.2201660156, 0.2954101562, 0.3790547689", \
                        "0.1554931641, 0.1680501302, 0.2057902018, 0.2820332845, 0.3656819661", \
                        "0.1351318359, 0.1494140625, 0.1883951823, 0.2611897786, 0.3359781901", \
                        "0.1516438802, 0.1635233561, 0.1996663411, 0.2658691406, 0.3367309570", \
                        "0.2412556966, 0.2484537760, 0.2634480794, 0.3073425293, 0.3526611328");
                }
                related_pin : "GATE";
                rise_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("0.1929931641, 0.2059814453, 0.2524658203, 0.3672932943, 0.5494791667", \
                        "0.2132324219, 0.2267252604, 0.2725423177, 0.3847757975, 0.5577087402", \
                        "0.2834472656, 0.2967529297, 0.3434244792, 0.4557291667, 0.6331176758", \
                        "0.5273071289, 0.5376180013, 0.5750732422, 0.6478271484, 0.7800292969", \
                        "1.1431742350, 1.1477864583, 1.1450398763, 1.1258239746, 1.1700439453");
                }
                timing_type : "setup_falling";
            }
            timing () {
                fall_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("-0.1382486979, -0.1520019531, -0.1928100586, -0.2698079427, -0.3532979329", \
                        "-0.1246093750, -0.1384277344, -0.1781209310, -0.2560933431, -0.3389994303", \
                        "-0.1054687500, -0.1203613281, -0.1619466146, -0.2347005208, -0.3097737630", \
                        "-0.1191487630, -0.1312255859, -0.1643473307, -0.2281494141, -0.2974548340", \
                        "-0.1781514486, -0.1894022624, -0.2101033529, -0.2559814453, -0.3043212891");
                }
                related_pin : "GATE";
                rise_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("-0.1596923828, -0.1740234375, -0.2231323242, -0.3387369792, -0.5172831217", \
                        "-0.1689208984, -0.1831461589, -0.2324218750, -0.3461201986, -0.5205281576", \
                        "-0.2234619141, -0.2372639974, -0.2860514323, -0.3913574219, -0.5559082031", \
                        "-0.3623697917, -0.3751118978, -0.4149983724, -0.5053710938, -0.6580810547", \
                        "-0.5718017578, -0.5839538574, -0.6190795898, -0.7020263672, -0.8547363281");
                }
                timing_type : "hold_falling";
            }
        }
        pin ("GATE") {
            capacitance : 0.0025420938;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0023660812;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0027181062;
        }
        pin ("RESET_B") {
            capacitance : 0.0012622250;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0012838312;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0012406187;
            timing () {
                related_pin : "GATE";
                rise_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("0.2020751953, 0.2159179688, 0.2570800781, 0.3530151367, 0.5151367188", \
                        "0.2223632813, 0.2364095052, 0.2770385742, 0.3715515137, 0.5288391113", \
                        "0.2926757812, 0.3067830404, 0.3479003906, 0.4443359375, 0.6078491211", \
                        "0.5351847331, 0.5472819010, 0.5819091797, 0.6558837891, 0.7855224609", \
                        "1.1487548828, 1.1547851562, 1.1675008138, 1.1829528809, 1.2337646484");
                }
                timing_type : "recovery_falling";
            }
            timing () {
                related_pin : "GATE";
                rise_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("-0.1697835286, -0.1844970703, -0.2280761719, -0.3244588216, -0.4820821126", \
                        "-0.1785888672, -0.1936848958, -0.2369181315, -0.3336588542, -0.4903462728", \
                        "-0.2330200195, -0.2479858398, -0.2913411458, -0.3848063151, -0.5371907552", \
                        "-0.3727091471, -0.3873189290, -0.4275309245, -0.5130615234, -0.6545104980", \
                        "-0.5829630534, -0.5966389974, -0.6354573568, -0.7196044922, -0.8616943359");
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
                    values("0.1747370000, 0.2051500000, 0.2475500000, 0.3499030000, 0.5726430000", \
                        "0.1882440000, 0.2186740000, 0.2611440000, 0.3634720000, 0.5862600000", \
                        "0.2284540000, 0.2588200000, 0.3012070000, 0.4036770000, 0.6266370000", \
                        "0.3057770000, 0.3399490000, 0.3862750000, 0.4931880000, 0.7177360000", \
                        "0.3901970000, 0.4313500000, 0.4855350000, 0.6028880000, 0.8330290000");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.1803010000, 0.2145370000, 0.2637200000, 0.3862450000, 0.6599010000", \
                        "0.1942630000, 0.2286610000, 0.2778230000, 0.4003870000, 0.6740400000", \
                        "0.2436830000, 0.2780380000, 0.3271410000, 0.4496640000, 0.7233780000", \
                        "0.3614350000, 0.3988020000, 0.4503210000, 0.5745950000, 0.8485770000", \
                        "0.5445060000, 0.5914780000, 0.6516240000, 0.7822460000, 1.0584100000");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0329591000, 0.0556084000, 0.0913630000, 0.1979770000, 0.4805650000", \
                        "0.0337634000, 0.0556032000, 0.0908424000, 0.1979910000, 0.4804840000", \
                        "0.0339273000, 0.0562641000, 0.0915410000, 0.1978690000, 0.4805730000", \
                        "0.0407438000, 0.0643857000, 0.0997137000, 0.2035310000, 0.4822530000", \
                        "0.0525778000, 0.0795966000, 0.1172670000, 0.2188790000, 0.4901340000");
                }
                related_pin : "D";
                rise_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0414999000, 0.0684453000, 0.1163200000, 0.2642240000, 0.6569870000", \
                        "0.0405983000, 0.0686690000, 0.1166220000, 0.2643050000, 0.6569730000", \
                        "0.0406678000, 0.0686501000, 0.1166380000, 0.2643310000, 0.6569680000", \
                        "0.0474366000, 0.0744646000, 0.1215650000, 0.2666370000, 0.6573330000", \
                        "0.0609564000, 0.0933712000, 0.1390780000, 0.2753760000, 0.6611540000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.1800260000, 0.2104900000, 0.2528930000, 0.3552270000, 0.5782090000", \
                        "0.1941300000, 0.2246510000, 0.2670660000, 0.3694630000, 0.5924370000", \
                        "0.2381510000, 0.2686800000, 0.3111490000, 0.4134840000, 0.6364370000", \
                        "0.3046790000, 0.3350720000, 0.3775040000, 0.4797640000, 0.7030200000", \
                        "0.4090340000, 0.4395160000, 0.4822330000, 0.5847550000, 0.8075340000");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.1391460000, 0.1736140000, 0.2235650000, 0.3467120000, 0.6203050000", \
                        "0.1508290000, 0.1853290000, 0.2352000000, 0.3583900000, 0.6319750000", \
                        "0.2038750000, 0.2379620000, 0.2875520000, 0.4107140000, 0.6844620000", \
                        "0.3173690000, 0.3580460000, 0.4120070000, 0.5387670000, 0.8129350000", \
                        "0.4760040000, 0.5324100000, 0.6041860000, 0.7404520000, 1.0168500000");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0337152000, 0.0555941000, 0.0909273000, 0.1980840000, 0.4804840000", \
                        "0.0338388000, 0.0562072000, 0.0915405000, 0.1979260000, 0.4805810000", \
                        "0.0337829000, 0.0556298000, 0.0908752000, 0.1980410000, 0.4804900000", \
                        "0.0328233000, 0.0553827000, 0.0910073000, 0.1979630000, 0.4810040000", \
                        "0.0330654000, 0.0558885000, 0.0917362000, 0.1981810000, 0.4800320000");
                }
                related_pin : "GATE";
                rise_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0408589000, 0.0686217000, 0.1173710000, 0.2647650000, 0.6570000000", \
                        "0.0410340000, 0.0687973000, 0.1174740000, 0.2647570000, 0.6570470000", \
                        "0.0415427000, 0.0687220000, 0.1176380000, 0.2648120000, 0.6570720000", \
                        "0.0548509000, 0.0816128000, 0.1274190000, 0.2695940000, 0.6576640000", \
                        "0.0768076000, 0.1151880000, 0.1602140000, 0.2826040000, 0.6625500000");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
            timing () {
                cell_fall ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.1076910000, 0.1353130000, 0.1717150000, 0.2632330000, 0.4827330000", \
                        "0.1230720000, 0.1505410000, 0.1870110000, 0.2785030000, 0.4979930000", \
                        "0.1829490000, 0.2100180000, 0.2462650000, 0.3379130000, 0.5576190000", \
                        "0.2850540000, 0.3184270000, 0.3576060000, 0.4507990000, 0.6708590000", \
                        "0.3861520000, 0.4290220000, 0.4727310000, 0.5678460000, 0.7879920000");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0296763000, 0.0486411000, 0.0778227000, 0.1843130000, 0.4751160000", \
                        "0.0278853000, 0.0485990000, 0.0781570000, 0.1843030000, 0.4750400000", \
                        "0.0289719000, 0.0483145000, 0.0780919000, 0.1843440000, 0.4751030000", \
                        "0.0395212000, 0.0593687000, 0.0848853000, 0.1863760000, 0.4754460000", \
                        "0.0588302000, 0.0773000000, 0.0950047000, 0.1898210000, 0.4768250000");
                }
                related_pin : "RESET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
            }
        }
    }
}
