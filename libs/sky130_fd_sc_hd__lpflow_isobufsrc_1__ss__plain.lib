/* usable-droop NLDM tables: corner ss, netlist plain, supply 1.6 V;
   units, thresholds, slew derate, process and temperature read from the kit Liberty sky130_fd_sc_hd__ss_100C_1v60.
   Supply on VPWR (the outputs' related_power_pin, the rail the runs swept); held: VGND at 0 V; wells on their rails.
   max_transition of an input is the largest input slew characterised; of an output, the largest
   transition its own tables reach; max_capacitance (every output) is the largest load
   characterised: the tables' own ends, not limits of the cell. */
library ("usable_droop_sky130_fd_sc_hd__lpflow_isobufsrc_1__ss__plain") {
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
    nom_temperature : 100;
    nom_voltage : 1.6;
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    voltage_map ("VPB", 1.6);
    voltage_map ("VPWR", 1.6);
    operating_conditions ("ss_100C_1v60") {
        process : 1;
        temperature : 100;
        voltage : 1.6;
    }
    default_operating_conditions : "ss_100C_1v60";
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
            capacitance : 0.0010439607569;
            max_transition : 5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("SLEEP") {
            direction : input;
            capacitance : 0.00198115227348;
            max_transition : 5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : output;
            function : "(A&!SLEEP)";
            power_down_function : "(!VPWR+VGND)";
            max_transition : 5.04412690883;
            max_capacitance : 0.16862;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "SLEEP";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_13x13") {
                    index_1 ("0.01, 0.0167847251988, 0.0281727, 0.0472871020075, 0.0793701, 0.133220531266, 0.223607, 0.375318117504, 0.629961, 1.05737215963, 1.77477, 2.97890080399, 5");
                    index_2 ("0.0005, 0.000812142228923, 0.00131915, 0.00214266762553, 0.00348029, 0.00565297815241, 0.00918204, 0.0149142214278, 0.0242249, 0.0393480812589, 0.0639124, 0.103811891843, 0.16862");
                    values ("0.0708857861761, 0.0784522510708, 0.0904069070824, 0.109314016956, 0.139391192668, 0.187578086411, 0.26525779506, 0.390949486646, 0.594706724698, 0.925427570078, 1.46280571943, 2.33571102102, 3.75354486391", \
                        "0.0730493968941, 0.0806034882134, 0.0926016038605, 0.111633465245, 0.141911027246, 0.190333852234, 0.268237554673, 0.394113692828, 0.598078094606, 0.928962059744, 1.46610396335, 2.33906720216, 3.75694557545", \
                        "0.0776880835201, 0.0851574002352, 0.0970896891651, 0.116124803626, 0.146518223843, 0.195148934969, 0.273297545774, 0.39942323401, 0.603602389898, 0.934707727028, 1.47207374753, 2.34440223931, 3.76167615247", \
                        "0.0862090096679, 0.0935742206241, 0.105379932188, 0.12429771718, 0.154650836744, 0.203379543247, 0.281738951455, 0.408121653199, 0.612567381035, 0.943930322827, 1.48152308497, 2.35429349723, 3.77140480379", \
                        "0.100167735102, 0.107454956398, 0.119140853823, 0.137900874176, 0.16809311695, 0.216743828956, 0.295181248804, 0.421774479965, 0.626478077808, 0.958102235935, 1.49601203619, 2.3692483582, 3.78659678274", \
                        "0.122261609795, 0.129644936304, 0.141308563928, 0.159959844909, 0.189987603984, 0.238459536709, 0.316794376004, 0.443447660419, 0.64835166678, 0.980230513052, 1.51841230488, 2.39183626541, 3.80990318358", \
                        "0.153154658673, 0.16214999661, 0.175818436915, 0.196053418082, 0.226210202618, 0.274559544857, 0.352731692403, 0.479281299085, 0.684240942795, 1.01632731738, 1.55476908769, 2.42842930283, 3.84673516415", \
                        "0.196234024429, 0.207326892793, 0.223877507414, 0.248234457716, 0.283748886734, 0.334974409852, 0.413175445153, 0.539642706362, 0.744535614803, 1.07669503828, 1.61535791504, 2.48930738518, 3.90788291257", \
                        "0.254621011993, 0.269507380744, 0.291150961892, 0.322001326954, 0.365512317194, 0.426839623858, 0.513808082203, 0.641233497561, 0.846205830161, 1.17838516294, 1.71716693384, 2.59136882667, 4.01026478214", \
                        "0.329958193109, 0.350958133302, 0.381113318901, 0.423104685701, 0.480168570485, 0.557184667088, 0.662218989139, 0.807978682343, 1.01698761357, 1.34953760837, 1.88849161451, 2.76289872926, 4.18210872271", \
                        "0.427348958669, 0.456785559598, 0.49897971766, 0.55745877376, 0.635942081701, 0.738764730464, 0.872798127244, 1.05079415644, 1.2936931202, 1.63659726274, 2.1764008849, 3.05122649787, 4.47077144596", \
                        "0.565410316342, 0.604690447896, 0.661311921014, 0.740320002559, 0.847022985856, 0.98688197827, 1.16621843555, 1.39510488942, 1.69367688839, 2.09638068752, 2.65884091507, 3.5352756788, 4.95562294506", \
                        "0.780273514137, 0.830326463978, 0.902949126474, 1.00527180346, 1.14514969219, 1.33090747155, 1.57126119096, 1.87624272489, 2.26132910774, 2.75830362021, 3.4234859908, 4.34594379834, 5.76910725851");
                }
                cell_fall ("delay_13x13") {
                    index_1 ("0.01, 0.0167847251988, 0.0281727, 0.0472871020075, 0.0793701, 0.133220531266, 0.223607, 0.375318117504, 0.629961, 1.05737215963, 1.77477, 2.97890080399, 5");
                    index_2 ("0.0005, 0.000812142228923, 0.00131915, 0.00214266762553, 0.00348029, 0.00565297815241, 0.00918204, 0.0149142214278, 0.0242249, 0.0393480812589, 0.0639124, 0.103811891843, 0.16862");
                    values ("0.0200642307239, 0.0219662756377, 0.0249184713348, 0.0294927082864, 0.0366105428493, 0.0477840399749, 0.0655074818893, 0.093873018922, 0.139547783038, 0.213487314355, 0.333642748943, 0.528657099794, 0.845249584348", \
                        "0.0228110707099, 0.0247113900733, 0.0276663135706, 0.0322488233835, 0.0393778637482, 0.0505644706194, 0.0683028971132, 0.0966945119164, 0.142428032101, 0.216355834693, 0.336018006192, 0.531023951897, 0.847617706009", \
                        "0.0276443745805, 0.0294969315496, 0.0324189519598, 0.0369901867784, 0.0441262996929, 0.0553280761034, 0.0730849910963, 0.101498762537, 0.147273039086, 0.221287464902, 0.341167226807, 0.535507632875, 0.851682089742", \
                        "0.0358861341607, 0.0378596409033, 0.0407189027209, 0.0451465909123, 0.0522231783472, 0.0634221552344, 0.0811966473854, 0.109633162019, 0.155435991316, 0.229505661223, 0.349514456578, 0.544113474643, 0.860072956915", \
                        "0.0466728431227, 0.0492609323516, 0.0530694917976, 0.0585192793559, 0.0661117501052, 0.0771593987283, 0.0949089433633, 0.123358514626, 0.169182181551, 0.243287356313, 0.363368378007, 0.558126700438, 0.874091481613", \
                        "0.0602336989112, 0.0636609919881, 0.0687158436445, 0.0759560481831, 0.0860417832856, 0.0997349427065, 0.118121907584, 0.146508118723, 0.192326623665, 0.266441264231, 0.386565336702, 0.58142861291, 0.8976338382", \
                        "0.0768369343756, 0.0813991036105, 0.0881448670798, 0.097837302737, 0.111343959858, 0.129651887539, 0.153925729758, 0.185624225822, 0.231323588527, 0.305391100929, 0.425501909351, 0.620403556676, 0.936758007166", \
                        "0.0962796956719, 0.102393105215, 0.111456732876, 0.124501670838, 0.142699690344, 0.167354218468, 0.199938965761, 0.242241662567, 0.296577054805, 0.370999046055, 0.490981187425, 0.685827521074, 1.00221843032", \
                        "0.117190002738, 0.12546341331, 0.137744186396, 0.15543130258, 0.180111620548, 0.213515331993, 0.257548420695, 0.314464489504, 0.387099205633, 0.479231685765, 0.601267654242, 0.795849682248, 1.11209227494", \
                        "0.135922226344, 0.14721588741, 0.163986523972, 0.188151692995, 0.22186459773, 0.267416618745, 0.327300334105, 0.404393619902, 0.502247037243, 0.625507269649, 0.780461509629, 0.981148722716, 1.29689165022", \
                        "0.144907215763, 0.160337122831, 0.183297572082, 0.216431111677, 0.262678586088, 0.325156131058, 0.407112027401, 0.512217921779, 0.644944238973, 0.811137560555, 1.01856241996, 1.27762748297, 1.60813168233", \
                        "0.129884670872, 0.15086255018, 0.182171799408, 0.227473585887, 0.29087269682, 0.376691880956, 0.489286699711, 0.633388386557, 0.814616204022, 1.04027824234, 1.32011547034, 1.66710687804, 2.0986004832", \
                        "0.0655442972226, 0.0937477656736, 0.136043087925, 0.197437922174, 0.283766534782, 0.401126887265, 0.555634671532, 0.753663333071, 1.00234704597, 1.31077522561, 1.69101428586, 2.15939608203, 2.73763597889");
                }
                rise_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0167847251988, 0.0281727, 0.0472871020075, 0.0793701, 0.133220531266, 0.223607, 0.375318117504, 0.629961, 1.05737215963, 1.77477, 2.97890080399, 5");
                    index_2 ("0.0005, 0.000812142228923, 0.00131915, 0.00214266762553, 0.00348029, 0.00565297815241, 0.00918204, 0.0149142214278, 0.0242249, 0.0393480812589, 0.0639124, 0.103811891843, 0.16862");
                    values ("0.0470441461077, 0.0563988404005, 0.0715508394509, 0.0960784185229, 0.135776485349, 0.200054842017, 0.30426850905, 0.47342280969, 0.74805961811, 1.19398220418, 1.91824434853, 3.09456870954, 5.00521312136", \
                        "0.0470601266714, 0.0564077357824, 0.0715552202783, 0.096081112787, 0.135776105835, 0.200058806094, 0.304264071722, 0.473398176219, 0.748056876466, 1.1939972999, 1.91824611425, 3.0945462317, 5.00520731495", \
                        "0.0470784621894, 0.0564210099927, 0.0715610349175, 0.0960812659999, 0.135778485391, 0.200060926473, 0.304264916929, 0.473400702553, 0.748050686371, 1.19400443042, 1.91823827922, 3.09457897071, 5.00520427712", \
                        "0.0471056680036, 0.056441588532, 0.071572723289, 0.0960871084578, 0.135777623478, 0.200060392752, 0.304275553616, 0.473397789563, 0.748054344652, 1.19399771752, 1.91824959451, 3.09457562403, 5.00523815367", \
                        "0.0472693769993, 0.0565512610886, 0.0716312181786, 0.0961075072723, 0.135782043518, 0.200063255133, 0.304270769609, 0.47339783501, 0.748055658608, 1.19400258133, 1.91824458357, 3.09457550156, 5.00521985623", \
                        "0.0499776015712, 0.0585842274629, 0.0727537656483, 0.0964931888143, 0.135852090466, 0.200065016044, 0.304268934453, 0.473425843025, 0.74805807722, 1.19400678471, 1.91824516363, 3.09456855168, 5.00523594044", \
                        "0.0600834408385, 0.0678978783504, 0.0809133955233, 0.102761969839, 0.139369262018, 0.200754053774, 0.304273454885, 0.473442831226, 0.748058331423, 1.19401115083, 1.91824475259, 3.09457398533, 5.00523955418", \
                        "0.0751611798596, 0.084388540343, 0.0987159323991, 0.12074096683, 0.153860349724, 0.210880341385, 0.308252627455, 0.473509010894, 0.748068449907, 1.19401462427, 1.91825380372, 3.09456429693, 5.00524043217", \
                        "0.102004404136, 0.112048389476, 0.127484455017, 0.150991030762, 0.186655670402, 0.240502239864, 0.329162411853, 0.483915273016, 0.748962264352, 1.19401435584, 1.91826075577, 3.09458012609, 5.00522893823", \
                        "0.147426473773, 0.158893319399, 0.176230581194, 0.20205723499, 0.240392893596, 0.297793055863, 0.384975555693, 0.524263769201, 0.770867688545, 1.19734788569, 1.91825817316, 3.09457502076, 5.00524074453", \
                        "0.218860206632, 0.232617799277, 0.253288956746, 0.283587268399, 0.327232167843, 0.390182535007, 0.482951387263, 0.623365814269, 0.845287480215, 1.23946737419, 1.92669663063, 3.09458386363, 5.00522811343", \
                        "0.320181877723, 0.33735621811, 0.363541453764, 0.401994850151, 0.456477490739, 0.531973796799, 0.637183332538, 0.78881821132, 1.01641381674, 1.37273102012, 2.0046150112, 3.11331377876, 5.0052348396", \
                        "0.449522848273, 0.471749236986, 0.506336022255, 0.557880284525, 0.631108322679, 0.730774636075, 0.863451331119, 1.04180566803, 1.29228388204, 1.66341989737, 2.23896012111, 3.2541425547, 5.04412690883");
                }
                fall_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0167847251988, 0.0281727, 0.0472871020075, 0.0793701, 0.133220531266, 0.223607, 0.375318117504, 0.629961, 1.05737215963, 1.77477, 2.97890080399, 5");
                    index_2 ("0.0005, 0.000812142228923, 0.00131915, 0.00214266762553, 0.00348029, 0.00565297815241, 0.00918204, 0.0149142214278, 0.0242249, 0.0393480812589, 0.0639124, 0.103811891843, 0.16862");
                    values ("0.0145121042405, 0.0166197538721, 0.0199821519137, 0.0253721517527, 0.0340441406584, 0.0480883888466, 0.0709287492331, 0.108111406657, 0.16866774264, 0.267141291103, 0.427154512331, 0.687028197642, 1.10925131274", \
                        "0.0143269463239, 0.0164762630937, 0.0198833250395, 0.0253084447713, 0.0340078595406, 0.0480652159075, 0.0709189769016, 0.108116245449, 0.168658102089, 0.267115151721, 0.427113129275, 0.687012573926, 1.10925273692", \
                        "0.014352420502, 0.016361853635, 0.0196439160813, 0.0251056856376, 0.0339045560654, 0.0480216209553, 0.0709002090131, 0.108113618435, 0.168671392224, 0.267120460199, 0.427155413421, 0.68707906612, 1.10922264353", \
                        "0.0167146304599, 0.0183624892956, 0.0211681490215, 0.0259411041565, 0.0340492176441, 0.0478679321157, 0.0708482807396, 0.108099282749, 0.168666649569, 0.267140530495, 0.427159212989, 0.687011825093, 1.10924642966", \
                        "0.0221832252657, 0.0240508118634, 0.0268032189171, 0.0307217539259, 0.0375524524432, 0.0497340338079, 0.0711043675693, 0.108061767781, 0.168665998812, 0.267134769612, 0.427117290725, 0.687005797974, 1.10924912566", \
                        "0.0299567867175, 0.0323659275879, 0.0358850231466, 0.0409205086407, 0.0479772180002, 0.0581238805487, 0.0764981741597, 0.1097844591, 0.168634316282, 0.267140877216, 0.427155996839, 0.687079449746, 1.10926238967", \
                        "0.0413225114539, 0.0444978350366, 0.0491052017883, 0.0556198932526, 0.0646333663698, 0.076919029632, 0.0935111272473, 0.121485282037, 0.173632521626, 0.267281597338, 0.427143788943, 0.687097282212, 1.10925334599", \
                        "0.0579686848369, 0.0622485492913, 0.0684050416188, 0.0770069909742, 0.0887479062749, 0.104500981016, 0.125454602317, 0.153246345604, 0.196383223053, 0.278518056319, 0.428145275612, 0.687027065689, 1.10926378196", \
                        "0.0824725226767, 0.0883322343683, 0.0966986211582, 0.108272023091, 0.123837153207, 0.144388330176, 0.171288495104, 0.206441572934, 0.252570233785, 0.320461391331, 0.450453319877, 0.690059525765, 1.10925314091", \
                        "0.118501991715, 0.126675522177, 0.13826512683, 0.154122275332, 0.175146008167, 0.202433126142, 0.237528475152, 0.282688905785, 0.341114123853, 0.41733685768, 0.52562804986, 0.732153631247, 1.11653125631", \
                        "0.170958459287, 0.182555481472, 0.198924900754, 0.221133765183, 0.250181039909, 0.287210363382, 0.333900914113, 0.39284845883, 0.46794391908, 0.564567243031, 0.690259338218, 0.864403859099, 1.19352894004", \
                        "0.246212841073, 0.262870726329, 0.286339455532, 0.31802555594, 0.359094476799, 0.410681889071, 0.474384880967, 0.553010661031, 0.651136111811, 0.775453210608, 0.935030708789, 1.14217096439, 1.42400585133", \
                        "0.353231274216, 0.377145868629, 0.410865553707, 0.456431054551, 0.515379094982, 0.58887306044, 0.678271089574, 0.786146446756, 0.917438755659, 1.08016778999, 1.28560999395, 1.54881729531, 1.89039125493");
                }
            }
        }
    }
}
