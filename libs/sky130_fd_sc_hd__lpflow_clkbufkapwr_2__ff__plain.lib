/* usable-droop NLDM tables: corner ff, netlist plain, supply 1.95 V;
   units, thresholds, slew derate, process and temperature read from the kit Liberty sky130_fd_sc_hd__ff_n40C_1v95.
   Supply on KAPWR (the outputs' related_power_pin, the rail the runs swept); held: VGND at 0 V, VPWR at 1.95 V; wells on their rails.
   max_transition of an input is the largest input slew characterised; of an output, the largest
   transition its own tables reach; max_capacitance (every output) is the largest load
   characterised: the tables' own ends, not limits of the cell. */
library ("usable_droop_sky130_fd_sc_hd__lpflow_clkbufkapwr_2__ff__plain") {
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
    nom_voltage : 1.95;
    voltage_map ("KAPWR", 1.95);
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    voltage_map ("VPB", 1.95);
    voltage_map ("VPWR", 1.95);
    operating_conditions ("ff_n40C_1v95") {
        process : 1;
        temperature : -40;
        voltage : 1.95;
    }
    default_operating_conditions : "ff_n40C_1v95";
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
            capacitance : 0.00173690312397;
            max_transition : 1.5;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : output;
            function : "(A)";
            power_down_function : "(!KAPWR+VGND)";
            max_transition : 1.76451859706;
            max_capacitance : 0.363474;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.00086582330761, 0.0014993, 0.00259624882494, 0.00449577, 0.00778508030594, 0.013481, 0.0233442914649, 0.040424, 0.0699999654286, 0.121215, 0.209901169387, 0.363474");
                    values ("0.0328510471618, 0.0346092333305, 0.0374003660081, 0.0418336858045, 0.0489801757341, 0.0607670279634, 0.0806062982776, 0.114456640993, 0.172676634871, 0.273245355807, 0.447221994167, 0.748904050195, 1.27106483174", \
                        "0.0343887404123, 0.0361462507982, 0.0389348736677, 0.0433612921779, 0.0504951755458, 0.0622713937555, 0.0821140956985, 0.115978787833, 0.174222111332, 0.274822544996, 0.448970809011, 0.750435836178, 1.27230040244", \
                        "0.0368099175233, 0.0385639356008, 0.0413435084059, 0.0457515382828, 0.0528564513403, 0.0646087144806, 0.0844519851974, 0.118342789965, 0.176622653746, 0.277274335638, 0.451397006373, 0.752797942758, 1.2749209078", \
                        "0.0405678810164, 0.0423047582539, 0.0450578613006, 0.0494291763243, 0.0564927799904, 0.0682129417525, 0.0880558098953, 0.121976920458, 0.180291677703, 0.280938961415, 0.454914699443, 0.756025255858, 1.27617028888", \
                        "0.0456616691776, 0.047430373405, 0.0501975271515, 0.0545580189915, 0.0615857420788, 0.0732611380462, 0.093083323292, 0.127023521876, 0.18538129376, 0.286079582512, 0.460193129428, 0.761425726797, 1.28164099076", \
                        "0.0511661710734, 0.0530413857136, 0.0559271629084, 0.0603939383018, 0.0674968404416, 0.0791898482621, 0.0989635730254, 0.132890847258, 0.191278985474, 0.292026610783, 0.466200156577, 0.767532497654, 1.28975212341", \
                        "0.0567013269484, 0.0587694155111, 0.0618698181259, 0.0665168814657, 0.0737136638664, 0.0854154108926, 0.105240943657, 0.139146938058, 0.197531494013, 0.298302224453, 0.472515407339, 0.774016861815, 1.29582913304", \
                        "0.0615486298904, 0.0638805447584, 0.0673369089517, 0.0723519682062, 0.079799319035, 0.0915664737974, 0.111294706569, 0.145234583277, 0.203650323066, 0.304420156668, 0.478647528985, 0.780168271469, 1.302039831", \
                        "0.0646756015157, 0.0673104349844, 0.0712121271815, 0.0768090242838, 0.0847858513382, 0.0968041316922, 0.116495880481, 0.150293315766, 0.208727085222, 0.309554433026, 0.483775288429, 0.785279377216, 1.30716975476", \
                        "0.0645783601351, 0.0675419869529, 0.0719529006719, 0.0782682559507, 0.0871129962768, 0.0997482081634, 0.119556302217, 0.153206835338, 0.211492701806, 0.312351312661, 0.486627463829, 0.788117347726, 1.31000253265", \
                        "0.0589522359103, 0.0622494173896, 0.0672220129832, 0.0743876197333, 0.0843797429176, 0.0982166530884, 0.118557126288, 0.152118090307, 0.210213547388, 0.310927367779, 0.485264888761, 0.786768325217, 1.30872340024", \
                        "0.0441267263522, 0.0477464926432, 0.0533073852607, 0.0614505784054, 0.0728639939477, 0.0885154682024, 0.110321191786, 0.14415165666, 0.202065992524, 0.302599032674, 0.476792136125, 0.778393577998, 1.30027670362", \
                        "0.0142468070333, 0.0181678007693, 0.0243176590668, 0.0335266066381, 0.0466460522271, 0.0646731301651, 0.0892402786898, 0.124513764508, 0.182525298363, 0.282978699884, 0.457005898455, 0.758443346142, 1.28045705975");
                }
                cell_fall ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.00086582330761, 0.0014993, 0.00259624882494, 0.00449577, 0.00778508030594, 0.013481, 0.0233442914649, 0.040424, 0.0699999654286, 0.121215, 0.209901169387, 0.363474");
                    values ("0.0466713469457, 0.0482736881842, 0.0506646708998, 0.0541513809646, 0.0592227907418, 0.0667003714956, 0.0780779498564, 0.0962420342126, 0.12663191778, 0.178762776053, 0.268996730053, 0.425140630601, 0.696116086099", \
                        "0.0484825562903, 0.0500824226566, 0.0524692702538, 0.0559505252777, 0.0610172655772, 0.0684927344202, 0.0798721485968, 0.0980414650481, 0.128439358341, 0.180596501726, 0.270803608735, 0.426657269028, 0.697600982574", \
                        "0.0513883277375, 0.0529852732401, 0.0553670939011, 0.0588408361411, 0.0638986557301, 0.071368742829, 0.0827485264462, 0.100922706962, 0.131329150934, 0.183524683235, 0.273767175211, 0.429815397102, 0.700784587641", \
                        "0.0560003738807, 0.0575942239793, 0.0599694815063, 0.0634332432195, 0.0684781867509, 0.0759404814049, 0.087321314408, 0.105503724127, 0.135921777186, 0.188136667982, 0.278420257739, 0.434657324508, 0.705117144872", \
                        "0.063242968293, 0.0648303266446, 0.0671960211221, 0.0706453339656, 0.0756749291956, 0.0831291833673, 0.0945150613281, 0.11271276251, 0.143153534427, 0.195401228026, 0.28575634766, 0.442164041116, 0.71281452782", \
                        "0.0742876331324, 0.0758790603111, 0.0782458037725, 0.0816911076399, 0.0867084951168, 0.0941622907964, 0.10556132355, 0.123779626108, 0.154238818355, 0.206497948914, 0.296804124671, 0.453028981447, 0.72350474033", \
                        "0.0887962036279, 0.0905759390379, 0.0932009109694, 0.0969325290286, 0.102208713254, 0.109858891156, 0.121366482729, 0.139631142844, 0.170099534496, 0.222365800684, 0.31269407765, 0.468946948326, 0.739421216654", \
                        "0.106940302827, 0.108940012198, 0.111898717169, 0.116080032079, 0.121831762273, 0.129883237767, 0.141795295198, 0.160434774595, 0.190999858342, 0.243230460072, 0.333551507096, 0.489896227829, 0.760699897781", \
                        "0.129719548837, 0.131954900761, 0.135290673733, 0.140042422737, 0.146528273575, 0.155302812927, 0.167728689996, 0.186658854777, 0.217528859787, 0.269992728814, 0.360240763628, 0.516556131456, 0.787261678021", \
                        "0.158648612518, 0.161120573622, 0.164852209384, 0.170228875665, 0.177618467054, 0.187476922011, 0.200861494963, 0.220391954258, 0.251429547208, 0.303922796339, 0.394501434284, 0.550710592617, 0.821359457498", \
                        "0.196237567797, 0.19894903835, 0.2030765523, 0.209099668675, 0.217486928184, 0.228686453653, 0.24354081985, 0.264170823517, 0.295704079987, 0.348121819893, 0.438572282482, 0.595173130627, 0.865701343652", \
                        "0.246439050141, 0.249407860043, 0.25394972638, 0.260641888973, 0.270100680446, 0.282862578325, 0.299638933853, 0.322120180774, 0.354708747121, 0.407285929849, 0.497466994767, 0.653907558247, 0.924828173195", \
                        "0.315073314056, 0.318330048927, 0.323337456584, 0.33077403105, 0.341418918952, 0.356014070352, 0.375250065602, 0.400515154466, 0.435281452455, 0.488654245237, 0.578658285166, 0.734752649835, 1.00553386694");
                }
                rise_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.00086582330761, 0.0014993, 0.00259624882494, 0.00449577, 0.00778508030594, 0.013481, 0.0233442914649, 0.040424, 0.0699999654286, 0.121215, 0.209901169387, 0.363474");
                    values ("0.0093605766845, 0.0109807869751, 0.0137787489736, 0.0186807088297, 0.0274089116927, 0.0429547923219, 0.0703310108657, 0.118019250485, 0.200686825056, 0.343827035206, 0.591667124133, 1.02085162359, 1.76405774559", \
                        "0.00935955064398, 0.0109814614885, 0.0137781702589, 0.018684137644, 0.0274113754873, 0.0429562195285, 0.0703313230753, 0.118021855334, 0.200687994949, 0.343827604227, 0.591678419937, 1.02085618572, 1.76404726562", \
                        "0.00936282080727, 0.0109842021514, 0.0137857814452, 0.018693571168, 0.0274191979384, 0.0429608493227, 0.0703328652445, 0.118023316573, 0.2006863672, 0.343824282157, 0.591680949139, 1.02086089872, 1.7640173768", \
                        "0.00941159853448, 0.0110359701304, 0.0138347292198, 0.0187361961361, 0.027449417213, 0.0429740794499, 0.070337009116, 0.118024754212, 0.200689533257, 0.343826968824, 0.591671362494, 1.02085115318, 1.76404399413", \
                        "0.0100497396143, 0.0115865729789, 0.0142708207369, 0.0190239277464, 0.027604667248, 0.0430375509803, 0.0703526561613, 0.118025012503, 0.200690682428, 0.34382889253, 0.591681731529, 1.02086069398, 1.76404049084", \
                        "0.0111783851051, 0.0126574330314, 0.0152294320488, 0.0198511480569, 0.0281959061318, 0.0433569828323, 0.0704654580204, 0.118036986658, 0.200687492664, 0.343832396939, 0.591671016465, 1.02086131852, 1.7640433395", \
                        "0.0128088378005, 0.014258309519, 0.0167049582012, 0.0210293399062, 0.029017946191, 0.0439141847222, 0.0707757951472, 0.118195807624, 0.200705637841, 0.343832880247, 0.591677368347, 1.02084587082, 1.76404579935", \
                        "0.0149012430385, 0.0164359105334, 0.0188671924795, 0.022964619705, 0.0304525192953, 0.0446868035587, 0.0711703018783, 0.11843290817, 0.200896399386, 0.343865873082, 0.591679418024, 1.02086908869, 1.76403867592", \
                        "0.0174146223765, 0.0191244862665, 0.0217358752546, 0.0257951952356, 0.032818463356, 0.0461994117094, 0.071833553367, 0.118691047276, 0.201100617104, 0.344065987792, 0.591730041632, 1.02086425591, 1.76406554275", \
                        "0.0204250996172, 0.0223534762876, 0.0252617766437, 0.0295870540585, 0.0363954987809, 0.0488483061644, 0.0732017605392, 0.119134133197, 0.201285195465, 0.344276013665, 0.591941318371, 1.0209091831, 1.76402205206", \
                        "0.0241128351643, 0.0263112928591, 0.0296110600465, 0.0344148805871, 0.0414850147226, 0.0532091284552, 0.075942529594, 0.120234887741, 0.201566824186, 0.344471493742, 0.592150524026, 1.02110782034, 1.76405560796", \
                        "0.0288475622528, 0.0313102516835, 0.0351000304325, 0.0405876177303, 0.0483816673395, 0.0600745811851, 0.0811274524686, 0.122967989295, 0.202469301296, 0.344756164936, 0.592397103546, 1.02134133545, 1.764292873", \
                        "0.0352108932949, 0.0378606407973, 0.0421426056989, 0.0485194953838, 0.0574833612475, 0.0701468591457, 0.0902050791829, 0.129064955253, 0.205279539099, 0.345830163983, 0.592849230272, 1.02162798787, 1.76451859706");
                }
                fall_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.00086582330761, 0.0014993, 0.00259624882494, 0.00449577, 0.00778508030594, 0.013481, 0.0233442914649, 0.040424, 0.0699999654286, 0.121215, 0.209901169387, 0.363474");
                    values ("0.00911682663464, 0.0101310170464, 0.0116875064561, 0.0141633039679, 0.0182819439979, 0.0253132768916, 0.0375644269181, 0.0593150614848, 0.0980917508398, 0.166406799174, 0.285413018042, 0.491635274229, 0.848766829729", \
                        "0.00911615613668, 0.010131696243, 0.0116885590726, 0.0141653625474, 0.0182847649831, 0.0253180685318, 0.0375652272176, 0.0593174198993, 0.0980901747802, 0.166413153066, 0.285404016937, 0.491635701376, 0.848778720959", \
                        "0.00911636771956, 0.0101316378838, 0.0116918202695, 0.0141717735372, 0.0182922823639, 0.0253251433533, 0.0375710931619, 0.0593207872129, 0.0980942638316, 0.166400753334, 0.285397133744, 0.491647625133, 0.848763193847", \
                        "0.00911820363313, 0.0101362526711, 0.0116988490906, 0.0141843622618, 0.0183104536477, 0.0253388633785, 0.0375794376182, 0.0593252150539, 0.0980948297944, 0.166406939284, 0.285388087713, 0.491637096875, 0.848693487713", \
                        "0.00912972252227, 0.0101532667174, 0.0117243645652, 0.0142174525761, 0.0183480195815, 0.0253728290837, 0.0376000237439, 0.0593265972421, 0.0980898505463, 0.166418134846, 0.28541797755, 0.491628192282, 0.848776552018", \
                        "0.00946171732562, 0.0104595212289, 0.011999468338, 0.0144540335074, 0.0185361130993, 0.025507542538, 0.0376835995828, 0.05936848527, 0.0981071255903, 0.166422116301, 0.285396257465, 0.491652040024, 0.848765503508", \
                        "0.0110642073564, 0.0121300362814, 0.013686005586, 0.0160472733805, 0.019878185292, 0.0265007531028, 0.0383002798831, 0.0596630180027, 0.098202119283, 0.166438676175, 0.285420909147, 0.49165076915, 0.848777137785", \
                        "0.013019381393, 0.0142319515659, 0.0159632424979, 0.0184035212718, 0.0221218662503, 0.0284856054193, 0.0399989132372, 0.0608750962405, 0.0988288550824, 0.16657732868, 0.285410555334, 0.491619365251, 0.848783432057", \
                        "0.0154534761497, 0.0168327655039, 0.0188276159056, 0.0215645872211, 0.0253868476213, 0.0314333384482, 0.0422694254627, 0.0625430018055, 0.100052246776, 0.167288799143, 0.285676025856, 0.491661185748, 0.848768061246", \
                        "0.018430368455, 0.0199543208443, 0.0222331980124, 0.0254016576869, 0.0296412238916, 0.0357143588976, 0.0459273446038, 0.0650488614944, 0.101452878923, 0.168316666059, 0.286343931893, 0.491996492553, 0.848758345375", \
                        "0.0220624760862, 0.0236947734225, 0.0262236618381, 0.0298649521681, 0.0347365940974, 0.0412810411069, 0.0512306538859, 0.0691778941383, 0.10383488495, 0.169303168081, 0.287120100837, 0.492631474833, 0.849112445072", \
                        "0.0266538312528, 0.0283573738413, 0.0310831617619, 0.0351705642445, 0.0407969520195, 0.0481588721888, 0.0584354779701, 0.0754551222716, 0.108014339246, 0.171215001911, 0.287694800313, 0.493298637992, 0.849842187187", \
                        "0.032773703774, 0.0345186069498, 0.0373949014912, 0.0418793944653, 0.0483296601567, 0.0568567053167, 0.0681100710548, 0.0849137436777, 0.115307996207, 0.175208743176, 0.289111880111, 0.493715288791, 0.850518048397");
                }
            }
        }
    }
}
