/* usable-droop NLDM tables: corner ss, netlist plain, supply 1.4 V;
   units, thresholds, slew derate, process and temperature read from the kit Liberty sky130_fd_sc_hd__ss_100C_1v40.
   Supply on VPWR (the outputs' related_power_pin, the rail the runs swept); held: VGND at 0 V; wells on their rails.
   max_transition of an input is the largest input slew characterised; of an output, the largest
   transition its own tables reach; max_capacitance (every output) is the largest load
   characterised: the tables' own ends, not limits of the cell. */
library ("usable_droop_sky130_fd_sc_hd__lpflow_isobufsrc_1__ss_100C_1v40__plain") {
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
    nom_voltage : 1.4;
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    voltage_map ("VPB", 1.4);
    voltage_map ("VPWR", 1.4);
    operating_conditions ("ss_100C_1v40") {
        process : 1;
        temperature : 100;
        voltage : 1.4;
    }
    default_operating_conditions : "ss_100C_1v40";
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
            capacitance : 0.00100679293206;
            max_transition : 10;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("SLEEP") {
            direction : input;
            capacitance : 0.00190810819151;
            max_transition : 10;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : output;
            function : "(A&!SLEEP)";
            power_down_function : "(!VPWR+VGND)";
            max_transition : 10.292923625;
            max_capacitance : 0.242625;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "SLEEP";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_13x13") {
                    index_1 ("0.01, 0.0177828006793, 0.0316228, 0.0562341533234, 0.1, 0.177828006793, 0.316228, 0.562341533234, 1, 1.77828006793, 3.16228, 5.62341533234, 10");
                    index_2 ("0.0005, 0.000837143954168, 0.00140162, 0.00234671922603, 0.00392909, 0.00657843317804, 0.0110142, 0.0184409580039, 0.0308755, 0.0516944653778, 0.0865514, 0.144912157616, 0.242625");
                    values ("0.100706741582, 0.112408462642, 0.131488372167, 0.162707714834, 0.214133401023, 0.29943443221, 0.44159813204, 0.679111355041, 1.07624404413, 1.74159922195, 2.85565633531, 4.72107867439, 7.84428031949", \
                        "0.103165666064, 0.114929961995, 0.134170324482, 0.165659117505, 0.217417307664, 0.30303801809, 0.445486381134, 0.683247080503, 1.08071117165, 1.74579181145, 2.85996144761, 4.72541749403, 7.84863781504", \
                        "0.109062107582, 0.120751203801, 0.139981687806, 0.171598018634, 0.223636218193, 0.309621056553, 0.452428487749, 0.690493512065, 1.08829727061, 1.75371301648, 2.86732766249, 4.73249831477, 7.85580270186", \
                        "0.121182157825, 0.132725455299, 0.15179160338, 0.1833127228, 0.235430715859, 0.321692364635, 0.464872070617, 0.703342323697, 1.10150880269, 1.76733545286, 2.88140407623, 4.74595133078, 7.86691745385", \
                        "0.143302584462, 0.154715873952, 0.173590399262, 0.204885072166, 0.256832597176, 0.343120968122, 0.486556114865, 0.725404351183, 1.12400341646, 1.79022692689, 2.90491772282, 4.76971177036, 7.89184455968", \
                        "0.18085371952, 0.192197156001, 0.210942383826, 0.242034501117, 0.293722414313, 0.379785037824, 0.523194498194, 0.762274461156, 1.161238144, 1.82787348635, 2.9428219431, 4.80873368069, 7.93232138209", \
                        "0.241432176505, 0.254654317856, 0.274955434769, 0.306241571201, 0.357785211531, 0.443618437668, 0.586792822171, 0.825816564012, 1.22499406829, 1.89199817396, 3.00735348074, 4.87356160108, 7.99695484242", \
                        "0.33181354018, 0.348467691412, 0.37404542192, 0.41264088504, 0.470138561745, 0.556489743892, 0.699584317957, 0.938444134001, 1.33758050626, 2.00479842847, 3.120540833, 4.98716152498, 8.11109082926", \
                        "0.466604162195, 0.489732992121, 0.524176044927, 0.574372445454, 0.646626169364, 0.750327568218, 0.899998688562, 1.13914609507, 1.53832002128, 2.20558515027, 3.32159492359, 5.188656204, 8.313098662", \
                        "0.658177360618, 0.693338122534, 0.744477677792, 0.816292252328, 0.914632388061, 1.04880074367, 1.23424346757, 1.49532746109, 1.89560701122, 2.56333016141, 3.67960182185, 5.54704205884, 8.67202351415", \
                        "0.918973131206, 0.974337207798, 1.05393525193, 1.16368404753, 1.30940581894, 1.49836027595, 1.74406601758, 2.07255836733, 2.52600307259, 3.19905234708, 4.31660441183, 6.18474428843, 9.31034707719", \
                        "1.26690657293, 1.35357210879, 1.47771426161, 1.64778153155, 1.87096237595, 2.15424675623, 2.50728727934, 2.95038890481, 3.5274548135, 4.31158228334, 5.4472968281, 7.31829293465, 10.4454173027", \
                        "1.7613371447, 1.88864157582, 2.07258679295, 2.32692208679, 2.66312535367, 3.0903586709, 3.6178254948, 4.25994619119, 5.04813857575, 6.055304362, 7.40732002892, 9.32892392104, 12.4618568587");
                }
                cell_fall ("delay_13x13") {
                    index_1 ("0.01, 0.0177828006793, 0.0316228, 0.0562341533234, 0.1, 0.177828006793, 0.316228, 0.562341533234, 1, 1.77828006793, 3.16228, 5.62341533234, 10");
                    index_2 ("0.0005, 0.000837143954168, 0.00140162, 0.00234671922603, 0.00392909, 0.00657843317804, 0.0110142, 0.0184409580039, 0.0308755, 0.0516944653778, 0.0865514, 0.144912157616, 0.242625");
                    values ("0.0238537312262, 0.0263649673622, 0.0303820902234, 0.0368067269677, 0.0471387778663, 0.0639256463097, 0.0914925601994, 0.137125015525, 0.213117027068, 0.340367238761, 0.553251241853, 0.909450076872, 1.50563852195", \
                        "0.0274139015827, 0.0299281093623, 0.0339522314137, 0.0403861237514, 0.0507307447201, 0.0675332029647, 0.095126610432, 0.140820308801, 0.216839541502, 0.343626186073, 0.556510104401, 0.912703682844, 1.50890470134", \
                        "0.0339396752858, 0.0364315220502, 0.0404461668113, 0.0468858479413, 0.0572463725189, 0.0740693126606, 0.101687932803, 0.147422046929, 0.223541981673, 0.350531765585, 0.562445528677, 0.918175281245, 1.51437052941", \
                        "0.0460649050855, 0.0484303742289, 0.0522849227686, 0.0586360683857, 0.0689771652445, 0.0858167384213, 0.113461833512, 0.159230865465, 0.235413460142, 0.362554710359, 0.574944716738, 0.929717100415, 1.52389206448", \
                        "0.0644117467854, 0.0677116410114, 0.0726513287629, 0.0798167370604, 0.0901091187378, 0.106863075302, 0.134511981278, 0.180306203325, 0.256526519937, 0.383754537064, 0.596371164601, 0.951823563845, 1.54608034208", \
                        "0.0900103433708, 0.0946042174286, 0.101484268017, 0.11145925799, 0.125455110799, 0.144564681417, 0.172142807774, 0.217902438902, 0.294131299515, 0.421393140961, 0.63412359505, 0.989917973307, 1.58489484687", \
                        "0.125357610155, 0.131836746245, 0.141558657181, 0.15564354066, 0.17534989273, 0.202105320286, 0.237617051924, 0.285050813388, 0.361155087906, 0.488375544198, 0.701137216418, 1.05708860706, 1.65258135511", \
                        "0.173212901511, 0.182512753465, 0.196454732244, 0.21662920919, 0.244759348174, 0.282725772269, 0.332703483246, 0.397450287359, 0.480834251857, 0.607759236682, 0.820379199153, 1.17629763547, 1.77203572584", \
                        "0.235432649882, 0.249060172532, 0.269468149671, 0.298891263702, 0.339707828488, 0.394389479541, 0.465718303764, 0.55715319173, 0.673357150398, 0.820713130642, 1.03290266066, 1.38848291855, 1.98409542402", \
                        "0.310532461324, 0.330889647371, 0.36134077261, 0.405089970342, 0.465439391598, 0.545604177647, 0.649052726627, 0.780098498981, 0.944624624057, 1.15079809726, 1.40979249382, 1.76669379217, 2.36156223955", \
                        "0.388965005063, 0.419706820443, 0.465704276236, 0.531708133379, 0.622410356918, 0.74207155193, 0.894859763823, 1.08594972596, 1.32257667238, 1.61510938855, 1.97802469559, 2.43085188053, 3.03451645714", \
                        "0.445031381171, 0.491344283008, 0.560848786945, 0.660817167563, 0.79826204953, 0.979138666346, 1.20852924392, 1.49225095841, 1.83869495728, 2.26063954558, 2.77661382068, 3.41216101319, 4.20151313692", \
                        "0.423559139291, 0.492297457155, 0.595947762667, 0.745906391973, 0.953347019653, 1.22739760158, 1.57490156705, 2.0023325694, 2.51864042947, 3.13843424866, 3.88452411253, 4.78992486373, 5.8992895792");
                }
                rise_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0177828006793, 0.0316228, 0.0562341533234, 0.1, 0.177828006793, 0.316228, 0.562341533234, 1, 1.77828006793, 3.16228, 5.62341533234, 10");
                    index_2 ("0.0005, 0.000837143954168, 0.00140162, 0.00234671922603, 0.00392909, 0.00657843317804, 0.0110142, 0.0184409580039, 0.0308755, 0.0516944653778, 0.0865514, 0.144912157616, 0.242625");
                    values ("0.0649305043877, 0.0793468181041, 0.103410906835, 0.143562637966, 0.210569349727, 0.322484115466, 0.509635211241, 0.822822704128, 1.34704414364, 2.22459534955, 3.69377196918, 6.15351883703, 10.2718484986", \
                        "0.0649397801704, 0.0793508089083, 0.103412206743, 0.143562166084, 0.210566649382, 0.322482629092, 0.509618938337, 0.822818715679, 1.34704757999, 2.22459628151, 3.69379114526, 6.15354985537, 10.2718431722", \
                        "0.064951223991, 0.0793565283364, 0.103414501979, 0.143563407748, 0.210569889663, 0.322482388801, 0.509616270571, 0.82280449128, 1.34705924597, 2.22460151299, 3.69376703641, 6.15353395416, 10.2718794329", \
                        "0.0649668412038, 0.0793647286932, 0.103417769784, 0.143565827608, 0.210571234713, 0.322482343194, 0.509614472609, 0.822796914096, 1.34706528632, 2.22461905692, 3.69380497694, 6.15352741407, 10.2718460521", \
                        "0.0650104696896, 0.079392816366, 0.103428324087, 0.143569662344, 0.210574230975, 0.322480526905, 0.509610964602, 0.822802486822, 1.34706739423, 2.22463475583, 3.6938038861, 6.15358465656, 10.2719005499", \
                        "0.0659037659353, 0.0799204102053, 0.103648202966, 0.143617665242, 0.21058182098, 0.322485783687, 0.509604629654, 0.822824519821, 1.34707161522, 2.22462964241, 3.6937975173, 6.15358582804, 10.2719039024", \
                        "0.0769669388662, 0.0895310286078, 0.110994350037, 0.147887893279, 0.211576106891, 0.322506961955, 0.509600633014, 0.822861423073, 1.34707552687, 2.22462745015, 3.69380624714, 6.1535894051, 10.2719472499", \
                        "0.0994339438084, 0.113735073623, 0.136260019281, 0.170557088588, 0.228263019868, 0.330448262965, 0.510310084458, 0.822878052289, 1.34709023027, 2.22463560745, 3.69379109845, 6.15358151271, 10.2719331466", \
                        "0.140290178034, 0.156350813358, 0.181340891938, 0.2198220037, 0.278826475191, 0.370384788373, 0.534125108099, 0.828331399632, 1.34710711196, 2.2246288874, 3.69380994224, 6.15357906348, 10.2719475642", \
                        "0.217425761084, 0.236349381212, 0.265048171822, 0.307896279388, 0.372028879694, 0.46947756868, 0.619877247947, 0.882367926234, 1.36453536324, 2.22464540501, 3.69381788676, 6.15358581012, 10.2719540367", \
                        "0.35609044809, 0.379868951445, 0.415196148344, 0.466100445769, 0.538809140972, 0.644597338149, 0.804524036438, 1.05372773523, 1.47712919412, 2.2689648322, 3.69428840159, 6.1535812291, 10.2719742372", \
                        "0.5936495157, 0.624778361711, 0.670947216685, 0.736569019678, 0.826757482669, 0.950269784776, 1.12562720974, 1.38922746069, 1.80247679468, 2.49301388741, 3.79524301954, 6.15871644261, 10.2719199725", \
                        "0.956086864096, 0.99989139644, 1.06620822435, 1.16099262051, 1.28857588727, 1.45409784993, 1.66971248525, 1.96590823151, 2.40511656943, 3.09404756286, 4.22905908549, 6.37267306937, 10.292923625");
                }
                fall_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0177828006793, 0.0316228, 0.0562341533234, 0.1, 0.177828006793, 0.316228, 0.562341533234, 1, 1.77828006793, 3.16228, 5.62341533234, 10");
                    index_2 ("0.0005, 0.000837143954168, 0.00140162, 0.00234671922603, 0.00392909, 0.00657843317804, 0.0110142, 0.0184409580039, 0.0308755, 0.0516944653778, 0.0865514, 0.144912157616, 0.242625");
                    values ("0.0171313350658, 0.0199349008761, 0.0245692282066, 0.0322425280096, 0.0450298679993, 0.0664330436756, 0.102351662794, 0.162651219874, 0.263782110533, 0.43324062289, 0.716923857391, 1.19198555514, 1.98723891311", \
                        "0.0170204442992, 0.0198529410429, 0.0245106057771, 0.032205933762, 0.0449999661875, 0.0664161525018, 0.102346920779, 0.162653990161, 0.263785972464, 0.433215989053, 0.71693163188, 1.1919996519, 1.98721970991", \
                        "0.0166266749936, 0.0194987066195, 0.0242762671792, 0.0320697492503, 0.0449380077399, 0.0663882260829, 0.102328956678, 0.162649586649, 0.263789406168, 0.43320981319, 0.716967668333, 1.19195399651, 1.98716126129", \
                        "0.0183705640083, 0.0207648768458, 0.0249132266171, 0.032113540758, 0.0446919852777, 0.0662992550286, 0.102311688498, 0.162639803896, 0.26379522484, 0.433246575538, 0.716923120826, 1.19199847614, 1.9872485834", \
                        "0.0249347049534, 0.0273092531242, 0.0307945816103, 0.036601051628, 0.0473496420796, 0.066934672633, 0.10220841325, 0.16263825698, 0.263786579438, 0.433234614721, 0.716909095893, 1.19199035837, 1.98714301219", \
                        "0.0352860606215, 0.0384777552394, 0.0432241997761, 0.0500647880896, 0.0596648021977, 0.0755864087134, 0.106162001711, 0.162885152279, 0.263785719111, 0.433249001867, 0.716911855507, 1.19201575795, 1.98724841504", \
                        "0.051548356248, 0.0559503106657, 0.0624012040791, 0.0715811458812, 0.0843218909207, 0.101700809763, 0.126545035768, 0.174373930099, 0.265988512781, 0.433223643829, 0.71699124906, 1.19197805592, 1.98710258939", \
                        "0.0775401044068, 0.0837506334455, 0.0927310401631, 0.105289946003, 0.122376315697, 0.145295766172, 0.17583274598, 0.216939103421, 0.292179922187, 0.44058175504, 0.716983553885, 1.19202082799, 1.98729454691", \
                        "0.119774263615, 0.128741181429, 0.141524123199, 0.159054382794, 0.182384536452, 0.21297959297, 0.253075334069, 0.305852991242, 0.375736921076, 0.494955410532, 0.736118942459, 1.19196971326, 1.98722842831", \
                        "0.188819816453, 0.202143473124, 0.220874051483, 0.24601199001, 0.278592998125, 0.320175498504, 0.373399455801, 0.442393412398, 0.532895889793, 0.652708750545, 0.843801751341, 1.23637562051, 1.98832072254", \
                        "0.300483028571, 0.320996271855, 0.349498426597, 0.386980774515, 0.434204999217, 0.49239523752, 0.564511694302, 0.655704409003, 0.773667381449, 0.928527422702, 1.13379473702, 1.44416458579, 2.08473742574", \
                        "0.476121573457, 0.508717717793, 0.553732830869, 0.612305901784, 0.684383909121, 0.770025708062, 0.871612986512, 0.995174475976, 1.15077043592, 1.35228190628, 1.61750608701, 1.96941311438, 2.48031063975", \
                        "0.742985302948, 0.79529219746, 0.867933503623, 0.962492700697, 1.07801114529, 1.21213124119, 1.36455862041, 1.54030808817, 1.75162102619, 2.01743262101, 2.36234895598, 2.81701444955, 3.4216730813");
                }
            }
        }
    }
}
