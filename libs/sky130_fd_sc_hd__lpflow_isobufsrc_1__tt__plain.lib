/* usable-droop NLDM tables: corner tt, netlist plain, supply 1.8 V;
   units, thresholds, slew derate, process and temperature read from the kit Liberty sky130_fd_sc_hd__tt_025C_1v80.
   Supply on VPWR (the outputs' related_power_pin, the rail the runs swept); held: VGND at 0 V; wells on their rails.
   max_transition of an input is the largest input slew characterised; of an output, the largest
   transition its own tables reach; max_capacitance (every output) is the largest load
   characterised: the tables' own ends, not limits of the cell. */
library ("usable_droop_sky130_fd_sc_hd__lpflow_isobufsrc_1__tt__plain") {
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
    cell ("sky130_fd_sc_hd__lpflow_isobufsrc_1") {
        area : 6.256;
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
            capacitance : 0.00108996091475;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("SLEEP") {
            direction : input;
            capacitance : 0.00202974132523;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : output;
            function : "(A&!SLEEP)";
            power_down_function : "(!VPWR+VGND)";
            max_transition : 1.74159181787;
            max_capacitance : 0.0824074;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000765101300482, 0.00117076, 0.00179150720032, 0.00274138, 0.0041948713489, 0.00641901, 0.00982240530639, 0.0150303, 0.0229994538016, 0.0351939, 0.0538538558959, 0.0824074");
                    values ("0.0531333130923, 0.0577882088864, 0.0647489169577, 0.0751269880736, 0.090575786704, 0.113615656073, 0.148158196285, 0.200313386893, 0.279532732487, 0.400318716253, 0.584839898363, 0.867101575524, 1.29900147438", \
                        "0.0550005927064, 0.0596395671444, 0.0665748202541, 0.0769208721122, 0.0923394449493, 0.115379957164, 0.149946241689, 0.202141295936, 0.281400954368, 0.402225034556, 0.586803656489, 0.869077982552, 1.30078036528", \
                        "0.0578011225585, 0.0624018044582, 0.0692851849892, 0.079569955841, 0.0949357395958, 0.117957155361, 0.152556393845, 0.204821748306, 0.284161699252, 0.405063982407, 0.589733431613, 0.872071728976, 1.30397603167", \
                        "0.0618866100264, 0.066434142905, 0.073253547835, 0.0834734522836, 0.0987887121945, 0.121796748905, 0.156440686665, 0.20880127711, 0.288257893208, 0.409258458073, 0.593963326747, 0.87633166976, 1.3081327062", \
                        "0.0675863947889, 0.072085324025, 0.0788509575965, 0.0890111847061, 0.104274044933, 0.127254437068, 0.161918299326, 0.214353585328, 0.293928063009, 0.415058129571, 0.599882361877, 0.882339360511, 1.3143596567", \
                        "0.0746200462114, 0.0790725500002, 0.0857739988949, 0.0958563758767, 0.11104992442, 0.133974449062, 0.168620987266, 0.221094387911, 0.300759597442, 0.422011864384, 0.606968870526, 0.889541176041, 1.32157730946", \
                        "0.0825836837298, 0.0870235776395, 0.0937183707569, 0.103823248317, 0.118972439172, 0.14181001292, 0.176401436625, 0.228865839249, 0.308579728722, 0.429928887079, 0.615001625464, 0.897670264139, 1.3298016029", \
                        "0.0915495565077, 0.0959417631088, 0.10255402962, 0.112543013696, 0.127650571516, 0.150524432951, 0.185099593721, 0.237510533363, 0.317226018686, 0.438633174237, 0.623802656898, 0.906577125495, 1.3388057505", \
                        "0.101001378341, 0.10536296867, 0.111914696384, 0.121802624473, 0.136786456692, 0.159525543095, 0.194064207188, 0.246569349767, 0.326234368898, 0.447651709214, 0.632883922417, 0.915754845859, 1.34810045158", \
                        "0.109873716022, 0.114268743716, 0.120798288219, 0.130601425845, 0.145445440038, 0.168028551095, 0.202411579619, 0.25477049191, 0.334550367579, 0.455998513138, 0.641246950559, 0.924179894238, 1.35660623727", \
                        "0.116076902283, 0.120681374176, 0.127340694305, 0.137130504381, 0.151839923616, 0.174226358414, 0.208414086063, 0.260596672081, 0.340214505398, 0.461715683493, 0.647060806748, 0.930010163935, 1.36249060339", \
                        "0.115853896901, 0.120989444765, 0.128120057757, 0.138174186931, 0.152885363721, 0.175054570358, 0.208980091527, 0.260924683618, 0.340340095826, 0.461665370176, 0.647010936605, 0.930105765322, 1.3625966292", \
                        "0.103024875406, 0.10898379366, 0.117122932559, 0.128130123651, 0.143294290449, 0.165411927115, 0.199031836354, 0.250653683384, 0.329793619724, 0.450891845351, 0.636042939915, 0.919091637297, 1.35176139896");
                }
                cell_fall ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000765101300482, 0.00117076, 0.00179150720032, 0.00274138, 0.0041948713489, 0.00641901, 0.00982240530639, 0.0150303, 0.0229994538016, 0.0351939, 0.0538538558959, 0.0824074");
                    values ("0.0736188997413, 0.0757393235963, 0.0786426373348, 0.0825440462953, 0.0877267430771, 0.0946077053147, 0.103857856017, 0.116584343771, 0.134625592708, 0.160965158773, 0.200410429775, 0.26008875094, 0.35124549591", \
                        "0.0754534201037, 0.0775705078649, 0.0804700759935, 0.0843692296436, 0.0895522347625, 0.0964351219103, 0.105688334602, 0.11841911696, 0.136466881486, 0.162829586992, 0.202285027122, 0.262228488602, 0.353819065316", \
                        "0.078596373324, 0.0807059259894, 0.0835972407521, 0.087489084087, 0.0926651110419, 0.0995444973391, 0.108796765298, 0.121529550533, 0.139581775317, 0.165953517524, 0.205437578337, 0.265409999694, 0.356953322023", \
                        "0.0837549709938, 0.0858571678303, 0.0887383342255, 0.0926197062709, 0.0977868386297, 0.104658677617, 0.113907397908, 0.126640892932, 0.144695463679, 0.171073045808, 0.210572945288, 0.270588335301, 0.362225279985", \
                        "0.091959181684, 0.0940546489983, 0.0969262292411, 0.100798169266, 0.105955901718, 0.112823451223, 0.122071268673, 0.134806829433, 0.152866178123, 0.179249530343, 0.218763577686, 0.278802883689, 0.370501145121", \
                        "0.104740944813, 0.106828438963, 0.109691781972, 0.113553359038, 0.118705770176, 0.125573986832, 0.134829860207, 0.147576662878, 0.165647871852, 0.192043306866, 0.231574077026, 0.291643986713, 0.383399570891", \
                        "0.124367539544, 0.126440998155, 0.129291187605, 0.133141655645, 0.138295162309, 0.14517699506, 0.154459328174, 0.16723614089, 0.185331561247, 0.21175086591, 0.25130159183, 0.311390247061, 0.403160279843", \
                        "0.152809294391, 0.15498286192, 0.157947181645, 0.16189671413, 0.167137922509, 0.174110230155, 0.183482588684, 0.196342206308, 0.214499196205, 0.240957583226, 0.280529208798, 0.340627178716, 0.43241272961", \
                        "0.189632526795, 0.192054885879, 0.195332751224, 0.199673282112, 0.205342570246, 0.212771875531, 0.222616815675, 0.235945110543, 0.254442695224, 0.28103720459, 0.320635553686, 0.38072759756, 0.472518191926", \
                        "0.236600264983, 0.239355960774, 0.243079507025, 0.247984395459, 0.254299593082, 0.262383982299, 0.272849892152, 0.286748128623, 0.305812144731, 0.33295502047, 0.372994009256, 0.433111521923, 0.524830318623", \
                        "0.296460723632, 0.29961789486, 0.303887154275, 0.309510068184, 0.316728734673, 0.325827457919, 0.337303514556, 0.352089664377, 0.371889788655, 0.399542596694, 0.439799867918, 0.500304824989, 0.592346452744", \
                        "0.373282825799, 0.376895439035, 0.381796429292, 0.388256887387, 0.396554708739, 0.406988529124, 0.419957779369, 0.436165370133, 0.457120848682, 0.48561071646, 0.526301005924, 0.58681447039, 0.678835145517", \
                        "0.473455518184, 0.477563752608, 0.483142380409, 0.490538111726, 0.500061941178, 0.51204845246, 0.526883419294, 0.545147690815, 0.56794429118, 0.597790724791, 0.639290632777, 0.700021524147, 0.791866746506");
                }
                rise_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000765101300482, 0.00117076, 0.00179150720032, 0.00274138, 0.0041948713489, 0.00641901, 0.00982240530639, 0.0150303, 0.0229994538016, 0.0351939, 0.0538538558959, 0.0824074");
                    values ("0.0327231396443, 0.0383405440398, 0.0469084462531, 0.0599642486676, 0.0798572836445, 0.110193834234, 0.15650597828, 0.227276351283, 0.335486366848, 0.501005156903, 0.754222766183, 1.14167564393, 1.73456986679", \
                        "0.0327225984431, 0.0383399602819, 0.0469080461542, 0.0599634309617, 0.0798561558737, 0.110193476345, 0.156506275237, 0.227276316972, 0.33548594647, 0.501005378945, 0.754237291136, 1.14167876519, 1.7345479543", \
                        "0.0327205764958, 0.0383385016814, 0.046906639785, 0.0599621966117, 0.0798558859515, 0.110192296193, 0.156505311082, 0.227276233883, 0.33548734405, 0.501005635779, 0.754222119689, 1.14170128694, 1.73457448734", \
                        "0.0327149344395, 0.0383329959415, 0.0469020926908, 0.0599600980667, 0.079854470242, 0.110192422246, 0.156505773363, 0.227276749032, 0.335487517352, 0.50100821371, 0.754239830903, 1.14169662215, 1.73454853778", \
                        "0.0327067241114, 0.0383217262799, 0.0468914565937, 0.0599526407441, 0.0798523695301, 0.110191571759, 0.156505817475, 0.227276274216, 0.335487060932, 0.501008691852, 0.754240468805, 1.14169861423, 1.7345739552", \
                        "0.0329352053327, 0.0384979215906, 0.0470039454141, 0.059976029233, 0.0798474354412, 0.110189041247, 0.156505328813, 0.227276606138, 0.335486415868, 0.501008097837, 0.754240077145, 1.14170056008, 1.73457326066", \
                        "0.0331726179762, 0.03884581545, 0.0473206793613, 0.0602803005617, 0.0800858329358, 0.110325560468, 0.156510074368, 0.227276365979, 0.335486774792, 0.501008480653, 0.754241004077, 1.14170327682, 1.73457938656", \
                        "0.0335305338597, 0.0390108579833, 0.047450219249, 0.060426440223, 0.0803724152106, 0.110606816194, 0.15679469911, 0.227418295514, 0.335485422496, 0.501006610391, 0.754241390222, 1.14170367974, 1.73457466014", \
                        "0.0343582137663, 0.0396599674127, 0.0479070038581, 0.0607029077954, 0.080449616852, 0.110734339633, 0.157062736931, 0.22770732029, 0.335746556849, 0.50106893916, 0.754241728233, 1.14170527551, 1.7345788742", \
                        "0.0360867641845, 0.0410673191007, 0.0489414990594, 0.0613766084679, 0.0808326454933, 0.110954165916, 0.157190812423, 0.227941067071, 0.336047824913, 0.501368239145, 0.754386485704, 1.14170525839, 1.73457981113", \
                        "0.0393762616274, 0.0439468037734, 0.0512052463204, 0.062922396052, 0.0817386779127, 0.111426586431, 0.157464959576, 0.228129711644, 0.336236762069, 0.501680105766, 0.754691090915, 1.14191629051, 1.73457652327", \
                        "0.0445821078431, 0.0489455211188, 0.0556188650717, 0.0663263481881, 0.0839180707294, 0.112570368902, 0.158016266327, 0.228469866212, 0.336526247106, 0.501904499521, 0.75501516199, 1.14223400119, 1.73484782935", \
                        "0.0515891400195, 0.0562716826214, 0.0628799034617, 0.0727492558707, 0.0887549041162, 0.115504129416, 0.159438788145, 0.229158822824, 0.336995002376, 0.502269102807, 0.755284311975, 1.14257608805, 1.73517642602");
                }
                fall_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000765101300482, 0.00117076, 0.00179150720032, 0.00274138, 0.0041948713489, 0.00641901, 0.00982240530639, 0.0150303, 0.0229994538016, 0.0351939, 0.0538538558959, 0.0824074");
                    values ("0.0153303101553, 0.016573130665, 0.0183885667011, 0.0210630299275, 0.0250233363825, 0.0309186265052, 0.0397458617896, 0.0531372265702, 0.0737830800555, 0.105993316209, 0.156330624161, 0.234451472083, 0.35481931337", \
                        "0.0153310022948, 0.0165741672895, 0.0183900035142, 0.021061952347, 0.0250238582479, 0.030917298878, 0.0397479501745, 0.0531369910285, 0.0737741976089, 0.105994854148, 0.156313272334, 0.234444347651, 0.354814228061", \
                        "0.0153329282393, 0.0165747714326, 0.0183916969489, 0.0210649013943, 0.0250252690602, 0.0309182554996, 0.0397478662851, 0.0531348724266, 0.0737762501602, 0.1059867975, 0.156319016809, 0.234453118378, 0.354791458031", \
                        "0.0153352166065, 0.0165798965971, 0.018399038088, 0.0210744443553, 0.0250339055384, 0.0309244465331, 0.0397507657404, 0.0531346876182, 0.0737831591679, 0.105984340921, 0.156324175511, 0.234458444492, 0.354817614008", \
                        "0.0153466361723, 0.0165926627838, 0.0184150699485, 0.0210933696534, 0.0250546251936, 0.0309429705966, 0.0397654522859, 0.0531466040083, 0.0737863039883, 0.105998463611, 0.156312832607, 0.234450822671, 0.354802162839", \
                        "0.0153704277797, 0.0166251982897, 0.0184544338095, 0.0211364624932, 0.0250993177229, 0.0309827937234, 0.039791806206, 0.0531605540501, 0.0737924856938, 0.106001907405, 0.156330795611, 0.234458736509, 0.354819163887", \
                        "0.0154825574613, 0.01674444945, 0.0185812331465, 0.0212642925067, 0.0252129224934, 0.0310764742015, 0.0398587237652, 0.0532033476235, 0.0738109137784, 0.106010118851, 0.156335917253, 0.234448116781, 0.354812950457", \
                        "0.0170742375307, 0.0182489846357, 0.0199533248646, 0.0224636927713, 0.0262045244213, 0.0318339526957, 0.0404097608347, 0.0535804611629, 0.0740503609782, 0.106139037453, 0.156385761988, 0.23447202028, 0.354790696686", \
                        "0.0202083991866, 0.0214349224263, 0.0231606053566, 0.0256255694521, 0.0292407750801, 0.0346839142094, 0.0429945983559, 0.0557205210298, 0.0756151858483, 0.107091737347, 0.156793112987, 0.234596423577, 0.354846399395", \
                        "0.0244118173812, 0.0257565438986, 0.0276031387395, 0.0301195873519, 0.0336400964473, 0.038803807567, 0.0466957054283, 0.0590232026564, 0.0785333726559, 0.109540811582, 0.158509600693, 0.235525483716, 0.355137024866", \
                        "0.0297652553055, 0.031290083741, 0.0333604841438, 0.0361142843176, 0.0397889238763, 0.0448551438471, 0.0523149890155, 0.063935310507, 0.0825173285754, 0.112547436155, 0.160896851386, 0.237317462445, 0.356344743239", \
                        "0.0363488230072, 0.0380852966588, 0.0404476150756, 0.0435715614565, 0.0476403076002, 0.0529782909617, 0.0603009562064, 0.071232062715, 0.0886735410485, 0.117214600725, 0.163962526028, 0.239295001725, 0.357986166789", \
                        "0.0442523828185, 0.0462152070651, 0.0489021170881, 0.0524678896545, 0.0570853588795, 0.0630009620495, 0.0707144430365, 0.0813818997323, 0.0977129648926, 0.124420537621, 0.168975047266, 0.242273031943, 0.35947423014");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000765101300482, 0.00117076, 0.00179150720032, 0.00274138, 0.0041948713489, 0.00641901, 0.00982240530639, 0.0150303, 0.0229994538016, 0.0351939, 0.0538538558959, 0.0824074");
                    values ("0.0477534427876, 0.0522402974221, 0.0589696856181, 0.0690346004914, 0.0841130877532, 0.106771914582, 0.140993440908, 0.192926891953, 0.272020634219, 0.392752983884, 0.577263069462, 0.859405171228, 1.29114352685", \
                        "0.0495831074905, 0.0540190217245, 0.0606993682637, 0.0707422199098, 0.0858460936019, 0.108585181729, 0.142923796979, 0.194990670182, 0.274214581909, 0.3950658889, 0.57969227386, 0.861957948307, 1.29365360206", \
                        "0.0527795377413, 0.0571553702186, 0.0637632710741, 0.0737383768831, 0.088800796227, 0.111558048473, 0.145979221975, 0.198173512327, 0.277535320368, 0.398511899062, 0.58324785423, 0.865634254779, 1.29745957348", \
                        "0.0577605785903, 0.0620858237603, 0.0686236310031, 0.0785105911533, 0.0934849940098, 0.116188373727, 0.150622415728, 0.202894675803, 0.282384592747, 0.403501439878, 0.588381747436, 0.870888471643, 1.30279444709", \
                        "0.0651089226478, 0.0693995418183, 0.0758798898566, 0.0856864605019, 0.100561778142, 0.123163083193, 0.157531837208, 0.209809943889, 0.289382657767, 0.410629593813, 0.595640770273, 0.878297871978, 1.31044084442", \
                        "0.0757852192644, 0.0801343058524, 0.0866184103562, 0.0963797079875, 0.111175397394, 0.13367211877, 0.167931701396, 0.220138832914, 0.299713477106, 0.421046641508, 0.60619148269, 0.888977373931, 1.32123882702", \
                        "0.0896142299915, 0.0947164282818, 0.102111100974, 0.112320718764, 0.127160186552, 0.149596073713, 0.183761265471, 0.235864673381, 0.315369758464, 0.436709142027, 0.621943079619, 0.904860565126, 1.33725653333", \
                        "0.107581154481, 0.113447595202, 0.121833151856, 0.133723385561, 0.150508427978, 0.173701100662, 0.207859587337, 0.25990221268, 0.339322637488, 0.460606893883, 0.645858467172, 0.928873990425, 1.36140792213", \
                        "0.130887448393, 0.138030854745, 0.148061017439, 0.161981725495, 0.181186692916, 0.20768836992, 0.244323256631, 0.296487552588, 0.37590883613, 0.497146488027, 0.682366933801, 0.965418841415, 1.39806264179", \
                        "0.160168927111, 0.169220617959, 0.181788520422, 0.198915551267, 0.221947508527, 0.252827261558, 0.294516077055, 0.351510711083, 0.431523359841, 0.552851400376, 0.738081341208, 1.02114113382, 1.45384823715", \
                        "0.197076049428, 0.20860188032, 0.224566251129, 0.246183217286, 0.274864240025, 0.312408989649, 0.361547596685, 0.426682412614, 0.514673862748, 0.637440606499, 0.822889680937, 1.10603449559, 1.53879489048", \
                        "0.245945692875, 0.260301181666, 0.280238802271, 0.307307693166, 0.343224295332, 0.38994030944, 0.449951065381, 0.527166258496, 0.628190300546, 0.76353959853, 0.951585036297, 1.23511567021, 1.6680595439", \
                        "0.315532226023, 0.332801405189, 0.356908280443, 0.389857760461, 0.43392439437, 0.49161092553, 0.565749223311, 0.659943882684, 0.779915944605, 0.935627309641, 1.14319044188, 1.43090480541, 1.86445936545");
                }
                cell_fall ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000765101300482, 0.00117076, 0.00179150720032, 0.00274138, 0.0041948713489, 0.00641901, 0.00982240530639, 0.0150303, 0.0229994538016, 0.0351939, 0.0538538558959, 0.0824074");
                    values ("0.0138515296212, 0.0149459694457, 0.0165504466352, 0.0188950257145, 0.0223252667245, 0.0273736560799, 0.0348690380446, 0.0461018710092, 0.0630675151704, 0.088827377387, 0.128061361073, 0.188001418703, 0.279722831098", \
                        "0.0158255052964, 0.0168888995876, 0.0184684987963, 0.0207976913128, 0.0242218638241, 0.0292710630639, 0.0367709773578, 0.0480102425235, 0.0649842488801, 0.0907603501514, 0.130030525776, 0.189948309464, 0.281410661738", \
                        "0.0190290775667, 0.0200198511663, 0.02151302691, 0.0237781565252, 0.0271667704876, 0.0322037234268, 0.0397044040229, 0.0509494401437, 0.0679314418466, 0.0937194754862, 0.133011146653, 0.192985601145, 0.284615870396", \
                        "0.0229775811036, 0.0242397322647, 0.0260126145256, 0.0284529599615, 0.0317611018567, 0.0367306153607, 0.0442105065713, 0.0554545924655, 0.0724419818423, 0.0982383723363, 0.137544616222, 0.197548039576, 0.289226393319", \
                        "0.0275239041427, 0.0290763162865, 0.0312615648871, 0.0342738068583, 0.0383447999368, 0.0437459160165, 0.0511387986436, 0.0623501287508, 0.0793318196162, 0.105129668878, 0.144444050399, 0.204464178507, 0.29618430278", \
                        "0.032580494543, 0.03450300619, 0.0372130027101, 0.0409560652597, 0.0460182739804, 0.0527321601674, 0.0614931821122, 0.0729266008247, 0.0898577111107, 0.115638119827, 0.154945203582, 0.214971524691, 0.30671310174", \
                        "0.0379365083171, 0.040321207004, 0.0436957218862, 0.0483685730572, 0.0546944736561, 0.063085670594, 0.0740188948118, 0.0880652973985, 0.105974738135, 0.131676608884, 0.17094465967, 0.230949350639, 0.322688784391", \
                        "0.0431483225547, 0.046117957528, 0.0503247572133, 0.0561690864897, 0.0640987534819, 0.074627530448, 0.088333920642, 0.105899231686, 0.128168737481, 0.156207276564, 0.195352116041, 0.255280719643, 0.346982174179", \
                        "0.0473800677427, 0.0510827229271, 0.0563439193741, 0.0636659849855, 0.073619822385, 0.0868596943561, 0.104095585031, 0.126157942948, 0.154041287169, 0.188989707621, 0.232623025447, 0.292391764579, 0.383959882253", \
                        "0.049146445303, 0.0537793438074, 0.0603739859053, 0.0695641046062, 0.0820838707566, 0.0987488754222, 0.120468533779, 0.148253529825, 0.183293626349, 0.227076248267, 0.281479311522, 0.348963677771, 0.440357169786", \
                        "0.045958017209, 0.0517669470362, 0.0600486894452, 0.0716068520164, 0.0873620168526, 0.108371863243, 0.135769099316, 0.170819604002, 0.21498191014, 0.27002132382, 0.338169096962, 0.422328510814, 0.526222169863", \
                        "0.0337909949569, 0.0410816163016, 0.0514816340281, 0.0660149898197, 0.085864592407, 0.112347635235, 0.146925693979, 0.191179684397, 0.246922430816, 0.316297564227, 0.401982373682, 0.507386535085, 0.636963037431", \
                        "0.00631716295672, 0.0154506394119, 0.0284789956886, 0.0467189048748, 0.071674309658, 0.105038911177, 0.148645169002, 0.204524670771, 0.27493217995, 0.362529763572, 0.470546410358, 0.603039584751, 0.765321823895");
                }
                rise_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000765101300482, 0.00117076, 0.00179150720032, 0.00274138, 0.0041948713489, 0.00641901, 0.00982240530639, 0.0150303, 0.0229994538016, 0.0351939, 0.0538538558959, 0.0824074");
                    values ("0.0328414743406, 0.0384185639877, 0.0469435416294, 0.0599636312175, 0.0798317821794, 0.1101522593, 0.156453208862, 0.227204030024, 0.335412856915, 0.500966710074, 0.754206866087, 1.14170065527, 1.73456018696", \
                        "0.0328528287373, 0.0384266554832, 0.0469486204188, 0.0599641161098, 0.0798317932283, 0.110151701812, 0.156452905525, 0.227203127216, 0.335412111489, 0.500967457699, 0.754213981127, 1.14169840742, 1.73455509533", \
                        "0.0328673836491, 0.0384381429462, 0.0469557503981, 0.0599687432997, 0.0798338142179, 0.110153403578, 0.156453348288, 0.227201549511, 0.33541274893, 0.500962462813, 0.754213221589, 1.14167894363, 1.73457264384", \
                        "0.0329043514879, 0.0384649636771, 0.0469713911231, 0.0599766336893, 0.0798377101615, 0.110156062482, 0.156452962122, 0.227200792579, 0.335414186294, 0.500965753393, 0.754211149375, 1.14169282922, 1.73457547158", \
                        "0.0331060970817, 0.0386077639832, 0.047055673503, 0.0600136807619, 0.0798484646846, 0.110158820053, 0.156452822216, 0.227198248073, 0.335415996748, 0.500965989163, 0.754213386183, 1.14169313408, 1.73457725327", \
                        "0.0348539761337, 0.0399642516107, 0.0478945971345, 0.0603960406899, 0.0799636410047, 0.110176280212, 0.156453125689, 0.227198472391, 0.335426138801, 0.500971064119, 0.754216058406, 1.14169541158, 1.73457367298", \
                        "0.0395625142734, 0.0443039916083, 0.0517670225528, 0.0634988952612, 0.0819073996524, 0.110762607491, 0.156495669862, 0.22720815027, 0.335435639437, 0.500973747008, 0.754217091482, 1.14170390442, 1.73458016122", \
                        "0.0468638223024, 0.0520558654858, 0.0598123349746, 0.0705188993379, 0.0876573322266, 0.115077310619, 0.158584741746, 0.22736960254, 0.335442791634, 0.500979546862, 0.754217702707, 1.1417017719, 1.73457554723", \
                        "0.0574355889739, 0.0628294198051, 0.0708303616092, 0.0826327910471, 0.100032926201, 0.12509377967, 0.165939550275, 0.231633203629, 0.336138681948, 0.500983124845, 0.754224057065, 1.14170351244, 1.73457087736", \
                        "0.0736120543435, 0.0794048074011, 0.0879126268994, 0.100300397287, 0.118301318426, 0.144564573786, 0.182806382923, 0.243872731307, 0.34333482961, 0.50255118424, 0.754239466695, 1.14170788815, 1.73457434508", \
                        "0.0968260496616, 0.103292566123, 0.112706054383, 0.126242405591, 0.145553102424, 0.173136629634, 0.212969794945, 0.271292203627, 0.363099841669, 0.514111264002, 0.757017409073, 1.14170561831, 1.73458269338", \
                        "0.128266639285, 0.135634940459, 0.146416236622, 0.161878322239, 0.183648123001, 0.21400554326, 0.256580348913, 0.317394031623, 0.406345890783, 0.545291457582, 0.775170321623, 1.14621351462, 1.73459179523", \
                        "0.168230401981, 0.176726169823, 0.18936095365, 0.207642117959, 0.233370027173, 0.268729856353, 0.316851098413, 0.38299182335, 0.476263311445, 0.612025278155, 0.823523574989, 1.17428765314, 1.74159181787");
                }
                fall_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000765101300482, 0.00117076, 0.00179150720032, 0.00274138, 0.0041948713489, 0.00641901, 0.00982240530639, 0.0150303, 0.0229994538016, 0.0351939, 0.0538538558959, 0.0824074");
                    values ("0.00924979313744, 0.0104689338751, 0.012277413916, 0.0149746993166, 0.0190200196631, 0.0251412227459, 0.0344651770512, 0.0487470234192, 0.0706523961542, 0.104246753933, 0.15572560095, 0.234550705425, 0.355197504055", \
                        "0.00921551740206, 0.0103554157676, 0.0120989912728, 0.0148375220264, 0.0189366950349, 0.0250934935344, 0.0344456320408, 0.0487392917613, 0.0706515406095, 0.104241006827, 0.155729090714, 0.23455180938, 0.35518772686", \
                        "0.0100753790378, 0.0110718687212, 0.0126350731121, 0.0150778001628, 0.0189143816598, 0.0249823113061, 0.0343974716971, 0.0487196458483, 0.0706388713856, 0.104247473232, 0.155725812621, 0.234557362842, 0.355198373305", \
                        "0.01237292364, 0.0132521013864, 0.0145162250173, 0.0166102557247, 0.020026082245, 0.0255410864249, 0.0344252520514, 0.0486746020596, 0.0706352385279, 0.104243231809, 0.155730184514, 0.234555646294, 0.355207606582", \
                        "0.0154331743798, 0.0165481165016, 0.0181145211338, 0.0202864338295, 0.0232114033076, 0.0280007883877, 0.0359951855691, 0.0491585929873, 0.0705944949654, 0.104231709714, 0.155724150947, 0.234550209868, 0.355180223117", \
                        "0.0195430707172, 0.0209057759353, 0.0228162912911, 0.0254454725313, 0.0290073049198, 0.0337788812254, 0.0406025199821, 0.0522960616038, 0.0719296674486, 0.104260926618, 0.155718651356, 0.234529359873, 0.355184201778", \
                        "0.025043404081, 0.0267373672768, 0.0290971234047, 0.0323236801571, 0.0366702604259, 0.0424351216004, 0.0500156680651, 0.0602285947355, 0.0774945140908, 0.106946944917, 0.155915681841, 0.234533807268, 0.355200066167", \
                        "0.032378390457, 0.0345106088148, 0.0374701973529, 0.0414921413768, 0.0468595742334, 0.0539218266412, 0.0631044598197, 0.0749810577984, 0.0905077346664, 0.116199613235, 0.160631583831, 0.235018336503, 0.355178519042", \
                        "0.0421372601178, 0.0448547556021, 0.0486079249543, 0.0536849191701, 0.0604071151993, 0.0691584824103, 0.080432211816, 0.0948500943155, 0.113238104123, 0.136950823354, 0.175499250923, 0.242800354791, 0.356091418029", \
                        "0.0551486521599, 0.058633648278, 0.0634322110632, 0.0698936482745, 0.0783966981809, 0.0893719725525, 0.103365303037, 0.121072342682, 0.143446749623, 0.171749655259, 0.207930134016, 0.266110701484, 0.368421627537", \
                        "0.0725409330325, 0.0770316266484, 0.0832061320718, 0.0914858669029, 0.102315872319, 0.116202447896, 0.133746722751, 0.155736679657, 0.183233409888, 0.217678943753, 0.261041468136, 0.316233521983, 0.404496382765", \
                        "0.0958242012278, 0.101642782035, 0.109630118696, 0.120296881979, 0.134180221255, 0.151868565662, 0.174045442769, 0.201601768859, 0.235738608339, 0.27810066872, 0.330886045785, 0.397148953618, 0.481337523114", \
                        "0.127056727496, 0.13463602418, 0.145002876818, 0.158807942855, 0.176713431125, 0.199384866328, 0.227611295486, 0.262421277589, 0.305192818468, 0.357779206047, 0.422753485893, 0.503447723566, 0.60466456176");
                }
            }
        }
    }
}
