/* usable-droop NLDM tables: corner ff, netlist plain, supply 1.95 V;
   units, thresholds, slew derate, process and temperature read from the kit Liberty sky130_fd_sc_hd__ff_n40C_1v95.
   Supply on VPWR (the outputs' related_power_pin, the rail the runs swept); held: VGND at 0 V; wells on their rails.
   max_transition of an input is the largest input slew characterised; of an output, the largest
   transition its own tables reach; max_capacitance (every output) is the largest load
   characterised: the tables' own ends, not limits of the cell. */
library ("usable_droop_sky130_fd_sc_hd__nor2_1__ff__plain") {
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
            capacitance : 0.00206642632268;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : input;
            capacitance : 0.00209387278949;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : output;
            function : "(!A&!B)";
            power_down_function : "(!VPWR + VGND)";
            max_transition : 2.13725164748;
            max_capacitance : 0.12086;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000789914552341, 0.00124793, 0.00197150709253, 0.00311463, 0.00492057665785, 0.00777366, 0.012281033098, 0.0194019, 0.0306516147369, 0.0484242, 0.0765019529947, 0.12086");
                    values ("0.0375340807885, 0.0415680090326, 0.04782715823, 0.0575389970081, 0.0726080820618, 0.0960205212556, 0.132526918855, 0.189707801605, 0.279602384194, 0.421265449058, 0.644816223359, 0.99777940508, 1.55554384406", \
                        "0.0393641200721, 0.0433376263363, 0.0495225537128, 0.0591587757875, 0.0741833404282, 0.0976163955619, 0.134209821644, 0.191511521925, 0.281532266532, 0.423303824244, 0.646933182831, 0.999921574688, 1.55727012792", \
                        "0.0423529397538, 0.0462752147307, 0.0523887927521, 0.0619355281696, 0.076869251975, 0.100249021578, 0.136861102853, 0.194253370122, 0.284396784374, 0.426293464312, 0.6500151812, 1.00313017582, 1.56059941709", \
                        "0.0468673938014, 0.0507523459069, 0.0568073412058, 0.0662714945352, 0.0811012856907, 0.104376913752, 0.140930943833, 0.198344153069, 0.288583921796, 0.430611281436, 0.654474869015, 1.00770821922, 1.56544322334", \
                        "0.0534938887041, 0.0573905751605, 0.063420737305, 0.0728243057509, 0.0875645423052, 0.110728376786, 0.147171468433, 0.204525545479, 0.294790009098, 0.436917304555, 0.660913944713, 1.01428004066, 1.5721128764", \
                        "0.0621296633693, 0.066668779261, 0.073152120393, 0.0826438272795, 0.0973450139201, 0.120428029595, 0.156764164491, 0.214011310412, 0.304224245078, 0.446386632482, 0.670488039774, 1.02398672992, 1.58194656609", \
                        "0.0728201556678, 0.0779564640868, 0.0854732860178, 0.0964182785213, 0.112036284721, 0.135148457619, 0.171437320249, 0.228599990448, 0.318723376808, 0.460849077753, 0.685000946257, 1.03861599778, 1.59671347494", \
                        "0.0865412967468, 0.0926947302519, 0.101536029322, 0.114078677755, 0.131836038287, 0.157204886618, 0.193725408064, 0.250899069847, 0.3409764629, 0.4830403933, 0.707179260245, 1.06086142274, 1.61908860682", \
                        "0.1040463081, 0.111548295604, 0.122273580373, 0.137281961866, 0.158004232784, 0.186637169828, 0.226873388277, 0.284784534728, 0.37494879287, 0.517015004901, 0.741122731075, 1.09481849209, 1.65312965966", \
                        "0.127763017906, 0.13669387328, 0.149546766686, 0.167600811355, 0.192403760745, 0.226019675826, 0.271705882204, 0.335171392298, 0.42658471609, 0.568825768308, 0.792983171654, 1.14668036044, 1.70502761445", \
                        "0.162463607054, 0.172722990853, 0.187616749465, 0.208778098147, 0.238172336089, 0.278130323157, 0.331729810582, 0.403909630964, 0.503594722171, 0.647563784449, 0.871995354407, 1.22578136467, 1.78415827396", \
                        "0.213969864077, 0.225643635862, 0.242647567292, 0.266960605609, 0.30107473731, 0.348027738654, 0.411412662971, 0.495934762793, 0.609238382487, 0.765409824402, 0.992008165816, 1.34618953839, 1.9046905713", \
                        "0.289332516518, 0.30266892651, 0.322133040877, 0.35002296521, 0.389308887599, 0.44380480784, 0.518184889618, 0.618003837472, 0.750551013774, 0.92781999119, 1.17220780493, 1.52896254315, 2.08800817753");
                }
                cell_fall ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000789914552341, 0.00124793, 0.00197150709253, 0.00311463, 0.00492057665785, 0.00777366, 0.012281033098, 0.0194019, 0.0306516147369, 0.0484242, 0.0765019529947, 0.12086");
                    values ("0.0102433207814, 0.011069320859, 0.0123363467967, 0.0142616150761, 0.0171719948583, 0.0215842819381, 0.0283397370511, 0.0388030263206, 0.0551549057845, 0.0808385811043, 0.121275908627, 0.185068513431, 0.28597758711", \
                        "0.0121024006901, 0.012923317853, 0.0141145257756, 0.0159741248906, 0.0188412040879, 0.0232344197839, 0.029985684614, 0.0404509849339, 0.0568072633021, 0.0825008975815, 0.122967939424, 0.186788323219, 0.287512832689", \
                        "0.014184935279, 0.0151954965859, 0.0166420042694, 0.0186683389036, 0.0214707082776, 0.0258032144462, 0.0325328670704, 0.042993750611, 0.0593504996984, 0.0850496647883, 0.1255301074, 0.189386629917, 0.290079072817", \
                        "0.0163843124378, 0.0176077574294, 0.0193656476229, 0.0218355568561, 0.0252354308153, 0.029819611507, 0.0364703631122, 0.0469040697588, 0.0632511470149, 0.0889466570099, 0.129433840974, 0.193300768509, 0.294071786498", \
                        "0.0185073609506, 0.0199989036673, 0.0221481440135, 0.0251767927893, 0.0293521952695, 0.0349994734213, 0.0425198403999, 0.0529221909753, 0.0692283048459, 0.0949022794002, 0.135378989538, 0.19925304337, 0.300080171076", \
                        "0.020228803386, 0.0220537513168, 0.0246930936298, 0.028422828203, 0.0335734999368, 0.0405424236998, 0.0498113695832, 0.0619801897153, 0.0784057370958, 0.104012151634, 0.144447852121, 0.208302682171, 0.309135471812", \
                        "0.0210278775148, 0.0232571868851, 0.0264951108669, 0.0310911328482, 0.0374588443556, 0.0460824843303, 0.0575445979832, 0.0725636126936, 0.092042340215, 0.117984308784, 0.158308136521, 0.222092032689, 0.32289657195", \
                        "0.0200488749868, 0.022769483756, 0.0267370551979, 0.0323897435524, 0.0402517380777, 0.0509293552706, 0.0651310999181, 0.0837147813128, 0.107762322403, 0.138649049645, 0.179550799575, 0.24315326659, 0.343848220258", \
                        "0.0159118324493, 0.0192379701291, 0.0240965270845, 0.0310351623067, 0.040716085637, 0.0539090385461, 0.0714998156075, 0.0945279486811, 0.124287326346, 0.162418146394, 0.211048522518, 0.275423475098, 0.375830213311", \
                        "0.00638556206509, 0.0104645630183, 0.0164272007433, 0.0249510854251, 0.0368569208013, 0.0531136951269, 0.0748483941314, 0.103366577615, 0.140233494791, 0.187399344491, 0.247412827598, 0.32356369247, 0.424825686693", \
                        "-0.0120550214747, -0.00703785340257, 0.000299032710014, 0.0107908434792, 0.0254479113771, 0.0454658276797, 0.0722559282157, 0.107480858088, 0.153110317732, 0.211520327985, 0.285739937418, 0.379684357169, 0.498493117921", \
                        "-0.0448604941951, -0.0386948523367, -0.0296584374343, -0.0167316926621, 0.00133117008003, 0.0259949802505, 0.0589915208668, 0.102408604717, 0.158745802135, 0.231015889942, 0.322887491576, 0.439027210928, 0.585569200158", \
                        "-0.100409437004, -0.0928234394364, -0.0817111053923, -0.0658010036409, -0.043557054089, -0.013167771685, 0.0274807477787, 0.0809433865083, 0.15035632898, 0.239550433169, 0.353179559915, 0.496901937736, 0.677998808121");
                }
                rise_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000789914552341, 0.00124793, 0.00197150709253, 0.00311463, 0.00492057665785, 0.00777366, 0.012281033098, 0.0194019, 0.0306516147369, 0.0484242, 0.0765019529947, 0.12086");
                    values ("0.0270517658619, 0.0321147458532, 0.0401346660494, 0.0528222084606, 0.0728705644062, 0.104529329589, 0.154515582816, 0.233451166126, 0.358127779551, 0.555088319575, 0.866254586227, 1.35782362431, 2.13440842732", \
                        "0.027064501955, 0.0321246205196, 0.0401406391025, 0.0528251510894, 0.0728717734647, 0.104530207032, 0.154516361311, 0.233450755784, 0.358128549818, 0.555087319924, 0.866243434248, 1.35783162002, 2.13440828121", \
                        "0.0270919765513, 0.0321441897579, 0.0401533469978, 0.0528312378741, 0.0728748527565, 0.104530543388, 0.154516576136, 0.233450360432, 0.358126805907, 0.555086239258, 0.866238370385, 1.35782944711, 2.13442473883", \
                        "0.0272205009924, 0.0322318049795, 0.0402032684041, 0.0528525404747, 0.0728808056171, 0.104533063432, 0.154516915996, 0.233449948954, 0.358128851352, 0.555085319788, 0.866238860459, 1.3578328158, 2.13443054115", \
                        "0.0283512957499, 0.0329836139084, 0.0405860878819, 0.0530025118533, 0.0729205285946, 0.104538675959, 0.154517747817, 0.233452890588, 0.358127349077, 0.555084016883, 0.866239365055, 1.35782779325, 2.13443935192", \
                        "0.0318956975246, 0.0361538809346, 0.0431976277642, 0.0547618043473, 0.0736136888428, 0.10461734228, 0.154521929009, 0.233453556067, 0.35812759586, 0.555083476285, 0.866237087855, 1.35782990835, 2.1344389551", \
                        "0.0380034380633, 0.0424814407217, 0.0487765509012, 0.0593164396749, 0.0770962296708, 0.106529990235, 0.154744431849, 0.233455167043, 0.358125969338, 0.555080822556, 0.86623356562, 1.35783017502, 2.13444538111", \
                        "0.046056487128, 0.0505498661358, 0.0575554977969, 0.0684804403796, 0.0847382128588, 0.11212904937, 0.158159354714, 0.234128382442, 0.358122704758, 0.555077505554, 0.866230911538, 1.35785471943, 2.13444043525", \
                        "0.0577915592708, 0.0625841393554, 0.0699388623156, 0.0811576075657, 0.0983135211598, 0.124450153549, 0.167032194287, 0.239306572665, 0.359262325024, 0.555070469891, 0.866227485703, 1.357856936, 2.13444752184", \
                        "0.0732556448366, 0.0785989330339, 0.0867749723732, 0.0990572568994, 0.117311395832, 0.144589053177, 0.186133240028, 0.252985154203, 0.36692808188, 0.5566686235, 0.866223410585, 1.35786528218, 2.13445154247", \
                        "0.0926523691873, 0.0986054337196, 0.107879853173, 0.121907735182, 0.142536329039, 0.172412107136, 0.216092858083, 0.281909796903, 0.387539380923, 0.567834478742, 0.86833552686, 1.35786572356, 2.13445638311", \
                        "0.11760328224, 0.12400049684, 0.134246849975, 0.150167717641, 0.173949415413, 0.208254512564, 0.256881015318, 0.326678558531, 0.430844178813, 0.598579378738, 0.884343770398, 1.36026802811, 2.134448026", \
                        "0.152203337244, 0.158741995818, 0.1695509044, 0.186884881692, 0.213595506969, 0.253033547242, 0.309058756521, 0.387299150817, 0.498277046885, 0.663039022576, 0.929553416745, 1.38285833129, 2.13708213938");
                }
                fall_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000789914552341, 0.00124793, 0.00197150709253, 0.00311463, 0.00492057665785, 0.00777366, 0.012281033098, 0.0194019, 0.0306516147369, 0.0484242, 0.0765019529947, 0.12086");
                    values ("0.00610442515227, 0.00700384755646, 0.00842327441888, 0.0107154661003, 0.0142306722329, 0.0196623686698, 0.0281639171655, 0.0415844660769, 0.062815992746, 0.0963953243585, 0.149464941869, 0.233314625292, 0.365781036885", \
                        "0.00681937459354, 0.00759510754598, 0.0088601339475, 0.0109082540306, 0.0142153264365, 0.0196122833432, 0.0281502635983, 0.0415823855304, 0.0628146062832, 0.0963934397335, 0.149462564591, 0.233327488736, 0.365813009775", \
                        "0.00848923754212, 0.00925532821381, 0.0102838177581, 0.0120385419777, 0.0150016471456, 0.0199376472992, 0.0281304342088, 0.0415733367959, 0.0628133281983, 0.0963925191109, 0.149472040794, 0.23332367655, 0.365785447568", \
                        "0.0105905565519, 0.0115095486277, 0.0128285157346, 0.0146820755216, 0.0172389748067, 0.0215921152419, 0.0290671342816, 0.0417178537463, 0.0628142638313, 0.0963922183706, 0.149472034471, 0.233307513086, 0.365776046535", \
                        "0.0133687630241, 0.0144847902944, 0.0160832431317, 0.0183235843221, 0.0214057842703, 0.0255517765996, 0.0320561559736, 0.0435157779621, 0.0632151500648, 0.0963961795267, 0.149472503164, 0.233313266419, 0.365814348214", \
                        "0.0170385975454, 0.018413578857, 0.0203730542933, 0.0231064259032, 0.0268497693152, 0.0318902195035, 0.0385939190425, 0.0485113625701, 0.0662673846158, 0.0971522233002, 0.14946001069, 0.233314436492, 0.365819405235", \
                        "0.0218602765093, 0.0235744356871, 0.0260075145628, 0.0293825693634, 0.0339728412282, 0.0401145921766, 0.0482260762449, 0.0588506387773, 0.0742434125762, 0.102004506981, 0.150662909471, 0.233337896927, 0.365817221012", \
                        "0.0282041257065, 0.030348065299, 0.0333868106401, 0.0375895904013, 0.0432752831642, 0.0508288581354, 0.0607351539067, 0.0736136929649, 0.0902943522257, 0.114371078293, 0.158097659174, 0.235029001382, 0.365794699998", \
                        "0.0366351085206, 0.0393152570387, 0.0431121083203, 0.0483523677321, 0.0554221547097, 0.0647762978157, 0.076970598931, 0.0927241459485, 0.112984401683, 0.139055383421, 0.176901223401, 0.246116829951, 0.368060014769", \
                        "0.0480296162549, 0.0513851737851, 0.0561194456874, 0.0626395666549, 0.0714133640806, 0.0829984575255, 0.0980756534265, 0.117474970281, 0.142276469853, 0.173943242978, 0.214521580734, 0.274313835926, 0.384235343724", \
                        "0.0636631014251, 0.0678742018615, 0.073805084403, 0.0819227090817, 0.0927896509995, 0.107096735273, 0.125689542042, 0.149613386923, 0.180146276825, 0.21894025479, 0.268268865756, 0.331373112714, 0.426251383281", \
                        "0.0853998877291, 0.090731271957, 0.0981883905424, 0.108340755044, 0.121832519665, 0.139468766787, 0.162310038423, 0.191706689093, 0.229287603576, 0.277038026361, 0.337472248843, 0.414168915014, 0.512172126333", \
                        "0.116094840728, 0.122847533126, 0.132273357685, 0.145019074674, 0.161847761417, 0.183647280964, 0.211676253551, 0.24763901143, 0.293687372907, 0.352391335835, 0.426770727294, 0.520734038112, 0.639800780283");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000789914552341, 0.00124793, 0.00197150709253, 0.00311463, 0.00492057665785, 0.00777366, 0.012281033098, 0.0194019, 0.0306516147369, 0.0484242, 0.0765019529947, 0.12086");
                    values ("0.02703480833, 0.0311803982068, 0.0375937426647, 0.0474924680678, 0.0627613542577, 0.0863657227144, 0.123035652753, 0.180338739884, 0.270314149641, 0.41202478619, 0.635560282834, 0.988471522156, 1.54601486226", \
                        "0.0284096344669, 0.0324498463678, 0.0387472640792, 0.0485384033696, 0.0637482524893, 0.087376760207, 0.124154070935, 0.18161033062, 0.271743573159, 0.413588064489, 0.63724137267, 0.990239978094, 1.54754809408", \
                        "0.0310046954788, 0.0349380190136, 0.0411068603908, 0.0507573741143, 0.065837779968, 0.0893947061988, 0.126195317188, 0.183763120808, 0.274053096978, 0.416056491313, 0.639852518414, 0.99297637551, 1.55050837287", \
                        "0.0354281149373, 0.0392299429275, 0.0452533266763, 0.0547453243449, 0.0696574587657, 0.0930649862278, 0.129781955089, 0.187372151497, 0.27777610898, 0.419937594252, 0.643895324228, 0.997168966919, 1.55485126633", \
                        "0.0424001432301, 0.0462961093075, 0.0520988215187, 0.0613904625559, 0.0761021607681, 0.099301695048, 0.135837608151, 0.193335165886, 0.283757357052, 0.426032412703, 0.650147108955, 1.00358454911, 1.56141651356", \
                        "0.0506252559509, 0.0555354273879, 0.0625386754032, 0.072072311257, 0.0865069994428, 0.109449426524, 0.145732314982, 0.203006129156, 0.293306786931, 0.43560129275, 0.659825248969, 1.01341885739, 1.57142196643", \
                        "0.0611473670161, 0.0670333845887, 0.0754042889348, 0.0870580122231, 0.102971557045, 0.125528979169, 0.161473503601, 0.218427440333, 0.308463743276, 0.450596474928, 0.674825453682, 1.02851904925, 1.58667366584", \
                        "0.0747395614998, 0.081773518841, 0.0918074966846, 0.105780155702, 0.12484234918, 0.150490281309, 0.186144330064, 0.242639575571, 0.332258907338, 0.474056649432, 0.698075233105, 1.05175225333, 1.60999054673", \
                        "0.0928472100021, 0.101098886014, 0.112991216895, 0.129681956373, 0.152540480001, 0.183247646404, 0.224030563862, 0.280330628324, 0.369311750747, 0.510551074597, 0.734131714345, 1.08752538041, 1.64570635145", \
                        "0.117913608859, 0.127350547161, 0.141122234239, 0.160747617948, 0.187963600317, 0.224772539174, 0.273658467925, 0.338001198415, 0.426742507074, 0.567077956942, 0.789890290562, 1.1426906226, 1.70048249764", \
                        "0.153657810944, 0.16428623884, 0.179902757249, 0.202433987599, 0.234234431226, 0.277941208645, 0.336517484267, 0.413689271882, 0.514644852661, 0.654440570375, 0.87595437379, 1.22767426556, 1.78464586637", \
                        "0.205452508479, 0.217365389838, 0.234919796698, 0.260378628476, 0.296718504857, 0.347594088095, 0.417038860237, 0.509493253546, 0.630612194403, 0.788434453229, 1.0087070279, 1.35854053279, 1.91396833862", \
                        "0.281361199682, 0.294654034381, 0.3143148044, 0.342924702492, 0.383938822575, 0.441951346584, 0.522640015728, 0.632185962059, 0.777304912269, 0.966667159363, 1.21279619074, 1.56012410123, 2.11278971174");
                }
                cell_fall ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000789914552341, 0.00124793, 0.00197150709253, 0.00311463, 0.00492057665785, 0.00777366, 0.012281033098, 0.0194019, 0.0306516147369, 0.0484242, 0.0765019529947, 0.12086");
                    values ("0.00874406464041, 0.00949608059026, 0.0106492861472, 0.0124129942917, 0.0151243074591, 0.0193254487115, 0.0258835611716, 0.0361786808609, 0.0523930529927, 0.0779648778246, 0.118317390071, 0.182082582528, 0.282969230018", \
                        "0.00994911001991, 0.0109214068282, 0.0122783565254, 0.0140791197925, 0.016795214893, 0.0210075783265, 0.0275796465579, 0.0378883139407, 0.0541158733317, 0.0797048493034, 0.120092602521, 0.183832914401, 0.284574932579", \
                        "0.0110903318666, 0.0123039948879, 0.0139987340088, 0.0163031930157, 0.0193656218587, 0.0235714523813, 0.0301475877177, 0.0404649341821, 0.0567016170094, 0.0823022957894, 0.122705999866, 0.18649834488, 0.28717290168", \
                        "0.0120466299511, 0.0135671291784, 0.0156893840109, 0.0185726279164, 0.0224021462079, 0.0274105078835, 0.0340757382327, 0.044383109392, 0.0606198151187, 0.086224510892, 0.126637594462, 0.190442770018, 0.291174365948", \
                        "0.0125598071079, 0.0144643394531, 0.017124154343, 0.0207363499919, 0.025525629367, 0.0317682194552, 0.0398263601967, 0.0503881731628, 0.0665941898629, 0.0921849476244, 0.132596943023, 0.196413568403, 0.297198478766", \
                        "0.0122533450942, 0.0146196736219, 0.0179373538627, 0.0224546703869, 0.0284467084629, 0.0362415924844, 0.0462629534964, 0.0590799857238, 0.0757553988521, 0.101283807559, 0.1416618823, 0.205467436963, 0.306257919168", \
                        "0.0105552495057, 0.0134736544471, 0.0175758843391, 0.0231863500959, 0.0306578478268, 0.0403884371664, 0.05287424624, 0.0687823668328, 0.0889960889097, 0.115236153426, 0.155503405695, 0.219247033851, 0.320013348182", \
                        "0.0065268659473, 0.0101227173908, 0.0151744833958, 0.0220954367923, 0.0313485344195, 0.0434502172766, 0.0590035286681, 0.0787794936155, 0.103820824836, 0.135511409099, 0.1767227833, 0.240286751144, 0.340951971348", \
                        "-0.00138895783076, 0.00306321259576, 0.00930236850505, 0.0178308229706, 0.0292355327437, 0.0441999630965, 0.0635075641169, 0.0880945190649, 0.119174475213, 0.158379287467, 0.207849137391, 0.27252547794, 0.372914838455", \
                        "-0.0156908865385, -0.0101563677351, -0.00241588480677, 0.00813986940034, 0.0222170572518, 0.0406684670471, 0.0645281339968, 0.0950132215665, 0.133595182428, 0.182183485335, 0.243320475003, 0.320348882057, 0.421879478677", \
                        "-0.040217996349, -0.0333448105953, -0.0237297304059, -0.0106288651236, 0.00680964848375, 0.0296111666854, 0.0590471748088, 0.0967134325569, 0.144515001643, 0.204766433911, 0.28046890701, 0.375585148873, 0.495270608879", \
                        "-0.0808028889636, -0.0723237772421, -0.0604255342615, -0.0441843855401, -0.022548847932, 0.0057055410077, 0.0420994388934, 0.0885903807764, 0.147647200139, 0.222266631836, 0.316068885421, 0.433740118699, 0.581464179026", \
                        "-0.146261375746, -0.135928323704, -0.121338337316, -0.101314170865, -0.0745404166792, -0.0395064816955, 0.00560066355045, 0.0630936667743, 0.136006400852, 0.228191944279, 0.344325756169, 0.490069157585, 0.672720714128");
                }
                rise_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000789914552341, 0.00124793, 0.00197150709253, 0.00311463, 0.00492057665785, 0.00777366, 0.012281033098, 0.0194019, 0.0306516147369, 0.0484242, 0.0765019529947, 0.12086");
                    values ("0.0268618604991, 0.0319930750855, 0.0400730339897, 0.0528046788685, 0.0728773387064, 0.104545878773, 0.154537685813, 0.233482049844, 0.358172137823, 0.555137897848, 0.866292640355, 1.35786196548, 2.13444497629", \
                        "0.0267935156744, 0.0319471838013, 0.0400485504787, 0.0527948789211, 0.0728753337349, 0.104545784785, 0.154537721963, 0.233482209416, 0.358172013888, 0.555137896089, 0.866296350932, 1.35785851721, 2.13444771009", \
                        "0.0266515924704, 0.0318487121074, 0.0399928478456, 0.0527721946862, 0.0728697807011, 0.104545605561, 0.15453838423, 0.23348212579, 0.358172555212, 0.55513937299, 0.866295931805, 1.35786107896, 2.13444228385", \
                        "0.0275246777522, 0.0321566561338, 0.0398265811126, 0.0526977318425, 0.0728510785115, 0.104543991585, 0.154538335856, 0.23348201213, 0.358172410221, 0.555139195931, 0.866296220742, 1.35786326178, 2.13444810272", \
                        "0.0307089072456, 0.0348306387334, 0.0417396977129, 0.0533081061753, 0.0727450725561, 0.104530491951, 0.154538532385, 0.233483317842, 0.358173580967, 0.555139021245, 0.866296614153, 1.35786160714, 2.13444441409", \
                        "0.0369726437691, 0.0404316555474, 0.0464682039092, 0.0568670008371, 0.0746283725247, 0.104613485982, 0.154532410083, 0.233484003904, 0.358174300914, 0.555139981773, 0.866295699557, 1.35786170823, 2.13444796317", \
                        "0.0424256503965, 0.0480131921723, 0.0556756731583, 0.064678591694, 0.0805504147575, 0.108088746679, 0.155029822756, 0.233482417165, 0.358173781813, 0.555140170215, 0.866293981854, 1.35786424113, 2.13444282605", \
                        "0.0497231329472, 0.0558534581704, 0.0646755541718, 0.077179082047, 0.0929117889594, 0.117502621049, 0.160580202274, 0.234460949116, 0.358174461569, 0.555139574678, 0.866296078836, 1.35786164294, 2.13444969534", \
                        "0.0596793639283, 0.0667804346443, 0.0769329896545, 0.0911336712656, 0.110702144065, 0.136565437187, 0.17512165107, 0.24295419107, 0.359672230625, 0.555140500038, 0.866294671541, 1.35786141666, 2.13444459487", \
                        "0.0725954516172, 0.0808401954456, 0.0927647673889, 0.109487672726, 0.132337268725, 0.163108345165, 0.204093087644, 0.265017239293, 0.372316161711, 0.557160232665, 0.866294200847, 1.35786708738, 2.13445311452", \
                        "0.0901703264409, 0.0993504293355, 0.112989408618, 0.132603819665, 0.159777971591, 0.196272275763, 0.244597814184, 0.308740678719, 0.405398034581, 0.575602716855, 0.868783111557, 1.35786072922, 2.13445684845", \
                        "0.115563087226, 0.125351944375, 0.14022866112, 0.162330177045, 0.194041038086, 0.237615337185, 0.295433360823, 0.371091759289, 0.4711346309, 0.624799692832, 0.895251212658, 1.3606622958, 2.13445489677", \
                        "0.153464138578, 0.163582717524, 0.179245225665, 0.203046368478, 0.238423703038, 0.289069287054, 0.358243628859, 0.44922171973, 0.567356304581, 0.723405258919, 0.967958276979, 1.39811341633, 2.13725164748");
                }
                fall_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000789914552341, 0.00124793, 0.00197150709253, 0.00311463, 0.00492057665785, 0.00777366, 0.012281033098, 0.0194019, 0.0306516147369, 0.0484242, 0.0765019529947, 0.12086");
                    values ("0.00417802935876, 0.00491568173035, 0.00615016640083, 0.00823024841182, 0.0116437035818, 0.0170366694879, 0.0255572635535, 0.039013829699, 0.0602802453676, 0.0938738205642, 0.146941486969, 0.230778132464, 0.363213540904", \
                        "0.00528630546645, 0.00588168040799, 0.00692078370838, 0.00873415904349, 0.0118252034928, 0.0170372297508, 0.0255561528618, 0.0390165965272, 0.0602813435386, 0.0938677842735, 0.146944178753, 0.230783033474, 0.363246363241", \
                        "0.0066411014157, 0.00747045057072, 0.00866564265237, 0.010258647852, 0.0129386772405, 0.0176350057679, 0.0256376850596, 0.0390143082778, 0.0602822153404, 0.0938706216892, 0.146945696792, 0.230786919762, 0.363220176065", \
                        "0.00852661360737, 0.00951814077456, 0.0109369823449, 0.0129259366417, 0.0156312535944, 0.0196452366637, 0.0268425289108, 0.0392860094123, 0.0602792432449, 0.0938745242037, 0.146941079715, 0.230772114936, 0.363211757798", \
                        "0.011093619617, 0.0123076414555, 0.0140221550587, 0.0163996430156, 0.0196474121984, 0.024011570825, 0.0302097398066, 0.0413530174898, 0.0608180434565, 0.0938711626543, 0.14694080419, 0.230781089257, 0.363248209669", \
                        "0.0145256421467, 0.0160395296301, 0.0181542207314, 0.0210484924064, 0.0249560079179, 0.0301736883613, 0.0370679714679, 0.046732052208, 0.0641436401299, 0.0947686219688, 0.146948131888, 0.23078455984, 0.363251803792", \
                        "0.0191280001436, 0.0210075364425, 0.0236302449879, 0.0272026984355, 0.0319759625517, 0.0382847516064, 0.0465652743188, 0.0573693464953, 0.0724986268881, 0.0998919703648, 0.148263587494, 0.23079183953, 0.36324725847", \
                        "0.0254199850645, 0.0277186574421, 0.0309371884824, 0.0353331059681, 0.0412065809124, 0.048925567511, 0.0589768339997, 0.0720010914125, 0.088851126896, 0.112629649988, 0.155957104695, 0.232588510839, 0.363241294631", \
                        "0.0341531392351, 0.0369473574144, 0.0408569928155, 0.0462077958629, 0.0533907360222, 0.0628617495503, 0.0751672527612, 0.0910264022137, 0.111408718098, 0.137618884076, 0.175122222577, 0.243926436116, 0.365629873506", \
                        "0.0464564293205, 0.0498380322582, 0.0545716047756, 0.0610430312423, 0.0697385525143, 0.0812607098684, 0.0963247161311, 0.115753051573, 0.140616460209, 0.172386542545, 0.213116104889, 0.272526374919, 0.382007408601", \
                        "0.0640275319928, 0.0680882284368, 0.0737930916237, 0.0816093050372, 0.0920996923369, 0.106006872132, 0.124276494155, 0.14801860535, 0.178489279117, 0.217298084863, 0.266709659618, 0.329924214295, 0.424424823148", \
                        "0.0894404646117, 0.0942263403924, 0.101040015719, 0.110447563993, 0.123124158012, 0.139891327095, 0.161897777217, 0.190641013421, 0.227845086657, 0.275428907629, 0.33584666936, 0.412611307009, 0.510731380386", \
                        "0.126788716572, 0.132210496024, 0.140152425008, 0.151353536332, 0.166612771119, 0.186883098517, 0.213410321086, 0.248011413696, 0.293024286494, 0.351116722112, 0.425216540916, 0.519103442525, 0.638213672318");
                }
            }
        }
    }
}
