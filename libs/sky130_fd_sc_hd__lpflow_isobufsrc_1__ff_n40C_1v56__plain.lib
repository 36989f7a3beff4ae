/* usable-droop NLDM tables: corner ff, netlist plain, supply 1.56 V;
   units, thresholds, slew derate, process and temperature read from the kit Liberty sky130_fd_sc_hd__ff_n40C_1v56.
   Supply on VPWR (the outputs' related_power_pin, the rail the runs swept); held: VGND at 0 V; wells on their rails.
   max_transition of an input is the largest input slew characterised; of an output, the largest
   transition its own tables reach; max_capacitance (every output) is the largest load
   characterised: the tables' own ends, not limits of the cell. */
library ("usable_droop_sky130_fd_sc_hd__lpflow_isobufsrc_1__ff_n40C_1v56__plain") {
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
            capacitance : 0.00107108863854;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("SLEEP") {
            direction : input;
            capacitance : 0.00193567033817;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : output;
            function : "(A&!SLEEP)";
            power_down_function : "(!VPWR+VGND)";
            max_transition : 2.0377688984;
            max_capacitance : 0.0714211;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000756035713442, 0.00114318, 0.00172856286145, 0.0026137, 0.00395209145529, 0.00597583, 0.00903584916452, 0.0136628, 0.0206591032332, 0.031238, 0.0472340165749, 0.0714211");
                    values ("0.0616694274369, 0.0677490475375, 0.0767056209008, 0.0899029374838, 0.109375891132, 0.138162867784, 0.180925660064, 0.244820178625, 0.340782419353, 0.485406189, 0.703800334644, 1.03380634755, 1.53281933333", \
                        "0.0637361272613, 0.0697852105594, 0.0786972503789, 0.0918426022982, 0.111274541865, 0.140056595495, 0.18286148026, 0.246826662216, 0.342861707475, 0.487539640119, 0.705987332206, 1.03611698139, 1.53500987211", \
                        "0.0667704910413, 0.0727590888993, 0.0815978742931, 0.0946635939931, 0.114034136141, 0.142801693857, 0.185659839767, 0.249735133902, 0.345903126349, 0.490714651058, 0.709268535657, 1.03943643552, 1.53860084236", \
                        "0.0712793317982, 0.0772122567729, 0.0859894187001, 0.0989942366727, 0.118311348695, 0.147064343543, 0.189964037679, 0.254145187471, 0.350452810347, 0.49539756847, 0.714011379329, 1.04425758351, 1.5432977008", \
                        "0.0777557210361, 0.083650359381, 0.092379498645, 0.105329220921, 0.124593909675, 0.153311021928, 0.196217422989, 0.2604668852, 0.356903797082, 0.502004074237, 0.720782845991, 1.05112828522, 1.55030220923", \
                        "0.0861690930837, 0.0920144254413, 0.100692077, 0.113582252662, 0.132782854861, 0.161442000611, 0.204320331805, 0.268594410989, 0.3651185315, 0.510356265015, 0.729289365649, 1.05977806762, 1.55910945298", \
                        "0.0966939297952, 0.102547587779, 0.111222363425, 0.124033730099, 0.143149746748, 0.171730491533, 0.214549496818, 0.278802802501, 0.375365548256, 0.520702762513, 0.739770665986, 1.07039479989, 1.56984684856", \
                        "0.109722898959, 0.115514173875, 0.124130454889, 0.136957522627, 0.156102269332, 0.184610344653, 0.22733696604, 0.291530630512, 0.388085600997, 0.533475433492, 0.752650622167, 1.08340810597, 1.58296949767", \
                        "0.125785104304, 0.13151148165, 0.140051117013, 0.152789857265, 0.17182286873, 0.200322807014, 0.243094936527, 0.307182728851, 0.40367902133, 0.549073127912, 0.768314176945, 1.09918035571, 1.59887625293", \
                        "0.145144272361, 0.150796223823, 0.159234827913, 0.171861255563, 0.190772764902, 0.219142381311, 0.261768197158, 0.325902755937, 0.422379558518, 0.567717100663, 0.786972970923, 1.11791384746, 1.61771394379", \
                        "0.167624462359, 0.173244150515, 0.181577095651, 0.194042721488, 0.21278167995, 0.240979374491, 0.283435159543, 0.347399129427, 0.443827960925, 0.589217548959, 0.808416318035, 1.13937768741, 1.63925378338", \
                        "0.191860268179, 0.19771694188, 0.206121281827, 0.218452357914, 0.236932652067, 0.264863082185, 0.307072699003, 0.370811312451, 0.467030057126, 0.612286156964, 0.831595318579, 1.16249496106, 1.66239075128", \
                        "0.213940734961, 0.220623078396, 0.229811766704, 0.242539372126, 0.260875285325, 0.28838609444, 0.330180596942, 0.393566392297, 0.489483192607, 0.634475651052, 0.853562391704, 1.18456585672, 1.68443694275");
                }
                cell_fall ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000756035713442, 0.00114318, 0.00172856286145, 0.0026137, 0.00395209145529, 0.00597583, 0.00903584916452, 0.0136628, 0.0206591032332, 0.031238, 0.0472340165749, 0.0714211");
                    values ("0.0806284503572, 0.0825367100143, 0.0851269386563, 0.0885775756638, 0.0931271443519, 0.0991145505274, 0.107073977609, 0.117867040069, 0.13285237694, 0.154223634428, 0.185510226365, 0.232005906168, 0.302655904347", \
                        "0.0827641102293, 0.0846678108724, 0.0872548329004, 0.0907048418857, 0.0952502728183, 0.101240604404, 0.109207203181, 0.120003299967, 0.134994976382, 0.156380260885, 0.187696553821, 0.234405941482, 0.304551942706", \
                        "0.0863602156189, 0.0882586045056, 0.0908380169981, 0.0942819117276, 0.0988228012131, 0.104808980921, 0.112773918162, 0.123571798169, 0.138565183018, 0.159961077802, 0.191295462007, 0.238066689974, 0.308457620671", \
                        "0.0921992773318, 0.0940908742382, 0.0966617329245, 0.100096410671, 0.104630580032, 0.110611110358, 0.118573555498, 0.12937016551, 0.144364727606, 0.165764533834, 0.19711188275, 0.243908073147, 0.314419718975", \
                        "0.101412865859, 0.103299428917, 0.105864971395, 0.10929266277, 0.11382220371, 0.119799630679, 0.1277600436, 0.1385570394, 0.153553307584, 0.174957019473, 0.206314125623, 0.253130283615, 0.323670533145", \
                        "0.115704445255, 0.117588164862, 0.120150869722, 0.123577586058, 0.128106747873, 0.134086702356, 0.14204852012, 0.152851023304, 0.167850459236, 0.189261241664, 0.220626715312, 0.267458034551, 0.338039761345", \
                        "0.137668717621, 0.139547060359, 0.142102474669, 0.145523626543, 0.150055363609, 0.156046499024, 0.164030222833, 0.174852151057, 0.189867704067, 0.211286057145, 0.242661657372, 0.289511170049, 0.360122222991", \
                        "0.171148635042, 0.173022747312, 0.175576089308, 0.179000305934, 0.183544682999, 0.189561088886, 0.197578469038, 0.208434322477, 0.223482033153, 0.244925533118, 0.276312595606, 0.323171390624, 0.393785115582", \
                        "0.218777230693, 0.220810528199, 0.223553392531, 0.227193295049, 0.231973827554, 0.238240225192, 0.246471349335, 0.257492629326, 0.272655814995, 0.294164208199, 0.325576888873, 0.372436782594, 0.443051934857", \
                        "0.281524096212, 0.283838424746, 0.286937264986, 0.291008704328, 0.296282675791, 0.303080813954, 0.311910146215, 0.323571324996, 0.339349147625, 0.361371713853, 0.392988704118, 0.439832258017, 0.510364810774", \
                        "0.363898946361, 0.366587247524, 0.370169726864, 0.374846005, 0.380844406878, 0.388463313441, 0.398144121776, 0.410631126809, 0.427178225744, 0.44983161912, 0.482005815672, 0.529289473023, 0.599972850338", \
                        "0.471883939042, 0.475061655293, 0.479272700885, 0.484734051986, 0.491693160676, 0.50045564202, 0.511425690401, 0.525221017205, 0.542949095141, 0.566591982478, 0.599437963619, 0.646959063844, 0.717795044682", \
                        "0.613373471086, 0.617187144627, 0.622209439476, 0.628678920846, 0.636862593342, 0.647094411385, 0.659794113975, 0.675535239482, 0.695202381775, 0.720464229241, 0.754491142045, 0.802606983049, 0.873458187242");
                }
                rise_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000756035713442, 0.00114318, 0.00172856286145, 0.0026137, 0.00395209145529, 0.00597583, 0.00903584916452, 0.0136628, 0.0206591032332, 0.031238, 0.0472340165749, 0.0714211");
                    values ("0.0406758172339, 0.0479760127228, 0.0589826988914, 0.0755782163019, 0.100613553418, 0.138397086605, 0.195453387846, 0.281651565272, 0.411923705979, 0.608849769507, 0.906570731841, 1.35668471213, 2.03736732508", \
                        "0.0406749213201, 0.0479755461508, 0.058981604807, 0.075577915503, 0.100613170375, 0.138397485605, 0.195452987193, 0.281651982549, 0.41192326938, 0.608850505073, 0.90658209056, 1.35668425647, 2.03732854363", \
                        "0.0406721891492, 0.0479727055078, 0.0589801517937, 0.0755775325315, 0.100612570604, 0.138397378128, 0.195453507268, 0.281652241326, 0.4119235346, 0.608853353169, 0.90657401627, 1.35673625706, 2.03737786007", \
                        "0.0406640598869, 0.0479676767143, 0.0589777129817, 0.0755757827721, 0.10061127755, 0.138397224755, 0.19545352303, 0.281652390494, 0.411924996917, 0.608853449919, 0.906581215411, 1.35673352716, 2.03732813922", \
                        "0.0406432165896, 0.0479540479462, 0.0589701901466, 0.0755737665985, 0.100611841232, 0.138397117859, 0.195453145385, 0.281651846704, 0.411924552783, 0.608852306569, 0.906580954301, 1.35674059082, 2.03737771815", \
                        "0.0406555426885, 0.0479376633035, 0.0589503125805, 0.0755622497151, 0.100609234335, 0.138396530103, 0.195453561457, 0.281651926464, 0.411925281684, 0.608853225117, 0.906578376885, 1.35673826125, 2.03738798998", \
                        "0.0409328223721, 0.0481998829491, 0.0591705225612, 0.0757227327967, 0.100693775184, 0.13839049279, 0.195452942795, 0.281652149571, 0.411925440342, 0.608853986687, 0.906582899055, 1.35674040667, 2.0373873666", \
                        "0.0410110882405, 0.0483162944442, 0.059407835997, 0.0759869873785, 0.100945870566, 0.138630142242, 0.195572492377, 0.281648855648, 0.411925086311, 0.608854015573, 0.906583610973, 1.35673971241, 2.03738729043", \
                        "0.0413096838558, 0.0485295365478, 0.0594907887623, 0.0760834607679, 0.101136276137, 0.138916325438, 0.19583511429, 0.281889040877, 0.412008059404, 0.608853117345, 0.906584271533, 1.35673961582, 2.03738758215", \
                        "0.0421436888887, 0.0491460228709, 0.0599018646126, 0.0763388369643, 0.101306620815, 0.139039724579, 0.196107242072, 0.282177953591, 0.412270265064, 0.609023071448, 0.906581981382, 1.35674186491, 2.03738752831", \
                        "0.0443528289134, 0.0508535404855, 0.0610833997675, 0.0770582609284, 0.101715288466, 0.139329511967, 0.196288816874, 0.282387731729, 0.412589432887, 0.609302825732, 0.906829649135, 1.35677421702, 2.03738830444", \
                        "0.0493328784305, 0.0551061304838, 0.0643330425263, 0.0791949453013, 0.102896063078, 0.139924272235, 0.196665312175, 0.282702999745, 0.412804090107, 0.609645245589, 0.907128691452, 1.3570565732, 2.03747798006", \
                        "0.0582383135604, 0.0635489412081, 0.0716911619823, 0.0848460838388, 0.106532798658, 0.141779143831, 0.197499197651, 0.283198536008, 0.413218048357, 0.609891475154, 0.907489551971, 1.35737806983, 2.0377688984");
                }
                fall_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000756035713442, 0.00114318, 0.00172856286145, 0.0026137, 0.00395209145529, 0.00597583, 0.00903584916452, 0.0136628, 0.0206591032332, 0.031238, 0.0472340165749, 0.0714211");
                    values ("0.0155501041932, 0.0166612134627, 0.0182932397341, 0.0206924757376, 0.0242111585849, 0.029354655552, 0.036874369491, 0.0479803902726, 0.0646845088492, 0.0902749933029, 0.129788680297, 0.190685192001, 0.283820040066", \
                        "0.015550806428, 0.0166617139687, 0.018293117826, 0.0206913971883, 0.0242097214382, 0.0293503476466, 0.0368720348681, 0.0479786276829, 0.0646866792194, 0.0902746278551, 0.129794375883, 0.190688271001, 0.283799123058", \
                        "0.015552032345, 0.0166625405053, 0.0182928251659, 0.0206912790617, 0.0242097893921, 0.0293512433608, 0.0368695893902, 0.0479800438727, 0.0646854794645, 0.0902682212493, 0.129795364435, 0.190682352993, 0.283821401095", \
                        "0.0155539816171, 0.0166639335699, 0.0182971555495, 0.0206944657172, 0.02421370228, 0.0293538391688, 0.0368731721632, 0.0479801444184, 0.0646869860788, 0.0902674323254, 0.129787900156, 0.190687648598, 0.283803246019", \
                        "0.0155591235102, 0.0166715446088, 0.0183055410426, 0.0207060180496, 0.0242234991144, 0.0293638262033, 0.0368791224766, 0.0479815823835, 0.0646890161366, 0.0902739788742, 0.129789530156, 0.19068046384, 0.283814973622", \
                        "0.0155719515038, 0.0166893734532, 0.0183282824801, 0.020733314771, 0.0242501078448, 0.0293858747287, 0.0368963198981, 0.0479918558206, 0.0646896999277, 0.0902751570781, 0.129798344387, 0.190678503201, 0.283800909756", \
                        "0.015605281953, 0.0167303074971, 0.0183782243082, 0.0207884291529, 0.0243075176946, 0.0294332847401, 0.0369271018502, 0.0480128474377, 0.0647028356958, 0.090279461451, 0.129795933465, 0.19068952998, 0.283809924399", \
                        "0.0157944453078, 0.016917880643, 0.0185624724236, 0.0209627223512, 0.0244629421618, 0.0295616803405, 0.0370220815546, 0.0480745797568, 0.0647362517863, 0.0903009470434, 0.129800571858, 0.190685120762, 0.283822721451", \
                        "0.0183859940275, 0.0194326222554, 0.0209633649081, 0.0232103256844, 0.0264868014344, 0.0312991898222, 0.0384345061582, 0.0491346583576, 0.0654475711999, 0.0907222010535, 0.130020198955, 0.190784157661, 0.283829441848", \
                        "0.0225230004128, 0.023593628739, 0.0251361071049, 0.0273536838926, 0.0305654638711, 0.0352707276785, 0.0422401831109, 0.0527065394767, 0.0686170863936, 0.0931335838927, 0.131553688365, 0.191520848489, 0.284049142857", \
                        "0.0281956459027, 0.0293317041787, 0.0309548576105, 0.0332496530807, 0.0364825400453, 0.0410804417173, 0.0477857176761, 0.0578178260521, 0.0731507798229, 0.0970868625359, 0.134845340809, 0.193814360582, 0.285419432763", \
                        "0.0358587340516, 0.0370875459588, 0.0388304756477, 0.0412783899216, 0.0446870361571, 0.049405820564, 0.0560062775419, 0.0656005259029, 0.0801380292876, 0.102912130023, 0.139213543334, 0.197091552883, 0.287848776936", \
                        "0.0461619585546, 0.0474987939765, 0.0493906735388, 0.0520368414954, 0.0556991467427, 0.0607303181844, 0.0675918267825, 0.0770834643721, 0.0908997867351, 0.112229674539, 0.146499191209, 0.202079922536, 0.290931694567");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000756035713442, 0.00114318, 0.00172856286145, 0.0026137, 0.00395209145529, 0.00597583, 0.00903584916452, 0.0136628, 0.0206591032332, 0.031238, 0.0472340165749, 0.0714211");
                    values ("0.0599329171342, 0.0657666981059, 0.0744325851902, 0.0872933463037, 0.106387360712, 0.134806971581, 0.177269522988, 0.240981868525, 0.336875202086, 0.48151801663, 0.699935321272, 1.02995935485, 1.52903508298", \
                        "0.0619813613866, 0.0677483491832, 0.0763494046725, 0.0891696615194, 0.108273573211, 0.136767323189, 0.179358269353, 0.243220084442, 0.339262556298, 0.484039462646, 0.702586456058, 1.03277288191, 1.53179467126", \
                        "0.0656393882729, 0.0713373007757, 0.0798529511248, 0.0925852022238, 0.111628730721, 0.140121934317, 0.182785579162, 0.246775172528, 0.342975568197, 0.487911031796, 0.70660415184, 1.03692894311, 1.53613092065", \
                        "0.0716305183927, 0.077270796652, 0.0857076462348, 0.0983409908654, 0.117280415532, 0.145696350317, 0.18835072273, 0.252413212189, 0.348751751904, 0.493843122943, 0.712693885779, 1.04315137172, 1.54245283576", \
                        "0.0808713109723, 0.0864706202852, 0.0948497256241, 0.107397108608, 0.126227546284, 0.154526103666, 0.197090291412, 0.261136086312, 0.357539882147, 0.502766682505, 0.721773716833, 1.05238707725, 1.55181899243", \
                        "0.094736648746, 0.100296248723, 0.108623151291, 0.121106244546, 0.139847453832, 0.168028476625, 0.210463760635, 0.274407918308, 0.370786228389, 0.516080521056, 0.73522747676, 1.06600244695, 1.56562066501", \
                        "0.115461409416, 0.121033111224, 0.129327693052, 0.141750709527, 0.160418710962, 0.188513625605, 0.230834568216, 0.294645182494, 0.390915344463, 0.536178708612, 0.75539189703, 1.08630561533, 1.58607744469", \
                        "0.144589757733, 0.151115620811, 0.160244739818, 0.172899955324, 0.19156051274, 0.219597939588, 0.261838009648, 0.325542334763, 0.421692752887, 0.566853299871, 0.786036262724, 1.11701929255, 1.61693172374", \
                        "0.184024760693, 0.191705110572, 0.202510554451, 0.217556768334, 0.238320991236, 0.266688632352, 0.308948897262, 0.372625995097, 0.46869788273, 0.613755034222, 0.832846632895, 1.16380864809, 1.66379671603", \
                        "0.238096712934, 0.24756939183, 0.260710109833, 0.278682580277, 0.303036792168, 0.335947289355, 0.380260997328, 0.444093077504, 0.540228267026, 0.685272769192, 0.904299702179, 1.23519502984, 1.73518079591", \
                        "0.311446884861, 0.323568190194, 0.340191898182, 0.36258308205, 0.392306910411, 0.431482122733, 0.483223321608, 0.552139278901, 0.648692880593, 0.793950840733, 1.0130695989, 1.34396389773, 1.84392357764", \
                        "0.410426313468, 0.426312644944, 0.447912796519, 0.47667947675, 0.514277482928, 0.562798591755, 0.625172839277, 0.705928258532, 0.812155291306, 0.958586244261, 1.17816097176, 1.50930479429, 2.00936429118", \
                        "0.543543545948, 0.564730085617, 0.5933302639, 0.631064839273, 0.679808330417, 0.741750977947, 0.819733170017, 0.917940246463, 1.04307822861, 1.20589944323, 1.42805991769, 1.7600393276, 2.26059305173");
                }
                cell_fall ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000756035713442, 0.00114318, 0.00172856286145, 0.0026137, 0.00395209145529, 0.00597583, 0.00903584916452, 0.0136628, 0.0206591032332, 0.031238, 0.0472340165749, 0.0714211");
                    values ("0.0122994395177, 0.0132461669927, 0.0146255265644, 0.0166260604922, 0.019526546021, 0.0237504444094, 0.0299495715292, 0.0391284401812, 0.0528242413471, 0.0733749568401, 0.104312425634, 0.150926949498, 0.221398590076", \
                        "0.0145791426385, 0.0154833032527, 0.0168234907793, 0.0187933109521, 0.0216743661463, 0.025888667235, 0.0320847866935, 0.0412647145776, 0.0549652191525, 0.0755251283616, 0.106476472123, 0.153166553533, 0.223584118921", \
                        "0.0180674257573, 0.0190110954557, 0.0202816124079, 0.0221739336092, 0.0249998199552, 0.0291831835524, 0.035366261269, 0.0445423050072, 0.0582440159042, 0.0788080367527, 0.109774913736, 0.156486394292, 0.22700796001", \
                        "0.0224079084141, 0.023559272075, 0.025151813653, 0.0273130369282, 0.0301753397011, 0.0342689892946, 0.0404051836825, 0.0495622979409, 0.0632568424773, 0.0838214097246, 0.114792226072, 0.161520732921, 0.232078218083", \
                        "0.0277490405117, 0.0291657136502, 0.0311285214943, 0.0337956396769, 0.0373530464263, 0.042022493032, 0.0481628930322, 0.0572523938187, 0.0709178761138, 0.091468317742, 0.122435428133, 0.169169042574, 0.239751616878", \
                        "0.034250430526, 0.0360078094249, 0.0384453747637, 0.0417614737584, 0.0461848224354, 0.0519860274726, 0.0594847706476, 0.0690687229104, 0.0826362735886, 0.103136974117, 0.134077999877, 0.180799454981, 0.251384666713", \
                        "0.0420572407357, 0.0442543020925, 0.0473051766955, 0.0514575372462, 0.0569971779418, 0.0642521569258, 0.0736092000348, 0.0855339832506, 0.10058890974, 0.120977726189, 0.151834268511, 0.198505130871, 0.26906292365", \
                        "0.0512477587542, 0.0540180466839, 0.0578668094786, 0.0631064137467, 0.070091177666, 0.0792240400354, 0.0909719325429, 0.105887956725, 0.124652808399, 0.148111760685, 0.178968874314, 0.225501340595, 0.295972857352", \
                        "0.0617259548705, 0.0652503625651, 0.0701490172829, 0.0768148700411, 0.0856906880075, 0.0972676778159, 0.112111463341, 0.130883371257, 0.154394598909, 0.183651980487, 0.21992042101, 0.266754104637, 0.336994192008", \
                        "0.0729797804668, 0.0775254404331, 0.083835137431, 0.0924049776099, 0.103786992985, 0.118584874109, 0.137478744207, 0.161255635068, 0.190881839185, 0.227565536173, 0.272829343089, 0.328587179567, 0.399690896898", \
                        "0.0837114359613, 0.0896589559463, 0.0979018438419, 0.109066068778, 0.123837288585, 0.142946910807, 0.167209245682, 0.197561895483, 0.235148440498, 0.281410255693, 0.338184235383, 0.407777505262, 0.493139667662", \
                        "0.0912077479744, 0.0991055366387, 0.110027177195, 0.124776231789, 0.144200296945, 0.169189525111, 0.200696195352, 0.239815760731, 0.287895118618, 0.346648934752, 0.418283510005, 0.505586857294, 0.612143679579", \
                        "0.0903483436337, 0.100959683908, 0.115616242324, 0.135352783504, 0.16124086743, 0.194350778942, 0.235786633643, 0.286793419666, 0.348921601265, 0.424188825319, 0.515219102607, 0.625416564255, 0.759090332134");
                }
                rise_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000756035713442, 0.00114318, 0.00172856286145, 0.0026137, 0.00395209145529, 0.00597583, 0.00903584916452, 0.0136628, 0.0206591032332, 0.031238, 0.0472340165749, 0.0714211");
                    values ("0.0407350714837, 0.0480003950486, 0.0589766976662, 0.0755456767097, 0.100569395489, 0.138347289761, 0.195403691422, 0.281602182857, 0.411874974196, 0.608802935321, 0.90653129921, 1.35671147974, 2.03732910345", \
                        "0.0407418778105, 0.048006338904, 0.058981462173, 0.0755465914807, 0.100571536666, 0.138346466709, 0.195403127333, 0.281602056068, 0.411874307701, 0.608801727598, 0.906529583387, 1.356685719, 2.03735729279", \
                        "0.0407502095032, 0.0480131219704, 0.0589874195644, 0.0755589138129, 0.100573541458, 0.138349035356, 0.195401904795, 0.281600656157, 0.411874094374, 0.608801887278, 0.906530362672, 1.35668464528, 2.03735677908", \
                        "0.0407598552688, 0.0480207150055, 0.0589935499849, 0.0755652168465, 0.100580980359, 0.138352987382, 0.19539990089, 0.281599775407, 0.411873074561, 0.608800696371, 0.906529805401, 1.35668350407, 2.03735860597", \
                        "0.0407841062462, 0.048038409183, 0.0590055929039, 0.0755732019891, 0.100589789351, 0.138354312278, 0.195398838518, 0.281597615734, 0.41187147409, 0.608800426426, 0.906529069963, 1.35668106786, 2.03735807989", \
                        "0.0409480413951, 0.048143707963, 0.059060848118, 0.0755970672288, 0.10060043383, 0.138365469698, 0.195406736813, 0.281593617963, 0.411868821491, 0.608798510121, 0.90652673554, 1.35668257871, 2.03735846764", \
                        "0.042785206568, 0.0494696419287, 0.059779888543, 0.0758791518747, 0.100670764472, 0.138380883111, 0.195407616334, 0.281589028959, 0.411865067951, 0.608794772056, 0.906524388511, 1.35668210779, 2.03736468298", \
                        "0.0487445035809, 0.0548973867122, 0.0644600829806, 0.0793509647341, 0.1025590604, 0.138768790047, 0.195433684532, 0.281593592085, 0.411859494756, 0.608790904924, 0.906523586577, 1.35668879431, 2.03737736513", \
                        "0.0587553003432, 0.0654253060943, 0.0748733057793, 0.088406172399, 0.109833601097, 0.143809823354, 0.197402692842, 0.281649140048, 0.411857178217, 0.608796152076, 0.90654117709, 1.35670164069, 2.0373810512", \
                        "0.0728783178172, 0.0800748113231, 0.0904305682099, 0.105245318008, 0.126171504521, 0.156951850945, 0.206746033903, 0.286370759667, 0.412308949459, 0.608827952443, 0.906557316281, 1.35672669172, 2.03738429438", \
                        "0.0940354595654, 0.102029450168, 0.113398459406, 0.129438069963, 0.151972796654, 0.183814841333, 0.229266609515, 0.302508947375, 0.421159810676, 0.610228675899, 0.906571884333, 1.35673871815, 2.03738636646", \
                        "0.125088230366, 0.134217755996, 0.147085643361, 0.164967628483, 0.189662437757, 0.223813067751, 0.271622595161, 0.339627047122, 0.447903417626, 0.625218447468, 0.90953121173, 1.35674134164, 2.03739423892", \
                        "0.170302200306, 0.180938144076, 0.195848965063, 0.216354062587, 0.244229380237, 0.281990576147, 0.333579952274, 0.405367675971, 0.507429542441, 0.668342475492, 0.93407334337, 1.36217844014, 2.03738647285");
                }
                fall_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000756035713442, 0.00114318, 0.00172856286145, 0.0026137, 0.00395209145529, 0.00597583, 0.00903584916452, 0.0136628, 0.0206591032332, 0.031238, 0.0472340165749, 0.0714211");
                    values ("0.00742846162184, 0.00852402782563, 0.0101280030022, 0.0124820908831, 0.0159559257784, 0.021133354749, 0.028916678305, 0.0406758677403, 0.0584944605157, 0.085505824314, 0.126424450336, 0.188372332515, 0.282048633886", \
                        "0.00753569837781, 0.00852597184982, 0.0100322636055, 0.0123351392674, 0.0158599819866, 0.0210767918545, 0.0288855189295, 0.0406595576627, 0.058487333315, 0.0855113754435, 0.126426925971, 0.188373002481, 0.282070351938", \
                        "0.00846859755283, 0.00931462341481, 0.0106419679728, 0.0127136954647, 0.0159413872576, 0.0209741325769, 0.0288251086339, 0.0406364751726, 0.0584837602522, 0.08550942653, 0.126433768924, 0.188374646822, 0.282058428469", \
                        "0.0105604559248, 0.0114028735546, 0.0125115661948, 0.014257084829, 0.017103685829, 0.0216755866793, 0.0289752127698, 0.0405779691611, 0.058463634267, 0.085506260461, 0.126434281817, 0.188360479407, 0.282058873572", \
                        "0.0132551229621, 0.014286753009, 0.0157124472897, 0.0176484379836, 0.0201984567314, 0.0241281510175, 0.0306582163974, 0.0413092033403, 0.058468477085, 0.0854976357044, 0.126435160127, 0.188371398525, 0.282068381549", \
                        "0.0168412950218, 0.018116101833, 0.0198744066724, 0.0222551331476, 0.0254222293549, 0.0295721914432, 0.0351771167862, 0.044570244731, 0.0602143580852, 0.0857335588621, 0.126425723987, 0.188374933885, 0.282046040356", \
                        "0.0216670640706, 0.0232597661653, 0.0254472428268, 0.0283968903825, 0.0322996814215, 0.0373860846108, 0.0439261794785, 0.0523393308296, 0.0659506533028, 0.0890383577843, 0.127097807052, 0.188362600755, 0.282072041542", \
                        "0.0282431696669, 0.0302538421503, 0.0330007777111, 0.036681494327, 0.0415219449264, 0.0477853452654, 0.0557999873804, 0.0659512509093, 0.078748011324, 0.0986094393897, 0.132857795967, 0.189824894675, 0.282054649626", \
                        "0.0373210158413, 0.0398842426054, 0.0433671840775, 0.0479961760832, 0.0540323627288, 0.0617846220643, 0.0716349797502, 0.0840475880769, 0.09960951207, 0.11908588199, 0.148281812683, 0.199290981317, 0.284772754842", \
                        "0.0500182760604, 0.0533202154523, 0.0577743331143, 0.0636420744907, 0.0712172333324, 0.0808550790994, 0.092994539855, 0.108201758186, 0.127196049164, 0.150877944052, 0.180426679475, 0.223711069415, 0.299984700292", \
                        "0.0679930889216, 0.0722929038845, 0.0780455810743, 0.0855495547485, 0.0951223004692, 0.10716544373, 0.122178083076, 0.140842392891, 0.164051301656, 0.192898057362, 0.228794304233, 0.273506413095, 0.338033006005", \
                        "0.0936407173473, 0.0993197374676, 0.106844689835, 0.116552660755, 0.128765954091, 0.143917495534, 0.162566249657, 0.185527013488, 0.213901973512, 0.249064221449, 0.292736168205, 0.347021439554, 0.414699445965", \
                        "0.130333776828, 0.137952031355, 0.147973645706, 0.160723759966, 0.176526969853, 0.195789069372, 0.219136418441, 0.247503378079, 0.282242981285, 0.325096432902, 0.378206951896, 0.444226099887, 0.526391804482");
                }
            }
        }
    }
}
