/* usable-droop NLDM tables: corner tt, netlist plain, supply 1.8 V;
   units, thresholds, slew derate, process and temperature read from the kit Liberty sky130_fd_sc_hd__tt_025C_1v80.
   Supply on KAPWR (the outputs' related_power_pin, the rail the runs swept); held: VGND at 0 V, VPWR at 1.8 V; wells on their rails.
   max_transition of an input is the largest input slew characterised; of an output, the largest
   transition its own tables reach; max_capacitance (every output) is the largest load
   characterised: the tables' own ends, not limits of the cell. */
library ("usable_droop_sky130_fd_sc_hd__lpflow_clkinvkapwr_1__tt__plain") {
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
    cell ("sky130_fd_sc_hd__lpflow_clkinvkapwr_1") {
        area : 3.7536;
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
            capacitance : 0.00245201992179;
            max_transition : 1.5;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
            power_down_function : "(!KAPWR+VGND)";
            max_transition : 1.34201748673;
            max_capacitance : 0.191355;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000820746611324, 0.00134725, 0.00221150322914, 0.00363017, 0.00595889851846, 0.00978149, 0.0160562419868, 0.0263562, 0.0432635599527, 0.0710169, 0.116573748758, 0.191355");
                    values ("0.0132460343796, 0.0148952204076, 0.017483048636, 0.0215416571909, 0.0279742353713, 0.0383111824637, 0.0550986967535, 0.0825162582006, 0.127418491834, 0.20103963, 0.321795532768, 0.519988076067, 0.846010889097", \
                        "0.0155630396471, 0.0171629561376, 0.0197166528015, 0.0237726054645, 0.0302300402577, 0.0406070514332, 0.0574322394432, 0.0848842474143, 0.129819668678, 0.203482211723, 0.324290384813, 0.522388312563, 0.847986026688", \
                        "0.0191933412733, 0.0207548682844, 0.0232447195065, 0.027263533978, 0.0337210257902, 0.0441262503051, 0.0609910377717, 0.0884807866363, 0.133452195254, 0.20715172812, 0.328021599063, 0.526272131276, 0.85158852324", \
                        "0.0233710098667, 0.0255830745097, 0.0286741669243, 0.0327070978414, 0.039124265326, 0.049530221041, 0.0664251231709, 0.0939548097905, 0.138964134939, 0.212702028589, 0.3336225843, 0.531981202234, 0.85735592682", \
                        "0.0286728492486, 0.031470513609, 0.0353591947951, 0.0406169635543, 0.0474763714152, 0.0578374872518, 0.0747341271039, 0.102293142579, 0.147339991423, 0.221118141763, 0.342084897573, 0.540518162455, 0.86606911571", \
                        "0.0353114359797, 0.0388904198941, 0.0438481906187, 0.0505087439599, 0.0592703593781, 0.0706013009339, 0.0874509579655, 0.115010566578, 0.160084091402, 0.233899049691, 0.354908685344, 0.553404449409, 0.879074323444", \
                        "0.0435506689032, 0.0481491657731, 0.0545136825362, 0.0630377738024, 0.0741770817597, 0.08852537436, 0.106914936803, 0.134420562835, 0.17949282274, 0.253329558448, 0.37437406156, 0.572918535537, 0.898682109198", \
                        "0.0537604469993, 0.0596482137249, 0.0678171969743, 0.0787672064194, 0.0930367427116, 0.111292118872, 0.134464757637, 0.164055973885, 0.209063807069, 0.282889132634, 0.403947079829, 0.602528434335, 0.928350711892", \
                        "0.066519114391, 0.0739746143712, 0.0843812586424, 0.0984083842801, 0.116725879512, 0.140106721401, 0.169578009388, 0.206638641366, 0.254141601809, 0.327884749943, 0.448919229247, 0.647505703949, 0.973373131133", \
                        "0.0827184994168, 0.0920305041581, 0.105128331572, 0.122936983988, 0.146351955617, 0.176334691825, 0.214053311911, 0.261144034388, 0.320034143518, 0.396404976534, 0.517321991699, 0.715866091475, 1.04172579253", \
                        "0.103667764832, 0.115152641867, 0.131422027169, 0.15375009203, 0.183405343483, 0.221690085286, 0.270030774457, 0.330244647791, 0.404975809753, 0.498189889193, 0.621433596526, 0.819806442378, 1.14559022425", \
                        "0.131272231067, 0.145286280178, 0.16526904465, 0.19291732588, 0.230023693844, 0.278461743699, 0.340157031799, 0.41730160041, 0.512786410194, 0.630883069558, 0.778072613412, 0.977929259574, 1.30347867372", \
                        "0.168319318869, 0.185268597785, 0.209582925386, 0.243467203612, 0.289358956691, 0.349927635883, 0.42798446876, 0.526451980072, 0.648740342116, 0.799502824335, 0.985671580296, 1.217790811, 1.54357454387");
                }
                cell_fall ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000820746611324, 0.00134725, 0.00221150322914, 0.00363017, 0.00595889851846, 0.00978149, 0.0160562419868, 0.0263562, 0.0432635599527, 0.0710169, 0.116573748758, 0.191355");
                    values ("0.0152025462871, 0.017244584705, 0.0204449878608, 0.0254297174914, 0.0332172066611, 0.0455652107869, 0.0654561023604, 0.0978256880865, 0.150765334693, 0.237515795632, 0.379870504971, 0.613570313133, 0.99722827256", \
                        "0.016708937237, 0.0187162972075, 0.021905287234, 0.0269211785998, 0.0347881670967, 0.0472379487996, 0.0672223706348, 0.0996648505017, 0.152659983726, 0.239467747098, 0.381796968064, 0.615234943272, 0.998921254645", \
                        "0.0193322303083, 0.021271706501, 0.0244016049124, 0.029395778062, 0.0373032656933, 0.0498438232955, 0.0699329544993, 0.102466493118, 0.155531524817, 0.242398503912, 0.384808327152, 0.618438781988, 1.00193453415", \
                        "0.0224570624853, 0.0249404103297, 0.0284987727259, 0.0334573739569, 0.0413358307605, 0.0539243617811, 0.074109600489, 0.106745860956, 0.15989778007, 0.246833619349, 0.389311240471, 0.623004058452, 1.0063094804", \
                        "0.0260234695395, 0.029084405017, 0.0334718265168, 0.0395660439437, 0.0477827373761, 0.0603340697257, 0.0805696199176, 0.113300488053, 0.166550214716, 0.253568305178, 0.39611610092, 0.629886296439, 1.01340556139", \
                        "0.029965220417, 0.0337633995782, 0.0391942896917, 0.0467344751863, 0.056929102021, 0.0704101005722, 0.0905946497408, 0.123369710294, 0.176705650805, 0.263813608916, 0.406440593707, 0.640287665203, 1.02391791091", \
                        "0.0340693371166, 0.0388076228319, 0.045569181709, 0.0549351460567, 0.067583050736, 0.0843241952323, 0.106181151218, 0.138881787176, 0.192246314012, 0.279425791227, 0.422130956555, 0.656055512281, 1.03977868785", \
                        "0.0379403599999, 0.0438614655967, 0.0523063894388, 0.0639897990398, 0.0797350274775, 0.100542825599, 0.127666878919, 0.162830374074, 0.216079035626, 0.303258896381, 0.446014065091, 0.680004547757, 1.06380647433", \
                        "0.0409630224611, 0.0483452761379, 0.058880592758, 0.0734640253953, 0.0931134012122, 0.119043671241, 0.1527832419, 0.196308728632, 0.252711894943, 0.33971150888, 0.482423220747, 0.716433975012, 1.10028953842", \
                        "0.0422153925928, 0.0513665690919, 0.0644495147897, 0.082596162148, 0.107092844323, 0.139444579519, 0.1814980758, 0.235649644526, 0.305045308483, 0.395581882116, 0.538011901815, 0.771913227249, 1.15575015646", \
                        "0.0403150847213, 0.0515779725133, 0.0677076372726, 0.0901486060805, 0.120555954682, 0.160836479876, 0.213282604289, 0.280772672419, 0.367090677809, 0.477279182248, 0.623060361421, 0.856532067971, 1.24016009474", \
                        "0.0331349540682, 0.0468923697759, 0.0666337979701, 0.0941855856772, 0.131670096134, 0.181579592, 0.246828995794, 0.330966905711, 0.438530192676, 0.575525435514, 0.750019451074, 0.985828928684, 1.36881973364", \
                        "0.017330604719, 0.0340095436789, 0.0580114623628, 0.0916136042924, 0.137513897729, 0.198942113067, 0.279715393523, 0.384358638455, 0.518425980563, 0.689093046304, 0.905939108891, 1.18183003653, 1.56523361356");
                }
                rise_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000820746611324, 0.00134725, 0.00221150322914, 0.00363017, 0.00595889851846, 0.00978149, 0.0160562419868, 0.0263562, 0.0432635599527, 0.0710169, 0.116573748758, 0.191355");
                    values ("0.00753541540856, 0.00953425954129, 0.0128150006413, 0.0181949055718, 0.0270182674597, 0.0414967060953, 0.0652545528942, 0.10424411137, 0.168242432792, 0.273286066162, 0.445721853497, 0.728754113385, 1.19337772806", \
                        "0.0075886191699, 0.0095360305583, 0.0128146248762, 0.0181950450234, 0.0270185584004, 0.0414965422457, 0.0652534977308, 0.10424550827, 0.16824307308, 0.273284598274, 0.445715663988, 0.728772690957, 1.19337337177", \
                        "0.00897133810025, 0.0104560973036, 0.0131995068598, 0.0181986424298, 0.0270198375691, 0.0414968686105, 0.0652547728165, 0.104244675021, 0.168239663021, 0.273291009782, 0.445718699223, 0.728762704618, 1.19338650883", \
                        "0.0119244548659, 0.01295653394, 0.0151535049096, 0.0194220306827, 0.0273050787163, 0.0414975560038, 0.0652535795237, 0.104244673432, 0.16823885205, 0.273288982378, 0.445723920822, 0.728767752489, 1.19337929308", \
                        "0.0148967273583, 0.0167505583609, 0.0193392987578, 0.0226784949048, 0.0294632919928, 0.0422171714895, 0.0652529707299, 0.10424449964, 0.168243582364, 0.273288846813, 0.445718885011, 0.728772689201, 1.19338315426", \
                        "0.0191261386344, 0.0212905079904, 0.0244034765223, 0.0288319301273, 0.0346079483593, 0.0456047599004, 0.0664858137147, 0.104246678004, 0.16824438878, 0.273289890599, 0.445727295378, 0.728760050359, 1.19339482804", \
                        "0.0250049566833, 0.0276607089769, 0.0314000950243, 0.0365905995646, 0.0437610798179, 0.053468442541, 0.0715764610083, 0.106011556263, 0.168245236968, 0.273290727473, 0.44572668746, 0.728772935604, 1.19338656546", \
                        "0.0328167935443, 0.0362088504145, 0.0409083992334, 0.0472689268648, 0.055803217626, 0.0673512947032, 0.0833375299209, 0.113424133978, 0.17049871571, 0.273292498058, 0.445717660194, 0.728765139781, 1.19336945085", \
                        "0.042957904113, 0.0473736265905, 0.0534472934118, 0.0615380102373, 0.0721242298738, 0.0859998558242, 0.104495308286, 0.130746892442, 0.181015761967, 0.275882758472, 0.445723225106, 0.728759886974, 1.19339713454", \
                        "0.0560900209734, 0.0617937326916, 0.0696921426238, 0.0802049498617, 0.0937706361565, 0.111072949333, 0.133385753269, 0.162916624421, 0.206265176701, 0.2904595052, 0.448400294074, 0.728782209876, 1.19338988138", \
                        "0.0733466889349, 0.0805524939077, 0.0906744711053, 0.104314568193, 0.121961093258, 0.1441997517, 0.17209064244, 0.207714973626, 0.254764996286, 0.326874093762, 0.468124316217, 0.731105516708, 1.19340555643", \
                        "0.0965302429314, 0.105415487695, 0.118100499404, 0.135494443351, 0.158346829405, 0.187290370116, 0.223131687578, 0.267650666505, 0.324266629711, 0.39920157597, 0.520147345803, 0.75702374423, 1.19492624721", \
                        "0.128429814647, 0.139122974411, 0.154667730671, 0.176352239413, 0.205430351017, 0.242885587099, 0.28955224705, 0.346700724996, 0.417287159422, 0.507137875269, 0.626492868356, 0.830668577055, 1.22780456688");
                }
                fall_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000820746611324, 0.00134725, 0.00221150322914, 0.00363017, 0.00595889851846, 0.00978149, 0.0160562419868, 0.0263562, 0.0432635599527, 0.0710169, 0.116573748758, 0.191355");
                    values ("0.00757780302609, 0.00974498972505, 0.0133042420348, 0.0191491149515, 0.0287459459945, 0.0445005531765, 0.0703599975896, 0.11281294976, 0.182496971446, 0.296881115995, 0.484648231627, 0.792855185811, 1.29879140965", \
                        "0.00757807152253, 0.00974489355306, 0.0133046910659, 0.0191498588077, 0.028746589058, 0.0445006156757, 0.0703615618081, 0.112812497946, 0.182497193941, 0.296878869444, 0.484644990263, 0.792857731671, 1.29879107562", \
                        "0.00844418315843, 0.0102459448762, 0.0134434718657, 0.0191498568967, 0.0287466305316, 0.0445006610415, 0.0703609313444, 0.112813036179, 0.182496693624, 0.296879095136, 0.484648573323, 0.792862629921, 1.29877498642", \
                        "0.0108216362689, 0.0124318348925, 0.0150788920749, 0.0199836549739, 0.0288573242313, 0.0445012764457, 0.0703623310041, 0.112811841946, 0.182497220811, 0.296878626108, 0.48464772466, 0.792859832248, 1.2987922541", \
                        "0.0138270439319, 0.0159302783856, 0.0189426464848, 0.023122549382, 0.0308010078171, 0.0450020271235, 0.070362625628, 0.112811718157, 0.182494864751, 0.296884302304, 0.484644259194, 0.792862642751, 1.29878585945", \
                        "0.0179094556079, 0.020480556381, 0.024127479358, 0.0291967997198, 0.0361316731489, 0.048407524324, 0.0714252319821, 0.11281506913, 0.182499001731, 0.296881525536, 0.484647593621, 0.792850824086, 1.29879511983", \
                        "0.0233432407901, 0.0265431898411, 0.031032271766, 0.0371961143247, 0.0455616514021, 0.0569038867515, 0.0768711784056, 0.11455992942, 0.182499790607, 0.296883113799, 0.484648130146, 0.792844993911, 1.29876333798", \
                        "0.0304671111094, 0.0345049037876, 0.0401206184246, 0.0477384642317, 0.0579331592039, 0.0715318055746, 0.0899317167227, 0.122811861351, 0.184957332144, 0.296881994269, 0.484645619173, 0.792862803224, 1.2987897143", \
                        "0.0397722047612, 0.0448779867215, 0.0519605729237, 0.0615041899297, 0.0741289186518, 0.0907152022091, 0.112587772613, 0.142403074492, 0.196983960142, 0.29994131155, 0.484655105446, 0.792860671362, 1.29878596324", \
                        "0.0520350366842, 0.0584326427988, 0.0673423782389, 0.0793554558638, 0.0951669239687, 0.115714024429, 0.142396123529, 0.177362044808, 0.225895795788, 0.316990518894, 0.488019385982, 0.792850129841, 1.29877562401", \
                        "0.0684444390373, 0.0763479373878, 0.0874367074287, 0.102492503573, 0.122369780002, 0.148095713192, 0.181149266126, 0.223769485848, 0.279456291669, 0.35909967427, 0.511530729959, 0.796060864759, 1.29880935035", \
                        "0.0907684003015, 0.100395559227, 0.114016885844, 0.132702354024, 0.157575885557, 0.189897485708, 0.231270608235, 0.284025327161, 0.351824119593, 0.440341476322, 0.572193011699, 0.82755861416, 1.30114607309", \
                        "0.121692914829, 0.133237835286, 0.149772051093, 0.172680936377, 0.203509811752, 0.243947562404, 0.295908890321, 0.361903385781, 0.445707283053, 0.553259115335, 0.693882616155, 0.914043075267, 1.34201748673");
                }
            }
        }
    }
}
