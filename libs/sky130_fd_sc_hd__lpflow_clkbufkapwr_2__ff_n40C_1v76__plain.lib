/* usable-droop NLDM tables: corner ff, netlist plain, supply 1.76 V;
   units, thresholds, slew derate, process and temperature read from the kit Liberty sky130_fd_sc_hd__ff_n40C_1v76.
   Supply on KAPWR (the outputs' related_power_pin, the rail the runs swept); held: VGND at 0 V, VPWR at 1.76 V; wells on their rails.
   max_transition of an input is the largest input slew characterised; of an output, the largest
   transition its own tables reach; max_capacitance (every output) is the largest load
   characterised: the tables' own ends, not limits of the cell. */
library ("usable_droop_sky130_fd_sc_hd__lpflow_clkbufkapwr_2__ff_n40C_1v76__plain") {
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
    nom_voltage : 1.76;
    voltage_map ("KAPWR", 1.76);
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    voltage_map ("VPB", 1.76);
    voltage_map ("VPWR", 1.76);
    operating_conditions ("ff_n40C_1v76") {
        process : 1;
        temperature : -40;
        voltage : 1.76;
    }
    default_operating_conditions : "ff_n40C_1v76";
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
            capacitance : 0.00168810009316;
            max_transition : 1.5;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : output;
            function : "(A)";
            power_down_function : "(!KAPWR+VGND)";
            max_transition : 1.75888670983;
            max_capacitance : 0.314951;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000855543686786, 0.00146391, 0.00250488522929, 0.00428609, 0.00733387447404, 0.0125489, 0.021472316824, 0.0367411, 0.062867428842, 0.107572, 0.184064958566, 0.314951");
                    values ("0.0374510104942, 0.0394147578906, 0.0424959879088, 0.0473312104776, 0.0550379728055, 0.0675927296167, 0.0884661282156, 0.123657345107, 0.183469118347, 0.28552801614, 0.460051978407, 0.759264574445, 1.27110618172", \
                        "0.0392155790036, 0.0411782857624, 0.0442573225515, 0.0490864334804, 0.0567813569129, 0.0693289939427, 0.09020976686, 0.125416598976, 0.185251049441, 0.28736201495, 0.461945512465, 0.760589287052, 1.27242459438", \
                        "0.0419584427281, 0.0439182975166, 0.0469897924349, 0.0518019009209, 0.0594707227673, 0.0719966545336, 0.0928803714914, 0.128112875831, 0.187980808008, 0.290141780677, 0.464859603741, 0.763774970494, 1.27534551532", \
                        "0.046223883122, 0.0481717169803, 0.0512204069981, 0.0559995272216, 0.0636292672647, 0.076127010225, 0.097014701601, 0.132284827864, 0.192208048793, 0.294441134433, 0.46912666807, 0.76783560317, 1.27791910188", \
                        "0.0526040374586, 0.0545345805783, 0.0575611812276, 0.0623108513367, 0.0699055316747, 0.0823727954226, 0.103254415633, 0.138551266108, 0.198509120345, 0.30071517263, 0.475334882208, 0.773954680289, 1.2847298107", \
                        "0.0606066156831, 0.0626112505525, 0.06571716976, 0.070549813181, 0.0781615357128, 0.0905941762501, 0.111445093215, 0.146749724369, 0.206756433732, 0.309053193866, 0.483824996106, 0.782701466626, 1.29282238207", \
                        "0.0697752869668, 0.0719150351824, 0.0751632866092, 0.0801038217916, 0.0878168581815, 0.100326545192, 0.121196988949, 0.15646858908, 0.216486715958, 0.31881891198, 0.493621136605, 0.792520891598, 1.30394659812", \
                        "0.0798624046986, 0.0822421177588, 0.085764983106, 0.0909604571636, 0.0988369209537, 0.111372659289, 0.132228191694, 0.167597386104, 0.227587344881, 0.329932175299, 0.504759637816, 0.803691193263, 1.31521322195", \
                        "0.0902342365303, 0.0929555817904, 0.0969308429763, 0.102612438591, 0.110859566695, 0.123552341798, 0.144353984243, 0.179615960417, 0.239757395007, 0.342086461458, 0.516917494447, 0.815864252717, 1.32715937701", \
                        "0.0997086774322, 0.102862038092, 0.107445273631, 0.113899160452, 0.122897990098, 0.136029271544, 0.156879836709, 0.191998785639, 0.251997115974, 0.354499252935, 0.52932107609, 0.828241858796, 1.33955692027", \
                        "0.106180310084, 0.10986560107, 0.115205393568, 0.122679676675, 0.132917414171, 0.147062196892, 0.168270701836, 0.203261368682, 0.263067297876, 0.36541722565, 0.540427025328, 0.839319973435, 1.35064197857", \
                        "0.106072502765, 0.110398896723, 0.116673499025, 0.125427457849, 0.13731900538, 0.153324036814, 0.175677858882, 0.210740142147, 0.270276591209, 0.372420006873, 0.547268188349, 0.84636299991, 1.35764240177", \
                        "0.0936398786054, 0.0987065201106, 0.106102348852, 0.116436578162, 0.130421673591, 0.149047382244, 0.1739788688, 0.209977049525, 0.26924566587, 0.371063512347, 0.545682335575, 0.844606143682, 1.3560468439");
                }
                cell_fall ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000855543686786, 0.00146391, 0.00250488522929, 0.00428609, 0.00733387447404, 0.0125489, 0.021472316824, 0.0367411, 0.062867428842, 0.107572, 0.184064958566, 0.314951");
                    values ("0.0542003630598, 0.0558750469739, 0.058376673607, 0.0620297356015, 0.067320331613, 0.0750433795316, 0.0866383678993, 0.104861549665, 0.134856875434, 0.18563839875, 0.272454422434, 0.421029333307, 0.675556253464", \
                        "0.0562771532669, 0.0579496176384, 0.060448489645, 0.0640977855542, 0.0693856564278, 0.0771093128601, 0.0887076649298, 0.106936013653, 0.136946306383, 0.187749321236, 0.274398833363, 0.422351828359, 0.676966566053", \
                        "0.0595657312306, 0.0612360911029, 0.0637299623368, 0.0673727248351, 0.0726542384441, 0.0803747285653, 0.0919744960074, 0.110209563853, 0.140230632023, 0.191062284365, 0.277835344769, 0.426053296806, 0.68013698284", \
                        "0.0647366939609, 0.0664045514369, 0.0688924881949, 0.0725266065878, 0.0777975033113, 0.0855115618798, 0.0971140780687, 0.115357324271, 0.145391198801, 0.196239697331, 0.283056646335, 0.43154774843, 0.685427963703", \
                        "0.0728074871078, 0.0744707761401, 0.076950904151, 0.0805726204845, 0.0858298182561, 0.0935371652734, 0.105144874757, 0.123401840668, 0.153452885026, 0.204326585805, 0.291217481537, 0.439826434606, 0.69396886948", \
                        "0.0853216423063, 0.0869772122411, 0.0894456007545, 0.0930516207495, 0.098294163629, 0.105996459396, 0.117615468625, 0.135895011099, 0.165974984009, 0.216885135578, 0.30384228107, 0.452546193818, 0.706859147219", \
                        "0.103996231926, 0.105705576563, 0.10821241906, 0.111853849814, 0.117122383562, 0.124850534873, 0.136501042167, 0.154812224961, 0.184913187881, 0.235829547488, 0.322727396133, 0.471207418512, 0.724917650601", \
                        "0.12836973833, 0.130314006139, 0.133149631053, 0.137172428379, 0.142831392904, 0.150928482882, 0.162908700107, 0.181365799482, 0.211491509567, 0.262408238597, 0.349343812131, 0.498019960861, 0.752376099064", \
                        "0.159585543596, 0.161827927242, 0.165080146538, 0.169640920245, 0.175926375394, 0.184611270363, 0.1970941544, 0.216060333169, 0.246581786231, 0.297489660818, 0.384366648924, 0.533022061793, 0.787400557686", \
                        "0.199455794327, 0.202070465706, 0.205857231619, 0.211134558237, 0.218311600291, 0.22799923688, 0.241359672984, 0.26094067282, 0.291720553408, 0.342978262135, 0.429947877757, 0.578490786378, 0.832806290476", \
                        "0.250432690768, 0.253484129758, 0.257924646374, 0.264099938264, 0.272438075993, 0.283535590131, 0.298396696719, 0.319139381607, 0.350531785119, 0.40177080346, 0.488893273981, 0.637622366145, 0.891785981697", \
                        "0.315980811933, 0.319558462847, 0.324766142174, 0.332023671677, 0.341796347925, 0.354690188944, 0.371673937466, 0.394499460534, 0.427203800061, 0.478780173384, 0.565617735118, 0.714389554271, 0.968763181953", \
                        "0.401352601777, 0.405532823747, 0.411629917518, 0.420140865586, 0.431633969208, 0.446726023761, 0.4663905337, 0.492293760499, 0.527613514886, 0.580313342469, 0.667004941153, 0.815337703115, 1.06970036059");
                }
                rise_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000855543686786, 0.00146391, 0.00250488522929, 0.00428609, 0.00733387447404, 0.0125489, 0.021472316824, 0.0367411, 0.062867428842, 0.107572, 0.184064958566, 0.314951");
                    values ("0.0104165283528, 0.0122354521412, 0.0153496646507, 0.0207505904579, 0.0302266567965, 0.0468410211302, 0.0756779103476, 0.125289573058, 0.210255237468, 0.355646086224, 0.60440132404, 1.03005008323, 1.75834924999", \
                        "0.0104181731262, 0.0122355445306, 0.0153501386867, 0.0207526571686, 0.0302293161726, 0.0468414899352, 0.0756790591994, 0.125289895441, 0.21025531666, 0.355647946304, 0.60440668035, 1.03002805204, 1.75835275216", \
                        "0.0104185854539, 0.0122376528411, 0.0153543136957, 0.0207592769673, 0.0302370788545, 0.0468459023446, 0.0756802011874, 0.125288622001, 0.210259936086, 0.355640370195, 0.604403000249, 1.03004868146, 1.75835056699", \
                        "0.0104324426443, 0.012253078663, 0.0153738201472, 0.0207792528269, 0.0302534569824, 0.0468543623013, 0.0756836945154, 0.125289000576, 0.210261731063, 0.355649085515, 0.604399939679, 1.03004847538, 1.75833452112", \
                        "0.0106312795664, 0.012426860573, 0.0155133402809, 0.0208797869618, 0.0303117092316, 0.0468786369654, 0.0756897300838, 0.125291099518, 0.210258713073, 0.355650114197, 0.604407930187, 1.03005184804, 1.75837149488", \
                        "0.0115944687276, 0.0133352862269, 0.0163005120094, 0.0214743296492, 0.0306828586898, 0.0470384783225, 0.0757271002751, 0.125292888847, 0.210261448586, 0.355648259655, 0.604411911374, 1.03004869054, 1.75834143772", \
                        "0.0130364412718, 0.0146602753889, 0.0174755096037, 0.022455578256, 0.0314613713324, 0.0475657889989, 0.0760030262506, 0.125384031997, 0.210266335866, 0.355650018138, 0.60440577559, 1.0300476104, 1.7583502634", \
                        "0.0151785761559, 0.0167454538382, 0.019393522626, 0.0240563392334, 0.0325707272848, 0.0482518896912, 0.0764566126652, 0.125657987696, 0.210419947284, 0.355655673226, 0.60441140071, 1.03005452201, 1.758349406", \
                        "0.0180988016874, 0.0197152442743, 0.0223034765286, 0.026670973084, 0.0345813507834, 0.0494663287389, 0.0770061788499, 0.126022627264, 0.210676613139, 0.355856880441, 0.604417430439, 1.03005919051, 1.75836628802", \
                        "0.0219139442843, 0.0236682857564, 0.0263862913907, 0.0306570743083, 0.0379852610761, 0.0517874850258, 0.0781667444146, 0.126400531782, 0.210989195304, 0.356124414032, 0.604655151435, 1.03005898425, 1.75833035201", \
                        "0.0268591592262, 0.0288193223653, 0.0317982202143, 0.0362988969753, 0.0433462820443, 0.0559752966511, 0.0805914186637, 0.127363239856, 0.211228389438, 0.356439593984, 0.604935837713, 1.03032223273, 1.7583612202", \
                        "0.0332458352577, 0.0354963692718, 0.0388640811311, 0.0438180022982, 0.0511727005328, 0.0629845872962, 0.0854132191058, 0.129634882763, 0.211920096742, 0.356631211459, 0.605251409154, 1.03060498617, 1.75858851766", \
                        "0.0414716471021, 0.044118034858, 0.0480398145296, 0.0536834341266, 0.0617889468884, 0.0737849093197, 0.0942046821219, 0.13483874021, 0.213846702069, 0.357159343008, 0.605509269135, 1.03095155198, 1.75888670983");
                }
                fall_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000855543686786, 0.00146391, 0.00250488522929, 0.00428609, 0.00733387447404, 0.0125489, 0.021472316824, 0.0367411, 0.062867428842, 0.107572, 0.184064958566, 0.314951");
                    values ("0.00996943958402, 0.0110200969282, 0.0126734804097, 0.0153251961281, 0.019675377184, 0.0269562091209, 0.0393881475421, 0.0610945149194, 0.0992868720234, 0.165881834092, 0.280675027182, 0.477304171721, 0.813853036884", \
                        "0.00996899809322, 0.0110206038649, 0.0126748125865, 0.0153260198863, 0.0196763493136, 0.0269586931015, 0.0393908133239, 0.0610932195816, 0.0992858870678, 0.165871667844, 0.280651147683, 0.477347681017, 0.813830051109", \
                        "0.00996894866252, 0.0110210557811, 0.0126752424563, 0.0153300389301, 0.0196833239821, 0.0269629628741, 0.0393918705639, 0.0610983226091, 0.0992877833278, 0.165880280165, 0.280659705952, 0.477318224082, 0.813850724474", \
                        "0.00996951882174, 0.0110229220883, 0.0126807930341, 0.0153377275899, 0.0196956247774, 0.0269752988826, 0.0393994044759, 0.0610996352136, 0.0992820144333, 0.165874487383, 0.280671905287, 0.477350647806, 0.813885407968", \
                        "0.00997363816041, 0.0110298753136, 0.0126941726563, 0.0153597014899, 0.0197220127665, 0.0269999391931, 0.0394196134195, 0.0611093994918, 0.0992864928442, 0.165870613217, 0.280664774627, 0.477340036154, 0.813822762345", \
                        "0.0100034498146, 0.0110664294138, 0.0127387182004, 0.0154122831567, 0.0197776711019, 0.0270472547893, 0.0394480721889, 0.0611214660967, 0.0992894870997, 0.1658878079, 0.280661879889, 0.477351682389, 0.813885923002", \
                        "0.0108299820111, 0.0118247202113, 0.0133979771836, 0.0159388306179, 0.0201748623031, 0.0273290964746, 0.0396271811091, 0.0612080747657, 0.0993284990562, 0.165895880016, 0.280679419533, 0.477351715266, 0.813865800279", \
                        "0.0129489411807, 0.0140221644639, 0.0156473210587, 0.0181586125151, 0.0222332457883, 0.0290970657479, 0.0409249234449, 0.0619719220932, 0.0996055150175, 0.165944038247, 0.280679063154, 0.477340782051, 0.813899712507", \
                        "0.0157428827126, 0.0169412831695, 0.0187059570526, 0.0213111613233, 0.025301881361, 0.0318773782177, 0.0433491567304, 0.0639692790535, 0.100888818323, 0.166511395452, 0.280746285662, 0.477353783965, 0.813824738626", \
                        "0.0194110985638, 0.0207824695806, 0.0227717725364, 0.0256196397859, 0.0297713870244, 0.0361793094146, 0.0470394441421, 0.0666624830817, 0.102826567642, 0.167747587794, 0.281455495748, 0.477451089059, 0.813874309538", \
                        "0.0241627919195, 0.0257510140629, 0.0280409391821, 0.031261585679, 0.0357984663544, 0.042420817891, 0.0528838193512, 0.0713075751821, 0.105707323808, 0.169371665199, 0.28250220422, 0.478275019307, 0.814064149357", \
                        "0.0302568082502, 0.0320816039221, 0.0347354346077, 0.0384499617971, 0.0435649302367, 0.0507598533687, 0.0614032155163, 0.0788746187834, 0.111037213942, 0.172111544242, 0.283744881534, 0.47922738316, 0.814885013465", \
                        "0.0380285798383, 0.0400890645523, 0.0431402204564, 0.0474503244191, 0.0533276997975, 0.0613792853742, 0.0728222699651, 0.0901846558245, 0.120221019815, 0.177568601926, 0.285963172122, 0.480086496007, 0.815827740456");
                }
            }
        }
    }
}
