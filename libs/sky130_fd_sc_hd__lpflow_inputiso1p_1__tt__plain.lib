/* usable-droop NLDM tables: corner tt, netlist plain, supply 1.8 V;
   units, thresholds, slew derate, process and temperature read from the kit Liberty sky130_fd_sc_hd__tt_025C_1v80.
   Supply on VPWR (the outputs' related_power_pin, the rail the runs swept); held: VGND at 0 V; wells on their rails.
   max_transition (every pin) and max_capacitance (every output) are the largest input slew and
   load characterised: the tables' own ends, not limits of the cell. */
library ("usable_droop_sky130_fd_sc_hd__lpflow_inputiso1p_1__tt__plain") {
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
    cell ("sky130_fd_sc_hd__lpflow_inputiso1p_1") {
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
            capacitance : 0.00108956748785;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("SLEEP") {
            direction : input;
            capacitance : 0.00107560445365;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : output;
            function : "(A) | (SLEEP)";
            power_down_function : "(!VPWR+VGND)";
            max_transition : 1.5;
            max_capacitance : 0.164805;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.00081059546014, 0.00131413, 0.00213044781689, 0.00345385, 0.00559933921843, 0.00907758, 0.0147164469692, 0.0238581, 0.0386785073668, 0.0627052, 0.101656925421, 0.164805");
                    values ("0.0393261743153, 0.0422314534329, 0.0466503382331, 0.053417153929, 0.0638993871311, 0.0803374479326, 0.10642913108, 0.14825478278, 0.215722732145, 0.324886154613, 0.501725716262, 0.788300328898, 1.25294365482", \
                        "0.0412719411573, 0.0441733931212, 0.0485832367779, 0.0553359830225, 0.0658074416498, 0.0822496093241, 0.108358463674, 0.150201559837, 0.217681192897, 0.326852703856, 0.503704958011, 0.790329929532, 1.25504165353", \
                        "0.0442222068987, 0.0471112935567, 0.0514983905716, 0.0582185941198, 0.0686621346862, 0.0851010091146, 0.111235040174, 0.153113671732, 0.220622836342, 0.329814996543, 0.506689586206, 0.793361347438, 1.25809091187", \
                        "0.0486758994429, 0.0515357842057, 0.0558828760758, 0.0625572982894, 0.0729639926735, 0.089397535313, 0.115567239816, 0.157505277665, 0.225071225246, 0.334305662828, 0.511208095045, 0.797904803255, 1.26254475636", \
                        "0.0551173118715, 0.0579507467941, 0.0622636835104, 0.0688979948537, 0.079268603218, 0.0956890209436, 0.121885440829, 0.163884244802, 0.231518251254, 0.340804082216, 0.517736529353, 0.804421190657, 1.26910089107", \
                        "0.0630410832241, 0.0659326020381, 0.0703183474945, 0.0769692463501, 0.087306168921, 0.103689870995, 0.129883007031, 0.171921863705, 0.239622417121, 0.348975577169, 0.525961698076, 0.812706848551, 1.27745672777", \
                        "0.0721035118567, 0.0750636545824, 0.0794905895109, 0.0862000501857, 0.096607381243, 0.113065319949, 0.139225252153, 0.181265542827, 0.249010740966, 0.358426570773, 0.535468222409, 0.822250712717, 1.28703225744", \
                        "0.0821179969949, 0.0852213800309, 0.0897755483136, 0.0965670544427, 0.10697238531, 0.123378897583, 0.149648398193, 0.191743958446, 0.259493647891, 0.368950948362, 0.546045911753, 0.832870539257, 1.29769052881", \
                        "0.0924553564769, 0.0958219289577, 0.100638098136, 0.107625956306, 0.118117879117, 0.134477214088, 0.160639791916, 0.202784382593, 0.270679442922, 0.380142556451, 0.557273976988, 0.844142058951, 1.30898932469", \
                        "0.101788070243, 0.10563323401, 0.110941167811, 0.118352368946, 0.129092290544, 0.145488992362, 0.171544595605, 0.213559266247, 0.281443525967, 0.391118837917, 0.568252792297, 0.855146780683, 1.320023392", \
                        "0.107818344841, 0.112321318866, 0.11845178614, 0.126679480782, 0.138020580126, 0.154654175934, 0.180638523862, 0.222497885185, 0.29024102362, 0.399864037533, 0.577254086379, 0.864141508424, 1.32903784157", \
                        "0.106687231377, 0.112019691591, 0.119236319633, 0.128785981833, 0.141361001803, 0.158706656237, 0.184829264782, 0.22650484779, 0.294062892211, 0.40353580591, 0.580845865049, 0.868010343321, 1.33288218454", \
                        "0.0920142347533, 0.0983514996583, 0.106931093986, 0.118218222531, 0.132835405264, 0.151920702788, 0.17871621203, 0.220294679729, 0.28763611203, 0.396911981173, 0.574062542592, 0.861126337896, 1.32627471848");
                }
                cell_fall ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.00081059546014, 0.00131413, 0.00213044781689, 0.00345385, 0.00559933921843, 0.00907758, 0.0147164469692, 0.0238581, 0.0386785073668, 0.0627052, 0.101656925421, 0.164805");
                    values ("0.135069279948, 0.139018281335, 0.144478092838, 0.151861309099, 0.161734364574, 0.174893799519, 0.192597884307, 0.216937392688, 0.25152827004, 0.302669862271, 0.38153168795, 0.50712463699, 0.709770499545", \
                        "0.135768704028, 0.139705750702, 0.145153506865, 0.152530854736, 0.162393138598, 0.175548347055, 0.19324935293, 0.217594284912, 0.252181035827, 0.303336590229, 0.382219864637, 0.507720084845, 0.710382087844", \
                        "0.137611869501, 0.141531989831, 0.146969329873, 0.154327294389, 0.164173697282, 0.177315175562, 0.195010091456, 0.219352310602, 0.253937530358, 0.305102533103, 0.383992935146, 0.509517198421, 0.712197311844", \
                        "0.141335383649, 0.145252987896, 0.150669958298, 0.15801514415, 0.167841318932, 0.18096792167, 0.198652770621, 0.222992479621, 0.257573349338, 0.308742930364, 0.387639619818, 0.513175380527, 0.715863096544", \
                        "0.147951888293, 0.151866464503, 0.157285578523, 0.164622423069, 0.174435258197, 0.187544402383, 0.20521904918, 0.229551487188, 0.264136761487, 0.315311051852, 0.394214580456, 0.519766825325, 0.722490475541", \
                        "0.158939067414, 0.162851499126, 0.168267576023, 0.175598338545, 0.18540001631, 0.198495736281, 0.216161207907, 0.24049084177, 0.275081643115, 0.326263758744, 0.405177188976, 0.530745695276, 0.733497913238", \
                        "0.176459418471, 0.180369448904, 0.185782234011, 0.193105745614, 0.202896905594, 0.215979439896, 0.233636691891, 0.257965734586, 0.292562299871, 0.343753695153, 0.422683093915, 0.548268608103, 0.751048333326", \
                        "0.203811370122, 0.207712581628, 0.213114100593, 0.220419352864, 0.230187693822, 0.243251110237, 0.26089977891, 0.285234315069, 0.319846355465, 0.371059419244, 0.450012173103, 0.575625651496, 0.778438432586", \
                        "0.245418639297, 0.249341165212, 0.254745400762, 0.262065381301, 0.271846741907, 0.284924955713, 0.302597806243, 0.326968587256, 0.361622044993, 0.412873960808, 0.491858546268, 0.617501278382, 0.820339888878", \
                        "0.300714806672, 0.305081990383, 0.311058235197, 0.319000658944, 0.329415922528, 0.343110652566, 0.36144638866, 0.386361482971, 0.421360126269, 0.472797326458, 0.551850840473, 0.677506136368, 0.880358232118", \
                        "0.370734722013, 0.375646245974, 0.38237273967, 0.39129759324, 0.402822922675, 0.417588323684, 0.436774915884, 0.462595194626, 0.49867921185, 0.551345755731, 0.631045207588, 0.756755107589, 0.959547607922", \
                        "0.459787039996, 0.465316766314, 0.472922252482, 0.483036752766, 0.496126516576, 0.51269770177, 0.533564008105, 0.560704088182, 0.597779423778, 0.651037124403, 0.731606378402, 0.858720311342, 1.06165646881", \
                        "0.574629985703, 0.580823761776, 0.589385119929, 0.600822085569, 0.615660135013, 0.63449327846, 0.657965209792, 0.687476881459, 0.726268126951, 0.780669404021, 0.861653260307, 0.988502589672, 1.1927820559");
                }
                rise_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.00081059546014, 0.00131413, 0.00213044781689, 0.00345385, 0.00559933921843, 0.00907758, 0.0147164469692, 0.0238581, 0.0386785073668, 0.0627052, 0.101656925421, 0.164805");
                    values ("0.0131477481697, 0.016227985147, 0.0212735739809, 0.0295876449067, 0.0432721118365, 0.0656683025504, 0.102118094149, 0.161264209842, 0.257152836604, 0.412598056199, 0.664597899199, 1.0731229293, 1.73543277532", \
                        "0.0131482930438, 0.016228460288, 0.0212757203339, 0.0295898040077, 0.0432736850082, 0.0656687032189, 0.102118519475, 0.161263714833, 0.257152480296, 0.412599601482, 0.664600766174, 1.07314036466, 1.73543354315", \
                        "0.0131526921857, 0.0162337484181, 0.0212812293304, 0.0295958182158, 0.0432770040668, 0.0656698857352, 0.102118791771, 0.161264514991, 0.257152515163, 0.412600000621, 0.664599118292, 1.07313431928, 1.73544996001", \
                        "0.0131727930036, 0.0162556171971, 0.0213026179151, 0.0296110136071, 0.043285197387, 0.0656721425109, 0.102119126381, 0.161263996635, 0.257153137723, 0.412599083304, 0.664601636461, 1.07314124066, 1.73545098442", \
                        "0.0133199205147, 0.0163746859861, 0.0213892523653, 0.0296636582022, 0.0433092810463, 0.0656789770038, 0.102120443381, 0.161264647331, 0.257153010008, 0.412600760255, 0.66460298692, 1.07314081078, 1.73545215316", \
                        "0.0140246877425, 0.0170183394111, 0.0219086087659, 0.0300212701812, 0.043492025856, 0.0657317338151, 0.102128518115, 0.161265398716, 0.25715403351, 0.412601014174, 0.664603745443, 1.07314081638, 1.73545632518", \
                        "0.0148769818692, 0.0177894662198, 0.0226014385664, 0.030647178317, 0.0440176804988, 0.0660901849252, 0.102311173686, 0.161282961909, 0.257154542407, 0.412601426475, 0.664603560032, 1.07314073997, 1.73545593403", \
                        "0.0163193808038, 0.0191041816804, 0.0237081518727, 0.0314493305455, 0.0445495763871, 0.0665508884999, 0.102664292778, 0.161582871966, 0.257264673873, 0.412601336037, 0.664604948321, 1.07314014526, 1.73545946876", \
                        "0.0186456530599, 0.021256334178, 0.0255717993061, 0.032895772703, 0.045504312373, 0.067017735785, 0.102992141657, 0.161918445394, 0.257587227587, 0.412798404128, 0.664605681957, 1.0731446493, 1.73545896469", \
                        "0.0220382744969, 0.0245894741097, 0.0286253203214, 0.0354256704669, 0.0472618034926, 0.0680308950047, 0.103436002293, 0.162158173132, 0.257919950788, 0.413134433966, 0.664868860849, 1.07314265845, 1.73546178174", \
                        "0.0265681394655, 0.029292981417, 0.0332884406107, 0.0395872645215, 0.0505041719326, 0.0700268518584, 0.104411208803, 0.162522067838, 0.258128226957, 0.413483420641, 0.66521838015, 1.07345332668, 1.73546273438", \
                        "0.0324246481552, 0.0354856761107, 0.0398128140614, 0.0460476690638, 0.0560342893515, 0.073908838958, 0.106531697279, 0.163393426501, 0.258455624059, 0.413701196936, 0.665588850649, 1.07381976208, 1.73579950403", \
                        "0.0399172249102, 0.0434855248428, 0.0483843478284, 0.0551418742014, 0.0648889913567, 0.0810742106151, 0.111000649001, 0.165470795937, 0.259225728226, 0.41406532681, 0.665867368339, 1.07420929641, 1.73617433057");
                }
                fall_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.00081059546014, 0.00131413, 0.00213044781689, 0.00345385, 0.00559933921843, 0.00907758, 0.0147164469692, 0.0238581, 0.0386785073668, 0.0627052, 0.101656925421, 0.164805");
                    values ("0.0243223127924, 0.0266282093466, 0.0298824745423, 0.0344773917174, 0.0410869115046, 0.0507964589806, 0.0653671187723, 0.0877886684203, 0.12338971245, 0.181661956184, 0.278697836858, 0.440026507173, 0.70527928743", \
                        "0.0243231275682, 0.0266287416951, 0.0298827290862, 0.0344768108269, 0.0410871938904, 0.0507971895686, 0.0653681590829, 0.0877906472459, 0.123390578493, 0.181659815584, 0.27870345871, 0.440030447517, 0.705281697251", \
                        "0.0243252503083, 0.026630186867, 0.0298826676245, 0.0344761939044, 0.0410881731433, 0.0507983873501, 0.065369719537, 0.0877915446925, 0.123390556774, 0.181663272213, 0.278697386226, 0.440029116006, 0.70527442684", \
                        "0.0243230289099, 0.0266299465053, 0.0298773665696, 0.0344768105724, 0.04108924964, 0.0508008445969, 0.0653736982865, 0.0877957014161, 0.12339365362, 0.181663009956, 0.278701475919, 0.440029970227, 0.705281190404", \
                        "0.0243199462877, 0.0266246740473, 0.0298780375102, 0.0344792003669, 0.0410928164148, 0.0508077267488, 0.0653804290231, 0.0878018794658, 0.123394065453, 0.181663482988, 0.278702557586, 0.44002677991, 0.705278697237", \
                        "0.024321131388, 0.0266257146262, 0.0298797395632, 0.0344834833579, 0.0411032970022, 0.0508212465542, 0.0653954235648, 0.0878134599569, 0.123401444419, 0.181665617901, 0.278701274702, 0.440029966856, 0.705275575057", \
                        "0.0243220336545, 0.0266279590952, 0.0298840957228, 0.0344947443199, 0.0411235027838, 0.0508519471416, 0.0654261446389, 0.0878374984266, 0.123415390336, 0.181670509242, 0.278703723558, 0.440024246341, 0.705276489461", \
                        "0.0243319522563, 0.026645940886, 0.0299137306777, 0.0345401044095, 0.0411818189282, 0.0509191543457, 0.0654889890992, 0.087882756176, 0.123443073892, 0.181683884633, 0.278705170286, 0.44003379653, 0.705283441425", \
                        "0.0252644780318, 0.0274805851225, 0.0306398619158, 0.0351537446352, 0.0416949985546, 0.051337583368, 0.0658076443278, 0.088114636844, 0.123592916531, 0.181768592618, 0.278742068553, 0.440042942475, 0.705282881879", \
                        "0.0297388684664, 0.0320256723314, 0.0351804509082, 0.0395558232399, 0.0457797639676, 0.0550390768101, 0.0689789734725, 0.0906335546133, 0.125325739147, 0.182750619403, 0.279201873583, 0.44020398307, 0.705313069033", \
                        "0.0355858110284, 0.0380828159176, 0.0414982845829, 0.0460388219992, 0.0521626762664, 0.0608392454743, 0.0741498684702, 0.0954054444183, 0.130030935612, 0.186758324756, 0.28188932984, 0.441352457766, 0.705541156615", \
                        "0.0428722024032, 0.0456336771725, 0.0494382544226, 0.0544790528039, 0.0610211076259, 0.06968358083, 0.0822579116841, 0.102101396539, 0.135111864229, 0.191001692516, 0.286045660984, 0.444662231066, 0.707629768399", \
                        "0.0516154423538, 0.0546507399014, 0.0588935864266, 0.0645653688022, 0.0718905413351, 0.081293310157, 0.0937823722304, 0.112462569779, 0.143486993292, 0.196806713099, 0.289404431504, 0.447791821028, 0.710498531554");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.00081059546014, 0.00131413, 0.00213044781689, 0.00345385, 0.00559933921843, 0.00907758, 0.0147164469692, 0.0238581, 0.0386785073668, 0.0627052, 0.101656925421, 0.164805");
                    values ("0.0421046770354, 0.0450144594805, 0.0494313050829, 0.0561934751711, 0.0666797391253, 0.0831517097329, 0.109314547503, 0.151235134737, 0.218801171654, 0.328051668727, 0.504963875063, 0.791588572905, 1.25623280724", \
                        "0.0440133328877, 0.0469222573893, 0.0513362350546, 0.0580906447873, 0.068568989835, 0.0850390164824, 0.111207444943, 0.153135974942, 0.220710050752, 0.329969005536, 0.506894217492, 0.793568792145, 1.25825530149", \
                        "0.0469584874589, 0.0498626440833, 0.0542648955529, 0.060998184435, 0.0714538254629, 0.0879127984444, 0.114089023868, 0.156036070716, 0.223628207334, 0.332903058272, 0.509846573876, 0.79656914867, 1.26135411566", \
                        "0.051481589157, 0.0543652412546, 0.058736727791, 0.0654299175891, 0.0758472837049, 0.0922886263924, 0.118477734448, 0.160460110971, 0.228092078325, 0.337402606454, 0.514382281054, 0.801151384612, 1.26594229674", \
                        "0.058246597117, 0.0610985480853, 0.065431295259, 0.0720832863052, 0.0824640164217, 0.0988882309825, 0.125092441843, 0.167118728488, 0.234804322051, 0.344154609555, 0.521152314836, 0.807875454184, 1.27253971732", \
                        "0.0670908702927, 0.069991521378, 0.0743422848781, 0.0809787682502, 0.0913225089403, 0.107715544067, 0.133916107028, 0.175973064464, 0.243712189898, 0.353123349684, 0.530175080034, 0.816982624419, 1.28181699162", \
                        "0.0773855176954, 0.0803316788252, 0.0847467126947, 0.0914513138688, 0.101857583046, 0.118278569297, 0.144448890575, 0.186508693046, 0.2542843764, 0.363747353931, 0.54084899811, 0.827695304039, 1.29254400899", \
                        "0.0890280662837, 0.0920878966255, 0.0966080843465, 0.103376633936, 0.113777872093, 0.130190993201, 0.156467042339, 0.198538832278, 0.266322086453, 0.375822226674, 0.552970329668, 0.839857050554, 1.30472904688", \
                        "0.101495837764, 0.104774854222, 0.1095057004, 0.11643342857, 0.126898819311, 0.143264147201, 0.169444537827, 0.211600811432, 0.279484743031, 0.388996047652, 0.566178565809, 0.853101734422, 1.31800767851", \
                        "0.113634632752, 0.117315652598, 0.122446938872, 0.129711443897, 0.140366875338, 0.156751940752, 0.182838278403, 0.224880535734, 0.292787067418, 0.402465799004, 0.579659591482, 0.866610811695, 1.33154621719", \
                        "0.123317857603, 0.127586469054, 0.133425763949, 0.14134703448, 0.15245520978, 0.169018960032, 0.195031402013, 0.236940598767, 0.304729206671, 0.414386466617, 0.591793579325, 0.878752019187, 1.34370380929", \
                        "0.126953011192, 0.1319714807, 0.138779521037, 0.147841978551, 0.159936258881, 0.176999339837, 0.203087162533, 0.244831122274, 0.312462860849, 0.422002280965, 0.599359621259, 0.886555431128, 1.35150662026", \
                        "0.118557154819, 0.124488579529, 0.132527360501, 0.143133823919, 0.156969825351, 0.175348077835, 0.201845026736, 0.243462700808, 0.310925949229, 0.420299352596, 0.59753688911, 0.884669134925, 1.34986293582");
                }
                cell_fall ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.00081059546014, 0.00131413, 0.00213044781689, 0.00345385, 0.00559933921843, 0.00907758, 0.0147164469692, 0.0238581, 0.0386785073668, 0.0627052, 0.101656925421, 0.164805");
                    values ("0.144451233965, 0.148425549426, 0.153926342317, 0.161371641181, 0.171325837572, 0.184589635745, 0.20241703784, 0.226885206718, 0.261607787119, 0.312911194115, 0.391910628031, 0.517586928863, 0.720454464748", \
                        "0.145867575991, 0.149828463507, 0.155316789528, 0.16275698186, 0.172697943477, 0.185956625615, 0.203781188255, 0.228248722286, 0.262975702687, 0.314283151511, 0.393306557429, 0.518959100608, 0.721709823014", \
                        "0.148456720848, 0.152406169476, 0.157887459631, 0.165309381528, 0.175236169512, 0.188482965022, 0.20630153718, 0.230775241245, 0.265501026878, 0.316815504429, 0.395845692017, 0.521497623837, 0.724313684171", \
                        "0.152714083477, 0.156663440713, 0.162132582139, 0.169541628576, 0.179455083519, 0.192693599977, 0.210506926796, 0.234984703686, 0.269718868724, 0.321050839673, 0.400106018441, 0.525792604725, 0.728641562916", \
                        "0.15932886369, 0.163280233428, 0.168750156302, 0.176155317009, 0.186061410178, 0.199290218722, 0.217101287384, 0.241582231076, 0.276336248414, 0.327684966577, 0.40675759653, 0.53248200898, 0.735384692209", \
                        "0.169437790722, 0.173381915304, 0.178844135194, 0.186251255577, 0.19615052257, 0.209369927392, 0.227184263007, 0.251673326647, 0.286442230846, 0.337806628166, 0.416898341995, 0.542646752075, 0.745580561976", \
                        "0.184799080863, 0.188737967298, 0.194194008118, 0.201584001439, 0.211476108994, 0.224688260253, 0.242496982591, 0.266993765614, 0.301775083705, 0.353154987806, 0.432269692662, 0.558037644852, 0.760997897079", \
                        "0.208075258393, 0.212041823389, 0.217484746445, 0.2248542868, 0.234717478419, 0.247912976357, 0.265713357332, 0.290217651562, 0.325012390834, 0.37641334415, 0.455553846559, 0.581349874577, 0.784343052367", \
                        "0.242461762746, 0.246455881186, 0.25201801527, 0.259459480239, 0.269374704359, 0.282606050111, 0.30044677007, 0.324994867377, 0.359830383374, 0.411267333431, 0.490440084261, 0.616268186178, 0.819285073638", \
                        "0.288178723933, 0.29242994161, 0.298299694194, 0.306267208253, 0.316764945677, 0.33064929233, 0.349186814293, 0.374393170196, 0.409660627523, 0.461329018059, 0.540592918827, 0.666448556217, 0.86948995327", \
                        "0.349401202632, 0.353977913136, 0.360279724834, 0.368745087308, 0.379882059289, 0.394692922295, 0.414154416211, 0.440377396168, 0.476789366088, 0.529536943561, 0.60948106021, 0.735425550111, 0.938434430377", \
                        "0.43061682364, 0.435652159654, 0.442580209696, 0.451851460789, 0.464033197494, 0.479877743117, 0.500727898089, 0.52833791318, 0.566103394742, 0.619957873233, 0.700727666968, 0.827512705306, 1.03065697166", \
                        "0.538390591, 0.544009705934, 0.551761804486, 0.562137029646, 0.575719334881, 0.593289647597, 0.615952392033, 0.64550940485, 0.685234409795, 0.740713809976, 0.822511065165, 0.949502412265, 1.15316433369");
                }
                rise_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.00081059546014, 0.00131413, 0.00213044781689, 0.00345385, 0.00559933921843, 0.00907758, 0.0147164469692, 0.0238581, 0.0386785073668, 0.0627052, 0.101656925421, 0.164805");
                    values ("0.0134083879681, 0.01649237032, 0.0215351721286, 0.0298342498637, 0.0434918072422, 0.0658574568746, 0.102280198997, 0.161405455741, 0.257277159218, 0.412713899056, 0.66470362991, 1.07321733837, 1.73554579084", \
                        "0.0134062655434, 0.0164902566376, 0.0215334981155, 0.0298331924945, 0.0434919984536, 0.0658572875529, 0.102280015991, 0.161405001238, 0.257278305833, 0.412712903026, 0.66470338433, 1.07321943299, 1.73552484764", \
                        "0.0134002166336, 0.0164871230078, 0.0215329795599, 0.0298336506096, 0.0434921578976, 0.0658566655505, 0.102279375995, 0.16140442274, 0.25727861522, 0.412712584614, 0.664705261064, 1.07323731609, 1.73552625977", \
                        "0.0133927464493, 0.0164823036142, 0.0215322193309, 0.0298343048871, 0.0434919086011, 0.0658552117033, 0.102277237531, 0.161403783774, 0.257277856485, 0.412713320886, 0.66470561417, 1.07323345288, 1.73553761348", \
                        "0.0134404174479, 0.016519920475, 0.0215585727406, 0.0298483382323, 0.043495160607, 0.0658525825557, 0.102274084443, 0.161401016192, 0.257276087869, 0.412712793953, 0.664706757752, 1.07323658627, 1.73553485501", \
                        "0.0139724881846, 0.0169758314158, 0.0219039473105, 0.0300625574898, 0.0435842263824, 0.0658766304309, 0.102276462621, 0.161400957285, 0.25727641583, 0.41271287236, 0.664706146185, 1.07323643482, 1.73554167524", \
                        "0.0147238897869, 0.0176766358365, 0.0225377759163, 0.030651097652, 0.0440304603039, 0.0661498405909, 0.102398373045, 0.161415062353, 0.257280084147, 0.41271433898, 0.664708852214, 1.07323716253, 1.73554772165", \
                        "0.0159477076131, 0.0187861317986, 0.0234745403133, 0.0313112381794, 0.0445104097529, 0.0665674342984, 0.10271832319, 0.161658728638, 0.257352773827, 0.412723262433, 0.664714230064, 1.07324285071, 1.73555031534", \
                        "0.017937033266, 0.0206078473887, 0.0250472845234, 0.032518882161, 0.0453040857451, 0.0669724755032, 0.103028088711, 0.161970623941, 0.257657090988, 0.412885883665, 0.664725944406, 1.07324980358, 1.73555056398", \
                        "0.0209079942531, 0.0234797539041, 0.0276132718574, 0.0346104241252, 0.0467557833237, 0.0678004160804, 0.103396225432, 0.162207222179, 0.257968620417, 0.413201302572, 0.664956169242, 1.07326416677, 1.73555902409", \
                        "0.0249490599531, 0.0276262064583, 0.0316350138786, 0.0381174252333, 0.0493628954662, 0.0694226678944, 0.104181996532, 0.162514552627, 0.258183204109, 0.413535371634, 0.665291927052, 1.07354690385, 1.73557549904", \
                        "0.0301670250321, 0.0331350727547, 0.037373535479, 0.0436437764792, 0.053981521373, 0.0725026088995, 0.105847099219, 0.163214841637, 0.258476602391, 0.413766764489, 0.665650139861, 1.07389680907, 1.73589561797", \
                        "0.0368002397681, 0.0402092358717, 0.0449407466845, 0.0515756262527, 0.0614334649342, 0.0782980633717, 0.109292675759, 0.164770280784, 0.2591023979, 0.41411365584, 0.665939283198, 1.07429227601, 1.73626361298");
                }
                fall_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.00081059546014, 0.00131413, 0.00213044781689, 0.00345385, 0.00559933921843, 0.00907758, 0.0147164469692, 0.0238581, 0.0386785073668, 0.0627052, 0.101656925421, 0.164805");
                    values ("0.0243223875752, 0.0266283447447, 0.0298830846327, 0.0344830089596, 0.0410911362241, 0.050793430311, 0.0653569465956, 0.0877754196492, 0.123374138473, 0.181656362507, 0.278694837371, 0.440023544636, 0.70526784625", \
                        "0.0243230194599, 0.0266291923583, 0.0298834459257, 0.0344831510934, 0.0410912784575, 0.0507949041166, 0.0653583689569, 0.0877761927778, 0.123373889237, 0.181657816477, 0.278700353516, 0.440021414069, 0.705266493374", \
                        "0.0243245686868, 0.0266299589514, 0.0298839810243, 0.0344838419322, 0.0410923474511, 0.0507959366999, 0.0653602219734, 0.087776991594, 0.123375556603, 0.181658981025, 0.278699688938, 0.440022631814, 0.705267814351", \
                        "0.0243237406773, 0.0266318236934, 0.0298852308442, 0.0344847489973, 0.0410941014228, 0.0507977661659, 0.0653619798144, 0.0877771149938, 0.123378476662, 0.181659015874, 0.278700376616, 0.440024900434, 0.705277508758", \
                        "0.0243204958366, 0.026626877919, 0.0298846076453, 0.0344863069623, 0.041096712079, 0.050801826163, 0.0653662469853, 0.0877796797455, 0.123384561272, 0.181660052909, 0.278698756667, 0.440022448969, 0.705281791029", \
                        "0.0243204088958, 0.0266256850288, 0.029879329261, 0.0344869103595, 0.0411026345156, 0.0508115985313, 0.0653768316568, 0.0877939542847, 0.123391659156, 0.181658851546, 0.278698628864, 0.440026401092, 0.705277333915", \
                        "0.0243230952802, 0.0266279028432, 0.029884766308, 0.0344906098022, 0.041119570838, 0.0508364789514, 0.0654011196173, 0.0878157716942, 0.123404214102, 0.181664603525, 0.27870158873, 0.440024139794, 0.705280042974", \
                        "0.0243416823071, 0.0266521851863, 0.0299170037079, 0.0345348675146, 0.0411703498389, 0.0508950370416, 0.0654560575957, 0.087854974782, 0.123423312698, 0.181676901138, 0.27870228172, 0.440032739022, 0.705277841552", \
                        "0.0255740098744, 0.0278039797287, 0.0309498784271, 0.035405761367, 0.0418617733484, 0.0514248796415, 0.0658561515323, 0.0881307176335, 0.1236074845, 0.181775683318, 0.278752081113, 0.44004835144, 0.705287280667", \
                        "0.0280159664006, 0.0303932694816, 0.0337254356701, 0.0383953138619, 0.0449920189317, 0.0545845997012, 0.0688305833578, 0.0906146973517, 0.125397602247, 0.182816025201, 0.27923481035, 0.440211264185, 0.70532541732", \
                        "0.0314644513595, 0.0339591311931, 0.0374440387714, 0.0422733671207, 0.0490518481061, 0.058791870924, 0.0731148852427, 0.0949685004175, 0.129634806403, 0.186435754464, 0.281598550623, 0.441301353149, 0.705552219467", \
                        "0.0366045511217, 0.0392490667693, 0.0429382336907, 0.048004800855, 0.055004952349, 0.0648856841556, 0.0793083381236, 0.100973159961, 0.13506457992, 0.191023176056, 0.285429439768, 0.44385143752, 0.706987335333", \
                        "0.0436543662698, 0.0465126782959, 0.0505163330582, 0.0559861102349, 0.0634098065979, 0.0736248801603, 0.0880798899119, 0.109476773314, 0.14291615782, 0.197505887156, 0.289882575885, 0.446966599929, 0.709081722083");
                }
            }
        }
    }
}
