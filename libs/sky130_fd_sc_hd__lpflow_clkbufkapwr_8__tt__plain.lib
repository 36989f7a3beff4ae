/* usable-droop NLDM tables: corner tt, netlist plain, supply 1.8 V;
   units, thresholds, slew derate, process and temperature read from the kit Liberty sky130_fd_sc_hd__tt_025C_1v80.
   Supply on KAPWR (the outputs' related_power_pin, the rail the runs swept); held: VGND at 0 V, VPWR at 1.8 V; wells on their rails.
   max_transition (every pin) and max_capacitance (every output) are the largest input slew and
   load characterised: the tables' own ends, not limits of the cell. */
library ("usable_droop_sky130_fd_sc_hd__lpflow_clkbufkapwr_8__tt__plain") {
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
            capacitance : 0.00341675861394;
            max_transition : 1.5;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : output;
            function : "(A)";
            power_down_function : "(!KAPWR+VGND)";
            max_transition : 1.5;
            max_capacitance : 0.950327;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000938019189569, 0.00175976, 0.00330137982595, 0.00619352, 0.0116192765551, 0.0217982, 0.0408943128696, 0.0767194, 0.143928682028, 0.270016, 0.506560455654, 0.950327");
                    values ("0.0636180670462, 0.0645973284715, 0.0662987498625, 0.069147134953, 0.0737578368386, 0.0810751541479, 0.0927772371214, 0.112185650646, 0.146151149965, 0.208375516898, 0.324631660976, 0.542519039088, 0.950857500124", \
                        "0.0654469711529, 0.0664261556421, 0.068126530058, 0.0709755830222, 0.0755856394341, 0.0829033649711, 0.0946059294577, 0.11402317451, 0.148024685105, 0.210229008903, 0.326154773559, 0.54403862415, 0.952331697859", \
                        "0.0682519026296, 0.0692323137007, 0.070932631006, 0.0737814218215, 0.0783910400758, 0.085707848009, 0.0974070714601, 0.116825163652, 0.150845979135, 0.213129319496, 0.329162226819, 0.54698817552, 0.955303968547", \
                        "0.072573404158, 0.073553350708, 0.0752541164153, 0.078102370677, 0.0827098680854, 0.0900229965246, 0.101714966228, 0.121121747169, 0.155151249786, 0.217481908178, 0.333580325293, 0.55062675081, 0.959171972016", \
                        "0.0792412483007, 0.0802187165811, 0.0819213211662, 0.084771331769, 0.0893793209884, 0.0966818103099, 0.108349766858, 0.127729847615, 0.161765573299, 0.224139824756, 0.340426494417, 0.558048235619, 0.965878825389", \
                        "0.0895666787566, 0.0905421672349, 0.092236355949, 0.0950736447499, 0.0996624739183, 0.10694025151, 0.118573798856, 0.137923121811, 0.171955659048, 0.234392645404, 0.350749930469, 0.56852909534, 0.975441636679", \
                        "0.104802525968, 0.105803096681, 0.107529090943, 0.110397385125, 0.11500812258, 0.122294083847, 0.133924971559, 0.153259333598, 0.18728255798, 0.249706288703, 0.366030589348, 0.583611432368, 0.989533264275", \
                        "0.123249252561, 0.124384602489, 0.126331126677, 0.129526452315, 0.134551129393, 0.14225129693, 0.154232709019, 0.173746997996, 0.207768705471, 0.270191587086, 0.386661642114, 0.604594153793, 1.01240132041", \
                        "0.144262586259, 0.145569856277, 0.147809868027, 0.151468284436, 0.15712021802, 0.165538450359, 0.17817393159, 0.198197393638, 0.232495516939, 0.294921534328, 0.411288224106, 0.629314569984, 1.03794131341", \
                        "0.167344289257, 0.168853636327, 0.17144729008, 0.17568670973, 0.182207470398, 0.191742462311, 0.205481286496, 0.22632307174, 0.260970338488, 0.323479061304, 0.43986946043, 0.657690249531, 1.06671686445", \
                        "0.191414746353, 0.193148058862, 0.19614074347, 0.201060118294, 0.208647382745, 0.219685896543, 0.235180687342, 0.257459855755, 0.292833675263, 0.355362933144, 0.471713591573, 0.689562719919, 1.09822339455", \
                        "0.214409687147, 0.216368352362, 0.219789595416, 0.225484759254, 0.234313429723, 0.24719617553, 0.265118055509, 0.289838586026, 0.326675926349, 0.389472481727, 0.505571644753, 0.723383563453, 1.13168684553", \
                        "0.232828672275, 0.235022962842, 0.238864531486, 0.245353749103, 0.255565003073, 0.270612999657, 0.291556266092, 0.319923772789, 0.359596809606, 0.423278252929, 0.539117253874, 0.756602187541, 1.1649254077");
                }
                cell_fall ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000938019189569, 0.00175976, 0.00330137982595, 0.00619352, 0.0116192765551, 0.0217982, 0.0408943128696, 0.0767194, 0.143928682028, 0.270016, 0.506560455654, 0.950327");
                    values ("0.0836188375316, 0.0846009764736, 0.0863101995865, 0.089157458997, 0.0936803460969, 0.100618930609, 0.111120418682, 0.127260167301, 0.153162978246, 0.197599040893, 0.278409329143, 0.430843882433, 0.71570994974", \
                        "0.0858675646967, 0.0868488073656, 0.0885595926266, 0.0914052328366, 0.0959286823128, 0.102867390407, 0.113373676058, 0.129523363024, 0.155462835004, 0.199978981636, 0.281091365449, 0.432952829502, 0.717965875572", \
                        "0.0893248012851, 0.090310933031, 0.0920205551504, 0.0948647042512, 0.0993875029016, 0.106325544653, 0.116831990146, 0.132989526, 0.158949015849, 0.203518429282, 0.284473173083, 0.436213175072, 0.721473015596", \
                        "0.0946573452624, 0.0956417252605, 0.0973505578293, 0.100191481618, 0.104713629949, 0.111647674852, 0.12215078223, 0.138306947026, 0.164282680653, 0.208903301773, 0.290029494481, 0.441191882355, 0.724905049256", \
                        "0.102868002492, 0.103850205766, 0.105556341891, 0.108399189087, 0.112919450995, 0.119846738332, 0.130338356467, 0.146487614542, 0.172471675042, 0.217132278666, 0.298384012963, 0.449869468291, 0.734278871823", \
                        "0.115500375156, 0.116485652664, 0.118192439211, 0.121035265157, 0.125549469865, 0.132464515394, 0.142936095958, 0.159068364199, 0.185058279373, 0.229753513153, 0.311097129683, 0.462905273981, 0.747179194853", \
                        "0.134911893595, 0.135895404508, 0.137597016065, 0.140433262842, 0.144934061425, 0.151827469192, 0.162268072828, 0.17838127383, 0.204384211319, 0.249128589966, 0.330607885691, 0.482671278881, 0.767318376848", \
                        "0.164389476468, 0.165356866169, 0.167051706523, 0.169873372194, 0.174367763225, 0.181229874545, 0.191655776092, 0.207762812013, 0.233780977382, 0.278550147811, 0.360035940508, 0.511835466534, 0.796184511241", \
                        "0.204188982006, 0.205296410092, 0.207211014468, 0.210367401057, 0.215321127676, 0.222731927719, 0.233631450274, 0.250095271164, 0.276284470327, 0.321117775179, 0.402610845509, 0.554635687276, 0.838763118669", \
                        "0.254790377823, 0.25606119464, 0.2582563661, 0.261879658959, 0.267546246006, 0.275939793428, 0.2879536714, 0.305450819617, 0.332554723563, 0.377952573048, 0.45945265911, 0.611346177565, 0.896745522813", \
                        "0.318867312127, 0.320318818293, 0.322833309094, 0.327005476731, 0.333555093807, 0.343242592292, 0.356938775095, 0.37612367454, 0.404551118445, 0.450747565735, 0.532741648193, 0.68462094071, 0.96969394921", \
                        "0.399879408028, 0.401530529019, 0.404404870208, 0.409188726804, 0.416743455627, 0.427991231445, 0.443869734431, 0.465654918626, 0.496329978305, 0.543899955993, 0.626193524556, 0.778303058548, 1.06284113903", \
                        "0.502634683925, 0.504493368177, 0.507737936063, 0.513191742558, 0.521864717606, 0.534877149963, 0.55335354027, 0.578550356299, 0.61287199346, 0.662907710834, 0.746036062641, 0.897839878198, 1.18260476605");
                }
                rise_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000938019189569, 0.00175976, 0.00330137982595, 0.00619352, 0.0116192765551, 0.0217982, 0.0408943128696, 0.0767194, 0.143928682028, 0.270016, 0.506560455654, 0.950327");
                    values ("0.0137501937003, 0.0143969640129, 0.0155633583847, 0.0176528137509, 0.0213670928303, 0.0280325774796, 0.0403169944153, 0.0637845836802, 0.109296312629, 0.196650117586, 0.361822061903, 0.671987711836, 1.25392045572", \
                        "0.0137521563925, 0.0143967049638, 0.0155649688388, 0.0176525834324, 0.0213685872051, 0.0280295509039, 0.0403118781098, 0.0637822152103, 0.109300684093, 0.196640534106, 0.361825892575, 0.671975635993, 1.25392791649", \
                        "0.0137506282417, 0.014397747361, 0.0155632904623, 0.0176543041159, 0.0213674228625, 0.0280312418692, 0.0403196507792, 0.063785984428, 0.109301273776, 0.196628685827, 0.36179488073, 0.671951209919, 1.25390591484", \
                        "0.013750844027, 0.014398375297, 0.0155661358412, 0.0176551394614, 0.0213701559445, 0.0280325356901, 0.0403277329589, 0.063796346742, 0.109305862539, 0.196656192857, 0.36181724087, 0.672026546989, 1.25380541445", \
                        "0.0137523103728, 0.0144002621612, 0.0155660689944, 0.0176582523287, 0.0213722283543, 0.0280433600804, 0.0403380708022, 0.0638119555117, 0.109318591103, 0.196649556394, 0.361846181374, 0.671912068873, 1.25392360818", \
                        "0.0137732948472, 0.0144190541021, 0.0155942098379, 0.0176895305401, 0.0214096672301, 0.0280969628031, 0.0403891516117, 0.0638423741569, 0.1093320814, 0.196661195261, 0.361823587469, 0.671923186535, 1.2537487095", \
                        "0.0146931702057, 0.0152934219916, 0.016396562014, 0.0183752940101, 0.0219639182966, 0.0284920744465, 0.0406579909026, 0.0639765400541, 0.109375995182, 0.19666694724, 0.361857804422, 0.672033945086, 1.25393914077", \
                        "0.0172927528333, 0.017909140431, 0.01900557409, 0.020934876493, 0.0243482731261, 0.0305645695197, 0.0421853481137, 0.0648501457022, 0.10969013631, 0.196714330224, 0.36179851991, 0.672025952367, 1.25382100418", \
                        "0.0206960017765, 0.0213742487147, 0.02255580868, 0.0245580856141, 0.0279261621724, 0.0338365874678, 0.04491611687, 0.0668495970081, 0.110821533888, 0.197127130279, 0.361831144575, 0.67204981546, 1.25383479254", \
                        "0.0249924652715, 0.0257659620452, 0.0271050997103, 0.0293243172316, 0.032890543432, 0.03871019632, 0.0491734779693, 0.0699377512787, 0.112623129327, 0.197980930989, 0.362210519373, 0.671983748271, 1.25374994218", \
                        "0.0303325067767, 0.0312284626949, 0.0327821491327, 0.0353372997522, 0.0393370013734, 0.0454757066787, 0.0555811784253, 0.0749542876659, 0.115593265854, 0.199294685677, 0.362804970232, 0.672363227105, 1.25400034646", \
                        "0.0369769712125, 0.0379993335674, 0.0397975705982, 0.0427837503045, 0.0474248549543, 0.0542923386948, 0.0646802109974, 0.0828566737102, 0.1207450385, 0.201626633525, 0.363640017804, 0.672875865104, 1.25416304495", \
                        "0.0453241099616, 0.0464515313554, 0.0484833565635, 0.0519406556868, 0.0574007393876, 0.0653750317456, 0.0767925903206, 0.0946420981784, 0.129503086195, 0.20602671886, 0.365115488938, 0.673530443512, 1.25469451496");
                }
                fall_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000938019189569, 0.00175976, 0.00330137982595, 0.00619352, 0.0116192765551, 0.0217982, 0.0408943128696, 0.0767194, 0.143928682028, 0.270016, 0.506560455654, 0.950327");
                    values ("0.0145460254168, 0.0151577852952, 0.0162144069825, 0.0179725144342, 0.0208335281475, 0.0255739674158, 0.0337907905258, 0.0486630636469, 0.0766832054553, 0.130920970454, 0.235830403867, 0.435247423164, 0.810756876869", \
                        "0.0145441204549, 0.0151574877724, 0.0162145698835, 0.017971558604, 0.0208333350344, 0.0255765806119, 0.0337890487628, 0.0486765412505, 0.0766949938625, 0.130898143902, 0.235791499458, 0.435405620879, 0.810708889274", \
                        "0.0145444846605, 0.0151575853614, 0.0162145508505, 0.0179717199287, 0.0208344380761, 0.0255756980943, 0.0337945704726, 0.0486790958397, 0.0766671595695, 0.130923007818, 0.235800513778, 0.435335034999, 0.810884186999", \
                        "0.0145447305972, 0.0151585166677, 0.0162153045452, 0.0179737204773, 0.0208372143232, 0.0255800957295, 0.0337981171253, 0.048683901902, 0.0766761894329, 0.13091981977, 0.235812986338, 0.435341199827, 0.810704896643", \
                        "0.0145454055539, 0.0151592718222, 0.0162159964728, 0.0179744080302, 0.0208380883066, 0.0255842722691, 0.0338121133352, 0.0486907665527, 0.0766878074419, 0.130895405467, 0.235838458474, 0.435421834526, 0.810750702641", \
                        "0.0145472484952, 0.0151597410981, 0.0162155031407, 0.0179742176512, 0.0208451171898, 0.0255980331111, 0.0338291291611, 0.0487307011808, 0.0767083972226, 0.130932239712, 0.235825633578, 0.435355665681, 0.810845609574", \
                        "0.0145533343649, 0.0151665420105, 0.0162240271187, 0.0179939650926, 0.020870899589, 0.0256388733483, 0.0338919790495, 0.0487831252944, 0.0767410731978, 0.13094445204, 0.235839771877, 0.435324034173, 0.810633385059", \
                        "0.0149886599507, 0.015587718786, 0.0166265678441, 0.0183626327876, 0.0212071088236, 0.0259551779405, 0.0341519256454, 0.0489275000586, 0.0768127677155, 0.130900613721, 0.23576486595, 0.43544077449, 0.810754242456", \
                        "0.0179616808484, 0.0186001385873, 0.0196882874641, 0.0214631976367, 0.0242538461466, 0.0287240709096, 0.0363966219023, 0.0505049898359, 0.0776756639644, 0.131250758438, 0.235816503173, 0.435432545211, 0.810571907946", \
                        "0.0219691228798, 0.0226860244278, 0.0239122933193, 0.0259052102329, 0.0289689941649, 0.0335864954813, 0.0410354978103, 0.054543473577, 0.0808198118145, 0.133041438997, 0.236414672332, 0.435278652851, 0.810611634354", \
                        "0.0272306164654, 0.0280330280052, 0.0294194628557, 0.0316931026314, 0.0351838447667, 0.0402862231417, 0.0478697041562, 0.0607055189703, 0.0855601753592, 0.136267803447, 0.238157714221, 0.435943724519, 0.810810717976", \
                        "0.034056749677, 0.0349366298936, 0.036483645846, 0.0390642915378, 0.0430853182203, 0.0489318191864, 0.0572207493069, 0.0698932972973, 0.093160906791, 0.141197594398, 0.24078128808, 0.437216285845, 0.811184670815", \
                        "0.0428030801203, 0.0437450471472, 0.0454288364935, 0.0483072310772, 0.0529046336374, 0.0596909884865, 0.0691535131965, 0.0826023521499, 0.104753201584, 0.149458277382, 0.244960094278, 0.439028452956, 0.812262735277");
                }
            }
        }
    }
}
