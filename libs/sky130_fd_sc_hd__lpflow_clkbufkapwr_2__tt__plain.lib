/* usable-droop NLDM tables: corner tt, netlist plain, supply 1.8 V;
   units, thresholds, slew derate, process and temperature read from the kit Liberty sky130_fd_sc_hd__tt_025C_1v80.
   Supply on KAPWR (the outputs' related_power_pin, the rail the runs swept); held: VGND at 0 V, VPWR at 1.8 V; wells on their rails.
   max_transition (every pin) and max_capacitance (every output) are the largest input slew and
   load characterised: the tables' own ends, not limits of the cell. */
library ("usable_droop_sky130_fd_sc_hd__lpflow_clkbufkapwr_2__tt__plain") {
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
    cell ("sky130_fd_sc_hd__lpflow_clkbufkapwr_2") {
        area : 5.0048;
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
            capacitance : 0.00170838954892;
            max_transition : 1.5;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : output;
            function : "(A)";
            power_down_function : "(!KAPWR+VGND)";
            max_transition : 1.5;
            max_capacitance : 0.281992;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000847699828949, 0.00143719, 0.00243661432681, 0.00413104, 0.00700377006818, 0.0118742, 0.0201314960393, 0.0341309, 0.057865582144, 0.0981054, 0.166327802717, 0.281992");
                    values ("0.0454854226306, 0.0475101964851, 0.050618931358, 0.0553576871088, 0.0626417970894, 0.0740852426747, 0.0926150780943, 0.123378061281, 0.175109406605, 0.262544032894, 0.410594134771, 0.661521727564, 1.08717682247", \
                        "0.0472354046634, 0.049259890995, 0.0523674414662, 0.0571027506295, 0.0643811550995, 0.0758228188122, 0.0943577843637, 0.125129871809, 0.176869794736, 0.264316491249, 0.412398258606, 0.663326744184, 1.08876089255", \
                        "0.0499699813834, 0.0519923435144, 0.0550960547438, 0.0598226822049, 0.0670859886874, 0.0785159384518, 0.0970533822335, 0.127839313245, 0.179593837255, 0.267054645865, 0.415162400262, 0.666175580437, 1.0917065496", \
                        "0.0542478758122, 0.0562657719374, 0.0593584818761, 0.0640654760997, 0.0712987876237, 0.0827043937738, 0.101240533526, 0.132047970721, 0.183831766113, 0.271320699521, 0.419467436118, 0.67056659018, 1.09618729805", \
                        "0.0608926697509, 0.0628922566889, 0.0659611529329, 0.0706373042713, 0.0778362189953, 0.089216154382, 0.10775243455, 0.138591362806, 0.19041960514, 0.277950054187, 0.42611833463, 0.677158598898, 1.10258641367", \
                        "0.0704305108952, 0.072456157533, 0.0755414910984, 0.0802225602371, 0.0874135694914, 0.0987768775976, 0.117305756944, 0.148164222916, 0.200035386645, 0.287609811167, 0.435814134163, 0.68689694364, 1.11235186558", \
                        "0.0817859028488, 0.0839480453521, 0.0872033457549, 0.0920670336067, 0.0994284598415, 0.110921726288, 0.129455844127, 0.16030408491, 0.212196103363, 0.299808889088, 0.448056724953, 0.699195408346, 1.12487051156", \
                        "0.0947632211188, 0.0971495472714, 0.100659612264, 0.105785774475, 0.113375728051, 0.12500705873, 0.14368625736, 0.174650329226, 0.226525964936, 0.314150816791, 0.462423899827, 0.713588078012, 1.13930511832", \
                        "0.108884990196, 0.111612862655, 0.115562515098, 0.121146194288, 0.129145268297, 0.141055849201, 0.159816137323, 0.190773251041, 0.242848637284, 0.330461436631, 0.478735044687, 0.729908411794, 1.15561533838", \
                        "0.123252300514, 0.126429804158, 0.130997744545, 0.137339515609, 0.146058260413, 0.158516765949, 0.177525064847, 0.208455804364, 0.260409392659, 0.348246559861, 0.496538661468, 0.747698341653, 1.17340141216", \
                        "0.136307623258, 0.140038471381, 0.145388638294, 0.152760114008, 0.162670264282, 0.176130979924, 0.195716951385, 0.226742279186, 0.278572064323, 0.36626750953, 0.514769926597, 0.765951990149, 1.19161252741", \
                        "0.145516337169, 0.149883663991, 0.156175365797, 0.164824835296, 0.17635954249, 0.191554408183, 0.212342359978, 0.243790126948, 0.295513289523, 0.383039364005, 0.531388797719, 0.782791807857, 1.2084511562", \
                        "0.146816200429, 0.151875630182, 0.159260456299, 0.169437774171, 0.182996953433, 0.200649512763, 0.223766906397, 0.256368208988, 0.308208781582, 0.395528228215, 0.543703499143, 0.794932134091, 1.22083833612");
                }
                cell_fall ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000847699828949, 0.00143719, 0.00243661432681, 0.00413104, 0.00700377006818, 0.0118742, 0.0201314960393, 0.0341309, 0.057865582144, 0.0981054, 0.166327802717, 0.281992");
                    values ("0.056323875902, 0.0582235282641, 0.0610942584692, 0.0653509843404, 0.0715941871949, 0.0807892378096, 0.0947121767071, 0.11674592467, 0.153036164585, 0.214061087362, 0.317284284405, 0.492213618682, 0.788405795638", \
                        "0.0584983296293, 0.0603959376859, 0.0632641358749, 0.0675185288873, 0.0737602523881, 0.0829567639055, 0.0968836649762, 0.118922358685, 0.155219165713, 0.216258162277, 0.319507675172, 0.494364516044, 0.790906896454", \
                        "0.0619001684843, 0.063795622732, 0.0666593503631, 0.0709066352157, 0.0771416574064, 0.086335860076, 0.100265792891, 0.12231074686, 0.158614600736, 0.219665602629, 0.322949211178, 0.49790535541, 0.794209411032", \
                        "0.0672067362082, 0.0690985397167, 0.0719556532799, 0.0761907651265, 0.0824120224036, 0.0915976152431, 0.105530463863, 0.127584922835, 0.163900283289, 0.22496397005, 0.328269503942, 0.503267535741, 0.799821079389", \
                        "0.0754437978785, 0.0773288599324, 0.0801735438246, 0.0843908554781, 0.0905893370227, 0.0997625672865, 0.113699906314, 0.135771812781, 0.17210764985, 0.233192257126, 0.336524456563, 0.511583484132, 0.808343526296", \
                        "0.0881388690897, 0.0900126106919, 0.0928386679233, 0.0970285260682, 0.103203266559, 0.112365623455, 0.126314896231, 0.148416758351, 0.184788377696, 0.245907397416, 0.349275772146, 0.524401227759, 0.821169613176", \
                        "0.107050764491, 0.108944655791, 0.111769142863, 0.115966142066, 0.122144758909, 0.131320553554, 0.145299718943, 0.167441795625, 0.20385510648, 0.265009356733, 0.368393132747, 0.543474060282, 0.840142052175", \
                        "0.131837575241, 0.133942224342, 0.13704257761, 0.141503968222, 0.147981174712, 0.15747579986, 0.171679371274, 0.193916015003, 0.230359520406, 0.291536632149, 0.394953522227, 0.570099220808, 0.866924921253", \
                        "0.163282164545, 0.165680411823, 0.169182204152, 0.174125693129, 0.18102801122, 0.190921232039, 0.205576461768, 0.228287590299, 0.265015882315, 0.326178093873, 0.429579591937, 0.60472092819, 0.901558316956", \
                        "0.202901340066, 0.205685609906, 0.209728654382, 0.21538683323, 0.22310688292, 0.233696052578, 0.248922148664, 0.272007282465, 0.308995439527, 0.370623560949, 0.473993528019, 0.649084884825, 0.945891349757", \
                        "0.252774076934, 0.256013674291, 0.260720527281, 0.267289667162, 0.276168541814, 0.287999539715, 0.304225483338, 0.327988218783, 0.36523772391, 0.426773423066, 0.530646984876, 0.705777165138, 1.00250215307", \
                        "0.315897469123, 0.319655968748, 0.32512691371, 0.332777528793, 0.343088865007, 0.35667461531, 0.374627432641, 0.399602854542, 0.43745449032, 0.498992456673, 0.602616810562, 0.77821041503, 1.07501086878", \
                        "0.396848680664, 0.401163039656, 0.407480867226, 0.416352646683, 0.428343388674, 0.444086945663, 0.464553196607, 0.49169823913, 0.530774255471, 0.592582494059, 0.695962243566, 0.871243087156, 1.16849600098");
                }
                rise_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000847699828949, 0.00143719, 0.00243661432681, 0.00413104, 0.00700377006818, 0.0118742, 0.0201314960393, 0.0341309, 0.057865582144, 0.0981054, 0.166327802717, 0.281992");
                    values ("0.0115258815839, 0.0132752944763, 0.0161807553312, 0.0210630899152, 0.0294190525638, 0.0439041117745, 0.0689957869336, 0.112074345775, 0.185443298544, 0.309921848473, 0.520952493834, 0.87873199387, 1.48528888964", \
                        "0.011526120279, 0.0132759946728, 0.0161821313603, 0.0210645916637, 0.0294202623693, 0.0439046696448, 0.0689963335748, 0.112074332886, 0.185441738321, 0.309922396629, 0.520957204715, 0.878735080375, 1.4852990512", \
                        "0.0115252794573, 0.0132757184109, 0.0161832627023, 0.0210693226921, 0.029426524011, 0.0439093867823, 0.0689976484128, 0.112076315494, 0.185442264719, 0.309924282558, 0.520958615146, 0.878734852064, 1.48529822981", \
                        "0.0115304809764, 0.0132821705037, 0.0161943550459, 0.0210845763197, 0.0294422079879, 0.0439204707738, 0.0690022825347, 0.112077213431, 0.185443898654, 0.309921242229, 0.520960193375, 0.878734036854, 1.48530623183", \
                        "0.011571410454, 0.013329445723, 0.0162449322238, 0.0211341956907, 0.0294824386178, 0.043944496237, 0.0690116275233, 0.112078369412, 0.185445489164, 0.309924914642, 0.520962171521, 0.878730719902, 1.48528750394", \
                        "0.012191213796, 0.0138802969394, 0.0166925163692, 0.0214570989158, 0.0296909221825, 0.0440550756598, 0.0690529014269, 0.112086825119, 0.185443611188, 0.30992677249, 0.520961242821, 0.87873058401, 1.48530085138", \
                        "0.0135437021144, 0.0151876338506, 0.0179439006896, 0.0226158104615, 0.0306391156969, 0.0446745108455, 0.0693554881388, 0.112160037498, 0.185453189962, 0.309923119026, 0.520964061247, 0.878735296444, 1.48529745949", \
                        "0.0155860425608, 0.0171667611079, 0.0197837265385, 0.0242313950485, 0.0319539745683, 0.0456855856483, 0.0700738284619, 0.112586238311, 0.185622247918, 0.309929169676, 0.520963296725, 0.878745587712, 1.4852923637", \
                        "0.0184615597331, 0.0200598150713, 0.022597246531, 0.026788584373, 0.0340813636506, 0.0471892012933, 0.0709765962301, 0.113200569, 0.186021362789, 0.310202930439, 0.520975698122, 0.878746835238, 1.48529638", \
                        "0.0222025267935, 0.0239400690714, 0.0265775639697, 0.0306565965546, 0.0374667028424, 0.0497726800577, 0.0725455715806, 0.113927122763, 0.186514017426, 0.310588760355, 0.521322646583, 0.878765270932, 1.48531430219", \
                        "0.0269216510625, 0.0288926667754, 0.0317983871204, 0.0360661990942, 0.0426379749641, 0.0539963836837, 0.0753671208061, 0.11534904259, 0.18703815964, 0.311003585143, 0.521718016094, 0.879148421684, 1.48533187557", \
                        "0.0327845263662, 0.0350826586854, 0.0384079263656, 0.0431334584198, 0.049948506345, 0.060679678311, 0.0802798048759, 0.118144719775, 0.188192424216, 0.31140695235, 0.522153719018, 0.879573099472, 1.48574309398", \
                        "0.0400298020895, 0.0427481908945, 0.0466588864613, 0.0520975886551, 0.0596142722971, 0.0704691577161, 0.0885420002606, 0.123411226233, 0.190680513236, 0.312314800414, 0.522556427049, 0.880061261906, 1.48619106201");
                }
                fall_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000847699828949, 0.00143719, 0.00243661432681, 0.00413104, 0.00700377006818, 0.0118742, 0.0201314960393, 0.0341309, 0.057865582144, 0.0981054, 0.166327802717, 0.281992");
                    values ("0.0106135124061, 0.0119190787019, 0.0140018850097, 0.0173556035047, 0.0228273695976, 0.0319344731067, 0.0474466863012, 0.0742935603196, 0.120822291118, 0.200724768105, 0.336758116845, 0.567534075148, 0.958784822393", \
                        "0.0106133037976, 0.0119196194771, 0.0140035974803, 0.0173573924165, 0.0228286361166, 0.0319367670737, 0.0474464901158, 0.074292905989, 0.120822872559, 0.200724101262, 0.336758323712, 0.567537796906, 0.958804000891", \
                        "0.0106154694287, 0.011920166209, 0.0140057766873, 0.0173603267506, 0.0228331799531, 0.0319395972326, 0.0474475742073, 0.0742927417886, 0.120822833047, 0.200723869915, 0.336762641084, 0.567541545198, 0.958789623797", \
                        "0.01061682221, 0.011923538564, 0.0140097843219, 0.0173702171749, 0.0228461138266, 0.0319525869337, 0.0474542137294, 0.074295655029, 0.120821244231, 0.200724648702, 0.336764649124, 0.56753004875, 0.958795647119", \
                        "0.0106223772456, 0.0119321459803, 0.0140259005742, 0.0173908142807, 0.0228738261577, 0.0319790792618, 0.0474721110761, 0.074300970391, 0.120824321611, 0.200726362576, 0.33676378133, 0.567534158721, 0.958785681036", \
                        "0.0106574980387, 0.0119728896856, 0.0140719677822, 0.0174487268825, 0.0229321975941, 0.032030697656, 0.0475032635191, 0.0743172147716, 0.120829210393, 0.200725379865, 0.336764195386, 0.567540967958, 0.958803990524", \
                        "0.0112842902951, 0.012537043643, 0.0145618939333, 0.0178447620509, 0.0232442190889, 0.0322561240281, 0.0476406669483, 0.0743843213572, 0.120851168758, 0.200725137908, 0.336755232756, 0.56753312619, 0.95880852733", \
                        "0.0132518280727, 0.0145146003912, 0.016491300401, 0.0196828940849, 0.0249278140714, 0.0336448192836, 0.048615074578, 0.0748738650165, 0.121013146301, 0.200761521666, 0.336759974822, 0.567544333783, 0.958807455801", \
                        "0.0159679523379, 0.0173213232527, 0.0193295983617, 0.0223972684438, 0.0273846708914, 0.0358557337613, 0.0505864846554, 0.0764922609128, 0.121968891, 0.201090921851, 0.336793402909, 0.567540987519, 0.95881482041", \
                        "0.0195435720826, 0.0210776218857, 0.0232848738057, 0.0264597733364, 0.0312585997759, 0.0392530505617, 0.0532519545174, 0.0784483922536, 0.12355039399, 0.202121315685, 0.337339261093, 0.567574437559, 0.958804672733", \
                        "0.0240771947116, 0.0258547029486, 0.0283862588129, 0.0319043949831, 0.0368667131538, 0.044472334358, 0.0576377356077, 0.0815241135081, 0.125272394194, 0.203415563129, 0.338294192489, 0.568324035251, 0.958852987245", \
                        "0.0296926816897, 0.0317540373774, 0.0346985543266, 0.0387387022765, 0.0442237430635, 0.0519800151472, 0.0643168507105, 0.0866779656999, 0.128408677048, 0.204813175008, 0.339275078478, 0.569233007812, 0.959747852356", \
                        "0.0365886397607, 0.0389468212552, 0.0423581999277, 0.0470574664849, 0.0533254276639, 0.0617811404084, 0.0740288191344, 0.094716394772, 0.133856619142, 0.20756980849, 0.340272416512, 0.570109762869, 0.960729258738");
                }
            }
        }
    }
}
