/* usable-droop NLDM tables: corner ff, netlist plain, supply 1.56 V;
   units, thresholds, slew derate, process and temperature read from the kit Liberty sky130_fd_sc_hd__ff_n40C_1v56.
   Supply on VPWR (the outputs' related_power_pin, the rail the runs swept); held: VGND at 0 V; wells on their rails.
   max_transition of an input is the largest input slew characterised; of an output, the largest
   transition its own tables reach; max_capacitance (every output) is the largest load
   characterised: the tables' own ends, not limits of the cell. */
library ("usable_droop_sky130_fd_sc_hd__nor2_1__ff_n40C_1v56__plain") {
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
            capacitance : 0.00193564917477;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : input;
            capacitance : 0.00196820521984;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : output;
            function : "(!A&!B)";
            power_down_function : "(!VPWR + VGND)";
            max_transition : 2.16532242631;
            max_capacitance : 0.0759987;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000759957235639, 0.00115507, 0.00175561306594, 0.00266839, 0.00405572639368, 0.00616436, 0.00936932148109, 0.0142406, 0.0216445007029, 0.0328978, 0.0500019002925, 0.0759987");
                    values ("0.0447029676887, 0.0507919415026, 0.0598178695923, 0.0731970098948, 0.0930621767035, 0.122669079398, 0.167029515557, 0.233839570307, 0.334852963917, 0.487954311444, 0.720335887824, 1.07325785875, 1.60965075527", \
                        "0.0460244552063, 0.0520265938663, 0.0609717212236, 0.0743052080566, 0.0941876703783, 0.123891663931, 0.168411031209, 0.235402891442, 0.336590615154, 0.48984679884, 0.722346176109, 1.0754006541, 1.61169301461", \
                        "0.0487873140654, 0.0547009311585, 0.0635412748577, 0.0767701205318, 0.0965845815499, 0.126295694533, 0.170911984949, 0.238068099572, 0.339444610284, 0.492880842688, 0.7255431632, 1.07872757892, 1.6151866099", \
                        "0.0536799392593, 0.0595085389696, 0.0682441293187, 0.0813472753444, 0.10103555765, 0.130669095537, 0.175282196195, 0.242535494859, 0.344080258047, 0.497710129236, 0.73055926148, 1.08391514438, 1.62053345642", \
                        "0.0617341245154, 0.0674709838447, 0.0761049000131, 0.0890906245878, 0.10864132546, 0.138122313814, 0.182629875636, 0.249878938714, 0.351525022551, 0.505325624497, 0.738371811114, 1.09192240841, 1.62872424723", \
                        "0.0746068028356, 0.0801915085431, 0.0886874356195, 0.101539447098, 0.120946909579, 0.150268974449, 0.194615921018, 0.261736189794, 0.363370682342, 0.517263231857, 0.750481726089, 1.1042329025, 1.64123756443", \
                        "0.0938797678317, 0.100156052372, 0.108493070284, 0.1211032319, 0.140322375839, 0.169461132685, 0.213618430736, 0.280551119352, 0.382033200817, 0.535907616559, 0.769213406557, 1.12313640945, 1.66034680091", \
                        "0.118815975553, 0.12659321139, 0.137214637153, 0.151463957323, 0.170470062356, 0.199327219958, 0.24323546467, 0.30993144656, 0.411187304113, 0.564892068753, 0.798159620065, 1.15216208116, 1.68954227016", \
                        "0.151712558123, 0.161483798159, 0.174760109398, 0.192436767584, 0.215591682541, 0.245538106273, 0.289012722594, 0.355355714836, 0.456302647381, 0.609723914942, 0.842802030789, 1.19673498382, 1.73418207591", \
                        "0.195146573124, 0.207538691588, 0.22430660173, 0.246508795678, 0.275374180655, 0.312418310187, 0.359617304741, 0.425279922702, 0.525712670107, 0.678714229555, 0.911422045075, 1.26512613207, 1.80247230031", \
                        "0.252591229946, 0.268423384333, 0.289770541796, 0.317906698741, 0.354270636668, 0.400581452576, 0.459036340452, 0.532645214611, 0.632290744577, 0.784532554978, 1.01665303169, 1.36986989501, 1.90691484301", \
                        "0.32873210589, 0.349076862681, 0.376427263552, 0.412336398483, 0.458518136612, 0.51696782589, 0.590167039645, 0.681397440813, 0.795204019801, 0.946757853308, 1.17774403184, 1.53011789553, 2.06650153849", \
                        "0.430057592583, 0.456263114016, 0.491433251227, 0.537501962308, 0.596523496681, 0.670847009518, 0.763334276119, 0.877695209661, 1.01890505086, 1.19388775175, 1.42445141547, 1.77512312504, 2.31027107793");
                }
                cell_fall ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000759957235639, 0.00115507, 0.00175561306594, 0.00266839, 0.00405572639368, 0.00616436, 0.00936932148109, 0.0142406, 0.0216445007029, 0.0328978, 0.0500019002925, 0.0759987");
                    values ("0.0108768379545, 0.0117397705982, 0.0130045581682, 0.0148631624391, 0.0176202414512, 0.02174388918, 0.0279522623582, 0.0373383474095, 0.0515659205103, 0.0731570553326, 0.105944200864, 0.155722270323, 0.231360101266", \
                        "0.0130045639486, 0.0138691568127, 0.0151433710534, 0.0170169883401, 0.0197884196476, 0.0239266281196, 0.0301481400106, 0.0395471923309, 0.0537862945889, 0.0753905126897, 0.108192807676, 0.158015065257, 0.233661283304", \
                        "0.0156940396671, 0.0168297438815, 0.0183522821274, 0.0203121195345, 0.0230897656444, 0.0272362369604, 0.0334676214866, 0.0428763565027, 0.0571247064702, 0.0787419622816, 0.111561511159, 0.161404501639, 0.237129846266", \
                        "0.0188958473517, 0.0203386921371, 0.0222734694919, 0.0248086868948, 0.0280752115633, 0.0322877569859, 0.0385136245762, 0.0479232850261, 0.0621760913747, 0.0837985787621, 0.11663031537, 0.166494941717, 0.242243492969", \
                        "0.0227184029068, 0.024550586681, 0.0270103113909, 0.0302312766706, 0.034367309032, 0.0396157569961, 0.0462308770318, 0.055612873061, 0.0698515461405, 0.0914676352656, 0.124299256523, 0.174177004676, 0.249956727922", \
                        "0.0272250454144, 0.0295529258227, 0.0326802889229, 0.0367777187479, 0.0420295278637, 0.0486641132365, 0.0569835972815, 0.0673866074102, 0.081562697389, 0.103141685725, 0.135952222854, 0.185823820036, 0.261611675042", \
                        "0.0324215227831, 0.0353901683013, 0.0393758059274, 0.0445955976575, 0.0512795951644, 0.059697205798, 0.0701956941238, 0.0832371998114, 0.0994266006149, 0.12096316033, 0.153699327341, 0.20352672224, 0.27929088331", \
                        "0.0381625440645, 0.0419833379927, 0.0470970196496, 0.053772424189, 0.0623051284952, 0.0730217270958, 0.0863281674663, 0.102758327114, 0.123021999646, 0.148029185984, 0.180806862238, 0.230499527104, 0.306185725025", \
                        "0.0439836927095, 0.0489668825248, 0.0556008659085, 0.0642178465266, 0.0751757331506, 0.0888806077281, 0.105817806398, 0.12662000269, 0.152116590847, 0.183389323705, 0.221819352273, 0.271707059443, 0.347178478852", \
                        "0.0488351083575, 0.0554350214412, 0.0641673389182, 0.0754294428432, 0.0896455994588, 0.107299664669, 0.128988109953, 0.155463616231, 0.187709279766, 0.227012595298, 0.275040034749, 0.33388232768, 0.409790598758", \
                        "0.0506433360706, 0.0595106249516, 0.0711741710116, 0.0861068668045, 0.104793424177, 0.127790167792, 0.155795806049, 0.189722250466, 0.230751316825, 0.28042441362, 0.340736487278, 0.414232123942, 0.504089197865", \
                        "0.0456435640265, 0.0576876533026, 0.0734565350326, 0.093519935477, 0.118423476576, 0.148775134321, 0.185359334744, 0.22924061931, 0.281843679532, 0.345032957457, 0.421207121939, 0.513450265432, 0.625640034929", \
                        "0.0273288994484, 0.0437854415629, 0.0652810070261, 0.0925113492759, 0.126096784616, 0.166684031716, 0.215104375155, 0.272540832048, 0.340654300671, 0.421690180374, 0.51856896661, 0.635036237456, 0.775781701826");
                }
                rise_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000759957235639, 0.00115507, 0.00175561306594, 0.00266839, 0.00405572639368, 0.00616436, 0.00936932148109, 0.0142406, 0.0216445007029, 0.0328978, 0.0500019002925, 0.0759987");
                    values ("0.0401980317341, 0.047562728189, 0.0587427647592, 0.0757156187845, 0.101477511107, 0.140591624168, 0.19999275446, 0.290232542464, 0.427350788447, 0.635726494075, 0.952418278668, 1.43374582887, 2.16530786149", \
                        "0.0401803567827, 0.0475538840443, 0.0587385423337, 0.0757145612112, 0.10147804091, 0.140592282981, 0.199992752123, 0.290232601622, 0.427350318147, 0.635726680955, 0.952417526774, 1.43374553502, 2.1653104606", \
                        "0.0401449929279, 0.0475332592408, 0.0587296742041, 0.0757114803145, 0.101478214356, 0.140593058502, 0.199993096459, 0.29023224175, 0.427349986578, 0.635727229229, 0.952418429753, 1.43374391146, 2.16531137667", \
                        "0.0400604646395, 0.0474815309393, 0.0587054948006, 0.0757031268092, 0.101477666826, 0.140593030594, 0.199993303591, 0.290232839481, 0.427351079484, 0.635727097923, 0.952418123294, 1.43374381332, 2.16531184627", \
                        "0.0397841710357, 0.0473016896315, 0.0586155273672, 0.0756703438007, 0.101471952072, 0.140592625315, 0.199993201868, 0.290232796292, 0.427351052556, 0.635726972385, 0.952418861826, 1.43374432475, 2.16531188617", \
                        "0.0418019706617, 0.0483883139737, 0.0588108256028, 0.0754745154484, 0.101424153003, 0.140587621743, 0.199993192694, 0.290233025167, 0.427350259627, 0.635727264404, 0.952419092401, 1.4337452478, 2.16531304702", \
                        "0.0481062307569, 0.05371773034, 0.0628872358912, 0.0777924769671, 0.101840085315, 0.140510541589, 0.199991281314, 0.290233578276, 0.427350602688, 0.635726950191, 0.952419340213, 1.43374697505, 2.16530976512", \
                        "0.0602497031952, 0.0658249328115, 0.0732303586003, 0.0859522248642, 0.107346034035, 0.142641682745, 0.199884761793, 0.290231934244, 0.427352260477, 0.635727849843, 0.95241821425, 1.43374744583, 2.16530885639", \
                        "0.0753356984657, 0.0820493859116, 0.0915295351035, 0.104112126129, 0.121875602652, 0.152823756255, 0.204987138726, 0.290635568741, 0.427352575893, 0.635728740341, 0.95241815904, 1.43374550195, 2.16531510596", \
                        "0.0977766563979, 0.105449570975, 0.116079525925, 0.130697487072, 0.150705910641, 0.177134738317, 0.222346756124, 0.299974886413, 0.428690620202, 0.635727941954, 0.95241794501, 1.43374924271, 2.1653134247", \
                        "0.129440970189, 0.138627599132, 0.151183942992, 0.168115237817, 0.190803879996, 0.221216573425, 0.261562584337, 0.328280000268, 0.44448854427, 0.638590332268, 0.952422237114, 1.43375040773, 2.16531483847", \
                        "0.173449914447, 0.18477533639, 0.200082966473, 0.220443627734, 0.247248958466, 0.282415775986, 0.328780057771, 0.390115360142, 0.489433711455, 0.6642025145, 0.957655840959, 1.43375285386, 2.16531434343", \
                        "0.234173507951, 0.248492721537, 0.267631838579, 0.292785449146, 0.325410065403, 0.367468286449, 0.421761361752, 0.492457361256, 0.585579228486, 0.734423331068, 0.998165919359, 1.44261996523, 2.16532242631");
                }
                fall_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000759957235639, 0.00115507, 0.00175561306594, 0.00266839, 0.00405572639368, 0.00616436, 0.00936932148109, 0.0142406, 0.0216445007029, 0.0328978, 0.0500019002925, 0.0759987");
                    values ("0.00498549363805, 0.00599175243489, 0.00752178247248, 0.00984825163889, 0.013383958392, 0.0187592263201, 0.0269274009057, 0.039344648266, 0.0582155682578, 0.0868965696526, 0.130488782574, 0.196745682873, 0.297450747539", \
                        "0.00547622333818, 0.00632261758816, 0.00768756522242, 0.00986975901052, 0.0133839427807, 0.018757797965, 0.0269269076824, 0.0393446883262, 0.0582154480229, 0.0868990607232, 0.130485195125, 0.196750568597, 0.297464924313", \
                        "0.00692775301082, 0.00759913532215, 0.00872762006362, 0.010630792306, 0.0137614464367, 0.018822986382, 0.026928058857, 0.0393452599682, 0.0582135897504, 0.0868996774205, 0.130494586818, 0.19675361034, 0.297454955079", \
                        "0.00885779478107, 0.00977193063932, 0.0110457961188, 0.0127193351427, 0.0153731932373, 0.0198823650529, 0.027308333709, 0.0393458459366, 0.0582160466356, 0.0868998671489, 0.130493799684, 0.196739360532, 0.297449935229", \
                        "0.0115376660105, 0.0126407190739, 0.0141704675577, 0.0162539684864, 0.0190446905623, 0.0228464213161, 0.0293749991888, 0.0403357689043, 0.0582949309882, 0.0868986639174, 0.130494817223, 0.196746280844, 0.29746638282", \
                        "0.0152663770143, 0.0166094882493, 0.0184590726428, 0.0209671066734, 0.0243151938003, 0.0287097999853, 0.0344435796717, 0.0439689914241, 0.0602435228345, 0.0871727690952, 0.130494240664, 0.196748255654, 0.297462320472", \
                        "0.0204767937925, 0.0221243784884, 0.0243806434781, 0.0274179647768, 0.0314508175406, 0.0367329443225, 0.043554133124, 0.0522677798556, 0.0662793930995, 0.0905812621455, 0.131117721398, 0.196757843892, 0.297449631318", \
                        "0.0278077543033, 0.0298406098486, 0.0326058647352, 0.0363078091465, 0.0411899844373, 0.0475566888195, 0.0557702706201, 0.0662543948983, 0.0795219815731, 0.10029603634, 0.136737311021, 0.197942200335, 0.297475362625", \
                        "0.0382116516712, 0.0407300446616, 0.0441364047531, 0.0486623678813, 0.0545994673904, 0.0622979151266, 0.0722041633296, 0.0848480508116, 0.100860432472, 0.121023106051, 0.152044090112, 0.206947449485, 0.299516820625", \
                        "0.0530773543425, 0.0562174568889, 0.0604319470362, 0.0659912362431, 0.0732350269055, 0.0825779283302, 0.0945502058513, 0.109804832535, 0.129146114903, 0.153517657767, 0.184154267378, 0.230730335296, 0.313620337679", \
                        "0.0744083962905, 0.0783764289464, 0.0836368888538, 0.0905121166564, 0.0993881193835, 0.11075645403, 0.125261714601, 0.143695046764, 0.167061184327, 0.196534418903, 0.233590309022, 0.280075356791, 0.350318227969", \
                        "0.105005851507, 0.110119044692, 0.116819276751, 0.125438651771, 0.136413587286, 0.150322085971, 0.167944415468, 0.190251047771, 0.218487165882, 0.254123397794, 0.298975500829, 0.355253999543, 0.425844218635", \
                        "0.148745438949, 0.155508319643, 0.164247238565, 0.175299063555, 0.189112102257, 0.206339748278, 0.227883373124, 0.254959117477, 0.289093237858, 0.332174732393, 0.386435373718, 0.454637966798, 0.540074135797");
                }
            }
        }
    }
}
