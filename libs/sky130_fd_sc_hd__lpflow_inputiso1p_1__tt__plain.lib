/* usable-droop NLDM tables: corner tt, netlist plain, supply 1.8 V;
   units, thresholds, slew derate, process and temperature read from the kit Liberty sky130_fd_sc_hd__tt_025C_1v80.
   Supply on VPWR (the outputs' related_power_pin, the rail the runs swept); held: VGND at 0 V; wells on their rails.
   max_transition of an input is the largest input slew characterised; of an output, the largest
   transition its own tables reach; max_capacitance (every output) is the largest load
   characterised: the tables' own ends, not limits of the cell. */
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
            capacitance : 0.00108984611792;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("SLEEP") {
            direction : input;
            capacitance : 0.00107865658441;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : output;
            function : "(A) | (SLEEP)";
            power_down_function : "(!VPWR+VGND)";
            max_transition : 1.73628357146;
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
                    values ("0.0393261314107, 0.0422314836878, 0.0466499312136, 0.0534167326494, 0.0638971849921, 0.0803342595793, 0.106419858928, 0.148233168014, 0.215672644305, 0.324734634815, 0.501550965121, 0.788376786483, 1.25361862399", \
                        "0.0412719117724, 0.0441735120905, 0.0485834252222, 0.0553358254144, 0.0658058328834, 0.0822481104825, 0.108353983686, 0.150188830847, 0.21764927304, 0.326781687383, 0.503658579844, 0.790249295298, 1.25526894835", \
                        "0.0442223517336, 0.0471114866603, 0.0514985773278, 0.0582188431151, 0.0686607652588, 0.0851002881041, 0.111233127277, 0.153108766241, 0.220613877212, 0.32980677281, 0.506707342039, 0.793423780359, 1.25833822156", \
                        "0.0486758492216, 0.0515359968131, 0.055883172616, 0.0625576146741, 0.0729634257736, 0.0893985862575, 0.115568788657, 0.157509708619, 0.225081324455, 0.334326607346, 0.511151877367, 0.797773409034, 1.26205883547", \
                        "0.0551171519408, 0.0579508140451, 0.0622633954017, 0.0688983021218, 0.0792684045066, 0.0956901752252, 0.121886422377, 0.163884812091, 0.231518077764, 0.340789901065, 0.517631096675, 0.803998031783, 1.26854797069", \
                        "0.0630404274203, 0.0659322892452, 0.070318034063, 0.0769692638467, 0.0873062764732, 0.103691035376, 0.129884694578, 0.171924954305, 0.239630432666, 0.348993511772, 0.526018067675, 0.812743284508, 1.27799761825", \
                        "0.0721001741108, 0.0750607645939, 0.0794887100986, 0.0861992384317, 0.0966073794312, 0.11306562784, 0.139227290877, 0.181269415386, 0.249018245992, 0.358440431276, 0.535497199443, 0.822276752356, 1.28706168381", \
                        "0.0821176410415, 0.0852164312399, 0.0897707661546, 0.0965618152759, 0.10697110957, 0.123379181936, 0.149650202292, 0.191746202607, 0.259498239137, 0.368961731376, 0.546078862934, 0.832919517153, 1.29780856277", \
                        "0.0924538875721, 0.0958214712892, 0.100630918224, 0.107616827524, 0.118109119493, 0.134474402676, 0.16063877652, 0.202785532868, 0.270683165897, 0.380150688468, 0.557295122303, 0.844216049063, 1.30907960419", \
                        "0.101787979211, 0.105632614328, 0.110940088685, 0.118341177912, 0.129077218241, 0.14547796618, 0.171536874928, 0.213559481962, 0.28144504395, 0.391124655596, 0.568270355416, 0.85520489721, 1.32012889134", \
                        "0.107818673793, 0.112321423724, 0.118452255971, 0.126679616866, 0.138003633076, 0.154633665328, 0.180623972585, 0.222489967391, 0.290242976517, 0.399866509471, 0.577268798413, 0.864183463801, 1.32910941955", \
                        "0.106689438453, 0.112019899195, 0.119237125737, 0.128785658423, 0.141361563604, 0.15870591882, 0.184805002937, 0.226484886486, 0.294053321139, 0.403539007582, 0.580849590755, 0.868037031138, 1.33297375074", \
                        "0.09201703181, 0.0983515962573, 0.106930047345, 0.118217717524, 0.132835658514, 0.151919099057, 0.178716392954, 0.220295110613, 0.287609808135, 0.396896357606, 0.574063533196, 0.86114101079, 1.3263397939");
                }
                cell_fall ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.00081059546014, 0.00131413, 0.00213044781689, 0.00345385, 0.00559933921843, 0.00907758, 0.0147164469692, 0.0238581, 0.0386785073668, 0.0627052, 0.101656925421, 0.164805");
                    values ("0.13506946414, 0.13902080159, 0.144482911822, 0.151870805396, 0.161731949924, 0.174885675031, 0.19257981237, 0.216910952828, 0.251470871345, 0.302547618417, 0.381562967111, 0.506739724389, 0.709691914204", \
                        "0.13577150609, 0.139710117188, 0.145157394845, 0.152534628551, 0.162388346558, 0.175535230693, 0.19323128182, 0.217571873544, 0.252151177559, 0.303255842734, 0.382108892229, 0.506926593375, 0.709872673897", \
                        "0.137614787204, 0.141537902385, 0.146969850814, 0.154330001945, 0.164167642074, 0.17730676651, 0.194998131871, 0.219336756562, 0.253920250934, 0.305066843896, 0.38393647958, 0.508873066919, 0.71028445923", \
                        "0.141334508002, 0.145252425409, 0.150672102627, 0.158016296665, 0.16783784977, 0.180960981423, 0.198642931969, 0.222978372954, 0.257564228796, 0.308728253763, 0.38759758905, 0.512912521448, 0.715758085713", \
                        "0.147955548411, 0.151870534085, 0.157286358107, 0.164622656668, 0.174430579373, 0.187539527351, 0.205211899355, 0.229545674503, 0.264133294311, 0.315310041908, 0.394210258525, 0.519730360165, 0.722384381124", \
                        "0.158940385084, 0.162853808549, 0.168267809276, 0.175598615725, 0.18539735846, 0.198494074629, 0.216160173213, 0.240490572983, 0.275082135564, 0.326270855719, 0.405198521178, 0.530775593457, 0.733451299657", \
                        "0.176464153306, 0.180374895826, 0.185787502595, 0.193110633305, 0.202896920991, 0.215979723017, 0.233635622991, 0.257960623851, 0.292560718349, 0.343762294142, 0.422709473013, 0.548329143401, 0.751149261051", \
                        "0.203807461166, 0.207712939063, 0.213115223387, 0.220420067152, 0.230186737339, 0.243250726924, 0.260898509386, 0.285231439797, 0.319845763083, 0.371067654806, 0.450040721429, 0.575719304232, 0.778682350658", \
                        "0.245418868099, 0.249340218264, 0.254761057087, 0.262078666354, 0.27185501953, 0.284925352506, 0.302598098195, 0.326968632879, 0.361622593442, 0.412878656252, 0.491877541785, 0.617553397595, 0.820461757888", \
                        "0.300712155402, 0.305081947302, 0.311058322988, 0.319023609441, 0.329434873813, 0.343114621077, 0.361448492847, 0.386362112438, 0.421361174203, 0.472802220314, 0.551865968398, 0.677555453348, 0.880494931518", \
                        "0.370733552465, 0.375643658803, 0.382371116205, 0.391296730726, 0.402866097795, 0.417615456902, 0.436778931202, 0.46259341369, 0.498678477244, 0.551347727609, 0.6310539411, 0.756789124498, 0.959657940908", \
                        "0.459784312997, 0.465316349852, 0.472922435475, 0.483036990139, 0.496132315102, 0.512700116606, 0.533584616606, 0.560712903095, 0.597778845936, 0.651036639335, 0.731610127613, 0.858741995726, 1.06172295716", \
                        "0.574629736231, 0.580821854174, 0.589381328392, 0.600818790712, 0.61565888969, 0.63449627149, 0.6579665869, 0.687477698915, 0.726275282086, 0.780664313061, 0.861648849111, 0.988511208791, 1.19282696592");
                }
                rise_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.00081059546014, 0.00131413, 0.00213044781689, 0.00345385, 0.00559933921843, 0.00907758, 0.0147164469692, 0.0238581, 0.0386785073668, 0.0627052, 0.101656925421, 0.164805");
                    values ("0.0131490150859, 0.0162292376999, 0.0212737139808, 0.0295873702751, 0.0432732581701, 0.0656693374365, 0.10211769145, 0.161260955991, 0.2571496848, 0.412598394597, 0.664605275154, 1.07314356018, 1.73546678777", \
                        "0.013149710924, 0.0162297237928, 0.0212767891566, 0.0295903965832, 0.0432749973115, 0.0656702844122, 0.102120569915, 0.161265435653, 0.257149852032, 0.412600007223, 0.664602036126, 1.07314496828, 1.73548372478", \
                        "0.0131526584969, 0.0162344667649, 0.0212818890089, 0.0295966242207, 0.0432775150244, 0.0656703150936, 0.102120657653, 0.161266179822, 0.257155195969, 0.412597115125, 0.664611533558, 1.07312759849, 1.73545235627", \
                        "0.0131728736418, 0.0162562393532, 0.0213032882488, 0.0296120845483, 0.0432865401588, 0.0656729620407, 0.102121074927, 0.161263394348, 0.257156449835, 0.412600701674, 0.664597014813, 1.07314603882, 1.73545111637", \
                        "0.0133177953633, 0.0163751674409, 0.0213892807715, 0.0296633921879, 0.0433097302902, 0.0656807976579, 0.102121784299, 0.161266417184, 0.257152833256, 0.412604208085, 0.664608319063, 1.0731469657, 1.73548274537", \
                        "0.0140219586516, 0.0170147591786, 0.0219073274988, 0.0300211797462, 0.0434917470119, 0.0657333187945, 0.102128781187, 0.161265202876, 0.257157605991, 0.41260209608, 0.664610497736, 1.0731489133, 1.73546355977", \
                        "0.0148695980481, 0.0177879974747, 0.022600431951, 0.0306412838844, 0.0440182249052, 0.0660898200849, 0.102312527842, 0.16128731823, 0.257159076094, 0.412604005306, 0.664610032498, 1.07314579857, 1.73544010025", \
                        "0.0163229762536, 0.0190979737184, 0.0236980885462, 0.0314381997777, 0.0445437291578, 0.0665497665275, 0.102666217335, 0.161583824684, 0.257266654621, 0.412607574481, 0.664606878623, 1.07314583348, 1.73546529548", \
                        "0.0186474748704, 0.0212573442134, 0.0255596871691, 0.0328737100264, 0.0454898913594, 0.0670165047358, 0.102987944316, 0.161916395835, 0.257588267927, 0.412805823313, 0.664616180088, 1.07315691483, 1.7354669103", \
                        "0.0220399015743, 0.0245904104973, 0.0286228795362, 0.0353914580495, 0.0472436312338, 0.0680197518011, 0.103426807154, 0.162159768156, 0.257916570316, 0.413137673753, 0.664869883515, 1.07314194021, 1.73547438437", \
                        "0.0265682517784, 0.0292976452157, 0.0332924977682, 0.0395889586957, 0.050462242796, 0.070004947631, 0.10439284221, 0.162522098967, 0.258124695842, 0.413482764842, 0.665225083483, 1.07346655142, 1.73547266043", \
                        "0.0324226412365, 0.0354892278846, 0.0398144384337, 0.0460495480156, 0.056036335753, 0.0739069639236, 0.106487813291, 0.163378644894, 0.258440559406, 0.413702003589, 0.665581460019, 1.07383376846, 1.73582659016", \
                        "0.0399180209792, 0.043488556017, 0.0483908413927, 0.055147139082, 0.0648867867412, 0.0810728723709, 0.111006647506, 0.165472328306, 0.259218567208, 0.41406140276, 0.665853838192, 1.07422038449, 1.73618987841");
                }
                fall_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.00081059546014, 0.00131413, 0.00213044781689, 0.00345385, 0.00559933921843, 0.00907758, 0.0147164469692, 0.0238581, 0.0386785073668, 0.0627052, 0.101656925421, 0.164805");
                    values ("0.0243238527487, 0.026629254867, 0.0298772587531, 0.0344773714516, 0.0410904337407, 0.0508024040318, 0.0653725840277, 0.0877988218936, 0.123409183345, 0.181687501991, 0.278711260038, 0.440075149987, 0.705361008475", \
                        "0.0243233687062, 0.0266293566164, 0.0298780641191, 0.0344785682707, 0.0410914902561, 0.0508026487617, 0.0653774411192, 0.0878004554762, 0.123410282541, 0.18168031767, 0.278733532969, 0.440068453949, 0.705367367761", \
                        "0.0243234995572, 0.0266288095713, 0.0298773845147, 0.0344788410774, 0.0410922543766, 0.0508028728296, 0.0653796427816, 0.0878014690831, 0.123413460324, 0.181687486718, 0.278731077507, 0.440082684831, 0.705298521585", \
                        "0.0243231085217, 0.0266283371371, 0.0298774963705, 0.0344787336783, 0.0410937507189, 0.0508063469441, 0.0653808640674, 0.0878099279647, 0.123402813707, 0.18167456133, 0.278729258591, 0.440066333246, 0.705348949439", \
                        "0.0243222431769, 0.0266283809906, 0.0298781799245, 0.0344801142693, 0.0410966548814, 0.0508125418652, 0.0653855965163, 0.0878117496503, 0.123410502653, 0.181675759051, 0.278734596065, 0.440035447645, 0.70535691468", \
                        "0.0243218052319, 0.0266272092482, 0.0298787329986, 0.0344821041777, 0.0411040709256, 0.0508261822732, 0.0654003794848, 0.0878228728528, 0.123417999748, 0.181678002353, 0.278737085359, 0.440049417573, 0.705369000199", \
                        "0.0243205543629, 0.0266258430489, 0.0298822615256, 0.0344926356417, 0.0411251449762, 0.0508533100313, 0.0654336609409, 0.0878493836038, 0.123433198499, 0.181694866259, 0.278730895884, 0.440078172406, 0.705367900207", \
                        "0.02432822818, 0.0266411197008, 0.0299098664562, 0.0345354190239, 0.0411829338564, 0.0509207052998, 0.0654915892735, 0.0878922930645, 0.123459808393, 0.181712801901, 0.278725095785, 0.440051400382, 0.705334057073", \
                        "0.0252631145505, 0.0274812017271, 0.0306279131589, 0.0351419612296, 0.0416868689559, 0.0513280117283, 0.0658107809197, 0.088118166617, 0.123608349254, 0.181795713566, 0.278782987806, 0.440093094632, 0.70530980657", \
                        "0.0297398406266, 0.0320258545908, 0.0351810123174, 0.0395342223918, 0.0457608674361, 0.0550186329347, 0.0689675004383, 0.090631062282, 0.125327638538, 0.182759704121, 0.279230827131, 0.440261656901, 0.705406853985", \
                        "0.0355857486268, 0.0380835686809, 0.0414985711761, 0.0460407466123, 0.0521336362112, 0.0608083768898, 0.0741249021569, 0.0953751321026, 0.130013811305, 0.186760511126, 0.281912491658, 0.441385169903, 0.705638181389", \
                        "0.0428721915089, 0.0456327390831, 0.0494378579432, 0.0544809686762, 0.0610315220548, 0.0696844930732, 0.0821971248745, 0.102064554003, 0.135094138713, 0.191012959763, 0.286082715605, 0.444723009555, 0.707675676037", \
                        "0.051615200479, 0.0546524239212, 0.0588934832837, 0.0645651880766, 0.0718941456268, 0.0812985015069, 0.0937848743385, 0.112465999438, 0.143382601848, 0.196764629491, 0.289396474708, 0.447800315057, 0.710568745611");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.00081059546014, 0.00131413, 0.00213044781689, 0.00345385, 0.00559933921843, 0.00907758, 0.0147164469692, 0.0238581, 0.0386785073668, 0.0627052, 0.101656925421, 0.164805");
                    values ("0.0421037987956, 0.045013930302, 0.0494316531513, 0.0561928066924, 0.0666773206397, 0.0831489307853, 0.109305903368, 0.151215621526, 0.21875255964, 0.327905259, 0.504733243059, 0.791807271781, 1.25724126161", \
                        "0.044013152474, 0.0469221931878, 0.0513364550121, 0.0580906751347, 0.0685673471665, 0.0850376059762, 0.111202379517, 0.153124528821, 0.220679474989, 0.329888860765, 0.50676966916, 0.793274837044, 1.25872148563", \
                        "0.0469586424632, 0.0498627635573, 0.0542652961315, 0.060998802914, 0.0714529308968, 0.0879125056667, 0.114086542665, 0.156028959926, 0.22361424332, 0.332880648631, 0.509856561919, 0.79657425165, 1.26152149405", \
                        "0.0514814527584, 0.0543652374313, 0.0587368593309, 0.0654308013289, 0.0758468363645, 0.0922889407361, 0.118478332639, 0.160462423939, 0.228102210091, 0.337430813902, 0.514431418307, 0.801096146384, 1.26551681851", \
                        "0.0582464240623, 0.0610983039454, 0.0654313016784, 0.0720839603229, 0.0824633566602, 0.0988883597836, 0.125092591848, 0.167114475598, 0.234797172279, 0.344120900565, 0.520991477565, 0.807387087372, 1.27151717669", \
                        "0.0670918927598, 0.0699921783068, 0.0743420171928, 0.080978618104, 0.09132268086, 0.107716771377, 0.133917873494, 0.175976082543, 0.243718523649, 0.353140583639, 0.530197258496, 0.817014583353, 1.28163437826", \
                        "0.077387922363, 0.0803332982191, 0.084748124395, 0.0914493668149, 0.101857241027, 0.118279279308, 0.144450919786, 0.186512744022, 0.254292389892, 0.363762840558, 0.540889667358, 0.827857832156, 1.29299867864", \
                        "0.089028636385, 0.0920895374942, 0.0966096996058, 0.103377034569, 0.113779250171, 0.130190655873, 0.156467712518, 0.198541702115, 0.266328299132, 0.375836858464, 0.553005612931, 0.839978316356, 1.30489842194", \
                        "0.101496448522, 0.104775219444, 0.109503307358, 0.116427715939, 0.126890974204, 0.143264430827, 0.169443707062, 0.211600736369, 0.279488780866, 0.389005773419, 0.566204271764, 0.853166471962, 1.31829865243", \
                        "0.113635397338, 0.117316019826, 0.122447144315, 0.129703758482, 0.140354328404, 0.156741066411, 0.182831590672, 0.224879931611, 0.292787971247, 0.402474263528, 0.579682723568, 0.866683167201, 1.33175631183", \
                        "0.123316561265, 0.127586936249, 0.133426137327, 0.141346683914, 0.152454104864, 0.168996431437, 0.19501384342, 0.236934097073, 0.304728238381, 0.414390396934, 0.59181006439, 0.878799517565, 1.34383305924", \
                        "0.126944834164, 0.131962873013, 0.138778507212, 0.147842334971, 0.159935984983, 0.176998691925, 0.203049608574, 0.244811531812, 0.312453564431, 0.422002444894, 0.599367142682, 0.886588521247, 1.35162038228", \
                        "0.118544868689, 0.124476294603, 0.132516203955, 0.143131461069, 0.156969605017, 0.175347250241, 0.201845541444, 0.243464192116, 0.31089978347, 0.420286658126, 0.59753708446, 0.884683987065, 1.34993491505");
                }
                cell_fall ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.00081059546014, 0.00131413, 0.00213044781689, 0.00345385, 0.00559933921843, 0.00907758, 0.0147164469692, 0.0238581, 0.0386785073668, 0.0627052, 0.101656925421, 0.164805");
                    values ("0.146588808912, 0.150536917944, 0.155997089966, 0.163375866073, 0.173225875559, 0.186369280268, 0.204067760381, 0.22838536028, 0.262932168035, 0.313940466487, 0.393054187165, 0.518348774283, 0.721306244431", \
                        "0.147959253524, 0.151894879815, 0.157344274072, 0.164715347483, 0.174560789882, 0.187699100629, 0.205399433657, 0.229727615341, 0.264305725027, 0.315444079711, 0.394262650945, 0.519043778711, 0.722010445787", \
                        "0.150586357694, 0.154511271632, 0.159945031481, 0.167300634643, 0.177133207919, 0.190263986628, 0.207955641805, 0.232287792654, 0.26687237996, 0.318032180527, 0.396927968529, 0.521982629572, 0.723869269939", \
                        "0.155008307594, 0.158926862116, 0.164350628293, 0.171693048586, 0.181509196818, 0.194627480006, 0.212304449027, 0.236639936346, 0.271229564407, 0.322398415337, 0.40133143764, 0.526623392407, 0.729185073359", \
                        "0.161843125489, 0.165760506906, 0.171181975452, 0.178519324829, 0.188327178159, 0.201436462948, 0.219099502515, 0.243434211753, 0.278024065509, 0.329216473391, 0.408149928354, 0.533767483883, 0.736782143053", \
                        "0.17213491914, 0.176050311978, 0.181471952394, 0.188805212933, 0.19860975716, 0.21170995931, 0.229374787211, 0.253706432224, 0.288300083848, 0.339490481434, 0.418442047579, 0.544069915041, 0.746934458029", \
                        "0.187612776802, 0.191529810128, 0.196948036512, 0.204277661812, 0.214075146438, 0.22717132756, 0.244833735691, 0.269165882909, 0.303762414288, 0.35496192859, 0.433918715177, 0.559563702936, 0.762484055995", \
                        "0.210970131237, 0.214880248666, 0.22029494212, 0.227612913038, 0.237397968878, 0.250487318788, 0.268147391872, 0.292489492704, 0.327098948782, 0.378310938658, 0.45727786465, 0.582960831158, 0.785929837158", \
                        "0.245510921306, 0.249482082243, 0.254962606625, 0.262336338665, 0.272164381987, 0.285277085269, 0.302982667899, 0.327367355285, 0.362018892014, 0.413263850049, 0.492250268532, 0.617925535285, 0.820849857172", \
                        "0.291354364698, 0.295596941674, 0.301445378868, 0.309297972615, 0.319709244609, 0.333475641776, 0.351864353618, 0.376887443449, 0.411953806107, 0.463422240455, 0.542491513822, 0.668190016462, 0.871143835657", \
                        "0.352380959574, 0.356940963473, 0.363219789999, 0.371656890457, 0.382773736409, 0.397371584867, 0.416719142379, 0.442793795861, 0.479030860572, 0.531597998417, 0.611351517033, 0.737133537152, 0.940045169095", \
                        "0.432827313678, 0.437848110057, 0.444753214925, 0.454004737301, 0.466160487504, 0.481962573705, 0.502652990702, 0.530172762108, 0.567821560394, 0.621553116458, 0.702199636953, 0.828871159933, 1.03193796487", \
                        "0.53934680297, 0.544958350694, 0.552701197905, 0.563064962819, 0.576632150936, 0.594191080967, 0.616823837485, 0.646362565073, 0.685995236557, 0.741427842301, 0.823180331684, 0.950137440794, 1.1537740755");
                }
                rise_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.00081059546014, 0.00131413, 0.00213044781689, 0.00345385, 0.00559933921843, 0.00907758, 0.0147164469692, 0.0238581, 0.0386785073668, 0.0627052, 0.101656925421, 0.164805");
                    values ("0.0134097950522, 0.0164935207626, 0.02153617145, 0.0298347413571, 0.0434921916612, 0.0658571924183, 0.102279754593, 0.161406054081, 0.257276116294, 0.412712155118, 0.664696573802, 1.07322378721, 1.73556513331", \
                        "0.0134071003758, 0.0164903796445, 0.0215359109748, 0.0298341097813, 0.0434927775467, 0.0658562945517, 0.102281013838, 0.161404550183, 0.257276491057, 0.412712283406, 0.664707596914, 1.07324965056, 1.73556065305", \
                        "0.0134003967108, 0.0164879043912, 0.0215331347795, 0.0298333927789, 0.0434936235978, 0.0658583142096, 0.102281365455, 0.161406692674, 0.257280277722, 0.412712904192, 0.664701340649, 1.07324655549, 1.73556320874", \
                        "0.0133935283474, 0.01648382357, 0.0215325756159, 0.0298354067307, 0.0434925568417, 0.0658567469432, 0.102279944514, 0.161405883852, 0.257279168531, 0.412717365063, 0.664714894263, 1.07323788117, 1.73552564424", \
                        "0.0134392897232, 0.0165203123587, 0.0215594747052, 0.0298488628523, 0.0434954615023, 0.0658521157285, 0.102273965254, 0.161404233878, 0.257274938932, 0.412717165018, 0.664697690462, 1.07322659964, 1.73556971825", \
                        "0.0139706892243, 0.0169723578264, 0.0219026062235, 0.0300622335968, 0.0435839655821, 0.0658766841906, 0.102276349362, 0.161401469684, 0.257279919496, 0.412710909207, 0.664708387175, 1.07324838097, 1.7355410682", \
                        "0.0147171573847, 0.0176740619184, 0.022535569094, 0.0306456678523, 0.0440287344942, 0.0661486614563, 0.102398925161, 0.161416981734, 0.257284779082, 0.412717522253, 0.664710974382, 1.07325048644, 1.73555982143", \
                        "0.0159507685071, 0.0187843565025, 0.0234624044316, 0.0313033329618, 0.0445088884724, 0.0665660839404, 0.10271673623, 0.161661736113, 0.257357523299, 0.412730076633, 0.664712349754, 1.07325515782, 1.73553528822", \
                        "0.017938035187, 0.0206081542402, 0.0250242085959, 0.0325013133242, 0.0452934342532, 0.0669678871862, 0.103026743216, 0.161970414169, 0.257657726669, 0.412891576312, 0.664726749706, 1.07326071596, 1.7355693635", \
                        "0.0209092743969, 0.023478969377, 0.0276159735139, 0.0345883332344, 0.0467327843895, 0.0677844687158, 0.10338686251, 0.162202949121, 0.257966988471, 0.413209251739, 0.664960451568, 1.07327309977, 1.7355543175", \
                        "0.0249475186263, 0.0276254176486, 0.0316392046612, 0.0381168828782, 0.0493617978593, 0.0693814381329, 0.104163326108, 0.16251167299, 0.258179527317, 0.413539159553, 0.665300136732, 1.07355598007, 1.73559626017", \
                        "0.0301695546399, 0.0331362557379, 0.0373742566005, 0.043642444443, 0.0539769371331, 0.0724976721368, 0.105804354474, 0.163192116469, 0.258469286206, 0.413768027183, 0.665654280211, 1.07390866189, 1.73591912857", \
                        "0.0368080151786, 0.040207642403, 0.0449427993041, 0.0515773649528, 0.0614353418704, 0.0782963965856, 0.109285911173, 0.164770177497, 0.259082840894, 0.414094471726, 0.665937678709, 1.07429517504, 1.73628357146");
                }
                fall_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.00081059546014, 0.00131413, 0.00213044781689, 0.00345385, 0.00559933921843, 0.00907758, 0.0147164469692, 0.0238581, 0.0386785073668, 0.0627052, 0.101656925421, 0.164805");
                    values ("0.0243240174248, 0.0266299239932, 0.0298842020399, 0.0344849180574, 0.0410932014461, 0.0507965116062, 0.0653683492531, 0.0877904681583, 0.123405633008, 0.181675291135, 0.278732375352, 0.440067158086, 0.705266141637", \
                        "0.0243236108878, 0.0266297381247, 0.029884363143, 0.0344852909919, 0.0410943347029, 0.0507968097209, 0.0653674075778, 0.0877956504074, 0.123407460163, 0.181686843907, 0.278725775237, 0.440054426696, 0.705307445089", \
                        "0.0243238915529, 0.0266297891194, 0.0298839456878, 0.0344851739064, 0.0410939016132, 0.0508003535335, 0.0653725018959, 0.0877970807402, 0.123392331603, 0.18168658749, 0.278733554377, 0.440086744028, 0.705343447039", \
                        "0.0243233111909, 0.0266294206019, 0.0298843691505, 0.0344847540514, 0.0410952522767, 0.050801056793, 0.065373712899, 0.0878028505798, 0.123401594615, 0.181676739398, 0.278730480421, 0.440038547043, 0.705371751512", \
                        "0.0243233292641, 0.0266287234954, 0.0298842427802, 0.0344852032606, 0.0410980448655, 0.050803365358, 0.0653798984078, 0.0878045583418, 0.123410599081, 0.181676574403, 0.278733819176, 0.440078015822, 0.705320591683", \
                        "0.0243224826906, 0.0266284968192, 0.029883876174, 0.0344863419929, 0.041101407188, 0.0508123006813, 0.0653874167806, 0.0878095045178, 0.123405097383, 0.181673118413, 0.278736923822, 0.440053816899, 0.705366936603", \
                        "0.0243214099742, 0.0266283538025, 0.029885343145, 0.0344924339655, 0.0411150945241, 0.0508315508784, 0.0654052348429, 0.0878273271514, 0.123419878585, 0.181686855051, 0.278738343706, 0.440080350351, 0.705354980713", \
                        "0.0243311255391, 0.0266417318966, 0.0299084482293, 0.0345281496261, 0.0411606858936, 0.0508828048045, 0.0654463597461, 0.0878568151032, 0.123436893824, 0.181694912904, 0.278727326685, 0.440086765204, 0.705369363903", \
                        "0.0253897809863, 0.0276190264523, 0.0307680852569, 0.0352456559704, 0.0417383558499, 0.0513339274138, 0.065789301692, 0.0880982289637, 0.12358941107, 0.181790578364, 0.278786128658, 0.440098888369, 0.705296776439", \
                        "0.0278445314002, 0.0302196106879, 0.0335463738466, 0.0382008618452, 0.0448044839598, 0.0543999349571, 0.0686451863452, 0.0904615435269, 0.125289081869, 0.182751746641, 0.279215646666, 0.440245681135, 0.705355633165", \
                        "0.031261054231, 0.0337523941331, 0.0372334949143, 0.0420586362701, 0.048833281106, 0.0585569435206, 0.0729070479328, 0.0947929355039, 0.129487789406, 0.18632591835, 0.281541440832, 0.441288208012, 0.705618394704", \
                        "0.0364165440283, 0.0390593351053, 0.0427435191336, 0.0478071443774, 0.0548056039464, 0.0646880979889, 0.0790646173789, 0.100767641392, 0.134912699937, 0.190925423192, 0.285381388583, 0.4438451355, 0.707049002043", \
                        "0.0435662613951, 0.0464236463022, 0.0504252268377, 0.0558907963844, 0.0633110206388, 0.0735254420768, 0.0879768407881, 0.109398849657, 0.142772686556, 0.197441357694, 0.289855717416, 0.446998090245, 0.709143801062");
                }
            }
        }
    }
}
