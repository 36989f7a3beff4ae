/* usable-droop NLDM tables: corner ff, netlist plain, supply 1.56 V;
   units, thresholds, slew derate, process and temperature read from the kit Liberty sky130_fd_sc_hd__ff_n40C_1v56.
   Supply on KAPWR (the outputs' related_power_pin, the rail the runs swept); held: VGND at 0 V, VPWR at 1.56 V; wells on their rails.
   max_transition of an input is the largest input slew characterised; of an output, the largest
   transition its own tables reach; max_capacitance (every output) is the largest load
   characterised: the tables' own ends, not limits of the cell. */
library ("usable_droop_sky130_fd_sc_hd__lpflow_clkbufkapwr_2__ff_n40C_1v56__plain") {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, "pf");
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
    nom_temperature : -40;
    nom_voltage : 1.56;
    voltage_map ("KAPWR", 1.56);
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    voltage_map ("VPB", 1.56);
    voltage_map ("VPWR", 1.56);
    operating_conditions ("ff_n40C_1v56") {
        process : 1;
        temperature : -40;
        voltage : 1.56;
    }
    default_operating_conditions : "ff_n40C_1v56";
    lu_table_template ("delay_13x13") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
    }
    cell ("sky130_fd_sc_hd__lpflow_clkbufkapwr_2") {
        area : 5.0048;
        pg_pin ("KAPWR") {
            pg_type : backup_power;
            voltage_name : "KAPWR";
        }
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : input;
            capacitance : 0.00162508619742;
            max_transition : 1.5;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : output;
            function : "(A)";
            power_down_function : "(!KAPWR+VGND)";
            max_transition : 1.7768949544;
            max_capacitance : 0.249949;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000839222854789, 0.00140859, 0.00236423541461, 0.00396823, 0.00666045319899, 0.0111792, 0.0187636449295, 0.0314937, 0.0528604293703, 0.0887233, 0.148917091402, 0.249949");
                    values ("0.0452924090035, 0.0476300172856, 0.0512284231133, 0.05678849208, 0.0655179507319, 0.0795175506382, 0.102379578258, 0.140200244734, 0.203256586647, 0.308757876352, 0.485815517213, 0.783456167968, 1.28309179054", \
                        "0.0473539089363, 0.04969083542, 0.0532873627899, 0.058841884426, 0.0675629566549, 0.0815598788696, 0.10443457872, 0.142275195167, 0.205357389157, 0.310931305082, 0.487899742999, 0.784921577241, 1.28453842204", \
                        "0.0505246998899, 0.0528595766849, 0.0564494631255, 0.0619887893594, 0.0706866096878, 0.08466635255, 0.107548424956, 0.145417276405, 0.208531363746, 0.314153967197, 0.491273948251, 0.788549590189, 1.28832415051", \
                        "0.0554142221277, 0.0577382635046, 0.061307470701, 0.0668136826328, 0.0754713399421, 0.0894215774226, 0.112307836072, 0.150214951573, 0.213385094348, 0.319083106146, 0.496353626194, 0.793728716609, 1.29212332038", \
                        "0.0629477196742, 0.0652495373792, 0.0687885823558, 0.0742588547302, 0.0828787301551, 0.0968014729129, 0.119687983342, 0.157635424222, 0.220865583847, 0.32661489284, 0.503847195296, 0.800955317723, 1.29952286708", \
                        "0.0739704853457, 0.0762683435974, 0.0797997873731, 0.0852531165396, 0.0938472933827, 0.107738933396, 0.130610375822, 0.168578345662, 0.231857511921, 0.337655285967, 0.514934407554, 0.812311974108, 1.31080973348", \
                        "0.0879906538385, 0.0903843720202, 0.0940277429376, 0.0995913777227, 0.108278821518, 0.122155765678, 0.144981596515, 0.182935205128, 0.246245297617, 0.352106693754, 0.529465813841, 0.826886608737, 1.32632359025", \
                        "0.105343567376, 0.107879667756, 0.111679980648, 0.117390550567, 0.126164364557, 0.140131288642, 0.163055102642, 0.20096137861, 0.264256513857, 0.370141089077, 0.54753082695, 0.845049216128, 1.34428821311", \
                        "0.126514612249, 0.129307347347, 0.133404086255, 0.139395383302, 0.1483729669, 0.162402894557, 0.1852544792, 0.223266956274, 0.286598039514, 0.392462694591, 0.569866604862, 0.867391545087, 1.36652208862", \
                        "0.151768511644, 0.154974890624, 0.159590130034, 0.166123522733, 0.175533032296, 0.189777615071, 0.212605111863, 0.250476706458, 0.31385348823, 0.419819209046, 0.597195803319, 0.894709372825, 1.39389960982", \
                        "0.180985319879, 0.18475274169, 0.190141116532, 0.197611210113, 0.207914755402, 0.222723649411, 0.245676371269, 0.283398305786, 0.346591141636, 0.452563705652, 0.630074209479, 0.927543430368, 1.42672977472", \
                        "0.21319049706, 0.217690014077, 0.224101443193, 0.232931015855, 0.244813046997, 0.260954633012, 0.284491617533, 0.32212801867, 0.385058542435, 0.490813068133, 0.66830531128, 0.965909760716, 1.46503160255", \
                        "0.245688049392, 0.251140021289, 0.258888172933, 0.26950883226, 0.28367523282, 0.302353848892, 0.327668642181, 0.36566037627, 0.428238593479, 0.533647407291, 0.710877264644, 1.00844736795, 1.50765927384");
                }
                cell_fall ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000839222854789, 0.00140859, 0.00236423541461, 0.00396823, 0.00666045319899, 0.0111792, 0.0187636449295, 0.0314937, 0.0528604293703, 0.0887233, 0.148917091402, 0.249949");
                    values ("0.0681729354688, 0.070049642663, 0.072817200055, 0.0768031892405, 0.082471179964, 0.0905670051924, 0.102453941424, 0.12063563319, 0.14970890498, 0.197692832811, 0.278083697293, 0.413129931122, 0.63980519448", \
                        "0.0705592729944, 0.0724341539062, 0.0752005412644, 0.0791854120997, 0.0848487877351, 0.0929532377043, 0.104844825345, 0.123032769403, 0.152122036102, 0.20016260085, 0.280388662505, 0.414811963687, 0.641484248735", \
                        "0.0743001326694, 0.0761723834855, 0.0789337141393, 0.0829142853118, 0.0885733750851, 0.0966778417007, 0.10857455336, 0.126769662969, 0.155870406866, 0.203939276214, 0.284319818018, 0.419025626211, 0.644559998575", \
                        "0.0801418445312, 0.0820103045312, 0.0847669750737, 0.0887375901968, 0.0943895613467, 0.102491335611, 0.114392250549, 0.1325957033, 0.16170908645, 0.20980044113, 0.290255323805, 0.425113067381, 0.651217164386", \
                        "0.08921430314, 0.0910789917579, 0.093827976286, 0.0977874423928, 0.10343031037, 0.111527588474, 0.123434093233, 0.141650807776, 0.170778397906, 0.218889327667, 0.299390181947, 0.434362686174, 0.660872004237", \
                        "0.10323837569, 0.105096768176, 0.107836170558, 0.111781865522, 0.117413280189, 0.125509621112, 0.137425053366, 0.15566054631, 0.184811737512, 0.232947267137, 0.31348570636, 0.448606393823, 0.675433897864", \
                        "0.124855529552, 0.126705339028, 0.129431721195, 0.133361641054, 0.138980072191, 0.147076151496, 0.15901323946, 0.177274909249, 0.206455483239, 0.254632138346, 0.335244135784, 0.470505092631, 0.69744538761", \
                        "0.157423371417, 0.15931814983, 0.162087856689, 0.16605642947, 0.171710326854, 0.179844864725, 0.191825260328, 0.210131494828, 0.239337506233, 0.287525500229, 0.368098860884, 0.503166692087, 0.729549188258", \
                        "0.201574823323, 0.203732415819, 0.20686374296, 0.211277685604, 0.217414502483, 0.226025045381, 0.238457032295, 0.257024454749, 0.286298774497, 0.334467025008, 0.415051401639, 0.550235667904, 0.777157404465", \
                        "0.260222771464, 0.262719771531, 0.266318049647, 0.271348214483, 0.27823653543, 0.28763623252, 0.300791839766, 0.320073596172, 0.349924378536, 0.398274484651, 0.478732504238, 0.613844373779, 0.840717093393", \
                        "0.338153205889, 0.341095855479, 0.345313027974, 0.351162884045, 0.359095850844, 0.36974256431, 0.384147100131, 0.404448637663, 0.434917814201, 0.483601056746, 0.564428749218, 0.699344302269, 0.926058865322", \
                        "0.441760511422, 0.445294051869, 0.450329471026, 0.457255700089, 0.46656251733, 0.478916608413, 0.495306458935, 0.517463775505, 0.549202875783, 0.598330088147, 0.679020276757, 0.814359500167, 1.04089425824", \
                        "0.579546911595, 0.583873879506, 0.589996874751, 0.598344452589, 0.609450317776, 0.624037817366, 0.643154841257, 0.668386876595, 0.702705293973, 0.753132930896, 0.833836861968, 0.968724768226, 1.1956099637");
                }
                rise_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000839222854789, 0.00140859, 0.00236423541461, 0.00396823, 0.00666045319899, 0.0111792, 0.0187636449295, 0.0314937, 0.0528604293703, 0.0887233, 0.148917091402, 0.249949");
                    values ("0.0126763207568, 0.0148943345448, 0.0186428129757, 0.025035355038, 0.035989389955, 0.0547265394396, 0.0865339203393, 0.140158827066, 0.230248420978, 0.381469251103, 0.635278800181, 1.0612678218, 1.77627394804", \
                        "0.0126779883999, 0.0148945823493, 0.0186436276016, 0.0250367727198, 0.035991910678, 0.054729271319, 0.0865352796372, 0.140160238589, 0.230251254128, 0.381462568178, 0.63527128838, 1.06127685255, 1.77627766907", \
                        "0.0126781879905, 0.0148943843295, 0.0186445505858, 0.0250407325314, 0.0359963213575, 0.0547317048272, 0.0865360534445, 0.140159071028, 0.230249656506, 0.381468067376, 0.635278718275, 1.06127736382, 1.77626619398", \
                        "0.0126817281203, 0.0149019379711, 0.0186561378109, 0.02505341356, 0.0360061484818, 0.0547370497194, 0.0865375919895, 0.140162293885, 0.230252905776, 0.381470592191, 0.635273721035, 1.06127403135, 1.77627483189", \
                        "0.012710464077, 0.0149342299106, 0.0186895013977, 0.0250819304887, 0.0360259532662, 0.054746545054, 0.0865387730089, 0.140162121335, 0.230254167457, 0.381473833093, 0.635281386857, 1.06126197736, 1.77628306909", \
                        "0.0130818690102, 0.0152376144904, 0.0189198071289, 0.0252360588642, 0.036114203421, 0.0547834146621, 0.0865488111676, 0.140163998195, 0.230254853909, 0.381477666129, 0.635284131209, 1.06126336057, 1.77628247252", \
                        "0.0141998653697, 0.0163031544554, 0.0199115475902, 0.0260512595107, 0.0366700745629, 0.0550807398384, 0.0866382972179, 0.140172120446, 0.230255082441, 0.381477683267, 0.635288248342, 1.06126772744, 1.77628880039", \
                        "0.0158823836926, 0.0178729612776, 0.0212874922724, 0.0272073815557, 0.037594313732, 0.0557875809804, 0.0870800255235, 0.140394320483, 0.230278521816, 0.381478375886, 0.635282349382, 1.06127604626, 1.77628082607", \
                        "0.0185100240955, 0.0203868912623, 0.0235805600891, 0.0291414071092, 0.039023162583, 0.056674182257, 0.0876990752062, 0.140806284907, 0.23059287181, 0.381571134173, 0.635284532155, 1.06128947162, 1.77629799498", \
                        "0.0223676028335, 0.0242133799429, 0.0272427121104, 0.0324014669744, 0.0415766580533, 0.0583388563501, 0.0885444978682, 0.141300917255, 0.231001162301, 0.381917534976, 0.635439206226, 1.06127529895, 1.77629692829", \
                        "0.0277389423076, 0.0297015526804, 0.0327659501475, 0.037668446904, 0.0460764474815, 0.0615335979881, 0.0903300274034, 0.142040569298, 0.231397732908, 0.382339847795, 0.635814213458, 1.06148804831, 1.77630466339", \
                        "0.035138755319, 0.037305228523, 0.0406277318144, 0.0456655176384, 0.0535874383399, 0.0675428635197, 0.0941007160506, 0.143794450907, 0.232001381331, 0.382721698318, 0.636255540869, 1.06187227071, 1.77652200524", \
                        "0.0454009375198, 0.0478378738278, 0.0515465368999, 0.0570602571066, 0.0652279441775, 0.0781153493055, 0.10182809641, 0.147989933018, 0.233574615403, 0.383225159362, 0.636676025512, 1.06232422276, 1.7768949544");
                }
                fall_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000839222854789, 0.00140859, 0.00236423541461, 0.00396823, 0.00666045319899, 0.0111792, 0.0187636449295, 0.0314937, 0.0528604293703, 0.0887233, 0.148917091402, 0.249949");
                    values ("0.0120617787359, 0.0132108225378, 0.0150195057576, 0.0178921313141, 0.022523763968, 0.0300841561002, 0.0426218861203, 0.0638877091905, 0.100514942766, 0.163393648954, 0.270107658341, 0.449813092911, 0.751520007639", \
                        "0.0120614468106, 0.0132119523676, 0.0150205153736, 0.017893853286, 0.0225247750586, 0.0300842549055, 0.0426209992313, 0.0638838201213, 0.100513101582, 0.163388124296, 0.270117632511, 0.449820884776, 0.751520652634", \
                        "0.0120617508593, 0.0132117014018, 0.015020325947, 0.0178957854933, 0.0225272414557, 0.0300869977005, 0.0426216247374, 0.063885230102, 0.100514098697, 0.16339542944, 0.27012690786, 0.449804348323, 0.751502763594", \
                        "0.0120621112102, 0.013212697229, 0.0150240863186, 0.0179014619592, 0.0225362859454, 0.0300935611087, 0.0426253243981, 0.0638884452586, 0.100512839819, 0.163395187321, 0.270112122839, 0.449806779343, 0.751482132951", \
                        "0.0120640674286, 0.0132166240718, 0.0150310100748, 0.0179155064759, 0.0225563260291, 0.0301123236937, 0.0426355698911, 0.063895045365, 0.100511767392, 0.163385200038, 0.270114205055, 0.449814545248, 0.751516360082", \
                        "0.012071427412, 0.013229031966, 0.0150513275306, 0.0179460165933, 0.0225949576843, 0.0301479246012, 0.0426589818854, 0.0639071156481, 0.100520427353, 0.163395812097, 0.270128590267, 0.449823913359, 0.751521298252", \
                        "0.0121043129653, 0.013269398996, 0.0151030215, 0.0180078482186, 0.0226610831676, 0.0302091064556, 0.0426990830683, 0.0639194964164, 0.100514516233, 0.163393458627, 0.270127917166, 0.449815797918, 0.751529137332", \
                        "0.0129978815569, 0.0140871475175, 0.0158206002514, 0.01859515323, 0.0231156677246, 0.0305444199285, 0.0429266384228, 0.0640522771133, 0.100573272928, 0.163407634984, 0.270128693273, 0.449824485977, 0.751532380307", \
                        "0.0157940045257, 0.0169488236632, 0.0187290638692, 0.0214827978638, 0.0258539239326, 0.0329847382029, 0.0448416598414, 0.0652965634051, 0.101155133302, 0.163566963085, 0.270151421911, 0.449826137603, 0.751516592405", \
                        "0.0195854435181, 0.0208421778385, 0.0227510630873, 0.0256301846639, 0.0300082630334, 0.0369304832395, 0.0484403912082, 0.0683692714405, 0.103362591977, 0.164719315317, 0.270496654454, 0.449819746864, 0.751528294667", \
                        "0.0247794841232, 0.0261724686425, 0.0282682846756, 0.0313903134835, 0.0360115795987, 0.0429591655848, 0.0540161300666, 0.0729184311825, 0.106699295993, 0.167055429944, 0.271762843575, 0.450439253304, 0.751539722703", \
                        "0.0319304058564, 0.0334935173668, 0.0358296268353, 0.0392719340727, 0.0443105933458, 0.0516717424487, 0.062687191141, 0.0805996979442, 0.1123431163, 0.170389029894, 0.273879788384, 0.451646344552, 0.752396227603", \
                        "0.0418365515434, 0.0436192729859, 0.0462465389327, 0.0500867916359, 0.0556568883265, 0.0637138884845, 0.0753839101315, 0.0929753613587, 0.122564298011, 0.176952359279, 0.277045546971, 0.453442272961, 0.753554016538");
                }
            }
        }
    }
}
