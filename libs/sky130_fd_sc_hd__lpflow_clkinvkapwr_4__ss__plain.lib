/* usable-droop NLDM tables: corner ss, netlist plain, supply 1.6 V;
   units, thresholds, slew derate, process and temperature read from the kit Liberty sky130_fd_sc_hd__ss_100C_1v60.
   Supply on KAPWR (the outputs' related_power_pin, the rail the runs swept); held: VGND at 0 V, VPWR at 1.6 V; wells on their rails.
   max_transition of an input is the largest input slew characterised; of an output, the largest
   transition its own tables reach; max_capacitance (every output) is the largest load
   characterised: the tables' own ends, not limits of the cell. */
library ("usable_droop_sky130_fd_sc_hd__lpflow_clkinvkapwr_4__ss__plain") {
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
    nom_temperature : 100;
    nom_voltage : 1.6;
    voltage_map ("KAPWR", 1.6);
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    voltage_map ("VPB", 1.6);
    voltage_map ("VPWR", 1.6);
    operating_conditions ("ss_100C_1v60") {
        process : 1;
        temperature : 100;
        voltage : 1.6;
    }
    default_operating_conditions : "ss_100C_1v60";
    lu_table_template ("delay_13x13") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
    }
    cell ("sky130_fd_sc_hd__lpflow_clkinvkapwr_4") {
        area : 8.7584;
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
            capacitance : 0.00878983028782;
            max_transition : 5;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
            power_down_function : "(!KAPWR+VGND)";
            max_transition : 4.38027897771;
            max_capacitance : 1.50453;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_13x13") {
                    index_1 ("0.01, 0.0167847251988, 0.0281727, 0.0472871020075, 0.0793701, 0.133220531266, 0.223607, 0.375318117504, 0.629961, 1.05737215963, 1.77477, 2.97890080399, 5");
                    index_2 ("0.0005, 0.000974628134213, 0.0018998, 0.00370319960332, 0.00721849, 0.0140706933954, 0.0274274, 0.0534629931467, 0.104213, 0.203138173165, 0.395969, 0.77184664252, 1.50453");
                    values ("0.0149117478109, 0.0159757385137, 0.0179428636328, 0.0214949646064, 0.0279086255287, 0.0398379671909, 0.062633566439, 0.106753375145, 0.192526299963, 0.359463796823, 0.685519144026, 1.32120236467, 2.56030762485", \
                        "0.0181628219557, 0.0191712953611, 0.0210728777321, 0.0245913973624, 0.0310458145442, 0.0430596904354, 0.0659343613073, 0.110118240414, 0.195969473906, 0.363064096972, 0.68872488602, 1.32441131756, 2.56351538992", \
                        "0.0238494220344, 0.0247926883972, 0.026598381822, 0.0300266196846, 0.036458137435, 0.0485291735536, 0.0714920390998, 0.115754586576, 0.201678503987, 0.368894728191, 0.694391370521, 1.32955459115, 2.56866724605", \
                        "0.0311726494499, 0.0326772075973, 0.0352621240816, 0.0394417767736, 0.0457803777347, 0.057838230395, 0.0808698936164, 0.125221341697, 0.211228126013, 0.378544989753, 0.704355955226, 1.33890818961, 2.57800691007", \
                        "0.0408388876956, 0.0429280302855, 0.0465107315022, 0.05228231237, 0.0610155588768, 0.0736878195515, 0.0967210984239, 0.141149354887, 0.227242900254, 0.394659020673, 0.720644856403, 1.35556243226, 2.59267501387", \
                        "0.0534809166889, 0.0564235365902, 0.0614613196058, 0.0695464152387, 0.0817012051999, 0.0990523466208, 0.12353566359, 0.167978004663, 0.254150383992, 0.421656937286, 0.747781275501, 1.3830223829, 2.62032462208", \
                        "0.0696751842601, 0.0738484057195, 0.0809837450987, 0.0924074238619, 0.109504550618, 0.133684612505, 0.166729368544, 0.213197859445, 0.29939380486, 0.466975394693, 0.793213718508, 1.42870448046, 2.66671336911", \
                        "0.0899181520925, 0.0958288650453, 0.105939310087, 0.122125531942, 0.14630518572, 0.18030415179, 0.226272316641, 0.287404226045, 0.375513101619, 0.543112833015, 0.869422777265, 1.50508313549, 2.74359982019", \
                        "0.114751824562, 0.123003421079, 0.137180712053, 0.15998047921, 0.19414851412, 0.242146178128, 0.306654378768, 0.391441617148, 0.502583048372, 0.671105417846, 0.997407617504, 1.6331541908, 2.87195663894", \
                        "0.145073848547, 0.156316419352, 0.175760473379, 0.207353004495, 0.255170310563, 0.322775916419, 0.413650716858, 0.532338917778, 0.685970187204, 0.886167436668, 1.21244932962, 1.8481156039, 3.08704676245", \
                        "0.182383176224, 0.197272758323, 0.223264936437, 0.26602315972, 0.33172348946, 0.425966859189, 0.553723153745, 0.720642916733, 0.935137551347, 1.21083547934, 1.57364361419, 2.20921167014, 3.44801291432", \
                        "0.229014799678, 0.248248967054, 0.282125318991, 0.338575829164, 0.426794833418, 0.555848619471, 0.733765786527, 0.968255314427, 1.26945775087, 1.65336581984, 2.14572648526, 2.81568792722, 4.05422754854", \
                        "0.288738973742, 0.31299053844, 0.356135699633, 0.428958072141, 0.544701710721, 0.717582275851, 0.961241362877, 1.28806153031, 1.71114356149, 2.24938637055, 2.93309273616, 3.81074543396, 5.07237712244");
                }
                cell_fall ("delay_13x13") {
                    index_1 ("0.01, 0.0167847251988, 0.0281727, 0.0472871020075, 0.0793701, 0.133220531266, 0.223607, 0.375318117504, 0.629961, 1.05737215963, 1.77477, 2.97890080399, 5");
                    index_2 ("0.0005, 0.000974628134213, 0.0018998, 0.00370319960332, 0.00721849, 0.0140706933954, 0.0274274, 0.0534629931467, 0.104213, 0.203138173165, 0.395969, 0.77184664252, 1.50453");
                    values ("0.0185557093005, 0.0199176573238, 0.0224780896062, 0.0271708926038, 0.035654585247, 0.0511113265207, 0.0801562676562, 0.135999701508, 0.244365566862, 0.455300705522, 0.866798445134, 1.66886495163, 3.2322660168", \
                        "0.0207361181364, 0.022060283876, 0.0245780235918, 0.0292744564105, 0.0378701460762, 0.0535486499164, 0.082813617129, 0.138814875921, 0.247301746076, 0.458298163077, 0.869333338259, 1.67141570048, 3.23482668952", \
                        "0.0251150607796, 0.0263704785116, 0.0287879377026, 0.0333864519379, 0.041975166613, 0.0578170788229, 0.0873315971705, 0.143545246236, 0.252185712615, 0.463352298404, 0.874422566831, 1.67560481415, 3.23903759991", \
                        "0.0317033379522, 0.0333511289276, 0.0362650086416, 0.0410644626942, 0.0494842276862, 0.0653365485305, 0.0950588949258, 0.151525628004, 0.260365258072, 0.47169653136, 0.883037376706, 1.6844171806, 3.2468216919", \
                        "0.0400036554122, 0.0421928965326, 0.0460542822775, 0.0525123231388, 0.0626873243954, 0.0785846201329, 0.108344645716, 0.165038455375, 0.274119076991, 0.485642450668, 0.897201082808, 1.69876274508, 3.26033474489", \
                        "0.0505139864222, 0.0534567236597, 0.058633717525, 0.0672552657237, 0.0807878599316, 0.100942722119, 0.131258540269, 0.188002847153, 0.2973034099, 0.509046906719, 0.920809309086, 1.72269016558, 3.2846843415", \
                        "0.0634980100461, 0.0674843735758, 0.0744808515825, 0.0860966179809, 0.104248601729, 0.131145504488, 0.169564648919, 0.227150772604, 0.336480653637, 0.548413963025, 0.960382650092, 1.76252563489, 3.32522238184", \
                        "0.0788535344563, 0.0842901912882, 0.093814521373, 0.109579611752, 0.134119147719, 0.17029541599, 0.221639580174, 0.293048253513, 0.402852627677, 0.614749751188, 1.02686263596, 1.82921546245, 3.39233771671", \
                        "0.095844288913, 0.103286265442, 0.116306157574, 0.137813452571, 0.171184227687, 0.220160007, 0.28926113786, 0.384660158844, 0.515377721847, 0.726765052635, 1.13871836711, 1.94115103871, 3.50453828679", \
                        "0.112967772996, 0.123096171478, 0.140822209671, 0.170119358436, 0.215567294169, 0.282138085803, 0.375663489617, 0.503955592861, 0.678337829447, 0.916317791767, 1.32724863582, 2.12933296359, 3.69275013427", \
                        "0.127866617695, 0.141426567199, 0.165224089878, 0.204713270704, 0.266235377912, 0.356621823031, 0.483567963046, 0.657006247158, 0.891186263581, 1.20710629933, 1.64563749659, 2.44616599383, 4.00894723877", \
                        "0.136574095999, 0.154373044832, 0.185744053685, 0.238110989041, 0.320355858589, 0.442167022493, 0.614160553017, 0.849285304849, 1.16546662064, 1.58900230856, 2.1587291397, 2.98051959514, 4.54095272788", \
                        "0.131954614375, 0.154863939924, 0.195455335715, 0.2637291843, 0.37201353009, 0.534195954783, 0.765598981381, 1.08392075872, 1.51214644065, 2.08317770085, 2.84553225132, 3.87080264535, 5.43736420454");
                }
                rise_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0167847251988, 0.0281727, 0.0472871020075, 0.0793701, 0.133220531266, 0.223607, 0.375318117504, 0.629961, 1.05737215963, 1.77477, 2.97890080399, 5");
                    index_2 ("0.0005, 0.000974628134213, 0.0018998, 0.00370319960332, 0.00721849, 0.0140706933954, 0.0274274, 0.0534629931467, 0.104213, 0.203138173165, 0.395969, 0.77184664252, 1.50453");
                    values ("0.00763368008765, 0.00876381460699, 0.0109683610631, 0.01526809748, 0.0236428259781, 0.0399611908865, 0.0717562236746, 0.133719201011, 0.254483375771, 0.489886424471, 0.948756129591, 1.84316980705, 3.58655122671", \
                        "0.00763369448696, 0.00876396279717, 0.0109685837833, 0.0152674627335, 0.0236433276843, 0.0399607790966, 0.0717565801522, 0.133717730859, 0.254489438664, 0.489894343039, 0.948748558884, 1.84318122751, 3.58660830208", \
                        "0.00888242952134, 0.00968658240677, 0.0114325955768, 0.0152765483339, 0.0236443058375, 0.039960803871, 0.0717552282785, 0.133719394615, 0.254490349703, 0.489896433247, 0.948748507296, 1.84314983192, 3.58659126574", \
                        "0.0130784246325, 0.0138732264954, 0.0149471044113, 0.0177885376814, 0.0245947263344, 0.0399620761955, 0.0717569005537, 0.133718892694, 0.254487070461, 0.489899774176, 0.948755948654, 1.84317828303, 3.58667962453", \
                        "0.0177691307544, 0.018962288232, 0.0210752371138, 0.0246583959527, 0.0298275845086, 0.0424888768672, 0.0718218405605, 0.133714217401, 0.254488475463, 0.489901792876, 0.948765044802, 1.84320017113, 3.58669833672", \
                        "0.025428557361, 0.0269584790929, 0.0296309496348, 0.0340827864288, 0.0411794643673, 0.0518272441017, 0.0763349783415, 0.133819374032, 0.254491345073, 0.489898775405, 0.948739055753, 1.84318737455, 3.5867080335", \
                        "0.0371676548578, 0.0392280870601, 0.0427770864451, 0.0485597631187, 0.0575474252885, 0.0711165638044, 0.0917992242435, 0.140543513985, 0.254487589658, 0.489892355121, 0.948762694311, 1.84316355049, 3.58664164113", \
                        "0.0545099221401, 0.0574070167304, 0.0623399986085, 0.0702098252612, 0.0820903242382, 0.0994709373948, 0.124756475921, 0.164924464705, 0.263230265669, 0.489893373604, 0.948737601418, 1.84322665271, 3.58667486291", \
                        "0.0793618056173, 0.0835490823631, 0.0906411683691, 0.101819180412, 0.118265643558, 0.141481651013, 0.174013461823, 0.220477046956, 0.30015372554, 0.499387539069, 0.94873747125, 1.84322770686, 3.58673353777", \
                        "0.114292666024, 0.12031615602, 0.130613969402, 0.146859522957, 0.170506359079, 0.202924432263, 0.246524141976, 0.30628221836, 0.391194802414, 0.553073456479, 0.956832177889, 1.8432224443, 3.58671967703", \
                        "0.163625527178, 0.172029049964, 0.186584246722, 0.20996085153, 0.244396432998, 0.291256896877, 0.352244366046, 0.432155391103, 0.540906678655, 0.69624737151, 1.03129311577, 1.84733450266, 3.58665545265", \
                        "0.235229614785, 0.24638020904, 0.266046657203, 0.29852239022, 0.347715287908, 0.415963290657, 0.504193089947, 0.61559795386, 0.760162778835, 0.957425975925, 1.25043374683, 1.94355247268, 3.58693227627", \
                        "0.343278148968, 0.357235059182, 0.38245279959, 0.425427566732, 0.493032747678, 0.590309422578, 0.718904011219, 0.879616603363, 1.07981584508, 1.3400112605, 1.6978222099, 2.27107187934, 3.69677082855");
                }
                fall_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0167847251988, 0.0281727, 0.0472871020075, 0.0793701, 0.133220531266, 0.223607, 0.375318117504, 0.629961, 1.05737215963, 1.77477, 2.97890080399, 5");
                    index_2 ("0.0005, 0.000974628134213, 0.0018998, 0.00370319960332, 0.00721849, 0.0140706933954, 0.0274274, 0.0534629931467, 0.104213, 0.203138173165, 0.395969, 0.77184664252, 1.50453");
                    values ("0.00820788644925, 0.00955551619942, 0.0121858134314, 0.01731611061, 0.0273217399953, 0.0468297939509, 0.0848576348578, 0.158985930794, 0.303486850455, 0.585143651032, 1.1341903739, 2.20440202061, 4.29049931732", \
                        "0.00820874453892, 0.00955619883431, 0.0121855761561, 0.0173161670421, 0.0273219198204, 0.0468295516572, 0.084858643328, 0.158987613158, 0.303488808071, 0.585152130553, 1.13419365768, 2.20444112518, 4.29056733224", \
                        "0.00869875502481, 0.00985326692068, 0.0122295093026, 0.0173160655885, 0.0273222171306, 0.0468296880534, 0.0848592929919, 0.158990201964, 0.303487632557, 0.585160457795, 1.13420842754, 2.20440788716, 4.29061101845", \
                        "0.0119781899568, 0.0130789821744, 0.0148391196318, 0.018806378067, 0.0276487890519, 0.0468306781951, 0.0848598971793, 0.158985987416, 0.303489995781, 0.585158707974, 1.13420305368, 2.20443788142, 4.29054470238", \
                        "0.0166645025319, 0.0181155658528, 0.0206578100797, 0.0249091280887, 0.0319407406131, 0.0482911502113, 0.0848580772824, 0.15899118135, 0.303486323808, 0.585156882703, 1.13420683249, 2.20443659233, 4.29059050142", \
                        "0.0236916810084, 0.0256050493214, 0.0289218158946, 0.0343911390608, 0.0430077353267, 0.0566713469058, 0.0879884845651, 0.158989135688, 0.303486426441, 0.585149761994, 1.13419805228, 2.20444809682, 4.29060715775", \
                        "0.0339965229242, 0.036580399611, 0.0410186605381, 0.0482209983558, 0.059348924691, 0.0760542582956, 0.102423581178, 0.163983342502, 0.303491863907, 0.58515634246, 1.13418619459, 2.2044291258, 4.29060145972", \
                        "0.0490081910307, 0.0525525767816, 0.0585913838962, 0.0682695541364, 0.0829509744542, 0.104495004754, 0.135864268428, 0.187122771772, 0.309928845267, 0.58515972781, 1.13419471694, 2.20440687362, 4.29055136958", \
                        "0.0708895334591, 0.0757769259074, 0.084071551282, 0.0972570274826, 0.11697498379, 0.145331309909, 0.185649905144, 0.243546002465, 0.345109381569, 0.591755185206, 1.13420578084, 2.204444877, 4.29058289635", \
                        "0.102749146164, 0.10946476285, 0.12087941426, 0.138996671549, 0.165886258982, 0.203927549699, 0.256829617567, 0.330957755057, 0.437013254762, 0.642588670151, 1.13888717344, 2.20446622568, 4.2906433866", \
                        "0.149022125894, 0.158154533384, 0.173765926552, 0.198701809408, 0.235769633119, 0.287764589569, 0.358654067, 0.455573026097, 0.590777602236, 0.786010944307, 1.20803842051, 2.20566070226, 4.29064004653", \
                        "0.216884830667, 0.229000924754, 0.249950408158, 0.283911748094, 0.335023717468, 0.406965086631, 0.503945505197, 0.633473924046, 0.809520235743, 1.05549768686, 1.42580340954, 2.29126893418, 4.29069321885", \
                        "0.319409718446, 0.334809840557, 0.361946396104, 0.406926937851, 0.476294327929, 0.575665903548, 0.710138606746, 0.887098022899, 1.12139769109, 1.4400431337, 1.88727648086, 2.61392825193, 4.38027897771");
                }
            }
        }
    }
}
