/* usable-droop NLDM tables: corner ss, netlist plain, supply 1.6 V;
   units, thresholds, slew derate, process and temperature read from the kit Liberty sky130_fd_sc_hd__ss_100C_1v60.
   Supply on KAPWR (the outputs' related_power_pin, the rail the runs swept); held: VGND at 0 V, VPWR at 1.6 V; wells on their rails.
   max_transition of an input is the largest input slew characterised; of an output, the largest
   transition its own tables reach; max_capacitance (every output) is the largest load
   characterised: the tables' own ends, not limits of the cell. */
library ("usable_droop_sky130_fd_sc_hd__lpflow_clkinvkapwr_1__ss__plain") {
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
            capacitance : 0.0023935868529;
            max_transition : 5;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
            power_down_function : "(!KAPWR+VGND)";
            max_transition : 4.09598538123;
            max_capacitance : 0.348673;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_13x13") {
                    index_1 ("0.01, 0.0167847251988, 0.0281727, 0.0472871020075, 0.0793701, 0.133220531266, 0.223607, 0.375318117504, 0.629961, 1.05737215963, 1.77477, 2.97890080399, 5");
                    index_2 ("0.0005, 0.000862826749701, 0.00148894, 0.0025693989698, 0.0044339, 0.00765139761285, 0.0132037, 0.0227850012135, 0.039319, 0.0678511832763, 0.117088, 0.202053023298, 0.348673");
                    values ("0.0175762057544, 0.0201790454694, 0.0243786394007, 0.0312728895495, 0.0428577991601, 0.0626096357648, 0.0965205160195, 0.154898189256, 0.255512978334, 0.428883825507, 0.729351020008, 1.24732253052, 2.14114673308", \
                        "0.0207084999625, 0.0232812551713, 0.027498595482, 0.0344505844051, 0.046101076151, 0.0659107137744, 0.0998707756634, 0.158309843418, 0.259004262913, 0.432544851583, 0.732529466281, 1.25050537434, 2.14432616927", \
                        "0.026219744017, 0.028719850723, 0.0329016837179, 0.0398758657801, 0.0515867418777, 0.0714623335737, 0.105482297738, 0.1639784099, 0.264756519925, 0.438480524457, 0.737946922095, 1.25489915032, 2.14873440791", \
                        "0.0346706021856, 0.0378709699069, 0.0422239192287, 0.0491535917339, 0.0608831406713, 0.0808205535245, 0.114906082816, 0.17346617858, 0.274312481644, 0.448160368966, 0.747890959854, 1.26478354971, 2.1561153958", \
                        "0.0455791028519, 0.0500033562109, 0.056273317751, 0.0648468743369, 0.0766623745704, 0.0966164342388, 0.130763586889, 0.189388197391, 0.2903039103, 0.464251760176, 0.764182034268, 1.28139944951, 2.17305969048", \
                        "0.0599825758521, 0.0661871056494, 0.074941086754, 0.0868220193552, 0.102504909164, 0.123306607161, 0.157469012609, 0.21615078559, 0.317137392413, 0.491162770893, 0.791242326316, 1.30876581064, 2.20115661474", \
                        "0.0786251695926, 0.0873964842368, 0.0997351692913, 0.116390239935, 0.138176074833, 0.166167336371, 0.20246939949, 0.261166858693, 0.362199227489, 0.5362922334, 0.836485819057, 1.35423219637, 2.24724111612", \
                        "0.102176196158, 0.11460088862, 0.132068359611, 0.15557222553, 0.186134647339, 0.225026575921, 0.274071240984, 0.336898062458, 0.437941384006, 0.612069642759, 0.912329177767, 1.43024091158, 2.32359278836", \
                        "0.131197162762, 0.148675120759, 0.173321302358, 0.206533339148, 0.24962615232, 0.304157066505, 0.372271826743, 0.45713463712, 0.565257633158, 0.739393061046, 1.03966097822, 1.55763685214, 2.45125244265", \
                        "0.166268299277, 0.19042107455, 0.224773268827, 0.271400735093, 0.332131018169, 0.408924873935, 0.504344741819, 0.622119505274, 0.767809455448, 0.953300988145, 1.25356052616, 1.77150042976, 2.66519756113", \
                        "0.208166407182, 0.24076269635, 0.287683911587, 0.352182030723, 0.43708035008, 0.545067077097, 0.679293616701, 0.844156957238, 1.04618845137, 1.29506780936, 1.61278640923, 2.13070526072, 3.02427750576", \
                        "0.257913728404, 0.300863080186, 0.363469312343, 0.450871111581, 0.567716220958, 0.718253153123, 0.906726152382, 1.1384396517, 1.42108952287, 1.76599061364, 2.18993631491, 2.73386116032, 3.62733610274", \
                        "0.316918351004, 0.372257187327, 0.453949964577, 0.569738973118, 0.72728963735, 0.933876079271, 1.19620712062, 1.5213228258, 1.91834673075, 2.40059398762, 2.98773088937, 3.70868202408, 4.63995345724");
                }
                cell_fall ("delay_13x13") {
                    index_1 ("0.01, 0.0167847251988, 0.0281727, 0.0472871020075, 0.0793701, 0.133220531266, 0.223607, 0.375318117504, 0.629961, 1.05737215963, 1.77477, 2.97890080399, 5");
                    index_2 ("0.0005, 0.000862826749701, 0.00148894, 0.0025693989698, 0.0044339, 0.00765139761285, 0.0132037, 0.0227850012135, 0.039319, 0.0678511832763, 0.117088, 0.202053023298, 0.348673");
                    values ("0.0239275812008, 0.0277576297585, 0.0339862109671, 0.0440732314226, 0.0606769582822, 0.0886064790314, 0.136272434001, 0.218163256551, 0.359227851927, 0.602587893947, 1.02298863909, 1.74819481711, 2.99963507758", \
                        "0.0259179300908, 0.0297422606152, 0.0360311430716, 0.0462794801757, 0.0630991416488, 0.0912262817685, 0.139042194923, 0.221052235379, 0.36221943994, 0.605460235796, 1.02552010041, 1.7507433559, 3.00219197182", \
                        "0.0300251584713, 0.0337579175087, 0.0400007035806, 0.0503173555323, 0.0673269333356, 0.0956861874843, 0.143702634029, 0.2258658738, 0.367166789719, 0.610636899208, 1.0303729443, 1.75492919365, 3.00639281735", \
                        "0.0376124863194, 0.0413735248185, 0.0474452447729, 0.0576764532166, 0.074761773413, 0.10332872242, 0.151582788945, 0.233946181893, 0.375406051021, 0.619046122714, 1.03906423121, 1.7636587277, 3.01416778811", \
                        "0.0477758880739, 0.0528672739375, 0.0603487464194, 0.0709064129635, 0.0878590700982, 0.11649892939, 0.164963571381, 0.247560902841, 0.38922097658, 0.633032879134, 1.05327882567, 1.77798835814, 3.0277853545", \
                        "0.0608878579948, 0.0676744973433, 0.0776146219886, 0.0916360611293, 0.110815231171, 0.139265057528, 0.18777825212, 0.270571241044, 0.412453645784, 0.656465057397, 1.0769113659, 1.80192710047, 3.05230548944", \
                        "0.0775135933695, 0.0866405011484, 0.0999655754409, 0.118685364738, 0.144194930116, 0.178226449432, 0.226793160458, 0.309575855598, 0.451618722976, 0.695829989295, 1.11648114499, 1.84175221893, 3.09268326353", \
                        "0.0980188656874, 0.110378147779, 0.128369993692, 0.153562533158, 0.187735662243, 0.233094498042, 0.292566216994, 0.375868169669, 0.51779369997, 0.762098659783, 1.18292204149, 1.90839740395, 3.15968477857", \
                        "0.12234038101, 0.139150437888, 0.163571106889, 0.197667661697, 0.243747595558, 0.304616529709, 0.383958464017, 0.486796872126, 0.629859940156, 0.873866553572, 1.2946674414, 2.02027030493, 3.27179602289", \
                        "0.149840090692, 0.172652101377, 0.205797966241, 0.25204816432, 0.314430075236, 0.396557107579, 0.50308661937, 0.640314951253, 0.816956321104, 1.06275084892, 1.48294191744, 2.20833959957, 3.45989579735", \
                        "0.179279876216, 0.209885603713, 0.25451690302, 0.316992701943, 0.40142413682, 0.512520912488, 0.656229014075, 0.840486120201, 1.07615140476, 1.37827545344, 1.80072645743, 2.52499593553, 3.77606721092", \
                        "0.208419418948, 0.248819218173, 0.308084102634, 0.391609031834, 0.505174015254, 0.655211047913, 0.849438778274, 1.09790703625, 1.41426004149, 1.81722933672, 2.33260664036, 3.05906310288, 4.30816151318", \
                        "0.232859502524, 0.285316966802, 0.36282579593, 0.472965870849, 0.624089157661, 0.825352030055, 1.08729200679, 1.42289797996, 1.84936122801, 2.39011457552, 3.07726896813, 3.95512037639, 5.20519001911");
                }
                rise_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0167847251988, 0.0281727, 0.0472871020075, 0.0793701, 0.133220531266, 0.223607, 0.375318117504, 0.629961, 1.05737215963, 1.77477, 2.97890080399, 5");
                    index_2 ("0.0005, 0.000862826749701, 0.00148894, 0.0025693989698, 0.0044339, 0.00765139761285, 0.0132037, 0.0227850012135, 0.039319, 0.0678511832763, 0.117088, 0.202053023298, 0.348673");
                    values ("0.0106525765471, 0.0137737487652, 0.0191572491538, 0.0284419653072, 0.0444572367826, 0.0720871284631, 0.119755215297, 0.202006585718, 0.343938291742, 0.588860132368, 1.01150760209, 1.74080188817, 2.99922833996", \
                        "0.0106532575939, 0.0137736347378, 0.0191571351351, 0.0284422942254, 0.0444567175797, 0.0720849635238, 0.119751072464, 0.202004673785, 0.343932708994, 0.588861139853, 1.01151677269, 1.74079899886, 2.99932573375", \
                        "0.0112147122843, 0.0139011928592, 0.0191574991128, 0.028442616262, 0.0444579067936, 0.0720862717505, 0.119756046048, 0.20200236631, 0.343942874209, 0.588870422819, 1.01148940704, 1.74086026436, 2.99933747231", \
                        "0.0148877015965, 0.0168199542971, 0.0208755797619, 0.0289377042582, 0.0444577179918, 0.0720864494006, 0.119756649077, 0.202008020027, 0.343941200598, 0.588860532144, 1.01152005939, 1.74082566293, 2.99944960907", \
                        "0.0208909208154, 0.0235972358686, 0.0271745275361, 0.0333747150477, 0.046459927372, 0.0721663171609, 0.1197573055, 0.202010655286, 0.343942289117, 0.58884914879, 1.01149874332, 1.7408385935, 2.99944573117", \
                        "0.0293794480498, 0.032753128754, 0.0377291439801, 0.0449044983992, 0.0551101513863, 0.076774150934, 0.120302610136, 0.202011240685, 0.343930685564, 0.588872236156, 1.01151663142, 1.74086302826, 2.9993664274", \
                        "0.0424165964938, 0.0468146454673, 0.0531790832104, 0.0621530306626, 0.0746635163067, 0.0923739969604, 0.128885381863, 0.203277253788, 0.343935679262, 0.588871336156, 1.01152161292, 1.74088498809, 2.99949519181", \
                        "0.0617920200119, 0.0678063162724, 0.076313737312, 0.0880101907611, 0.103888715134, 0.125472519035, 0.155935983312, 0.218283228069, 0.346231396001, 0.588848623774, 1.01154189876, 1.74083697199, 2.99950431847", \
                        "0.0897755819953, 0.0983461573819, 0.110238892375, 0.126176050304, 0.147163693914, 0.174844562837, 0.211868548544, 0.264141027368, 0.371557209535, 0.592574494068, 1.01150355327, 1.7409090719, 2.99946933049", \
                        "0.129254401174, 0.141705592311, 0.158891554269, 0.18153429836, 0.210521836303, 0.247463796624, 0.295251125854, 0.358538422407, 0.448327904898, 0.63438477486, 1.01709202326, 1.74088157404, 2.9994398806", \
                        "0.184562358378, 0.202407368253, 0.22733752928, 0.260261206166, 0.301838100944, 0.353275446953, 0.417401141131, 0.49937395217, 0.607382212307, 0.762042741114, 1.08522442123, 1.74885588352, 2.99954768042", \
                        "0.263172205791, 0.287811151438, 0.323088426615, 0.370600546501, 0.431148183827, 0.505290748064, 0.594990672989, 0.705338749574, 0.845426431735, 1.0295513335, 1.29628079454, 1.85890921865, 3.01017991793", \
                        "0.378298653734, 0.410810885361, 0.458681617858, 0.52514091509, 0.612111903933, 0.720128030543, 0.849697352853, 1.00429894681, 1.19307545587, 1.43199404669, 1.7456940178, 2.20685757851, 3.18702502885");
                }
                fall_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0167847251988, 0.0281727, 0.0472871020075, 0.0793701, 0.133220531266, 0.223607, 0.375318117504, 0.629961, 1.05737215963, 1.77477, 2.97890080399, 5");
                    index_2 ("0.0005, 0.000862826749701, 0.00148894, 0.0025693989698, 0.0044339, 0.00765139761285, 0.0132037, 0.0227850012135, 0.039319, 0.0678511832763, 0.117088, 0.202053023298, 0.348673");
                    values ("0.0130139637497, 0.0171423266389, 0.0242697243875, 0.0365721649713, 0.057805768168, 0.0944493911433, 0.157684960971, 0.266804281423, 0.455111342538, 0.780073137371, 1.34082724477, 2.30847364584, 3.97832581554", \
                        "0.0130141458966, 0.017141845005, 0.0242699543895, 0.0365721378227, 0.0578054357956, 0.0944488473619, 0.157685248315, 0.266807736929, 0.45511270963, 0.780063678752, 1.34083616391, 2.30852058185, 3.97838155209", \
                        "0.013014722839, 0.0171417401403, 0.0242697929243, 0.036573096745, 0.0578054116587, 0.0944475468182, 0.157685078732, 0.266808908101, 0.455111429963, 0.780064109621, 1.34084257652, 2.30848067035, 3.97840106006", \
                        "0.0152353973112, 0.0185061998846, 0.0247422454947, 0.0365736948172, 0.0578069287311, 0.0944493551337, 0.157682148171, 0.266807487971, 0.455115666447, 0.780076817303, 1.34084111619, 2.30852680329, 3.97834812548", \
                        "0.0211229083595, 0.0245120410604, 0.0294454938009, 0.0391762378549, 0.0583198213729, 0.0944482682823, 0.157686667347, 0.266808542537, 0.455116421651, 0.780075665584, 1.34081482581, 2.30852642758, 3.97837166722", \
                        "0.029498675374, 0.0338604087672, 0.0402392675787, 0.0492665857022, 0.0648066515109, 0.0965162696959, 0.157687776687, 0.266806287996, 0.4551194617, 0.780064457197, 1.34084505997, 2.30852301683, 3.97837445614", \
                        "0.0417272285361, 0.0474797820817, 0.055760376876, 0.0674040382108, 0.0835823301164, 0.10931337591, 0.162638530047, 0.266811982817, 0.455115276245, 0.780067312549, 1.34084188624, 2.30849159504, 3.97842258712", \
                        "0.0594186851086, 0.067160655266, 0.0781545615842, 0.0933308253731, 0.114012822893, 0.142191178927, 0.185798007948, 0.27655424997, 0.455228860044, 0.780072474279, 1.34085166118, 2.30853854244, 3.97841690849", \
                        "0.0849491711511, 0.0955023741853, 0.110337056565, 0.130527962133, 0.157534662872, 0.19359025734, 0.242121925999, 0.316680613511, 0.472463398115, 0.780282397038, 1.34085402411, 2.30852998512, 3.97832968818", \
                        "0.121678790463, 0.136146033741, 0.156403957354, 0.183719250861, 0.21971364275, 0.266849446404, 0.329015023459, 0.41217273543, 0.540359649968, 0.809238166042, 1.34115747442, 2.30854702713, 3.97841278168", \
                        "0.174271172199, 0.194089848558, 0.221937665596, 0.259395166476, 0.308261797402, 0.371217818358, 0.452580589729, 0.559123347877, 0.701216262484, 0.922461404152, 1.38816557525, 2.30884031796, 3.97843536927", \
                        "0.249857560219, 0.276666247417, 0.314750160395, 0.366361951469, 0.433670058556, 0.519457957494, 0.628301366534, 0.767825196134, 0.949886638933, 1.19231002504, 1.57536052131, 2.38373282197, 3.97847584844", \
                        "0.360831311949, 0.396089002346, 0.447153414735, 0.517560761626, 0.610404625278, 0.728849056502, 0.877499313097, 1.064321759, 1.30275121359, 1.61326275473, 2.02675328313, 2.69157052871, 4.09598538123");
                }
            }
        }
    }
}
