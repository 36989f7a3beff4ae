/* usable-droop NLDM tables: corner ff, netlist plain, supply 1.56 V;
   units, thresholds, slew derate, process and temperature read from the kit Liberty sky130_fd_sc_hd__ff_n40C_1v56.
   Supply on KAPWR (the outputs' related_power_pin, the rail the runs swept); held: VGND at 0 V, VPWR at 1.56 V; wells on their rails.
   max_transition of an input is the largest input slew characterised; of an output, the largest
   transition its own tables reach; max_capacitance (every output) is the largest load
   characterised: the tables' own ends, not limits of the cell. */
library ("usable_droop_sky130_fd_sc_hd__lpflow_clkinvkapwr_1__ff_n40C_1v56__plain") {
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
            capacitance : 0.00232544642335;
            max_transition : 1.5;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
            power_down_function : "(!KAPWR+VGND)";
            max_transition : 1.7902222869;
            max_capacitance : 0.227061;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000832532281656, 0.00138622, 0.0023081452654, 0.00384321, 0.00639920204955, 0.0106551, 0.0177413917591, 0.0295405, 0.049186850597, 0.0818993, 0.136367653633, 0.227061");
                    values ("0.0154455386447, 0.0175979692408, 0.0209899302351, 0.0263881318138, 0.035103386286, 0.0493597072314, 0.0728876054145, 0.111900365378, 0.176735566727, 0.284544418874, 0.46415000831, 0.763295247584, 1.26164906379", \
                        "0.0180329159879, 0.0201346121159, 0.0234956508217, 0.0288951920158, 0.0376401577484, 0.0519385611713, 0.0755080065268, 0.11456112666, 0.179437275983, 0.287325036781, 0.466758252468, 0.765593342349, 1.26395373166", \
                        "0.022103961933, 0.0241371146202, 0.0274403114167, 0.0328064553887, 0.0415552620206, 0.0558867492849, 0.0794994665017, 0.118595286424, 0.183514739307, 0.291462877484, 0.471042044372, 0.769819608318, 1.26686566129", \
                        "0.0282427454698, 0.0303873256083, 0.0335992862668, 0.0388925227397, 0.0476048333617, 0.0619421105176, 0.0855891176287, 0.124728763909, 0.18969470179, 0.297697094429, 0.477367162342, 0.77632231089, 1.27371561045", \
                        "0.0359863390225, 0.0388990511657, 0.042951760243, 0.0483223289511, 0.0569455272422, 0.0712398903424, 0.0948935756355, 0.134066427483, 0.1990754313, 0.307129524799, 0.486874901878, 0.785961624247, 1.28359698247", \
                        "0.046279598804, 0.050019012671, 0.0551988065732, 0.0621820292968, 0.0713424260233, 0.0855237795745, 0.109124818183, 0.14830142177, 0.213342372225, 0.321440533281, 0.501246618779, 0.800448825244, 1.2983780014", \
                        "0.0599434743467, 0.0647940619289, 0.0714888918846, 0.0804573871686, 0.0922169410502, 0.107451445297, 0.130910367481, 0.170021810471, 0.235058677498, 0.34318478954, 0.523039160339, 0.822322295872, 1.32042266408", \
                        "0.0780762305861, 0.0844194469595, 0.0931458354404, 0.104772529193, 0.119891231941, 0.139296587089, 0.164264530802, 0.203193826781, 0.268147783701, 0.376254336903, 0.556133801586, 0.855474557094, 1.3537025432", \
                        "0.102136672125, 0.110487344893, 0.121937497769, 0.137116089589, 0.156721398029, 0.181659295495, 0.213196511467, 0.25388476674, 0.318598392991, 0.426592830604, 0.606434058079, 0.905796507465, 1.40410702624", \
                        "0.134040119735, 0.145099649782, 0.160206776306, 0.180143192256, 0.205739595523, 0.238053993825, 0.278533217528, 0.329250808707, 0.395595128587, 0.503273547429, 0.682958115245, 0.982249669739, 1.48056686859", \
                        "0.176288987953, 0.191008869386, 0.211045375002, 0.237371290926, 0.270987678996, 0.313143482867, 0.365528148463, 0.430517280518, 0.5115192452, 0.620186283137, 0.79943883526, 1.09850656291, 1.59672429453", \
                        "0.232185123702, 0.251822915427, 0.278502878089, 0.31343376023, 0.357812856036, 0.413128659925, 0.481390491601, 0.565374446504, 0.66898616318, 0.797813489373, 0.97690289062, 1.27539741746, 1.77328191078", \
                        "0.306256833532, 0.332383400317, 0.367924515735, 0.414417180789, 0.473271392456, 0.546244427151, 0.635722330724, 0.745006053977, 0.878687003373, 1.04315986678, 1.24757056382, 1.5447669016, 2.0418802622");
                }
                cell_fall ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000832532281656, 0.00138622, 0.0023081452654, 0.00384321, 0.00639920204955, 0.0106551, 0.0177413917591, 0.0295405, 0.049186850597, 0.0818993, 0.136367653633, 0.227061");
                    values ("0.0138094377534, 0.0156352723158, 0.0185120397553, 0.0230392893324, 0.0302528527296, 0.0419586216994, 0.0612132667239, 0.0931063842439, 0.146089290505, 0.234170727907, 0.3808420814, 0.625538755477, 1.03269899604", \
                        "0.0156566957301, 0.0174676651696, 0.0203567162506, 0.0249302059606, 0.0322113692512, 0.0439828262644, 0.0632900849293, 0.0952234206847, 0.148245665387, 0.23641002599, 0.383082969033, 0.627159438395, 1.03432240803", \
                        "0.0186363753955, 0.0204636566019, 0.0233234759128, 0.0279085839343, 0.035242070044, 0.0470831608165, 0.0664527897951, 0.0984364039411, 0.151499907061, 0.23971517929, 0.386479199466, 0.630824064707, 1.03782250625", \
                        "0.0222760508735, 0.0246263165922, 0.0279779300063, 0.0326125745925, 0.0399528624843, 0.051846024669, 0.0712809955566, 0.103322064567, 0.156432715428, 0.244691002758, 0.391508582122, 0.635803212015, 1.04189611645", \
                        "0.0267201208538, 0.0296400707418, 0.0338111343093, 0.0395694210884, 0.0473030315825, 0.0591903727135, 0.078669315323, 0.110766675976, 0.16392718696, 0.252233836889, 0.39910515605, 0.64350882765, 1.05021625059", \
                        "0.0320977738855, 0.035744563707, 0.0409471649612, 0.0481317435137, 0.0577942676419, 0.0705581723529, 0.0900079249845, 0.122131476219, 0.175335627505, 0.263683133805, 0.410605736433, 0.655076111405, 1.061940866", \
                        "0.03848264137, 0.0430794809185, 0.049611746479, 0.0586059118451, 0.0706838876303, 0.0866142911973, 0.107468573688, 0.139522542547, 0.192725302294, 0.28109820506, 0.428057186228, 0.672583844036, 1.0795740076", \
                        "0.0458272514133, 0.0516863153981, 0.0599659439773, 0.0713042788766, 0.0864599718187, 0.106388947977, 0.132323305974, 0.166219382646, 0.219292782985, 0.307624470875, 0.454582672511, 0.699139765905, 1.10620920915", \
                        "0.0538226324581, 0.0613900146923, 0.0720059030987, 0.0864344996867, 0.105584195126, 0.130616643751, 0.163052477067, 0.204896563055, 0.259982642289, 0.348099241923, 0.494963242583, 0.739495695257, 1.14658910879", \
                        "0.0617092592252, 0.0716050206144, 0.0853808522614, 0.10394218744, 0.12836014001, 0.160014095805, 0.200756070721, 0.253051849039, 0.320170910101, 0.410001177372, 0.556526220716, 0.800889244638, 1.20791864051", \
                        "0.067887993933, 0.0809837945412, 0.0990796022338, 0.123236190888, 0.154693889378, 0.195073780807, 0.246584525837, 0.312239380866, 0.39603060014, 0.503256359899, 0.650583398512, 0.894434542508, 1.30118884902", \
                        "0.0693389595947, 0.0868414042856, 0.110872367401, 0.142682043484, 0.183675513544, 0.235710298276, 0.301382253473, 0.384317520797, 0.489410148214, 0.623134118382, 0.794029317246, 1.03724082458, 1.44324824733", \
                        "0.0607782571918, 0.0842977809923, 0.11646835481, 0.158777477782, 0.212802688532, 0.28060026796, 0.365162562147, 0.470777360112, 0.603388552421, 0.770925137124, 0.983823728305, 1.25581441731, 1.65997837743");
                }
                rise_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000832532281656, 0.00138622, 0.0023081452654, 0.00384321, 0.00639920204955, 0.0106551, 0.0177413917591, 0.0295405, 0.049186850597, 0.0818993, 0.136367653633, 0.227061");
                    values ("0.00890124288875, 0.0115216376199, 0.0158792411578, 0.0231355484933, 0.0352139034953, 0.0553165726622, 0.0887815267453, 0.144498982326, 0.237265415451, 0.391728539388, 0.648914679971, 1.07714331998, 1.79015189233", \
                        "0.00890119864219, 0.0115218215898, 0.0158803420017, 0.0231358842088, 0.0352140880355, 0.0553165795881, 0.0887826608279, 0.144499503565, 0.237266283356, 0.391729936792, 0.648912756321, 1.07714928052, 1.79015514661", \
                        "0.00921030033138, 0.0115387898095, 0.0158820415392, 0.023136469425, 0.035213763107, 0.0553159959745, 0.0887806936723, 0.14449745059, 0.237264866892, 0.391728237029, 0.648919568299, 1.07714226531, 1.79018628647", \
                        "0.0110809334786, 0.0129747174445, 0.0165733480374, 0.0231888262164, 0.0352136526756, 0.0553164185135, 0.0887829159573, 0.144497025405, 0.237264203065, 0.391728276725, 0.648915251017, 1.07716021379, 1.79017622786", \
                        "0.0149001378954, 0.0163791574995, 0.0192194029512, 0.0249162535276, 0.0356686090945, 0.0553179765169, 0.0887826803269, 0.144498216431, 0.237267565015, 0.391728476224, 0.64892053504, 1.07715327088, 1.79020133597", \
                        "0.0193508829942, 0.0216061343137, 0.0249040889876, 0.0293239798583, 0.0385417211908, 0.0562570708583, 0.0887809532247, 0.144498491921, 0.237267663012, 0.391727973471, 0.648922246326, 1.07715842137, 1.79019774469", \
                        "0.0257869998654, 0.0284837014787, 0.0323827468249, 0.0378881677449, 0.0454770214894, 0.0606971712206, 0.090222323018, 0.144501429865, 0.2372691445, 0.391730741743, 0.648923808074, 1.07714306255, 1.79017943154", \
                        "0.0349389208335, 0.0382336147817, 0.0429391581759, 0.0495078192049, 0.0585336052271, 0.0712322076389, 0.0967624984633, 0.146362922846, 0.237270842323, 0.391728726527, 0.648917555225, 1.07715911117, 1.79020285779", \
                        "0.0479014856297, 0.0519751335397, 0.0577516109987, 0.0657317723581, 0.0765630813742, 0.0911775579007, 0.112378863482, 0.155641642188, 0.239354295895, 0.391735469755, 0.648917915222, 1.07713476712, 1.79017543549", \
                        "0.0662714326233, 0.0713632491177, 0.078526335278, 0.0883559990487, 0.101562842333, 0.119154290926, 0.142639669846, 0.178323625299, 0.252075284417, 0.39370039523, 0.648910145737, 1.07716307974, 1.79018636939", \
                        "0.0923237022421, 0.0987700137135, 0.10775971324, 0.119980437902, 0.136274460233, 0.1577751617, 0.186085963445, 0.223711817045, 0.284570155259, 0.410548950084, 0.650340313789, 1.07716279507, 1.79016995525", \
                        "0.129168960982, 0.137497517178, 0.148974814068, 0.164367581807, 0.184687383562, 0.211244780356, 0.245866906233, 0.291218826857, 0.351385791581, 0.456455745291, 0.671743080871, 1.0777122941, 1.79021290084", \
                        "0.180916117008, 0.191991718174, 0.207012131042, 0.226799006954, 0.252477321917, 0.285638910138, 0.32843511752, 0.383898060904, 0.456383276329, 0.553317479096, 0.735676071767, 1.10338326389, 1.7902222869");
                }
                fall_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000832532281656, 0.00138622, 0.0023081452654, 0.00384321, 0.00639920204955, 0.0106551, 0.0177413917591, 0.0295405, 0.049186850597, 0.0818993, 0.136367653633, 0.227061");
                    values ("0.00659775113183, 0.00858115493311, 0.0118855937025, 0.0173898926797, 0.0265557452576, 0.0418200737594, 0.0672363144697, 0.109552027047, 0.180017850775, 0.297347006911, 0.492709701876, 0.817971480558, 1.35959919746", \
                        "0.00660758160614, 0.00858083692268, 0.0118852539621, 0.0173888928012, 0.026555576448, 0.0418195714998, 0.0672344167824, 0.10955572275, 0.18001950416, 0.29734887573, 0.492695074334, 0.817998264035, 1.35961835903", \
                        "0.00757168855298, 0.00917290032612, 0.0120951457811, 0.0173900542558, 0.0265565875166, 0.0418199461828, 0.0672367626258, 0.109553924449, 0.180017808536, 0.297341493271, 0.492705021029, 0.817971540547, 1.35962198312", \
                        "0.00978078393924, 0.0112897917453, 0.0136746167573, 0.0182542833497, 0.0267051190786, 0.0418186194629, 0.0672340807202, 0.109553602156, 0.180015772654, 0.297340640973, 0.492691567283, 0.817989538903, 1.35959049403", \
                        "0.0126160753575, 0.0145340933322, 0.0172931172085, 0.0211923936637, 0.0285200274445, 0.042303455402, 0.0672372357627, 0.109552831179, 0.180021090865, 0.297342463409, 0.492702103621, 0.817975441468, 1.35961599639", \
                        "0.0164792802323, 0.018841633886, 0.0222123447182, 0.0269218589453, 0.0334379396614, 0.0453987468702, 0.0681638961576, 0.109556797294, 0.180021345247, 0.297347925808, 0.492710716101, 0.817997396796, 1.35960523643", \
                        "0.021776591819, 0.0246962166306, 0.0288388027334, 0.0345819367951, 0.0424185569015, 0.0531652377056, 0.0730035771281, 0.110943931987, 0.180023692585, 0.297352553802, 0.492714851784, 0.817984391151, 1.35962132533", \
                        "0.0291089902028, 0.0327280458187, 0.0378298454945, 0.0448579286925, 0.05438830458, 0.0671898024061, 0.0848290727145, 0.118110390113, 0.181771585302, 0.297340305759, 0.492711431574, 0.817985425556, 1.35962203072", \
                        "0.0393860244044, 0.0438745370164, 0.050162921469, 0.0587743332428, 0.0703966052983, 0.0859249224195, 0.106586586119, 0.135653030361, 0.191951439319, 0.299227934302, 0.49271617428, 0.817993983165, 1.35960112148", \
                        "0.0539083778901, 0.0595119580203, 0.0672837489728, 0.0778477624192, 0.0920265583224, 0.110910945241, 0.135942560037, 0.16909732993, 0.217482338131, 0.313130754672, 0.494316483429, 0.818006118633, 1.3595966582", \
                        "0.0745213050811, 0.0816042278215, 0.0912928317664, 0.104299520949, 0.121614847798, 0.144586468593, 0.17496366448, 0.215078406007, 0.268121527067, 0.349696013985, 0.512572466958, 0.818930642779, 1.3596097567", \
                        "0.103787994712, 0.11290501895, 0.125164365309, 0.141340138439, 0.162579374984, 0.190547646909, 0.227433387029, 0.276077181037, 0.340179283864, 0.424960243859, 0.564228052098, 0.841728936181, 1.35976771176", \
                        "0.145257593082, 0.157207810406, 0.173028283744, 0.193506637452, 0.219850580966, 0.254048747438, 0.298864711867, 0.357848478138, 0.435576538517, 0.537951354224, 0.673696504981, 0.9135414911, 1.38624639074");
                }
            }
        }
    }
}
