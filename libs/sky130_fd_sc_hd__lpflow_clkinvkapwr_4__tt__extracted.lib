/* usable-droop NLDM tables: corner tt, netlist extracted, supply 1.8 V;
   units, thresholds, slew derate, process and temperature read from the kit Liberty sky130_fd_sc_hd__tt_025C_1v80.
   Supply on KAPWR (the outputs' related_power_pin, the rail the runs swept); held: VGND at 0 V, VPWR at 1.8 V; wells on their rails.
   max_transition of an input is the largest input slew characterised; of an output, the largest
   transition its own tables reach; max_capacitance (every output) is the largest load
   characterised: the tables' own ends, not limits of the cell. */
library ("usable_droop_sky130_fd_sc_hd__lpflow_clkinvkapwr_4__tt__extracted") {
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
            capacitance : 0.0110604214018;
            max_transition : 1.5;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
            power_down_function : "(!KAPWR+VGND)";
            max_transition : 1.38777314827;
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
                    values ("0.0159039066271, 0.0165231791328, 0.017644692827, 0.019655609701, 0.0232254568807, 0.0295505684873, 0.040877567173, 0.0614419512402, 0.0991294896796, 0.16850290509, 0.296382340294, 0.532570546928, 0.969039209309", \
                        "0.0181270368877, 0.0187283315638, 0.0198252191379, 0.0218107956947, 0.0253718156899, 0.0317237599224, 0.0431077684896, 0.0637343273772, 0.101474731938, 0.170900270113, 0.29887358176, 0.534847497866, 0.970992227893", \
                        "0.0216887070414, 0.0222655433657, 0.0233251622842, 0.0252632718009, 0.0287819792199, 0.0351246058883, 0.0465452695049, 0.067235597082, 0.105039044138, 0.174518480509, 0.302559253764, 0.538708344717, 0.974947024564", \
                        "0.0267556530766, 0.0274870161116, 0.0287632158475, 0.0307187165924, 0.0341568897568, 0.0404420093352, 0.0518568207677, 0.0725936905019, 0.110463933812, 0.180005916638, 0.308110755283, 0.544385726516, 0.980215736999", \
                        "0.0327573978525, 0.0336728109837, 0.035266337902, 0.0379461318882, 0.0422617725559, 0.0487230542804, 0.0600686198752, 0.0808092097225, 0.118733502471, 0.188342476446, 0.316513415523, 0.55287490398, 0.98895562273", \
                        "0.0403522485889, 0.0415156499084, 0.0435385752837, 0.0469307436992, 0.0523653924433, 0.060659969754, 0.0727472701216, 0.0934172826155, 0.131355215679, 0.2010205494, 0.329260688246, 0.565703814113, 1.00195431553", \
                        "0.0498583837896, 0.0513496347227, 0.0539396916179, 0.0582774203124, 0.0652042347299, 0.0757118262273, 0.0909812446563, 0.112771631156, 0.150640740178, 0.220330120909, 0.348625511727, 0.585144386233, 1.02150899401", \
                        "0.0616888781971, 0.0636012667105, 0.0669245738274, 0.0724911115695, 0.0813698617995, 0.0948043347539, 0.114178638163, 0.141249889541, 0.180132198046, 0.249753515212, 0.378071885611, 0.614649716321, 1.05111117227", \
                        "0.0764473540972, 0.0788820573685, 0.0831210344511, 0.0902351878197, 0.101610895812, 0.118839530508, 0.143611478165, 0.17792744924, 0.224675695053, 0.29463151, 0.422883179263, 0.659477886344, 1.09600058216", \
                        "0.0950686106976, 0.098127612762, 0.103469923532, 0.112471924569, 0.126940244655, 0.148967077345, 0.180706664019, 0.224537297655, 0.283641362529, 0.363078826017, 0.491118352629, 0.727632844971, 1.16416706645", \
                        "0.118972892812, 0.122763857673, 0.129399941814, 0.140637596151, 0.158820720588, 0.186736874375, 0.227264547121, 0.283383483961, 0.358740331433, 0.458799492852, 0.595072396253, 0.831317981105, 1.2677606579", \
                        "0.150248016893, 0.154888298339, 0.163033584168, 0.176882658767, 0.199436339705, 0.234389925469, 0.285686838446, 0.357336474371, 0.453749584629, 0.581003657402, 0.748836068021, 0.989147130369, 1.42523566054", \
                        "0.191936070051, 0.197562224196, 0.207459168858, 0.224349578807, 0.252015915415, 0.295239397488, 0.359410479441, 0.450174657334, 0.573349963365, 0.735993600958, 0.948706570922, 1.22907731625, 1.66481838365");
                }
                cell_fall ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.00092316033277, 0.00170445, 0.00314696407344, 0.00581031, 0.010727704699, 0.0198068, 0.0365697040174, 0.0675194, 0.124662495322, 0.230167, 0.424962281902, 0.784617");
                    values ("0.017616317821, 0.0182839070803, 0.0194953604201, 0.0216725368141, 0.0255406977009, 0.0323757249812, 0.0445436921832, 0.0665328951732, 0.106749858036, 0.180733887614, 0.317155034841, 0.569031145125, 1.03419380761", \
                        "0.0190919029776, 0.0197548656432, 0.0209631623915, 0.0231457034977, 0.0270457950195, 0.0339557891687, 0.0462298371744, 0.068322399644, 0.108618900605, 0.182664781783, 0.319130324518, 0.570732307006, 1.03588797896", \
                        "0.0216502880787, 0.0222972530549, 0.0234827545676, 0.0256412883203, 0.0295340372806, 0.0364839145676, 0.0488541922101, 0.0710643332163, 0.111461844532, 0.185583788925, 0.322117257923, 0.573961087548, 1.03891105273", \
                        "0.0253059463377, 0.026093362453, 0.0274772633759, 0.0297820732927, 0.033611571068, 0.0405373179457, 0.0529591612787, 0.0752807467682, 0.115795757177, 0.190012309194, 0.326622491405, 0.578545770862, 1.04322879787", \
                        "0.0293160647223, 0.0302895495965, 0.0320003245951, 0.0349160104705, 0.0396823284709, 0.0470195751214, 0.0594032139197, 0.0817889887748, 0.122419839842, 0.196746867746, 0.333444760379, 0.585457450872, 1.05042003366", \
                        "0.0338270985109, 0.0350355397981, 0.0371585920661, 0.0407740159932, 0.0466829988311, 0.0558897967958, 0.0695304276899, 0.0918694330087, 0.132570400736, 0.207006239948, 0.34380523445, 0.59590959036, 1.06100189914", \
                        "0.0386715506419, 0.0401797880529, 0.0428275129351, 0.047331589351, 0.0546820268206, 0.0661219269335, 0.0831342413733, 0.107521968929, 0.14816776803, 0.222667582975, 0.359560768598, 0.611757498184, 1.07696769868", \
                        "0.0434809099934, 0.0453702853362, 0.0486835542235, 0.0543169885911, 0.0634962480252, 0.0777593443451, 0.0989321724551, 0.129240246055, 0.172195441351, 0.246621639146, 0.383559193707, 0.635833290627, 1.10114222935", \
                        "0.0476416296724, 0.0500036657462, 0.0541487547153, 0.0611957132336, 0.0726780701703, 0.090504777674, 0.116927294463, 0.15467232632, 0.207282963532, 0.283341148061, 0.420169123027, 0.672455811898, 1.13783020102", \
                        "0.0501924318916, 0.0531334188364, 0.0582976128644, 0.0670830117313, 0.0814162390067, 0.103690871611, 0.136711439573, 0.183819061608, 0.249317410917, 0.339153463255, 0.476121946347, 0.728238929906, 1.19359054277", \
                        "0.049655735277, 0.0532956878953, 0.0596892643225, 0.0705777985843, 0.08837522428, 0.116110168927, 0.157324103565, 0.216173839796, 0.297888887157, 0.409616822329, 0.561811051594, 0.813335265463, 1.27843810235", \
                        "0.0437561814291, 0.0482263089087, 0.0560839823365, 0.0694842683573, 0.0914378896224, 0.12576577382, 0.176996297705, 0.25040733278, 0.352462052703, 0.491759733419, 0.680460907644, 0.943389279614, 1.40770854347", \
                        "0.028933158298, 0.0343797993151, 0.0439688397642, 0.0603453985952, 0.0872451878343, 0.129458599603, 0.192759990612, 0.28397701731, 0.411285419129, 0.585192170777, 0.820231278696, 1.13722878781, 1.60498718411");
                }
                rise_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.00092316033277, 0.00170445, 0.00314696407344, 0.00581031, 0.010727704699, 0.0198068, 0.0365697040174, 0.0675194, 0.124662495322, 0.230167, 0.424962281902, 0.784617");
                    values ("0.00981829671072, 0.0105517427601, 0.0119056312442, 0.0144069887514, 0.0190239373574, 0.0275418430115, 0.0432644910501, 0.0722848733713, 0.125856621192, 0.224762185283, 0.407362444436, 0.744512690288, 1.36695866659", \
                        "0.00981849147436, 0.01055153298, 0.0119064116672, 0.0144073303116, 0.0190238600564, 0.0275419380841, 0.0432646086163, 0.0722855908738, 0.125858316902, 0.224763769775, 0.407362280361, 0.744494429396, 1.36699171698", \
                        "0.0104220687793, 0.0110238846219, 0.0121751280988, 0.0144236392907, 0.0190244025117, 0.0275426521026, 0.0432643027835, 0.0722835132836, 0.125858551217, 0.224764325545, 0.40736871065, 0.7445065982, 1.36696268361", \
                        "0.0128273538019, 0.0132955590034, 0.0142214766858, 0.0160908014156, 0.0199029919644, 0.0276335704717, 0.0432645147155, 0.0722845950897, 0.125857689754, 0.224759270187, 0.407366092045, 0.744500234817, 1.3669884893", \
                        "0.0169027160783, 0.0175332209491, 0.0185769976277, 0.0199271205442, 0.0229870679352, 0.0296718981105, 0.0437192613143, 0.0722836924666, 0.125857895945, 0.224761266901, 0.407363139284, 0.744515653661, 1.36699192154", \
                        "0.0214357971503, 0.0221616030185, 0.0234371420545, 0.0256369993669, 0.0293167525461, 0.0346930587162, 0.0468524018977, 0.0729372985042, 0.125858311524, 0.224761734724, 0.407368514026, 0.744507268609, 1.36698499416", \
                        "0.0278697220236, 0.02874299629, 0.0302709000749, 0.0328685088802, 0.0371479935286, 0.0439746487123, 0.0544269297285, 0.0772754592832, 0.126390537953, 0.224765264602, 0.407372213181, 0.744513873431, 1.36699212724", \
                        "0.0365639211536, 0.037664123868, 0.0395776267249, 0.0427938561372, 0.0479895883, 0.0560828714709, 0.0684540491004, 0.0880950952126, 0.131788680523, 0.224900478139, 0.407365627303, 0.744502701662, 1.36700093353", \
                        "0.0479553858666, 0.0493806983252, 0.0518544424077, 0.0559834186729, 0.0625499836182, 0.0725473585454, 0.0873500523227, 0.109244156669, 0.146528773332, 0.23068087765, 0.407374448068, 0.744522854319, 1.36697490179", \
                        "0.0626780304323, 0.0645316695047, 0.0677547570977, 0.0731322220628, 0.0816494753832, 0.0944329779449, 0.112825675698, 0.139042527131, 0.177087706878, 0.249741686591, 0.411912031797, 0.74451930165, 1.36699904678", \
                        "0.0817938340859, 0.0841673418611, 0.0883022524107, 0.0952623371454, 0.106348610268, 0.122976147062, 0.146564717118, 0.179144344465, 0.22461447075, 0.291926820239, 0.434896130611, 0.746396220682, 1.36699168272", \
                        "0.107090644357, 0.110042884091, 0.115234665334, 0.124036159379, 0.138245245069, 0.159822652257, 0.190533446453, 0.232233743093, 0.288389648832, 0.36640560982, 0.491225418511, 0.771185089727, 1.36697473522", \
                        "0.141394505486, 0.144980140328, 0.151320687882, 0.162177661821, 0.179972311529, 0.207457148635, 0.247274010734, 0.301517966047, 0.373025071705, 0.468438994215, 0.601926149479, 0.843278603925, 1.38777314827");
                }
                fall_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.00092316033277, 0.00170445, 0.00314696407344, 0.00581031, 0.010727704699, 0.0198068, 0.0365697040174, 0.0675194, 0.124662495322, 0.230167, 0.424962281902, 0.784617");
                    values ("0.0091674183312, 0.00988728083324, 0.0112165825236, 0.0136737621161, 0.0182114941024, 0.026593414374, 0.042071018047, 0.0706527985842, 0.123425745842, 0.220861318503, 0.400748377842, 0.732905483565, 1.346129991", \
                        "0.00916765533788, 0.0098874076095, 0.0112171464491, 0.0136739263339, 0.0182112587731, 0.0265927152331, 0.0420710815072, 0.0706529740667, 0.123425914887, 0.220859916909, 0.400750345665, 0.732901543628, 1.34614783853", \
                        "0.00958403887474, 0.0102087756944, 0.0113921221475, 0.0136748061222, 0.0182121311747, 0.0265938989479, 0.0420716040742, 0.0706538822283, 0.123423991168, 0.220859152349, 0.400759485316, 0.732894320106, 1.34615903688", \
                        "0.0118356342445, 0.0123331330478, 0.0132961225885, 0.0152032350033, 0.0190255054442, 0.0267129710013, 0.042071798627, 0.0706541907564, 0.123425296853, 0.220861560058, 0.400759096137, 0.732905680386, 1.34613564616", \
                        "0.0152900709453, 0.015954808745, 0.0171268307299, 0.0191296005585, 0.0222552569306, 0.0288448960956, 0.0426382725776, 0.0706540335555, 0.12342562256, 0.220856954453, 0.400755878184, 0.73289886797, 1.3461396082", \
                        "0.0197213959719, 0.0205301861113, 0.0219489274907, 0.0243599827849, 0.0283167963119, 0.0344366064922, 0.0462409106071, 0.0716143919388, 0.123427756261, 0.220857869625, 0.400760463294, 0.73289877578, 1.34616129362", \
                        "0.0256628433024, 0.0266631420763, 0.0284095361306, 0.0313616929119, 0.0361612089665, 0.0436738838321, 0.0550119730285, 0.0769446416231, 0.124467198731, 0.220861110675, 0.400759303854, 0.732896063099, 1.34613560038", \
                        "0.0335141149061, 0.0347688160127, 0.0369531994039, 0.0406249513536, 0.0465464615535, 0.0556995318867, 0.0694236629059, 0.0898697664003, 0.131587227466, 0.22149510171, 0.40075767069, 0.732905616096, 1.34617043156", \
                        "0.0438068682434, 0.0453911965994, 0.0481472500819, 0.0527649678634, 0.0601640222225, 0.0714975000452, 0.0882437773835, 0.112564005626, 0.149738554788, 0.229985557635, 0.400797073974, 0.732899064663, 1.34617130498", \
                        "0.0573299930349, 0.0593239595832, 0.0627918559252, 0.0686120415844, 0.0779249841161, 0.09211063182, 0.112850748003, 0.142480689542, 0.18472664865, 0.2543026375, 0.40916086958, 0.732919257795, 1.34614639004", \
                        "0.0752882053273, 0.0777691144168, 0.082100072953, 0.0893786849119, 0.101077457997, 0.118907685092, 0.144861427669, 0.181507929724, 0.232817153564, 0.305404175678, 0.439992180131, 0.738402863833, 1.34613398449", \
                        "0.0994829551469, 0.102537261772, 0.107871717201, 0.11688999428, 0.131460227664, 0.1538032979, 0.186410196639, 0.232204967388, 0.295472103729, 0.383202683108, 0.510014525162, 0.774499168239, 1.34747565123", \
                        "0.132636993999, 0.136331847364, 0.142829294634, 0.153856542462, 0.171808656291, 0.199595699837, 0.240430715402, 0.297943998361, 0.376813352095, 0.48454407649, 0.633737163615, 0.866850165695, 1.38401520568");
                }
            }
        }
    }
}
