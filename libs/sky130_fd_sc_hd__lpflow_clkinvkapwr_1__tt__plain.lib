/* usable-droop NLDM tables: corner tt, netlist plain, supply 1.8 V;
   units, thresholds, slew derate, process and temperature read from the kit Liberty sky130_fd_sc_hd__tt_025C_1v80.
   Supply on KAPWR (the outputs' related_power_pin, the rail the runs swept); held: VGND at 0 V, VPWR at 1.8 V; wells on their rails.
   max_transition (every pin) and max_capacitance (every output) are the largest input slew and
   load characterised: the tables' own ends, not limits of the cell. */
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
            capacitance : 0.00245200706606;
            max_transition : 1.5;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
            power_down_function : "(!KAPWR+VGND)";
            max_transition : 1.5;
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
                    values ("0.0132458858519, 0.0148950376259, 0.0174829382722, 0.0215424955684, 0.0279742293213, 0.0383122435032, 0.055101467817, 0.0825268516313, 0.127451906995, 0.201129524803, 0.322009445039, 0.520347121627, 0.845982361032", \
                        "0.0155635163878, 0.0171632741051, 0.0197167607441, 0.023772755014, 0.0302301983368, 0.040607629217, 0.0574346473435, 0.0848911248354, 0.129841190674, 0.203540368244, 0.324450920407, 0.522852830185, 0.848423005045", \
                        "0.0191934153459, 0.0207552872, 0.0232449874792, 0.0272635572855, 0.0337206869534, 0.044126278835, 0.0609925316558, 0.0884855874727, 0.1334654467, 0.207190510876, 0.328129529683, 0.526574251434, 0.852223523716", \
                        "0.0233709018365, 0.0255830650858, 0.02867412424, 0.0327071406905, 0.0391238589006, 0.0495304490184, 0.0664259796388, 0.093957276115, 0.138972386476, 0.212726616672, 0.333693079693, 0.532177847936, 0.857898798468", \
                        "0.028672761793, 0.0314703944099, 0.0353589476587, 0.0406170055557, 0.0474752359207, 0.0578374806746, 0.07473412819, 0.102295147988, 0.147346070664, 0.221133946432, 0.342130397636, 0.540646666944, 0.866421506589", \
                        "0.0353111907673, 0.0388906331594, 0.0438484534887, 0.0505091489174, 0.0592704554944, 0.0706014057002, 0.0874511704071, 0.115010785172, 0.160088555278, 0.233909513536, 0.354937542629, 0.553486102008, 0.879307237556", \
                        "0.0435500507605, 0.048148874157, 0.0545139000637, 0.0630379859541, 0.074176668689, 0.0885254343377, 0.106914625637, 0.134422086862, 0.179491996619, 0.25333504503, 0.374392716606, 0.572971346014, 0.898826834469", \
                        "0.0537610085347, 0.0596486436746, 0.0678184135185, 0.078769602437, 0.0930366657406, 0.111293368905, 0.134465558466, 0.164056292068, 0.209065140344, 0.28288997032, 0.403961655465, 0.602564101521, 0.928451692475", \
                        "0.0665176925753, 0.0739766439787, 0.0843899899056, 0.0984117468304, 0.116726165395, 0.140107336619, 0.169580151895, 0.206640305527, 0.254141207287, 0.327885970297, 0.448921868742, 0.647528783412, 0.973433106464", \
                        "0.0827164072501, 0.0920309767189, 0.105134011199, 0.12293046034, 0.146347450958, 0.176333708176, 0.214056858156, 0.261145830213, 0.320037798488, 0.396405287401, 0.517328152137, 0.71587236383, 1.04176349618", \
                        "0.103670112006, 0.11515665134, 0.131431401574, 0.153740403689, 0.18339912328, 0.22168501482, 0.270029638207, 0.330252834078, 0.404985434306, 0.498195149113, 0.621433743433, 0.819809546092, 1.14560395363", \
                        "0.131274247466, 0.145293160378, 0.165287072644, 0.192915756284, 0.230020121817, 0.278456332998, 0.34015935568, 0.41729923677, 0.512793573699, 0.630898722067, 0.778083077966, 0.977929584596, 1.30347385922", \
                        "0.168312808437, 0.185272096847, 0.209602108493, 0.243481398785, 0.289346215948, 0.349920089787, 0.427977155746, 0.5264472496, 0.648739341127, 0.799514393444, 0.98568273185, 1.21780625072, 1.54357497665");
                }
                cell_fall ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000820746611324, 0.00134725, 0.00221150322914, 0.00363017, 0.00595889851846, 0.00978149, 0.0160562419868, 0.0263562, 0.0432635599527, 0.0710169, 0.116573748758, 0.191355");
                    values ("0.0152022878396, 0.0172432845213, 0.0204449836298, 0.0254297619101, 0.0332172681832, 0.0455657621011, 0.0654582278059, 0.097833388326, 0.150788255033, 0.237587985533, 0.379978669112, 0.613664600986, 0.997241329117", \
                        "0.0167072130629, 0.0187152824512, 0.0219052424496, 0.0269211420335, 0.0347881917988, 0.0472382943202, 0.0672238899527, 0.0996697402374, 0.152675127727, 0.239511947607, 0.381936738859, 0.615625848019, 0.999016483192", \
                        "0.0193319840762, 0.0212718450059, 0.0244016011079, 0.0293959301094, 0.0373032732125, 0.0498440754242, 0.0699340452341, 0.102469611741, 0.155541755903, 0.242427282099, 0.384891604173, 0.618629204801, 1.00220188488", \
                        "0.0224567417361, 0.0249404413351, 0.0284986813637, 0.0334572456086, 0.041335774749, 0.0539244451675, 0.0741100423934, 0.106747925975, 0.159904439967, 0.246852643014, 0.389364813081, 0.623147752365, 1.00677791728", \
                        "0.0260217257414, 0.0290837950781, 0.0334717992722, 0.0395658572335, 0.0477829529776, 0.0603343460365, 0.0805699994998, 0.113301879817, 0.166554215832, 0.253580523457, 0.396151304438, 0.629983823774, 1.013671387", \
                        "0.0299632397708, 0.0337617461586, 0.0391945391845, 0.0467347016549, 0.0569288689006, 0.0704098069195, 0.0905949200453, 0.123370528133, 0.176708993669, 0.2638212641, 0.406462568962, 0.640351219695, 1.02409336387", \
                        "0.0340678338812, 0.0388053387284, 0.0455677990804, 0.0549354299844, 0.0675832036097, 0.0843244066781, 0.106181333732, 0.138881930753, 0.192247825673, 0.279430944599, 0.422146008939, 0.656096956958, 1.03989297034", \
                        "0.0379390703138, 0.0438596562798, 0.0523046997726, 0.0639879240524, 0.0797349977188, 0.100543929543, 0.127666794402, 0.162830180063, 0.216080207305, 0.303261752722, 0.446024134748, 0.680032428321, 1.06388329241", \
                        "0.0409614805726, 0.0483442384518, 0.0588793480449, 0.0734625491267, 0.0931129875787, 0.119044107167, 0.152783765519, 0.196309168702, 0.25271265044, 0.339712879545, 0.482428974093, 0.716451838149, 1.10033789842", \
                        "0.0422141214993, 0.0513651407503, 0.0644496482631, 0.0825939651057, 0.107091830005, 0.139442313169, 0.181499359794, 0.235649202093, 0.305047839074, 0.395581978793, 0.538016665669, 0.771925429009, 1.15578200642", \
                        "0.040311571341, 0.051575163132, 0.0677063768014, 0.0901478958044, 0.120554970298, 0.160836451321, 0.213282357703, 0.280775080815, 0.367094333716, 0.477282783129, 0.623061286273, 0.856541103845, 1.24018414884", \
                        "0.0331311648838, 0.0468869652925, 0.066629678649, 0.0941802482656, 0.131671335725, 0.181578807841, 0.246831729552, 0.330965855718, 0.438535079611, 0.575530561171, 0.750029090947, 0.985835641771, 1.36883463809", \
                        "0.0173259741323, 0.0340089040544, 0.0580063401494, 0.0916103837778, 0.13751323925, 0.198941699738, 0.279715211957, 0.384355463579, 0.518423070451, 0.689098875396, 0.905944635772, 1.18183703458, 1.565238415");
                }
                rise_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000820746611324, 0.00134725, 0.00221150322914, 0.00363017, 0.00595889851846, 0.00978149, 0.0160562419868, 0.0263562, 0.0432635599527, 0.0710169, 0.116573748758, 0.191355");
                    values ("0.00753555053928, 0.00953507900783, 0.0128149604507, 0.0181960055173, 0.0270188165246, 0.0414965742495, 0.0652527216408, 0.104242930058, 0.168238416757, 0.273285576062, 0.445715093247, 0.728750884671, 1.19335510559", \
                        "0.00758968433693, 0.00953660412899, 0.0128155060487, 0.018196074159, 0.0270191752145, 0.0414964240358, 0.0652530508574, 0.104243398966, 0.168239842036, 0.273285389627, 0.445715053157, 0.728750756072, 1.19336431973", \
                        "0.00897218189416, 0.0104575045193, 0.0131997567359, 0.0181992197425, 0.0270187197885, 0.0414956940475, 0.0652537077961, 0.104243121774, 0.168238651411, 0.273284853689, 0.445716246513, 0.728758330576, 1.19336671566", \
                        "0.0119249764472, 0.0129561649325, 0.0151529011499, 0.0194234233554, 0.0273033263325, 0.0414958261336, 0.0652535817673, 0.104243292422, 0.168238933171, 0.273286288123, 0.445716702939, 0.72875426805, 1.19336208743", \
                        "0.0148995421533, 0.0167529543683, 0.0193399309604, 0.0226805874847, 0.0294626423379, 0.0422189296425, 0.0652540292534, 0.104243909173, 0.168238003699, 0.273286268194, 0.445717715124, 0.728759621263, 1.19336862139", \
                        "0.0191321220159, 0.0212908158098, 0.02440473633, 0.028832955378, 0.034607517709, 0.0456057614229, 0.0664829578659, 0.104243873644, 0.168237816507, 0.273286595423, 0.445717098674, 0.728758087256, 1.19336709037", \
                        "0.025011082159, 0.0276651129212, 0.0314050801941, 0.0365923453117, 0.0437628130213, 0.0534700748255, 0.071573617454, 0.106006629399, 0.168240752009, 0.27328566872, 0.445717454626, 0.728755543764, 1.1933692672", \
                        "0.0328239590202, 0.0362163311709, 0.0409176698345, 0.0472701441864, 0.055805238965, 0.0673541902481, 0.0833297305822, 0.113415930546, 0.170492394745, 0.273286616946, 0.445716620406, 0.728755455981, 1.19336494055", \
                        "0.0429606533261, 0.0473831528375, 0.053459300901, 0.0615444660877, 0.0721246742141, 0.0859999190453, 0.104497104652, 0.130743019281, 0.18100650488, 0.275884501393, 0.445718390374, 0.728760129282, 1.19336064288", \
                        "0.0561039685872, 0.0618055511302, 0.0697089332557, 0.0802175338983, 0.0937799418998, 0.111079326788, 0.133384206322, 0.162909099702, 0.206248692891, 0.29045004322, 0.448377394308, 0.728756710119, 1.19336856702", \
                        "0.0733576073427, 0.0805618939191, 0.090697222911, 0.104329599449, 0.121974903779, 0.144206842445, 0.17208300922, 0.207698870196, 0.254737881519, 0.326848572339, 0.468079339845, 0.731065058715, 1.1933672637", \
                        "0.0965348814861, 0.105437257811, 0.118130350932, 0.135516971824, 0.158360103219, 0.187297554566, 0.223138991521, 0.267637266077, 0.324268953959, 0.399178358847, 0.520105302981, 0.756982683247, 1.19484666383", \
                        "0.128483805774, 0.139147124074, 0.154701096701, 0.176394870007, 0.205447100403, 0.242890614446, 0.289542029346, 0.346699637883, 0.417298783572, 0.507138297528, 0.626424376663, 0.830599765026, 1.2277667948");
                }
                fall_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000820746611324, 0.00134725, 0.00221150322914, 0.00363017, 0.00595889851846, 0.00978149, 0.0160562419868, 0.0263562, 0.0432635599527, 0.0710169, 0.116573748758, 0.191355");
                    values ("0.00757896571354, 0.00974592232656, 0.0133053241436, 0.0191502114626, 0.0287457695656, 0.0444992903201, 0.0703602536568, 0.112810770495, 0.18249181947, 0.296874863834, 0.484636373556, 0.792842191064, 1.29875381535", \
                        "0.00757843689896, 0.00974638212918, 0.0133054841809, 0.0191496083752, 0.0287465139531, 0.0444993412106, 0.0703601616523, 0.112810933137, 0.182493106975, 0.296875343097, 0.484635889501, 0.792843322983, 1.29875619514", \
                        "0.00844660338846, 0.0102471035856, 0.013444218545, 0.01915064418, 0.0287460953597, 0.0445000283437, 0.0703607018738, 0.112810771322, 0.18249284603, 0.296876085593, 0.484634176273, 0.792843011449, 1.298753483", \
                        "0.0108219141421, 0.0124337998475, 0.0150790305922, 0.0199838730836, 0.0288570285585, 0.0444995749928, 0.0703604315214, 0.112811059745, 0.182492006394, 0.296876739839, 0.484636753896, 0.792839583789, 1.29876010063", \
                        "0.0138304707289, 0.0159330773547, 0.0189447452883, 0.0231224633089, 0.0307999558097, 0.0449999441336, 0.0703609707021, 0.112811460905, 0.182492359863, 0.296875532063, 0.484637324138, 0.792841253918, 1.29876221777", \
                        "0.0179121817366, 0.0204834669026, 0.0241267510963, 0.0291981371278, 0.036131940625, 0.0484077791763, 0.0714246772277, 0.112811780009, 0.182494040921, 0.296875236819, 0.484636942651, 0.79284208578, 1.29876043767", \
                        "0.0233468795047, 0.0265472256822, 0.031035034145, 0.0371967337693, 0.0455616393574, 0.0569031986832, 0.076871593992, 0.114555490101, 0.182494677833, 0.296876922322, 0.484638195921, 0.792838141231, 1.29875500627", \
                        "0.030469289059, 0.0345089028725, 0.0401210938868, 0.0477405584458, 0.0579332821404, 0.071527755794, 0.0899266131924, 0.122803187906, 0.184945229696, 0.296879192446, 0.48463687559, 0.792845567879, 1.29876232539", \
                        "0.0397773951162, 0.0448823497882, 0.0519652828287, 0.061509183274, 0.0741283943019, 0.0907137070579, 0.11258235521, 0.142398159984, 0.196979627989, 0.299929679111, 0.484639971279, 0.792846555398, 1.29876154531", \
                        "0.0520391255916, 0.0584382828541, 0.067347221065, 0.0793597206125, 0.0951676440685, 0.115716986181, 0.142393272555, 0.177351348615, 0.225881459021, 0.316977467923, 0.487997699803, 0.792841910842, 1.29876528136", \
                        "0.0684564897139, 0.0763527258798, 0.0874377981302, 0.102500050141, 0.122374965644, 0.148097014181, 0.181145482251, 0.223765580911, 0.279440430204, 0.359082272888, 0.511507433791, 0.796026808423, 1.29876968057", \
                        "0.0907803206674, 0.100412534478, 0.114037173757, 0.132711884046, 0.157587502418, 0.189899326441, 0.231271950276, 0.284023043195, 0.351805012785, 0.440312298757, 0.57215404326, 0.82753553579, 1.30111329783", \
                        "0.121721420366, 0.13327348652, 0.149800379862, 0.172696510516, 0.203529625775, 0.243965702231, 0.295911791337, 0.36189645279, 0.445692471189, 0.553229379291, 0.693815696344, 0.914013954327, 1.34191376046");
                }
            }
        }
    }
}
