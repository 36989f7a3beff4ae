/* usable-droop NLDM tables: corner ss, netlist plain, supply 1.4 V;
   units, thresholds, slew derate, process and temperature read from the kit Liberty sky130_fd_sc_hd__ss_100C_1v40.
   Supply on KAPWR (the outputs' related_power_pin, the rail the runs swept); held: VGND at 0 V, VPWR at 1.4 V; wells on their rails.
   max_transition of an input is the largest input slew characterised; of an output, the largest
   transition its own tables reach; max_capacitance (every output) is the largest load
   characterised: the tables' own ends, not limits of the cell. */
library ("usable_droop_sky130_fd_sc_hd__lpflow_clkinvkapwr_4__ss_100C_1v40__plain") {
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
    voltage_map ("KAPWR", 1.4);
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
            capacitance : 0.00843934641767;
            max_transition : 10;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
            power_down_function : "(!KAPWR+VGND)";
            max_transition : 8.40581956402;
            max_capacitance : 2.29493;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_13x13") {
                    index_1 ("0.01, 0.0177828006793, 0.0316228, 0.0562341533234, 0.1, 0.177828006793, 0.316228, 0.562341533234, 1, 1.77828006793, 3.16228, 5.62341533234, 10");
                    index_2 ("0.0005, 0.00100953206982, 0.00203831, 0.00411547731097, 0.00830941, 0.0167772300206, 0.0338743, 0.0683942237005, 0.138092, 0.278816949628, 0.56295, 1.13663135778, 2.29493");
                    values ("0.01948024098, 0.021116766612, 0.0241641899273, 0.0297428900472, 0.0402564563587, 0.0608223865492, 0.101870856357, 0.1844157308, 0.350791154398, 0.686968427377, 1.36645365312, 2.73836383654, 5.50831125805", \
                        "0.0234541215725, 0.0250236147043, 0.0280176789291, 0.0336268333986, 0.0442445958938, 0.0649243700493, 0.106062198652, 0.188701671823, 0.355233607778, 0.691109135055, 1.37059641944, 2.74249952492, 5.51245517734", \
                        "0.0308563594105, 0.0323407584846, 0.0352326281178, 0.0407905749484, 0.0514602830909, 0.0722577314216, 0.113509963867, 0.196244299227, 0.362908128496, 0.698976385962, 1.37733521067, 2.74924258276, 5.51921023886", \
                        "0.0436629038199, 0.0455000202363, 0.0485149142254, 0.0539271660055, 0.0645396690938, 0.0854056018759, 0.126782039779, 0.209634018446, 0.376415885121, 0.712738332084, 1.39109820138, 2.76177297349, 5.53173896068", \
                        "0.061649601061, 0.0643410733292, 0.0690415451033, 0.0766955876645, 0.0882164746639, 0.109019773893, 0.150472629878, 0.233452478604, 0.400355076756, 0.736870464357, 1.41573824547, 2.78502039252, 5.55434824489", \
                        "0.0874094888679, 0.0914391891597, 0.0984646965402, 0.109839529189, 0.126989931712, 0.151428478086, 0.192821750162, 0.27587907849, 0.442914134716, 0.779576746884, 1.45878060501, 2.82923234558, 5.5957153671", \
                        "0.123731914781, 0.129885678975, 0.140569130297, 0.157748968123, 0.183371534474, 0.219443619171, 0.268545250411, 0.351537389865, 0.518644563766, 0.855440043115, 1.53489066286, 2.90600208591, 5.67236337224", \
                        "0.17372463092, 0.183269590738, 0.199759519828, 0.226079432622, 0.264912313689, 0.318760474953, 0.390839479078, 0.486501107995, 0.653518033631, 0.99037719831, 1.66997575997, 3.04150498566, 5.80941915529", \
                        "0.239971292993, 0.254907534505, 0.280640231266, 0.321470696608, 0.381103331046, 0.462615060728, 0.569919855569, 0.70923387691, 0.893822231668, 1.23053229916, 1.91017823173, 3.28195256583, 6.05082790612", \
                        "0.323449214552, 0.346666753742, 0.38679226088, 0.450437686253, 0.542907792174, 0.667901597795, 0.829887146444, 1.03658405511, 1.30075748493, 1.65814926139, 2.33751304727, 3.70931388411, 6.47865148493", \
                        "0.42353811255, 0.458570729108, 0.519640492117, 0.617626044049, 0.76095155152, 0.954228931008, 1.20190713684, 1.5129222266, 1.9034824787, 2.39938604294, 3.09816480497, 4.46948893839, 7.23882757045", \
                        "0.539560910019, 0.589759505169, 0.678728392075, 0.824578035891, 1.04267788393, 1.34078268861, 1.72269895133, 2.19679987519, 2.78257590995, 3.5132540845, 4.43958544102, 5.82231040426, 8.5908664405", \
                        "0.671945663603, 0.740274888399, 0.863470924314, 1.07062496463, 1.39054844686, 1.84150444204, 2.42925821437, 3.15860967502, 4.04887134435, 5.14115167139, 6.50160223111, 8.22836432459, 10.9964491779");
                }
                cell_fall ("delay_13x13") {
                    index_1 ("0.01, 0.0177828006793, 0.0316228, 0.0562341533234, 0.1, 0.177828006793, 0.316228, 0.562341533234, 1, 1.77828006793, 3.16228, 5.62341533234, 10");
                    index_2 ("0.0005, 0.00100953206982, 0.00203831, 0.00411547731097, 0.00830941, 0.0167772300206, 0.0338743, 0.0683942237005, 0.138092, 0.278816949628, 0.56295, 1.13663135778, 2.29493");
                    values ("0.0229591045814, 0.0248055113642, 0.0283464036832, 0.0349912573948, 0.0473553039119, 0.0710045628712, 0.117698813872, 0.211300512033, 0.399823567192, 0.780762103022, 1.55004995732, 3.10324099818, 6.23920503126", \
                        "0.0257503862789, 0.0275772390483, 0.0311297693709, 0.0378773197062, 0.0504853610252, 0.0744173366754, 0.121323645131, 0.215079863919, 0.403770915202, 0.784314198642, 1.55361948416, 3.10682459417, 6.24279655772", \
                        "0.031667455337, 0.0334251428947, 0.036891148939, 0.0436055791478, 0.0563569287658, 0.0805908360802, 0.127786854828, 0.221749365622, 0.410626275899, 0.791362880275, 1.5593379053, 3.11256016741, 6.24855652314", \
                        "0.0426446720084, 0.0446581971785, 0.0482067695311, 0.0547202023969, 0.0674052892771, 0.0918366102969, 0.139361659593, 0.233603742539, 0.422691982962, 0.803685802158, 1.57209018442, 3.12220113184, 6.25821634538", \
                        "0.0582884831103, 0.061094143588, 0.0661393991597, 0.0746593676354, 0.0880762206132, 0.112420386299, 0.16017864423, 0.254747144758, 0.444101957945, 0.825343522001, 1.59426656497, 3.14539358328, 6.27548046355", \
                        "0.0803617600394, 0.0843541594918, 0.0915026567097, 0.103488435923, 0.122275999411, 0.150121891044, 0.197758658094, 0.292556945182, 0.482212761578, 0.863719167619, 1.63298801502, 3.18513129847, 6.31708040842", \
                        "0.111103117053, 0.116905103572, 0.127235010883, 0.144418136294, 0.171073901272, 0.210209178694, 0.265768683121, 0.360353354345, 0.550183889981, 0.931952329438, 1.70152423533, 3.25425992889, 6.38754353101", \
                        "0.153069456425, 0.161649209873, 0.176844928924, 0.201921393822, 0.240381220595, 0.296082736614, 0.374117699623, 0.482235976085, 0.671660446615, 1.05349559796, 1.82327967782, 3.37643050398, 6.51099387009", \
                        "0.20842957049, 0.221280580304, 0.243957107233, 0.281134549902, 0.33756350231, 0.418140726741, 0.529209002252, 0.680519050928, 0.889256272528, 1.27033263186, 2.04000874372, 3.59334529658, 6.72865845884", \
                        "0.277572063782, 0.29694280675, 0.331072076821, 0.386828384158, 0.470840559446, 0.589313746638, 0.749943095489, 0.964929901729, 1.25359265837, 1.65797342117, 2.42630331707, 3.97925301489, 7.11478010998", \
                        "0.357883164031, 0.38683072105, 0.437955335689, 0.521637093139, 0.647619269396, 0.824069864745, 1.0600943639, 1.37036443253, 1.77944408667, 2.32543862011, 3.1160467608, 4.66673102003, 7.80146414837", \
                        "0.443434591626, 0.485570541229, 0.560450318198, 0.684078044224, 0.871817091621, 1.13568254661, 1.48670527393, 1.94161492362, 2.53028526263, 3.30175962872, 4.33021949851, 5.89324456745, 9.02419290656", \
                        "0.523327166585, 0.582601429846, 0.688825839192, 0.866512621364, 1.14066507643, 1.53175734273, 2.05549625366, 2.73066749769, 3.59124984974, 4.69787208357, 6.14660961996, 8.08023836038, 11.204614287");
                }
                rise_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0177828006793, 0.0316228, 0.0562341533234, 0.1, 0.177828006793, 0.316228, 0.562341533234, 1, 1.77828006793, 3.16228, 5.62341533234, 10");
                    index_2 ("0.0005, 0.00100953206982, 0.00203831, 0.00411547731097, 0.00830941, 0.0167772300206, 0.0338743, 0.0683942237005, 0.138092, 0.278816949628, 0.56295, 1.13663135778, 2.29493");
                    values ("0.0103777269437, 0.0120636353764, 0.0154714405192, 0.0223489480376, 0.0362344489026, 0.0642617437581, 0.120836855541, 0.235046040241, 0.465643783234, 0.931237170541, 1.87127220424, 3.76918377308, 7.60092711607", \
                        "0.0103776898651, 0.0120638305028, 0.0154715890966, 0.0223506679749, 0.0362330521726, 0.0642612691921, 0.120837477207, 0.235053396911, 0.46565039475, 0.931238251611, 1.87128131667, 3.76926012617, 7.60120426254", \
                        "0.0103859808921, 0.0120650954239, 0.0154709612848, 0.0223518621478, 0.0362339700712, 0.0642610207127, 0.12083439312, 0.235053751975, 0.465649775612, 0.931225813434, 1.87130791694, 3.76930915608, 7.60143152544", \
                        "0.0138438963874, 0.0148620030963, 0.0172857849192, 0.0230021538557, 0.036235212098, 0.064262222912, 0.12083609807, 0.235053351728, 0.465649509459, 0.931250105539, 1.87127036169, 3.76932656225, 7.6013585495", \
                        "0.0210907030456, 0.0225842223139, 0.0253135575578, 0.0293795496204, 0.0395784311237, 0.0646049829522, 0.120838083169, 0.235053412858, 0.465653523744, 0.931248773383, 1.87130782433, 3.76927046056, 7.60152194572", \
                        "0.0321344859175, 0.0341172480017, 0.0376937517841, 0.0437833920742, 0.0533150474695, 0.0724189286202, 0.121938068197, 0.235054857721, 0.465646267246, 0.931241134681, 1.87132007873, 3.76931943247, 7.60156393019", \
                        "0.0508585479725, 0.0535508968365, 0.0583435201312, 0.0663791319546, 0.0790852106041, 0.0983940521113, 0.13632392913, 0.236725189327, 0.465650727308, 0.931251035645, 1.87129058646, 3.7693174104, 7.60151693467", \
                        "0.0823069206298, 0.0860458707668, 0.0926273873994, 0.103447929782, 0.120275328526, 0.145465943409, 0.182481338939, 0.260687971111, 0.467244340284, 0.931256578705, 1.87132412677, 3.76938311929, 7.60150645688", \
                        "0.134299993044, 0.13980770264, 0.149264746973, 0.164376217435, 0.187191378529, 0.220619442998, 0.269056165567, 0.3396716855, 0.504302747459, 0.931889980127, 1.87133122366, 3.76936623919, 7.60156904996", \
                        "0.217207923913, 0.226082542151, 0.240908680085, 0.263624125046, 0.296193239822, 0.341834451004, 0.406232219369, 0.498435557039, 0.635856784834, 0.985000884612, 1.87134762867, 3.76938625794, 7.60165468225", \
                        "0.342770388205, 0.357826175831, 0.383018349009, 0.420667889859, 0.471680752734, 0.537970151423, 0.626266166351, 0.748818691958, 0.923749651707, 1.19912126278, 1.94004364087, 3.76934617312, 7.60171449604", \
                        "0.527142427735, 0.551853739398, 0.594155499961, 0.658815514278, 0.745697366895, 0.851918029748, 0.980992583196, 1.1488099703, 1.38103865062, 1.71312421762, 2.28073190668, 3.84776558588, 7.60175016266", \
                        "0.802454571834, 0.839111186028, 0.90426660152, 1.00924158861, 1.15741359058, 1.33996605406, 1.54771734687, 1.79215893689, 2.10881174202, 2.54855920567, 3.1793258169, 4.3767698794, 7.67591751933");
                }
                fall_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0177828006793, 0.0316228, 0.0562341533234, 0.1, 0.177828006793, 0.316228, 0.562341533234, 1, 1.77828006793, 3.16228, 5.62341533234, 10");
                    index_2 ("0.0005, 0.00100953206982, 0.00203831, 0.00411547731097, 0.00830941, 0.0167772300206, 0.0338743, 0.0683942237005, 0.138092, 0.278816949628, 0.56295, 1.13663135778, 2.29493");
                    values ("0.0105087242307, 0.012348632496, 0.0160640926283, 0.0235735862895, 0.0387388173224, 0.0693666553969, 0.131208640581, 0.25607155127, 0.508184052216, 1.01721357728, 2.04494600019, 4.11990681922, 8.30923454992", \
                        "0.0105089581821, 0.0123487324636, 0.0160649163161, 0.0235733989186, 0.038739636057, 0.069367555801, 0.131209678109, 0.25607088125, 0.508184268373, 1.01720331016, 2.04496137445, 4.1200226654, 8.30922097231", \
                        "0.0105103904774, 0.0123494944068, 0.0160645010084, 0.0235737220925, 0.0387402113218, 0.069367494815, 0.131207333589, 0.256074481312, 0.508180330155, 1.01719348203, 2.0449783354, 4.12001766345, 8.30976803584", \
                        "0.0133727930686, 0.0146516632988, 0.017521824247, 0.0240295479193, 0.0387411866874, 0.0693662609419, 0.131210171438, 0.256074063252, 0.508181574376, 1.01721325483, 2.04496698085, 4.12010092244, 8.30971960945", \
                        "0.0198479548751, 0.0216002791556, 0.0247527110123, 0.0299885931273, 0.0416443490448, 0.06959104598, 0.131211342492, 0.256074600047, 0.508185453938, 1.01721189567, 2.04498097853, 4.12007842659, 8.30984463613", \
                        "0.0299751944075, 0.0323567760471, 0.0365995911529, 0.0437434321059, 0.0551924780108, 0.077153855416, 0.132198665956, 0.256075551018, 0.508179096261, 1.01719375072, 2.04494797051, 4.1201019831, 8.30985438475", \
                        "0.0464047486597, 0.0497046142111, 0.0555052507831, 0.0651081729604, 0.0802166584458, 0.103249957109, 0.146867578636, 0.257843955675, 0.508184559729, 1.0172061409, 2.04497959346, 4.12006337167, 8.30990352178", \
                        "0.0730286023696, 0.077716010989, 0.085833881415, 0.0989893693706, 0.119217569015, 0.149449455897, 0.194310010984, 0.283073791037, 0.510154024324, 1.01722323593, 2.04499203147, 4.1200877479, 8.30989027761", \
                        "0.115810864144, 0.122722289882, 0.134488720957, 0.153070048365, 0.180761813818, 0.221024009152, 0.279607782454, 0.36559045814, 0.550214739814, 1.01833429039, 2.04494566891, 4.12009373855, 8.30987790985", \
                        "0.1838280941, 0.194323606856, 0.212003872114, 0.239301718448, 0.278566168445, 0.333482570116, 0.411080906558, 0.523015292898, 0.68883675717, 1.07742436754, 2.04501409045, 4.12005647492, 8.30992216289", \
                        "0.290243969741, 0.306406698885, 0.333594522159, 0.375205827428, 0.433497048831, 0.511468379887, 0.616852341375, 0.764532327357, 0.977559626471, 1.30477489446, 2.12438483248, 4.12008368252, 8.30997792658", \
                        "0.453590367864, 0.478233222307, 0.520147445345, 0.584887730191, 0.675145665511, 0.791988415134, 0.941485553179, 1.14108336169, 1.4211972069, 1.82649079672, 2.48920216587, 4.21457340505, 8.31003287097", \
                        "0.704569482508, 0.740506309584, 0.803036723565, 0.902353591423, 1.04396212614, 1.22699342881, 1.45185291769, 1.73372258076, 2.11029322199, 2.64162480865, 3.41351850779, 4.7861388178, 8.40581956402");
                }
            }
        }
    }
}
