library ("bistable__tt_025C_1v40") {
    technology (cmos);
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, pf);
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
    nom_voltage : 1.4;
    nom_temperature : 25;
    voltage_map (VPWR, 1.4);
    voltage_map (VPB, 1.4);
    voltage_map (VGND, 0);
    voltage_map (VNB, 0);
    operating_conditions ("tt_025C_1v40") {
        process : 1;
        voltage : 1.4;
        temperature : 25;
        tree_type : balanced_tree;
    }
    default_operating_conditions : "tt_025C_1v40";
    lu_table_template ("delay_7x7") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("constraint_9x9") {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
    }
    cell ("bistable__dff_1") {
        area : 20.0192;
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : VGND;
            related_bias_pin : VNB;
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            voltage_name : VNB;
            physical_connection : device_layer;
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            voltage_name : VPB;
            physical_connection : device_layer;
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : VPWR;
            related_bias_pin : VPB;
        }
        ff ("IQ", "IQN") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            direction : input;
            clock : true;
            capacitance : 0.001306802624;
            rise_capacitance : 0.001306607309;
            fall_capacitance : 0.001306997938;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("D") {
            direction : input;
            capacitance : 0.001306614759;
            rise_capacitance : 0.001306616061;
            fall_capacitance : 0.001306613457;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("constraint_9x9") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.5, 0.6507428, 1, 1.5");
                    index_2 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.5, 0.6507428, 1, 1.5");
                    values ("0.09173282238, 0.09841480434, 0.1127099089, 0.1446678337, 0.2109522868, 0.2867388001, 0.3330630371, 0.4276527579, 0.5430786336", \
                        "0.08436737556, 0.09093920783, 0.105241878, 0.1371361212, 0.2035775253, 0.2795842391, 0.3259007736, 0.4205816244, 0.5359610855", \
                        "0.06844174328, 0.074909788, 0.08927118944, 0.1211897393, 0.1877469465, 0.2639686608, 0.3103400867, 0.4050111919, 0.5202340356", \
                        "0.04344951712, 0.05004025861, 0.06437995189, 0.09614802602, 0.1614616107, 0.235466958, 0.2807103369, 0.3734996648, 0.4871076931", \
                        "0.004711263389, 0.01132881507, 0.02570778422, 0.05767745197, 0.1218751008, 0.1934683516, 0.2370414262, 0.3265763053, 0.4366249913", \
                        "-0.03389180194, -0.02729487262, -0.01306240079, 0.01873861883, 0.08225095753, 0.1527591466, 0.1954989948, 0.2832187369, 0.3911966854", \
                        "-0.05660701336, -0.05001482476, -0.03583664635, -0.004221485156, 0.05892083494, 0.1290287741, 0.1714292152, 0.2583682505, 0.3654526183", \
                        "-0.1017821296, -0.09532786345, -0.08123822292, -0.05000912063, 0.01245392946, 0.08198083339, 0.1238851891, 0.2097542984, 0.3153790034", \
                        "-0.1552660396, -0.1488655708, -0.1349031648, -0.1041024202, -0.04240156516, 0.0266251735, 0.06813213999, 0.1530679105, 0.2574969536");
                }
                fall_constraint ("constraint_9x9") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.5, 0.6507428, 1, 1.5");
                    index_2 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.5, 0.6507428, 1, 1.5");
                    values ("0.156129577, 0.162432336, 0.1769746697, 0.210400763, 0.285473694, 0.3751864586, 0.4296309687, 0.5377099516, 0.6664510818", \
                        "0.1493328466, 0.1556302056, 0.1701724967, 0.2036060577, 0.2786826632, 0.3683936992, 0.4228343721, 0.5308623751, 0.6596409271", \
                        "0.1338425455, 0.1401273219, 0.154667578, 0.1881127422, 0.2632025213, 0.3530453378, 0.4075501083, 0.5156574665, 0.6444225691", \
                        "0.09488753497, 0.1011498569, 0.1152907533, 0.1489222528, 0.2251455071, 0.3164865129, 0.3716529789, 0.4807338653, 0.6101832308", \
                        "0.02602669672, 0.03227819152, 0.04673368717, 0.08019717034, 0.1558512832, 0.2467514861, 0.3018643833, 0.4115244773, 0.5420493311", \
                        "-0.04010729219, -0.03375839006, -0.01919380041, 0.0140476196, 0.08784719234, 0.1767276494, 0.2310910562, 0.3398068256, 0.4702493968", \
                        "-0.07930661083, -0.07288790042, -0.05821573518, -0.02495696884, 0.04803122923, 0.1357907992, 0.189722694, 0.2979248523, 0.428015275", \
                        "-0.1586450444, -0.1521025294, -0.1373290551, -0.1039852469, -0.03185382657, 0.05431086555, 0.1073502091, 0.2143260417, 0.3438028024", \
                        "-0.2528781794, -0.2464241484, -0.2316336416, -0.1983115757, -0.1268436969, -0.0419442619, 0.01028849338, 0.1157459106, 0.2440551368");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint ("constraint_9x9") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.5, 0.6507428, 1, 1.5");
                    index_2 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.5, 0.6507428, 1, 1.5");
                    values ("-0.04521437875, -0.05178663876, -0.0654343889, -0.09715536679, -0.160218493, -0.2276754903, -0.2677950366, -0.3480892407, -0.4433528914", \
                        "-0.03947229799, -0.04613075404, -0.06054815132, -0.09206815095, -0.1545658014, -0.221840857, -0.2619313999, -0.3422870056, -0.4378055575", \
                        "-0.02928929442, -0.0360395142, -0.05013764653, -0.08182812206, -0.1437591227, -0.2107907042, -0.2508857445, -0.3314925397, -0.427629999", \
                        "-0.01004462217, -0.01665393055, -0.03102498482, -0.06290669794, -0.1243971439, -0.1909990166, -0.2310778407, -0.3123255163, -0.4099952158", \
                        "0.02243376673, 0.0158698099, 0.001605263288, -0.03011489306, -0.09142785465, -0.15779969, -0.1977638394, -0.2790889253, -0.3779050427", \
                        "0.05744305603, 0.0509129212, 0.0367953638, 0.005429588444, -0.0558162669, -0.122101953, -0.1620237444, -0.2433131288, -0.3424566413", \
                        "0.07832130686, 0.07182964463, 0.057771429, 0.02663607045, -0.03450407088, -0.1007962088, -0.1407026512, -0.2219775865, -0.3211852726", \
                        "0.1199809579, 0.1135831688, 0.09964184721, 0.068915299, 0.008132907443, -0.05821788395, -0.09812286163, -0.1794001081, -0.2786637225", \
                        "0.169257465, 0.1629056721, 0.1490755984, 0.1187620891, 0.05850117057, -0.007885854116, -0.0477519173, -0.1290266529, -0.22834633");
                }
                fall_constraint ("constraint_9x9") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.5, 0.6507428, 1, 1.5");
                    index_2 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.5, 0.6507428, 1, 1.5");
                    values ("-0.02852551529, -0.03491306422, -0.04891275778, -0.08386147785, -0.1520759558, -0.2239100519, -0.2644830345, -0.3397599534, -0.4182831953", \
                        "-0.02355409072, -0.02945855405, -0.04306066618, -0.07748515341, -0.1459639438, -0.2180442495, -0.258866106, -0.334405396, -0.413625564", \
                        "-0.010656907, -0.01682497275, -0.03107748342, -0.06431162061, -0.1331231752, -0.2060740216, -0.2475475899, -0.3256177589, -0.4084181552", \
                        "0.0153937686, 0.009142759549, -0.005159083824, -0.03781020569, -0.1065936978, -0.1809205563, -0.2240804522, -0.3072430533, -0.3993269574", \
                        "0.06690685288, 0.06038628714, 0.04568651891, 0.0130716419, -0.05554875121, -0.1310105921, -0.1756909492, -0.2640104532, -0.365820336", \
                        "0.1232028739, 0.1165423575, 0.1016367549, 0.06864410821, 3.657443675e-05, -0.07662265743, -0.1219565672, -0.2130388157, -0.3202701847", \
                        "0.1568691798, 0.1502728509, 0.1353356981, 0.1022355361, 0.03338875087, -0.04384118675, -0.08954149744, -0.1816474833, -0.2911440373", \
                        "0.2249049497, 0.2183675308, 0.2034787083, 0.1702943587, 0.1012396555, 0.02283141852, -0.02352638186, -0.117210943, -0.229914282", \
                        "0.3074763633, 0.3010211721, 0.2862341484, 0.2532534137, 0.1845576598, 0.1054995415, 0.05835526898, -0.03667448289, -0.1514483221");
                }
            }
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
            max_capacitance : 0.162058;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_sense : non_unate;
                timing_type : rising_edge;
                cell_rise ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.2933770132, 0.302611474, 0.3238996145, 0.3758285588, 0.5069123592, 0.8480788397, 1.741154019", \
                        "0.2995096495, 0.3087439207, 0.3300327809, 0.3819615198, 0.5131027971, 0.8542695818, 1.747345079", \
                        "0.3134504863, 0.3226848478, 0.3439734474, 0.3959021303, 0.5270669267, 0.8682337638, 1.761309001", \
                        "0.3455677079, 0.3548026426, 0.3760913901, 0.4280198897, 0.5591910882, 0.9003583552, 1.793434004", \
                        "0.4116173443, 0.4208525847, 0.442141149, 0.4940689729, 0.6252480834, 0.9664151961, 1.859491833", \
                        "0.526146122, 0.5353831389, 0.5566726283, 0.6085994154, 0.7397755683, 1.080944494, 1.974024731", \
                        "0.7197275291, 0.7289670106, 0.7502573807, 0.80217791, 0.9333495954, 1.274525075, 2.167611413");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.2721148148, 0.2800092932, 0.2965697029, 0.3296508105, 0.401042263, 0.5795339208, 1.045996258", \
                        "0.2781535192, 0.2860480058, 0.3026088271, 0.3356898116, 0.4071379839, 0.5856304119, 1.052092685", \
                        "0.2922051987, 0.3000996994, 0.3166604994, 0.3497415288, 0.421213727, 0.5997051213, 1.066167659", \
                        "0.3250771817, 0.3329716225, 0.3495325942, 0.3826133961, 0.4540925679, 0.6325851222, 1.099047351", \
                        "0.3909244607, 0.3988189174, 0.4153800979, 0.4484610109, 0.5199512383, 0.698442742, 1.164905516", \
                        "0.5032431503, 0.5111373536, 0.5276984237, 0.560780752, 0.6322739764, 0.8107652182, 1.27722737", \
                        "0.6899722507, 0.6978681268, 0.7144317199, 0.7475139446, 0.8190046401, 0.9974976136, 1.46395975");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.02792185966, 0.0373872322, 0.06335803623, 0.1337861876, 0.3214126462, 0.8169909637, 2.116994872", \
                        "0.02792731806, 0.03738480092, 0.06335891866, 0.1337867658, 0.321408016, 0.8169912648, 2.116995596", \
                        "0.02792580929, 0.03738520089, 0.06335868732, 0.133787051, 0.3214121508, 0.8169918327, 2.116995069", \
                        "0.02792870535, 0.03738842247, 0.06335943125, 0.1337861545, 0.3214115741, 0.8169917883, 2.116995249", \
                        "0.02792637979, 0.03739187885, 0.06335886246, 0.1337871832, 0.3214128023, 0.8169860645, 2.116999987", \
                        "0.02794532674, 0.0374028484, 0.06336674535, 0.1337911175, 0.3214131953, 0.816990761, 2.116995681", \
                        "0.02795918548, 0.03741896756, 0.06337476137, 0.1337898514, 0.3214124485, 0.8169922694, 2.116995471");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.02277611609, 0.02896074099, 0.04313767117, 0.07511035614, 0.1591231721, 0.3916245177, 1.009543728", \
                        "0.02277745572, 0.02896313705, 0.04313608277, 0.0751128853, 0.1591266322, 0.3916235671, 1.009541342", \
                        "0.02277748184, 0.02896303092, 0.04313635172, 0.07511276895, 0.1591259477, 0.3916243257, 1.009543558", \
                        "0.02277707625, 0.0289633337, 0.04313471662, 0.07511319277, 0.1591263655, 0.3916233143, 1.009540649", \
                        "0.02277680598, 0.028963135, 0.04313412992, 0.0751129675, 0.1591230442, 0.3916272176, 1.009546718", \
                        "0.02277113383, 0.0289578647, 0.04313560604, 0.0751121381, 0.1591259472, 0.3916241147, 1.009537892", \
                        "0.02278480647, 0.02896995672, 0.0431385969, 0.07511179163, 0.1591178034, 0.3916280486, 1.009536597");
                }
            }
        }
    }
}
