library ("bistable__tt_025C_1v80") {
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
    nom_voltage : 1.8;
    nom_temperature : 25;
    voltage_map (VPWR, 1.8);
    voltage_map (VPB, 1.8);
    voltage_map (VGND, 0);
    voltage_map (VNB, 0);
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        voltage : 1.8;
        temperature : 25;
        tree_type : balanced_tree;
    }
    default_operating_conditions : "tt_025C_1v80";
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
            capacitance : 0.00138527971;
            rise_capacitance : 0.001385120565;
            fall_capacitance : 0.001385438856;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("D") {
            direction : input;
            capacitance : 0.001385251941;
            rise_capacitance : 0.00138489782;
            fall_capacitance : 0.001385606062;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("constraint_9x9") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.5, 0.6507428, 1, 1.5");
                    index_2 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.5, 0.6507428, 1, 1.5");
                    values ("0.04816652027, 0.05280322247, 0.06363715634, 0.08537033898, 0.1198054992, 0.1508828823, 0.1670109797, 0.1950983957, 0.2222429984", \
                        "0.04313356091, 0.04792107015, 0.058655655, 0.08052835275, 0.1151117384, 0.1461373061, 0.1622701778, 0.1902721455, 0.2173837392", \
                        "0.03501830295, 0.03972812387, 0.05030831881, 0.07177417709, 0.1052146614, 0.1353410102, 0.1510769023, 0.1785953524, 0.2052667617", \
                        "0.023940332, 0.02864677271, 0.03938291135, 0.06019712698, 0.09154197013, 0.1199345965, 0.134959516, 0.1610358324, 0.1864847274", \
                        "0.01190069126, 0.01662763375, 0.02722409352, 0.04738136747, 0.07742715699, 0.1044743167, 0.1187949195, 0.1440515512, 0.1685274579", \
                        "0.003695123091, 0.008298937605, 0.0187858516, 0.03853422819, 0.06789072626, 0.09416797571, 0.1081452009, 0.1330885731, 0.1576598425", \
                        "0.0005085393486, 0.005095859236, 0.01548517799, 0.03507081699, 0.06413174381, 0.09010261444, 0.1039571951, 0.1287597969, 0.1534441461", \
                        "-0.002539316806, 0.001925905525, 0.01226295127, 0.03145285348, 0.06030096506, 0.08579121408, 0.09942630651, 0.1240247085, 0.1489746442", \
                        "-0.0008367089117, 0.003527683168, 0.01375913916, 0.03263573154, 0.06117748688, 0.08644489316, 0.09992360661, 0.1243656392, 0.1495276919");
                }
                fall_constraint ("constraint_9x9") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.5, 0.6507428, 1, 1.5");
                    index_2 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.5, 0.6507428, 1, 1.5");
                    values ("0.07190890992, 0.07724580565, 0.0892717638, 0.1164684812, 0.1658383846, 0.212916076, 0.2389744649, 0.2887572949, 0.3461863917", \
                        "0.06583572021, 0.07113464088, 0.08319289542, 0.1102027076, 0.160165921, 0.2074978073, 0.233634431, 0.2835058792, 0.3410056709", \
                        "0.05296645582, 0.05832224931, 0.07037701077, 0.09793456841, 0.1476138424, 0.1950681644, 0.221351482, 0.2715091759, 0.3291849351", \
                        "0.03342272583, 0.03874494889, 0.05084158836, 0.07830852135, 0.1273185314, 0.1742807601, 0.2003712267, 0.2502072797, 0.3077077611", \
                        "0.00681986423, 0.01209295297, 0.02419586412, 0.05115534682, 0.09960314682, 0.1464934755, 0.1726767715, 0.2228272185, 0.2807835806", \
                        "-0.0159507938, -0.01052515064, 0.001575756627, 0.0279037504, 0.07564744721, 0.1223554036, 0.1486453495, 0.1992729846, 0.2580945636", \
                        "-0.02736488216, -0.02197285895, -0.009854099282, 0.01626278955, 0.06357914456, 0.110168643, 0.1364611139, 0.1872298525, 0.2463576395", \
                        "-0.04608763983, -0.04068782476, -0.02864282345, -0.002887239131, 0.0437898286, 0.0899688737, 0.1162517172, 0.1672186887, 0.2268117493", \
                        "-0.06141175605, -0.05605479776, -0.04411431702, -0.01872893563, 0.02715323585, 0.07283725232, 0.09895416111, 0.1500009479, 0.2101031075");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint ("constraint_9x9") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.5, 0.6507428, 1, 1.5");
                    index_2 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.5, 0.6507428, 1, 1.5");
                    values ("-0.02889851417, -0.03354566153, -0.04391664298, -0.06509707232, -0.09460445486, -0.1196026798, -0.1319211847, -0.1519339682, -0.1689885919", \
                        "-0.02581653412, -0.03025043877, -0.04093721782, -0.06179934179, -0.09085641754, -0.115808584, -0.1282298418, -0.1485164281, -0.165797361", \
                        "-0.01943826021, -0.02424528485, -0.03509520798, -0.05523615686, -0.08406440367, -0.1089935093, -0.1215435931, -0.1423573527, -0.1602742444", \
                        "-0.01159583529, -0.01629610812, -0.02696049197, -0.04689464902, -0.07517144039, -0.1000341393, -0.1128321071, -0.1345819993, -0.1541146054", \
                        "-0.002425824009, -0.007058454898, -0.01755629467, -0.03712823935, -0.0650817933, -0.08982336199, -0.1027604155, -0.1252942539, -0.1465635417", \
                        "0.003503086239, -0.001067554472, -0.01143429927, -0.03069353849, -0.05857455524, -0.08316578204, -0.09615214402, -0.1191320738, -0.1415216875", \
                        "0.005524524805, 0.001019983427, -0.009309242115, -0.02839187121, -0.05625702211, -0.08077058775, -0.09376604105, -0.1169031004, -0.1397646321", \
                        "0.006671457509, 0.00227939131, -0.007968744414, -0.02677211869, -0.05459175476, -0.07899780338, -0.09197677045, -0.1152750357, -0.138785465", \
                        "0.003333542573, -0.0009626537164, -0.01108613289, -0.02954103809, -0.05733664533, -0.08168111159, -0.09463107775, -0.1180461354, -0.1420080352");
                }
                fall_constraint ("constraint_9x9") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.5, 0.6507428, 1, 1.5");
                    index_2 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.5, 0.6507428, 1, 1.5");
                    values ("-0.02160172945, -0.02678553602, -0.03909732245, -0.06609092944, -0.1081002237, -0.1469344423, -0.1678908575, -0.2065346253, -0.2499141886", \
                        "-0.01796622601, -0.0226471322, -0.03498135582, -0.06155518098, -0.1040657469, -0.1429459167, -0.1638533619, -0.2026589732, -0.2461942717", \
                        "-0.008021333427, -0.013240591, -0.0254483352, -0.0515653006, -0.09433179204, -0.1340793262, -0.155555269, -0.1955207251, -0.2404289994", \
                        "0.008319513832, 0.003117336792, -0.009001186373, -0.03448746562, -0.07773825661, -0.118351185, -0.1407132635, -0.1828059807, -0.2304276097", \
                        "0.03264434062, 0.02714598564, 0.014982036, -0.01036941867, -0.05352971635, -0.09497984445, -0.1180146699, -0.1621952597, -0.2126951628", \
                        "0.05257120312, 0.04711091622, 0.03497625471, 0.009539459641, -0.0336048761, -0.07532216911, -0.09899140978, -0.1444215098, -0.1970487579", \
                        "0.06228920929, 0.0568450745, 0.04473707044, 0.0194381068, -0.02366217627, -0.06568432971, -0.0894386482, -0.1354547289, -0.1890467633", \
                        "0.07757067059, 0.0722296911, 0.06018744074, 0.03511219443, -0.007820537596, -0.04994889409, -0.07393231914, -0.1209299971, -0.1761299468", \
                        "0.08981731279, 0.08440230269, 0.0725318807, 0.04784800788, 0.005247343649, -0.03689474475, -0.06110506743, -0.1088304512, -0.1654698579");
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
                    values ("0.1717473581, 0.1777146195, 0.1911708642, 0.223434446, 0.3046234866, 0.515465336, 1.067073578", \
                        "0.1763663935, 0.1823341912, 0.195789475, 0.2280534589, 0.3092782821, 0.5201205405, 1.071728837", \
                        "0.1870167077, 0.1929842927, 0.2064403026, 0.2387032621, 0.3199485791, 0.5307894991, 1.082398546", \
                        "0.2086648184, 0.214632139, 0.228088573, 0.260351169, 0.3415990343, 0.5524408312, 1.104049675", \
                        "0.2403364317, 0.246305116, 0.2597626748, 0.292025423, 0.3732648448, 0.5841079376, 1.135718379", \
                        "0.2823165136, 0.2882875745, 0.3017459506, 0.3340043481, 0.4152451838, 0.6260925083, 1.177705496", \
                        "0.3330152853, 0.339002308, 0.352469132, 0.3847213992, 0.4659562189, 0.6768164776, 1.228439817");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.1631331212, 0.1685971757, 0.1800274671, 0.2028405002, 0.252204521, 0.375410877, 0.6973103047", \
                        "0.1677476698, 0.1732097051, 0.1846405638, 0.2074531935, 0.256853105, 0.3800596269, 0.7019583483", \
                        "0.1786716849, 0.1841343243, 0.1955646856, 0.2183776125, 0.2677954561, 0.3910020057, 0.7129009304", \
                        "0.2000953564, 0.2055609638, 0.2169896984, 0.2398030393, 0.2892214406, 0.4124281639, 0.734328081", \
                        "0.2302480675, 0.2357113899, 0.2471412938, 0.2699546711, 0.319372416, 0.4425789678, 0.7644774217", \
                        "0.268839535, 0.2743056186, 0.2857367036, 0.3085510541, 0.3579646723, 0.4811714373, 0.8030702768", \
                        "0.3099634553, 0.3154305248, 0.3268629467, 0.3496766208, 0.3990831263, 0.5222908273, 0.8441888836");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.01880116546, 0.0245492754, 0.04043907885, 0.08432210339, 0.2023351698, 0.5143045216, 1.332746139", \
                        "0.01880535486, 0.02455370139, 0.04044225131, 0.08432174484, 0.2023336841, 0.5143047789, 1.332746486", \
                        "0.01879177244, 0.02455545914, 0.04044182856, 0.08432260393, 0.2023350623, 0.5143019365, 1.332746604", \
                        "0.01879492, 0.02455503085, 0.040441768, 0.08432349169, 0.2023365454, 0.5143041719, 1.332744986", \
                        "0.01880802273, 0.0245587653, 0.04044569968, 0.08432646529, 0.2023385754, 0.5143031931, 1.332745807", \
                        "0.01882206583, 0.02457884071, 0.04045665443, 0.08432237013, 0.2023380878, 0.5143043942, 1.332746294", \
                        "0.01894147649, 0.02466804703, 0.04051566541, 0.08435418217, 0.202344949, 0.5142995596, 1.332746497");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.01507031607, 0.01924712813, 0.02878461425, 0.05060427654, 0.1082701392, 0.2675142339, 0.6906275548", \
                        "0.01506007355, 0.01925316462, 0.02878586761, 0.05060504338, 0.1082716727, 0.2675130606, 0.6906278884", \
                        "0.01505440175, 0.01925312528, 0.0287888905, 0.05060536534, 0.1082664285, 0.2675070998, 0.6906273644", \
                        "0.01506967469, 0.01924636284, 0.02878953161, 0.05060613173, 0.1082667265, 0.2675144431, 0.6906336412", \
                        "0.01505522453, 0.01925493691, 0.02878863544, 0.05060522039, 0.1082714341, 0.2675091669, 0.6906276535", \
                        "0.01507185482, 0.01925154797, 0.02879337766, 0.05060783434, 0.1082736421, 0.2675100966, 0.6906277595", \
                        "0.01507865862, 0.01925394403, 0.02879418169, 0.0506076353, 0.1082587589, 0.2675129452, 0.6906300599");
                }
            }
        }
    }
}
