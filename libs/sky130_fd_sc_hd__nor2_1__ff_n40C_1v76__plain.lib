/* usable-droop NLDM tables: corner ff, netlist plain, supply 1.76 V;
   units, thresholds, slew derate, process and temperature read from the kit Liberty sky130_fd_sc_hd__ff_n40C_1v76.
   Supply on VPWR (the outputs' related_power_pin, the rail the runs swept); held: VGND at 0 V; wells on their rails.
   max_transition of an input is the largest input slew characterised; of an output, the largest
   transition its own tables reach; max_capacitance (every output) is the largest load
   characterised: the tables' own ends, not limits of the cell. */
library ("usable_droop_sky130_fd_sc_hd__nor2_1__ff_n40C_1v76__plain") {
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
    nom_voltage : 1.76;
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    voltage_map ("VPB", 1.76);
    voltage_map ("VPWR", 1.76);
    operating_conditions ("ff_n40C_1v76") {
        process : 1;
        temperature : -40;
        voltage : 1.76;
    }
    default_operating_conditions : "ff_n40C_1v76";
    lu_table_template ("delay_13x13") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
    }
    cell ("sky130_fd_sc_hd__nor2_1") {
        area : 3.7536;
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
            capacitance : 0.0020093964974;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : input;
            capacitance : 0.00203909367288;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : output;
            function : "(!A&!B)";
            power_down_function : "(!VPWR + VGND)";
            max_transition : 2.10821238592;
            max_capacitance : 0.0998024;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000777412374483, 0.00120874, 0.00187937411566, 0.00292209, 0.00454333330576, 0.00706408, 0.0109833832208, 0.0170772, 0.0265520565938, 0.0412838, 0.0641889579376, 0.0998024");
                    values ("0.0445902085251, 0.049241796507, 0.056351927976, 0.0672065881098, 0.083778627974, 0.109126226007, 0.148044416558, 0.208062884714, 0.30094400656, 0.445009989857, 0.668756046746, 1.01638669344, 1.55682584397", \
                        "0.0465730279904, 0.051160722378, 0.0581967819767, 0.0689876860846, 0.0855369387097, 0.110927835194, 0.149949726939, 0.210102039047, 0.303121100229, 0.447314376784, 0.671156946199, 1.01898285994, 1.55948062331", \
                        "0.0499679376989, 0.054501560228, 0.061459545119, 0.0721599722236, 0.0886284003355, 0.113988185354, 0.15305375631, 0.213312897655, 0.306467427088, 0.450791313533, 0.674745708435, 1.02262189876, 1.56317380099", \
                        "0.0552728374861, 0.0597569268256, 0.066647221484, 0.0772599205511, 0.0936257582362, 0.118891225678, 0.157918868095, 0.218222792889, 0.311488511398, 0.455952157303, 0.680041940454, 1.02803402269, 1.5687553205", \
                        "0.0632178865511, 0.0676647884371, 0.0745012276106, 0.0850347453063, 0.101297196894, 0.126444868902, 0.165367838052, 0.225629330484, 0.318941390982, 0.46352002221, 0.687756965575, 1.03589129343, 1.57673361238", \
                        "0.0749310192853, 0.0794183602434, 0.0862402952522, 0.0967196541476, 0.112900096592, 0.137941641121, 0.176741041439, 0.236892734603, 0.33016217585, 0.474788861112, 0.6991454608, 1.04742191471, 1.58840122279", \
                        "0.0903609025655, 0.0956846142992, 0.103447032503, 0.114249141609, 0.130420470153, 0.155396073322, 0.194100881547, 0.254136363344, 0.347301078955, 0.491891579451, 0.71630382914, 1.06470212988, 1.60583820516", \
                        "0.110662171489, 0.116876345588, 0.125802619521, 0.138517062743, 0.156568483576, 0.181821171923, 0.220508781055, 0.280484298433, 0.373556543637, 0.518060667393, 0.742450950252, 1.0909144666, 1.63217989365", \
                        "0.137346763048, 0.144991822827, 0.155788345083, 0.17081716317, 0.191596618256, 0.220413901374, 0.260485248462, 0.320542607411, 0.413618120811, 0.558070529217, 0.782406379583, 1.13087286996, 1.67222087343", \
                        "0.171764575392, 0.181468459664, 0.195035638944, 0.213611906179, 0.238681428698, 0.272383951032, 0.318107735223, 0.381120414707, 0.474443138481, 0.619004204027, 0.843353742031, 1.19180895031, 1.73319292986", \
                        "0.21606423432, 0.228519940306, 0.245855111342, 0.269388717308, 0.300690413621, 0.341812364239, 0.39583966776, 0.46788305929, 0.566343039367, 0.711402201944, 0.936017227725, 1.28458532815, 1.82602161934", \
                        "0.274119010231, 0.289982302325, 0.312070178702, 0.34202731843, 0.381665575836, 0.433145119839, 0.499387042841, 0.584971904489, 0.697731823488, 0.850923473695, 1.07640392463, 1.42546513775, 1.96715602077", \
                        "0.353483566606, 0.373149186764, 0.400692724014, 0.438268754489, 0.488206918395, 0.553036647577, 0.635819927059, 0.740859922791, 0.875088930816, 1.05063063775, 1.28832510999, 1.63878127867, 2.18128745174");
                }
                cell_fall ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000777412374483, 0.00120874, 0.00187937411566, 0.00292209, 0.00454333330576, 0.00706408, 0.0109833832208, 0.0170772, 0.0265520565938, 0.0412838, 0.0641889579376, 0.0998024");
                    values ("0.0111692266542, 0.0120402175246, 0.0133510148344, 0.015310723791, 0.0182343510118, 0.0226124300997, 0.0292236946977, 0.0393051695092, 0.0548015473006, 0.0787394994955, 0.115813172022, 0.173445301782, 0.263011415871", \
                        "0.0132252311742, 0.0140435594128, 0.0153018178456, 0.017217256822, 0.0201117501447, 0.0244761298643, 0.0310841334452, 0.0411667541198, 0.0566669149363, 0.0806174665349, 0.117723194738, 0.175278540593, 0.264536194335", \
                        "0.0159504822915, 0.016933668276, 0.0183233054214, 0.0202228014123, 0.0230422724942, 0.027362841263, 0.0339539314419, 0.0440329898169, 0.0595347911743, 0.0834902009423, 0.120615375684, 0.178221966249, 0.267708859333", \
                        "0.0190650520651, 0.0202638514381, 0.0219621959958, 0.0243182626569, 0.0275235662474, 0.0318455684664, 0.0383757212396, 0.0484324554773, 0.0639266702305, 0.0878803496148, 0.125009335082, 0.182643186892, 0.27214659913", \
                        "0.0225589440964, 0.0240305734724, 0.0261204130907, 0.0290240264322, 0.0329768694163, 0.0382599974014, 0.0452126604139, 0.0551867637941, 0.0706467810429, 0.0945839750637, 0.131707856442, 0.189346125133, 0.278876206694", \
                        "0.0263063463082, 0.0281243970013, 0.0307089792703, 0.034307424283, 0.0392090093708, 0.0457578393554, 0.0543667469203, 0.0655507545495, 0.0809438926018, 0.104824631787, 0.141915025242, 0.199536885856, 0.289073452668", \
                        "0.0300443792423, 0.0322973421496, 0.0355096968312, 0.0399889744688, 0.0460942928787, 0.0542470549354, 0.0649471864539, 0.0788039213586, 0.0965845806383, 0.120500210182, 0.157494029599, 0.215056497533, 0.304570355367", \
                        "0.0332635741861, 0.0360673182163, 0.0400732824561, 0.0456692192437, 0.0533031465621, 0.0634932762956, 0.0768447490795, 0.0940887218425, 0.116137075012, 0.144141617868, 0.181330943692, 0.238739482637, 0.328155331593", \
                        "0.0349915007787, 0.038505847576, 0.0435314868954, 0.050553263277, 0.060137602944, 0.0729252142123, 0.0896513462845, 0.11119322844, 0.138642814845, 0.173379178301, 0.217172713161, 0.274964182459, 0.364125259847", \
                        "0.0334910521168, 0.0379341020592, 0.0442859659789, 0.0531622433026, 0.065262657644, 0.0813819109565, 0.102424022216, 0.129449106569, 0.163758207191, 0.207013538733, 0.261324264341, 0.329431480082, 0.419150410349", \
                        "0.0258195367201, 0.0314776232599, 0.0395663963132, 0.0508643150403, 0.0662473295122, 0.0866922320485, 0.11330235079, 0.147354934639, 0.190424396912, 0.244491835948, 0.312110263888, 0.396561375742, 0.502019859193", \
                        "0.00715772733443, 0.0143969700647, 0.0247581612333, 0.0392211560936, 0.0588941520187, 0.084988432873, 0.118832337345, 0.161978646698, 0.216298379999, 0.284186938849, 0.368715590706, 0.473812915802, 0.604579415492", \
                        "-0.0301453934657, -0.020864698471, -0.00757459875326, 0.0109891826592, 0.0362325475234, 0.0696861138733, 0.112972620967, 0.167943872206, 0.236840070035, 0.322497291468, 0.428629186873, 0.559970091583, 0.722699229123");
                }
                rise_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000777412374483, 0.00120874, 0.00187937411566, 0.00292209, 0.00454333330576, 0.00706408, 0.0109833832208, 0.0170772, 0.0265520565938, 0.0412838, 0.0641889579376, 0.0998024");
                    values ("0.031153055492, 0.0369595353908, 0.0459980283019, 0.0600589282295, 0.0819121560321, 0.115866696764, 0.168621591766, 0.250608420011, 0.378051381363, 0.576178519641, 0.884242793898, 1.3631736239, 2.10784481154", \
                        "0.0311629705637, 0.0369668940593, 0.0460031924886, 0.0600617006666, 0.0819143348539, 0.115867701174, 0.168622788592, 0.250608758694, 0.378051091754, 0.576178946868, 0.884230886561, 1.36318082348, 2.10787695057", \
                        "0.0311747047102, 0.0369757854962, 0.0460096743065, 0.0600655886498, 0.0819160189322, 0.115868769589, 0.168623925104, 0.25060819448, 0.37805115146, 0.57617834105, 0.884225380839, 1.36319158241, 2.10787473559", \
                        "0.031208673469, 0.0369993579228, 0.0460233583881, 0.0600725382073, 0.0819187990987, 0.115870947031, 0.168625517924, 0.250607878738, 0.378051909271, 0.576177589276, 0.884226959302, 1.36318682086, 2.10787550106", \
                        "0.0314074585475, 0.0371303815803, 0.0460966372001, 0.0601030506743, 0.0819284019551, 0.115873293363, 0.168626448346, 0.250609107518, 0.378049907581, 0.576176320621, 0.884224915814, 1.3631852537, 2.10787914378", \
                        "0.0333318583854, 0.0385905259391, 0.0469475736458, 0.0604113212295, 0.082003834795, 0.115884399077, 0.168628112363, 0.250612591285, 0.37804855674, 0.576173600789, 0.884225148988, 1.36317919105, 2.10790139261", \
                        "0.0383607806131, 0.0431201217362, 0.0508603142534, 0.0634104545588, 0.0836422468575, 0.116176204535, 0.168640133546, 0.250613325423, 0.378048813977, 0.576172470321, 0.884223514948, 1.36318100317, 2.10790743557", \
                        "0.0461269457864, 0.051329680237, 0.0591504289347, 0.0704283348475, 0.0891547120582, 0.11991179868, 0.16987571129, 0.250629801054, 0.378045678883, 0.576167601907, 0.884218493447, 1.36317799293, 2.10790916184", \
                        "0.0571886467491, 0.0626311923327, 0.0708319300186, 0.0831263473106, 0.101302948201, 0.129301044261, 0.176189283053, 0.253217509368, 0.378065250796, 0.57616264409, 0.884214985041, 1.3631875067, 2.1079099467", \
                        "0.07363438669, 0.0795392555253, 0.0883333298784, 0.101316252539, 0.120449430648, 0.148821240556, 0.191604697864, 0.263453354865, 0.382520821498, 0.576205379089, 0.884206306401, 1.36319980679, 2.10790935085", \
                        "0.0971014009076, 0.103749323609, 0.113556531094, 0.127821527886, 0.148402102523, 0.178207684339, 0.221950966091, 0.287983691689, 0.398647254513, 0.583234005919, 0.884340385773, 1.36323652221, 2.10790743381", \
                        "0.129396712692, 0.137117896826, 0.148471752569, 0.164825109909, 0.187995573966, 0.220634125202, 0.267117372212, 0.334727807184, 0.436805213566, 0.608151329476, 0.894992657061, 1.36344440547, 2.10791888366", \
                        "0.172462261937, 0.181462464882, 0.194889940364, 0.214342019632, 0.241657940276, 0.279286229953, 0.331049648263, 0.403604193765, 0.508486921231, 0.666746357328, 0.932816877533, 1.37888350295, 2.1081247388");
                }
                fall_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000777412374483, 0.00120874, 0.00187937411566, 0.00292209, 0.00454333330576, 0.00706408, 0.0109833832208, 0.0170772, 0.0265520565938, 0.0412838, 0.0641889579376, 0.0998024");
                    values ("0.00637659109524, 0.00738128474581, 0.00893833430672, 0.0112734741397, 0.0148123558959, 0.0202199541855, 0.0285599175617, 0.0415183599031, 0.0616868373979, 0.0930848586754, 0.14193586807, 0.217906740969, 0.336036340725", \
                        "0.00680340357827, 0.00768303808205, 0.00906990982873, 0.0112586310786, 0.0147260135364, 0.0201784314134, 0.0285462658735, 0.0415143391791, 0.0616864254699, 0.0930898549934, 0.141934273197, 0.217923353995, 0.336057352291", \
                        "0.00821832487192, 0.00892937245477, 0.0101086703381, 0.0120406029603, 0.015179542276, 0.0202616367024, 0.028507123054, 0.0415054779569, 0.0616814908418, 0.0930910643824, 0.141945032674, 0.217925865731, 0.336038444754", \
                        "0.0102831260796, 0.0111975222688, 0.0124896501343, 0.0142323245153, 0.0169258465836, 0.0214752425412, 0.0290388850209, 0.041511502407, 0.0616838657772, 0.0930899294107, 0.141944371555, 0.217922281044, 0.336031883236", \
                        "0.0129855856205, 0.0140986413481, 0.0156667441205, 0.0178358366584, 0.0207746758171, 0.0247576842732, 0.0314283301899, 0.0428076501575, 0.0618599425077, 0.0930896428451, 0.1419458661, 0.217906987392, 0.336064058097", \
                        "0.0165977598826, 0.0179650230507, 0.0198878273628, 0.0225365642337, 0.026112942429, 0.0308646490456, 0.0370875301817, 0.0470039447686, 0.064272627014, 0.0935395833881, 0.14194773849, 0.217904779561, 0.336067278277", \
                        "0.0214466783722, 0.0231453855216, 0.025523121642, 0.0287830945297, 0.0331626712859, 0.0389546389857, 0.046509324606, 0.0562729364992, 0.0711949726424, 0.0976081209487, 0.142787596571, 0.217929156936, 0.336062586329", \
                        "0.0279757108118, 0.0301058425074, 0.0330781262144, 0.0371257261446, 0.0425306007331, 0.0496302340242, 0.058841850673, 0.0706993987684, 0.0858803852326, 0.108604699083, 0.149287857933, 0.219335720374, 0.336057095711", \
                        "0.0368192179196, 0.0395154825178, 0.0432598601463, 0.0483298389629, 0.0550495115462, 0.0638080126133, 0.0751016571256, 0.0895552337319, 0.107977534014, 0.131442230847, 0.166364690854, 0.229356975046, 0.338175227781", \
                        "0.0488904517873, 0.0523311164456, 0.0570870844228, 0.0634852065511, 0.0718976062696, 0.0827767953179, 0.0966899814535, 0.11439103677, 0.13684914565, 0.165312599679, 0.201460658153, 0.255462175569, 0.35329579613", \
                        "0.0654548931609, 0.0698927714717, 0.075993448215, 0.0841402917351, 0.0947559311483, 0.108354238541, 0.125587386935, 0.147356501585, 0.174836723733, 0.20953511299, 0.253379041917, 0.308999198751, 0.39285922878", \
                        "0.0882453904406, 0.0940343669245, 0.101945496283, 0.112430709481, 0.125964259456, 0.143104268296, 0.164599934867, 0.191495788455, 0.225241198275, 0.267655549845, 0.321113993568, 0.388577408578, 0.474100784884", \
                        "0.119624477812, 0.127245584685, 0.137605880855, 0.151251628212, 0.168715004156, 0.190566834584, 0.217634329913, 0.251114795808, 0.292729641017, 0.344756137566, 0.410083165029, 0.492306968041, 0.596086334703");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000777412374483, 0.00120874, 0.00187937411566, 0.00292209, 0.00454333330576, 0.00706408, 0.0109833832208, 0.0170772, 0.0265520565938, 0.0412838, 0.0641889579376, 0.0998024");
                    values ("0.0328908221007, 0.0376938109319, 0.0449857951906, 0.0560404770405, 0.0728136779978, 0.0983448178936, 0.137417093352, 0.1975526326, 0.290517941739, 0.434633842272, 0.658397182227, 1.00601850718, 1.54632395976", \
                        "0.0342773890143, 0.0389872307543, 0.0461805693233, 0.0571550602569, 0.0739023451758, 0.0994908175506, 0.13869160236, 0.19899110681, 0.292118331986, 0.436378098904, 0.660251378669, 1.00801557655, 1.54838010933", \
                        "0.0369703885901, 0.0415852238488, 0.0486659271783, 0.0595218229766, 0.0761708637499, 0.101724323837, 0.140982525898, 0.201415818021, 0.294711740536, 0.439138023698, 0.663156893608, 1.01103563871, 1.5515506061", \
                        "0.0415942368719, 0.0461067256416, 0.0530699994417, 0.063792471751, 0.0803027704204, 0.105745769726, 0.144961172781, 0.205452609665, 0.298886179948, 0.443484646451, 0.667674682038, 1.01571186654, 1.55641337882", \
                        "0.0491570851575, 0.053515816594, 0.060331124987, 0.0709077636659, 0.0872624813374, 0.112539738695, 0.151621912778, 0.212071558205, 0.30556303952, 0.450301917663, 0.674666898786, 1.02287646066, 1.56374190111", \
                        "0.0601375838507, 0.0651821491482, 0.0719546693468, 0.0822997903914, 0.0984624054659, 0.123549855058, 0.162445039866, 0.222731881044, 0.31616148868, 0.46096903765, 0.685474741735, 1.03386207997, 1.57490876158", \
                        "0.0737121268724, 0.0798503940609, 0.0884220464026, 0.100163842629, 0.116099720066, 0.140925988789, 0.179579002119, 0.239640560495, 0.33289192425, 0.477616210442, 0.702181320894, 1.05070941535, 1.591935636", \
                        "0.0911212734838, 0.0986845273599, 0.109200312413, 0.123512304675, 0.142659375916, 0.168019326266, 0.206308881691, 0.266051721214, 0.359023155495, 0.503527219874, 0.728003817061, 1.07657174035, 1.6179346927", \
                        "0.113436327459, 0.122801529952, 0.135803626443, 0.153436862417, 0.176885709372, 0.207645250768, 0.247733712013, 0.306962521573, 0.399502672611, 0.543646531892, 0.76783999374, 1.11629979851, 1.65768800709", \
                        "0.142354123014, 0.153894057628, 0.169957312724, 0.191759470561, 0.220695279443, 0.258453361016, 0.307238221559, 0.370123127702, 0.461924974213, 0.605472229552, 0.82918876366, 1.17728504643, 1.71852070116", \
                        "0.180694713921, 0.194691709641, 0.214326594616, 0.24114727452, 0.276869661254, 0.323471658626, 0.383419453484, 0.460031953137, 0.558063750635, 0.700536317072, 0.923408586831, 1.27085476195, 1.81160548395", \
                        "0.233043513835, 0.249666735146, 0.273217475406, 0.305749290685, 0.349506324124, 0.406940811129, 0.48091111054, 0.575092625355, 0.694549801208, 0.846712044377, 1.06800809485, 1.41423916257, 1.95408149566", \
                        "0.306509577213, 0.325876545592, 0.353555809892, 0.392244348248, 0.445002559052, 0.515122271336, 0.606163372611, 0.722343316914, 0.86921558422, 1.05456473091, 1.2901063022, 1.63401216238, 2.17209380705");
                }
                cell_fall ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000777412374483, 0.00120874, 0.00187937411566, 0.00292209, 0.00454333330576, 0.00706408, 0.0109833832208, 0.0170772, 0.0265520565938, 0.0412838, 0.0641889579376, 0.0998024");
                    values ("0.00958442037263, 0.0103854720835, 0.0115872998721, 0.0133912308151, 0.0161200881229, 0.0202849569876, 0.0266884481474, 0.036585615511, 0.0519274451436, 0.0757448387896, 0.112723565784, 0.170300061541, 0.25984201354", \
                        "0.0112526631697, 0.0122021420776, 0.0134554649672, 0.015266541822, 0.0180078146661, 0.02218665298, 0.0286050617099, 0.038515618474, 0.0538698646898, 0.0777008400675, 0.114716984283, 0.172188464227, 0.261442053008", \
                        "0.0130257423788, 0.0142206239515, 0.015858510714, 0.01804784361, 0.0208946729541, 0.0250765459954, 0.031502869996, 0.0414238039839, 0.0567891221468, 0.0806322765728, 0.117665331647, 0.17519731446, 0.264641103038", \
                        "0.0149203260664, 0.0164247949558, 0.0184892125198, 0.0212471887194, 0.0248558013572, 0.029508920048, 0.0359210363253, 0.0458388113791, 0.0612065200762, 0.0850565090676, 0.122100289887, 0.179656690212, 0.269108184766", \
                        "0.0168180264067, 0.018712019971, 0.0213138207181, 0.0247912589416, 0.029333202586, 0.0351749695285, 0.04263069753, 0.0525847803664, 0.0679311063071, 0.0917714713279, 0.128814149649, 0.186383375277, 0.275859410066", \
                        "0.0184998306595, 0.0208854483645, 0.0241634766466, 0.0285473700959, 0.034271022082, 0.0416116455714, 0.0509319473203, 0.062721202128, 0.0782153774452, 0.102006430961, 0.13902177139, 0.196584075996, 0.286068003842", \
                        "0.0195723813115, 0.0225828764719, 0.0267165855435, 0.0322434805304, 0.0394580853687, 0.0486977309535, 0.0603875291656, 0.0750931757317, 0.0935700711846, 0.117666224532, 0.154589981629, 0.212098735653, 0.301558494179", \
                        "0.0193330272662, 0.0231502098929, 0.02838057143, 0.0353611998434, 0.0444627764256, 0.0561041403894, 0.0707981415521, 0.0892058480557, 0.112215358845, 0.140994963959, 0.178409795934, 0.235762644483, 0.325132978486", \
                        "0.016554858554, 0.0214286531281, 0.0280854591093, 0.0369427413095, 0.0484577852319, 0.0631535682668, 0.0816577570449, 0.104765994293, 0.133522852524, 0.169310870254, 0.213933162543, 0.271964771586, 0.361089329482", \
                        "0.00918827650773, 0.0154460746083, 0.0239737645399, 0.035281361875, 0.0499273091346, 0.0685481843841, 0.0919157428383, 0.12099998281, 0.157054647349, 0.201720425654, 0.25714910457, 0.326112847944, 0.416084353011", \
                        "-0.00605630566015, 0.00199519972464, 0.0129554947947, 0.0274641466734, 0.0461964831209, 0.0699189529649, 0.0995595293816, 0.136297606999, 0.181649488232, 0.237598509919, 0.306705395239, 0.392308297747, 0.498665669266", \
                        "-0.0343321969745, -0.0239984615686, -0.00991777188249, 0.00872211817799, 0.0327667599179, 0.0631371949535, 0.100934528346, 0.147561036147, 0.204848276305, 0.275187826082, 0.36168154147, 0.468330734521, 0.60028679032", \
                        "-0.0835637575223, -0.0704045711757, -0.0524129659232, -0.0285269761863, 0.00233615516249, 0.0413128352789, 0.0897207502279, 0.149208684012, 0.221936558718, 0.310777809545, 0.419474824102, 0.552860427732, 0.717167958326");
                }
                rise_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000777412374483, 0.00120874, 0.00187937411566, 0.00292209, 0.00454333330576, 0.00706408, 0.0109833832208, 0.0170772, 0.0265520565938, 0.0412838, 0.0641889579376, 0.0998024");
                    values ("0.0310339894885, 0.0368860347327, 0.0459640620008, 0.0600537686134, 0.0819241645604, 0.11588585773, 0.168647461027, 0.250641812416, 0.378092387069, 0.57622956565, 0.884280983947, 1.36323327358, 2.10790590464", \
                        "0.0309906100937, 0.0368585866488, 0.0459505345901, 0.0600485641834, 0.0819230409515, 0.115886177521, 0.168647573771, 0.250642115461, 0.378092856645, 0.576229450822, 0.884282268155, 1.36323214792, 2.1079085647", \
                        "0.0309037043183, 0.0368018914202, 0.0459214122631, 0.0600377486776, 0.0819210360919, 0.11588642804, 0.168648004757, 0.25064255164, 0.378092576513, 0.576230444964, 0.884282965482, 1.36323458239, 2.10791018895", \
                        "0.0306783439925, 0.0366482416298, 0.0458372961509, 0.0600033230549, 0.0819134230055, 0.115886147408, 0.168648825865, 0.250642456036, 0.378092469461, 0.576230926087, 0.884282640853, 1.36323178647, 2.10790607276", \
                        "0.0325870515863, 0.0377286525461, 0.0460857245036, 0.0598544667609, 0.0818764594546, 0.115882365213, 0.16864952109, 0.250642950842, 0.378092952186, 0.576231200286, 0.884282889547, 1.3632323792, 2.10790660523", \
                        "0.0375416674537, 0.041959171512, 0.0493566989926, 0.0616955544021, 0.0821256041383, 0.115839740917, 0.168649502773, 0.250643439059, 0.378092181098, 0.576230831258, 0.884282858357, 1.36323480163, 2.10791067024", \
                        "0.0462492164845, 0.0509073568193, 0.0570306304324, 0.0677352735855, 0.0861106626476, 0.117095716224, 0.168597481413, 0.250643626057, 0.378093559412, 0.576231454436, 0.884283544631, 1.36323565194, 2.10790831637", \
                        "0.0552899802095, 0.0612097530505, 0.0697156134775, 0.080635406413, 0.0963545090639, 0.124016519831, 0.171380975043, 0.250576231756, 0.378093377468, 0.576231951407, 0.884283187191, 1.36323440127, 2.10791077196", \
                        "0.0689566671931, 0.0756807061546, 0.0851555560967, 0.0983654188458, 0.1166931385, 0.140576296072, 0.182677267335, 0.255577426072, 0.378149780527, 0.576231348096, 0.884281640062, 1.36323686971, 2.1079119697", \
                        "0.0872867133036, 0.0954638476701, 0.106760424618, 0.122129095429, 0.142901759934, 0.171039072945, 0.208690930207, 0.273363430617, 0.386143818139, 0.576419039302, 0.884282949805, 1.363232563, 2.1079143261", \
                        "0.110845637142, 0.121039558417, 0.135082356749, 0.153923735643, 0.178781559518, 0.211472184027, 0.254885985407, 0.313491046908, 0.413520027184, 0.588639688682, 0.884570596268, 1.36324056897, 2.10791582446", \
                        "0.141366073327, 0.153865357339, 0.171304472018, 0.194851786121, 0.225740333015, 0.265526892578, 0.316782180207, 0.383850441173, 0.474730790685, 0.6301612529, 0.902727165033, 1.36356732082, 2.10791462352", \
                        "0.182561544853, 0.197250388227, 0.218225823751, 0.247188764538, 0.285770745608, 0.33550477157, 0.398493086747, 0.478441191537, 0.581986488727, 0.722868817807, 0.965108491469, 1.39001023336, 2.10821238592");
                }
                fall_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000777412374483, 0.00120874, 0.00187937411566, 0.00292209, 0.00454333330576, 0.00706408, 0.0109833832208, 0.0170772, 0.0265520565938, 0.0412838, 0.0641889579376, 0.0998024");
                    values ("0.00441153317792, 0.00524068928207, 0.00661453597913, 0.0088392662583, 0.0122970973787, 0.0176752165709, 0.0260344683545, 0.0390342921642, 0.059243150372, 0.09066871258, 0.139524180469, 0.215481474113, 0.333600488537", \
                        "0.00528477934061, 0.00596997158043, 0.0071370574444, 0.00909637372186, 0.0123356496043, 0.0176744950311, 0.0260358681691, 0.0390351417018, 0.0592426404806, 0.0906650585261, 0.139522664177, 0.215487054302, 0.333604584121", \
                        "0.00677459706148, 0.00758141270888, 0.0086621601273, 0.01029886712, 0.0131579440576, 0.0179980406952, 0.0260347967158, 0.0390331458404, 0.0592429588951, 0.0906648729001, 0.139528607467, 0.215490677283, 0.333585800594", \
                        "0.00867991943149, 0.00964530320362, 0.0110068473336, 0.0128908313573, 0.0153965439247, 0.0196065040655, 0.0268907090541, 0.0391400783802, 0.0592450005259, 0.0906638699071, 0.139527614286, 0.215475862923, 0.33357977838", \
                        "0.0113214332815, 0.0124863467739, 0.014121869659, 0.0163746266603, 0.0194243817524, 0.0234397777203, 0.0297004512757, 0.0407546438045, 0.0595497654202, 0.0906689213804, 0.139528523452, 0.215484541992, 0.333606562328", \
                        "0.014960422941, 0.0163860834072, 0.0183710872234, 0.0210860385208, 0.0247412967749, 0.0295946147752, 0.0359484208476, 0.0453854135712, 0.062282767938, 0.0912679677818, 0.139516888039, 0.215486536766, 0.333606242773", \
                        "0.01994694821, 0.021715266897, 0.024155260339, 0.0274614173402, 0.0318786983161, 0.0377137460338, 0.0453396743974, 0.0552095936374, 0.069647699318, 0.095659807152, 0.140539215625, 0.215496092123, 0.333597378325", \
                        "0.026781637368, 0.028991822427, 0.0320199313574, 0.0360904654518, 0.0414789108519, 0.0485472079629, 0.0577420201548, 0.0696148636484, 0.0848594933964, 0.107104995602, 0.147339188505, 0.217061884726, 0.333611108944", \
                        "0.0362045034002, 0.0389726989338, 0.0427507634163, 0.0477938789962, 0.0544263333304, 0.0630521554735, 0.074210789888, 0.088569974038, 0.106962898564, 0.130453413815, 0.16485674253, 0.227395056089, 0.335841222456", \
                        "0.0493048001913, 0.0527743691538, 0.0574927212707, 0.0637664000857, 0.0719697458222, 0.0825741591523, 0.0961960392165, 0.113650265397, 0.135940180237, 0.164333173998, 0.200477621134, 0.253935250128, 0.351305214863", \
                        "0.0676683680035, 0.0720115775451, 0.0779086215202, 0.0857370906939, 0.0959221020102, 0.109017335849, 0.125746525053, 0.147055503527, 0.174185845087, 0.208650313345, 0.252413488174, 0.307995098631, 0.391339019215", \
                        "0.0936232679629, 0.0990348360398, 0.106403259509, 0.116184102419, 0.12888678927, 0.145133183421, 0.165765486078, 0.191923424833, 0.225056228858, 0.267047368357, 0.320233534765, 0.387583422237, 0.473109572404", \
                        "0.130694607086, 0.137340944265, 0.146486044193, 0.158707200053, 0.174577986317, 0.194840668554, 0.220432802428, 0.252681151482, 0.2933151522, 0.344612362912, 0.409450976547, 0.491410359948, 0.595065221442");
                }
            }
        }
    }
}
