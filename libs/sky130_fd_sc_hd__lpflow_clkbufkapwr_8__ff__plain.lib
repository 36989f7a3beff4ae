/* usable-droop NLDM tables: corner ff, netlist plain, supply 1.95 V;
   units, thresholds, slew derate, process and temperature read from the kit Liberty sky130_fd_sc_hd__ff_n40C_1v95.
   Supply on KAPWR (the outputs' related_power_pin, the rail the runs swept); held: VGND at 0 V, VPWR at 1.95 V; wells on their rails.
   max_transition of an input is the largest input slew characterised; of an output, the largest
   transition its own tables reach; max_capacitance (every output) is the largest load
   characterised: the tables' own ends, not limits of the cell. */
library ("usable_droop_sky130_fd_sc_hd__lpflow_clkbufkapwr_8__ff__plain") {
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
    voltage_map ("KAPWR", 1.95);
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
    cell ("sky130_fd_sc_hd__lpflow_clkbufkapwr_8") {
        area : 13.7632;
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
            capacitance : 0.00347352055474;
            max_transition : 1.5;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : output;
            function : "(A)";
            power_down_function : "(!KAPWR+VGND)";
            max_transition : 1.50929535842;
            max_capacitance : 1.24238;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000959202793991, 0.00184014, 0.0035301347442, 0.00677223, 0.0129918831911, 0.0249237, 0.0478137406879, 0.0917261, 0.175967932834, 0.337578, 0.647611114512, 1.24238");
                    values ("0.0447551649141, 0.0455738786908, 0.0470226519997, 0.0494965349502, 0.0535955867771, 0.0603715824899, 0.0718613688102, 0.0922631770424, 0.130144655305, 0.202056178517, 0.339486604344, 0.602879118236, 1.10839665505", \
                        "0.0463345401855, 0.0471531332307, 0.0486024009401, 0.0510752279909, 0.0551740192172, 0.0619492798789, 0.0734358713523, 0.0938360119305, 0.131724891139, 0.203644408111, 0.341044609606, 0.604352371765, 1.10981331524", \
                        "0.0487731266413, 0.0495921246169, 0.0510406037288, 0.0535126303185, 0.0576108632827, 0.0643832995171, 0.0758618986635, 0.0962510366283, 0.134142354381, 0.206078683733, 0.343542753419, 0.606896819213, 1.11235572437", \
                        "0.0525559319937, 0.0533745543422, 0.0548242495093, 0.0572961759735, 0.0613922731943, 0.068155873233, 0.0796118873027, 0.099976221809, 0.137865427248, 0.209828645526, 0.347351900718, 0.610844936144, 1.11602013754", \
                        "0.0584429995028, 0.0592601006978, 0.0607037088134, 0.0631616858904, 0.0672416153296, 0.0739782397887, 0.0853933614134, 0.105719536816, 0.143603681337, 0.215597888971, 0.353152032577, 0.616664515081, 1.12136653218", \
                        "0.0667520114203, 0.067607554189, 0.0691096244653, 0.0716277450987, 0.0757438390873, 0.0824836336095, 0.0938671379037, 0.114140983356, 0.151994217794, 0.22400647609, 0.361577266634, 0.624969188502, 1.12976892878", \
                        "0.07588362416, 0.0768332017573, 0.0785016191194, 0.0812956537948, 0.0857650766186, 0.0928225800205, 0.10440483771, 0.124689596143, 0.16246685207, 0.234453763819, 0.372083955718, 0.63565679471, 1.1409319097", \
                        "0.0852231110287, 0.0862758592605, 0.0881357544345, 0.0912611855554, 0.0962306400684, 0.103855698222, 0.115838564396, 0.136296028057, 0.174081188441, 0.24598276473, 0.38359744529, 0.64718898986, 1.15253058006", \
                        "0.0939154451544, 0.0950622378206, 0.09711363511, 0.100601812688, 0.10618689952, 0.114667033271, 0.127429445362, 0.148230890229, 0.185953489027, 0.25785607461, 0.395392246529, 0.658973265596, 1.16437187547", \
                        "0.100546864647, 0.101773384961, 0.103992241798, 0.107835551473, 0.114092253601, 0.123637739442, 0.137691040166, 0.159288712168, 0.1970597501, 0.26874030453, 0.406303516438, 0.669816781292, 1.17521151737", \
                        "0.102909622293, 0.10420823377, 0.106572187584, 0.110738285536, 0.117663975723, 0.128405023799, 0.144182060568, 0.167355993802, 0.205524176148, 0.276932254053, 0.41428597904, 0.677826189304, 1.18313272671", \
                        "0.0975930886361, 0.0989586639161, 0.101456801995, 0.105906103223, 0.11347248693, 0.125492663355, 0.143318003027, 0.16901027498, 0.208441333509, 0.279647837047, 0.416647912479, 0.680048279634, 1.18531830556", \
                        "0.0791528035873, 0.080569447598, 0.0831986245751, 0.0879139654667, 0.096093559822, 0.109415771973, 0.129610605623, 0.158703694223, 0.201100550098, 0.272633103775, 0.409190223145, 0.672249214282, 1.17745831799");
                }
                cell_fall ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000959202793991, 0.00184014, 0.0035301347442, 0.00677223, 0.0129918831911, 0.0249237, 0.0478137406879, 0.0917261, 0.175967932834, 0.337578, 0.647611114512, 1.24238");
                    values ("0.0699321438211, 0.0707603563479, 0.0722393145496, 0.0747693135951, 0.0788555203741, 0.0850732807594, 0.0942173045927, 0.107997661868, 0.130133390539, 0.168579458766, 0.239987655255, 0.376472957486, 0.63855411325", \
                        "0.0717921091649, 0.0726183053696, 0.0740967256559, 0.0766250792451, 0.0807093294959, 0.0869249753075, 0.096068750443, 0.109852203854, 0.131993648816, 0.17046210978, 0.241907025614, 0.378169807819, 0.639896848246", \
                        "0.0746996003838, 0.0755258653006, 0.0770038828921, 0.07952907466, 0.0836097843815, 0.089821860469, 0.0989613737047, 0.112743087369, 0.134891158715, 0.17337028162, 0.244845531845, 0.381285821457, 0.64294610307", \
                        "0.079245165276, 0.080071063651, 0.0815481685549, 0.0840712770539, 0.0881488074596, 0.0943553272635, 0.103488142453, 0.117266189513, 0.1394153716, 0.177902913373, 0.249402438368, 0.385933264182, 0.64752030525", \
                        "0.0863398499972, 0.0871656099608, 0.0886417697787, 0.0911637283645, 0.0952389251848, 0.101438659244, 0.110559377545, 0.124328197992, 0.146478466263, 0.184976392827, 0.256495982154, 0.393071491408, 0.655024189477", \
                        "0.0973758584981, 0.0982008833955, 0.0996764062196, 0.102196313962, 0.106266451979, 0.112453888425, 0.121558535714, 0.135315632777, 0.157469293806, 0.195981654935, 0.267529752041, 0.404184164458, 0.666290587768", \
                        "0.114444101229, 0.115255004191, 0.116722194253, 0.119226649267, 0.12328287777, 0.129453132592, 0.13852705259, 0.152277190426, 0.174439640694, 0.212975027703, 0.284540646815, 0.421208313698, 0.683279327347", \
                        "0.138094050709, 0.138963602735, 0.140527836417, 0.143205292004, 0.147534043507, 0.154080662526, 0.163495220708, 0.177404597026, 0.199644728495, 0.238204829477, 0.30976964408, 0.446397844959, 0.708248176418", \
                        "0.167868068357, 0.16881146342, 0.170507486278, 0.173433107928, 0.178213888644, 0.18552279443, 0.196009509132, 0.210920176404, 0.233848031185, 0.272675337984, 0.344190151374, 0.480800292815, 0.742869141257", \
                        "0.205344457391, 0.206357688564, 0.208199878048, 0.211397539256, 0.216663936894, 0.224839565662, 0.236703216891, 0.253218087082, 0.277321992513, 0.316821856698, 0.388629555976, 0.525078141914, 0.787052048436", \
                        "0.252802547397, 0.253900602008, 0.255895277879, 0.259374377431, 0.265154505126, 0.274241643622, 0.287677419221, 0.306377267232, 0.332552921643, 0.373189509802, 0.445136535578, 0.581808978554, 0.843549841458", \
                        "0.313943588598, 0.315125905066, 0.317272542725, 0.32104228421, 0.327350975178, 0.33737322537, 0.352453665695, 0.373741607269, 0.402950210317, 0.445752094581, 0.518230293895, 0.654556883215, 0.916519741221", \
                        "0.394721195296, 0.395967930499, 0.398262347269, 0.402330478367, 0.409186984667, 0.420186413372, 0.436965180037, 0.46110186759, 0.49415049828, 0.540544389729, 0.614497102806, 0.750509529129, 1.01206680959");
                }
                rise_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000959202793991, 0.00184014, 0.0035301347442, 0.00677223, 0.0129918831911, 0.0249237, 0.0478137406879, 0.0917261, 0.175967932834, 0.337578, 0.647611114512, 1.24238");
                    values ("0.0108358259716, 0.011409600825, 0.012465823341, 0.0144022224468, 0.0179753756273, 0.024727972851, 0.0379659028922, 0.0644385226361, 0.116852238296, 0.218588680537, 0.414121434929, 0.789220630027, 1.50879507622", \
                        "0.0108364822768, 0.0114091551894, 0.0124648966003, 0.0144020772411, 0.0179739681659, 0.0247282464587, 0.0379657787652, 0.0644376970391, 0.11685265775, 0.218591899937, 0.414118251052, 0.789215132523, 1.50879452507", \
                        "0.0108361255866, 0.011408845548, 0.0124660138716, 0.0144013061329, 0.0179745721496, 0.0247303085393, 0.0379692879815, 0.0644412759173, 0.116852248241, 0.218587870589, 0.414120070534, 0.789224697637, 1.50876950386", \
                        "0.0108380225237, 0.0114079570493, 0.0124643699821, 0.0144010518227, 0.0179781055161, 0.0247361726687, 0.0379795466639, 0.0644469407903, 0.116854239338, 0.218592169003, 0.414121244508, 0.789222895097, 1.50878423799", \
                        "0.0108546637895, 0.011427118311, 0.0124901335653, 0.014433372741, 0.0180146041119, 0.024777785921, 0.0380138240459, 0.0644665387127, 0.116859346069, 0.218592934087, 0.414118765832, 0.789224932778, 1.50877932302", \
                        "0.0118465297483, 0.0123857829198, 0.0133799285411, 0.015208190908, 0.0186195686162, 0.0251738694282, 0.0382352441629, 0.0645562849922, 0.116881009681, 0.218596150205, 0.414126080969, 0.789216867223, 1.50878272519", \
                        "0.0137553137042, 0.0143440575462, 0.0153975490334, 0.0172459867817, 0.0205399336614, 0.0267716921793, 0.0392686285291, 0.0650259947006, 0.116988443503, 0.218599603757, 0.414127446956, 0.789219624006, 1.50879593749", \
                        "0.0160695288588, 0.0167269936875, 0.0178984515098, 0.0199055746588, 0.0232646451827, 0.0292329786575, 0.0410887573711, 0.0660723727928, 0.117411486284, 0.218694925142, 0.414124680847, 0.789221522608, 1.50879821245", \
                        "0.0188694777634, 0.019602817909, 0.0209212498671, 0.0231730484092, 0.0268335609961, 0.0328209320789, 0.0440165060081, 0.0677548880827, 0.11814311667, 0.21895957932, 0.414222441731, 0.78921407907, 1.50876867397", \
                        "0.0223092067386, 0.0230949258817, 0.0245505325493, 0.0270922777164, 0.0312094066398, 0.0376234094002, 0.0484641797461, 0.0707254132083, 0.119351921109, 0.21936812055, 0.414430343827, 0.78931142052, 1.50878647702", \
                        "0.0266402366519, 0.0274408390196, 0.0289749045425, 0.0317756819667, 0.0364402946651, 0.0436039685513, 0.0547309846824, 0.0756145265423, 0.121730993584, 0.219999969422, 0.414699859836, 0.789523801307, 1.50883036841", \
                        "0.0322910708048, 0.0330630121727, 0.034601161086, 0.0375549101365, 0.0427548734566, 0.0509008274903, 0.0630298011673, 0.0831989472213, 0.126270284873, 0.221444579161, 0.415033508403, 0.789772921917, 1.50905672682", \
                        "0.0399393437913, 0.0406569987076, 0.042129090224, 0.0451042009183, 0.0507094837138, 0.0599699429316, 0.0736852155242, 0.0944973766276, 0.134525644892, 0.22495081618, 0.415824275356, 0.790113880764, 1.50929535842");
                }
                fall_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000959202793991, 0.00184014, 0.0035301347442, 0.00677223, 0.0129918831911, 0.0249237, 0.0478137406879, 0.0917261, 0.175967932834, 0.337578, 0.647611114512, 1.24238");
                    values ("0.0127845096944, 0.0133340909072, 0.0143157501166, 0.0159766476206, 0.018584413093, 0.0225184581271, 0.0289247491756, 0.0407242600736, 0.0637557750626, 0.109873620521, 0.201922266027, 0.381581368814, 0.727310067706", \
                        "0.0127845247818, 0.0133341155482, 0.0143161691146, 0.0159765042282, 0.0185850660125, 0.0225180935139, 0.0289267812732, 0.0407252734288, 0.0637531980117, 0.109877481574, 0.201913027566, 0.381554203557, 0.727291523328", \
                        "0.0127842505576, 0.0133342615895, 0.0143161200498, 0.015976059864, 0.0185846389916, 0.0225195379098, 0.0289288311674, 0.0407286811156, 0.0637585422271, 0.109879741844, 0.201906872495, 0.381582199817, 0.727321748912", \
                        "0.0127839403821, 0.0133340234801, 0.0143158211197, 0.015976847465, 0.018585605307, 0.0225208627543, 0.0289340500375, 0.0407335199049, 0.0637582924053, 0.109877393769, 0.201930083752, 0.381577274998, 0.727268479756", \
                        "0.0127844098714, 0.0133341481177, 0.0143156643552, 0.0159767055709, 0.0185869460824, 0.0225275861907, 0.0289491356291, 0.0407461711192, 0.0637683898494, 0.109878680991, 0.201913914186, 0.381585642729, 0.727319317772", \
                        "0.0127851546371, 0.0133348664817, 0.0143173352851, 0.0159797312504, 0.0185943474512, 0.0225472702103, 0.0289809907074, 0.0407820774254, 0.0637844984897, 0.109888203071, 0.201930292881, 0.381577549436, 0.727316805155", \
                        "0.0128951300282, 0.0134461909741, 0.0144298564632, 0.016097031155, 0.0187219612441, 0.0226856935337, 0.0291142926562, 0.0408792487562, 0.06384329466, 0.109905978519, 0.201938679281, 0.381548054261, 0.727288805644", \
                        "0.0149731771657, 0.0155099968731, 0.0164781103501, 0.0181390526538, 0.0207586617197, 0.024575117799, 0.0305975955758, 0.0418119751801, 0.0643153529779, 0.110094993437, 0.201958741405, 0.381557256846, 0.727261685234", \
                        "0.0179528872235, 0.0184986736479, 0.0195046899867, 0.0212829467598, 0.0241844808676, 0.0284511777237, 0.0346116302771, 0.0452622929619, 0.0666631345226, 0.111227294886, 0.202250552397, 0.381578741532, 0.727313995122", \
                        "0.0218837559522, 0.0224306926534, 0.0234551744769, 0.0253185607378, 0.0284945057086, 0.0333470470727, 0.0401075968153, 0.0505004128557, 0.0706933424508, 0.113804751597, 0.203428411817, 0.381878812868, 0.727331581451", \
                        "0.0269296041723, 0.0274579283866, 0.0284801443867, 0.0303971840031, 0.0337938123638, 0.0392580723248, 0.0470096463128, 0.0578938567483, 0.0770011767844, 0.117679632872, 0.20542516297, 0.382722417257, 0.727607924864", \
                        "0.03324154459, 0.0337430697556, 0.0347383118615, 0.0366704940864, 0.0402233110241, 0.0462243361222, 0.0551531599692, 0.0672870040887, 0.0861096957182, 0.124173119911, 0.208348012998, 0.38395621711, 0.72823900435", \
                        "0.041174971169, 0.0416372333782, 0.0425828291968, 0.0444870270461, 0.0481338987628, 0.0545582975739, 0.0646500718444, 0.0785628447863, 0.0982720692403, 0.134200729702, 0.213732411191, 0.385574385642, 0.729141122107");
                }
            }
        }
    }
}
