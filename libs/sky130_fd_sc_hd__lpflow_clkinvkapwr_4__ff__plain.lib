/* usable-droop NLDM tables: corner ff, netlist plain, supply 1.95 V;
   units, thresholds, slew derate, process and temperature read from the kit Liberty sky130_fd_sc_hd__ff_n40C_1v95.
   Supply on KAPWR (the outputs' related_power_pin, the rail the runs swept); held: VGND at 0 V, VPWR at 1.95 V; wells on their rails.
   max_transition of an input is the largest input slew characterised; of an output, the largest
   transition its own tables reach; max_capacitance (every output) is the largest load
   characterised: the tables' own ends, not limits of the cell. */
library ("usable_droop_sky130_fd_sc_hd__lpflow_clkinvkapwr_4__ff__plain") {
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
            capacitance : 0.00911660593993;
            max_transition : 1.5;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
            power_down_function : "(!KAPWR+VGND)";
            max_transition : 1.70229657503;
            max_capacitance : 1.04188;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000945238065251, 0.00178695, 0.00337817822687, 0.00638635, 0.0120732220652, 0.0228241, 0.0431483763158, 0.0815709, 0.154207511563, 0.291525, 0.551120737226, 1.04188");
                    values ("0.0100349820624, 0.0106247506808, 0.011732241511, 0.0137887258398, 0.0175537231233, 0.0243936905113, 0.0369174943392, 0.0601785489915, 0.103827202813, 0.186116714661, 0.341518857801, 0.635477034924, 1.19119952257", \
                        "0.0120750165716, 0.0128100036185, 0.0138508836886, 0.0158045965254, 0.0194765300932, 0.0262751724656, 0.0388217081058, 0.0621348918108, 0.105836515984, 0.188174516106, 0.343605530899, 0.637064552142, 1.1927731074", \
                        "0.0139974026461, 0.0149013834207, 0.0164444194094, 0.0189668312327, 0.0225748839642, 0.029272772701, 0.0417926516455, 0.0651396253787, 0.108895263566, 0.191284634311, 0.346789674204, 0.640535838197, 1.19617649316", \
                        "0.0164818599499, 0.0175720474681, 0.0194274063177, 0.0224439851988, 0.0271401621647, 0.0340161997277, 0.0464345038472, 0.0697688417615, 0.113562499032, 0.196007922634, 0.351578246735, 0.645402535262, 1.20032671897", \
                        "0.0196162103842, 0.02094655527, 0.0232100427899, 0.0268821166785, 0.0325637138907, 0.0410544303673, 0.053677596704, 0.076915763333, 0.120706247582, 0.203190373315, 0.358814933254, 0.652744827026, 1.20808828576", \
                        "0.0236101146735, 0.0252224617246, 0.0279794783717, 0.0324701313852, 0.0394220983466, 0.04974661719, 0.0647536806903, 0.087960843743, 0.131659304183, 0.214140334571, 0.369804111214, 0.663808689314, 1.21932477188", \
                        "0.0288752066654, 0.0307953761657, 0.0341021112936, 0.0395417431078, 0.048038905051, 0.0606931612733, 0.0789517415191, 0.105031299132, 0.148481012481, 0.230867716532, 0.386526224683, 0.680573325879, 1.23617760944", \
                        "0.0360394843185, 0.0382963543052, 0.0422028070871, 0.0486874601743, 0.0589536857483, 0.0744264518574, 0.0968122881529, 0.128558105814, 0.174352491055, 0.256459427583, 0.41200475479, 0.706042381858, 1.26172294819", \
                        "0.045984507828, 0.0486205573637, 0.0531976829505, 0.0608358902283, 0.0730676031838, 0.0917799242098, 0.119194163132, 0.158085921144, 0.212783694076, 0.295672492498, 0.450896893675, 0.744797679598, 1.30047204511", \
                        "0.0600181970552, 0.0630689886044, 0.0684021476339, 0.0773580880648, 0.0917858381117, 0.114109700666, 0.14736666086, 0.195064769158, 0.261939239733, 0.355840334072, 0.510346538559, 0.803853577105, 1.35935365977", \
                        "0.0801628898198, 0.0836442739339, 0.0897932414025, 0.100219364818, 0.11715767632, 0.14355333187, 0.183367443513, 0.241465108142, 0.323541707177, 0.437924302578, 0.601386725576, 0.89398356246, 1.44900932873", \
                        "0.109568735371, 0.113470280484, 0.120426563619, 0.132427961128, 0.152175506777, 0.183221009024, 0.230428294863, 0.300323779656, 0.400666860629, 0.540966613012, 0.736292170582, 1.03175733217, 1.58563622587", \
                        "0.153280546926, 0.157484159585, 0.165147680852, 0.17866446665, 0.201386384003, 0.237670573532, 0.293321506905, 0.376489197946, 0.497890315277, 0.66989297876, 0.908911450781, 1.24272166684, 1.79423850437");
                }
                cell_fall ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000945238065251, 0.00178695, 0.00337817822687, 0.00638635, 0.0120732220652, 0.0228241, 0.0431483763158, 0.0815709, 0.154207511563, 0.291525, 0.551120737226, 1.04188");
                    values ("0.00881937730541, 0.00931333711029, 0.0102323021547, 0.0119176910897, 0.0149584555656, 0.0203917988797, 0.0302126317039, 0.0483474036434, 0.0823186994335, 0.146334663002, 0.26722850564, 0.495817977564, 0.92811171168", \
                        "0.00980998427878, 0.010453964723, 0.0115697486798, 0.0133573372304, 0.0163639716086, 0.0218164668126, 0.0317011523796, 0.0499055118615, 0.0839308284561, 0.14799238381, 0.268876613327, 0.497508323551, 0.929805687955", \
                        "0.0107213399248, 0.0115033474582, 0.012860537769, 0.0151116286803, 0.0186515800852, 0.024109460315, 0.0340249010991, 0.0522962141235, 0.0863850164899, 0.150496175166, 0.271461892141, 0.499820061321, 0.932176260941", \
                        "0.0115025492769, 0.0124578546786, 0.0141136304319, 0.0168591716906, 0.021192547773, 0.0277033063842, 0.0376736688847, 0.0559806179597, 0.0901302421669, 0.154297776331, 0.275323500292, 0.50386864432, 0.935765298564", \
                        "0.0119182038571, 0.013098654157, 0.0151360944586, 0.0185007609466, 0.0238027836087, 0.0317946378671, 0.0433920884656, 0.0616856422374, 0.0958657241721, 0.160083103557, 0.281159442954, 0.509794297524, 0.941781212537", \
                        "0.0116220150143, 0.0130741939001, 0.0155827233774, 0.019723095784, 0.0262342800606, 0.0360386446804, 0.0503048819587, 0.0705618243064, 0.104677327416, 0.168909887559, 0.290023285144, 0.518726024143, 0.950815506996", \
                        "0.0101756462034, 0.0119373147211, 0.0149871370179, 0.0200457566987, 0.0280328286148, 0.0400752073247, 0.057607987313, 0.082529834903, 0.118273972431, 0.182415546885, 0.30352484913, 0.532260055014, 0.964442273296", \
                        "0.00692921596456, 0.00904968852375, 0.0127208016354, 0.0188236498253, 0.0285228842132, 0.0432608022598, 0.0647952358261, 0.0954490057823, 0.138431104463, 0.203149010751, 0.324128512379, 0.552833798392, 0.985062380934", \
                        "0.0008507687813, 0.00339626197501, 0.00779927267259, 0.0151114777799, 0.0267609083142, 0.0446121922705, 0.0709531089523, 0.108619727471, 0.161493637922, 0.235103211286, 0.35565767584, 0.584176715078, 1.01636258984", \
                        "-0.0096208983146, -0.00658942120346, -0.00133887357484, 0.00739240721731, 0.0213096012658, 0.0427099239378, 0.0746247620035, 0.120739161121, 0.185741211558, 0.276239573966, 0.404073200494, 0.63204417465, 1.06398637413", \
                        "-0.0267928354662, -0.0232472329311, -0.0170616656892, -0.00670827226615, 0.00986173034269, 0.0353892675213, 0.0736628970551, 0.129654394247, 0.209348145216, 0.320635882788, 0.474922682765, 0.705361655034, 1.1365990583", \
                        "-0.0540854536657, -0.0500460878909, -0.0429065517309, -0.0307940765679, -0.0111966324031, 0.0191695545579, 0.0648131583261, 0.132099554291, 0.229163362437, 0.365792491134, 0.55548717495, 0.818015497444, 1.24759555807", \
                        "-0.0965398561276, -0.0920995105736, -0.0841031739358, -0.0702378714109, -0.0473560564434, -0.0114339389963, 0.0428679445334, 0.12317837437, 0.240234120536, 0.407173418781, 0.640283949257, 0.962882109329, 1.41781336008");
                }
                rise_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000945238065251, 0.00178695, 0.00337817822687, 0.00638635, 0.0120732220652, 0.0228241, 0.0431483763158, 0.0815709, 0.154207511563, 0.291525, 0.551120737226, 1.04188");
                    values ("0.00477706311623, 0.00541422843383, 0.00676121470521, 0.00933701739159, 0.0142037883013, 0.0233900122402, 0.0407447879269, 0.0735383390776, 0.135522481013, 0.252691641721, 0.474197615368, 0.892954548816, 1.68458846162", \
                        "0.00619648607993, 0.00663384660164, 0.00758517680561, 0.00964388893197, 0.0142041574399, 0.0233898269638, 0.0407446697539, 0.0735389047504, 0.135524089524, 0.252696781637, 0.474195428124, 0.892944246894, 1.68458264462", \
                        "0.00852421833556, 0.00899208149973, 0.00963703407289, 0.0112894870247, 0.0151163170574, 0.023406416986, 0.0407445706734, 0.0735389869839, 0.135524408377, 0.252695466891, 0.474200197361, 0.892956462771, 1.68459928187", \
                        "0.0100562061632, 0.0108499523863, 0.0122448678305, 0.0144562992277, 0.0175110108456, 0.0248513957439, 0.040806461296, 0.0735376885886, 0.135523142562, 0.252695451575, 0.47419521126, 0.892954267881, 1.68460340611", \
                        "0.0125604591733, 0.0134737889744, 0.0150499206401, 0.0176830953944, 0.0219779245304, 0.028202743428, 0.0425707484557, 0.0735381063424, 0.135524254271, 0.252693754405, 0.474204725257, 0.8929557007, 1.68459847223", \
                        "0.0159533606, 0.0170709418003, 0.018980517501, 0.0220985263797, 0.0270182014152, 0.0347051020099, 0.0470736814437, 0.0753879272311, 0.135524029628, 0.252696332782, 0.474205385586, 0.892963197008, 1.6846056726", \
                        "0.0204010562866, 0.0217611382823, 0.0241098673296, 0.0279535289528, 0.0339079220087, 0.0428573327024, 0.0562664682614, 0.0811295094723, 0.136908909652, 0.252699989386, 0.47420737175, 0.892955263516, 1.6846083158", \
                        "0.0264380150656, 0.0280249320007, 0.0308212140772, 0.0355129732266, 0.0428765716106, 0.0537856122763, 0.0696928928958, 0.0936238995751, 0.143712803946, 0.253201425951, 0.474205075804, 0.892962405535, 1.68460651332", \
                        "0.034991770742, 0.0367652493783, 0.0399666722638, 0.0454735770261, 0.0544209236149, 0.0679311132945, 0.0872975871157, 0.115167586494, 0.160142956268, 0.26028247316, 0.474198482044, 0.89296787817, 1.68460874972", \
                        "0.0474653200101, 0.0493890659198, 0.0529200397286, 0.0591632782862, 0.069635914018, 0.0860806889314, 0.110090766506, 0.143794943994, 0.192402317244, 0.280908451528, 0.479520284168, 0.892968768464, 1.68461108218", \
                        "0.0660442121389, 0.0680369200499, 0.0717904123514, 0.0786371966506, 0.0905089139933, 0.109865453716, 0.139273725957, 0.180989827232, 0.239078786366, 0.324904356882, 0.503614006175, 0.894793908671, 1.68461516917", \
                        "0.0941391963816, 0.0960813164721, 0.0998619200171, 0.107084428407, 0.120139040338, 0.142215498267, 0.177161854913, 0.228628157153, 0.300157894961, 0.400118425735, 0.561089919786, 0.91931695137, 1.68458891487", \
                        "0.13702466542, 0.138765060608, 0.14232152368, 0.14951751009, 0.163316468758, 0.187771591997, 0.228016477682, 0.289929332964, 0.378584439392, 0.500465997165, 0.67339903832, 0.990888893249, 1.70229657503");
                }
                fall_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000945238065251, 0.00178695, 0.00337817822687, 0.00638635, 0.0120732220652, 0.0228241, 0.0431483763158, 0.0815709, 0.154207511563, 0.291525, 0.551120737226, 1.04188");
                    values ("0.00341742261903, 0.00384795868648, 0.00470729046408, 0.00650712543113, 0.0100029605557, 0.0166137223318, 0.0291112014561, 0.0527419187419, 0.0974115374501, 0.18186050683, 0.341511625158, 0.643302459198, 1.21384114549", \
                        "0.0044910019905, 0.00492519964339, 0.00560330172794, 0.00705820395035, 0.0101455702695, 0.0166139019368, 0.0291124396787, 0.0527391966261, 0.0974124361481, 0.181860237302, 0.341506996826, 0.64332255362, 1.21385411494", \
                        "0.00565089348519, 0.00622210306855, 0.00720334902515, 0.00880966241881, 0.0113657449857, 0.0170550294333, 0.0291130936905, 0.0527419907265, 0.097411628163, 0.181856941335, 0.341509976252, 0.643308356814, 1.21388885404", \
                        "0.00728640546195, 0.00797991628862, 0.00916534657804, 0.0111058417838, 0.0141599114792, 0.0190424251148, 0.0298342378167, 0.0527397790801, 0.0974115891118, 0.18185970101, 0.341505044446, 0.643303745305, 1.21388568813", \
                        "0.00951197152181, 0.0103721655326, 0.0118275863821, 0.0141853558793, 0.0178578073131, 0.0234214353406, 0.0327359006237, 0.0535679094473, 0.0974129620537, 0.181861184915, 0.341503504448, 0.64332253115, 1.21387648933", \
                        "0.0123987048148, 0.0134861149594, 0.0153163411529, 0.0182468389249, 0.0227398086202, 0.0294405927436, 0.039304738461, 0.0574543923279, 0.0980281672742, 0.181863701114, 0.341509919798, 0.643320247373, 1.21384918465", \
                        "0.0161914474197, 0.0175316045279, 0.0198073686127, 0.0234724481484, 0.0290672222725, 0.0372825350912, 0.0491815220546, 0.0666471481301, 0.102740030621, 0.182006209852, 0.341509944055, 0.64330697557, 1.21388042813", \
                        "0.0214919963436, 0.023071791412, 0.0257846441945, 0.0302360298322, 0.0371586549994, 0.0473617446413, 0.0619402402708, 0.0827106311425, 0.115036351766, 0.186879293045, 0.341508880339, 0.643326498158, 1.213895799", \
                        "0.0292534792667, 0.0310485479013, 0.0341658405123, 0.0393666432882, 0.0476615220249, 0.0602156262194, 0.0782696191096, 0.103638600742, 0.139590783369, 0.202471140265, 0.344899947572, 0.643321938314, 1.2138892956", \
                        "0.0408613454055, 0.0428296808452, 0.0463130588454, 0.0522258121849, 0.061846846624, 0.0768512320395, 0.0990576341924, 0.130408936721, 0.174102868567, 0.236500048815, 0.363144991694, 0.644245887074, 1.21385303624", \
                        "0.0584636790558, 0.0605133294391, 0.0642484704157, 0.0707989612687, 0.0817244596799, 0.0991494387249, 0.125799101046, 0.164453465033, 0.21828608346, 0.293179810818, 0.407773646171, 0.662503929381, 1.21387106468", \
                        "0.0855432476652, 0.0874678247662, 0.0911877011591, 0.0981261522009, 0.110243371491, 0.130111904696, 0.161244513863, 0.207982402745, 0.274484310571, 0.366367790044, 0.494668558493, 0.718151618985, 1.22621527962", \
                        "0.127502605664, 0.129074354092, 0.132372089025, 0.139139753305, 0.151997105928, 0.174187692717, 0.20988850979, 0.264933650033, 0.346039365381, 0.459568382121, 0.616021170574, 0.83800192232, 1.29022480436");
                }
            }
        }
    }
}
