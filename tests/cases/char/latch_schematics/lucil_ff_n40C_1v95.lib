/* Lucil Liberty view of corner ff_n40C_1v95: written by `lucil liberty` from Lucil's own ngspice runs
   on the Magic-extracted netlists (resistance and capacitance: extresist on the capacitance
   extraction, `lucil extract --rc`) and the kit's models, section
   ff of the combined sky130.lib.spice, at -40 C and 1.95 V. Input ramps are linear; a table's
   input transition is the ramp's 20-80 % time, its full swing taking that time / 0.6. */
library ("lucil_ff_n40C_1v95") {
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
    default_operating_conditions : "ff_n40C_1v95";
    operating_conditions ("ff_n40C_1v95") {
        voltage : 1.9500000000;
        process : 1.0000000000;
        temperature : -40.0000000000;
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
    voltage_map("VPB", 1.9500000000);
    voltage_map("VPWR", 1.9500000000);
    input_threshold_pct_fall : 50.0000000000;
    input_threshold_pct_rise : 50.0000000000;
    nom_process : 1.0000000000;
    nom_temperature : -40.0000000000;
    nom_voltage : 1.9500000000;
    output_threshold_pct_fall : 50.0000000000;
    output_threshold_pct_rise : 50.0000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.0000000000;
    slew_lower_threshold_pct_rise : 20.0000000000;
    slew_upper_threshold_pct_fall : 80.0000000000;
    slew_upper_threshold_pct_rise : 80.0000000000;

    cell ("dlat_p") {
        leakage_power () {
            value : 0.0460055000;
            when : "!D&!GATE&Q";
        }
        leakage_power () {
            value : 0.0704189000;
            when : "!D&!GATE&!Q";
        }
        leakage_power () {
            value : 0.1055420000;
            when : "!D&GATE&!Q";
        }
        leakage_power () {
            value : 0.0175145000;
            when : "D&!GATE&Q";
        }
        leakage_power () {
            value : 0.0704190000;
            when : "D&!GATE&!Q";
        }
        leakage_power () {
            value : 0.0526382000;
            when : "D&GATE&Q";
        }
        area : 10.9480000000;
        cell_footprint : "lucil_dlat_p";
        cell_leakage_power : 0.0604230167;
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
            capacitance : 0.0013722359;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0013584256;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0013860462;
            timing () {
                fall_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("0.0816080729, 0.0929687500, 0.1314331055, 0.2058308919, 0.3299825033", \
                        "0.0730468750, 0.0826009115, 0.1225992839, 0.1967773438, 0.3190104167", \
                        "0.0541992188, 0.0664469401, 0.1050008138, 0.1774291992, 0.2935791016", \
                        "0.0411661784, 0.0504557292, 0.0816243490, 0.1401367188, 0.2450561523", \
                        "0.0353027344, 0.0393778483, 0.0507812500, 0.0912475586, 0.1820983887");
                }
                related_pin : "GATE";
                rise_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("0.0520345052, 0.0609375000, 0.0844604492, 0.1004577637, 0.0858052572", \
                        "0.0679687500, 0.0773111979, 0.0996704102, 0.1163635254, 0.1001892090", \
                        "0.1508544922, 0.1558227539, 0.1531372070, 0.1601359049, 0.1518147786", \
                        "0.3990661621, 0.3806254069, 0.3299560547, 0.3268432617, 0.3509521484", \
                        "0.9585673014, 0.8947245280, 0.7365926107, 0.7369995117, 0.8942260742");
                }
                timing_type : "setup_falling";
            }
            timing () {
                fall_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("-0.0670084635, -0.0792968750, -0.1187866211, -0.1929280599, -0.3138020833", \
                        "-0.0601562500, -0.0716145833, -0.1118367513, -0.1851094564, -0.3045552572", \
                        "-0.0392944336, -0.0510050456, -0.0907185872, -0.1622111003, -0.2782389323", \
                        "-0.0199686686, -0.0302734375, -0.0608723958, -0.1217651367, -0.2270507813", \
                        "0.0235351563, 0.0134582520, -0.0116373698, -0.0646972656, -0.1618652344");
                }
                related_pin : "GATE";
                rise_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("-0.0415527344, -0.0515625000, -0.0740722656, -0.0881693522, -0.0691345215", \
                        "-0.0531250000, -0.0622558594, -0.0814208984, -0.0930277507, -0.0742696126", \
                        "-0.0844604492, -0.0917154948, -0.1055297852, -0.1155192057, -0.1012980143", \
                        "-0.1130533854, -0.1185709635, -0.1314290365, -0.1456909180, -0.1501464844", \
                        "-0.1162048340, -0.1216227214, -0.1338297526, -0.1553344727, -0.1801147461");
                }
                timing_type : "hold_falling";
            }
        }
        pin ("GATE") {
            capacitance : 0.0026130154;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0024162410;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0028097897;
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
                    values("0.0861462000, 0.1000070000, 0.1193740000, 0.1640950000, 0.2555380000", \
                        "0.0981072000, 0.1120270000, 0.1312640000, 0.1760720000, 0.2675400000", \
                        "0.1371810000, 0.1521680000, 0.1723780000, 0.2176680000, 0.3093240000", \
                        "0.2110270000, 0.2285940000, 0.2515920000, 0.3017870000, 0.3961490000", \
                        "0.3336870000, 0.3546100000, 0.3825800000, 0.4404440000, 0.5398240000");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0502753000, 0.0642222000, 0.0855787000, 0.1525420000, 0.3169290000", \
                        "0.0607493000, 0.0743632000, 0.0958178000, 0.1626120000, 0.3270060000", \
                        "0.0858901000, 0.1000250000, 0.1219370000, 0.1887770000, 0.3533480000", \
                        "0.1015360000, 0.1200490000, 0.1449980000, 0.2125180000, 0.3772030000", \
                        "0.0866737000, 0.1107650000, 0.1421700000, 0.2142810000, 0.3796060000");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0205016000, 0.0275939000, 0.0433641000, 0.0843153000, 0.1930950000", \
                        "0.0194808000, 0.0275576000, 0.0423797000, 0.0847005000, 0.1932810000", \
                        "0.0215774000, 0.0293737000, 0.0448337000, 0.0852689000, 0.1934230000", \
                        "0.0252880000, 0.0369391000, 0.0523949000, 0.0923513000, 0.1971960000", \
                        "0.0347163000, 0.0469844000, 0.0646989000, 0.1051440000, 0.2043850000");
                }
                related_pin : "D";
                rise_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0184397000, 0.0312096000, 0.0569383000, 0.1543890000, 0.4026910000", \
                        "0.0176767000, 0.0299649000, 0.0573175000, 0.1544170000, 0.4027470000", \
                        "0.0208868000, 0.0332079000, 0.0582318000, 0.1545670000, 0.4028030000", \
                        "0.0270531000, 0.0397470000, 0.0642205000, 0.1560290000, 0.4032820000", \
                        "0.0344295000, 0.0520166000, 0.0774674000, 0.1624760000, 0.4051340000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0859498000, 0.0998422000, 0.1191930000, 0.1639110000, 0.2553660000", \
                        "0.0916673000, 0.1058580000, 0.1253900000, 0.1700660000, 0.2615080000", \
                        "0.0985602000, 0.1118600000, 0.1307420000, 0.1752440000, 0.2667870000", \
                        "0.0929350000, 0.1063180000, 0.1254910000, 0.1701590000, 0.2614910000", \
                        "0.0582798000, 0.0727354000, 0.0925760000, 0.1373390000, 0.2285370000");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0433880000, 0.0560419000, 0.0779486000, 0.1446430000, 0.3090380000", \
                        "0.0536909000, 0.0673745000, 0.0889139000, 0.1556230000, 0.3200530000", \
                        "0.0758544000, 0.0917542000, 0.1147020000, 0.1823160000, 0.3468280000", \
                        "0.0874368000, 0.1087580000, 0.1361010000, 0.2046300000, 0.3692400000", \
                        "0.0635594000, 0.0911702000, 0.1276450000, 0.2010340000, 0.3644130000");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0205142000, 0.0277151000, 0.0434180000, 0.0843560000, 0.1930910000", \
                        "0.0205335000, 0.0285635000, 0.0434751000, 0.0844221000, 0.1930860000", \
                        "0.0195238000, 0.0265797000, 0.0424092000, 0.0842653000, 0.1931970000", \
                        "0.0200702000, 0.0269055000, 0.0431244000, 0.0842085000, 0.1928840000", \
                        "0.0207331000, 0.0297608000, 0.0442730000, 0.0844845000, 0.1927630000");
                }
                related_pin : "GATE";
                rise_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0199555000, 0.0287990000, 0.0573294000, 0.1542560000, 0.4027890000", \
                        "0.0163088000, 0.0300291000, 0.0569516000, 0.1542590000, 0.4027500000", \
                        "0.0225938000, 0.0344591000, 0.0606480000, 0.1556150000, 0.4027620000", \
                        "0.0308614000, 0.0459448000, 0.0693454000, 0.1574540000, 0.4038160000", \
                        "0.0422242000, 0.0628205000, 0.0877848000, 0.1641210000, 0.4037520000");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
        }
    }

    cell ("dlat_n") {
        leakage_power () {
            value : 0.0704190000;
            when : "!D&!GATE_N&!Q";
        }
        leakage_power () {
            value : 0.0811285000;
            when : "!D&GATE_N&Q";
        }
        leakage_power () {
            value : 0.1055420000;
            when : "!D&GATE_N&!Q";
        }
        leakage_power () {
            value : 0.0175145000;
            when : "D&!GATE_N&Q";
        }
        leakage_power () {
            value : 0.0526375000;
            when : "D&GATE_N&Q";
        }
        leakage_power () {
            value : 0.1055430000;
            when : "D&GATE_N&!Q";
        }
        area : 10.9480000000;
        cell_footprint : "lucil_dlat_n";
        cell_leakage_power : 0.0721307500;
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
            capacitance : 0.0013726205;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0013585590;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0013866821;
            timing () {
                fall_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("0.0924641927, 0.1042968750, 0.1427246094, 0.2150472005, 0.3383178711", \
                        "0.1093750000, 0.1212565104, 0.1605021159, 0.2283121745, 0.3469238281", \
                        "0.1942138672, 0.2049560547, 0.2353922526, 0.2905273438, 0.4043986003", \
                        "0.4691101074, 0.4723917643, 0.4759114583, 0.4934692383, 0.5764770508", \
                        "1.0958557129, 1.0851338704, 1.0330810547, 0.9823608398, 1.0267333984");
                }
                related_pin : "GATE_N";
                rise_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("0.0452962240, 0.0539062500, 0.0781372070, 0.0958496094, 0.0804117839", \
                        "0.0394531250, 0.0484212240, 0.0720621745, 0.0857747396, 0.0672912598", \
                        "0.0510375977, 0.0589599609, 0.0774943034, 0.0888875326, 0.0642700195", \
                        "0.0992289225, 0.1034342448, 0.1117146810, 0.1136474609, 0.0781250000", \
                        "0.2250549316, 0.2193196615, 0.2057698568, 0.1974487305, 0.1531372070");
                }
                timing_type : "setup_rising";
            }
            timing () {
                fall_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("-0.0786132813, -0.0906250000, -0.1296264648, -0.2003011068, -0.3182149251", \
                        "-0.0910156250, -0.1025390625, -0.1417846680, -0.2103373210, -0.3274841309", \
                        "-0.1449829102, -0.1572265625, -0.1899007161, -0.2524820964, -0.3694864909", \
                        "-0.2430033366, -0.2538553874, -0.2839558919, -0.3494873047, -0.4742431641", \
                        "-0.3902913411, -0.4012552897, -0.4308471680, -0.5032348633, -0.6434936523");
                }
                related_pin : "GATE_N";
                rise_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("-0.0333170573, -0.0414062500, -0.0672973633, -0.0832539876, -0.0657023112", \
                        "-0.0296875000, -0.0398763021, -0.0622355143, -0.0747375488, -0.0543314616", \
                        "-0.0388427734, -0.0472615560, -0.0642700195, -0.0743611654, -0.0505167643", \
                        "-0.0746520996, -0.0810445150, -0.0913085938, -0.0939941406, -0.0601196289", \
                        "-0.1569010417, -0.1624959310, -0.1700642904, -0.1678466797, -0.1293334961");
                }
                timing_type : "hold_rising";
            }
        }
        pin ("GATE_N") {
            capacitance : 0.0025921462;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0027954154;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0023888769;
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
                    values("0.0851003000, 0.0991916000, 0.1186850000, 0.1633990000, 0.2548020000", \
                        "0.0976092000, 0.1115450000, 0.1308150000, 0.1756270000, 0.2670610000", \
                        "0.1367120000, 0.1518060000, 0.1720860000, 0.2173790000, 0.3090030000", \
                        "0.2106990000, 0.2283960000, 0.2514430000, 0.3016750000, 0.3960060000", \
                        "0.3334930000, 0.3544710000, 0.3825130000, 0.4404480000, 0.5398080000");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0517150000, 0.0658437000, 0.0874242000, 0.1543580000, 0.3187500000", \
                        "0.0615223000, 0.0751754000, 0.0968309000, 0.1636140000, 0.3280350000", \
                        "0.0861177000, 0.1002570000, 0.1222230000, 0.1891180000, 0.3537000000", \
                        "0.1016570000, 0.1201100000, 0.1450690000, 0.2126660000, 0.3773590000", \
                        "0.0867573000, 0.1108040000, 0.1421920000, 0.2143480000, 0.3796950000");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0206205000, 0.0281751000, 0.0435268000, 0.0843629000, 0.1930110000", \
                        "0.0197709000, 0.0273791000, 0.0426129000, 0.0846656000, 0.1932290000", \
                        "0.0215902000, 0.0295918000, 0.0448804000, 0.0852891000, 0.1933980000", \
                        "0.0254019000, 0.0370810000, 0.0525231000, 0.0923971000, 0.1971590000", \
                        "0.0348251000, 0.0471753000, 0.0648937000, 0.1052250000, 0.2043550000");
                }
                related_pin : "D";
                rise_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0192746000, 0.0309206000, 0.0573939000, 0.1544440000, 0.4027450000", \
                        "0.0180499000, 0.0297741000, 0.0575365000, 0.1544470000, 0.4027760000", \
                        "0.0207133000, 0.0332478000, 0.0582921000, 0.1546110000, 0.4028090000", \
                        "0.0268902000, 0.0396683000, 0.0642278000, 0.1561080000, 0.4032990000", \
                        "0.0343272000, 0.0519278000, 0.0774208000, 0.1625330000, 0.4051540000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0668309000, 0.0814160000, 0.1010940000, 0.1457260000, 0.2370970000", \
                        "0.0784387000, 0.0925224000, 0.1119590000, 0.1566780000, 0.2480840000", \
                        "0.1242090000, 0.1399630000, 0.1605900000, 0.2066800000, 0.2984460000", \
                        "0.1950540000, 0.2151770000, 0.2417280000, 0.2949020000, 0.3901840000", \
                        "0.3119410000, 0.3366980000, 0.3698500000, 0.4335190000, 0.5332920000");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0662004000, 0.0802778000, 0.1016990000, 0.1686090000, 0.3330160000", \
                        "0.0825000000, 0.0950308000, 0.1166510000, 0.1832810000, 0.3477800000", \
                        "0.1147430000, 0.1273330000, 0.1488460000, 0.2155940000, 0.3800670000", \
                        "0.1676540000, 0.1811000000, 0.2030040000, 0.2697550000, 0.4342320000", \
                        "0.2637900000, 0.2781170000, 0.3000690000, 0.3673330000, 0.5318600000");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0202040000, 0.0291563000, 0.0434185000, 0.0844541000, 0.1931150000", \
                        "0.0203770000, 0.0276614000, 0.0433298000, 0.0842844000, 0.1930170000", \
                        "0.0232072000, 0.0315604000, 0.0463638000, 0.0860530000, 0.1935380000", \
                        "0.0317266000, 0.0443219000, 0.0601169000, 0.0970466000, 0.1995770000", \
                        "0.0429077000, 0.0587377000, 0.0782466000, 0.1133010000, 0.2060910000");
                }
                related_pin : "GATE_N";
                rise_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0190429000, 0.0310741000, 0.0572899000, 0.1544600000, 0.4027300000", \
                        "0.0198336000, 0.0296510000, 0.0574303000, 0.1542570000, 0.4027920000", \
                        "0.0196514000, 0.0299771000, 0.0571922000, 0.1545220000, 0.4028380000", \
                        "0.0206838000, 0.0293633000, 0.0580702000, 0.1544870000, 0.4028000000", \
                        "0.0206048000, 0.0333919000, 0.0584025000, 0.1550620000, 0.4027080000");
                }
                timing_sense : "non_unate";
                timing_type : "falling_edge";
            }
        }
    }

    cell ("dlat_r") {
        leakage_power () {
            value : 0.0704192000;
            when : "!D&!GATE&!RESET_B&!Q";
        }
        leakage_power () {
            value : 0.0811548000;
            when : "!D&!GATE&RESET_B&Q";
        }
        leakage_power () {
            value : 0.0704193000;
            when : "!D&!GATE&RESET_B&!Q";
        }
        leakage_power () {
            value : 0.1055420000;
            when : "!D&GATE&!RESET_B&!Q";
        }
        leakage_power () {
            value : 0.1055420000;
            when : "!D&GATE&RESET_B&!Q";
        }
        leakage_power () {
            value : 0.0704194000;
            when : "D&!GATE&!RESET_B&!Q";
        }
        leakage_power () {
            value : 0.0526635000;
            when : "D&!GATE&RESET_B&Q";
        }
        leakage_power () {
            value : 0.0704194000;
            when : "D&!GATE&RESET_B&!Q";
        }
        leakage_power () {
            value : 0.1056110000;
            when : "D&GATE&!RESET_B&!Q";
        }
        leakage_power () {
            value : 0.0877864000;
            when : "D&GATE&RESET_B&Q";
        }
        area : 12.0428000000;
        cell_footprint : "lucil_dlat_r";
        cell_leakage_power : 0.0819977000;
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
            capacitance : 0.0013771487;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0013585897;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0013957077;
            timing () {
                fall_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("0.0846028646, 0.0957031250, 0.1336914063, 0.2070597331, 0.3265502930", \
                        "0.0761718750, 0.0862630208, 0.1254069010, 0.1983540853, 0.3155212402", \
                        "0.0582641602, 0.0697224935, 0.1081746419, 0.1798502604, 0.2906697591", \
                        "0.0439310710, 0.0532938639, 0.0847371419, 0.1427001953, 0.2435302734", \
                        "0.0377543132, 0.0418701172, 0.0539550781, 0.0942993164, 0.1809082031");
                }
                related_pin : "GATE";
                rise_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("0.0688802083, 0.0785156250, 0.1065917969, 0.1339436849, 0.1402303060", \
                        "0.0847656250, 0.0944010417, 0.1225992839, 0.1478983561, 0.1455485026", \
                        "0.1630493164, 0.1684570312, 0.1764119466, 0.1909179688, 0.1986287435", \
                        "0.4070536296, 0.3967081706, 0.3510538737, 0.3349609375, 0.3543090820", \
                        "0.9644510905, 0.9191487630, 0.7582804362, 0.6912231445, 0.8025817871");
                }
                timing_type : "setup_falling";
            }
            timing () {
                fall_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("-0.0696289063, -0.0812500000, -0.1205932617, -0.1935424805, -0.3093892415", \
                        "-0.0621093750, -0.0728352865, -0.1137084961, -0.1860555013, -0.3000691732", \
                        "-0.0420043945, -0.0538126628, -0.0930989583, -0.1639404297, -0.2740071615", \
                        "-0.0224263509, -0.0321655273, -0.0632934570, -0.1230468750, -0.2239990234", \
                        "0.0210835775, 0.0109659831, -0.0137532552, -0.0665283203, -0.1582946777");
                }
                related_pin : "GATE";
                rise_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("-0.0565266927, -0.0671875000, -0.0953002930, -0.1204264323, -0.1220886230", \
                        "-0.0675781250, -0.0777180990, -0.1029459635, -0.1251932780, -0.1266072591", \
                        "-0.1052368164, -0.1123046875, -0.1301269531, -0.1466471354, -0.1502278646", \
                        "-0.1477681478, -0.1538899740, -0.1670532227, -0.1841430664, -0.2001953125", \
                        "-0.1730814616, -0.1789449056, -0.1901652018, -0.2111816406, -0.2424011230");
                }
                timing_type : "hold_falling";
            }
        }
        pin ("GATE") {
            capacitance : 0.0026150205;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0024162769;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0028137641;
        }
        pin ("RESET_B") {
            capacitance : 0.0013132282;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0013336667;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0012927897;
            timing () {
                related_pin : "GATE";
                rise_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("0.0718750000, 0.0800781250, 0.1002685547, 0.1228841146, 0.1250305176", \
                        "0.0882812500, 0.0960286458, 0.1169840495, 0.1406453451, 0.1490376790", \
                        "0.1657592773, 0.1707967122, 0.1798502604, 0.1902262370, 0.1986287435", \
                        "0.4095113118, 0.4096374512, 0.3814900716, 0.3533325195, 0.3726196289", \
                        "0.9649414063, 0.9510498047, 0.8468831380, 0.7464599609, 0.8200378418");
                }
                timing_type : "recovery_falling";
            }
            timing () {
                related_pin : "GATE";
                rise_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("-0.0602701823, -0.0687500000, -0.0889770508, -0.1081380208, -0.1005147298", \
                        "-0.0707031250, -0.0793457031, -0.0987345378, -0.1173095703, -0.1136474609", \
                        "-0.1088500977, -0.1169840495, -0.1309204102, -0.1435343424, -0.1433512370", \
                        "-0.1517618815, -0.1592508952, -0.1715494792, -0.1837158203, -0.1937866211", \
                        "-0.1770039876, -0.1844278971, -0.1973063151, -0.2130126953, -0.2364501953");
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
                    values("0.0891973000, 0.1032170000, 0.1227070000, 0.1680030000, 0.2598430000", \
                        "0.1001950000, 0.1146990000, 0.1343580000, 0.1796530000, 0.2714990000", \
                        "0.1399200000, 0.1547900000, 0.1750240000, 0.2207980000, 0.3128450000", \
                        "0.2126520000, 0.2300930000, 0.2534990000, 0.3042470000, 0.3991280000", \
                        "0.3304270000, 0.3522550000, 0.3810800000, 0.4401470000, 0.5404820000");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0660268000, 0.0821879000, 0.1067570000, 0.1755540000, 0.3402310000", \
                        "0.0766904000, 0.0927537000, 0.1173210000, 0.1861450000, 0.3508650000", \
                        "0.1060400000, 0.1231020000, 0.1482840000, 0.2174470000, 0.3821980000", \
                        "0.1351280000, 0.1557060000, 0.1834470000, 0.2537360000, 0.4188130000", \
                        "0.1416210000, 0.1675550000, 0.2029270000, 0.2788790000, 0.4442790000");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0200747000, 0.0275712000, 0.0431574000, 0.0854199000, 0.1937410000", \
                        "0.0186264000, 0.0295721000, 0.0428852000, 0.0853922000, 0.1937440000", \
                        "0.0216920000, 0.0291249000, 0.0454554000, 0.0856559000, 0.1937430000", \
                        "0.0253791000, 0.0375509000, 0.0531611000, 0.0931511000, 0.1978080000", \
                        "0.0359125000, 0.0491892000, 0.0670046000, 0.1071050000, 0.2056790000");
                }
                related_pin : "D";
                rise_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0209934000, 0.0343471000, 0.0624260000, 0.1563790000, 0.4032460000", \
                        "0.0216484000, 0.0339637000, 0.0621459000, 0.1564860000, 0.4032400000", \
                        "0.0227594000, 0.0363935000, 0.0639734000, 0.1570970000, 0.4033120000", \
                        "0.0278984000, 0.0444016000, 0.0699568000, 0.1592600000, 0.4043250000", \
                        "0.0366225000, 0.0574164000, 0.0855701000, 0.1671400000, 0.4059460000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0874532000, 0.1014680000, 0.1208940000, 0.1661620000, 0.2580180000", \
                        "0.0939607000, 0.1080600000, 0.1276490000, 0.1728950000, 0.2647500000", \
                        "0.1005000000, 0.1142740000, 0.1335090000, 0.1785580000, 0.2704850000", \
                        "0.0952519000, 0.1088450000, 0.1281100000, 0.1733400000, 0.2650620000", \
                        "0.0607426000, 0.0750802000, 0.0949944000, 0.1403470000, 0.2319690000");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0532707000, 0.0695043000, 0.0944719000, 0.1635220000, 0.3281500000", \
                        "0.0652953000, 0.0808784000, 0.1053490000, 0.1743510000, 0.3389760000", \
                        "0.0924950000, 0.1099480000, 0.1355210000, 0.2054820000, 0.3702190000", \
                        "0.1143520000, 0.1371400000, 0.1678530000, 0.2392940000, 0.4044110000", \
                        "0.1096780000, 0.1389800000, 0.1802380000, 0.2577080000, 0.4215900000");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0204993000, 0.0275876000, 0.0436878000, 0.0852939000, 0.1937020000", \
                        "0.0206631000, 0.0278974000, 0.0438576000, 0.0851247000, 0.1936530000", \
                        "0.0186739000, 0.0275537000, 0.0422961000, 0.0849817000, 0.1937380000", \
                        "0.0197354000, 0.0270643000, 0.0431064000, 0.0852320000, 0.1935160000", \
                        "0.0211087000, 0.0291903000, 0.0447466000, 0.0850538000, 0.1932200000");
                }
                related_pin : "GATE";
                rise_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0218504000, 0.0342487000, 0.0624747000, 0.1565890000, 0.4032330000", \
                        "0.0204468000, 0.0343519000, 0.0618839000, 0.1566370000, 0.4031890000", \
                        "0.0242225000, 0.0383036000, 0.0651651000, 0.1580340000, 0.4033330000", \
                        "0.0327812000, 0.0499393000, 0.0758570000, 0.1610690000, 0.4048560000", \
                        "0.0449484000, 0.0695049000, 0.0975464000, 0.1693180000, 0.4050330000");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
            timing () {
                cell_fall ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0562931000, 0.0683781000, 0.0849929000, 0.1233740000, 0.2115500000", \
                        "0.0709543000, 0.0838298000, 0.1003710000, 0.1390370000, 0.2272850000", \
                        "0.1215250000, 0.1357340000, 0.1534550000, 0.1923740000, 0.2806380000", \
                        "0.1969960000, 0.2150150000, 0.2355090000, 0.2765020000, 0.3649990000", \
                        "0.3052020000, 0.3266490000, 0.3501020000, 0.3924690000, 0.4810560000");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0192819000, 0.0246821000, 0.0358551000, 0.0750888000, 0.1884990000", \
                        "0.0143062000, 0.0240965000, 0.0367929000, 0.0758888000, 0.1886690000", \
                        "0.0209969000, 0.0290626000, 0.0376865000, 0.0757139000, 0.1886390000", \
                        "0.0271337000, 0.0375914000, 0.0455742000, 0.0790049000, 0.1894780000", \
                        "0.0388867000, 0.0461127000, 0.0529994000, 0.0821394000, 0.1901350000");
                }
                related_pin : "RESET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
            }
        }
    }
}
