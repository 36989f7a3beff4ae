/* usable-droop NLDM tables: corner ff, netlist extracted, supply 1.56 V;
   units, thresholds, slew derate, process and temperature read from the kit Liberty sky130_fd_sc_hd__ff_n40C_1v56.
   Supply on KAPWR (the outputs' related_power_pin, the rail the runs swept); held: VGND at 0 V, VPWR at 1.56 V; wells on their rails.
   max_transition of an input is the largest input slew characterised; of an output, the largest
   transition its own tables reach; max_capacitance (every output) is the largest load
   characterised: the tables' own ends, not limits of the cell. */
library ("usable_droop_sky130_fd_sc_hd__lpflow_clkinvkapwr_4__ff_n40C_1v56__extracted") {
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
    nom_voltage : 1.56;
    voltage_map ("KAPWR", 1.56);
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    voltage_map ("VPB", 1.56);
    voltage_map ("VPWR", 1.56);
    operating_conditions ("ff_n40C_1v56") {
        process : 1;
        temperature : -40;
        voltage : 1.56;
    }
    default_operating_conditions : "ff_n40C_1v56";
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
            capacitance : 0.0105679513131;
            max_transition : 1.5;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
            power_down_function : "(!KAPWR+VGND)";
            max_transition : 1.63540339373;
            max_capacitance : 0.696726;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.00091406509615, 0.00167103, 0.00305486791061, 0.00558471, 0.0102095944971, 0.0186645, 0.0341211691037, 0.062378, 0.114035373529, 0.208472, 0.38111397596, 0.696726");
                    values ("0.0192301190766, 0.020046753417, 0.0215054812244, 0.0240826301142, 0.0286072613928, 0.0365617432841, 0.0506906620468, 0.0761000664704, 0.1222004797, 0.206196524165, 0.359475830882, 0.640017196781, 1.15305775442", \
                        "0.0216716048166, 0.0224668666068, 0.0238969045237, 0.026446896558, 0.0309591119069, 0.03894018255, 0.0531297243822, 0.0786097659212, 0.124774370344, 0.208845097045, 0.362257749895, 0.642215354081, 1.15523287024", \
                        "0.0255743869447, 0.026343625241, 0.0277344099245, 0.0302348629429, 0.0347023625788, 0.04267074922, 0.0568964840457, 0.082446254192, 0.12868595323, 0.212826340045, 0.366330833118, 0.646622220487, 1.15927654808", \
                        "0.0317166301411, 0.0324521102506, 0.033791061196, 0.0362210791106, 0.0406092866367, 0.0485140862521, 0.0627289083824, 0.0883256087972, 0.134641366478, 0.218859490291, 0.372456295325, 0.652905303121, 1.16511526468", \
                        "0.040442956714, 0.0413915552459, 0.0430239179742, 0.0455822581158, 0.0498480405233, 0.0576281809097, 0.0717626248734, 0.0973544560639, 0.143726044366, 0.228024087639, 0.381706214145, 0.662294246252, 1.17479191528", \
                        "0.0515786427674, 0.0527772018615, 0.0548371735931, 0.0582566753102, 0.0636907970602, 0.0717765333037, 0.0857397389233, 0.111236012635, 0.157609246274, 0.241968825529, 0.395736779256, 0.676438450456, 1.18917669516", \
                        "0.0664033279596, 0.0679379601079, 0.0705726859805, 0.0749348549768, 0.0818361651637, 0.0922667490295, 0.107314063909, 0.132585476918, 0.178850676981, 0.263215561501, 0.417049347406, 0.697843333473, 1.21075929205", \
                        "0.0861250382771, 0.0881100517047, 0.0915144575307, 0.0971371477158, 0.106000994758, 0.119313273486, 0.138469162574, 0.165402956485, 0.211386308792, 0.29563337885, 0.449466308662, 0.730332957474, 1.2433774792", \
                        "0.11235693104, 0.114947447801, 0.11938358756, 0.126693547096, 0.138178335287, 0.155329391546, 0.179798686531, 0.213669401252, 0.261237285632, 0.345136095351, 0.498841120428, 0.779702128021, 1.29283588205", \
                        "0.14723735699, 0.150642689716, 0.156466752329, 0.166042340878, 0.181033576816, 0.203301593576, 0.234838608548, 0.278055518996, 0.33632314072, 0.420813981914, 0.574088658488, 0.854800741363, 1.3679256615", \
                        "0.193558593427, 0.198068809315, 0.205768793699, 0.21840097578, 0.238102298804, 0.26721940952, 0.308172629818, 0.36379998291, 0.437960842631, 0.536474604682, 0.68893325854, 0.96911569003, 1.48206653263", \
                        "0.254966328792, 0.260971705941, 0.271213523861, 0.287981719503, 0.314041487778, 0.352366589085, 0.405915945519, 0.478059944029, 0.57329877402, 0.698266591436, 0.864390481643, 1.1433672665, 1.65568610443", \
                        "0.336316927194, 0.344321697231, 0.357976131467, 0.380312049197, 0.414954812255, 0.465701884203, 0.536176109646, 0.630390236659, 0.753644388921, 0.91364782744, 1.12206548797, 1.40926836035, 1.92004051143");
                }
                cell_fall ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.00091406509615, 0.00167103, 0.00305486791061, 0.00558471, 0.0102095944971, 0.0186645, 0.0341211691037, 0.062378, 0.114035373529, 0.208472, 0.38111397596, 0.696726");
                    values ("0.0157986637399, 0.016361575005, 0.0173711542826, 0.0191633200733, 0.0223162236255, 0.0278561562259, 0.0376895804853, 0.0553793834709, 0.0874916746775, 0.146027595571, 0.252960233053, 0.448517670912, 0.806122156088", \
                        "0.0176485929285, 0.0182127131964, 0.0192273965733, 0.0210353592226, 0.0242238627156, 0.0298215148158, 0.0397207409326, 0.05746740666, 0.0896249467926, 0.148203119722, 0.255116989177, 0.450154109635, 0.807743770357", \
                        "0.02066892177, 0.0212237340875, 0.0222271889874, 0.0240283485879, 0.0272278644005, 0.0328679621807, 0.0428335646938, 0.0606479497971, 0.0928599713719, 0.151486514755, 0.258466838331, 0.45388983428, 0.811279003889", \
                        "0.0248133273151, 0.025515736533, 0.0267330394469, 0.0287748181645, 0.03197474107, 0.0376134279481, 0.0476231645282, 0.0655049783978, 0.0977807321619, 0.156460035836, 0.263497592588, 0.458972183009, 0.815669319596", \
                        "0.029737228293, 0.0306124451261, 0.0321301084427, 0.0346787615821, 0.0387797249387, 0.045034623181, 0.0550214880962, 0.0729412524812, 0.105276044649, 0.164011737595, 0.271102900363, 0.46665285517, 0.823808059031", \
                        "0.0357417314013, 0.0368347040175, 0.0387302388008, 0.0419138702345, 0.0470388553176, 0.0549068607498, 0.0664610886685, 0.0843626575563, 0.116718665519, 0.175498189008, 0.282640101097, 0.4782618832, 0.835609161284", \
                        "0.0429715737151, 0.0443478753122, 0.0467311562707, 0.0507269182096, 0.0571505952447, 0.0670014278391, 0.0814563133306, 0.101968935685, 0.134233897734, 0.193007536523, 0.300175492483, 0.495842441899, 0.853319335126", \
                        "0.0514719256285, 0.0532234239641, 0.0562504187837, 0.0613120771211, 0.0694177164648, 0.0818023596454, 0.0999221614158, 0.12555938364, 0.1611237279, 0.219742184756, 0.326867361143, 0.522547742546, 0.880086188082", \
                        "0.061068852042, 0.0633263391539, 0.0672195179634, 0.0737037742434, 0.0840351352938, 0.0997233529914, 0.122540732941, 0.15467199243, 0.198995299075, 0.260676860446, 0.367564248704, 0.563154463471, 0.920690826557", \
                        "0.0711660367955, 0.0741171186907, 0.0791914243848, 0.0876047060653, 0.100926835882, 0.120999267574, 0.149949887792, 0.190410251577, 0.245896220155, 0.321256923546, 0.42975670743, 0.625007301097, 0.982408791379", \
                        "0.0803931833194, 0.0843024814064, 0.0910020307255, 0.102061545875, 0.119457898372, 0.145438017418, 0.182528003731, 0.233842870233, 0.303620767246, 0.397786251322, 0.524655947802, 0.719397122166, 1.0763274791", \
                        "0.0860244958829, 0.091260213232, 0.100211303203, 0.114928907546, 0.137929160401, 0.171970154399, 0.220020391756, 0.285703028495, 0.374050351838, 0.492262252376, 0.650448641363, 0.863789185972, 1.21951161621", \
                        "0.0830770845865, 0.0901434787443, 0.102210044232, 0.12198110926, 0.152725198613, 0.197854065426, 0.260851326616, 0.345838544739, 0.458669386457, 0.607978876157, 0.806139550479, 1.07041162607, 1.43823048743");
                }
                rise_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.00091406509615, 0.00167103, 0.00305486791061, 0.00558471, 0.0102095944971, 0.0186645, 0.0341211691037, 0.062378, 0.114035373529, 0.208472, 0.38111397596, 0.696726");
                    values ("0.0122616986935, 0.0132264930821, 0.0149919204945, 0.0182164174911, 0.0241086758017, 0.034887061738, 0.0545842285194, 0.0905848264885, 0.156396500325, 0.276696594011, 0.496626903619, 0.898682902629, 1.63368197577", \
                        "0.0122616298882, 0.0132270817998, 0.0149916566149, 0.0182179592571, 0.024109474933, 0.0348870862108, 0.0545840791712, 0.0905845253558, 0.156393309476, 0.276702008846, 0.49662224597, 0.898676401786, 1.63368951437", \
                        "0.0122622691987, 0.0132272322387, 0.0149921353402, 0.0182181168839, 0.0241092409429, 0.0348859806004, 0.0545844058836, 0.0905862793527, 0.15639598115, 0.276701100871, 0.496631774421, 0.898687563771, 1.63368886067", \
                        "0.0133176348403, 0.0140976654407, 0.01557872632, 0.0184246973739, 0.0241130375721, 0.0348862661241, 0.0545827025369, 0.0905853445796, 0.156396399093, 0.27669841864, 0.496625059247, 0.898692156147, 1.63369658421", \
                        "0.0166143892046, 0.0172095100466, 0.0183876142564, 0.0207596487405, 0.0255663814906, 0.0352262312065, 0.0545849994754, 0.0905865047936, 0.156395447287, 0.276700996409, 0.496630944942, 0.898682414029, 1.63369465006", \
                        "0.0222130304567, 0.022963785235, 0.0242824604379, 0.0260671463552, 0.0298707963099, 0.0381662199493, 0.0555129186399, 0.0905857712661, 0.156397401031, 0.276702628206, 0.496627478305, 0.898679350676, 1.63369794297", \
                        "0.0292285583707, 0.0301173523714, 0.0316663038646, 0.0343033859378, 0.0386397767062, 0.0452633959372, 0.0601186953427, 0.0919298573606, 0.156395334417, 0.276696939263, 0.4966309798, 0.898673621184, 1.63367636277", \
                        "0.0392420063282, 0.0403123428979, 0.0421760235292, 0.0453290197866, 0.0504645285539, 0.0585366864123, 0.0709694747815, 0.0984782430823, 0.1577226004, 0.276698774853, 0.496626971201, 0.898689130388, 1.63370035901", \
                        "0.0534542532761, 0.054763808024, 0.0570372145336, 0.0608610515746, 0.0670526078204, 0.0766974614837, 0.0912389807921, 0.114198179337, 0.166244561392, 0.277466745435, 0.496625870066, 0.898685144269, 1.63370755956", \
                        "0.0736583488558, 0.0752724870892, 0.0780666234574, 0.0827531945733, 0.0903108716175, 0.101990756288, 0.119422228548, 0.144909094924, 0.188018845704, 0.28742447979, 0.496652259088, 0.898691143093, 1.63367266706", \
                        "0.102443584266, 0.104459171022, 0.107931399344, 0.113737794544, 0.123037785807, 0.137327192873, 0.15849416745, 0.189070322034, 0.232951298482, 0.316289551798, 0.506356110669, 0.89870114172, 1.63369986733", \
                        "0.143455004199, 0.146014771657, 0.150410873054, 0.157707484384, 0.169303464996, 0.186962077069, 0.212898726517, 0.250044170927, 0.302642849569, 0.378741029948, 0.54270596161, 0.905076962779, 1.63369813431", \
                        "0.201557547732, 0.204916507026, 0.210650679442, 0.220079053595, 0.234842129607, 0.256989088989, 0.289103981112, 0.334635138789, 0.398477742874, 0.488055504144, 0.627135885699, 0.947541517089, 1.63540339373");
                }
                fall_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.00091406509615, 0.00167103, 0.00305486791061, 0.00558471, 0.0102095944971, 0.0186645, 0.0341211691037, 0.062378, 0.114035373529, 0.208472, 0.38111397596, 0.696726");
                    values ("0.00787294934457, 0.00849606931136, 0.00963519334197, 0.011717944983, 0.0155291078449, 0.0224979777937, 0.0352400499895, 0.0585378934054, 0.101129015693, 0.178991622816, 0.321334860063, 0.581570979236, 1.05729564836", \
                        "0.00787376837087, 0.00849653281488, 0.00963508115812, 0.0117184951077, 0.0155292610328, 0.0224981370999, 0.0352404242792, 0.0585362478033, 0.101128865701, 0.178995550978, 0.321334523353, 0.581560119737, 1.05729483318", \
                        "0.00840051024546, 0.0089288076149, 0.00992355538727, 0.0118182278902, 0.0155284211793, 0.0224984867645, 0.0352403789742, 0.0585367617767, 0.101128119538, 0.178991150598, 0.321343772711, 0.581574675148, 1.05730398348", \
                        "0.0105562681447, 0.0109634658929, 0.0117579858115, 0.0133305275935, 0.0164796842254, 0.0227694969854, 0.0352411555441, 0.0585372380174, 0.101129630047, 0.178993811409, 0.321330997146, 0.581576594912, 1.05730953777", \
                        "0.013641640491, 0.0142189106558, 0.015226528195, 0.0169287740717, 0.0195885042207, 0.0249380284351, 0.0360810152454, 0.0585385721001, 0.101131331908, 0.178995877439, 0.321343955334, 0.581568846153, 1.05730792748", \
                        "0.0177334709292, 0.0184444168732, 0.0196779233168, 0.0217548763598, 0.0251233590505, 0.0303370086926, 0.0397680024014, 0.0599857100437, 0.10113023354, 0.178991983567, 0.321345751244, 0.581576770718, 1.05730984268", \
                        "0.0233195860198, 0.0241980208929, 0.0257183454162, 0.0282698356179, 0.0323845219416, 0.0387698646314, 0.0483257805937, 0.0655816900026, 0.102963805412, 0.178994632876, 0.321345802598, 0.581579153141, 1.05726515399", \
                        "0.0310169953268, 0.0321051184886, 0.0339836587187, 0.037123577167, 0.0421707493264, 0.0499538296879, 0.0615426660653, 0.0783936630899, 0.110773720826, 0.180685107653, 0.321337573813, 0.581580094517, 1.05731582805", \
                        "0.0417632636179, 0.0431104316282, 0.0454295909802, 0.0492971329582, 0.0554878121595, 0.064996717226, 0.0790887556396, 0.0994407302775, 0.12913208686, 0.190748629482, 0.32226518794, 0.581582005156, 1.05729295921", \
                        "0.056945022103, 0.0586189776962, 0.0614893480363, 0.0662550758311, 0.0738477289082, 0.0854638324262, 0.102615241549, 0.127300010672, 0.162301096948, 0.21605781441, 0.333939803415, 0.581642109203, 1.05729598493", \
                        "0.0785693895853, 0.0806628757185, 0.0842433713799, 0.0901448892552, 0.0994795119976, 0.113668057067, 0.1345333523, 0.164504740167, 0.206880308512, 0.266396273435, 0.367460850563, 0.592806344334, 1.05728897386", \
                        "0.109464332344, 0.112121048722, 0.116644307645, 0.124038975053, 0.135621325133, 0.153020819711, 0.178415492737, 0.214786330319, 0.266165268591, 0.338122833284, 0.438973153638, 0.634982904256, 1.06447331639", \
                        "0.15355048837, 0.15699665961, 0.162824923647, 0.172279793871, 0.186860968905, 0.208448461075, 0.239508690485, 0.283647270816, 0.345899279126, 0.433073347831, 0.554583752168, 0.7319691108, 1.11363531255");
                }
            }
        }
    }
}
