/* usable-droop NLDM tables: corner ff, netlist plain, supply 1.76 V;
   units, thresholds, slew derate, process and temperature read from the kit Liberty sky130_fd_sc_hd__ff_n40C_1v76.
   Supply on KAPWR (the outputs' related_power_pin, the rail the runs swept); held: VGND at 0 V, VPWR at 1.76 V; wells on their rails.
   max_transition of an input is the largest input slew characterised; of an output, the largest
   transition its own tables reach; max_capacitance (every output) is the largest load
   characterised: the tables' own ends, not limits of the cell. */
library ("usable_droop_sky130_fd_sc_hd__lpflow_clkinvkapwr_4__ff_n40C_1v76__plain") {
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
            capacitance : 0.00884574330353;
            max_transition : 1.5;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
            power_down_function : "(!KAPWR+VGND)";
            max_transition : 1.67204931613;
            max_capacitance : 0.89448;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000933297915995, 0.00174209, 0.00325177387845, 0.00606974, 0.011329733515, 0.021148, 0.0394747850912, 0.0736835, 0.137537159419, 0.256726, 0.479203790135, 0.89448");
                    values ("0.0112956227341, 0.0119904894696, 0.0132609265066, 0.0155512642142, 0.0196300849869, 0.0268976380138, 0.0400251655333, 0.0641187740408, 0.108778817442, 0.191916773283, 0.346910657179, 0.636498731279, 1.17706883883", \
                        "0.0137366118315, 0.0143798696925, 0.0155766492518, 0.0177804760956, 0.0217898252903, 0.0290406439127, 0.0422048616841, 0.066354888981, 0.111068903956, 0.194263641494, 0.3493425089, 0.638282947069, 1.17882860611", \
                        "0.0167986382803, 0.0177034010466, 0.0192211873886, 0.0213372671856, 0.0252365329586, 0.0324185047655, 0.0455811802025, 0.0697774100018, 0.114549075464, 0.197797852268, 0.352942140717, 0.642306195452, 1.18278082401", \
                        "0.0203918313295, 0.0214992968422, 0.0233528321184, 0.0263131977513, 0.0306707875609, 0.0377199561812, 0.0508203784966, 0.0750279885227, 0.119849070433, 0.203157987364, 0.358369891466, 0.647828932089, 1.18751633808", \
                        "0.0250332333839, 0.0264143549876, 0.0287210229273, 0.0323897838896, 0.0379547739782, 0.0459930642902, 0.0589452576687, 0.0830991277133, 0.127940864182, 0.211299808446, 0.366575637447, 0.656127188019, 1.19617517326", \
                        "0.0309804723589, 0.0327241108926, 0.0356310659213, 0.040238860743, 0.0471920324278, 0.0572807684533, 0.0715267632163, 0.0955177420713, 0.140312549021, 0.223695616567, 0.379026058884, 0.668662671231, 1.20895865234", \
                        "0.038581842206, 0.040794295125, 0.0444820273658, 0.0503186422577, 0.0590934055175, 0.0717317186925, 0.0894839075055, 0.114635273175, 0.159255854776, 0.242592807559, 0.397944917837, 0.687649140126, 1.22809086401", \
                        "0.0483636998742, 0.0511584316986, 0.0558273398781, 0.0632335845754, 0.0743667631774, 0.0903330899922, 0.112563480488, 0.14318877687, 0.188290812335, 0.271438045119, 0.426739318211, 0.716464531422, 1.25701278767", \
                        "0.0611786162419, 0.0646624005717, 0.0705137899606, 0.0798506930632, 0.0939612469, 0.114212924288, 0.142274970518, 0.18053398714, 0.232770477424, 0.315521205897, 0.470606481156, 0.760272487055, 1.30085559893", \
                        "0.0783771139768, 0.0826431427221, 0.0898612689253, 0.101483027449, 0.119224705275, 0.144869855606, 0.180436473033, 0.22863657699, 0.293650336288, 0.382994136318, 0.537528567869, 0.826937074381, 1.36743928941", \
                        "0.102034611903, 0.107162137278, 0.115908958004, 0.130151590245, 0.152168634368, 0.184394955248, 0.22943273712, 0.29045854515, 0.372134607767, 0.48191368023, 0.639746005386, 0.928498596933, 1.46868484004", \
                        "0.135348311465, 0.141383192249, 0.151787459603, 0.168951226154, 0.195862317029, 0.235866369332, 0.292528384013, 0.369827054276, 0.473070186524, 0.610494684545, 0.795448336651, 1.08340793067, 1.62280790087", \
                        "0.183294436346, 0.190222748978, 0.202328268163, 0.222622701464, 0.254992241249, 0.30394988378, 0.374456982942, 0.471908057959, 0.602686471767, 0.775995376712, 1.00651404567, 1.32010103385, 1.85762472143");
                }
                cell_fall ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000933297915995, 0.00174209, 0.00325177387845, 0.00606974, 0.011329733515, 0.021148, 0.0394747850912, 0.0736835, 0.137537159419, 0.256726, 0.479203790135, 0.89448");
                    values ("0.0097148022723, 0.010258229158, 0.0112494623687, 0.013029467516, 0.0161724280084, 0.021694107226, 0.0315519887681, 0.0495557901978, 0.0828860474186, 0.144922975644, 0.260624729097, 0.47657375753, 0.879879726901", \
                        "0.0111946489847, 0.0118393028334, 0.0129123045944, 0.014653580877, 0.0177871910685, 0.0233482901278, 0.033277056753, 0.0513472540049, 0.0847262449613, 0.14679917157, 0.262456562593, 0.47826343987, 0.881563938929", \
                        "0.0127186557863, 0.0135087354238, 0.0148591633334, 0.0170617630534, 0.0204133333395, 0.0259641183975, 0.035944008028, 0.0540842821899, 0.0875223503628, 0.149642847474, 0.265386267492, 0.481208963335, 0.884506390149", \
                        "0.0143732215696, 0.0153447738034, 0.0170049080243, 0.0197179874337, 0.0239290566654, 0.0301152648625, 0.0400871054832, 0.0582802456407, 0.0917813305189, 0.153955001739, 0.269755304095, 0.485674158966, 0.888256907703", \
                        "0.0160507996251, 0.0172555769331, 0.0193094782671, 0.0226592182898, 0.0278621883487, 0.0355690796809, 0.0465545646064, 0.0647375766426, 0.0982834471511, 0.160508125666, 0.276359078232, 0.492383131719, 0.895408398722", \
                        "0.017520666543, 0.0190303931495, 0.0215948798061, 0.0257602858922, 0.0322076868844, 0.0417553963907, 0.0554054299936, 0.0747151475555, 0.108236906815, 0.170491321812, 0.286383410026, 0.502467828354, 0.905565960427", \
                        "0.0183701155886, 0.0202759097314, 0.0235036613498, 0.028723742287, 0.0367632591628, 0.048623765305, 0.0655595027167, 0.0892256450633, 0.123525433851, 0.185729982828, 0.301633275034, 0.517752985048, 0.920940132193", \
                        "0.017900583189, 0.0203173400792, 0.0244002641534, 0.0309818739126, 0.0410730120942, 0.0558820137015, 0.0769428609848, 0.106306961196, 0.1468160281, 0.209054016245, 0.32486865431, 0.540978871175, 0.944217351765", \
                        "0.0149806203417, 0.0180476174315, 0.0232235527481, 0.0315497220857, 0.0442749576414, 0.0628667130588, 0.0891677136475, 0.125682652366, 0.175897283456, 0.244869815754, 0.360349205317, 0.576324338807, 0.979537863167", \
                        "0.00785278757103, 0.0117344059764, 0.018283557311, 0.0288155615801, 0.0448932913669, 0.0683188356509, 0.101312522354, 0.146882236569, 0.209273323279, 0.294471319491, 0.414686950504, 0.630217748017, 1.033248881", \
                        "-0.00611058115063, -0.00124368646165, 0.00698304832337, 0.0202409894981, 0.0405144780465, 0.0700634478518, 0.111587695874, 0.168681279995, 0.246447161859, 0.352173160348, 0.496156211982, 0.712593155279, 1.11505213542", \
                        "-0.0307602463034, -0.0247568554085, -0.0145637004256, 0.00195190760117, 0.0273483147176, 0.064520052347, 0.116825098043, 0.188580899786, 0.285868614811, 0.41746235231, 0.595853505128, 0.83886583395, 1.23988206639", \
                        "-0.0717301854955, -0.0645041251619, -0.0521265828138, -0.0318730483127, -0.00041947765205, 0.0460173087297, 0.111742493473, 0.202041497832, 0.324147550838, 0.488511474147, 0.710201093726, 1.01059618854, 1.43089284738");
                }
                rise_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000933297915995, 0.00174209, 0.00325177387845, 0.00606974, 0.011329733515, 0.021148, 0.0394747850912, 0.0736835, 0.137537159419, 0.256726, 0.479203790135, 0.89448");
                    values ("0.00526319981213, 0.00606829016833, 0.00757317313725, 0.0103820631909, 0.0156194719123, 0.0253881625917, 0.0436103997617, 0.0776099331854, 0.141066471544, 0.259502853796, 0.480577330983, 0.893211362746, 1.66343906683", \
                        "0.00587251754983, 0.00646629042688, 0.00767990117067, 0.0103835400159, 0.0156202233922, 0.0253881834779, 0.0436103345176, 0.0776107537146, 0.141064084792, 0.259502698345, 0.480573189482, 0.893228527999, 1.66347612845", \
                        "0.00784001508802, 0.00825341381364, 0.00919652069317, 0.0112974265011, 0.015806394926, 0.0253886639905, 0.0436106392161, 0.0776107994919, 0.141066138339, 0.259506412233, 0.480578678479, 0.89321817657, 1.66345241506", \
                        "0.0102945034547, 0.0110590923794, 0.0122489861792, 0.0137696441399, 0.0175474172071, 0.0259351900586, 0.0436102189438, 0.0776110699474, 0.141063525203, 0.259505387377, 0.480572068101, 0.893216475833, 1.66345609423", \
                        "0.0130603006432, 0.0139209450284, 0.0154060783228, 0.0178830293095, 0.0213400570581, 0.0284421277075, 0.0443647425463, 0.0776110023809, 0.141066742195, 0.259503125754, 0.48057931553, 0.893236398365, 1.66347906985", \
                        "0.0171184158112, 0.0181457271758, 0.0198929986688, 0.0227544952976, 0.0273055229585, 0.0339746674588, 0.0477433053302, 0.0782987556078, 0.141062997685, 0.25950591408, 0.480580222967, 0.893233868923, 1.66346183775", \
                        "0.0227262728046, 0.0240065842293, 0.026159857155, 0.0296196209808, 0.0349894662278, 0.0431588743597, 0.0554914274544, 0.0825113117557, 0.141389040199, 0.259506283451, 0.480576877973, 0.893231026882, 1.66348493897", \
                        "0.0302774282729, 0.0319128779451, 0.0346461615798, 0.0389861467995, 0.0455723549462, 0.0553087921691, 0.0696920238423, 0.0929723967931, 0.146069013813, 0.259506925442, 0.480580851256, 0.893235903346, 1.66349266787", \
                        "0.0403704836184, 0.0424587118247, 0.045966166244, 0.0515222092339, 0.059854105586, 0.0718635865341, 0.0890338670547, 0.114054731967, 0.159584477716, 0.263605088652, 0.480579029262, 0.893217937252, 1.6634943142", \
                        "0.0540269446806, 0.0566270015766, 0.061054890651, 0.0681681154495, 0.0788675221159, 0.0940951183408, 0.115261595817, 0.145015838446, 0.188562274262, 0.280032561565, 0.482678743553, 0.893239120381, 1.66348137802", \
                        "0.0730029979079, 0.0761062785137, 0.0815130355657, 0.0904081851682, 0.104072744563, 0.123639415128, 0.150426785764, 0.1869052926, 0.238063014788, 0.318519218724, 0.500781760236, 0.893379130104, 1.66348515354", \
                        "0.100206119902, 0.103727960364, 0.110025240529, 0.120743439271, 0.137756690933, 0.162764899396, 0.197170739751, 0.243095940751, 0.30530036466, 0.393142036277, 0.549959822329, 0.90951386, 1.66348499749", \
                        "0.140260242295, 0.144035689467, 0.150992140512, 0.163300301059, 0.183704509396, 0.214928621682, 0.259022529651, 0.317880196228, 0.395588347589, 0.501299539991, 0.653368946249, 0.969008868542, 1.67204931613");
                }
                fall_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000933297915995, 0.00174209, 0.00325177387845, 0.00606974, 0.011329733515, 0.021148, 0.0394747850912, 0.0736835, 0.137537159419, 0.256726, 0.479203790135, 0.89448");
                    values ("0.00356383050931, 0.00407147818843, 0.00510801299239, 0.0070463030955, 0.0106670074359, 0.0174279682483, 0.0300488838651, 0.0536063307843, 0.0975796381758, 0.179665729122, 0.332884334539, 0.618875118133, 1.15270885358", \
                        "0.00446339968759, 0.00485348422056, 0.00565029061605, 0.0072905347797, 0.0106674841812, 0.0174276090003, 0.0300491517995, 0.0536078656649, 0.0975841786193, 0.179665649661, 0.332878314884, 0.618886677561, 1.15270516202", \
                        "0.0057664278394, 0.00631837411421, 0.00725636913866, 0.00865523133036, 0.0115046503222, 0.0175894549031, 0.0300490101797, 0.0536078852862, 0.0975819917817, 0.179666223495, 0.332877446237, 0.618874183302, 1.15272742487", \
                        "0.00741815488274, 0.00809449704792, 0.00923843662277, 0.0110927740883, 0.0139158475618, 0.0190892388242, 0.0303903821266, 0.0536087572096, 0.0975798258297, 0.179664935302, 0.332890552554, 0.618883918247, 1.15272411934", \
                        "0.00969956351819, 0.0105342575707, 0.0119394140384, 0.0142014317233, 0.0176998817851, 0.0229017965807, 0.0326538742793, 0.0540080277946, 0.0975842253718, 0.179671425376, 0.33288178261, 0.618878178306, 1.15274188856", \
                        "0.0128194577076, 0.0138605274591, 0.0156005962807, 0.0183814054168, 0.0226470201211, 0.0289900337507, 0.0382985273052, 0.0570681892323, 0.0978324224788, 0.179671837082, 0.332889207363, 0.618881504063, 1.15273546549", \
                        "0.0170485294035, 0.0183593271415, 0.0205369124544, 0.0239885058521, 0.0292299199407, 0.0369486293475, 0.0481277813709, 0.0650040989759, 0.101498162551, 0.179671058276, 0.332880010237, 0.618883420604, 1.15273924335", \
                        "0.0227859447379, 0.024444586193, 0.0271880753216, 0.0315042242155, 0.0379963783918, 0.047464046397, 0.0610356645682, 0.080399841067, 0.112113301637, 0.183245564912, 0.332895291826, 0.618894499498, 1.15270299181", \
                        "0.0306636101863, 0.0327504864802, 0.0362014162007, 0.0416155657615, 0.0497055745402, 0.061392375013, 0.0779916061993, 0.101430758733, 0.134679497314, 0.196665696717, 0.335131332948, 0.618873897224, 1.15274860021", \
                        "0.0417047116613, 0.0442875769485, 0.0485743853115, 0.0553287818946, 0.0654231471106, 0.0799277025754, 0.100351810136, 0.128951809306, 0.169076931188, 0.227331565035, 0.350632405044, 0.619303298214, 1.15270306454", \
                        "0.0575838497435, 0.0606759400115, 0.065871669099, 0.074170483718, 0.0866969661311, 0.104732974499, 0.129997957263, 0.165100252767, 0.213938702738, 0.282349652556, 0.390768030709, 0.634461607294, 1.15275764136", \
                        "0.0810191186279, 0.0845319426594, 0.090589635884, 0.100515440325, 0.1158291834, 0.138173233952, 0.169534874985, 0.212840223844, 0.272642736266, 0.355689352835, 0.472245145202, 0.684418906017, 1.16241511817", \
                        "0.116495541291, 0.120160325474, 0.126776732992, 0.138127132546, 0.156370550774, 0.183735727146, 0.222626459679, 0.276299563313, 0.349900927115, 0.451372557457, 0.592388352952, 0.794896964166, 1.21988109152");
                }
            }
        }
    }
}
