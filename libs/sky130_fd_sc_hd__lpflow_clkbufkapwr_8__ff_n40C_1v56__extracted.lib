/* usable-droop NLDM tables: corner ff, netlist extracted, supply 1.56 V;
   units, thresholds, slew derate, process and temperature read from the kit Liberty sky130_fd_sc_hd__ff_n40C_1v56.
   Supply on KAPWR (the outputs' related_power_pin, the rail the runs swept); held: VGND at 0 V, VPWR at 1.56 V; wells on their rails.
   max_transition of an input is the largest input slew characterised; of an output, the largest
   transition its own tables reach; max_capacitance (every output) is the largest load
   characterised: the tables' own ends, not limits of the cell. */
library ("usable_droop_sky130_fd_sc_hd__lpflow_clkbufkapwr_8__ff_n40C_1v56__extracted") {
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
    cell ("sky130_fd_sc_hd__lpflow_clkbufkapwr_8") {
        area : 13.7632;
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
            capacitance : 0.00409246534979;
            max_transition : 1.5;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : output;
            function : "(A)";
            power_down_function : "(!KAPWR+VGND)";
            max_transition : 1.48264422712;
            max_capacitance : 0.814829;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000926072351385, 0.00171522, 0.00317683312735, 0.00588395, 0.0108979167172, 0.0201845, 0.0373846103852, 0.0692417, 0.128245513603, 0.237529, 0.439938083758, 0.814829");
                    values ("0.0821653828435, 0.0830349069853, 0.0845905027381, 0.0873200948116, 0.0919957870692, 0.0998891006617, 0.113214509152, 0.136214850845, 0.177192653852, 0.251872211229, 0.389322876006, 0.643550682434, 1.11424295923", \
                        "0.0842823783212, 0.0851517337537, 0.086707725318, 0.0894371725163, 0.0941130079706, 0.102006856031, 0.115331621204, 0.138336530048, 0.179324870535, 0.254033709654, 0.391533852919, 0.645325165846, 1.11578223095", \
                        "0.0875094873564, 0.0883788194858, 0.0899348135378, 0.0926640931771, 0.0973399013035, 0.105232891119, 0.118555407369, 0.141556599735, 0.182552562104, 0.257282704514, 0.394813785872, 0.648888414904, 1.11941534682", \
                        "0.0924390137981, 0.0933083491158, 0.094864097358, 0.0975932889253, 0.102268255443, 0.110158044552, 0.123471059936, 0.146458392568, 0.187452462682, 0.262203401074, 0.399774101611, 0.653936545081, 1.12406653431", \
                        "0.0999885269855, 0.100857584012, 0.102412310741, 0.105140666673, 0.109811535559, 0.117689612748, 0.13097844358, 0.153933685564, 0.194914417424, 0.269686242177, 0.407306762955, 0.661550710239, 1.13203662109", \
                        "0.111580797135, 0.112447861415, 0.113998629022, 0.116718050644, 0.121373390868, 0.129222968062, 0.142470163851, 0.165378374537, 0.206337024622, 0.281140428645, 0.41883186411, 0.673203779049, 1.14398419992", \
                        "0.129354097324, 0.130214732219, 0.131756325653, 0.134461521544, 0.139097668835, 0.146919402254, 0.16013219523, 0.183001521741, 0.223935432085, 0.298759271723, 0.436515854389, 0.690924108012, 1.16145349651", \
                        "0.154959247471, 0.155844095872, 0.157420914343, 0.160170740026, 0.164855483454, 0.172708768753, 0.185927118717, 0.20876138212, 0.249643963201, 0.324455616655, 0.462259204677, 0.716752896707, 1.187498053", \
                        "0.187322846346, 0.188276532647, 0.189971453176, 0.192910053816, 0.197867653896, 0.206053856454, 0.219582557178, 0.242601327355, 0.283410096122, 0.358106379144, 0.495886144214, 0.750429660984, 1.2213268611", \
                        "0.227236308163, 0.228308641152, 0.230204541909, 0.233460530683, 0.238864011759, 0.247586471399, 0.261623694461, 0.284957268048, 0.325892502922, 0.400551390525, 0.53816282841, 0.792666213335, 1.26355753117", \
                        "0.275814645094, 0.277051604027, 0.279233570538, 0.28296837608, 0.289094186144, 0.298747322717, 0.313716543072, 0.337688333297, 0.378759273473, 0.453270669526, 0.590888188862, 0.845192559886, 1.3160216866", \
                        "0.333943434303, 0.335392603241, 0.337946646615, 0.342303019522, 0.349423649538, 0.360520115166, 0.377178818976, 0.402489398328, 0.44405308901, 0.518324109822, 0.655635841908, 0.909955833638, 1.38056620545", \
                        "0.401661892678, 0.40338339664, 0.406413790435, 0.411577477319, 0.419992729255, 0.433042397375, 0.452339508614, 0.480327119759, 0.523307263815, 0.597496301691, 0.734250851575, 0.988214054963, 1.458770299");
                }
                cell_fall ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000926072351385, 0.00171522, 0.00317683312735, 0.00588395, 0.0108979167172, 0.0201845, 0.0373846103852, 0.0692417, 0.128245513603, 0.237529, 0.439938083758, 0.814829");
                    values ("0.128211196654, 0.128997001562, 0.130390763823, 0.132792997005, 0.136786122938, 0.143147212388, 0.152918834631, 0.167691126373, 0.190374415314, 0.226872321675, 0.289312614743, 0.402033261102, 0.611925667933", \
                        "0.130638900328, 0.131424713087, 0.132817351118, 0.13521993088, 0.13921390588, 0.145577377238, 0.155351933623, 0.170130991922, 0.192827185519, 0.229350629036, 0.291908388549, 0.404838550888, 0.613732109228", \
                        "0.134378276784, 0.135163328852, 0.13655613307, 0.138958581289, 0.142951300499, 0.149314799554, 0.159090618012, 0.173873792823, 0.196577919567, 0.23311830536, 0.295727307461, 0.40879645224, 0.617282415596", \
                        "0.14014087989, 0.140925884582, 0.142317347715, 0.144718459526, 0.148709131297, 0.155069862324, 0.164842599877, 0.179628221484, 0.202340067811, 0.238893737229, 0.301533364428, 0.414740478141, 0.623536624606", \
                        "0.14902778505, 0.149811740616, 0.151202749505, 0.153601781191, 0.157589580711, 0.163944425282, 0.173710796622, 0.188493174807, 0.211211152954, 0.247775497445, 0.310439617248, 0.423708618461, 0.632707821597", \
                        "0.162722158801, 0.163506286197, 0.16489620697, 0.167293616987, 0.171278812663, 0.177631202647, 0.187387396904, 0.202161992862, 0.224880259222, 0.261457152664, 0.324141756195, 0.437458293697, 0.646584273423", \
                        "0.183809331903, 0.184592623821, 0.185981227664, 0.188375154474, 0.192353056288, 0.198690495012, 0.208435558938, 0.223200955707, 0.245927600279, 0.282515873108, 0.345226372491, 0.458580869696, 0.667827741266", \
                        "0.216195443561, 0.216976873119, 0.218362293365, 0.220750499022, 0.224718449852, 0.231041240073, 0.240770665919, 0.255531698912, 0.278277581098, 0.31488679674, 0.377631215181, 0.491031280431, 0.700380737316", \
                        "0.265865685218, 0.266645521722, 0.268027412223, 0.270411131078, 0.274371532611, 0.280685495969, 0.290408697131, 0.305172151789, 0.327943296484, 0.364583710241, 0.427368875598, 0.540823085994, 0.750264490429", \
                        "0.33872541778, 0.339568552023, 0.341059862823, 0.343615610218, 0.347828627745, 0.354469344201, 0.364534758727, 0.379556952039, 0.402504774459, 0.439259030572, 0.502059774474, 0.615494420159, 0.824876773553", \
                        "0.435787049001, 0.436767284079, 0.438496189488, 0.441450204644, 0.446294824326, 0.453876672878, 0.465250809212, 0.48189049785, 0.506390977287, 0.544270396226, 0.607340129084, 0.720587045895, 0.929847686468", \
                        "0.564097226569, 0.565257622834, 0.567301031918, 0.570780907833, 0.576454041781, 0.585269620024, 0.598378097514, 0.617298884173, 0.644410049084, 0.684578209233, 0.749118426299, 0.862643009152, 1.07138231595", \
                        "0.733711438697, 0.735112524845, 0.737573224695, 0.741748680445, 0.74851654532, 0.758944885445, 0.774304088873, 0.796236593203, 0.827134843155, 0.871198940323, 0.9383522234, 1.05242522054, 1.26117853622");
                }
                rise_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000926072351385, 0.00171522, 0.00317683312735, 0.00588395, 0.0108979167172, 0.0201845, 0.0373846103852, 0.0692417, 0.128245513603, 0.237529, 0.439938083758, 0.814829");
                    values ("0.0223229407026, 0.0230375770322, 0.0243576481522, 0.0267950851459, 0.0312795854548, 0.0395876509866, 0.0551696075007, 0.0847835716912, 0.141058952181, 0.246744943334, 0.443256351353, 0.807395728522, 1.48186658188", \
                        "0.022321383887, 0.0230385272694, 0.0243615763087, 0.0267977485373, 0.0312785220776, 0.0395876176335, 0.055169492157, 0.0847860159909, 0.141061657461, 0.246745444372, 0.443258779829, 0.807393961032, 1.48185525929", \
                        "0.0223241138479, 0.0230367743327, 0.0243609345011, 0.0267964898186, 0.0312782707228, 0.0395877919844, 0.0551702501164, 0.0847847054262, 0.141063246756, 0.246747631155, 0.443256197758, 0.807400938638, 1.48186313936", \
                        "0.0223212419547, 0.0230403101924, 0.0243590668399, 0.0267949588864, 0.0312804173913, 0.0395890764863, 0.0551739671812, 0.0847892187989, 0.141063875786, 0.246748846958, 0.443261981776, 0.807402422317, 1.48185956859", \
                        "0.0223256201386, 0.0230381291475, 0.024361616595, 0.0267994981983, 0.0312851628731, 0.0395964988399, 0.0551814167942, 0.0847974728978, 0.141068825653, 0.246749701967, 0.443263270261, 0.807404162952, 1.48185737564", \
                        "0.0223330151032, 0.0230485100234, 0.024371260777, 0.0268135171309, 0.0313062591229, 0.039623357652, 0.0552104972877, 0.084817099525, 0.141073640437, 0.246751868535, 0.443269622981, 0.807413211034, 1.48185004295", \
                        "0.0224313161844, 0.0231497952541, 0.0244731402569, 0.0269111573103, 0.0314006975611, 0.0397037056709, 0.0552725931184, 0.0848527190015, 0.141086801071, 0.246751352647, 0.443272107234, 0.80741325119, 1.48186806113", \
                        "0.0239521234609, 0.0246159591106, 0.0258477189399, 0.0281517210848, 0.0324363601716, 0.0404731073465, 0.0557432979778, 0.0850773676164, 0.141156547382, 0.246766616964, 0.443272020602, 0.807409208788, 1.48186754532", \
                        "0.027437878713, 0.0280611407648, 0.0292255506438, 0.0313922027804, 0.0354510169308, 0.0431047567458, 0.0577971471148, 0.0863199028533, 0.141676683531, 0.246850442522, 0.443268976426, 0.807410729021, 1.48186715904", \
                        "0.0325855165427, 0.0331813350059, 0.0342851620601, 0.0363200022886, 0.0401051784238, 0.0472622156349, 0.0611454350824, 0.0886911839438, 0.143042261166, 0.247438456411, 0.443417903634, 0.807419050871, 1.48187222542", \
                        "0.0398126910651, 0.0404174485239, 0.0415262218196, 0.0435217577586, 0.0471358214053, 0.0538019782988, 0.0666374525451, 0.0925758425003, 0.145255559712, 0.248562635721, 0.443955969505, 0.807621568502, 1.48187742337", \
                        "0.0496740132487, 0.0503187171283, 0.0514877013794, 0.0535877821603, 0.0572711525828, 0.0637127657911, 0.0755600127608, 0.0993405467671, 0.149218067628, 0.250344107008, 0.444863584751, 0.808147423881, 1.48208912424", \
                        "0.0631170483424, 0.0638185701741, 0.0650892651691, 0.0673584165703, 0.0713055738322, 0.0780094471177, 0.0894310592357, 0.110972273731, 0.156737245482, 0.253826270274, 0.446171194092, 0.80899487427, 1.48264422712");
                }
                fall_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000926072351385, 0.00171522, 0.00317683312735, 0.00588395, 0.0108979167172, 0.0201845, 0.0373846103852, 0.0692417, 0.128245513603, 0.237529, 0.439938083758, 0.814829");
                    values ("0.0259890462758, 0.0264165937211, 0.0271882259871, 0.0285574038107, 0.0309349629019, 0.035004728694, 0.0419393881427, 0.053978455389, 0.075510910097, 0.115571517819, 0.192503043962, 0.340040705459, 0.617568348695", \
                        "0.0259889898708, 0.0264169180054, 0.0271890159516, 0.0285567552581, 0.0309349039399, 0.035004004438, 0.0419407496677, 0.0539775553644, 0.0755083440153, 0.115565228172, 0.192498611297, 0.340035683779, 0.617540963824", \
                        "0.0259892685965, 0.0264163907619, 0.0271890705363, 0.0285571517489, 0.0309360681412, 0.0350050554884, 0.0419395962443, 0.0539773730813, 0.0755064492244, 0.115566872723, 0.192503028866, 0.340010538483, 0.617562922719", \
                        "0.0259888352055, 0.0264174312458, 0.0271890559223, 0.0285573078654, 0.0309371786433, 0.0350063346466, 0.0419436692457, 0.0539764249518, 0.0755089942297, 0.115556313475, 0.192501266657, 0.340040246202, 0.617566864577", \
                        "0.025989023442, 0.0264173603384, 0.0271894710844, 0.0285581770792, 0.0309378900441, 0.0350092283941, 0.0419494913577, 0.0539848157836, 0.0755144350653, 0.115567276692, 0.192501030582, 0.340033977329, 0.617515652972", \
                        "0.0259901288534, 0.0264179039609, 0.0271897409528, 0.0285585815705, 0.0309408156664, 0.0350173502293, 0.0419636077228, 0.0540053698194, 0.0755256958079, 0.115569286256, 0.1925003546, 0.340039370612, 0.617567528393", \
                        "0.0259913613039, 0.026421329841, 0.0271936758969, 0.0285661176852, 0.0309526140377, 0.0350374774574, 0.0419976745893, 0.0540429647313, 0.0755540923019, 0.115589630417, 0.192501602427, 0.340021684092, 0.617568079777", \
                        "0.0260100598571, 0.0264411456608, 0.0272177311773, 0.0285949186139, 0.0309929325308, 0.0350956035049, 0.0420713222108, 0.0541164780217, 0.0756039882319, 0.115607730136, 0.192512753548, 0.340039343945, 0.617549912659", \
                        "0.0261462787776, 0.0265781230177, 0.027357555196, 0.0287403333072, 0.0311439961368, 0.0352524391501, 0.0422259066316, 0.0542486858767, 0.0756950293039, 0.115657314327, 0.192517483538, 0.340043575255, 0.617551709536", \
                        "0.0300180059939, 0.0304125148362, 0.0311202668924, 0.0323785569869, 0.0345611398268, 0.0382981003014, 0.0447458638081, 0.0561136103399, 0.0768804716133, 0.116290316912, 0.192768711586, 0.340081893599, 0.617544397235", \
                        "0.0374903844381, 0.0379090132644, 0.0386648667152, 0.0400026262057, 0.0423176399614, 0.0462415207797, 0.0527783757267, 0.0637977340209, 0.0834333029077, 0.120738030065, 0.194919945491, 0.340645133088, 0.617580193206", \
                        "0.0477239623351, 0.0481803586955, 0.0489964187696, 0.050439989209, 0.052926289721, 0.0571150375107, 0.0640131330238, 0.0752750917051, 0.0943553823698, 0.1298476623, 0.200954566952, 0.343304457102, 0.618222867445", \
                        "0.0617765302412, 0.0622772534795, 0.0631753571793, 0.0647472994363, 0.067448288892, 0.0719661864021, 0.0793762174987, 0.0913208471193, 0.110628143322, 0.144404028569, 0.211231918609, 0.348982813389, 0.620399623897");
                }
            }
        }
    }
}
