/* usable-droop NLDM tables: corner ff, netlist extracted, supply 1.56 V;
   units, thresholds, slew derate, process and temperature read from the kit Liberty sky130_fd_sc_hd__ff_n40C_1v56.
   Supply on KAPWR (the outputs' related_power_pin, the rail the runs swept); held: VGND at 0 V, VPWR at 1.56 V; wells on their rails.
   max_transition of an input is the largest input slew characterised; of an output, the largest
   transition its own tables reach; max_capacitance (every output) is the largest load
   characterised: the tables' own ends, not limits of the cell. */
library ("usable_droop_sky130_fd_sc_hd__lpflow_isobufsrckapwr_16__ff_n40C_1v56__extracted") {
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
    cell ("sky130_fd_sc_hd__lpflow_isobufsrckapwr_16") {
        area : 38.7872;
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
            capacitance : 0.00245449453058;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("SLEEP") {
            direction : input;
            capacitance : 0.00909196645245;
            max_transition : 1.5;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : output;
            function : "(A&!SLEEP)";
            power_down_function : "(!KAPWR+VGND)";
            max_transition : 1.38263097697;
            max_capacitance : 1.4795;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "SLEEP";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000973267691851, 0.0018945, 0.00368770858732, 0.00717825, 0.0139727203794, 0.0271984, 0.0529427153818, 0.103055, 0.200599588771, 0.390473, 0.760068946544, 1.4795");
                    values ("0.243693311936, 0.244212700231, 0.245202061796, 0.247048977527, 0.250416325498, 0.256384244823, 0.26679459216, 0.285130179911, 0.318687885358, 0.382401720236, 0.50519694624, 0.743325064932, 1.20711480912", \
                        "0.245417855755, 0.245937526387, 0.246926418135, 0.24877467799, 0.252141402322, 0.258109084488, 0.268520464134, 0.286855288042, 0.32041706879, 0.384150508059, 0.50703550078, 0.744835253259, 1.20746499978", \
                        "0.248571057898, 0.249091737786, 0.250079975601, 0.251928250017, 0.255298026652, 0.261263764699, 0.271669849245, 0.290010703571, 0.323572898238, 0.387310711542, 0.510232145604, 0.748441785998, 1.2112611479", \
                        "0.254012745094, 0.254533398278, 0.255520935197, 0.257369603429, 0.260737431348, 0.266706159563, 0.277111026619, 0.29545438553, 0.329020630679, 0.392767336205, 0.515721309322, 0.754070768402, 1.21738374139", \
                        "0.262918276091, 0.263437332639, 0.264426343449, 0.266274397309, 0.269642914182, 0.275610459627, 0.286016923623, 0.304361264098, 0.337930249061, 0.401687608609, 0.524655676108, 0.763067898034, 1.22641090654", \
                        "0.276765363447, 0.277284567666, 0.278273564759, 0.280122067554, 0.283490439235, 0.289459494734, 0.299868429805, 0.318213164634, 0.351784010964, 0.415542220712, 0.538518206533, 0.776943782886, 1.24034426328", \
                        "0.297526169147, 0.298045730718, 0.299033663937, 0.300884854615, 0.304255482393, 0.31022478627, 0.320638022731, 0.338983056668, 0.372555147687, 0.436313719976, 0.559295538953, 0.797753834532, 1.26133681789", \
                        "0.328556797179, 0.32907584046, 0.330065036138, 0.331913300469, 0.335284577493, 0.341258361736, 0.351679142653, 0.370031677645, 0.403609711112, 0.467369208228, 0.590350213737, 0.828815560526, 1.2924033949", \
                        "0.375275841614, 0.375794958973, 0.376784839155, 0.378632388468, 0.382003022768, 0.387975663016, 0.39839410017, 0.416743547007, 0.450313417097, 0.514075490578, 0.637061660778, 0.87554315674, 1.33923168437", \
                        "0.444308601434, 0.444828651235, 0.445817860025, 0.447668692621, 0.451041938828, 0.457017374286, 0.467439160602, 0.485786209384, 0.519345145874, 0.583086816002, 0.706073035442, 0.944549318346, 1.4081181166", \
                        "0.541400145421, 0.541925437468, 0.542924913678, 0.544791696249, 0.548187568924, 0.554197684228, 0.564660972496, 0.583035680621, 0.616595891373, 0.680325497818, 0.803299504074, 1.04178848327, 1.50534375566", \
                        "0.674408099649, 0.674940970151, 0.675954184805, 0.677846916078, 0.681281704068, 0.687346744229, 0.697871113514, 0.716294464491, 0.74986166174, 0.813592195833, 0.936565755874, 1.17506426221, 1.63866938873", \
                        "0.855686807071, 0.856236086387, 0.857275227878, 0.859210815786, 0.862706899766, 0.868863133821, 0.879493860989, 0.898004766134, 0.931588294438, 0.995297005339, 1.11828053764, 1.35678383936, 1.82038662708");
                }
                cell_fall ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000973267691851, 0.0018945, 0.00368770858732, 0.00717825, 0.0139727203794, 0.0271984, 0.0529427153818, 0.103055, 0.200599588771, 0.390473, 0.760068946544, 1.4795");
                    values ("0.155604154339, 0.156060698544, 0.156925812552, 0.158530872645, 0.161407893159, 0.166339595368, 0.174394580277, 0.187044614507, 0.206786355148, 0.238731595925, 0.293993656139, 0.39690654632, 0.59722093482", \
                        "0.157730134852, 0.158186595566, 0.159052180139, 0.160657201913, 0.163534662439, 0.168467168329, 0.176518923326, 0.189171789031, 0.208920342756, 0.240878226017, 0.296215635277, 0.399257873504, 0.598658386628", \
                        "0.160961682084, 0.161418651125, 0.162283530677, 0.163888280897, 0.166765057933, 0.171697612757, 0.179746482739, 0.192402708235, 0.21215315395, 0.244118006059, 0.299503948466, 0.40264139575, 0.602381852449", \
                        "0.165909585342, 0.166365822558, 0.167230784082, 0.168834639396, 0.171710888439, 0.176642211508, 0.184691837471, 0.197347186574, 0.217101692762, 0.249094052256, 0.304553085076, 0.407829429896, 0.60711998768", \
                        "0.173550112883, 0.17400618305, 0.174870519363, 0.176473282312, 0.179347725153, 0.184277742585, 0.19232521907, 0.204977135217, 0.224728126366, 0.256703027417, 0.312074887081, 0.41504158398, 0.613576228099", \
                        "0.184306638065, 0.184762496987, 0.185626907869, 0.18722892121, 0.190102452979, 0.195029401688, 0.203076223042, 0.215729169986, 0.235487018792, 0.26747324377, 0.322902962328, 0.426095031727, 0.626052352561", \
                        "0.198011765068, 0.198467392776, 0.19933143277, 0.200934720573, 0.203810872071, 0.208739120617, 0.216781682753, 0.229420676745, 0.249175998746, 0.281176270304, 0.336614101148, 0.439831850679, 0.639319996143", \
                        "0.215134389972, 0.215590463651, 0.216453896481, 0.218055578223, 0.220927829405, 0.225852510555, 0.233894040252, 0.246536753631, 0.266289038908, 0.298279711363, 0.353714345456, 0.456940211356, 0.656595132969", \
                        "0.236223687124, 0.236680283047, 0.23754603507, 0.239151731339, 0.242030131073, 0.246963668753, 0.255013359673, 0.267662425714, 0.287420263218, 0.319417632878, 0.374850402979, 0.478050933195, 0.677678672359", \
                        "0.261878666721, 0.2623343819, 0.263200425027, 0.264803225801, 0.26767855202, 0.272607906124, 0.280659402164, 0.293316542933, 0.313094214088, 0.345116612598, 0.400569234835, 0.503777586236, 0.703391361726", \
                        "0.292775746191, 0.293234014388, 0.294096780191, 0.295700285833, 0.298574125467, 0.303500407796, 0.311546760838, 0.324202692357, 0.343986170549, 0.376027216112, 0.431489091094, 0.534697806384, 0.734272958404", \
                        "0.328838673441, 0.32929530916, 0.330160733103, 0.331766250776, 0.334640902628, 0.339561407064, 0.347603141947, 0.360261057269, 0.380059777249, 0.412123822294, 0.467603848622, 0.570816366508, 0.770371947107", \
                        "0.368804550425, 0.369260409253, 0.370124903551, 0.371730229199, 0.374606631337, 0.37953736176, 0.387569103389, 0.400224903638, 0.420046339669, 0.452145774541, 0.507659069869, 0.61088063165, 0.810418249314");
                }
                rise_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000973267691851, 0.0018945, 0.00368770858732, 0.00717825, 0.0139727203794, 0.0271984, 0.0529427153818, 0.103055, 0.200599588771, 0.390473, 0.760068946544, 1.4795");
                    values ("0.0243134412989, 0.0247017624463, 0.0254651507087, 0.0269480525767, 0.029830350851, 0.0354390588433, 0.0464626882801, 0.0684941518526, 0.113003415442, 0.202000741426, 0.37699162149, 0.718246373897, 1.38263097697", \
                        "0.0243133556171, 0.024705160311, 0.0254672045091, 0.0269484951747, 0.0298305800659, 0.0354380091085, 0.0464622374996, 0.0684934687677, 0.113006467989, 0.202003424667, 0.376991710867, 0.718260179363, 1.3826262986", \
                        "0.0243147616019, 0.0247042123688, 0.0254661568169, 0.0269467525195, 0.02983073914, 0.0354380666732, 0.0464610713236, 0.068493666748, 0.113003509732, 0.201997516507, 0.376989751475, 0.71826192386, 1.38263069171", \
                        "0.0243144506429, 0.0247040376841, 0.0254658607766, 0.0269494453526, 0.0298282210274, 0.0354398415416, 0.0464628084494, 0.0684944238483, 0.113003089271, 0.201998983639, 0.376990971693, 0.718252684599, 1.38262858932", \
                        "0.0243111515901, 0.0247065179162, 0.0254673538582, 0.0269488435388, 0.0298311510406, 0.0354396885477, 0.0464600973641, 0.0684948463804, 0.113004491607, 0.202007382089, 0.376987827409, 0.718254652858, 1.3825994939", \
                        "0.0243155595518, 0.024703373361, 0.0254685456047, 0.0269500747058, 0.0298306608738, 0.0354402981626, 0.0464625216935, 0.0684947967237, 0.113005294059, 0.202007436055, 0.376988480014, 0.718242131518, 1.38262596705", \
                        "0.024316061336, 0.0247042861261, 0.025467339524, 0.0269514606096, 0.0298318187564, 0.0354414992516, 0.0464640972633, 0.0684951768989, 0.113006319101, 0.202006684195, 0.377002915777, 0.718238403585, 1.38260132188", \
                        "0.0243179394917, 0.024709864306, 0.0254716800034, 0.0269517169061, 0.0298356766169, 0.035443930585, 0.0464649790535, 0.0684967878237, 0.113006256256, 0.202006830538, 0.37699983453, 0.718230913515, 1.38261450954", \
                        "0.0243238565926, 0.0247166055027, 0.0254768043749, 0.0269590459613, 0.029840778198, 0.0354474476432, 0.0464658910636, 0.0684973322266, 0.113009796225, 0.202007067725, 0.377007650469, 0.718246288194, 1.38260248188", \
                        "0.0243948969218, 0.0247849211475, 0.0255425308392, 0.0270236260801, 0.029900607396, 0.0355024886765, 0.0465151566867, 0.0685302538848, 0.113024704073, 0.202011086997, 0.377003567225, 0.718244734206, 1.38260628097", \
                        "0.0249057776856, 0.0252910664983, 0.0260424198993, 0.0275078452783, 0.0303524900625, 0.0359050701309, 0.0468468759706, 0.0687577687282, 0.113145807452, 0.202053731486, 0.377017226215, 0.718252811266, 1.38260107304", \
                        "0.0256542157414, 0.0260323564849, 0.0267736956258, 0.0282157870475, 0.0310206584232, 0.0365111316082, 0.0473496122808, 0.0691260522283, 0.113342472936, 0.202151145409, 0.377058877014, 0.718265505634, 1.3826119087", \
                        "0.0268871437126, 0.0272565608333, 0.0279813138134, 0.0293856738311, 0.0321296598492, 0.0375180787743, 0.0481944007932, 0.069735875965, 0.113693166049, 0.202278924195, 0.377094279393, 0.71828208316, 1.38260647632");
                }
                fall_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000973267691851, 0.0018945, 0.00368770858732, 0.00717825, 0.0139727203794, 0.0271984, 0.0529427153818, 0.103055, 0.200599588771, 0.390473, 0.760068946544, 1.4795");
                    values ("0.02682851546, 0.0270709076286, 0.0275347854095, 0.0284118412815, 0.0300364175555, 0.032976636255, 0.0382024984765, 0.0475003711093, 0.0645305761057, 0.0970505600227, 0.162150966134, 0.29445510226, 0.558094299624", \
                        "0.0268275324451, 0.0270703467445, 0.0275345373295, 0.028411258543, 0.0300364911113, 0.03297643964, 0.0382037209571, 0.0475000377932, 0.0645294847248, 0.0970532117713, 0.162157985877, 0.294453761918, 0.558058263266", \
                        "0.0268285967244, 0.0270711490316, 0.0275347942156, 0.0284111545802, 0.0300366083482, 0.0329772660953, 0.0382036824007, 0.0475010179476, 0.0645266051659, 0.0970511137146, 0.162149975116, 0.294438470255, 0.558084681965", \
                        "0.0268272507517, 0.0270701287206, 0.0275351641836, 0.0284112875939, 0.0300365253906, 0.0329772321069, 0.0382036122259, 0.0475021431315, 0.0645306160846, 0.0970538883034, 0.162157836002, 0.294451190174, 0.558089319736", \
                        "0.0268286161933, 0.0270710382184, 0.0275343723037, 0.0284111044005, 0.0300356109876, 0.0329767038794, 0.0382036990578, 0.0475015077992, 0.0645299783545, 0.097056513922, 0.162152402979, 0.294447633866, 0.558080259234", \
                        "0.0268273552114, 0.0270715395009, 0.0275349904639, 0.0284116507652, 0.0300368563458, 0.0329770302863, 0.0382045246481, 0.0475045134077, 0.0645305538158, 0.0970573098425, 0.162149852113, 0.294455220393, 0.558040655993", \
                        "0.026829509062, 0.0270734782434, 0.0275369682657, 0.0284142432537, 0.0300386463513, 0.0329807788055, 0.0382084410227, 0.047506531209, 0.0645327118005, 0.0970559099084, 0.162157064806, 0.294449538749, 0.558085764236", \
                        "0.0268358993082, 0.0270782428716, 0.0275423898346, 0.028419534978, 0.0300449488292, 0.0329880904889, 0.0382161547733, 0.0475160187125, 0.0645389214716, 0.0970554644601, 0.162146630203, 0.294445976888, 0.558062228879", \
                        "0.0269405467095, 0.0271836084386, 0.0276473749227, 0.0285225316378, 0.0301448453421, 0.0330827438694, 0.0383016879879, 0.0475865079099, 0.0645873398651, 0.0970906095951, 0.162174141584, 0.294434747556, 0.558092131325", \
                        "0.0269436105168, 0.027186638221, 0.0276508975206, 0.0285298826089, 0.0301576403646, 0.0331043568332, 0.0383402408539, 0.0476477279501, 0.0646633887769, 0.0971638909384, 0.162224175938, 0.294466456337, 0.558087932837", \
                        "0.0269623807644, 0.0272058312606, 0.0276708171409, 0.0285498272321, 0.0301803288706, 0.0331309616336, 0.0383737938041, 0.0476884117582, 0.0647019096759, 0.0971958093985, 0.162244286881, 0.294498350424, 0.558100398817", \
                        "0.0270057426599, 0.0272494168276, 0.0277160785508, 0.0285976213545, 0.0302300305049, 0.0331882760136, 0.0384387754143, 0.0477627917562, 0.064770028717, 0.0972469580632, 0.162281548962, 0.294498894255, 0.55807845909", \
                        "0.0271044068815, 0.0273491484596, 0.0278160844722, 0.0286984453823, 0.0303367147337, 0.0333027192333, 0.038566326894, 0.0478968386503, 0.0648961229621, 0.0973486635591, 0.162325812638, 0.294522004285, 0.558106197485");
                }
            }
        }
    }
}
