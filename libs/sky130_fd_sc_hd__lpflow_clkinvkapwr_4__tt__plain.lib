/* usable-droop NLDM tables: corner tt, netlist plain, supply 1.8 V;
   units, thresholds, slew derate, process and temperature read from the kit Liberty sky130_fd_sc_hd__tt_025C_1v80.
   Supply on KAPWR (the outputs' related_power_pin, the rail the runs swept); held: VGND at 0 V, VPWR at 1.8 V; wells on their rails.
   max_transition (every pin) and max_capacitance (every output) are the largest input slew and
   load characterised: the tables' own ends, not limits of the cell. */
library ("usable_droop_sky130_fd_sc_hd__lpflow_clkinvkapwr_4__tt__plain") {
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
            capacitance : 0.00898933352537;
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
                    values ("0.0114644588689, 0.012119173508, 0.0132953351941, 0.0153829263076, 0.0190367059837, 0.0254406274638, 0.0368620267171, 0.0575944990625, 0.0956038434481, 0.165549448801, 0.294511771657, 0.533669837071, 0.974765376104", \
                        "0.0138885101256, 0.0145003717498, 0.0156194678232, 0.0176418379506, 0.0212538107774, 0.0276675295059, 0.0391368990094, 0.0599284858655, 0.0980035003272, 0.16803311166, 0.297111421, 0.536075192496, 0.976860605076", \
                        "0.0170601600778, 0.0178945190578, 0.0192766985846, 0.0212299264544, 0.024762045212, 0.0311422788623, 0.0426369375227, 0.0634826739334, 0.101619750726, 0.171738431982, 0.300862338163, 0.53927189355, 0.980572689322", \
                        "0.0207372942595, 0.0217769893207, 0.0235028138552, 0.0262368744116, 0.0302616996875, 0.0365555749288, 0.0480292685263, 0.0689120849955, 0.107110765537, 0.177302900107, 0.306585841996, 0.54485173061, 0.985868228802", \
                        "0.0253804671578, 0.0266995793179, 0.0288845419585, 0.0323325086301, 0.0375109283546, 0.044954063499, 0.0563430781664, 0.0772202830304, 0.115462399999, 0.185719336516, 0.315121065234, 0.553636906643, 0.99427300833", \
                        "0.0311800484756, 0.0328691834671, 0.0356650807132, 0.0400659028268, 0.0466434625247, 0.0560610966939, 0.069146527757, 0.0899476257347, 0.128192982415, 0.198508418182, 0.327996559724, 0.566692314001, 1.00674982165", \
                        "0.0383910551302, 0.0405556706411, 0.0441419380807, 0.049788245559, 0.0582112613834, 0.0702008920981, 0.086754823971, 0.109443727442, 0.147623258378, 0.217948798798, 0.347505934744, 0.586339769984, 1.02685947836", \
                        "0.04741336534, 0.0501661096106, 0.0547387173663, 0.0619651247301, 0.0727679284641, 0.0881265413037, 0.109188433114, 0.137615609504, 0.177292569982, 0.247557865598, 0.37713112647, 0.616082988659, 1.05684921204", \
                        "0.0589080776185, 0.0623588179616, 0.0681119524103, 0.0772664554578, 0.0910474163519, 0.110723069583, 0.137679178739, 0.173765618556, 0.221873583133, 0.292674265738, 0.422185999011, 0.661149439497, 1.10208994805", \
                        "0.0738911855051, 0.0781502755757, 0.0852868061333, 0.0967203228453, 0.11409409248, 0.139145054067, 0.173663716402, 0.219779196091, 0.280643583126, 0.361435740802, 0.490751396875, 0.729671023096, 1.17065951661", \
                        "0.0938484513582, 0.0990390910289, 0.107781477244, 0.121877149467, 0.14350481609, 0.175050494181, 0.219004499528, 0.278013841648, 0.355621497543, 0.45740215982, 0.595157315717, 0.833835278651, 1.27475605626", \
                        "0.120964970625, 0.127217242991, 0.137817324771, 0.15500608061, 0.181603305566, 0.220837290133, 0.276252916792, 0.351476655986, 0.450739478933, 0.580164795458, 0.749711658096, 0.992336301242, 1.43292364092", \
                        "0.158516344177, 0.165974889015, 0.178670531049, 0.199430545338, 0.231819268641, 0.280070532305, 0.349116964691, 0.444177742392, 0.570885011087, 0.736239246918, 0.951064821665, 1.2332840564, 1.67351835389");
                }
                cell_fall ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.00092316033277, 0.00170445, 0.00314696407344, 0.00581031, 0.010727704699, 0.0198068, 0.0365697040174, 0.0675194, 0.124662495322, 0.230167, 0.424962281902, 0.784617");
                    values ("0.0120536460712, 0.0127688134895, 0.0140573572174, 0.0163421731469, 0.0203291141105, 0.0272280377283, 0.0393469236778, 0.0611490722223, 0.100985778642, 0.174284671024, 0.309581603776, 0.559442115618, 1.02077597933", \
                        "0.0136920296377, 0.0143778413903, 0.0156253098309, 0.0178738204543, 0.0218553386928, 0.0288150591392, 0.041041630773, 0.0629496934959, 0.102872678495, 0.176196721661, 0.311229408511, 0.561133052564, 1.02247732947", \
                        "0.015861571847, 0.0167221055605, 0.0181838749408, 0.0204835879847, 0.0244028141366, 0.0313681088584, 0.0436805661078, 0.0657041838987, 0.10573141104, 0.179160905768, 0.314388117029, 0.564090076812, 1.02543591124", \
                        "0.0182086048195, 0.0192663095321, 0.021063975933, 0.0239922460995, 0.0285335569285, 0.0354716064795, 0.0478098259603, 0.0699354916025, 0.110076095186, 0.183613078046, 0.318942880907, 0.568253897676, 1.02929536114", \
                        "0.0207829619486, 0.0220945444511, 0.024318690874, 0.0279384888355, 0.0335521238991, 0.0418621351628, 0.0542905823828, 0.0764598422167, 0.116705635691, 0.190352290323, 0.325809731632, 0.575472232439, 1.03633087612", \
                        "0.02343921021, 0.0250767368884, 0.027848567054, 0.032347620548, 0.0393102092582, 0.0496159991329, 0.0643203196445, 0.0865603512478, 0.126858953445, 0.20060496734, 0.33617891233, 0.58598843636, 1.04649244721", \
                        "0.0258806794952, 0.0279342558602, 0.0314047059726, 0.0370273188955, 0.0457068623497, 0.0585244110551, 0.0767958653934, 0.102223848909, 0.142445758731, 0.216240754502, 0.351905476371, 0.601857003584, 1.06278236277", \
                        "0.0276124666337, 0.0301849021637, 0.0345356201225, 0.0415759645208, 0.0524350999123, 0.0684386941938, 0.0911993367185, 0.122813372369, 0.166438690907, 0.240141315744, 0.375845785771, 0.625891831755, 1.08706217863", \
                        "0.0278730598317, 0.0310891085805, 0.036526758211, 0.0453317957749, 0.0589146024534, 0.0789322244411, 0.10736201867, 0.146756976127, 0.200623615997, 0.276760031403, 0.412337127124, 0.662401856843, 1.12370488931", \
                        "0.025527109149, 0.0295274798994, 0.0362896532584, 0.0472495984814, 0.0641808093114, 0.0891797452683, 0.124721941698, 0.173919536509, 0.241003850146, 0.331956389395, 0.468086027922, 0.717979135701, 1.17930175887", \
                        "0.0188998376978, 0.0238355018729, 0.0321821436309, 0.0457237888981, 0.0666990305018, 0.0977845636677, 0.142129604999, 0.203605791934, 0.287338443471, 0.40048862377, 0.553439879862, 0.802723161768, 1.26380316814", \
                        "0.00545486503277, 0.0114884763717, 0.0216957343097, 0.0382963777293, 0.0640947439635, 0.102484330625, 0.157548957818, 0.234230126292, 0.338830503219, 0.479948361936, 0.669839674995, 0.932220345906, 1.39251634226", \
                        "-0.0187078337094, -0.0114192056435, 0.000946669370629, 0.0211264493015, 0.0526204633353, 0.0997157260399, 0.167662190515, 0.262881858483, 0.393387590393, 0.569612074139, 0.806168542163, 1.12400278054, 1.58889701365");
                }
                rise_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.00092316033277, 0.00170445, 0.00314696407344, 0.00581031, 0.010727704699, 0.0198068, 0.0365697040174, 0.0675194, 0.124662495322, 0.230167, 0.424962281902, 0.784617");
                    values ("0.00540006085081, 0.00614194411272, 0.00750984851331, 0.0100387825558, 0.0147048659015, 0.0233163856752, 0.0391998345533, 0.0685136503565, 0.122617955888, 0.222524543319, 0.406958082315, 0.747442500661, 1.37608289713", \
                        "0.00583776804613, 0.00640668042693, 0.00754633941135, 0.010040145014, 0.014706677347, 0.0233175292998, 0.0392013470051, 0.0685109243285, 0.122615681148, 0.222517569552, 0.406951555261, 0.747476816341, 1.37622905268", \
                        "0.00763611118877, 0.00804033473879, 0.00892088766897, 0.0108361323457, 0.014873039825, 0.0233175930957, 0.0392014808716, 0.0685145449305, 0.122626595005, 0.222529407988, 0.406970699109, 0.747441663704, 1.37622534283", \
                        "0.0100612048756, 0.0107834556788, 0.0118513666998, 0.0132182545648, 0.0165561267732, 0.023888722393, 0.0392002037379, 0.0685130902221, 0.122626349523, 0.222517659581, 0.406974014202, 0.747510290092, 1.37625054292", \
                        "0.0126272468815, 0.0134461929029, 0.0148446174661, 0.0171572760116, 0.0203450363602, 0.0264414819826, 0.0400883197959, 0.0685154745372, 0.122622213332, 0.222532666992, 0.406960496528, 0.747471747527, 1.37620161671", \
                        "0.0164219713255, 0.0174112263153, 0.0190712786415, 0.0217583932149, 0.0259868507498, 0.0321050903993, 0.0436934531653, 0.0694936078612, 0.122630361274, 0.222531700958, 0.406964296259, 0.747496957604, 1.37626320955", \
                        "0.0216087046156, 0.0228615115259, 0.0249397884189, 0.0282308630403, 0.0332676479283, 0.0408128469278, 0.0518076654078, 0.0742203014073, 0.123354250818, 0.222531990023, 0.406953275037, 0.747467146523, 1.37626786282", \
                        "0.0284277188408, 0.0300503702732, 0.0327372547905, 0.0369417262202, 0.0432170340957, 0.0523112371622, 0.0655111729804, 0.0854700338011, 0.129035552837, 0.222712294189, 0.406987971663, 0.747466382088, 1.37628859322", \
                        "0.0372939858949, 0.0393848573683, 0.0428679471582, 0.048327468825, 0.056411452472, 0.0678330854438, 0.0837994621381, 0.106572385667, 0.144066251605, 0.228685508233, 0.40697734688, 0.747515941194, 1.37615669509", \
                        "0.0489132067237, 0.0515496320378, 0.0559850761858, 0.0630520498234, 0.0735604335173, 0.0883095497158, 0.108356197039, 0.135804281925, 0.174802077219, 0.247824741445, 0.411460139653, 0.747500648041, 1.37630259429", \
                        "0.064479855321, 0.0677457320298, 0.0732623854224, 0.0821804685749, 0.0957022938385, 0.114873976404, 0.140724426081, 0.175026872205, 0.221733608388, 0.289977144804, 0.434293839887, 0.749378083355, 1.37623687057", \
                        "0.085941744238, 0.0898385378818, 0.0965097916835, 0.107487214734, 0.124498789159, 0.149160479698, 0.182779900023, 0.22684348853, 0.284716535342, 0.363994107244, 0.490199720144, 0.773535941583, 1.37628669261", \
                        "0.116281153356, 0.120791478567, 0.128649825153, 0.141816901523, 0.162696785001, 0.19370360539, 0.237036448887, 0.294338909029, 0.368179866526, 0.465252088038, 0.600159030914, 0.844646234509, 1.3961847744");
                }
                fall_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.00092316033277, 0.00170445, 0.00314696407344, 0.00581031, 0.010727704699, 0.0198068, 0.0365697040174, 0.0675194, 0.124662495322, 0.230167, 0.424962281902, 0.784617");
                    values ("0.00474126244874, 0.0054558952055, 0.00677534490942, 0.00921225558416, 0.0137130463077, 0.0220291130995, 0.0373873449342, 0.0657428193786, 0.118095685824, 0.214754774464, 0.393222058213, 0.722732160219, 1.33111154274", \
                        "0.00500551215188, 0.00561618651561, 0.00680247668913, 0.00921274924036, 0.0137137569118, 0.0220311296604, 0.0373845190697, 0.0657435533264, 0.1180964263, 0.214755197578, 0.393219330262, 0.722723252763, 1.33111130867", \
                        "0.00651718157226, 0.00700124198513, 0.00794428267364, 0.00988440492808, 0.0138819001839, 0.0220321324202, 0.0373859444506, 0.0657437956265, 0.118093225432, 0.214754567676, 0.393210091164, 0.722731484482, 1.33109016592", \
                        "0.00827338945351, 0.00901398259399, 0.0102682218321, 0.0122448211085, 0.0155339437596, 0.0226464519302, 0.037389347954, 0.0657410197847, 0.118094772402, 0.214754534696, 0.393183115155, 0.722672835192, 1.33111270748", \
                        "0.0107406568896, 0.0116487160557, 0.0131710759903, 0.0156291198612, 0.0194444195077, 0.0254710730807, 0.0385104904996, 0.0657401477387, 0.118098353619, 0.214757256244, 0.393210063394, 0.722725110956, 1.33104232822", \
                        "0.0140990804386, 0.0152343006991, 0.0171151948553, 0.0201261139915, 0.024743594051, 0.0316470254568, 0.042802766671, 0.0672480783178, 0.118096722404, 0.214734189198, 0.393187139383, 0.722732251151, 1.33111507706", \
                        "0.0185722702882, 0.0200043746768, 0.0223794180778, 0.0261274445798, 0.0318043833926, 0.0401531159128, 0.0522885876132, 0.0732666407537, 0.119598026417, 0.214763968007, 0.393227511037, 0.722703692755, 1.33107834594", \
                        "0.0244665724917, 0.0262946220236, 0.0293078849964, 0.034039312976, 0.0411271196043, 0.0513928469777, 0.0660426232361, 0.0870195525254, 0.127432178185, 0.215696638644, 0.393233144252, 0.722742001723, 1.33112268668", \
                        "0.032303121494, 0.0346091562512, 0.0384205421512, 0.0444056151153, 0.0533346885781, 0.0661243210637, 0.0841006911831, 0.109347165468, 0.146461296997, 0.224939151151, 0.393326718804, 0.722737352623, 1.33110379865", \
                        "0.0428957181112, 0.0457642841721, 0.0505182396199, 0.0580258709649, 0.0692605448853, 0.0853397226878, 0.107691167055, 0.138542951995, 0.181646542477, 0.250279801092, 0.402615738991, 0.722750955221, 1.33100004462", \
                        "0.0574678303859, 0.0609775950638, 0.0668148703745, 0.076106730755, 0.0901434941017, 0.110339627638, 0.138370746958, 0.176618177449, 0.229064869361, 0.302396518733, 0.434648645816, 0.729024780783, 1.33100227469", \
                        "0.0778482809279, 0.0820453992484, 0.0891101840338, 0.100449483147, 0.117789115357, 0.143002638969, 0.178209250825, 0.226081496124, 0.290842719012, 0.379546776392, 0.506114863096, 0.766633512206, 1.33297207066", \
                        "0.106855336936, 0.111782166635, 0.120155426139, 0.133789571098, 0.154931532417, 0.186098993279, 0.230104659375, 0.290235684067, 0.371063966528, 0.480020004115, 0.630003697506, 0.86097022357, 1.37144879358");
                }
            }
        }
    }
}
