/* usable-droop NLDM tables: corner tt, netlist plain, supply 1.8 V;
   units, thresholds, slew derate, process and temperature read from the kit Liberty sky130_fd_sc_hd__tt_025C_1v80.
   Supply on VPWR (the outputs' related_power_pin, the rail the runs swept); held: VGND at 0 V; wells on their rails.
   max_transition (every pin) and max_capacitance (every output) are the largest input slew and
   load characterised: the tables' own ends, not limits of the cell. */
library ("usable_droop_sky130_fd_sc_hd__lpflow_isobufsrc_1__tt__plain") {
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
    cell ("sky130_fd_sc_hd__lpflow_isobufsrc_1") {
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
            capacitance : 0.00108998415336;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("SLEEP") {
            direction : input;
            capacitance : 0.00202248453804;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : output;
            function : "(A&!SLEEP)";
            power_down_function : "(!VPWR+VGND)";
            max_transition : 1.5;
            max_capacitance : 0.0824074;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000765101300482, 0.00117076, 0.00179150720032, 0.00274138, 0.0041948713489, 0.00641901, 0.00982240530639, 0.0150303, 0.0229994538016, 0.0351939, 0.0538538558959, 0.0824074");
                    values ("0.0531357242557, 0.0577928540322, 0.0647529337905, 0.0751276379864, 0.0905730303747, 0.113609935382, 0.148155944623, 0.20031956244, 0.279554196879, 0.400372023913, 0.584961999705, 0.867236222002, 1.29905083115", \
                        "0.0550007701787, 0.0596436841373, 0.0665786652507, 0.0769209013603, 0.0923400225838, 0.115372607359, 0.149943026137, 0.202143578481, 0.28141361249, 0.402256166966, 0.586863163289, 0.86915452157, 1.30099516644", \
                        "0.0578013740522, 0.0624055854952, 0.0692883891454, 0.0795694332718, 0.0949353873555, 0.117951264462, 0.152552004942, 0.204819728326, 0.284163353498, 0.405067443108, 0.589720945981, 0.872050094952, 1.30394587963", \
                        "0.0618864429522, 0.0664343047602, 0.0732568288498, 0.0834728153674, 0.098787604948, 0.121789740688, 0.156433870257, 0.208794477156, 0.28825427994, 0.409264994184, 0.593996138362, 0.876371095652, 1.30828330605", \
                        "0.0675865312032, 0.0720854312499, 0.0788529683533, 0.089010269156, 0.104273838376, 0.127252292169, 0.161913656001, 0.214348748563, 0.293923018019, 0.415054567305, 0.599889672503, 0.882343748191, 1.31430195134", \
                        "0.0746198638537, 0.0790693916009, 0.0857725403637, 0.0958562933219, 0.111049677283, 0.133973675056, 0.168619314394, 0.221090129801, 0.30075330259, 0.422003942135, 0.606956270347, 0.889508364405, 1.32154644422", \
                        "0.0825819484721, 0.087018068562, 0.0937143372737, 0.103825302449, 0.118973104273, 0.141809662094, 0.176399888671, 0.228863887111, 0.308575881379, 0.429921929204, 0.614989436198, 0.897649083413, 1.32976887526", \
                        "0.0915489635913, 0.09593359218, 0.102547321623, 0.112546328963, 0.12765342761, 0.15052601971, 0.185099622707, 0.23750905112, 0.31722354914, 0.438628063871, 0.623791869335, 0.906559214823, 1.33877615061", \
                        "0.100981959946, 0.105347581088, 0.111903107779, 0.121796921942, 0.136784070266, 0.159524279695, 0.194063495819, 0.24656931189, 0.326233575736, 0.44764913778, 0.632876963376, 0.915737240251, 1.34805265757", \
                        "0.109848251054, 0.114238785353, 0.120778361167, 0.130590532998, 0.145441613313, 0.168025296756, 0.202405983954, 0.254769871178, 0.334551063604, 0.455997480361, 0.641241442358, 0.924167454285, 1.35657036504", \
                        "0.11608017256, 0.120662988717, 0.127298846681, 0.137104336946, 0.151832356999, 0.174225683606, 0.208412770969, 0.260595524685, 0.34021523722, 0.461713986737, 0.647058903019, 0.930001817683, 1.36246611505", \
                        "0.115869020024, 0.120987232977, 0.128100418784, 0.138150830643, 0.152846948736, 0.175049518059, 0.208978903898, 0.260922747601, 0.340344661349, 0.461670945095, 0.647007717181, 0.930104331565, 1.36258164569", \
                        "0.103032432952, 0.108974191985, 0.117101490721, 0.128099375311, 0.14328300713, 0.165385010407, 0.199009337875, 0.250652960586, 0.329791143243, 0.450903249668, 0.636055953537, 0.919097301854, 1.35175927716");
                }
                cell_fall ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000765101300482, 0.00117076, 0.00179150720032, 0.00274138, 0.0041948713489, 0.00641901, 0.00982240530639, 0.0150303, 0.0229994538016, 0.0351939, 0.0538538558959, 0.0824074");
                    values ("0.0736097257986, 0.0757243583723, 0.0786148950658, 0.0824869980564, 0.0876039887181, 0.0943349495901, 0.103269707136, 0.116593605283, 0.134642526738, 0.161010838091, 0.200499979719, 0.260503655024, 0.352108238346", \
                        "0.0754479127738, 0.0775592697666, 0.0804485448827, 0.0843240349852, 0.0894492391327, 0.0961961508906, 0.105157785018, 0.118425468938, 0.136477843511, 0.162850464404, 0.202343319431, 0.262355625652, 0.354016044128", \
                        "0.0785919226276, 0.0806982681778, 0.0835826513429, 0.0874560736263, 0.0925857351053, 0.0993497625707, 0.108344827016, 0.121533241917, 0.139587176122, 0.16596214542, 0.205459880198, 0.265479874557, 0.357151346907", \
                        "0.0837529034275, 0.0858525872799, 0.0887301502477, 0.092598457874, 0.0977307983187, 0.104516622388, 0.113554637721, 0.126642736768, 0.144697490163, 0.1710740908, 0.210576882912, 0.270602697186, 0.362288567063", \
                        "0.0919577445675, 0.0940526715417, 0.0969231664283, 0.100786849227, 0.10592543488, 0.112736701637, 0.121830158621, 0.13480718002, 0.152865635483, 0.179247314408, 0.218755435415, 0.278789083625, 0.370487174273", \
                        "0.10473817721, 0.106826388776, 0.109690701756, 0.113550096306, 0.118694100073, 0.125534096146, 0.134698170751, 0.147576354368, 0.165646566504, 0.192039097896, 0.231558135239, 0.291603705832, 0.38331704903", \
                        "0.124357624893, 0.126433636547, 0.129287385223, 0.133140303237, 0.138292164313, 0.145166115027, 0.154407391407, 0.167039983172, 0.185330150088, 0.211745619095, 0.251284785148, 0.311350078543, 0.403082807339", \
                        "0.152798287402, 0.154971694594, 0.157936639958, 0.161890091463, 0.167135345159, 0.174108197394, 0.183469719859, 0.196271295975, 0.214497764235, 0.240953007774, 0.280519188828, 0.340604408781, 0.432353928627", \
                        "0.189631210013, 0.192054975721, 0.195335346497, 0.199662774202, 0.205339564348, 0.212770087363, 0.222615191551, 0.23592908666, 0.254339263231, 0.281033934381, 0.320625464722, 0.380704204795, 0.472452247608", \
                        "0.236598095275, 0.23935504972, 0.243080879391, 0.247986412149, 0.254308401663, 0.262379219828, 0.272847339566, 0.286748352892, 0.305792337062, 0.332801089347, 0.372988322409, 0.433096927846, 0.52478499543", \
                        "0.296449916716, 0.299605248678, 0.303882948907, 0.309508323885, 0.316730558963, 0.325840839464, 0.337309369479, 0.352086645718, 0.371889733986, 0.399517186994, 0.439570187406, 0.500294710343, 0.592321883721", \
                        "0.373282505344, 0.376888377368, 0.381784201622, 0.388243733492, 0.396554020582, 0.406996963689, 0.419967831773, 0.436163646942, 0.45711715808, 0.485613209618, 0.526267199605, 0.586468046299, 0.678824228634", \
                        "0.473465182367, 0.477570608729, 0.483149340218, 0.490530828437, 0.500051117236, 0.512050716461, 0.526895433538, 0.545144962045, 0.567941269132, 0.597798502807, 0.639299723024, 0.699980940533, 0.791344185889");
                }
                rise_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000765101300482, 0.00117076, 0.00179150720032, 0.00274138, 0.0041948713489, 0.00641901, 0.00982240530639, 0.0150303, 0.0229994538016, 0.0351939, 0.0538538558959, 0.0824074");
                    values ("0.032722482501, 0.0383400394899, 0.0469081419967, 0.0599636588948, 0.0798555412729, 0.110189830355, 0.1565020723, 0.227273054223, 0.335484330395, 0.501004605796, 0.754235978397, 1.14169565975, 1.73454181879", \
                        "0.0327224060607, 0.0383392979624, 0.0469076398511, 0.0599633845358, 0.0798554179, 0.110190074208, 0.156502018567, 0.227273141772, 0.335484305633, 0.501004532599, 0.754236436709, 1.14169501777, 1.73456677714", \
                        "0.032720591141, 0.0383380427891, 0.0469061590998, 0.0599623497966, 0.079854951516, 0.110189979447, 0.156502166555, 0.227273470259, 0.33548409709, 0.501004232227, 0.754236166423, 1.14169812328, 1.73456648971", \
                        "0.0327152148904, 0.0383327358378, 0.0469016773628, 0.0599593683917, 0.0798541809362, 0.110189871083, 0.156501873173, 0.227272899043, 0.335484191702, 0.501004707579, 0.754235924096, 1.14169838564, 1.73457075439", \
                        "0.032706825498, 0.0383216451885, 0.0468907058689, 0.0599529988935, 0.0798517746542, 0.11018986934, 0.1565027085, 0.227273697999, 0.335484642869, 0.501004860812, 0.754236775117, 1.14169815965, 1.73456970641", \
                        "0.0329353032229, 0.0384958688509, 0.0470049226402, 0.0599760840813, 0.0798472888334, 0.110188542092, 0.156503785537, 0.227274157583, 0.335484402082, 0.501004692871, 0.754236804733, 1.1416984617, 1.73457023837", \
                        "0.0331713971732, 0.0388406272631, 0.0473259263541, 0.0602809222025, 0.080086820534, 0.110325708524, 0.15651005103, 0.227274347127, 0.335485425265, 0.501005300743, 0.75423686678, 1.14169864348, 1.73456960345", \
                        "0.0335280010994, 0.0390071573421, 0.0474535561902, 0.0604407151207, 0.0803767968852, 0.110606761887, 0.156794662671, 0.227418334583, 0.335484874805, 0.501005024245, 0.754236507035, 1.14169824294, 1.73457148892", \
                        "0.0343567917089, 0.0396528952324, 0.047896744341, 0.0607116386976, 0.0804678178829, 0.110761022056, 0.157062354464, 0.227707413484, 0.335745780071, 0.501068898973, 0.754237263992, 1.14169867297, 1.73457135637", \
                        "0.0360886226206, 0.0410668147951, 0.048938474185, 0.0613694924651, 0.0808255206107, 0.110967237803, 0.157201429532, 0.227979404803, 0.336048227605, 0.501368203089, 0.754382000215, 1.141700161, 1.73457262789", \
                        "0.0393747724796, 0.0439455945459, 0.0512082093757, 0.0629239330201, 0.0817374995387, 0.111421158974, 0.157457174357, 0.228146545273, 0.336276513725, 0.501678062452, 0.754690376996, 1.14191392798, 1.7345722035", \
                        "0.0445800564626, 0.0489428173838, 0.0556206830852, 0.06632833404, 0.0839194535285, 0.11257202278, 0.158016046817, 0.228462821151, 0.336546257194, 0.50193155145, 0.755017034748, 1.14223448278, 1.73484634922", \
                        "0.0515913891979, 0.0562737315047, 0.0628861616213, 0.0727502218037, 0.0887537023418, 0.115502349985, 0.15943608684, 0.229155109213, 0.336988894144, 0.50228289523, 0.755324395009, 1.14258649432, 1.73517754592");
                }
                fall_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000765101300482, 0.00117076, 0.00179150720032, 0.00274138, 0.0041948713489, 0.00641901, 0.00982240530639, 0.0150303, 0.0229994538016, 0.0351939, 0.0538538558959, 0.0824074");
                    values ("0.0153291790536, 0.0165715556239, 0.0183874803448, 0.0210623315801, 0.0250296141143, 0.0309462260129, 0.0398300204399, 0.0531272330591, 0.0737692728925, 0.105980918534, 0.156309448812, 0.23442871341, 0.354772702654", \
                        "0.0153295789013, 0.0165721688893, 0.0183876060971, 0.021062441491, 0.0250284274158, 0.0309415058922, 0.0398193483074, 0.0531267715529, 0.0737691608914, 0.105981975082, 0.15630933943, 0.234428524411, 0.354768935615", \
                        "0.0153309620836, 0.0165735329558, 0.0183909430294, 0.0210646382803, 0.0250292960333, 0.0309371841042, 0.0398067853633, 0.0531271667581, 0.073767843601, 0.105981720669, 0.156310775186, 0.234427721411, 0.354768669894", \
                        "0.0153357521196, 0.016580101694, 0.0183977847616, 0.0210723022871, 0.0250350351356, 0.0309375627084, 0.03979407589, 0.0531299866801, 0.0737692928949, 0.105981901422, 0.156309934592, 0.234427625049, 0.35476981797", \
                        "0.0153452600422, 0.0165925128956, 0.0184145884536, 0.0210912340862, 0.0250528597693, 0.030948921312, 0.0397884075207, 0.0531358789415, 0.0737733358946, 0.105983954239, 0.156310879286, 0.234429598728, 0.354770693779", \
                        "0.015371973478, 0.016627174134, 0.0184538917357, 0.0211364786107, 0.0250975627006, 0.0309813987446, 0.039801583694, 0.0531529240206, 0.073778946216, 0.105986774401, 0.156311527964, 0.234429381716, 0.354772765271", \
                        "0.0154866220811, 0.0167508153089, 0.0185846555992, 0.0212639657681, 0.0252140866387, 0.0310770813456, 0.0398591608548, 0.0532207956333, 0.0738048094047, 0.105997903421, 0.156316295945, 0.234431674246, 0.3547699465", \
                        "0.0170819053442, 0.0182601725497, 0.0199629662075, 0.0224663959212, 0.0262056097584, 0.0318386812462, 0.0404115126071, 0.0535856391775, 0.0740395049747, 0.106121312829, 0.156368116995, 0.234443758088, 0.354774049918", \
                        "0.0202077293423, 0.0214329240874, 0.0231583047602, 0.0256415971811, 0.0292557990526, 0.0346938607773, 0.0429997565907, 0.0557242312131, 0.0756269722335, 0.107075682265, 0.156786379553, 0.234578604787, 0.354803937411", \
                        "0.024411269927, 0.0257566892581, 0.0276009196503, 0.0301181473992, 0.0336375546116, 0.0388319206635, 0.0467180984679, 0.0590283030263, 0.0785481239766, 0.109547851787, 0.158486706559, 0.23552429522, 0.355087247787", \
                        "0.0297649939321, 0.0312908483317, 0.033359120116, 0.0361145895931, 0.039786757256, 0.0448528847085, 0.0523070854327, 0.0639588161853, 0.0825270503887, 0.112560580435, 0.160911620126, 0.237285023734, 0.35630846077", \
                        "0.0363477449147, 0.0380851959605, 0.0404479748953, 0.0435714592275, 0.047636878303, 0.0529755639811, 0.0603004847554, 0.0712360496106, 0.0887351190824, 0.117251295403, 0.163980228366, 0.239318426683, 0.35795461136", \
                        "0.044249314372, 0.0462117014961, 0.0489008016945, 0.0524684307717, 0.0570848947523, 0.0629992938242, 0.0707080217194, 0.0813715877058, 0.0976998356334, 0.124508468128, 0.169053533554, 0.242272763633, 0.359487058694");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000765101300482, 0.00117076, 0.00179150720032, 0.00274138, 0.0041948713489, 0.00641901, 0.00982240530639, 0.0150303, 0.0229994538016, 0.0351939, 0.0538538558959, 0.0824074");
                    values ("0.045869112776, 0.0503596463406, 0.0570961818738, 0.0671822683722, 0.0822915033036, 0.105003353273, 0.139299089088, 0.191617568543, 0.270812068583, 0.391670015914, 0.576340810298, 0.858706157345, 1.29061614978", \
                        "0.0477361802456, 0.0521760670981, 0.0588646905081, 0.0689250011649, 0.0840540209382, 0.106842014811, 0.141252095937, 0.193696181516, 0.273007211289, 0.393960310334, 0.578709906714, 0.861142927527, 1.29311355433", \
                        "0.0508841684585, 0.0552678590042, 0.0618882148864, 0.071879185939, 0.0869699094859, 0.109773065377, 0.144261439023, 0.196838514366, 0.276283574919, 0.397356855719, 0.582208021259, 0.864724881602, 1.2967607054", \
                        "0.0557193525525, 0.0600558983294, 0.0666101210271, 0.0765180420869, 0.0915253076207, 0.114276094555, 0.148776011806, 0.201456927262, 0.28103221551, 0.402247550672, 0.587223644696, 0.869848825292, 1.30198394136", \
                        "0.0628948510531, 0.0672093309721, 0.07371405536, 0.0835494667095, 0.0984630514269, 0.121116497473, 0.155553771723, 0.208263888021, 0.287920240065, 0.409268071833, 0.594387751768, 0.87714228646, 1.30938284397", \
                        "0.0733464765804, 0.0777812362037, 0.084329926589, 0.0941397720864, 0.108983285887, 0.131539408233, 0.165872336553, 0.218527365238, 0.298187955688, 0.419616082486, 0.604866947537, 0.88776192384, 1.32012708018", \
                        "0.0865956227844, 0.0918584026689, 0.0994398332902, 0.109967986976, 0.124915478327, 0.147422471295, 0.181670205153, 0.233866697701, 0.313825250419, 0.435258830958, 0.620593492811, 0.903620306321, 1.33612583299", \
                        "0.104055438012, 0.110145519973, 0.118785801371, 0.130950956515, 0.14801044616, 0.171507742702, 0.20576129322, 0.257903156972, 0.33778893448, 0.459164196944, 0.644513216058, 0.927630663828, 1.36027299176", \
                        "0.126782272716, 0.134215507233, 0.144577510852, 0.158852692758, 0.178410038808, 0.205245144471, 0.242219285557, 0.294509501831, 0.374038503461, 0.495728781404, 0.68104262247, 0.964191213912, 1.39693621381", \
                        "0.155689367993, 0.165042465904, 0.177966064425, 0.195485393707, 0.218925848308, 0.250189787256, 0.292223548952, 0.349516008554, 0.429702778639, 0.551474883467, 0.736793854102, 1.01994072254, 1.45273944337", \
                        "0.192969392883, 0.204707105999, 0.22092638389, 0.24284030347, 0.271851134267, 0.309746352392, 0.359216423982, 0.424647198181, 0.512894246688, 0.635813241883, 0.821659715783, 1.10488035137, 1.53772063252", \
                        "0.243415384038, 0.257802196418, 0.277776862792, 0.304892922848, 0.340879638182, 0.387708761648, 0.447885824167, 0.525287677912, 0.626498286707, 0.762024109894, 0.95017241672, 1.2340391494, 1.66704055822", \
                        "0.314879985871, 0.332104649079, 0.356127240011, 0.388966078641, 0.432879722883, 0.49042471162, 0.564442457659, 0.658575465246, 0.77855472981, 0.934315850294, 1.14196017576, 1.42971698205, 1.86353598256");
                }
                cell_fall ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000765101300482, 0.00117076, 0.00179150720032, 0.00274138, 0.0041948713489, 0.00641901, 0.00982240530639, 0.0150303, 0.0229994538016, 0.0351939, 0.0538538558959, 0.0824074");
                    values ("0.013851434681, 0.0149457934158, 0.0165505827436, 0.0188955207808, 0.0223263814392, 0.0273757009888, 0.0348730266256, 0.0461108532582, 0.0630881055161, 0.0888787320842, 0.128188042253, 0.188211271956, 0.279929588009", \
                        "0.0158253191717, 0.0168888070341, 0.0184685867346, 0.0207979763675, 0.0242224702915, 0.0292723842135, 0.0367738208984, 0.0480162033596, 0.0649980511024, 0.0907931585513, 0.130108833711, 0.190142834704, 0.28189525241", \
                        "0.019028844002, 0.0200198209736, 0.0215129990099, 0.0237782330304, 0.0271672949957, 0.0322046531288, 0.0397063115853, 0.0509534293719, 0.0679403961502, 0.0937403000501, 0.133061398924, 0.193103134594, 0.284872758081", \
                        "0.022977152692, 0.0242396364732, 0.026012597819, 0.0284536042131, 0.031761394833, 0.0367312966546, 0.0442114737982, 0.055457073588, 0.0724477531454, 0.098251647251, 0.137576951185, 0.197624814257, 0.289405475005", \
                        "0.0275234350578, 0.0290755417454, 0.0312608650739, 0.0342737275374, 0.0383448678362, 0.0437475499862, 0.0511395278173, 0.0623518238439, 0.0793355259154, 0.105138386064, 0.144464193174, 0.204514158256, 0.296300880692", \
                        "0.0325796554545, 0.0345025432467, 0.0372136919669, 0.0409557173623, 0.0460184593968, 0.0527334965158, 0.0614950156156, 0.0729275084156, 0.0898598461049, 0.115643574361, 0.154958545678, 0.215002458389, 0.306788231953", \
                        "0.0379342884668, 0.0403199457855, 0.0436968674443, 0.0483679906105, 0.0546951007043, 0.0630860957273, 0.0740196060176, 0.0880662981471, 0.105975766941, 0.131679425278, 0.170952779029, 0.230969682181, 0.322738811955", \
                        "0.0431457609361, 0.0461166507952, 0.0503231523578, 0.0561668919555, 0.0640991362575, 0.0746283913646, 0.0883337359344, 0.105900302536, 0.128171595566, 0.156208967282, 0.195356234612, 0.255294439412, 0.347011650662", \
                        "0.0473801295828, 0.0510823884353, 0.0563456313347, 0.0636656867899, 0.0736183741653, 0.0868575427588, 0.104096336894, 0.126159280897, 0.154041763342, 0.188994975774, 0.232632568069, 0.292399317145, 0.383979973073", \
                        "0.0491461411653, 0.0537773172119, 0.0603696043928, 0.069558748918, 0.0820805841708, 0.0987476651044, 0.120469555928, 0.148253025952, 0.183297674666, 0.227077264159, 0.281488447633, 0.348979747753, 0.440366858289", \
                        "0.0459438065201, 0.0517689059564, 0.0600425085085, 0.0716046379977, 0.0873561606284, 0.108373289945, 0.135766512995, 0.170818666371, 0.214980551913, 0.27002033274, 0.3381766838, 0.422338416029, 0.526249390327", \
                        "0.0337635808568, 0.0410666656477, 0.0514631467554, 0.0660158328187, 0.0858557789796, 0.112349513907, 0.146921675824, 0.191176810378, 0.246925602417, 0.316301756029, 0.401986514215, 0.507403938059, 0.636969531963", \
                        "0.00628912612572, 0.0153966917084, 0.0284602966823, 0.0466906490831, 0.0716567786251, 0.105038921379, 0.148644408773, 0.204517285695, 0.274931621662, 0.36253620274, 0.470545779328, 0.603054471432, 0.765327293108");
                }
                rise_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000765101300482, 0.00117076, 0.00179150720032, 0.00274138, 0.0041948713489, 0.00641901, 0.00982240530639, 0.0150303, 0.0229994538016, 0.0351939, 0.0538538558959, 0.0824074");
                    values ("0.0328481152539, 0.0384230162038, 0.0469422944152, 0.0599545225192, 0.0798110766852, 0.110147399195, 0.156464674255, 0.227239196118, 0.335453025737, 0.500974972996, 0.754207716873, 1.1416697333, 1.73454467687", \
                        "0.032861732938, 0.038432586171, 0.0469482753489, 0.0599598114826, 0.0798153097504, 0.11014517284, 0.156463193229, 0.227238311943, 0.335452367696, 0.500974703999, 0.754207823307, 1.14166993479, 1.7345415921", \
                        "0.0328823914598, 0.038448786532, 0.0469590254983, 0.0599654503441, 0.0798182991988, 0.110142368039, 0.156460830409, 0.227236801499, 0.335451136863, 0.500973953544, 0.754207303785, 1.14166946542, 1.73454069036", \
                        "0.0329462530489, 0.0384933163657, 0.046987848832, 0.0599798300306, 0.0798305194703, 0.110137683916, 0.156457736957, 0.227234382001, 0.335449696047, 0.500972575398, 0.754205969408, 1.14166833941, 1.73454091254", \
                        "0.0332816401839, 0.0387294032893, 0.0471251986901, 0.060042375237, 0.0798513325439, 0.110147440326, 0.156452413396, 0.227230761177, 0.335447223568, 0.500970548507, 0.754205409935, 1.14166825598, 1.73454055007", \
                        "0.0356215880088, 0.0406303303462, 0.0484307740141, 0.0606483639299, 0.0800367627563, 0.110180905609, 0.156445729938, 0.227225223878, 0.335443487673, 0.500968105637, 0.754203288794, 1.14166693384, 1.7345396521", \
                        "0.0409313626614, 0.045485635541, 0.0527327537762, 0.0642313379261, 0.082410704144, 0.111051037223, 0.156514016299, 0.227217272592, 0.335437752167, 0.500963984207, 0.754200807154, 1.14166458968, 1.73453838716", \
                        "0.0487536413429, 0.0537640694412, 0.0613062071544, 0.0718574082344, 0.0886074928482, 0.115691165174, 0.158919319715, 0.227418604366, 0.335428504813, 0.500958286757, 0.754196561612, 1.14166165874, 1.73453606636", \
                        "0.0601859266716, 0.0653493297667, 0.073054066044, 0.0845117585892, 0.101550115433, 0.126232771986, 0.166639162732, 0.231994804067, 0.336233341255, 0.500948743784, 0.754189949588, 1.14165714122, 1.73453274967", \
                        "0.0771164128678, 0.082657838971, 0.090841972617, 0.10283419738, 0.120403280382, 0.146224372533, 0.184043205387, 0.244600448339, 0.343692916088, 0.502621322479, 0.754181987977, 1.14164901084, 1.73452988483", \
                        "0.10049094688, 0.10673461886, 0.115879632679, 0.129083726204, 0.14801336092, 0.175176693199, 0.21458560982, 0.272494252584, 0.363802445639, 0.514444767195, 0.757085619221, 1.14166935899, 1.73453515303", \
                        "0.130882346914, 0.13815874545, 0.148841906177, 0.164176203002, 0.185789920547, 0.215943620746, 0.258264978335, 0.318759732547, 0.407400378731, 0.545916477908, 0.775485427641, 1.14628783455, 1.73456280914", \
                        "0.16900034507, 0.177558935013, 0.190262536566, 0.20861826479, 0.234428665241, 0.269869249206, 0.318052967191, 0.384146159138, 0.477292835998, 0.612852822911, 0.824050161602, 1.17453850607, 1.74164065435");
                }
                fall_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000765101300482, 0.00117076, 0.00179150720032, 0.00274138, 0.0041948713489, 0.00641901, 0.00982240530639, 0.0150303, 0.0229994538016, 0.0351939, 0.0538538558959, 0.0824074");
                    values ("0.00924911809059, 0.0104690860916, 0.0122776206435, 0.0149735625345, 0.0190175544041, 0.025138237417, 0.0344640215632, 0.048742513361, 0.0706425442849, 0.104234285609, 0.155707060072, 0.234521982463, 0.355153774025", \
                        "0.00921546454717, 0.0103555499414, 0.012099052516, 0.0148373993568, 0.0189333992069, 0.0250915683461, 0.0344411529322, 0.0487332395702, 0.0706399314111, 0.104232853621, 0.155706589103, 0.234519484143, 0.355155801373", \
                        "0.0100771910591, 0.0110748248726, 0.0126344282078, 0.0150785750266, 0.0189124142479, 0.0249822169447, 0.0343930585911, 0.0487159764043, 0.0706367117599, 0.104232845737, 0.15570664238, 0.234518645771, 0.355156133628", \
                        "0.012374554641, 0.0132511571682, 0.0145169377736, 0.016611439957, 0.0200240881595, 0.0255366972149, 0.0344177590687, 0.0486710266054, 0.0706264240204, 0.104231928297, 0.155705332311, 0.234521621948, 0.355155650239", \
                        "0.0154354829928, 0.0165496000207, 0.0181152439964, 0.0202853349596, 0.0232109270662, 0.0279961653983, 0.035989584447, 0.049150315904, 0.0705890718686, 0.104227334822, 0.155707471059, 0.234522759581, 0.355155867141", \
                        "0.0195457001577, 0.02090781337, 0.0228170703449, 0.0254466566197, 0.0290065211613, 0.0337774208001, 0.0405934997865, 0.0522877830196, 0.0719149948124, 0.104241967279, 0.155703827521, 0.234520552434, 0.355152803193", \
                        "0.0250448695983, 0.026737558956, 0.0290980638576, 0.032326615623, 0.0366704956134, 0.042434834942, 0.0500119111539, 0.0602218263075, 0.0774753220764, 0.106926881941, 0.155879655237, 0.234519707668, 0.355155498009", \
                        "0.0323807623457, 0.0345134808166, 0.0374738262322, 0.0414947552842, 0.0468606364192, 0.0539195438103, 0.0631039827292, 0.0749727677853, 0.0904964745463, 0.116184044258, 0.160603376919, 0.234964795481, 0.355153458042", \
                        "0.042144638988, 0.0448596468259, 0.0486091988289, 0.0536889820152, 0.0604072041966, 0.0691605436554, 0.0804299112834, 0.0948401357264, 0.113238862413, 0.136925591467, 0.175455976805, 0.242751721243, 0.356021312753", \
                        "0.0551569031031, 0.0586404504101, 0.0634424631359, 0.0699006866093, 0.0784028940064, 0.0893748347482, 0.103365266159, 0.121074048356, 0.14343523242, 0.171733116724, 0.207882882444, 0.266045061938, 0.368368037666", \
                        "0.0725550337583, 0.0770397634739, 0.0832188520089, 0.0914959408382, 0.10231979537, 0.116204560471, 0.133750201849, 0.155736009394, 0.183227812567, 0.217664876445, 0.261003262236, 0.31615721759, 0.404384534664", \
                        "0.0958553087061, 0.101666661211, 0.109653291589, 0.120314106737, 0.134190341479, 0.151874008749, 0.174051820608, 0.201601365044, 0.235741457726, 0.278095413959, 0.330881609142, 0.397114263044, 0.481226044397", \
                        "0.127097983863, 0.134679835749, 0.145034468956, 0.158846446596, 0.176731445642, 0.199401606295, 0.227624443178, 0.262432141173, 0.305197943932, 0.357775958704, 0.42271690013, 0.503441994855, 0.604542946289");
                }
            }
        }
    }
}
