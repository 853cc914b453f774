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
            capacitance : 0.0013494500;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0013317333;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0013671667;
            timing () {
                fall_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("0.1141764323, 0.1261718750, 0.1666625977, 0.2457682292, 0.3623433431", \
                        "0.0996093750, 0.1118977865, 0.1539510091, 0.2327270508, 0.3484191895", \
                        "0.0812988281, 0.0949910482, 0.1396484375, 0.2168579102, 0.3237304688", \
                        "0.0771097819, 0.0886128743, 0.1255493164, 0.1909790039, 0.2893066406", \
                        "0.1000244141, 0.1076660156, 0.1245727539, 0.1718139648, 0.2519226074");
                }
                related_pin : "GATE";
                rise_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("0.0774902344, 0.0894531250, 0.1246582031, 0.1778747559, 0.2304484049", \
                        "0.0933593750, 0.1049804688, 0.1427205404, 0.1948852539, 0.2372639974", \
                        "0.1734375000, 0.1820271810, 0.2055053711, 0.2441813151, 0.2935791016", \
                        "0.4310160319, 0.4310811361, 0.4098510742, 0.4028930664, 0.4324340820", \
                        "1.0174051921, 0.9969075521, 0.8844401042, 0.7922363281, 0.8077392578");
                }
                timing_type : "setup_falling";
            }
            timing () {
                fall_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("-0.0939615885, -0.1070312500, -0.1499511719, -0.2301005046, -0.3437113444", \
                        "-0.0828125000, -0.0956217448, -0.1385091146, -0.2188517253, -0.3324686686", \
                        "-0.0614257813, -0.0753377279, -0.1200764974, -0.1981811523, -0.3065388997", \
                        "-0.0531473796, -0.0646464030, -0.0992635091, -0.1653442383, -0.2658081055", \
                        "-0.0451090495, -0.0563252767, -0.0819905599, -0.1361083984, -0.2229614258");
                }
                related_pin : "GATE";
                rise_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("-0.0617675781, -0.0742187500, -0.1111083984, -0.1631286621, -0.2127970378", \
                        "-0.0734375000, -0.0858561198, -0.1207275391, -0.1690266927, -0.2163289388", \
                        "-0.1205932617, -0.1314900716, -0.1581624349, -0.1981811523, -0.2422688802", \
                        "-0.1877054850, -0.1974080404, -0.2196248372, -0.2580566406, -0.3067016602", \
                        "-0.2608479818, -0.2696634928, -0.2901407878, -0.3314208984, -0.3911743164");
                }
                timing_type : "hold_falling";
            }
        }
        pin ("GATE") {
            capacitance : 0.0025656611;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0023752222;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0027561000;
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
                    values("0.1187940000, 0.1380440000, 0.1650200000, 0.2279060000, 0.3600660000", \
                        "0.1311950000, 0.1510090000, 0.1779270000, 0.2408680000, 0.3730440000", \
                        "0.1747940000, 0.1945040000, 0.2216330000, 0.2846800000, 0.4169470000", \
                        "0.2539980000, 0.2773870000, 0.3082730000, 0.3762430000, 0.5110590000", \
                        "0.3692610000, 0.3979880000, 0.4352140000, 0.5116560000, 0.6512840000");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0748709000, 0.0927278000, 0.1213510000, 0.2070540000, 0.4168910000", \
                        "0.0871665000, 0.1051650000, 0.1339010000, 0.2197290000, 0.4295740000", \
                        "0.1243580000, 0.1437350000, 0.1726120000, 0.2586690000, 0.4686420000", \
                        "0.1791130000, 0.2023880000, 0.2339520000, 0.3209280000, 0.5313090000", \
                        "0.2321310000, 0.2625870000, 0.3007200000, 0.3912950000, 0.6018100000");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0229393000, 0.0369133000, 0.0573681000, 0.1189350000, 0.2796230000", \
                        "0.0243219000, 0.0364160000, 0.0580430000, 0.1187330000, 0.2796990000", \
                        "0.0233460000, 0.0374363000, 0.0576661000, 0.1190970000, 0.2796300000", \
                        "0.0300979000, 0.0449787000, 0.0663848000, 0.1254580000, 0.2828420000", \
                        "0.0391051000, 0.0570442000, 0.0806945000, 0.1383290000, 0.2895210000");
                }
                related_pin : "D";
                rise_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0228356000, 0.0387714000, 0.0731012000, 0.1950810000, 0.5072210000", \
                        "0.0233095000, 0.0386870000, 0.0736297000, 0.1949490000, 0.5071630000", \
                        "0.0245060000, 0.0398444000, 0.0744246000, 0.1951890000, 0.5072320000", \
                        "0.0309722000, 0.0471227000, 0.0792202000, 0.1969000000, 0.5077850000", \
                        "0.0407551000, 0.0614993000, 0.0917544000, 0.2015800000, 0.5089020000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.1205940000, 0.1400320000, 0.1669710000, 0.2298960000, 0.3620840000", \
                        "0.1318570000, 0.1517770000, 0.1786550000, 0.2416010000, 0.3737930000", \
                        "0.1508990000, 0.1707150000, 0.1974480000, 0.2604300000, 0.3926470000", \
                        "0.1726700000, 0.1920310000, 0.2188900000, 0.2817660000, 0.4138210000", \
                        "0.1897500000, 0.2095130000, 0.2365780000, 0.2997010000, 0.4318000000");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0619998000, 0.0800161000, 0.1088670000, 0.1946090000, 0.4043260000", \
                        "0.0748933000, 0.0932442000, 0.1219940000, 0.2079220000, 0.4177160000", \
                        "0.1151870000, 0.1347310000, 0.1642530000, 0.2505300000, 0.4605690000", \
                        "0.1615190000, 0.1878460000, 0.2216490000, 0.3099350000, 0.5207740000", \
                        "0.2017880000, 0.2381500000, 0.2834770000, 0.3767870000, 0.5865810000");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0226507000, 0.0368540000, 0.0578193000, 0.1189680000, 0.2796820000", \
                        "0.0245951000, 0.0363273000, 0.0580725000, 0.1186970000, 0.2797020000", \
                        "0.0221725000, 0.0357843000, 0.0575333000, 0.1188450000, 0.2797640000", \
                        "0.0220651000, 0.0363804000, 0.0577346000, 0.1188020000, 0.2795960000", \
                        "0.0243052000, 0.0364942000, 0.0585403000, 0.1188170000, 0.2794260000");
                }
                related_pin : "GATE";
                rise_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0232158000, 0.0384319000, 0.0734178000, 0.1950410000, 0.5071890000", \
                        "0.0224845000, 0.0389780000, 0.0735183000, 0.1949740000, 0.5072120000", \
                        "0.0267318000, 0.0413684000, 0.0754073000, 0.1955750000, 0.5072670000", \
                        "0.0364609000, 0.0528863000, 0.0840651000, 0.1986190000, 0.5083860000", \
                        "0.0498960000, 0.0745005000, 0.1050360000, 0.2049100000, 0.5089130000");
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
            capacitance : 0.0013496889;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0013317167;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0013676611;
            timing () {
                fall_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("0.1257812500, 0.1382812500, 0.1797607422, 0.2574422201, 0.3721496582", \
                        "0.1414062500, 0.1542154948, 0.1960652669, 0.2715148926, 0.3778279622", \
                        "0.2190551758, 0.2311604818, 0.2692464193, 0.3354899089, 0.4390462240", \
                        "0.4847778320, 0.4960428874, 0.5115356445, 0.5379028320, 0.6015014648", \
                        "1.1144877116, 1.1125488281, 1.0841267904, 1.0369873047, 1.0418090820");
                }
                related_pin : "GATE_N";
                rise_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("0.0685058594, 0.0792968750, 0.1147216797, 0.1705017090, 0.2230936686", \
                        "0.0558593750, 0.0667317708, 0.1057535807, 0.1595662435, 0.2108459473", \
                        "0.0555541992, 0.0664469401, 0.1002400716, 0.1501057943, 0.1941324870", \
                        "0.0817179362, 0.0905049642, 0.1127522786, 0.1503906250, 0.1840209961", \
                        "0.1627848307, 0.1654866536, 0.1653035482, 0.1864624023, 0.2062988281");
                }
                timing_type : "setup_rising";
            }
            timing () {
                fall_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("-0.1081868490, -0.1214843750, -0.1644042969, -0.2417744954, -0.3520467122", \
                        "-0.1175781250, -0.1310221354, -0.1731363932, -0.2484944661, -0.3568929036", \
                        "-0.1725341797, -0.1853027344, -0.2242838542, -0.2912190755, -0.3932902018", \
                        "-0.2804829915, -0.2923278809, -0.3254597982, -0.3879394531, -0.4895019531", \
                        "-0.4231424967, -0.4366455078, -0.4676106771, -0.5328369141, -0.6450805664");
                }
                related_pin : "GATE_N";
                rise_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("-0.0501627604, -0.0621093750, -0.0993652344, -0.1542195638, -0.2054423014", \
                        "-0.0425781250, -0.0533040365, -0.0917154948, -0.1441141764, -0.1934000651", \
                        "-0.0397460938, -0.0510050456, -0.0827840169, -0.1314290365, -0.1769409180", \
                        "-0.0549906413, -0.0652770996, -0.0875040690, -0.1239013672, -0.1589965820", \
                        "-0.0956115723, -0.1051737467, -0.1240437826, -0.1501464844, -0.1733703613");
                }
                timing_type : "hold_rising";
            }
        }
        pin ("GATE_N") {
            capacitance : 0.0025485444;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0027393111;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0023577778;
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
                    values("0.1177180000, 0.1370210000, 0.1639860000, 0.2268120000, 0.3589140000", \
                        "0.1304900000, 0.1502640000, 0.1772000000, 0.2401040000, 0.3722270000", \
                        "0.1743120000, 0.1940670000, 0.2211840000, 0.2841850000, 0.4163960000", \
                        "0.2537330000, 0.2771960000, 0.3080890000, 0.3760420000, 0.5107980000", \
                        "0.3691110000, 0.3979110000, 0.4351740000, 0.5116430000, 0.6512100000");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0772978000, 0.0951384000, 0.1239230000, 0.2097150000, 0.4195410000", \
                        "0.0884153000, 0.1066730000, 0.1355270000, 0.2214530000, 0.4313220000", \
                        "0.1249310000, 0.1442820000, 0.1732520000, 0.2593550000, 0.4693400000", \
                        "0.1793350000, 0.2025150000, 0.2341310000, 0.3211980000, 0.5315890000", \
                        "0.2322570000, 0.2626160000, 0.3007280000, 0.3913800000, 0.6019240000");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0232668000, 0.0369416000, 0.0571820000, 0.1188350000, 0.2795170000", \
                        "0.0240315000, 0.0365866000, 0.0580161000, 0.1187270000, 0.2796340000", \
                        "0.0235974000, 0.0375159000, 0.0576804000, 0.1190050000, 0.2795420000", \
                        "0.0303235000, 0.0451104000, 0.0664135000, 0.1254180000, 0.2827690000", \
                        "0.0392502000, 0.0571560000, 0.0808013000, 0.1383230000, 0.2894380000");
                }
                related_pin : "D";
                rise_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0232606000, 0.0385598000, 0.0736337000, 0.1950870000, 0.5072030000", \
                        "0.0228305000, 0.0392469000, 0.0738249000, 0.1949470000, 0.5072130000", \
                        "0.0245077000, 0.0396929000, 0.0744678000, 0.1952640000, 0.5072490000", \
                        "0.0307106000, 0.0470090000, 0.0793326000, 0.1969730000, 0.5078030000", \
                        "0.0405178000, 0.0613655000, 0.0917263000, 0.2016760000, 0.5089300000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0951332000, 0.1153820000, 0.1422590000, 0.2051140000, 0.3371900000", \
                        "0.1058470000, 0.1259480000, 0.1527990000, 0.2156040000, 0.3476860000", \
                        "0.1572640000, 0.1774920000, 0.2047150000, 0.2678650000, 0.4001170000", \
                        "0.2385740000, 0.2643110000, 0.2970190000, 0.3666140000, 0.5027740000", \
                        "0.3451390000, 0.3782840000, 0.4216170000, 0.5028370000, 0.6425450000");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0942406000, 0.1122410000, 0.1409910000, 0.2267680000, 0.4366280000", \
                        "0.1084210000, 0.1269750000, 0.1555350000, 0.2413880000, 0.4512730000", \
                        "0.1483790000, 0.1660880000, 0.1950180000, 0.2809500000, 0.4908610000", \
                        "0.2003040000, 0.2183650000, 0.2470460000, 0.3328830000, 0.5428750000", \
                        "0.2762690000, 0.2948520000, 0.3239200000, 0.4100550000, 0.6200200000");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0247959000, 0.0364407000, 0.0578876000, 0.1184350000, 0.2796140000", \
                        "0.0237081000, 0.0368778000, 0.0575279000, 0.1184960000, 0.2795900000", \
                        "0.0239654000, 0.0384895000, 0.0584394000, 0.1191680000, 0.2796220000", \
                        "0.0355615000, 0.0501559000, 0.0707603000, 0.1285210000, 0.2849430000", \
                        "0.0494166000, 0.0697658000, 0.0946766000, 0.1448120000, 0.2909960000");
                }
                related_pin : "GATE_N";
                rise_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0234211000, 0.0388232000, 0.0738127000, 0.1950340000, 0.5071750000", \
                        "0.0233443000, 0.0388980000, 0.0733783000, 0.1951540000, 0.5072460000", \
                        "0.0226653000, 0.0385411000, 0.0735268000, 0.1953070000, 0.5072850000", \
                        "0.0232107000, 0.0390916000, 0.0733894000, 0.1952310000, 0.5073420000", \
                        "0.0240264000, 0.0399632000, 0.0745082000, 0.1955140000, 0.5071920000");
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
            capacitance : 0.0013419611;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0013317167;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0013522056;
            timing () {
                fall_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("0.1179199219, 0.1300781250, 0.1707275391, 0.2494547526, 0.3633239746", \
                        "0.1039062500, 0.1159667969, 0.1576944987, 0.2365112305, 0.3499145508", \
                        "0.0862670898, 0.1001383464, 0.1436157227, 0.2210083008, 0.3258463542", \
                        "0.0811035156, 0.0923970540, 0.1296997070, 0.1961059570, 0.2935791016", \
                        "0.1029663086, 0.1101582845, 0.1285400391, 0.1773071289, 0.2558898926");
                }
                related_pin : "GATE";
                rise_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("0.1059407552, 0.1171875000, 0.1562744141, 0.2214986165, 0.2941894531", \
                        "0.1230468750, 0.1342773438, 0.1745402018, 0.2365112305, 0.2990722656", \
                        "0.1946655273, 0.2054239909, 0.2383015951, 0.2894897461, 0.3565266927", \
                        "0.4482198079, 0.4522094727, 0.4423624674, 0.4409179688, 0.4788208008", \
                        "1.0350565592, 1.0208333333, 0.9262288411, 0.8181762695, 0.8113098145");
                }
                timing_type : "setup_falling";
            }
            timing () {
                fall_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("-0.0969563802, -0.1101562500, -0.1526611328, -0.2331726074, -0.3446919759", \
                        "-0.0863281250, -0.0992838542, -0.1417846680, -0.2216898600, -0.3329671224", \
                        "-0.0654907227, -0.0790812174, -0.1232503255, -0.2016398112, -0.3075968424", \
                        "-0.0562194824, -0.0674845378, -0.1027221680, -0.1696166992, -0.2682495117", \
                        "-0.0485412598, -0.0598144531, -0.0851643880, -0.1400756836, -0.2249450684");
                }
                related_pin : "GATE";
                rise_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("-0.0875976563, -0.0996093750, -0.1400146484, -0.2046020508, -0.2735961914", \
                        "-0.0980468750, -0.1098632813, -0.1497395833, -0.2103373210, -0.2771402995", \
                        "-0.1476928711, -0.1590983073, -0.1901652018, -0.2396850586, -0.3009847005", \
                        "-0.2297932943, -0.2393493652, -0.2628580729, -0.3059082031, -0.3662109375", \
                        "-0.3255696615, -0.3349609375, -0.3549397786, -0.3967285156, -0.4621887207");
                }
                timing_type : "hold_falling";
            }
        }
        pin ("GATE") {
            capacitance : 0.0025690139;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0023752667;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0027627611;
        }
        pin ("RESET_B") {
            capacitance : 0.0012846028;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0013088278;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0012603778;
            timing () {
                related_pin : "GATE";
                rise_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("0.1108072917, 0.1218750000, 0.1517578125, 0.2061381022, 0.2701639811", \
                        "0.1281250000, 0.1391601563, 0.1698608398, 0.2238972982, 0.2856140137", \
                        "0.1996337891, 0.2101033529, 0.2372436523, 0.2839558919, 0.3456827799", \
                        "0.4519063314, 0.4582010905, 0.4627685547, 0.4644165039, 0.4953002930", \
                        "1.0360371908, 1.0322977702, 0.9915568034, 0.9048461914, 0.8684387207");
                }
                timing_type : "recovery_falling";
            }
            timing () {
                related_pin : "GATE";
                rise_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("-0.0928385417, -0.1042968750, -0.1354980469, -0.1886271159, -0.2461385091", \
                        "-0.1035156250, -0.1151529948, -0.1455281576, -0.1983540853, -0.2562052409", \
                        "-0.1535644531, -0.1651814779, -0.1920166016, -0.2358805339, -0.2901407878", \
                        "-0.2359375000, -0.2472330729, -0.2715047201, -0.3106079102, -0.3616333008", \
                        "-0.3319437663, -0.3419392904, -0.3665771484, -0.4074096680, -0.4613952637");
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
                    values("0.1223400000, 0.1423700000, 0.1697270000, 0.2333510000, 0.3659630000", \
                        "0.1350880000, 0.1554550000, 0.1826920000, 0.2462430000, 0.3788540000", \
                        "0.1781500000, 0.1980670000, 0.2255410000, 0.2893310000, 0.4220500000", \
                        "0.2580080000, 0.2812920000, 0.3125820000, 0.3812450000, 0.5165810000", \
                        "0.3707510000, 0.3999790000, 0.4379640000, 0.5154580000, 0.6560310000");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.1016050000, 0.1234430000, 0.1566550000, 0.2463360000, 0.4566910000", \
                        "0.1136190000, 0.1352960000, 0.1685650000, 0.2582360000, 0.4686370000", \
                        "0.1543650000, 0.1767090000, 0.2103240000, 0.3000130000, 0.5104810000", \
                        "0.2216490000, 0.2481890000, 0.2843910000, 0.3758270000, 0.5871600000", \
                        "0.2949960000, 0.3291850000, 0.3732890000, 0.4694620000, 0.6808350000");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0241245000, 0.0370511000, 0.0588023000, 0.1196300000, 0.2801930000", \
                        "0.0242040000, 0.0375874000, 0.0584085000, 0.1195700000, 0.2801420000", \
                        "0.0222814000, 0.0374402000, 0.0590958000, 0.1199460000, 0.2802310000", \
                        "0.0286475000, 0.0443233000, 0.0672345000, 0.1265950000, 0.2834970000", \
                        "0.0397714000, 0.0586558000, 0.0820918000, 0.1401470000, 0.2907100000");
                }
                related_pin : "D";
                rise_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0261882000, 0.0446781000, 0.0816192000, 0.1989620000, 0.5081630000", \
                        "0.0271355000, 0.0459384000, 0.0814524000, 0.1990890000, 0.5081690000", \
                        "0.0257350000, 0.0463873000, 0.0822633000, 0.1991100000, 0.5081620000", \
                        "0.0348766000, 0.0539919000, 0.0877930000, 0.2020140000, 0.5092030000", \
                        "0.0442428000, 0.0697585000, 0.1030810000, 0.2080710000, 0.5106730000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.1222280000, 0.1422440000, 0.1695520000, 0.2331850000, 0.3658260000", \
                        "0.1345520000, 0.1549780000, 0.1821630000, 0.2457380000, 0.3783740000", \
                        "0.1544180000, 0.1742340000, 0.2014560000, 0.2650850000, 0.3977300000", \
                        "0.1756700000, 0.1957600000, 0.2229160000, 0.2864600000, 0.4189600000", \
                        "0.1928450000, 0.2131720000, 0.2405160000, 0.3042580000, 0.4367980000");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0808440000, 0.1030690000, 0.1367690000, 0.2267220000, 0.4370150000", \
                        "0.0928249000, 0.1149840000, 0.1486050000, 0.2386050000, 0.4489430000", \
                        "0.1360460000, 0.1591860000, 0.1934020000, 0.2834260000, 0.4939390000", \
                        "0.1942910000, 0.2230240000, 0.2615060000, 0.3546120000, 0.5664350000", \
                        "0.2528100000, 0.2920960000, 0.3444650000, 0.4439860000, 0.6548310000");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0240775000, 0.0371065000, 0.0588534000, 0.1196960000, 0.2802040000", \
                        "0.0245608000, 0.0375766000, 0.0585353000, 0.1195530000, 0.2801620000", \
                        "0.0218921000, 0.0362646000, 0.0582450000, 0.1194900000, 0.2802020000", \
                        "0.0244605000, 0.0364145000, 0.0585990000, 0.1193030000, 0.2799610000", \
                        "0.0243785000, 0.0376464000, 0.0589669000, 0.1196440000, 0.2798980000");
                }
                related_pin : "GATE";
                rise_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0277036000, 0.0461910000, 0.0821122000, 0.1991410000, 0.5081300000", \
                        "0.0262546000, 0.0449083000, 0.0820620000, 0.1991520000, 0.5081690000", \
                        "0.0300764000, 0.0482000000, 0.0837000000, 0.1996090000, 0.5081730000", \
                        "0.0384888000, 0.0596244000, 0.0931564000, 0.2044440000, 0.5099410000", \
                        "0.0540105000, 0.0840064000, 0.1189980000, 0.2123810000, 0.5110580000");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
            timing () {
                cell_fall ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0762551000, 0.0935369000, 0.1169870000, 0.1719310000, 0.3007680000", \
                        "0.0914029000, 0.1094730000, 0.1323660000, 0.1874590000, 0.3163180000", \
                        "0.1497950000, 0.1685640000, 0.1916370000, 0.2465890000, 0.3755710000", \
                        "0.2420530000, 0.2658360000, 0.2930350000, 0.3500930000, 0.4795330000", \
                        "0.3539350000, 0.3851240000, 0.4161450000, 0.4751310000, 0.6044110000");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0198845000, 0.0328492000, 0.0495550000, 0.1084080000, 0.2748360000", \
                        "0.0213097000, 0.0310100000, 0.0488450000, 0.1079670000, 0.2749230000", \
                        "0.0218231000, 0.0336944000, 0.0494169000, 0.1083330000, 0.2748890000", \
                        "0.0305994000, 0.0438744000, 0.0569040000, 0.1107640000, 0.2756190000", \
                        "0.0444641000, 0.0579442000, 0.0665720000, 0.1142200000, 0.2762340000");
                }
                related_pin : "RESET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
            }
        }
    }
}
