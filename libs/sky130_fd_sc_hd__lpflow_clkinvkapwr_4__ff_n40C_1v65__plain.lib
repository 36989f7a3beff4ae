/* usable-droop NLDM tables: corner ff, netlist plain, supply 1.65 V;
   units, thresholds, slew derate, process and temperature read from the kit Liberty sky130_fd_sc_hd__ff_n40C_1v65.
   Supply on KAPWR (the outputs' related_power_pin, the rail the runs swept); held: VGND at 0 V, VPWR at 1.65 V; wells on their rails.
   max_transition of an input is the largest input slew characterised; of an output, the largest
   transition its own tables reach; max_capacitance (every output) is the largest load
   characterised: the tables' own ends, not limits of the cell. */
library ("usable_droop_sky130_fd_sc_hd__lpflow_clkinvkapwr_4__ff_n40C_1v65__plain") {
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
    cell ("sky130_fd_sc_hd__lpflow_clkinvkapwr_4") {
        area : 8.7584;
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
            capacitance : 0.00866285237462;
            max_transition : 1.5;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
            power_down_function : "(!KAPWR+VGND)";
            max_transition : 1.656133606;
            max_capacitance : 0.79011;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000923696378687, 0.00170643, 0.00315245543842, 0.00582384, 0.0107589332111, 0.019876, 0.03671880406, 0.0678341, 0.125316418146, 0.231509, 0.427688643747, 0.79011");
                    values ("0.0123465444421, 0.0131311584854, 0.0145382515287, 0.0170222766897, 0.0213631648748, 0.0289984583159, 0.0426553196703, 0.0674801290407, 0.113031349708, 0.196953054777, 0.35177070758, 0.638121678392, 1.16720384903", \
                        "0.0149050374862, 0.0156414072364, 0.0169802818819, 0.0193874226128, 0.0236726696336, 0.0313046439777, 0.0450049234041, 0.0698868106057, 0.115493096192, 0.199475923299, 0.354411533588, 0.640099559143, 1.16915441941", \
                        "0.0187657919517, 0.0195845698879, 0.0208427639132, 0.023148425416, 0.0273415737087, 0.034922449053, 0.0486333564982, 0.0735655220283, 0.119230585697, 0.203273922855, 0.358274881998, 0.644368339343, 1.17328675514", \
                        "0.0231981040454, 0.024301284489, 0.0261258173155, 0.0290050180876, 0.0331076164177, 0.0405797644168, 0.0542468596068, 0.0792020298429, 0.124921229641, 0.20902428341, 0.364104808822, 0.650315037679, 1.1785269727", \
                        "0.029040228424, 0.0304233613795, 0.0327067051799, 0.0362974078675, 0.0416876941403, 0.0493851546059, 0.0629312048045, 0.0878504358269, 0.133600961015, 0.217758974658, 0.372908510317, 0.659232189043, 1.18774056247", \
                        "0.0366942893373, 0.0384539527994, 0.0413538166047, 0.0458982795377, 0.0526829408153, 0.0624353508988, 0.0763503041463, 0.101136126358, 0.146858174125, 0.231051082531, 0.386257270912, 0.672677429517, 1.20145365678", \
                        "0.0466984634636, 0.0489603821447, 0.0526811203017, 0.058495474499, 0.0671366574867, 0.0794487787942, 0.0965716123213, 0.121556669532, 0.167135783964, 0.251300849818, 0.406541457792, 0.693032186547, 1.22196894597", \
                        "0.0597673153708, 0.0626952914036, 0.067504268982, 0.0750003970521, 0.0860972291772, 0.101798453665, 0.12340253738, 0.152838427415, 0.198175692304, 0.282186632398, 0.437398428373, 0.723926165774, 1.25297339121", \
                        "0.0768539428467, 0.0806563438676, 0.0868978975436, 0.0966113059152, 0.11094601684, 0.131118894641, 0.158642044007, 0.195684277609, 0.245738025984, 0.329348199322, 0.484385602361, 0.770875868809, 1.29996889867", \
                        "0.0992986104543, 0.10422224094, 0.112316708746, 0.124920708056, 0.143503911585, 0.169561007725, 0.204883766695, 0.251959773943, 0.314584301417, 0.401448176887, 0.556013921084, 0.842286072877, 1.37134266289", \
                        "0.129110417709, 0.135419407633, 0.14583367718, 0.162125944968, 0.186206497176, 0.219961673503, 0.265533650822, 0.32582369423, 0.405147642432, 0.510229909985, 0.665317883861, 0.951030776295, 1.47983451067", \
                        "0.169393896832, 0.177332957103, 0.190538237898, 0.211379767787, 0.242411048946, 0.286110887972, 0.345082422158, 0.422726362418, 0.524035189204, 0.656613620232, 0.832400749012, 1.11678024599, 1.64489190032", \
                        "0.225012556166, 0.234767227742, 0.251167616733, 0.277391918267, 0.316936351019, 0.373205910936, 0.449506510873, 0.549861866067, 0.680044555066, 0.848813876312, 1.06957744282, 1.36979030112, 1.89626711467");
                }
                cell_fall ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000923696378687, 0.00170643, 0.00315245543842, 0.00582384, 0.0107589332111, 0.019876, 0.03671880406, 0.0678341, 0.125316418146, 0.231509, 0.427688643747, 0.79011");
                    values ("0.010399198241, 0.0109791156302, 0.0120205824572, 0.0138601741167, 0.0170586635097, 0.0226109977214, 0.0324342320704, 0.0502144741604, 0.0828100787009, 0.142859729689, 0.253724180488, 0.458534562905, 0.837085693834", \
                        "0.0121725733681, 0.0127961877761, 0.0138044667383, 0.015617877523, 0.0188222931443, 0.0244240875894, 0.0343184342824, 0.052160172761, 0.0848011050904, 0.144887751448, 0.255710179503, 0.460189962857, 0.838732627644", \
                        "0.0141459604383, 0.014934506948, 0.0162656730988, 0.0184106240579, 0.0216538349419, 0.0272648578663, 0.0372181410863, 0.0551281138299, 0.0878235054788, 0.147958145738, 0.258855396237, 0.463562355576, 0.842023597317", \
                        "0.0164504568536, 0.0174238481498, 0.0190684529552, 0.0217250444036, 0.0258004477447, 0.0317342815451, 0.0416999834801, 0.0596681647894, 0.0924235706547, 0.152606654991, 0.263560603748, 0.468325940464, 0.846005010819", \
                        "0.019078425973, 0.0202879240593, 0.02232862373, 0.0256231852687, 0.0306846895675, 0.0381014984881, 0.048658681463, 0.0666346586147, 0.0994384236982, 0.159671706847, 0.270674610754, 0.475524733938, 0.853704896399", \
                        "0.0219381815824, 0.0234572596144, 0.0260124549995, 0.0301234266749, 0.0364250674984, 0.0456607713142, 0.058734738152, 0.077363693938, 0.110159785933, 0.17042393892, 0.281468158463, 0.486379304857, 0.864682128661", \
                        "0.0247916417065, 0.026723075345, 0.029958369795, 0.0351365335364, 0.0430334272534, 0.0545639968974, 0.0708641509905, 0.0934337353931, 0.126592767425, 0.186821229147, 0.297879095065, 0.502831354782, 0.881247413858", \
                        "0.0271534274617, 0.0296372050924, 0.0337805389034, 0.0403743567566, 0.0503564834126, 0.0648396513252, 0.085213908868, 0.11333946449, 0.151802767677, 0.211886861837, 0.322870200111, 0.527817648392, 0.906289962353", \
                        "0.0281203337535, 0.0313490537079, 0.0367121944416, 0.0451943382633, 0.0579418010061, 0.0762791187552, 0.101881396344, 0.137025537876, 0.184881539907, 0.250314226929, 0.361001903609, 0.565828260635, 0.94428377858", \
                        "0.026096078341, 0.030329470491, 0.0373348288116, 0.048355193622, 0.0647909859786, 0.0882222614287, 0.120628185652, 0.164752024578, 0.224474464681, 0.305244193647, 0.419324661433, 0.62375426946, 1.00204192827", \
                        "0.0183997107806, 0.023973890161, 0.0331796938743, 0.0476063733923, 0.0689892771879, 0.0992068047221, 0.140571440258, 0.196333920359, 0.271193519741, 0.37181354667, 0.507542075006, 0.712201632777, 1.08997121572", \
                        "0.000772626293594, 0.00809072740249, 0.0201834863011, 0.0391202353448, 0.0671052029494, 0.106395762805, 0.159662148494, 0.230688461298, 0.32507751828, 0.450956333804, 0.619706347471, 0.847649925741, 1.2240734929", \
                        "-0.0332165888986, -0.0237322720088, -0.00800329926416, 0.0167264565174, 0.0533551573163, 0.104695470954, 0.173831846383, 0.265055927984, 0.384942415052, 0.543267618137, 0.753932302491, 1.03635040588, 1.42908282337");
                }
                rise_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000923696378687, 0.00170643, 0.00315245543842, 0.00582384, 0.0107589332111, 0.019876, 0.03671880406, 0.0678341, 0.125316418146, 0.231509, 0.427688643747, 0.79011");
                    values ("0.00584223939922, 0.0067272743176, 0.00836335016229, 0.0113858553733, 0.0169623373788, 0.0272625036538, 0.0462790898062, 0.081399636051, 0.146271438277, 0.266112732692, 0.487498406125, 0.896495611277, 1.65205270263", \
                        "0.00592307249515, 0.00673808475671, 0.00836399976428, 0.0113860062506, 0.0169629164983, 0.0272617523909, 0.0462796447461, 0.0813991965902, 0.146273937701, 0.26611009911, 0.487500784938, 0.896489770933, 1.65207175543", \
                        "0.00745093949717, 0.00801588687927, 0.00920451024181, 0.0116952259427, 0.0169631409186, 0.0272622852163, 0.04627904675, 0.0813987668749, 0.146274030384, 0.266110761925, 0.487501387628, 0.896495248437, 1.6520520436", \
                        "0.0103591940789, 0.0108539253485, 0.0116526573753, 0.01361628224, 0.0180282328682, 0.0273385838157, 0.0462792865165, 0.0814002896393, 0.146272790206, 0.266111008696, 0.48750868258, 0.896502220094, 1.65207012214", \
                        "0.0131264838174, 0.0139734364013, 0.0154239516504, 0.0176918996109, 0.0210973409272, 0.0291808908993, 0.0464839980022, 0.0814008669249, 0.146270943873, 0.266114757535, 0.487499722693, 0.89649095209, 1.65207771265", \
                        "0.0173027826986, 0.0183019434544, 0.0199957004564, 0.0227714505657, 0.0271735609272, 0.0337631558607, 0.0489879151645, 0.0815481892792, 0.146272080342, 0.266116487549, 0.48750628028, 0.896499037417, 1.65207711669", \
                        "0.0232879498394, 0.0245053273012, 0.0265519322567, 0.0298568867461, 0.0350105443866, 0.0428511813961, 0.0554716761382, 0.0845920477862, 0.146272323032, 0.266112286775, 0.487497954739, 0.896500016069, 1.65207827533", \
                        "0.031698813105, 0.0332178593898, 0.0357543691444, 0.0397999716598, 0.0460049847992, 0.0552617005513, 0.068930663729, 0.093336812492, 0.149359243719, 0.266116647803, 0.487508718777, 0.89650446719, 1.65205083317", \
                        "0.043423380405, 0.0453532505044, 0.0485551904995, 0.0536135856554, 0.0612625666964, 0.0724623240574, 0.0886651827632, 0.112146899191, 0.160518205149, 0.268285885878, 0.487509952822, 0.896499410458, 1.65206803492", \
                        "0.0596571350985, 0.0621496955835, 0.0662679411727, 0.0727157560561, 0.0823366316108, 0.0961848553049, 0.115801261278, 0.143700253097, 0.186089300012, 0.281483589266, 0.488185445235, 0.896498481332, 1.6520855229", \
                        "0.0820464804058, 0.0852825156979, 0.0906457056911, 0.0990124564558, 0.111355258317, 0.128818573905, 0.153061174415, 0.186768346974, 0.234456109456, 0.315153875291, 0.50187188964, 0.896502494779, 1.65208139561", \
                        "0.113012909035, 0.117171502163, 0.124136721683, 0.135075032801, 0.151161999784, 0.173622963945, 0.204180768782, 0.245709464319, 0.303095104394, 0.384440119691, 0.544314993484, 0.906945996212, 1.65204595858", \
                        "0.156481179402, 0.161637948029, 0.170451113077, 0.184586242879, 0.205634448537, 0.23497926405, 0.274251199551, 0.326407610828, 0.396769037608, 0.494103431334, 0.63790620449, 0.957156582789, 1.656133606");
                }
                fall_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000923696378687, 0.00170643, 0.00315245543842, 0.00582384, 0.0107589332111, 0.019876, 0.03671880406, 0.0678341, 0.125316418146, 0.231509, 0.427688643747, 0.79011");
                    values ("0.0037981463148, 0.0043832203557, 0.00546486685001, 0.00746679382822, 0.0111663483983, 0.0180051840578, 0.0306406973246, 0.053983579544, 0.0971066580985, 0.17677217805, 0.323943560866, 0.595823913025, 1.09808865096", \
                        "0.00443457360428, 0.00488137937299, 0.00576841031397, 0.00754522343655, 0.0111674387093, 0.0180048262733, 0.0306407559855, 0.0539832111866, 0.0971037354149, 0.176766606032, 0.323939911024, 0.595837456761, 1.09808791107", \
                        "0.00582469279931, 0.00635988697351, 0.00720372113444, 0.00862974270964, 0.01169355233, 0.0180363967698, 0.0306412071561, 0.0539828586662, 0.0971060544838, 0.176769847371, 0.323937688445, 0.59582866478, 1.09810159755", \
                        "0.00749001034599, 0.00814780741677, 0.00925170879921, 0.011033867314, 0.0137208842453, 0.0191954402779, 0.0307954700367, 0.0539841790652, 0.0971032378736, 0.176774214854, 0.323950160662, 0.595835324073, 1.0981221872", \
                        "0.0097903349159, 0.0106044202813, 0.0119639963154, 0.0141419673096, 0.0174997215038, 0.0225038198171, 0.0326218215346, 0.0541790485491, 0.0971077767604, 0.176775030829, 0.323945341135, 0.595817972269, 1.09813439991", \
                        "0.0129607840829, 0.0139748971836, 0.0156597810684, 0.0183414128685, 0.0224388833417, 0.0285162453721, 0.0375991575851, 0.0566885296972, 0.0971954280607, 0.176776645663, 0.32394669295, 0.595813954984, 1.0981355683", \
                        "0.0173493147882, 0.0186179814918, 0.020715642984, 0.0240316722313, 0.0290609216853, 0.0364537340122, 0.0471273916843, 0.0637636886862, 0.10020118713, 0.176778429714, 0.323947327702, 0.595825961956, 1.09812416201", \
                        "0.0234648733394, 0.025061131126, 0.0276821505318, 0.0317963140598, 0.0379905001785, 0.0470266568117, 0.0599655774827, 0.0783492170934, 0.109717447925, 0.179581942851, 0.32394853548, 0.595844139274, 1.09813558258", \
                        "0.0320366754923, 0.0340583023584, 0.0373581806572, 0.0424883957808, 0.050135587388, 0.06121239031, 0.0769710794464, 0.0991951431052, 0.130592386699, 0.191624573338, 0.325625952142, 0.595832287461, 1.0981287563", \
                        "0.0441048350077, 0.0466911353455, 0.0508789827649, 0.057323047534, 0.0668197967693, 0.0804305703521, 0.0996671429062, 0.126670228369, 0.164486064383, 0.220033910949, 0.339562546284, 0.596108253574, 1.09815189826", \
                        "0.0611804611242, 0.064505162954, 0.0698627896282, 0.0780384985276, 0.0899312528064, 0.106743604341, 0.130281586558, 0.163166292149, 0.209020199858, 0.273127762262, 0.376791421114, 0.609629991977, 1.09813537404", \
                        "0.0855223419445, 0.0897689329343, 0.0966252784989, 0.107066557859, 0.122117673247, 0.143080157352, 0.172026743848, 0.212132766437, 0.267893151874, 0.345485828598, 0.454020377933, 0.656188309542, 1.10688345148", \
                        "0.120681407998, 0.125943558309, 0.134563229275, 0.147853463954, 0.167055122462, 0.193527661326, 0.229465260323, 0.278587871925, 0.346489367302, 0.440726857217, 0.571835777718, 0.760665344846, 1.16090376574");
                }
            }
        }
    }
}
