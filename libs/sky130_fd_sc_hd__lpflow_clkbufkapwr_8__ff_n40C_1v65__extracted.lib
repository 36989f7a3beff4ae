/* usable-droop NLDM tables: corner ff, netlist extracted, supply 1.65 V;
   units, thresholds, slew derate, process and temperature read from the kit Liberty sky130_fd_sc_hd__ff_n40C_1v65.
   Supply on KAPWR (the outputs' related_power_pin, the rail the runs swept); held: VGND at 0 V, VPWR at 1.65 V; wells on their rails.
   max_transition of an input is the largest input slew characterised; of an output, the largest
   transition its own tables reach; max_capacitance (every output) is the largest load
   characterised: the tables' own ends, not limits of the cell. */
library ("usable_droop_sky130_fd_sc_hd__lpflow_clkbufkapwr_8__ff_n40C_1v65__extracted") {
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
    nom_voltage : 1.65;
    voltage_map ("KAPWR", 1.65);
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    voltage_map ("VPB", 1.65);
    voltage_map ("VPWR", 1.65);
    operating_conditions ("ff_n40C_1v65") {
        process : 1;
        temperature : -40;
        voltage : 1.65;
    }
    default_operating_conditions : "ff_n40C_1v65";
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
            capacitance : 0.00415203924277;
            max_transition : 1.5;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : output;
            function : "(A)";
            power_down_function : "(!KAPWR+VGND)";
            max_transition : 1.48848223144;
            max_capacitance : 0.928354;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000936191753862, 0.00175291, 0.00328212860385, 0.00614542, 0.0115066000546, 0.0215448, 0.040340157375, 0.0755323, 0.141425526822, 0.264803, 0.495813396614, 0.928354");
                    values ("0.074411210353, 0.0752126824766, 0.0766613266586, 0.0792248681107, 0.0836537190085, 0.0911772082241, 0.103959744604, 0.126201180609, 0.166241118084, 0.240053387419, 0.377480469344, 0.634448806815, 1.11523587576", \
                        "0.0763883698329, 0.0771898813224, 0.0786384004382, 0.081202839094, 0.0856306401553, 0.0931543468078, 0.105936431692, 0.128180356883, 0.168230498972, 0.242066406684, 0.379501183196, 0.635958562105, 1.11679719434", \
                        "0.0794070847577, 0.0802085598115, 0.0816570024236, 0.0842213694214, 0.0886494071539, 0.0961717477806, 0.108950786523, 0.131190714948, 0.171246560271, 0.245100109992, 0.382562686572, 0.63938254705, 1.1201927808", \
                        "0.0840278142691, 0.0848292399915, 0.0862777272396, 0.088841886234, 0.0932692462386, 0.100787801987, 0.113555972751, 0.135780252644, 0.175832761177, 0.249705293004, 0.387205496965, 0.644068202122, 1.12437534341", \
                        "0.0911240633684, 0.0919253879648, 0.0933731767504, 0.0959355623599, 0.100359466967, 0.107864716643, 0.1206062993, 0.142795725128, 0.182833947698, 0.256730061064, 0.394279904668, 0.651237680855, 1.13209894335", \
                        "0.102048868917, 0.102845700869, 0.104287891477, 0.106840413768, 0.111249171974, 0.1187255568, 0.131427110304, 0.153573023633, 0.19359266964, 0.267524057309, 0.405154652844, 0.662240006391, 1.14323724155", \
                        "0.118636492004, 0.119430820658, 0.120866516419, 0.123407396535, 0.127800271127, 0.135252848054, 0.14792444573, 0.170031075024, 0.210022028036, 0.28396716798, 0.421633900214, 0.678669577936, 1.15924765524", \
                        "0.140914117938, 0.141754981815, 0.143266685454, 0.145921439642, 0.150459740825, 0.15807345614, 0.170829512519, 0.192914289333, 0.232832676334, 0.306746942429, 0.44446356786, 0.70163369596, 1.18262913113", \
                        "0.167733480513, 0.168666498224, 0.170334585864, 0.173232060679, 0.178103058239, 0.186098489648, 0.199232691847, 0.22156359111, 0.261509282675, 0.335286825919, 0.472952229669, 0.730153424448, 1.2112174552", \
                        "0.199375613972, 0.200440119319, 0.202336904252, 0.205614015618, 0.211050576015, 0.219735962892, 0.233511563664, 0.256234824416, 0.296225418681, 0.370030884271, 0.507533558691, 0.764674934779, 1.24572601642", \
                        "0.23578727165, 0.237020427742, 0.239215853243, 0.242996497227, 0.249237995648, 0.259045696586, 0.2740224307, 0.29756880652, 0.337751738352, 0.411301360546, 0.548846515496, 0.805811806445, 1.2867964258", \
                        "0.276114970739, 0.277561070033, 0.280130512677, 0.284549597139, 0.291816020013, 0.303174162469, 0.320146355829, 0.345421319369, 0.386277454145, 0.459578468121, 0.596718436312, 0.853747078428, 1.33451706382", \
                        "0.317931784598, 0.319638238537, 0.32267307841, 0.327893098426, 0.336459785248, 0.349799212114, 0.369555768738, 0.398024437396, 0.440771699724, 0.514066058134, 0.650605341615, 0.907180170074, 1.38797272951");
                }
                cell_fall ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000936191753862, 0.00175291, 0.00328212860385, 0.00614542, 0.0115066000546, 0.0215448, 0.040340157375, 0.0755323, 0.141425526822, 0.264803, 0.495813396614, 0.928354");
                    values ("0.113331060024, 0.114078785085, 0.115416192703, 0.117739935293, 0.121623414956, 0.127837651669, 0.137426547243, 0.152030410731, 0.174755664575, 0.212001617231, 0.277131982184, 0.397107980477, 0.622318012357", \
                        "0.115609551289, 0.116357141921, 0.117694034146, 0.120017194077, 0.123900886793, 0.130115606921, 0.139707630295, 0.154318461581, 0.177053108685, 0.214321717904, 0.279565840843, 0.399406703573, 0.623892063709", \
                        "0.119126800845, 0.119873671448, 0.121210091486, 0.123532902343, 0.127415053911, 0.133629141818, 0.143220686959, 0.157835643019, 0.180577805725, 0.217863892055, 0.283161699685, 0.403159601334, 0.627301484269", \
                        "0.124562924867, 0.12530859641, 0.126644103273, 0.128965232289, 0.132845437757, 0.139055609366, 0.148643807131, 0.163258542244, 0.186006855161, 0.223303832963, 0.288633911985, 0.408767633783, 0.633084757039", \
                        "0.132963559408, 0.133709600394, 0.135043875517, 0.137364040099, 0.141240401364, 0.147445436264, 0.157025912879, 0.171634761701, 0.194389059478, 0.231696717317, 0.297047571204, 0.417267479537, 0.641792261849", \
                        "0.145937194577, 0.146682561425, 0.148016795119, 0.150335081396, 0.154209989486, 0.160408651163, 0.169979590042, 0.184582234733, 0.207333098372, 0.244652104939, 0.310025829058, 0.430290727115, 0.654974266052", \
                        "0.165943897728, 0.166688525693, 0.16802035031, 0.170334889882, 0.174201066188, 0.180386679208, 0.189941939855, 0.204533395474, 0.227297164322, 0.264628243885, 0.33002865138, 0.450337828879, 0.675141271047", \
                        "0.19670692696, 0.197449608311, 0.198778529224, 0.201087321084, 0.204944030541, 0.211115242071, 0.220654854427, 0.235240184684, 0.258017100975, 0.295377313524, 0.360813031432, 0.481187890211, 0.706182330709", \
                        "0.243420073762, 0.244171104034, 0.245512861515, 0.247839709036, 0.25171985157, 0.257917955951, 0.26748683336, 0.282105515755, 0.304922259791, 0.342328327507, 0.40779074188, 0.528164604659, 0.753040255136", \
                        "0.307085501378, 0.30794881661, 0.309486040901, 0.312138295435, 0.316520405468, 0.32341951171, 0.333844471945, 0.349316179511, 0.372765863337, 0.410430862926, 0.475897329075, 0.596218769311, 0.821109065754", \
                        "0.389843552641, 0.390849135546, 0.392637636191, 0.395716073618, 0.400778600665, 0.408697200221, 0.420540748153, 0.437786646079, 0.463048680171, 0.502181156797, 0.568272969882, 0.688351023984, 0.91303396551", \
                        "0.497264419219, 0.498454687022, 0.500568363078, 0.504195373461, 0.51013714528, 0.51937466111, 0.533069710085, 0.552762767824, 0.580875419295, 0.622441778463, 0.68980581679, 0.810205169919, 1.03448480882", \
                        "0.636542561661, 0.63796771855, 0.640497119368, 0.644828438804, 0.651898218333, 0.662824175812, 0.678893739487, 0.701757707681, 0.733885353357, 0.779633719045, 0.849632760606, 0.970319584522, 1.19449651684");
                }
                rise_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000936191753862, 0.00175291, 0.00328212860385, 0.00614542, 0.0115066000546, 0.0215448, 0.040340157375, 0.0755323, 0.141425526822, 0.264803, 0.495813396614, 0.928354");
                    values ("0.0202334748307, 0.0208782983917, 0.0220801980035, 0.0243202788877, 0.0284765026616, 0.0362539065248, 0.0510282948431, 0.0795055713042, 0.134341283142, 0.238512582699, 0.434298006533, 0.801034133684, 1.48772232343", \
                        "0.0202359027472, 0.0208804594652, 0.0220830918282, 0.0243203869566, 0.0284754988497, 0.0362547472417, 0.0510267459897, 0.0795032765399, 0.134341266183, 0.238513839795, 0.434308419888, 0.801046633849, 1.48773198636", \
                        "0.0202346575038, 0.0208789147107, 0.0220835370478, 0.0243196680655, 0.0284761505953, 0.0362555327235, 0.0510291568739, 0.0795076514223, 0.134343522787, 0.23851230593, 0.434310337532, 0.801039810269, 1.48772823448", \
                        "0.0202365012282, 0.0208788868679, 0.0220829073865, 0.0243207337671, 0.0284783205467, 0.0362586487922, 0.0510326296667, 0.0795093385227, 0.134342522176, 0.238511419506, 0.434314033364, 0.801053819801, 1.48770331959", \
                        "0.02023711583, 0.020881751351, 0.0220849934537, 0.0243193410482, 0.0284809637205, 0.0362660966995, 0.0510440908378, 0.0795203110881, 0.134349622912, 0.238516305062, 0.434313877171, 0.80105689543, 1.48773093299", \
                        "0.0202534713245, 0.0208990134933, 0.0221031713584, 0.0243471269639, 0.0285155246346, 0.0363001352894, 0.0510791401122, 0.0795428619474, 0.134354929684, 0.238514461883, 0.43430739191, 0.801045908694, 1.48771131418", \
                        "0.020567608547, 0.0212075318453, 0.0223947580931, 0.0246127743015, 0.0287445998271, 0.036479407775, 0.0511992085537, 0.0796043451719, 0.134376576818, 0.238519364293, 0.434314091562, 0.801047677546, 1.4877394254", \
                        "0.0229901034669, 0.0235731161021, 0.0246705749243, 0.0267275635491, 0.0305840344888, 0.0379136579231, 0.0521366544588, 0.0800569417163, 0.134508512638, 0.238540989704, 0.434318226867, 0.801058554074, 1.48773453678", \
                        "0.0268583649711, 0.0274088472804, 0.0284421964638, 0.0303640221829, 0.03398819559, 0.0409110157141, 0.0545054050804, 0.0816113918522, 0.13522488208, 0.238719561013, 0.434320672661, 0.801052520381, 1.48774510591", \
                        "0.0322813627844, 0.0328370310806, 0.0338605130499, 0.0357299571338, 0.0391562331902, 0.045610540634, 0.0582863119278, 0.0841500724034, 0.136666048561, 0.239333229663, 0.434546656939, 0.801051591572, 1.48773582081", \
                        "0.0395694733493, 0.0401584766878, 0.0412361465788, 0.0431707225953, 0.0466063554165, 0.0527560781906, 0.0644530906629, 0.0885094050529, 0.138973930756, 0.240429702019, 0.435052598231, 0.801330644052, 1.48774644238", \
                        "0.0492488329769, 0.049891230819, 0.0510646122463, 0.0531588634813, 0.0568100693063, 0.063068982799, 0.0741151036904, 0.0960590518656, 0.143341920798, 0.242186225821, 0.435885013644, 0.80181580585, 1.4879948808", \
                        "0.0621636135057, 0.0628823365059, 0.0641808536916, 0.0665002906512, 0.0705076996734, 0.0772428294208, 0.0884438630913, 0.108635789694, 0.151659581585, 0.245872342687, 0.437018226754, 0.802557235694, 1.48848223144");
                }
                fall_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000936191753862, 0.00175291, 0.00328212860385, 0.00614542, 0.0115066000546, 0.0215448, 0.040340157375, 0.0755323, 0.141425526822, 0.264803, 0.495813396614, 0.928354");
                    values ("0.0233376667558, 0.0237543638656, 0.0245107708844, 0.0258532508989, 0.0281874087689, 0.0321748184478, 0.0390139479812, 0.0510578693899, 0.0730464546634, 0.114802063827, 0.196160892842, 0.353368972131, 0.651152453441", \
                        "0.0233365865756, 0.0237551365078, 0.0245106782782, 0.0258539462742, 0.0281868571383, 0.0321741558908, 0.039013965944, 0.0510580005008, 0.0730376943138, 0.114808788354, 0.196182124574, 0.35335109048, 0.651182091917", \
                        "0.0233375121981, 0.0237544512019, 0.024510194249, 0.0258542455784, 0.0281874300742, 0.032176376644, 0.0390123747313, 0.0510587967303, 0.0730386259489, 0.114802678071, 0.196165703442, 0.353379806258, 0.651167402662", \
                        "0.0233370150762, 0.023754821318, 0.0245113395963, 0.0258539128126, 0.0281876853929, 0.0321764002337, 0.0390161706682, 0.0510594328842, 0.0730411484871, 0.114806680226, 0.196163568103, 0.353359182121, 0.651125593894", \
                        "0.0233375596692, 0.023754937059, 0.0245101563086, 0.02585487318, 0.0281892104099, 0.0321803820467, 0.0390225969202, 0.0510665668184, 0.0730520372807, 0.114812884423, 0.196183585752, 0.353378514248, 0.651180504643", \
                        "0.0233371837709, 0.023755941737, 0.0245117004849, 0.0258572515308, 0.0281934248959, 0.0321900022854, 0.0390403988969, 0.0510898135141, 0.0730619285644, 0.114813008345, 0.196181847473, 0.353364403016, 0.651175069927", \
                        "0.023342705629, 0.0237610184705, 0.0245187639904, 0.0258664256935, 0.0282093247755, 0.0322186442319, 0.0390818722315, 0.0511337150745, 0.0730981164969, 0.11482946213, 0.196173041577, 0.353381975785, 0.651138772918", \
                        "0.0233747164275, 0.0237954438558, 0.0245583459684, 0.0259122337644, 0.0282682968868, 0.0322910334495, 0.039168952588, 0.0512149676326, 0.0731514293168, 0.114851194054, 0.196191460095, 0.353369841829, 0.651169942707", \
                        "0.0244800327372, 0.0248715021834, 0.0255830550648, 0.0268572343208, 0.0290942025919, 0.0329791141715, 0.0397158048104, 0.0516172301604, 0.0734081971477, 0.114983530653, 0.196232092354, 0.353369031163, 0.651177138027", \
                        "0.0298864768674, 0.0302864755574, 0.0310141863172, 0.0323024815774, 0.0345247877779, 0.0382829862326, 0.0446251371527, 0.0556859533048, 0.076234799373, 0.116500518133, 0.196771210293, 0.3534953055, 0.651182694689", \
                        "0.0372754876036, 0.0377142767757, 0.0385049898413, 0.0398990172102, 0.0422909999745, 0.0462837416348, 0.0528540501123, 0.0638288171139, 0.0835227148431, 0.121925011958, 0.199578485866, 0.354302015311, 0.65123833293", \
                        "0.0472817141346, 0.0477636824726, 0.048633793164, 0.0501636356191, 0.0527747900517, 0.0571046150575, 0.0641260904686, 0.0754780348971, 0.0946645146552, 0.130906364918, 0.205377390941, 0.356941176092, 0.65203327661", \
                        "0.0608157967536, 0.0613506807067, 0.0623147702994, 0.0640098145905, 0.0668945163672, 0.0716489905474, 0.0792872426978, 0.0914451763862, 0.111052383213, 0.145520897134, 0.215262651953, 0.361914343569, 0.653961914151");
                }
            }
        }
    }
}
