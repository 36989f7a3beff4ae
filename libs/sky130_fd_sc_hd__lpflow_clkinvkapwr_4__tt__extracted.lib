/* usable-droop NLDM tables: corner tt, netlist extracted, supply 1.8 V;
   units, thresholds, slew derate, process and temperature read from the kit Liberty sky130_fd_sc_hd__tt_025C_1v80.
   Supply on KAPWR (the outputs' related_power_pin, the rail the runs swept); held: VGND at 0 V, VPWR at 1.8 V; wells on their rails.
   max_transition (every pin) and max_capacitance (every output) are the largest input slew and
   load characterised: the tables' own ends, not limits of the cell. */
library ("usable_droop_sky130_fd_sc_hd__lpflow_clkinvkapwr_4__tt__extracted") {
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
            capacitance : 0.0110484186392;
            max_transition : 1.5;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
            power_down_function : "(!KAPWR+VGND)";
            max_transition : 1.5;
            max_capacitance : 0.784617;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.00092316033277, 0.00170445, 0.00314696407344, 0.00581031, 0.010727704699, 0.0198068, 0.0365697040174, 0.0675194, 0.124662495322, 0.230167, 0.424962281902, 0.784617");
                    values ("0.0160181580163, 0.016643949947, 0.0177779485963, 0.0198111589462, 0.0234206101436, 0.0298154425042, 0.0412663952423, 0.0620530516911, 0.10014582475, 0.170262203699, 0.299511814453, 0.538232887851, 0.979382499565", \
                        "0.0182462952952, 0.0188543422602, 0.0199633070637, 0.0219704256878, 0.0255707858559, 0.031992520972, 0.0435012769789, 0.0643516086342, 0.102498513506, 0.172666235074, 0.302012848814, 0.540518166834, 0.981340986569", \
                        "0.0218177483274, 0.0224011583086, 0.0234728755604, 0.0254319610485, 0.028989255423, 0.0354017960559, 0.0469471399352, 0.0678627468621, 0.106073926975, 0.176298400634, 0.305712555314, 0.544389974325, 0.985310561314", \
                        "0.0269487731168, 0.027682079528, 0.0289616737995, 0.0309035298614, 0.0343805791339, 0.040733685857, 0.0522733057351, 0.073236482366, 0.11151483, 0.181805367666, 0.311282280068, 0.550089629622, 0.990585145133", \
                        "0.0330329393011, 0.0339498510241, 0.0355463267626, 0.0382317884122, 0.0425575217601, 0.0490418674409, 0.0605105078843, 0.0814765773423, 0.119811189675, 0.190169746181, 0.319715710028, 0.558613858695, 0.99936048203", \
                        "0.0407575448229, 0.0419223327861, 0.0439472345476, 0.0473438470634, 0.0527872367659, 0.0610987697432, 0.0732312145228, 0.0941264537478, 0.132475795939, 0.202892156129, 0.332508556383, 0.571488645947, 1.01241321517", \
                        "0.0504661511337, 0.0519578150172, 0.0545500248891, 0.0588910194472, 0.0658243673419, 0.0763456560394, 0.0916439003552, 0.113547753965, 0.15182808136, 0.222266293329, 0.351939759583, 0.590997291314, 1.03203651619", \
                        "0.0626092893049, 0.0645214498612, 0.0678454790554, 0.0734133152688, 0.0822958926959, 0.0957407206356, 0.115139832348, 0.142261641383, 0.181420793519, 0.251791814025, 0.381493645688, 0.620609365103, 1.06175032033", \
                        "0.0778462366402, 0.0802800928366, 0.0845191667577, 0.0916332752894, 0.103010006679, 0.120244419861, 0.145031842274, 0.179392807773, 0.226236370536, 0.296832838903, 0.426463576202, 0.665593446145, 1.10680185108", \
                        "0.0971945384963, 0.100254001709, 0.105595659306, 0.114595872059, 0.129064107203, 0.151092362832, 0.182838931727, 0.226699867402, 0.285889223394, 0.365530121233, 0.494944028975, 0.734002662546, 1.17522314427", \
                        "0.122204041336, 0.125992589645, 0.132630463042, 0.143868244542, 0.162047160647, 0.189962230584, 0.230488131422, 0.286623495531, 0.362042447591, 0.462265848744, 0.599278146812, 0.838052076693, 1.27919555963", \
                        "0.155149313147, 0.159789373405, 0.167937775283, 0.181786402891, 0.204340575641, 0.239291129036, 0.290582372862, 0.362233574306, 0.458686143766, 0.586065109174, 0.754209028942, 0.996466100743, 1.4372446854", \
                        "0.199372301013, 0.204997719159, 0.214897690211, 0.231793718248, 0.259461332086, 0.302687944971, 0.366855349706, 0.457604228881, 0.580793949179, 0.743519927154, 0.956489842735, 1.23743775362, 1.6776772832");
                }
                cell_fall ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.00092316033277, 0.00170445, 0.00314696407344, 0.00581031, 0.010727704699, 0.0198068, 0.0365697040174, 0.0675194, 0.124662495322, 0.230167, 0.424962281902, 0.784617");
                    values ("0.0174853998984, 0.0181467627261, 0.0193466405084, 0.0215040010779, 0.0253366896051, 0.0321105824009, 0.0441727963495, 0.0659760047878, 0.105857188793, 0.179226747875, 0.314520758528, 0.56431392046, 1.02562271593", \
                        "0.018958738015, 0.0196156761339, 0.0208129277526, 0.0229755676618, 0.0268401900092, 0.0336881400902, 0.04585503619, 0.0677597153574, 0.10771900486, 0.181149511216, 0.316480266386, 0.566000702522, 1.02731685446", \
                        "0.0215089427406, 0.0221500536377, 0.0233248512463, 0.0254640069955, 0.0293218714885, 0.036209733002, 0.0484714957646, 0.0704915546309, 0.110549651245, 0.184054905, 0.319454475969, 0.569209112842, 1.03031184585", \
                        "0.0251057254756, 0.0258917307551, 0.0272730709045, 0.0295890259076, 0.0333844637756, 0.0402487952643, 0.052561956075, 0.0746916577006, 0.114864880504, 0.188462671657, 0.32393858612, 0.573770802984, 1.03459879233", \
                        "0.029030881813, 0.0300023361524, 0.0317108293381, 0.0346217624472, 0.0393799741621, 0.0467043428871, 0.0589797437173, 0.0811729288406, 0.121459811338, 0.195165510491, 0.33072713321, 0.580650785444, 1.04175831982", \
                        "0.0334132778825, 0.0346199213852, 0.0367397713749, 0.0403504159877, 0.0462503558661, 0.0554417969703, 0.0690626714982, 0.0912093440062, 0.13156414981, 0.20537628853, 0.34103687731, 0.591050261321, 1.05228737759", \
                        "0.0380639370384, 0.039570414764, 0.0422150392826, 0.0467133327312, 0.0540536685705, 0.0654766032492, 0.082461002137, 0.106789624096, 0.147088696633, 0.220962726254, 0.356714759126, 0.606817953549, 1.06817079676", \
                        "0.0425794159554, 0.0444664283979, 0.0477773672183, 0.0534042671519, 0.0625728132818, 0.0768167150597, 0.0979586468271, 0.128217202786, 0.171002270815, 0.244800497702, 0.380594753886, 0.630772461363, 1.09222330143", \
                        "0.0462894119426, 0.048650499689, 0.0527933425686, 0.0598345857053, 0.071307861142, 0.0891144727721, 0.115502483614, 0.153189999036, 0.205716061453, 0.281341647764, 0.41702176856, 0.66721050784, 1.12872383866", \
                        "0.0481486434518, 0.0510896905502, 0.0562532001228, 0.0650363415881, 0.0793608012127, 0.101619205748, 0.134605757945, 0.181651050363, 0.247048658458, 0.336737224021, 0.472697808228, 0.722713207703, 1.18419844461", \
                        "0.0465507654212, 0.0501911780606, 0.0565867164472, 0.0674770917357, 0.0852725947349, 0.112997379599, 0.154184668743, 0.21296838118, 0.294576450568, 0.406130654059, 0.557965990358, 0.807383519244, 1.26861146589", \
                        "0.0390255816562, 0.0434973060052, 0.051358517265, 0.0647667881557, 0.0867279329473, 0.121057374164, 0.172274144602, 0.245632103641, 0.347569704905, 0.486674573676, 0.675074349861, 0.936787900692, 1.3972319577", \
                        "0.0217224732163, 0.0271776325687, 0.0367681724961, 0.0531590650842, 0.0800768307313, 0.122301141394, 0.185611978948, 0.276796067506, 0.404004504916, 0.577706489721, 0.812405875511, 1.12889035297, 1.59350792084");
                }
                rise_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.00092316033277, 0.00170445, 0.00314696407344, 0.00581031, 0.010727704699, 0.0198068, 0.0365697040174, 0.0675194, 0.124662495322, 0.230167, 0.424962281902, 0.784617");
                    values ("0.00990109770087, 0.0106416183621, 0.0120103446617, 0.0145360673814, 0.0191978493872, 0.0278014052541, 0.0436818302644, 0.0729912026986, 0.127100280603, 0.226995486306, 0.411421016032, 0.751943075344, 1.38062190779", \
                        "0.00990095045321, 0.0106424314125, 0.0120100174516, 0.0145359163218, 0.019198883646, 0.0278013439811, 0.0436816416977, 0.0729931428771, 0.127101839187, 0.226994249078, 0.411423789805, 0.751935387522, 1.38064444008", \
                        "0.0104668779453, 0.0110775348492, 0.0122451586178, 0.0145476423868, 0.0191989423388, 0.0278026232702, 0.0436810194104, 0.0729927054459, 0.127101960464, 0.226996567738, 0.411424983807, 0.751940881245, 1.38062783698", \
                        "0.0128338020146, 0.0133113987587, 0.014255919183, 0.0161580876347, 0.0200277004479, 0.0278619561268, 0.0436820423095, 0.0729932924663, 0.127098411362, 0.226994471716, 0.411420551466, 0.751937481694, 1.38065009749", \
                        "0.0169304193333, 0.0175631186957, 0.0185499988656, 0.019933892644, 0.023057241216, 0.029847451572, 0.0440839395502, 0.0729938881234, 0.12709892157, 0.226995824117, 0.411422864267, 0.751948322963, 1.38065290223", \
                        "0.0214542039262, 0.022178975445, 0.0234613703003, 0.0256665651012, 0.0293646030232, 0.0347807888891, 0.0471390204434, 0.0735740692249, 0.127100807307, 0.226996741257, 0.411421852637, 0.751930338281, 1.38063095878", \
                        "0.0278750236569, 0.0287485629931, 0.0302796492281, 0.032888116896, 0.0371797514165, 0.044039893863, 0.0545851667345, 0.0777871813459, 0.127554232614, 0.226995811164, 0.411423486934, 0.751948256119, 1.38063966664", \
                        "0.0365553385443, 0.037659567889, 0.0395741873981, 0.0427976082466, 0.0480059302432, 0.0561267476946, 0.068548094002, 0.0884133868477, 0.132767983761, 0.227071459433, 0.411430928458, 0.751942418434, 1.38065396882", \
                        "0.0479372020926, 0.0493644220931, 0.0518381609956, 0.0559707416662, 0.0625453203151, 0.0725658350282, 0.08740668144, 0.109393146778, 0.147205032557, 0.2325873143, 0.411422918059, 0.751946980903, 1.38063690077", \
                        "0.0626460627869, 0.0645039258921, 0.0677215470398, 0.073102745037, 0.0816264386423, 0.0944204348217, 0.11285519442, 0.139161878309, 0.17735830644, 0.251186556994, 0.41557838628, 0.751954035972, 1.38065951097", \
                        "0.0817545745578, 0.0841251903487, 0.0882628575748, 0.0952136471083, 0.106299262014, 0.122933694321, 0.146550964456, 0.179201989214, 0.22482374086, 0.29273646433, 0.437890130459, 0.753541699062, 1.38066434714", \
                        "0.107034618772, 0.109990119932, 0.115176092725, 0.123971453117, 0.138181761595, 0.159746798777, 0.190471208747, 0.23222106827, 0.288493666931, 0.366801364587, 0.49321541149, 0.777283971765, 1.38067894077", \
                        "0.141311554117, 0.144898548225, 0.151238851328, 0.162097677739, 0.179880468709, 0.207367325213, 0.247169254652, 0.301432308436, 0.373037526536, 0.468695984403, 0.602712978946, 0.847781464217, 1.39995977167");
                }
                fall_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.00092316033277, 0.00170445, 0.00314696407344, 0.00581031, 0.010727704699, 0.0198068, 0.0365697040174, 0.0675194, 0.124662495322, 0.230167, 0.424962281902, 0.784617");
                    values ("0.00909615374116, 0.00981034111725, 0.0111296392141, 0.0135656752827, 0.0180678066868, 0.0263813243489, 0.0417348772328, 0.0700852414251, 0.122433162177, 0.219083106416, 0.397529288229, 0.727000921986, 1.33528313904", \
                        "0.00909656069407, 0.00981003069216, 0.0111298484733, 0.013565703899, 0.0180679291359, 0.026382025689, 0.0417354366302, 0.0700851446914, 0.122433118139, 0.219082536361, 0.397523417943, 0.726996513657, 1.33529961905", \
                        "0.00954449984436, 0.0101612923917, 0.0113299191184, 0.0135735158602, 0.0180681220384, 0.0263816986315, 0.0417358217255, 0.0700861094121, 0.122432895027, 0.219082880797, 0.397529534499, 0.726985297729, 1.33530743019", \
                        "0.0118344160483, 0.0123235306827, 0.0132727688913, 0.0151521530134, 0.0189268596585, 0.0265263708502, 0.041736283675, 0.0700862821382, 0.122430065402, 0.219083443217, 0.397531352077, 0.726996860971, 1.33528193292", \
                        "0.0152674087971, 0.0159324038123, 0.0171008394265, 0.0191007818982, 0.0222111971099, 0.028715220739, 0.0423504095027, 0.0700873692439, 0.122432157506, 0.219081742508, 0.397531041854, 0.726986856201, 1.33528016732", \
                        "0.019695400991, 0.0205029850411, 0.0219184924739, 0.0243253353771, 0.0282733250775, 0.0343857882195, 0.0460367376215, 0.071118193382, 0.122430270117, 0.219085344919, 0.397530212729, 0.726999562801, 1.33531603026", \
                        "0.0256325395738, 0.0266317062808, 0.0283744366048, 0.0313211048359, 0.0361132815509, 0.0436078993227, 0.0549196070152, 0.0765732842766, 0.123564178428, 0.219085305526, 0.397522926369, 0.727002353425, 1.33529454998", \
                        "0.0334819528363, 0.0347338417969, 0.0369136256738, 0.040579724745, 0.0464888226274, 0.0556236561853, 0.0693215208283, 0.089675454409, 0.13087800132, 0.219813778383, 0.39753521595, 0.727007058222, 1.33531361627", \
                        "0.0437744589043, 0.0453554253987, 0.04810665085, 0.0527159117807, 0.0601024418928, 0.0714131985517, 0.0881264002112, 0.112389576685, 0.149288771835, 0.228582633003, 0.397603652673, 0.7270070339, 1.33531686207", \
                        "0.0572952917858, 0.0592873743381, 0.0627506648699, 0.0685614318281, 0.0778604387494, 0.0920193843092, 0.112715552074, 0.142289037179, 0.184441506527, 0.253306154006, 0.406389782871, 0.72699351811, 1.33532586301", \
                        "0.0752415283577, 0.0777247543771, 0.0820494292115, 0.0893263138096, 0.101012019418, 0.118818537014, 0.144717238691, 0.181285224315, 0.23248378383, 0.304944534184, 0.437864977985, 0.732973131334, 1.33533306977", \
                        "0.0994149522578, 0.102461672274, 0.107800845705, 0.116815525726, 0.131381990262, 0.153708034844, 0.186265837511, 0.231969566307, 0.295095764575, 0.382652260027, 0.50876296302, 0.770027367639, 1.33694003367", \
                        "0.13251226371, 0.136218898409, 0.142718824391, 0.153754970894, 0.17171103421, 0.199478865659, 0.240280194987, 0.297700534803, 0.376417853139, 0.483903725357, 0.632793679308, 0.863822454742, 1.37494925841");
                }
            }
        }
    }
}
