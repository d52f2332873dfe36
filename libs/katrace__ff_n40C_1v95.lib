/* katrace__ff_n40C_1v95.lib, written by katrace.liberty from katrace's own ngspice runs; generated, not edited */
library ("katrace__ff_n40C_1v95") {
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
    nom_voltage : 1.95;
    nom_temperature : -40;
    operating_conditions ("ff_n40C_1v95") {
        process : 1;
        voltage : 1.95;
        temperature : -40;
    }
    default_operating_conditions : "ff_n40C_1v95";
    voltage_map (VPWR, 1.95);
    voltage_map (VGND, 0);
    voltage_map (VPB, 1.95);
    voltage_map (VNB, 0);
    lu_table_template ("katrace_delay") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.7536;
        cell_leakage_power : 0.004728756;
        leakage_power () {
            when : "!A";
            value : 9.928256e-06;
        }
        leakage_power () {
            when : "A";
            value : 0.009447583;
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
            capacitance : 0.002096092;
            rise_capacitance : 0.002096092;
            fall_capacitance : 0.002095949;
            max_transition : 1.5;
        }
        pin ("Y") {
            direction : output;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            function : "(!A)";
            max_capacitance : 0.237131;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("katrace_delay") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.8630572, 1.075371, 1.287686, 1.5");
                    index_2 ("0.0005, 0.00139628, 0.002647745, 0.00389921, 0.005646608, 0.007394005, 0.009141402, 0.0108888, 0.0157685, 0.0206482, 0.0304076, 0.04403452, 0.05766145, 0.0849153, 0.1610232, 0.237131");
                    values ("0.018084, 0.02460498, 0.03343871, 0.04207107, 0.05398054, 0.06576052, 0.07746611, 0.08913317, 0.121613, 0.1539877, 0.2185726, 0.3087489, 0.3987133, 0.5788235, 1.081955, 1.584714", \
                            "0.02314195, 0.02937313, 0.03800954, 0.04659789, 0.05847741, 0.07029553, 0.08206581, 0.09375312, 0.1263253, 0.1588091, 0.2235551, 0.3137269, 0.4039714, 0.5841174, 1.087139, 1.589949", \
                            "0.0336021, 0.04141524, 0.0501086, 0.05847707, 0.07017892, 0.08190586, 0.09359735, 0.1053077, 0.1378721, 0.1703964, 0.2352291, 0.3256036, 0.4156895, 0.5959924, 1.099277, 1.602257", \
                            "0.0425927, 0.05244464, 0.06348943, 0.07285199, 0.08441932, 0.0959992, 0.1076113, 0.1192288, 0.1517041, 0.1840922, 0.2489743, 0.3392458, 0.4295383, 0.6100055, 1.113154, 1.615984", \
                            "0.05021565, 0.06177003, 0.07467982, 0.0855472, 0.09873327, 0.1104029, 0.1219393, 0.133479, 0.1657832, 0.198168, 0.2629167, 0.3531445, 0.4435421, 0.6239303, 1.127176, 1.630247", \
                            "0.0652933, 0.07985041, 0.0962564, 0.1100503, 0.1266757, 0.141298, 0.1545513, 0.1668109, 0.1988813, 0.231053, 0.2955251, 0.3855849, 0.4759206, 0.6560653, 1.159267, 1.662635", \
                            "0.07869168, 0.09543005, 0.11456, 0.1307108, 0.1502067, 0.1673281, 0.1827801, 0.1970173, 0.232343, 0.2643256, 0.3285801, 0.4184697, 0.5085386, 0.688796, 1.1921, 1.695181", \
                            "0.0931107, 0.1117626, 0.1333607, 0.1517869, 0.174074, 0.1936661, 0.2113582, 0.2276382, 0.2677911, 0.3028505, 0.3669525, 0.4565825, 0.5464833, 0.7265313, 1.229658, 1.732363", \
                            "0.1068828, 0.1270842, 0.1506861, 0.1709752, 0.195681, 0.2174345, 0.2370748, 0.2551421, 0.2997076, 0.3384444, 0.4056198, 0.4949358, 0.5846547, 0.7644689, 1.267189, 1.770347", \
                            "0.1332219, 0.15588, 0.182653, 0.2058997, 0.2345301, 0.2598939, 0.2828945, 0.3040947, 0.356339, 0.401635, 0.4795468, 0.5721992, 0.6613706, 0.8406912, 1.342523, 1.845705", \
                            "0.1623868, 0.187278, 0.2168579, 0.2427627, 0.2748732, 0.3036129, 0.3297756, 0.3539263, 0.4137583, 0.4655777, 0.5545474, 0.6590904, 0.7506057, 0.9292227, 1.430223, 1.932769", \
                            "0.1907732, 0.217493, 0.2493876, 0.2774601, 0.3123809, 0.3438094, 0.3726288, 0.3992756, 0.4655753, 0.5231554, 0.6220069, 0.7378279, 0.8382063, 1.018213, 1.518192, 2.019872", \
                            "0.2186547, 0.246906, 0.280786, 0.3106776, 0.3480218, 0.381753, 0.4127538, 0.4416009, 0.5134755, 0.5762124, 0.6839375, 0.8101269, 0.9191258, 1.107397, 1.606595, 2.108148", \
                            "0.2461648, 0.2757389, 0.3113791, 0.3428628, 0.3823471, 0.4180279, 0.4509539, 0.4816686, 0.5585704, 0.6258373, 0.7417256, 0.8775661, 0.9946559, 1.195732, 1.69475, 2.195739");
                }
                cell_fall ("katrace_delay") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.8630572, 1.075371, 1.287686, 1.5");
                    index_2 ("0.0005, 0.00139628, 0.002647745, 0.00389921, 0.005646608, 0.007394005, 0.009141402, 0.0108888, 0.0157685, 0.0206482, 0.0304076, 0.04403452, 0.05766145, 0.0849153, 0.1610232, 0.237131");
                    values ("0.008997796, 0.01121796, 0.01419909, 0.01711939, 0.02115366, 0.02516321, 0.02916008, 0.03314946, 0.04427386, 0.05538463, 0.07759309, 0.1085894, 0.1395793, 0.201547, 0.3746111, 0.5476464", \
                            "0.01144062, 0.01470185, 0.01830392, 0.02129283, 0.02533226, 0.02935079, 0.03335638, 0.03735193, 0.04848946, 0.05960868, 0.08182076, 0.1128273, 0.1438219, 0.2057876, 0.3788604, 0.5518901", \
                            "0.01325232, 0.01829543, 0.02387044, 0.02851164, 0.03405653, 0.03889325, 0.04324603, 0.04725694, 0.05835293, 0.06945582, 0.09165805, 0.1226464, 0.1536339, 0.2156142, 0.3886585, 0.5616912", \
                            "0.01317688, 0.01969704, 0.02692926, 0.03294651, 0.04013882, 0.04640883, 0.05203717, 0.05719479, 0.06983814, 0.08098994, 0.1031107, 0.1340556, 0.1650188, 0.2269676, 0.4000003, 0.5730272", \
                            "0.01210039, 0.01979453, 0.02836715, 0.03551101, 0.04404992, 0.05149047, 0.058172, 0.06428432, 0.07926659, 0.09216168, 0.1146995, 0.1455526, 0.1764769, 0.2383787, 0.4113501, 0.5843626", \
                            "0.007730885, 0.01757888, 0.02859089, 0.0378086, 0.04884656, 0.05847777, 0.0671179, 0.07503763, 0.0943898, 0.1110361, 0.1393961, 0.1723858, 0.203135, 0.2648473, 0.4376214, 0.6105694", \
                            "0.001928646, 0.01351592, 0.02647092, 0.03733787, 0.05040839, 0.06180272, 0.07205767, 0.08141145, 0.1043697, 0.1240977, 0.1576614, 0.196633, 0.2300391, 0.2915449, 0.4640429, 0.6368845", \
                            "-0.005781634, 0.007518332, 0.02238893, 0.03487295, 0.04986957, 0.06302321, 0.07482286, 0.08564108, 0.1121452, 0.1349496, 0.1736851, 0.2186268, 0.2571136, 0.3226124, 0.494637, 0.6672948", \
                            "-0.01420971, 0.0005969593, 0.01714515, 0.03104417, 0.04774426, 0.06239964, 0.07558942, 0.08766954, 0.1173015, 0.1428402, 0.1861848, 0.2363856, 0.2793843, 0.3523229, 0.5254072, 0.69786", \
                            "-0.032438, -0.01505003, 0.004407397, 0.02073987, 0.04038963, 0.05762468, 0.07315789, 0.08743795, 0.1224834, 0.1526443, 0.2039406, 0.2634379, 0.3143534, 0.4005791, 0.5874055, 0.7592568", \
                            "-0.05486352, -0.03501054, -0.01270718, 0.006015203, 0.02855675, 0.04832973, 0.06615208, 0.08254249, 0.1228233, 0.1575853, 0.2168049, 0.2855096, 0.3442615, 0.4437272, 0.6570844, 0.830582", \
                            "-0.07826351, -0.05630229, -0.03152823, -0.01069491, 0.01436789, 0.03638277, 0.05622833, 0.07442823, 0.1193284, 0.1580984, 0.224238, 0.3010239, 0.3668106, 0.477947, 0.7162112, 0.9024079", \
                            "-0.1022947, -0.07850816, -0.05156048, -0.0288407, -0.001490081, 0.0225096, 0.04417523, 0.06410053, 0.1130332, 0.1553872, 0.2277663, 0.3118588, 0.3838302, 0.5056203, 0.7666611, 0.9703395", \
                            "-0.1267887, -0.1013976, -0.07249007, -0.04806665, -0.01862049, 0.007230707, 0.03053746, 0.05197702, 0.1047163, 0.1503412, 0.2283922, 0.3191978, 0.3969333, 0.5285549, 0.8105167, 1.030395");
                }
                rise_transition ("katrace_delay") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.8630572, 1.075371, 1.287686, 1.5");
                    index_2 ("0.0005, 0.00139628, 0.002647745, 0.00389921, 0.005646608, 0.007394005, 0.009141402, 0.0108888, 0.0157685, 0.0206482, 0.0304076, 0.04403452, 0.05766145, 0.0849153, 0.1610232, 0.237131");
                    values ("0.01384298, 0.02229544, 0.03409362, 0.04588709, 0.06235134, 0.07881935, 0.09527301, 0.1117397, 0.1577108, 0.2036656, 0.2956168, 0.423982, 0.5523509, 0.8090897, 1.526042, 2.243043", \
                            "0.01453072, 0.02229714, 0.03409401, 0.04588499, 0.06235179, 0.07880951, 0.09528223, 0.1117344, 0.1577091, 0.2036821, 0.2956234, 0.4239824, 0.5523239, 0.8091089, 1.526065, 2.243036", \
                            "0.02124505, 0.02693397, 0.03648663, 0.0469825, 0.06250427, 0.07881966, 0.09526611, 0.111742, 0.1577092, 0.2036794, 0.2956148, 0.423952, 0.5523269, 0.8090807, 1.525903, 2.242812", \
                            "0.02706418, 0.03459207, 0.04293486, 0.0519991, 0.06591215, 0.0807131, 0.09611971, 0.1119671, 0.1577112, 0.2036769, 0.2956241, 0.42398, 0.5523536, 0.8090224, 1.526023, 2.243014", \
                            "0.03224619, 0.04081753, 0.05066681, 0.05892726, 0.07144221, 0.08507073, 0.09945941, 0.1143954, 0.1581044, 0.2036787, 0.2956196, 0.4239799, 0.5523578, 0.8091024, 1.526071, 2.242957", \
                            "0.04217779, 0.05314912, 0.06532168, 0.07559868, 0.0883515, 0.09986701, 0.1122997, 0.1254177, 0.1648631, 0.2069612, 0.2957178, 0.4239784, 0.552313, 0.809087, 1.526038, 2.242973", \
                            "0.05046214, 0.0634435, 0.0778269, 0.08979567, 0.1042496, 0.1172238, 0.1290215, 0.1407887, 0.1766361, 0.2157192, 0.299599, 0.4241077, 0.5523592, 0.8090766, 1.525874, 2.242851", \
                            "0.05898339, 0.0737462, 0.09038773, 0.1042107, 0.1207126, 0.1352411, 0.1484763, 0.1609057, 0.1939351, 0.2299958, 0.3087652, 0.4276658, 0.5526526, 0.8090484, 1.525915, 2.24296", \
                            "0.06692709, 0.08301846, 0.1015558, 0.1170496, 0.1355239, 0.1515899, 0.1661717, 0.1796021, 0.2136026, 0.2470892, 0.3214762, 0.4352606, 0.5560386, 0.8090657, 1.525999, 2.242917", \
                            "0.0820377, 0.09988725, 0.1212867, 0.1395703, 0.1615385, 0.1806104, 0.1977232, 0.2133895, 0.2521568, 0.2866234, 0.3536703, 0.4584587, 0.5716597, 0.8128314, 1.526007, 2.243003", \
                            "0.09882011, 0.1179239, 0.1415169, 0.1622763, 0.1875438, 0.2096544, 0.229463, 0.2475079, 0.2917692, 0.3302929, 0.3980213, 0.4942266, 0.5997201, 0.8280651, 1.526085, 2.242976", \
                            "0.1153026, 0.1352014, 0.1603616, 0.1828799, 0.2108054, 0.2354642, 0.2577061, 0.2780145, 0.3274613, 0.3700645, 0.4437965, 0.5362162, 0.6349331, 0.8520585, 1.527744, 2.242893", \
                            "0.1316351, 0.1520739, 0.1783552, 0.2022061, 0.2322703, 0.2591285, 0.2834367, 0.3057122, 0.3600741, 0.4065411, 0.4863222, 0.5820044, 0.6754576, 0.8822439, 1.536341, 2.24282", \
                            "0.1479262, 0.1687001, 0.1958232, 0.2207769, 0.2524755, 0.2811492, 0.3072684, 0.3313401, 0.39018, 0.4406013, 0.5263624, 0.6278593, 0.7194213, 0.9168219, 1.550945, 2.244058");
                }
                fall_transition ("katrace_delay") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.8630572, 1.075371, 1.287686, 1.5");
                    index_2 ("0.0005, 0.00139628, 0.002647745, 0.00389921, 0.005646608, 0.007394005, 0.009141402, 0.0108888, 0.0157685, 0.0206482, 0.0304076, 0.04403452, 0.05766145, 0.0849153, 0.1610232, 0.237131");
                    values ("0.004761255, 0.007149819, 0.01081607, 0.01455218, 0.01976931, 0.02498711, 0.03020552, 0.0354259, 0.04999968, 0.06457272, 0.09371562, 0.1344172, 0.1751231, 0.2564865, 0.4837912, 0.711101", \
                            "0.007460467, 0.009756705, 0.01248643, 0.0155859, 0.02024325, 0.02514419, 0.03020888, 0.03542702, 0.0499988, 0.06457186, 0.09371391, 0.134423, 0.1751163, 0.2564904, 0.483817, 0.7110588", \
                            "0.01232346, 0.01564348, 0.01937383, 0.02254228, 0.02636054, 0.03011482, 0.03418663, 0.03849015, 0.05134572, 0.06498711, 0.09371961, 0.1344121, 0.1751122, 0.2565134, 0.4837972, 0.7110367", \
                            "0.01687151, 0.02115163, 0.02587229, 0.02983751, 0.03463318, 0.03887308, 0.04272857, 0.04629484, 0.05718073, 0.06924768, 0.0953608, 0.1345141, 0.1751024, 0.2565089, 0.483818, 0.7111141", \
                            "0.02081572, 0.02590114, 0.03149121, 0.03614507, 0.04174404, 0.04665507, 0.05111699, 0.05523702, 0.0655065, 0.07616136, 0.1000079, 0.136614, 0.1754713, 0.2565171, 0.4838146, 0.7110989", \
                            "0.0288576, 0.03533503, 0.04253001, 0.04853145, 0.05569281, 0.06195237, 0.06761336, 0.07276384, 0.08556986, 0.09673104, 0.1169447, 0.1485645, 0.1833749, 0.2584379, 0.4837683, 0.7111269", \
                            "0.03618568, 0.04368647, 0.05211616, 0.05917911, 0.06765704, 0.07506298, 0.08170785, 0.08779689, 0.1027605, 0.1157627, 0.1381126, 0.1662993, 0.1975775, 0.2667774, 0.4838303, 0.7111448", \
                            "0.0441819, 0.05263436, 0.06217779, 0.07025549, 0.0799827, 0.08850494, 0.09616758, 0.1031828, 0.1203693, 0.1352101, 0.160697, 0.1907113, 0.2186931, 0.2820425, 0.487134, 0.7110894", \
                            "0.05185983, 0.06109457, 0.07160482, 0.08049533, 0.09128827, 0.1007883, 0.1093208, 0.1171294, 0.1363537, 0.152901, 0.1811479, 0.2143467, 0.2430788, 0.3013535, 0.4955287, 0.7120616", \
                            "0.06662352, 0.07718852, 0.08925265, 0.09950091, 0.1120345, 0.1230888, 0.1331224, 0.1423738, 0.1650225, 0.1845308, 0.2178325, 0.2566774, 0.290154, 0.3478702, 0.5226698, 0.7246219", \
                            "0.08308959, 0.09480268, 0.1083133, 0.1199102, 0.1340504, 0.1465869, 0.1580077, 0.168537, 0.1945313, 0.2169776, 0.2553239, 0.2999514, 0.3381357, 0.4036878, 0.5655906, 0.7529527", \
                            "0.09920159, 0.1118067, 0.1265655, 0.1392873, 0.154738, 0.1685625, 0.181103, 0.192749, 0.2215633, 0.2466163, 0.2892935, 0.3390599, 0.3817172, 0.4544458, 0.6167387, 0.7907919", \
                            "0.1151309, 0.1284383, 0.1442434, 0.1579001, 0.1745993, 0.1894857, 0.2030713, 0.2155534, 0.2469112, 0.2741583, 0.3208808, 0.3753532, 0.4219564, 0.5013134, 0.6740323, 0.8360369", \
                            "0.130946, 0.1447664, 0.1614602, 0.1759474, 0.1937434, 0.2096357, 0.2241008, 0.2374798, 0.2710152, 0.3002901, 0.350604, 0.4093455, 0.4596663, 0.545169, 0.7304958, 0.8867892");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__inv_4") {
        area : 6.256;
        cell_leakage_power : 0.01891498;
        leakage_power () {
            when : "!A";
            value : 3.955404e-05;
        }
        leakage_power () {
            when : "A";
            value : 0.0377904;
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
            capacitance : 0.008384974;
            rise_capacitance : 0.008384974;
            fall_capacitance : 0.008383949;
            max_transition : 1.5;
        }
        pin ("Y") {
            direction : output;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            function : "(!A)";
            max_capacitance : 0.734263;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("katrace_delay") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.8630572, 1.075371, 1.287686, 1.5");
                    index_2 ("0.0005, 0.00168571, 0.003684485, 0.00568326, 0.00905262, 0.01242198, 0.01579134, 0.0191607, 0.02484046, 0.03052023, 0.04187975, 0.05323928, 0.0645988, 0.1028966, 0.1411944, 0.21779, 0.3469082, 0.4760265, 0.734263");
                    values ("0.01527368, 0.01749866, 0.0211759, 0.02478358, 0.03074982, 0.03661723, 0.04241614, 0.04816813, 0.05778661, 0.06733713, 0.08634563, 0.1052483, 0.1241315, 0.1875971, 0.2508682, 0.3775247, 0.5908405, 0.8041326, 1.230929", \
                            "0.02054075, 0.02259884, 0.02607236, 0.02954413, 0.03536353, 0.0411602, 0.04693072, 0.0526635, 0.06230876, 0.07188706, 0.09095542, 0.1099437, 0.1288636, 0.1924659, 0.2559764, 0.3827084, 0.5961352, 0.809426, 1.23617", \
                            "0.02963919, 0.03282011, 0.03749478, 0.04160835, 0.04753892, 0.05316263, 0.0587993, 0.0644474, 0.07396981, 0.08346409, 0.1024926, 0.1214843, 0.1404329, 0.2041007, 0.2675836, 0.3945363, 0.6079215, 0.82128, 1.248296", \
                            "0.03756341, 0.04160024, 0.04751538, 0.05268615, 0.06032426, 0.06706365, 0.0731939, 0.07874418, 0.08812988, 0.09755282, 0.116446, 0.1353436, 0.1541928, 0.2178332, 0.2813704, 0.4082215, 0.621899, 0.8351967, 1.26229", \
                            "0.04433754, 0.04905564, 0.0559904, 0.06205162, 0.07098764, 0.07883627, 0.08594518, 0.09249805, 0.1026237, 0.1119605, 0.1306865, 0.1495069, 0.1683327, 0.2318345, 0.2952675, 0.4222066, 0.6358896, 0.8493726, 1.276017", \
                            "0.05800901, 0.06384411, 0.07253768, 0.08020659, 0.09155987, 0.1015403, 0.110554, 0.1188443, 0.1315763, 0.1431632, 0.163946, 0.1827287, 0.2013818, 0.2645749, 0.3278689, 0.4546338, 0.668263, 0.8816547, 1.308674", \
                            "0.07043225, 0.07704168, 0.08698097, 0.09583856, 0.1090545, 0.1207456, 0.1312966, 0.1410341, 0.1559427, 0.1695083, 0.1936995, 0.2152186, 0.2349014, 0.2977246, 0.3607817, 0.4873093, 0.7006225, 0.9141655, 1.340953", \
                            "0.08399511, 0.09128781, 0.102323, 0.1122278, 0.1271424, 0.1404116, 0.1524612, 0.1635548, 0.1806471, 0.196157, 0.2238459, 0.2483714, 0.2706895, 0.3362764, 0.3991155, 0.5251483, 0.7384774, 0.9515244, 1.378616", \
                            "0.0970637, 0.1049156, 0.1168278, 0.1275905, 0.143845, 0.158418, 0.1717208, 0.1840103, 0.2029598, 0.220182, 0.2509669, 0.2781875, 0.3029175, 0.3746588, 0.4376266, 0.5634852, 0.7764305, 0.9894432, 1.41591", \
                            "0.1222891, 0.1310228, 0.1443622, 0.1564504, 0.1748588, 0.1914772, 0.2067515, 0.2209745, 0.2430128, 0.2631305, 0.2991704, 0.3311227, 0.3600886, 0.4438102, 0.5143402, 0.640299, 0.8526445, 1.065535, 1.491773", \
                            "0.1504413, 0.1599794, 0.1746198, 0.1879065, 0.2082394, 0.2266927, 0.243715, 0.2596411, 0.2844492, 0.3072499, 0.3483, 0.3848311, 0.4180395, 0.5138687, 0.594114, 0.7296158, 0.9411055, 1.153466, 1.579199", \
                            "0.1780317, 0.1882074, 0.2038661, 0.2181769, 0.2400798, 0.2600076, 0.278492, 0.2957949, 0.3228488, 0.3478496, 0.3930498, 0.4334725, 0.4703303, 0.5767441, 0.6658934, 0.8155861, 1.029829, 1.241757, 1.666585", \
                            "0.2052572, 0.2159466, 0.2324678, 0.2476212, 0.270891, 0.2920969, 0.3117906, 0.3302427, 0.3592496, 0.3861092, 0.4348887, 0.4786822, 0.5186579, 0.6347059, 0.7318077, 0.8945905, 1.119191, 1.330334, 1.754974", \
                            "0.2322526, 0.2433414, 0.2606067, 0.2764911, 0.3009817, 0.3232787, 0.3440504, 0.3635429, 0.3941809, 0.4226379, 0.4745055, 0.5212838, 0.5641254, 0.6886568, 0.7932118, 0.9682502, 1.207981, 1.419653, 1.843428");
                }
                cell_fall ("katrace_delay") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.8630572, 1.075371, 1.287686, 1.5");
                    index_2 ("0.0005, 0.00168571, 0.003684485, 0.00568326, 0.00905262, 0.01242198, 0.01579134, 0.0191607, 0.02484046, 0.03052023, 0.04187975, 0.05323928, 0.0645988, 0.1028966, 0.1411944, 0.21779, 0.3469082, 0.4760265, 0.734263");
                    values ("0.007977469, 0.008797248, 0.01005446, 0.01127783, 0.01329247, 0.01527217, 0.01723225, 0.01918, 0.02244847, 0.02570311, 0.0321938, 0.03867135, 0.04514263, 0.06693575, 0.0887185, 0.1322712, 0.2056753, 0.2790756, 0.425849", \
                            "0.009763205, 0.01110891, 0.01307505, 0.0147809, 0.01727719, 0.01944642, 0.02140587, 0.02335628, 0.02663056, 0.02989272, 0.03639584, 0.0428799, 0.04935738, 0.07116707, 0.09295451, 0.1365122, 0.2099218, 0.2833242, 0.430102", \
                            "0.01066717, 0.01274287, 0.01577847, 0.01841526, 0.02228089, 0.0256543, 0.02867631, 0.03144504, 0.03567958, 0.03950627, 0.04630355, 0.05276226, 0.05922158, 0.08100197, 0.1027819, 0.1463305, 0.2197196, 0.2931168, 0.4399289", \
                            "0.009847518, 0.01251993, 0.01643627, 0.01985789, 0.02487228, 0.02924298, 0.03317132, 0.03676622, 0.04225209, 0.04720386, 0.05599368, 0.06373891, 0.07074254, 0.09248849, 0.1142133, 0.1577137, 0.2310797, 0.3044548, 0.4512536", \
                            "0.008173284, 0.01132223, 0.01594278, 0.01998338, 0.02591996, 0.03111269, 0.03576768, 0.04003339, 0.04656172, 0.0524294, 0.06286479, 0.07203908, 0.0803299, 0.1041222, 0.1257642, 0.1691752, 0.2424901, 0.3158482, 0.4626024", \
                            "0.002713688, 0.006739491, 0.0126482, 0.01782321, 0.02544248, 0.03212334, 0.03814391, 0.04366252, 0.05207792, 0.05969087, 0.07319098, 0.08505731, 0.09577488, 0.1264368, 0.1519152, 0.1958741, 0.2689523, 0.3422027, 0.4888459", \
                            "-0.003983877, 0.000759777, 0.007715778, 0.01379709, 0.02276484, 0.03064288, 0.03773387, 0.04424372, 0.05422959, 0.06323815, 0.07922957, 0.09330406, 0.1059979, 0.1423523, 0.1724838, 0.2225365, 0.2956475, 0.3687401, 0.5152282", \
                            "-0.01257238, -0.00712122, 0.0008651902, 0.007842555, 0.01813534, 0.02717502, 0.03532433, 0.04279903, 0.05427823, 0.06468109, 0.08313002, 0.09937493, 0.1140695, 0.1560089, 0.1907979, 0.2484735, 0.3266859, 0.3995142, 0.5457537", \
                            "-0.02176348, -0.01570351, -0.006808425, 0.000959466, 0.01241626, 0.02246381, 0.03155068, 0.0398727, 0.05265616, 0.06425824, 0.08485969, 0.1030264, 0.1194149, 0.1663511, 0.2052421, 0.2697331, 0.3567284, 0.4305187, 0.5764234", \
                            "-0.04127032, -0.0341882, -0.02374977, -0.01461661, -0.00115274, 0.01066454, 0.02132746, 0.03114062, 0.04618384, 0.05980349, 0.0841021, 0.1055531, 0.1249739, 0.1805083, 0.2265796, 0.3029881, 0.4057908, 0.4908355, 0.6381813", \
                            "-0.06490001, -0.05686352, -0.04496829, -0.03452345, -0.01908319, -0.005539736, 0.006689954, 0.01793416, 0.03518505, 0.05083394, 0.07871624, 0.1033919, 0.1257105, 0.1897536, 0.2429244, 0.3310355, 0.4497498, 0.5476675, 0.7099581", \
                            "-0.08928087, -0.0804545, -0.06733186, -0.05576169, -0.03862595, -0.02354538, -0.00995503, 0.002547872, 0.02174207, 0.03917756, 0.0701868, 0.09764758, 0.122534, 0.1940497, 0.2534234, 0.3520255, 0.4846388, 0.594056, 0.7751861", \
                            "-0.1141542, -0.1046572, -0.09047824, -0.07792149, -0.05927934, -0.04287031, -0.02803959, -0.01437235, 0.006551676, 0.02555778, 0.05942595, 0.08938089, 0.1165433, 0.1947046, 0.259739, 0.3676844, 0.5131795, 0.6329691, 0.8312352", \
                            "-0.1393642, -0.129301, -0.1141923, -0.100763, -0.08078935, -0.06315451, -0.047181, -0.03250426, -0.009954753, 0.0105405, 0.04698455, 0.0792353, 0.1084946, 0.1927178, 0.2629373, 0.3794851, 0.5365164, 0.6661128, 0.880277");
                }
                rise_transition ("katrace_delay") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.8630572, 1.075371, 1.287686, 1.5");
                    index_2 ("0.0005, 0.00168571, 0.003684485, 0.00568326, 0.00905262, 0.01242198, 0.01579134, 0.0191607, 0.02484046, 0.03052023, 0.04187975, 0.05323928, 0.0645988, 0.1028966, 0.1411944, 0.21779, 0.3469082, 0.4760265, 0.734263");
                    values ("0.01030794, 0.0131039, 0.01781615, 0.02252837, 0.03046589, 0.03840623, 0.04634426, 0.05428438, 0.06766434, 0.08103845, 0.1077891, 0.1345448, 0.1612998, 0.2515038, 0.341685, 0.5220775, 0.8261605, 1.130227, 1.738357", \
                            "0.01163581, 0.01389996, 0.0180346, 0.02252844, 0.03046975, 0.03840614, 0.04634112, 0.05428322, 0.06766275, 0.08103451, 0.1077809, 0.1345394, 0.1612995, 0.2514945, 0.3416898, 0.5220768, 0.8261145, 1.130208, 1.738379", \
                            "0.01807299, 0.02060436, 0.02373766, 0.02710172, 0.03342603, 0.04024299, 0.04740397, 0.05479814, 0.0676689, 0.08103719, 0.107792, 0.1345369, 0.1612913, 0.2514932, 0.3416851, 0.5220766, 0.8261547, 1.130236, 1.738342", \
                            "0.02331511, 0.02632121, 0.03077245, 0.03478275, 0.04037537, 0.04614677, 0.0523725, 0.05894947, 0.07059151, 0.08275742, 0.1081386, 0.1345554, 0.1613003, 0.251493, 0.3416861, 0.5220716, 0.8261654, 1.130224, 1.738307", \
                            "0.02786983, 0.03137542, 0.03651284, 0.04103062, 0.04781258, 0.05377866, 0.05925126, 0.06514202, 0.07572942, 0.08698286, 0.1107762, 0.1357791, 0.1616036, 0.2514935, 0.3416847, 0.5220832, 0.8261779, 1.130263, 1.738374", \
                            "0.03654403, 0.04106231, 0.04768422, 0.05342719, 0.06184069, 0.06923937, 0.07598699, 0.08228221, 0.09194439, 0.1014858, 0.1221977, 0.1445796, 0.1680923, 0.2525407, 0.3417069, 0.5220548, 0.8261151, 1.130229, 1.738304", \
                            "0.04392945, 0.04915524, 0.05693859, 0.06376376, 0.07373217, 0.08242458, 0.09024068, 0.09741071, 0.1085845, 0.1189043, 0.1379049, 0.1581214, 0.1796101, 0.2586038, 0.3435463, 0.5220891, 0.8261458, 1.13023, 1.738424", \
                            "0.05176667, 0.05752408, 0.06628955, 0.07410928, 0.08563913, 0.09567615, 0.1046986, 0.1129143, 0.1255715, 0.1370976, 0.1579973, 0.1769841, 0.1966161, 0.2700254, 0.3505461, 0.5227906, 0.8261531, 1.130212, 1.738334", \
                            "0.05925836, 0.06537043, 0.07484807, 0.08342096, 0.09623472, 0.1075106, 0.1175881, 0.1268375, 0.1409109, 0.1536742, 0.1764951, 0.1970888, 0.2160597, 0.2848324, 0.3612506, 0.5270568, 0.826115, 1.130241, 1.738398", \
                            "0.07379109, 0.08034632, 0.09072488, 0.1003503, 0.1150807, 0.1282853, 0.1402387, 0.151229, 0.1679441, 0.1830347, 0.2097096, 0.2333875, 0.254962, 0.3206097, 0.3900477, 0.5443795, 0.8293448, 1.130154, 1.73842", \
                            "0.09022103, 0.09704574, 0.1080276, 0.1184194, 0.134603, 0.1494057, 0.1630037, 0.175622, 0.1949696, 0.2124764, 0.2433577, 0.2703779, 0.2949307, 0.3666981, 0.4313196, 0.5741479, 0.8439977, 1.133442, 1.738436", \
                            "0.1065293, 0.1134697, 0.1248506, 0.1357124, 0.1529278, 0.1688691, 0.1837089, 0.1975856, 0.2190589, 0.2386265, 0.2732922, 0.3036029, 0.3309587, 0.4097325, 0.4773965, 0.6109088, 0.867172, 1.145915, 1.738397", \
                            "0.1227954, 0.1297882, 0.1414081, 0.1526126, 0.1705512, 0.1873487, 0.2030936, 0.2179699, 0.2412493, 0.2625455, 0.3005263, 0.3338551, 0.3639467, 0.4497721, 0.5221894, 0.652729, 0.8966997, 1.165367, 1.742228", \
                            "0.1390944, 0.1460454, 0.1578035, 0.1692534, 0.1877103, 0.2051959, 0.2216711, 0.2373203, 0.2620314, 0.2848411, 0.3257693, 0.3618893, 0.39439, 0.4871475, 0.5644954, 0.6977473, 0.9308512, 1.190149, 1.751952");
                }
                fall_transition ("katrace_delay") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.8630572, 1.075371, 1.287686, 1.5");
                    index_2 ("0.0005, 0.00168571, 0.003684485, 0.00568326, 0.00905262, 0.01242198, 0.01579134, 0.0191607, 0.02484046, 0.03052023, 0.04187975, 0.05323928, 0.0645988, 0.1028966, 0.1411944, 0.21779, 0.3469082, 0.4760265, 0.734263");
                    values ("0.003865332, 0.004564939, 0.005851435, 0.007219376, 0.009668673, 0.01218241, 0.01469736, 0.01721195, 0.02145387, 0.02569389, 0.03417433, 0.04265653, 0.0511381, 0.07973067, 0.1083292, 0.1655248, 0.2619097, 0.3583297, 0.5510927", \
                            "0.006309193, 0.007232932, 0.008602251, 0.009805651, 0.0115949, 0.01358687, 0.01570932, 0.01792134, 0.02180294, 0.02581687, 0.0341755, 0.04265701, 0.05113573, 0.07973356, 0.1083276, 0.1655177, 0.2619243, 0.3583315, 0.5511148", \
                            "0.01061863, 0.01198666, 0.01397994, 0.01572231, 0.01830261, 0.02058439, 0.02265269, 0.02457729, 0.0275256, 0.03065068, 0.03744623, 0.04474298, 0.05237344, 0.07976391, 0.1083268, 0.1655129, 0.2618988, 0.3583, 0.5511279", \
                            "0.01464152, 0.01643401, 0.01901588, 0.0212548, 0.02451939, 0.02739014, 0.02998489, 0.03237466, 0.03605717, 0.03940527, 0.04544016, 0.05152599, 0.05808892, 0.08256346, 0.1091123, 0.165519, 0.2618965, 0.3583074, 0.5511377", \
                            "0.01817717, 0.02029803, 0.02336964, 0.02602148, 0.02989993, 0.03327995, 0.03631404, 0.03910872, 0.04339448, 0.04729129, 0.05428208, 0.06051161, 0.06629435, 0.08824057, 0.1128055, 0.1661562, 0.2619261, 0.3583422, 0.5511428", \
                            "0.02554355, 0.02819992, 0.03209388, 0.03549739, 0.04047558, 0.04483899, 0.04875089, 0.05232972, 0.0577999, 0.06275892, 0.07157481, 0.07940034, 0.08650911, 0.1071755, 0.1278364, 0.1749574, 0.2636108, 0.3583432, 0.5511484", \
                            "0.03237932, 0.03543175, 0.03993126, 0.0438769, 0.0496964, 0.05483377, 0.05944267, 0.06368126, 0.07014122, 0.07600709, 0.08637049, 0.09554458, 0.1038502, 0.1278452, 0.1480927, 0.1899374, 0.2717235, 0.3610864, 0.5511566", \
                            "0.03991326, 0.04333779, 0.0483904, 0.05283853, 0.05943638, 0.06526248, 0.07055114, 0.07539428, 0.08283347, 0.08957489, 0.101542, 0.112083, 0.1216, 0.1490424, 0.172027, 0.2118344, 0.2866028, 0.3703639, 0.5522855", \
                            "0.04721967, 0.050941, 0.05645985, 0.06132443, 0.06856739, 0.07500824, 0.08081389, 0.08620667, 0.09445705, 0.101993, 0.1153024, 0.1270777, 0.1377312, 0.1682401, 0.1937485, 0.2366009, 0.3055256, 0.3842218, 0.5580508", \
                            "0.06140404, 0.06558195, 0.07185651, 0.07745795, 0.08577918, 0.09314857, 0.09990225, 0.1060967, 0.1157235, 0.1245281, 0.1402105, 0.1540803, 0.166634, 0.2025839, 0.2326008, 0.2826303, 0.3514389, 0.4211617, 0.5804578", \
                            "0.07742233, 0.08194332, 0.08887588, 0.09509989, 0.1044072, 0.1127416, 0.1203048, 0.127372, 0.13825, 0.1481883, 0.166076, 0.1819666, 0.1963967, 0.2378609, 0.2722696, 0.3296232, 0.4076034, 0.4740302, 0.6187347", \
                            "0.09325542, 0.097992, 0.1054055, 0.1121197, 0.1223181, 0.1314351, 0.139733, 0.1474448, 0.1593491, 0.1703179, 0.1900423, 0.2075667, 0.2236279, 0.2698445, 0.3082769, 0.3721283, 0.4588658, 0.5313467, 0.665621", \
                            "0.1090485, 0.1138879, 0.121611, 0.1287376, 0.1396537, 0.1494307, 0.1584011, 0.1667253, 0.1795588, 0.1914064, 0.2126845, 0.2317702, 0.2491637, 0.2995535, 0.3415954, 0.4114276, 0.5059812, 0.5848693, 0.7193439", \
                            "0.1248482, 0.1296811, 0.1376357, 0.1451199, 0.1565872, 0.1669717, 0.1765282, 0.1853702, 0.1990874, 0.2116795, 0.2343349, 0.2547891, 0.2734331, 0.3275871, 0.3729549, 0.4483601, 0.5503344, 0.6350464, 0.7770804");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__inv_8") {
        area : 11.2608;
        cell_leakage_power : 0.03782986;
        leakage_power () {
            when : "!A";
            value : 7.868524e-05;
        }
        leakage_power () {
            when : "A";
            value : 0.07558103;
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
            capacitance : 0.01677041;
            rise_capacitance : 0.01677041;
            fall_capacitance : 0.01676754;
            max_transition : 1.5;
        }
        pin ("Y") {
            direction : output;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            function : "(!A)";
            max_capacitance : 1.35133;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("katrace_delay") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.8630572, 1.075371, 1.287686, 1.5");
                    index_2 ("0.0005, 0.0018661, 0.00696467, 0.01172188, 0.01647909, 0.0259935, 0.03487095, 0.0437484, 0.0615033, 0.0792582, 0.0970131, 0.1301456, 0.1632781, 0.229543, 0.362073, 0.6093873, 0.8567015, 1.35133");
                    values ("0.01480089, 0.01609284, 0.02080602, 0.02509923, 0.029313, 0.03761306, 0.04522569, 0.05277536, 0.06773159, 0.08257411, 0.09739077, 0.1249282, 0.1523474, 0.2072716, 0.3168229, 0.5210997, 0.7252489, 1.134125", \
                            "0.02010832, 0.02129135, 0.02572154, 0.02985103, 0.03396551, 0.04215031, 0.04972453, 0.05727734, 0.07228633, 0.08719148, 0.1020479, 0.1296976, 0.1572297, 0.2121524, 0.3217899, 0.5263697, 0.7304976, 1.139268", \
                            "0.02891474, 0.03084695, 0.03705174, 0.04195427, 0.04618891, 0.05412617, 0.06154137, 0.06899265, 0.08387539, 0.09873842, 0.1135745, 0.1412184, 0.1687974, 0.2238364, 0.3337154, 0.5383113, 0.742732, 1.15132", \
                            "0.03664555, 0.03909654, 0.04695655, 0.0531183, 0.05857814, 0.06814671, 0.07590305, 0.08324215, 0.09792649, 0.1126952, 0.1274701, 0.1549857, 0.1825124, 0.2375142, 0.3474488, 0.5519708, 0.7566294, 1.165409", \
                            "0.04326562, 0.04612861, 0.05533422, 0.06256013, 0.06894677, 0.08009706, 0.08920204, 0.09746516, 0.1123386, 0.1269822, 0.1416468, 0.1690882, 0.1965929, 0.2515294, 0.3613761, 0.5660498, 0.7706237, 1.17923", \
                            "0.05669148, 0.06021332, 0.07171291, 0.08085553, 0.08896862, 0.1031465, 0.1146748, 0.1250882, 0.143616, 0.1600356, 0.1749728, 0.2021931, 0.2294808, 0.2841303, 0.3937201, 0.5982311, 0.8026652, 1.211318", \
                            "0.06894994, 0.07292268, 0.08603498, 0.09658366, 0.1060391, 0.1226206, 0.136132, 0.1483448, 0.1700251, 0.1891547, 0.2065249, 0.2356861, 0.2627962, 0.3172811, 0.4265972, 0.6309915, 0.8352763, 1.243952", \
                            "0.08236385, 0.08673653, 0.1012649, 0.113074, 0.123712, 0.1425305, 0.1579887, 0.1719585, 0.1967586, 0.2186596, 0.238454, 0.2715805, 0.3012216, 0.3556899, 0.464672, 0.6687767, 0.8730217, 1.281832", \
                            "0.09530986, 0.1000148, 0.1156899, 0.1284948, 0.1400992, 0.1607681, 0.1778257, 0.1933099, 0.2208624, 0.2451654, 0.2671809, 0.303897, 0.3366377, 0.3944227, 0.5029367, 0.7065169, 0.9107239, 1.319476", \
                            "0.1203323, 0.1255675, 0.1430773, 0.1574793, 0.1706181, 0.1941691, 0.2138223, 0.2317834, 0.2639067, 0.2923977, 0.3182034, 0.3612946, 0.3995455, 0.4667517, 0.580194, 0.783047, 0.9869036, 1.394726", \
                            "0.1483393, 0.1540298, 0.1731937, 0.1890406, 0.2035341, 0.2296951, 0.2516035, 0.2717763, 0.3081746, 0.3406053, 0.3700837, 0.4193535, 0.46318, 0.5399897, 0.6677908, 0.8718307, 1.074975, 1.48259", \
                            "0.175795, 0.1818474, 0.2023595, 0.2193817, 0.2350083, 0.2632706, 0.2870593, 0.3089997, 0.3488395, 0.3845575, 0.4171331, 0.471798, 0.5204947, 0.6058381, 0.7473756, 0.9609437, 1.163356, 1.570118", \
                            "0.2029068, 0.2092465, 0.2308659, 0.2489117, 0.2655058, 0.2955583, 0.3209364, 0.3444013, 0.3871258, 0.425629, 0.4609545, 0.5202606, 0.5733042, 0.6663266, 0.8205056, 1.050062, 1.252302, 1.658627", \
                            "0.2298197, 0.2363879, 0.2589338, 0.277848, 0.2952681, 0.3269215, 0.3536811, 0.3784829, 0.4237427, 0.464695, 0.502343, 0.5658629, 0.6227691, 0.7227811, 0.8887307, 1.134873, 1.341487, 1.747096");
                }
                cell_fall ("katrace_delay") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.8630572, 1.075371, 1.287686, 1.5");
                    index_2 ("0.0005, 0.0018661, 0.00696467, 0.01172188, 0.01647909, 0.0259935, 0.03487095, 0.0437484, 0.0615033, 0.0792582, 0.0970131, 0.1301456, 0.1632781, 0.229543, 0.362073, 0.6093873, 0.8567015, 1.35133");
                    values ("0.007778965, 0.008307997, 0.009929515, 0.01138528, 0.01281014, 0.01560753, 0.01818442, 0.02074324, 0.02583471, 0.03090984, 0.03597479, 0.04541164, 0.05484383, 0.07369341, 0.1113694, 0.1816776, 0.2519683, 0.3925366", \
                            "0.009455572, 0.01027433, 0.01289007, 0.01492365, 0.01670949, 0.01978141, 0.02235774, 0.02492238, 0.03002514, 0.03510867, 0.04018005, 0.04962823, 0.05906645, 0.07792154, 0.1156097, 0.1859187, 0.2562208, 0.3968055", \
                            "0.01019463, 0.01145506, 0.01548856, 0.0186395, 0.02140231, 0.02618766, 0.03005577, 0.03352948, 0.03965524, 0.04502545, 0.05006948, 0.05949037, 0.06891155, 0.08775669, 0.1254354, 0.1957293, 0.2660295, 0.40662", \
                            "0.009238298, 0.01085985, 0.01607035, 0.02014069, 0.02372438, 0.02993572, 0.03496146, 0.03945459, 0.0473953, 0.05435231, 0.06061439, 0.07102181, 0.08044953, 0.09922344, 0.1368383, 0.2070914, 0.277365, 0.4179291", \
                            "0.007457108, 0.00936798, 0.01550747, 0.02032587, 0.02456706, 0.03194006, 0.0378916, 0.04323916, 0.052658, 0.06091767, 0.06834117, 0.08066084, 0.09156736, 0.1108213, 0.1483292, 0.2185174, 0.2887448, 0.4292931", \
                            "0.001796263, 0.004244647, 0.01208982, 0.01825925, 0.02370409, 0.03318837, 0.04088659, 0.04779752, 0.05998758, 0.07066858, 0.08029704, 0.09619775, 0.1102807, 0.1347688, 0.1751445, 0.2450332, 0.3151512, 0.4555732", \
                            "-0.005061308, -0.002179647, 0.007060173, 0.01430935, 0.02071836, 0.03189335, 0.0409715, 0.04915518, 0.06358831, 0.07626161, 0.08763067, 0.1065033, 0.123194, 0.1521948, 0.1998138, 0.271811, 0.3417305, 0.4819631", \
                            "-0.01381404, -0.01050094, 0.0001054806, 0.008429864, 0.01578797, 0.02862103, 0.03904038, 0.04843956, 0.06509345, 0.07967221, 0.09282994, 0.1146316, 0.1339004, 0.1674035, 0.2223346, 0.302809, 0.372584, 0.5125304", \
                            "-0.02314338, -0.0194656, -0.007655843, 0.001608719, 0.009800912, 0.02407565, 0.03568094, 0.04615795, 0.06470404, 0.08101125, 0.0956951, 0.1201003, 0.1416272, 0.1790957, 0.2405076, 0.3303844, 0.4036748, 0.5432605", \
                            "-0.04287629, -0.03858228, -0.02473623, -0.01386081, -0.004222963, 0.01255125, 0.02621508, 0.03852003, 0.06034461, 0.07955518, 0.09690931, 0.1257306, 0.1512849, 0.1955813, 0.268317, 0.3746493, 0.4609428, 0.6051693", \
                            "-0.06672195, -0.06186019, -0.04609365, -0.03364787, -0.02261567, -0.003371807, 0.01228656, 0.02643073, 0.05145289, 0.07352215, 0.0934242, 0.1266085, 0.1560111, 0.2071496, 0.2911761, 0.4137985, 0.5132913, 0.6760109", \
                            "-0.09127343, -0.08594884, -0.0685781, -0.05479259, -0.04254039, -0.02115321, -0.003737213, 0.01200401, 0.03983774, 0.06436489, 0.0865535, 0.1235351, 0.1563345, 0.2134434, 0.3072964, 0.4444887, 0.5556872, 0.7373139", \
                            "-0.1162869, -0.1105746, -0.09182611, -0.07687083, -0.06355062, -0.04022889, -0.02125304, -0.004101054, 0.02631543, 0.05307709, 0.077291, 0.1176275, 0.1534565, 0.2159582, 0.318742, 0.4690639, 0.5908395, 0.7897367", \
                            "-0.1416161, -0.135576, -0.1156365, -0.0996411, -0.08535925, -0.06031899, -0.0398823, -0.02142648, 0.01129811, 0.04014613, 0.06623296, 0.109663, 0.1482549, 0.2156826, 0.3266328, 0.4890216, 0.6207753, 0.8354326");
                }
                rise_transition ("katrace_delay") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.8630572, 1.075371, 1.287686, 1.5");
                    index_2 ("0.0005, 0.0018661, 0.00696467, 0.01172188, 0.01647909, 0.0259935, 0.03487095, 0.0437484, 0.0615033, 0.0792582, 0.0970131, 0.1301456, 0.1632781, 0.229543, 0.362073, 0.6093873, 0.8567015, 1.35133");
                    values ("0.009721103, 0.01132812, 0.01733837, 0.02294174, 0.02855218, 0.03976294, 0.05021913, 0.06067713, 0.08158793, 0.1024832, 0.1233918, 0.1624075, 0.2014292, 0.2794353, 0.4355183, 0.7267417, 1.017953, 1.600227", \
                            "0.01118275, 0.01243933, 0.01760483, 0.02294861, 0.02855355, 0.03976171, 0.05021881, 0.06066589, 0.08158485, 0.1024819, 0.1233986, 0.1624101, 0.2014304, 0.2794601, 0.4355171, 0.7266937, 1.017946, 1.600428", \
                            "0.01750439, 0.01902292, 0.02341556, 0.02742389, 0.03184632, 0.04144732, 0.05098575, 0.06088151, 0.0815876, 0.102494, 0.1233923, 0.1624155, 0.2014309, 0.2794671, 0.4354952, 0.7267013, 1.017975, 1.600384", \
                            "0.02263415, 0.02445068, 0.03035288, 0.03512373, 0.03908226, 0.04718227, 0.05555176, 0.06444752, 0.08325797, 0.1030295, 0.1234108, 0.1624166, 0.2014307, 0.2794569, 0.4355191, 0.7267175, 1.017947, 1.600413", \
                            "0.02706665, 0.02920176, 0.03603153, 0.04140562, 0.04623831, 0.05467439, 0.06207598, 0.07009598, 0.08744109, 0.1059532, 0.1252559, 0.1626724, 0.2014249, 0.2794689, 0.4355158, 0.7267304, 1.017958, 1.600413", \
                            "0.03551483, 0.03825934, 0.04705116, 0.05389863, 0.05991152, 0.07042434, 0.0790911, 0.08711395, 0.1018883, 0.1179751, 0.1351313, 0.1690934, 0.2048651, 0.2798332, 0.4355073, 0.726719, 1.017942, 1.60036", \
                            "0.04275956, 0.04589826, 0.05620804, 0.0643297, 0.07145179, 0.08380839, 0.09381241, 0.1028686, 0.1193134, 0.1340898, 0.1495031, 0.1805527, 0.2137739, 0.2844614, 0.4355447, 0.7267099, 1.017947, 1.600399", \
                            "0.05049359, 0.05392136, 0.06546324, 0.07476443, 0.0830172, 0.09729062, 0.1088125, 0.1191205, 0.1375377, 0.1540254, 0.1691611, 0.1974947, 0.2281396, 0.2944471, 0.4387577, 0.72676, 1.017925, 1.600355", \
                            "0.05791672, 0.0615381, 0.07392945, 0.08415192, 0.0933151, 0.1093073, 0.122193, 0.1337648, 0.1541519, 0.1721779, 0.1886888, 0.2169047, 0.2454506, 0.3078049, 0.4458329, 0.7267961, 1.017946, 1.600392", \
                            "0.07238051, 0.07621867, 0.0897106, 0.1011586, 0.1116773, 0.1304074, 0.1457224, 0.1594574, 0.1836381, 0.2046988, 0.2237996, 0.2558958, 0.2849398, 0.3414071, 0.468274, 0.7338662, 1.017987, 1.600376", \
                            "0.08876271, 0.09272852, 0.1069634, 0.1193121, 0.1308495, 0.1518154, 0.1692614, 0.1851298, 0.2131209, 0.2375734, 0.2595189, 0.295965, 0.3284414, 0.3867521, 0.5032156, 0.7528838, 1.025019, 1.600337", \
                            "0.105057, 0.1090683, 0.1237103, 0.1366711, 0.1488956, 0.1714719, 0.1905975, 0.2081213, 0.2393948, 0.2668048, 0.291436, 0.3320339, 0.368098, 0.4315612, 0.5446682, 0.7801863, 1.041056, 1.601252", \
                            "0.1213348, 0.1253369, 0.1402493, 0.1535896, 0.1663114, 0.1900743, 0.2104485, 0.2293667, 0.2633169, 0.2934332, 0.3204526, 0.3651417, 0.4044033, 0.4733039, 0.590149, 0.8133366, 1.063781, 1.607964", \
                            "0.1376423, 0.1416176, 0.1566326, 0.1702548, 0.1833836, 0.2080693, 0.229441, 0.2493992, 0.2857196, 0.318096, 0.3473325, 0.3956485, 0.438322, 0.512356, 0.6363392, 0.8511748, 1.092146, 1.620819");
                }
                fall_transition ("katrace_delay") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.8630572, 1.075371, 1.287686, 1.5");
                    index_2 ("0.0005, 0.0018661, 0.00696467, 0.01172188, 0.01647909, 0.0259935, 0.03487095, 0.0437484, 0.0615033, 0.0792582, 0.0970131, 0.1301456, 0.1632781, 0.229543, 0.362073, 0.6093873, 0.8567015, 1.35133");
                    values ("0.003726484, 0.004112335, 0.005717087, 0.007341943, 0.009063223, 0.01261293, 0.01592585, 0.01923795, 0.02586679, 0.03249248, 0.03912185, 0.05149169, 0.0638611, 0.08859619, 0.1380636, 0.2304047, 0.3227286, 0.507352", \
                            "0.006099487, 0.006658829, 0.008472094, 0.009892419, 0.01114285, 0.01394209, 0.01677966, 0.01975489, 0.02598741, 0.03249233, 0.03912271, 0.05148766, 0.06386109, 0.08860003, 0.138074, 0.2304108, 0.3227153, 0.5073885", \
                            "0.01030439, 0.01113925, 0.01379188, 0.01587045, 0.01771338, 0.02095127, 0.02360782, 0.025997, 0.0307802, 0.03605497, 0.04165805, 0.05271324, 0.06431478, 0.08860177, 0.1380751, 0.2303964, 0.3227323, 0.5073918", \
                            "0.01423001, 0.01532585, 0.01877729, 0.02144177, 0.02378268, 0.02785349, 0.03117528, 0.03417398, 0.03954076, 0.0442903, 0.04891263, 0.05836916, 0.06863111, 0.09063535, 0.1381124, 0.2303789, 0.3227258, 0.5073655", \
                            "0.01769163, 0.01898613, 0.02307898, 0.02624444, 0.02901902, 0.0338138, 0.03770752, 0.04120593, 0.04744187, 0.05296798, 0.05797993, 0.06654452, 0.07561788, 0.0956454, 0.1400294, 0.2304087, 0.3226982, 0.5073885", \
                            "0.02494047, 0.02654737, 0.0317274, 0.03578159, 0.03935287, 0.04553874, 0.0505255, 0.0550303, 0.06295554, 0.06992173, 0.07623349, 0.08678647, 0.09619281, 0.1132815, 0.1516037, 0.2336819, 0.3229263, 0.5073904", \
                            "0.03168676, 0.03354167, 0.03949779, 0.04419677, 0.0483756, 0.05564875, 0.06155053, 0.06685893, 0.07623525, 0.08444253, 0.09185371, 0.1041817, 0.1151611, 0.1344451, 0.1689666, 0.2439034, 0.327329, 0.5074062", \
                            "0.03913783, 0.04120788, 0.04790254, 0.05321351, 0.05792267, 0.06619988, 0.07296392, 0.07905653, 0.08984377, 0.09930554, 0.1078405, 0.1219968, 0.1345291, 0.1565085, 0.1931752, 0.2608658, 0.3386585, 0.5098029", \
                            "0.04637828, 0.04862901, 0.05593034, 0.06173827, 0.06692882, 0.07602769, 0.08350617, 0.09027096, 0.1022814, 0.112837, 0.1223411, 0.1381571, 0.1521074, 0.1765157, 0.2170617, 0.2815973, 0.3542819, 0.5172809", \
                            "0.06047707, 0.06298899, 0.0712611, 0.0779161, 0.08387112, 0.09436276, 0.1029822, 0.1108405, 0.1248778, 0.1372726, 0.1485021, 0.1671072, 0.1836181, 0.2124078, 0.2598448, 0.3303669, 0.3942851, 0.5427296", \
                            "0.07641401, 0.07911377, 0.08821412, 0.09561422, 0.1023038, 0.1140773, 0.123835, 0.1326794, 0.1485664, 0.1626825, 0.1754989, 0.196981, 0.2159842, 0.2490982, 0.3035823, 0.3839806, 0.4501971, 0.5839347", \
                            "0.09222688, 0.09501909, 0.1046797, 0.1126864, 0.1199926, 0.1328678, 0.143515, 0.1532733, 0.1707595, 0.1863243, 0.2005093, 0.224278, 0.2454638, 0.2823248, 0.3431319, 0.4324308, 0.5056542, 0.6336953", \
                            "0.1080192, 0.1108232, 0.1208434, 0.129364, 0.1371238, 0.1510261, 0.1625211, 0.1729912, 0.1918098, 0.2086464, 0.2240584, 0.2498664, 0.2729383, 0.3132541, 0.3798309, 0.477407, 0.5571526, 0.6894482", \
                            "0.1238296, 0.1265797, 0.136835, 0.1457723, 0.1539353, 0.1686704, 0.1809269, 0.1920402, 0.2121375, 0.2300701, 0.2464888, 0.274178, 0.2988452, 0.3424001, 0.4141581, 0.5194265, 0.6050641, 0.7471456");
                }
            }
        }
    }
}
