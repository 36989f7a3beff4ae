/* usable-droop NLDM tables: corner tt, netlist extracted, supply 1.8 V;
   units, thresholds, slew derate, process and temperature read from the kit Liberty sky130_fd_sc_hd__tt_025C_1v80.
   Supply on KAPWR (the outputs' related_power_pin, the rail the runs swept); held: VGND at 0 V, VPWR at 1.8 V; wells on their rails.
   max_transition of an input is the largest input slew characterised; of an output, the largest
   transition its own tables reach; max_capacitance (every output) is the largest load
   characterised: the tables' own ends, not limits of the cell. */
library ("usable_droop_sky130_fd_sc_hd__lpflow_clkinvkapwr_1__tt__extracted") {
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
            capacitance : 0.00320173879573;
            max_transition : 1.5;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
            power_down_function : "(!KAPWR+VGND)";
            max_transition : 1.40012412891;
            max_capacitance : 0.191355;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000820746611324, 0.00134725, 0.00221150322914, 0.00363017, 0.00595889851846, 0.00978149, 0.0160562419868, 0.0263562, 0.0432635599527, 0.0710169, 0.116573748758, 0.191355");
                    values ("0.0169281808652, 0.0183683599678, 0.0206688257294, 0.0243377801665, 0.0302136132832, 0.0396928823732, 0.0551031660409, 0.0802730438037, 0.121487357853, 0.189043167411, 0.299856121233, 0.481871495087, 0.780982639778", \
                        "0.0190794342356, 0.0205103859967, 0.022810034123, 0.0264935352557, 0.0323999257388, 0.0419182091257, 0.0573661941046, 0.0825695460294, 0.123816076239, 0.191416728587, 0.302272568032, 0.484029699963, 0.782936875504", \
                        "0.0224995655867, 0.0239038325226, 0.0261809065526, 0.0298563075791, 0.0357756364774, 0.0453270521908, 0.0608153633199, 0.0860581966326, 0.127341736698, 0.19498472906, 0.305907081421, 0.487838474189, 0.78634567388", \
                        "0.0275754141508, 0.0292183515281, 0.0314612311741, 0.03509534207, 0.040996924901, 0.0505609767711, 0.0660814963562, 0.0913654085748, 0.132689822711, 0.200371644866, 0.311350244477, 0.493381823744, 0.79189966211", \
                        "0.033570154928, 0.0356378806819, 0.0386952085396, 0.0430798161552, 0.0490690735863, 0.0586059810034, 0.0741365510726, 0.0994524301282, 0.140817705144, 0.208541940875, 0.319566841207, 0.501677382035, 0.800411053723", \
                        "0.0409948173373, 0.0436300032512, 0.0475129768985, 0.0530514472879, 0.060712627409, 0.0709710869469, 0.0864661604676, 0.111789128374, 0.153184384907, 0.220949625925, 0.332018125921, 0.514193597163, 0.813064163929", \
                        "0.0500253911247, 0.0534110930798, 0.0583914065082, 0.0654682354278, 0.0751990369682, 0.0882294946407, 0.105337852952, 0.130619621937, 0.172019229735, 0.239810364629, 0.350921088521, 0.533146008162, 0.832108499059", \
                        "0.0608410394464, 0.0651960508595, 0.0716042379805, 0.0807015338688, 0.0931755590959, 0.109773326547, 0.131416836114, 0.159376039358, 0.200721945551, 0.268508963939, 0.379639483516, 0.561901596529, 0.86093850361", \
                        "0.0736635833293, 0.0792298154379, 0.0874392791424, 0.099130089079, 0.115168809125, 0.136459121219, 0.164048455216, 0.199335910625, 0.244477753486, 0.312195247903, 0.42330542803, 0.60558107554, 0.904656582552", \
                        "0.0888237510218, 0.0958523907223, 0.106269358045, 0.121180654104, 0.141737990448, 0.169085689267, 0.204468971837, 0.249438754288, 0.306218254454, 0.378722563579, 0.48973884046, 0.67197195479, 0.971052330694", \
                        "0.106828364548, 0.115577169248, 0.128612557506, 0.147400518613, 0.173510580264, 0.208491086798, 0.253909730064, 0.311554874593, 0.383854510428, 0.474415934429, 0.590834313767, 0.772927510696, 1.07192583937", \
                        "0.128364040314, 0.139125338841, 0.155232043732, 0.178586778731, 0.211337361203, 0.255639397093, 0.313654805008, 0.387612657197, 0.480242456629, 0.595427142794, 0.739069799944, 0.926496218862, 1.22530602379", \
                        "0.154325034463, 0.167434542768, 0.187132625811, 0.215841415467, 0.256404465789, 0.311824575083, 0.385206157138, 0.479637470519, 0.598437475096, 0.745910402592, 0.928342923539, 1.15543143655, 1.45849493001");
                }
                cell_fall ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000820746611324, 0.00134725, 0.00221150322914, 0.00363017, 0.00595889851846, 0.00978149, 0.0160562419868, 0.0263562, 0.0432635599527, 0.0710169, 0.116573748758, 0.191355");
                    values ("0.0223970074295, 0.0244054758788, 0.0276101503049, 0.0326973511492, 0.0407787316328, 0.0537087707333, 0.0745971638577, 0.108601841426, 0.164204432735, 0.255295814273, 0.40477358301, 0.650187578118, 1.05304890435", \
                        "0.0238047391808, 0.0258195942398, 0.0290484574446, 0.0341898530804, 0.0423583827749, 0.0553939118197, 0.0763834807411, 0.110471683078, 0.166140294222, 0.257303859426, 0.406750228077, 0.651858904573, 1.05473651357", \
                        "0.0262822321072, 0.0282775633777, 0.0314970389981, 0.0366567373106, 0.0448867815845, 0.0580231805172, 0.079127981927, 0.113320900148, 0.169074163133, 0.260310318008, 0.40985530737, 0.655169511224, 1.05787731915", \
                        "0.0304747520341, 0.0324199777069, 0.0355861560907, 0.0407091766551, 0.0489466877406, 0.0621496584681, 0.0833646118232, 0.117676565054, 0.173534265739, 0.264856405394, 0.414483249488, 0.659870107019, 1.06230611961", \
                        "0.0360101122079, 0.0384351455181, 0.0420755920196, 0.0472921868637, 0.0554542627337, 0.0686495736986, 0.0899325814549, 0.12435816216, 0.180334152384, 0.271757688538, 0.421474251594, 0.666958357871, 1.06965185373", \
                        "0.0424506406782, 0.0454478272403, 0.0499465401817, 0.0564973743839, 0.0657413800611, 0.0788950984983, 0.100150241035, 0.134638807705, 0.190724622516, 0.282261712783, 0.432078116468, 0.677658091618, 1.08048883454", \
                        "0.0499290427659, 0.0536508285887, 0.0592306643635, 0.0673481711301, 0.0787992978867, 0.0945001763032, 0.116071646101, 0.150504863708, 0.206639723467, 0.298275586562, 0.448195605273, 0.693874981011, 1.09682205054", \
                        "0.0583687309657, 0.063005393362, 0.0699525053712, 0.0800479367945, 0.0942697727748, 0.113748797518, 0.139827311617, 0.175037675204, 0.231075889642, 0.322734837191, 0.472736152143, 0.71850861695, 1.12155778372", \
                        "0.0676001578396, 0.0733693706284, 0.0820179119554, 0.0945877499429, 0.112290781162, 0.136513901018, 0.168896846464, 0.211476853799, 0.268671562558, 0.360172346168, 0.510155528316, 0.755980091479, 1.15911068732", \
                        "0.0773593389299, 0.0844981281148, 0.0952153584492, 0.110822316692, 0.13283942149, 0.16298633101, 0.203270104794, 0.256158379943, 0.324838399644, 0.417581085466, 0.5673088311, 0.81305553279, 1.21619780859", \
                        "0.0872357075345, 0.0960047512031, 0.109191725726, 0.128449509782, 0.155702984955, 0.193139366357, 0.24325107751, 0.309042944425, 0.394345389069, 0.504201603309, 0.654771147112, 0.900122940042, 1.30309575395", \
                        "0.0965339380082, 0.107231609016, 0.123346929879, 0.146932756361, 0.180436538052, 0.226670163971, 0.288830137893, 0.370642993977, 0.476734049569, 0.613147607826, 0.787951836107, 1.03316502723, 1.43553906353", \
                        "0.104052990834, 0.117027217582, 0.136603204848, 0.165313299913, 0.206225415549, 0.262926470532, 0.33957855681, 0.440994410996, 0.572904434725, 0.742546796072, 0.959513283105, 1.23672281068, 1.63772136527");
                }
                rise_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000820746611324, 0.00134725, 0.00221150322914, 0.00363017, 0.00595889851846, 0.00978149, 0.0160562419868, 0.0263562, 0.0432635599527, 0.0710169, 0.116573748758, 0.191355");
                    values ("0.011753280166, 0.0135974339843, 0.0166232132099, 0.021588071371, 0.0297365093891, 0.0431056265413, 0.0650476216972, 0.101057963796, 0.160162861738, 0.25718165355, 0.416435778076, 0.677841702024, 1.10694536012", \
                        "0.0117536692917, 0.0135967876615, 0.0166231835427, 0.0215885508754, 0.0297371112998, 0.0431064466266, 0.0650459631299, 0.101058422157, 0.16016328143, 0.257182296852, 0.416427587215, 0.677847469235, 1.10695269243", \
                        "0.0122566393974, 0.0138599256366, 0.0166391250209, 0.0215884431838, 0.0297369898915, 0.0431058521068, 0.0650470989874, 0.101056586301, 0.160163118685, 0.257183541747, 0.416426510347, 0.677850388516, 1.10694541506", \
                        "0.0144912569782, 0.0158115998651, 0.0181721546467, 0.0223928051028, 0.0298682985174, 0.0431069460141, 0.0650462851019, 0.101058506273, 0.160163744383, 0.257185095058, 0.416440613664, 0.677842296603, 1.10695950612", \
                        "0.0189062532433, 0.0200872424784, 0.0218880467657, 0.0253696224358, 0.0318957939603, 0.0437982315336, 0.0650474887825, 0.101055517822, 0.160161545111, 0.257177284922, 0.416437942876, 0.677853551962, 1.10694911537", \
                        "0.0238370960242, 0.0255209553616, 0.0280758636809, 0.0317397215424, 0.0369896783986, 0.0472868756821, 0.066496155868, 0.101060153587, 0.160162800207, 0.257180928319, 0.416432441594, 0.677852875483, 1.10696225499", \
                        "0.0308189913906, 0.0328282621466, 0.035837973699, 0.0402555127542, 0.0466350995868, 0.0554521997075, 0.0720438274787, 0.103418268108, 0.160164272584, 0.257183838974, 0.416440512953, 0.677852231108, 1.10696219464", \
                        "0.0402739779404, 0.0427831863924, 0.0464917076573, 0.0518345724537, 0.0593741064975, 0.0699306894124, 0.0846388159441, 0.111838201724, 0.163537949798, 0.257188452421, 0.416430434384, 0.677832784826, 1.10696000593", \
                        "0.0526774243891, 0.0559190385934, 0.0606620542486, 0.0673907861598, 0.0766884476842, 0.0893387147427, 0.106607420513, 0.130796785616, 0.175880952194, 0.261552752052, 0.416441047199, 0.677856766562, 1.10696849407", \
                        "0.0686615019355, 0.0728920696122, 0.0790868706954, 0.0878132567743, 0.0996811368633, 0.115459583343, 0.136318860747, 0.164284409558, 0.203992442788, 0.279189820383, 0.421655065502, 0.677839774295, 1.10696475083", \
                        "0.0892721214769, 0.0947300638189, 0.102778548535, 0.114167508934, 0.129634022267, 0.149935534442, 0.176105925402, 0.209992875301, 0.254929036789, 0.320333544712, 0.446302722127, 0.683485490694, 1.1069279867", \
                        "0.116254180583, 0.123132087532, 0.133382106793, 0.148054739913, 0.168193979099, 0.194685213231, 0.22845262687, 0.271039058621, 0.325492603805, 0.397434753572, 0.505885788573, 0.717191881755, 1.11233355397", \
                        "0.152374255513, 0.160852922206, 0.173591020888, 0.192076476937, 0.217841060035, 0.252235398282, 0.296323334842, 0.35131268779, 0.41969507795, 0.506648747112, 0.621543133264, 0.802695084416, 1.15732239443");
                }
                fall_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000820746611324, 0.00134725, 0.00221150322914, 0.00363017, 0.00595889851846, 0.00978149, 0.0160562419868, 0.0263562, 0.0432635599527, 0.0710169, 0.116573748758, 0.191355");
                    values ("0.0136975691472, 0.0159711992253, 0.0197040761915, 0.0258338678414, 0.0358975861288, 0.0524193680068, 0.0795410306459, 0.124058887615, 0.197139442282, 0.317102414363, 0.514022019215, 0.837264241449, 1.36784729619", \
                        "0.0136977418707, 0.0159708911012, 0.0197041065338, 0.0258338292107, 0.0358974114812, 0.0524197593968, 0.0795401419997, 0.124062050108, 0.197139209394, 0.317101959075, 0.514026428308, 0.837261556938, 1.36783804522", \
                        "0.0136979763672, 0.015971338181, 0.0197044404881, 0.025833987252, 0.0358985794216, 0.0524196767043, 0.0795405288641, 0.124060585662, 0.197138694416, 0.317106322702, 0.514023312621, 0.83725191085, 1.36786477092", \
                        "0.0149623487987, 0.0168744065026, 0.0201725148173, 0.0258913885803, 0.0358975729399, 0.0524200008093, 0.0795419520922, 0.124061250945, 0.197143535069, 0.317103993965, 0.514026285883, 0.837250858795, 1.36785142788", \
                        "0.018683633776, 0.0202132665768, 0.0229536161101, 0.0278879730147, 0.0367392911087, 0.0524260591849, 0.0795418076442, 0.124060862017, 0.197143268468, 0.317101237851, 0.51401928026, 0.837264499485, 1.36785455719", \
                        "0.0238577725446, 0.0258880574319, 0.0289431701324, 0.0332858731302, 0.0407765520405, 0.0546899958677, 0.0798646840648, 0.124060916653, 0.197144669926, 0.317102405678, 0.514015688016, 0.837261840822, 1.36785440835", \
                        "0.030711731553, 0.0331882866256, 0.0368908648927, 0.0422853410394, 0.0499780514205, 0.0616828421997, 0.0839468131013, 0.124829016946, 0.1971419853, 0.317108450842, 0.514025840746, 0.837256551971, 1.36785598599", \
                        "0.0397164381945, 0.0427915432291, 0.0473580390657, 0.0539538480986, 0.0632476357122, 0.0761389795355, 0.0951785097792, 0.131363653432, 0.198357488969, 0.317103803417, 0.514025220308, 0.837266958147, 1.36786601824", \
                        "0.0513936528872, 0.0552603208072, 0.0609745905051, 0.0691717258557, 0.0806084706233, 0.0962533661799, 0.117477911427, 0.148632189006, 0.208157248774, 0.318651590655, 0.514020157829, 0.837253447441, 1.36785506505", \
                        "0.0665052177248, 0.0713614167759, 0.0785488797779, 0.0888342831746, 0.103102365986, 0.122417756084, 0.148237023046, 0.182709319409, 0.233955816517, 0.332654604864, 0.515608618246, 0.837275538651, 1.36786151068", \
                        "0.0862355823238, 0.0922791542952, 0.101257463295, 0.114154576379, 0.132058125643, 0.156191121239, 0.18812506952, 0.230095297888, 0.28558529542, 0.370418910666, 0.534830031204, 0.838491039336, 1.3678803381", \
                        "0.112415407951, 0.119841349217, 0.130921174818, 0.146949880266, 0.169333555506, 0.199604390606, 0.239519212491, 0.291432915114, 0.358981845121, 0.447793513482, 0.5892753186, 0.863812267059, 1.36836543347", \
                        "0.147789319405, 0.156799856629, 0.170326877789, 0.190000733476, 0.217706494085, 0.25549253448, 0.305524295504, 0.370418051366, 0.453925564331, 0.561847917494, 0.703529177948, 0.941224965778, 1.40012412891");
                }
            }
        }
    }
}
