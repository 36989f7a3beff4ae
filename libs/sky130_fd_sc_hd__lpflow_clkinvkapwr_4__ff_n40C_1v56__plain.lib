/* usable-droop NLDM tables: corner ff, netlist plain, supply 1.56 V;
   units, thresholds, slew derate, process and temperature read from the kit Liberty sky130_fd_sc_hd__ff_n40C_1v56.
   Supply on KAPWR (the outputs' related_power_pin, the rail the runs swept); held: VGND at 0 V, VPWR at 1.56 V; wells on their rails.
   max_transition of an input is the largest input slew characterised; of an output, the largest
   transition its own tables reach; max_capacitance (every output) is the largest load
   characterised: the tables' own ends, not limits of the cell. */
library ("usable_droop_sky130_fd_sc_hd__lpflow_clkinvkapwr_4__ff_n40C_1v56__plain") {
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
            capacitance : 0.00849558733343;
            max_transition : 1.5;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
            power_down_function : "(!KAPWR+VGND)";
            max_transition : 1.65030198493;
            max_capacitance : 0.696726;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.00091406509615, 0.00167103, 0.00305486791061, 0.00558471, 0.0102095944971, 0.0186645, 0.0341211691037, 0.062378, 0.114035373529, 0.208472, 0.38111397596, 0.696726");
                    values ("0.0134989554169, 0.0143833489408, 0.0159402793617, 0.018634481738, 0.0232647975319, 0.0313198363035, 0.0455914695124, 0.0712761753323, 0.117921617661, 0.202961470216, 0.358174316372, 0.642288246211, 1.16187255034", \
                        "0.0161608271197, 0.0169984968924, 0.0184906215591, 0.02111516594, 0.025702267694, 0.0337646842467, 0.0480838333338, 0.0738281152528, 0.120530048108, 0.205633094975, 0.360978466008, 0.644494703074, 1.16406147377", \
                        "0.0203203916679, 0.0211018419305, 0.0225169698483, 0.0250527017363, 0.0295613076211, 0.0375866150671, 0.0519259695569, 0.0777248393289, 0.124489016399, 0.209654730584, 0.36508295865, 0.648926310973, 1.16811352703", \
                        "0.0258131257757, 0.026906899758, 0.0286933510262, 0.0312243449048, 0.0356131648614, 0.0435486097218, 0.0578590166453, 0.0836887699885, 0.130509993087, 0.215742049703, 0.371255407188, 0.655250955071, 1.1739826027", \
                        "0.032805836969, 0.0341806646726, 0.0364240276979, 0.0399143526011, 0.0450346491666, 0.052811711114, 0.0670219905772, 0.0928313377904, 0.139690465574, 0.224983400203, 0.380569734368, 0.664700679535, 1.18370631778", \
                        "0.0421338412126, 0.0438882059276, 0.0467476297927, 0.0511839788368, 0.0577501203447, 0.0671270192422, 0.0811595637279, 0.106858859917, 0.153705120644, 0.239038574772, 0.394693546801, 0.678922317336, 1.19817270165", \
                        "0.0545660300143, 0.0568309502625, 0.0605177578891, 0.0662231441115, 0.0746287248783, 0.0865265571609, 0.102937334753, 0.128396462275, 0.175125887825, 0.2604441624, 0.41614479117, 0.700455948403, 1.21987198552", \
                        "0.0711342429557, 0.0740878313223, 0.0788874242175, 0.086292553613, 0.0971547306275, 0.112411760297, 0.133261816982, 0.161451051031, 0.207886973451, 0.293082159087, 0.448763578645, 0.733124487101, 1.25266010421", \
                        "0.0932121255383, 0.0970987176478, 0.103398915675, 0.113088252899, 0.12723326487, 0.146964127616, 0.173671432619, 0.209336750968, 0.258042611153, 0.342884692675, 0.498419272029, 0.782764480027, 1.30237100703", \
                        "0.122605826716, 0.127761491434, 0.136097132811, 0.14886917477, 0.167418246551, 0.193120319449, 0.227614222966, 0.273180376696, 0.333247037043, 0.418969257313, 0.574092718207, 0.858244833611, 1.37783080393", \
                        "0.161689828307, 0.168568405706, 0.179666190007, 0.196615556591, 0.221105641731, 0.254814134528, 0.299687690393, 0.358397912831, 0.434883881708, 0.535172846118, 0.689498495423, 0.973157099377, 1.49251538215", \
                        "0.213693904423, 0.222865719625, 0.237674841535, 0.260269502094, 0.292784657108, 0.337280566477, 0.396049567076, 0.472251616207, 0.570507937466, 0.697713860186, 0.865748092169, 1.14822503017, 1.66693936103", \
                        "0.283298402969, 0.295412786969, 0.315049196653, 0.345123162503, 0.38841414265, 0.447458503516, 0.524913162925, 0.624492423174, 0.751665189457, 0.914521877293, 1.12511943552, 1.41528970573, 1.93254189664");
                }
                cell_fall ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.00091406509615, 0.00167103, 0.00305486791061, 0.00558471, 0.0102095944971, 0.0186645, 0.0341211691037, 0.062378, 0.114035373529, 0.208472, 0.38111397596, 0.696726");
                    values ("0.0110856600223, 0.0117033941389, 0.0127934997452, 0.0146859230081, 0.0179297411536, 0.0234986276704, 0.0332674067266, 0.0507875293698, 0.0825865490489, 0.140558353168, 0.246474870016, 0.440177794024, 0.794403542515", \
                        "0.0130404250248, 0.0136322658012, 0.0146944907927, 0.016571700329, 0.019833038994, 0.0254581332104, 0.0352951843262, 0.0528721166882, 0.0847127417316, 0.142725964546, 0.248617986404, 0.441812675532, 0.796029000208", \
                        "0.0154886062338, 0.0162706926934, 0.0175759055263, 0.0196249095985, 0.0228571936313, 0.0285065732388, 0.0384065539867, 0.0560481187076, 0.0879407676907, 0.145998827396, 0.251957478171, 0.445521632607, 0.799539902755", \
                        "0.0184125703504, 0.0193821543504, 0.0210016182005, 0.02358820475, 0.0275127836127, 0.0332702987335, 0.0431972761092, 0.0608987695948, 0.0928476850478, 0.150953157545, 0.25696519334, 0.45058053057, 0.803879598042", \
                        "0.0219467665944, 0.0231544567069, 0.0251702644494, 0.028390379779, 0.0332861890409, 0.0403920885839, 0.0506047832648, 0.0683267262656, 0.10032431311, 0.158476490179, 0.264537140286, 0.458225027624, 0.81199687235", \
                        "0.0261403838856, 0.0276595799579, 0.0301886865419, 0.0342180525511, 0.0403365816622, 0.0492235268819, 0.0617019531572, 0.0797373238678, 0.111737797625, 0.169922480177, 0.276022215277, 0.469776445534, 0.823732460843", \
                        "0.0309525794778, 0.032888640066, 0.0360990066892, 0.0411894134266, 0.0488831849347, 0.0600222424499, 0.0756417547779, 0.0971122793394, 0.129206505644, 0.187366287574, 0.293480698548, 0.487271894259, 0.841352221107", \
                        "0.0361673713362, 0.0386693192432, 0.0428006316406, 0.0493114696803, 0.0590776458444, 0.073125800028, 0.0927278158741, 0.119576340091, 0.156028606351, 0.214001402056, 0.320055060222, 0.513847719657, 0.867982462107", \
                        "0.0412360545026, 0.0445189696833, 0.0499100209232, 0.0583473385226, 0.0708964390356, 0.0887771681281, 0.113517492131, 0.147197104902, 0.192695337927, 0.254787268905, 0.360574954069, 0.55425561406, 0.90837654841", \
                        "0.0450291009909, 0.049396311556, 0.0565331418505, 0.0676178693379, 0.0839485161262, 0.106960792111, 0.138452952398, 0.180925698854, 0.237908678805, 0.31433974696, 0.422498486091, 0.615816023632, 0.969778150856", \
                        "0.0454352674481, 0.0513121481498, 0.0608738405268, 0.0756244820624, 0.0971513677999, 0.127127520175, 0.167626040674, 0.221595733219, 0.293324793676, 0.388856125287, 0.516627031986, 0.709755254302, 1.06323162796", \
                        "0.0387315462247, 0.0466928876851, 0.0596093396266, 0.0794395122354, 0.108148704581, 0.147682364089, 0.200367992797, 0.269611576694, 0.360525212647, 0.480500714725, 0.639855209894, 0.853477790337, 1.20569564192", \
                        "0.0186631854036, 0.0294564212155, 0.0469594587743, 0.0737725528427, 0.112402071185, 0.165118524693, 0.234493248339, 0.324317742282, 0.440579308876, 0.592222294771, 0.791881089441, 1.05703232782, 1.42334403942");
                }
                rise_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.00091406509615, 0.00167103, 0.00305486791061, 0.00558471, 0.0102095944971, 0.0186645, 0.0341211691037, 0.062378, 0.114035373529, 0.208472, 0.38111397596, 0.696726");
                    values ("0.00654800911017, 0.00752585402666, 0.00931497022084, 0.0125862190671, 0.0185589290051, 0.0294785337486, 0.0494315387553, 0.085900969945, 0.152564728308, 0.274426316744, 0.497202874783, 0.904474998856, 1.64900076411", \
                        "0.00654876461754, 0.00752605931912, 0.00931522449193, 0.0125860594633, 0.0185593287809, 0.029478613656, 0.0494326516873, 0.085899820984, 0.152565243231, 0.27442821552, 0.497196807226, 0.904461270987, 1.64900899332", \
                        "0.00736466872839, 0.00809356529865, 0.00955227209935, 0.0125876899036, 0.0185596886042, 0.0294789785609, 0.0494327527311, 0.0859020425386, 0.15256309794, 0.274429557908, 0.497210155813, 0.904476791787, 1.64900444294", \
                        "0.00982637535675, 0.0103189550339, 0.0114278147615, 0.013856280558, 0.0189627802989, 0.0294786685117, 0.0494317620945, 0.0859021414323, 0.152564422688, 0.274430014822, 0.497206811353, 0.90448209008, 1.6490141869", \
                        "0.0131342472669, 0.0139691415751, 0.0153929618772, 0.0171391582417, 0.0213208099651, 0.0304861569534, 0.0494314196025, 0.0859002588367, 0.152564854456, 0.27443048723, 0.497213160957, 0.904476684214, 1.64900719827", \
                        "0.0173033137809, 0.018287325151, 0.0199516587863, 0.0226714111548, 0.026604743197, 0.0341261192853, 0.0509842097595, 0.0859017817421, 0.152562603547, 0.274429730171, 0.497206076142, 0.904474493554, 1.64901594006", \
                        "0.0233673299532, 0.0245603319781, 0.0265623080279, 0.0297930474955, 0.0348193040573, 0.0421380250315, 0.0562117503147, 0.0877234688779, 0.152566324123, 0.27442865949, 0.497208143531, 0.904473764805, 1.64899407799", \
                        "0.0320824595081, 0.0335492117984, 0.0359962619997, 0.0399114251104, 0.0459293802197, 0.0548843619613, 0.0678401538128, 0.094772138948, 0.15416729646, 0.274424991697, 0.497211643215, 0.904475479024, 1.6490298664", \
                        "0.0445922448192, 0.0464068945867, 0.0494232909376, 0.0542206802939, 0.0615324988474, 0.0722984674827, 0.0878350538848, 0.111071451263, 0.163031458061, 0.275278091735, 0.497213855698, 0.904486501028, 1.64903063568", \
                        "0.0625522673245, 0.0648215060736, 0.0685783000063, 0.0745080503604, 0.083481399892, 0.0965813533727, 0.115279307308, 0.141806665628, 0.185120791588, 0.285348114126, 0.497248047331, 0.904477674929, 1.64900911976", \
                        "0.0882854870862, 0.0911776444006, 0.0959322167675, 0.103366317583, 0.114487873437, 0.130579221261, 0.153341828773, 0.185238071308, 0.230209350658, 0.314205845208, 0.506756267132, 0.904478136753, 1.64903209632", \
                        "0.124893579459, 0.12869929165, 0.134883817651, 0.14442733728, 0.15845258219, 0.178435906294, 0.206401226286, 0.245209262429, 0.299171178418, 0.376377907778, 0.54261076657, 0.910437076046, 1.64900820016", \
                        "0.176405031554, 0.181568079906, 0.189916485417, 0.202585014715, 0.220783443292, 0.246084246642, 0.280831990658, 0.32846164753, 0.393990918885, 0.484995138134, 0.626059686919, 0.951716588632, 1.65030198493");
                }
                fall_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.00091406509615, 0.00167103, 0.00305486791061, 0.00558471, 0.0102095944971, 0.0186645, 0.0341211691037, 0.062378, 0.114035373529, 0.208472, 0.38111397596, 0.696726");
                    values ("0.00409783520149, 0.00471372881097, 0.00584113334703, 0.00790430769143, 0.0116790967032, 0.0185836170162, 0.0312062536503, 0.054282592657, 0.0964691743171, 0.17359276273, 0.314597743285, 0.572359213117, 1.04358008272", \
                        "0.00447903181918, 0.00498304869178, 0.00596211744467, 0.00790464907786, 0.0116800003037, 0.0185837115092, 0.0312065113707, 0.0542827414848, 0.0964681514671, 0.173596184035, 0.314589934633, 0.572346874615, 1.04358133676", \
                        "0.00586499885582, 0.00636532326564, 0.00711549851744, 0.00869518259088, 0.0119650722003, 0.0185834161433, 0.031206791564, 0.0542813348493, 0.0964670046129, 0.173590284671, 0.314594413123, 0.572354467559, 1.04358205371", \
                        "0.00753987341432, 0.00817771639912, 0.00924225783659, 0.0109556361393, 0.0136317285736, 0.0193926098247, 0.0312413664963, 0.0542819273722, 0.0964725163917, 0.173598899914, 0.314593601297, 0.572344391065, 1.04357164274", \
                        "0.0098552067214, 0.010645727511, 0.0119574839506, 0.0140520433408, 0.0172759845871, 0.0222206279986, 0.0326698218187, 0.054346892564, 0.0964722728661, 0.173599562709, 0.314582193096, 0.572360536131, 1.04353764496", \
                        "0.0130548625857, 0.014041606138, 0.0156698980402, 0.018251950637, 0.0221878104113, 0.028013513235, 0.0370302557974, 0.056372590284, 0.0964843065068, 0.173596883724, 0.314592941314, 0.572357940032, 1.04353312038", \
                        "0.0175134129028, 0.0187479052454, 0.0207762704239, 0.0239721467931, 0.0288065781458, 0.0358948863772, 0.0460942033944, 0.0626476950361, 0.0988927351896, 0.17360288508, 0.314590656396, 0.572332309084, 1.04358975064", \
                        "0.0237997524246, 0.0253487124208, 0.027879517659, 0.031839284816, 0.0377911680674, 0.0464564874576, 0.0588133347182, 0.0762920377113, 0.10741628679, 0.175797265155, 0.314601894651, 0.572336425353, 1.04354353508", \
                        "0.0327659839581, 0.0347206647012, 0.0378900731946, 0.0428056545967, 0.0501308855802, 0.0607291413575, 0.0757643638767, 0.0968714267912, 0.126719656861, 0.186640780371, 0.31587838625, 0.572358766546, 1.04358773618", \
                        "0.0456435068627, 0.0481315092101, 0.0521311050667, 0.0582649469188, 0.0672994707226, 0.0802582681062, 0.0985643775534, 0.124172611513, 0.159862927574, 0.213006137359, 0.328456372504, 0.572498137929, 1.04358851645", \
                        "0.0641439239704, 0.0673625535903, 0.0724851846691, 0.0802265032656, 0.0914471580101, 0.107330508835, 0.129603987689, 0.160692598485, 0.203901706861, 0.264010605282, 0.363181363053, 0.584782430278, 1.04358801437", \
                        "0.0906552269764, 0.094895420382, 0.10157833636, 0.111527751844, 0.125658016598, 0.145280338949, 0.172430459791, 0.210150434072, 0.262533354599, 0.33519452036, 0.436347438961, 0.628544042554, 1.05179645503", \
                        "0.128578756029, 0.134217724033, 0.143074537288, 0.156106757729, 0.174283617745, 0.198885870653, 0.232224499268, 0.278027321395, 0.341488281813, 0.429521818748, 0.551585475961, 0.727687369259, 1.10299713679");
                }
            }
        }
    }
}
