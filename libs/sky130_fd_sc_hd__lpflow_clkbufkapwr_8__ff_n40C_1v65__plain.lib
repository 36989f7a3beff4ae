/* usable-droop NLDM tables: corner ff, netlist plain, supply 1.65 V;
   units, thresholds, slew derate, process and temperature read from the kit Liberty sky130_fd_sc_hd__ff_n40C_1v65.
   Supply on KAPWR (the outputs' related_power_pin, the rail the runs swept); held: VGND at 0 V, VPWR at 1.65 V; wells on their rails.
   max_transition of an input is the largest input slew characterised; of an output, the largest
   transition its own tables reach; max_capacitance (every output) is the largest load
   characterised: the tables' own ends, not limits of the cell. */
library ("usable_droop_sky130_fd_sc_hd__lpflow_clkbufkapwr_8__ff_n40C_1v65__plain") {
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
            capacitance : 0.00331012152046;
            max_transition : 1.5;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : output;
            function : "(A)";
            power_down_function : "(!KAPWR+VGND)";
            max_transition : 1.4598040098;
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
                    values ("0.0564725803779, 0.0574356630734, 0.0591121222105, 0.0619411568406, 0.0665803741835, 0.0741257830748, 0.0866468503622, 0.108337552235, 0.147549828666, 0.220082566796, 0.355328437333, 0.60841738652, 1.08203648191", \
                        "0.0584379436006, 0.0594004726809, 0.0610771092535, 0.0639058876762, 0.0685453034701, 0.0760902252108, 0.088609729532, 0.110301328376, 0.149525082582, 0.222083157692, 0.357352630225, 0.609934812763, 1.0837221346", \
                        "0.0614431174012, 0.0624059809003, 0.0640827724918, 0.066911485386, 0.0715494230934, 0.079093091977, 0.091605984672, 0.113290502689, 0.152520030007, 0.225098279614, 0.360392321966, 0.613333412654, 1.08718005773", \
                        "0.0660546570438, 0.0670176571142, 0.0686942700528, 0.0715225615167, 0.0761584058801, 0.0836940133156, 0.0961882534395, 0.117852331274, 0.157083265761, 0.229685093062, 0.365022327226, 0.618022015413, 1.09125159773", \
                        "0.0731519683533, 0.0741137880457, 0.0757890304584, 0.078615024582, 0.0832431974938, 0.090756287987, 0.103214925683, 0.124843247883, 0.164070270664, 0.236708798946, 0.37211079642, 0.625251931747, 1.0989732537", \
                        "0.0840818630147, 0.0850364627557, 0.0866998281014, 0.0895076984643, 0.0941097262461, 0.101594333797, 0.114016665572, 0.135612153898, 0.174834939365, 0.247512379951, 0.382962144949, 0.636085670398, 1.10943699806", \
                        "0.0996799643979, 0.100675455587, 0.102400030614, 0.105279429763, 0.109940200768, 0.117455425591, 0.129881349456, 0.151446371675, 0.190641398525, 0.263334426276, 0.398837716295, 0.652025360826, 1.12552096321", \
                        "0.11862245049, 0.119736675923, 0.121649526631, 0.124798758115, 0.129804171495, 0.137669332804, 0.150372757103, 0.172047446721, 0.211174736845, 0.283827086263, 0.419355936145, 0.672611389169, 1.14649583886", \
                        "0.140956962849, 0.142232392693, 0.144413926645, 0.147978186124, 0.153537327595, 0.161996781723, 0.175171879394, 0.19710154648, 0.236324492049, 0.308899712508, 0.444384630593, 0.697653453368, 1.17150597354", \
                        "0.166709249931, 0.168188472958, 0.170714836338, 0.174830980538, 0.181191137158, 0.190628172927, 0.204677065896, 0.227097926092, 0.26633660358, 0.338922645861, 0.47435199071, 0.727569984892, 1.20142862298", \
                        "0.195379414854, 0.197112722038, 0.200070874392, 0.204878167444, 0.212280689022, 0.223139144822, 0.238725218427, 0.262170185508, 0.301648237189, 0.374010862509, 0.50944083137, 0.762593567702, 1.23637685522", \
                        "0.22542274905, 0.227470625696, 0.230967252192, 0.236643162589, 0.245361238496, 0.258072655902, 0.276003506675, 0.301519765674, 0.341796109036, 0.413951585278, 0.54905186408, 0.802255184579, 1.27591965906", \
                        "0.253435219934, 0.255864034822, 0.260020648079, 0.266773388818, 0.277142770229, 0.292213259209, 0.313287963794, 0.342397696326, 0.384839942843, 0.457057240467, 0.591667745357, 0.844498228969, 1.31823809833");
                }
                cell_fall ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000936191753862, 0.00175291, 0.00328212860385, 0.00614542, 0.0115066000546, 0.0215448, 0.040340157375, 0.0755323, 0.141425526822, 0.264803, 0.495813396614, 0.928354");
                    values ("0.0928614400658, 0.0938006989261, 0.0954189213505, 0.0980879034487, 0.102285313159, 0.10862620358, 0.118014147578, 0.132046319725, 0.153935699642, 0.190369017319, 0.255219907525, 0.375557442955, 0.601879661624", \
                        "0.0951807988814, 0.0961210563664, 0.0977381799275, 0.100404562626, 0.10460075111, 0.110943213367, 0.120332714425, 0.134371145859, 0.156261263648, 0.192718400236, 0.257684160206, 0.377991751048, 0.603479099768", \
                        "0.0987628084874, 0.0997028149367, 0.101318334837, 0.103983830418, 0.108177957387, 0.1145186762, 0.123907079317, 0.137947364742, 0.159842824523, 0.196317942688, 0.261345107828, 0.381765121934, 0.606922339644", \
                        "0.104298953296, 0.105237959327, 0.106852551621, 0.109516281614, 0.113708474494, 0.120043187983, 0.129426605783, 0.143465191414, 0.165367326902, 0.20185419303, 0.266909381387, 0.387482967332, 0.612842562071", \
                        "0.112848026887, 0.113785646826, 0.115400047669, 0.118063095059, 0.122251328396, 0.128580714303, 0.137955042903, 0.151987744515, 0.173895918996, 0.210393306899, 0.275469666826, 0.396129897201, 0.621683975123", \
                        "0.126038028765, 0.126975750517, 0.128591626294, 0.131252970281, 0.135437814627, 0.141759658042, 0.151122482243, 0.165146979902, 0.187052963474, 0.223563175983, 0.288665290623, 0.409370699331, 0.635108280571", \
                        "0.146346213581, 0.147283034759, 0.148896299595, 0.151554088971, 0.155730449338, 0.162037970697, 0.171382990361, 0.185398906194, 0.207320980073, 0.243846554917, 0.3089766849, 0.429732134907, 0.655636565863", \
                        "0.177555980176, 0.178488616521, 0.180088758363, 0.182734255711, 0.186899917214, 0.193192997476, 0.202523035109, 0.216535780529, 0.238474872312, 0.275034218535, 0.340198523794, 0.461011161474, 0.687071326191", \
                        "0.223392890056, 0.224408970806, 0.226133611905, 0.228953963675, 0.23334683139, 0.239872618354, 0.249374747661, 0.263504187313, 0.285525519702, 0.322136358623, 0.387313085998, 0.508106192001, 0.733959417281", \
                        "0.283811540963, 0.284999450805, 0.287012178545, 0.290277383095, 0.295330102423, 0.302761070732, 0.313396871867, 0.328661200347, 0.351594243734, 0.388669058619, 0.453842756002, 0.574564167406, 0.800515900644", \
                        "0.362713856628, 0.364110339715, 0.366499844721, 0.370355522053, 0.376252524819, 0.384872326829, 0.397049639079, 0.414133617402, 0.43877430849, 0.477140166295, 0.542963112346, 0.663515781955, 0.889263549541", \
                        "0.465663121848, 0.467343071818, 0.470204440706, 0.474818702788, 0.481823838615, 0.491985163419, 0.506179768693, 0.525781102575, 0.553192587865, 0.593735233891, 0.660456228788, 0.781247026882, 1.00678700245", \
                        "0.60003571694, 0.602066573461, 0.605529761856, 0.611108770364, 0.619557305595, 0.631683234655, 0.648477237706, 0.671362551638, 0.702750985794, 0.747158593749, 0.816004759729, 0.936840591075, 1.16227258642");
                }
                rise_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000936191753862, 0.00175291, 0.00328212860385, 0.00614542, 0.0115066000546, 0.0215448, 0.040340157375, 0.0755323, 0.141425526822, 0.264803, 0.495813396614, 0.928354");
                    values ("0.0129029482203, 0.0135685029096, 0.0147970296714, 0.0170515730494, 0.0211836578746, 0.0288543182982, 0.043429112107, 0.0716348425825, 0.125903559351, 0.228697142363, 0.42159759637, 0.782811658298, 1.45914192598", \
                        "0.0129020233243, 0.0135659841353, 0.0147960346925, 0.0170522156146, 0.0211834049692, 0.0288552715002, 0.0434302230316, 0.0716346934431, 0.125903193898, 0.228698003397, 0.421588641144, 0.782810744733, 1.4591396649", \
                        "0.0129022665287, 0.0135682083013, 0.0147944886891, 0.0170518174435, 0.0211842938599, 0.0288561659827, 0.0434325585043, 0.0716365826065, 0.125906362359, 0.228696514047, 0.42159699173, 0.782818699249, 1.45914378208", \
                        "0.0129014424327, 0.0135674165135, 0.014796200769, 0.0170525751873, 0.0211864926611, 0.0288603109635, 0.0434390421916, 0.0716419516409, 0.125907491931, 0.228697379721, 0.421593489032, 0.782811769388, 1.45913294939", \
                        "0.012901568071, 0.0135699063106, 0.0147989354, 0.0170558824946, 0.0211962779826, 0.028874114348, 0.0434564773795, 0.0716530579206, 0.125909259466, 0.228701880304, 0.421600357763, 0.782810774963, 1.45914201352", \
                        "0.0129580250895, 0.0136262200605, 0.0148585637782, 0.0171221335786, 0.0212625279626, 0.0289367882957, 0.0435002193029, 0.071673235017, 0.125917620619, 0.228702330174, 0.421606364724, 0.782824571465, 1.45912581473", \
                        "0.0142259224923, 0.0148345021312, 0.0159670295315, 0.01807702655, 0.0220153109198, 0.0294461720922, 0.0437880492911, 0.0717934367663, 0.125946496864, 0.22870116984, 0.421602835258, 0.782815998482, 1.45914241515", \
                        "0.0167566652381, 0.0173575755158, 0.0184607679851, 0.0204846842908, 0.0242258725834, 0.0313100454144, 0.045117150562, 0.0724837073855, 0.126155457254, 0.228725162123, 0.421598309345, 0.782826229072, 1.45914756336", \
                        "0.0202281495038, 0.020854841244, 0.0219816929546, 0.0239832647532, 0.0275659476792, 0.0342370592194, 0.0473449647062, 0.0739184639632, 0.126852340133, 0.228958540091, 0.421609737679, 0.782826883649, 1.45914959916", \
                        "0.0248271747523, 0.0255058322545, 0.0267182339912, 0.0288224615051, 0.0324222100915, 0.038774279416, 0.050999598673, 0.076214140325, 0.128005371197, 0.229452252637, 0.421871244067, 0.782820376084, 1.4591562999", \
                        "0.0309031071036, 0.0316512671814, 0.0329840833627, 0.035282023762, 0.0391133991257, 0.0454662902627, 0.0568989945512, 0.0803033431889, 0.129998959112, 0.23024564602, 0.422265072772, 0.78311056453, 1.45915512104", \
                        "0.0389553857559, 0.0398002406351, 0.0412949012025, 0.0438594857979, 0.048074920291, 0.0548402386081, 0.066002191116, 0.0874392407267, 0.133930408504, 0.231644201628, 0.422835304912, 0.783498431819, 1.45942323615", \
                        "0.0497029290656, 0.0506643469345, 0.0523813285968, 0.0552981512595, 0.0600501167917, 0.0675253397657, 0.0792508210635, 0.0993139495523, 0.141641821028, 0.23479235334, 0.423667192553, 0.784055931693, 1.4598040098");
                }
                fall_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000936191753862, 0.00175291, 0.00328212860385, 0.00614542, 0.0115066000546, 0.0215448, 0.040340157375, 0.0755323, 0.141425526822, 0.264803, 0.495813396614, 0.928354");
                    values ("0.0158882364132, 0.0164053185013, 0.0173022314953, 0.018808240818, 0.0212765027327, 0.0253156102603, 0.0321290692174, 0.0441630853478, 0.0663384704597, 0.108847943786, 0.191646372384, 0.350509001076, 0.650003581522", \
                        "0.015887578895, 0.0164051566388, 0.0173020785448, 0.0188083000968, 0.0212763037288, 0.025315987459, 0.0321287384502, 0.0441646466554, 0.0663318774084, 0.108843146644, 0.191642897966, 0.350490309423, 0.650046857883", \
                        "0.0158876675338, 0.0164051064003, 0.0173023440686, 0.0188078576644, 0.0212768284003, 0.0253169997269, 0.0321293873318, 0.0441631754238, 0.0663287392683, 0.108845948394, 0.191643585782, 0.350500485292, 0.650014227401", \
                        "0.015888448196, 0.0164053595919, 0.0173025552345, 0.0188078280227, 0.0212763558242, 0.025317118526, 0.0321315106864, 0.0441683561387, 0.0663324967063, 0.108845081424, 0.191644264802, 0.350505657608, 0.650036980344", \
                        "0.0158884863822, 0.0164054223881, 0.0173018776957, 0.0188084607061, 0.0212767557861, 0.0253201366023, 0.0321401595059, 0.0441737208293, 0.0663435208071, 0.108842622373, 0.191647023452, 0.350513351813, 0.650059626817", \
                        "0.0158880400369, 0.0164053559557, 0.017302463434, 0.0188094855406, 0.021280345761, 0.0253300637029, 0.0321586785276, 0.0441988024812, 0.0663577451632, 0.10884754146, 0.191653042254, 0.350510515891, 0.650033723883", \
                        "0.0158885985307, 0.0164075898179, 0.0173056635837, 0.0188146010016, 0.0212935250358, 0.0253565519315, 0.0321992875162, 0.0442417993193, 0.0663867775496, 0.108867321627, 0.191655760225, 0.350510380956, 0.650013172782", \
                        "0.0159253853433, 0.0164463429495, 0.0173494926597, 0.0188686835742, 0.021360425179, 0.0254378215337, 0.0322893634203, 0.0443197097391, 0.0664287576859, 0.108877311456, 0.191656423379, 0.350488010861, 0.650057096964", \
                        "0.0181252760448, 0.018616435778, 0.0194672365538, 0.0208874198923, 0.0231850464232, 0.0269695216136, 0.0334474535418, 0.045085616385, 0.0668765021154, 0.109094688747, 0.191721464252, 0.350509444844, 0.650060437872", \
                        "0.0224546153116, 0.0230019662766, 0.0239452681631, 0.0255059184026, 0.0280057417121, 0.0319706502417, 0.0383927545274, 0.0494966174302, 0.0701748207065, 0.110927424989, 0.192322657763, 0.350602087963, 0.650030089698", \
                        "0.0283104978509, 0.0289296831264, 0.0299888426408, 0.031733085171, 0.0345007835402, 0.0387984785626, 0.0455338430484, 0.0565429441883, 0.0763774995485, 0.115505586263, 0.194800051056, 0.351389934873, 0.650078581893", \
                        "0.0362431908823, 0.0369476925109, 0.0381517835306, 0.0401264197144, 0.0432325689679, 0.0479865616395, 0.0552742553186, 0.066708592144, 0.0859771837381, 0.122894701972, 0.199229082239, 0.35339407056, 0.650835640018", \
                        "0.0470000376767, 0.0477999816788, 0.0491747320805, 0.0514282102353, 0.0549499216007, 0.0602919349864, 0.0683374711269, 0.0806608365556, 0.100283729635, 0.135230830133, 0.206980085564, 0.356932524203, 0.652339978071");
                }
            }
        }
    }
}
