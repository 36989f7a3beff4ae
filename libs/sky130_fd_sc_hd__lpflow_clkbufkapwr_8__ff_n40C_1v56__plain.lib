/* usable-droop NLDM tables: corner ff, netlist plain, supply 1.56 V;
   units, thresholds, slew derate, process and temperature read from the kit Liberty sky130_fd_sc_hd__ff_n40C_1v56.
   Supply on KAPWR (the outputs' related_power_pin, the rail the runs swept); held: VGND at 0 V, VPWR at 1.56 V; wells on their rails.
   max_transition of an input is the largest input slew characterised; of an output, the largest
   transition its own tables reach; max_capacitance (every output) is the largest load
   characterised: the tables' own ends, not limits of the cell. */
library ("usable_droop_sky130_fd_sc_hd__lpflow_clkbufkapwr_8__ff_n40C_1v56__plain") {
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
            capacitance : 0.00324988331864;
            max_transition : 1.5;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : output;
            function : "(A)";
            power_down_function : "(!KAPWR+VGND)";
            max_transition : 1.45094066818;
            max_capacitance : 0.814829;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000926072351385, 0.00171522, 0.00317683312735, 0.00588395, 0.0108979167172, 0.0201845, 0.0373846103852, 0.0692417, 0.128245513603, 0.237529, 0.439938083758, 0.814829");
                    values ("0.062067789695, 0.0631109092008, 0.0649116556148, 0.0679249824601, 0.0728251397846, 0.0807410946073, 0.0937831261984, 0.116181909246, 0.156242285651, 0.229509606086, 0.364571619486, 0.614579740806, 1.07762392189", \
                        "0.0641726065247, 0.0652152935911, 0.0670160273618, 0.070028652383, 0.0749303266899, 0.0828452551721, 0.0958861619785, 0.118287381632, 0.158359149536, 0.231654065696, 0.366778642934, 0.616372660037, 1.0791310276", \
                        "0.0673852089405, 0.0684278433, 0.0702280713724, 0.0732414594624, 0.0781419884757, 0.0860553528365, 0.0990899417739, 0.121485522076, 0.161565616789, 0.234881942293, 0.370040085907, 0.619901578863, 1.082830351", \
                        "0.0723004998878, 0.0733427368034, 0.0751427772692, 0.0781564624285, 0.0830559520056, 0.0909622626607, 0.103979910721, 0.126356250145, 0.166438593541, 0.239779114569, 0.374978953602, 0.624942793445, 1.08757628891", \
                        "0.0798445354917, 0.0808867811423, 0.0826871541499, 0.0856977557783, 0.0905878176573, 0.0984726074866, 0.111456027467, 0.133796330897, 0.17387343917, 0.247248470223, 0.382505675349, 0.632586988478, 1.09552732605", \
                        "0.0914548889633, 0.0924913173848, 0.0942821180062, 0.0972772733471, 0.102142343723, 0.109995498238, 0.12293993329, 0.145245745259, 0.185317939079, 0.258735552157, 0.394071527765, 0.644241296713, 1.10734172513", \
                        "0.108887522775, 0.109925361546, 0.111712062935, 0.11470313335, 0.11956478357, 0.127408199403, 0.14033625824, 0.162611450468, 0.202663787131, 0.27610053369, 0.411470158616, 0.661634683002, 1.1245029383", \
                        "0.131546179947, 0.132683813449, 0.134627111878, 0.137829266333, 0.142942950059, 0.151034008771, 0.164139906853, 0.186426858944, 0.226417508227, 0.2998333237, 0.435249872647, 0.685508610394, 1.14860536947", \
                        "0.159371109229, 0.16065818495, 0.162842506975, 0.1663977755, 0.171959597864, 0.180528128672, 0.194039884718, 0.216596792039, 0.256651222523, 0.32995722882, 0.465337274771, 0.715626653753, 1.17879935242", \
                        "0.193177183595, 0.1946642315, 0.197180251208, 0.201253516593, 0.207531319706, 0.216910512499, 0.231125053794, 0.25408285182, 0.294176906358, 0.367552403556, 0.502813469534, 0.753060359197, 1.2162213484", \
                        "0.233625272525, 0.235367787757, 0.238313598943, 0.243064807151, 0.250349574331, 0.261021748734, 0.27650761383, 0.300283697346, 0.340556351805, 0.413725234484, 0.549078071462, 0.799189310529, 1.26229441712", \
                        "0.280854007018, 0.282922246953, 0.286413399524, 0.292037534817, 0.300627695296, 0.313112171505, 0.330723619684, 0.356182373338, 0.397063141007, 0.47003041621, 0.605072458031, 0.855292698846, 1.31823754496", \
                        "0.333784183666, 0.33626872339, 0.340462300729, 0.347205773406, 0.357476008765, 0.372329067034, 0.393026877638, 0.421673373091, 0.464259266414, 0.537215127236, 0.671785839942, 0.921659873184, 1.38467379236");
                }
                cell_fall ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000926072351385, 0.00171522, 0.00317683312735, 0.00588395, 0.0108979167172, 0.0201845, 0.0373846103852, 0.0692417, 0.128245513603, 0.237529, 0.439938083758, 0.814829");
                    values ("0.104913629938, 0.105897550486, 0.107579382885, 0.110339086664, 0.114663581072, 0.121181616457, 0.13078096031, 0.144987245095, 0.166806200749, 0.202388199024, 0.264398931779, 0.377384532681, 0.588381873224", \
                        "0.107382367355, 0.108366761273, 0.110046915043, 0.112804399893, 0.117129558162, 0.123650448223, 0.133252705854, 0.147463983872, 0.169284008075, 0.204896259253, 0.267026713777, 0.380344915111, 0.590229049751", \
                        "0.111186054046, 0.112169525513, 0.113849232195, 0.116604512906, 0.120928917148, 0.127448525029, 0.137049993689, 0.151265599195, 0.17309134724, 0.208720743677, 0.270911250406, 0.384344966999, 0.593798807787", \
                        "0.117050981635, 0.118032467336, 0.119711401918, 0.122465197442, 0.126786397523, 0.133301481139, 0.142898272982, 0.15711465953, 0.178947830667, 0.214589028898, 0.276803350545, 0.390371798586, 0.600222006094", \
                        "0.126087556087, 0.127069157051, 0.12874698396, 0.13150037067, 0.135817905333, 0.142326920202, 0.151916228358, 0.166126227194, 0.187967098548, 0.223618411928, 0.285856818256, 0.399488749403, 0.609513540585", \
                        "0.140004316321, 0.1409868591, 0.142665054951, 0.145419798439, 0.149733925825, 0.156234915098, 0.165813182838, 0.180016508044, 0.201856198694, 0.237520389835, 0.299780067411, 0.413462604186, 0.623633988429", \
                        "0.161408383115, 0.162389904895, 0.164066060312, 0.166814535177, 0.171120999716, 0.177608674464, 0.18717200313, 0.201368084714, 0.223225630747, 0.258898766754, 0.321185208459, 0.434908470185, 0.645204417818", \
                        "0.194250258884, 0.195230603644, 0.196903844862, 0.19964625693, 0.203941724304, 0.210413505348, 0.219961127401, 0.234154732199, 0.256033358593, 0.291739158034, 0.354053530406, 0.46782734241, 0.678307573641", \
                        "0.244412854671, 0.245397509874, 0.247065230519, 0.249813470724, 0.254114822369, 0.260592666825, 0.270150012949, 0.284362435454, 0.306272030066, 0.342026430269, 0.404366763038, 0.518160576776, 0.72856646109", \
                        "0.314492512756, 0.315649526529, 0.317573749683, 0.320710078447, 0.325547906364, 0.332696663899, 0.342991090174, 0.357871669318, 0.380206736069, 0.416137655553, 0.478501949117, 0.592250888216, 0.802698916575", \
                        "0.407516912187, 0.408888669289, 0.411173423529, 0.414850226981, 0.420487401948, 0.428730864224, 0.440443354198, 0.45697475178, 0.480940067595, 0.518118194196, 0.580954387895, 0.694499973178, 0.904775767526", \
                        "0.531102052661, 0.532745271938, 0.535518693376, 0.539920747967, 0.546613821285, 0.556298136712, 0.569894733559, 0.588778758096, 0.615300151582, 0.654557152351, 0.718487969341, 0.832412571056, 1.04226297139", \
                        "0.695408921919, 0.697433330942, 0.700829485903, 0.70622248204, 0.714306807536, 0.725889470995, 0.741953624878, 0.763948471353, 0.794232906905, 0.837131467953, 0.903229903406, 1.01736032655, 1.22728466232");
                }
                rise_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000926072351385, 0.00171522, 0.00317683312735, 0.00588395, 0.0108979167172, 0.0201845, 0.0373846103852, 0.0692417, 0.128245513603, 0.237529, 0.439938083758, 0.814829");
                    values ("0.014083760489, 0.0148121940521, 0.0161458446238, 0.0185845134538, 0.0230229700905, 0.0311927552188, 0.046527291289, 0.075789376654, 0.131376597847, 0.235506312157, 0.428833659684, 0.786959673144, 1.45025146962", \
                        "0.0140860680916, 0.0148128454231, 0.0161460477087, 0.018584974915, 0.0230234218244, 0.0311937780783, 0.0465273049253, 0.0757879616406, 0.131381191587, 0.235508221374, 0.428832827378, 0.786961481745, 1.45025066381", \
                        "0.0140834717739, 0.0148135300976, 0.016146631559, 0.0185844744687, 0.0230239956447, 0.0311927678586, 0.0465286068548, 0.0757909941889, 0.131380005656, 0.23551263973, 0.428840338672, 0.786962346432, 1.45025214347", \
                        "0.0140861425032, 0.0148132380111, 0.0161476818658, 0.0185840730351, 0.0230245402305, 0.0311959161352, 0.0465338901785, 0.0757956923, 0.13138378144, 0.235513389818, 0.428839346584, 0.786962637264, 1.45023338321", \
                        "0.0140867513702, 0.0148129446178, 0.0161474806627, 0.0185875490369, 0.0230320122366, 0.0312095886481, 0.0465509018083, 0.075804088615, 0.131384961755, 0.23551266052, 0.428844981532, 0.786957881308, 1.45025373516", \
                        "0.0140994183543, 0.0148290626801, 0.0161703192065, 0.0186183877508, 0.0230709388529, 0.0312509980776, 0.0465828677984, 0.0758241918814, 0.131390254651, 0.23551505909, 0.428843965218, 0.786971389674, 1.45024025881", \
                        "0.0146514377161, 0.0153470930904, 0.0166267145091, 0.0190025114496, 0.0233776286204, 0.0314698617606, 0.0467186135183, 0.07588405086, 0.131407557828, 0.235516440983, 0.428847089705, 0.786971477944, 1.4502515493", \
                        "0.0169786596084, 0.0176330529982, 0.0188427779934, 0.0210756223771, 0.0252114324587, 0.0329295777525, 0.047666361213, 0.0763345543214, 0.131522151131, 0.235529593783, 0.428850140156, 0.786974421436, 1.45025184138", \
                        "0.0203132902915, 0.020959945937, 0.0221351965728, 0.0242725915338, 0.0281953637997, 0.0355358288436, 0.0497132754843, 0.077669242431, 0.132139106421, 0.235691081161, 0.428851568659, 0.786974037918, 1.45026340669", \
                        "0.0248893136605, 0.025570702679, 0.0267856044813, 0.0289332109264, 0.032718743763, 0.0396293193979, 0.052955164956, 0.0797677209613, 0.133311114076, 0.236198772696, 0.429058935036, 0.786962639416, 1.45024420354", \
                        "0.0310600824837, 0.0317981570014, 0.0331074669055, 0.0353896866022, 0.0392643228133, 0.0459155452262, 0.0582952509315, 0.083416110013, 0.135153682082, 0.237077874672, 0.429486842648, 0.787218079646, 1.45026433827", \
                        "0.0394225718231, 0.0402287885952, 0.041673747123, 0.0441718427947, 0.0483361751611, 0.0551532636018, 0.0668537804325, 0.0898766990371, 0.138713727544, 0.238433710619, 0.430182061853, 0.787654488123, 1.45050296285", \
                        "0.0508806276396, 0.0517794858823, 0.053381569353, 0.056151053085, 0.0607521800188, 0.0681277099506, 0.0799247409704, 0.101021886888, 0.145733864487, 0.241390827451, 0.431076677815, 0.788294499712, 1.45094066818");
                }
                fall_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000926072351385, 0.00171522, 0.00317683312735, 0.00588395, 0.0108979167172, 0.0201845, 0.0373846103852, 0.0692417, 0.128245513603, 0.237529, 0.439938083758, 0.814829");
                    values ("0.0177761789872, 0.0182927375125, 0.0191880918791, 0.020703630163, 0.0232157714938, 0.0273519453603, 0.0342803237141, 0.0463026844863, 0.067969575075, 0.108701551681, 0.18709804333, 0.336461949562, 0.615930917065", \
                        "0.0177765684299, 0.0182924975984, 0.0191882018829, 0.0207039190779, 0.0232156220006, 0.0273518964038, 0.0342790793263, 0.0463013073234, 0.0679679602094, 0.108689358535, 0.18709487672, 0.336459400709, 0.615969611667", \
                        "0.0177767251515, 0.018292088165, 0.019188396305, 0.0207037389153, 0.0232159605924, 0.0273524180288, 0.0342793246392, 0.0462986340886, 0.0679673933934, 0.108694989681, 0.187099061839, 0.336479594442, 0.615955418129", \
                        "0.0177768681599, 0.018291944296, 0.0191879942278, 0.020703419125, 0.0232152679062, 0.0273536429663, 0.0342812377763, 0.0463009657438, 0.0679691917249, 0.10869751642, 0.187099410579, 0.336490264822, 0.615915835457", \
                        "0.0177769236121, 0.0182925259838, 0.0191886669366, 0.0207038283265, 0.0232166527997, 0.027354909131, 0.0342879665631, 0.0463088269714, 0.067976440721, 0.108701213966, 0.187095963848, 0.336493312208, 0.615966890046", \
                        "0.0177765389657, 0.0182927991495, 0.0191884851783, 0.0207044052882, 0.0232178849941, 0.0273624718184, 0.0343035889714, 0.0463300138848, 0.0679845097229, 0.108700845945, 0.187093471742, 0.336494501277, 0.615924361874", \
                        "0.0177773154666, 0.0182933945737, 0.0191898690972, 0.0207074161581, 0.0232256056499, 0.0273821264978, 0.0343367308287, 0.0463680274633, 0.0680143256619, 0.108719074085, 0.187090904554, 0.336464084149, 0.615947824724", \
                        "0.0177853609062, 0.0183030966236, 0.0192025087693, 0.0207281380082, 0.0232610720719, 0.0274346363304, 0.0344085452556, 0.0464369034978, 0.0680601993517, 0.108740000649, 0.187091038589, 0.336491877661, 0.615938540033", \
                        "0.0183111015217, 0.0188016866039, 0.019662497525, 0.0211390484388, 0.0236237312123, 0.0277519407592, 0.0346752379734, 0.0466390010342, 0.0681848033323, 0.108799289668, 0.187119357192, 0.336495521362, 0.615932850925", \
                        "0.0226092430845, 0.0231122164869, 0.023986611771, 0.0254552927993, 0.0278736436246, 0.0318149390229, 0.0383244678073, 0.0495238666458, 0.0700997282129, 0.109750286311, 0.187462978979, 0.33654701737, 0.615954710455", \
                        "0.0285884658458, 0.0291469802799, 0.0301111866435, 0.0317212559326, 0.0343402355623, 0.0385448058896, 0.0452763303688, 0.0563781124195, 0.0761592965785, 0.114154900298, 0.189608877344, 0.337102045535, 0.61597043251", \
                        "0.0367782928195, 0.0374136501112, 0.0384967048355, 0.0402888576642, 0.0431673927194, 0.0477333864811, 0.0549337272371, 0.0663615897578, 0.0855719370115, 0.121664179105, 0.194463966555, 0.339263542987, 0.616594866678", \
                        "0.0480433565726, 0.0487749194498, 0.0500151768621, 0.0520410954318, 0.055254020698, 0.0602756440935, 0.0681059525262, 0.0803203158061, 0.0997708742007, 0.134022504849, 0.202592360961, 0.343487831534, 0.618297405053");
                }
            }
        }
    }
}
