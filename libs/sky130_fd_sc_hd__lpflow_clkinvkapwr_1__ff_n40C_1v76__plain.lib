/* usable-droop NLDM tables: corner ff, netlist plain, supply 1.76 V;
   units, thresholds, slew derate, process and temperature read from the kit Liberty sky130_fd_sc_hd__ff_n40C_1v76.
   Supply on KAPWR (the outputs' related_power_pin, the rail the runs swept); held: VGND at 0 V, VPWR at 1.76 V; wells on their rails.
   max_transition of an input is the largest input slew characterised; of an output, the largest
   transition its own tables reach; max_capacitance (every output) is the largest load
   characterised: the tables' own ends, not limits of the cell. */
library ("usable_droop_sky130_fd_sc_hd__lpflow_clkinvkapwr_1__ff_n40C_1v76__plain") {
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
    voltage_map ("KAPWR", 1.76);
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
            capacitance : 0.00241957495007;
            max_transition : 1.5;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
            power_down_function : "(!KAPWR+VGND)";
            max_transition : 1.60638947399;
            max_capacitance : 0.259104;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000841742240831, 0.00141706, 0.00238559314763, 0.0040161, 0.00676103925517, 0.0113821, 0.0191615776548, 0.0322582, 0.0543060870995, 0.0914233, 0.153909527721, 0.259104");
                    values ("0.0127034736034, 0.0144184912497, 0.0171909765363, 0.0216649707803, 0.0289521577836, 0.0409694140528, 0.0609875135341, 0.0945240680569, 0.150860687837, 0.245594952968, 0.405022448799, 0.673683436907, 1.12599585226", \
                        "0.0150676235688, 0.0167183255667, 0.0194373132018, 0.0238895114932, 0.0311906709074, 0.0432437210627, 0.0633013616296, 0.0968758976032, 0.153248335059, 0.248033436347, 0.407429398257, 0.675530261575, 1.12785543688", \
                        "0.0186446045596, 0.0203624562256, 0.0229968309111, 0.027388388284, 0.0346690922016, 0.0467396437748, 0.0668345306063, 0.100448672987, 0.156859772624, 0.251685847636, 0.411184940265, 0.679591290375, 1.1312230454", \
                        "0.0228000308064, 0.0251344306825, 0.028450021703, 0.0328629946021, 0.0400731952239, 0.0521234238806, 0.0722376207298, 0.105887400039, 0.162339708866, 0.257210046437, 0.416780005467, 0.685251906259, 1.13678903709", \
                        "0.0281677406796, 0.0310930927931, 0.0352214871417, 0.0408932077192, 0.0484514412522, 0.0604219216936, 0.0805139903681, 0.114183179798, 0.170669290953, 0.265582137211, 0.425208680097, 0.693768488269, 1.1456106991", \
                        "0.0350353807947, 0.0387476306125, 0.0439641962301, 0.0510800366094, 0.0605943665253, 0.0732112299301, 0.0932073487187, 0.126849978153, 0.183350616884, 0.278296354546, 0.437965739627, 0.706611776893, 1.15865028966", \
                        "0.0437763172574, 0.0485197718588, 0.0551708978122, 0.0641987005409, 0.0761677300193, 0.0918598274299, 0.112689288263, 0.146214398137, 0.20267780377, 0.297631103272, 0.457334553547, 0.72603446905, 1.17821119645", \
                        "0.0549019231164, 0.0609617131877, 0.069472473403, 0.0809997751438, 0.0962034324961, 0.11595324169, 0.141515360383, 0.175850801511, 0.232167859117, 0.327067060632, 0.486766685901, 0.755494956406, 1.2077539915", \
                        "0.0691812586071, 0.0768648801026, 0.0877159779581, 0.102452773432, 0.121867444439, 0.146949537247, 0.179094076569, 0.220398050963, 0.277210411999, 0.371922250827, 0.531536914776, 0.800256414263, 1.25255126335", \
                        "0.0878180210472, 0.0974360561864, 0.111127642669, 0.129870816864, 0.154664906147, 0.186673506276, 0.227458830291, 0.279312477372, 0.345716310743, 0.440340519457, 0.599707952153, 0.86830107238, 1.32056445496", \
                        "0.112658198195, 0.124504199932, 0.141537055804, 0.165123438171, 0.196615515862, 0.237469607695, 0.289479614604, 0.35518605985, 0.438373990504, 0.544826716029, 0.703599177628, 0.971848319053, 1.42393340482", \
                        "0.146519227616, 0.160870140033, 0.181738271796, 0.211008768587, 0.250587735311, 0.302459647925, 0.368825738754, 0.452545685383, 0.557789215303, 0.690821217591, 0.862127552073, 1.12956262512, 1.58117638886", \
                        "0.193725810837, 0.210808584013, 0.235978048358, 0.271767965137, 0.320843245906, 0.386047196163, 0.470345418818, 0.577160228495, 0.711126774906, 0.879114342722, 1.09149772046, 1.3700573684, 1.82053792351");
                }
                cell_fall ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000841742240831, 0.00141706, 0.00238559314763, 0.0040161, 0.00676103925517, 0.0113821, 0.0191615776548, 0.0322582, 0.0543060870995, 0.0914233, 0.153909527721, 0.259104");
                    values ("0.0120268181311, 0.0136512301708, 0.0162626358146, 0.0204346127399, 0.0271362832965, 0.0380778705406, 0.0562150147717, 0.0865460228345, 0.13746630143, 0.22305262746, 0.367127325527, 0.609886695465, 1.01853659353", \
                        "0.013640711807, 0.0152290078427, 0.0178245701107, 0.0220173174218, 0.0287769777335, 0.0397899681306, 0.0579897834614, 0.088368633462, 0.139328696215, 0.224982782587, 0.369057601994, 0.611562431061, 1.0202214772", \
                        "0.0157865103601, 0.0176986075435, 0.0204100499007, 0.0245732929206, 0.0313574010109, 0.0424330790385, 0.0607031108459, 0.091140335629, 0.142146069731, 0.227847678734, 0.371995851601, 0.614495936224, 1.02315303238", \
                        "0.0181225313035, 0.0204711356359, 0.0238823096902, 0.0286610702784, 0.035434403429, 0.0465339282466, 0.0648644316631, 0.0953658052139, 0.146426190721, 0.232173788678, 0.376369367219, 0.618928694423, 1.02695920122", \
                        "0.0206778011572, 0.0235708564572, 0.0277736761604, 0.0336769068277, 0.0417274813794, 0.0529249833522, 0.0712706342096, 0.101824397134, 0.152939512972, 0.238736826985, 0.382984061388, 0.625661490878, 1.0340700058", \
                        "0.0232970049077, 0.0268869856988, 0.032085257564, 0.03937994598, 0.0493421516301, 0.0626660830814, 0.0811724603926, 0.111722016247, 0.162874446357, 0.248716563281, 0.393009497592, 0.635748275877, 1.04422060788", \
                        "0.0256568408467, 0.0301439817066, 0.0366170892824, 0.0456689830832, 0.058008067416, 0.07450930349, 0.0962903833158, 0.126942771487, 0.178059581872, 0.263915902306, 0.408240936318, 0.65103038867, 1.05958697153", \
                        "0.0271743365747, 0.032813778638, 0.0409225786986, 0.052218015871, 0.0675595501074, 0.0880261935955, 0.11500452303, 0.150324299119, 0.201338995403, 0.287112823604, 0.431422992954, 0.674226380765, 1.08283548091", \
                        "0.0268890874376, 0.0339898739237, 0.0441826565135, 0.0583424920033, 0.0775044108161, 0.102973809, 0.136451517788, 0.180180001683, 0.237151592381, 0.322602652206, 0.466762869632, 0.709512883029, 1.11813049024", \
                        "0.0232835496428, 0.0322118151989, 0.0450247898426, 0.0628081611753, 0.086824875314, 0.118639867249, 0.160308982761, 0.214563115806, 0.285047324379, 0.377067637242, 0.52075296987, 0.763262298076, 1.17177408311", \
                        "0.0140388542383, 0.0252010648625, 0.0412493942971, 0.0635545076868, 0.0936835447331, 0.133535207608, 0.185568545403, 0.253074927191, 0.340481564901, 0.453688196514, 0.603479573877, 0.845304078253, 1.25344497678", \
                        "-0.00432686561212, 0.00949518445829, 0.0294461731153, 0.0572848600454, 0.0949983168636, 0.144937788709, 0.210068234399, 0.294321197638, 0.403026575751, 0.543322008739, 0.724774268364, 0.970846955948, 1.37801847252", \
                        "-0.0370222116015, -0.0201400255204, 0.00439730912556, 0.0388549237488, 0.0858070809877, 0.148244568938, 0.229805810326, 0.335204633349, 0.470784368821, 0.645161422448, 0.869866398506, 1.16037116824, 1.56845300785");
                }
                rise_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000841742240831, 0.00141706, 0.00238559314763, 0.0040161, 0.00676103925517, 0.0113821, 0.0191615776548, 0.0322582, 0.0543060870995, 0.0914233, 0.153909527721, 0.259104");
                    values ("0.00708371322938, 0.00919228342413, 0.0127392886856, 0.0187025010132, 0.0287361942493, 0.0456197860188, 0.0740342486782, 0.12186035067, 0.202372420143, 0.337907097193, 0.566076871226, 0.950195193807, 1.59682950256", \
                        "0.00730064778672, 0.00920121817515, 0.0127396244217, 0.0187032645652, 0.0287367867091, 0.0456186987288, 0.0740322605182, 0.121859914556, 0.202373692047, 0.337908313635, 0.566075020311, 0.950202675192, 1.59683687549", \
                        "0.00881284951046, 0.0103267432335, 0.0132448516698, 0.0187112825292, 0.0287371142592, 0.045619981008, 0.0740341001845, 0.121858947354, 0.202370659402, 0.337911818342, 0.566079799256, 0.950197386209, 1.59686732724", \
                        "0.0118031181728, 0.0129245762749, 0.0152601783921, 0.0199939883883, 0.0289983551667, 0.0456192530022, 0.0740327419087, 0.121860057358, 0.202374507363, 0.337910991382, 0.566084058285, 0.95020285704, 1.59685600209", \
                        "0.0147530337552, 0.0166763035693, 0.0194722557422, 0.0232063279276, 0.031053658862, 0.0461685182818, 0.0740322788177, 0.12186109326, 0.202371991565, 0.337909469881, 0.56608565571, 0.950196519515, 1.59686753102", \
                        "0.0191257514787, 0.0213636479077, 0.0246498357535, 0.0294142271884, 0.0359698969597, 0.049213854388, 0.0748185337925, 0.121862587148, 0.20237188686, 0.337910329099, 0.566087029283, 0.950195006987, 1.59685526276", \
                        "0.025223513229, 0.0279552576728, 0.0318753088351, 0.0374242217531, 0.0452542981379, 0.0565190130739, 0.0791413966462, 0.12275428522, 0.202376716232, 0.33791282971, 0.566083466733, 0.950193252512, 1.59687217752", \
                        "0.0334619917841, 0.0369176577291, 0.0417938601041, 0.0485221789991, 0.0577560769219, 0.0705346118143, 0.0897553657726, 0.128659915577, 0.203196371283, 0.337913918441, 0.566077587594, 0.950210242589, 1.59687992206", \
                        "0.0444039724007, 0.0488678912171, 0.0551115370096, 0.0635695135363, 0.0748650501054, 0.0900214696906, 0.110781611887, 0.143805028262, 0.210913733774, 0.338438088191, 0.566084943979, 0.950217455354, 1.5968871009", \
                        "0.0589143816864, 0.0646732143742, 0.0727577194226, 0.0836446066436, 0.0979097050935, 0.116521172811, 0.141181098293, 0.174788053905, 0.232171856952, 0.348021820706, 0.566216077392, 0.950209615257, 1.59688533663", \
                        "0.0784661852343, 0.0857060727054, 0.0960699957059, 0.110169161362, 0.128573721433, 0.152111437832, 0.182383120877, 0.222278809138, 0.276938298459, 0.377368122313, 0.577233111812, 0.950201585149, 1.59688881993", \
                        "0.105509883832, 0.114292240627, 0.127201956728, 0.145212984693, 0.169044911806, 0.199420085407, 0.237667838695, 0.28652959633, 0.350946454291, 0.441421421618, 0.616948900177, 0.961296614351, 1.59689772828", \
                        "0.14408025827, 0.15425107441, 0.169742940208, 0.192084124308, 0.222489462235, 0.261847119582, 0.311159150919, 0.372721352268, 0.451244131977, 0.555136102712, 0.70782332861, 1.0138523313, 1.60638947399");
                }
                fall_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000841742240831, 0.00141706, 0.00238559314763, 0.0040161, 0.00676103925517, 0.0113821, 0.0191615776548, 0.0322582, 0.0543060870995, 0.0914233, 0.153909527721, 0.259104");
                    values ("0.00566382664327, 0.00741856016963, 0.0103747326789, 0.0153534095937, 0.0237367905727, 0.0378505899572, 0.0616101388314, 0.101612143482, 0.168956876459, 0.282323786943, 0.473182911938, 0.794467188731, 1.33537017397", \
                        "0.00603440486663, 0.00756961503641, 0.0103747844933, 0.015353666756, 0.0237365484926, 0.037850965782, 0.0616120563703, 0.101612913841, 0.168956864039, 0.282324624639, 0.473168015449, 0.794488168237, 1.33537448614", \
                        "0.00759629242643, 0.00882203366244, 0.0111785387084, 0.0156011716576, 0.0237368515589, 0.0378511734544, 0.0616122209239, 0.101612121985, 0.168953158035, 0.282327299404, 0.473169512586, 0.794468842869, 1.33539005758", \
                        "0.00967568200218, 0.0112976111907, 0.0135846691309, 0.0172921936527, 0.0244921626446, 0.0378664302364, 0.0616121163039, 0.101614393798, 0.168951828192, 0.282317838582, 0.473185516039, 0.794463420252, 1.33537000858", \
                        "0.0124672340496, 0.0144443771853, 0.0172962137669, 0.0213230832862, 0.0274007533257, 0.0393317620865, 0.0617052920876, 0.101612421588, 0.168955815611, 0.282327635004, 0.473180089888, 0.794488404138, 1.33536803614", \
                        "0.0162441081748, 0.0186712262166, 0.0221518297174, 0.0270250720439, 0.0337547820765, 0.0439437934323, 0.0640012292067, 0.101736886326, 0.168954735124, 0.282320895525, 0.473174807683, 0.794488983543, 1.33538692073", \
                        "0.0213169294819, 0.0243296029104, 0.028612631333, 0.0345610441411, 0.0426967775129, 0.0537637173367, 0.0709592208026, 0.105008614249, 0.169033658552, 0.282329598272, 0.473172862075, 0.794490438742, 1.33537591376", \
                        "0.0280981006361, 0.0318749583998, 0.0371970585293, 0.0445217210973, 0.0544517818351, 0.0678236893941, 0.0858436062839, 0.115150177722, 0.173308450139, 0.282326569819, 0.473173744974, 0.794465349044, 1.33535949987", \
                        "0.0371928642549, 0.0419433676638, 0.0486048169967, 0.0576967044366, 0.0699156546493, 0.0862214611495, 0.107968034014, 0.137127073532, 0.187676817788, 0.287389608866, 0.473192000149, 0.794495405867, 1.33538764211", \
                        "0.0495332807262, 0.0554738881407, 0.0638119259709, 0.0751595262534, 0.0903028901956, 0.110344840479, 0.136853000637, 0.172000631124, 0.219592568857, 0.307207826974, 0.47843127037, 0.794499243987, 1.33539222068", \
                        "0.0665765574637, 0.0738897554694, 0.084249229917, 0.0984066284097, 0.117267918088, 0.14207163773, 0.174614183831, 0.217420721678, 0.274073127045, 0.352974149131, 0.505033858924, 0.799064485006, 1.33541313414", \
                        "0.0906215985457, 0.0994090094641, 0.112068807947, 0.129601375002, 0.15310360808, 0.183960558758, 0.224190515014, 0.276695862313, 0.345601548527, 0.436753428445, 0.569800710973, 0.833613927469, 1.33833638985", \
                        "0.125346177358, 0.135539178497, 0.150632389463, 0.172003557437, 0.201095333498, 0.23953923726, 0.289539881603, 0.354364936602, 0.438794927921, 0.549508705242, 0.696155576726, 0.9241164479, 1.38101482946");
                }
            }
        }
    }
}
