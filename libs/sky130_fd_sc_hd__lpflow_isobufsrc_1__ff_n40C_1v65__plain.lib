/* usable-droop NLDM tables: corner ff, netlist plain, supply 1.65 V;
   units, thresholds, slew derate, process and temperature read from the kit Liberty sky130_fd_sc_hd__ff_n40C_1v65.
   Supply on VPWR (the outputs' related_power_pin, the rail the runs swept); held: VGND at 0 V; wells on their rails.
   max_transition of an input is the largest input slew characterised; of an output, the largest
   transition its own tables reach; max_capacitance (every output) is the largest load
   characterised: the tables' own ends, not limits of the cell. */
library ("usable_droop_sky130_fd_sc_hd__lpflow_isobufsrc_1__ff_n40C_1v65__plain") {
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
            capacitance : 0.00108648119518;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("SLEEP") {
            direction : input;
            capacitance : 0.00197086402937;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : output;
            function : "(A&!SLEEP)";
            power_down_function : "(!VPWR+VGND)";
            max_transition : 2.01769741957;
            max_capacitance : 0.0824074;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000765101300482, 0.00117076, 0.00179150720032, 0.00274138, 0.0041948713489, 0.00641901, 0.00982240530639, 0.0150303, 0.0229994538016, 0.0351939, 0.0538538558959, 0.0824074");
                    values ("0.0540010604727, 0.0594106774392, 0.0674718927767, 0.0794785815216, 0.0973849722589, 0.124147575581, 0.164359214628, 0.225152600282, 0.317557911702, 0.458506865735, 0.673915282832, 1.00345570597, 1.50739473404", \
                        "0.0559354275612, 0.0613136600603, 0.0693293835681, 0.081280676578, 0.099141759297, 0.125897154652, 0.166147712941, 0.227008748452, 0.319483607129, 0.460491431474, 0.675959656392, 1.00546285793, 1.50965521084", \
                        "0.0587651848779, 0.0640844238631, 0.0720286654501, 0.0839067774608, 0.101708708037, 0.12845453529, 0.16875880149, 0.229727964967, 0.322330819106, 0.463467220344, 0.679020549164, 1.00864361167, 1.51274365324", \
                        "0.0629341138733, 0.0682047937573, 0.076096827032, 0.0879175825416, 0.105670549158, 0.132402021961, 0.172741849648, 0.23380424127, 0.326528571975, 0.467758147338, 0.683367649852, 1.01291390186, 1.51695024095", \
                        "0.0685990975056, 0.0738297352252, 0.0816696436578, 0.0934370085551, 0.111138985859, 0.137830759867, 0.178176122823, 0.2393028353, 0.332148568598, 0.473533047188, 0.689291388584, 1.01905183186, 1.5232688497", \
                        "0.0756798583534, 0.0808534772383, 0.0886295999912, 0.100329032037, 0.117961538286, 0.144594030707, 0.184908256117, 0.246056036912, 0.338982390683, 0.480490001794, 0.696383679915, 1.0262335083, 1.53063355748", \
                        "0.0840600197223, 0.0892280761281, 0.0970054460655, 0.108726619151, 0.126271167311, 0.152820695815, 0.193074495421, 0.254200725641, 0.347162712993, 0.488762623096, 0.704779266584, 1.03474663035, 1.53921820637", \
                        "0.0940524869088, 0.0991588964404, 0.106861300427, 0.118482591518, 0.136038034207, 0.162620971826, 0.202779047018, 0.263844972273, 0.356798648345, 0.49844889849, 0.7145630028, 1.04464389399, 1.54920165094", \
                        "0.105583815016, 0.110622350453, 0.118237416262, 0.12975740796, 0.147202462462, 0.173658358227, 0.213848857291, 0.274905523587, 0.367801640719, 0.509456338807, 0.725632617777, 1.0558154368, 1.56049952651", \
                        "0.118191580743, 0.123178450871, 0.130693585744, 0.142084442946, 0.159390549582, 0.185705430677, 0.225750186029, 0.286747490592, 0.379705117093, 0.521306300375, 0.737498211852, 1.06774798035, 1.57252602082", \
                        "0.130588458097, 0.135649459238, 0.143127689463, 0.154371818015, 0.171479570661, 0.19760041386, 0.23746322704, 0.298286306549, 0.39110699816, 0.532806176125, 0.748971704501, 1.07924285756, 1.58409029145", \
                        "0.139739758188, 0.145279411597, 0.153087001849, 0.16435905723, 0.181239725622, 0.207059576927, 0.246651133888, 0.307236980113, 0.399850235082, 0.54136697414, 0.757610134849, 1.0878946581, 1.59275962679", \
                        "0.140037702128, 0.146468897607, 0.155326992898, 0.167447359098, 0.184500434093, 0.20995592264, 0.249102418279, 0.309315151326, 0.40161962441, 0.542881120987, 0.75891664147, 1.08923833318, 1.59413777323");
                }
                cell_fall ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000765101300482, 0.00117076, 0.00179150720032, 0.00274138, 0.0041948713489, 0.00641901, 0.00982240530639, 0.0150303, 0.0229994538016, 0.0351939, 0.0538538558959, 0.0824074");
                    values ("0.0707830759483, 0.0726059675284, 0.0751008894865, 0.0784546767524, 0.0829068372245, 0.0888241931479, 0.0967749315345, 0.107687733094, 0.123082709719, 0.145450711876, 0.178747939605, 0.229096489227, 0.306652711694", \
                        "0.0728467441094, 0.0746660488967, 0.0771562867916, 0.0805048885548, 0.0849576213251, 0.0908755286191, 0.0988277830662, 0.10974362298, 0.125145060718, 0.147518588264, 0.180870295246, 0.231383939119, 0.308367378116", \
                        "0.0763270840912, 0.0781391412544, 0.0806224444084, 0.083963261685, 0.0884096349569, 0.0943234959451, 0.102274253284, 0.113191052823, 0.128594169145, 0.150975433469, 0.184345151485, 0.234948208764, 0.312113278622", \
                        "0.081961929061, 0.0837671422404, 0.0862418251022, 0.0895756467796, 0.0940155336625, 0.0999231947499, 0.107870620738, 0.118786400303, 0.13419135638, 0.156576834603, 0.189960723836, 0.240594060182, 0.317883740525", \
                        "0.0908326992741, 0.0926334553331, 0.0951028492941, 0.0984304589743, 0.102865030958, 0.108770554236, 0.116717080018, 0.12763450895, 0.143043341081, 0.165434661706, 0.198827765505, 0.249482129387, 0.326811199126", \
                        "0.104576449916, 0.106374112777, 0.108838094983, 0.112161065025, 0.116595053671, 0.122503693193, 0.13045698428, 0.141381221101, 0.156797418399, 0.179197000249, 0.212600000373, 0.263273559454, 0.340646870073", \
                        "0.125671641428, 0.127462341019, 0.129921038995, 0.133240687539, 0.137677196389, 0.143599686728, 0.151573924232, 0.162520310591, 0.177951910472, 0.200366745916, 0.233787660757, 0.284487236809, 0.361914847871", \
                        "0.157083721754, 0.158917771301, 0.161418625153, 0.164780779233, 0.169265745244, 0.175245049416, 0.183282715865, 0.194287774674, 0.209763773044, 0.232202530617, 0.265638264168, 0.316330535047, 0.393729089036", \
                        "0.198885902892, 0.200947773394, 0.20373924005, 0.207445744512, 0.212308943305, 0.218688755435, 0.227142807131, 0.238555163054, 0.254301278465, 0.276850534627, 0.310298652405, 0.360982004784, 0.438393125788", \
                        "0.253127149481, 0.255487823553, 0.258672196268, 0.26286527462, 0.268294797785, 0.27527861022, 0.284335835763, 0.296336924756, 0.312700391616, 0.335813072496, 0.369668008678, 0.420358930489, 0.497676043705", \
                        "0.323246243302, 0.325997946255, 0.329696500147, 0.334538543591, 0.340757414394, 0.348657789128, 0.358672905266, 0.371574294247, 0.388735372537, 0.412459939662, 0.446640485187, 0.497689709592, 0.575300047166", \
                        "0.413798410452, 0.417053941354, 0.421394688863, 0.427059525772, 0.434291425209, 0.443402867181, 0.454814126711, 0.469155114771, 0.48758320071, 0.512310242852, 0.547109428416, 0.598286969922, 0.675828381534", \
                        "0.5310076244, 0.534883199458, 0.540030238778, 0.546713253319, 0.555199624483, 0.565823058041, 0.579020094167, 0.595397456977, 0.615886508404, 0.642292473431, 0.678219536714, 0.729874151958, 0.807286942574");
                }
                rise_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000765101300482, 0.00117076, 0.00179150720032, 0.00274138, 0.0041948713489, 0.00641901, 0.00982240530639, 0.0150303, 0.0229994538016, 0.0351939, 0.0538538558959, 0.0824074");
                    values ("0.0355117638704, 0.0420209938038, 0.0519475047683, 0.0670870107484, 0.0901877513712, 0.125459303389, 0.179352449814, 0.261743707636, 0.387755086665, 0.580524742367, 0.875466160019, 1.32670987988, 2.0172579897", \
                        "0.0355103618813, 0.0420198926868, 0.0519472851608, 0.0670867653018, 0.0901867826182, 0.125459373248, 0.179352206334, 0.261744630199, 0.387754595497, 0.58052498076, 0.875462746785, 1.32673923071, 2.01725954218", \
                        "0.0355060826603, 0.0420164264853, 0.0519450619627, 0.0670856307753, 0.0901859432702, 0.125458669129, 0.17935183859, 0.261744053449, 0.387754713004, 0.580524714745, 0.87546591977, 1.32675827386, 2.01726035318", \
                        "0.0354930761476, 0.0420075113762, 0.051940060751, 0.0670831677695, 0.0901850866488, 0.125458503863, 0.17935251685, 0.261744902446, 0.387755714579, 0.580526679142, 0.875465436781, 1.32675569431, 2.01726091073", \
                        "0.0354639969875, 0.0419846935846, 0.0519264225497, 0.0670779953288, 0.0901849696139, 0.125458961233, 0.179352334067, 0.261744911656, 0.387756673809, 0.58052705042, 0.875468791123, 1.32675730259, 2.01731048574", \
                        "0.0356137590176, 0.0420986767143, 0.0519991152672, 0.0670766752628, 0.0901788371404, 0.125458124239, 0.179352553746, 0.261744459166, 0.387756692857, 0.580527368909, 0.875468320685, 1.326761781, 2.01730601966", \
                        "0.0358251015964, 0.0423355063198, 0.0522165164192, 0.06731051448, 0.0903501074178, 0.125538587659, 0.179348892596, 0.261744887802, 0.387756791433, 0.580528379185, 0.87546851991, 1.32676118646, 2.01731078841", \
                        "0.035905623755, 0.042372714956, 0.0522901228327, 0.0674963783163, 0.0905849461891, 0.125764768844, 0.179545240411, 0.26181234905, 0.387756809889, 0.580528063691, 0.87546995643, 1.32676112762, 2.01731145217", \
                        "0.0363943507344, 0.0427178154524, 0.0525038687791, 0.0675749354736, 0.0906616572855, 0.125974186714, 0.179791923658, 0.262041558418, 0.3879059582, 0.580527440839, 0.875468378957, 1.32676079636, 2.01730973677", \
                        "0.037677531815, 0.0436763636296, 0.0531373877323, 0.0679400659158, 0.0908669292246, 0.126073275507, 0.179908338782, 0.262303634839, 0.388148123084, 0.580750424434, 0.875508034706, 1.3267624513, 2.01730880105", \
                        "0.0406859925774, 0.0461206202576, 0.0548794831513, 0.0689963702634, 0.0914169485597, 0.126376191172, 0.180147200356, 0.26242792684, 0.388413806079, 0.581008110202, 0.875753741747, 1.32684809694, 2.01730818663", \
                        "0.0463376106021, 0.0512351334597, 0.0590606125676, 0.0719215405343, 0.0930638054866, 0.127130363108, 0.180528529609, 0.262738540297, 0.388589725171, 0.58127652898, 0.876027134706, 1.32710103813, 2.01743536551", \
                        "0.0549005775278, 0.0598458256118, 0.0671117254078, 0.0785275027316, 0.0976161319992, 0.129556305813, 0.181520391242, 0.263223732585, 0.388972743327, 0.58151502361, 0.87630429819, 1.32739378178, 2.01769741957");
                }
                fall_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000765101300482, 0.00117076, 0.00179150720032, 0.00274138, 0.0041948713489, 0.00641901, 0.00982240530639, 0.0150303, 0.0229994538016, 0.0351939, 0.0538538558959, 0.0824074");
                    values ("0.0140347348884, 0.0150951118691, 0.0166664552466, 0.0189982425033, 0.0224555120595, 0.0275714531105, 0.0351614128646, 0.0465619530625, 0.0640064069315, 0.091156847766, 0.133635321678, 0.199730820759, 0.301760871705", \
                        "0.0140350931563, 0.015096382092, 0.0166668134785, 0.0189979464748, 0.0224542272953, 0.0275702821938, 0.0351602250336, 0.0465608805727, 0.0640053623989, 0.0911567824093, 0.133631877139, 0.1997144717, 0.301741278931", \
                        "0.0140362424408, 0.0150974343622, 0.0166687471537, 0.0189999199412, 0.0224557655971, 0.0275717735109, 0.0351588969805, 0.0465601891358, 0.0640038916573, 0.0911614232999, 0.133630546325, 0.199730475337, 0.30176026482", \
                        "0.0140394626659, 0.0151014260363, 0.0166734186463, 0.0190058747444, 0.0224621273862, 0.0275741206087, 0.035165447267, 0.0465601564375, 0.064008723596, 0.0911616487006, 0.133635762456, 0.199730374487, 0.301746546889", \
                        "0.0140462150652, 0.0151097004499, 0.0166853578598, 0.0190198641274, 0.0224767895592, 0.0275890081491, 0.0351729258991, 0.0465649944754, 0.064011732913, 0.0911628964019, 0.133636545326, 0.199728966881, 0.301757816851", \
                        "0.0140639065069, 0.0151337058616, 0.0167145987123, 0.0190538175953, 0.0225101469119, 0.0276181593845, 0.0351903596654, 0.0465776299796, 0.0640162611677, 0.0911631937675, 0.133636089911, 0.19972933208, 0.301740296947", \
                        "0.0141145325354, 0.0151922051266, 0.0167826276676, 0.0191236031684, 0.0225781604675, 0.027671497508, 0.0352307898859, 0.0465970049809, 0.0640268031232, 0.0911603292084, 0.133638427052, 0.199730318973, 0.301754127648", \
                        "0.0151609095234, 0.0161571670519, 0.0176412709687, 0.0198584196485, 0.023171155648, 0.02813306122, 0.0355770625649, 0.0468415913299, 0.0641781525965, 0.0912567792714, 0.133667085327, 0.199738824511, 0.301765002834", \
                        "0.0182316719641, 0.0192409148452, 0.0207100261747, 0.0228623443847, 0.026052092829, 0.0308188307084, 0.0379835242811, 0.0488155671164, 0.0656235172194, 0.0921365955445, 0.134083204027, 0.199868597389, 0.301796873818", \
                        "0.0224238998739, 0.0234922086812, 0.0250133083276, 0.0271845155159, 0.0303043351507, 0.0348902875646, 0.0417877290384, 0.0523541947541, 0.0688251175192, 0.0948088491754, 0.135907979798, 0.200888215624, 0.302130885445", \
                        "0.0280450657612, 0.0292081716763, 0.0308487249889, 0.0331472835792, 0.0363607167969, 0.0409016648188, 0.0475236249388, 0.0575852244509, 0.0733066415843, 0.0984065023248, 0.138793362699, 0.202974348978, 0.303412092082", \
                        "0.0354593681072, 0.0367443885, 0.0385488502759, 0.0410482033188, 0.0444936438274, 0.0492371687681, 0.0558498418722, 0.0654803201056, 0.0803041454566, 0.104079447398, 0.142824177977, 0.205660026381, 0.305503171781", \
                        "0.0450955859447, 0.0465296461229, 0.0485297758145, 0.0512891724787, 0.0550547856883, 0.0601736425335, 0.0671431123289, 0.076789862481, 0.0909041258847, 0.113121063523, 0.149637181667, 0.210047894938, 0.307873445137");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000765101300482, 0.00117076, 0.00179150720032, 0.00274138, 0.0041948713489, 0.00641901, 0.00982240530639, 0.0150303, 0.0229994538016, 0.0351939, 0.0538538558959, 0.0824074");
                    values ("0.0521853784791, 0.0573652790567, 0.0651509841381, 0.076842614412, 0.094402427126, 0.120836762442, 0.160789943858, 0.22142940954, 0.313787494277, 0.454754202576, 0.670181840854, 0.999591867252, 1.50375134327", \
                        "0.0542162096445, 0.0593298477656, 0.0670450884652, 0.0786826172051, 0.0962351928166, 0.122727192801, 0.162791249854, 0.223574924655, 0.31607234912, 0.457173417156, 0.672732743657, 1.00228820184, 1.50638536275", \
                        "0.0577674853507, 0.0628179688858, 0.0704524144472, 0.082000307978, 0.0994813168169, 0.12595554563, 0.16607609042, 0.22697802935, 0.319624005207, 0.460868734976, 0.6765611319, 1.00625683803, 1.51045328349", \
                        "0.0634391348725, 0.068444637585, 0.0760110947321, 0.087466388583, 0.10484326833, 0.13123229087, 0.171328563378, 0.232282592079, 0.325047506582, 0.466437429065, 0.682267114298, 1.01207881257, 1.5164042761", \
                        "0.0720386769815, 0.0769994931959, 0.084507662143, 0.0958878390118, 0.113167733003, 0.139439788185, 0.179438471315, 0.240361297145, 0.333178846616, 0.474693741457, 0.690672348558, 1.02064251225, 1.5251127481", \
                        "0.0848917257635, 0.0898265515986, 0.0972889252273, 0.108596361143, 0.125787716784, 0.151955107834, 0.191834029057, 0.252650597483, 0.345432314985, 0.486999425088, 0.703106285135, 1.03322229958, 1.53784639828", \
                        "0.103607048151, 0.108863139487, 0.116461318287, 0.127776263117, 0.144914474814, 0.170994679545, 0.210764362083, 0.271463171547, 0.364139718131, 0.505671454215, 0.721834411788, 1.05207800715, 1.55684773313", \
                        "0.128145371283, 0.134454721977, 0.143481931522, 0.156266986938, 0.17381242435, 0.199899573978, 0.239625984125, 0.300239797056, 0.392808243401, 0.534243480513, 0.750378336237, 1.08068636092, 1.58558822123", \
                        "0.161560358116, 0.169136407844, 0.17980880391, 0.19467023406, 0.215233262757, 0.243525294511, 0.283417377487, 0.344057904165, 0.43659341735, 0.577954220906, 0.794012380167, 1.12430836662, 1.62928659763", \
                        "0.206266835656, 0.215776369617, 0.228992643262, 0.247054684356, 0.271460039648, 0.304350186304, 0.34894996204, 0.410479158216, 0.503165059385, 0.644575472137, 0.860611459664, 1.19086766196, 1.69585752485", \
                        "0.265438664349, 0.277713022108, 0.294611069926, 0.317399386406, 0.347608451033, 0.387285274096, 0.439485178607, 0.509036156437, 0.603954102225, 0.74571459352, 0.961931585936, 1.29224490226, 1.79725030327", \
                        "0.343372551485, 0.359481542644, 0.381509852532, 0.410935450397, 0.449439993271, 0.49907846144, 0.562717768838, 0.644814852288, 0.752692851444, 0.898689723011, 1.11556772861, 1.44625832899, 1.95144950369", \
                        "0.445998647565, 0.467312091873, 0.496326171711, 0.534829981055, 0.584764063324, 0.648340309873, 0.728417449753, 0.829135663881, 0.957172377625, 1.1237156669, 1.34778305078, 1.67960960068, 2.18547257598");
                }
                cell_fall ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000765101300482, 0.00117076, 0.00179150720032, 0.00274138, 0.0041948713489, 0.00641901, 0.00982240530639, 0.0150303, 0.0229994538016, 0.0351939, 0.0538538558959, 0.0824074");
                    values ("0.0116329336373, 0.0125478451382, 0.0138975577593, 0.0158766552855, 0.0187749110026, 0.0230378716154, 0.0293617633837, 0.0388340246746, 0.0531390458136, 0.0748682253041, 0.107981872576, 0.158543048392, 0.235692214285", \
                        "0.0138264974334, 0.0146866701696, 0.0159852075567, 0.0179241909783, 0.020797442554, 0.0250486029495, 0.0313690006013, 0.0408420115818, 0.0551515455837, 0.0768896360935, 0.110015332891, 0.16060050692, 0.237833476933", \
                        "0.0169895791525, 0.0179546039052, 0.0192961668529, 0.0211376321657, 0.0239405327448, 0.0281530220876, 0.0344578553104, 0.043926980216, 0.0582377781619, 0.0799796532132, 0.113120455731, 0.163721417977, 0.241035967716", \
                        "0.0207546148417, 0.0219291517376, 0.0235707382751, 0.0258176123849, 0.028838552412, 0.0329583454687, 0.0392071726792, 0.0486545365612, 0.0629581425606, 0.0846984411005, 0.117844374908, 0.168461905306, 0.245812129041", \
                        "0.0252244582437, 0.0266657684688, 0.0286841231905, 0.0314527976806, 0.0351771313966, 0.0401022008928, 0.0465347407547, 0.0559038206735, 0.0701742198516, 0.0918997452606, 0.125039594891, 0.175662512436, 0.253043330632", \
                        "0.0304198334047, 0.0322020648981, 0.0347015944402, 0.0381359245392, 0.0427595026897, 0.0488679946941, 0.0568225667977, 0.0670584233464, 0.0812224568612, 0.102894764487, 0.136003856386, 0.18661286614, 0.263997221856", \
                        "0.036283665143, 0.038502524516, 0.041620117662, 0.0459066287597, 0.0516794545217, 0.0593019598686, 0.0692066857196, 0.0819158088333, 0.0980751919157, 0.119714414273, 0.152733739419, 0.203286207701, 0.280640152131", \
                        "0.0426077620807, 0.0453880775886, 0.0492986346377, 0.0546822180875, 0.0619316105141, 0.0714951175943, 0.0838957771085, 0.0997544474001, 0.119847176783, 0.145132085804, 0.178316037893, 0.228718212614, 0.305979256214", \
                        "0.0488582232532, 0.0523735883199, 0.0573198988554, 0.0641273853984, 0.0732887612431, 0.0853577279213, 0.100962661952, 0.120855476316, 0.145955077228, 0.177415634935, 0.2167089161, 0.267601262835, 0.344621040239", \
                        "0.053892916151, 0.0583919780387, 0.0647169113393, 0.0734089543566, 0.0850839456863, 0.100417048265, 0.12018158607, 0.14526980636, 0.176782427143, 0.216104434457, 0.26499944406, 0.325690294284, 0.403706820947", \
                        "0.0555139006309, 0.0613466820406, 0.069534209016, 0.0807654895558, 0.0957995584665, 0.11546704344, 0.140688915473, 0.172539502322, 0.212336654282, 0.261734594005, 0.322841518978, 0.398362697612, 0.49172770517", \
                        "0.0497772246984, 0.0574233174753, 0.0681522879235, 0.0828330176099, 0.102420420455, 0.127920807249, 0.160426220181, 0.201203735336, 0.251812977998, 0.314231692124, 0.391021739624, 0.485418716125, 0.601577558736", \
                        "0.0299321719793, 0.0400475062872, 0.0542295688349, 0.0736119709716, 0.0994006429638, 0.13282102114, 0.175164194452, 0.227892335582, 0.292819883843, 0.372284345231, 0.469353137863, 0.587965054369, 0.733163101125");
                }
                rise_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000765101300482, 0.00117076, 0.00179150720032, 0.00274138, 0.0041948713489, 0.00641901, 0.00982240530639, 0.0150303, 0.0229994538016, 0.0351939, 0.0538538558959, 0.0824074");
                    values ("0.0355996036954, 0.0420652956316, 0.051953375577, 0.0670581718662, 0.090145484004, 0.125408138789, 0.179301396014, 0.261693266184, 0.387704402729, 0.580474446716, 0.875415743699, 1.32671139512, 2.01728149006", \
                        "0.0356086445308, 0.0420718237572, 0.0519573985022, 0.0670669441403, 0.0901471862038, 0.125407103662, 0.179300539928, 0.261693081996, 0.387703878131, 0.580474176141, 0.875426127201, 1.32673451274, 2.0172865087", \
                        "0.035618230309, 0.0420800701694, 0.05196371298, 0.0670717546804, 0.0901482878574, 0.125412950749, 0.179299234212, 0.261692020585, 0.387703799786, 0.580474324757, 0.875413246071, 1.32671232278, 2.01728479508", \
                        "0.035636102029, 0.042092650109, 0.0519727603676, 0.0670782148681, 0.0901573232584, 0.125414490927, 0.179297054924, 0.261690623064, 0.387702389715, 0.580472837105, 0.875413128011, 1.32672063999, 2.01728948675", \
                        "0.0357129836493, 0.0421434236848, 0.0520016873368, 0.0670919700954, 0.0901647551833, 0.125416590056, 0.17930133891, 0.261688566799, 0.387701006614, 0.580471174446, 0.875412989501, 1.32672411413, 2.01729187353", \
                        "0.0363076580243, 0.0425389923541, 0.0522161784967, 0.067179109606, 0.0901883153768, 0.125428193191, 0.179304194858, 0.261685051189, 0.387698740937, 0.580470164681, 0.875417902767, 1.32672379314, 2.01730483116", \
                        "0.0399133729761, 0.0456200781499, 0.0545491518698, 0.0685440289345, 0.0905933157889, 0.125482860946, 0.179305481715, 0.261679252933, 0.387694152322, 0.580467973143, 0.875417869282, 1.32672980264, 2.01730221473", \
                        "0.0474225636434, 0.0527526325842, 0.0608989974022, 0.0738664150521, 0.0945433010395, 0.127399928075, 0.179511238653, 0.261673955611, 0.387690050669, 0.580471979074, 0.875433449266, 1.32673383833, 2.0173082562", \
                        "0.0573493518535, 0.0634348491367, 0.0723966691167, 0.0854072098225, 0.104155471199, 0.134654340132, 0.183901133814, 0.26265732227, 0.387716635413, 0.580495147828, 0.875440429155, 1.32674836654, 2.01730583401", \
                        "0.0725097463897, 0.0790896562119, 0.0886775015586, 0.102540660994, 0.122562209435, 0.151222572781, 0.196361058257, 0.270416553397, 0.389983278525, 0.580505164492, 0.87544899841, 1.32675903249, 2.01731111983", \
                        "0.0948912617176, 0.102220779919, 0.112799152899, 0.127881348937, 0.149282050438, 0.179768237378, 0.223723751702, 0.29099651837, 0.402794807538, 0.584681653571, 0.87546902598, 1.32676317034, 2.01731242535", \
                        "0.127263351382, 0.13565693371, 0.147673729895, 0.164612802675, 0.18823356392, 0.221164222797, 0.267566887554, 0.334338826641, 0.435764315702, 0.605224462906, 0.88245146765, 1.32676722255, 2.0173097059", \
                        "0.173547912469, 0.183323369863, 0.197296771497, 0.216862228292, 0.243812255501, 0.280616546018, 0.33115976265, 0.401823347749, 0.503205728504, 0.656998597266, 0.914687939171, 1.33788775798, 2.01731199916");
                }
                fall_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000765101300482, 0.00117076, 0.00179150720032, 0.00274138, 0.0041948713489, 0.00641901, 0.00982240530639, 0.0150303, 0.0229994538016, 0.0351939, 0.0538538558959, 0.0824074");
                    values ("0.00699775551865, 0.0080722419527, 0.00965411300854, 0.0119861592006, 0.0154539152846, 0.0206695140306, 0.0285896449726, 0.0407063489498, 0.0592832423377, 0.087779287893, 0.131457087793, 0.198349109976, 0.300743268169", \
                        "0.00732547466011, 0.00825052698616, 0.00967860897823, 0.0118852922533, 0.0153441024021, 0.0206065925611, 0.0285585439178, 0.0406931210002, 0.0592793254325, 0.0877832724116, 0.131454169531, 0.198362388081, 0.300765651561", \
                        "0.00852059076311, 0.00928184025844, 0.010512857107, 0.0124831820704, 0.0156132621885, 0.0205802399227, 0.0284960532835, 0.0406704132109, 0.0592716521774, 0.0877831123293, 0.131466624492, 0.198364073724, 0.300752124987", \
                        "0.010680381189, 0.011537255081, 0.012735697844, 0.014357861887, 0.0170744271204, 0.0215483319725, 0.0288328936219, 0.0406135904823, 0.059260019886, 0.0877803959537, 0.13146642704, 0.198350583443, 0.300751628647", \
                        "0.0134105918779, 0.0144580065053, 0.015918900665, 0.0179225066872, 0.0206230561017, 0.0244227418717, 0.0308881109323, 0.0416606139242, 0.0593468453076, 0.087768784891, 0.131468092074, 0.198361184852, 0.300765001462", \
                        "0.0170406684885, 0.0183331062031, 0.02013170149, 0.022587341874, 0.0258867638194, 0.0302446667315, 0.0359896169918, 0.0454225871834, 0.0614740500476, 0.0881475304008, 0.131451323758, 0.198365209767, 0.300746728289", \
                        "0.0219136962565, 0.0235240592387, 0.0257563712809, 0.0287932734736, 0.0328508211987, 0.0381815940698, 0.0450981706792, 0.0539749297571, 0.0678616303538, 0.0919353625446, 0.132332203253, 0.19835334631, 0.300760418571", \
                        "0.0285142210499, 0.0305429015536, 0.033342117327, 0.0371265720011, 0.0421470929974, 0.0487051592085, 0.0571637680212, 0.067969884447, 0.0816950406647, 0.102343197947, 0.138618320841, 0.19998652348, 0.300751388622", \
                        "0.0375524935143, 0.0401317163941, 0.0436727932434, 0.0484265699595, 0.0546818040967, 0.0627847516608, 0.0731693144555, 0.086367470734, 0.103054944384, 0.124111389172, 0.155097622602, 0.210051565028, 0.303515522706", \
                        "0.0500759104033, 0.053386676503, 0.057905832149, 0.0639208870363, 0.0717634818319, 0.0818287455734, 0.0946213484821, 0.110787008011, 0.131137957911, 0.156724230318, 0.188893664413, 0.235715430616, 0.319278324752", \
                        "0.0676045141865, 0.0719066756845, 0.0777317977481, 0.0854113336276, 0.0953139282715, 0.107879470017, 0.123699141344, 0.143541099381, 0.168409114935, 0.199581927263, 0.238650465842, 0.287681736145, 0.358804346485", \
                        "0.092258819138, 0.0979346615692, 0.105547259205, 0.115475767833, 0.128103100528, 0.143920603188, 0.163575399903, 0.188001429116, 0.218435812427, 0.256454052992, 0.304007834285, 0.363560731065, 0.438315312192", \
                        "0.126907745047, 0.134510585566, 0.144631937016, 0.157680217536, 0.174043253708, 0.194201481349, 0.218844826764, 0.249066509277, 0.286389514079, 0.332792978599, 0.390743665337, 0.463220597098, 0.553938995111");
                }
            }
        }
    }
}
