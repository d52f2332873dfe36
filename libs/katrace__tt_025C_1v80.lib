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
            capacitance : 0.002056211;
            rise_capacitance : 0.002056211;
            fall_capacitance : 0.002056044;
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
                    values ("0.02166383, 0.02510714, 0.02847136, 0.03288066, 0.03721672, 0.0457637, 0.05701381, 0.06816175, 0.09032583, 0.1197378, 0.1491322, 0.2077235, 0.3642074, 0.5205066, 0.938049, 1.355727", \
                            "0.02711644, 0.03044933, 0.03374724, 0.03811046, 0.04243704, 0.05101149, 0.06231681, 0.07354016, 0.09583762, 0.1253952, 0.1548496, 0.2135984, 0.3701367, 0.5266532, 0.9440373, 1.3613", \
                            "0.04043804, 0.04421374, 0.04740329, 0.05163663, 0.05586977, 0.0643178, 0.07555917, 0.0867657, 0.1090781, 0.1387084, 0.168248, 0.2270858, 0.3838522, 0.5402216, 0.9580789, 1.375333", \
                            "0.0525616, 0.05750584, 0.0618994, 0.06716116, 0.07191786, 0.08034478, 0.09147691, 0.1025866, 0.1248305, 0.1544315, 0.1839772, 0.2428867, 0.3997377, 0.5562329, 0.9739599, 1.39141", \
                            "0.06282265, 0.06878895, 0.07408032, 0.08038331, 0.0860702, 0.09612107, 0.1076584, 0.1187018, 0.140829, 0.1703744, 0.1998942, 0.2587485, 0.4156822, 0.5724192, 0.9900051, 1.407491", \
                            "0.0826198, 0.09058692, 0.09763357, 0.1060338, 0.1135527, 0.1268016, 0.141976, 0.1552394, 0.178231, 0.2076043, 0.2370057, 0.2958257, 0.4526747, 0.6094223, 1.027289, 1.444566", \
                            "0.0993957, 0.109008, 0.1175397, 0.1276991, 0.1368032, 0.152818, 0.1710783, 0.1869876, 0.2143436, 0.2451532, 0.2744599, 0.3330664, 0.4898874, 0.6464129, 1.064572, 1.481913", \
                            "0.1323736, 0.1449842, 0.1562333, 0.1697016, 0.1818146, 0.2031544, 0.2274716, 0.2486222, 0.2847061, 0.3249627, 0.3595935, 0.4196651, 0.5760518, 0.7323579, 1.150117, 1.567602", \
                            "0.161273, 0.1761727, 0.1895352, 0.2056075, 0.2201332, 0.2458108, 0.2751738, 0.3007228, 0.3443543, 0.3928447, 0.4343779, 0.5047292, 0.6626145, 0.8189118, 1.236534, 1.654298", \
                            "0.191894, 0.2088998, 0.2242407, 0.2427908, 0.2596338, 0.2895046, 0.3238449, 0.3537967, 0.4050385, 0.461942, 0.5105674, 0.5926647, 0.7626963, 0.9186809, 1.335612, 1.753467", \
                            "0.220729, 0.2394996, 0.2565145, 0.2771158, 0.2959076, 0.3293736, 0.3680411, 0.4018832, 0.4599118, 0.5243538, 0.5794386, 0.6722555, 0.8619676, 1.018667, 1.435392, 1.85306", \
                            "0.2483351, 0.2686504, 0.2871222, 0.3095379, 0.3300175, 0.3666219, 0.4090919, 0.4464011, 0.5105108, 0.581935, 0.6430238, 0.7457851, 0.9549237, 1.118967, 1.5352, 1.952553", \
                            "0.2750395, 0.2967789, 0.3164895, 0.3405489, 0.3625249, 0.4019415, 0.4478198, 0.4882397, 0.5580111, 0.6357678, 0.702278, 0.814448, 1.041978, 1.218692, 1.635349, 2.051971");
                }
                cell_fall ("katrace_delay") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.8630572, 1.075371, 1.287686, 1.5");
                    index_2 ("0.0005, 0.000917585, 0.00133517, 0.00189271, 0.00245025, 0.00356533, 0.005054152, 0.006542975, 0.00952062, 0.01349627, 0.01747191, 0.0254232, 0.04665575, 0.0678883, 0.1245862, 0.181284");
                    values ("0.01224452, 0.01372745, 0.01517147, 0.01706062, 0.01892157, 0.02259601, 0.02745074, 0.03227714, 0.0418921, 0.05469305, 0.06748544, 0.09304528, 0.1612549, 0.2294481, 0.4115452, 0.5936324", \
                            "0.01654684, 0.01831957, 0.01985844, 0.02176367, 0.02364342, 0.02735344, 0.03224541, 0.03709892, 0.04674872, 0.05957914, 0.07238163, 0.09796009, 0.1661967, 0.2344027, 0.4165161, 0.5985787", \
                            "0.02222828, 0.02503909, 0.02754419, 0.03054549, 0.03324411, 0.03802058, 0.04352111, 0.04841169, 0.05807556, 0.07092718, 0.08374618, 0.109344, 0.1775986, 0.2458027, 0.4279389, 0.6100407", \
                            "0.02588729, 0.02959755, 0.03290256, 0.03686627, 0.04042861, 0.04673836, 0.05397515, 0.06030612, 0.07125354, 0.08413979, 0.09694588, 0.1225292, 0.1907845, 0.2590004, 0.4410912, 0.623189", \
                            "0.02810078, 0.03256939, 0.03655498, 0.04130613, 0.04559395, 0.05316752, 0.06186, 0.06947517, 0.08255961, 0.09729318, 0.1102467, 0.1357901, 0.2040063, 0.2722023, 0.4543037, 0.6363819", \
                            "0.03031649, 0.03623997, 0.04152121, 0.04781418, 0.05349099, 0.06349621, 0.07497094, 0.08502036, 0.1022191, 0.1215257, 0.138175, 0.1665536, 0.2346216, 0.3027679, 0.4847885, 0.6668609", \
                            "0.03026076, 0.03740789, 0.04375756, 0.05135516, 0.05818874, 0.07024673, 0.08405, 0.0960959, 0.1167987, 0.1399268, 0.159854, 0.1937271, 0.2654294, 0.3334481, 0.515369, 0.6973774", \
                            "0.02568372, 0.03512317, 0.04353474, 0.0536038, 0.06264224, 0.07861101, 0.09690822, 0.1128324, 0.1402067, 0.1706824, 0.1968839, 0.241303, 0.3327361, 0.4046208, 0.5860404, 0.7678622", \
                            "0.01764482, 0.02899638, 0.03908999, 0.05118558, 0.0620631, 0.08131945, 0.103342, 0.1225397, 0.1553981, 0.1921167, 0.2235617, 0.2768418, 0.3862052, 0.4714637, 0.6571043, 0.838655", \
                            "0.005953549, 0.01915657, 0.03093443, 0.0450632, 0.05778275, 0.08024786, 0.1059703, 0.1284789, 0.1669537, 0.2099019, 0.2467652, 0.3089702, 0.4364282, 0.5355772, 0.7393894, 0.9205049", \
                            "-0.007430207, 0.00742083, 0.02064218, 0.0365231, 0.0508833, 0.07619877, 0.1052608, 0.1307025, 0.1742439, 0.2227712, 0.2643425, 0.3347164, 0.4785156, 0.5899726, 0.8184913, 1.002658", \
                            "-0.021993, -0.005713957, 0.008852142, 0.02636083, 0.04213737, 0.07010063, 0.1021723, 0.1301697, 0.1783553, 0.231967, 0.2779906, 0.3556969, 0.514358, 0.637386, 0.8889316, 1.085072", \
                            "-0.03746809, -0.01983227, -0.004049179, 0.01486755, 0.03202094, 0.06236246, 0.09716997, 0.1276508, 0.1800251, 0.2385122, 0.288525, 0.3731942, 0.5457652, 0.6795317, 0.9523967, 1.164688");
                }
                rise_transition ("katrace_delay") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.8630572, 1.075371, 1.287686, 1.5");
                    index_2 ("0.0005, 0.000917585, 0.00133517, 0.00189271, 0.00245025, 0.00356533, 0.005054152, 0.006542975, 0.00952062, 0.01349627, 0.01747191, 0.0254232, 0.04665575, 0.0678883, 0.1245862, 0.181284");
                    values ("0.01655693, 0.02094278, 0.02532548, 0.03117757, 0.03703349, 0.04873742, 0.06436612, 0.07998316, 0.1112398, 0.152956, 0.1946629, 0.2781044, 0.5009057, 0.7236396, 1.318582, 1.913658", \
                            "0.01655897, 0.02094285, 0.02532518, 0.03118084, 0.03703319, 0.04873317, 0.06435893, 0.07998132, 0.1112422, 0.152958, 0.1946749, 0.2781086, 0.5008769, 0.7237187, 1.318564, 1.91359", \
                            "0.02104345, 0.02423196, 0.0277219, 0.03269394, 0.03791297, 0.0488786, 0.06436396, 0.07998826, 0.1112432, 0.1529459, 0.19466, 0.2781153, 0.500873, 0.7236957, 1.318703, 1.913444", \
                            "0.02827127, 0.03176254, 0.03446796, 0.03847687, 0.04283648, 0.05235414, 0.06611176, 0.08063784, 0.111234, 0.1529451, 0.1946594, 0.2781018, 0.5008713, 0.7236796, 1.318531, 1.913423", \
                            "0.03421559, 0.03816799, 0.04176197, 0.04617078, 0.04984275, 0.05810766, 0.07046491, 0.08380295, 0.1123984, 0.1529494, 0.1946569, 0.2781053, 0.5008653, 0.723663, 1.318625, 1.913436", \
                            "0.04632916, 0.05136941, 0.0558839, 0.0612575, 0.06621226, 0.07511807, 0.08550834, 0.09654332, 0.1212527, 0.157628, 0.1963255, 0.2781101, 0.5009048, 0.7237239, 1.318679, 1.913383", \
                            "0.05674481, 0.06285597, 0.06826101, 0.07464712, 0.0804332, 0.09067802, 0.1027475, 0.1134723, 0.1350294, 0.1677739, 0.2034881, 0.280324, 0.5008698, 0.7236312, 1.318661, 1.913442", \
                            "0.07674288, 0.08505855, 0.09237042, 0.1009398, 0.1085783, 0.1219641, 0.1372096, 0.1506273, 0.1743164, 0.202189, 0.2321313, 0.2992313, 0.5032176, 0.7236554, 1.318652, 1.913499", \
                            "0.09346165, 0.103609, 0.1125133, 0.1231111, 0.1324893, 0.1487973, 0.1672024, 0.1831682, 0.2107036, 0.2422434, 0.2701854, 0.3292843, 0.5167507, 0.7262001, 1.3187, 1.913642", \
                            "0.1105022, 0.1223211, 0.1328805, 0.1454135, 0.1565199, 0.1759892, 0.1977606, 0.2165906, 0.2485235, 0.2845039, 0.3159907, 0.3720315, 0.5429838, 0.7397011, 1.318643, 1.913635", \
                            "0.1261314, 0.1393539, 0.1512224, 0.1653831, 0.1781145, 0.2003654, 0.2252781, 0.2468237, 0.2830336, 0.3233051, 0.3581719, 0.4188742, 0.5767227, 0.762083, 1.319916, 1.913652", \
                            "0.1408316, 0.155213, 0.16814, 0.1838351, 0.1979381, 0.2226352, 0.2505999, 0.2745358, 0.3148895, 0.3595265, 0.3975418, 0.4631186, 0.6163102, 0.7907771, 1.328115, 1.91358", \
                            "0.1548948, 0.1702404, 0.1841799, 0.201058, 0.2164127, 0.2433613, 0.2740864, 0.3004384, 0.3448532, 0.3933998, 0.4349566, 0.5052922, 0.659754, 0.8248702, 1.342143, 1.91425");
                }
                fall_transition ("katrace_delay") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.8630572, 1.075371, 1.287686, 1.5");
                    index_2 ("0.0005, 0.000917585, 0.00133517, 0.00189271, 0.00245025, 0.00356533, 0.005054152, 0.006542975, 0.00952062, 0.01349627, 0.01747191, 0.0254232, 0.04665575, 0.0678883, 0.1245862, 0.181284");
                    values ("0.006624899, 0.008382484, 0.01014205, 0.01249339, 0.01484763, 0.01955766, 0.02584479, 0.03213587, 0.04471752, 0.06151198, 0.07831552, 0.1119161, 0.2016375, 0.2913675, 0.5309509, 0.770545", \
                            "0.008441622, 0.009735773, 0.01114838, 0.01315169, 0.01526035, 0.01966231, 0.02584506, 0.03213623, 0.04472099, 0.06151524, 0.07831065, 0.1119091, 0.2016337, 0.2913354, 0.5309624, 0.7705657", \
                            "0.01395198, 0.01575676, 0.01738244, 0.01935988, 0.02118406, 0.02445285, 0.02925192, 0.03447413, 0.04568239, 0.06164369, 0.07831788, 0.1119209, 0.2016248, 0.2913647, 0.5309369, 0.7705356", \
                            "0.01922202, 0.02151319, 0.02356564, 0.02603923, 0.02829127, 0.03235631, 0.03714645, 0.04143423, 0.05084773, 0.06489251, 0.07997385, 0.1120395, 0.2016271, 0.2913377, 0.5309609, 0.7705441", \
                            "0.02388885, 0.02662146, 0.02904467, 0.03194965, 0.03457439, 0.03929818, 0.04481957, 0.0497478, 0.0584907, 0.07086042, 0.08454082, 0.1142826, 0.2016459, 0.2913608, 0.5309495, 0.7705682", \
                            "0.03331911, 0.03691776, 0.04007322, 0.04384606, 0.04725007, 0.05324554, 0.06020702, 0.0664006, 0.07717744, 0.08966984, 0.1009711, 0.1261481, 0.2047092, 0.2914126, 0.5309463, 0.7705225", \
                            "0.04165933, 0.04596764, 0.04977182, 0.05427989, 0.0583401, 0.06548597, 0.07367993, 0.08091754, 0.09355855, 0.1079328, 0.1206821, 0.1434945, 0.2143519, 0.2952892, 0.5309674, 0.7705032", \
                            "0.05860105, 0.06431194, 0.06932485, 0.07529813, 0.08061451, 0.08995388, 0.1006279, 0.110018, 0.1261477, 0.1444505, 0.160412, 0.1880784, 0.2501409, 0.3197475, 0.5349786, 0.7705689", \
                            "0.07375052, 0.08060958, 0.08663853, 0.09379293, 0.1001746, 0.1114557, 0.1242488, 0.1353974, 0.1546079, 0.176198, 0.1948934, 0.2271394, 0.2959981, 0.3571123, 0.5530989, 0.7750701", \
                            "0.08987755, 0.09788965, 0.1049474, 0.1132809, 0.1207891, 0.1339432, 0.1488579, 0.1618947, 0.1841859, 0.2091943, 0.2307606, 0.2676958, 0.3459846, 0.4091994, 0.586192, 0.7934143", \
                            "0.1050666, 0.1140684, 0.1220191, 0.1314842, 0.139903, 0.154788, 0.1716136, 0.1863382, 0.2114496, 0.2393999, 0.2637455, 0.305074, 0.3918297, 0.4614729, 0.6277209, 0.8215635", \
                            "0.119514, 0.1293986, 0.1381789, 0.1486625, 0.1579889, 0.1743645, 0.1930351, 0.2092042, 0.237008, 0.267893, 0.2945335, 0.3398843, 0.4344584, 0.5100306, 0.6760821, 0.8578037", \
                            "0.1334731, 0.1441892, 0.1537581, 0.1650864, 0.1752684, 0.1930348, 0.2133858, 0.2310179, 0.2611668, 0.2947945, 0.3236607, 0.3727343, 0.4746139, 0.5561291, 0.728772, 0.8993178");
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
            capacitance : 0.008225389;
            rise_capacitance : 0.008225389;
            fall_capacitance : 0.008224278;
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
                    values ("0.01847813, 0.0208514, 0.02456916, 0.02819264, 0.03390809, 0.03950597, 0.05053142, 0.06805692, 0.08543932, 0.1199923, 0.1755804, 0.231061, 0.3420683, 0.5207603, 0.6995234, 1.057226", \
                            "0.02409088, 0.02633993, 0.02992409, 0.03347507, 0.03913426, 0.0447299, 0.05580908, 0.07343137, 0.09090182, 0.1256459, 0.1813202, 0.2369596, 0.3479833, 0.5268631, 0.7057413, 1.062923", \
                            "0.03655232, 0.03949155, 0.04365057, 0.04714067, 0.05263674, 0.05812642, 0.06907778, 0.08665774, 0.1041373, 0.1389615, 0.1947862, 0.250526, 0.3616848, 0.5407028, 0.7196227, 1.076847", \
                            "0.04743942, 0.05131653, 0.0567713, 0.0615561, 0.0683223, 0.07424131, 0.0850421, 0.1024768, 0.1199172, 0.1546846, 0.2105772, 0.2663131, 0.3774618, 0.5566747, 0.7355942, 1.09341", \
                            "0.05662538, 0.06131479, 0.06790555, 0.07366638, 0.0817742, 0.08889812, 0.1012335, 0.1186111, 0.1359524, 0.1706332, 0.226472, 0.2822267, 0.3934721, 0.5726433, 0.7516576, 1.109089", \
                            "0.07434115, 0.080611, 0.08940414, 0.09707929, 0.1078736, 0.1173055, 0.1335101, 0.1551204, 0.1733758, 0.2078563, 0.2634832, 0.3191486, 0.4304369, 0.609674, 0.788492, 1.146225", \
                            "0.08942076, 0.09696231, 0.1075778, 0.116877, 0.1299274, 0.141333, 0.1608861, 0.1868612, 0.2086999, 0.2454052, 0.3009224, 0.356431, 0.4675523, 0.6468125, 0.8255873, 1.183571", \
                            "0.1194468, 0.1292024, 0.1431034, 0.1553441, 0.1726627, 0.1878505, 0.213898, 0.2484292, 0.2772723, 0.3252817, 0.3876102, 0.4429896, 0.5537622, 0.7327288, 0.9115042, 1.269294", \
                            "0.1461028, 0.1575613, 0.1739404, 0.1884673, 0.2091859, 0.2273736, 0.2587991, 0.3005133, 0.3354404, 0.3932516, 0.4677695, 0.5295419, 0.6404341, 0.8189923, 0.9979132, 1.355475", \
                            "0.1746549, 0.1876455, 0.2063496, 0.2230436, 0.2468979, 0.2680294, 0.3046762, 0.3535668, 0.3945106, 0.462375, 0.5496003, 0.6215163, 0.7405659, 0.9188518, 1.097641, 1.454692", \
                            "0.2017498, 0.2160388, 0.2366927, 0.2551647, 0.281704, 0.3053153, 0.346421, 0.4015561, 0.4479227, 0.5248728, 0.6236569, 0.7048285, 0.8382859, 1.018883, 1.197431, 1.554473", \
                            "0.2278517, 0.2432809, 0.2656166, 0.2856346, 0.3145169, 0.3402651, 0.3853294, 0.4460632, 0.4973004, 0.5825579, 0.6919356, 0.781629, 0.9289334, 1.119219, 1.297515, 1.654151", \
                            "0.2532211, 0.2696729, 0.2934764, 0.3149092, 0.3458508, 0.3735384, 0.422125, 0.4878667, 0.5435623, 0.6363609, 0.755619, 0.8535814, 1.013719, 1.21888, 1.397424, 1.754202");
                }
                cell_fall ("katrace_delay") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.8630572, 1.075371, 1.287686, 1.5");
                    index_2 ("0.0005, 0.00161275, 0.00340734, 0.00520193, 0.008096147, 0.01099037, 0.0167788, 0.02611415, 0.0354495, 0.0541202, 0.0842314, 0.1143426, 0.174565, 0.2716885, 0.368812, 0.563059");
                    values ("0.01085902, 0.0118926, 0.01349718, 0.01505214, 0.01750087, 0.01990556, 0.02465276, 0.03222804, 0.03976847, 0.05480497, 0.07901438, 0.1032002, 0.1515732, 0.2295673, 0.3075549, 0.4635208", \
                            "0.01471742, 0.01610108, 0.01805456, 0.01973886, 0.02220732, 0.02463793, 0.0294268, 0.0370521, 0.04462029, 0.05968745, 0.08392358, 0.1081227, 0.1565108, 0.2345154, 0.3124853, 0.4684734", \
                            "0.01932414, 0.02151743, 0.02462353, 0.02734833, 0.03120045, 0.03458888, 0.04044607, 0.04836482, 0.05594155, 0.07103422, 0.09529482, 0.1195154, 0.1679066, 0.2459114, 0.3239038, 0.4798887", \
                            "0.02205343, 0.02494689, 0.02904188, 0.03264046, 0.03773126, 0.04220592, 0.04992587, 0.06024955, 0.06898785, 0.08424904, 0.1084882, 0.1326996, 0.181097, 0.2591034, 0.337085, 0.4930895", \
                            "0.02348367, 0.02696638, 0.03190475, 0.03623054, 0.04235858, 0.04773909, 0.05701162, 0.06939549, 0.07986314, 0.09740552, 0.1217655, 0.1459504, 0.1943182, 0.2723063, 0.350305, 0.5062805", \
                            "0.02419349, 0.0288168, 0.03535783, 0.04110185, 0.04920326, 0.05631958, 0.06857076, 0.08490057, 0.0986572, 0.1216791, 0.1516242, 0.1767153, 0.2249606, 0.3028613, 0.3808147, 0.5367267", \
                            "0.0228756, 0.02845661, 0.03633829, 0.04325693, 0.05303164, 0.06159904, 0.07633853, 0.09601535, 0.1125331, 0.1401022, 0.1759306, 0.2056723, 0.2557943, 0.3335533, 0.4114233, 0.5672745", \
                            "0.01591567, 0.02329154, 0.03371262, 0.04288224, 0.05581117, 0.06716058, 0.08669248, 0.1126836, 0.1345612, 0.1709044, 0.2179795, 0.2569297, 0.3212928, 0.4047308, 0.4823196, 0.6379389", \
                            "0.005946992, 0.01478125, 0.02730132, 0.03829251, 0.05383192, 0.06748897, 0.09102081, 0.1223495, 0.1486209, 0.1924374, 0.2488999, 0.2956495, 0.3725595, 0.4715955, 0.5536796, 0.7088829", \
                            "-0.007639043, 0.002619825, 0.01718902, 0.03000671, 0.04816832, 0.064118, 0.09160762, 0.1282634, 0.1590726, 0.2102679, 0.2763077, 0.3308209, 0.4205189, 0.5356973, 0.6307214, 0.7910126", \
                            "-0.0226908, -0.01117259, 0.005182144, 0.01960629, 0.04004673, 0.05799837, 0.08906861, 0.1304745, 0.1652116, 0.2231136, 0.2978272, 0.3593164, 0.4605924, 0.5902013, 0.6968918, 0.8730953", \
                            "-0.03873922, -0.02609926, -0.008133763, 0.007700372, 0.03020211, 0.05003222, 0.08424546, 0.1299701, 0.1683712, 0.2323858, 0.315072, 0.382989, 0.4946323, 0.6375651, 0.7551613, 0.9488325", \
                            "-0.05552236, -0.04188146, -0.02245357, -0.005328633, 0.01904569, 0.04055167, 0.07769943, 0.1273801, 0.1692129, 0.2389631, 0.3288611, 0.4029477, 0.5242896, 0.6797834, 0.8074031, 1.017261");
                }
                rise_transition ("katrace_delay") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.8630572, 1.075371, 1.287686, 1.5");
                    index_2 ("0.0005, 0.00161275, 0.00340734, 0.00520193, 0.008096147, 0.01099037, 0.0167788, 0.02611415, 0.0354495, 0.0541202, 0.0842314, 0.1143426, 0.174565, 0.2716885, 0.368812, 0.563059");
                    values ("0.01262522, 0.01554283, 0.02025012, 0.02496289, 0.0325593, 0.04015583, 0.05534643, 0.07983815, 0.1043333, 0.1533104, 0.2323043, 0.3112995, 0.4692856, 0.7239957, 0.9787816, 1.48844", \
                            "0.01274967, 0.01554612, 0.02025025, 0.02495819, 0.03255858, 0.04015579, 0.05533748, 0.07982962, 0.1043309, 0.1532981, 0.2323016, 0.3112984, 0.4692859, 0.7240936, 0.9788795, 1.488244", \
                            "0.01857504, 0.0203596, 0.02371155, 0.02742492, 0.03390351, 0.04077502, 0.05534446, 0.07983784, 0.1043222, 0.1532996, 0.2323072, 0.3113006, 0.4692868, 0.724085, 0.9788533, 1.488371", \
                            "0.02475701, 0.02739305, 0.03123516, 0.03424536, 0.03947177, 0.0452866, 0.05804889, 0.08049487, 0.1043253, 0.1532986, 0.2323046, 0.3112918, 0.4692623, 0.7240829, 0.9788886, 1.488464", \
                            "0.03015982, 0.03322098, 0.0375646, 0.04147492, 0.04700389, 0.05192153, 0.06317549, 0.08368749, 0.1059076, 0.1533202, 0.2323041, 0.3112713, 0.4692939, 0.7240906, 0.9788814, 1.488319", \
                            "0.04104711, 0.04504344, 0.05061132, 0.05552583, 0.06245952, 0.06866074, 0.07964412, 0.09646692, 0.1155629, 0.1579407, 0.23265, 0.311299, 0.4692937, 0.7240773, 0.9787415, 1.488415", \
                            "0.05030693, 0.05518107, 0.06193421, 0.06782119, 0.07605878, 0.08330091, 0.0959703, 0.1133902, 0.1300086, 0.1680841, 0.2374194, 0.3122315, 0.4692701, 0.7240794, 0.9788042, 1.488333", \
                            "0.0679936, 0.07459234, 0.08381443, 0.09178559, 0.1028041, 0.1124036, 0.1287243, 0.1504914, 0.1693674, 0.2023898, 0.2614066, 0.3277982, 0.472746, 0.7240637, 0.9787301, 1.488415", \
                            "0.08293084, 0.09087456, 0.1020895, 0.1118358, 0.125379, 0.1370879, 0.156877, 0.1829519, 0.2049089, 0.2423501, 0.2958651, 0.3550757, 0.488414, 0.7264123, 0.9788689, 1.488304", \
                            "0.09836002, 0.107529, 0.1205486, 0.1320558, 0.1481549, 0.1620861, 0.1856837, 0.2164005, 0.2419792, 0.2847804, 0.3420083, 0.3950899, 0.5166289, 0.7401007, 0.9817389, 1.488381", \
                            "0.1127248, 0.1228248, 0.1373565, 0.1502418, 0.1685288, 0.1843992, 0.2114536, 0.246507, 0.2756627, 0.3235512, 0.3865738, 0.440686, 0.5524203, 0.7625122, 0.9933936, 1.488344", \
                            "0.1263901, 0.1372606, 0.1530102, 0.1671352, 0.1872416, 0.2048752, 0.2350717, 0.2743258, 0.3067701, 0.3597456, 0.4284111, 0.4870204, 0.5936165, 0.7912319, 1.012375, 1.491947", \
                            "0.1395181, 0.1510923, 0.1679172, 0.1830794, 0.2048357, 0.2239866, 0.2569833, 0.300194, 0.3357292, 0.393837, 0.4684048, 0.5305291, 0.6382317, 0.8251152, 1.03662, 1.501775");
                }
                fall_transition ("katrace_delay") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.8630572, 1.075371, 1.287686, 1.5");
                    index_2 ("0.0005, 0.00161275, 0.00340734, 0.00520193, 0.008096147, 0.01099037, 0.0167788, 0.02611415, 0.0354495, 0.0541202, 0.0842314, 0.1143426, 0.174565, 0.2716885, 0.368812, 0.563059");
                    values ("0.005052342, 0.006219062, 0.008104967, 0.009996146, 0.013049, 0.01610233, 0.02221641, 0.03207588, 0.0419338, 0.06166344, 0.09347133, 0.1252777, 0.1888878, 0.2914803, 0.3941094, 0.5993036", \
                            "0.007298918, 0.008168739, 0.009524222, 0.01102642, 0.01364492, 0.01640989, 0.02222853, 0.03207519, 0.04193715, 0.06165742, 0.09347094, 0.1252771, 0.1888901, 0.2915148, 0.3941134, 0.5993079", \
                            "0.01211573, 0.01350292, 0.0154814, 0.01725231, 0.01980899, 0.02208919, 0.02642512, 0.03442169, 0.04312349, 0.06179453, 0.09346948, 0.1252791, 0.1888966, 0.2915077, 0.3941149, 0.5993165", \
                            "0.01685156, 0.01864236, 0.02117318, 0.02340206, 0.0265911, 0.02942408, 0.03445786, 0.04137742, 0.0486575, 0.06501416, 0.09420549, 0.1252795, 0.188888, 0.2914995, 0.3941205, 0.5993349", \
                            "0.02104932, 0.02319788, 0.0262143, 0.02884539, 0.03259527, 0.0359089, 0.04171567, 0.04967878, 0.05660457, 0.07094162, 0.0976572, 0.1267293, 0.1889026, 0.2915113, 0.394098, 0.5993292", \
                            "0.02956998, 0.03241402, 0.03637963, 0.03982452, 0.04466806, 0.04894132, 0.05632971, 0.06633112, 0.07493815, 0.08973688, 0.1119027, 0.1370637, 0.1929323, 0.2915546, 0.3940956, 0.5993199", \
                            "0.03712637, 0.04056045, 0.04531972, 0.04948035, 0.05526133, 0.0603392, 0.06910854, 0.08088113, 0.09093375, 0.1080818, 0.1311536, 0.1529871, 0.2034472, 0.2954129, 0.3943111, 0.5993239", \
                            "0.05261912, 0.05716043, 0.063467, 0.06894636, 0.07659911, 0.08325447, 0.09466746, 0.1099344, 0.1228214, 0.1445333, 0.1734256, 0.1979108, 0.2412723, 0.3199571, 0.4083215, 0.6009115", \
                            "0.0665763, 0.07202593, 0.0795953, 0.08615514, 0.09537325, 0.1033753, 0.1171133, 0.1353058, 0.1506352, 0.1763444, 0.2101651, 0.2387774, 0.2872221, 0.3570816, 0.4364829, 0.614586", \
                            "0.08152511, 0.087837, 0.09667146, 0.1043747, 0.1151313, 0.1245097, 0.1405391, 0.1617783, 0.1795512, 0.2093468, 0.2482555, 0.2809261, 0.3359328, 0.4091354, 0.4798932, 0.6430964", \
                            "0.09567599, 0.1027342, 0.1126849, 0.1213592, 0.1335109, 0.1441465, 0.1622325, 0.1862042, 0.2061955, 0.2397252, 0.283229, 0.3196985, 0.3808372, 0.4616304, 0.5308538, 0.680525", \
                            "0.1092049, 0.1169841, 0.127962, 0.1374929, 0.1509554, 0.1625526, 0.1826011, 0.2091319, 0.2311502, 0.2681051, 0.315889, 0.3559067, 0.4224241, 0.5101358, 0.5845704, 0.7251431", \
                            "0.1223893, 0.1307565, 0.142614, 0.1529694, 0.1675408, 0.1803126, 0.2021179, 0.2307825, 0.254917, 0.295055, 0.3468044, 0.389955, 0.4619079, 0.5562553, 0.6358104, 0.7747693");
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
            capacitance : 0.01645078;
            rise_capacitance : 0.01645078;
            fall_capacitance : 0.01644861;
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
                    values ("0.01793793, 0.0193221, 0.02174669, 0.02411626, 0.02825585, 0.03230921, 0.04025223, 0.05413513, 0.06782766, 0.0950277, 0.1432758, 0.1913976, 0.287628, 0.459044, 0.6307888, 0.9737561", \
                            "0.02358224, 0.02488715, 0.0271969, 0.02948802, 0.03353973, 0.03754918, 0.04547877, 0.05943243, 0.07322443, 0.1005589, 0.1489517, 0.1971851, 0.2934072, 0.4650662, 0.6366089, 0.9799626", \
                            "0.03584064, 0.03762962, 0.04053657, 0.04316956, 0.04720207, 0.05108921, 0.05886082, 0.0726735, 0.08643854, 0.1138097, 0.1623254, 0.2107052, 0.3071652, 0.4787833, 0.6506627, 0.9938811", \
                            "0.04649791, 0.04886112, 0.05269095, 0.05614459, 0.06163646, 0.06651313, 0.0749614, 0.08861405, 0.1022817, 0.1295571, 0.1780652, 0.2264802, 0.3229465, 0.4949224, 0.6666222, 1.009861", \
                            "0.05548712, 0.05834643, 0.06297738, 0.06714683, 0.07375634, 0.07960879, 0.08979195, 0.1048204, 0.1183877, 0.1455633, 0.194014, 0.2423629, 0.3388311, 0.5108857, 0.6826916, 1.0257", \
                            "0.07282361, 0.07664036, 0.08283182, 0.088396, 0.09720916, 0.1049929, 0.1184879, 0.1382888, 0.1548708, 0.1829079, 0.2311615, 0.279418, 0.3758191, 0.5477692, 0.7196614, 1.062673", \
                            "0.08759775, 0.09218443, 0.0996332, 0.1063538, 0.1170359, 0.1264461, 0.1427589, 0.1666503, 0.1865693, 0.2196155, 0.2686067, 0.3167712, 0.4130945, 0.5850306, 0.7566725, 1.100002", \
                            "0.1029076, 0.1082249, 0.1168863, 0.1247242, 0.1372132, 0.14827, 0.1674366, 0.1955266, 0.2188711, 0.2574116, 0.3119963, 0.3600205, 0.4561052, 0.6278194, 0.799531, 1.143213", \
                            "0.1170821, 0.1230077, 0.1327016, 0.1414963, 0.1555533, 0.1680417, 0.1897484, 0.2215937, 0.2480135, 0.2916275, 0.3530325, 0.4033745, 0.499302, 0.6710034, 0.8425592, 1.185796", \
                            "0.1433602, 0.1502862, 0.1616634, 0.1720482, 0.1887151, 0.2036472, 0.2296601, 0.2680634, 0.3000344, 0.3527205, 0.4265239, 0.4863861, 0.5861632, 0.7573845, 0.9290404, 1.272276", \
                            "0.1715551, 0.1793935, 0.1923152, 0.2041677, 0.2233305, 0.2404945, 0.2706773, 0.3155333, 0.3530169, 0.4148843, 0.5014125, 0.5713627, 0.6851717, 0.857412, 1.028622, 1.371398", \
                            "0.1983341, 0.2069608, 0.2211843, 0.2342743, 0.2554899, 0.2745658, 0.3082739, 0.3586378, 0.400931, 0.4709707, 0.5690428, 0.6481502, 0.7764983, 0.9575778, 1.128564, 1.47121", \
                            "0.2241764, 0.2334819, 0.2488424, 0.2629945, 0.2859843, 0.3067555, 0.3435465, 0.3987645, 0.4453505, 0.5228811, 0.6314074, 0.7190964, 0.8607417, 1.057659, 1.22879, 1.570883", \
                            "0.2493039, 0.259204, 0.2755843, 0.2907052, 0.3152832, 0.3375318, 0.3770385, 0.436633, 0.4871389, 0.571388, 0.6897315, 0.7852659, 0.9396153, 1.153246, 1.328884, 1.671042");
                }
                cell_fall ("katrace_delay") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.8630572, 1.075371, 1.287686, 1.5");
                    index_2 ("0.0005, 0.00178511, 0.00407917, 0.00637323, 0.01046837, 0.01456352, 0.0227538, 0.03737435, 0.0519949, 0.081236, 0.1334345, 0.185633, 0.29003, 0.47639, 0.66275, 1.03547");
                    values ("0.01062197, 0.01122746, 0.01228016, 0.01330279, 0.0150805, 0.01681748, 0.02022495, 0.02620706, 0.03213418, 0.04393504, 0.06493677, 0.08591319, 0.1278448, 0.2026719, 0.2774752, 0.4271253", \
                            "0.01438425, 0.01522546, 0.0165933, 0.01782857, 0.01976684, 0.02151781, 0.02495963, 0.0309936, 0.03695576, 0.04879603, 0.06983356, 0.09082213, 0.1327719, 0.2076031, 0.2824271, 0.4320828", \
                            "0.01879468, 0.02012658, 0.02229992, 0.02426344, 0.02739194, 0.03016938, 0.03501489, 0.0421843, 0.0482684, 0.06012575, 0.08119232, 0.102203, 0.1441617, 0.2190221, 0.2938602, 0.443513", \
                            "0.02134907, 0.02310941, 0.02597424, 0.02856825, 0.03270371, 0.0363728, 0.04277157, 0.05221458, 0.06013255, 0.07336595, 0.09439375, 0.1153921, 0.1573508, 0.2322038, 0.3070444, 0.4566702", \
                            "0.02263877, 0.02476109, 0.02820662, 0.03133532, 0.03631374, 0.04071839, 0.0484157, 0.05974621, 0.06925467, 0.08508851, 0.1077002, 0.1286597, 0.1705825, 0.245426, 0.3202522, 0.4698658", \
                            "0.02306907, 0.02588494, 0.03046378, 0.03460093, 0.041196, 0.047036, 0.05719917, 0.07218632, 0.08474172, 0.1055317, 0.135011, 0.1591484, 0.2012737, 0.2760021, 0.350776, 0.5003505", \
                            "0.02153321, 0.0249219, 0.03043714, 0.03544074, 0.04337162, 0.05042021, 0.06266161, 0.08070176, 0.0957793, 0.1207806, 0.1561035, 0.184884, 0.2321359, 0.3067178, 0.3814113, 0.5309068", \
                            "0.01832527, 0.02229719, 0.02876336, 0.03459895, 0.04391239, 0.05217036, 0.06650051, 0.08761821, 0.1052475, 0.1344742, 0.175682, 0.2092631, 0.2640969, 0.342288, 0.4168281, 0.5662086", \
                            "0.01413071, 0.01861198, 0.02592349, 0.03250925, 0.04302904, 0.0523476, 0.06859446, 0.09247633, 0.1123873, 0.1454039, 0.1919124, 0.2297241, 0.2914472, 0.3778068, 0.4524075, 0.6015838", \
                            "0.003808261, 0.009181145, 0.01793415, 0.02585401, 0.03847762, 0.04968883, 0.06919343, 0.09795512, 0.1219633, 0.161706, 0.2176404, 0.2629952, 0.3368921, 0.4399331, 0.5234529, 0.6725953", \
                            "-0.01012944, -0.003884494, 0.006283287, 0.01550926, 0.03021591, 0.04330243, 0.06610172, 0.09971629, 0.1278142, 0.174346, 0.23981, 0.2927667, 0.3790496, 0.4988903, 0.5958113, 0.7548604", \
                            "-0.02545868, -0.0184841, -0.007045735, 0.003287388, 0.01984216, 0.03455958, 0.06028477, 0.09822042, 0.1299504, 0.1825639, 0.2564779, 0.316461, 0.413765, 0.5487762, 0.6577582, 0.835212", \
                            "-0.04178931, -0.03411596, -0.0215802, -0.01020883, 0.007963942, 0.02420152, 0.05248926, 0.09434979, 0.1293948, 0.1875844, 0.2692886, 0.3355082, 0.4430877, 0.5918735, 0.7121432, 0.9072274", \
                            "-0.05881704, -0.05056042, -0.03701109, -0.02471518, -0.005011133, 0.01252268, 0.04323399, 0.08870631, 0.126837, 0.190051, 0.2790566, 0.3511873, 0.4682382, 0.6300111, 0.7606565, 0.9721888");
                }
                rise_transition ("katrace_delay") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.8630572, 1.075371, 1.287686, 1.5");
                    index_2 ("0.0005, 0.00178511, 0.00407917, 0.00637323, 0.01046837, 0.01456352, 0.0227538, 0.03737435, 0.0519949, 0.081236, 0.1334345, 0.185633, 0.29003, 0.47639, 0.66275, 1.03547");
                    values ("0.01197152, 0.01365471, 0.01666038, 0.01966866, 0.02504727, 0.03042068, 0.04116918, 0.06035175, 0.07952987, 0.1178928, 0.1863666, 0.2548238, 0.3917657, 0.6361907, 0.8806727, 1.369502", \
                            "0.01216472, 0.01367692, 0.01666123, 0.01967041, 0.0250452, 0.03042269, 0.04117056, 0.06035263, 0.07952925, 0.1178911, 0.18635, 0.2548313, 0.3917621, 0.6361453, 0.880587, 1.369538", \
                            "0.01821543, 0.01916794, 0.02111497, 0.0232769, 0.02749377, 0.03203265, 0.04172255, 0.06034753, 0.07953184, 0.1178765, 0.1863579, 0.2548211, 0.3917358, 0.6361913, 0.8806359, 1.369534", \
                            "0.02411961, 0.02571885, 0.02835572, 0.03078814, 0.03429658, 0.03792495, 0.04610593, 0.0624913, 0.0802042, 0.1178965, 0.1863532, 0.2548161, 0.3917526, 0.6361991, 0.8806753, 1.369578", \
                            "0.02942138, 0.03128143, 0.03430607, 0.03705988, 0.04154759, 0.0456195, 0.05261967, 0.06716344, 0.08341257, 0.1187081, 0.1863433, 0.2548304, 0.3917578, 0.6362207, 0.8806335, 1.369505", \
                            "0.04007935, 0.04250732, 0.04645381, 0.04998494, 0.05560753, 0.06061429, 0.06946349, 0.08280385, 0.09622467, 0.1268546, 0.1885069, 0.2548562, 0.3917528, 0.6361455, 0.8806751, 1.369476", \
                            "0.04911098, 0.05209599, 0.0568981, 0.06116872, 0.0679281, 0.07387084, 0.08421269, 0.09977446, 0.1131906, 0.1400066, 0.1961602, 0.258362, 0.3917813, 0.6361976, 0.8805763, 1.369477", \
                            "0.05820333, 0.0617646, 0.06745973, 0.07257021, 0.08054592, 0.08753027, 0.0995816, 0.1173128, 0.1324538, 0.1587224, 0.2094796, 0.2672592, 0.3938895, 0.636211, 0.8805479, 1.369544", \
                            "0.06637719, 0.07041864, 0.07693931, 0.08277887, 0.09192185, 0.09986903, 0.1135894, 0.1335103, 0.1502989, 0.1789682, 0.2259019, 0.2797137, 0.4001152, 0.6361903, 0.8805845, 1.36936", \
                            "0.08100554, 0.08581336, 0.09370688, 0.1008081, 0.112003, 0.1217724, 0.138527, 0.1627581, 0.1827288, 0.216029, 0.2647518, 0.311919, 0.4208697, 0.6420674, 0.8806897, 1.369562", \
                            "0.09618908, 0.1016906, 0.1108046, 0.1190583, 0.1322498, 0.143847, 0.1638215, 0.1925599, 0.2159972, 0.254684, 0.3098467, 0.3566748, 0.4548495, 0.6603865, 0.8868016, 1.369408", \
                            "0.1103186, 0.1163948, 0.1264576, 0.1356769, 0.1504723, 0.1636576, 0.1864042, 0.2192982, 0.2462009, 0.2900258, 0.3515939, 0.4027596, 0.4954354, 0.6867774, 0.9024649, 1.370326", \
                            "0.1238083, 0.1303323, 0.1411727, 0.1511783, 0.1673656, 0.1818986, 0.2071381, 0.2438775, 0.2738535, 0.3226256, 0.3903832, 0.4459009, 0.5405768, 0.7198292, 0.9250973, 1.376851", \
                            "0.1368291, 0.1437373, 0.1552504, 0.1659647, 0.1833223, 0.1989989, 0.2263865, 0.2666688, 0.2996515, 0.3532243, 0.4269464, 0.4870784, 0.587484, 0.7573157, 0.9529906, 1.389622");
                }
                fall_transition ("katrace_delay") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.8630572, 1.075371, 1.287686, 1.5");
                    index_2 ("0.0005, 0.00178511, 0.00407917, 0.00637323, 0.01046837, 0.01456352, 0.0227538, 0.03737435, 0.0519949, 0.081236, 0.1334345, 0.185633, 0.29003, 0.47639, 0.66275, 1.03547");
                    values ("0.004790996, 0.005463132, 0.006666308, 0.007872869, 0.01002988, 0.01218792, 0.01651127, 0.02423, 0.03195134, 0.04740065, 0.07497081, 0.102544, 0.1576863, 0.2560978, 0.3545615, 0.5513901", \
                            "0.00707191, 0.007649364, 0.008473768, 0.009349014, 0.01105553, 0.01288685, 0.01679023, 0.02423126, 0.03195129, 0.04739744, 0.07497047, 0.1025356, 0.1576689, 0.256121, 0.3545605, 0.551438", \
                            "0.01178169, 0.01262354, 0.01399429, 0.01524987, 0.01728268, 0.01912127, 0.02235794, 0.02797321, 0.03431441, 0.04815979, 0.07496937, 0.1025371, 0.1576807, 0.2561093, 0.3545516, 0.5514429", \
                            "0.0164148, 0.01750507, 0.01927411, 0.02087933, 0.02343478, 0.0257387, 0.02979127, 0.03597363, 0.04129872, 0.05301125, 0.07690182, 0.1028791, 0.1576783, 0.2561186, 0.3545673, 0.5514504", \
                            "0.02052664, 0.02183921, 0.02396179, 0.02586419, 0.02889753, 0.03158908, 0.03632911, 0.04345981, 0.04958626, 0.06032841, 0.08173516, 0.1057432, 0.1579357, 0.256122, 0.3545692, 0.5514368", \
                            "0.0288696, 0.03060893, 0.03342201, 0.03592704, 0.03988636, 0.0433844, 0.04947145, 0.05851441, 0.0662295, 0.07929859, 0.09869674, 0.1188144, 0.1647943, 0.2567226, 0.3545763, 0.5514366", \
                            "0.03628642, 0.03839322, 0.04175623, 0.04478908, 0.04954132, 0.05371961, 0.06098731, 0.07167941, 0.08074503, 0.09600886, 0.1182653, 0.1371178, 0.1778761, 0.2627166, 0.3556307, 0.5514498", \
                            "0.04415448, 0.04660726, 0.05056802, 0.05408542, 0.05966609, 0.06455536, 0.07300867, 0.08543139, 0.09584916, 0.1133365, 0.1386294, 0.1598716, 0.1974517, 0.2749424, 0.3621491, 0.5515096", \
                            "0.05151036, 0.0542975, 0.05874435, 0.06275083, 0.0690385, 0.07453376, 0.08409511, 0.09806923, 0.1097621, 0.1292511, 0.1573496, 0.1807447, 0.2203048, 0.2913992, 0.3734594, 0.5546037", \
                            "0.06525227, 0.06856954, 0.07392076, 0.07872549, 0.08627016, 0.0929434, 0.1043547, 0.1211244, 0.1350969, 0.1583069, 0.1913834, 0.2187236, 0.2645087, 0.3321438, 0.4048581, 0.5712822", \
                            "0.07997984, 0.08386848, 0.09008881, 0.09569041, 0.1045256, 0.1122913, 0.1256552, 0.1451986, 0.1615029, 0.1884754, 0.226573, 0.2580788, 0.3103694, 0.3856277, 0.4516244, 0.6030566", \
                            "0.09393152, 0.09828516, 0.1052925, 0.1115409, 0.1215498, 0.1303236, 0.1454262, 0.1675302, 0.1858922, 0.2161926, 0.2591538, 0.2942274, 0.3523495, 0.4354967, 0.5046781, 0.6432977", \
                            "0.1073438, 0.1120858, 0.1197695, 0.1267105, 0.1376402, 0.1473595, 0.164086, 0.1885617, 0.20876, 0.2423219, 0.2894959, 0.3280066, 0.3915419, 0.4817915, 0.5571623, 0.6906256", \
                            "0.1203593, 0.1254441, 0.1337186, 0.1412558, 0.1531737, 0.1636881, 0.1819116, 0.2085284, 0.2305227, 0.2668554, 0.318167, 0.3599482, 0.4284325, 0.5256678, 0.606434, 0.7424782");
                }
            }
        }
    }
}
