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
            capacitance : 0.0013597949;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0013520923;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0013674974;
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
            capacitance : 0.0026051256;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0024034974;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0028067538;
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
                    values("0.0854418000, 0.0994462000, 0.1188700000, 0.1635550000, 0.2550190000", \
                        "0.0979396000, 0.1118840000, 0.1312870000, 0.1759760000, 0.2674480000", \
                        "0.1374210000, 0.1521920000, 0.1723360000, 0.2175830000, 0.3092660000", \
                        "0.2109850000, 0.2284840000, 0.2517300000, 0.3017110000, 0.3960760000", \
                        "0.3336010000, 0.3548500000, 0.3827470000, 0.4404270000, 0.5397710000");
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
                    values("0.0166834000, 0.0266996000, 0.0421731000, 0.0840146000, 0.1930590000", \
                        "0.0166931000, 0.0267456000, 0.0421639000, 0.0839812000, 0.1930520000", \
                        "0.0185123000, 0.0284455000, 0.0433826000, 0.0847942000, 0.1932600000", \
                        "0.0244560000, 0.0354562000, 0.0511860000, 0.0917792000, 0.1971400000", \
                        "0.0334878000, 0.0465111000, 0.0641592000, 0.1044070000, 0.2041800000");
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
                    values("0.0859562000, 0.0999895000, 0.1193800000, 0.1640650000, 0.2555410000", \
                        "0.0919782000, 0.1063360000, 0.1256990000, 0.1703250000, 0.2618100000", \
                        "0.0977990000, 0.1114980000, 0.1306070000, 0.1750130000, 0.2665710000", \
                        "0.0921522000, 0.1061680000, 0.1253860000, 0.1699370000, 0.2613000000", \
                        "0.0585217000, 0.0726994000, 0.0923920000, 0.1372110000, 0.2284670000");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0419422000, 0.0555934000, 0.0774495000, 0.1443820000, 0.3088250000", \
                        "0.0536775000, 0.0670853000, 0.0888619000, 0.1558230000, 0.3203600000", \
                        "0.0762326000, 0.0917097000, 0.1143500000, 0.1820800000, 0.3466600000", \
                        "0.0873833000, 0.1084540000, 0.1358960000, 0.2042550000, 0.3689730000", \
                        "0.0632402000, 0.0909189000, 0.1275780000, 0.2006960000, 0.3641350000");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0168341000, 0.0266952000, 0.0421956000, 0.0840535000, 0.1930760000", \
                        "0.0183268000, 0.0273601000, 0.0419279000, 0.0840733000, 0.1930970000", \
                        "0.0162563000, 0.0262232000, 0.0412971000, 0.0839116000, 0.1931740000", \
                        "0.0171740000, 0.0268696000, 0.0414745000, 0.0839517000, 0.1928810000", \
                        "0.0183381000, 0.0274781000, 0.0429342000, 0.0840440000, 0.1927310000");
                }
                related_pin : "GATE";
                rise_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0161473000, 0.0285683000, 0.0566399000, 0.1542290000, 0.4027220000", \
                        "0.0158982000, 0.0289776000, 0.0568320000, 0.1542180000, 0.4027080000", \
                        "0.0206041000, 0.0324164000, 0.0592315000, 0.1553430000, 0.4027010000", \
                        "0.0286584000, 0.0442776000, 0.0684385000, 0.1571240000, 0.4037220000", \
                        "0.0405362000, 0.0623468000, 0.0876167000, 0.1636480000, 0.4037510000");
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
            capacitance : 0.0013598000;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0013521077;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0013674923;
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
            capacitance : 0.0025856051;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0027946718;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0023765385;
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
                    values("0.0846659000, 0.0987190000, 0.1181810000, 0.1628730000, 0.2543030000", \
                        "0.0973555000, 0.1113850000, 0.1308260000, 0.1755190000, 0.2669590000", \
                        "0.1369610000, 0.1518600000, 0.1720420000, 0.2173000000, 0.3089520000", \
                        "0.2107030000, 0.2282820000, 0.2515790000, 0.3015980000, 0.3959330000", \
                        "0.3333890000, 0.3547050000, 0.3826750000, 0.4404330000, 0.5397560000");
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
                    values("0.0168050000, 0.0268515000, 0.0422405000, 0.0839837000, 0.1930150000", \
                        "0.0168526000, 0.0268878000, 0.0422154000, 0.0839436000, 0.1930070000", \
                        "0.0188919000, 0.0286824000, 0.0433986000, 0.0847947000, 0.1932310000", \
                        "0.0245817000, 0.0356080000, 0.0513426000, 0.0918039000, 0.1971020000", \
                        "0.0335784000, 0.0466547000, 0.0643231000, 0.1044930000, 0.2041490000");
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
                    values("0.0669393000, 0.0812763000, 0.1007600000, 0.1454150000, 0.2368300000", \
                        "0.0784354000, 0.0925207000, 0.1119600000, 0.1566460000, 0.2480670000", \
                        "0.1241940000, 0.1399490000, 0.1606370000, 0.2066220000, 0.2983980000", \
                        "0.1952190000, 0.2152580000, 0.2416490000, 0.2946890000, 0.3898090000", \
                        "0.3119370000, 0.3366750000, 0.3699030000, 0.4333860000, 0.5330150000");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0658802000, 0.0789546000, 0.1006820000, 0.1675980000, 0.3320930000", \
                        "0.0808557000, 0.0939074000, 0.1156330000, 0.1826180000, 0.3471080000", \
                        "0.1132340000, 0.1263070000, 0.1480160000, 0.2151270000, 0.3796660000", \
                        "0.1671340000, 0.1804630000, 0.2022850000, 0.2693460000, 0.4338770000", \
                        "0.2630350000, 0.2776010000, 0.2997950000, 0.3671400000, 0.5317670000");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0178524000, 0.0268412000, 0.0421010000, 0.0839950000, 0.1930490000", \
                        "0.0166502000, 0.0266878000, 0.0421565000, 0.0839805000, 0.1930080000", \
                        "0.0217810000, 0.0312223000, 0.0451658000, 0.0858699000, 0.1934860000", \
                        "0.0310501000, 0.0428340000, 0.0594086000, 0.0964290000, 0.1992740000", \
                        "0.0428512000, 0.0582667000, 0.0775858000, 0.1128820000, 0.2057230000");
                }
                related_pin : "GATE_N";
                rise_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0158454000, 0.0286908000, 0.0566311000, 0.1543430000, 0.4027540000", \
                        "0.0166763000, 0.0291375000, 0.0567913000, 0.1543410000, 0.4027500000", \
                        "0.0166878000, 0.0292210000, 0.0567508000, 0.1544630000, 0.4028060000", \
                        "0.0163992000, 0.0291255000, 0.0569618000, 0.1544500000, 0.4028000000", \
                        "0.0182972000, 0.0308885000, 0.0582447000, 0.1549210000, 0.4027580000");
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
            capacitance : 0.0013640231;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0013533128;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0013747333;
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
            capacitance : 0.0026042385;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0024034051;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0028050718;
        }
        pin ("RESET_B") {
            capacitance : 0.0013038923;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0013246923;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0012830923;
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
                    values("0.0885133000, 0.1030610000, 0.1227130000, 0.1678210000, 0.2596810000", \
                        "0.1003620000, 0.1147080000, 0.1343840000, 0.1795540000, 0.2714180000", \
                        "0.1397800000, 0.1546390000, 0.1749970000, 0.2207250000, 0.3127730000", \
                        "0.2123940000, 0.2300520000, 0.2536470000, 0.3041920000, 0.3990590000", \
                        "0.3304040000, 0.3523720000, 0.3811840000, 0.4401250000, 0.5404290000");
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
                    values("0.0185640000, 0.0277946000, 0.0424167000, 0.0847646000, 0.1935340000", \
                        "0.0181024000, 0.0273212000, 0.0426191000, 0.0847342000, 0.1935470000", \
                        "0.0183865000, 0.0285118000, 0.0442842000, 0.0854649000, 0.1937290000", \
                        "0.0247176000, 0.0362342000, 0.0519884000, 0.0928029000, 0.1977270000", \
                        "0.0353423000, 0.0482505000, 0.0662609000, 0.1064680000, 0.2054800000");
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
                    values("0.0871477000, 0.1015110000, 0.1211580000, 0.1663180000, 0.2581890000", \
                        "0.0938719000, 0.1084160000, 0.1280680000, 0.1732000000, 0.2650650000", \
                        "0.1001830000, 0.1139710000, 0.1333690000, 0.1783130000, 0.2702400000", \
                        "0.0946421000, 0.1085580000, 0.1280430000, 0.1731550000, 0.2648790000", \
                        "0.0604995000, 0.0750753000, 0.0949721000, 0.1402130000, 0.2318660000");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0539137000, 0.0694715000, 0.0943248000, 0.1634530000, 0.3281690000", \
                        "0.0647477000, 0.0805121000, 0.1051780000, 0.1743060000, 0.3390510000", \
                        "0.0926975000, 0.1097490000, 0.1352490000, 0.2053050000, 0.3700760000", \
                        "0.1143060000, 0.1368540000, 0.1676500000, 0.2390340000, 0.4041970000", \
                        "0.1093510000, 0.1386670000, 0.1801240000, 0.2574640000, 0.4213750000");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0181889000, 0.0273832000, 0.0426267000, 0.0847653000, 0.1935560000", \
                        "0.0181635000, 0.0278246000, 0.0424378000, 0.0847525000, 0.1934770000", \
                        "0.0161613000, 0.0263907000, 0.0421413000, 0.0844889000, 0.1935370000", \
                        "0.0165609000, 0.0267270000, 0.0423265000, 0.0845143000, 0.1932890000", \
                        "0.0190337000, 0.0284653000, 0.0431503000, 0.0848133000, 0.1931760000");
                }
                related_pin : "GATE";
                rise_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0179488000, 0.0333101000, 0.0620285000, 0.1564310000, 0.4032000000", \
                        "0.0180684000, 0.0330600000, 0.0618904000, 0.1564720000, 0.4032110000", \
                        "0.0226181000, 0.0362262000, 0.0646156000, 0.1579490000, 0.4033140000", \
                        "0.0304960000, 0.0488932000, 0.0747808000, 0.1609320000, 0.4048670000", \
                        "0.0433585000, 0.0687552000, 0.0969969000, 0.1690930000, 0.4049690000");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
            timing () {
                cell_fall ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0558102000, 0.0682711000, 0.0849444000, 0.1231850000, 0.2114460000", \
                        "0.0710101000, 0.0837293000, 0.1003320000, 0.1386480000, 0.2269120000", \
                        "0.1219200000, 0.1360080000, 0.1533830000, 0.1920910000, 0.2804130000", \
                        "0.1970330000, 0.2155450000, 0.2361800000, 0.2764810000, 0.3650550000", \
                        "0.3054990000, 0.3275510000, 0.3506980000, 0.3927070000, 0.4812990000");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0144452000, 0.0236281000, 0.0351968000, 0.0749461000, 0.1884620000", \
                        "0.0150711000, 0.0233998000, 0.0349442000, 0.0748913000, 0.1884440000", \
                        "0.0186268000, 0.0262152000, 0.0367432000, 0.0753552000, 0.1884770000", \
                        "0.0273757000, 0.0361972000, 0.0443773000, 0.0781194000, 0.1893680000", \
                        "0.0370027000, 0.0463186000, 0.0522551000, 0.0813309000, 0.1899810000");
                }
                related_pin : "RESET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
            }
        }
    }
}
