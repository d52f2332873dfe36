/* katrace__tt_025C_1v80.lib, written by katrace.liberty from katrace's own ngspice runs; generated, not edited */
library ("katrace__tt_025C_1v80") {
    technology ("cmos");
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, pf);
    pulling_resistance_unit : "1kohm";
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    nom_process : 1;
    nom_voltage : 1.8;
    nom_temperature : 25;
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        voltage : 1.8;
        temperature : 25;
    }
    default_operating_conditions : "tt_025C_1v80";
    voltage_map (VPWR, 1.8);
    voltage_map (VGND, 0);
    voltage_map (VPB, 1.8);
    voltage_map (VNB, 0);
    lu_table_template ("katrace_delay") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.7536;
        cell_leakage_power : 0.001459592;
        leakage_power () {
            when : "!A";
            value : 0.000208171;
        }
        leakage_power () {
            when : "A";
            value : 0.002711014;
        }
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : VGND;
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            voltage_name : VNB;
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            voltage_name : VPB;
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : VPWR;
        }
        pin ("A") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.002056406;
            rise_capacitance : 0.002056406;
            fall_capacitance : 0.002056283;
            max_transition : 1.5;
        }
        pin ("Y") {
            direction : output;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            function : "(!A)";
            max_capacitance : 0.181284;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("katrace_delay") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.8630572, 1.075371, 1.287686, 1.5");
                    index_2 ("0.0005, 0.000917585, 0.00133517, 0.00189271, 0.00245025, 0.00356533, 0.005054152, 0.006542975, 0.00952062, 0.01349627, 0.01747191, 0.0254232, 0.04665575, 0.0678883, 0.1245862, 0.181284");
                    values ("0.02166367, 0.02510648, 0.02847151, 0.03287927, 0.0372127, 0.04575613, 0.05700601, 0.0681515, 0.09030606, 0.1197386, 0.1490972, 0.2077357, 0.3641539, 0.5205075, 0.9377102, 1.355321", \
                            "0.02711834, 0.03044891, 0.0337457, 0.03811008, 0.04243386, 0.0510067, 0.06232436, 0.07353298, 0.09581279, 0.125367, 0.1548042, 0.2135171, 0.3700944, 0.5264727, 0.9439492, 1.361198", \
                            "0.04043543, 0.04420903, 0.0474001, 0.05163462, 0.05586509, 0.06431207, 0.07554684, 0.08675415, 0.1090523, 0.1386863, 0.1682105, 0.2270361, 0.3838049, 0.5402795, 0.9578676, 1.375311", \
                            "0.05256007, 0.05750451, 0.06189375, 0.06715366, 0.07190631, 0.08033706, 0.09146196, 0.1025863, 0.1248051, 0.1544021, 0.1839307, 0.2428568, 0.3996992, 0.5562341, 0.973811, 1.391182", \
                            "0.06282136, 0.06878579, 0.07407131, 0.08038295, 0.08605883, 0.09610754, 0.1076435, 0.1187048, 0.1408311, 0.1703638, 0.199863, 0.258757, 0.4156287, 0.5722397, 0.9898311, 1.407516", \
                            "0.0826212, 0.09058383, 0.09763972, 0.1060194, 0.1135474, 0.1267926, 0.1419515, 0.1552152, 0.178215, 0.2075855, 0.236962, 0.2957465, 0.4526032, 0.6092486, 1.027005, 1.444472", \
                            "0.09939021, 0.1090114, 0.1175355, 0.1276906, 0.1368099, 0.1528064, 0.1710777, 0.1869845, 0.2143087, 0.2451171, 0.2743841, 0.3330562, 0.4897733, 0.6463679, 1.064274, 1.481892", \
                            "0.1323652, 0.144978, 0.1562302, 0.169695, 0.1818138, 0.2031505, 0.227457, 0.2486071, 0.2847017, 0.3249372, 0.3595474, 0.4196472, 0.5758893, 0.7323577, 1.150004, 1.56757", \
                            "0.1612627, 0.1761529, 0.1895333, 0.2056135, 0.220127, 0.2458094, 0.2751712, 0.3007239, 0.3443586, 0.3928486, 0.4343492, 0.5046649, 0.6624855, 0.8186278, 1.236264, 1.653854", \
                            "0.19188, 0.2088921, 0.2242393, 0.242787, 0.259624, 0.2894822, 0.3238262, 0.3537917, 0.4050251, 0.4619374, 0.5105331, 0.5926167, 0.7626322, 0.9185773, 1.335555, 1.753204", \
                            "0.2207179, 0.2394842, 0.2564972, 0.2771108, 0.2958863, 0.3293687, 0.3680207, 0.4018831, 0.4598708, 0.5243436, 0.5794159, 0.6722174, 0.8618967, 1.01855, 1.435399, 1.852455", \
                            "0.2483156, 0.2686551, 0.2870878, 0.3094975, 0.3299786, 0.3666031, 0.4090722, 0.4463763, 0.5105158, 0.5819256, 0.6429087, 0.7456534, 0.9548567, 1.118807, 1.535094, 1.952318", \
                            "0.2750203, 0.2967322, 0.3164531, 0.3404981, 0.3624804, 0.40191, 0.4478328, 0.4882603, 0.5579088, 0.635714, 0.7022976, 0.814363, 1.041968, 1.218445, 1.635201, 2.051785");
                }
                cell_fall ("katrace_delay") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.8630572, 1.075371, 1.287686, 1.5");
                    index_2 ("0.0005, 0.000917585, 0.00133517, 0.00189271, 0.00245025, 0.00356533, 0.005054152, 0.006542975, 0.00952062, 0.01349627, 0.01747191, 0.0254232, 0.04665575, 0.0678883, 0.1245862, 0.181284");
                    values ("0.01224574, 0.01372868, 0.01517269, 0.01706131, 0.01892375, 0.02259749, 0.02745085, 0.03227805, 0.04189199, 0.0546963, 0.06748441, 0.0930396, 0.1612435, 0.2294409, 0.4115252, 0.5936031", \
                            "0.01654912, 0.01831909, 0.01985845, 0.02176398, 0.02364399, 0.02735462, 0.03224695, 0.03710142, 0.04675003, 0.05958314, 0.07238491, 0.09796112, 0.1661919, 0.2343937, 0.4164695, 0.5985587", \
                            "0.02222767, 0.02504282, 0.02754739, 0.03054514, 0.03324548, 0.03801998, 0.04352203, 0.04841225, 0.05807733, 0.07092946, 0.08375087, 0.1093476, 0.1775967, 0.2458152, 0.4279132, 0.6099822", \
                            "0.02588503, 0.0296036, 0.03290804, 0.03686503, 0.04043225, 0.04673604, 0.05396995, 0.06031218, 0.07125326, 0.08414153, 0.09694928, 0.1225386, 0.1907898, 0.2590039, 0.4410991, 0.6231768", \
                            "0.02809703, 0.03257102, 0.03654977, 0.04131158, 0.04560401, 0.05318257, 0.06187459, 0.06947321, 0.08256079, 0.09729515, 0.1102476, 0.1357964, 0.2040121, 0.2722229, 0.4543007, 0.6363888", \
                            "0.03031923, 0.03625334, 0.04152253, 0.04782174, 0.05349625, 0.06350562, 0.07497815, 0.08500044, 0.1022301, 0.1215363, 0.1381718, 0.1665613, 0.2346381, 0.3027693, 0.4848149, 0.6668716", \
                            "0.03025988, 0.03740773, 0.04376439, 0.05135891, 0.05819668, 0.0702576, 0.08406205, 0.09611011, 0.1168124, 0.139957, 0.1598595, 0.1937297, 0.2654355, 0.3334571, 0.5153768, 0.6973926", \
                            "0.02567402, 0.03513167, 0.04353802, 0.05360529, 0.06266651, 0.0786212, 0.09691398, 0.112846, 0.1401943, 0.1706877, 0.1969106, 0.2413212, 0.3327357, 0.4046168, 0.5860719, 0.7679055", \
                            "0.01765634, 0.02900126, 0.0390957, 0.05119955, 0.06207579, 0.08130827, 0.1033126, 0.1225157, 0.1554207, 0.1921574, 0.2235989, 0.2769374, 0.3861998, 0.4714821, 0.6571216, 0.8386839", \
                            "0.005958507, 0.01916323, 0.03094563, 0.04506155, 0.05775939, 0.08024676, 0.1060023, 0.1284596, 0.1669811, 0.2099409, 0.2467837, 0.3090107, 0.4364754, 0.5355855, 0.7393821, 0.9205259", \
                            "-0.007435424, 0.0074004, 0.02065469, 0.03653302, 0.05087407, 0.07621948, 0.1052766, 0.1306784, 0.1742521, 0.2227732, 0.2643889, 0.3347497, 0.4785043, 0.5900101, 0.8185049, 1.002672", \
                            "-0.02200982, -0.005707334, 0.00886984, 0.026348, 0.0421245, 0.07006446, 0.1021693, 0.1301962, 0.1783425, 0.232009, 0.2780368, 0.3558043, 0.5144263, 0.6375157, 0.8889117, 1.085069", \
                            "-0.03748481, -0.01983163, -0.004069794, 0.01486999, 0.0319928, 0.06234063, 0.0972032, 0.1276811, 0.1800623, 0.2385039, 0.2885913, 0.3732208, 0.54583, 0.6795763, 0.9523283, 1.16473");
                }
                rise_transition ("katrace_delay") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.8630572, 1.075371, 1.287686, 1.5");
                    index_2 ("0.0005, 0.000917585, 0.00133517, 0.00189271, 0.00245025, 0.00356533, 0.005054152, 0.006542975, 0.00952062, 0.01349627, 0.01747191, 0.0254232, 0.04665575, 0.0678883, 0.1245862, 0.181284");
                    values ("0.01655283, 0.02093595, 0.02531786, 0.03116957, 0.03702072, 0.04871731, 0.0643371, 0.07995745, 0.1111947, 0.1529017, 0.1946075, 0.2780077, 0.5007415, 0.7234497, 1.318148, 1.912894", \
                            "0.01655509, 0.02093454, 0.02531564, 0.03117017, 0.03702147, 0.0487196, 0.06434198, 0.079962, 0.1111954, 0.1528992, 0.194614, 0.2780212, 0.5007303, 0.7234632, 1.318158, 1.912812", \
                            "0.02102903, 0.02421948, 0.02770895, 0.0326783, 0.03789299, 0.04885914, 0.06433687, 0.07995953, 0.1111953, 0.1528994, 0.1946067, 0.2780187, 0.500735, 0.7234541, 1.318157, 1.912881", \
                            "0.02824462, 0.03174264, 0.03444393, 0.03844358, 0.04281173, 0.05232661, 0.0660753, 0.08060094, 0.1112002, 0.1528984, 0.1946012, 0.2780079, 0.5007338, 0.7234552, 1.318192, 1.912844", \
                            "0.03417784, 0.03814446, 0.04172864, 0.04613358, 0.04979995, 0.05806586, 0.07041262, 0.08377302, 0.1123269, 0.1528935, 0.1946013, 0.2780146, 0.50073, 0.7234537, 1.318122, 1.91289", \
                            "0.0462852, 0.05133828, 0.05580969, 0.06123003, 0.06615123, 0.07504463, 0.08542727, 0.09649614, 0.1211908, 0.1575363, 0.196291, 0.2780211, 0.5006895, 0.723452, 1.318192, 1.912826", \
                            "0.0566839, 0.0628146, 0.06818866, 0.07460104, 0.08035175, 0.09061937, 0.1026301, 0.1133942, 0.1348941, 0.1676794, 0.2033749, 0.2802328, 0.500736, 0.7234765, 1.318158, 1.912935", \
                            "0.07667585, 0.08498701, 0.09229497, 0.1008672, 0.1085033, 0.1218562, 0.1371384, 0.1505268, 0.1741492, 0.2020804, 0.2320165, 0.2990578, 0.5029746, 0.7234823, 1.31816, 1.912826", \
                            "0.09338715, 0.1035284, 0.1124695, 0.1230202, 0.1323968, 0.1486808, 0.1670721, 0.182973, 0.2104548, 0.2419464, 0.2700229, 0.329084, 0.5165701, 0.7258279, 1.318189, 1.91292", \
                            "0.1104114, 0.1222659, 0.1327762, 0.1453059, 0.1564606, 0.1758559, 0.1976055, 0.2164238, 0.2483098, 0.2841436, 0.3157054, 0.3718618, 0.5426353, 0.739337, 1.318163, 1.912907", \
                            "0.1260481, 0.1392555, 0.151106, 0.1652631, 0.1779978, 0.2002196, 0.2251579, 0.2466283, 0.2828339, 0.3230872, 0.357824, 0.4184481, 0.5765183, 0.7617088, 1.319471, 1.91282", \
                            "0.1407441, 0.1551061, 0.1680783, 0.1837094, 0.197764, 0.2224567, 0.2504373, 0.2744033, 0.3147059, 0.3591269, 0.3973333, 0.4629331, 0.6159787, 0.7904848, 1.327382, 1.912955", \
                            "0.1547981, 0.1701406, 0.1840606, 0.2009162, 0.2162527, 0.2432311, 0.2738752, 0.3001624, 0.3444941, 0.3931733, 0.4344647, 0.5050482, 0.6593696, 0.8243879, 1.341648, 1.913883");
                }
                fall_transition ("katrace_delay") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.8630572, 1.075371, 1.287686, 1.5");
                    index_2 ("0.0005, 0.000917585, 0.00133517, 0.00189271, 0.00245025, 0.00356533, 0.005054152, 0.006542975, 0.00952062, 0.01349627, 0.01747191, 0.0254232, 0.04665575, 0.0678883, 0.1245862, 0.181284");
                    values ("0.006622902, 0.008379137, 0.01013845, 0.0124903, 0.01484235, 0.01955102, 0.02583976, 0.03212754, 0.04470643, 0.06150096, 0.07829372, 0.1118847, 0.2015752, 0.291287, 0.5308101, 0.7702893", \
                            "0.008438399, 0.009733194, 0.01114436, 0.01314963, 0.0152537, 0.01965566, 0.02583917, 0.03212628, 0.04470371, 0.06150172, 0.07829025, 0.1118783, 0.2015794, 0.2912695, 0.5307599, 0.7703446", \
                            "0.01394126, 0.01574015, 0.01737148, 0.01934923, 0.02117061, 0.02444611, 0.02923755, 0.03445269, 0.04565207, 0.06161238, 0.07829805, 0.1118785, 0.2015669, 0.2912868, 0.5307779, 0.7703157", \
                            "0.0192034, 0.02149132, 0.02354733, 0.02602203, 0.02827605, 0.0323362, 0.03711459, 0.04141586, 0.05082485, 0.06486004, 0.07995091, 0.1120178, 0.2015728, 0.2912646, 0.5307611, 0.7703149", \
                            "0.02387172, 0.02659412, 0.02901503, 0.03192613, 0.03456023, 0.03926532, 0.04477069, 0.04970685, 0.05843917, 0.07081503, 0.08448443, 0.1142548, 0.2015866, 0.2912608, 0.5307792, 0.770265", \
                            "0.03329301, 0.03687623, 0.04003975, 0.04380412, 0.0472135, 0.05321786, 0.06017835, 0.06634898, 0.07715579, 0.08961481, 0.1009218, 0.1260831, 0.2046811, 0.2913097, 0.5308142, 0.7702939", \
                            "0.04162335, 0.04593738, 0.04972643, 0.05424285, 0.05829321, 0.06543023, 0.07364012, 0.08087261, 0.09348814, 0.1078959, 0.1206001, 0.1434095, 0.2142568, 0.2951474, 0.5307832, 0.7702858", \
                            "0.0585707, 0.06427261, 0.06927259, 0.07524067, 0.08055723, 0.08989369, 0.100576, 0.1099348, 0.1260615, 0.1443218, 0.1602935, 0.1879063, 0.2500174, 0.3196325, 0.534745, 0.7703588", \
                            "0.07370703, 0.08054957, 0.08658889, 0.09373156, 0.100137, 0.1113497, 0.1241229, 0.1352816, 0.1544763, 0.176064, 0.1947737, 0.2270776, 0.2957849, 0.3568481, 0.5528937, 0.7747435", \
                            "0.08982218, 0.09779673, 0.1048426, 0.1131878, 0.1207075, 0.13382, 0.1487577, 0.1617342, 0.1840277, 0.2089993, 0.2306108, 0.2675337, 0.3457438, 0.4089456, 0.585862, 0.7930622", \
                            "0.1049669, 0.1139513, 0.1219161, 0.1313676, 0.1397786, 0.1545819, 0.1714788, 0.1861564, 0.2112603, 0.2393159, 0.2635023, 0.3048554, 0.3915019, 0.4611715, 0.6275083, 0.8214838", \
                            "0.1194279, 0.129324, 0.1381175, 0.1485389, 0.157837, 0.1742496, 0.1928263, 0.2090407, 0.2367732, 0.2676577, 0.2942774, 0.3396052, 0.4340909, 0.5098475, 0.6757374, 0.8571673", \
                            "0.1333729, 0.1440996, 0.1536009, 0.1649518, 0.1750643, 0.1928744, 0.2132237, 0.2308191, 0.2609919, 0.294566, 0.3234023, 0.3724675, 0.4743863, 0.5556154, 0.7284075, 0.8988497");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__inv_4") {
        area : 6.256;
        cell_leakage_power : 0.005838494;
        leakage_power () {
            when : "!A";
            value : 0.0008328276;
        }
        leakage_power () {
            when : "A";
            value : 0.01084416;
        }
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : VGND;
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            voltage_name : VNB;
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            voltage_name : VPB;
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : VPWR;
        }
        pin ("A") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.008225778;
            rise_capacitance : 0.008225333;
            fall_capacitance : 0.008225778;
            max_transition : 1.5;
        }
        pin ("Y") {
            direction : output;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            function : "(!A)";
            max_capacitance : 0.563059;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("katrace_delay") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.8630572, 1.075371, 1.287686, 1.5");
                    index_2 ("0.0005, 0.00161275, 0.00340734, 0.00520193, 0.008096147, 0.01099037, 0.0167788, 0.02611415, 0.0354495, 0.0541202, 0.0842314, 0.1143426, 0.174565, 0.2716885, 0.368812, 0.563059");
                    values ("0.01847997, 0.02085191, 0.02457023, 0.02819289, 0.03390637, 0.03950606, 0.05052311, 0.06804641, 0.08541157, 0.1199937, 0.1755294, 0.2310535, 0.3419213, 0.5207071, 0.6994674, 1.057011", \
                            "0.02409228, 0.02634051, 0.02992729, 0.03347211, 0.03913191, 0.04473406, 0.05580605, 0.07342708, 0.09090919, 0.1256179, 0.1813101, 0.2368707, 0.3478787, 0.5266841, 0.7055131, 1.062977", \
                            "0.03654999, 0.0394867, 0.04364501, 0.04713677, 0.05263311, 0.05811961, 0.06906842, 0.08663203, 0.1041324, 0.1389428, 0.1947522, 0.250454, 0.3615782, 0.5405024, 0.7193801, 1.076957", \
                            "0.04743773, 0.05131362, 0.05676669, 0.06154598, 0.06831235, 0.07423026, 0.08503359, 0.1024689, 0.1198861, 0.1546572, 0.2105167, 0.2662447, 0.3774386, 0.5564378, 0.7354196, 1.093061", \
                            "0.056624, 0.06131416, 0.06790159, 0.07365443, 0.08176616, 0.08888648, 0.1012139, 0.1185976, 0.1359374, 0.1706018, 0.2264065, 0.2821604, 0.393349, 0.5724504, 0.751289, 1.109018", \
                            "0.07434503, 0.08060317, 0.08940282, 0.09708355, 0.1078663, 0.1172863, 0.1334858, 0.155094, 0.1733502, 0.2078156, 0.2634909, 0.3191415, 0.4302888, 0.6094212, 0.7884847, 1.146257", \
                            "0.0894224, 0.09695336, 0.1075764, 0.116864, 0.1299197, 0.1413215, 0.1608811, 0.1868267, 0.2086622, 0.2453627, 0.300862, 0.3564051, 0.4675151, 0.6465498, 0.8255966, 1.183278", \
                            "0.119431, 0.1291969, 0.143105, 0.1553405, 0.1726661, 0.1878349, 0.2138972, 0.2483891, 0.2772784, 0.325246, 0.3875382, 0.4429276, 0.5537266, 0.732624, 0.9115393, 1.269327", \
                            "0.1460992, 0.1575389, 0.1739227, 0.1884595, 0.2091611, 0.2273653, 0.2587813, 0.3005017, 0.3353695, 0.3932258, 0.467752, 0.5294768, 0.6403185, 0.8188797, 0.9976364, 1.355375", \
                            "0.1746445, 0.1876335, 0.2063324, 0.2230072, 0.2468707, 0.2680093, 0.3046816, 0.3535419, 0.3944912, 0.4624073, 0.549567, 0.6214631, 0.7404442, 0.918817, 1.097363, 1.454814", \
                            "0.2017354, 0.216037, 0.2366624, 0.2551491, 0.281682, 0.3052984, 0.3464462, 0.4015532, 0.4479649, 0.524846, 0.6235732, 0.7047041, 0.838179, 1.01883, 1.197202, 1.554458", \
                            "0.2278352, 0.2432533, 0.2655775, 0.2856153, 0.3144792, 0.3402677, 0.3853151, 0.4460308, 0.4972779, 0.5825047, 0.69185, 0.7816127, 0.928802, 1.119064, 1.297267, 1.654186", \
                            "0.2532224, 0.2696359, 0.2934559, 0.3148783, 0.3458282, 0.3735263, 0.4221105, 0.4878806, 0.5435281, 0.6363972, 0.7556028, 0.8534443, 1.013627, 1.218708, 1.397437, 1.754068");
                }
                cell_fall ("katrace_delay") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.8630572, 1.075371, 1.287686, 1.5");
                    index_2 ("0.0005, 0.00161275, 0.00340734, 0.00520193, 0.008096147, 0.01099037, 0.0167788, 0.02611415, 0.0354495, 0.0541202, 0.0842314, 0.1143426, 0.174565, 0.2716885, 0.368812, 0.563059");
                    values ("0.01086154, 0.01189407, 0.01349878, 0.01505402, 0.01750226, 0.01990824, 0.02465393, 0.03223064, 0.03977, 0.05480366, 0.07900917, 0.1031999, 0.1515668, 0.2295507, 0.3075231, 0.4634676", \
                            "0.01471883, 0.01610113, 0.01805523, 0.01973899, 0.02220833, 0.02463905, 0.02942907, 0.0370534, 0.04462229, 0.0596915, 0.08392549, 0.1081298, 0.1565076, 0.2345021, 0.3124753, 0.4684433", \
                            "0.01932927, 0.02152093, 0.02462451, 0.02734819, 0.03120292, 0.03458955, 0.04044682, 0.04836518, 0.05594477, 0.07103763, 0.09530054, 0.1195211, 0.1679175, 0.2459249, 0.3239138, 0.479869", \
                            "0.02205209, 0.02494862, 0.02904908, 0.03264651, 0.03774193, 0.04220789, 0.0499289, 0.06024764, 0.0689906, 0.08424842, 0.1084892, 0.1327059, 0.1811057, 0.2591161, 0.3371083, 0.4930707", \
                            "0.02348397, 0.02697087, 0.03190415, 0.03623462, 0.04236021, 0.04773417, 0.05701366, 0.06940041, 0.07985845, 0.09740789, 0.1217692, 0.1459593, 0.1943319, 0.2723273, 0.3503113, 0.5062706", \
                            "0.02419237, 0.0288255, 0.03536611, 0.04110929, 0.04921131, 0.05632217, 0.06858643, 0.08490991, 0.09868736, 0.1216792, 0.1516285, 0.1767156, 0.2249677, 0.3028841, 0.3808348, 0.5367418", \
                            "0.02287987, 0.02845784, 0.03634164, 0.04326557, 0.05303428, 0.06159579, 0.0763677, 0.09600085, 0.1125355, 0.1401421, 0.1759267, 0.2056756, 0.2557895, 0.3335658, 0.4114479, 0.5673072", \
                            "0.01591357, 0.02329407, 0.03371623, 0.0428738, 0.05580798, 0.06716888, 0.08670796, 0.1127076, 0.134573, 0.170945, 0.2179938, 0.2569407, 0.3213021, 0.4047214, 0.4823334, 0.6379468", \
                            "0.005949087, 0.01479156, 0.02729782, 0.03829385, 0.05385584, 0.06749325, 0.09102296, 0.122342, 0.148641, 0.1924379, 0.2489253, 0.2956519, 0.3725622, 0.4716136, 0.5536757, 0.7088898", \
                            "-0.007649716, 0.002626957, 0.01718546, 0.0300033, 0.04815681, 0.06410076, 0.09162247, 0.1282508, 0.1590661, 0.2102865, 0.2763912, 0.3308533, 0.4205956, 0.5356864, 0.6307319, 0.790991", \
                            "-0.02268483, -0.01117798, 0.005200533, 0.01961682, 0.04003274, 0.05801435, 0.08904497, 0.1304692, 0.1652832, 0.2231675, 0.2979085, 0.3594209, 0.4606001, 0.5901642, 0.6969621, 0.8731077", \
                            "-0.03875053, -0.02609915, -0.008155404, 0.007701908, 0.03020218, 0.04999518, 0.08424635, 0.1299399, 0.1684052, 0.2324276, 0.3150193, 0.3830144, 0.4947295, 0.6377208, 0.7552544, 0.9488768", \
                            "-0.05555206, -0.04191381, -0.02248732, -0.00532087, 0.01905256, 0.04053676, 0.07771819, 0.1274351, 0.1692606, 0.2389366, 0.3288628, 0.4028942, 0.5244056, 0.6797153, 0.8074254, 1.017302");
                }
                rise_transition ("katrace_delay") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.8630572, 1.075371, 1.287686, 1.5");
                    index_2 ("0.0005, 0.00161275, 0.00340734, 0.00520193, 0.008096147, 0.01099037, 0.0167788, 0.02611415, 0.0354495, 0.0541202, 0.0842314, 0.1143426, 0.174565, 0.2716885, 0.368812, 0.563059");
                    values ("0.01262291, 0.01553642, 0.02024645, 0.02495465, 0.03254742, 0.04013667, 0.05531754, 0.07980805, 0.1042935, 0.1532513, 0.2322247, 0.3111848, 0.469094, 0.7238355, 0.9785383, 1.487877", \
                            "0.01274167, 0.01554165, 0.02024441, 0.02495252, 0.0325482, 0.04013951, 0.0553244, 0.07980377, 0.10429, 0.1532495, 0.2322316, 0.3111997, 0.4691171, 0.7237631, 0.9784983, 1.487953", \
                            "0.01855822, 0.02034247, 0.02369878, 0.02741394, 0.03388416, 0.04076023, 0.05532686, 0.07980771, 0.1042882, 0.1532499, 0.2322182, 0.3111884, 0.4691188, 0.7238402, 0.9785009, 1.487887", \
                            "0.02472579, 0.02737232, 0.03121274, 0.03421036, 0.03944073, 0.04526668, 0.05801655, 0.08046286, 0.1042914, 0.1532497, 0.2322188, 0.3111961, 0.4690916, 0.7237526, 0.9784867, 1.487855", \
                            "0.03012917, 0.0331763, 0.03754078, 0.04144747, 0.04696009, 0.05188365, 0.06314057, 0.08363018, 0.1058569, 0.1532544, 0.232229, 0.3111857, 0.4691302, 0.7238112, 0.9784506, 1.487903", \
                            "0.04100991, 0.0449935, 0.05058851, 0.05545919, 0.06241283, 0.06863371, 0.07959032, 0.09636387, 0.1154798, 0.1578742, 0.2325967, 0.311191, 0.4690948, 0.7237843, 0.9785005, 1.487912", \
                            "0.05026241, 0.05514316, 0.06190952, 0.06775514, 0.07600417, 0.08323883, 0.09588262, 0.1132939, 0.1298913, 0.1679604, 0.237343, 0.3121396, 0.4691085, 0.7237673, 0.9785432, 1.487862", \
                            "0.0679418, 0.07455755, 0.08376499, 0.09172134, 0.1027598, 0.1122728, 0.1285778, 0.1504436, 0.1691842, 0.202272, 0.2612512, 0.3275797, 0.4726046, 0.7238172, 0.9784999, 1.487907", \
                            "0.0828589, 0.0908152, 0.1020238, 0.1117487, 0.1253169, 0.1370192, 0.1568214, 0.1828234, 0.2048166, 0.2422049, 0.2956207, 0.3547837, 0.488188, 0.7261702, 0.9784829, 1.487921", \
                            "0.09829941, 0.1074467, 0.1205026, 0.1319528, 0.1480258, 0.1619548, 0.1855305, 0.2161801, 0.2417756, 0.2844763, 0.3416692, 0.3948222, 0.5163114, 0.7397008, 0.9812374, 1.487877", \
                            "0.1126558, 0.1227463, 0.137255, 0.1501586, 0.1683754, 0.1843088, 0.2112683, 0.2464056, 0.2753704, 0.3234052, 0.3863803, 0.4404346, 0.5520481, 0.7619642, 0.9929454, 1.487931", \
                            "0.126304, 0.1371687, 0.1529313, 0.1670465, 0.1871507, 0.2047878, 0.2349006, 0.2741295, 0.3064216, 0.3595597, 0.4281573, 0.4864472, 0.5931464, 0.7906573, 1.011599, 1.491264", \
                            "0.1394637, 0.151001, 0.167811, 0.1829585, 0.2046809, 0.2238588, 0.256805, 0.2999542, 0.3354034, 0.3934122, 0.4679243, 0.5302849, 0.6377549, 0.8246997, 1.036237, 1.500965");
                }
                fall_transition ("katrace_delay") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.8630572, 1.075371, 1.287686, 1.5");
                    index_2 ("0.0005, 0.00161275, 0.00340734, 0.00520193, 0.008096147, 0.01099037, 0.0167788, 0.02611415, 0.0354495, 0.0541202, 0.0842314, 0.1143426, 0.174565, 0.2716885, 0.368812, 0.563059");
                    values ("0.005051093, 0.006216512, 0.00810251, 0.009992455, 0.01304451, 0.01609853, 0.02220927, 0.03206601, 0.04192493, 0.06164093, 0.09344302, 0.1252412, 0.1888368, 0.2914314, 0.39397, 0.5991108", \
                            "0.007294617, 0.008162359, 0.009519749, 0.0110225, 0.01363759, 0.01640496, 0.02221895, 0.03206716, 0.04192363, 0.06164217, 0.0934406, 0.1252492, 0.1888445, 0.2914164, 0.394001, 0.5991395", \
                            "0.01210495, 0.01348974, 0.01547254, 0.01723979, 0.01979393, 0.02207548, 0.02640531, 0.03440325, 0.04310616, 0.06176029, 0.09344149, 0.1252497, 0.188853, 0.2914057, 0.3939818, 0.5991097", \
                            "0.01683458, 0.01862667, 0.02115373, 0.02338375, 0.02656343, 0.02941234, 0.03443081, 0.04136452, 0.04864196, 0.06498822, 0.09416088, 0.125247, 0.1888532, 0.2914181, 0.3939807, 0.5991179", \
                            "0.02103623, 0.02318078, 0.02619116, 0.02882308, 0.0325685, 0.03588204, 0.04168802, 0.04967008, 0.05657062, 0.07092269, 0.09759001, 0.1266976, 0.1888413, 0.2914259, 0.3939826, 0.5991652", \
                            "0.02954334, 0.03239039, 0.03634863, 0.0397922, 0.04464545, 0.0488962, 0.05628231, 0.06629294, 0.0748946, 0.08969287, 0.1118351, 0.1369467, 0.1928557, 0.2914653, 0.3940095, 0.5991448", \
                            "0.03710267, 0.04052145, 0.04529504, 0.04943666, 0.05522809, 0.06030562, 0.06904765, 0.08079956, 0.09086834, 0.1080059, 0.1310281, 0.1529487, 0.2033818, 0.2952766, 0.394238, 0.5991131", \
                            "0.05258005, 0.05711802, 0.06342673, 0.06887504, 0.07652341, 0.08319537, 0.09461992, 0.1098278, 0.1227275, 0.1444691, 0.1733293, 0.1978066, 0.2411002, 0.319709, 0.408137, 0.6005106", \
                            "0.06652946, 0.07196915, 0.07953439, 0.08611292, 0.09530654, 0.1032797, 0.1170027, 0.135173, 0.1505157, 0.1762148, 0.209988, 0.2385944, 0.2869517, 0.3570315, 0.4363273, 0.6143204", \
                            "0.0814773, 0.08779185, 0.09660018, 0.104287, 0.1150411, 0.1244139, 0.1404157, 0.1615903, 0.1793825, 0.2091752, 0.2481179, 0.2807161, 0.3358424, 0.4090537, 0.4795484, 0.642757", \
                            "0.09560856, 0.10269, 0.1126358, 0.1213011, 0.1334, 0.1439915, 0.1621021, 0.1860265, 0.2060864, 0.2395361, 0.2830653, 0.3194925, 0.3805178, 0.4611607, 0.5303964, 0.6803083", \
                            "0.1091737, 0.1169272, 0.1278775, 0.1373839, 0.1508096, 0.1624789, 0.1824603, 0.2088881, 0.231044, 0.2678966, 0.3157297, 0.3556346, 0.4222833, 0.5099354, 0.5843188, 0.7247321", \
                            "0.1223029, 0.1306687, 0.1425166, 0.1528494, 0.1674441, 0.1800936, 0.2019023, 0.230645, 0.2547396, 0.2947308, 0.3466162, 0.3896952, 0.4615835, 0.5557888, 0.6354113, 0.7742815");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__inv_8") {
        area : 11.2608;
        cell_leakage_power : 0.01167641;
        leakage_power () {
            when : "!A";
            value : 0.001664915;
        }
        leakage_power () {
            when : "A";
            value : 0.02168791;
        }
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : VGND;
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            voltage_name : VNB;
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            voltage_name : VPB;
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : VPWR;
        }
        pin ("A") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.01645139;
            rise_capacitance : 0.01645056;
            fall_capacitance : 0.01645139;
            max_transition : 1.5;
        }
        pin ("Y") {
            direction : output;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            function : "(!A)";
            max_capacitance : 1.03547;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("katrace_delay") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.8630572, 1.075371, 1.287686, 1.5");
                    index_2 ("0.0005, 0.00178511, 0.00407917, 0.00637323, 0.01046837, 0.01456352, 0.0227538, 0.03737435, 0.0519949, 0.081236, 0.1334345, 0.185633, 0.29003, 0.47639, 0.66275, 1.03547");
                    values ("0.01793827, 0.01932308, 0.02174714, 0.02411937, 0.02825912, 0.03230846, 0.04024957, 0.05412696, 0.06782912, 0.09499319, 0.143254, 0.19137, 0.2875379, 0.4590756, 0.6306158, 0.9736204", \
                            "0.02358408, 0.0248881, 0.02719704, 0.02948841, 0.03353854, 0.03754577, 0.04547282, 0.05942375, 0.07320616, 0.1005312, 0.1489248, 0.1971719, 0.2934374, 0.4650572, 0.6365577, 0.9796284", \
                            "0.03583963, 0.03762578, 0.04053146, 0.04316369, 0.04719793, 0.05108487, 0.05885358, 0.07267183, 0.08641892, 0.1137854, 0.1623376, 0.2106571, 0.3070593, 0.4788269, 0.6504291, 0.9933658", \
                            "0.04650024, 0.04886002, 0.05268706, 0.05613761, 0.06162722, 0.06650416, 0.07495124, 0.08860854, 0.1022571, 0.129531, 0.1780562, 0.2264255, 0.3229116, 0.4947582, 0.6664309, 1.009471", \
                            "0.05548974, 0.05834715, 0.062974, 0.06714023, 0.07375281, 0.07960437, 0.0897815, 0.1048046, 0.1183749, 0.1455336, 0.1939604, 0.2423338, 0.3388203, 0.510748, 0.682367, 1.025709", \
                            "0.07282373, 0.07664285, 0.08282295, 0.08839143, 0.09721379, 0.1049882, 0.1184662, 0.1382707, 0.1548478, 0.1829006, 0.2311188, 0.2793614, 0.375784, 0.5477343, 0.7194459, 1.062673", \
                            "0.08759739, 0.09218685, 0.09963075, 0.1063502, 0.117027, 0.1264419, 0.1427491, 0.1666433, 0.1865377, 0.2195764, 0.2685751, 0.3166986, 0.4130092, 0.5848694, 0.7566642, 1.099987", \
                            "0.1029067, 0.1082143, 0.1168751, 0.1247219, 0.1372104, 0.1482661, 0.1674399, 0.1955059, 0.2188296, 0.2573922, 0.3119364, 0.3599683, 0.4560789, 0.6278427, 0.7995759, 1.14273", \
                            "0.1170797, 0.1229978, 0.132689, 0.1414902, 0.1555526, 0.1680468, 0.1897324, 0.2215764, 0.2480176, 0.2916261, 0.3529812, 0.4033267, 0.4993078, 0.6709212, 0.842567, 1.185801", \
                            "0.143357, 0.1502712, 0.1616428, 0.1720182, 0.1887232, 0.2036194, 0.2296662, 0.2680499, 0.3000353, 0.3527146, 0.426479, 0.4863515, 0.5860315, 0.7573366, 0.9288427, 1.271866", \
                            "0.1715387, 0.1793796, 0.1923168, 0.2041536, 0.2232929, 0.240474, 0.2706653, 0.3155046, 0.3529895, 0.4148313, 0.5013588, 0.5712624, 0.6850774, 0.8572414, 1.028541, 1.371323", \
                            "0.1983253, 0.2069357, 0.2211858, 0.2342523, 0.2554457, 0.2745518, 0.3082648, 0.3586525, 0.4009283, 0.4709771, 0.5690394, 0.6481481, 0.7763401, 0.9573474, 1.12838, 1.471003", \
                            "0.2241659, 0.233448, 0.2488338, 0.2629695, 0.2859496, 0.3067132, 0.343499, 0.3987565, 0.4453879, 0.5227834, 0.6313883, 0.7190144, 0.8606895, 1.057402, 1.228508, 1.570718", \
                            "0.2493051, 0.2591789, 0.2755661, 0.2906727, 0.3152465, 0.3374953, 0.3770287, 0.4366189, 0.4871407, 0.5712902, 0.6897655, 0.7852145, 0.9395477, 1.153097, 1.328824, 1.670812");
                }
                cell_fall ("katrace_delay") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.8630572, 1.075371, 1.287686, 1.5");
                    index_2 ("0.0005, 0.00178511, 0.00407917, 0.00637323, 0.01046837, 0.01456352, 0.0227538, 0.03737435, 0.0519949, 0.081236, 0.1334345, 0.185633, 0.29003, 0.47639, 0.66275, 1.03547");
                    values ("0.01062419, 0.01123051, 0.01228149, 0.01330401, 0.01508187, 0.01681858, 0.02022663, 0.02620955, 0.03213604, 0.04393547, 0.06493307, 0.08591008, 0.1278374, 0.2026503, 0.2774728, 0.4270776", \
                            "0.01438442, 0.01522599, 0.01659331, 0.01782914, 0.0197667, 0.02151807, 0.02496165, 0.03099532, 0.03695891, 0.04880007, 0.06983639, 0.09082886, 0.1327729, 0.2076067, 0.2824277, 0.4320529", \
                            "0.01879861, 0.02012923, 0.02229966, 0.02426347, 0.02739407, 0.03017302, 0.0350155, 0.04218386, 0.04827047, 0.06012948, 0.08119635, 0.1022092, 0.1441748, 0.2190254, 0.2938554, 0.4434882", \
                            "0.02135267, 0.02311319, 0.02598095, 0.02857688, 0.03270714, 0.03637822, 0.04276747, 0.05221651, 0.06013255, 0.07336577, 0.09439604, 0.1153996, 0.1573618, 0.2322168, 0.3070424, 0.4566667", \
                            "0.02263651, 0.02476204, 0.02821001, 0.03133408, 0.03630789, 0.04072344, 0.04840897, 0.05975899, 0.06925958, 0.08508598, 0.1077011, 0.128663, 0.1705987, 0.2454356, 0.3202568, 0.4698818", \
                            "0.02307601, 0.02588741, 0.03046718, 0.03460865, 0.0411992, 0.04705317, 0.05721995, 0.07220128, 0.084729, 0.1055416, 0.1350169, 0.159141, 0.2012794, 0.2760081, 0.3507882, 0.5003638", \
                            "0.02152756, 0.02492235, 0.03044127, 0.03543077, 0.04338819, 0.05042176, 0.06268129, 0.08072313, 0.09579207, 0.1207849, 0.1560865, 0.1848863, 0.2321262, 0.3067256, 0.3814197, 0.5309367", \
                            "0.01833149, 0.02230383, 0.02876395, 0.03460299, 0.04392045, 0.0521699, 0.0665055, 0.08764463, 0.1052693, 0.1345013, 0.1756972, 0.2092431, 0.2640967, 0.3422897, 0.4168486, 0.566234", \
                            "0.01413021, 0.01862378, 0.02591515, 0.03251431, 0.04302812, 0.05235698, 0.0685763, 0.09248898, 0.1124345, 0.1454209, 0.1919702, 0.229745, 0.2914552, 0.3778067, 0.4524024, 0.6016121", \
                            "0.003808159, 0.009187473, 0.0179322, 0.02585623, 0.038485, 0.04969121, 0.06920497, 0.09797079, 0.1220078, 0.1617586, 0.2176573, 0.2630497, 0.3369387, 0.4399008, 0.5234573, 0.6726109", \
                            "-0.01012375, -0.003891429, 0.006287852, 0.01550424, 0.03022303, 0.0433088, 0.06611618, 0.09976354, 0.1278346, 0.1743752, 0.2397878, 0.2928365, 0.3790388, 0.4988893, 0.5958275, 0.7548425", \
                            "-0.02546992, -0.01848416, -0.007065275, 0.003303442, 0.01985162, 0.03456792, 0.06027653, 0.09824991, 0.129982, 0.1825895, 0.25652, 0.3164447, 0.4137114, 0.5487978, 0.6577514, 0.835235", \
                            "-0.04178758, -0.0341297, -0.02160029, -0.01022083, 0.007972296, 0.02418744, 0.05248197, 0.09437872, 0.1294446, 0.1875512, 0.2693229, 0.335625, 0.4430274, 0.5920019, 0.7120941, 0.9072784", \
                            "-0.05883336, -0.05056583, -0.03702423, -0.02473095, -0.00503058, 0.01252947, 0.04323264, 0.08873667, 0.1268329, 0.1900828, 0.2791114, 0.351218, 0.4682678, 0.6301087, 0.7606263, 0.9722364");
                }
                rise_transition ("katrace_delay") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.8630572, 1.075371, 1.287686, 1.5");
                    index_2 ("0.0005, 0.00178511, 0.00407917, 0.00637323, 0.01046837, 0.01456352, 0.0227538, 0.03737435, 0.0519949, 0.081236, 0.1334345, 0.185633, 0.29003, 0.47639, 0.66275, 1.03547");
                    values ("0.01196828, 0.01365041, 0.01665758, 0.01966462, 0.02503731, 0.0304067, 0.04114955, 0.06032262, 0.07950437, 0.1178433, 0.1862911, 0.2547429, 0.3916172, 0.6359911, 0.8803229, 1.369022", \
                            "0.01215956, 0.01367308, 0.01665872, 0.01966756, 0.02503868, 0.03041099, 0.04115404, 0.06032594, 0.07950421, 0.1178523, 0.1862941, 0.2547272, 0.3916175, 0.6359881, 0.8803695, 1.369019", \
                            "0.0182032, 0.01915006, 0.02110151, 0.02326253, 0.0274792, 0.03201336, 0.04170222, 0.06033025, 0.07950142, 0.1178438, 0.1862916, 0.2547464, 0.3916363, 0.6359771, 0.8803322, 1.36899", \
                            "0.02409802, 0.02568845, 0.0283224, 0.030763, 0.03426583, 0.03790208, 0.04607616, 0.0624558, 0.08016846, 0.1178473, 0.1862958, 0.2547382, 0.3916262, 0.6359964, 0.8803311, 1.368959", \
                            "0.02939493, 0.03125213, 0.03427588, 0.03703641, 0.04151635, 0.04558498, 0.05259749, 0.06712821, 0.08335931, 0.118658, 0.1862963, 0.2547363, 0.3916272, 0.6359887, 0.88028, 1.369012", \
                            "0.04004127, 0.04247859, 0.04640472, 0.04994361, 0.05554039, 0.0605572, 0.06941787, 0.08277866, 0.09614675, 0.1267642, 0.188424, 0.254763, 0.3916194, 0.6359235, 0.8802718, 1.36898", \
                            "0.04906212, 0.05205638, 0.05685499, 0.06112297, 0.06786426, 0.07380602, 0.08413744, 0.09968374, 0.1131076, 0.1398646, 0.1960595, 0.2582273, 0.3916199, 0.6359332, 0.8803189, 1.369014", \
                            "0.05816931, 0.06171176, 0.06741453, 0.0725071, 0.08047352, 0.08744947, 0.09948039, 0.1172298, 0.1323802, 0.1585932, 0.2093222, 0.2670702, 0.393713, 0.635969, 0.8803191, 1.368965", \
                            "0.06633473, 0.07036865, 0.0768909, 0.08271455, 0.09184833, 0.09982778, 0.1134895, 0.1334221, 0.1501392, 0.1787926, 0.2257642, 0.2795689, 0.3998505, 0.6359991, 0.880342, 1.368975", \
                            "0.08095266, 0.08577933, 0.093639, 0.1007284, 0.1119274, 0.1216984, 0.1384568, 0.1626227, 0.1825401, 0.2157806, 0.2646363, 0.3118028, 0.4207808, 0.641909, 0.88035, 1.369078", \
                            "0.09610393, 0.1016432, 0.1107284, 0.1189926, 0.1321449, 0.1437485, 0.1637098, 0.1924027, 0.2158398, 0.2545009, 0.3096565, 0.3564321, 0.4545078, 0.6599512, 0.886621, 1.369061", \
                            "0.1102438, 0.1163152, 0.1263812, 0.1355797, 0.1504002, 0.1635457, 0.1862926, 0.2191308, 0.2460308, 0.2897185, 0.3511389, 0.4023208, 0.4950093, 0.6864653, 0.9020441, 1.369779", \
                            "0.1237095, 0.1302443, 0.1411023, 0.1510921, 0.1672858, 0.1817757, 0.2069801, 0.243643, 0.2737217, 0.3224457, 0.3900743, 0.4456442, 0.5399234, 0.7192784, 0.924505, 1.376264", \
                            "0.136744, 0.1436454, 0.1551822, 0.1658549, 0.183195, 0.1988531, 0.2262517, 0.2664816, 0.2994532, 0.3528918, 0.4266892, 0.4866494, 0.5869526, 0.7567275, 0.9523715, 1.38912");
                }
                fall_transition ("katrace_delay") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.8630572, 1.075371, 1.287686, 1.5");
                    index_2 ("0.0005, 0.00178511, 0.00407917, 0.00637323, 0.01046837, 0.01456352, 0.0227538, 0.03737435, 0.0519949, 0.081236, 0.1334345, 0.185633, 0.29003, 0.47639, 0.66275, 1.03547");
                    values ("0.004789143, 0.005460917, 0.006663609, 0.007869743, 0.01002645, 0.01218515, 0.01650578, 0.02422351, 0.03194334, 0.04738153, 0.07494261, 0.1025091, 0.1576441, 0.2560317, 0.3544681, 0.5512683", \
                            "0.007065643, 0.007641952, 0.008466085, 0.009341096, 0.01105052, 0.01288243, 0.01678392, 0.02422347, 0.03194365, 0.04738255, 0.07494772, 0.1025113, 0.1576361, 0.256056, 0.3544351, 0.5512588", \
                            "0.01177073, 0.01261094, 0.01398409, 0.01524152, 0.01726987, 0.01909952, 0.0223422, 0.02796221, 0.03429529, 0.04814286, 0.07494662, 0.1025078, 0.1576441, 0.2560351, 0.3544679, 0.5512776", \
                            "0.01639912, 0.01749227, 0.01926251, 0.0208586, 0.02342372, 0.02571382, 0.02977179, 0.03594252, 0.04128333, 0.05296569, 0.07687696, 0.1028742, 0.1576294, 0.2560435, 0.3544427, 0.5512432", \
                            "0.02051566, 0.02182461, 0.0239401, 0.02584384, 0.02886807, 0.03156546, 0.03629997, 0.04343022, 0.04956823, 0.06030801, 0.08167805, 0.1056928, 0.1578621, 0.2560517, 0.354467, 0.5512951", \
                            "0.02885415, 0.03059616, 0.03338995, 0.03589803, 0.03985446, 0.0433492, 0.04943572, 0.05846863, 0.0661668, 0.07926232, 0.09863755, 0.1187261, 0.1647445, 0.2566561, 0.354442, 0.5512451", \
                            "0.03626195, 0.03836585, 0.0417274, 0.04474338, 0.04950324, 0.05369161, 0.06092557, 0.0716467, 0.08067472, 0.09591732, 0.1181778, 0.1370356, 0.1777601, 0.2625821, 0.3554634, 0.5512488", \
                            "0.0441104, 0.0465685, 0.0505158, 0.05405322, 0.05961526, 0.06449815, 0.07295, 0.08533846, 0.09578818, 0.1132573, 0.1385625, 0.159744, 0.1973765, 0.2748609, 0.3621092, 0.5513772", \
                            "0.05147596, 0.05425221, 0.05871838, 0.06270257, 0.06898507, 0.07449946, 0.08401498, 0.09798469, 0.1096522, 0.1291671, 0.1572402, 0.1806534, 0.2201535, 0.2911986, 0.3731557, 0.5543478", \
                            "0.0652049, 0.06853541, 0.07385981, 0.07866724, 0.08622253, 0.09285068, 0.1043001, 0.1210339, 0.1349815, 0.1581564, 0.1912164, 0.2186035, 0.2643639, 0.3320318, 0.4047108, 0.5711544", \
                            "0.07992341, 0.08379127, 0.09001231, 0.09558933, 0.1044336, 0.1121874, 0.1255603, 0.1451357, 0.161354, 0.1882932, 0.2264883, 0.2579096, 0.3100307, 0.3852187, 0.4513266, 0.6027399", \
                            "0.09389652, 0.09821222, 0.1052061, 0.111496, 0.1214355, 0.1301957, 0.1452972, 0.1673977, 0.1857572, 0.2160363, 0.2589258, 0.2940431, 0.3519967, 0.4351722, 0.5045272, 0.6431932", \
                            "0.1072758, 0.1119981, 0.1196781, 0.1265923, 0.1375891, 0.1472536, 0.1639685, 0.188375, 0.2086437, 0.2420411, 0.2892408, 0.3276756, 0.3911562, 0.4814759, 0.5567518, 0.6899868", \
                            "0.1202766, 0.1253452, 0.1336658, 0.1411616, 0.1530561, 0.1635603, 0.1816964, 0.2082986, 0.2303513, 0.266673, 0.3178756, 0.3596517, 0.4282362, 0.5254281, 0.6059929, 0.7419591");
                }
            }
        }
    }
}
