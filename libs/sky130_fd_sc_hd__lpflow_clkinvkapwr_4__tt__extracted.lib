/* usable-droop NLDM tables: corner tt, netlist extracted, supply 1.8 V;
   units, thresholds, slew derate, process and temperature read from the kit Liberty sky130_fd_sc_hd__tt_025C_1v80.
   Supply on KAPWR (the outputs' related_power_pin, the rail the runs swept); held: VGND at 0 V, VPWR at 1.8 V; wells on their rails.
   max_transition (every pin) and max_capacitance (every output) are the largest input slew and
   load characterised: the tables' own ends, not limits of the cell. */
library ("usable_droop_sky130_fd_sc_hd__lpflow_clkinvkapwr_4__tt__extracted") {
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
            capacitance : 0.0110482649339;
            max_transition : 1.5;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
            power_down_function : "(!KAPWR+VGND)";
            max_transition : 1.5;
            max_capacitance : 0.784617;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.00092316033277, 0.00170445, 0.00314696407344, 0.00581031, 0.010727704699, 0.0198068, 0.0365697040174, 0.0675194, 0.124662495322, 0.230167, 0.424962281902, 0.784617");
                    values ("0.01601789973, 0.0166438888402, 0.0177777978548, 0.0198110537923, 0.0234195477806, 0.0298150346983, 0.0412625356996, 0.0620308768771, 0.100071810205, 0.17003848348, 0.299021194016, 0.538174883893, 0.979274842646", \
                        "0.0182465313672, 0.0188541218786, 0.0199634139553, 0.0219704096139, 0.0255704654116, 0.0319929947984, 0.0434990587175, 0.0643378894342, 0.102450527067, 0.172508698816, 0.301601147444, 0.540581447433, 0.981400779126", \
                        "0.0218181325882, 0.0224014810577, 0.0234727788561, 0.0254317968678, 0.0289894698579, 0.0354032554494, 0.0469486050443, 0.0678547645577, 0.106043760754, 0.17620059747, 0.305353306865, 0.543982311605, 0.985117477434", \
                        "0.0269488073201, 0.0276820608271, 0.0289616413097, 0.0309042751532, 0.0343809595462, 0.040734204981, 0.0522758997314, 0.0732319362317, 0.111496142366, 0.181739299403, 0.3110540225, 0.549351724609, 0.990367877588", \
                        "0.0330329399343, 0.0339496978728, 0.0355462393278, 0.0382314722876, 0.0425576150328, 0.0490424926854, 0.060513927319, 0.0814752696872, 0.119796654567, 0.190126611054, 0.319573242931, 0.558114880718, 0.998570271292", \
                        "0.0407573311348, 0.0419220858059, 0.0439469586696, 0.047343938264, 0.0527869104458, 0.0611023492296, 0.0732365477039, 0.0941284936817, 0.132466658688, 0.202868229766, 0.332408746134, 0.57116929426, 1.01126525224", \
                        "0.0504657354416, 0.0519576191528, 0.0545499235951, 0.0588902972527, 0.0658245511807, 0.0763483280466, 0.0916436914387, 0.113546368388, 0.151828675443, 0.222246120429, 0.351876479898, 0.590795113722, 1.03133249768", \
                        "0.0626084126767, 0.0645214920861, 0.0678448273206, 0.0734137166127, 0.0823002941296, 0.0957418094489, 0.115136362156, 0.142258220137, 0.181418871862, 0.251788146734, 0.381451731064, 0.620479583296, 1.0612970166", \
                        "0.0778455782472, 0.0802792417337, 0.0845187766009, 0.0916335162074, 0.103016845619, 0.120245308011, 0.145030386305, 0.179387362686, 0.226230039429, 0.296836049857, 0.426437268446, 0.665515465953, 1.10651326368", \
                        "0.0971945275906, 0.100252940112, 0.105592481442, 0.114595292845, 0.129066762172, 0.15108510021, 0.182833411959, 0.226694394395, 0.285882508641, 0.365527822941, 0.494944399213, 0.733954148576, 1.17503996751", \
                        "0.122200542865, 0.125991180243, 0.132625748793, 0.143865768171, 0.162056072831, 0.189955799376, 0.2304846085, 0.286619515725, 0.362036082736, 0.462254144158, 0.599280130244, 0.838047357568, 1.2790803469", \
                        "0.155150874862, 0.159791057337, 0.167932803861, 0.18178604679, 0.204352764682, 0.239279104576, 0.290574538778, 0.362230901382, 0.45867883506, 0.586052687593, 0.754189625505, 0.996453734546, 1.43717331913", \
                        "0.199369077814, 0.204991556983, 0.214888437726, 0.231788466028, 0.259471671673, 0.302676549754, 0.366840828862, 0.457597585652, 0.58078770193, 0.743516376238, 0.956466439927, 1.23741285116, 1.67769087206");
                }
                cell_fall ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.00092316033277, 0.00170445, 0.00314696407344, 0.00581031, 0.010727704699, 0.0198068, 0.0365697040174, 0.0675194, 0.124662495322, 0.230167, 0.424962281902, 0.784617");
                    values ("0.0174844662779, 0.0181459368154, 0.0193465633923, 0.0215038763376, 0.0253361411633, 0.0321095387044, 0.0441687696095, 0.0659615766263, 0.105807946885, 0.179117388633, 0.314416375977, 0.564290674979, 1.02563144497", \
                        "0.0189586976833, 0.0196155422972, 0.0208126867884, 0.0229754044323, 0.0268398280744, 0.0336874203541, 0.0458524452542, 0.0677504239166, 0.107685383314, 0.181022022951, 0.316066530203, 0.565973933633, 1.02732434837", \
                        "0.021508898504, 0.0221499967559, 0.0233249389818, 0.0254638598302, 0.0293219639596, 0.0362094836749, 0.0484696624257, 0.0704849710929, 0.110527752109, 0.18397744221, 0.319214574114, 0.568934750992, 1.03026928636", \
                        "0.0251055504348, 0.025891525144, 0.027273075511, 0.0295890606095, 0.0333844059594, 0.0402488064076, 0.0525611779283, 0.0746874330778, 0.114850842093, 0.188414621565, 0.323767921112, 0.573079995168, 1.03414350185", \
                        "0.0290307352326, 0.0300024787207, 0.0317105270859, 0.0346213933489, 0.0393792780649, 0.0467046911421, 0.0589791533339, 0.0811709835576, 0.12145191472, 0.195133852604, 0.330620622643, 0.580304595739, 1.0411586186", \
                        "0.0334129748921, 0.0346199314523, 0.0367399439706, 0.0403498983287, 0.0462499073727, 0.0554416839017, 0.0690620788699, 0.0912076100713, 0.131559265474, 0.205356862825, 0.340966712021, 0.590806768408, 1.05132641168", \
                        "0.0380631259608, 0.0395706331217, 0.0422146770309, 0.0467132268687, 0.0540533266794, 0.065477173185, 0.0824595327788, 0.106789375405, 0.147085755373, 0.220950865222, 0.356672430647, 0.606656497213, 1.06760025017", \
                        "0.0425787256927, 0.0444658588872, 0.0477765737726, 0.0534034069292, 0.0625725323229, 0.0768170057363, 0.097956968675, 0.12821425115, 0.171000348449, 0.244791692693, 0.380562786252, 0.630670091539, 1.09186799362", \
                        "0.0462899237343, 0.0486493500117, 0.0527923174271, 0.0598332978968, 0.0713059255926, 0.0891147733534, 0.115503177124, 0.153187848611, 0.205711558939, 0.281336369335, 0.417003904923, 0.667149809848, 1.1284814618", \
                        "0.0481466239713, 0.0510880583786, 0.0562526680222, 0.0650354654697, 0.0793611429314, 0.101617165596, 0.134603388674, 0.181648460861, 0.247044687851, 0.336724855008, 0.472688615298, 0.722672574301, 1.18405873206", \
                        "0.0465518328959, 0.0501896496433, 0.0565846781881, 0.0674759288573, 0.0852708335992, 0.112994636328, 0.154180826521, 0.212964339666, 0.294568010092, 0.406120583498, 0.557959887576, 0.807361007602, 1.26851049609", \
                        "0.0390271043383, 0.0434991756536, 0.0513592521275, 0.0647659991623, 0.0867249356852, 0.121054835732, 0.172271023877, 0.245628411314, 0.347561914427, 0.48666404477, 0.675057211299, 0.936769148417, 1.39716727725", \
                        "0.0217229787763, 0.0271688755146, 0.0367648653309, 0.0531565804854, 0.0800682387676, 0.122297056807, 0.18561279296, 0.276790382893, 0.403996234657, 0.577696348404, 0.812391675682, 1.12885104772, 1.59347876409");
                }
                rise_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.00092316033277, 0.00170445, 0.00314696407344, 0.00581031, 0.010727704699, 0.0198068, 0.0365697040174, 0.0675194, 0.124662495322, 0.230167, 0.424962281902, 0.784617");
                    values ("0.00990192776162, 0.0106424141593, 0.012011160129, 0.0145371472429, 0.0191990371816, 0.0278052106587, 0.0436838573827, 0.0729988594842, 0.127110912307, 0.226993421107, 0.411421130255, 0.751987223252, 1.38065484661", \
                        "0.00990242234656, 0.0106426892222, 0.0120106983484, 0.0145355645013, 0.0192007846692, 0.0278068122434, 0.0436842881966, 0.0729944575052, 0.127110003871, 0.227014223877, 0.411459486244, 0.751954574293, 1.3806493179", \
                        "0.0104679465624, 0.0110768785814, 0.0122473746852, 0.0145484339878, 0.0192011635845, 0.0278055886761, 0.0436875911343, 0.0729983163208, 0.127106746307, 0.227010613763, 0.411439610578, 0.751976667882, 1.38070073375", \
                        "0.0128337611976, 0.0133127353681, 0.0142575909464, 0.0161592374411, 0.0200300798841, 0.0278678532304, 0.0436862398354, 0.0729996209219, 0.127110448537, 0.227013499106, 0.41146316194, 0.751937136598, 1.38075850354", \
                        "0.0169321136245, 0.0175646199805, 0.01855093027, 0.0199347928782, 0.0230600565915, 0.0298509985499, 0.0440930020663, 0.0729988708462, 0.127112660046, 0.227006068988, 0.41143619059, 0.752009649171, 1.38076136967", \
                        "0.0214560504965, 0.0221806254582, 0.0234639841868, 0.0256705310814, 0.0293650879693, 0.0347914701751, 0.047146821016, 0.0735868464223, 0.127107830155, 0.227003294053, 0.411435046549, 0.752003091969, 1.38076372591", \
                        "0.027879130797, 0.0287522807244, 0.0302846859659, 0.0328931303929, 0.0371853685345, 0.0440460102462, 0.0545957748066, 0.0777912045317, 0.127582948989, 0.226999620466, 0.411461795713, 0.752001118559, 1.38069657545", \
                        "0.0365614789323, 0.0376631501982, 0.0395798138241, 0.0428028329641, 0.048012940928, 0.0561352249493, 0.0685513294102, 0.0884331373476, 0.132793476521, 0.227115137241, 0.411454327825, 0.752009488875, 1.38073450426", \
                        "0.0479436127647, 0.0493672254141, 0.0518417069312, 0.0559738165616, 0.0625558897325, 0.0725790895174, 0.0874218160204, 0.109397184245, 0.147213554124, 0.232637322012, 0.41146826003, 0.752017054315, 1.38072001806", \
                        "0.0626480739737, 0.0645134191758, 0.0677265453237, 0.0731103292966, 0.0816383917665, 0.0944327157174, 0.112865652996, 0.139176383817, 0.177373568862, 0.251216112655, 0.415667703412, 0.75202257348, 1.38072797398", \
                        "0.0817650269064, 0.0841349536613, 0.0882769010015, 0.0952277279351, 0.106321020301, 0.1229540464, 0.146561550623, 0.179216384478, 0.224847250704, 0.292757018604, 0.437995539933, 0.753681939888, 1.38076613484", \
                        "0.1070475798, 0.110008008338, 0.115191997995, 0.123987526013, 0.138210523311, 0.159776537469, 0.190482412854, 0.232236439786, 0.288516174859, 0.366829894448, 0.493303245446, 0.777396691314, 1.38080643227", \
                        "0.141335833211, 0.14490978667, 0.151276638304, 0.162124907618, 0.179906975077, 0.207410802079, 0.247183003908, 0.301440352198, 0.373062162144, 0.468749142819, 0.602834096333, 0.847887578787, 1.40031093262");
                }
                fall_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.00092316033277, 0.00170445, 0.00314696407344, 0.00581031, 0.010727704699, 0.0198068, 0.0365697040174, 0.0675194, 0.124662495322, 0.230167, 0.424962281902, 0.784617");
                    values ("0.0090963503702, 0.00981151100687, 0.0111300304794, 0.013567926322, 0.0180689843346, 0.0263843242339, 0.0417391090957, 0.0700944086763, 0.122435620046, 0.219105002646, 0.39757453692, 0.727014704405, 1.33542502026", \
                        "0.00909766140145, 0.00981070757479, 0.0111302032723, 0.0135677953758, 0.0180681337786, 0.0263843123871, 0.0417393872905, 0.0700946673542, 0.122438932759, 0.219086658589, 0.397545098517, 0.727043012385, 1.33544462806", \
                        "0.00954478212451, 0.0101624095742, 0.0113319730151, 0.0135744479979, 0.0180704200464, 0.0263854164786, 0.0417395627829, 0.0700952206501, 0.122442113764, 0.219089745324, 0.397575124487, 0.72705244451, 1.3354633677", \
                        "0.0118340552382, 0.0123248681171, 0.0132738719245, 0.0151532220018, 0.0189295354175, 0.0265305209263, 0.0417403761013, 0.0700917905893, 0.122448381987, 0.219107411524, 0.397567951337, 0.727078824473, 1.3354340231", \
                        "0.0152683678562, 0.0159338831772, 0.0171012739604, 0.019100107215, 0.0222144512647, 0.0287167895717, 0.0423571527106, 0.0700897980112, 0.122442455114, 0.21910721283, 0.397578966379, 0.727073228083, 1.33545496534", \
                        "0.019697769805, 0.0205048969978, 0.0219213290905, 0.0243254617571, 0.0282774043365, 0.034389271662, 0.0460457506191, 0.0711330667717, 0.122450626151, 0.219107755537, 0.397565619479, 0.72707366405, 1.33541721257", \
                        "0.0256343983791, 0.0266339686623, 0.028377980452, 0.0313237917878, 0.0361162030769, 0.0436111908837, 0.0549282770723, 0.0765869919049, 0.123583551701, 0.219108225123, 0.397549826622, 0.727071568055, 1.33532743002", \
                        "0.0334854332061, 0.0347373701649, 0.0369171104651, 0.0405814267925, 0.0464920509014, 0.0556285773879, 0.0693299675341, 0.0896901404199, 0.13090438819, 0.21984777932, 0.397565469569, 0.727013481985, 1.3354300584", \
                        "0.0437764388621, 0.0453586274385, 0.048111054958, 0.0527183095337, 0.0601084470352, 0.0714150222667, 0.0881278455901, 0.112407056238, 0.149312556913, 0.228617768053, 0.397662766532, 0.727075346052, 1.33537761257", \
                        "0.0572984881397, 0.0592939398441, 0.062759164264, 0.0685666554326, 0.0778681343001, 0.0920231780403, 0.112719961813, 0.14229139783, 0.184470876588, 0.253337860149, 0.406446301224, 0.727021907551, 1.33541586235", \
                        "0.0752508474668, 0.0777335248902, 0.0820579856687, 0.0893355395468, 0.10101714523, 0.118826279023, 0.144724702471, 0.181292830048, 0.23251043064, 0.304984307774, 0.437918294086, 0.733070747517, 1.3354181643", \
                        "0.0994206777668, 0.102478599652, 0.107808817191, 0.11683037074, 0.131389305181, 0.153718335269, 0.18627436194, 0.23198842726, 0.295112431429, 0.382666097235, 0.508851578713, 0.770111342121, 1.33723848022", \
                        "0.132530592993, 0.136239973746, 0.142746134989, 0.153756045217, 0.171733575191, 0.19949766381, 0.24030460029, 0.297716387135, 0.376437501516, 0.483926465843, 0.632785808675, 0.863912561039, 1.3752756356");
                }
            }
        }
    }
}
