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
                    values ("0.04816652027, 0.05280322247, 0.06363641612, 0.08532854649, 0.1198055183, 0.1508801206, 0.1670110614, 0.1950987673, 0.2222424237", \
                        "0.04313356091, 0.04792107015, 0.05865556754, 0.08052835364, 0.1151117865, 0.1461361725, 0.1622702176, 0.1902720677, 0.2173837787", \
                        "0.03501830295, 0.03972812387, 0.05030841619, 0.07176687011, 0.105214684, 0.1353321419, 0.1510768131, 0.1785944671, 0.2052667507", \
                        "0.023940332, 0.02864677271, 0.0393828984, 0.06019712705, 0.09154286952, 0.1199125463, 0.1349326822, 0.1610415376, 0.1865052656", \
                        "0.01190069126, 0.01662763375, 0.02722406627, 0.04738146229, 0.07741736791, 0.1044752258, 0.1187950521, 0.1440515401, 0.1685274444", \
                        "0.003695123091, 0.008298937605, 0.01878581835, 0.03853415417, 0.06787615154, 0.09416795931, 0.1081577867, 0.1330883471, 0.1576598878", \
                        "0.0005085393486, 0.005095859236, 0.01548516229, 0.03507875538, 0.06413170409, 0.09010230248, 0.1039946525, 0.1287536652, 0.1534441523", \
                        "-0.002539316806, 0.001925905525, 0.01226302672, 0.03145281529, 0.06029842923, 0.08578839243, 0.09943172662, 0.1240237335, 0.1489746753", \
                        "-0.0008367089117, 0.003527683168, 0.01376074347, 0.03263367145, 0.06117749868, 0.08644484206, 0.0999236398, 0.1243655244, 0.1495272687");
                }
                fall_constraint ("constraint_9x9") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.5, 0.6507428, 1, 1.5");
                    index_2 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.5, 0.6507428, 1, 1.5");
                    values ("0.07190890992, 0.07724580565, 0.08927166131, 0.1164692782, 0.1658383128, 0.2129166871, 0.2389769539, 0.2887573289, 0.3461858989", \
                        "0.06583572021, 0.07113464088, 0.08319156587, 0.1102106063, 0.1601659273, 0.2074981928, 0.233634704, 0.2835059131, 0.3410054134", \
                        "0.05296645582, 0.05832224931, 0.07041041904, 0.09792464911, 0.1476077114, 0.1950696417, 0.2213531582, 0.2715092346, 0.3291848001", \
                        "0.03342272583, 0.03874494889, 0.05084164696, 0.07830855509, 0.1273039658, 0.1743125318, 0.2003875555, 0.2502070195, 0.3077067687", \
                        "0.00681986423, 0.01209295297, 0.02420079377, 0.05115534035, 0.09960315698, 0.1464932638, 0.172700812, 0.2228228191, 0.2807783184", \
                        "-0.0159507938, -0.01052515064, 0.00157620307, 0.02793410061, 0.0756474262, 0.1223520488, 0.1486843633, 0.1992730368, 0.2580773777", \
                        "-0.02736488216, -0.02197285895, -0.009854013835, 0.01626252338, 0.06357913644, 0.1101801604, 0.136460819, 0.1872298441, 0.2463544124", \
                        "-0.04608763983, -0.04068782476, -0.02864582308, -0.002887677863, 0.04378980263, 0.08996765283, 0.1162505817, 0.1672186897, 0.2268117477", \
                        "-0.06141175605, -0.05605479776, -0.04412013425, -0.01872877763, 0.02715316668, 0.0728306736, 0.09895105236, 0.1500010098, 0.2101383418");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint ("constraint_9x9") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.5, 0.6507428, 1, 1.5");
                    index_2 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.5, 0.6507428, 1, 1.5");
                    values ("-0.02889851417, -0.03354566153, -0.04391663045, -0.06509715284, -0.09460442421, -0.11960697, -0.1319212743, -0.15193393, -0.1689929008", \
                        "-0.02581653412, -0.03025043877, -0.04092914229, -0.06179937753, -0.09085295993, -0.1158091759, -0.1282348409, -0.1485164389, -0.1657973492", \
                        "-0.01943826021, -0.02424528485, -0.03513368417, -0.05523619437, -0.08405626945, -0.1089936685, -0.1215488733, -0.1423572201, -0.1602742767", \
                        "-0.01159583529, -0.01629610812, -0.02696054983, -0.04689545906, -0.07518291381, -0.1000340818, -0.11282445, -0.1345745878, -0.1541136505", \
                        "-0.002425824009, -0.007058454898, -0.01755624409, -0.03712826672, -0.06508177595, -0.08982237315, -0.1027598016, -0.1252969116, -0.146563548", \
                        "0.003503086239, -0.001067554472, -0.01143445981, -0.03069344106, -0.0585746519, -0.08316821561, -0.09615221656, -0.1191353381, -0.141518042", \
                        "0.005524524805, 0.001019983427, -0.009309261453, -0.02840605783, -0.05625707471, -0.08078072033, -0.09376603675, -0.1169031142, -0.1397643434", \
                        "0.006671457509, 0.00227939131, -0.007968747081, -0.02677190245, -0.05459174635, -0.07901145445, -0.09197679474, -0.1152746618, -0.1387854665", \
                        "0.003333542573, -0.0009626537164, -0.01108615338, -0.02954000423, -0.05733465488, -0.0816845004, -0.09463094478, -0.1180462945, -0.1420074022");
                }
                fall_constraint ("constraint_9x9") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.5, 0.6507428, 1, 1.5");
                    index_2 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.5, 0.6507428, 1, 1.5");
                    values ("-0.02160172945, -0.02678553602, -0.03917221638, -0.066097714, -0.1080641171, -0.1468940549, -0.1678908461, -0.206534718, -0.2499142113", \
                        "-0.01796622601, -0.0226471322, -0.03498933653, -0.06155725006, -0.1040658326, -0.1429471306, -0.1638538396, -0.2026590641, -0.2461943555", \
                        "-0.008021333427, -0.013240591, -0.0252782199, -0.05156529247, -0.0943219749, -0.1340794197, -0.155555222, -0.1955207525, -0.2404286625", \
                        "0.008319513832, 0.003117336792, -0.009000169136, -0.03448960823, -0.07773559096, -0.1183534393, -0.1407133008, -0.1828059257, -0.2304275662", \
                        "0.03264434062, 0.02714598564, 0.01500854582, -0.01037010387, -0.05352976649, -0.0949797788, -0.1180435898, -0.1621952551, -0.2126824655", \
                        "0.05257120312, 0.04711091622, 0.03497646805, 0.009539323973, -0.03360470128, -0.07535806804, -0.09899158863, -0.1444218382, -0.1970487588", \
                        "0.06228920929, 0.0568450745, 0.04473707961, 0.01943797388, -0.02366217879, -0.06568435858, -0.08943955535, -0.1354549487, -0.1890467269", \
                        "0.07757067059, 0.0722296911, 0.06018964374, 0.03511219499, -0.007820482362, -0.04994778445, -0.0739323487, -0.1209301498, -0.1761298374", \
                        "0.08981731279, 0.08440230269, 0.0725318541, 0.04784856784, 0.005246704384, -0.03689476955, -0.06112449109, -0.1088300059, -0.1654698877");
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
