/* usable-droop NLDM tables: corner tt, netlist extracted, supply 1.8 V;
   units, thresholds, slew derate, process and temperature read from the kit Liberty sky130_fd_sc_hd__tt_025C_1v80.
   Supply on VPWR (the outputs' related_power_pin, the rail the runs swept); held: VGND at 0 V; wells on their rails.
   max_transition of an input is the largest input slew characterised; of an output, the largest
   transition its own tables reach; max_capacitance (every output) is the largest load
   characterised: the tables' own ends, not limits of the cell. */
library ("usable_droop_sky130_fd_sc_hd__lpflow_inputiso1p_1__tt__extracted") {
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
    cell ("sky130_fd_sc_hd__lpflow_inputiso1p_1") {
        area : 6.256;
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
            capacitance : 0.00161750764467;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("SLEEP") {
            direction : input;
            capacitance : 0.00162425206707;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : output;
            function : "(A) | (SLEEP)";
            power_down_function : "(!VPWR+VGND)";
            max_transition : 1.59181264863;
            max_capacitance : 0.164805;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.00081059546014, 0.00131413, 0.00213044781689, 0.00345385, 0.00559933921843, 0.00907758, 0.0147164469692, 0.0238581, 0.0386785073668, 0.0627052, 0.101656925421, 0.164805");
                    values ("0.0573530303815, 0.0598134278781, 0.0636728107688, 0.0697073769506, 0.0791586105895, 0.0940555367334, 0.117734696712, 0.155667878036, 0.216770639788, 0.315552494259, 0.475406548521, 0.734973858038, 1.15586028557", \
                        "0.0593368313471, 0.0617954755159, 0.0656521204451, 0.0716837266805, 0.08113348346, 0.0960358296993, 0.119727950127, 0.157675560807, 0.218797160465, 0.317587916029, 0.477579286821, 0.736869567701, 1.15752136278", \
                        "0.0623330712054, 0.0647874564292, 0.0686358428093, 0.0746561684916, 0.0840967284299, 0.0989961902487, 0.122700975918, 0.160670497226, 0.221816976077, 0.320636723049, 0.480645994554, 0.740015919423, 1.16100673058", \
                        "0.0668727540013, 0.0693161979772, 0.0731482774233, 0.0791457337098, 0.088560991724, 0.103449084166, 0.127165517449, 0.165169458824, 0.226363548304, 0.325245014108, 0.485363218185, 0.744746735012, 1.16498169197", \
                        "0.0737283575186, 0.0761543668536, 0.0799621822578, 0.0859308225974, 0.0953178629261, 0.110190792965, 0.133922800993, 0.171977358257, 0.233237949731, 0.332172431595, 0.492301141927, 0.751528074024, 1.1716928891", \
                        "0.0836536472078, 0.0860694144094, 0.089862191567, 0.0958068136021, 0.105166153953, 0.120015726742, 0.143747297482, 0.181836517679, 0.243152885868, 0.342136794967, 0.502245757091, 0.761605966182, 1.181464647", \
                        "0.0960028213277, 0.0984714957456, 0.102328390013, 0.108347150577, 0.117718353247, 0.132539126327, 0.1562408717, 0.19433337917, 0.255696108971, 0.354761375946, 0.515011715224, 0.774577366255, 1.19527965211", \
                        "0.110304426421, 0.112843130625, 0.116775019183, 0.12285301819, 0.132308359681, 0.147217461948, 0.171006842459, 0.209064144948, 0.270428205079, 0.369533321957, 0.529830853376, 0.789440013773, 1.21009107542", \
                        "0.12640956453, 0.129082575308, 0.133171614379, 0.139398871391, 0.148951847031, 0.163863466208, 0.187603982569, 0.225795403804, 0.287224462642, 0.38632684182, 0.546650531393, 0.806260486249, 1.22699329214", \
                        "0.143569681809, 0.14649565123, 0.150886902795, 0.157425288991, 0.167224225659, 0.18224033445, 0.205926649358, 0.24399308542, 0.305472752924, 0.404747788751, 0.565063257924, 0.824696168676, 1.24540379862", \
                        "0.160129216169, 0.163482684028, 0.16842592034, 0.175576154586, 0.185918417993, 0.201266745167, 0.224999229554, 0.262933235211, 0.324254168478, 0.423493766558, 0.584058417231, 0.843665850416, 1.26436967834", \
                        "0.173143754858, 0.177072110268, 0.182825279223, 0.191022366191, 0.202466664275, 0.218645853091, 0.242713685566, 0.280551554977, 0.341671325466, 0.440728692748, 0.601199546759, 0.861102685859, 1.28173137878", \
                        "0.177606772672, 0.182252878851, 0.189045191037, 0.198667087228, 0.211907494266, 0.229876347639, 0.255029012995, 0.29305378848, 0.353914398858, 0.452730260901, 0.612999300505, 0.872757612894, 1.29369663899");
                }
                cell_fall ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.00081059546014, 0.00131413, 0.00213044781689, 0.00345385, 0.00559933921843, 0.00907758, 0.0147164469692, 0.0238581, 0.0386785073668, 0.0627052, 0.101656925421, 0.164805");
                    values ("0.19339235531, 0.196820724884, 0.201930017836, 0.209332918533, 0.219787631422, 0.234280912342, 0.254198453197, 0.281629232785, 0.320209164424, 0.376013858031, 0.460803344056, 0.592687617023, 0.805127864216", \
                        "0.193939227916, 0.197366260636, 0.202475719973, 0.209876592875, 0.220331411504, 0.234829974528, 0.254742779958, 0.282185649836, 0.320762443139, 0.376725866386, 0.460821083092, 0.592611347339, 0.805049377757", \
                        "0.195439127892, 0.198861768523, 0.203963885233, 0.21135684162, 0.221809577499, 0.236302413049, 0.256215413657, 0.283657356242, 0.322251297576, 0.378209188187, 0.46257786476, 0.594275680872, 0.805235540443", \
                        "0.198631928049, 0.202050765156, 0.207143716936, 0.214528562035, 0.22497082805, 0.23945484596, 0.259359818048, 0.28680231437, 0.325398212777, 0.381379701273, 0.465799739287, 0.597838845546, 0.810024638721", \
                        "0.204585066373, 0.20800353616, 0.213092168948, 0.220467874725, 0.230898116364, 0.245371955286, 0.265262620481, 0.292709793926, 0.331304367259, 0.387296736289, 0.471750331676, 0.603998668638, 0.816033870575", \
                        "0.214799711075, 0.218217155174, 0.223302169812, 0.230674043386, 0.241096199444, 0.255559069457, 0.275440964024, 0.302881441746, 0.341480847096, 0.397484416293, 0.481965060444, 0.614251137348, 0.826413219635", \
                        "0.231428716397, 0.234843888385, 0.239927137962, 0.247294718235, 0.257706722049, 0.272157609552, 0.292029713057, 0.319471941235, 0.358072459172, 0.414083787944, 0.498587159635, 0.63092107664, 0.843207100107", \
                        "0.257691219511, 0.261103716071, 0.266182482466, 0.27354041139, 0.283941303877, 0.298377666657, 0.318236080231, 0.345672702714, 0.38427141993, 0.440298193262, 0.524823973923, 0.657195362297, 0.869557672387", \
                        "0.298413661092, 0.30181999438, 0.306886366832, 0.314226918161, 0.324611330243, 0.339028521403, 0.35887545593, 0.386314692021, 0.424933344522, 0.480981742329, 0.565540589006, 0.697957134578, 0.910426067892", \
                        "0.358889891153, 0.362391197915, 0.367573395754, 0.375041439534, 0.38554339922, 0.400058186037, 0.420017498204, 0.447561564179, 0.486278308182, 0.542402386892, 0.627009399735, 0.759447551081, 0.971886647883", \
                        "0.436704660089, 0.440544533314, 0.446220756143, 0.454369808637, 0.46571188518, 0.48118284819, 0.502160527746, 0.530820939061, 0.570626398444, 0.627408523141, 0.712309034161, 0.844801631271, 1.05724532395", \
                        "0.534235647575, 0.538539481266, 0.54489548615, 0.553999764815, 0.566598736189, 0.583557186161, 0.606016919107, 0.636031087169, 0.677145265975, 0.735453824126, 0.822021230958, 0.955419983889, 1.16781222312", \
                        "0.656844316208, 0.661671152255, 0.668813601619, 0.679052924547, 0.693245808287, 0.712294635522, 0.737220051133, 0.769611764489, 0.812756658125, 0.872639030812, 0.960024546825, 1.09436971754, 1.30853055215");
                }
                rise_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.00081059546014, 0.00131413, 0.00213044781689, 0.00345385, 0.00559933921843, 0.00907758, 0.0147164469692, 0.0238581, 0.0386785073668, 0.0627052, 0.101656925421, 0.164805");
                    values ("0.022697027317, 0.0254909881028, 0.0300552835109, 0.0375416998515, 0.049859928989, 0.0700818254016, 0.103146527282, 0.156957216723, 0.244279697034, 0.385859880085, 0.615396013952, 0.987529741648, 1.59076845343", \
                        "0.0226998651401, 0.0254921368521, 0.0300563280699, 0.0375453800548, 0.0498605347851, 0.0700848604893, 0.103147257096, 0.156958477175, 0.244283408906, 0.385870109382, 0.615406218972, 0.987517312187, 1.5907673776", \
                        "0.0227017725228, 0.0254943769577, 0.0300598783124, 0.0375484416553, 0.0498627524909, 0.0700834934284, 0.103150588019, 0.156960701714, 0.244282668208, 0.385868922057, 0.615403921374, 0.987508194559, 1.59078371062", \
                        "0.0227107061306, 0.0255041924693, 0.0300719836824, 0.037559314619, 0.0498723186663, 0.0700908309103, 0.103152153749, 0.156960202545, 0.24428529502, 0.385874221297, 0.615394996416, 0.987522382859, 1.59078323355", \
                        "0.022752374934, 0.0255465095712, 0.030106912149, 0.0375884497997, 0.0498909322086, 0.0701002812739, 0.103154936374, 0.156961948592, 0.244287844893, 0.385862998466, 0.615403509789, 0.987522085334, 1.59078622323", \
                        "0.0229987681991, 0.0257579438429, 0.0302787720303, 0.0377086878989, 0.0499635610899, 0.0701319692714, 0.103161178462, 0.156963435345, 0.244284577523, 0.385877542316, 0.615399795594, 0.987525419591, 1.59078743418", \
                        "0.0240694283738, 0.0267535354593, 0.0311494766633, 0.0384037767718, 0.0504424954122, 0.0703919532635, 0.103242223324, 0.156975644507, 0.244288070225, 0.385877064074, 0.615406969079, 0.987527665873, 1.59080042096", \
                        "0.0255003062521, 0.0280931484047, 0.0323662726303, 0.0394676016181, 0.0513672662475, 0.0710837237891, 0.103709708389, 0.15721708646, 0.244320841716, 0.385871921869, 0.615407213813, 0.98753464897, 1.59081363635", \
                        "0.0279109219808, 0.0303449635376, 0.0343729362352, 0.0411276596381, 0.0525600528517, 0.0719080926235, 0.104345275053, 0.157669784276, 0.244692715625, 0.386033137711, 0.615416182414, 0.987530865762, 1.5907712803", \
                        "0.0316957316152, 0.033974104971, 0.0377203112303, 0.0439988820453, 0.054766240823, 0.0733544474658, 0.105089358171, 0.158139256562, 0.245115761745, 0.386431622586, 0.61567513484, 0.987537370002, 1.59081276855", \
                        "0.0371773638249, 0.0393984463969, 0.0429447013867, 0.0487596718254, 0.0586773488217, 0.0760947179654, 0.106651983452, 0.158820612556, 0.245467624413, 0.386844002948, 0.616091915508, 0.987876943952, 1.59079371917", \
                        "0.0445028976514, 0.0468830781639, 0.0505007398582, 0.0560830903934, 0.0652190224277, 0.0811608447713, 0.109825570919, 0.160357536118, 0.246032322909, 0.38713191119, 0.616524384461, 0.988314594141, 1.59120534264", \
                        "0.0539445224057, 0.0566156019362, 0.0606089647904, 0.0665015704347, 0.0753660813495, 0.0899208504494, 0.116085370268, 0.163789090962, 0.247421217021, 0.387628937302, 0.616845036512, 0.988779396859, 1.59164846196");
                }
                fall_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.00081059546014, 0.00131413, 0.00213044781689, 0.00345385, 0.00559933921843, 0.00907758, 0.0147164469692, 0.0238581, 0.0386785073668, 0.0627052, 0.101656925421, 0.164805");
                    values ("0.039178591275, 0.0413212125919, 0.0445688878017, 0.0493981553699, 0.0565185794964, 0.0670147426643, 0.0826645133385, 0.106474053662, 0.143721168785, 0.203839931432, 0.303337907019, 0.469448490884, 0.744551129032", \
                        "0.0391776591522, 0.0413210403233, 0.0445685134163, 0.0493982359228, 0.0565188083167, 0.0670165174128, 0.0826673128587, 0.106471930497, 0.143718560767, 0.203838832918, 0.303357505326, 0.469466272914, 0.744547258937", \
                        "0.0391768904718, 0.0413203655623, 0.0445687154155, 0.0493991478912, 0.0565170823344, 0.067016795315, 0.0826671080484, 0.106476215862, 0.143721594454, 0.203839655697, 0.303363698648, 0.469414286682, 0.744516676327", \
                        "0.0391747663224, 0.0413212576276, 0.0445685269644, 0.0494003356337, 0.0565198444116, 0.0670181833431, 0.0826678172898, 0.106477938809, 0.143715737835, 0.203824777093, 0.303361281703, 0.469462806139, 0.744549849146", \
                        "0.0391720460358, 0.0413208049499, 0.0445689667652, 0.0493996878422, 0.0565212833052, 0.0670217088463, 0.082672534391, 0.106481781895, 0.14371771714, 0.203839490862, 0.303363235444, 0.469469491154, 0.74450981326", \
                        "0.0391723509836, 0.0413207148098, 0.0445688566299, 0.0494013502825, 0.0565242759126, 0.0670281737118, 0.0826837297675, 0.106486497993, 0.143725811109, 0.203831916804, 0.303367039426, 0.469469350061, 0.744494913077", \
                        "0.0391726512364, 0.0413226307328, 0.0445720939492, 0.0494068823428, 0.056535885657, 0.0670464056565, 0.0827058012572, 0.106514061129, 0.143730148428, 0.203846862385, 0.30334076582, 0.469446296347, 0.744556402985", \
                        "0.0391775422781, 0.0413294253694, 0.0445833147929, 0.0494255045745, 0.0565664550574, 0.0670865239527, 0.0827476013556, 0.106555260334, 0.143765000178, 0.203862388894, 0.303357369507, 0.469474353381, 0.744504430199", \
                        "0.0392365116765, 0.0413961245764, 0.0446599966712, 0.0495154648893, 0.0566689593167, 0.0671975990621, 0.0828536549148, 0.106636272181, 0.143827776774, 0.203891688491, 0.30337944315, 0.469418338613, 0.744477954648", \
                        "0.0417721104976, 0.0438209772188, 0.0469228833887, 0.0515557668502, 0.058417242997, 0.0686053200948, 0.0839442268921, 0.107442942224, 0.14439004314, 0.204242871149, 0.303544156386, 0.469550133909, 0.744569542773", \
                        "0.0484574121133, 0.0505656424126, 0.0537117608659, 0.0583246634595, 0.0650644431098, 0.075016604419, 0.0900121448161, 0.11293601152, 0.148874999822, 0.207410655465, 0.305294713387, 0.470229697658, 0.744779320534", \
                        "0.0573472837415, 0.0596240735547, 0.062996702248, 0.0678402864135, 0.0746695245142, 0.0843548069389, 0.0986278951814, 0.120650221318, 0.155935947818, 0.214099331674, 0.310914917807, 0.473937236673, 0.746269679718", \
                        "0.0682986590295, 0.0708104736238, 0.074537220928, 0.079890183735, 0.0873281036809, 0.0974620511202, 0.111550158582, 0.132509799677, 0.165919299669, 0.2216523694, 0.316848201981, 0.479335225412, 0.750340229666");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.00081059546014, 0.00131413, 0.00213044781689, 0.00345385, 0.00559933921843, 0.00907758, 0.0147164469692, 0.0238581, 0.0386785073668, 0.0627052, 0.101656925421, 0.164805");
                    values ("0.0607835482806, 0.0632461059016, 0.0671076428313, 0.0731464205659, 0.0826080908367, 0.0975286467382, 0.12125081221, 0.159240409856, 0.220404124942, 0.319247799161, 0.479185701503, 0.738721004501, 1.15928245265", \
                        "0.062688780285, 0.0651507569875, 0.0690109794272, 0.0750475161702, 0.0845091291602, 0.0994325431635, 0.123164440728, 0.161163886914, 0.222346335605, 0.321191205722, 0.481214808316, 0.740441900742, 1.16102491882", \
                        "0.0656198429164, 0.0680784846984, 0.0719346381831, 0.0779635844691, 0.0874160484922, 0.102337251616, 0.12607436302, 0.164090896207, 0.225292135109, 0.324169973705, 0.484214734317, 0.743626461692, 1.16436754241", \
                        "0.0701152119494, 0.0725671940155, 0.0764106283161, 0.0824211628977, 0.0918522056585, 0.106757779937, 0.130498409463, 0.16853845541, 0.229772296377, 0.328693245314, 0.48881300314, 0.748194357152, 1.16868895808", \
                        "0.0769807530919, 0.0794149953716, 0.0832348528716, 0.0892156796565, 0.0986152995622, 0.113500478744, 0.137246012283, 0.175324218573, 0.236620623375, 0.335607954102, 0.495809380342, 0.755235776234, 1.1755400382", \
                        "0.0871647870993, 0.0895859065855, 0.0933854200196, 0.0993409317898, 0.108711047794, 0.123573175459, 0.147317836544, 0.185422291206, 0.246766513693, 0.345774589624, 0.505912036598, 0.765292086121, 1.18492114979", \
                        "0.100277596254, 0.102745168475, 0.106605383874, 0.11259248692, 0.121957469471, 0.136788213619, 0.16050730504, 0.198619777795, 0.260007252106, 0.359107799879, 0.519392042615, 0.778940527559, 1.19961519955", \
                        "0.115527238392, 0.118049497343, 0.12196552347, 0.12803042567, 0.137479163504, 0.152397489928, 0.176178712096, 0.21426091471, 0.275651615069, 0.374793618572, 0.535140726674, 0.794748978756, 1.21560860085", \
                        "0.132763930317, 0.135400978748, 0.13944926738, 0.145639306741, 0.155169257929, 0.170080350515, 0.193838415079, 0.23205907848, 0.293500619092, 0.392644499739, 0.553015867072, 0.812697356926, 1.23335394392", \
                        "0.151237480256, 0.1540900516, 0.158392479851, 0.164842339336, 0.174573625444, 0.189563899895, 0.213267327897, 0.251371274766, 0.31289036314, 0.412196246278, 0.572566176072, 0.8322612512, 1.25303228167", \
                        "0.169265999214, 0.172495878539, 0.177273342255, 0.184235469976, 0.194411797702, 0.20966280577, 0.233388837907, 0.271363868144, 0.332745889774, 0.43203663972, 0.592652249091, 0.85232553365, 1.27304861912", \
                        "0.183764697511, 0.187520473099, 0.193033424532, 0.200915404249, 0.212012794578, 0.227926674982, 0.251888616918, 0.289761723564, 0.350963542056, 0.450100917879, 0.610638086304, 0.870608859217, 1.29132773507", \
                        "0.189511472754, 0.193931527843, 0.200397992972, 0.209580406872, 0.222273363667, 0.239659121729, 0.264438292607, 0.30239999749, 0.363358377335, 0.4622837347, 0.622654213118, 0.882502203936, 1.30353448576");
                }
                cell_fall ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.00081059546014, 0.00131413, 0.00213044781689, 0.00345385, 0.00559933921843, 0.00907758, 0.0147164469692, 0.0238581, 0.0386785073668, 0.0627052, 0.101656925421, 0.164805");
                    values ("0.21018928721, 0.213629998401, 0.218744475948, 0.226152215437, 0.236609484764, 0.251106849332, 0.271022333464, 0.298451603091, 0.337020037712, 0.392806302338, 0.477558367764, 0.609438846771, 0.821869223216", \
                        "0.211158349731, 0.2145960657, 0.219708793028, 0.227112900415, 0.237576150352, 0.252076137841, 0.271993756404, 0.299439698022, 0.338002664615, 0.393973889016, 0.478128153472, 0.609791352466, 0.822239833948", \
                        "0.213229666634, 0.216660201466, 0.221764004695, 0.229164639671, 0.239621969824, 0.254117096317, 0.274036836835, 0.301486606453, 0.34007197953, 0.396036507923, 0.480417060492, 0.61211673416, 0.823344347123", \
                        "0.217057433408, 0.220479459341, 0.225573546536, 0.232962015842, 0.243407692709, 0.257890869593, 0.277804722904, 0.305243406498, 0.343839395542, 0.399804530637, 0.484184178717, 0.616206304224, 0.828375979148", \
                        "0.223350271632, 0.226768240131, 0.23185832131, 0.239235307717, 0.249666904582, 0.264140587634, 0.284039409536, 0.311478776944, 0.3500728195, 0.406070508125, 0.490535580078, 0.622778886918, 0.835021420848", \
                        "0.233169730875, 0.236588146009, 0.241673857881, 0.249045973923, 0.259470370008, 0.273934588109, 0.293820259804, 0.321259732056, 0.359854413612, 0.41584984527, 0.5003455303, 0.632687613249, 0.8449638078", \
                        "0.248234795688, 0.25165110597, 0.256734585799, 0.264104171578, 0.274524106257, 0.288980233322, 0.308861250091, 0.336301214338, 0.374894705453, 0.43089761255, 0.515401352372, 0.647751157863, 0.860138356124", \
                        "0.271239156232, 0.27465298951, 0.279733443484, 0.287096162574, 0.297504527684, 0.311950458288, 0.33182470576, 0.359265690431, 0.397865892183, 0.45388039773, 0.538392471588, 0.670767941441, 0.88316314642", \
                        "0.306215734375, 0.309622785917, 0.314696110438, 0.32204630994, 0.332439181393, 0.346874816938, 0.366746273572, 0.394189682675, 0.432809333613, 0.48884650902, 0.573386137953, 0.705793789912, 0.918267996858", \
                        "0.357016204875, 0.360552084926, 0.365789105454, 0.373330280269, 0.383910307061, 0.398497834906, 0.41851272624, 0.446098202438, 0.484827840879, 0.540940318181, 0.625526209176, 0.757945328092, 0.970369624601", \
                        "0.423932501156, 0.427660887168, 0.433208229976, 0.441211544772, 0.45245690219, 0.46792278507, 0.48898283463, 0.517726364475, 0.557627636264, 0.614525319529, 0.699468472766, 0.831981216376, 1.04442999781", \
                        "0.512835158695, 0.51685433135, 0.522823065126, 0.531421943186, 0.543470416087, 0.559963114214, 0.58225967251, 0.61239776453, 0.653753123618, 0.712286897265, 0.798824680966, 0.93233746157, 1.14482348065", \
                        "0.629963355136, 0.634379173613, 0.64093437921, 0.650371136797, 0.66356385687, 0.681526536862, 0.705581437972, 0.737692527211, 0.781112981819, 0.841567103736, 0.929523774966, 1.06401985801, 1.27785789113");
                }
                rise_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.00081059546014, 0.00131413, 0.00213044781689, 0.00345385, 0.00559933921843, 0.00907758, 0.0147164469692, 0.0238581, 0.0386785073668, 0.0627052, 0.101656925421, 0.164805");
                    values ("0.0229477183582, 0.0257424190275, 0.0303036562616, 0.0377842798236, 0.0500853227541, 0.070288239816, 0.103328153955, 0.157110713016, 0.244419577724, 0.385988810626, 0.615511495603, 0.987620981375, 1.5908749584", \
                        "0.0229496111987, 0.0257394554982, 0.030303441944, 0.0377839019276, 0.0500852893455, 0.0702855908339, 0.103326325674, 0.157115759483, 0.244423408314, 0.385987693204, 0.615506935965, 0.987617301861, 1.5908753259", \
                        "0.0229477349481, 0.0257415246142, 0.0303039039779, 0.0377835677907, 0.0500865067903, 0.0702898393136, 0.103330054127, 0.157115169364, 0.244422055182, 0.38599682597, 0.615527770099, 0.98762534169, 1.59085579022", \
                        "0.0229442860688, 0.0257407629009, 0.0303055866609, 0.0377864380539, 0.0500901059983, 0.0702889451425, 0.103330393785, 0.157113844644, 0.244419837848, 0.385988300906, 0.61552302299, 0.987606511668, 1.59088845123", \
                        "0.022952793461, 0.0257502638867, 0.0303150503843, 0.0377961873793, 0.050095210823, 0.0702899560512, 0.103328886874, 0.157115524705, 0.244426288423, 0.385997039625, 0.615523868201, 0.987613308123, 1.59087779691", \
                        "0.0230798548877, 0.0258598464765, 0.0304020200908, 0.0378568901398, 0.0501275105589, 0.0702994895139, 0.103326565352, 0.157112626608, 0.244418106955, 0.385997157074, 0.615525870204, 0.987611387559, 1.59090505058", \
                        "0.0239766993668, 0.0266770865652, 0.0311011114091, 0.0383980290442, 0.0504863704421, 0.0704688186984, 0.103374803656, 0.157119474228, 0.244423567521, 0.385999744777, 0.615527392678, 0.987624100217, 1.59087499771", \
                        "0.0252399965024, 0.0278667004841, 0.0321874951011, 0.0393557010003, 0.0513272680735, 0.0711088490999, 0.103787980927, 0.15732212854, 0.24444493927, 0.38600148942, 0.615531166454, 0.987629585092, 1.59088693895", \
                        "0.0273499369986, 0.0298345212817, 0.0339341716442, 0.0407956016839, 0.0523538459378, 0.0718345616071, 0.104368778615, 0.157755633072, 0.244799679545, 0.386136956101, 0.615539975744, 0.987644419731, 1.59090850579", \
                        "0.0307037120186, 0.0330319782743, 0.0368592432276, 0.0432782466155, 0.0542505494546, 0.0730723249821, 0.105001616703, 0.158181027987, 0.245208197528, 0.386535368138, 0.61578835668, 0.987657808865, 1.59090258851", \
                        "0.0356489644856, 0.0378873066089, 0.0414918481219, 0.0474378733016, 0.0576076333428, 0.0753880803006, 0.106323379459, 0.158762111607, 0.245537779628, 0.386949062766, 0.616202346944, 0.987979033943, 1.59092696985", \
                        "0.0423661856387, 0.044703767113, 0.0482929508861, 0.0539392097311, 0.0633033078805, 0.0796993424288, 0.108959304686, 0.160026419632, 0.24602072978, 0.387224424897, 0.616640264026, 0.988445362822, 1.59134424924", \
                        "0.050990204088, 0.0535954225904, 0.0574993595499, 0.0633097223265, 0.0722468249676, 0.0872338251154, 0.114180272827, 0.162803411871, 0.247136391443, 0.387678474855, 0.616954945315, 0.988920586354, 1.59181264863");
                }
                fall_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.00081059546014, 0.00131413, 0.00213044781689, 0.00345385, 0.00559933921843, 0.00907758, 0.0147164469692, 0.0238581, 0.0386785073668, 0.0627052, 0.101656925421, 0.164805");
                    values ("0.0391817317908, 0.0413314729417, 0.044578921538, 0.0494070553584, 0.0565213458018, 0.0670079807177, 0.0826542537631, 0.106466722537, 0.143712561221, 0.203828668284, 0.303341615692, 0.469469837898, 0.744540515195", \
                        "0.0391818442922, 0.0413309166818, 0.04457895369, 0.0494071100053, 0.056521715584, 0.0670121775088, 0.0826540014346, 0.106468669646, 0.143717584667, 0.203824316314, 0.303369283179, 0.469442597515, 0.744531196367", \
                        "0.0391815422158, 0.0413307827332, 0.044578160111, 0.049406026992, 0.0565214526583, 0.0670100023412, 0.0826578373062, 0.106467977371, 0.143707449772, 0.203824784721, 0.30332833218, 0.469471112047, 0.744511950204", \
                        "0.0391814274753, 0.0413305586637, 0.0445778113405, 0.0494068347439, 0.0565229282065, 0.0670134619076, 0.0826593913163, 0.106466945879, 0.143714160771, 0.203834511032, 0.303342757845, 0.469431327819, 0.744551465836", \
                        "0.0391814041449, 0.041331066984, 0.0445775404229, 0.0494067270119, 0.056522315956, 0.0670131396861, 0.0826585767049, 0.106472852219, 0.143718762401, 0.203831512153, 0.303344475721, 0.469440568475, 0.744514637713", \
                        "0.0391808055963, 0.0413297599422, 0.0445783118181, 0.0494069233768, 0.0565240098436, 0.0670194233893, 0.0826669846154, 0.106479589439, 0.143719203801, 0.203839885417, 0.303333512266, 0.469418107018, 0.744507701413", \
                        "0.0391793206177, 0.0413291444302, 0.0445770881614, 0.0494100793543, 0.0565304827953, 0.0670307852954, 0.0826849849283, 0.106489836641, 0.143731113247, 0.203842624997, 0.303359446885, 0.469459135239, 0.744559013525", \
                        "0.0391811669372, 0.0413324352842, 0.0445843164272, 0.0494211044337, 0.0565524420669, 0.0670615409602, 0.0827166805766, 0.106519120221, 0.143747133071, 0.203860982952, 0.303360659381, 0.469472117734, 0.744514155463", \
                        "0.0392363461879, 0.0413924862753, 0.0446517325473, 0.0494993324536, 0.0566405582625, 0.0671524216373, 0.0828036478241, 0.106592793889, 0.143789710009, 0.20387818134, 0.303377274959, 0.469471475255, 0.744555122244", \
                        "0.0416145936227, 0.0437116553203, 0.0468676609318, 0.0515523572875, 0.0584515541288, 0.0686435780931, 0.0839444150582, 0.107422428497, 0.144372631236, 0.204237696338, 0.303552373529, 0.469559341705, 0.74457859675", \
                        "0.0453382298347, 0.0475610932257, 0.0508999818132, 0.0558323061128, 0.0630253020084, 0.0735154634332, 0.0889892339746, 0.112338482669, 0.14855978222, 0.2072960667, 0.305298442034, 0.47024217592, 0.744722539548", \
                        "0.0507867723776, 0.0531040535915, 0.0565859357823, 0.0617005935322, 0.0691113174695, 0.0798026845471, 0.0953970672867, 0.118720177621, 0.154916090914, 0.213422981488, 0.310509408575, 0.47366117643, 0.746282270134", \
                        "0.058829934331, 0.0612842094952, 0.064957928096, 0.0703312689017, 0.0780428051933, 0.0890062879053, 0.104745551688, 0.127952350934, 0.163631345459, 0.220943788711, 0.316601372281, 0.478729875663, 0.749631372987");
                }
            }
        }
    }
}
