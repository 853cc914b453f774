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
                    values("0.1647135417, 0.1769531250, 0.2149902344, 0.2896993001, 0.3741109212", \
                        "0.1496093750, 0.1619466146, 0.2002766927, 0.2756144206, 0.3603820801", \
                        "0.1287231445, 0.1431884766, 0.1830240885, 0.2545572917, 0.3295491536", \
                        "0.1459248861, 0.1576741536, 0.1936848958, 0.2576293945, 0.3283691406", \
                        "0.2373128255, 0.2442423503, 0.2578735352, 0.2993774414, 0.3439636230");
                }
                related_pin : "GATE";
                rise_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("0.1366373698, 0.1507812500, 0.1973754883, 0.3010660807, 0.4594258626", \
                        "0.1542968750, 0.1688639323, 0.2171223958, 0.3207092285, 0.4680480957", \
                        "0.2276367188, 0.2414550781, 0.2882893880, 0.3863321940, 0.5395507813", \
                        "0.4900004069, 0.5023498535, 0.5270996094, 0.5797729492, 0.6939697266", \
                        "1.1135070801, 1.1140441895, 1.0931193034, 1.0589599609, 1.0981445313");
                }
                timing_type : "setup_falling";
            }
            timing () {
                fall_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("-0.1343912760, -0.1480468750, -0.1892456055, -0.2654296875, -0.3495951335", \
                        "-0.1203125000, -0.1334635417, -0.1740722656, -0.2513326009, -0.3349609375", \
                        "-0.1002685547, -0.1146443685, -0.1578979492, -0.2293090820, -0.3052164714", \
                        "-0.1152038574, -0.1270853678, -0.1597900391, -0.2217407227, -0.2914428711", \
                        "-0.1735717773, -0.1844278971, -0.2060343424, -0.2496337891, -0.2979431152");
                }
                related_pin : "GATE";
                rise_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("-0.1081868490, -0.1234375000, -0.1734375000, -0.2777180990, -0.4324584961", \
                        "-0.1187500000, -0.1338704427, -0.1843668620, -0.2853902181, -0.4366455078", \
                        "-0.1770507813, -0.1913859049, -0.2385660807, -0.3303019206, -0.4729003906", \
                        "-0.3007588704, -0.3150329590, -0.3538208008, -0.4379272461, -0.5752563477", \
                        "-0.4814900716, -0.4944661458, -0.5308227539, -0.6134033203, -0.7589416504");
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
                    values("0.1740722656, 0.1871093750, 0.2262817383, 0.3007588704, 0.3829366048", \
                        "0.1878906250, 0.2006022135, 0.2395833333, 0.3112487793, 0.3863016764", \
                        "0.2515747070, 0.2643839518, 0.3028361003, 0.3711140951, 0.4469807943", \
                        "0.5035176595, 0.5140177409, 0.5374755859, 0.5656738281, 0.5975341797", \
                        "1.1189005534, 1.1220194499, 1.1103108724, 1.0644531250, 1.0211791992");
                }
                related_pin : "GATE_N";
                rise_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("0.1227864583, 0.1363281250, 0.1820190430, 0.2863199870, 0.4452067057", \
                        "0.1042968750, 0.1175944010, 0.1637776693, 0.2718302409, 0.4306640625", \
                        "0.0799438477, 0.0954589844, 0.1436157227, 0.2469482422, 0.3975219727", \
                        "0.0703511556, 0.0841979980, 0.1238199870, 0.2131958008, 0.3536987305", \
                        "0.0774698893, 0.0877278646, 0.1118774414, 0.1782226563, 0.2959594727");
                }
                timing_type : "setup_rising";
            }
            timing () {
                fall_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("-0.1501139323, -0.1636718750, -0.2050537109, -0.2795613607, -0.3594014486", \
                        "-0.1550781250, -0.1688639323, -0.2101033529, -0.2822367350, -0.3588867188", \
                        "-0.2041503906, -0.2180582682, -0.2576090495, -0.3213094076, -0.3874715169", \
                        "-0.3158121745, -0.3289082845, -0.3603922526, -0.4127197266, -0.4690551758", \
                        "-0.4403035482, -0.4530944824, -0.4818929036, -0.5319213867, -0.5931091309");
                }
                related_pin : "GATE_N";
                rise_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("-0.0898437500, -0.1042968750, -0.1535644531, -0.2602071126, -0.4177490234", \
                        "-0.0753906250, -0.0903320313, -0.1403808594, -0.2475484212, -0.4037475586", \
                        "-0.0537475586, -0.0692545573, -0.1176961263, -0.2192789714, -0.3710734049", \
                        "-0.0331787109, -0.0476175944, -0.0878499349, -0.1738891602, -0.3140258789", \
                        "-0.0058837891, -0.0194396973, -0.0544840495, -0.1254272461, -0.2459716797");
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
                    values("0.1703287760, 0.1828125000, 0.2204101563, 0.2955362956, 0.3790140788", \
                        "0.1554687500, 0.1680501302, 0.2058919271, 0.2819213867, 0.3658650716", \
                        "0.1354980469, 0.1497395833, 0.1883138021, 0.2611287435, 0.3358968099", \
                        "0.1514546712, 0.1636657715, 0.1995646159, 0.2657470703, 0.3366088867", \
                        "0.2412353516, 0.2487284342, 0.2634277344, 0.3073120117, 0.3526916504");
                }
                related_pin : "GATE";
                rise_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("0.1931640625, 0.2062500000, 0.2524780273, 0.3671162923, 0.5496439616", \
                        "0.2132812500, 0.2266438802, 0.2728068034, 0.3847249349, 0.5577697754", \
                        "0.2836425781, 0.2966715495, 0.3433024089, 0.4558512370, 0.6329142253", \
                        "0.5271728516, 0.5376688639, 0.5751749674, 0.6481323242, 0.7800292969", \
                        "1.1429260254, 1.1479390462, 1.1446940104, 1.1257934570, 1.1703491211");
                }
                timing_type : "setup_falling";
            }
            timing () {
                fall_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("-0.1381347656, -0.1519531250, -0.1924072266, -0.2700378418, -0.3530273438", \
                        "-0.1246093750, -0.1383463542, -0.1782836914, -0.2560628255, -0.3389485677", \
                        "-0.1052368164, -0.1202596029, -0.1621297201, -0.2348429362, -0.3097127279", \
                        "-0.1191975911, -0.1311848958, -0.1642862956, -0.2281494141, -0.2972412109", \
                        "-0.1779846191, -0.1894124349, -0.2102661133, -0.2557373047, -0.3042907715");
                }
                related_pin : "GATE";
                rise_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("-0.1598470052, -0.1738281250, -0.2231201172, -0.3388529460, -0.5172831217", \
                        "-0.1687500000, -0.1831054688, -0.2320963542, -0.3459370931, -0.5203857422", \
                        "-0.2231201172, -0.2372436523, -0.2861735026, -0.3911743164, -0.5559488932", \
                        "-0.3622009277, -0.3749491374, -0.4150390625, -0.5054321289, -0.6582641602", \
                        "-0.5717081706, -0.5836893717, -0.6191609701, -0.7019042969, -0.8545532227");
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
                    values("0.2021484375, 0.2160156250, 0.2569946289, 0.3529846191, 0.5153218587", \
                        "0.2226562500, 0.2364095052, 0.2770182292, 0.3717956543, 0.5288594564", \
                        "0.2926757813, 0.3069661458, 0.3477986654, 0.4444376628, 0.6077880859", \
                        "0.5351603190, 0.5474446615, 0.5817464193, 0.6562500000, 0.7855224609", \
                        "1.1488098145, 1.1544189453, 1.1674397786, 1.1831665039, 1.2338256836");
                }
                timing_type : "recovery_falling";
            }
            timing () {
                related_pin : "GATE";
                rise_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("-0.1695800781, -0.1843750000, -0.2280883789, -0.3247212728, -0.4824707031", \
                        "-0.1785156250, -0.1936848958, -0.2367757161, -0.3336385091, -0.4904785156", \
                        "-0.2330566406, -0.2480061849, -0.2914632161, -0.3849487305, -0.5371704102", \
                        "-0.3729532878, -0.3872477214, -0.4274902344, -0.5131225586, -0.6546020508", \
                        "-0.5829854329, -0.5966491699, -0.6355590820, -0.7196044922, -0.8616943359");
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
