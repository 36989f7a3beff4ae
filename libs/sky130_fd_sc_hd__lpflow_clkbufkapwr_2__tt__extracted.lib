/* usable-droop NLDM tables: corner tt, netlist extracted, supply 1.8 V;
   units, thresholds, slew derate, process and temperature read from the kit Liberty sky130_fd_sc_hd__tt_025C_1v80.
   Supply on KAPWR (the outputs' related_power_pin, the rail the runs swept); held: VGND at 0 V, VPWR at 1.8 V; wells on their rails.
   max_transition (every pin) and max_capacitance (every output) are the largest input slew and
   load characterised: the tables' own ends, not limits of the cell. */
library ("usable_droop_sky130_fd_sc_hd__lpflow_clkbufkapwr_2__tt__extracted") {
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
    nom_temperature : 25;
    nom_voltage : 1.8;
    voltage_map ("KAPWR", 1.8);
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    voltage_map ("VPB", 1.8);
    voltage_map ("VPWR", 1.8);
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        temperature : 25;
        voltage : 1.8;
    }
    default_operating_conditions : "tt_025C_1v80";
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
            capacitance : 0.00232347501111;
            max_transition : 1.5;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : output;
            function : "(A)";
            power_down_function : "(!KAPWR+VGND)";
            max_transition : 1.5;
            max_capacitance : 0.281992;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000847699828949, 0.00143719, 0.00243661432681, 0.00413104, 0.00700377006818, 0.0118742, 0.0201314960393, 0.0341309, 0.057865582144, 0.0981054, 0.166327802717, 0.281992");
                    values ("0.0639265493949, 0.0658228160927, 0.0688413736181, 0.0735804409791, 0.0809809687834, 0.0926424913813, 0.111404025994, 0.142334300363, 0.194169188818, 0.281635005176, 0.429704140889, 0.680807625903, 1.10657318594", \
                        "0.0656802880035, 0.0675764154065, 0.0705942801057, 0.0753325014475, 0.0827313450875, 0.0943936093368, 0.113160323075, 0.144102330153, 0.195952102284, 0.283450485434, 0.431504112259, 0.682209238232, 1.10815484591", \
                        "0.0683978107379, 0.0702940894467, 0.0733106911835, 0.0780444794675, 0.0854371889131, 0.0970937661528, 0.115861038368, 0.146813063766, 0.198676256307, 0.286198883811, 0.434308156551, 0.685185638055, 1.11098963386", \
                        "0.0726241600611, 0.0745178996196, 0.0775301532053, 0.0822553462222, 0.0896331206513, 0.101271336052, 0.120031184873, 0.150994891001, 0.202879513323, 0.290428722741, 0.438578670915, 0.689576392095, 1.11489165219", \
                        "0.0792015311093, 0.0810896362572, 0.0840905090008, 0.088796321677, 0.0961460793635, 0.107751680665, 0.126495799468, 0.157473546595, 0.20939654182, 0.296990323065, 0.445211371796, 0.696376882824, 1.12211920135", \
                        "0.0893389060119, 0.0912133454764, 0.0941944947432, 0.0988735317604, 0.106194414825, 0.117771905455, 0.136502100851, 0.167496479492, 0.219467137628, 0.307112120692, 0.45535065282, 0.706391011929, 1.13189018959", \
                        "0.103481211442, 0.105414701578, 0.108459168663, 0.113192255949, 0.120543894614, 0.1321246621, 0.15084249769, 0.181835613826, 0.233836522542, 0.321533203923, 0.469834474464, 0.720976962497, 1.14642763626", \
                        "0.120155546601, 0.122211688632, 0.125430225622, 0.130386811999, 0.137987885777, 0.149802180736, 0.168696395421, 0.199687169428, 0.251672546993, 0.339399462871, 0.487751870692, 0.738988189846, 1.16470857237", \
                        "0.139133279821, 0.14140570122, 0.144909764508, 0.150204081718, 0.158144558943, 0.170231777017, 0.189268863529, 0.220444650785, 0.272574081408, 0.360266516862, 0.508626905323, 0.759878955418, 1.18569093778", \
                        "0.159684267215, 0.162287593828, 0.166255893098, 0.172122721275, 0.180666460276, 0.193265727307, 0.212595735141, 0.243793081728, 0.295920983025, 0.383897339611, 0.532213132593, 0.783449166701, 1.20920657541", \
                        "0.180437661556, 0.183466890905, 0.188065636704, 0.194799826933, 0.204359626872, 0.217894102106, 0.237849503396, 0.269238707931, 0.321245399596, 0.409088115439, 0.55777428308, 0.808951012551, 1.23468611532", \
                        "0.199028758985, 0.202574313058, 0.207953323471, 0.215797431667, 0.226830653843, 0.241983587148, 0.263195881935, 0.29514380647, 0.347113889069, 0.434741990183, 0.583219613324, 0.834809944691, 1.2604793474", \
                        "0.211555526609, 0.215700644693, 0.222002876295, 0.231205731604, 0.244100403701, 0.26160207898, 0.285147467478, 0.318481191352, 0.370699721924, 0.45807226968, 0.606308331489, 0.857663165096, 1.28373788171");
                }
                cell_fall ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000847699828949, 0.00143719, 0.00243661432681, 0.00413104, 0.00700377006818, 0.0118742, 0.0201314960393, 0.0341309, 0.057865582144, 0.0981054, 0.166327802717, 0.281992");
                    values ("0.0771392526321, 0.0789623084514, 0.0818182840053, 0.0861882100172, 0.0927400336318, 0.102475607513, 0.117101433297, 0.1397902316, 0.17645747003, 0.237561641022, 0.340692651305, 0.515752671579, 0.812530943799", \
                        "0.0792388209889, 0.0810613936148, 0.0839163393359, 0.0882856156119, 0.0948380416174, 0.104577664287, 0.119208911553, 0.141905476052, 0.178585717605, 0.239726006063, 0.342943502613, 0.517374304845, 0.814119533231", \
                        "0.0825356451491, 0.0843556005355, 0.0872084409766, 0.0915739004526, 0.098123035857, 0.107862067433, 0.122498012494, 0.145201207136, 0.181891176941, 0.24305567958, 0.346312447061, 0.521097338478, 0.816997687173", \
                        "0.0877047246987, 0.0895222361802, 0.092369766988, 0.0967274044208, 0.103267478463, 0.113000434805, 0.127637866383, 0.150349047545, 0.187051472984, 0.248233542412, 0.351543204638, 0.526440744376, 0.822793132819", \
                        "0.0957799905484, 0.0975929295867, 0.100432678932, 0.104777529731, 0.111301348504, 0.121021306978, 0.13565791899, 0.158380946465, 0.195100115676, 0.256304103321, 0.359646373551, 0.534636951151, 0.831246060903", \
                        "0.108320075814, 0.110125199992, 0.112951728633, 0.117277038574, 0.123777403562, 0.133480977897, 0.148118143516, 0.17086078043, 0.207609440717, 0.268846274259, 0.372233670222, 0.547352994929, 0.844161456716", \
                        "0.127597535356, 0.129389294737, 0.13220105956, 0.136507013078, 0.142987987389, 0.152682173477, 0.167330478443, 0.190106328696, 0.22689861756, 0.288180846691, 0.391619022211, 0.56675822751, 0.863572159135", \
                        "0.155551777057, 0.157430332173, 0.160336640135, 0.16473994617, 0.171307806395, 0.181077383508, 0.195795128745, 0.218632091156, 0.255474759071, 0.316798601279, 0.420256489671, 0.59538774199, 0.891995435082", \
                        "0.191592529816, 0.193682838095, 0.196896493996, 0.201706387646, 0.208755780009, 0.219053909562, 0.234312773066, 0.257550735177, 0.294515709446, 0.35584815332, 0.459322871242, 0.634511564745, 0.931388539833", \
                        "0.237236813134, 0.239626987536, 0.243288415057, 0.248705594772, 0.256492509821, 0.267544043898, 0.283499215413, 0.307386389311, 0.344980312312, 0.406627957472, 0.510040976682, 0.68518424285, 0.982046446228", \
                        "0.29471525079, 0.297484075721, 0.301707564893, 0.307942532099, 0.316817602467, 0.329131202519, 0.346264024674, 0.371091691568, 0.409198655961, 0.471138033333, 0.575081495043, 0.750110132368, 1.04687300812", \
                        "0.367113528902, 0.370323542926, 0.375227682017, 0.382450704785, 0.392700909543, 0.406793213759, 0.425870522489, 0.452303243881, 0.491429792216, 0.553630182619, 0.657425254326, 0.833130899095, 1.12975787973", \
                        "0.458967138259, 0.462665080483, 0.468347832266, 0.47671250376, 0.488584309454, 0.504865035751, 0.526652671601, 0.555799925314, 0.596793141157, 0.659750966027, 0.763405033226, 0.938739856676, 1.23609374218");
                }
                rise_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000847699828949, 0.00143719, 0.00243661432681, 0.00413104, 0.00700377006818, 0.0118742, 0.0201314960393, 0.0341309, 0.057865582144, 0.0981054, 0.166327802717, 0.281992");
                    values ("0.0177339507192, 0.0194542019517, 0.0223369726878, 0.0271940843181, 0.0354669079297, 0.0497408983415, 0.0745174919661, 0.117292580316, 0.190482307565, 0.314909971163, 0.525942907564, 0.883721052118, 1.49028449905", \
                        "0.0177346906413, 0.019454418903, 0.0223393339648, 0.0271949627234, 0.0354655029067, 0.049743312308, 0.0745171484729, 0.117293976883, 0.190484211501, 0.314915614332, 0.525946478093, 0.883714713933, 1.49028791683", \
                        "0.0177348487697, 0.0194532019792, 0.0223390768777, 0.0271978948187, 0.0354714292262, 0.0497467735511, 0.0745188716363, 0.117292058286, 0.190484006858, 0.314913687618, 0.525949301678, 0.883734922368, 1.49025941026", \
                        "0.017735728813, 0.0194572619014, 0.0223434210556, 0.0272054841404, 0.0354804365765, 0.0497518484065, 0.0745224130145, 0.117296117171, 0.190483589675, 0.314920395805, 0.525943641237, 0.883741506053, 1.49029215124", \
                        "0.0177439418831, 0.0194690795988, 0.0223581375725, 0.027226308628, 0.0355025989672, 0.0497734627233, 0.07453134779, 0.117299105706, 0.190489548133, 0.314922870891, 0.525955840787, 0.883725090573, 1.49029047825", \
                        "0.0178507296161, 0.0195716604049, 0.0224582617806, 0.0273161812557, 0.0355800158037, 0.0498232287333, 0.0745578869525, 0.117308009858, 0.190488048231, 0.314923080095, 0.525945661203, 0.88372652154, 1.4902979065", \
                        "0.0189752657552, 0.0206183093173, 0.0233833891404, 0.0280746422495, 0.0361188380099, 0.050142482529, 0.0747065395871, 0.117356686894, 0.190498232099, 0.314927522625, 0.525955736515, 0.883726857682, 1.49030584905", \
                        "0.0210448709215, 0.0226337884323, 0.0253156447003, 0.0298720634496, 0.0377418599596, 0.0514488298917, 0.0755435540035, 0.117747003889, 0.190574204031, 0.314924354335, 0.525961906382, 0.883738282098, 1.49030718091", \
                        "0.0241591018763, 0.0256880075451, 0.0282363794737, 0.032547181946, 0.0399987070208, 0.0532015245054, 0.0768516065435, 0.118644405872, 0.191127118071, 0.315141945194, 0.525950908796, 0.883745245483, 1.49031522659", \
                        "0.0285201891933, 0.0300594827232, 0.0325511187596, 0.0366584056634, 0.0436495455783, 0.0560809621322, 0.078746127507, 0.119746816382, 0.191883874009, 0.315682791995, 0.526306573176, 0.883752819773, 1.49030232038", \
                        "0.034194090443, 0.0358657753216, 0.0384894400611, 0.0425996339686, 0.0492521620541, 0.0608024722563, 0.0820812462674, 0.121606018579, 0.192699127988, 0.316328202349, 0.526861780267, 0.884176167466, 1.49031501573", \
                        "0.0413403205722, 0.0432400363634, 0.0461588185227, 0.0505727003775, 0.0572889589363, 0.0681663444045, 0.0878015721822, 0.125079590963, 0.194295950951, 0.31688534468, 0.527462680969, 0.884762536335, 1.49084372405", \
                        "0.0502177724462, 0.052425733319, 0.0557932301946, 0.060776883292, 0.0680489604468, 0.078918622292, 0.0970982728827, 0.131469364749, 0.197541549594, 0.318104581228, 0.527932464875, 0.885412717851, 1.49144053973");
                }
                fall_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000847699828949, 0.00143719, 0.00243661432681, 0.00413104, 0.00700377006818, 0.0118742, 0.0201314960393, 0.0341309, 0.057865582144, 0.0981054, 0.166327802717, 0.281992");
                    values ("0.0165541804262, 0.0178399185078, 0.0199316520649, 0.0233243099413, 0.0288566824866, 0.0379824728339, 0.0533239392346, 0.079677463941, 0.125485210791, 0.204762562259, 0.340506788315, 0.571228778601, 0.96247674763", \
                        "0.0165558695369, 0.0178408845645, 0.0199323239025, 0.0233245745474, 0.0288575015844, 0.0379829859124, 0.053322837962, 0.0796804431421, 0.125485701305, 0.204762663376, 0.340493172238, 0.571235106901, 0.962497491346", \
                        "0.0165560259256, 0.0178415118589, 0.0199323809739, 0.0233297090211, 0.0288619265029, 0.0379838136078, 0.0533232217279, 0.0796813613597, 0.12548543093, 0.204750432689, 0.34049051002, 0.571212311853, 0.962469319555", \
                        "0.0165570434454, 0.0178447981665, 0.0199380137831, 0.0233367336493, 0.0288723536894, 0.037995486886, 0.0533328982987, 0.0796799938344, 0.125481347822, 0.204755779402, 0.340499179866, 0.571225093563, 0.96251449074", \
                        "0.0165641447727, 0.017851812865, 0.0199492752599, 0.0233543874821, 0.0288951583459, 0.0380155082088, 0.0533514593729, 0.0796938427187, 0.12548461405, 0.204758765032, 0.340489629244, 0.571216569356, 0.962472695789", \
                        "0.016587192088, 0.0178804568385, 0.0199826128063, 0.0233977678721, 0.0289420727205, 0.038062749208, 0.0533857698814, 0.0797098529366, 0.125489365878, 0.204766202829, 0.340504052215, 0.571241100959, 0.96245905554", \
                        "0.0167111730434, 0.018006020873, 0.0201146468996, 0.0235279885023, 0.0290669088589, 0.038170810858, 0.0534621469054, 0.0797435640312, 0.125507964202, 0.204762459628, 0.340508391723, 0.571219688059, 0.962513570303", \
                        "0.0182638943955, 0.0194795652083, 0.0214655179805, 0.0247018326144, 0.0300112797558, 0.0388624805147, 0.0539165047282, 0.0800113396901, 0.125623260161, 0.20479822758, 0.340516263368, 0.57124129314, 0.962522739864", \
                        "0.0214263352364, 0.0226732671904, 0.0246631495482, 0.0278436986206, 0.0330188274854, 0.0416405875453, 0.0562208001019, 0.0815689568978, 0.126392313136, 0.205014089005, 0.340534847361, 0.571205948063, 0.962482401127", \
                        "0.0257737829189, 0.0271164952968, 0.0292035022116, 0.0324060113865, 0.0374262093761, 0.0456405675954, 0.0596962718735, 0.0845134286031, 0.128598938424, 0.206235375819, 0.340930717128, 0.571261613446, 0.962520999811", \
                        "0.0314292950147, 0.0329396826033, 0.0352556037197, 0.0387144095906, 0.0438548652983, 0.0518132457544, 0.0651022032498, 0.0886365867932, 0.131422187014, 0.208330607707, 0.342203739045, 0.571918529796, 0.962524491417", \
                        "0.038534192296, 0.0402651401055, 0.0429066820557, 0.046802224527, 0.052417332819, 0.060592062316, 0.0733337119578, 0.0954070345604, 0.135992167258, 0.210727042615, 0.343920820275, 0.573073091878, 0.963408533235", \
                        "0.0472739430324, 0.0492637266323, 0.0523008652185, 0.0567685745529, 0.0631166859217, 0.072037786523, 0.0849708241794, 0.105836451608, 0.143710309822, 0.215109779809, 0.345685564988, 0.574456812621, 0.964552115347");
                }
            }
        }
    }
}
