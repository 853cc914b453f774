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

    cell ("inv_x1") {
        leakage_power () {
            value : 0.3101520000;
            when : "A";
        }
        leakage_power () {
            value : 0.0001127750;
            when : "!A";
        }
        area : 3.2844000000;
        cell_footprint : "lucil_inv";
        cell_leakage_power : 0.1551323875;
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
        pin ("A") {
            capacitance : 0.0021710083;
            direction : "input";
            fall_capacitance : 0.0021706833;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0021713333;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("-0.0014881577, -0.0038011775, -0.0085947341, -0.0247531019, -0.0652380395", \
                        "-0.0018438071, -0.0041094671, -0.0088051793, -0.0248489483, -0.0652785773", \
                        "-0.0017939579, -0.0042329921, -0.0090223403, -0.0250326815, -0.0653764091", \
                        "-0.0003650765, -0.0032103985, -0.0084291791, -0.0248722295, -0.0653688761", \
                        "0.0039809839, 0.0006096739, -0.0054162221, -0.0231739097, -0.0645462239");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0068778532, 0.0094834252, 0.0144624592, 0.0307474192, 0.0712799992", \
                        "0.0066281932, 0.0091576432, 0.0141670792, 0.0305787592, 0.0712034992", \
                        "0.0070087852, 0.0093688372, 0.0141823792, 0.0304198192, 0.0710582392", \
                        "0.0086945032, 0.0108416692, 0.0153842392, 0.0311241592, 0.0713186992", \
                        "0.0131412412, 0.0149320792, 0.0190407592, 0.0340160392, 0.0732527992");
                }
            }
            max_capacitance : 0.0400000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0171406000, 0.0248384000, 0.0396237000, 0.0882068000, 0.2092930000", \
                        "0.0291184000, 0.0390915000, 0.0542494000, 0.1030750000, 0.2242910000", \
                        "0.0459481000, 0.0665229000, 0.0961067000, 0.1597360000, 0.2809610000", \
                        "0.0575509000, 0.0926119000, 0.1438420000, 0.2563800000, 0.4293940000", \
                        "0.0515046000, 0.1052310000, 0.1846110000, 0.3614660000, 0.6389170000");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0241535000, 0.0372471000, 0.0622451000, 0.1439270000, 0.3471530000", \
                        "0.0389009000, 0.0518993000, 0.0768788000, 0.1590300000, 0.3626400000", \
                        "0.0683812000, 0.0948854000, 0.1324460000, 0.2181690000, 0.4215680000", \
                        "0.1068380000, 0.1502800000, 0.2158070000, 0.3591900000, 0.5823480000", \
                        "0.1623260000, 0.2238290000, 0.3195170000, 0.5440020000, 0.8971280000");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0114090000, 0.0211129000, 0.0405626000, 0.1054370000, 0.2676330000", \
                        "0.0176288000, 0.0247897000, 0.0414672000, 0.1054370000, 0.2676330000", \
                        "0.0403002000, 0.0534032000, 0.0725204000, 0.1207530000, 0.2679600000", \
                        "0.0830095000, 0.1047800000, 0.1367640000, 0.2083860000, 0.3292090000", \
                        "0.1608790000, 0.1940620000, 0.2427660000, 0.3522480000, 0.5286190000");
                }
                related_pin : "A";
                rise_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0217092000, 0.0401368000, 0.0770286000, 0.2000030000, 0.5074350000", \
                        "0.0266449000, 0.0416963000, 0.0770275000, 0.2000040000, 0.5074350000", \
                        "0.0564344000, 0.0758356000, 0.1037390000, 0.2051480000, 0.5074350000", \
                        "0.1026440000, 0.1369090000, 0.1863910000, 0.2917780000, 0.5341910000", \
                        "0.1809040000, 0.2286450000, 0.3048800000, 0.4761870000, 0.7354190000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("inv_x2") {
        leakage_power () {
            value : 0.6203020000;
            when : "A";
        }
        leakage_power () {
            value : 0.0002232390;
            when : "!A";
        }
        area : 3.2844000000;
        cell_footprint : "lucil_inv";
        cell_leakage_power : 0.3102626195;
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
        pin ("A") {
            capacitance : 0.0040334000;
            direction : "input";
            fall_capacitance : 0.0040323556;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0040344444;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("-0.0032989763, -0.0054735563, -0.0101357543, -0.0261887123, -0.0666326423", \
                        "-0.0039230183, -0.0061346963, -0.0106944383, -0.0264962783, -0.0667728263", \
                        "-0.0035130143, -0.0060550823, -0.0109264943, -0.0268993163, -0.0670568483", \
                        "-0.0001744391, -0.0032746727, -0.0089262479, -0.0260246387, -0.0668328203", \
                        "0.0090048697, 0.0053107657, -0.0013746503, -0.0208427483, -0.0640051427");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0109760023, 0.0137279503, 0.0188861383, 0.0353492983, 0.0759623383", \
                        "0.0107081803, 0.0132351283, 0.0182845783, 0.0348838183, 0.0757164583", \
                        "0.0116701903, 0.0139681243, 0.0186929983, 0.0347932783, 0.0754252183", \
                        "0.0153185023, 0.0172963783, 0.0216082783, 0.0369068383, 0.0765667783", \
                        "0.0246052783, 0.0261100783, 0.0297331183, 0.0437776183, 0.0818441983");
                }
            }
            max_capacitance : 0.0400000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0138937000, 0.0180124000, 0.0256822000, 0.0503070000, 0.1112540000", \
                        "0.0237881000, 0.0303506000, 0.0400479000, 0.0650233000, 0.1261540000", \
                        "0.0349513000, 0.0482360000, 0.0683053000, 0.1130050000, 0.1829290000", \
                        "0.0387803000, 0.0612425000, 0.0954667000, 0.1733230000, 0.2962870000", \
                        "0.0230704000, 0.0569569000, 0.1094330000, 0.2303420000, 0.4247570000");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0186311000, 0.0256399000, 0.0387485000, 0.0805479000, 0.1835840000", \
                        "0.0320186000, 0.0404942000, 0.0534013000, 0.0953359000, 0.1988060000", \
                        "0.0541676000, 0.0713499000, 0.0971986000, 0.1540420000, 0.2576950000", \
                        "0.0847803000, 0.1114810000, 0.1540110000, 0.2538220000, 0.4101120000", \
                        "0.1315690000, 0.1688850000, 0.2291510000, 0.3769540000, 0.6256850000");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0074476200, 0.0123903000, 0.0222932000, 0.0552469000, 0.1376030000", \
                        "0.0140412000, 0.0184973000, 0.0257847000, 0.0554038000, 0.1376040000", \
                        "0.0333661000, 0.0418429000, 0.0546626000, 0.0842934000, 0.1474900000", \
                        "0.0716387000, 0.0856179000, 0.1068170000, 0.1556650000, 0.2355310000", \
                        "0.1442190000, 0.1649620000, 0.1972870000, 0.2713940000, 0.3927980000");
                }
                related_pin : "A";
                rise_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0143926000, 0.0238456000, 0.0427625000, 0.1057960000, 0.2633570000", \
                        "0.0220295000, 0.0283088000, 0.0441280000, 0.1057960000, 0.2633570000", \
                        "0.0456454000, 0.0587021000, 0.0779733000, 0.1251370000, 0.2648810000", \
                        "0.0850134000, 0.1062020000, 0.1399470000, 0.2152860000, 0.3369230000", \
                        "0.1579760000, 0.1856870000, 0.2328680000, 0.3507610000, 0.5387300000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("inv_x4") {
        leakage_power () {
            value : 1.2406000000;
            when : "A";
        }
        leakage_power () {
            value : 0.0004446370;
            when : "!A";
        }
        area : 5.4740000000;
        cell_footprint : "lucil_inv";
        cell_leakage_power : 0.6205223185;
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
        pin ("A") {
            capacitance : 0.0078524167;
            direction : "input";
            fall_capacitance : 0.0078513333;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0078535000;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("-0.0057897885, -0.0078522285, -0.0122945205, -0.0280381845, -0.0683165685", \
                        "-0.0069235005, -0.0091159365, -0.0135655905, -0.0289637265, -0.0688036665", \
                        "-0.0059662425, -0.0085710585, -0.0135693165, -0.0296527125, -0.0695803665", \
                        "0.0007911285, -0.0024153663, -0.0084197883, -0.0265673325, -0.0683521185", \
                        "0.0190888755, 0.0152737755, 0.0081348135, -0.0131358045, -0.0596179425");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0209620767, 0.0238103967, 0.0292123767, 0.0461141967, 0.0870082167", \
                        "0.0206090967, 0.0231337767, 0.0281978967, 0.0449884767, 0.0862469967", \
                        "0.0226432767, 0.0248961567, 0.0295289967, 0.0454121967, 0.0858713367", \
                        "0.0300569367, 0.0319253367, 0.0359854167, 0.0506894367, 0.0894920367", \
                        "0.0486264567, 0.0500005767, 0.0532013367, 0.0659870967, 0.1022713167");
                }
            }
            max_capacitance : 0.0400000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0142727000, 0.0165011000, 0.0206617000, 0.0336783000, 0.0652817000", \
                        "0.0239647000, 0.0276948000, 0.0337434000, 0.0481886000, 0.0799948000", \
                        "0.0346331000, 0.0420714000, 0.0543747000, 0.0842286000, 0.1329220000", \
                        "0.0377577000, 0.0502522000, 0.0710527000, 0.1221720000, 0.2076590000", \
                        "0.0212030000, 0.0398834000, 0.0714468000, 0.1501350000, 0.2833750000");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0185835000, 0.0223502000, 0.0294378000, 0.0515041000, 0.1047410000", \
                        "0.0317109000, 0.0365429000, 0.0442469000, 0.0659602000, 0.1195140000", \
                        "0.0528915000, 0.0624641000, 0.0783851000, 0.1166490000, 0.1786120000", \
                        "0.0827879000, 0.0973229000, 0.1223420000, 0.1867010000, 0.2962510000", \
                        "0.1287580000, 0.1489530000, 0.1840490000, 0.2759860000, 0.4419830000");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0069997200, 0.0095575000, 0.0147548000, 0.0319896000, 0.0747806000", \
                        "0.0135883000, 0.0160752000, 0.0202547000, 0.0337957000, 0.0747569000", \
                        "0.0326315000, 0.0373743000, 0.0452239000, 0.0645139000, 0.0982448000", \
                        "0.0705286000, 0.0783082000, 0.0912167000, 0.1230170000, 0.1773520000", \
                        "0.1426800000, 0.1539890000, 0.1734190000, 0.2218230000, 0.3039270000");
                }
                related_pin : "A";
                rise_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0134498000, 0.0183117000, 0.0280253000, 0.0602823000, 0.1408180000", \
                        "0.0213957000, 0.0242987000, 0.0314527000, 0.0604074000, 0.1408140000", \
                        "0.0439278000, 0.0512876000, 0.0632994000, 0.0922047000, 0.1533620000", \
                        "0.0825868000, 0.0939825000, 0.1139570000, 0.1644360000, 0.2462830000", \
                        "0.1551760000, 0.1697950000, 0.1964070000, 0.2694110000, 0.4005640000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("buf_x2") {
        leakage_power () {
            value : 0.3103760000;
            when : "A";
        }
        leakage_power () {
            value : 0.6204160000;
            when : "!A";
        }
        area : 5.4740000000;
        cell_footprint : "lucil_buf";
        cell_leakage_power : 0.4653960000;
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
        pin ("A") {
            capacitance : 0.0021300306;
            direction : "input";
            fall_capacitance : 0.0021297889;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0021302722;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0134682029, 0.0112322789, 0.0066108869, -0.0093339091, -0.0497187631", \
                        "0.0132052229, 0.0109444409, 0.0063097109, -0.0096114511, -0.0499706371", \
                        "0.0133305389, 0.0109712789, 0.0062639009, -0.0096362911, -0.0499015711", \
                        "0.0150685829, 0.0125247329, 0.0076603769, -0.0083701711, -0.0486419311", \
                        "0.0198106469, 0.0169940069, 0.0118478069, -0.0044646931, -0.0448721731");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0090026222, 0.0115948022, 0.0166680122, 0.0331003922, 0.0736855322", \
                        "0.0087525842, 0.0113137142, 0.0163540922, 0.0328093322, 0.0734452322", \
                        "0.0087207062, 0.0111801902, 0.0161197322, 0.0325233122, 0.0732310322", \
                        "0.0099607982, 0.0123169442, 0.0171234122, 0.0333451922, 0.0739782122", \
                        "0.0142375802, 0.0164543522, 0.0210744122, 0.0369144122, 0.0771928322");
                }
            }
            max_capacitance : 0.0400000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0674432000, 0.0747385000, 0.0861407000, 0.1154810000, 0.1785000000", \
                        "0.0823566000, 0.0896003000, 0.1009840000, 0.1303640000, 0.1934220000", \
                        "0.1343230000, 0.1422910000, 0.1545490000, 0.1851680000, 0.2486670000", \
                        "0.2073860000, 0.2179590000, 0.2337410000, 0.2695650000, 0.3366710000", \
                        "0.2994030000, 0.3127220000, 0.3329190000, 0.3778400000, 0.4518590000");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0527634000, 0.0606964000, 0.0745119000, 0.1165840000, 0.2193710000", \
                        "0.0673446000, 0.0752068000, 0.0889493000, 0.1310700000, 0.2339730000", \
                        "0.1067080000, 0.1153450000, 0.1296340000, 0.1721590000, 0.2751930000", \
                        "0.1504320000, 0.1621210000, 0.1791950000, 0.2231720000, 0.3262440000", \
                        "0.1854970000, 0.2012630000, 0.2244680000, 0.2756720000, 0.3797500000");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0165702000, 0.0221385000, 0.0320872000, 0.0631774000, 0.1421510000", \
                        "0.0165959000, 0.0221682000, 0.0321234000, 0.0631834000, 0.1421490000", \
                        "0.0201682000, 0.0256325000, 0.0352520000, 0.0651064000, 0.1426800000", \
                        "0.0308268000, 0.0371871000, 0.0470899000, 0.0752201000, 0.1488460000", \
                        "0.0445627000, 0.0523562000, 0.0644628000, 0.0934207000, 0.1607530000");
                }
                related_pin : "A";
                rise_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0184966000, 0.0272875000, 0.0451307000, 0.1067140000, 0.2634500000", \
                        "0.0185109000, 0.0273228000, 0.0451571000, 0.1067170000, 0.2634500000", \
                        "0.0229374000, 0.0308864000, 0.0475453000, 0.1075910000, 0.2635570000", \
                        "0.0332652000, 0.0415067000, 0.0561005000, 0.1109270000, 0.2646020000", \
                        "0.0472514000, 0.0584880000, 0.0749666000, 0.1233350000, 0.2681160000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("csinv_p1") {
        leakage_power () {
            value : 0.0019989500;
            when : "A";
        }
        leakage_power () {
            value : 0.0001038370;
            when : "!A";
        }
        area : 3.2844000000;
        cell_footprint : "lucil_csinv";
        cell_leakage_power : 0.0010513935;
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
        pin ("A") {
            capacitance : 0.0026553528;
            direction : "input";
            fall_capacitance : 0.0026548333;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0026558722;
        }
        pin ("VSTARVE") {
            capacitance : 0.0004100914;
            direction : "input";
            fall_capacitance : 0.0004100561;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0004101267;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("-0.0021542214, -0.0045350544, -0.0093684486, -0.0255536310, -0.0660481500", \
                        "-0.0023617020, -0.0046411356, -0.0093970146, -0.0255166554, -0.0659862210", \
                        "-0.0025923270, -0.0048241992, -0.0094800306, -0.0254760096, -0.0658790436", \
                        "-0.0026875830, -0.0049874106, -0.0096482802, -0.0255443124, -0.0658517988", \
                        "-0.0025049478, -0.0049208628, -0.0097006908, -0.0256535058, -0.0659020854");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0085004620, 0.0111026860, 0.0160738180, 0.0323564380, 0.0728818180", \
                        "0.0081132820, 0.0106964440, 0.0157397380, 0.0321726580, 0.0727966780", \
                        "0.0079536400, 0.0104560000, 0.0154207780, 0.0318378580, 0.0725711380", \
                        "0.0079801360, 0.0104236720, 0.0153185380, 0.0316241980, 0.0722960980", \
                        "0.0082361680, 0.0106243000, 0.0154447180, 0.0316229380, 0.0721542580");
                }
            }
            max_capacitance : 0.0400000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0192337000, 0.0267956000, 0.0415645000, 0.0904181000, 0.2123180000", \
                        "0.0326158000, 0.0418577000, 0.0567986000, 0.1057610000, 0.2277120000", \
                        "0.0512013000, 0.0717290000, 0.1006820000, 0.1631110000, 0.2849380000", \
                        "0.0516648000, 0.0911156000, 0.1461200000, 0.2609060000, 0.4338490000", \
                        "-0.0069635900, 0.0625151000, 0.1583650000, 0.3545420000, 0.6412890000");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.1421180000, 0.2534610000, 0.4799060000, 1.2273800000, 3.0868200000", \
                        "0.1469070000, 0.2548460000, 0.4836470000, 1.2378400000, 3.1017200000", \
                        "0.2147360000, 0.3149340000, 0.5384460000, 1.2917800000, 3.1606100000", \
                        "0.3966790000, 0.5065890000, 0.7165110000, 1.4639900000, 3.3301300000", \
                        "0.6828840000, 0.8654360000, 1.1345200000, 1.8685800000, 3.7285900000");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0124571000, 0.0222995000, 0.0417930000, 0.1071260000, 0.2706330000", \
                        "0.0172243000, 0.0246757000, 0.0422197000, 0.1071290000, 0.2706240000", \
                        "0.0388570000, 0.0515942000, 0.0708255000, 0.1208210000, 0.2708290000", \
                        "0.0818944000, 0.1040420000, 0.1358700000, 0.2072690000, 0.3298090000", \
                        "0.1604540000, 0.1975540000, 0.2483400000, 0.3575800000, 0.5314600000");
                }
                related_pin : "A";
                rise_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.1969280000, 0.3615290000, 0.6712860000, 1.6579500000, 4.0999100000", \
                        "0.1899210000, 0.3567170000, 0.6697840000, 1.6579300000, 4.0999000000", \
                        "0.1819260000, 0.3478650000, 0.6659010000, 1.6578500000, 4.0999000000", \
                        "0.2408350000, 0.3665680000, 0.6545020000, 1.6572300000, 4.0999000000", \
                        "0.3611820000, 0.5097280000, 0.7500060000, 1.6491900000, 4.0998800000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("csinv_p7") {
        leakage_power () {
            value : 0.6201680000;
            when : "A";
        }
        leakage_power () {
            value : 0.0001038830;
            when : "!A";
        }
        area : 3.2844000000;
        cell_footprint : "lucil_csinv";
        cell_leakage_power : 0.3101359415;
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
        pin ("A") {
            capacitance : 0.0032359028;
            direction : "input";
            fall_capacitance : 0.0032357333;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0032360722;
        }
        pin ("VSTARVE") {
            capacitance : 0.0013213028;
            direction : "input";
            fall_capacitance : 0.0013193667;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0013232389;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("-0.0032085693, -0.0053945793, -0.0100919313, -0.0261893853, -0.0666522693", \
                        "-0.0034145793, -0.0055755873, -0.0101069613, -0.0259425315, -0.0662592393", \
                        "-0.0029262213, -0.0052988553, -0.0099699273, -0.0257615001, -0.0659295549", \
                        "-0.0018738621, -0.0044738001, -0.0094326147, -0.0255143241, -0.0657534159", \
                        "0.0007891587, -0.0020521521, -0.0074466063, -0.0243633170, -0.0651264291");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0097385020, 0.0123812080, 0.0173815180, 0.0336839380, 0.0742240780", \
                        "0.0094168600, 0.0119731120, 0.0170173780, 0.0334778380, 0.0741304780", \
                        "0.0098159920, 0.0121815880, 0.0170033380, 0.0332702980, 0.0739501180", \
                        "0.0113373160, 0.0135454120, 0.0181342780, 0.0339152380, 0.0741454180", \
                        "0.0146484880, 0.0166643980, 0.0210248980, 0.0363101380, 0.0757630780");
                }
            }
            max_capacitance : 0.0400000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0201619000, 0.0282724000, 0.0433424000, 0.0921184000, 0.2132800000", \
                        "0.0337892000, 0.0431402000, 0.0585661000, 0.1080310000, 0.2295930000", \
                        "0.0579840000, 0.0765146000, 0.1042830000, 0.1658070000, 0.2874180000", \
                        "0.0752037000, 0.1080720000, 0.1573210000, 0.2669850000, 0.4371390000", \
                        "0.0586110000, 0.1130190000, 0.1940490000, 0.3732130000, 0.6499070000");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0260614000, 0.0529972000, 0.1631170000, 0.6229770000, 1.7633100000", \
                        "0.0427563000, 0.0646410000, 0.1655860000, 0.6287500000, 1.7721900000", \
                        "0.0865258000, 0.1281710000, 0.2089420000, 0.6575840000, 1.8014500000", \
                        "0.1618650000, 0.2340210000, 0.3566580000, 0.7557780000, 1.8850400000", \
                        "0.2828620000, 0.3828510000, 0.5555780000, 1.0197100000, 2.0996700000");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0125955000, 0.0219786000, 0.0413054000, 0.1061810000, 0.2683280000", \
                        "0.0168865000, 0.0241836000, 0.0416827000, 0.1061820000, 0.2683280000", \
                        "0.0359801000, 0.0488582000, 0.0682376000, 0.1182520000, 0.2684030000", \
                        "0.0728760000, 0.0953214000, 0.1281530000, 0.2011770000, 0.3246110000", \
                        "0.1409950000, 0.1785900000, 0.2313400000, 0.3436990000, 0.5207390000");
                }
                related_pin : "A";
                rise_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.1504530000, 0.2780590000, 0.5090210000, 1.1853600000, 2.7203000000", \
                        "0.1389750000, 0.2624660000, 0.4956190000, 1.1844700000, 2.7203000000", \
                        "0.1634280000, 0.2722600000, 0.4803240000, 1.1743500000, 2.7202900000", \
                        "0.1742300000, 0.3118500000, 0.5169490000, 1.1358300000, 2.7202500000", \
                        "0.2549320000, 0.3641760000, 0.5877880000, 1.2072600000, 2.6925300000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("tiehi") {
        area : 3.2844000000;
        cell_footprint : "lucil_tiehi";
        cell_leakage_power : -0.0000000219;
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
        pin ("HI") {
            direction : "output";
            function : "1";
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
    }

    cell ("tielo") {
        area : 3.2844000000;
        cell_footprint : "lucil_tielo";
        cell_leakage_power : 0.0000000016;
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
        pin ("LO") {
            direction : "output";
            function : "0";
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
    }

    cell ("header") {
        area : 14.2324000000;
        cell_footprint : "lucil_header";
        dont_use : true;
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
        pin ("C0_B") {
            capacitance : 0.0018433472;
            direction : "input";
            fall_capacitance : 0.0018435056;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0018431889;
        }
        pin ("C1_B") {
            capacitance : 0.0035184333;
            direction : "input";
            fall_capacitance : 0.0035185000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0035183667;
        }
        pin ("C2_B") {
            capacitance : 0.0066842778;
            direction : "input";
            fall_capacitance : 0.0066838889;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0066846667;
        }
        pin ("VSTARVE") {
            direction : "output";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
    }

    cell ("tap") {
        area : 1.0948000000;
        cell_footprint : "lucil_tap";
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
    }

    cell ("fill1") {
        area : 1.0948000000;
        cell_footprint : "lucil_fill";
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
    }

    cell ("fill2") {
        area : 2.1896000000;
        cell_footprint : "lucil_fill";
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
    }

    cell ("fill4") {
        area : 4.3792000000;
        cell_footprint : "lucil_fill";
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
    }
}
