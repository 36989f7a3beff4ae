/* usable-droop NLDM tables: corner tt, netlist extracted, supply 1.8 V;
   units, thresholds, slew derate, process and temperature read from the kit Liberty sky130_fd_sc_hd__tt_025C_1v80.
   Supply on KAPWR (the outputs' related_power_pin, the rail the runs swept); held: VGND at 0 V, VPWR at 1.8 V; wells on their rails.
   max_transition of an input is the largest input slew characterised; of an output, the largest
   transition its own tables reach; max_capacitance (every output) is the largest load
   characterised: the tables' own ends, not limits of the cell. */
library ("usable_droop_sky130_fd_sc_hd__lpflow_clkbufkapwr_2__tt__extracted") {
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
            capacitance : 0.00233890947306;
            max_transition : 1.5;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : output;
            function : "(A)";
            power_down_function : "(!KAPWR+VGND)";
            max_transition : 1.41849488994;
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
                    values ("0.0640821228997, 0.0659254072464, 0.0688510489694, 0.073426978876, 0.0805389870263, 0.0916854543633, 0.109531025248, 0.138870866876, 0.188000761179, 0.270882548444, 0.411193617031, 0.649114578328, 1.05251754686", \
                        "0.0658408380843, 0.0676834121188, 0.0706083591601, 0.0751835425661, 0.082294141648, 0.0934405199202, 0.111291441772, 0.140639921218, 0.189781913645, 0.272703939038, 0.412988781708, 0.65057711449, 1.05399926119", \
                        "0.0685732083918, 0.0704159494944, 0.0733397766585, 0.0779112367105, 0.085016786698, 0.0961573673094, 0.114009009872, 0.143367606128, 0.192523821968, 0.275463992441, 0.415811178753, 0.653547492646, 1.05696277667", \
                        "0.0728358673588, 0.0746764562544, 0.0775962805819, 0.0821598962465, 0.0892513828749, 0.100375809832, 0.118220113314, 0.14758959612, 0.196764240151, 0.279727944567, 0.420118523989, 0.657989751473, 1.06108831115", \
                        "0.0794897197118, 0.0813246947247, 0.0842344380565, 0.0887813551852, 0.0958477924436, 0.106940699035, 0.124769829989, 0.154151512435, 0.20335898226, 0.286364453255, 0.426814698766, 0.664821180142, 1.06823188742", \
                        "0.089785157972, 0.0916079323884, 0.0944988396422, 0.0990198803727, 0.106058333753, 0.117124690179, 0.134939476776, 0.164336408641, 0.21358846879, 0.296643199748, 0.437125829604, 0.675067753596, 1.07807248855", \
                        "0.104378641587, 0.106254386289, 0.109201539787, 0.113771303785, 0.120839033699, 0.131910745236, 0.14971601052, 0.179110529368, 0.228388949254, 0.311492383884, 0.452023500792, 0.690009870092, 1.09340846338", \
                        "0.121820284003, 0.123834281781, 0.12697408044, 0.131786179556, 0.139118668618, 0.15043541777, 0.168421575141, 0.197818270179, 0.247083899268, 0.33020718499, 0.470783984348, 0.708840384219, 1.11233003632", \
                        "0.141956510557, 0.144205647339, 0.147658206422, 0.152838464271, 0.160544294329, 0.172174246286, 0.190338182806, 0.219927624082, 0.269335348492, 0.352428890703, 0.493007147863, 0.731083286802, 1.13456958103", \
                        "0.164323931446, 0.166913481733, 0.170852773902, 0.176651304933, 0.185019788823, 0.197220183255, 0.215736384865, 0.245389839384, 0.294790578357, 0.378156507742, 0.51869089911, 0.756751632529, 1.1602117176", \
                        "0.188040504534, 0.191057575981, 0.195632579616, 0.202319133711, 0.21176655711, 0.224998356939, 0.24423588856, 0.274154228783, 0.323462672059, 0.406676513797, 0.547553917789, 0.785573555563, 1.18898314103", \
                        "0.211553538923, 0.215078624904, 0.220426030024, 0.228220954781, 0.239155679199, 0.254098371708, 0.274736969221, 0.305343602845, 0.354679925287, 0.437690011151, 0.578360016221, 0.816747693824, 1.22011138125", \
                        "0.232271113793, 0.236377261541, 0.242626857731, 0.251755900394, 0.264540659684, 0.28184270553, 0.30496564988, 0.337174145928, 0.386904784946, 0.469702377748, 0.610134015492, 0.848297159676, 1.25202368104");
                }
                cell_fall ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000847699828949, 0.00143719, 0.00243661432681, 0.00413104, 0.00700377006818, 0.0118742, 0.0201314960393, 0.0341309, 0.057865582144, 0.0981054, 0.166327802717, 0.281992");
                    values ("0.0739392405986, 0.0757398079242, 0.07856748667, 0.0829068720682, 0.0894335026438, 0.0991685677047, 0.113864566938, 0.136790556552, 0.174016028657, 0.236180457997, 0.341149754133, 0.519266329917, 0.821364284896", \
                        "0.0760102802873, 0.0778092193407, 0.0806362792033, 0.0849749010546, 0.0915023440889, 0.10124054678, 0.115942474246, 0.138876472193, 0.176111636081, 0.238318078551, 0.343373538151, 0.521030283616, 0.822904799891", \
                        "0.0792508769393, 0.0810483418597, 0.0838725982093, 0.0882069778995, 0.0947309237683, 0.104469008663, 0.119175497437, 0.142116002848, 0.179361784812, 0.241589312685, 0.346692529491, 0.524607585625, 0.825919481549", \
                        "0.084319649155, 0.0861139514692, 0.0889330174996, 0.0932588499181, 0.0997724987117, 0.109504225836, 0.124212328268, 0.147162346072, 0.184421315183, 0.246664841231, 0.351810687867, 0.529844655022, 0.831484660954", \
                        "0.0922215286527, 0.0940106988907, 0.0968201651884, 0.101132073682, 0.10762760063, 0.117345018902, 0.132053592441, 0.155017398188, 0.192295722359, 0.254562155482, 0.359742598231, 0.537863055735, 0.839732631029", \
                        "0.104470166795, 0.106249893862, 0.109044645645, 0.113334749181, 0.119805860869, 0.12950680372, 0.144217627007, 0.167204620435, 0.204516650654, 0.266820430235, 0.372052030007, 0.550282842809, 0.852386754163", \
                        "0.123199653584, 0.124967490253, 0.127747974121, 0.132020457984, 0.138475247232, 0.148170364283, 0.162896517782, 0.185920428809, 0.223279172573, 0.285630802666, 0.390893823775, 0.569099469518, 0.870964757992", \
                        "0.149512732672, 0.151386956854, 0.154305795737, 0.158757866088, 0.165371118824, 0.175193797583, 0.190018596686, 0.21311502521, 0.25052545746, 0.312916634414, 0.418217444046, 0.59648343816, 0.898506983226", \
                        "0.182734824135, 0.18482061438, 0.188032998236, 0.192846095708, 0.19991987186, 0.210283032416, 0.225682537979, 0.249287481293, 0.286857336199, 0.349254239975, 0.454561155308, 0.632850451987, 0.934983716665", \
                        "0.22406541583, 0.226451066635, 0.230105310466, 0.235520477515, 0.243314140119, 0.254414862878, 0.270502879762, 0.294674515056, 0.332842758369, 0.395656657678, 0.500903287528, 0.679147431559, 0.981249222935", \
                        "0.275030737672, 0.277791935021, 0.28200316124, 0.288226209769, 0.297092823842, 0.309422428613, 0.326646881854, 0.351732961531, 0.390386954467, 0.453381018212, 0.559236991447, 0.737387477015, 1.03939792023", \
                        "0.337744681277, 0.340930449151, 0.345807114359, 0.352991850856, 0.363215578753, 0.377291202373, 0.396387000199, 0.422998911617, 0.462620905632, 0.525843329619, 0.631480334552, 0.810305095771, 1.1122720359", \
                        "0.415403813217, 0.419056028125, 0.424673542159, 0.432968711245, 0.444764127338, 0.46097721682, 0.482709974368, 0.511880934912, 0.553237078536, 0.61714576762, 0.722626107245, 0.901093851597, 1.2037174297");
                }
                rise_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000847699828949, 0.00143719, 0.00243661432681, 0.00413104, 0.00700377006818, 0.0118742, 0.0201314960393, 0.0341309, 0.057865582144, 0.0981054, 0.166327802717, 0.281992");
                    values ("0.0174429629664, 0.019079783685, 0.0218208099487, 0.0264276459237, 0.0342551470375, 0.0477562590191, 0.0712087794627, 0.111785203972, 0.181323697174, 0.299626954628, 0.500305170113, 0.840534839952, 1.41731595052", \
                        "0.0174423417217, 0.0190810294463, 0.021819623493, 0.0264271787399, 0.0342548899709, 0.0477545119879, 0.0712105379482, 0.11178485861, 0.181325367717, 0.299627995497, 0.500307537248, 0.840515124061, 1.417319799", \
                        "0.0174431795334, 0.0190794363608, 0.0218207270583, 0.0264279746734, 0.0342582329604, 0.047758971601, 0.0712118799637, 0.111785434434, 0.181327056676, 0.299630303727, 0.500309016259, 0.840536401891, 1.4173372414", \
                        "0.0174445391116, 0.0190827201688, 0.0218261470001, 0.026434478519, 0.034268029194, 0.0477676793058, 0.0712144602013, 0.111786736523, 0.181327036226, 0.299636941231, 0.500309192789, 0.840547518662, 1.41732536617", \
                        "0.0174510658867, 0.0190927105122, 0.021841655976, 0.0264542919462, 0.0342911348052, 0.0477888190752, 0.0712270753139, 0.111792085115, 0.181325372236, 0.299638299576, 0.500313470785, 0.840527487152, 1.4173449317", \
                        "0.0175494633403, 0.0191892708008, 0.0219366110081, 0.026545444395, 0.0343682220336, 0.0478421288057, 0.0712562577306, 0.111800031454, 0.181325222085, 0.299640008507, 0.500316528854, 0.840548401024, 1.41732810971", \
                        "0.0186698778922, 0.0202262784011, 0.0228468233254, 0.0272881668492, 0.0348943913291, 0.0481573194253, 0.0714098206631, 0.11185475941, 0.181341746743, 0.299635143101, 0.500311870879, 0.840544102011, 1.41732319723", \
                        "0.0208709250491, 0.0223761690273, 0.0249060004632, 0.0291968661427, 0.0366129869166, 0.0495231319785, 0.0722782250262, 0.112266240434, 0.181425286441, 0.299647745042, 0.500314635654, 0.840533415866, 1.41734487232", \
                        "0.0241208006651, 0.0255772960621, 0.0279867696704, 0.032046675466, 0.0390347021366, 0.0514315961941, 0.0736957398624, 0.113225381791, 0.181995925589, 0.299863946636, 0.500316134308, 0.840541326022, 1.41736415294", \
                        "0.0285545102691, 0.0300577967472, 0.0324614048809, 0.0363564649673, 0.0429255578459, 0.0545402324936, 0.0757907835205, 0.114442635785, 0.182801716559, 0.300413716689, 0.500684184914, 0.840556789707, 1.41735338019", \
                        "0.0342290292831, 0.0358788434459, 0.038458026639, 0.042436061442, 0.0487573631824, 0.0595721667573, 0.0794258172118, 0.116524621397, 0.183727450712, 0.301074163371, 0.501226449625, 0.841026128243, 1.41733517938", \
                        "0.0412760953332, 0.0431667431701, 0.0460685830108, 0.0504184629008, 0.0569228362982, 0.0672304612893, 0.0855413611892, 0.120361528945, 0.18553303252, 0.301696356354, 0.501838717573, 0.841581769291, 1.41787429702", \
                        "0.0499440750827, 0.0521595669007, 0.0555318423671, 0.0604821315647, 0.0676199118887, 0.0781363191146, 0.0952536517633, 0.127270071242, 0.189182839619, 0.303117351827, 0.502344766747, 0.842240807516, 1.41849488994");
                }
                fall_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000847699828949, 0.00143719, 0.00243661432681, 0.00413104, 0.00700377006818, 0.0118742, 0.0201314960393, 0.0341309, 0.057865582144, 0.0981054, 0.166327802717, 0.281992");
                    values ("0.0161230073831, 0.0174216889732, 0.0195395873632, 0.0229781751577, 0.0285886162922, 0.0378648864265, 0.0535091645169, 0.0804404772457, 0.127221557551, 0.208040497345, 0.346196592957, 0.580934491749, 0.97891962348", \
                        "0.0161243906214, 0.0174222145887, 0.0195387034625, 0.0229787172556, 0.0285890914426, 0.0378644391161, 0.0535105197289, 0.0804432284824, 0.127226418881, 0.208040763687, 0.346212619552, 0.580906958625, 0.978893098387", \
                        "0.0161250232497, 0.0174244041974, 0.0195405263803, 0.0229816115785, 0.0285913043032, 0.0378683706677, 0.0535124754277, 0.0804429310114, 0.127223554879, 0.208030207233, 0.346213011391, 0.580934622744, 0.978945318259", \
                        "0.0161274534165, 0.0174257952363, 0.0195463099521, 0.0229892690846, 0.0286036476524, 0.0378797471818, 0.0535172451808, 0.080448837929, 0.127227072644, 0.208037670041, 0.346200857369, 0.580929530625, 0.978934022047", \
                        "0.0161354314341, 0.0174372356235, 0.0195607916143, 0.0230108162253, 0.0286295460944, 0.0379059396608, 0.0535389681027, 0.0804576200248, 0.127225881378, 0.208042565619, 0.346202671701, 0.580937854471, 0.978951821045", \
                        "0.0161636301036, 0.0174733686022, 0.0196032000752, 0.0230593674171, 0.0286854395673, 0.0379562992756, 0.0535781082919, 0.080474630267, 0.127237421188, 0.208040544885, 0.346207792554, 0.580924409489, 0.978946826379", \
                        "0.0163568832972, 0.0176636646471, 0.0197901373759, 0.0232380193638, 0.0288451779178, 0.0380910029663, 0.0536654999385, 0.0805267425772, 0.12725479317, 0.208035525974, 0.34621370744, 0.580928565113, 0.978900785448", \
                        "0.0182332458176, 0.0194790021237, 0.0214963253739, 0.0247654141385, 0.0301276900822, 0.0390531718034, 0.0542893076788, 0.0808650519966, 0.127390405699, 0.208084931326, 0.346220946376, 0.580935868953, 0.978948102569", \
                        "0.021335876628, 0.0225973802431, 0.024610393951, 0.027835596351, 0.0330878082022, 0.0418534896052, 0.0567707450692, 0.0826225538134, 0.128320921867, 0.208337740793, 0.3462341833, 0.580921339699, 0.978926128212", \
                        "0.0256580843298, 0.0270144765529, 0.0291215599891, 0.0323640192241, 0.0374530496732, 0.0458119733369, 0.0601320968098, 0.0854528347609, 0.130524053682, 0.209668048537, 0.346753669588, 0.580966362802, 0.978937560731", \
                        "0.0312366632235, 0.0327673370455, 0.035109031159, 0.0386025932384, 0.0438001000703, 0.051877733144, 0.0654331648936, 0.0894957666205, 0.133199693955, 0.211687780403, 0.348004886704, 0.581732225877, 0.978986889355", \
                        "0.0381732118102, 0.0399267320999, 0.0426033352511, 0.0465488200822, 0.0522199406655, 0.0604729620466, 0.0734421287838, 0.0960329027058, 0.137595392094, 0.21393006403, 0.349637405901, 0.582913038972, 0.97994202253", \
                        "0.0466208176965, 0.0486291257175, 0.0517011365372, 0.0562230560539, 0.0626434043032, 0.0716442476444, 0.0847165376823, 0.106026080902, 0.144899543612, 0.218067287886, 0.351251727601, 0.584204767484, 0.981176947148");
                }
            }
        }
    }
}
