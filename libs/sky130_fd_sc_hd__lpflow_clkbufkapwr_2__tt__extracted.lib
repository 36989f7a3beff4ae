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
            capacitance : 0.00232349707748;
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
                    values ("0.0639271380268, 0.0658222072211, 0.0688398514902, 0.0735781129374, 0.0809810719289, 0.0926445935426, 0.111407494538, 0.142344975664, 0.194195470139, 0.281708109847, 0.429802839182, 0.680742174919, 1.10639971599", \
                        "0.0656808728665, 0.0675763241083, 0.0705925680842, 0.0753293245051, 0.0827312699999, 0.0943947140035, 0.113161940703, 0.144107131898, 0.195965988001, 0.283490708039, 0.431621055773, 0.682572387914, 1.10785270147", \
                        "0.0683980510093, 0.0702933889164, 0.0733081877651, 0.0780416027134, 0.0854376575767, 0.0970940639492, 0.115862257028, 0.146816930576, 0.198686308272, 0.286223363539, 0.434373053565, 0.685374034788, 1.11078883815", \
                        "0.072623380172, 0.0745176941592, 0.0775301377718, 0.0822531533721, 0.0896324960964, 0.101271027362, 0.120031927809, 0.150996117972, 0.202885679748, 0.290440912798, 0.438612474533, 0.689652761154, 1.11515868871", \
                        "0.0792017468415, 0.0810894333357, 0.0840897720953, 0.0887945669744, 0.0961436247858, 0.107751007671, 0.126495407635, 0.157473415925, 0.209397094261, 0.296990818822, 0.445202181859, 0.696315973636, 1.12198024257", \
                        "0.0893385665964, 0.0912128616095, 0.0941944062312, 0.0988739559123, 0.106191254745, 0.117770564068, 0.136501358697, 0.167496339273, 0.219466314632, 0.30711326563, 0.455359674502, 0.70646736455, 1.13201870574", \
                        "0.103482481435, 0.105416207763, 0.108459763061, 0.113192670411, 0.120543954432, 0.132124423556, 0.15084147465, 0.18183303229, 0.23383357515, 0.321532517337, 0.469833913518, 0.720988470456, 1.1466339279", \
                        "0.120155944126, 0.12221117372, 0.125429620518, 0.130387649016, 0.137990378737, 0.149802683469, 0.168695549665, 0.199683640796, 0.251669206872, 0.339392047921, 0.48773692688, 0.73894617799, 1.1646602978", \
                        "0.13912946694, 0.141402445144, 0.144909218301, 0.150202610103, 0.158147139238, 0.170232976923, 0.189268775821, 0.220444854725, 0.272569867053, 0.36026172169, 0.508615065123, 0.759844836157, 1.1855713868", \
                        "0.1596798297, 0.16228453563, 0.166253611599, 0.172122657692, 0.180666744382, 0.19326861512, 0.21259773235, 0.243794405085, 0.295921096211, 0.383889420071, 0.532196657541, 0.783416642045, 1.20915854958", \
                        "0.180434562332, 0.183462951578, 0.188062486871, 0.194796619634, 0.204359552452, 0.217892955483, 0.237858247836, 0.269246046623, 0.321248679945, 0.409084356032, 0.557757511626, 0.808921491594, 1.2346203717", \
                        "0.199025589871, 0.202571110127, 0.207950211755, 0.215797580141, 0.226830895464, 0.241983061866, 0.263194913573, 0.295157966072, 0.347124512455, 0.43473986277, 0.583211874322, 0.834787282392, 1.26040910218", \
                        "0.211552578169, 0.215698513906, 0.222001686895, 0.231208619292, 0.244101200484, 0.261602844852, 0.285147269772, 0.318477915314, 0.370720802485, 0.458082543735, 0.606309645049, 0.857643604433, 1.283697289");
                }
                cell_fall ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000847699828949, 0.00143719, 0.00243661432681, 0.00413104, 0.00700377006818, 0.0118742, 0.0201314960393, 0.0341309, 0.057865582144, 0.0981054, 0.166327802717, 0.281992");
                    values ("0.0771480700103, 0.0789720903255, 0.0818282320598, 0.086195563397, 0.0927444991062, 0.102479458756, 0.117107174929, 0.139802341335, 0.176487887877, 0.237647322032, 0.340913218379, 0.515864317765, 0.812017990541", \
                        "0.0792468221098, 0.0810695194186, 0.083923962331, 0.0882911347696, 0.0948424093114, 0.104579339714, 0.119212677538, 0.141913550141, 0.178604950983, 0.239778535658, 0.343072822571, 0.517949373309, 0.814526974929", \
                        "0.0825420651089, 0.0843626847617, 0.0872138529934, 0.0915772790615, 0.0981257604265, 0.107863444047, 0.12249989162, 0.14520640658, 0.181904106061, 0.243088545863, 0.346414377985, 0.521388788147, 0.817677560113", \
                        "0.0877079097758, 0.0895241266589, 0.0923699809521, 0.096727521296, 0.103267886971, 0.11300094072, 0.127638846168, 0.150352329321, 0.187058745389, 0.248253914847, 0.351599480125, 0.526612403004, 0.8231077416", \
                        "0.0957804019977, 0.0975928415412, 0.100432471623, 0.104777785709, 0.11130151916, 0.121021558266, 0.135658403115, 0.158382213384, 0.195103930739, 0.256315409599, 0.359679924778, 0.534733498591, 0.831378359181", \
                        "0.108319020809, 0.110124785783, 0.112951389047, 0.117277489901, 0.123778001359, 0.133480844735, 0.148118115503, 0.170861083544, 0.207610288408, 0.268848957797, 0.372241511894, 0.547342037709, 0.844130835954", \
                        "0.127593884256, 0.129388404268, 0.132199879095, 0.136506560174, 0.142987866967, 0.152681794767, 0.167330229334, 0.190105039945, 0.226897971668, 0.288180285546, 0.391612105787, 0.566751875712, 0.863554892184", \
                        "0.155545669928, 0.157425190734, 0.160334655753, 0.16473851012, 0.171307603953, 0.181077587077, 0.195794793146, 0.218630919248, 0.255473618138, 0.316795784004, 0.420259439345, 0.595414994152, 0.892191681971", \
                        "0.191593435529, 0.193697401769, 0.19689383464, 0.201703432944, 0.208752756882, 0.219052299692, 0.234313316525, 0.257549613987, 0.294512172699, 0.355843884585, 0.459313221293, 0.634489464159, 0.931329194846", \
                        "0.237238917813, 0.239632641996, 0.24329859041, 0.24871025971, 0.256489188269, 0.267542626822, 0.283498454569, 0.307386802718, 0.344977725459, 0.40662258178, 0.510027556923, 0.685161058827, 0.981980910951", \
                        "0.2947191593, 0.29748506871, 0.301715897629, 0.30794866421, 0.31682071821, 0.329130892742, 0.346265586609, 0.37109225987, 0.409198065999, 0.471133161301, 0.575069099252, 0.750086495479, 1.04682071281", \
                        "0.367114262492, 0.370329749956, 0.375231455695, 0.382452656348, 0.392705698032, 0.406794121319, 0.425868733333, 0.452306330015, 0.491434101883, 0.553628908443, 0.657414131964, 0.833112424926, 1.12971210093", \
                        "0.458972630118, 0.462671691394, 0.468348605569, 0.476719462766, 0.488597342211, 0.504865896044, 0.526653359759, 0.555797227076, 0.596803127669, 0.659759584445, 0.763400230452, 0.938716729591, 1.2360527837");
                }
                rise_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000847699828949, 0.00143719, 0.00243661432681, 0.00413104, 0.00700377006818, 0.0118742, 0.0201314960393, 0.0341309, 0.057865582144, 0.0981054, 0.166327802717, 0.281992");
                    values ("0.0177297630814, 0.0194479739591, 0.0223327675824, 0.027190435243, 0.0354650904009, 0.0497413511802, 0.0745163068723, 0.117292115457, 0.190483634281, 0.314914604735, 0.525939992007, 0.883716886351, 1.49026987122", \
                        "0.0177321541241, 0.019448802446, 0.0223330462315, 0.0271920396229, 0.0354660076542, 0.0497420095976, 0.0745161330167, 0.11729242672, 0.190487089714, 0.314917852937, 0.52594124894, 0.883714940821, 1.49029532015", \
                        "0.0177323381292, 0.0194525731275, 0.0223338420097, 0.0271933870564, 0.0354681994307, 0.0497444558732, 0.0745177027064, 0.11729311206, 0.190486223228, 0.314915124278, 0.525942623418, 0.883718092529, 1.49027865249", \
                        "0.0177344968533, 0.0194554503726, 0.022340437984, 0.0271987693565, 0.0354769484945, 0.049752961604, 0.0745210522726, 0.117292951834, 0.190486769498, 0.314918174195, 0.52594322816, 0.883716886991, 1.49028086385", \
                        "0.0177431003416, 0.0194681297351, 0.0223590524158, 0.027222134713, 0.0355004169492, 0.049771445192, 0.0745317166388, 0.117297165633, 0.190485560594, 0.314919275944, 0.525947972934, 0.883716193559, 1.49027160794", \
                        "0.0178493075474, 0.0195731867266, 0.0224603080856, 0.0273161753304, 0.0355773034593, 0.0498236208104, 0.0745578711248, 0.117305750265, 0.190487870534, 0.31492057877, 0.525949573874, 0.883723223115, 1.49029759616", \
                        "0.0189783841363, 0.02061933613, 0.0233861259923, 0.0280761115922, 0.0361188571433, 0.0501418062677, 0.0747057264485, 0.117353036396, 0.190497279813, 0.314921282068, 0.525946620949, 0.883725217949, 1.49027416725", \
                        "0.0210580952478, 0.0226441540766, 0.0253224706681, 0.0298788938173, 0.0377513009827, 0.0514481761098, 0.0755420801248, 0.117745871124, 0.190569068111, 0.314921122257, 0.525948652827, 0.883727795014, 1.49029321642", \
                        "0.024157135696, 0.0256836511652, 0.0282541834648, 0.0325594592797, 0.0400175871019, 0.0532113773911, 0.0768525621348, 0.118645235621, 0.19112441566, 0.315133595035, 0.525949069846, 0.883728652271, 1.49029585323", \
                        "0.028515859447, 0.0300579273942, 0.0325543472962, 0.0366563421539, 0.0436793400761, 0.0561033438738, 0.0787593518797, 0.119747754123, 0.191883440155, 0.315680559677, 0.526306557179, 0.883725175885, 1.49030169454", \
                        "0.0341926108685, 0.0358627741033, 0.0384880059322, 0.0425928639181, 0.0492467399418, 0.0607960401374, 0.082098257585, 0.121619198552, 0.192700050983, 0.316320087913, 0.526847037082, 0.884184175929, 1.49028352516", \
                        "0.0413423671557, 0.0432335653593, 0.046157864407, 0.0505735143032, 0.0572841482894, 0.0681649144095, 0.0877860016056, 0.125136436921, 0.194312060207, 0.316891037616, 0.527464940319, 0.884758558097, 1.49079740945", \
                        "0.050211012776, 0.0524209314915, 0.0557889593766, 0.0607700179153, 0.0680350700039, 0.0789200081857, 0.0970984395289, 0.131460274033, 0.197574534454, 0.318124969159, 0.527920327597, 0.885405439325, 1.49142210976");
                }
                fall_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000847699828949, 0.00143719, 0.00243661432681, 0.00413104, 0.00700377006818, 0.0118742, 0.0201314960393, 0.0341309, 0.057865582144, 0.0981054, 0.166327802717, 0.281992");
                    values ("0.016552535471, 0.017837674425, 0.019928490425, 0.0233227154029, 0.0288543721242, 0.0379788901362, 0.0533221846767, 0.0796754137387, 0.125478986455, 0.204752770783, 0.340487865011, 0.571207285484, 0.962462473545", \
                        "0.0165525974777, 0.017837717049, 0.0199293281641, 0.0233235679821, 0.0288541464467, 0.0379782337248, 0.0533210187069, 0.0796753095308, 0.125479281748, 0.204752815469, 0.340488662403, 0.571197040372, 0.962464083983", \
                        "0.0165542261025, 0.0178391930251, 0.0199316343624, 0.0233265806256, 0.0288585004396, 0.0379816163278, 0.0533209411438, 0.079675641368, 0.125475967134, 0.204747703551, 0.340489780143, 0.571204780535, 0.962455083266", \
                        "0.0165563535345, 0.0178414471706, 0.0199358144145, 0.0233339697443, 0.0288688650853, 0.037991002232, 0.0533276677072, 0.0796798476837, 0.125478691446, 0.204752360282, 0.340491821728, 0.571208340842, 0.962467452774", \
                        "0.0165617982822, 0.0178508770402, 0.0199489876884, 0.023352047864, 0.0288898760708, 0.0380125733417, 0.0533458185433, 0.0796852105639, 0.125481256321, 0.204751115853, 0.340487179983, 0.571208016091, 0.962458632538", \
                        "0.0165881258465, 0.0178802824537, 0.0199856804442, 0.023396117867, 0.0289401739499, 0.0380623929445, 0.0533799895878, 0.0797056919869, 0.125488475631, 0.204753143961, 0.34049221111, 0.571205607561, 0.96247124", \
                        "0.0167143296126, 0.018011552648, 0.0201151927505, 0.0235276003654, 0.0290669986741, 0.0381695569702, 0.0534565553886, 0.079743576503, 0.125504869439, 0.204760194972, 0.340493928489, 0.571212984211, 0.96246049053", \
                        "0.0182732936443, 0.0194849268167, 0.0214684256363, 0.0247059976774, 0.0300133782505, 0.0388628733138, 0.0539116566497, 0.0799994662365, 0.125610758737, 0.20478323359, 0.340495965674, 0.571211798051, 0.962450343825", \
                        "0.0214243642771, 0.0226749422279, 0.0246784794472, 0.0278575879991, 0.0330274392677, 0.0416463946691, 0.0562195752758, 0.0815656417572, 0.126375446134, 0.204993308264, 0.340528169237, 0.571204088822, 0.962449998355", \
                        "0.0257721029623, 0.0271210916436, 0.02920325484, 0.0324063276956, 0.0374437991993, 0.045672919374, 0.0597148909541, 0.0845077644642, 0.12858907256, 0.206237754797, 0.340918367699, 0.571216184626, 0.962471726505", \
                        "0.0314276075444, 0.0329366310849, 0.0352546269272, 0.0387112202854, 0.0438536168511, 0.0518081996426, 0.065141254235, 0.0886436323385, 0.131442669803, 0.208311390696, 0.342179265876, 0.571885973418, 0.962479179598", \
                        "0.0385317515125, 0.0402624090481, 0.0429053724536, 0.046799023976, 0.0524146033922, 0.0605848446867, 0.0733232797149, 0.0954661901872, 0.136017549061, 0.210745788408, 0.343888658543, 0.573053222071, 0.963340515043", \
                        "0.0472706445111, 0.0492605088933, 0.0522996744694, 0.0567650131918, 0.0631119251742, 0.0720338863607, 0.08496523415, 0.105824073466, 0.143821830535, 0.215162964785, 0.345675139554, 0.574399270885, 0.964532314462");
                }
            }
        }
    }
}
