/* usable-droop NLDM tables: corner tt, netlist plain, supply 1.8 V;
   units, thresholds, slew derate, process and temperature read from the kit Liberty sky130_fd_sc_hd__tt_025C_1v80.
   Supply on VPWR (the outputs' related_power_pin, the rail the runs swept); held: VGND at 0 V; wells on their rails.
   max_transition of an input is the largest input slew characterised; of an output, the largest
   transition its own tables reach; max_capacitance (every output) is the largest load
   characterised: the tables' own ends, not limits of the cell. */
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
            capacitance : 0.00202970980232;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : input;
            capacitance : 0.00205606995147;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : output;
            function : "(!A&!B)";
            power_down_function : "(!VPWR + VGND)";
            max_transition : 1.81494522856;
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
                    values ("0.0461394076835, 0.0506492907344, 0.0574456125346, 0.0676599491005, 0.0830306937493, 0.106230325499, 0.141413146746, 0.195017212912, 0.276968712852, 0.402532088906, 0.595136304088, 0.890787751523, 1.34487914355", \
                        "0.0479917077563, 0.0524486362524, 0.059196573933, 0.0693878109569, 0.0847858890048, 0.108068443299, 0.143370595831, 0.197108038047, 0.279191600475, 0.404876412952, 0.597602956784, 0.893326383768, 1.34724477455", \
                        "0.0512482367465, 0.0556442973132, 0.0623191308532, 0.072439657181, 0.0877973299064, 0.111099582028, 0.146488583181, 0.200351473413, 0.282571693601, 0.408379803147, 0.601207372242, 0.897045298894, 1.35116108026", \
                        "0.0563570547261, 0.0606995278671, 0.0673004539353, 0.0773319241049, 0.0926002909223, 0.115848525784, 0.151250696998, 0.205199620776, 0.287549337357, 0.413497340952, 0.606462347847, 0.902441235071, 1.35653920904", \
                        "0.0639041405752, 0.0682058753145, 0.0747421195418, 0.0846894434578, 0.0998534181432, 0.122996519832, 0.158332810077, 0.21229169082, 0.294727355553, 0.420811324054, 0.61392181099, 0.910035677452, 1.3644006256", \
                        "0.0748482259488, 0.0791884456641, 0.0857072544703, 0.095593835078, 0.110666665326, 0.13369599673, 0.168916992882, 0.22280197026, 0.305244451193, 0.431416266745, 0.624660845098, 0.920911110391, 1.3754160522", \
                        "0.0888595446689, 0.0939753904412, 0.101419854951, 0.111770462978, 0.126842482225, 0.149789733919, 0.184900828696, 0.238671608361, 0.321041197306, 0.447221160857, 0.640557058668, 0.936944905626, 1.39159142601", \
                        "0.107040776483, 0.112930615563, 0.12137682042, 0.133395526665, 0.150428449897, 0.174058238361, 0.209130546125, 0.262819168097, 0.345091193488, 0.471210596663, 0.66456324674, 0.961050351655, 1.41583962856", \
                        "0.130470638079, 0.137669615969, 0.147798645497, 0.161886426691, 0.181371512018, 0.208352128614, 0.245763405436, 0.299514381158, 0.38175952305, 0.507818584226, 0.701135449038, 0.997658269771, 1.45255929871", \
                        "0.159808235203, 0.168944349949, 0.181664273668, 0.199029512667, 0.222417740899, 0.253843362305, 0.296405176722, 0.354825580417, 0.437476791731, 0.563592242455, 0.756903227171, 1.05342879946, 1.50839104445", \
                        "0.196763261066, 0.208399272962, 0.224560834239, 0.246494825156, 0.275638521454, 0.313852891918, 0.363977934786, 0.430641478015, 0.5210716639, 0.648289740654, 0.841781064077, 1.1383664136, 1.59338208233", \
                        "0.245700717626, 0.260188812749, 0.280369123338, 0.307832067561, 0.344339647674, 0.391893714275, 0.453084994549, 0.532008784337, 0.635642718156, 0.775100137015, 0.970599448992, 1.26752735319, 1.72268807239", \
                        "0.315338913683, 0.332769731527, 0.357170428111, 0.390602282014, 0.435405763358, 0.494151757031, 0.569755118962, 0.665971109385, 0.788838763307, 0.948931484077, 1.16334770127, 1.46347165444, 1.91918271272");
                }
                cell_fall ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000767880198989, 0.00117928, 0.00181109066366, 0.0027814, 0.00427156111112, 0.00656009, 0.0100747375408, 0.0154724, 0.0237618393598, 0.0364924, 0.0560435778819, 0.0860695");
                    values ("0.0141978682224, 0.0152740594013, 0.016864179354, 0.0192062792666, 0.0226606237557, 0.0277844543563, 0.0354465646585, 0.0470029099743, 0.064553234645, 0.0913233524673, 0.132267263797, 0.195049666776, 0.291531707395", \
                        "0.0161379860116, 0.0171931716596, 0.0187656404698, 0.0210971495929, 0.0245485285367, 0.0296745581556, 0.0373421199918, 0.048904911841, 0.0664631489458, 0.0932519977769, 0.134229992816, 0.196999456581, 0.293174548754", \
                        "0.0192792043052, 0.0202664626281, 0.0217743574778, 0.0240564231487, 0.027480384807, 0.0325985211555, 0.0402691384688, 0.0518389196839, 0.0694050662592, 0.0962042544383, 0.137207823783, 0.200029698576, 0.29636063453", \
                        "0.0232148972497, 0.0244726060318, 0.0262461054927, 0.0286962588952, 0.0320494096168, 0.0371130275224, 0.0447681306182, 0.0563399114992, 0.0739126221082, 0.100720564993, 0.141736562544, 0.20459160817, 0.300978615367", \
                        "0.027732415732, 0.0292879530499, 0.0314831082323, 0.0345184758569, 0.0386332685326, 0.0441103303288, 0.0516856685888, 0.0632306937978, 0.0808001739631, 0.107610455188, 0.148635372965, 0.211510673012, 0.30794623843", \
                        "0.0327506552172, 0.034683128279, 0.0374150885057, 0.0411993377726, 0.0463279803903, 0.0531470319054, 0.0620684657791, 0.0737968235508, 0.091322280209, 0.118117330315, 0.159136043744, 0.222014565295, 0.318477232998", \
                        "0.0380597969595, 0.0404649695151, 0.0438763533934, 0.0486091611317, 0.0550319285637, 0.063565707041, 0.0747074119701, 0.0890533082202, 0.107427831086, 0.134151037148, 0.175132711416, 0.237994299406, 0.334457538897", \
                        "0.0432235490162, 0.0462219754701, 0.0504841410746, 0.0564119107472, 0.0644731984196, 0.0751927439639, 0.0891704189206, 0.107115388024, 0.129904534472, 0.158667023756, 0.199532009891, 0.262321417301, 0.358742008486", \
                        "0.0474039284071, 0.0511502234362, 0.0564838433974, 0.0639173641755, 0.0740475362874, 0.0875367724852, 0.10512535221, 0.127666464033, 0.156198582893, 0.192017512782, 0.236816102607, 0.299417129157, 0.395711871913", \
                        "0.0491137777893, 0.0538067013713, 0.0604950022, 0.0698366576305, 0.082582681346, 0.0995749731248, 0.121745541646, 0.150141023851, 0.185992527822, 0.230847528071, 0.286686193483, 0.356075235572, 0.452081586932", \
                        "0.0458562605111, 0.0517476074291, 0.0601513087888, 0.0719039735008, 0.0879592097594, 0.10938963968, 0.137359879061, 0.173185694247, 0.218369514129, 0.274750763366, 0.34467371054, 0.431166530699, 0.538155230557", \
                        "0.0336208523209, 0.041007131267, 0.0515671942791, 0.0663491928021, 0.086579020504, 0.113601664585, 0.148914651735, 0.194155670484, 0.251192796398, 0.322260810602, 0.410145936399, 0.518436362308, 0.651760342027", \
                        "0.00604070716904, 0.0152986791895, 0.0285381646943, 0.0471048245395, 0.072546793969, 0.106592638982, 0.151138724292, 0.208265382009, 0.280315986443, 0.370036582031, 0.480799741608, 0.616889282635, 0.783818351228");
                }
                rise_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000767880198989, 0.00117928, 0.00181109066366, 0.0027814, 0.00427156111112, 0.00656009, 0.0100747375408, 0.0154724, 0.0237618393598, 0.0364924, 0.0560435778819, 0.0860695");
                    values ("0.0325213873809, 0.0381029971651, 0.0466803480198, 0.0598487412127, 0.0800569714772, 0.111059447783, 0.15862889517, 0.231643786019, 0.343735785696, 0.515856962719, 0.780181833726, 1.18615811269, 1.80959215452", \
                        "0.0325310727114, 0.0381100383825, 0.0466841667618, 0.059850961368, 0.0800578195135, 0.111059406779, 0.158630561952, 0.231643951365, 0.343735865221, 0.515861724004, 0.780195856817, 1.1861593813, 1.80959172169", \
                        "0.0325412068305, 0.0381181272042, 0.0466893318958, 0.0598540540694, 0.0800583370272, 0.111060430272, 0.158630338333, 0.231643299891, 0.343734974752, 0.515845208368, 0.780193663781, 1.18617011874, 1.80959394533", \
                        "0.0325686712146, 0.0381383168109, 0.0467024512014, 0.0598606814206, 0.0800616777484, 0.111060769085, 0.158630518573, 0.231643262079, 0.343735502169, 0.515849625544, 0.780190024616, 1.1861749609, 1.80964436884", \
                        "0.0327395992204, 0.0382535089201, 0.0467662995068, 0.0598871787821, 0.0800695751856, 0.111063422844, 0.158630427559, 0.231643236966, 0.343734588821, 0.515844908914, 0.780189635928, 1.18617666703, 1.80964339832", \
                        "0.0345828512829, 0.0396755989557, 0.0476343506735, 0.0602194856693, 0.080155770564, 0.111075616939, 0.158632684302, 0.231645448989, 0.343732232606, 0.515843083612, 0.780185346035, 1.18617266045, 1.80964665506", \
                        "0.0394561784017, 0.044107916885, 0.0515285291321, 0.0633556106376, 0.0820696854181, 0.111599771847, 0.158658007838, 0.231642840003, 0.343730524994, 0.515838788667, 0.780182737117, 1.18617118752, 1.80964336239", \
                        "0.0469023441129, 0.052012098194, 0.0597163727292, 0.0704655763566, 0.0878091782606, 0.115843521262, 0.16060856308, 0.231731082854, 0.343727636322, 0.51583505492, 0.780186736617, 1.18617672447, 1.80964237562", \
                        "0.0577566711784, 0.0630490845286, 0.070967593836, 0.0827624360891, 0.100291709547, 0.125815668797, 0.167821532253, 0.235751053263, 0.3442244298, 0.515827783735, 0.780189576394, 1.18619799761, 1.80964825074", \
                        "0.0742027746821, 0.0798904655512, 0.0883066675025, 0.100668503086, 0.118788313241, 0.145431431192, 0.184545092734, 0.247703209988, 0.351026960699, 0.517040723588, 0.780189468192, 1.18621070386, 1.80965402694", \
                        "0.0976243981785, 0.10399211438, 0.113331025121, 0.126855096727, 0.146281807979, 0.174249959586, 0.214898508009, 0.274706237609, 0.37026601868, 0.527919864747, 0.782388159913, 1.18622039823, 1.80964553027", \
                        "0.129160200861, 0.136467833546, 0.147211948398, 0.162711464424, 0.184641481987, 0.215404205107, 0.258821246787, 0.321213447902, 0.412827925931, 0.558182796431, 0.799442654626, 1.18970426973, 1.80966181023", \
                        "0.169129813712, 0.177610284202, 0.190262408291, 0.208660005938, 0.234637508907, 0.270489807603, 0.319508699158, 0.387252185896, 0.483329574562, 0.623952672085, 0.846169824622, 1.21578939939, 1.81494522856");
                }
                fall_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000767880198989, 0.00117928, 0.00181109066366, 0.0027814, 0.00427156111112, 0.00656009, 0.0100747375408, 0.0154724, 0.0237618393598, 0.0364924, 0.0560435778819, 0.0860695");
                    values ("0.0087517321836, 0.00996288778661, 0.0117847126409, 0.0145317554504, 0.0186834869167, 0.0250003059774, 0.034657756078, 0.0494785491296, 0.0722696812861, 0.107291050216, 0.161092724492, 0.243723791513, 0.370618576119", \
                        "0.00864434676405, 0.0098191750006, 0.0116532796218, 0.0144490762917, 0.0186397625517, 0.0249791400786, 0.0346490010829, 0.049479174073, 0.072264925353, 0.107289838844, 0.161093040681, 0.243719423962, 0.3706048223", \
                        "0.00942615951075, 0.0104632796246, 0.0120857967066, 0.0146248000928, 0.0186121481747, 0.024920794157, 0.0346310430989, 0.0494775309126, 0.0722699254456, 0.107291278403, 0.161094513398, 0.243701055692, 0.370622024952", \
                        "0.0116224336383, 0.0125595867423, 0.0139015518252, 0.0160986120857, 0.0196604784992, 0.0254100131257, 0.0346549004868, 0.0494639837471, 0.072266443241, 0.107283702089, 0.161091391517, 0.243719037075, 0.370630502091", \
                        "0.0145890335206, 0.0157668161317, 0.0174228499275, 0.0197107804615, 0.0227885371699, 0.0278014484164, 0.0361534777972, 0.0498831910008, 0.0722603220449, 0.107292270177, 0.161083610756, 0.243702481698, 0.370619891591", \
                        "0.018604483601, 0.0200448267158, 0.0220581221743, 0.0248218503987, 0.0285570650203, 0.0335312540043, 0.0406747559664, 0.0529207268768, 0.0734463056818, 0.10728610566, 0.161094448099, 0.243727898309, 0.370626588651", \
                        "0.024020912301, 0.0258023493722, 0.0282816649426, 0.0316686288922, 0.0362102218248, 0.0422101931526, 0.0500657931547, 0.0607191401882, 0.0788251332598, 0.109738241662, 0.16118983235, 0.243732795721, 0.370627896998", \
                        "0.0312793360803, 0.0335136905113, 0.0366137833405, 0.0408157491356, 0.04640704585, 0.0537351580458, 0.0632326663966, 0.0754835859991, 0.0916100267167, 0.118678630927, 0.165475094332, 0.2440049719, 0.370634778993", \
                        "0.0409784095752, 0.0438090833269, 0.0477239308786, 0.0530034654601, 0.0599797302131, 0.0690347527732, 0.0806666241463, 0.0955146833889, 0.114440194216, 0.139012058609, 0.179791908088, 0.251045318661, 0.371117664209", \
                        "0.0539425402162, 0.0575543895533, 0.0625333540894, 0.0692278193165, 0.0780193178628, 0.0893404323314, 0.10374266322, 0.121950126227, 0.144942288865, 0.174053940555, 0.211538506547, 0.273431916898, 0.38222786719", \
                        "0.0713018440776, 0.0759377553588, 0.082311853272, 0.0908538345422, 0.102012714109, 0.116296565117, 0.134315257688, 0.156885979013, 0.185109172818, 0.220484480553, 0.265099979988, 0.322310949415, 0.416763667761", \
                        "0.0945751174706, 0.100553590727, 0.108765411232, 0.119726127436, 0.133988980833, 0.152139716437, 0.17487351922, 0.203116270811, 0.238112214973, 0.281585757484, 0.335849293361, 0.40415363452, 0.491635097263", \
                        "0.125801550392, 0.133559789424, 0.144180465721, 0.158339336755, 0.176675722683, 0.199893749198, 0.228789305802, 0.264414562608, 0.308206723225, 0.362117646489, 0.428848711517, 0.511904613563, 0.616252515287");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000767880198989, 0.00117928, 0.00181109066366, 0.0027814, 0.00427156111112, 0.00656009, 0.0100747375408, 0.0154724, 0.0237618393598, 0.0364924, 0.0560435778819, 0.0860695");
                    values ("0.0341026238993, 0.0387667353378, 0.0457489474639, 0.056172751843, 0.0717491161521, 0.0951319759568, 0.13046019371, 0.184172282801, 0.26620201811, 0.391816322309, 0.584472546812, 0.880102871124, 1.33408526711", \
                        "0.0353523267158, 0.0399372408749, 0.0468463318893, 0.0572369506865, 0.0728456050921, 0.0963319717499, 0.131813710891, 0.185692242822, 0.267875202535, 0.393621379749, 0.586372327205, 0.882107375335, 1.33595036099", \
                        "0.037932033239, 0.0424181376326, 0.0492204624366, 0.0595119342435, 0.0750679732618, 0.0985791034791, 0.13416805514, 0.188204957547, 0.270558681327, 0.396462075385, 0.58934877423, 0.885204038114, 1.33922714416", \
                        "0.0424770824796, 0.0468578383596, 0.0535371299492, 0.0636940122971, 0.0791297984098, 0.102571403266, 0.138178018858, 0.192322784959, 0.274838933631, 0.4009175063, 0.593967364329, 0.889969360149, 1.34416365071", \
                        "0.0499700078828, 0.0542124087987, 0.0607481332273, 0.0707560512932, 0.0860310585238, 0.109325958135, 0.144848935121, 0.199004278015, 0.281627456636, 0.407870194133, 0.601097493592, 0.897268749843, 1.35163198413", \
                        "0.0610871960098, 0.0659119187816, 0.0723323897742, 0.0821299598053, 0.097219793835, 0.120326098469, 0.155671471723, 0.209718428405, 0.292349046674, 0.41869523614, 0.612086744421, 0.908437590302, 1.36298266918", \
                        "0.0747369401488, 0.0806434099188, 0.0888259131205, 0.0999466891564, 0.114869534198, 0.137742507016, 0.172859259942, 0.22670000521, 0.309191155462, 0.435522709868, 0.629020328044, 0.925535547039, 1.38026218581", \
                        "0.0920370318595, 0.0993500841796, 0.109447723072, 0.123093669101, 0.141206294899, 0.164881932734, 0.199700130825, 0.25325652449, 0.33549720021, 0.461664695258, 0.655120978309, 0.951729618359, 1.4066151273", \
                        "0.114010304237, 0.123070220158, 0.135582577807, 0.152467325678, 0.174786378055, 0.203832284585, 0.24121882719, 0.294383962524, 0.376259357043, 0.502113543118, 0.695358369107, 0.991898683547, 1.44686028844", \
                        "0.142384040725, 0.153493411542, 0.168905380336, 0.189772939467, 0.217381116513, 0.253225454338, 0.299168292888, 0.357721370195, 0.439065036769, 0.564434182026, 0.757269789117, 1.05352870924, 1.50838173083", \
                        "0.180024346298, 0.1934097229, 0.212115299036, 0.237640476141, 0.271632963267, 0.315913858794, 0.372629450643, 0.444520717717, 0.53537374473, 0.660141188257, 0.852312670589, 1.14802245257, 1.60248544451", \
                        "0.231357336427, 0.247236363793, 0.269554138831, 0.300280420116, 0.34161958222, 0.395959664004, 0.465929785615, 0.554673106028, 0.666286970637, 0.806512106903, 0.997965497212, 1.29273768133, 1.74643949547", \
                        "0.302987544467, 0.321629203926, 0.347919397782, 0.384349381087, 0.43382763339, 0.499621046309, 0.585269162019, 0.694638410387, 0.832394152447, 1.00472777419, 1.22039734528, 1.51421028563, 1.96655980924");
                }
                cell_fall ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000767880198989, 0.00117928, 0.00181109066366, 0.0027814, 0.00427156111112, 0.00656009, 0.0100747375408, 0.0154724, 0.0237618393598, 0.0364924, 0.0560435778819, 0.0860695");
                    values ("0.0115714595342, 0.0125726715637, 0.0140525941412, 0.0162407955085, 0.0195005365688, 0.0244074851044, 0.0318485098738, 0.0431967499492, 0.0605616048547, 0.0871778240347, 0.127988319022, 0.190703423606, 0.28713324259", \
                        "0.0134266101192, 0.0144292248321, 0.0159202867073, 0.0181305821701, 0.0214180888978, 0.0263505977053, 0.0338175505056, 0.0451890329826, 0.0625752966902, 0.0892132948744, 0.130070218361, 0.192733669945, 0.288905098123", \
                        "0.0157566666925, 0.0170311619207, 0.018765749932, 0.0210231565724, 0.0243305280438, 0.029288458423, 0.0367794347066, 0.0481747918591, 0.0655826825617, 0.0922446527226, 0.133127023632, 0.195854545353, 0.292127666321", \
                        "0.0182523205859, 0.0198646263859, 0.0220615312285, 0.0249783082904, 0.0287723889062, 0.0337667014479, 0.0412758389955, 0.0526910677197, 0.0701212437721, 0.0968013969273, 0.137707148277, 0.200470957746, 0.296783781201", \
                        "0.0208671164101, 0.0229081970926, 0.0256925951104, 0.0293920157429, 0.0341938913051, 0.0403291348312, 0.048144670719, 0.0595660963901, 0.077005738173, 0.103703643151, 0.14462770026, 0.20741270763, 0.30377559767", \
                        "0.023396830972, 0.02597897869, 0.0295061816974, 0.0341970190615, 0.0402853890708, 0.0480419121375, 0.0578146266342, 0.0700757271797, 0.0875003617692, 0.114194645899, 0.155125888215, 0.217929090582, 0.314321226682", \
                        "0.0254901695486, 0.0287505687871, 0.0332088462299, 0.0391472823334, 0.0468637713198, 0.0566874586916, 0.0690217856702, 0.0844015720128, 0.103545108289, 0.130190378756, 0.171096945384, 0.233890582502, 0.330293427769", \
                        "0.026531800017, 0.0306464327345, 0.0362750172665, 0.0437775714632, 0.0535388390679, 0.0659758206907, 0.0815730386778, 0.100947453101, 0.124931195014, 0.154639470337, 0.195452118858, 0.258185350889, 0.354562815423", \
                        "0.0254493885027, 0.0306510346213, 0.0377597228185, 0.0472344219169, 0.0595671308129, 0.0752934055599, 0.0950192122278, 0.119482167939, 0.149645859357, 0.186796538471, 0.232641470501, 0.295232825871, 0.391497312065", \
                        "0.0204595801214, 0.0270424631811, 0.0360329336775, 0.048009428522, 0.0635921587476, 0.0834649962804, 0.108400728102, 0.139313650394, 0.17734841814, 0.224004421076, 0.281279477534, 0.351775106773, 0.447811965772", \
                        "0.0086955215995, 0.0170259865689, 0.0284023466389, 0.0435474119164, 0.0632473855725, 0.0883673909815, 0.119883525892, 0.158953939533, 0.20698475025, 0.265757238985, 0.337605578963, 0.42560921372, 0.533749884924", \
                        "-0.0143267059745, -0.00381512449547, 0.0105435746393, 0.0296788169371, 0.0545797624031, 0.0863326437617, 0.12617658627, 0.175563365423, 0.236261764598, 0.310437107651, 0.400884132015, 0.51119674593, 0.646099118624", \
                        "-0.0555165010944, -0.0423407301147, -0.0242943779225, -0.000202075080556, 0.0312013199253, 0.0712944186885, 0.1216478543, 0.184087921031, 0.260820883291, 0.354550615648, 0.46864755822, 0.60742486497, 0.776456705045");
                }
                rise_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000767880198989, 0.00117928, 0.00181109066366, 0.0027814, 0.00427156111112, 0.00656009, 0.0100747375408, 0.0154724, 0.0237618393598, 0.0364924, 0.0560435778819, 0.0860695");
                    values ("0.0324244022831, 0.0380438335592, 0.0466516005758, 0.0598425977582, 0.0800643929093, 0.111074794332, 0.158652234569, 0.231675267266, 0.343781351189, 0.515917873522, 0.780260209372, 1.18621056733, 1.80964528769", \
                        "0.0323866649396, 0.0380194163933, 0.0466395257026, 0.0598379013302, 0.0800639743386, 0.111074795229, 0.158651983507, 0.231675952709, 0.343781945394, 0.515919422805, 0.780259343387, 1.18620980329, 1.80964756563", \
                        "0.032307968244, 0.0379677934878, 0.0466126757035, 0.0598275172396, 0.0800614023277, 0.11107522139, 0.158652549331, 0.231675475908, 0.34378227253, 0.515919382872, 0.780259763035, 1.18621318483, 1.80964371065", \
                        "0.0320999550519, 0.0378252597957, 0.0465336616273, 0.0597944303584, 0.080054147797, 0.111074678518, 0.158652573891, 0.231676411186, 0.343782659903, 0.515919411018, 0.780260224785, 1.18621088104, 1.80964639441", \
                        "0.0336093004959, 0.0386131057191, 0.046615075511, 0.0596486360512, 0.0800142093345, 0.111070710934, 0.158654284873, 0.231677274227, 0.343783011216, 0.515919896426, 0.780258481936, 1.18620939241, 1.80964935385", \
                        "0.0382950319435, 0.0426183997502, 0.0496995115792, 0.0612960698035, 0.0802088975593, 0.111018916458, 0.158652356244, 0.231677519488, 0.343781956491, 0.515919649955, 0.780262025554, 1.18621339594, 1.80964644874", \
                        "0.0470572311887, 0.0512144372585, 0.0571693111309, 0.0672514826134, 0.0841953905733, 0.112348541128, 0.15857368316, 0.231677447739, 0.343782697934, 0.51592023991, 0.780262373948, 1.18621429039, 1.80964165706", \
                        "0.0549965758586, 0.0609579363504, 0.0693810391207, 0.0799156362919, 0.0945130135415, 0.11954145664, 0.161792587227, 0.231715927187, 0.343782253267, 0.515921693806, 0.780260102301, 1.18621543839, 1.80964210203", \
                        "0.0670866036648, 0.0738785155268, 0.0833530501423, 0.0963804366036, 0.114146015535, 0.136416698221, 0.173815062225, 0.237695858794, 0.344187909472, 0.515921864299, 0.780260079221, 1.18621650545, 1.80965100184", \
                        "0.0831301116224, 0.091315161194, 0.102592945046, 0.117844140574, 0.138232677863, 0.165381085222, 0.200523047449, 0.256984011639, 0.354131904233, 0.516862694397, 0.780265398633, 1.18621876311, 1.80965108343", \
                        "0.103345222562, 0.113416638924, 0.127281004141, 0.145903390989, 0.170418312324, 0.202352914463, 0.244048468345, 0.298449811947, 0.384321031136, 0.53267626058, 0.781942225175, 1.18622062479, 1.80965476624", \
                        "0.129072962557, 0.141237292961, 0.158186961223, 0.181164085029, 0.211437293051, 0.250456626432, 0.300297200731, 0.364384390724, 0.447989704774, 0.579239611966, 0.806468926396, 1.18891001276, 1.80964828269", \
                        "0.163116075563, 0.177382721182, 0.197545037813, 0.22534306197, 0.262592806862, 0.31099905627, 0.372445675093, 0.449833580276, 0.548231026938, 0.676389628405, 0.877586075646, 1.22629688065, 1.81370623463");
                }
                fall_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000767880198989, 0.00117928, 0.00181109066366, 0.0027814, 0.00427156111112, 0.00656009, 0.0100747375408, 0.0154724, 0.0237618393598, 0.0364924, 0.0560435778819, 0.0860695");
                    values ("0.00554422329854, 0.00667474840624, 0.00841234970929, 0.011080752892, 0.0151803751124, 0.021473929448, 0.0311436937079, 0.0459928538974, 0.0687967910457, 0.103817267546, 0.157599477943, 0.240196672117, 0.367047347891", \
                        "0.00595065543879, 0.00692245513369, 0.00849934156832, 0.0110812799671, 0.0151788916013, 0.0214761878117, 0.0311454473357, 0.0459931246324, 0.0687987054341, 0.103812992089, 0.157604138628, 0.240200117356, 0.367040034697", \
                        "0.00746768743998, 0.00822672821472, 0.00953896043695, 0.0117613067509, 0.0154497358968, 0.0214758186449, 0.0311417484346, 0.0459902610052, 0.0687905321862, 0.103820143382, 0.1576018873, 0.240186350737, 0.367051485203", \
                        "0.00951331955257, 0.0105515991374, 0.0120129161976, 0.0139270300406, 0.0170632803822, 0.0224355672086, 0.0313747293873, 0.0459946138861, 0.0687955606782, 0.103816785634, 0.157586470153, 0.240201084157, 0.367061433183", \
                        "0.0123520956727, 0.0135972209752, 0.0153355536873, 0.0177252551541, 0.0209636861657, 0.0254653316674, 0.0333513550364, 0.0467139876971, 0.0687965333895, 0.103811423324, 0.157595081777, 0.24019078495, 0.367045968853", \
                        "0.0162766769196, 0.0178031441367, 0.0199109054161, 0.0227746993259, 0.0266182690919, 0.0317254895297, 0.0385651178245, 0.0502537184437, 0.0703569309427, 0.103874609408, 0.157588621458, 0.240186841838, 0.367053529586", \
                        "0.0216126248886, 0.0235217940085, 0.0261301613063, 0.0296298111637, 0.0342659856792, 0.0403617648104, 0.0483192508752, 0.0587759426395, 0.0762543927075, 0.106685138044, 0.157783660529, 0.240198569563, 0.367063793697", \
                        "0.028798741251, 0.031216755903, 0.0344958951421, 0.0388498409607, 0.0445453068335, 0.0519353719123, 0.0614879865084, 0.073807572454, 0.0897936284007, 0.116156108114, 0.162460576818, 0.240557712847, 0.367066852506", \
                        "0.038491895835, 0.0415590144619, 0.0457026102384, 0.0511756617825, 0.0582747722582, 0.0673797848638, 0.0790106663455, 0.0938543252019, 0.112817477088, 0.137256973707, 0.177293798214, 0.248002024188, 0.367693731967", \
                        "0.0516483467891, 0.0555278372073, 0.0607662672962, 0.0676668130793, 0.0765822093772, 0.0879324038916, 0.102289100971, 0.120409879541, 0.143335405712, 0.172436836589, 0.209802620774, 0.270867320073, 0.37917664367", \
                        "0.0696383987355, 0.074536656969, 0.0811468321228, 0.0898494133806, 0.101066819447, 0.115302208814, 0.133197609745, 0.15558807497, 0.183640586819, 0.21890838759, 0.263480796608, 0.320617916817, 0.414182794276", \
                        "0.0943931051155, 0.100569481915, 0.108913673653, 0.119896150505, 0.134030542226, 0.151932318093, 0.174345778084, 0.202248038525, 0.236925706992, 0.280138956261, 0.334262154198, 0.402504058308, 0.48984866145", \
                        "0.128668868891, 0.136413355416, 0.146941741423, 0.160809094417, 0.178682266688, 0.201248204228, 0.229427167477, 0.264360529432, 0.30756783256, 0.361014379158, 0.42740602353, 0.510320603599, 0.614555353965");
                }
            }
        }
    }
}
