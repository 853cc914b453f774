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
                    values("0.0814860026, 0.0929199219, 0.1315063477, 0.2058024089, 0.3301167806", \
                        "0.0727783203, 0.0826009115, 0.1227823893, 0.1965840658, 0.3188781738", \
                        "0.0540527344, 0.0664062500, 0.1049804688, 0.1774495443, 0.2938639323", \
                        "0.0413574219, 0.0503540039, 0.0817464193, 0.1398925781, 0.2449951172", \
                        "0.0352010091, 0.0393676758, 0.0510050456, 0.0911865234, 0.1823730469");
                }
                related_pin : "GATE";
                rise_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("0.0522216797, 0.0609619141, 0.0843750000, 0.1004394531, 0.0858561198", \
                        "0.0676757813, 0.0771891276, 0.0996093750, 0.1162211100, 0.1001688639", \
                        "0.1506225586, 0.1552937826, 0.1534016927, 0.1600748698, 0.1520792643", \
                        "0.3938802083, 0.3807067871, 0.3298339844, 0.3266601563, 0.3507385254", \
                        "0.9585835775, 0.8945210775, 0.7365315755, 0.7369079590, 0.8942871094");
                }
                timing_type : "setup_falling";
            }
            timing () {
                fall_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("-0.0671061198, -0.0792236328, -0.1189819336, -0.1930013021, -0.3138041178", \
                        "-0.0601562500, -0.0717773438, -0.1117146810, -0.1853942871, -0.3048807780", \
                        "-0.0392211914, -0.0511881510, -0.0907389323, -0.1623535156, -0.2779541016", \
                        "-0.0201863607, -0.0302632650, -0.0609537760, -0.1215820313, -0.2271423340", \
                        "0.0236104329, 0.0135599772, -0.0116984049, -0.0648193359, -0.1618652344");
                }
                related_pin : "GATE";
                rise_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("-0.0418782552, -0.0518310547, -0.0744873047, -0.0881306966, -0.0695434570", \
                        "-0.0531738281, -0.0623779297, -0.0812784831, -0.0930786133, -0.0743611654", \
                        "-0.0843750000, -0.0916544596, -0.1053873698, -0.1153564453, -0.1010742188", \
                        "-0.1132405599, -0.1187642415, -0.1315917969, -0.1457519531, -0.1499633789", \
                        "-0.1163350423, -0.1216023763, -0.1338297526, -0.1554565430, -0.1801757812");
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
                    values("0.0925862630, 0.1041992188, 0.1423828125, 0.2151570638, 0.3382731120", \
                        "0.1093017578, 0.1216227214, 0.1604817708, 0.2283732096, 0.3468729655", \
                        "0.1944580078, 0.2047526042, 0.2351888021, 0.2905273438, 0.4042968750", \
                        "0.4687174479, 0.4722595215, 0.4759521484, 0.4936523438, 0.5765075684", \
                        "1.0955240885, 1.0852355957, 1.0332031250, 0.9824523926, 1.0268554688");
                }
                related_pin : "GATE_N";
                rise_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("0.0451578776, 0.0539794922, 0.0781127930, 0.0960083008, 0.0807047526", \
                        "0.0392089844, 0.0481363932, 0.0719401042, 0.0857035319, 0.0673624674", \
                        "0.0507568359, 0.0591430664, 0.0773111979, 0.0888671875, 0.0645751953", \
                        "0.0994547526, 0.1032511393, 0.1116536458, 0.1135253906, 0.0780029297", \
                        "0.2249430339, 0.2191467285, 0.2058919271, 0.1974792480, 0.1534423828");
                }
                timing_type : "setup_rising";
            }
            timing () {
                fall_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("-0.0787109375, -0.0907714844, -0.1298583984, -0.2003865560, -0.3180969238", \
                        "-0.0910400391, -0.1025390625, -0.1418050130, -0.2103169759, -0.3276265462", \
                        "-0.1450195312, -0.1570231120, -0.1900227865, -0.2526448568, -0.3692016602", \
                        "-0.2432210286, -0.2540588379, -0.2839762370, -0.3493652344, -0.4743347168", \
                        "-0.3906453451, -0.4015502930, -0.4309692383, -0.5034484863, -0.6434326172");
                }
                related_pin : "GATE_N";
                rise_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("-0.0333007813, -0.0416259766, -0.0672363281, -0.0832071940, -0.0656799316", \
                        "-0.0298095703, -0.0398763021, -0.0629475911, -0.0747680664, -0.0546773275", \
                        "-0.0388916016, -0.0470377604, -0.0642903646, -0.0743408203, -0.0505371094", \
                        "-0.0748372396, -0.0811258952, -0.0914306641, -0.0937500000, -0.0601501465", \
                        "-0.1571166992, -0.1622823079, -0.1698608398, -0.1678161621, -0.1292724609");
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
                    values("0.0845133464, 0.0956054688, 0.1334838867, 0.2072794596, 0.3266825358", \
                        "0.0760009766, 0.0860188802, 0.1252034505, 0.1981099447, 0.3153788249", \
                        "0.0580078125, 0.0695190430, 0.1082356771, 0.1800130208, 0.2905883789", \
                        "0.0438191732, 0.0531514486, 0.0848795573, 0.1428222656, 0.2433471680", \
                        "0.0377766927, 0.0415547689, 0.0538126628, 0.0944824219, 0.1809082031");
                }
                related_pin : "GATE";
                rise_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("0.0688720703, 0.0784179688, 0.1064575195, 0.1339192708, 0.1403747559", \
                        "0.0845947266, 0.0945638021, 0.1227823893, 0.1480102539, 0.1456604004", \
                        "0.1628173828, 0.1684366862, 0.1765950521, 0.1908365885, 0.1984049479", \
                        "0.4071736654, 0.3967285156, 0.3511962891, 0.3350830078, 0.3543090820", \
                        "0.9645935059, 0.9190165202, 0.7585245768, 0.6913146973, 0.8027343750");
                }
                timing_type : "setup_falling";
            }
            timing () {
                fall_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("-0.0696289063, -0.0813720703, -0.1206298828, -0.1934936523, -0.3095113118", \
                        "-0.0623046875, -0.0732014974, -0.1134440104, -0.1861572266, -0.3000691732", \
                        "-0.0418579102, -0.0539550781, -0.0927734375, -0.1637776693, -0.2742106120", \
                        "-0.0221557617, -0.0322977702, -0.0632324219, -0.1230468750, -0.2238464355", \
                        "0.0210347493, 0.0109354655, -0.0135701497, -0.0664672852, -0.1582031250");
                }
                related_pin : "GATE";
                rise_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("-0.0567626953, -0.0671386719, -0.0952514648, -0.1206258138, -0.1219156901", \
                        "-0.0674072266, -0.0780436198, -0.1030680339, -0.1251220703, -0.1268513997", \
                        "-0.1051391602, -0.1124064128, -0.1298014323, -0.1466878255, -0.1502075195", \
                        "-0.1477050781, -0.1541137695, -0.1669108073, -0.1842041016, -0.2002258301", \
                        "-0.1734293620, -0.1793416341, -0.1899820964, -0.2112121582, -0.2424316406");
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
                    values("0.0718994141, 0.0797607422, 0.1001953125, 0.1230875651, 0.1253499349", \
                        "0.0880859375, 0.0959879557, 0.1169026693, 0.1406351725, 0.1491597493", \
                        "0.1657836914, 0.1708577474, 0.1798502604, 0.1902669271, 0.1988728841", \
                        "0.4096354167, 0.4096984863, 0.3816731771, 0.3533935547, 0.3727111816", \
                        "0.9650227865, 0.9513854980, 0.8469645182, 0.7462463379, 0.8199462891");
                }
                timing_type : "recovery_falling";
            }
            timing () {
                related_pin : "GATE";
                rise_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("-0.0602945964, -0.0687500000, -0.0889892578, -0.1078247070, -0.1008809408", \
                        "-0.0708984375, -0.0794677734, -0.0985717773, -0.1172383626, -0.1137288411", \
                        "-0.1090942383, -0.1169026693, -0.1306152344, -0.1435546875, -0.1431884766", \
                        "-0.1516438802, -0.1594543457, -0.1717529297, -0.1838378906, -0.1936340332", \
                        "-0.1768636068, -0.1845906576, -0.1970011393, -0.2131347656, -0.2365722656");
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
