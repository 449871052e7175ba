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
                    values ("0.09173282238, 0.09841480434, 0.1127099352, 0.1446639043, 0.2109543807, 0.2867339292, 0.3330632369, 0.4276527306, 0.5430786114", \
                        "0.08436737556, 0.09093920783, 0.1052363123, 0.1371331479, 0.2035828826, 0.2795844543, 0.3259008449, 0.4205817719, 0.5359422988", \
                        "0.06844174328, 0.074909788, 0.08926874584, 0.1211888039, 0.187746938, 0.2639883141, 0.310340139, 0.4050112469, 0.5202340509", \
                        "0.04344951712, 0.05004025861, 0.0643800801, 0.09614822522, 0.1614611441, 0.2354675063, 0.2807103325, 0.3734968234, 0.487106109", \
                        "0.004711263389, 0.01132881507, 0.02571939132, 0.05767746725, 0.121874729, 0.1934626869, 0.2370415463, 0.326576328, 0.4366234356", \
                        "-0.03389180194, -0.02729487262, -0.01306237449, 0.01873324493, 0.08225118046, 0.152758598, 0.1954956516, 0.2832187399, 0.3911962593", \
                        "-0.05660701336, -0.05001482476, -0.03583559067, -0.004221455044, 0.05892086318, 0.1290287301, 0.1714293218, 0.2583682649, 0.3654491449", \
                        "-0.1017821296, -0.09532786345, -0.08123193099, -0.04999853648, 0.01246292157, 0.08198090103, 0.1238844656, 0.2097806986, 0.3153790549", \
                        "-0.1552660396, -0.1488655708, -0.1349019856, -0.1041023851, -0.04240167226, 0.02662496834, 0.06813223193, 0.1530679822, 0.2574953112");
                }
                fall_constraint ("constraint_9x9") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.5, 0.6507428, 1, 1.5");
                    index_2 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.5, 0.6507428, 1, 1.5");
                    values ("0.156129577, 0.162432336, 0.1769746772, 0.210400309, 0.2854727441, 0.3751864915, 0.4296309626, 0.5377109831, 0.666451768", \
                        "0.1493328466, 0.1556302056, 0.1701724825, 0.2036059157, 0.278684966, 0.3683936731, 0.4228343614, 0.5308708787, 0.6596415642", \
                        "0.1338425455, 0.1401273219, 0.1546675056, 0.188112558, 0.2632024566, 0.3530456368, 0.4075501414, 0.5156572146, 0.6444253663", \
                        "0.09488753497, 0.1011498569, 0.1152907933, 0.1489215855, 0.225145583, 0.3164866221, 0.3716528939, 0.480733552, 0.6101835635", \
                        "0.02602669672, 0.03227819152, 0.04673376828, 0.08019641777, 0.1558511975, 0.2467514445, 0.3018643922, 0.4115245343, 0.5420495349", \
                        "-0.04010729219, -0.03375839006, -0.01919368898, 0.01404683774, 0.0878472628, 0.1767276498, 0.2310910802, 0.3398070576, 0.4702399068", \
                        "-0.07930661083, -0.07288790042, -0.05821757142, -0.024960196, 0.04802246238, 0.1357907424, 0.1897227031, 0.2979249332, 0.4280144391", \
                        "-0.1586450444, -0.1521025294, -0.1373276726, -0.10402129, -0.03185625548, 0.05431100697, 0.1073497569, 0.214329959, 0.3438027304", \
                        "-0.2528781794, -0.2464241484, -0.231650349, -0.1983325133, -0.1268435958, -0.04194425342, 0.01028843957, 0.1157475017, 0.2440552299");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint ("constraint_9x9") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.5, 0.6507428, 1, 1.5");
                    index_2 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.5, 0.6507428, 1, 1.5");
                    values ("-0.04521437875, -0.05178663876, -0.06543746928, -0.0971553454, -0.1602184787, -0.2276745072, -0.2677955369, -0.3480892643, -0.4433595739", \
                        "-0.03947229799, -0.04613075404, -0.0605482741, -0.09208506522, -0.1545657418, -0.221840059, -0.2619236527, -0.3422868506, -0.4378055275", \
                        "-0.02928929442, -0.0360395142, -0.05013845186, -0.08183635275, -0.1437591075, -0.2107892771, -0.2508833885, -0.3314924878, -0.4276300365", \
                        "-0.01004462217, -0.01665393055, -0.03103394884, -0.062923745, -0.1243969658, -0.1909993122, -0.2310777924, -0.3123255222, -0.4099952865", \
                        "0.02243376673, 0.0158698099, 0.001602325719, -0.03012004704, -0.09142783584, -0.157800163, -0.1977631499, -0.2790889209, -0.3779050315", \
                        "0.05744305603, 0.0509129212, 0.03679424441, 0.005427795602, -0.05581664564, -0.1221018916, -0.1620223253, -0.243313101, -0.3424563338", \
                        "0.07832130686, 0.07182964463, 0.05777071241, 0.02663454651, -0.03450425226, -0.1007961803, -0.1407018682, -0.2219775712, -0.3211849107", \
                        "0.1199809579, 0.1135831688, 0.09964185138, 0.06891532561, 0.008134020968, -0.05821776744, -0.09812272732, -0.1794000927, -0.2786620469", \
                        "0.169257465, 0.1629056721, 0.1490759428, 0.1187621139, 0.05850203447, -0.007883525196, -0.04775196746, -0.1290266505, -0.2283464842");
                }
                fall_constraint ("constraint_9x9") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.5, 0.6507428, 1, 1.5");
                    index_2 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.5, 0.6507428, 1, 1.5");
                    values ("-0.02852551529, -0.03491306422, -0.04891267784, -0.08386148382, -0.1520760003, -0.2238903931, -0.2644830025, -0.3397600066, -0.4182831316", \
                        "-0.02355409072, -0.02945855405, -0.04306069104, -0.07748547808, -0.1459639875, -0.217874693, -0.258866134, -0.3344178445, -0.4136255817", \
                        "-0.010656907, -0.01682497275, -0.03107747979, -0.06431152523, -0.1331231905, -0.2060741464, -0.2475475326, -0.3256177191, -0.4084181469", \
                        "0.0153937686, 0.009142759549, -0.005159104542, -0.0378102088, -0.1065936957, -0.180919824, -0.2240804481, -0.3072633496, -0.3993314744", \
                        "0.06690685288, 0.06038628714, 0.04568615512, 0.01307162974, -0.0555488284, -0.1310114072, -0.1756910213, -0.2640104486, -0.3658203505", \
                        "0.1232028739, 0.1165423575, 0.1016367371, 0.06864416308, 3.657034575e-05, -0.07662271046, -0.1219563445, -0.2130388616, -0.3202702641", \
                        "0.1568691798, 0.1502728509, 0.1353356957, 0.1022040247, 0.03338849008, -0.04384114476, -0.08953959327, -0.1816474536, -0.2911813375", \
                        "0.2249049497, 0.2183675308, 0.2034788006, 0.1702921265, 0.1012396935, 0.02283142593, -0.02352620758, -0.1172112852, -0.2299142675", \
                        "0.3074763633, 0.3010211721, 0.2862341515, 0.2532532678, 0.1845583546, 0.1054991126, 0.05835446082, -0.03667451646, -0.1514483677");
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
