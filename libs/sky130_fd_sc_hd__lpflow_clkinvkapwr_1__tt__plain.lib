/* usable-droop NLDM tables: corner tt, netlist plain, supply 1.8 V;
   units, thresholds, slew derate, process and temperature read from the kit Liberty sky130_fd_sc_hd__tt_025C_1v80. */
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
            capacitance : 0.00245225711567;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000820746611324, 0.00134725, 0.00221150322914, 0.00363017, 0.00595889851846, 0.00978149, 0.0160562419868, 0.0263562, 0.0432635599527, 0.0710169, 0.116573748758, 0.191355");
                    values ("0.0132512544158, 0.0148908061602, 0.0174804854507, 0.0215372912717, 0.0279687479923, 0.0383067971826, 0.0550954175731, 0.0825246821759, 0.12745985776, 0.201163503356, 0.322110593448, 0.520620741457, 0.846459346376", \
                        "0.015571262817, 0.017160070109, 0.0197176984146, 0.0237711249845, 0.030227678179, 0.0406051355441, 0.0574313502015, 0.0848896770427, 0.129845998245, 0.203563485276, 0.32451945059, 0.523035149414, 0.848877226752", \
                        "0.0191940902433, 0.0207556912087, 0.0232481149186, 0.0272641954684, 0.0337195262948, 0.0441262467422, 0.0609904692601, 0.0884849784541, 0.133469083369, 0.207205925104, 0.32817463337, 0.526698435842, 0.852545632407", \
                        "0.0233709741889, 0.0255820650144, 0.0286735953795, 0.0327066672307, 0.0391256706346, 0.0495309554596, 0.0664250661712, 0.0939573798589, 0.13897509683, 0.212737291177, 0.333723688415, 0.532259234972, 0.858113767348", \
                        "0.0286700913034, 0.0314686808485, 0.035358024435, 0.040615678374, 0.0474777183334, 0.0578388301993, 0.0747340971337, 0.10229506868, 0.147348186183, 0.221141315685, 0.342150840979, 0.540702155114, 0.866567146771", \
                        "0.0353108668167, 0.0388880197011, 0.0438461791469, 0.0505100426562, 0.0592753912394, 0.0706014618193, 0.0874514035089, 0.115010968232, 0.160089406796, 0.233914322472, 0.354951488128, 0.553523409681, 0.879402443738", \
                        "0.0435496319508, 0.0481474404895, 0.0545132226799, 0.0630384745517, 0.0741765633943, 0.0885256790791, 0.106914627851, 0.134422301135, 0.179494294378, 0.253339093448, 0.374402570263, 0.572997767508, 0.898894137434", \
                        "0.0537599162361, 0.0596486742437, 0.0678182822867, 0.0787692681843, 0.0930367462227, 0.111293349964, 0.134467416852, 0.164058224541, 0.209066981335, 0.282894924074, 0.403969059892, 0.602583185719, 0.928497296351", \
                        "0.0665180539886, 0.0739763084719, 0.0843806391768, 0.0984081653172, 0.116727294655, 0.140111534384, 0.169584554058, 0.206645426343, 0.254145644329, 0.32789063521, 0.448931018613, 0.647542298758, 0.973465401471", \
                        "0.0827183409897, 0.0920305742493, 0.10513068921, 0.122939985805, 0.146357672206, 0.176341470203, 0.214063014428, 0.261153042448, 0.320045482101, 0.396411485732, 0.517335271955, 0.715885708712, 1.04178581404", \
                        "0.103664101744, 0.115140077066, 0.131427161823, 0.153755308439, 0.183409862365, 0.221693919953, 0.270034645561, 0.330257015789, 0.404989061571, 0.49820125143, 0.621437802484, 0.819818933981, 1.14561837176", \
                        "0.131253579162, 0.145276094647, 0.165277760109, 0.192928585573, 0.230032500128, 0.278467123368, 0.340162708421, 0.417303524882, 0.512796513284, 0.630901184617, 0.778089910146, 0.977933837433, 1.30348289983", \
                        "0.168302198469, 0.185259636871, 0.209597685783, 0.243486600904, 0.289374784343, 0.349937827601, 0.427988029529, 0.526453538881, 0.648741240788, 0.799515253989, 0.985689043653, 1.21781521571, 1.54358045577");
                }
                cell_fall ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000820746611324, 0.00134725, 0.00221150322914, 0.00363017, 0.00595889851846, 0.00978149, 0.0160562419868, 0.0263562, 0.0432635599527, 0.0710169, 0.116573748758, 0.191355");
                    values ("0.0152004417331, 0.017243342508, 0.020444789186, 0.0254279413204, 0.033214035236, 0.0455614928411, 0.0654542955485, 0.0978315095214, 0.15079367448, 0.237612595902, 0.380052220878, 0.61381806709, 0.997515172087", \
                        "0.0167092106512, 0.0187167457109, 0.0219049012484, 0.0269197915999, 0.0347862452492, 0.0472353773958, 0.0672210862494, 0.0996689104331, 0.152678938641, 0.239528838781, 0.381988161784, 0.615766238356, 0.999470783669", \
                        "0.0193314033527, 0.0212732624245, 0.0244019070873, 0.0293953823682, 0.0373022351775, 0.0498424443272, 0.0699325039196, 0.102469203023, 0.155544515447, 0.242438522484, 0.384926296842, 0.61872221893, 1.0024379428", \
                        "0.0224544684929, 0.0249367224043, 0.0284971261975, 0.0334571368392, 0.0413353663808, 0.0539236351488, 0.0741094205308, 0.106747622869, 0.159906456085, 0.246860326379, 0.389388205063, 0.623209920054, 1.00694182151", \
                        "0.0260194137425, 0.0290829352359, 0.0334697451756, 0.0395639453902, 0.0477822135508, 0.0603340654949, 0.0805695745218, 0.113302002206, 0.166555849031, 0.253585839096, 0.396167787672, 0.630025437694, 1.01378044063", \
                        "0.0299614537582, 0.0337595274496, 0.0391935141512, 0.0467329962857, 0.056927494748, 0.0704100762587, 0.0905946628303, 0.123370904573, 0.176709998466, 0.26382518764, 0.406474503811, 0.640379801557, 1.02416644984", \
                        "0.0340663713993, 0.0388040530681, 0.0455677082287, 0.054934051107, 0.0675830514931, 0.0843245415231, 0.106181335586, 0.138882337245, 0.192248719586, 0.279433525352, 0.422154152616, 0.656116296608, 1.03994318693", \
                        "0.0379377335622, 0.0438586325488, 0.0523040640967, 0.0639872955939, 0.0797351564352, 0.100544139341, 0.127667110186, 0.162830473735, 0.216081001535, 0.303263712578, 0.446030425684, 0.680045884642, 1.06391669703", \
                        "0.0409625147677, 0.0483447156821, 0.0588803080868, 0.0734642331907, 0.0931149189949, 0.119047050012, 0.152786352765, 0.196312580815, 0.252714436241, 0.339716670318, 0.482435168244, 0.716463116555, 1.10036309634", \
                        "0.0422157681861, 0.0513672946782, 0.0644496548937, 0.0825959095733, 0.107094109664, 0.1394459671, 0.18150283674, 0.235653205291, 0.305052576573, 0.395585594162, 0.538022793202, 0.771934733382, 1.1558001124", \
                        "0.0403171561231, 0.0515796934188, 0.0677105225646, 0.090151140683, 0.120555931654, 0.160838553525, 0.213286479198, 0.280779344279, 0.367099887571, 0.477289073923, 0.623066925052, 0.856549071081, 1.24019902102", \
                        "0.0331372435051, 0.0468932137855, 0.0666362902952, 0.0941867898907, 0.131673256074, 0.181584800464, 0.246835161976, 0.330971991783, 0.438536649793, 0.575538849132, 0.750036153281, 0.985841063664, 1.36884490917", \
                        "0.0173765294899, 0.0340463912619, 0.0580424006271, 0.0916364099779, 0.137532390841, 0.198956296169, 0.279726612488, 0.384366331039, 0.518431543977, 0.689106172601, 0.905954278889, 1.18185012972, 1.56524831348");
                }
                rise_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000820746611324, 0.00134725, 0.00221150322914, 0.00363017, 0.00595889851846, 0.00978149, 0.0160562419868, 0.0263562, 0.0432635599527, 0.0710169, 0.116573748758, 0.191355");
                    values ("0.00753596607372, 0.00954500025241, 0.0128254217323, 0.0182057559168, 0.0270257728378, 0.0415008364433, 0.0652560141087, 0.10424333322, 0.168238427431, 0.273283906113, 0.445713043605, 0.728752657199, 1.19335926863", \
                        "0.00759726915186, 0.00955106093738, 0.0128222890405, 0.0182047384177, 0.0270264320119, 0.0415006008469, 0.0652560119381, 0.104242713267, 0.168238170684, 0.273283777034, 0.445712912448, 0.72875259844, 1.19335924384", \
                        "0.0089990794572, 0.0104807352212, 0.0132168154995, 0.0182073700188, 0.0270269522082, 0.0415004926008, 0.0652555025078, 0.104242374859, 0.168237896036, 0.273283610035, 0.445712994997, 0.728752683488, 1.19335920975", \
                        "0.0119438999119, 0.0129880817994, 0.015172234906, 0.0194396896247, 0.0273129007794, 0.0415020202885, 0.0652532315029, 0.104243816656, 0.168238900989, 0.273284143155, 0.44571328492, 0.728752803185, 1.19335928436", \
                        "0.0149244596699, 0.0167795881649, 0.0193499809844, 0.02268428696, 0.0294747620351, 0.0422239365652, 0.0652541404608, 0.104243456108, 0.16823849971, 0.273283857351, 0.445712891399, 0.728752633953, 1.19335921855", \
                        "0.0191339494478, 0.0213155848072, 0.0244175207433, 0.0288397451607, 0.0346165860281, 0.0456120956809, 0.0664821610189, 0.104243769913, 0.16823885785, 0.2732840607, 0.445713112285, 0.728752645383, 1.19335925284", \
                        "0.0250262900549, 0.0276770734686, 0.031413097897, 0.0366022655889, 0.0437679930754, 0.0534706961816, 0.0715731013614, 0.106002624435, 0.168238499149, 0.27328395884, 0.445713285714, 0.728752828931, 1.19335927265", \
                        "0.0328199833574, 0.0362194913453, 0.0409209507485, 0.04727608691, 0.0558042353543, 0.0673528455732, 0.083330003648, 0.113413793121, 0.17048738107, 0.273283725132, 0.445713044665, 0.728752766086, 1.19335914528", \
                        "0.0429653116677, 0.0473801239025, 0.0534521659256, 0.0615406164473, 0.0721254537418, 0.0859943720846, 0.104489479657, 0.130737205601, 0.180997933381, 0.275874107266, 0.44571306865, 0.728752774414, 1.19335916104", \
                        "0.0560914455798, 0.0617917392945, 0.06968961549, 0.0802016949235, 0.0937652090858, 0.111070524236, 0.133371986505, 0.162895467511, 0.206237607542, 0.290440598132, 0.448365403055, 0.728752798065, 1.19335918098", \
                        "0.0733437475344, 0.0805405832184, 0.0906671775688, 0.10431004837, 0.121965634736, 0.14419747652, 0.172077882078, 0.207691050963, 0.254729581902, 0.326845423287, 0.468071819703, 0.731047735558, 1.1933592115", \
                        "0.0965080103218, 0.105388894984, 0.118086583611, 0.135491629127, 0.158356921442, 0.18729421286, 0.223136129987, 0.267633156503, 0.324258485818, 0.39916217096, 0.520088079631, 0.756973272905, 1.19482025521", \
                        "0.128384196071, 0.139089854245, 0.154641746931, 0.176353818587, 0.205439324124, 0.242898382527, 0.289550962971, 0.346695564072, 0.417278097577, 0.507112604317, 0.626419771759, 0.830592771762, 1.22772652808");
                }
                fall_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000820746611324, 0.00134725, 0.00221150322914, 0.00363017, 0.00595889851846, 0.00978149, 0.0160562419868, 0.0263562, 0.0432635599527, 0.0710169, 0.116573748758, 0.191355");
                    values ("0.00761206558605, 0.00977181868235, 0.0133194498698, 0.0191568560844, 0.0287523197461, 0.044504985003, 0.070362457697, 0.112811219395, 0.182492184449, 0.29687396612, 0.484632457577, 0.792835186652, 1.2987483479", \
                        "0.00760981869237, 0.00976336510347, 0.013313791466, 0.0191548624643, 0.0287490124986, 0.0445017356441, 0.0703622724766, 0.112810599235, 0.182491533596, 0.296873591648, 0.484632204728, 0.792835277162, 1.2987484753", \
                        "0.00848095165907, 0.0102661733595, 0.0134595077028, 0.0191540668886, 0.0287479534111, 0.0445009742166, 0.0703612436593, 0.112810358166, 0.182492180223, 0.296873951865, 0.484632463279, 0.792835160033, 1.29874834185", \
                        "0.0108592734677, 0.0124472539577, 0.0150916709567, 0.019993979666, 0.0288647223457, 0.0445018863937, 0.0703611499359, 0.112811355766, 0.182491654222, 0.296873495497, 0.484632353887, 0.792835267692, 1.29874847755", \
                        "0.0138513064323, 0.0159521912952, 0.0189519020635, 0.0231352260339, 0.0308100234629, 0.0450043992029, 0.0703629251031, 0.112810557882, 0.182492115695, 0.296873952351, 0.484632528487, 0.792835130416, 1.29874844973", \
                        "0.0179240376396, 0.0204961513465, 0.0241380511941, 0.0292085541596, 0.0361368985268, 0.0484128585694, 0.0714265691697, 0.112809767501, 0.182492163168, 0.29687369872, 0.484632317143, 0.792835279067, 1.29874845614", \
                        "0.0233506039944, 0.0265537552717, 0.0310355296168, 0.0371983318515, 0.0455649090283, 0.0569080511237, 0.0768715784122, 0.114554503771, 0.182491956182, 0.29687392363, 0.48463247081, 0.792835269296, 1.29874846764", \
                        "0.030472780599, 0.034510835969, 0.0401269052075, 0.0477431782988, 0.0579338507837, 0.0715283353667, 0.0899259652991, 0.122800839639, 0.184941329353, 0.296873943236, 0.484632482785, 0.792835274895, 1.29874845123", \
                        "0.0397755271644, 0.0448789809518, 0.051963867513, 0.0615050105637, 0.0741257903099, 0.090708004026, 0.112576190302, 0.142388201586, 0.196971674266, 0.29991975338, 0.484632300719, 0.792835122827, 1.29874844019", \
                        "0.0520340918219, 0.0584332107108, 0.0673412799859, 0.0793533771591, 0.0951623665972, 0.115707114356, 0.14238426795, 0.177340648336, 0.225874352468, 0.316962929745, 0.487985093396, 0.792835135031, 1.2987484714", \
                        "0.0684405767844, 0.0763440171398, 0.0874319897359, 0.102488382561, 0.122364306242, 0.148090737492, 0.181135905131, 0.223749289288, 0.27942513852, 0.359058572505, 0.511485637283, 0.795996980764, 1.29874846218", \
                        "0.0907594120292, 0.10038704423, 0.114013795169, 0.132694799028, 0.157568068901, 0.18988927438, 0.231255016678, 0.284002966647, 0.351782041368, 0.440287313803, 0.572126493722, 0.82749717947, 1.30107018599", \
                        "0.121682869662, 0.133236808853, 0.149766322097, 0.17266991619, 0.203496810596, 0.243934215212, 0.295895603208, 0.36188095284, 0.445670122885, 0.553207561072, 0.693783142731, 0.913973588052, 1.34188656254");
                }
            }
        }
    }
}
