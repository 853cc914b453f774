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
            capacitance : 0.0013606846;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0013534256;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0013679436;
            timing () {
                fall_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("0.0817382813, 0.0934570313, 0.1318359375, 0.2062947591, 0.3305460612", \
                        "0.0703613281, 0.0820312500, 0.1207071940, 0.1948038737, 0.3171284993", \
                        "0.0530639648, 0.0660603841, 0.1049804688, 0.1771647135, 0.2929280599", \
                        "0.0408650716, 0.0506083171, 0.0811767578, 0.1395263672, 0.2444458008", \
                        "0.0347717285, 0.0389302572, 0.0510050456, 0.0909118652, 0.1820068359");
                }
                related_pin : "GATE";
                rise_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("0.0512125651, 0.0612304687, 0.0840454102, 0.0999471029, 0.0854268392", \
                        "0.0676757813, 0.0777587891, 0.0999552409, 0.1167297363, 0.1014811198", \
                        "0.1502929688, 0.1535644531, 0.1534016927, 0.1600748698, 0.1520792643", \
                        "0.3938802083, 0.3768920898, 0.3298339844, 0.3273925781, 0.3510131836", \
                        "0.9439880371, 0.8844604492, 0.7365315755, 0.7396545410, 0.8946533203");
                }
                timing_type : "setup_falling";
            }
            timing () {
                fall_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("-0.0676106771, -0.0800292969, -0.1193115234, -0.1925089518, -0.3129455566", \
                        "-0.0580078125, -0.0697835286, -0.1096394857, -0.1828511556, -0.3018188477", \
                        "-0.0382324219, -0.0511881510, -0.0895182292, -0.1609293620, -0.2765502930", \
                        "-0.0192016602, -0.0295003255, -0.0603841146, -0.1208496094, -0.2263183594", \
                        "0.0244689941, 0.0135599772, -0.0112304688, -0.0642700195, -0.1611328125");
                }
                related_pin : "GATE";
                rise_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("-0.0413736979, -0.0518310547, -0.0741577148, -0.0881306966, -0.0695434570", \
                        "-0.0529052734, -0.0626627604, -0.0812784831, -0.0925699870, -0.0734863281", \
                        "-0.0843750000, -0.0909627279, -0.1049804688, -0.1150716146, -0.1010742188", \
                        "-0.1132405599, -0.1185099284, -0.1313069661, -0.1457519531, -0.1499633789", \
                        "-0.1163350423, -0.1211649577, -0.1333618164, -0.1551818848, -0.1798095703");
                }
                timing_type : "hold_falling";
            }
        }
        pin ("GATE") {
            capacitance : 0.0026049795;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0024034974;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0028064615;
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
                    values("0.0855183000, 0.0995319000, 0.1189570000, 0.1636430000, 0.2551070000", \
                        "0.0980132000, 0.1119620000, 0.1313650000, 0.1760570000, 0.2675290000", \
                        "0.1374870000, 0.1522520000, 0.1723970000, 0.2176430000, 0.3093250000", \
                        "0.2110170000, 0.2285160000, 0.2517630000, 0.3017430000, 0.3961080000", \
                        "0.3336330000, 0.3548820000, 0.3827760000, 0.4404550000, 0.5397980000");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0502825000, 0.0636365000, 0.0854342000, 0.1523590000, 0.3168640000", \
                        "0.0610584000, 0.0740510000, 0.0957118000, 0.1626960000, 0.3271950000", \
                        "0.0847257000, 0.0994173000, 0.1216260000, 0.1887110000, 0.3533250000", \
                        "0.1015180000, 0.1200210000, 0.1447440000, 0.2124390000, 0.3771410000", \
                        "0.0868447000, 0.1107180000, 0.1421530000, 0.2141540000, 0.3795560000");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0166941000, 0.0267010000, 0.0421752000, 0.0840183000, 0.1930610000", \
                        "0.0166949000, 0.0267464000, 0.0421699000, 0.0839875000, 0.1930540000", \
                        "0.0184814000, 0.0284308000, 0.0433966000, 0.0847925000, 0.1932580000", \
                        "0.0244607000, 0.0354581000, 0.0511810000, 0.0917800000, 0.1971390000", \
                        "0.0334972000, 0.0465183000, 0.0641582000, 0.1044050000, 0.2041780000");
                }
                related_pin : "D";
                rise_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0159118000, 0.0291165000, 0.0568116000, 0.1542180000, 0.4027150000", \
                        "0.0159762000, 0.0289790000, 0.0566543000, 0.1542950000, 0.4027440000", \
                        "0.0190830000, 0.0314011000, 0.0582549000, 0.1546760000, 0.4027720000", \
                        "0.0243863000, 0.0385896000, 0.0630912000, 0.1559440000, 0.4032870000", \
                        "0.0325209000, 0.0507944000, 0.0768324000, 0.1620190000, 0.4051160000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0859432000, 0.0999751000, 0.1193650000, 0.1640510000, 0.2555270000", \
                        "0.0919713000, 0.1063280000, 0.1256920000, 0.1703180000, 0.2618020000", \
                        "0.0977970000, 0.1114950000, 0.1306050000, 0.1750110000, 0.2665690000", \
                        "0.0921519000, 0.1061680000, 0.1253850000, 0.1699360000, 0.2612990000", \
                        "0.0585216000, 0.0726989000, 0.0923912000, 0.1372110000, 0.2284680000");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0419089000, 0.0555609000, 0.0774179000, 0.1443500000, 0.3087930000", \
                        "0.0536441000, 0.0670465000, 0.0888264000, 0.1557890000, 0.3203260000", \
                        "0.0761570000, 0.0916452000, 0.1142870000, 0.1820170000, 0.3465980000", \
                        "0.0872751000, 0.1083520000, 0.1358000000, 0.2041630000, 0.3688800000", \
                        "0.0630804000, 0.0907715000, 0.1274420000, 0.2005690000, 0.3640070000");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0168182000, 0.0266953000, 0.0421960000, 0.0840537000, 0.1930760000", \
                        "0.0183263000, 0.0273583000, 0.0419291000, 0.0840734000, 0.1930970000", \
                        "0.0162564000, 0.0262235000, 0.0412969000, 0.0839119000, 0.1931740000", \
                        "0.0171739000, 0.0268690000, 0.0414746000, 0.0839523000, 0.1928810000", \
                        "0.0183376000, 0.0274771000, 0.0429343000, 0.0840449000, 0.1927310000");
                }
                related_pin : "GATE";
                rise_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0161447000, 0.0285789000, 0.0566399000, 0.1542280000, 0.4027220000", \
                        "0.0158994000, 0.0289815000, 0.0568327000, 0.1542200000, 0.4027090000", \
                        "0.0206471000, 0.0324441000, 0.0592494000, 0.1553420000, 0.4027000000", \
                        "0.0286965000, 0.0442822000, 0.0684597000, 0.1571300000, 0.4037200000", \
                        "0.0405884000, 0.0623699000, 0.0876396000, 0.1636600000, 0.4037520000");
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
            capacitance : 0.0013607256;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0013534667;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0013679846;
            timing () {
                fall_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("0.0920817057, 0.1039306641, 0.1417236328, 0.2141723633, 0.3369852702", \
                        "0.1093017578, 0.1213378906, 0.1604817708, 0.2281188965, 0.3464355469", \
                        "0.1941284180, 0.2050984701, 0.2355957031, 0.2902425130, 0.4042968750", \
                        "0.4682250977, 0.4725138346, 0.4756673177, 0.4940185547, 0.5759582520", \
                        "1.0942362467, 1.0843607585, 1.0327351888, 0.9821777344, 1.0275878906");
                }
                related_pin : "GATE_N";
                rise_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("0.0446533203, 0.0539794922, 0.0781127930, 0.0955159505, 0.0802754720", \
                        "0.0392089844, 0.0484212240, 0.0715942383, 0.0862121582, 0.0677998861", \
                        "0.0507568359, 0.0587972005, 0.0773111979, 0.0882975260, 0.0636393229", \
                        "0.0989624023, 0.1027425130, 0.1113688151, 0.1135253906, 0.0777282715", \
                        "0.2240844727, 0.2178344727, 0.2058919271, 0.1974792480, 0.1530761719");
                }
                timing_type : "setup_rising";
            }
            timing () {
                fall_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("-0.0782063802, -0.0907714844, -0.1295288086, -0.2003865560, -0.3185262044", \
                        "-0.0896972656, -0.1025390625, -0.1407674154, -0.2090454102, -0.3263142904", \
                        "-0.1453491211, -0.1566772461, -0.1896158854, -0.2523600260, -0.3687337240", \
                        "-0.2422363281, -0.2535502116, -0.2839762370, -0.3489990234, -0.4740600586", \
                        "-0.3893575033, -0.4011128743, -0.4305013021, -0.5031738281, -0.6434326172");
                }
                related_pin : "GATE_N";
                rise_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("-0.0330485026, -0.0418945313, -0.0665771484, -0.0822224935, -0.0656799316", \
                        "-0.0295410156, -0.0395914714, -0.0615641276, -0.0750223796, -0.0538024902", \
                        "-0.0385620117, -0.0466918945, -0.0634765625, -0.0732014974, -0.0491333008", \
                        "-0.0743448893, -0.0806172689, -0.0911458333, -0.0930175781, -0.0596008301", \
                        "-0.1566874186, -0.1622823079, -0.1698608398, -0.1675415039, -0.1289062500");
                }
                timing_type : "hold_rising";
            }
        }
        pin ("GATE_N") {
            capacitance : 0.0025854487;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0027953949;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0023755026;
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
                    values("0.0847386000, 0.0988009000, 0.1182650000, 0.1629580000, 0.2543890000", \
                        "0.0974288000, 0.1114610000, 0.1309040000, 0.1755990000, 0.2670390000", \
                        "0.1370240000, 0.1519180000, 0.1721010000, 0.2173580000, 0.3090090000", \
                        "0.2107330000, 0.2283130000, 0.2516100000, 0.3016290000, 0.3959630000", \
                        "0.3334190000, 0.3547360000, 0.3827040000, 0.4404600000, 0.5397830000");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0517727000, 0.0653562000, 0.0871529000, 0.1540830000, 0.3186070000", \
                        "0.0617907000, 0.0749083000, 0.0966466000, 0.1636920000, 0.3282160000", \
                        "0.0849789000, 0.0996525000, 0.1219250000, 0.1890510000, 0.3536760000", \
                        "0.1016430000, 0.1200810000, 0.1448220000, 0.2125820000, 0.3772980000", \
                        "0.0869220000, 0.1107570000, 0.1421810000, 0.2142240000, 0.3796500000");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0168108000, 0.0268520000, 0.0422459000, 0.0839896000, 0.1930160000", \
                        "0.0168513000, 0.0268885000, 0.0422235000, 0.0839514000, 0.1930080000", \
                        "0.0188649000, 0.0286694000, 0.0434138000, 0.0847937000, 0.1932290000", \
                        "0.0245857000, 0.0356101000, 0.0513385000, 0.0918051000, 0.1971010000", \
                        "0.0335870000, 0.0466622000, 0.0643231000, 0.1044920000, 0.2041480000");
                }
                related_pin : "D";
                rise_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0161520000, 0.0288247000, 0.0568386000, 0.1542570000, 0.4027320000", \
                        "0.0161772000, 0.0292019000, 0.0568676000, 0.1543140000, 0.4027460000", \
                        "0.0188865000, 0.0313635000, 0.0583326000, 0.1547110000, 0.4027760000", \
                        "0.0242592000, 0.0384963000, 0.0631364000, 0.1560050000, 0.4032960000", \
                        "0.0324161000, 0.0506998000, 0.0767949000, 0.1620770000, 0.4051390000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0669264000, 0.0812614000, 0.1007450000, 0.1454010000, 0.2368160000", \
                        "0.0784190000, 0.0925031000, 0.1119420000, 0.1566280000, 0.2480490000", \
                        "0.1241630000, 0.1399200000, 0.1606080000, 0.2065940000, 0.2983710000", \
                        "0.1951690000, 0.2152090000, 0.2415980000, 0.2946410000, 0.3897640000", \
                        "0.3118760000, 0.3366150000, 0.3698440000, 0.4333320000, 0.5329640000");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0658524000, 0.0789285000, 0.1006550000, 0.1675710000, 0.3320660000", \
                        "0.0808323000, 0.0938834000, 0.1156090000, 0.1825930000, 0.3470830000", \
                        "0.1132220000, 0.1262940000, 0.1480030000, 0.2151130000, 0.3796520000", \
                        "0.1671310000, 0.1804610000, 0.2022820000, 0.2693430000, 0.4338740000", \
                        "0.2630350000, 0.2776010000, 0.2997950000, 0.3671400000, 0.5317670000");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0178429000, 0.0268336000, 0.0421023000, 0.0839961000, 0.1930490000", \
                        "0.0166498000, 0.0266878000, 0.0421560000, 0.0839802000, 0.1930080000", \
                        "0.0217885000, 0.0312267000, 0.0451726000, 0.0858732000, 0.1934880000", \
                        "0.0310535000, 0.0428408000, 0.0594099000, 0.0964359000, 0.1992770000", \
                        "0.0428538000, 0.0582784000, 0.0775908000, 0.1128920000, 0.2057250000");
                }
                related_pin : "GATE_N";
                rise_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0158251000, 0.0286814000, 0.0566329000, 0.1543430000, 0.4027530000", \
                        "0.0166716000, 0.0291329000, 0.0567884000, 0.1543410000, 0.4027500000", \
                        "0.0166888000, 0.0292194000, 0.0567517000, 0.1544630000, 0.4028060000", \
                        "0.0163998000, 0.0291242000, 0.0569631000, 0.1544510000, 0.4028000000", \
                        "0.0182973000, 0.0308881000, 0.0582446000, 0.1549210000, 0.4027580000");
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
            capacitance : 0.0013647974;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0013543231;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0013752718;
            timing () {
                fall_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("0.0850179036, 0.0961425781, 0.1341430664, 0.2072794596, 0.3271118164", \
                        "0.0738525391, 0.0848795573, 0.1231282552, 0.1963297526, 0.3136291504", \
                        "0.0573486328, 0.0691731771, 0.1082356771, 0.1797281901, 0.2901204427", \
                        "0.0438191732, 0.0531514486, 0.0843098958, 0.1424560547, 0.2430725098", \
                        "0.0373474121, 0.0415547689, 0.0538126628, 0.0942077637, 0.1809082031");
                }
                related_pin : "GATE";
                rise_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("0.0683675130, 0.0781494141, 0.1064575195, 0.1339192708, 0.1399454753", \
                        "0.0851318359, 0.0951334635, 0.1234741211, 0.1482645671, 0.1456604004", \
                        "0.1628173828, 0.1684366862, 0.1765950521, 0.1908365885, 0.1984049479", \
                        "0.4081583659, 0.3964742025, 0.3517659505, 0.3350830078, 0.3540344238", \
                        "0.9658813477, 0.9172668457, 0.7603963216, 0.6918640137, 0.8016357422");
                }
                timing_type : "setup_falling";
            }
            timing () {
                fall_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("-0.0706380208, -0.0821777344, -0.1212890625, -0.1930013021, -0.3090820312", \
                        "-0.0606933594, -0.0720621745, -0.1117146810, -0.1838684082, -0.2978820801", \
                        "-0.0411987305, -0.0536092122, -0.0919596354, -0.1626383464, -0.2728068034", \
                        "-0.0221557617, -0.0317891439, -0.0626627604, -0.1226806641, -0.2232971191", \
                        "0.0210347493, 0.0113728841, -0.0135701497, -0.0659179687, -0.1578369141");
                }
                related_pin : "GATE";
                rise_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("-0.0567626953, -0.0671386719, -0.0955810547, -0.1206258138, -0.1223449707", \
                        "-0.0674072266, -0.0777587891, -0.1027221680, -0.1246134440, -0.1255391439", \
                        "-0.1051391602, -0.1124064128, -0.1298014323, -0.1464029948, -0.1497395833", \
                        "-0.1472127279, -0.1533508301, -0.1669108073, -0.1838378906, -0.2002258301", \
                        "-0.1725708008, -0.1784667969, -0.1899820964, -0.2112121582, -0.2424316406");
                }
                timing_type : "hold_falling";
            }
        }
        pin ("GATE") {
            capacitance : 0.0026037897;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0024034051;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0028041744;
        }
        pin ("RESET_B") {
            capacitance : 0.0013047410;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0013263538;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0012831282;
            timing () {
                related_pin : "GATE";
                rise_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("0.0716471354, 0.0794921875, 0.0998657227, 0.1230875651, 0.1253499349", \
                        "0.0883544922, 0.0965576172, 0.1172485352, 0.1411437988, 0.1495971680", \
                        "0.1657836914, 0.1715494792, 0.1798502604, 0.1899820964, 0.1984049479", \
                        "0.4101277669, 0.4091898600, 0.3816731771, 0.3537597656, 0.3735351562", \
                        "0.9650227865, 0.9500732422, 0.8474324544, 0.7473449707, 0.8203125000");
                }
                timing_type : "recovery_falling";
            }
            timing () {
                related_pin : "GATE";
                rise_constraint ("vio_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("-0.0602945964, -0.0687500000, -0.0889892578, -0.1083170573, -0.1008809408", \
                        "-0.0708984375, -0.0794677734, -0.0985717773, -0.1169840495, -0.1128540039", \
                        "-0.1090942383, -0.1165568034, -0.1306152344, -0.1435546875, -0.1427205404", \
                        "-0.1516438802, -0.1589457194, -0.1714680990, -0.1834716797, -0.1933593750", \
                        "-0.1768636068, -0.1841532389, -0.1970011393, -0.2128601074, -0.2365722656");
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
                    values("0.0885942000, 0.1031550000, 0.1228050000, 0.1679100000, 0.2597710000", \
                        "0.1004340000, 0.1147910000, 0.1344670000, 0.1796360000, 0.2715000000", \
                        "0.1398380000, 0.1547030000, 0.1750570000, 0.2207860000, 0.3128340000", \
                        "0.2124310000, 0.2300890000, 0.2536850000, 0.3042270000, 0.3990930000", \
                        "0.3304370000, 0.3524060000, 0.3812150000, 0.4401540000, 0.5404570000");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0665975000, 0.0820998000, 0.1066910000, 0.1756450000, 0.3403810000", \
                        "0.0770745000, 0.0926119000, 0.1170850000, 0.1860470000, 0.3508420000", \
                        "0.1063510000, 0.1230380000, 0.1480400000, 0.2173470000, 0.3821290000", \
                        "0.1352340000, 0.1556300000, 0.1833230000, 0.2535810000, 0.4187550000", \
                        "0.1415240000, 0.1674590000, 0.2030260000, 0.2787540000, 0.4442050000");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0185757000, 0.0278138000, 0.0424071000, 0.0847664000, 0.1935330000", \
                        "0.0181525000, 0.0273605000, 0.0426136000, 0.0847389000, 0.1935470000", \
                        "0.0183988000, 0.0285213000, 0.0442868000, 0.0854689000, 0.1937290000", \
                        "0.0247242000, 0.0362433000, 0.0519934000, 0.0928046000, 0.1977260000", \
                        "0.0353542000, 0.0482525000, 0.0662549000, 0.1064660000, 0.2054780000");
                }
                related_pin : "D";
                rise_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0190674000, 0.0333734000, 0.0616799000, 0.1564060000, 0.4032350000", \
                        "0.0179520000, 0.0331282000, 0.0616957000, 0.1563080000, 0.4031880000", \
                        "0.0205665000, 0.0353498000, 0.0630326000, 0.1570400000, 0.4032710000", \
                        "0.0269864000, 0.0426186000, 0.0691239000, 0.1589670000, 0.4042980000", \
                        "0.0356000000, 0.0569203000, 0.0851077000, 0.1666180000, 0.4059180000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0871319000, 0.1014930000, 0.1211400000, 0.1663000000, 0.2581720000", \
                        "0.0938596000, 0.1084040000, 0.1280570000, 0.1731880000, 0.2650540000", \
                        "0.1001790000, 0.1139670000, 0.1333650000, 0.1783090000, 0.2702370000", \
                        "0.0946415000, 0.1085570000, 0.1280420000, 0.1731540000, 0.2648780000", \
                        "0.0604993000, 0.0750748000, 0.0949710000, 0.1402130000, 0.2318660000");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0538624000, 0.0694274000, 0.0942838000, 0.1634150000, 0.3281300000", \
                        "0.0646994000, 0.0804664000, 0.1051370000, 0.1742680000, 0.3390110000", \
                        "0.0926204000, 0.1096680000, 0.1351760000, 0.2052370000, 0.3700090000", \
                        "0.1141750000, 0.1367410000, 0.1675520000, 0.2389410000, 0.4041050000", \
                        "0.1091980000, 0.1385220000, 0.1800000000, 0.2573510000, 0.4212610000");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0181800000, 0.0273756000, 0.0426284000, 0.0847650000, 0.1935560000", \
                        "0.0181686000, 0.0278258000, 0.0424373000, 0.0847533000, 0.1934780000", \
                        "0.0161612000, 0.0263907000, 0.0421413000, 0.0844895000, 0.1935370000", \
                        "0.0165607000, 0.0267268000, 0.0423264000, 0.0845148000, 0.1932890000", \
                        "0.0190334000, 0.0284643000, 0.0431504000, 0.0848146000, 0.1931760000");
                }
                related_pin : "GATE";
                rise_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0179535000, 0.0333050000, 0.0620336000, 0.1564310000, 0.4032000000", \
                        "0.0180960000, 0.0330582000, 0.0618930000, 0.1564750000, 0.4032110000", \
                        "0.0226135000, 0.0362455000, 0.0646267000, 0.1579540000, 0.4033140000", \
                        "0.0304872000, 0.0489260000, 0.0748170000, 0.1609390000, 0.4048690000", \
                        "0.0433694000, 0.0688028000, 0.0970403000, 0.1691090000, 0.4049690000");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
            timing () {
                cell_fall ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0558362000, 0.0683107000, 0.0849917000, 0.1232350000, 0.2114970000", \
                        "0.0710391000, 0.0837719000, 0.1003790000, 0.1386980000, 0.2269620000", \
                        "0.1219590000, 0.1360610000, 0.1534370000, 0.1921470000, 0.2804680000", \
                        "0.1970970000, 0.2156230000, 0.2362700000, 0.2765780000, 0.3651490000", \
                        "0.3055840000, 0.3276570000, 0.3508200000, 0.3928280000, 0.4814190000");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0144480000, 0.0236408000, 0.0352052000, 0.0749448000, 0.1884600000", \
                        "0.0151083000, 0.0234064000, 0.0349479000, 0.0748971000, 0.1884450000", \
                        "0.0186627000, 0.0262253000, 0.0367563000, 0.0753509000, 0.1884750000", \
                        "0.0273919000, 0.0362083000, 0.0443859000, 0.0781352000, 0.1893720000", \
                        "0.0370346000, 0.0463942000, 0.0522759000, 0.0813243000, 0.1899780000");
                }
                related_pin : "RESET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
            }
        }
    }
}
