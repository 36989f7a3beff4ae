/* usable-droop NLDM tables: corner ff, netlist plain, supply 1.76 V;
   units, thresholds, slew derate, process and temperature read from the kit Liberty sky130_fd_sc_hd__ff_n40C_1v76.
   Supply on VPWR (the outputs' related_power_pin, the rail the runs swept); held: VGND at 0 V; wells on their rails.
   max_transition of an input is the largest input slew characterised; of an output, the largest
   transition its own tables reach; max_capacitance (every output) is the largest load
   characterised: the tables' own ends, not limits of the cell. */
library ("usable_droop_sky130_fd_sc_hd__lpflow_isobufsrc_1__ff_n40C_1v76__plain") {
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
            capacitance : 0.00110327462636;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("SLEEP") {
            direction : input;
            capacitance : 0.00200938051235;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : output;
            function : "(A&!SLEEP)";
            power_down_function : "(!VPWR+VGND)";
            max_transition : 2.01366728488;
            max_capacitance : 0.0952248;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000774377169085, 0.00119932, 0.00185744336043, 0.00287671, 0.00445531009479, 0.00690017, 0.0106866605481, 0.016551, 0.0256333715047, 0.0396997, 0.0614849249212, 0.0952248");
                    values ("0.047360082145, 0.0521837197211, 0.0594650503441, 0.0704356862206, 0.0869786384382, 0.111984156265, 0.14998964677, 0.208133079138, 0.297580403744, 0.435688147817, 0.649278118853, 0.980087345579, 1.49235800961", \
                        "0.0491473071264, 0.0539388712118, 0.0611726021189, 0.0720864069446, 0.088580234948, 0.113576368884, 0.151618573995, 0.209828345481, 0.299347369402, 0.437516571723, 0.651198042944, 0.98191264003, 1.49395288982", \
                        "0.0517403425236, 0.0564765337359, 0.0636431355097, 0.074487788176, 0.090928271234, 0.115918270073, 0.15401402294, 0.212327566193, 0.301964290794, 0.440237000745, 0.654010064962, 0.984745861086, 1.49678574478", \
                        "0.0554561489599, 0.0601463949849, 0.0672612439168, 0.0780505637068, 0.0944437353491, 0.119414259984, 0.157541271199, 0.215939667078, 0.305691472859, 0.444064235487, 0.657889025681, 0.988572904956, 1.50042246461", \
                        "0.0601794621388, 0.0648215529316, 0.0718799237184, 0.0826070530356, 0.0989433685284, 0.123871233914, 0.161998320375, 0.220453563766, 0.310312711409, 0.448814043746, 0.662757617251, 0.993682306513, 1.50605666838", \
                        "0.0656869830386, 0.0703507333459, 0.0773578123856, 0.0880065533696, 0.104264433197, 0.12912690688, 0.167218278404, 0.225690241129, 0.315622902073, 0.454236306024, 0.66829532269, 0.999331027711, 1.51171885107", \
                        "0.0718818354513, 0.0764500853033, 0.0834224808845, 0.0940688018969, 0.110339964961, 0.135111873389, 0.173138554616, 0.231586216114, 0.321550762086, 0.460248488799, 0.674417442012, 1.00555706812, 1.518001229", \
                        "0.078626187153, 0.0831249653531, 0.0900117643278, 0.100559280587, 0.116718263472, 0.141504099748, 0.179522435643, 0.237905304949, 0.327859446452, 0.466604496966, 0.680862490616, 1.0121075801, 1.52463544469", \
                        "0.0853432442014, 0.0897845211588, 0.0965804296223, 0.107011642361, 0.123046349349, 0.147701805875, 0.185642766138, 0.244087888969, 0.333981658227, 0.472729960752, 0.687046170957, 1.01837744577, 1.5310038636", \
                        "0.0908710030847, 0.0953191945695, 0.102044096742, 0.112339788415, 0.128213794908, 0.152711503348, 0.190497965734, 0.248794006827, 0.338760800749, 0.477503030102, 0.69183429563, 1.02322814554, 1.53593252627", \
                        "0.0929050320656, 0.0975885122841, 0.104407427489, 0.114615814663, 0.130283629214, 0.154561198407, 0.192149034434, 0.250261285358, 0.34006736195, 0.478846990906, 0.693212356101, 1.02462759372, 1.53739232243", \
                        "0.0872451297663, 0.092544452525, 0.0999613828548, 0.110448723866, 0.125986102166, 0.149956315437, 0.187250387107, 0.245113613519, 0.334705442453, 0.473306875194, 0.687683593328, 1.01915938983, 1.53193912633", \
                        "0.0673739816959, 0.0735053440331, 0.0820072668831, 0.0936548698072, 0.109768706221, 0.133520010255, 0.170381745101, 0.227872969669, 0.317156833192, 0.455507264649, 0.669683745083, 1.00114728844, 1.51400347491");
                }
                cell_fall ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000774377169085, 0.00119932, 0.00185744336043, 0.00287671, 0.00445531009479, 0.00690017, 0.0106866605481, 0.016551, 0.0256333715047, 0.0396997, 0.0614849249212, 0.0952248");
                    values ("0.0620351520712, 0.0637936078577, 0.0662102891251, 0.0694788768808, 0.0738506543534, 0.0797056763774, 0.0876542102677, 0.0987120582711, 0.114567296114, 0.138010093812, 0.173514242316, 0.22804099673, 0.312026475323", \
                        "0.0640072340821, 0.0657591367022, 0.0681713854961, 0.0714349624449, 0.0758039189255, 0.081657122254, 0.0896068763619, 0.100667625851, 0.116527668475, 0.139978131914, 0.175554200772, 0.230227294453, 0.315042754314", \
                        "0.0673358585137, 0.0690813502268, 0.0714842636693, 0.0747402530651, 0.079102443125, 0.0849506879563, 0.0928974183588, 0.103957667498, 0.119821359414, 0.143278078315, 0.178869468785, 0.2336495563, 0.318378768046", \
                        "0.072718315913, 0.0744568847349, 0.0768532521061, 0.0801011430352, 0.0844551809872, 0.0902983275387, 0.0982422939799, 0.109302127611, 0.125167317902, 0.14863004857, 0.184235920588, 0.239045140888, 0.323768798226", \
                        "0.0811788416309, 0.0829131690428, 0.0853039480703, 0.0885449563637, 0.0928942216085, 0.0987357284727, 0.1066812573, 0.117744759045, 0.133614160692, 0.157083219405, 0.19269940941, 0.247526795231, 0.332327706573", \
                        "0.0942764952565, 0.0960050931356, 0.0983908969346, 0.101626581928, 0.105975088675, 0.111821063229, 0.119775758198, 0.130849829006, 0.1467305776, 0.170211179011, 0.20584139228, 0.26069868125, 0.345574646786", \
                        "0.114235795596, 0.115958037829, 0.118335402481, 0.121570354726, 0.125928092723, 0.131796631525, 0.139781927952, 0.150885435783, 0.166787099255, 0.190285141615, 0.225926697977, 0.280789432361, 0.365635841528", \
                        "0.141991042304, 0.143867706731, 0.146428673836, 0.149859094417, 0.154427839499, 0.160503667557, 0.168651611115, 0.179875580867, 0.195851647674, 0.219385120316, 0.255039284469, 0.3099090792, 0.394777252527", \
                        "0.1776204777, 0.179741987854, 0.182622454158, 0.186436348252, 0.191426578174, 0.197942106674, 0.206577684428, 0.218300972884, 0.234732158174, 0.258528106621, 0.294207941584, 0.349039189336, 0.433885062553", \
                        "0.223142899924, 0.225580056873, 0.228883385568, 0.23323725713, 0.238869190426, 0.246084623595, 0.255390901159, 0.267725885011, 0.284670882448, 0.308906022494, 0.344991499033, 0.4000011439, 0.484744375069", \
                        "0.281282957689, 0.284101526481, 0.287919595888, 0.292949894566, 0.299420739751, 0.30763043999, 0.318001172924, 0.331310891879, 0.349061783209, 0.373870582094, 0.410182692027, 0.465314487003, 0.550451290806", \
                        "0.356006968624, 0.359268540587, 0.363688383352, 0.369512238451, 0.376996943928, 0.386447044929, 0.398263295121, 0.413086051148, 0.432142086035, 0.457905258757, 0.494725658501, 0.549897349345, 0.634812291421", \
                        "0.45352470897, 0.457286182933, 0.462383401265, 0.469104528752, 0.477756858542, 0.488656791944, 0.502213943656, 0.519031451889, 0.540114958374, 0.567466738101, 0.605257718312, 0.660705888632, 0.745430071113");
                }
                rise_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000774377169085, 0.00119932, 0.00185744336043, 0.00287671, 0.00445531009479, 0.00690017, 0.0106866605481, 0.016551, 0.0256333715047, 0.0396997, 0.0614849249212, 0.0952248");
                    values ("0.031279911865, 0.0371158737224, 0.0461208821726, 0.0600118768569, 0.0814536839273, 0.114580250408, 0.165801904686, 0.245055433418, 0.3677349882, 0.557681771273, 0.851836068571, 1.30734874932, 2.01287782472", \
                        "0.0312786149495, 0.0371140330089, 0.0461196953353, 0.0600115248376, 0.0814528483175, 0.114580405594, 0.165802048193, 0.245055777303, 0.367736206933, 0.557688885881, 0.851808437713, 1.30738003042, 2.01285684528", \
                        "0.0312714991742, 0.0371089585679, 0.0461160235426, 0.0600098487669, 0.0814522357533, 0.114580285399, 0.165801929295, 0.245055058757, 0.367736632131, 0.557688359503, 0.851839364109, 1.30735994216, 2.01285760738", \
                        "0.031252477763, 0.0370942906272, 0.0461073019415, 0.060005777217, 0.081451139631, 0.114580087301, 0.165801454037, 0.245055726408, 0.367736283634, 0.55768821002, 0.851837290523, 1.30737955731, 2.01288839506", \
                        "0.0312469069025, 0.037076317113, 0.0460888943726, 0.059995221835, 0.0814496849513, 0.114579806006, 0.165801656227, 0.245055676634, 0.367737204555, 0.557688034072, 0.851841620779, 1.30738272157, 2.01289213578", \
                        "0.0314844481063, 0.0372791433163, 0.0462485459291, 0.0601037455214, 0.0814718479455, 0.114575799464, 0.165801712084, 0.245056200006, 0.367736912615, 0.557689129482, 0.851841018922, 1.30738599184, 2.01289165017", \
                        "0.0315438263169, 0.0373563093097, 0.0464555956284, 0.060297921255, 0.081683539227, 0.114732140099, 0.165853916487, 0.245055666703, 0.367737396358, 0.557689830994, 0.851841231256, 1.30738556431, 2.01289092742", \
                        "0.0318394388494, 0.0375522892944, 0.0464744148838, 0.0603417123436, 0.0818804022653, 0.114939448055, 0.166053835682, 0.245188774728, 0.367735435522, 0.557689744923, 0.851840885303, 1.30738327492, 2.01289126412", \
                        "0.0326203663241, 0.038117151644, 0.0468266850336, 0.0605258362707, 0.0818927436615, 0.114987543535, 0.166260935226, 0.24539688456, 0.367938481319, 0.557735962184, 0.851841147257, 1.30738291856, 2.01289239094", \
                        "0.0344670653281, 0.0395444143224, 0.0477844402924, 0.0610716884221, 0.0821667909589, 0.115166369552, 0.166331173411, 0.245588369971, 0.368158185061, 0.557948944561, 0.85193269887, 1.30738689135, 2.01289357252", \
                        "0.0380433687579, 0.0426407122992, 0.0501473488993, 0.0625658151739, 0.0829190067333, 0.115507766248, 0.166555467162, 0.245711633343, 0.36832972751, 0.558180112878, 0.8521499162, 1.30751043822, 2.01288907005", \
                        "0.0436575988025, 0.0480792960077, 0.0549035019027, 0.0661489743473, 0.0850846106724, 0.11647864125, 0.166961448832, 0.245991445922, 0.36852374996, 0.558353842242, 0.852391183377, 1.30773265711, 2.01304423513", \
                        "0.0511485788981, 0.0559339032726, 0.0628350719042, 0.0731492940715, 0.0902402933037, 0.119462051295, 0.168185174938, 0.246516440753, 0.368896423808, 0.558617356323, 0.852600443895, 1.30798768404, 2.01327045821");
                }
                fall_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000774377169085, 0.00119932, 0.00185744336043, 0.00287671, 0.00445531009479, 0.00690017, 0.0106866605481, 0.016551, 0.0256333715047, 0.0396997, 0.0614849249212, 0.0952248");
                    values ("0.012817685488, 0.0138243637216, 0.0153251595975, 0.0175749270738, 0.0209573722953, 0.026036457383, 0.0336897735297, 0.0453783475175, 0.0635963153936, 0.092398632176, 0.13798594267, 0.209617429018, 0.321302810087", \
                        "0.012817917541, 0.0138253371321, 0.0153251300103, 0.0175763930421, 0.0209589481946, 0.0260362146565, 0.033689790334, 0.0453805630421, 0.0635943975192, 0.0923995728912, 0.137986520641, 0.209619408127, 0.321304640808", \
                        "0.0128189089037, 0.013827250731, 0.0153274774685, 0.0175792575242, 0.0209612087232, 0.0260394826554, 0.0336895061532, 0.0453820144018, 0.0635989188325, 0.092398043923, 0.137985961122, 0.209615584722, 0.321282011734", \
                        "0.0128230390137, 0.0138323793107, 0.0153358292017, 0.0175881977818, 0.0209684974772, 0.0260463638987, 0.0336929919741, 0.0453828783493, 0.063597923225, 0.0923987753223, 0.137985917314, 0.209621057878, 0.321304757216", \
                        "0.0128329947854, 0.0138453361371, 0.0153527772511, 0.0176083748867, 0.0209904605359, 0.0260615470778, 0.0337059328819, 0.045386472747, 0.0636021064515, 0.0923979687323, 0.137986735077, 0.209608103752, 0.321302029783", \
                        "0.0128579703865, 0.0138792076506, 0.0153924762798, 0.0176525422055, 0.0210324268392, 0.0260966474468, 0.0337284345157, 0.0454032048344, 0.0636085467064, 0.0924009692983, 0.137988752882, 0.20960784778, 0.321304170561", \
                        "0.0130803832168, 0.0140932743975, 0.0155976596491, 0.0178393295856, 0.0211926005541, 0.0262215314259, 0.0338189826885, 0.0454605618216, 0.0636432710113, 0.0924161301895, 0.137995069541, 0.209618155959, 0.321304534605", \
                        "0.0151819024287, 0.0161428102129, 0.0175521328152, 0.0196492960013, 0.0227784726273, 0.0275314849364, 0.0348303693525, 0.0461586173244, 0.0640692157931, 0.0926411882354, 0.138078645566, 0.20965581217, 0.321309304867", \
                        "0.0182816280873, 0.0192951534424, 0.0207350905365, 0.0227994026268, 0.0258379472136, 0.030444457841, 0.0375492419092, 0.0486381335604, 0.0660612934381, 0.0939731725688, 0.138773932399, 0.209862202603, 0.32134291782", \
                        "0.0223884425314, 0.0235118374829, 0.0250768052916, 0.0272436261856, 0.0302839665354, 0.0347141505682, 0.0414619030201, 0.0520568906575, 0.0689968752162, 0.0964519508649, 0.14057429638, 0.210955216775, 0.321831935867", \
                        "0.0276557428512, 0.0289243417035, 0.0306787795935, 0.0330665798875, 0.0363059804787, 0.0407912333955, 0.0472933342639, 0.0573155679633, 0.0733817832882, 0.0997060620606, 0.142933042834, 0.21273729999, 0.322952355308", \
                        "0.0342372237935, 0.0356690777152, 0.0376589346919, 0.040350643324, 0.0439392979811, 0.0487466400289, 0.0553551318647, 0.0649756370673, 0.0801008047574, 0.104957154997, 0.146462958462, 0.214792713435, 0.324475071816", \
                        "0.0422709553444, 0.0438750046183, 0.0461169250829, 0.0491665394206, 0.0532059040662, 0.0585266584227, 0.0656059795619, 0.0753515207827, 0.0897608818459, 0.113032338835, 0.152237831044, 0.218277575018, 0.326181195625");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000774377169085, 0.00119932, 0.00185744336043, 0.00287671, 0.00445531009479, 0.00690017, 0.0106866605481, 0.016551, 0.0256333715047, 0.0396997, 0.0614849249212, 0.0952248");
                    values ("0.0455919678336, 0.0502112101972, 0.0572350340168, 0.0679089476946, 0.0841329176282, 0.108840497017, 0.146617075909, 0.204630229024, 0.294037295662, 0.4321600597, 0.645799845752, 0.976444101337, 1.4883377707", \
                        "0.0475656870966, 0.0521213216999, 0.0590719468504, 0.0696817078951, 0.0858810176568, 0.110628645015, 0.14850357803, 0.206648543282, 0.296194259714, 0.434437500895, 0.648198778199, 0.978997993295, 1.49108834911", \
                        "0.0509293446454, 0.0554285977439, 0.0623035595742, 0.0728235992002, 0.0889417915696, 0.113656710608, 0.151570482757, 0.209820450245, 0.299501776119, 0.437878280361, 0.651751955563, 0.982626518258, 1.49476065796", \
                        "0.0561495161038, 0.0606013864553, 0.0674143968659, 0.0778530941322, 0.0938716633393, 0.118492579131, 0.156366869233, 0.214653800856, 0.304441906758, 0.442957316422, 0.656968134276, 0.987961687287, 1.50024598594", \
                        "0.0639840809388, 0.0684054844247, 0.0751647728252, 0.0855252208317, 0.10144411901, 0.125950503371, 0.163721129121, 0.221963183877, 0.311790236241, 0.450416663423, 0.664564593903, 0.99571893487, 1.50814940973", \
                        "0.075536408222, 0.0800175520919, 0.086780788475, 0.0970989926395, 0.112945607386, 0.137353718081, 0.175006763308, 0.23314112709, 0.322922263545, 0.46159104313, 0.675852973209, 1.00714186741, 1.51971067036", \
                        "0.0908610865118, 0.0961589246447, 0.103829618441, 0.114503915659, 0.130367348443, 0.154724300734, 0.192294711564, 0.250321319723, 0.340001195167, 0.478630482251, 0.692942669042, 1.02434958604, 1.53706245344", \
                        "0.111050863679, 0.117222292643, 0.126060331718, 0.138607745446, 0.156352303375, 0.181060418354, 0.218632938573, 0.276613404123, 0.366211532352, 0.504756552698, 0.719044708714, 1.05051203693, 1.56335048097", \
                        "0.137686427212, 0.145258054947, 0.155926289909, 0.170742673939, 0.191175533798, 0.219417376904, 0.258521297231, 0.316607423416, 0.406227537993, 0.544734529682, 0.758968492373, 1.0904346285, 1.60335079211", \
                        "0.172090533686, 0.181692766759, 0.195082411421, 0.213377203531, 0.238019602644, 0.271068985177, 0.31575778612, 0.37708821046, 0.466983456025, 0.60562248796, 0.819886063761, 1.15134559538, 1.6642924304", \
                        "0.216384056216, 0.228708432555, 0.245810706825, 0.268982283945, 0.299745514709, 0.340083281781, 0.392949582112, 0.463191441566, 0.558761910541, 0.697939773831, 0.912498357927, 1.2440905363, 1.75709941472", \
                        "0.274422538709, 0.290121241816, 0.311916627754, 0.341410615384, 0.380369550608, 0.430879866177, 0.495751799304, 0.579338372754, 0.689025697801, 0.83729714078, 1.05277885839, 1.38490319737, 1.89819295814", \
                        "0.353754205105, 0.373219854346, 0.40040108805, 0.437397676772, 0.486473506396, 0.550089446159, 0.631194267639, 0.733895981406, 0.864747298078, 1.03510893323, 1.26446785516, 1.59807108836, 2.11223053328");
                }
                cell_fall ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000774377169085, 0.00119932, 0.00185744336043, 0.00287671, 0.00445531009479, 0.00690017, 0.0106866605481, 0.016551, 0.0256333715047, 0.0396997, 0.0614849249212, 0.0952248");
                    values ("0.0109514525486, 0.0118320127084, 0.0131498231556, 0.0151054394698, 0.0179990167759, 0.0222976203817, 0.0287431106332, 0.0385110872787, 0.053444312643, 0.0764078080926, 0.111822548816, 0.166641388497, 0.251468302658", \
                        "0.0130605619346, 0.0138709461035, 0.0151211729954, 0.0170233191189, 0.0198835975704, 0.0241671715801, 0.0306084817817, 0.0403774036105, 0.0553151074579, 0.078288466041, 0.113731180416, 0.168489830833, 0.253052386312", \
                        "0.0157972233155, 0.0167835070135, 0.0181712435451, 0.0200572962754, 0.022826743614, 0.0270609776834, 0.0334834095268, 0.0432476015739, 0.0581859049237, 0.0811644043723, 0.116621845528, 0.171423626496, 0.256193459986", \
                        "0.0189340566673, 0.0201302512224, 0.021819635702, 0.0241544272518, 0.0273199219436, 0.0315571182479, 0.0379112301891, 0.0476503725541, 0.0625804161467, 0.0855563758065, 0.121019726022, 0.175839877667, 0.260640636933", \
                        "0.0224559303796, 0.0239188913285, 0.0259903942221, 0.0288600554893, 0.0327555079602, 0.0379478309519, 0.0447635137949, 0.0544104888716, 0.069303643437, 0.092262031786, 0.127716612371, 0.182543666338, 0.267373736897", \
                        "0.026236246001, 0.0280387309783, 0.0305944030872, 0.0341430023374, 0.0389657481664, 0.0453939546754, 0.0538256653769, 0.0647543378506, 0.0796074040457, 0.102505493477, 0.137925828899, 0.192737494389, 0.277570996574", \
                        "0.0300126700154, 0.0322404041419, 0.0354113973381, 0.0398219764284, 0.0458208710432, 0.0538165352438, 0.0642912106639, 0.0778292170247, 0.0951679635297, 0.118192127023, 0.153514019037, 0.208262666048, 0.293065952399", \
                        "0.0332697119248, 0.0360396675252, 0.0399885324499, 0.0454920892097, 0.0529875732539, 0.0629757282757, 0.0760399521434, 0.0928875723583, 0.114388852786, 0.141657254093, 0.177370036907, 0.231956133731, 0.316655519211", \
                        "0.0350355126822, 0.0385060475214, 0.0434571045104, 0.0503599277335, 0.059762969295, 0.0722924834293, 0.0886550378576, 0.109701638618, 0.136476450856, 0.17030524601, 0.212870787563, 0.268210431442, 0.352653646521", \
                        "0.0335771942467, 0.0379622338333, 0.0442170595363, 0.0529369320724, 0.064805972028, 0.0805965910677, 0.101181990368, 0.127585315184, 0.161060314425, 0.20319014445, 0.25599968637, 0.32209121016, 0.407726947859", \
                        "0.0259479438558, 0.0315309422974, 0.0394949648803, 0.0505917116573, 0.0656784415618, 0.0857065990041, 0.111737569222, 0.145015130628, 0.187046750604, 0.239729052903, 0.30549500382, 0.387475095318, 0.489654953011", \
                        "0.00733931006171, 0.014483702035, 0.0246783831018, 0.0388843999646, 0.0581739872175, 0.0837345629612, 0.116850985941, 0.159020905984, 0.212047256998, 0.278214473707, 0.360453306916, 0.462528284851, 0.589273624818", \
                        "-0.0299007260275, -0.020744664333, -0.00766038299108, 0.0105596689889, 0.0353185537156, 0.0680840751243, 0.110442658326, 0.164183687943, 0.231457617284, 0.314978232533, 0.418283514284, 0.545895738883, 0.703663319839");
                }
                rise_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000774377169085, 0.00119932, 0.00185744336043, 0.00287671, 0.00445531009479, 0.00690017, 0.0106866605481, 0.016551, 0.0256333715047, 0.0396997, 0.0614849249212, 0.0952248");
                    values ("0.0314055937947, 0.03718758287, 0.0461417988643, 0.0599955450641, 0.0814143420143, 0.114528510803, 0.165749876434, 0.245004221052, 0.36768455042, 0.557633869163, 0.85181101971, 1.30736148399, 2.01288320515", \
                        "0.0314162952644, 0.037195256677, 0.046147838601, 0.0599999357018, 0.0814162884871, 0.114532348406, 0.165749432174, 0.245003451565, 0.367684325144, 0.557634604641, 0.851800554153, 1.307366639, 2.01286849058", \
                        "0.0314298370727, 0.0372052071205, 0.0461546570638, 0.0600044046344, 0.0814202071324, 0.114535242424, 0.165748115805, 0.24500220096, 0.367683756525, 0.557633348306, 0.851795837722, 1.30736954788, 2.0128744282", \
                        "0.0314713964268, 0.0372343203152, 0.0461714748352, 0.0600127878692, 0.0814269522363, 0.114536266756, 0.165745891505, 0.245001403919, 0.36768251785, 0.557633159441, 0.851801483443, 1.30736718636, 2.01288202874", \
                        "0.0317021241277, 0.0373909346125, 0.0462571629397, 0.0600495655901, 0.0814383657439, 0.114537484285, 0.165750003082, 0.244999069757, 0.367680932486, 0.557636460209, 0.851805399569, 1.30736859152, 2.01287874396", \
                        "0.0335703445392, 0.0388217304399, 0.0471106504098, 0.0604064986891, 0.0815323863327, 0.114555725835, 0.165753312752, 0.244995248561, 0.367677807234, 0.557638971163, 0.851807243352, 1.30736937645, 2.01288522629", \
                        "0.0384625786475, 0.0432813183346, 0.0510075883777, 0.0633961114687, 0.0832224598487, 0.114918406855, 0.165766601108, 0.244990645918, 0.367675994021, 0.557647908563, 0.851809965647, 1.30736815435, 2.01287213364", \
                        "0.0460995704939, 0.0513548947672, 0.0591408642143, 0.0703751738448, 0.0887605662012, 0.118733363124, 0.167143188941, 0.24501335557, 0.367691275565, 0.55765382464, 0.851814783691, 1.30738083865, 2.0128892464", \
                        "0.056963627215, 0.0624661401727, 0.0706930086962, 0.0829227135912, 0.100870433272, 0.128198727772, 0.173627541029, 0.24789247115, 0.367761940558, 0.557659659722, 0.851817042862, 1.30738429022, 2.0128923717", \
                        "0.0732288636505, 0.0791886659736, 0.0880110211008, 0.100937555187, 0.119843421165, 0.147699919781, 0.189236358335, 0.258465043128, 0.372710909572, 0.557843946248, 0.851831081076, 1.30738276677, 2.01289476715", \
                        "0.0965587128424, 0.103249736374, 0.113065927098, 0.127258961845, 0.147608546351, 0.176885088692, 0.219592665346, 0.283446747867, 0.389481164453, 0.56568464456, 0.852235730905, 1.30738575962, 2.0128914638", \
                        "0.128789783126, 0.136520440836, 0.147852079573, 0.164095002268, 0.186980487753, 0.219061962394, 0.264487370679, 0.330219285609, 0.428483918512, 0.591708719158, 0.864098210237, 1.30798654787, 2.01289984339", \
                        "0.171844778007, 0.180827130171, 0.194186058454, 0.213447859591, 0.240407423609, 0.277393159166, 0.32805090359, 0.398655602716, 0.500090448603, 0.651661452767, 0.903834529292, 1.32564363422, 2.01366728488");
                }
                fall_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000774377169085, 0.00119932, 0.00185744336043, 0.00287671, 0.00445531009479, 0.00690017, 0.0106866605481, 0.016551, 0.0256333715047, 0.0396997, 0.0614849249212, 0.0952248");
                    values ("0.00669319472271, 0.00766326468383, 0.00919904682698, 0.0115124520099, 0.0149742677765, 0.0202247791736, 0.0282841230345, 0.0407510658804, 0.0601100344851, 0.0901584471142, 0.136764298034, 0.20899329196, 0.320885088422", \
                        "0.0072067962256, 0.00806096758634, 0.00940817389951, 0.011523879219, 0.0148563133993, 0.0201555200969, 0.0282510958619, 0.0407396010257, 0.0601067448404, 0.0901588279235, 0.136762222088, 0.209004749119, 0.320913134924", \
                        "0.0087051332523, 0.00937156934255, 0.0104965828366, 0.0123515057339, 0.0153703877641, 0.0202573811083, 0.0281802199129, 0.0407173201447, 0.0601021088509, 0.0901581160399, 0.136772126076, 0.209006761183, 0.320897245035", \
                        "0.0108430202818, 0.0117110884864, 0.0129394022122, 0.0145942603814, 0.0171633437497, 0.0215220630186, 0.0287750762286, 0.0407247618368, 0.0600824201965, 0.0901580345301, 0.13677139594, 0.20899470231, 0.320895850874", \
                        "0.013618936735, 0.0146774697042, 0.0161711352927, 0.0182375259168, 0.021050672734, 0.0248547429664, 0.0312305188727, 0.0421096102814, 0.0603072627928, 0.0901480497897, 0.136770933037, 0.209004766954, 0.320913609717", \
                        "0.0173036162877, 0.0186066543413, 0.0204392977909, 0.0229685836406, 0.0263952344751, 0.0309669326185, 0.0369672659418, 0.0464097877683, 0.0628633448192, 0.0907220399808, 0.136763340654, 0.209009329103, 0.32089880086", \
                        "0.0222165048589, 0.0238403178535, 0.0261139630596, 0.0292348004564, 0.033441636009, 0.0390245816114, 0.0463321652129, 0.0558056016881, 0.0699717498822, 0.09503956433, 0.137850563099, 0.208994335591, 0.320918911476", \
                        "0.0288033967772, 0.0308466975927, 0.0336964162102, 0.0375863440019, 0.0427916898825, 0.0496536366151, 0.0585801603545, 0.0700848349277, 0.0848289127585, 0.10636141869, 0.144785102375, 0.210833826309, 0.320910997896", \
                        "0.037694870834, 0.0402913805593, 0.0438968993208, 0.0487862409142, 0.0552793891182, 0.0637646877589, 0.0747262958576, 0.0887702270308, 0.106670473839, 0.129448817481, 0.162426708473, 0.221577966555, 0.323717903817", \
                        "0.049804296413, 0.0531328836106, 0.0577320373597, 0.0639238992654, 0.0720798242969, 0.0826395818697, 0.0961661029897, 0.113389246578, 0.135233019052, 0.16288510837, 0.197959184488, 0.248655919083, 0.340139531395", \
                        "0.0663990077202, 0.0707120083757, 0.0766304391169, 0.0845422761646, 0.0948636808146, 0.10809461605, 0.124879472797, 0.146080351981, 0.172825158149, 0.206565132165, 0.249145032233, 0.303009914175, 0.381324761252", \
                        "0.0892115510358, 0.0948509459636, 0.102562318214, 0.112778031809, 0.125969211206, 0.142678903138, 0.163648111841, 0.189877408443, 0.222749048406, 0.26401356806, 0.315918644186, 0.381345007026, 0.464044598421", \
                        "0.120589979822, 0.128047526146, 0.138176667834, 0.151511747376, 0.168566846129, 0.189923274274, 0.216367146958, 0.249052889603, 0.289624536887, 0.340270677774, 0.4037379214, 0.483485020386, 0.583836992354");
                }
            }
        }
    }
}
