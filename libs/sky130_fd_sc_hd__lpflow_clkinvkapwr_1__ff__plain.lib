/* usable-droop NLDM tables: corner ff, netlist plain, supply 1.95 V;
   units, thresholds, slew derate, process and temperature read from the kit Liberty sky130_fd_sc_hd__ff_n40C_1v95.
   Supply on KAPWR (the outputs' related_power_pin, the rail the runs swept); held: VGND at 0 V, VPWR at 1.95 V; wells on their rails.
   max_transition of an input is the largest input slew characterised; of an output, the largest
   transition its own tables reach; max_capacitance (every output) is the largest load
   characterised: the tables' own ends, not limits of the cell. */
library ("usable_droop_sky130_fd_sc_hd__lpflow_clkinvkapwr_1__ff__plain") {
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
    nom_voltage : 1.95;
    voltage_map ("KAPWR", 1.95);
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    voltage_map ("VPB", 1.95);
    voltage_map ("VPWR", 1.95);
    operating_conditions ("ff_n40C_1v95") {
        process : 1;
        temperature : -40;
        voltage : 1.95;
    }
    default_operating_conditions : "ff_n40C_1v95";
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
            capacitance : 0.00249230311247;
            max_transition : 1.5;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
            power_down_function : "(!KAPWR+VGND)";
            max_transition : 1.52733995205;
            max_capacitance : 0.281077;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000847469763472, 0.00143641, 0.00243463180986, 0.00412656, 0.00699428024489, 0.0118549, 0.0200933404216, 0.034057, 0.0577246348997, 0.0978399, 0.165832884472, 0.281077");
                    values ("0.0111609609675, 0.012637869367, 0.0150752302081, 0.0190687833514, 0.0256270072339, 0.0365028681059, 0.0547190257808, 0.0854231453792, 0.137340930114, 0.225227299512, 0.374139722144, 0.626756034442, 1.05490285951", \
                        "0.013330419015, 0.0147322574008, 0.0170985471291, 0.021048737427, 0.0276035855906, 0.0385066849275, 0.0567604541428, 0.0875006329635, 0.139451082297, 0.22738300189, 0.376279842902, 0.628407435936, 1.05653568139", \
                        "0.0158062738341, 0.0177146794359, 0.0203286053381, 0.0241918006647, 0.0307007129567, 0.0416034610721, 0.0598859908788, 0.0906638132779, 0.142650882032, 0.230624234668, 0.379603514433, 0.631982855978, 1.05986521875", \
                        "0.0187998182424, 0.0211099171095, 0.0244368355203, 0.0291151349326, 0.0355461993663, 0.0464004097848, 0.0646832196923, 0.0954882939042, 0.14751113047, 0.235521933749, 0.384560310665, 0.63700829885, 1.0645336173", \
                        "0.0225622860586, 0.0254050445756, 0.0294819568156, 0.0351642283284, 0.0429601313192, 0.0538310558342, 0.0720611004552, 0.102863712084, 0.15491107329, 0.242956473447, 0.392034769428, 0.644570231802, 1.07243513587", \
                        "0.027264804399, 0.0307742838106, 0.0358133207453, 0.0428189009367, 0.0523417668602, 0.0651829489868, 0.0834165342483, 0.114157805846, 0.166195226961, 0.254259565962, 0.403375293379, 0.65597484879, 1.08392054008", \
                        "0.0332390854686, 0.037525065867, 0.0437304683215, 0.0523966062229, 0.0641607037041, 0.079874513315, 0.100845311443, 0.131471045986, 0.183429242568, 0.27147046861, 0.420599167248, 0.673235350384, 1.10128789188", \
                        "0.0410468556502, 0.0461977665007, 0.0537363690663, 0.0643840955232, 0.078938243793, 0.0983575274777, 0.124014501457, 0.15803832061, 0.209783316163, 0.297718771129, 0.446807590844, 0.699443722835, 1.12755070892", \
                        "0.0515082967251, 0.0576320936027, 0.0666575127682, 0.0795662329322, 0.0974334817299, 0.121464584052, 0.15316201382, 0.194771683531, 0.250132445684, 0.337785855795, 0.486725183117, 0.739300291819, 1.16740161689", \
                        "0.065791790013, 0.0730338665028, 0.083757696369, 0.0992032561587, 0.12084875596, 0.150368264877, 0.189600108656, 0.24096659982, 0.308182623566, 0.399038668785, 0.54759984673, 0.799959443061, 1.22795406112", \
                        "0.0856395765088, 0.0941475678252, 0.106827788961, 0.125188360116, 0.151107290157, 0.186896496256, 0.235148669869, 0.298745325226, 0.381613637404, 0.4899772111, 0.640548841411, 0.892392649624, 1.32008484223", \
                        "0.113741576145, 0.123614960301, 0.138508704691, 0.160226571754, 0.191062771544, 0.233972988738, 0.292591265387, 0.37092620295, 0.473527191488, 0.606873261993, 0.781429473558, 1.0334265267, 1.46040524859", \
                        "0.154320963921, 0.16557738345, 0.182830219791, 0.208316800795, 0.244820293899, 0.295925964451, 0.366323788184, 0.461722332456, 0.588311754916, 0.753363490955, 0.967657001477, 1.24884461445, 1.67436118189");
                }
                cell_fall ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000847469763472, 0.00143641, 0.00243463180986, 0.00412656, 0.00699428024489, 0.0118549, 0.0200933404216, 0.034057, 0.0577246348997, 0.0978399, 0.165832884472, 0.281077");
                    values ("0.0108768758704, 0.012363384146, 0.0147890105383, 0.0187124080135, 0.0250630745396, 0.0354782843511, 0.052820066043, 0.0819810601461, 0.131244119483, 0.214609757342, 0.355859407723, 0.59541903269, 1.00147814888", \
                        "0.0122829805701, 0.0137659695133, 0.0161533344347, 0.0200724755228, 0.0264637165396, 0.0369464074659, 0.0543552931424, 0.0835696012301, 0.132876672078, 0.21629790667, 0.35759001097, 0.597104937131, 1.00316989182", \
                        "0.0137122431779, 0.0156090425334, 0.0183929004889, 0.0223261707487, 0.0287102375114, 0.0392383036474, 0.0567147369941, 0.0859924506712, 0.135350143834, 0.218818468524, 0.360157856353, 0.599417122684, 1.00551367645", \
                        "0.0151553882611, 0.017459561204, 0.0208519318634, 0.0256759716487, 0.0323226276026, 0.0428374871369, 0.0603578326203, 0.0896978481163, 0.139112698331, 0.222629082672, 0.364009050963, 0.603461795696, 1.00920554447", \
                        "0.0164373187473, 0.0192531422528, 0.0233901190382, 0.0292834499307, 0.0374420861641, 0.0485158118692, 0.0660100060164, 0.0953843730647, 0.144851301525, 0.228418404178, 0.36984830779, 0.609385949354, 1.01526733732", \
                        "0.0172291011334, 0.0206887628707, 0.0257605361186, 0.0329720577791, 0.0429656050386, 0.0565209049524, 0.0748208364139, 0.104145573402, 0.153629541985, 0.23723456429, 0.378708079178, 0.618308489643, 1.02424364227", \
                        "0.0171055726182, 0.0213217783536, 0.0275268194498, 0.036366117384, 0.0486147679125, 0.0652467956571, 0.0874939236769, 0.117700202146, 0.167095618842, 0.250691157882, 0.392185521987, 0.631823959041, 1.03782048116", \
                        "0.01551635362, 0.0205868217129, 0.028089214492, 0.0388525945627, 0.0538435870687, 0.0742404651358, 0.101558981932, 0.13777028804, 0.187834306935, 0.271283111637, 0.412729550435, 0.652369450447, 1.05841146079", \
                        "0.0116118956834, 0.0176645618627, 0.026632084188, 0.0395744530004, 0.0577709068009, 0.0827108769006, 0.116220387829, 0.160697404589, 0.219336138331, 0.302900177333, 0.444117260505, 0.683656387959, 1.08967588412", \
                        "0.00400984030076, 0.0112158416185, 0.0218905348979, 0.0373104346333, 0.0591304515567, 0.0893621221253, 0.130324069768, 0.184897023182, 0.256912097082, 0.351563809985, 0.492209395949, 0.731403906194, 1.13725165828", \
                        "-0.00941003730728, -0.00087646852364, 0.011796670788, 0.030117540427, 0.0560745445312, 0.0922923400416, 0.141946993612, 0.208680668758, 0.297070460443, 0.413287295323, 0.566165516722, 0.804456028582, 1.20980169235", \
                        "-0.0318336217267, -0.0218405122388, -0.00688886729567, 0.0148256113598, 0.0456384971122, 0.0887044479507, 0.148220574761, 0.229194383218, 0.337350924754, 0.480022037539, 0.667185307038, 0.916600918535, 1.32067376198", \
                        "-0.0679877632385, -0.0565035798739, -0.0390731174423, -0.0134922984124, 0.0230090509481, 0.0741146493416, 0.144899006546, 0.242080963761, 0.373513652571, 0.548232414922, 0.778029454271, 1.0791051652, 1.49065395639");
                }
                rise_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000847469763472, 0.00143641, 0.00243463180986, 0.00412656, 0.00699428024489, 0.0118549, 0.0200933404216, 0.034057, 0.0577246348997, 0.0978399, 0.165832884472, 0.281077");
                    values ("0.00624790493846, 0.00809999606122, 0.0112485045659, 0.0165787656052, 0.0256028995704, 0.0408902019429, 0.0667910395804, 0.110683026127, 0.185071058001, 0.311153930388, 0.524849926692, 0.887064672509, 1.50097531791", \
                        "0.00719446588447, 0.0086284852258, 0.0113359812547, 0.0165786734198, 0.0256031742741, 0.0408892966416, 0.0667906262625, 0.110681763673, 0.185072025131, 0.311150542256, 0.524855055066, 0.887062578223, 1.50098400042", \
                        "0.00926368362224, 0.0103602020862, 0.0126543545084, 0.0171395912757, 0.0256045805239, 0.0408903116426, 0.0667891996012, 0.110684304705, 0.18507363122, 0.311156053735, 0.524852346159, 0.887064351304, 1.50097817393", \
                        "0.0115694544023, 0.0133390113328, 0.015374449265, 0.0191527674446, 0.0267034184909, 0.0409402865493, 0.0667894457656, 0.110683190291, 0.185069795964, 0.3111584348, 0.524861135073, 0.887066400175, 1.50098493759", \
                        "0.0143227415726, 0.0162939225524, 0.0192438693913, 0.023287620814, 0.0296957227144, 0.0425795224428, 0.0668902475075, 0.110682984076, 0.185072170403, 0.311156973823, 0.52485260678, 0.887068489756, 1.50099568888", \
                        "0.0181689451505, 0.0205264713791, 0.0239547079172, 0.0288934407629, 0.0358346093268, 0.0469204428487, 0.0690764681827, 0.110749117093, 0.185072515301, 0.311153624554, 0.524862012239, 0.887077486424, 1.50096734957", \
                        "0.0231919003591, 0.0261204884224, 0.0303281711387, 0.036215969409, 0.044424266579, 0.0558953260565, 0.0752335241723, 0.113498241325, 0.185075725715, 0.311153370542, 0.524859866041, 0.88707291414, 1.50097867586", \
                        "0.029759000564, 0.0333527351029, 0.0385923349844, 0.045887691781, 0.0557951991228, 0.0693280510181, 0.088227711412, 0.122047278646, 0.188225135748, 0.311151516942, 0.5248571946, 0.887078498003, 1.50098284471", \
                        "0.0386604797291, 0.0429166969255, 0.0492794198139, 0.0583524177445, 0.070674128516, 0.0870718584764, 0.109206368716, 0.140688652745, 0.199816643239, 0.314297329481, 0.524865691194, 0.887082625127, 1.50100577562", \
                        "0.0511668626036, 0.0560497491998, 0.0635182838105, 0.0744775920928, 0.0897854750209, 0.110206645825, 0.137012416508, 0.173085938778, 0.226300618106, 0.329584329427, 0.527454222759, 0.8870563346, 1.50098572186", \
                        "0.0692118694201, 0.074657277962, 0.0831839110772, 0.0960233719575, 0.114522128397, 0.139900548873, 0.173267910339, 0.216765170298, 0.27547372098, 0.36675228933, 0.546929677309, 0.888588825797, 1.50096884534", \
                        "0.0958331245899, 0.101678511701, 0.111147204723, 0.125803372463, 0.147489502479, 0.178250113169, 0.21978381862, 0.273835424297, 0.3441567241, 0.439764598396, 0.598376073873, 0.912117496617, 1.50130156039", \
                        "0.135855096759, 0.141788209126, 0.151888896773, 0.168156461821, 0.19294769658, 0.22912292106, 0.279700463672, 0.347120728992, 0.434185235258, 0.54774867057, 0.703999718025, 0.982217853437, 1.52733995205");
                }
                fall_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000847469763472, 0.00143641, 0.00243463180986, 0.00412656, 0.00699428024489, 0.0118549, 0.0200933404216, 0.034057, 0.0577246348997, 0.0978399, 0.165832884472, 0.281077");
                    values ("0.00510610374424, 0.0067199354965, 0.00945667044473, 0.0140977341503, 0.0219650987803, 0.0352996046155, 0.0579037618226, 0.0962134179867, 0.161152357318, 0.271216367837, 0.457763632414, 0.773963373546, 1.30989072432", \
                        "0.00585234035588, 0.00716748539685, 0.00959676433669, 0.0140978229413, 0.0219652142963, 0.0353007419683, 0.0579033469913, 0.0962162916922, 0.161152714044, 0.27121638041, 0.4577681044, 0.773947227489, 1.30989428624", \
                        "0.00751490192252, 0.00882807131711, 0.0108405642448, 0.0147337514893, 0.0220337453012, 0.0353004560549, 0.0579032580386, 0.0962162231054, 0.161153083442, 0.271216722205, 0.457766322065, 0.773963180353, 1.30986294054", \
                        "0.00952749996262, 0.0111786632661, 0.0135923473798, 0.0169905336579, 0.0233802457642, 0.0355659648023, 0.0579048607541, 0.0962167473569, 0.161149282733, 0.271216086816, 0.457768122643, 0.773961357935, 1.30989699736", \
                        "0.0122596490107, 0.0142620661277, 0.0171681190416, 0.0212932851138, 0.0270744392319, 0.0377856349643, 0.0583783065222, 0.0962132907668, 0.161153345881, 0.271218063452, 0.457756733221, 0.773953772727, 1.30989431432", \
                        "0.0158359222019, 0.0183238527834, 0.0218852743094, 0.0268786969207, 0.0337915765006, 0.0434964097078, 0.0617281940378, 0.0968307155457, 0.16115198863, 0.271218457646, 0.457767696242, 0.773965460751, 1.3098573648", \
                        "0.0203939844205, 0.0235133045968, 0.0279637478017, 0.0341258120225, 0.0425318421258, 0.0539573430219, 0.0702363304208, 0.101585343534, 0.161760629643, 0.271211823965, 0.45776515263, 0.773940434624, 1.3098750073", \
                        "0.0263760360342, 0.0301744347909, 0.0356802185308, 0.0433571070836, 0.0537542133272, 0.0676772621606, 0.0863812122171, 0.113934406748, 0.168130739411, 0.271617188513, 0.457757927038, 0.773943233971, 1.30989599165", \
                        "0.0346564417671, 0.0391079947434, 0.0456894970919, 0.0550800883861, 0.0679803382162, 0.0852036326056, 0.10799781347, 0.138441000126, 0.18566312954, 0.279633803977, 0.457836607452, 0.773962473011, 1.30985866709", \
                        "0.0465296045766, 0.0516171510007, 0.059245768366, 0.0703658350211, 0.0860559281563, 0.107373386458, 0.135548768987, 0.172602227993, 0.221980012038, 0.304031647973, 0.467119628452, 0.773970927681, 1.30990455356", \
                        "0.0638723394398, 0.069572855679, 0.0782600309337, 0.0911023970065, 0.109630571397, 0.1355278309, 0.170383488436, 0.216123112565, 0.276072646568, 0.356412593046, 0.500294322084, 0.783193186892, 1.30987430316", \
                        "0.0896431186351, 0.0958107091145, 0.105504571346, 0.120138051028, 0.141546186887, 0.172152475298, 0.214557638215, 0.271150229081, 0.345038766598, 0.441789206019, 0.574805280607, 0.827087269656, 1.31757510233", \
                        "0.128658144154, 0.13491969633, 0.1453287013, 0.161643715976, 0.186077488777, 0.221510649946, 0.271769531423, 0.340813164254, 0.432258701545, 0.551247722807, 0.707244113592, 0.932015743869, 1.37362050426");
                }
            }
        }
    }
}
