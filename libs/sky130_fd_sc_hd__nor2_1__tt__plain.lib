/* usable-droop NLDM tables: corner tt, netlist plain, supply 1.8 V;
   units, thresholds, slew derate, process and temperature read from the kit Liberty sky130_fd_sc_hd__tt_025C_1v80.
   Supply on VPWR (the outputs' related_power_pin, the rail the runs swept); held: VGND at 0 V; wells on their rails.
   max_transition (every pin) and max_capacitance (every output) are the largest input slew and
   load characterised: the tables' own ends, not limits of the cell. */
library ("usable_droop_sky130_fd_sc_hd__nor2_1__tt__plain") {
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
            capacitance : 0.00202231259549;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : input;
            capacitance : 0.00205587191547;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : output;
            function : "(!A&!B)";
            power_down_function : "(!VPWR + VGND)";
            max_transition : 1.5;
            max_capacitance : 0.0860695;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000767880198989, 0.00117928, 0.00181109066366, 0.0027814, 0.00427156111112, 0.00656009, 0.0100747375408, 0.0154724, 0.0237618393598, 0.0364924, 0.0560435778819, 0.0860695");
                    values ("0.0443398306818, 0.0488491045281, 0.0556481846279, 0.065874021994, 0.0812699941865, 0.104516490921, 0.139768507697, 0.193746410464, 0.275799152366, 0.401487029024, 0.594254268181, 0.890092366438, 1.34427661791", \
                        "0.0462372784427, 0.0506963063111, 0.0574492173157, 0.067650912995, 0.0830714272274, 0.106394228904, 0.141761454997, 0.195860824827, 0.278029599632, 0.403813661413, 0.596659105941, 0.892563841388, 1.34679288366", \
                        "0.049459921023, 0.0538613417579, 0.0605450775255, 0.070679642217, 0.0860616673318, 0.109404255701, 0.144852056784, 0.199081788926, 0.281383954148, 0.407288436499, 0.600229758879, 0.896210114367, 1.35050218874", \
                        "0.0544291994014, 0.0587809873833, 0.0653937131557, 0.0754471103246, 0.090744325788, 0.114036000197, 0.149499779483, 0.203836482198, 0.286268052733, 0.412314292595, 0.605384344567, 0.90146960094, 1.35585602967", \
                        "0.0617971867449, 0.0661169960027, 0.0726750764493, 0.0826484762904, 0.097848060783, 0.121040437023, 0.156442263362, 0.210814720694, 0.2933332138, 0.419512735743, 0.612725649057, 0.90894400508, 1.3634345663", \
                        "0.0725018523097, 0.0769231689745, 0.0834973275327, 0.093425140827, 0.108542131082, 0.131627635494, 0.166919887435, 0.221242147039, 0.303767802266, 0.430032938345, 0.623379979501, 0.919739049498, 1.37435775711", \
                        "0.0859066185476, 0.0911781912299, 0.0988075437578, 0.109477006387, 0.124643430494, 0.147657374623, 0.182848119605, 0.236710816807, 0.319527459153, 0.445800810992, 0.639236960335, 0.935729640303, 1.39048660227", \
                        "0.10356226918, 0.109674501561, 0.118373884686, 0.130664719098, 0.147969752017, 0.171896521299, 0.207057364252, 0.2608448165, 0.343577004379, 0.469787618737, 0.663239360532, 0.959826787635, 1.41472200408", \
                        "0.126403197558, 0.133890410575, 0.144354207343, 0.158795242726, 0.178630697071, 0.20594106941, 0.24369106891, 0.297555023935, 0.379908520596, 0.506412632252, 0.699826079454, 0.996445841049, 1.45144660072", \
                        "0.155374711293, 0.164809631993, 0.177880325503, 0.195636499714, 0.219432516265, 0.251239790248, 0.294142931597, 0.352857783378, 0.435673852064, 0.562230014995, 0.755625688809, 1.05223688196, 1.50729696823", \
                        "0.192713862512, 0.204554665606, 0.220964650799, 0.243187443126, 0.272659269609, 0.311221562502, 0.361677525446, 0.428633095365, 0.519316850466, 0.646677547807, 0.840563469784, 1.13722560347, 1.59231362039", \
                        "0.24321238676, 0.257728923718, 0.277942437317, 0.305445928744, 0.342014512381, 0.38968431385, 0.451041823758, 0.530151713758, 0.63397077767, 0.773603659848, 0.96919825346, 1.26646014319, 1.72168226652", \
                        "0.31469806642, 0.332088474231, 0.356404535312, 0.389714436802, 0.434361124133, 0.492958398859, 0.568441044645, 0.664609145705, 0.78748365255, 0.947631070408, 1.1621314673, 1.46228827037, 1.91826617133");
                }
                cell_fall ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000767880198989, 0.00117928, 0.00181109066366, 0.0027814, 0.00427156111112, 0.00656009, 0.0100747375408, 0.0154724, 0.0237618393598, 0.0364924, 0.0560435778819, 0.0860695");
                    values ("0.0141977414213, 0.0152740107351, 0.0168642269126, 0.0192065992407, 0.0226614595667, 0.0277859886035, 0.0354502966652, 0.0470114834279, 0.0645732924766, 0.0913762416826, 0.132398257379, 0.195273298732, 0.291710446353", \
                        "0.0161378819853, 0.0171931014355, 0.0187657125312, 0.0210973547443, 0.0245490346995, 0.0296758139753, 0.037344701029, 0.0489108566021, 0.0664770167237, 0.0932842001021, 0.134311699808, 0.197201428802, 0.29367217005", \
                        "0.0192790102344, 0.0202664638561, 0.0217743586979, 0.0240566644341, 0.0274806471709, 0.0325991881975, 0.0402708288221, 0.0518428153173, 0.0694143904639, 0.0962262897403, 0.137258851876, 0.200156318395, 0.296649184202", \
                        "0.0232147035561, 0.0244729539551, 0.0262461569856, 0.028696641525, 0.0320495487077, 0.0371136153462, 0.0447692102918, 0.0563423696228, 0.0739184663974, 0.100734406944, 0.141771177279, 0.204674369724, 0.301178911623", \
                        "0.0277323309343, 0.0292875139688, 0.0314829146291, 0.0345182689312, 0.038632662431, 0.0441106613328, 0.0516863112855, 0.0632322025696, 0.0808038683712, 0.107619393145, 0.148656796165, 0.211562736603, 0.308073365827", \
                        "0.0327503150132, 0.0346818906625, 0.037415002479, 0.041198456874, 0.0463277255695, 0.0531473483194, 0.0620697539169, 0.0737975890009, 0.0913244271024, 0.118122589839, 0.15914956567, 0.222049974128, 0.318559910072", \
                        "0.0380573806205, 0.040463442251, 0.0438758707622, 0.0486093256633, 0.0550312831096, 0.0635669959851, 0.0747084783963, 0.0890548970461, 0.107428978288, 0.13415378712, 0.175140578139, 0.238014695478, 0.334508880301", \
                        "0.0432206670451, 0.0462220179173, 0.050481193148, 0.0564104268883, 0.0644735231688, 0.0751933508106, 0.0891721200308, 0.107117675105, 0.129906308344, 0.158668731219, 0.199535834706, 0.262333574403, 0.358777715023", \
                        "0.0474035022344, 0.0511483596624, 0.0564829885242, 0.0639181192837, 0.0740457997333, 0.0875361186871, 0.105127626568, 0.127667453576, 0.156198937262, 0.192021607919, 0.236819319918, 0.299423783462, 0.395735573913", \
                        "0.0491102749303, 0.0538000082619, 0.0604894451615, 0.0698307176543, 0.0825792526974, 0.0995725989772, 0.121744138591, 0.150139054881, 0.185994852589, 0.230852393867, 0.286696991762, 0.356083659997, 0.45209441524", \
                        "0.0458453158935, 0.0517462257803, 0.0601471896571, 0.071904678844, 0.0879540106136, 0.109387783675, 0.13735757315, 0.173182050359, 0.218371225712, 0.274753830612, 0.344681266985, 0.431171883252, 0.538161793741", \
                        "0.0335930184026, 0.0409895944838, 0.0515506698812, 0.0663561679601, 0.0865794440191, 0.113600429513, 0.148911038708, 0.194151793915, 0.251191073203, 0.322256082519, 0.410143938418, 0.518439135348, 0.651791591713", \
                        "0.00603649426058, 0.0152645783256, 0.0285328603032, 0.0470877066479, 0.0725346546243, 0.106597715758, 0.151148300471, 0.208265006944, 0.280312327625, 0.37004269992, 0.480809682062, 0.616905036098, 0.783841600455");
                }
                rise_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000767880198989, 0.00117928, 0.00181109066366, 0.0027814, 0.00427156111112, 0.00656009, 0.0100747375408, 0.0154724, 0.0237618393598, 0.0364924, 0.0560435778819, 0.0860695");
                    values ("0.0325254598828, 0.0381061387133, 0.046680692648, 0.0598456078706, 0.0800465224385, 0.111042797606, 0.158618096538, 0.231642038536, 0.343749903938, 0.515888806223, 0.780229881167, 1.18618026906, 1.80961349908", \
                        "0.032535289211, 0.0381140725471, 0.0466852957788, 0.0598489573888, 0.0800500519698, 0.111044795025, 0.158616713732, 0.2316408092, 0.343749316119, 0.515888354869, 0.780229500044, 1.1861799809, 1.80961071735", \
                        "0.0325509367688, 0.0381256805857, 0.0466935247931, 0.0598529640442, 0.0800536276233, 0.111045881458, 0.158614408381, 0.231639591856, 0.343748395572, 0.515887561055, 0.780229040297, 1.1861794279, 1.80961112736", \
                        "0.0326011107784, 0.0381596341909, 0.0467135184882, 0.0598626576212, 0.0800578466731, 0.111051310448, 0.158618644812, 0.231637169378, 0.343746775561, 0.515886689591, 0.780228048182, 1.18617935588, 1.80961137188", \
                        "0.0329026976616, 0.0383547946875, 0.0468209865751, 0.0599085654022, 0.0800728471522, 0.111058292898, 0.158620383433, 0.231633996008, 0.343744489466, 0.515885137771, 0.780226835277, 1.18617825842, 1.80961005527", \
                        "0.0353513647243, 0.0403303849444, 0.0481564601257, 0.0604771697854, 0.0802129818032, 0.11108034249, 0.158626900255, 0.231639470863, 0.343740989904, 0.515882720814, 0.780225733899, 1.18617743584, 1.80960940493", \
                        "0.040862876592, 0.0453079411213, 0.0525011025126, 0.0640773437303, 0.0825617377224, 0.111876690424, 0.158669291438, 0.231639746812, 0.343735457619, 0.515878822734, 0.780222663494, 1.18617528453, 1.80960771559", \
                        "0.0488273924679, 0.0537521439248, 0.0612268094241, 0.0718096085096, 0.0887474085202, 0.116446919694, 0.160932971083, 0.231776630366, 0.343741457725, 0.515873328621, 0.780219179565, 1.18617242699, 1.80960584047", \
                        "0.0605426049741, 0.0655973275566, 0.0732116536254, 0.0846516149254, 0.101819375334, 0.126941280076, 0.168504455133, 0.236106890568, 0.344357976642, 0.515864567502, 0.780212855023, 1.18616767134, 1.8096039546", \
                        "0.0777218110976, 0.0831525503792, 0.0912399573665, 0.103205060718, 0.120881945425, 0.147083124113, 0.1857569728, 0.248416372558, 0.351400506596, 0.51716229594, 0.780203039397, 1.18616022534, 1.80959831398", \
                        "0.101267954623, 0.107417204623, 0.116494269822, 0.129686633909, 0.148732583722, 0.176270304149, 0.216501250498, 0.275868541026, 0.37095507646, 0.528265541444, 0.782453265629, 1.1861508019, 1.80959460898", \
                        "0.131745147491, 0.138970638905, 0.149617653979, 0.164992617761, 0.186777497356, 0.217337935698, 0.260492521872, 0.322553019835, 0.413852442232, 0.558768694421, 0.799659255735, 1.18972180332, 1.80960017338", \
                        "0.169893794602, 0.17844550071, 0.191157644663, 0.209617769876, 0.235705541156, 0.271639152785, 0.320705810977, 0.3884030479, 0.484343738613, 0.624737039641, 0.846651447007, 1.21603445, 1.81499138084");
                }
                fall_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000767880198989, 0.00117928, 0.00181109066366, 0.0027814, 0.00427156111112, 0.00656009, 0.0100747375408, 0.0154724, 0.0237618393598, 0.0364924, 0.0560435778819, 0.0860695");
                    values ("0.00875125323314, 0.00996335886354, 0.0117842559066, 0.014530888437, 0.0186837753773, 0.0249968032949, 0.0346528800061, 0.0494762311393, 0.0722599266084, 0.107274596133, 0.161069321822, 0.243689860753, 0.370574294162", \
                        "0.00864350656414, 0.00981929238809, 0.0116531699383, 0.0144480501675, 0.0186381747059, 0.0249761285661, 0.0346453042589, 0.0494731174042, 0.0722596740803, 0.107276332671, 0.161070437804, 0.243691971854, 0.370571960572", \
                        "0.00942769881938, 0.0104658185923, 0.012087175443, 0.0146243633751, 0.0186085673746, 0.0249199643851, 0.0346283777509, 0.0494701250217, 0.0722596703995, 0.107273978472, 0.161070969249, 0.243693543459, 0.37056966833", \
                        "0.0116251674851, 0.0125591845766, 0.0139029109696, 0.0160978226261, 0.019658580717, 0.0254067526902, 0.034652790401, 0.0494566732572, 0.0722585662354, 0.107276335916, 0.161071636349, 0.243693761527, 0.370573164723", \
                        "0.0145923131247, 0.0157700066773, 0.0174238950368, 0.0197086104958, 0.022789470487, 0.0278010353342, 0.0361521863131, 0.0498781650677, 0.0722483202313, 0.107276992706, 0.161072153293, 0.24369387861, 0.370568215144", \
                        "0.0186098479349, 0.0200438073712, 0.0220590554737, 0.024824281571, 0.0285577007494, 0.0335305335507, 0.0406726337118, 0.0529094312268, 0.0734368028244, 0.107277420903, 0.161070521332, 0.243691835959, 0.370568309857", \
                        "0.0240250864319, 0.0258056402881, 0.0282855924189, 0.031670251991, 0.0362091467094, 0.0422110812065, 0.0500626108083, 0.0607081867936, 0.0788163901571, 0.109718229931, 0.161168974506, 0.243695598016, 0.370576298174", \
                        "0.0312829193212, 0.0335184838143, 0.0366169995753, 0.0408184254051, 0.0464072227598, 0.0537349739446, 0.0632326787472, 0.0754757923956, 0.091601406815, 0.11865649316, 0.165463739855, 0.243955951411, 0.370577236493", \
                        "0.0409838586612, 0.0438140957975, 0.0477273847855, 0.0530067128714, 0.059983384768, 0.069036232081, 0.0806645854944, 0.0955102951429, 0.114441010169, 0.138991542823, 0.179761385613, 0.251006734076, 0.371075618524", \
                        "0.0539554373175, 0.0575656479011, 0.0625408362286, 0.0692340078974, 0.0780239991044, 0.0893443410333, 0.103746290505, 0.121944166428, 0.144932766773, 0.174035541628, 0.211500328611, 0.273359461395, 0.382192718661", \
                        "0.0713096676095, 0.0759514291889, 0.0823180650272, 0.0908632471922, 0.102022329705, 0.116302892607, 0.134323515007, 0.156886248486, 0.185097123087, 0.220481447734, 0.265080262643, 0.322285410335, 0.416643108126", \
                        "0.0946007893847, 0.100567096848, 0.108776086706, 0.119740970275, 0.133993303514, 0.152138899173, 0.174880906187, 0.203112074157, 0.238105608474, 0.281576896552, 0.335842742557, 0.404078676876, 0.491506956413", \
                        "0.125818537477, 0.133589794383, 0.144209470108, 0.158366373876, 0.176685598381, 0.199910788345, 0.228787811976, 0.264413941617, 0.308215396777, 0.362128129715, 0.428824075661, 0.511879961796, 0.616206103843");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000767880198989, 0.00117928, 0.00181109066366, 0.0027814, 0.00427156111112, 0.00656009, 0.0100747375408, 0.0154724, 0.0237618393598, 0.0364924, 0.0560435778819, 0.0860695");
                    values ("0.0341009145534, 0.0387658184539, 0.0457495659146, 0.0561736777401, 0.0717484031927, 0.0951307397372, 0.13045978335, 0.184176255373, 0.266219394527, 0.391866881316, 0.584572377607, 0.880334104038, 1.33442738843", \
                        "0.0353509840988, 0.039935708207, 0.0468476596033, 0.0572374031095, 0.0728450557742, 0.0963309455346, 0.131813438724, 0.185694337483, 0.267884823053, 0.393651890263, 0.58645034863, 0.882288157403, 1.33643169252", \
                        "0.0379310029859, 0.0424177116815, 0.0492208652775, 0.0595121477108, 0.0750675184039, 0.0985784612907, 0.134167193432, 0.188205678459, 0.270564513125, 0.396481319648, 0.589400858227, 0.885333063617, 1.33955736018", \
                        "0.0424744431909, 0.0468576651535, 0.053538142402, 0.0636963464305, 0.0791297134845, 0.10257054529, 0.138177133424, 0.192322791058, 0.274842148401, 0.400929012106, 0.593999722624, 0.890054208126, 1.34437733355", \
                        "0.0499689172365, 0.0542111537569, 0.0607489563901, 0.0707566035683, 0.0860310367717, 0.109325559255, 0.144844051352, 0.198999265689, 0.281628679584, 0.407876798223, 0.60111787366, 0.897323400795, 1.35177060364", \
                        "0.0610823122826, 0.0659112492491, 0.0723339966261, 0.0821305393402, 0.0972199356389, 0.120326075898, 0.155671825242, 0.20971905174, 0.292343071028, 0.418692218844, 0.612098392853, 0.908473561443, 1.36307141539", \
                        "0.0747289223276, 0.080641153896, 0.0888259933984, 0.0999473628646, 0.114869934845, 0.137742538013, 0.172859311648, 0.226700990545, 0.309193156576, 0.435526352754, 0.629018930364, 0.925556957169, 1.38032049981", \
                        "0.0920232028131, 0.0993439653326, 0.109444377146, 0.12309281776, 0.141205877897, 0.16488219697, 0.199700032546, 0.253256760774, 0.335498582031, 0.461668853758, 0.655125611612, 0.951735092792, 1.40665313965", \
                        "0.114005650358, 0.123073277585, 0.13558376955, 0.152467380838, 0.174786747962, 0.203832184664, 0.241218808738, 0.294384070231, 0.37626059543, 0.502116500465, 0.695364441309, 0.991906455773, 1.44687586927", \
                        "0.142375304266, 0.153501529641, 0.168909565987, 0.189773843573, 0.217380117349, 0.253224818008, 0.299167920095, 0.357721566464, 0.439065037254, 0.564435595179, 0.757274630446, 1.05353933973, 1.50839404236", \
                        "0.180006335775, 0.193414384453, 0.212122388766, 0.237644277904, 0.271631549342, 0.315911591148, 0.372628411419, 0.444520877924, 0.53537423532, 0.660142724229, 0.852316187423, 1.14802998634, 1.60250330713", \
                        "0.231339693258, 0.247229166197, 0.269568304994, 0.300288678303, 0.341622006898, 0.395957513879, 0.465927770551, 0.554670363755, 0.666285435077, 0.80651302237, 0.997968883372, 1.29274418067, 1.7464542437", \
                        "0.302979139864, 0.321610432974, 0.347937569216, 0.384360298605, 0.433830843943, 0.499623481439, 0.585266929607, 0.694635632807, 0.832392293306, 1.00473121441, 1.22040178298, 1.51421347489, 1.96657394827");
                }
                cell_fall ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000767880198989, 0.00117928, 0.00181109066366, 0.0027814, 0.00427156111112, 0.00656009, 0.0100747375408, 0.0154724, 0.0237618393598, 0.0364924, 0.0560435778819, 0.0860695");
                    values ("0.0115693834802, 0.0125712835415, 0.0140520330264, 0.0162409107969, 0.0195007117916, 0.0244082214928, 0.0318510457544, 0.0432043201797, 0.0605814196583, 0.0872257583053, 0.128112627708, 0.190877354419, 0.287226839323", \
                        "0.0134259052668, 0.0144276852161, 0.0159194086049, 0.0181305616029, 0.0214183143645, 0.0263507582486, 0.0338191141664, 0.0451934388445, 0.0625869403979, 0.0892445014718, 0.130143833675, 0.192924068976, 0.289307706887", \
                        "0.0157560441224, 0.0170302273376, 0.0187645855972, 0.0210231940286, 0.0243306950208, 0.029288440624, 0.0367801974366, 0.0481779473084, 0.0655909058455, 0.09226320101, 0.133175366675, 0.195969492335, 0.292372178353", \
                        "0.0182518386786, 0.019863817283, 0.0220603126184, 0.0249774877374, 0.0287726880685, 0.0337665522185, 0.0412767269707, 0.0526931391865, 0.0701254568617, 0.096813987574, 0.137739527992, 0.20054574927, 0.296965366588", \
                        "0.0208660527428, 0.0229071257795, 0.0256914408311, 0.0293909642736, 0.0341936699388, 0.0403295546983, 0.0481452184317, 0.0595669192394, 0.0770092662691, 0.103710577312, 0.144647268687, 0.207464110655, 0.303896058608", \
                        "0.0233958890912, 0.0259779951451, 0.0295048670619, 0.034195985031, 0.0402850650889, 0.0480420373823, 0.0578148953756, 0.0700757982681, 0.0875016051877, 0.114198606653, 0.155137271623, 0.217958823098, 0.314397901805", \
                        "0.0254887380579, 0.0287495190202, 0.0332079989085, 0.0391464644853, 0.0468627661728, 0.0566871066358, 0.0690220158171, 0.0844024136271, 0.1035463307, 0.130192673683, 0.171103253143, 0.233911158061, 0.330344211594", \
                        "0.0265302858192, 0.0306451646972, 0.0362739534264, 0.043776089408, 0.053537671237, 0.0659751056839, 0.0815732292412, 0.100947809365, 0.124933653987, 0.154642335584, 0.195454947732, 0.258198065454, 0.354593414333", \
                        "0.0254498947483, 0.0306496924149, 0.0377591433595, 0.0472336421744, 0.0595674052342, 0.0752929232845, 0.0950194717256, 0.119482955963, 0.149646497399, 0.186797889174, 0.232645447601, 0.295239848241, 0.391515385482", \
                        "0.0204582807204, 0.0270428488203, 0.0360328442475, 0.0480081606316, 0.0635915901848, 0.0834642963003, 0.10840130789, 0.139315639184, 0.177350301303, 0.224008915531, 0.281281802634, 0.351784663467, 0.447823377467", \
                        "0.00869487339377, 0.0170235204867, 0.0283998742091, 0.0435444750254, 0.0632451761681, 0.0883650962218, 0.119883266936, 0.158952451039, 0.206985343744, 0.265761825414, 0.337613405973, 0.425616073747, 0.533769558534", \
                        "-0.0143305215342, -0.00381708211285, 0.0105459883599, 0.0296763290348, 0.0545796812889, 0.0863288380163, 0.126171324463, 0.175564357434, 0.23626071832, 0.31044054803, 0.400884024222, 0.511208134113, 0.646125993847", \
                        "-0.0555207113192, -0.0423448050513, -0.0242936876722, -0.000209595765882, 0.0311949708389, 0.0712881985075, 0.121640697197, 0.184081575782, 0.260822091731, 0.354551617229, 0.468655744899, 0.607446591183, 0.776482200304");
                }
                rise_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000767880198989, 0.00117928, 0.00181109066366, 0.0027814, 0.00427156111112, 0.00656009, 0.0100747375408, 0.0154724, 0.0237618393598, 0.0364924, 0.0560435778819, 0.0860695");
                    values ("0.0324366207042, 0.038053185973, 0.0466578933052, 0.0598436678132, 0.0800631271833, 0.111071172383, 0.158645460419, 0.231666333738, 0.343772486437, 0.515910497448, 0.780251514172, 1.18620309822, 1.80963673909", \
                        "0.0323988481274, 0.0380288473665, 0.0466456518664, 0.0598388472615, 0.0800626324254, 0.111071355947, 0.158645882407, 0.231666671593, 0.343772385842, 0.515910449093, 0.780251851514, 1.18620302083, 1.80963637798", \
                        "0.0323191145615, 0.0379782781424, 0.0466192172937, 0.0598294740616, 0.0800607396649, 0.111071793787, 0.158646615333, 0.23166709005, 0.343773178825, 0.515910574862, 0.780252179752, 1.18620342118, 1.80963596232", \
                        "0.0321066142593, 0.0378354448386, 0.0465416573745, 0.0597992959582, 0.0800535040947, 0.111071940156, 0.158647257391, 0.231667583389, 0.343773551386, 0.515911425687, 0.780252305412, 1.18620280324, 1.80963702142", \
                        "0.0336164523678, 0.0386225371588, 0.0466224420642, 0.0596535117558, 0.0800142807034, 0.111067969636, 0.158648514185, 0.231668697172, 0.343774178656, 0.515911771196, 0.780252773408, 1.18620382215, 1.80963633741", \
                        "0.0382962010677, 0.0426228628934, 0.0497069345857, 0.0613023008201, 0.0802104668529, 0.111017346871, 0.158648061808, 0.23167005168, 0.343775180704, 0.515912879486, 0.780253155254, 1.18620437892, 1.80963632735", \
                        "0.0470559100439, 0.0512202114039, 0.0571753384463, 0.0672585210568, 0.0841989088082, 0.1123480873, 0.158570401247, 0.231671845937, 0.343776796998, 0.515913904005, 0.780253795218, 1.18620460985, 1.80963812629", \
                        "0.055000665662, 0.0609679160106, 0.0693914998394, 0.0799211169387, 0.0945170052403, 0.119541538995, 0.161791207706, 0.231713927363, 0.343780080854, 0.515915161532, 0.780254652728, 1.18620620932, 1.80963832398", \
                        "0.0670995351563, 0.0738950341252, 0.0833652359423, 0.096390316492, 0.114152812356, 0.136417234854, 0.173814865383, 0.237695701008, 0.34418408009, 0.515918685687, 0.78025679036, 1.18620782211, 1.80964020427", \
                        "0.0831277963938, 0.0913219204065, 0.102604310587, 0.117865200565, 0.138241626931, 0.165390536473, 0.200523076252, 0.256981518002, 0.354130101495, 0.516856499523, 0.78025915302, 1.18620879033, 1.80963930689", \
                        "0.103337982408, 0.113426095426, 0.127305325996, 0.145926891063, 0.170438316779, 0.202369024484, 0.244053803506, 0.298450671838, 0.384321761949, 0.532678734411, 0.781942611619, 1.18621065434, 1.80964225633", \
                        "0.129060773885, 0.141229848171, 0.158209702406, 0.181189065214, 0.211454922743, 0.250482060332, 0.300320808157, 0.364389128289, 0.44799093371, 0.57923943335, 0.806460336823, 1.1888945891, 1.80964088177", \
                        "0.163115396534, 0.177364318369, 0.197565106425, 0.225389376546, 0.262613209355, 0.311005293321, 0.372478010718, 0.449844494253, 0.548235334506, 0.676382930494, 0.877577170829, 1.22628852176, 1.81367283062");
                }
                fall_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000767880198989, 0.00117928, 0.00181109066366, 0.0027814, 0.00427156111112, 0.00656009, 0.0100747375408, 0.0154724, 0.0237618393598, 0.0364924, 0.0560435778819, 0.0860695");
                    values ("0.0055468569231, 0.00667691802895, 0.00841313984084, 0.011080283108, 0.0151796181562, 0.0214737491895, 0.0311418424434, 0.0459873839877, 0.0687878492804, 0.103803927614, 0.157580025437, 0.240168100343, 0.367003690962", \
                        "0.00595311530999, 0.00692415640929, 0.0085008094257, 0.0110806989551, 0.0151801123961, 0.0214748101661, 0.0311420416575, 0.0459871506003, 0.0687895555324, 0.103806537471, 0.157582970798, 0.240170772603, 0.367007678699", \
                        "0.0074692798735, 0.00823008476351, 0.00954209421584, 0.0117609725662, 0.0154481367859, 0.0214746253757, 0.0311413101827, 0.0459891554418, 0.0687899576155, 0.103805817097, 0.157583151051, 0.240171393488, 0.367007495687", \
                        "0.0095158464822, 0.0105531352568, 0.0120129456736, 0.0139288878464, 0.0170630155559, 0.0224348858079, 0.0313718141173, 0.0459894122789, 0.0687902928158, 0.10380641781, 0.157579862559, 0.240171540781, 0.367007852834", \
                        "0.0123527638262, 0.0136010266053, 0.015337983137, 0.0177281617847, 0.0209617407785, 0.0254630573693, 0.0333493243686, 0.0467077491005, 0.0687907752992, 0.103804978274, 0.157580253092, 0.240170684707, 0.367006047558", \
                        "0.0162795064799, 0.0178073712506, 0.0199139664204, 0.0227753952765, 0.026620450166, 0.0317231645632, 0.0385616553819, 0.0502424476757, 0.0703382398618, 0.103853252998, 0.157583662833, 0.2401726938, 0.367006630911", \
                        "0.0216152690932, 0.023523996757, 0.0261326901299, 0.0296324366484, 0.034267787547, 0.0403625669212, 0.0483212801828, 0.0587694984333, 0.07624225514, 0.106663641844, 0.157744679698, 0.240171668703, 0.367006458101", \
                        "0.0288013638155, 0.0312209720749, 0.0344975872133, 0.0388513897838, 0.0445480317699, 0.0519367852118, 0.0614856216994, 0.0738036073697, 0.0897852214221, 0.116134493521, 0.162413056388, 0.240511783908, 0.367009244918", \
                        "0.0384959897258, 0.0415623347962, 0.045705787573, 0.0511791417234, 0.0582780297662, 0.0673840188178, 0.0790100529206, 0.0938463710322, 0.112811056143, 0.137240383207, 0.177250629486, 0.247931183504, 0.367601752245", \
                        "0.0516524029645, 0.0555344688858, 0.0607689982118, 0.067671012925, 0.0765869844662, 0.087937770319, 0.102290242837, 0.120409213431, 0.143325390009, 0.172420245703, 0.209759489301, 0.270828353868, 0.379080206153", \
                        "0.0696424464715, 0.0745428826065, 0.0811529746697, 0.0898575012032, 0.101075778566, 0.11530546884, 0.133200197355, 0.155592231162, 0.183634511967, 0.218896493357, 0.26346374905, 0.320541130367, 0.414068040281", \
                        "0.0944076932689, 0.100576218747, 0.108927939112, 0.119907881942, 0.134033542595, 0.151937290246, 0.174348720519, 0.20225262074, 0.236929454338, 0.280136382434, 0.334237333152, 0.402431920373, 0.48969619848", \
                        "0.128696936874, 0.136437061703, 0.146967300159, 0.160839656852, 0.178705333133, 0.201265810993, 0.229443682232, 0.264377218064, 0.307561067288, 0.361015883952, 0.427372054715, 0.510249941535, 0.614528752381");
                }
            }
        }
    }
}
