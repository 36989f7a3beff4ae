/* usable-droop NLDM tables: corner tt, netlist plain, supply 1.8 V;
   units, thresholds, slew derate, process and temperature read from the kit Liberty sky130_fd_sc_hd__tt_025C_1v80.
   Supply on KAPWR (the outputs' related_power_pin, the rail the runs swept); held: VGND at 0 V, VPWR at 1.8 V; wells on their rails.
   max_transition of an input is the largest input slew characterised; of an output, the largest
   transition its own tables reach; max_capacitance (every output) is the largest load
   characterised: the tables' own ends, not limits of the cell. */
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
            capacitance : 0.00898958543495;
            max_transition : 1.5;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
            power_down_function : "(!KAPWR+VGND)";
            max_transition : 1.39585245435;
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
                    values ("0.0114645010556, 0.0121183914529, 0.0132956633659, 0.0153833212399, 0.0190372228244, 0.025440973544, 0.0368669167156, 0.0576173624003, 0.0956789021905, 0.165775846469, 0.295013646904, 0.533725331614, 0.974868456371", \
                        "0.0138887586729, 0.0145007456879, 0.015619190673, 0.0176416492932, 0.0212539494553, 0.0276668096182, 0.0391394557091, 0.059943421559, 0.0980501737981, 0.168190625755, 0.297518021246, 0.536015987193, 0.976826473811", \
                        "0.0170600811627, 0.0178944238373, 0.0192770865066, 0.0212291537785, 0.0247615274034, 0.0311411112022, 0.042636572583, 0.0634922952254, 0.101651040844, 0.171839351399, 0.301226871481, 0.539889402002, 0.980801209002", \
                        "0.0207374338594, 0.0217770803745, 0.0235029343299, 0.0262370177806, 0.0302614058032, 0.0365546552955, 0.0480278711125, 0.0689169736724, 0.107127881451, 0.177367011114, 0.306814341765, 0.545598912183, 0.986082962555", \
                        "0.0253802878627, 0.0266995708028, 0.0288847668922, 0.0323327501979, 0.0375114988099, 0.0449528409568, 0.0563406331129, 0.0772210831503, 0.115471696289, 0.185763248417, 0.315266735103, 0.554133581982, 0.994864048845", \
                        "0.0311802169415, 0.0328695114866, 0.0356650815926, 0.0400662409955, 0.0466431056959, 0.0560575153525, 0.0691428374929, 0.0899453687033, 0.1281979462, 0.198530626087, 0.328085937139, 0.567027183619, 1.00792772468", \
                        "0.0383910242827, 0.0405563961717, 0.0441425188802, 0.0497889634781, 0.0582101899492, 0.0701984741045, 0.0867555441577, 0.109442009762, 0.14762172299, 0.21796236751, 0.347558486814, 0.586561914903, 1.02757049218", \
                        "0.0474143343765, 0.0501666544327, 0.0547397391561, 0.061959870168, 0.072764380979, 0.0881234169587, 0.109191027313, 0.137618083368, 0.177290716318, 0.247560837559, 0.377161459676, 0.616207393316, 1.05730475586", \
                        "0.0589102373024, 0.0623577736758, 0.0681145145446, 0.0772610390595, 0.0910413486558, 0.110718972357, 0.137682081615, 0.173771331777, 0.221878183028, 0.292673274435, 0.422199943755, 0.661240405909, 1.10238335756", \
                        "0.0738953091642, 0.0781513693005, 0.0852896308714, 0.0967189546617, 0.114096957842, 0.139154722899, 0.173671085619, 0.219784554233, 0.280648784327, 0.36143932176, 0.490751289624, 0.729705159999, 1.17084339316", \
                        "0.0938561746182, 0.0990437500458, 0.107781048096, 0.121872735731, 0.143500164282, 0.175064334459, 0.21901826389, 0.278027629525, 0.355634847975, 0.457415204883, 0.595157258228, 0.833842288124, 1.27487224606", \
                        "0.120975978108, 0.127228775396, 0.137815226116, 0.15499600088, 0.181589663907, 0.220852302286, 0.276268966334, 0.351489498261, 0.450754151695, 0.580169748535, 0.749721131734, 0.992320609271, 1.43299983487", \
                        "0.158530453916, 0.165987227891, 0.178679433701, 0.199426115363, 0.231799598355, 0.280086310427, 0.349133120292, 0.4441961676, 0.570893412766, 0.736260181893, 0.951082589763, 1.23329814031, 1.67352621057");
                }
                cell_fall ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.00092316033277, 0.00170445, 0.00314696407344, 0.00581031, 0.010727704699, 0.0198068, 0.0365697040174, 0.0675194, 0.124662495322, 0.230167, 0.424962281902, 0.784617");
                    values ("0.0120537202329, 0.012768833568, 0.0140574330065, 0.0163443831085, 0.020329184882, 0.0272295448064, 0.03935125984, 0.061164449662, 0.10103766319, 0.17439788445, 0.309681301282, 0.559467468216, 1.02077714525", \
                        "0.0136920567198, 0.0143777521753, 0.0156265534339, 0.017873698485, 0.0218553430351, 0.028815776467, 0.0410444132908, 0.0629599246492, 0.102908189546, 0.176326224335, 0.311648986328, 0.561164213618, 1.02247434917", \
                        "0.0158633271896, 0.0167231302389, 0.0181841779378, 0.0204833550235, 0.024402866237, 0.0313685034182, 0.0436820434922, 0.0657104765574, 0.105753240027, 0.179240659957, 0.314626349647, 0.564374493465, 1.02546998805", \
                        "0.0182106338077, 0.0192677349727, 0.0210646039129, 0.0239928983528, 0.0285343148989, 0.0354721379688, 0.0478105071516, 0.0699391623246, 0.110089559049, 0.183662203431, 0.319119121708, 0.568939949324, 1.02976544406", \
                        "0.0207864813968, 0.0220966884135, 0.0243206245606, 0.0279386849634, 0.03355256251, 0.0418632161774, 0.0542914244998, 0.0764627997894, 0.116715631642, 0.190385298381, 0.325921491093, 0.575827205708, 1.03692260921", \
                        "0.0234415696782, 0.0250785361664, 0.0278508207928, 0.0323491349521, 0.0393109610708, 0.0496172084061, 0.0643217474164, 0.0865611110841, 0.126863948, 0.200626872818, 0.336247762289, 0.586236872638, 1.04746090239", \
                        "0.0258824079586, 0.0279353364413, 0.0314065929504, 0.0370286964076, 0.045708604024, 0.058525498159, 0.0767974750632, 0.102224975016, 0.142448374967, 0.216254178723, 0.351954322153, 0.602020245869, 1.06335051781", \
                        "0.0276139726633, 0.0301872818202, 0.034537511359, 0.0415786004143, 0.0524383103866, 0.0684404794306, 0.0912007463125, 0.122815110266, 0.166439265313, 0.240147730295, 0.375870205145, 0.625999501812, 1.08741726352", \
                        "0.0278742785082, 0.0310912914219, 0.0365290500927, 0.0453328667292, 0.058917543733, 0.0789357437084, 0.107363876457, 0.146759140106, 0.200626076936, 0.276762515498, 0.412351965235, 0.662469380909, 1.12393803538", \
                        "0.0255293670316, 0.0295295814896, 0.0362915671953, 0.0472490434821, 0.0641825346341, 0.0891849091642, 0.124727499215, 0.173923783769, 0.241010565606, 0.331966849275, 0.468094150668, 0.718017965848, 1.17944357416", \
                        "0.0189032818008, 0.0238371015466, 0.0321839969727, 0.0457258635525, 0.0667019856381, 0.0977862015534, 0.14213282502, 0.203609082614, 0.287339435924, 0.400496947106, 0.553442588566, 0.802749562638, 1.26389845929", \
                        "0.00546202568243, 0.0114888900632, 0.0217001933419, 0.0383010977944, 0.0640985077023, 0.102490913332, 0.157553659523, 0.234234462643, 0.338833909794, 0.479956126466, 0.66984178435, 0.932232157635, 1.39256545271", \
                        "-0.018707129628, -0.0114276432985, 0.000940211765308, 0.0211289778213, 0.0526268272289, 0.0997231526532, 0.167664317839, 0.262889711265, 0.39338965464, 0.569620064997, 0.806192824898, 1.12401484783, 1.58891886026");
                }
                rise_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.00092316033277, 0.00170445, 0.00314696407344, 0.00581031, 0.010727704699, 0.0198068, 0.0365697040174, 0.0675194, 0.124662495322, 0.230167, 0.424962281902, 0.784617");
                    values ("0.00540031033571, 0.00614020453146, 0.00750916743552, 0.010037804047, 0.0147047985269, 0.0233123296593, 0.0391942386744, 0.0685067393974, 0.122615695292, 0.22250486337, 0.406936308871, 0.747455798826, 1.37613085817", \
                        "0.00583791165745, 0.00640739378713, 0.00754470452615, 0.0100385654487, 0.0147053081595, 0.0233125361922, 0.0391941445353, 0.0685065487013, 0.122614625036, 0.222510441234, 0.406932361582, 0.747452585027, 1.37615910043", \
                        "0.00763393466214, 0.00803667904702, 0.00891936013857, 0.0108322783731, 0.0148686210745, 0.023312174639, 0.0391946133524, 0.0685066376848, 0.122614355656, 0.222507926708, 0.406940755539, 0.747449052135, 1.37613237235", \
                        "0.0100564504586, 0.0107795341112, 0.0118481407244, 0.0132167249408, 0.0165515512597, 0.0238815735775, 0.0391949697007, 0.0685069483826, 0.122614236125, 0.222507175041, 0.406939249521, 0.747444131016, 1.3761585468", \
                        "0.0126207683014, 0.0134420443797, 0.0148408577122, 0.0171514315124, 0.020338464071, 0.0264386793397, 0.0400820303549, 0.0685071816463, 0.122614460875, 0.222504661145, 0.40693534606, 0.74746150672, 1.37616127282", \
                        "0.0164162264775, 0.017403658595, 0.0190656048035, 0.0217533162423, 0.0259795014369, 0.0320957604846, 0.0436805830769, 0.0694822037683, 0.122615613918, 0.22250566411, 0.406939526403, 0.747449386715, 1.37615238358", \
                        "0.021604522069, 0.0228558690014, 0.0249307138484, 0.0282250456651, 0.0332595668665, 0.0408011920758, 0.0518021911326, 0.0742043985668, 0.123328315186, 0.222511770112, 0.406940974744, 0.747464059937, 1.37616297688", \
                        "0.0284250142682, 0.030048756523, 0.0327293194981, 0.0369281128093, 0.0432046670938, 0.0523038300592, 0.065500896287, 0.085460310088, 0.129012049606, 0.222702206455, 0.406945297968, 0.747457094174, 1.37617445605", \
                        "0.0372815297145, 0.0393797033168, 0.0428576802682, 0.048316421076, 0.0563933109232, 0.0678218690809, 0.0837894760795, 0.106552933347, 0.144033314939, 0.228631834127, 0.406940104678, 0.747461975533, 1.37614474456", \
                        "0.0488929357026, 0.0515401452663, 0.055980486823, 0.0630352355347, 0.0735363552973, 0.0882886706441, 0.108337847019, 0.135790571831, 0.17478730974, 0.247781582468, 0.41144716554, 0.747471742959, 1.3761779713", \
                        "0.064466473459, 0.0677147270575, 0.0732459476744, 0.0821607762006, 0.0956691793767, 0.114853859227, 0.140711620089, 0.175009412105, 0.221704594109, 0.289935906329, 0.434263681956, 0.749222181691, 1.37618165158", \
                        "0.0859060592436, 0.0897935016712, 0.0964888500723, 0.107475331921, 0.124468139448, 0.149132665343, 0.182768884028, 0.226825498045, 0.28467951112, 0.363944552393, 0.490147449654, 0.77342006603, 1.3761637923", \
                        "0.116207843364, 0.120719771567, 0.128597533266, 0.141779696183, 0.16264489889, 0.193681707717, 0.2370311656, 0.29432142611, 0.368140021302, 0.465201630628, 0.600072422556, 0.844498694766, 1.39585245435");
                }
                fall_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.00092316033277, 0.00170445, 0.00314696407344, 0.00581031, 0.010727704699, 0.0198068, 0.0365697040174, 0.0675194, 0.124662495322, 0.230167, 0.424962281902, 0.784617");
                    values ("0.00474177606483, 0.00545466370317, 0.00677277615926, 0.00920943312906, 0.0137115357014, 0.0220271959636, 0.0373823981874, 0.0657345134866, 0.118080619564, 0.214728328173, 0.393175720992, 0.72264520944, 1.33093378903", \
                        "0.00500574351126, 0.00561662122088, 0.00679845704257, 0.00920934351896, 0.0137115520018, 0.0220268683348, 0.037381792892, 0.0657338481764, 0.118080558939, 0.214732490289, 0.393174349947, 0.722650158206, 1.33094246", \
                        "0.00651177076632, 0.00699574605666, 0.00793934632161, 0.0098833994791, 0.0138782042529, 0.0220271727052, 0.0373825195777, 0.065733161613, 0.118081919681, 0.214728527418, 0.393179930835, 0.722641621854, 1.33096162436", \
                        "0.00826912718928, 0.00901138762672, 0.0102634777203, 0.0122432426571, 0.0155311711494, 0.022641343936, 0.0373824916874, 0.0657349184729, 0.118079393846, 0.214730246012, 0.393179692789, 0.722651127863, 1.33093427225", \
                        "0.0107347261447, 0.0116433870635, 0.013166964118, 0.0156244493213, 0.0194433605978, 0.0254631315307, 0.0385059125847, 0.0657350921176, 0.118079836833, 0.214731389294, 0.393176449073, 0.722643199242, 1.33094075777", \
                        "0.0140964744726, 0.0152282841892, 0.0171129764491, 0.0201216784341, 0.0247393088761, 0.0316396278475, 0.0427955862464, 0.067230054097, 0.118082133638, 0.214726836661, 0.393181942999, 0.722644879038, 1.33096404079", \
                        "0.0185672495742, 0.0200005187735, 0.0223729291464, 0.0261220208152, 0.0318000294733, 0.0401467522158, 0.0522837554305, 0.0732482626947, 0.119576566941, 0.214732264931, 0.393175451671, 0.722647046321, 1.33093173597", \
                        "0.024461681882, 0.0262879201465, 0.0293013584629, 0.0340337033896, 0.0411204329568, 0.0513847295031, 0.0660320033804, 0.0870013458079, 0.127401337556, 0.21567525561, 0.393183981912, 0.722656888883, 1.33096639291", \
                        "0.0322960690751, 0.0346028031051, 0.0384130838711, 0.0443971852844, 0.053326636536, 0.0661203753122, 0.0840943475186, 0.109331163835, 0.146443901705, 0.224933521326, 0.393316068102, 0.722655239755, 1.33096961272", \
                        "0.0428872264028, 0.04575526959, 0.0505109437925, 0.0580173314127, 0.069257038968, 0.0853335193762, 0.107679648453, 0.138540471271, 0.1816213862, 0.250233284201, 0.402546106585, 0.722638984804, 1.33097266307", \
                        "0.0574631111706, 0.0609646540668, 0.0668073768578, 0.0761004220497, 0.0901371148598, 0.110335782561, 0.138359126132, 0.176610609996, 0.229047382031, 0.302340589155, 0.434535490921, 0.728914498093, 1.33098160067", \
                        "0.0778266530913, 0.0820283702912, 0.0890910717241, 0.100443891786, 0.117780346522, 0.142994402059, 0.178197098145, 0.22607433004, 0.290804387109, 0.379494477059, 0.506058810968, 0.766484888981, 1.33270097935", \
                        "0.106838458882, 0.111754937771, 0.120123445147, 0.133769097469, 0.154906861978, 0.18606785376, 0.230079711467, 0.290219323061, 0.371024969195, 0.480012028008, 0.629887930629, 0.860819043409, 1.37116762278");
                }
            }
        }
    }
}
