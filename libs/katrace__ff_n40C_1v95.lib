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
            capacitance : 0.002096344;
            rise_capacitance : 0.002096344;
            fall_capacitance : 0.002096267;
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
                    values ("0.01808425, 0.02460235, 0.03343076, 0.04207, 0.05397323, 0.0657501, 0.07744627, 0.08910514, 0.1215818, 0.1539346, 0.2185309, 0.3086945, 0.3987573, 0.578785, 1.081724, 1.584549", \
                            "0.02314229, 0.02936773, 0.03801197, 0.04659229, 0.05847376, 0.07029378, 0.08204856, 0.09376727, 0.126311, 0.1587661, 0.2234894, 0.3137507, 0.4038537, 0.5840348, 1.086825, 1.589392", \
                            "0.03359934, 0.0414072, 0.05009474, 0.05846194, 0.07017598, 0.08188296, 0.09358248, 0.1052837, 0.1378626, 0.170356, 0.2351981, 0.325456, 0.4157255, 0.5959366, 1.099048, 1.601954", \
                            "0.04258946, 0.05243523, 0.0634755, 0.07283448, 0.08438419, 0.09597898, 0.1075836, 0.1192016, 0.1516705, 0.1841097, 0.2489357, 0.3392677, 0.4295266, 0.6097256, 1.112864, 1.615953", \
                            "0.05021081, 0.06175677, 0.07466436, 0.08552966, 0.09870499, 0.1103701, 0.1218955, 0.1334429, 0.1657622, 0.1981061, 0.2628616, 0.3531993, 0.4434577, 0.623721, 1.126969, 1.629989", \
                            "0.06528615, 0.07983745, 0.09624946, 0.1100381, 0.1266494, 0.1412634, 0.1545124, 0.1667706, 0.19883, 0.2309866, 0.2954739, 0.385591, 0.4758107, 0.65598, 1.159257, 1.661989", \
                            "0.07868237, 0.09541005, 0.1145359, 0.1306941, 0.1501784, 0.1672905, 0.1827449, 0.1969693, 0.2322852, 0.2643048, 0.3284957, 0.4184092, 0.5084593, 0.6886734, 1.191835, 1.694396", \
                            "0.09310368, 0.1117473, 0.1333387, 0.1517653, 0.1740577, 0.1936371, 0.211312, 0.2275748, 0.2677374, 0.3027686, 0.3668422, 0.4564785, 0.546393, 0.7263899, 1.229153, 1.732054", \
                            "0.1068657, 0.1270538, 0.1506516, 0.1709478, 0.1956489, 0.2173844, 0.2370441, 0.2550942, 0.29964, 0.3383512, 0.4055148, 0.4948373, 0.584526, 0.7642016, 1.266728, 1.769867", \
                            "0.1332112, 0.1558608, 0.1826209, 0.2058682, 0.2344766, 0.2598558, 0.282854, 0.3040462, 0.3562728, 0.4015471, 0.479404, 0.5720159, 0.6612283, 0.8404191, 1.342606, 1.84505", \
                            "0.1623765, 0.1872629, 0.2168248, 0.2427223, 0.2748243, 0.303548, 0.3297148, 0.3538854, 0.4136634, 0.4655038, 0.5544356, 0.6589386, 0.7503656, 0.9288984, 1.430174, 1.932057", \
                            "0.1907558, 0.2174659, 0.2493566, 0.2774086, 0.3123346, 0.3437589, 0.3725398, 0.3992509, 0.4654885, 0.5230527, 0.6218976, 0.7376476, 0.837947, 1.017768, 1.517832, 2.019558", \
                            "0.2186267, 0.246893, 0.2807676, 0.3106281, 0.3479765, 0.3816993, 0.4126772, 0.441526, 0.5133835, 0.5761258, 0.6838134, 0.8099907, 0.9189347, 1.107088, 1.606228, 2.107499", \
                            "0.2461441, 0.2757218, 0.3113481, 0.3428231, 0.3822651, 0.4179652, 0.4508906, 0.4815871, 0.5584731, 0.6257685, 0.7416107, 0.8773665, 0.9943713, 1.195377, 1.694722, 2.195594");
                }
                cell_fall ("katrace_delay") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.8630572, 1.075371, 1.287686, 1.5");
                    index_2 ("0.0005, 0.00139628, 0.002647745, 0.00389921, 0.005646608, 0.007394005, 0.009141402, 0.0108888, 0.0157685, 0.0206482, 0.0304076, 0.04403452, 0.05766145, 0.0849153, 0.1610232, 0.237131");
                    values ("0.008998356, 0.01121893, 0.01419986, 0.01712068, 0.02115467, 0.0251645, 0.02916186, 0.03315209, 0.04427561, 0.05538674, 0.07759427, 0.1085885, 0.1395725, 0.201541, 0.3745829, 0.5476176", \
                            "0.01144069, 0.01470164, 0.01830289, 0.02129257, 0.0253324, 0.02935178, 0.03335712, 0.03735438, 0.04849127, 0.05961119, 0.08182577, 0.1128277, 0.1438223, 0.2057922, 0.3788492, 0.5518726", \
                            "0.01325478, 0.01829401, 0.02387231, 0.02851263, 0.03405451, 0.03889213, 0.04324525, 0.04725617, 0.05835378, 0.06945669, 0.09166141, 0.1226542, 0.153641, 0.2156187, 0.3886581, 0.561696", \
                            "0.01317693, 0.01969584, 0.02693295, 0.0329529, 0.04014202, 0.04640879, 0.05203582, 0.05719119, 0.06983722, 0.08098759, 0.1031153, 0.1340606, 0.16503, 0.2269773, 0.400005, 0.5730406", \
                            "0.01209846, 0.01979521, 0.02836696, 0.03551463, 0.04405627, 0.05149242, 0.0581783, 0.0642874, 0.07925884, 0.09216034, 0.1146976, 0.1455606, 0.1764775, 0.2383864, 0.4113555, 0.5843839", \
                            "0.007730147, 0.01757815, 0.02858619, 0.03780627, 0.04884533, 0.05848045, 0.0671258, 0.0750402, 0.09439382, 0.1110332, 0.1393821, 0.1723794, 0.2031292, 0.2648497, 0.4376476, 0.6105841", \
                            "0.001928118, 0.01351147, 0.02647234, 0.03733536, 0.05039096, 0.06179389, 0.07203753, 0.08141756, 0.1043647, 0.124102, 0.1576519, 0.1966197, 0.2300275, 0.291551, 0.4640599, 0.6369103", \
                            "-0.005786883, 0.007519896, 0.02238835, 0.03485937, 0.04987197, 0.06301137, 0.07482688, 0.08564301, 0.1121694, 0.1349381, 0.1737037, 0.2186298, 0.257099, 0.3225989, 0.4946452, 0.6673242", \
                            "-0.01421483, 0.0005984794, 0.01714194, 0.03102907, 0.04774704, 0.06239385, 0.07558979, 0.08766569, 0.1173123, 0.1428273, 0.186124, 0.2363732, 0.279365, 0.3523141, 0.5253969, 0.6978442", \
                            "-0.03244561, -0.01505342, 0.004402143, 0.02073929, 0.04039331, 0.05761624, 0.07315006, 0.08741497, 0.1224413, 0.1526328, 0.2039933, 0.2634644, 0.3143783, 0.4005673, 0.5873751, 0.7592592", \
                            "-0.05488059, -0.03501658, -0.01271714, 0.006006801, 0.02855891, 0.04833162, 0.0661448, 0.08252066, 0.1228065, 0.1575777, 0.2168314, 0.2855499, 0.3442303, 0.4436731, 0.6570697, 0.8305355", \
                            "-0.07827749, -0.05631165, -0.03155012, -0.01072406, 0.01437339, 0.03635951, 0.05619731, 0.07443914, 0.1192919, 0.1580643, 0.2242156, 0.3010108, 0.3667421, 0.4779061, 0.7161776, 0.9023821", \
                            "-0.1023151, -0.07852483, -0.05157879, -0.02887707, -0.001507666, 0.02251414, 0.04415205, 0.0640426, 0.1130322, 0.1553983, 0.2277661, 0.3119288, 0.383923, 0.5056879, 0.7666667, 0.9703193", \
                            "-0.126813, -0.1014203, -0.07251536, -0.04808499, -0.0186431, 0.007205447, 0.03052913, 0.05194741, 0.1047207, 0.1503807, 0.2284226, 0.3192798, 0.3970588, 0.5286852, 0.810506, 1.030305");
                }
                rise_transition ("katrace_delay") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.8630572, 1.075371, 1.287686, 1.5");
                    index_2 ("0.0005, 0.00139628, 0.002647745, 0.00389921, 0.005646608, 0.007394005, 0.009141402, 0.0108888, 0.0157685, 0.0206482, 0.0304076, 0.04403452, 0.05766145, 0.0849153, 0.1610232, 0.237131");
                    values ("0.01384035, 0.02228915, 0.0340827, 0.04587613, 0.06233607, 0.07878956, 0.09525335, 0.1117101, 0.1576671, 0.2036193, 0.2955276, 0.4238785, 0.5522018, 0.8088403, 1.525649, 2.242448", \
                            "0.01452529, 0.02229184, 0.03408305, 0.04587237, 0.06233406, 0.07878832, 0.09525703, 0.1117038, 0.1576686, 0.2036241, 0.2955371, 0.42388, 0.5521965, 0.8088919, 1.525545, 2.24238", \
                            "0.02122583, 0.02691971, 0.03647231, 0.04696455, 0.06248611, 0.0787918, 0.09525512, 0.1117144, 0.1576698, 0.2036267, 0.2955372, 0.423859, 0.5521989, 0.8088335, 1.525633, 2.242441", \
                            "0.0270389, 0.03456817, 0.04290508, 0.05197916, 0.06587221, 0.08067499, 0.09609812, 0.1119324, 0.1576693, 0.2036285, 0.29553, 0.423865, 0.5522002, 0.808837, 1.525561, 2.242422", \
                            "0.03222225, 0.04079126, 0.05064959, 0.05889373, 0.07140024, 0.08503168, 0.09942799, 0.1143463, 0.1580501, 0.2036315, 0.2955408, 0.4238791, 0.5522174, 0.8088293, 1.525594, 2.242405", \
                            "0.04215297, 0.0531233, 0.06527373, 0.0755614, 0.08828379, 0.09978506, 0.1122118, 0.1253759, 0.164807, 0.2068706, 0.2956547, 0.4238566, 0.5522166, 0.8088325, 1.525638, 2.24238", \
                            "0.05042734, 0.06340501, 0.07777273, 0.08974792, 0.1042098, 0.1171563, 0.1289528, 0.1406811, 0.1765856, 0.2156516, 0.2994746, 0.4239795, 0.5522063, 0.8088914, 1.525641, 2.242295", \
                            "0.05894591, 0.07369126, 0.09032796, 0.1041335, 0.1206313, 0.1351533, 0.148388, 0.1607713, 0.1937721, 0.2298484, 0.3086247, 0.4275544, 0.5524799, 0.8088911, 1.525556, 2.24241", \
                            "0.0668922, 0.08296951, 0.1014912, 0.1169867, 0.1354352, 0.1515225, 0.1660569, 0.1794909, 0.2134669, 0.246956, 0.3212711, 0.4350428, 0.5558294, 0.8088587, 1.525574, 2.242324", \
                            "0.08199039, 0.09982741, 0.1212064, 0.1395044, 0.1614638, 0.1805144, 0.1976014, 0.2132511, 0.2520146, 0.2864156, 0.3534969, 0.45821, 0.571335, 0.8124677, 1.525615, 2.242278", \
                            "0.09876681, 0.1178512, 0.1414455, 0.1621768, 0.1874445, 0.2095502, 0.2293084, 0.2474057, 0.2916111, 0.3300749, 0.3977734, 0.4938953, 0.5993574, 0.827863, 1.525687, 2.242375", \
                            "0.1152442, 0.1351137, 0.1602352, 0.1827645, 0.210677, 0.2353484, 0.2575436, 0.277838, 0.3272654, 0.3698197, 0.4435328, 0.5358233, 0.6345776, 0.851641, 1.527249, 2.242274", \
                            "0.1315861, 0.1520033, 0.178244, 0.2020862, 0.2321277, 0.2589313, 0.2832541, 0.3055235, 0.3598707, 0.4063786, 0.4860435, 0.5816541, 0.6748906, 0.8816584, 1.53568, 2.242433", \
                            "0.1478692, 0.1686258, 0.1957173, 0.2206133, 0.2523473, 0.2809956, 0.3071193, 0.3311706, 0.3900039, 0.4403698, 0.5260163, 0.6274235, 0.7190684, 0.9164054, 1.550429, 2.243405");
                }
                fall_transition ("katrace_delay") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.8630572, 1.075371, 1.287686, 1.5");
                    index_2 ("0.0005, 0.00139628, 0.002647745, 0.00389921, 0.005646608, 0.007394005, 0.009141402, 0.0108888, 0.0157685, 0.0206482, 0.0304076, 0.04403452, 0.05766145, 0.0849153, 0.1610232, 0.237131");
                    values ("0.004757831, 0.007147019, 0.01081472, 0.01454942, 0.01976575, 0.02498236, 0.03019985, 0.03541788, 0.04998484, 0.06455839, 0.09369936, 0.1343841, 0.1750678, 0.2564397, 0.4836795, 0.7109238", \
                            "0.00745697, 0.009752152, 0.01247885, 0.01557693, 0.02023202, 0.0251386, 0.03020135, 0.03541755, 0.0499878, 0.06455839, 0.09369336, 0.1343788, 0.1750688, 0.2564439, 0.4837169, 0.7109272", \
                            "0.0123143, 0.01563034, 0.01936009, 0.02253044, 0.02634972, 0.03009592, 0.03417338, 0.03847796, 0.05131726, 0.06497393, 0.09369613, 0.1343838, 0.1750698, 0.2564564, 0.4836678, 0.710927", \
                            "0.0168589, 0.02113529, 0.02585792, 0.02982541, 0.03462093, 0.03885063, 0.04270346, 0.04627459, 0.05716954, 0.06921078, 0.09531145, 0.1344567, 0.1750705, 0.256452, 0.4836978, 0.7109613", \
                            "0.02080139, 0.02588378, 0.03147059, 0.03612208, 0.04172192, 0.04664079, 0.05109885, 0.05521124, 0.06547405, 0.07611385, 0.09995302, 0.1365481, 0.17543, 0.2564568, 0.4836839, 0.7109368", \
                            "0.0288385, 0.03531256, 0.04250475, 0.04849904, 0.05567144, 0.06191965, 0.06755659, 0.07275346, 0.0855363, 0.0966806, 0.1168773, 0.1484984, 0.1832936, 0.2583075, 0.4836964, 0.7109284", \
                            "0.0361602, 0.04365925, 0.05207661, 0.05915019, 0.06761318, 0.07501528, 0.08164379, 0.08774694, 0.1027233, 0.1156919, 0.1380544, 0.1661923, 0.1974586, 0.2667374, 0.4837181, 0.7109446", \
                            "0.04414998, 0.05258443, 0.06213302, 0.07020588, 0.07992034, 0.08844806, 0.09610155, 0.1031086, 0.1203065, 0.1351307, 0.1606118, 0.1905735, 0.2185534, 0.2819277, 0.4869634, 0.7109429", \
                            "0.05182574, 0.06105834, 0.07154277, 0.08044932, 0.09123169, 0.1007121, 0.1092511, 0.1170591, 0.1362432, 0.1528, 0.1810536, 0.2142493, 0.2429973, 0.3011574, 0.4952985, 0.711734", \
                            "0.06659364, 0.07713497, 0.08917955, 0.09944652, 0.1119616, 0.1230318, 0.1330536, 0.1422657, 0.1648987, 0.18444, 0.217725, 0.25654, 0.29001, 0.3475865, 0.5224332, 0.7245162", \
                            "0.08304222, 0.09473962, 0.1082682, 0.1198256, 0.133943, 0.1464779, 0.1578739, 0.1684098, 0.1943946, 0.2168544, 0.2551544, 0.2997198, 0.3380467, 0.4035558, 0.5652246, 0.7525991", \
                            "0.099145, 0.1117368, 0.1265006, 0.139163, 0.1546358, 0.1683894, 0.1809502, 0.1925933, 0.2214129, 0.2464294, 0.2891853, 0.33887, 0.3814914, 0.4541156, 0.6164631, 0.7905011", \
                            "0.1150748, 0.1283452, 0.1441331, 0.1577513, 0.1744786, 0.1892917, 0.2028972, 0.2154099, 0.246733, 0.2739556, 0.3207146, 0.3750641, 0.4217265, 0.5009438, 0.6736656, 0.8356955", \
                            "0.1309048, 0.1446604, 0.1613666, 0.1758615, 0.193654, 0.2094973, 0.2239499, 0.2373698, 0.2708071, 0.3000427, 0.3503616, 0.4090642, 0.4593324, 0.5447866, 0.7301477, 0.8863688");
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
            capacitance : 0.008385487;
            rise_capacitance : 0.008385128;
            fall_capacitance : 0.008385487;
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
                    values ("0.01527569, 0.0175005, 0.0211767, 0.02478195, 0.03074462, 0.03660896, 0.0424068, 0.04815665, 0.05777129, 0.06732933, 0.08633178, 0.10525, 0.1241117, 0.1875684, 0.2509253, 0.3774464, 0.590735, 0.8039785, 1.230646", \
                            "0.02053916, 0.02259745, 0.02606892, 0.02954182, 0.03536542, 0.0411593, 0.04692254, 0.05266471, 0.06229655, 0.07188297, 0.09095937, 0.1099525, 0.1288493, 0.1924729, 0.2559039, 0.3826342, 0.595885, 0.8091867, 1.235735", \
                            "0.02963667, 0.03281528, 0.03748821, 0.04159989, 0.04753049, 0.05315354, 0.05878406, 0.06442252, 0.07395532, 0.08347287, 0.1024851, 0.1214562, 0.1404093, 0.2040591, 0.2675694, 0.3943719, 0.6079263, 0.8211618, 1.247941", \
                            "0.03756096, 0.04159516, 0.04750738, 0.05267688, 0.06030983, 0.0670466, 0.07317559, 0.07873206, 0.08812727, 0.09753928, 0.116413, 0.1353129, 0.15417, 0.2178363, 0.2813194, 0.4082719, 0.6216898, 0.8352626, 1.261783", \
                            "0.04433257, 0.0490473, 0.05598084, 0.06203894, 0.07097419, 0.07882229, 0.08592271, 0.09247644, 0.1025987, 0.1119389, 0.1306731, 0.1494644, 0.1682955, 0.2318072, 0.2953003, 0.4221754, 0.6357474, 0.8490484, 1.276009", \
                            "0.05800115, 0.0638378, 0.07252513, 0.08019592, 0.09154798, 0.1015267, 0.1105291, 0.1188143, 0.1315465, 0.1431229, 0.1639091, 0.1826979, 0.2013517, 0.2645128, 0.327796, 0.4545268, 0.6679905, 0.881484, 1.308043", \
                            "0.0704277, 0.07703386, 0.08696862, 0.09582373, 0.1090395, 0.1207162, 0.1312776, 0.140993, 0.1559093, 0.1694608, 0.1936525, 0.2151748, 0.2348383, 0.2976362, 0.3607025, 0.4872052, 0.7005988, 0.9140777, 1.340666", \
                            "0.08398912, 0.0912774, 0.1023073, 0.1122101, 0.1271109, 0.1403797, 0.1524244, 0.1635383, 0.1806223, 0.196128, 0.2237886, 0.2483054, 0.2706199, 0.3361976, 0.398949, 0.5251178, 0.7382894, 0.9515883, 1.378245", \
                            "0.09704989, 0.1048952, 0.1168123, 0.1275617, 0.1438239, 0.1583873, 0.1716851, 0.183968, 0.2029358, 0.2201583, 0.2508904, 0.2781197, 0.302848, 0.3745561, 0.4375318, 0.5633669, 0.7762503, 0.9894258, 1.4156", \
                            "0.1222721, 0.1310106, 0.1443496, 0.1564315, 0.1748361, 0.1914602, 0.2067189, 0.2209288, 0.2429737, 0.2630759, 0.299106, 0.3310637, 0.3600212, 0.4437132, 0.5141917, 0.6402508, 0.8523716, 1.065091, 1.491294", \
                            "0.1504303, 0.1599734, 0.1745885, 0.1878844, 0.2082115, 0.2266579, 0.2436852, 0.2595951, 0.2844077, 0.307218, 0.3482597, 0.3847728, 0.4179558, 0.5137429, 0.5939743, 0.7294121, 0.9408646, 1.153194, 1.578794", \
                            "0.1780181, 0.1881848, 0.2038567, 0.2181499, 0.2400492, 0.2599757, 0.2784261, 0.2957304, 0.32282, 0.3477856, 0.3930219, 0.4334177, 0.4702577, 0.5766358, 0.6657417, 0.8153395, 1.029744, 1.24155, 1.666351", \
                            "0.2052594, 0.215918, 0.2324589, 0.247599, 0.2708656, 0.2920569, 0.3117428, 0.3302003, 0.3592002, 0.3860094, 0.4347847, 0.4785618, 0.5185938, 0.6345211, 0.7316529, 0.8943735, 1.118906, 1.330083, 1.754655", \
                            "0.2322381, 0.2433268, 0.2606035, 0.2764779, 0.3009389, 0.3232627, 0.3439859, 0.3634781, 0.3941375, 0.4225597, 0.4744359, 0.5211701, 0.563995, 0.6885646, 0.7930723, 0.9680518, 1.20767, 1.41905, 1.842765");
                }
                cell_fall ("katrace_delay") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.8630572, 1.075371, 1.287686, 1.5");
                    index_2 ("0.0005, 0.00168571, 0.003684485, 0.00568326, 0.00905262, 0.01242198, 0.01579134, 0.0191607, 0.02484046, 0.03052023, 0.04187975, 0.05323928, 0.0645988, 0.1028966, 0.1411944, 0.21779, 0.3469082, 0.4760265, 0.734263");
                    values ("0.007977765, 0.008797258, 0.01005535, 0.01127839, 0.01329291, 0.01527288, 0.01723323, 0.01918174, 0.02244904, 0.02570481, 0.03219566, 0.03867383, 0.04514471, 0.06693831, 0.08871668, 0.1322662, 0.2056607, 0.2790641, 0.4258492", \
                            "0.009763695, 0.01110957, 0.013074, 0.01478061, 0.01727632, 0.01944575, 0.02140506, 0.02335619, 0.02663068, 0.02989339, 0.03639681, 0.04288383, 0.04936108, 0.07116861, 0.09295662, 0.1365081, 0.2099158, 0.2833143, 0.4300899", \
                            "0.01066872, 0.01274457, 0.01577789, 0.01841695, 0.02228359, 0.02565256, 0.02867883, 0.03144687, 0.03567951, 0.0395052, 0.04630308, 0.05276126, 0.0592221, 0.08100573, 0.1027839, 0.1463365, 0.2197316, 0.2931244, 0.4399219", \
                            "0.009847054, 0.01251876, 0.01643767, 0.01985519, 0.02486673, 0.02924264, 0.03316705, 0.03675597, 0.04225138, 0.04720235, 0.05599421, 0.06373528, 0.07074238, 0.09248982, 0.1142168, 0.1577214, 0.2310984, 0.3044751, 0.4512416", \
                            "0.008172705, 0.01132241, 0.01594237, 0.01998244, 0.02592077, 0.03110992, 0.03577514, 0.04003836, 0.04655101, 0.05243866, 0.06286783, 0.07203748, 0.08032863, 0.1041192, 0.1257634, 0.1691865, 0.2425024, 0.3158588, 0.4626036", \
                            "0.002712568, 0.006740044, 0.0126484, 0.01781782, 0.02544245, 0.03212013, 0.03814057, 0.04364759, 0.0520834, 0.05969475, 0.07319457, 0.0850607, 0.09578226, 0.1264338, 0.1519119, 0.1958672, 0.2689556, 0.3422154, 0.4888581", \
                            "-0.003986265, 0.0007578231, 0.007712771, 0.01379758, 0.02276325, 0.03063293, 0.03773292, 0.04424812, 0.05421659, 0.06323565, 0.07923502, 0.093314, 0.1060275, 0.14233, 0.1724642, 0.2225268, 0.2956442, 0.3687395, 0.5152364", \
                            "-0.01257625, -0.007130496, 0.0008616734, 0.007841269, 0.01813136, 0.02716187, 0.03531176, 0.04280301, 0.05427598, 0.06466775, 0.08313761, 0.09939843, 0.1140488, 0.1559983, 0.1907737, 0.2484683, 0.3266703, 0.3995041, 0.5457635", \
                            "-0.02176853, -0.01571071, -0.006813935, 0.0009549706, 0.01241087, 0.02246818, 0.03153499, 0.03986653, 0.05265648, 0.06424419, 0.08486875, 0.1030213, 0.1194502, 0.1663646, 0.2052498, 0.2697213, 0.3567219, 0.4304961, 0.5764185", \
                            "-0.04127665, -0.03419022, -0.02376104, -0.0146275, -0.001155025, 0.01065427, 0.02131952, 0.03112711, 0.04615595, 0.05980338, 0.08410738, 0.1055661, 0.1249463, 0.180568, 0.2265994, 0.3029691, 0.4057686, 0.4908123, 0.6381783", \
                            "-0.06491628, -0.05687402, -0.04498253, -0.03453513, -0.01910087, -0.005549237, 0.006684795, 0.01792369, 0.0351742, 0.05084196, 0.07871023, 0.1033733, 0.1257039, 0.1897562, 0.2429861, 0.3310944, 0.4496962, 0.5476673, 0.7099426", \
                            "-0.08930087, -0.08047177, -0.06734378, -0.05577703, -0.03863694, -0.02357345, -0.009964446, 0.002540739, 0.02173533, 0.03915473, 0.07018755, 0.09762356, 0.1225332, 0.1939961, 0.2534644, 0.3519519, 0.4846029, 0.5940696, 0.7751651", \
                            "-0.1141746, -0.104682, -0.09049745, -0.07794494, -0.05929891, -0.04289485, -0.02805534, -0.0144136, 0.006551727, 0.02556577, 0.05942167, 0.08940004, 0.1165698, 0.194694, 0.2597586, 0.3677043, 0.5130845, 0.6330003, 0.8311865", \
                            "-0.1393858, -0.1293297, -0.1142115, -0.1007901, -0.08081341, -0.06316466, -0.04720343, -0.03252866, -0.009980007, 0.01049782, 0.04695944, 0.07923269, 0.1085104, 0.1927072, 0.262908, 0.3796228, 0.5366083, 0.6661089, 0.8802185");
                }
                rise_transition ("katrace_delay") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.8630572, 1.075371, 1.287686, 1.5");
                    index_2 ("0.0005, 0.00168571, 0.003684485, 0.00568326, 0.00905262, 0.01242198, 0.01579134, 0.0191607, 0.02484046, 0.03052023, 0.04187975, 0.05323928, 0.0645988, 0.1028966, 0.1411944, 0.21779, 0.3469082, 0.4760265, 0.734263");
                    values ("0.01030875, 0.01309979, 0.01781076, 0.02251943, 0.03045878, 0.03839549, 0.04633373, 0.05426828, 0.06764089, 0.0810187, 0.1077619, 0.1345103, 0.1612596, 0.2514276, 0.3416013, 0.521906, 0.825912, 1.129877, 1.737936", \
                            "0.01162966, 0.01389865, 0.01802882, 0.02252367, 0.03046072, 0.03839397, 0.04633018, 0.0542676, 0.06764532, 0.08101786, 0.1077709, 0.1345061, 0.1612585, 0.2514302, 0.3416136, 0.5219471, 0.8259268, 1.129871, 1.737825", \
                            "0.01805726, 0.02058847, 0.02372295, 0.02709097, 0.03340822, 0.04022886, 0.04738183, 0.05478245, 0.06764837, 0.08101882, 0.1077683, 0.1345167, 0.1612504, 0.2514205, 0.3415836, 0.5219323, 0.8258992, 1.1299, 1.737874", \
                            "0.02329906, 0.02629669, 0.03075692, 0.03475095, 0.04035056, 0.04611503, 0.05234347, 0.05892113, 0.07057009, 0.08273473, 0.108104, 0.1345072, 0.1612597, 0.2514309, 0.3415836, 0.5219447, 0.825936, 1.129907, 1.73782", \
                            "0.02785264, 0.03136285, 0.03649104, 0.04100345, 0.04778089, 0.0537425, 0.0592192, 0.06510107, 0.07569895, 0.08693304, 0.1107287, 0.1357338, 0.1615389, 0.2514281, 0.3416038, 0.5219512, 0.8259346, 1.129927, 1.737944", \
                            "0.03652149, 0.04103647, 0.04765058, 0.05338779, 0.06180507, 0.06919049, 0.07592465, 0.0822227, 0.09190295, 0.1014042, 0.1221669, 0.1445256, 0.168002, 0.2524596, 0.341611, 0.521936, 0.8258856, 1.129913, 1.737922", \
                            "0.04390151, 0.04912363, 0.05690503, 0.06371773, 0.07368542, 0.08236909, 0.09018282, 0.09736628, 0.1084901, 0.1188238, 0.1378242, 0.1579936, 0.179522, 0.2584821, 0.3433957, 0.5219357, 0.8259092, 1.129951, 1.737908", \
                            "0.05173999, 0.05749373, 0.06625457, 0.07405839, 0.08557923, 0.09563747, 0.1046357, 0.1128769, 0.1254729, 0.1369988, 0.1578866, 0.1768851, 0.1964952, 0.2699402, 0.3503575, 0.5225847, 0.8259241, 1.129881, 1.737953", \
                            "0.059231, 0.06534024, 0.07480421, 0.08337235, 0.09618886, 0.1074274, 0.1175439, 0.1267614, 0.140839, 0.1535628, 0.1763751, 0.1969577, 0.2159865, 0.2845916, 0.3610834, 0.5268451, 0.8259688, 1.129953, 1.737885", \
                            "0.07376622, 0.08030341, 0.09067227, 0.1002764, 0.1150186, 0.1281943, 0.1401655, 0.1511221, 0.1678711, 0.1829456, 0.2096154, 0.2332148, 0.2548012, 0.3203906, 0.3898069, 0.5441279, 0.8289947, 1.129921, 1.737839", \
                            "0.09018022, 0.09699822, 0.1079754, 0.1183389, 0.1345166, 0.1493266, 0.1629189, 0.1755102, 0.1948421, 0.2123401, 0.2432026, 0.2702649, 0.2947972, 0.3664575, 0.4309962, 0.5737003, 0.8436313, 1.133175, 1.737977", \
                            "0.1064889, 0.1134146, 0.1247945, 0.1356536, 0.1528313, 0.1687729, 0.1836021, 0.1974676, 0.2189326, 0.2384747, 0.2731283, 0.3034664, 0.3307911, 0.4095073, 0.4770523, 0.6105248, 0.8667549, 1.145364, 1.737906", \
                            "0.1227628, 0.1297346, 0.1413428, 0.1525402, 0.1704562, 0.1872203, 0.2029936, 0.2178617, 0.2410842, 0.2623892, 0.3003373, 0.3337283, 0.363724, 0.4495275, 0.521907, 0.6523085, 0.8961465, 1.164679, 1.741404", \
                            "0.1390579, 0.1460046, 0.1577363, 0.1691796, 0.1876352, 0.2050734, 0.2215485, 0.2372164, 0.2618888, 0.2846547, 0.3255573, 0.3616762, 0.3942218, 0.4868425, 0.5641485, 0.6973578, 0.930341, 1.189579, 1.751326");
                }
                fall_transition ("katrace_delay") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.8630572, 1.075371, 1.287686, 1.5");
                    index_2 ("0.0005, 0.00168571, 0.003684485, 0.00568326, 0.00905262, 0.01242198, 0.01579134, 0.0191607, 0.02484046, 0.03052023, 0.04187975, 0.05323928, 0.0645988, 0.1028966, 0.1411944, 0.21779, 0.3469082, 0.4760265, 0.734263");
                    values ("0.003862411, 0.004563296, 0.005850016, 0.007216354, 0.009667378, 0.01218078, 0.01469404, 0.017209, 0.02144863, 0.02568744, 0.03416698, 0.04264498, 0.05112287, 0.07971462, 0.1082964, 0.1654726, 0.2618511, 0.3582571, 0.5510224", \
                            "0.006303787, 0.007227778, 0.008597434, 0.009800485, 0.01158958, 0.01358319, 0.01570279, 0.01791524, 0.02179095, 0.02581224, 0.0341663, 0.04264577, 0.05112577, 0.07971501, 0.108299, 0.1654692, 0.2618648, 0.3582481, 0.5509945", \
                            "0.01061006, 0.0119783, 0.0139693, 0.0157112, 0.01828878, 0.02057237, 0.02264242, 0.02456412, 0.02751279, 0.030629, 0.03743111, 0.04471621, 0.05235546, 0.07973814, 0.1082972, 0.1654817, 0.2618515, 0.3582306, 0.5510213", \
                            "0.01463056, 0.01641969, 0.01900489, 0.02123777, 0.0245105, 0.02737679, 0.02996832, 0.03235602, 0.03603824, 0.03939313, 0.04541071, 0.05148668, 0.05807, 0.08252518, 0.109078, 0.1654743, 0.2618694, 0.358223, 0.550993", \
                            "0.01816785, 0.02028335, 0.02335198, 0.02600712, 0.0298763, 0.03325303, 0.03628895, 0.03908291, 0.04336187, 0.0472676, 0.05425504, 0.06048066, 0.06626354, 0.08819445, 0.1127478, 0.1661137, 0.2618641, 0.3582379, 0.5509731", \
                            "0.02552907, 0.02818217, 0.03207011, 0.0354661, 0.04045871, 0.04480856, 0.04872099, 0.05230017, 0.05777273, 0.06272403, 0.07153519, 0.07934427, 0.08645945, 0.1071224, 0.1277541, 0.1748714, 0.2634922, 0.3582401, 0.5509905", \
                            "0.03236202, 0.03541118, 0.03990184, 0.04384644, 0.04967071, 0.0547845, 0.05940297, 0.06363594, 0.07010412, 0.07595393, 0.08632454, 0.09547555, 0.1037987, 0.1277798, 0.1480432, 0.1898043, 0.2715336, 0.3608863, 0.5510071", \
                            "0.03989144, 0.04330605, 0.04835292, 0.05279793, 0.05939013, 0.06521572, 0.07049117, 0.07534748, 0.08278058, 0.08952012, 0.1014723, 0.1120107, 0.1215416, 0.1489483, 0.1719413, 0.2117215, 0.2863814, 0.370221, 0.5520285", \
                            "0.0471837, 0.0508983, 0.05641689, 0.06128984, 0.06853213, 0.07494587, 0.08076476, 0.08613732, 0.09441002, 0.1019134, 0.1152569, 0.1270116, 0.1376303, 0.1681485, 0.1936019, 0.2365059, 0.3053338, 0.3840483, 0.5578093", \
                            "0.06138036, 0.06554295, 0.0718163, 0.07739753, 0.08569209, 0.09308367, 0.09980132, 0.1060438, 0.1156568, 0.1244232, 0.1400945, 0.1539966, 0.1665329, 0.2025186, 0.2324405, 0.2824744, 0.3513013, 0.4209384, 0.5803028", \
                            "0.07737475, 0.08190194, 0.08882139, 0.09503164, 0.1043585, 0.1126675, 0.1202371, 0.1272394, 0.1381014, 0.148078, 0.1659511, 0.1818221, 0.196256, 0.2376829, 0.2721181, 0.3294474, 0.4074711, 0.4737776, 0.6184077", \
                            "0.09321327, 0.0979411, 0.1053368, 0.1120556, 0.1222368, 0.1313263, 0.1396044, 0.1473094, 0.1592447, 0.1701607, 0.1898788, 0.2074551, 0.2234578, 0.269636, 0.3080861, 0.3719559, 0.4585359, 0.5310471, 0.6653896", \
                            "0.1090019, 0.1138257, 0.1215541, 0.1286637, 0.1395469, 0.1493341, 0.1582464, 0.1665613, 0.1794183, 0.1912128, 0.2125045, 0.2315808, 0.2489715, 0.2993524, 0.3413672, 0.4111994, 0.5058407, 0.5845617, 0.718807", \
                            "0.1247867, 0.1296372, 0.1375581, 0.1450325, 0.1564996, 0.1668509, 0.1763921, 0.1852199, 0.1989145, 0.2114993, 0.2342357, 0.2545754, 0.2732201, 0.3273599, 0.3726624, 0.4480117, 0.5499756, 0.6346624, 0.7766539");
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
            capacitance : 0.01677092;
            rise_capacitance : 0.01677036;
            fall_capacitance : 0.01677092;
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
                    values ("0.01480136, 0.01609314, 0.0208067, 0.02509902, 0.02931932, 0.03760752, 0.04522103, 0.0527673, 0.06770692, 0.08256871, 0.09737732, 0.1248761, 0.152344, 0.2071738, 0.3167848, 0.5210195, 0.7253351, 1.133884", \
                            "0.02010678, 0.02128921, 0.02571857, 0.02984662, 0.03396226, 0.04214476, 0.04972799, 0.05727405, 0.07226979, 0.08718686, 0.1020264, 0.129668, 0.1572169, 0.2121113, 0.3218512, 0.5261057, 0.7304602, 1.139023", \
                            "0.02891226, 0.03084272, 0.03704528, 0.04194535, 0.04617982, 0.05411323, 0.06154201, 0.06898046, 0.08385901, 0.09872057, 0.1135417, 0.1411971, 0.1687802, 0.2238249, 0.3336064, 0.5381071, 0.7424809, 1.151034", \
                            "0.03664124, 0.03909239, 0.04694867, 0.05310857, 0.0585667, 0.06813057, 0.07588653, 0.08321264, 0.09792723, 0.1126718, 0.1274183, 0.1549873, 0.1825233, 0.2375543, 0.3474043, 0.5520374, 0.7564188, 1.164988", \
                            "0.04326148, 0.04612099, 0.05532453, 0.06254802, 0.06893345, 0.08007908, 0.08918079, 0.09744305, 0.1123195, 0.1269545, 0.1416332, 0.1690586, 0.1965489, 0.2514489, 0.3612406, 0.5659802, 0.7703436, 1.179017", \
                            "0.05668801, 0.06020663, 0.07169923, 0.08084022, 0.088954, 0.1031231, 0.1146584, 0.1250617, 0.1435752, 0.1599966, 0.1749244, 0.2021117, 0.2294127, 0.2841149, 0.3937284, 0.5981649, 0.8026106, 1.211554", \
                            "0.06894515, 0.07291381, 0.08601928, 0.0965746, 0.1060152, 0.122596, 0.1361202, 0.1483177, 0.1699861, 0.1891069, 0.2064667, 0.2356234, 0.2627124, 0.3171427, 0.4264579, 0.6308071, 0.8352801, 1.243978", \
                            "0.08235774, 0.08673071, 0.1012502, 0.1130511, 0.1236866, 0.142507, 0.1579539, 0.1719172, 0.1967252, 0.2186092, 0.2384046, 0.2715163, 0.301134, 0.3556056, 0.4645924, 0.6686094, 0.8727446, 1.281557", \
                            "0.09529694, 0.09999844, 0.1156723, 0.1284727, 0.1400778, 0.1607377, 0.1777988, 0.1932668, 0.2208297, 0.2451416, 0.2671234, 0.303835, 0.3365591, 0.394313, 0.5028879, 0.7065821, 0.910591, 1.318993", \
                            "0.1203234, 0.1255488, 0.1430662, 0.1574657, 0.1705792, 0.1941419, 0.2137717, 0.2317281, 0.2638599, 0.2923339, 0.3181736, 0.3611781, 0.39946, 0.4666602, 0.5800696, 0.7828919, 0.9864866, 1.394599", \
                            "0.1483149, 0.1540075, 0.1731854, 0.1890289, 0.2035045, 0.2296434, 0.2515733, 0.2717277, 0.3081124, 0.3405359, 0.3700176, 0.4192794, 0.4630935, 0.5398748, 0.6675765, 0.8715488, 1.074735, 1.482149", \
                            "0.1757774, 0.1818243, 0.2023409, 0.2193628, 0.2349753, 0.263214, 0.2870085, 0.308971, 0.3487638, 0.3844962, 0.4170857, 0.4717274, 0.5204172, 0.6057095, 0.7471747, 0.96064, 1.16321, 1.569938", \
                            "0.2029121, 0.2092407, 0.2308551, 0.2488928, 0.2654649, 0.2955198, 0.3208733, 0.3443588, 0.3870638, 0.4255605, 0.4608586, 0.5201831, 0.5732236, 0.666221, 0.8203376, 1.049762, 1.252115, 1.657874", \
                            "0.2298112, 0.2363711, 0.25892, 0.2778306, 0.2952512, 0.3268808, 0.3536363, 0.3784297, 0.4237047, 0.464587, 0.5022019, 0.5657291, 0.6226827, 0.7226923, 0.8885166, 1.134544, 1.341317, 1.746354");
                }
                cell_fall ("katrace_delay") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.8630572, 1.075371, 1.287686, 1.5");
                    index_2 ("0.0005, 0.0018661, 0.00696467, 0.01172188, 0.01647909, 0.0259935, 0.03487095, 0.0437484, 0.0615033, 0.0792582, 0.0970131, 0.1301456, 0.1632781, 0.229543, 0.362073, 0.6093873, 0.8567015, 1.35133");
                    values ("0.007779074, 0.008308076, 0.009929998, 0.01138588, 0.01281094, 0.0156087, 0.01818533, 0.020745, 0.02583731, 0.03091108, 0.03597616, 0.04541477, 0.05484443, 0.0736908, 0.1113735, 0.1816696, 0.2519552, 0.3925343", \
                            "0.009456457, 0.01027568, 0.01288908, 0.01492238, 0.01670881, 0.0197807, 0.02235776, 0.02492238, 0.03002617, 0.03510894, 0.04018208, 0.04963172, 0.05906863, 0.07792507, 0.1156153, 0.1859167, 0.256208, 0.3967829", \
                            "0.01019624, 0.01145695, 0.01549098, 0.01863761, 0.02140377, 0.02619302, 0.03005518, 0.03352722, 0.03965415, 0.04502409, 0.05006955, 0.05949237, 0.06891544, 0.08775854, 0.1254411, 0.1957331, 0.2660281, 0.4065998", \
                            "0.009236993, 0.01086194, 0.0160683, 0.02013939, 0.0237255, 0.02994002, 0.03495472, 0.03946013, 0.04739585, 0.05434998, 0.06061269, 0.07102099, 0.08044787, 0.09922365, 0.1368445, 0.2071077, 0.277385, 0.4179498", \
                            "0.007456862, 0.00936739, 0.01550588, 0.02032165, 0.02456825, 0.03193966, 0.03789553, 0.04324236, 0.05266395, 0.06091188, 0.06834033, 0.08065894, 0.09156645, 0.1108209, 0.1483377, 0.2185222, 0.2887722, 0.4293096", \
                            "0.001795397, 0.004241422, 0.01209044, 0.01824978, 0.02370159, 0.03318939, 0.04088172, 0.04779634, 0.05999058, 0.07066696, 0.08027667, 0.09619919, 0.1102681, 0.1347618, 0.1751373, 0.2450291, 0.3151562, 0.4555814", \
                            "-0.005067521, -0.002182821, 0.007054993, 0.01430547, 0.02071582, 0.03189334, 0.04097612, 0.04915629, 0.06358784, 0.07624588, 0.08763392, 0.1065067, 0.1231994, 0.1521964, 0.1998125, 0.2718035, 0.3417202, 0.4819775", \
                            "-0.01381649, -0.01050926, 0.0001060151, 0.008423885, 0.01578212, 0.02860529, 0.03903501, 0.04844589, 0.06507413, 0.07966985, 0.09284903, 0.1146267, 0.1338933, 0.1673942, 0.2222982, 0.302798, 0.372576, 0.5125292", \
                            "-0.02314918, -0.01946807, -0.007659465, 0.001605808, 0.009798929, 0.02407156, 0.03567873, 0.04614848, 0.06470574, 0.08099252, 0.09570927, 0.1200754, 0.1416452, 0.1790806, 0.2405017, 0.3303678, 0.4036663, 0.5432573", \
                            "-0.04288717, -0.03859499, -0.02474921, -0.0138688, -0.004233817, 0.01254635, 0.02619703, 0.03850631, 0.06033264, 0.07954191, 0.0969056, 0.1257311, 0.1512226, 0.1956014, 0.2683312, 0.3746382, 0.4609162, 0.6051571", \
                            "-0.06673476, -0.06187479, -0.04610742, -0.03365936, -0.02262399, -0.003380459, 0.01228664, 0.02641249, 0.05143838, 0.07348482, 0.09344219, 0.1266048, 0.1559921, 0.2072097, 0.2911537, 0.4138315, 0.5132248, 0.6759673", \
                            "-0.09129308, -0.08596441, -0.06859531, -0.05480109, -0.04255195, -0.02116408, -0.003749254, 0.01196733, 0.03982935, 0.06435722, 0.08654869, 0.1235161, 0.1562685, 0.2134701, 0.3072955, 0.4444753, 0.5556053, 0.7372714", \
                            "-0.1163049, -0.1105943, -0.09184494, -0.07689038, -0.06356511, -0.04025772, -0.02126513, -0.004102612, 0.02628682, 0.05308707, 0.07728286, 0.1176308, 0.1534427, 0.2159786, 0.3187533, 0.4690855, 0.590896, 0.7897747", \
                            "-0.1416391, -0.1356021, -0.1156575, -0.09966305, -0.08538505, -0.06033386, -0.03991229, -0.0214427, 0.01129149, 0.04014546, 0.06620185, 0.1096479, 0.1482743, 0.2156616, 0.3267055, 0.4891327, 0.6206423, 0.8354507");
                }
                rise_transition ("katrace_delay") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.8630572, 1.075371, 1.287686, 1.5");
                    index_2 ("0.0005, 0.0018661, 0.00696467, 0.01172188, 0.01647909, 0.0259935, 0.03487095, 0.0437484, 0.0615033, 0.0792582, 0.0970131, 0.1301456, 0.1632781, 0.229543, 0.362073, 0.6093873, 0.8567015, 1.35133");
                    values ("0.009718599, 0.01132748, 0.01733458, 0.02293675, 0.028544, 0.03974811, 0.05020255, 0.06065918, 0.08156115, 0.1024699, 0.1233719, 0.1623764, 0.2013773, 0.2793812, 0.4354068, 0.7265265, 1.017658, 1.600006", \
                            "0.0111779, 0.01243749, 0.01759801, 0.02294095, 0.02854306, 0.03974757, 0.05020577, 0.06065859, 0.08155997, 0.102462, 0.1233709, 0.162377, 0.2013768, 0.2793755, 0.4354105, 0.726547, 1.017625, 1.599903", \
                            "0.01749078, 0.01900903, 0.0234049, 0.02740527, 0.03182898, 0.04142582, 0.05096824, 0.06086656, 0.08156594, 0.1024692, 0.1233704, 0.1623727, 0.2013773, 0.279385, 0.4354017, 0.7265016, 1.017633, 1.59987", \
                            "0.02261962, 0.02443431, 0.03032954, 0.03509643, 0.03906078, 0.04714216, 0.05551754, 0.06440954, 0.08324304, 0.1029926, 0.1233775, 0.1623753, 0.2013829, 0.2793901, 0.4354104, 0.7265386, 1.017637, 1.59986", \
                            "0.02705129, 0.02918582, 0.03600852, 0.04138042, 0.04621422, 0.05464097, 0.06204595, 0.07006854, 0.08740123, 0.105916, 0.1251935, 0.1626392, 0.2013885, 0.2793788, 0.4353984, 0.7265506, 1.017626, 1.599868", \
                            "0.03549314, 0.03823226, 0.04702894, 0.053864, 0.05988592, 0.07038282, 0.07905091, 0.0870478, 0.101813, 0.1179093, 0.1350399, 0.168994, 0.2047869, 0.2797283, 0.4354101, 0.7265469, 1.017662, 1.599996", \
                            "0.04272929, 0.04586537, 0.05617005, 0.06428708, 0.07141866, 0.08375577, 0.09374007, 0.1028216, 0.1192253, 0.1340213, 0.1493958, 0.1804652, 0.2136318, 0.2843429, 0.4354074, 0.7265294, 1.01771, 1.599943", \
                            "0.05046813, 0.05389506, 0.06541739, 0.07470612, 0.08296415, 0.0972375, 0.1087362, 0.1190728, 0.1374478, 0.1539244, 0.16905, 0.1973327, 0.2279964, 0.2942951, 0.4385717, 0.7265369, 1.017631, 1.600006", \
                            "0.05788909, 0.06150835, 0.07389412, 0.08409507, 0.09325354, 0.109232, 0.1221324, 0.133688, 0.1540517, 0.1720685, 0.1885697, 0.2167296, 0.2452675, 0.307646, 0.445698, 0.7265628, 1.017624, 1.59987", \
                            "0.07233816, 0.07618316, 0.08966465, 0.1011129, 0.111615, 0.130323, 0.1456217, 0.159376, 0.1835326, 0.2046261, 0.223657, 0.2556727, 0.2848142, 0.3411093, 0.4680788, 0.7335386, 1.017727, 1.599949", \
                            "0.08872263, 0.09269004, 0.1069036, 0.1192402, 0.1307472, 0.1517102, 0.1691745, 0.1850306, 0.2130205, 0.2374268, 0.2593691, 0.2957782, 0.32824, 0.3865583, 0.5030142, 0.752615, 1.024583, 1.60001", \
                            "0.1050206, 0.1090202, 0.1236668, 0.1365896, 0.1488003, 0.1713714, 0.1904672, 0.2079821, 0.2392542, 0.2666591, 0.2912136, 0.331878, 0.3678424, 0.4312858, 0.5442937, 0.7798238, 1.040676, 1.600615", \
                            "0.1212935, 0.1253064, 0.1401854, 0.1535166, 0.1662399, 0.1899829, 0.2103526, 0.2292252, 0.2632183, 0.2932083, 0.3202916, 0.3649266, 0.4042328, 0.4729937, 0.5896577, 0.8130133, 1.063363, 1.607397", \
                            "0.1376068, 0.1415882, 0.1565685, 0.1701799, 0.1832732, 0.2079436, 0.2292816, 0.2492518, 0.2855419, 0.3178954, 0.3471301, 0.3954589, 0.438046, 0.5119377, 0.6359169, 0.8506584, 1.091459, 1.620352");
                }
                fall_transition ("katrace_delay") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.8630572, 1.075371, 1.287686, 1.5");
                    index_2 ("0.0005, 0.0018661, 0.00696467, 0.01172188, 0.01647909, 0.0259935, 0.03487095, 0.0437484, 0.0615033, 0.0792582, 0.0970131, 0.1301456, 0.1632781, 0.229543, 0.362073, 0.6093873, 0.8567015, 1.35133");
                    values ("0.003723544, 0.00411034, 0.005715328, 0.007340813, 0.009060917, 0.01260956, 0.01592176, 0.01923426, 0.02586079, 0.03248507, 0.03911281, 0.0514778, 0.06384613, 0.08857266, 0.1380468, 0.230348, 0.3226415, 0.5072481", \
                            "0.00609428, 0.006653817, 0.008468546, 0.009888665, 0.01113701, 0.01393714, 0.01677376, 0.01974931, 0.02597999, 0.03248838, 0.0391143, 0.05148036, 0.06384633, 0.08857896, 0.1380442, 0.2303436, 0.3226355, 0.507248", \
                            "0.01029587, 0.01113042, 0.01378171, 0.0158582, 0.0177012, 0.02093559, 0.02359346, 0.02598993, 0.03076135, 0.03603453, 0.04163762, 0.05269026, 0.06429642, 0.08857847, 0.1380447, 0.2303379, 0.3226408, 0.5072524", \
                            "0.01422166, 0.01531193, 0.01875864, 0.02142608, 0.02376622, 0.02783535, 0.03115525, 0.0341623, 0.03952798, 0.04427786, 0.04889106, 0.05834889, 0.06860126, 0.09059036, 0.138063, 0.2303522, 0.3226659, 0.5072719", \
                            "0.01768223, 0.01897094, 0.02306249, 0.02622592, 0.0289997, 0.03379638, 0.03768132, 0.04118458, 0.04741945, 0.05293132, 0.05796267, 0.06651032, 0.07558084, 0.09558276, 0.1399862, 0.2303488, 0.3226455, 0.5072656", \
                            "0.02492395, 0.02653601, 0.03170139, 0.03575206, 0.03931952, 0.04550267, 0.05050407, 0.05498093, 0.06291365, 0.06987337, 0.07619742, 0.08673765, 0.09615137, 0.1132252, 0.1515244, 0.2336402, 0.3227807, 0.5072704", \
                            "0.03166673, 0.03351398, 0.03947668, 0.04417157, 0.04834152, 0.05560317, 0.0615108, 0.06681851, 0.07617522, 0.08438169, 0.09178918, 0.1041209, 0.1151002, 0.1343787, 0.1688718, 0.2437928, 0.3273142, 0.5072816", \
                            "0.03911508, 0.04117924, 0.04787126, 0.05316369, 0.05787618, 0.06615919, 0.07291399, 0.07900696, 0.08977895, 0.09924203, 0.1077548, 0.1219183, 0.1344415, 0.1564437, 0.1930928, 0.2607323, 0.3385299, 0.5095761", \
                            "0.04635324, 0.0485921, 0.05588911, 0.06169778, 0.06687184, 0.07597127, 0.08343793, 0.09020625, 0.1021947, 0.1127382, 0.1222707, 0.138042, 0.1520361, 0.1764631, 0.2169232, 0.2815215, 0.3540813, 0.5169672", \
                            "0.06044681, 0.06295083, 0.07121466, 0.07786467, 0.0837882, 0.09428257, 0.1029112, 0.1107473, 0.1247634, 0.1371758, 0.1483941, 0.1670391, 0.1835478, 0.2123007, 0.2597324, 0.3301955, 0.3941988, 0.5424153", \
                            "0.07637335, 0.0790634, 0.08813751, 0.09555489, 0.1022176, 0.1140122, 0.1237038, 0.1325795, 0.1484634, 0.1625696, 0.1753997, 0.1968066, 0.2158376, 0.2488951, 0.3033706, 0.3837545, 0.4499601, 0.5835494", \
                            "0.09218105, 0.09495295, 0.1046122, 0.1126234, 0.1198865, 0.1327863, 0.1434481, 0.1531476, 0.1706062, 0.1861437, 0.2003275, 0.2240732, 0.2452773, 0.2822184, 0.3429358, 0.4322913, 0.5055421, 0.6333905", \
                            "0.1079566, 0.110777, 0.1208001, 0.1292677, 0.1370404, 0.1508984, 0.1623928, 0.1728534, 0.1916992, 0.2085035, 0.2238539, 0.2496835, 0.2727251, 0.3130939, 0.3795773, 0.4770531, 0.5568133, 0.6892884", \
                            "0.1237782, 0.1265704, 0.1367824, 0.1456695, 0.1538251, 0.1685114, 0.1807693, 0.1919422, 0.2119883, 0.2299146, 0.2463469, 0.2739546, 0.2986899, 0.3421486, 0.4138597, 0.5190146, 0.6048797, 0.746661");
                }
            }
        }
    }
}
