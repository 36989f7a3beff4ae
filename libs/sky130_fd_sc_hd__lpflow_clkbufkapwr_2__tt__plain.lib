/* usable-droop NLDM tables: corner tt, netlist plain, supply 1.8 V;
   units, thresholds, slew derate, process and temperature read from the kit Liberty sky130_fd_sc_hd__tt_025C_1v80.
   Supply on KAPWR (the outputs' related_power_pin, the rail the runs swept); held: VGND at 0 V, VPWR at 1.8 V; wells on their rails.
   max_transition of an input is the largest input slew characterised; of an output, the largest
   transition its own tables reach; max_capacitance (every output) is the largest load
   characterised: the tables' own ends, not limits of the cell. */
library ("usable_droop_sky130_fd_sc_hd__lpflow_clkbufkapwr_2__tt__plain") {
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
    cell ("sky130_fd_sc_hd__lpflow_clkbufkapwr_2") {
        area : 5.0048;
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
            capacitance : 0.00170835798198;
            max_transition : 1.5;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : output;
            function : "(A)";
            power_down_function : "(!KAPWR+VGND)";
            max_transition : 1.48621124219;
            max_capacitance : 0.281992;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000847699828949, 0.00143719, 0.00243661432681, 0.00413104, 0.00700377006818, 0.0118742, 0.0201314960393, 0.0341309, 0.057865582144, 0.0981054, 0.166327802717, 0.281992");
                    values ("0.0454853602491, 0.0475098673173, 0.0506189858539, 0.0553587812056, 0.0626417163666, 0.0740843543847, 0.0926117390652, 0.123371055507, 0.175090534271, 0.262473974647, 0.410503265733, 0.661559575338, 1.08753642608", \
                        "0.0472358269577, 0.0492601818696, 0.0523674271453, 0.0571043149505, 0.0643815452232, 0.0758221088483, 0.0943563977327, 0.125124788879, 0.176857442452, 0.26428018148, 0.412294017435, 0.663066801131, 1.08882704593", \
                        "0.0499689691449, 0.0519924016555, 0.0550960234687, 0.0598243058239, 0.0670866175875, 0.0785159317836, 0.0970522723875, 0.127836265777, 0.179586940623, 0.267036252591, 0.415118771512, 0.666119998493, 1.09202659796", \
                        "0.0542458559697, 0.0562650108759, 0.0593581571475, 0.064065499774, 0.0712994436425, 0.0827046096106, 0.101240261018, 0.132047388068, 0.183829605073, 0.271318902843, 0.419481761693, 0.670551570398, 1.09597118797", \
                        "0.0608921736339, 0.0628919705015, 0.0659590686792, 0.0706373911553, 0.0778367387518, 0.0892171025977, 0.107753166361, 0.138590182302, 0.190420459664, 0.277952037372, 0.426115513722, 0.677134743783, 1.10213992689", \
                        "0.0704280541993, 0.0724556800048, 0.0755408619427, 0.0802219308271, 0.0874131371342, 0.098776656681, 0.117306579449, 0.148165903133, 0.200037808774, 0.287608122802, 0.435792147601, 0.686929835753, 1.11198587291", \
                        "0.0817902595001, 0.0839505911749, 0.0872027677634, 0.0920661135005, 0.0994261941066, 0.110921374207, 0.129456084195, 0.160306201483, 0.212197902291, 0.299814908058, 0.448067783479, 0.699218516351, 1.12484923921", \
                        "0.0947744618768, 0.0971548479243, 0.100661491959, 0.105783552622, 0.113371284236, 0.12500790466, 0.143686272086, 0.174653420546, 0.226530162738, 0.314156469723, 0.462438202913, 0.713618488932, 1.1393159495", \
                        "0.10889469199, 0.111625293437, 0.115566080805, 0.121148438265, 0.129141745608, 0.141055632883, 0.159817411226, 0.190773655282, 0.24285130906, 0.330470092561, 0.478748652458, 0.729951304079, 1.15571975897", \
                        "0.123260674804, 0.126441180211, 0.131007406163, 0.137339937169, 0.146060230156, 0.158510425254, 0.177518492186, 0.208451230371, 0.260408759579, 0.348253895796, 0.496554948437, 0.747728024227, 1.173479532", \
                        "0.136328121498, 0.14005764201, 0.145401128134, 0.152767273481, 0.162672737898, 0.176133587995, 0.19570711083, 0.226733489676, 0.278568618374, 0.366269642233, 0.514783732953, 0.76597117901, 1.19166348377", \
                        "0.145550010459, 0.149916007682, 0.156192423553, 0.164837438404, 0.176362732295, 0.191556276474, 0.212346218411, 0.24377569967, 0.295505016899, 0.383036575033, 0.531402165859, 0.782816105689, 1.20850644732", \
                        "0.14686712798, 0.151939606996, 0.159283717785, 0.169458919753, 0.183000957573, 0.20065158329, 0.223770752995, 0.256372855826, 0.308189438286, 0.395512087258, 0.543694692534, 0.79495976257, 1.22088302406");
                }
                cell_fall ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000847699828949, 0.00143719, 0.00243661432681, 0.00413104, 0.00700377006818, 0.0118742, 0.0201314960393, 0.0341309, 0.057865582144, 0.0981054, 0.166327802717, 0.281992");
                    values ("0.0563238885764, 0.058223480588, 0.0610938362008, 0.0653506283285, 0.0715934919936, 0.0807876665669, 0.0947091482068, 0.11673655354, 0.153011471653, 0.213982761083, 0.317067110031, 0.492122158347, 0.788897894983", \
                        "0.0584977846504, 0.0603960488573, 0.0632638642441, 0.067518497321, 0.0737597932128, 0.0829559909407, 0.0968815578678, 0.118916580521, 0.155202726783, 0.216213073688, 0.319392916128, 0.493820029302, 0.790747408651", \
                        "0.0619002521643, 0.0637955684146, 0.0666589343142, 0.0709064530488, 0.0771419102172, 0.0863352477946, 0.100264475744, 0.122307358303, 0.158604808663, 0.219637189552, 0.322855479093, 0.497626749402, 0.793775400896", \
                        "0.0672067298812, 0.06909842788, 0.0719555653379, 0.0761905851692, 0.0824115935393, 0.0915975244451, 0.10552998657, 0.127583204606, 0.163895028234, 0.224949320014, 0.328223393004, 0.50314431475, 0.799631767059", \
                        "0.0754433326794, 0.0773286990186, 0.0801734762071, 0.0843901800037, 0.0905896979327, 0.0997624955879, 0.113700079829, 0.135771231895, 0.172105511498, 0.233185074998, 0.33650707259, 0.511561372585, 0.80851374741", \
                        "0.0881393480975, 0.0900122985752, 0.0928375873908, 0.0970289913997, 0.103203455016, 0.112366004995, 0.126315418783, 0.14841781944, 0.184789632891, 0.245911888232, 0.349292750576, 0.524409875436, 0.821178968607", \
                        "0.10704829153, 0.108938099234, 0.111774045119, 0.115965881179, 0.12214451432, 0.131320734338, 0.145300226892, 0.167442583514, 0.203854871383, 0.265007225129, 0.368379967008, 0.543401420641, 0.839863995356", \
                        "0.131834206107, 0.133938952618, 0.137038093649, 0.141506199878, 0.147979914521, 0.157475072879, 0.171679504056, 0.193917140414, 0.230362513471, 0.291543389234, 0.394965896671, 0.570126604127, 0.866927410468", \
                        "0.163277153398, 0.165677765398, 0.169178259205, 0.174118175829, 0.181031110883, 0.190923222989, 0.205575532785, 0.228287624645, 0.26501883891, 0.326185550596, 0.429594299845, 0.604756218245, 0.901646566504", \
                        "0.202900370012, 0.205685028707, 0.209727417361, 0.215381763025, 0.223095344318, 0.233701310215, 0.24892680606, 0.272006195465, 0.308997375913, 0.3706301429, 0.474006128804, 0.649114268939, 0.945976516889", \
                        "0.252774827903, 0.256013007296, 0.26071910867, 0.26728559754, 0.276153427591, 0.288000704806, 0.304220933742, 0.327983207243, 0.365236514549, 0.426777450248, 0.530663067272, 0.705801046621, 1.00256725938", \
                        "0.315898514258, 0.319657188049, 0.32512601192, 0.332771299245, 0.343077671301, 0.356671884453, 0.374629180471, 0.399592050749, 0.437446979261, 0.498992406506, 0.602624336033, 0.778233617108, 1.0750563708", \
                        "0.396852906483, 0.401163952582, 0.40748029799, 0.416351548179, 0.428328408994, 0.444081557527, 0.464554572293, 0.491702427592, 0.530757803275, 0.592578863069, 0.69595776754, 0.871265069395, 1.16854950386");
                }
                rise_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000847699828949, 0.00143719, 0.00243661432681, 0.00413104, 0.00700377006818, 0.0118742, 0.0201314960393, 0.0341309, 0.057865582144, 0.0981054, 0.166327802717, 0.281992");
                    values ("0.0115258494313, 0.0132762782459, 0.0161821252451, 0.0210653245801, 0.029419781567, 0.0439043783556, 0.0689965836098, 0.112074701724, 0.185443632229, 0.309916681439, 0.520959213472, 0.878743585839, 1.48531050133", \
                        "0.0115257154019, 0.0132755481925, 0.0161832327388, 0.0210665992074, 0.0294227048177, 0.0439060323641, 0.0689975675983, 0.112073727326, 0.185443166458, 0.309922447316, 0.52095107985, 0.878736547264, 1.48530427219", \
                        "0.0115261625667, 0.0132771770739, 0.016183516494, 0.0210718128546, 0.0294278745792, 0.0439105531255, 0.0689992841748, 0.112077045286, 0.185444708958, 0.309925652246, 0.520952960738, 0.878742503833, 1.48531219506", \
                        "0.0115292207607, 0.0132821164345, 0.0161932912537, 0.0210845736703, 0.0294425988252, 0.0439196601613, 0.0690031627054, 0.112077371424, 0.185441993526, 0.309922927417, 0.520962841095, 0.878741410739, 1.48530930744", \
                        "0.0115706887357, 0.0133282720208, 0.0162437241108, 0.0211330768215, 0.0294812177976, 0.0439447462861, 0.0690122410729, 0.112079449522, 0.185443615655, 0.309920895901, 0.520953464008, 0.878739224052, 1.48531719647", \
                        "0.0121897483262, 0.0138738443637, 0.0166908801518, 0.0214566926948, 0.029690882457, 0.04405383083, 0.0690521572182, 0.112087950079, 0.185445497756, 0.309927714052, 0.520969253348, 0.878732906165, 1.485305158", \
                        "0.0135441689746, 0.0151896869231, 0.0179375551907, 0.0226100209212, 0.0306286468966, 0.0446750646296, 0.0693567615725, 0.112160415847, 0.185456598141, 0.309930982769, 0.520967529921, 0.878748986741, 1.48531742254", \
                        "0.0155846626193, 0.0171684686759, 0.0197861839795, 0.0242175580888, 0.0319421092637, 0.0456817268901, 0.0700722478052, 0.112588102621, 0.185623255715, 0.309932866824, 0.520958489539, 0.878747262038, 1.48532786757", \
                        "0.0184618892534, 0.0200595946902, 0.0225997018721, 0.0267903146515, 0.0340645166708, 0.0471821086355, 0.0709752621983, 0.113196223378, 0.186019513392, 0.310208098414, 0.520975322878, 0.878748878524, 1.48532417271", \
                        "0.0222021811979, 0.0239407707165, 0.0265754526305, 0.030658400449, 0.0374732254241, 0.0497453909964, 0.0725294180199, 0.113919923383, 0.186509905561, 0.310593554506, 0.521325622189, 0.878767575161, 1.48532671503", \
                        "0.026922295175, 0.0288922278876, 0.0318003120441, 0.0360668304599, 0.0426399796599, 0.0539991946633, 0.0753308619311, 0.115336948587, 0.187032367947, 0.311000611226, 0.521730843124, 0.879149758321, 1.4853626294", \
                        "0.0327835864771, 0.0350788566526, 0.0384078227511, 0.0431348912491, 0.0499493349945, 0.0606824076158, 0.0802880292645, 0.118093998925, 0.188173019391, 0.311404045328, 0.522155980455, 0.87958692374, 1.48577607511", \
                        "0.0400251766204, 0.0427432050436, 0.0466547029919, 0.0520948096879, 0.059616771769, 0.0704738840088, 0.0885571174518, 0.123429726417, 0.190654487834, 0.312309394592, 0.522547277179, 0.880097769051, 1.48621124219");
                }
                fall_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000847699828949, 0.00143719, 0.00243661432681, 0.00413104, 0.00700377006818, 0.0118742, 0.0201314960393, 0.0341309, 0.057865582144, 0.0981054, 0.166327802717, 0.281992");
                    values ("0.0106146286896, 0.0119190036837, 0.0140040037987, 0.0173553723877, 0.0228274048154, 0.0319371976301, 0.0474494009461, 0.0742924901779, 0.120821719932, 0.20072947222, 0.336772975099, 0.56754302436, 0.958810536218", \
                        "0.0106141176705, 0.0119200514223, 0.0140029674075, 0.0173576158627, 0.0228275311594, 0.0319383475774, 0.047449655548, 0.0742974922108, 0.120827864353, 0.200729496957, 0.336773587561, 0.567561745456, 0.958841280309", \
                        "0.0106150531186, 0.0119193965352, 0.0140061356495, 0.0173604878389, 0.0228358223156, 0.0319423950098, 0.0474528613076, 0.0742984301014, 0.120820531515, 0.200729942682, 0.336778179715, 0.567558890389, 0.958804312762", \
                        "0.0106156041514, 0.0119217164534, 0.014008913579, 0.0173695184589, 0.0228481723634, 0.0319557152193, 0.0474567859265, 0.0742981057278, 0.120829920916, 0.200731913703, 0.33677024298, 0.567571034417, 0.958845701153", \
                        "0.0106196847419, 0.0119292917019, 0.01402258033, 0.0173908607085, 0.0228748400911, 0.0319811188067, 0.047477379863, 0.0743076742415, 0.120830250731, 0.200732850731, 0.336778875154, 0.567569604442, 0.958846149625", \
                        "0.0106522041178, 0.0119683174518, 0.01407134732, 0.01744593558, 0.0229331313757, 0.0320310343642, 0.0475097002246, 0.0743186910338, 0.12083267352, 0.20073594995, 0.336776565063, 0.567545433213, 0.958803521881", \
                        "0.0112847020571, 0.0125395305967, 0.0145517258232, 0.0178395773818, 0.0232418027693, 0.0322549266587, 0.0476445399933, 0.0743847129603, 0.12085344002, 0.200730851224, 0.33677463778, 0.567570887052, 0.958851927851", \
                        "0.0132535699136, 0.0145180825281, 0.0164939246942, 0.0196709214068, 0.0249185878794, 0.0336390919665, 0.0486134425459, 0.0748755035648, 0.121019889254, 0.200770285973, 0.336781670771, 0.567557730432, 0.958855913375", \
                        "0.0159691825478, 0.0173219876683, 0.0193328163221, 0.0224028111291, 0.0273770737806, 0.0358371107617, 0.0505849114425, 0.0764956354578, 0.121970374694, 0.201098758253, 0.336811014635, 0.567555342112, 0.95883865647", \
                        "0.0195442207641, 0.0210783182449, 0.0232870798305, 0.0264605810842, 0.0312631014197, 0.0392241542931, 0.0532438301839, 0.0784344738057, 0.12355664862, 0.202141967923, 0.337364423544, 0.567597436357, 0.958813158663", \
                        "0.0240771556727, 0.02585584152, 0.028386897368, 0.0319046279797, 0.0368712250238, 0.0444815234513, 0.0575876149358, 0.0814923881384, 0.12527805812, 0.203413797616, 0.338314067522, 0.568343231347, 0.95889473468", \
                        "0.0296934586565, 0.0317529514668, 0.0346993892885, 0.0387391658369, 0.0442275924565, 0.0519864484738, 0.0643244216967, 0.0866045410012, 0.128360007487, 0.204814613024, 0.339290077929, 0.56928428029, 0.959783070005", \
                        "0.0365882165811, 0.0389495355221, 0.0423601050637, 0.0470593935262, 0.0533313703036, 0.0617848143733, 0.0740271455479, 0.0947310240727, 0.133770458825, 0.207541874338, 0.340267155901, 0.570154856378, 0.96072845993");
                }
            }
        }
    }
}
