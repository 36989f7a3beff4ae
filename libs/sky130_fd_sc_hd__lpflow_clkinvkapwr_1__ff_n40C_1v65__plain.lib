/* usable-droop NLDM tables: corner ff, netlist plain, supply 1.65 V;
   units, thresholds, slew derate, process and temperature read from the kit Liberty sky130_fd_sc_hd__ff_n40C_1v65.
   Supply on KAPWR (the outputs' related_power_pin, the rail the runs swept); held: VGND at 0 V, VPWR at 1.65 V; wells on their rails.
   max_transition of an input is the largest input slew characterised; of an output, the largest
   transition its own tables reach; max_capacitance (every output) is the largest load
   characterised: the tables' own ends, not limits of the cell. */
library ("usable_droop_sky130_fd_sc_hd__lpflow_clkinvkapwr_1__ff_n40C_1v65__plain") {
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
    nom_voltage : 1.65;
    voltage_map ("KAPWR", 1.65);
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    voltage_map ("VPB", 1.65);
    voltage_map ("VPWR", 1.65);
    operating_conditions ("ff_n40C_1v65") {
        process : 1;
        temperature : -40;
        voltage : 1.65;
    }
    default_operating_conditions : "ff_n40C_1v65";
    lu_table_template ("delay_13x13") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
    }
    cell ("sky130_fd_sc_hd__lpflow_clkinvkapwr_1") {
        area : 3.7536;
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
            capacitance : 0.00237037355503;
            max_transition : 1.5;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
            power_down_function : "(!KAPWR+VGND)";
            max_transition : 1.68829605173;
            max_capacitance : 0.242625;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000837143954168, 0.00140162, 0.00234671922603, 0.00392909, 0.00657843317804, 0.0110142, 0.0184409281404, 0.0308754, 0.0516943816634, 0.0865514, 0.144912157616, 0.242625");
                    values ("0.0140057018341, 0.0159277336025, 0.0189916366278, 0.023895917653, 0.031845145014, 0.0449010553618, 0.0665512442599, 0.102637784236, 0.162934893492, 0.263772637718, 0.432582878516, 0.71546847221, 1.18921419305", \
                        "0.0164907581123, 0.0183558071836, 0.0213783581315, 0.0262731168912, 0.0342452622049, 0.0473408655436, 0.0690314659474, 0.105156372126, 0.165491764175, 0.266390216312, 0.435125572554, 0.717531192464, 1.19127807285", \
                        "0.0204057891675, 0.0221931372196, 0.0251456395118, 0.0299946728388, 0.0379601363059, 0.0510817628489, 0.0728124846798, 0.108978941372, 0.169355386785, 0.270302992528, 0.439167703161, 0.721734992343, 1.19443731252", \
                        "0.0256243497094, 0.0279479806828, 0.0310384541449, 0.0357990143563, 0.0437125176076, 0.0568288756623, 0.0785869810063, 0.114793399001, 0.175213803594, 0.276206370964, 0.445157710772, 0.72784374168, 1.20066859809", \
                        "0.032212229414, 0.0351416101558, 0.0392433055397, 0.0448054161421, 0.0526104064456, 0.0656675170432, 0.0874201979315, 0.123652782969, 0.184112373738, 0.285153019806, 0.454158410014, 0.736957240468, 1.21010400596", \
                        "0.0408239473621, 0.0445683885167, 0.0497893789475, 0.0568596780116, 0.0662564222141, 0.0792629426314, 0.100943888511, 0.137166437849, 0.197650978918, 0.298730086677, 0.467789886403, 0.750675750155, 1.22408413714", \
                        "0.0520446587742, 0.0568772867531, 0.0635933949107, 0.0726345280678, 0.0845328568214, 0.100032487604, 0.121669900821, 0.157803637641, 0.218267836518, 0.319366357971, 0.488469152571, 0.771421108076, 1.2449691305", \
                        "0.0666395487352, 0.0729175978996, 0.081619509212, 0.0932774934916, 0.108508848233, 0.128139079734, 0.153366266416, 0.189348681174, 0.24970052519, 0.350765602486, 0.519875871418, 0.802879163831, 1.27652999296", \
                        "0.0856099066547, 0.0937946563328, 0.105119350954, 0.120240535105, 0.139889622107, 0.16500929391, 0.196927110767, 0.237594835649, 0.297662217281, 0.398581140107, 0.567638825244, 0.850639313847, 1.32435136944", \
                        "0.110296307576, 0.120966256198, 0.135728498909, 0.155411223061, 0.180894763698, 0.213282906003, 0.254080528504, 0.305474620686, 0.370918646083, 0.471459954092, 0.640319397079, 0.923231395404, 1.39693504073", \
                        "0.142596165157, 0.156433325912, 0.175628257072, 0.201262931296, 0.234415496956, 0.276391640405, 0.32893620883, 0.394527009564, 0.476775811516, 0.582656251896, 0.751002771715, 1.03365646051, 1.50720255117", \
                        "0.185327156032, 0.203058919443, 0.227835731336, 0.261110602021, 0.304241397686, 0.358803750218, 0.42684071477, 0.511206648203, 0.615973001676, 0.747111022025, 0.919758575558, 1.20170858906, 1.67490554864", \
                        "0.242773557456, 0.265133763127, 0.296710727612, 0.339542089117, 0.395449515458, 0.466385542023, 0.55474950071, 0.663865865448, 0.79841976632, 0.965130935618, 1.17378697127, 1.45778357208, 1.93004194661");
                }
                cell_fall ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000837143954168, 0.00140162, 0.00234671922603, 0.00392909, 0.00657843317804, 0.0110142, 0.0184409281404, 0.0308754, 0.0516943816634, 0.0865514, 0.144912157616, 0.242625");
                    values ("0.0129123892952, 0.0146381406917, 0.0173834257466, 0.021734029182, 0.0286908482255, 0.0400135051706, 0.0587120501777, 0.0898355067782, 0.141815015764, 0.228705665099, 0.374192730841, 0.618108414123, 1.02634849658", \
                        "0.0146441603, 0.0163452051684, 0.0190898273959, 0.0234758592131, 0.0304974505674, 0.0418897209401, 0.0606455334747, 0.0918125110765, 0.14383143913, 0.230795796531, 0.376279929713, 0.619747650909, 1.02799292183", \
                        "0.0172586599423, 0.0191658942016, 0.0218703525578, 0.0262490618842, 0.0333120048323, 0.0447725585838, 0.0635954910726, 0.0948165006001, 0.146878486793, 0.233893043074, 0.379460659625, 0.623104774472, 1.03128582842", \
                        "0.0202616411214, 0.0226177521354, 0.0260076739622, 0.030670961196, 0.0377174800471, 0.0492191214838, 0.0681070130769, 0.0993900433624, 0.151502001802, 0.238561310837, 0.384177728212, 0.627800664811, 1.03520370805", \
                        "0.023781519088, 0.026697324864, 0.0308966936797, 0.0367411990273, 0.0446366738031, 0.0561070102663, 0.0750279343857, 0.106366223919, 0.158531699751, 0.245640059251, 0.391307524785, 0.635049028897, 1.04295729098", \
                        "0.027805658266, 0.0314368064772, 0.0366557735015, 0.0439168676832, 0.0537494751566, 0.0668035662948, 0.085680901608, 0.117033560387, 0.169240488007, 0.256393184512, 0.402109808813, 0.645913750687, 1.05392565891", \
                        "0.0322045154679, 0.0367679033288, 0.0432988266537, 0.0523549031322, 0.0645971032317, 0.0808398946967, 0.10213950893, 0.133392772818, 0.185584324474, 0.27275700099, 0.418505859244, 0.662362477319, 1.07048181892", \
                        "0.0366466522475, 0.0424384798713, 0.0506809399365, 0.0620522512031, 0.0773539032524, 0.0975972373669, 0.124086261162, 0.158564303962, 0.210588232654, 0.297704023945, 0.443448386947, 0.687330745641, 1.09551156265", \
                        "0.040448012511, 0.0478683672287, 0.0583696494807, 0.0727610467628, 0.0920089468955, 0.117339004448, 0.150357525011, 0.193183181136, 0.248959512359, 0.335810681275, 0.48143896963, 0.725278214605, 1.13347611162", \
                        "0.0423224645608, 0.051915007139, 0.0654119302491, 0.083786070566, 0.108183315117, 0.14006715376, 0.18138874017, 0.234742143086, 0.303580239078, 0.394177605529, 0.539405027171, 0.783046592404, 1.19116350204", \
                        "0.0400243403355, 0.0525053629725, 0.0699895176718, 0.0936435535854, 0.124819423731, 0.165241743367, 0.217244390804, 0.283984307633, 0.369682797257, 0.479942946496, 0.628082133224, 0.871132126523, 1.27894278279", \
                        "0.0298690490983, 0.0461353118317, 0.0688829909672, 0.0995327897142, 0.13967650187, 0.191319619453, 0.25721426669, 0.341151025317, 0.448270500019, 0.585400502637, 0.761601830851, 1.00574746233, 1.41269789201", \
                        "0.00613531047214, 0.0272083564085, 0.0567438241833, 0.0965589920419, 0.148537493152, 0.214995048059, 0.299108136767, 0.405357673625, 0.539950240108, 0.711192813661, 0.930138233674, 1.2113539979, 1.61694795721");
                }
                rise_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000837143954168, 0.00140162, 0.00234671922603, 0.00392909, 0.00657843317804, 0.0110142, 0.0184409281404, 0.0308754, 0.0516943816634, 0.0865514, 0.144912157616, 0.242625");
                    values ("0.00790829331525, 0.0102512884806, 0.0141712841322, 0.0207305790779, 0.031706173608, 0.0500764933049, 0.0808249176351, 0.132299168945, 0.218476098714, 0.362763533661, 0.604341708357, 1.00880809391, 1.68599750676", \
                        "0.0079105385399, 0.0102518510074, 0.0141723974832, 0.0207309219901, 0.0317062039592, 0.0500765689392, 0.0808248031164, 0.132299874876, 0.218480876275, 0.362762971262, 0.604341834378, 1.00880389271, 1.68600766869", \
                        "0.00883538697022, 0.0107221446082, 0.014207273375, 0.0207310663733, 0.0317066769322, 0.0500754093489, 0.0808228971338, 0.13230054555, 0.218478450772, 0.362768318388, 0.604343305796, 1.00881356408, 1.68599252231", \
                        "0.0112949709726, 0.0127377896423, 0.0156689242887, 0.0212803016443, 0.0317059705435, 0.0500772165796, 0.0808241991965, 0.132300532956, 0.218480559994, 0.362767339109, 0.604347548512, 1.0088081816, 1.68597973376", \
                        "0.014849334645, 0.016775705777, 0.019086671907, 0.0237460129595, 0.0329456306104, 0.0501210086756, 0.0808241182534, 0.132301062039, 0.218481200572, 0.362762676696, 0.604348874656, 1.00881848229, 1.68599112488", \
                        "0.0193062208176, 0.0215392336487, 0.0248176751373, 0.0292138585178, 0.0368356476065, 0.0521578148568, 0.0809502219955, 0.132297748978, 0.218482260233, 0.3627696702, 0.604347744167, 1.00881268677, 1.68600851112", \
                        "0.0256839810326, 0.0283613860907, 0.0322385545201, 0.0377351751846, 0.0452384350148, 0.0580254240182, 0.0838476459795, 0.13242141622, 0.218480552252, 0.362766973393, 0.604346027306, 1.00880484038, 1.68599800704", \
                        "0.0346076991813, 0.0379154544255, 0.0426329009191, 0.0492065581909, 0.0582755058424, 0.0706151982859, 0.0924191583458, 0.136282205789, 0.218513869918, 0.362771534834, 0.604339360555, 1.0088052619, 1.68602871541", \
                        "0.0469627727556, 0.0511403844459, 0.0570217136843, 0.065091133119, 0.0760224232253, 0.0908035050774, 0.11096675625, 0.148477689652, 0.22328405386, 0.36277284868, 0.604354158996, 1.00881924998, 1.68601437908", \
                        "0.0639519432865, 0.0693328986529, 0.0768181791207, 0.0869450865793, 0.100427215439, 0.118300740343, 0.142214337693, 0.175440501902, 0.240250617603, 0.368049443485, 0.604342342736, 1.00882360592, 1.68603612693", \
                        "0.0871817546061, 0.0942141096239, 0.103920436588, 0.116890755115, 0.133873332625, 0.155970917815, 0.184925698264, 0.223439298882, 0.278982288, 0.391086720021, 0.609501175278, 1.00883203223, 1.68601538777", \
                        "0.118892044984, 0.128117840929, 0.140860564763, 0.157768435864, 0.179592717364, 0.207477756619, 0.243272784592, 0.28986611492, 0.351819025958, 0.446159557386, 0.639932313907, 1.01299121, 1.68603754973", \
                        "0.162485851021, 0.174417198987, 0.191113671295, 0.213367858836, 0.241878502077, 0.277763600824, 0.322917227398, 0.380449792, 0.455197625964, 0.554786664856, 0.717415310508, 1.05183650724, 1.68829605173");
                }
                fall_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000837143954168, 0.00140162, 0.00234671922603, 0.00392909, 0.00657843317804, 0.0110142, 0.0184409281404, 0.0308754, 0.0516943816634, 0.0865514, 0.144912157616, 0.242625");
                    values ("0.0061162857181, 0.00798249833106, 0.0111094828507, 0.0163478981996, 0.0251188153574, 0.0398053008014, 0.0643936031795, 0.105564552907, 0.174494900748, 0.289911071507, 0.483136842814, 0.80666992159, 1.34833086326", \
                        "0.00627471974525, 0.00798687504988, 0.0111100631937, 0.0163480213252, 0.0251181758963, 0.0398038024396, 0.0643935628453, 0.105564522054, 0.174496382413, 0.289910668188, 0.483141928361, 0.806671539539, 1.34832336674", \
                        "0.00753075478238, 0.00893928586521, 0.0115729461042, 0.0164081740278, 0.0251193005754, 0.0398043352615, 0.06439368777, 0.105566046968, 0.174495907887, 0.289900830634, 0.483144689501, 0.806664420665, 1.34835229091", \
                        "0.00974108392468, 0.0113353260432, 0.0135573762298, 0.0176922611115, 0.0255145610046, 0.0398040434067, 0.0643962848925, 0.105562521065, 0.174496849839, 0.28990828006, 0.483128844131, 0.806676550846, 1.34835778754", \
                        "0.0125594179216, 0.0145070831018, 0.0173106090681, 0.0211949749776, 0.0278565599493, 0.0407154065516, 0.0643938407845, 0.105565681761, 0.174493896119, 0.289912956681, 0.483133395754, 0.806658968342, 1.3483619005", \
                        "0.016390076149, 0.018785872821, 0.0222109369917, 0.0269982430857, 0.0335546231362, 0.0445391189203, 0.0659548764134, 0.105563436761, 0.174499604513, 0.289907195484, 0.483135836244, 0.806670553798, 1.34834994327", \
                        "0.021613666754, 0.0245746395993, 0.0287803174973, 0.0346179561778, 0.0425954571968, 0.0533898991623, 0.0718131465899, 0.107821962108, 0.174501769934, 0.289906879205, 0.483149333419, 0.806678959084, 1.34836620334", \
                        "0.0287696404726, 0.032446050978, 0.0376336335277, 0.04478563401, 0.0544936909214, 0.0675612098181, 0.0851593518953, 0.116420694037, 0.177370858212, 0.289915716821, 0.483142270911, 0.806676146895, 1.34833108688", \
                        "0.0386342385064, 0.0432265134361, 0.0496504431041, 0.0584462369051, 0.0703117459152, 0.0861838017398, 0.107355663537, 0.136125142904, 0.189561993003, 0.293126213117, 0.483150096459, 0.806682470525, 1.34833873006", \
                        "0.052301453739, 0.0580849555486, 0.066098974526, 0.0769606072288, 0.0915055460693, 0.110868515543, 0.136558447755, 0.170646284657, 0.218172459499, 0.309867865947, 0.486251154753, 0.806670944821, 1.34836745347", \
                        "0.0713217165908, 0.0786722589934, 0.088758275196, 0.102270651434, 0.120183315505, 0.143862701846, 0.175149759858, 0.216479813385, 0.271234073917, 0.350833153355, 0.508498320771, 0.808987712827, 1.3483436835", \
                        "0.0978603935323, 0.107269500098, 0.120093596134, 0.137083488288, 0.159318684437, 0.188408611813, 0.226602546846, 0.276900073191, 0.343212312019, 0.431046862964, 0.56638125029, 0.837406395931, 1.34937218987", \
                        "0.135072996296, 0.147076040426, 0.163476248308, 0.185099837677, 0.213041996017, 0.249076264294, 0.295928333518, 0.357265384563, 0.437901322924, 0.544160166433, 0.685006537266, 0.918104222451, 1.3835328497");
                }
            }
        }
    }
}
