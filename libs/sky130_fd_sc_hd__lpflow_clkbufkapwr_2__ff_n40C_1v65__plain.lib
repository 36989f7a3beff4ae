/* usable-droop NLDM tables: corner ff, netlist plain, supply 1.65 V;
   units, thresholds, slew derate, process and temperature read from the kit Liberty sky130_fd_sc_hd__ff_n40C_1v65.
   Supply on KAPWR (the outputs' related_power_pin, the rail the runs swept); held: VGND at 0 V, VPWR at 1.65 V; wells on their rails.
   max_transition of an input is the largest input slew characterised; of an output, the largest
   transition its own tables reach; max_capacitance (every output) is the largest load
   characterised: the tables' own ends, not limits of the cell. */
library ("usable_droop_sky130_fd_sc_hd__lpflow_clkbufkapwr_2__ff_n40C_1v65__plain") {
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
    nom_voltage : 1.65;
    voltage_map ("KAPWR", 1.65);
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    voltage_map ("VPB", 1.65);
    voltage_map ("VPWR", 1.65);
    operating_conditions ("ff_n40C_1v65") {
        process : 1;
        temperature : -40;
        voltage : 1.65;
    }
    default_operating_conditions : "ff_n40C_1v65";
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
            capacitance : 0.00165519257929;
            max_transition : 1.5;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : output;
            function : "(A)";
            power_down_function : "(!KAPWR+VGND)";
            max_transition : 1.76507905205;
            max_capacitance : 0.281077;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000847469763472, 0.00143641, 0.00243463180986, 0.00412656, 0.00699428024489, 0.0118549, 0.0200933404216, 0.034057, 0.0577246348997, 0.0978399, 0.165832884472, 0.281077");
                    values ("0.0412292295115, 0.0433712724846, 0.0467002207881, 0.0518811755226, 0.0600731875807, 0.0733105597158, 0.0951215114271, 0.131551922568, 0.192885323139, 0.29652800713, 0.472124151449, 0.770462093281, 1.2759111437", \
                        "0.043148838945, 0.0452902767993, 0.0486171790111, 0.0537926165112, 0.0619743687195, 0.0752065376824, 0.0970277492432, 0.133475286591, 0.194834795799, 0.298548485895, 0.474171206285, 0.77167658292, 1.27728974148", \
                        "0.0461145179207, 0.0482533151651, 0.0515731242145, 0.0567325860252, 0.0648890321005, 0.0781030480825, 0.0999290998559, 0.136403197951, 0.197795578611, 0.301559017309, 0.477320612852, 0.77522638849, 1.28057283143", \
                        "0.0507084374357, 0.052835281007, 0.0561342655127, 0.0612598676201, 0.0693767156987, 0.0825609141174, 0.104390482925, 0.140905164636, 0.202357202516, 0.306201097902, 0.482025712395, 0.779886529186, 1.28392510991", \
                        "0.0577448519682, 0.0598509434278, 0.06312281574, 0.0682153515808, 0.0762977043552, 0.0894549861917, 0.111283865473, 0.147830297571, 0.209320894321, 0.313158324184, 0.488843811722, 0.786361552905, 1.29097417515", \
                        "0.0674162363046, 0.0695745239932, 0.0728807541762, 0.0779819239221, 0.0860461806438, 0.0991680634069, 0.120976247788, 0.157539552034, 0.219087478536, 0.323010060415, 0.498859282071, 0.796615895039, 1.30152411315", \
                        "0.0791119333663, 0.0813563333722, 0.0847816226038, 0.0900116694142, 0.0981856180248, 0.111378922728, 0.133145957794, 0.16968448801, 0.23125012208, 0.335221508243, 0.511129675169, 0.809052429771, 1.31406990163", \
                        "0.0929887039894, 0.0954213202397, 0.0990541208172, 0.104470711425, 0.112763950867, 0.125976284299, 0.147818126222, 0.184394514, 0.245936851515, 0.34992315722, 0.525864205069, 0.823834249775, 1.32892416932", \
                        "0.108944946398, 0.111693105068, 0.115701544696, 0.121492792125, 0.130056007307, 0.143372376955, 0.165146553983, 0.201714584231, 0.26337255898, 0.367334716332, 0.543284016039, 0.841298727572, 1.34635193987", \
                        "0.126492106026, 0.12967625983, 0.134276646212, 0.140744622622, 0.149887729654, 0.16351240633, 0.185294278175, 0.221719899618, 0.283312326174, 0.387448625928, 0.563367775885, 0.861356755212, 1.36626791812", \
                        "0.144445726957, 0.148188492082, 0.153573285547, 0.161067593312, 0.171317390915, 0.185717320082, 0.207724377849, 0.244005039811, 0.305412318719, 0.409450116319, 0.585567974306, 0.883513704434, 1.38843776701", \
                        "0.160303497382, 0.164758654867, 0.17115088791, 0.179997984278, 0.191940832921, 0.207998796295, 0.230855532426, 0.267119174624, 0.328255037586, 0.432072748377, 0.608078691183, 0.906216040905, 1.41107416601", \
                        "0.169319346332, 0.174678793838, 0.182352588156, 0.192940454743, 0.207131977876, 0.225891190216, 0.251006784261, 0.28790055448, 0.348701803323, 0.452169377254, 0.627923654794, 0.925939325933, 1.430937857");
                }
                cell_fall ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000847469763472, 0.00143641, 0.00243463180986, 0.00412656, 0.00699428024489, 0.0118549, 0.0200933404216, 0.034057, 0.0577246348997, 0.0978399, 0.165832884472, 0.281077");
                    values ("0.0607310290918, 0.062496953839, 0.0651228371645, 0.0689356201508, 0.0744105005156, 0.0823231324387, 0.0940684931194, 0.112284112447, 0.141857861132, 0.191305780986, 0.275063956169, 0.417052889455, 0.657989969473", \
                        "0.0629744716999, 0.0647390220566, 0.0673626411106, 0.0711726690769, 0.0766464321821, 0.0845611350189, 0.0963106405789, 0.114533723172, 0.144121344764, 0.193624838759, 0.277154913315, 0.418565177066, 0.659514010881", \
                        "0.0665073734429, 0.0682688237251, 0.0708872701742, 0.0746926782732, 0.0801608049347, 0.0880740467415, 0.0998273251353, 0.118056261435, 0.147654594914, 0.197181314589, 0.280885058085, 0.422552520084, 0.662800330978", \
                        "0.0720387670659, 0.0737971603808, 0.0764109851721, 0.0802062128784, 0.0856661800442, 0.0935750655042, 0.105331457455, 0.123568791613, 0.153179895463, 0.202730013856, 0.286497284941, 0.428311868494, 0.66859901273", \
                        "0.0806477753066, 0.0824020504548, 0.0850078122241, 0.0887921786867, 0.0942396527906, 0.102142815685, 0.113904783828, 0.132154984897, 0.161782664301, 0.211351730749, 0.295165457435, 0.437144339663, 0.677601247927", \
                        "0.0939731537599, 0.0957216052751, 0.098317094659, 0.102087660065, 0.107520956426, 0.115420096846, 0.127191922527, 0.145463631149, 0.175115471392, 0.224718480023, 0.308591663037, 0.450749442243, 0.691689920519", \
                        "0.114460739972, 0.116193324578, 0.118779622817, 0.122538569032, 0.127964427852, 0.135867865136, 0.147659937792, 0.165959628012, 0.195641957208, 0.245269207641, 0.329160271285, 0.471232070719, 0.711975152301", \
                        "0.143464635345, 0.145365654889, 0.148161466613, 0.152153061324, 0.157809443038, 0.165881656186, 0.177786574579, 0.196150609088, 0.225858600523, 0.275496856444, 0.359388932557, 0.501450354371, 0.74206665877", \
                        "0.181355168, 0.183527458705, 0.186698623205, 0.191168284228, 0.197360706594, 0.206001939137, 0.218477949644, 0.237346649236, 0.267238090718, 0.316841044043, 0.400703131293, 0.542823205367, 0.783717759816", \
                        "0.230802295363, 0.233335660805, 0.237008410243, 0.242139088405, 0.249152538661, 0.25868611759, 0.271950517417, 0.291420798076, 0.321793334558, 0.371775696323, 0.455548730868, 0.597561037884, 0.838378053966", \
                        "0.29527854198, 0.298279262906, 0.30260273078, 0.308600472653, 0.316719180977, 0.327588087984, 0.342234519924, 0.362795955135, 0.393796092277, 0.443854480858, 0.527993464115, 0.669989324666, 0.910664367649", \
                        "0.379367100858, 0.382979418987, 0.388131747308, 0.395247070374, 0.40479572635, 0.417437325763, 0.434174870281, 0.456742445326, 0.489063523636, 0.539525315248, 0.623423447768, 0.765659120389, 1.00636055281", \
                        "0.489193623728, 0.493579151659, 0.499806555954, 0.508354330636, 0.51973176311, 0.534646738021, 0.554155445848, 0.579901211636, 0.614923947764, 0.666655687623, 0.750485710266, 0.89224666939, 1.13311917189");
                }
                rise_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000847469763472, 0.00143641, 0.00243463180986, 0.00412656, 0.00699428024489, 0.0118549, 0.0200933404216, 0.034057, 0.0577246348997, 0.0978399, 0.165832884472, 0.281077");
                    values ("0.0114434094984, 0.0134457573078, 0.0168522898272, 0.0227148829886, 0.0328828777162, 0.0504893955972, 0.0807120245703, 0.132192203282, 0.219528195506, 0.367560247057, 0.618467181753, 1.04371491279, 1.76451072528", \
                        "0.0114431839627, 0.0134457281746, 0.0168534977223, 0.0227170651131, 0.0328856347878, 0.0504908602968, 0.0807143995008, 0.132193311304, 0.219530182876, 0.367563288251, 0.618465320448, 1.04371750907, 1.76452250048", \
                        "0.0114447524773, 0.0134471201727, 0.0168568744949, 0.0227215108192, 0.0328906099411, 0.0504935369874, 0.0807155699413, 0.132192964397, 0.219528048124, 0.367565603865, 0.618456781609, 1.04372877311, 1.76449939281", \
                        "0.0114498112467, 0.0134557651261, 0.0168710610212, 0.0227386105125, 0.0329031023111, 0.0505000383703, 0.080717461142, 0.132194668386, 0.219531943699, 0.36756161095, 0.618458043373, 1.04370167109, 1.76447018207", \
                        "0.0115212756034, 0.0135240051072, 0.016930541164, 0.0227847046209, 0.0329334972686, 0.0505130696011, 0.0807196611315, 0.132194095292, 0.219533320992, 0.367566163249, 0.618465576805, 1.0437168235, 1.76450649489", \
                        "0.0122354031587, 0.0141482305472, 0.0174337058425, 0.0231363929297, 0.0331209450902, 0.0505895143273, 0.0807401553721, 0.132194910328, 0.219533623672, 0.367569603544, 0.618468560216, 1.0437086949, 1.76447644951", \
                        "0.0134562903733, 0.0153050786458, 0.0184883291646, 0.0240563095958, 0.0338446122689, 0.0510251954827, 0.0809330128925, 0.132223646054, 0.219530856933, 0.367570003957, 0.618471574426, 1.04371015838, 1.76449494206", \
                        "0.0153880405489, 0.0171298156524, 0.0201263699888, 0.0253869926753, 0.0348115269285, 0.0517168787054, 0.0813857837285, 0.132503835101, 0.219627198079, 0.367567491451, 0.618473301977, 1.04372628309, 1.76448887539", \
                        "0.0182360970451, 0.0199265169704, 0.0227513027122, 0.0276508003795, 0.0364993805263, 0.0527338563202, 0.0819427318204, 0.132899896589, 0.21992492497, 0.367737362494, 0.618467926524, 1.04372188953, 1.76450322533", \
                        "0.022163062803, 0.0239260231126, 0.0267255019761, 0.0313287426364, 0.0394789516364, 0.0546956467821, 0.0829280289146, 0.133312026547, 0.220290353844, 0.368043189212, 0.618682491072, 1.04372255263, 1.76451352225", \
                        "0.0274479838118, 0.0293739852027, 0.0323514240407, 0.0369401734015, 0.0445095474591, 0.0584082760573, 0.0850141630383, 0.134150855497, 0.220588092646, 0.368412920402, 0.619005370666, 1.04395360376, 1.76448824077", \
                        "0.0345792668162, 0.0367343774263, 0.040015650517, 0.0449351077837, 0.0524147364909, 0.0650645689239, 0.0893601209614, 0.136166978701, 0.22123180078, 0.368677224336, 0.61939860703, 1.04430304006, 1.76474649983", \
                        "0.0442217898283, 0.0466779449089, 0.0503891447171, 0.0558673421109, 0.0638920652769, 0.0761034900399, 0.0978433710159, 0.140930957732, 0.22297458082, 0.369177192578, 0.619690172576, 1.04470921308, 1.76507905205");
                }
                fall_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000847469763472, 0.00143641, 0.00243463180986, 0.00412656, 0.00699428024489, 0.0118549, 0.0200933404216, 0.034057, 0.0577246348997, 0.0978399, 0.165832884472, 0.281077");
                    values ("0.0108947942834, 0.0119950766989, 0.0137279529676, 0.0164939395225, 0.0209921882941, 0.0284213135219, 0.0409301719406, 0.0624599187744, 0.0999530320956, 0.164827805941, 0.27577977958, 0.464214060073, 0.783661564572", \
                        "0.0108952369675, 0.011994354195, 0.0137283349019, 0.0164948613798, 0.0209917920505, 0.0284239538322, 0.0409303284462, 0.0624595544839, 0.0999502866033, 0.164834281689, 0.275801055066, 0.464253529625, 0.783667726484", \
                        "0.0108950309637, 0.011995664759, 0.0137298388846, 0.0164982035554, 0.0209975754995, 0.0284261953667, 0.0409305258577, 0.0624591524626, 0.0999548061521, 0.164835906613, 0.275798348008, 0.464252808835, 0.78370012014", \
                        "0.0108961985875, 0.0119968818772, 0.013733360136, 0.0165044131486, 0.0210075985008, 0.0284350246236, 0.0409376000014, 0.0624606950378, 0.0999542962647, 0.164836400224, 0.275801776503, 0.464210493373, 0.783723243108", \
                        "0.0108977283334, 0.0120020527058, 0.0137429205895, 0.0165212352616, 0.0210301172918, 0.0284588592778, 0.0409528878559, 0.0624666643273, 0.0999493808155, 0.164829369784, 0.275801547, 0.464255315611, 0.783699090297", \
                        "0.0109115409479, 0.0120206659952, 0.0137695526588, 0.0165585113312, 0.021074496051, 0.0284992888799, 0.0409774816157, 0.0624833984332, 0.0999530130899, 0.16483685953, 0.275776622601, 0.464254237407, 0.783702672701", \
                        "0.0110487667173, 0.0121567078274, 0.0139044594992, 0.0166890354602, 0.0211916519996, 0.0285940673965, 0.0410418047684, 0.0625093174323, 0.0999710067097, 0.164832317504, 0.275777520608, 0.464251740079, 0.783655661033", \
                        "0.0129017130818, 0.0139771478604, 0.0156496901966, 0.0182817883944, 0.022523131446, 0.0295959839235, 0.0416873756264, 0.0628532951984, 0.100104422214, 0.164869265066, 0.275803663966, 0.464252161642, 0.78368826753", \
                        "0.0156831625074, 0.0168417755712, 0.0185989059252, 0.0212725675252, 0.0254656728643, 0.0323638397645, 0.0441597576358, 0.0646796854599, 0.101106094495, 0.165185661783, 0.275829263138, 0.464217596067, 0.783684703496", \
                        "0.0194579635104, 0.0207425480659, 0.0226606088384, 0.0255077817441, 0.0297799117921, 0.0364736876559, 0.0477133478495, 0.0675614530476, 0.103319148796, 0.166477000903, 0.276375870584, 0.464258508277, 0.78372249897", \
                        "0.0245544525472, 0.0260044976206, 0.0281461722171, 0.0312707707063, 0.0358420041795, 0.0426546107749, 0.0534595004214, 0.0721940946718, 0.106354756524, 0.168522664032, 0.27756053822, 0.465046286876, 0.783810441741", \
                        "0.0314241571248, 0.0330806940093, 0.0355084810704, 0.039008252372, 0.0440346638229, 0.0513265115924, 0.0622164630469, 0.07996787237, 0.111973127415, 0.171584136828, 0.279266946681, 0.466142664565, 0.784680716536", \
                        "0.0406629673181, 0.0425746366197, 0.0453574297928, 0.049328307759, 0.0549562390925, 0.0629878339734, 0.0746182617593, 0.0921751849145, 0.122005091247, 0.177821317303, 0.282036953827, 0.46749188893, 0.785758170865");
                }
            }
        }
    }
}
