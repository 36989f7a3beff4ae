/* usable-droop NLDM tables: corner ff, netlist plain, supply 1.65 V;
   units, thresholds, slew derate, process and temperature read from the kit Liberty sky130_fd_sc_hd__ff_n40C_1v65.
   Supply on VPWR (the outputs' related_power_pin, the rail the runs swept); held: VGND at 0 V; wells on their rails.
   max_transition of an input is the largest input slew characterised; of an output, the largest
   transition its own tables reach; max_capacitance (every output) is the largest load
   characterised: the tables' own ends, not limits of the cell. */
library ("usable_droop_sky130_fd_sc_hd__nor2_1__ff_n40C_1v65__plain") {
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
    cell ("sky130_fd_sc_hd__nor2_1") {
        area : 3.7536;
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
            capacitance : 0.00197099349458;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : input;
            capacitance : 0.0020020259302;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : output;
            function : "(!A&!B)";
            power_down_function : "(!VPWR + VGND)";
            max_transition : 2.14937387699;
            max_capacitance : 0.0879006;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000769226884606, 0.00118342, 0.00182064157692, 0.00280098, 0.00430918749998, 0.0066295, 0.0101991903845, 0.015691, 0.0241399474999, 0.0371383, 0.0571356180765, 0.0879006");
                    values ("0.0383001251705, 0.0437139819087, 0.0518386382241, 0.064021069942, 0.0823168486346, 0.109894003338, 0.15168662378, 0.215369287987, 0.312810170048, 0.46229314999, 0.691953174885, 1.04496651742, 1.58780519539", \
                        "0.0396729752096, 0.044996564585, 0.0530310420698, 0.0651504755389, 0.0834432176516, 0.111098541691, 0.153035467772, 0.216890635797, 0.314499043931, 0.464129565746, 0.693901365441, 1.04706597924, 1.59011789398", \
                        "0.0424186004184, 0.0476532305347, 0.0555803017935, 0.0675896787525, 0.0857997785091, 0.113442631131, 0.155458216415, 0.219463065476, 0.31725011325, 0.467052878834, 0.696977890353, 1.05027470061, 1.59346112148", \
                        "0.0471940695131, 0.0523379527193, 0.0601580854084, 0.0720412275963, 0.0901213119903, 0.117670765839, 0.159665922141, 0.22374963362, 0.321689735017, 0.471676191085, 0.70177864894, 1.05523607797, 1.59858010072", \
                        "0.0550071235959, 0.0600380390426, 0.0677400192847, 0.0794973907803, 0.0974359859683, 0.124831183775, 0.166710259647, 0.230776034658, 0.328795984541, 0.478937963886, 0.709227278794, 1.06286930374, 1.60638601189", \
                        "0.0675683987181, 0.0723509725775, 0.0798520905675, 0.0914439633978, 0.109223305244, 0.136451134504, 0.178161246675, 0.242083485337, 0.340075477388, 0.49030054038, 0.720747384126, 1.07457934948, 1.61828380345", \
                        "0.0838217305084, 0.0900582268093, 0.0986979735516, 0.110233551156, 0.127765267503, 0.154782454762, 0.196286955922, 0.260012235829, 0.357840975778, 0.508029841969, 0.738551053648, 1.09253957983, 1.63643811945", \
                        "0.104943873078, 0.112673040623, 0.123315273267, 0.137679978505, 0.156694606928, 0.183316868859, 0.224529706566, 0.287990863053, 0.385582188424, 0.535574457691, 0.766049415632, 1.12010515802, 1.66415833896", \
                        "0.132385762517, 0.142063513089, 0.155336233851, 0.173144137248, 0.196610367339, 0.227173704299, 0.268218012949, 0.331262885286, 0.428502648347, 0.578194945629, 0.808437717599, 1.16242298947, 1.70653169795", \
                        "0.168068854581, 0.180260385642, 0.196936409081, 0.219222633331, 0.248420153216, 0.286119468367, 0.334428239162, 0.397942337686, 0.494577804794, 0.643788876984, 0.873639139196, 1.22734625507, 1.7713413298", \
                        "0.214682989222, 0.230063142414, 0.25108624973, 0.279126800067, 0.315728346221, 0.362724217797, 0.422440709569, 0.498039934452, 0.596148565354, 0.744473783888, 0.973646336824, 1.32681730101, 1.87046738742", \
                        "0.276247669532, 0.295536029336, 0.321971481958, 0.357274208133, 0.403324676095, 0.462276536029, 0.536787369657, 0.630345404282, 0.747770776198, 0.898998879819, 1.12686360509, 1.47906540829, 2.02196967223", \
                        "0.359014908956, 0.382884062382, 0.415793788509, 0.45999034754, 0.517846506756, 0.591966547116, 0.685440429615, 0.80222572634, 0.9476293669, 1.12905794196, 1.36176262737, 1.71202220297, 2.25351513679");
                }
                cell_fall ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000769226884606, 0.00118342, 0.00182064157692, 0.00280098, 0.00430918749998, 0.0066295, 0.0101991903845, 0.015691, 0.0241399474999, 0.0371383, 0.0571356180765, 0.0879006");
                    values ("0.0102283484631, 0.0110635870591, 0.0123023536717, 0.014143030968, 0.0169002869259, 0.0210696663334, 0.0274176396239, 0.0371300775951, 0.0520284486086, 0.0749168607801, 0.110091581764, 0.164228556161, 0.247495469819", \
                        "0.0121750101547, 0.013067630618, 0.0143106420634, 0.0161633422636, 0.0189353663212, 0.023119342223, 0.0294818535407, 0.0392064263006, 0.0541183019746, 0.0770182542753, 0.112215478153, 0.166313446345, 0.249366129642", \
                        "0.0144031932439, 0.0155741814756, 0.0171619657185, 0.0192633281834, 0.0220388802414, 0.0262292677909, 0.0326012634873, 0.0423365147587, 0.057258443922, 0.0801710762214, 0.115383437002, 0.169516620773, 0.252722977435", \
                        "0.016969620219, 0.0184512326463, 0.0204616307185, 0.0231207358247, 0.0265719351274, 0.0309857431296, 0.0373492453329, 0.0470838769215, 0.0620089219762, 0.0849281236434, 0.120151988149, 0.174303560507, 0.257566522019", \
                        "0.0198568261038, 0.0217306816066, 0.0242756428203, 0.0276429598551, 0.0320017053684, 0.0375671251727, 0.0446240510926, 0.0543256694298, 0.0692330812241, 0.0921447533527, 0.127367651062, 0.181534441885, 0.26483249753", \
                        "0.0229912324183, 0.0253619164587, 0.0285837949563, 0.0328485214801, 0.0383642851432, 0.0453820322898, 0.0542335498622, 0.0653647141522, 0.0802675715653, 0.103135756812, 0.138336135129, 0.192495679897, 0.275801894788", \
                        "0.0261797686907, 0.0291899131189, 0.0332768041011, 0.0386826905241, 0.045671026036, 0.0545430401886, 0.0656817274843, 0.079605258603, 0.0969925694703, 0.119932072828, 0.155050612919, 0.209157040576, 0.292445662152", \
                        "0.0289883032647, 0.0328420430895, 0.0380568987389, 0.0449362396505, 0.0538090904876, 0.0650501939345, 0.0791151426483, 0.096603439621, 0.118314241189, 0.145290484211, 0.180593304535, 0.234563720384, 0.31776785463", \
                        "0.0305400531643, 0.0355333485062, 0.0422564613969, 0.0510796141514, 0.0624071464417, 0.0766993778726, 0.0945184590722, 0.116572426384, 0.14380061676, 0.17744435379, 0.219093271406, 0.27339413567, 0.356366131948", \
                        "0.0292084293271, 0.0357611836515, 0.0445366628869, 0.055979965243, 0.0705711155683, 0.0888650463519, 0.111544370881, 0.139470712694, 0.173771786602, 0.215912228117, 0.267806264517, 0.331894067909, 0.41536278213", \
                        "0.0221643480024, 0.0308477218619, 0.0424291083848, 0.0574448650958, 0.0764541232676, 0.100095872882, 0.129175293598, 0.164744226394, 0.20815973036, 0.261196278154, 0.326140945399, 0.405928691254, 0.504299688265", \
                        "0.0047080185876, 0.0162699044873, 0.0316573717067, 0.0515384982127, 0.0765640820846, 0.107452294971, 0.14511526131, 0.190780784789, 0.246091809535, 0.313192360322, 0.394856726006, 0.494641768436, 0.617069278353", \
                        "-0.0306805186763, -0.0153238505919, 0.0051391617544, 0.0315683440384, 0.0647502246131, 0.105491939837, 0.154782847499, 0.214000165714, 0.285060557102, 0.370551073294, 0.473840747805, 0.599259033229, 0.752270089051");
                }
                rise_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000769226884606, 0.00118342, 0.00182064157692, 0.00280098, 0.00430918749998, 0.0066295, 0.0101991903845, 0.015691, 0.0241399474999, 0.0371383, 0.0571356180765, 0.0879006");
                    values ("0.0351584545761, 0.0417199516327, 0.0517963279069, 0.0672768774008, 0.0910577472807, 0.127600382418, 0.183774742452, 0.27015044207, 0.402997565478, 0.607350610109, 0.921717910325, 1.4053396124, 2.14936307985", \
                        "0.0351299146983, 0.0417025988444, 0.0517881133848, 0.0672739777033, 0.0910576085764, 0.127600918736, 0.183775158158, 0.270150029331, 0.402997707048, 0.607349648293, 0.921718107215, 1.40534047012, 2.14936477116", \
                        "0.0350732318937, 0.0416672943969, 0.0517713234913, 0.0672681643453, 0.0910566465458, 0.127601253361, 0.183775491567, 0.270150610563, 0.402997415034, 0.607349397796, 0.921717208266, 1.40534153054, 2.1493656756", \
                        "0.0349321229079, 0.0415766596519, 0.0517250705275, 0.0672506031054, 0.0910538915938, 0.127602292048, 0.183776315359, 0.270150477835, 0.402998094883, 0.607350813005, 0.9217178545, 1.40533942607, 2.1493645381", \
                        "0.0353564044147, 0.0415028597463, 0.0515452265312, 0.0671807094017, 0.0910384924705, 0.127602010152, 0.183776446526, 0.270150783959, 0.402998461238, 0.607349935118, 0.921717691678, 1.40534251042, 2.14936493309", \
                        "0.038968168995, 0.0443941818005, 0.0532247849002, 0.0675560895492, 0.0909164585768, 0.127588302402, 0.183776080378, 0.270150462471, 0.402998648286, 0.607349576038, 0.921718059087, 1.40534282374, 2.14936681746", \
                        "0.0472031944342, 0.051618202812, 0.0591477917938, 0.0718386552635, 0.0929648133216, 0.127657781224, 0.183764991703, 0.270151347864, 0.402998908077, 0.607349741457, 0.921718661587, 1.40534191107, 2.14936543439", \
                        "0.0579144119537, 0.0639476364344, 0.0720109340321, 0.0824901740362, 0.100872382458, 0.13226219162, 0.184611118266, 0.2701435355, 0.402999509366, 0.607351454675, 0.921717327492, 1.4053430634, 2.14936247166", \
                        "0.0727700856235, 0.0793910161263, 0.0887460697513, 0.101862024676, 0.118735564373, 0.145695403461, 0.192762776509, 0.272232885877, 0.402995114836, 0.607352965698, 0.921719680311, 1.40534361146, 2.14936199984", \
                        "0.0939659951613, 0.101757417659, 0.112540654593, 0.12731373529, 0.147481324321, 0.174432394546, 0.214548437979, 0.285709717829, 0.406943957855, 0.607348836973, 0.921720998155, 1.40534438672, 2.14936903359", \
                        "0.122741763553, 0.132359560531, 0.145471234882, 0.163057416641, 0.186453886141, 0.217631344585, 0.259535559207, 0.320068209088, 0.428377454074, 0.614002337018, 0.921717570364, 1.40534804978, 2.14936542557", \
                        "0.16102165851, 0.173211657484, 0.189691527959, 0.211493163155, 0.23991192195, 0.276791639575, 0.324996805593, 0.388958564353, 0.4816313369, 0.64728886971, 0.932244924431, 1.405349165, 2.14937387699", \
                        "0.211685936826, 0.227215524739, 0.248238674304, 0.275923273831, 0.311568984492, 0.356927552437, 0.414665295865, 0.48905277985, 0.586842194953, 0.728942781538, 0.983188275452, 1.42139730169, 2.14936883888");
                }
                fall_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000769226884606, 0.00118342, 0.00182064157692, 0.00280098, 0.00430918749998, 0.0066295, 0.0101991903845, 0.015691, 0.0241399474999, 0.0371383, 0.0571356180765, 0.0879006");
                    values ("0.00465085680497, 0.00557886966651, 0.00706388914807, 0.00934863511765, 0.0128650016523, 0.018273608419, 0.0265956250246, 0.0393958893653, 0.0590927568017, 0.089391758011, 0.136003556218, 0.207712153597, 0.318032069506", \
                        "0.0053463159543, 0.00611425853074, 0.00738513130849, 0.00946760961147, 0.0128640664909, 0.018274095001, 0.0265958885499, 0.0393969182991, 0.0590933536087, 0.08939211309, 0.136000465464, 0.207718248228, 0.318051956726", \
                        "0.00685978988827, 0.00764182003445, 0.00865833945676, 0.0104377619145, 0.0134537148945, 0.0184404394831, 0.0265952857867, 0.0393950360767, 0.0590929816156, 0.0893938424224, 0.136009315442, 0.207721709377, 0.31803721721", \
                        "0.00878011836394, 0.00972173444479, 0.0110413798305, 0.0128560822881, 0.0153631733765, 0.0197561932351, 0.0271789451807, 0.0394220262955, 0.0590929460855, 0.0893932707629, 0.136008118846, 0.207704117298, 0.318030077781", \
                        "0.0114448122031, 0.0125815251216, 0.0141675226331, 0.0163401865628, 0.0192647303635, 0.0231326124731, 0.0295879078446, 0.0406967701233, 0.0592473427581, 0.0893884256386, 0.13600997876, 0.207710590484, 0.318053793025", \
                        "0.0151413842186, 0.0165266672661, 0.0184464869902, 0.0210624959168, 0.0245704095951, 0.0292039546363, 0.0352102731979, 0.0447876052102, 0.0615464506786, 0.0897841992445, 0.136005801769, 0.207711459503, 0.318054648527", \
                        "0.0202740367392, 0.0219780559946, 0.0243234480182, 0.0274957844784, 0.0317258105176, 0.0372952542835, 0.0445349982251, 0.0538308148295, 0.0681800530784, 0.0936049887435, 0.136738092844, 0.207714836945, 0.318048487195", \
                        "0.0274314204231, 0.029541055239, 0.0324261929523, 0.0363017166282, 0.0414354577416, 0.0481571861737, 0.05687764196, 0.0680842352369, 0.0823750110281, 0.104068330357, 0.142850449947, 0.209000977966, 0.318051194489", \
                        "0.0374747344798, 0.0401015179995, 0.0436701566247, 0.0484295167877, 0.0546928917497, 0.062848118838, 0.0733840823658, 0.0869059319433, 0.10414809114, 0.126039773139, 0.159068808215, 0.218462459412, 0.320077394642", \
                        "0.0516432704678, 0.0549417419462, 0.0593859557867, 0.0652655995162, 0.072942102139, 0.0828757366933, 0.0956533912777, 0.112016565766, 0.1328619629, 0.159309942205, 0.192777580192, 0.243345884487, 0.334511432244", \
                        "0.071686905116, 0.0758844749329, 0.0814812356559, 0.0888127497194, 0.0982782759339, 0.110437318186, 0.125987298864, 0.145824142299, 0.17108208973, 0.203104230918, 0.243589001912, 0.294745692283, 0.37238029387", \
                        "0.100025727942, 0.105453846078, 0.112625815663, 0.121904907747, 0.133727561123, 0.148717203478, 0.167722577262, 0.191846290405, 0.222467495021, 0.261302150029, 0.310390993543, 0.372340169536, 0.450509296038", \
                        "0.140058364985, 0.147148592364, 0.156495039812, 0.168454903639, 0.183489354938, 0.202254469407, 0.225681845715, 0.255148242447, 0.292367124128, 0.33947394665, 0.399053304332, 0.47422265349, 0.568927709713");
                }
            }
        }
    }
}
