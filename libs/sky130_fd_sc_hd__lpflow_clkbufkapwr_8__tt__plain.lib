/* usable-droop NLDM tables: corner tt, netlist plain, supply 1.8 V;
   units, thresholds, slew derate, process and temperature read from the kit Liberty sky130_fd_sc_hd__tt_025C_1v80.
   Supply on KAPWR (the outputs' related_power_pin, the rail the runs swept); held: VGND at 0 V, VPWR at 1.8 V; wells on their rails.
   max_transition of an input is the largest input slew characterised; of an output, the largest
   transition its own tables reach; max_capacitance (every output) is the largest load
   characterised: the tables' own ends, not limits of the cell. */
library ("usable_droop_sky130_fd_sc_hd__lpflow_clkbufkapwr_8__tt__plain") {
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
    cell ("sky130_fd_sc_hd__lpflow_clkbufkapwr_8") {
        area : 13.7632;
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
            capacitance : 0.00341642475916;
            max_transition : 1.5;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : output;
            function : "(A)";
            power_down_function : "(!KAPWR+VGND)";
            max_transition : 1.25472443323;
            max_capacitance : 0.950327;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000938019189569, 0.00175976, 0.00330137982595, 0.00619352, 0.0116192765551, 0.0217982, 0.0408943128696, 0.0767194, 0.143928682028, 0.270016, 0.506560455654, 0.950327");
                    values ("0.0636172322256, 0.0645969425417, 0.0662980847712, 0.0691474017684, 0.0737579605336, 0.0810744403509, 0.0927813494767, 0.112203618043, 0.146227763311, 0.208551122853, 0.324724074245, 0.542322020349, 0.950693117869", \
                        "0.0654452631397, 0.0664256653881, 0.06812701087, 0.070975174615, 0.0755857179945, 0.0829019257521, 0.0946084390906, 0.114032618254, 0.148065439797, 0.21040300628, 0.32661363743, 0.544044863302, 0.952197197872", \
                        "0.0682520542563, 0.0692312368554, 0.0709328589753, 0.0737814254069, 0.0783912377782, 0.0857060472955, 0.0974086243996, 0.116829964375, 0.150868372149, 0.213217734124, 0.329454203021, 0.547068214749, 0.955191040389", \
                        "0.0725735532201, 0.0735529875129, 0.0752542575545, 0.0781025293077, 0.082709968527, 0.0900214117631, 0.101712773631, 0.121123081346, 0.155162823957, 0.217528526509, 0.33378846183, 0.551452533246, 0.959429266098", \
                        "0.0792429183657, 0.0802200373013, 0.0819198540455, 0.0847680759268, 0.0893767999889, 0.0966794914193, 0.108348573301, 0.127731778393, 0.161766386448, 0.224153619193, 0.340446906344, 0.558194027717, 0.96651828496", \
                        "0.0895670661302, 0.0905430824532, 0.0922367607672, 0.095070269769, 0.099658617796, 0.106934303876, 0.118569594376, 0.137921410368, 0.171951212792, 0.23437054461, 0.350722137562, 0.568539488298, 0.976844873298", \
                        "0.104797355506, 0.105796779795, 0.107521266856, 0.110392386178, 0.115007471172, 0.122291055787, 0.133919817429, 0.153255855067, 0.187275743184, 0.249717433569, 0.366102143902, 0.583895452225, 0.991992646635", \
                        "0.123269169532, 0.124405179612, 0.126354240633, 0.129545140394, 0.134553425179, 0.142249756789, 0.154227188302, 0.173747590017, 0.207770914533, 0.270193350057, 0.386607085538, 0.604494260155, 1.01288963103", \
                        "0.144277165033, 0.145586947585, 0.147829638931, 0.151484980904, 0.157129111669, 0.165537949296, 0.178174574829, 0.198197792185, 0.232499463732, 0.294925750501, 0.411292192407, 0.629183183007, 1.03760015881", \
                        "0.167360780803, 0.168874298487, 0.171469468395, 0.175702584378, 0.182219314786, 0.191744190976, 0.205480732189, 0.226323193199, 0.260969781132, 0.323487106552, 0.439878131666, 0.65769402, 1.0661073295", \
                        "0.191437648987, 0.193171488202, 0.196167348084, 0.201076530582, 0.208657159823, 0.219691211755, 0.235182222896, 0.257460195212, 0.292833271582, 0.355366895307, 0.471723869112, 0.689571989795, 1.09788957535", \
                        "0.214462293338, 0.216428282855, 0.219847864857, 0.225509555029, 0.234323661199, 0.247203485586, 0.265120265424, 0.289841929065, 0.326676818287, 0.389475960926, 0.505577726277, 0.723401174058, 1.13169668312", \
                        "0.232901531823, 0.235096473965, 0.238949503126, 0.245401351161, 0.255582246218, 0.270621381022, 0.291557707111, 0.319926072771, 0.359603031249, 0.423281936207, 0.539125493867, 0.756620926435, 1.16493726309");
                }
                cell_fall ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000938019189569, 0.00175976, 0.00330137982595, 0.00619352, 0.0116192765551, 0.0217982, 0.0408943128696, 0.0767194, 0.143928682028, 0.270016, 0.506560455654, 0.950327");
                    values ("0.0836128851934, 0.0845988018408, 0.0863080615265, 0.0891547700741, 0.0936810133186, 0.100620653639, 0.111130260035, 0.127284810765, 0.153254040266, 0.197888611202, 0.279129681464, 0.430431018681, 0.715563046948", \
                        "0.085864016782, 0.0868489501993, 0.0885575145027, 0.0914045303137, 0.0959299888912, 0.10287081326, 0.11338058857, 0.129540761229, 0.155516931018, 0.200169097779, 0.281471333367, 0.433086942129, 0.717313273777", \
                        "0.0893260475997, 0.0903112570237, 0.0920195162243, 0.0948647008884, 0.0993883608931, 0.106327221621, 0.116836692068, 0.132997603141, 0.158982214879, 0.203646684326, 0.284982652808, 0.436689450672, 0.720733259458", \
                        "0.0946584037643, 0.095642375914, 0.097349939745, 0.100192996273, 0.104713947332, 0.111648314578, 0.12215243267, 0.138312628055, 0.164301158447, 0.208976893907, 0.290335304701, 0.442108648148, 0.726405557273", \
                        "0.102868649635, 0.103852232483, 0.10555925348, 0.108400168349, 0.112918802775, 0.119847729183, 0.130340040965, 0.146490076509, 0.172480800609, 0.217168643679, 0.298549574445, 0.450382061758, 0.734814851592", \
                        "0.11550582512, 0.116489857007, 0.118195896296, 0.121034868672, 0.12555026095, 0.132465562102, 0.142935917791, 0.159068559435, 0.18506092673, 0.229766712434, 0.311173339665, 0.463050063829, 0.747661773225", \
                        "0.134914093048, 0.135894433521, 0.137598770957, 0.140433020155, 0.144935647627, 0.151828281551, 0.162268713277, 0.178380243769, 0.204379612516, 0.249114493868, 0.330564371641, 0.482512640369, 0.767299792467", \
                        "0.164365178163, 0.165340528293, 0.16703533176, 0.169869667879, 0.174358746528, 0.181231315979, 0.191656185419, 0.207763543426, 0.233782426213, 0.278557727108, 0.360050502743, 0.51201869505, 0.796710040334", \
                        "0.2041818987, 0.205284943702, 0.20720229319, 0.210365473018, 0.215316324969, 0.222716689812, 0.233632172504, 0.250094101509, 0.276286161823, 0.321123929185, 0.402630320821, 0.554624623807, 0.839385342966", \
                        "0.254796102951, 0.256066135356, 0.258258713667, 0.261877426125, 0.267540883396, 0.275930309373, 0.287949627484, 0.305449747168, 0.332554821, 0.377956871623, 0.459465455758, 0.611393389232, 0.89618294805", \
                        "0.318872785235, 0.320317405068, 0.322839688591, 0.32700743428, 0.333554882591, 0.343238192099, 0.356924458062, 0.376124577828, 0.404554347925, 0.450749816073, 0.53275207984, 0.684650129213, 0.969295064605", \
                        "0.39988493132, 0.401533380042, 0.404404708408, 0.409191656274, 0.41674780372, 0.42799409247, 0.443849383644, 0.465654515341, 0.496332811693, 0.543905322994, 0.626187606714, 0.778325319617, 1.06291830606", \
                        "0.502640527175, 0.504491580282, 0.507742975999, 0.513197585893, 0.52186451649, 0.534873908852, 0.5533453316, 0.578550801116, 0.612873128241, 0.662913207188, 0.746044072984, 0.897845304593, 1.1826449265");
                }
                rise_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000938019189569, 0.00175976, 0.00330137982595, 0.00619352, 0.0116192765551, 0.0217982, 0.0408943128696, 0.0767194, 0.143928682028, 0.270016, 0.506560455654, 0.950327");
                    values ("0.0137542713341, 0.0143990632059, 0.0155652149461, 0.017653900647, 0.0213673454987, 0.0280259447142, 0.0403099028246, 0.0637768548382, 0.109289964172, 0.196638355073, 0.361776892463, 0.671912690624, 1.25373648237", \
                        "0.0137518994628, 0.0143972400624, 0.01556641482, 0.0176543533619, 0.0213655238243, 0.02802517044, 0.040310992401, 0.0637762727376, 0.109292395144, 0.196636530294, 0.361782845651, 0.671926123019, 1.25372071473", \
                        "0.0137534130454, 0.0143976212761, 0.0155665485009, 0.0176542327803, 0.0213675850156, 0.028027353873, 0.0403131671089, 0.0637800575091, 0.109291604149, 0.19663904267, 0.361791635128, 0.671927743822, 1.25374519916", \
                        "0.0137524176916, 0.0143976738642, 0.0155667605341, 0.0176521181405, 0.0213664890323, 0.0280285958648, 0.0403177385688, 0.0637855309206, 0.10929616441, 0.196640276748, 0.36178729767, 0.671930641905, 1.25372140589", \
                        "0.0137543835124, 0.0143971455914, 0.0155663612634, 0.0176547225625, 0.0213704788272, 0.0280388358325, 0.0403329864484, 0.0637982400699, 0.109298053016, 0.196644073182, 0.361788844768, 0.671935893832, 1.25371738766", \
                        "0.0137683567551, 0.0144169552166, 0.0155887747348, 0.0176848065058, 0.0214110988314, 0.0280856539173, 0.0403775344384, 0.0638290675859, 0.109311692625, 0.196641885598, 0.361793003533, 0.67193145704, 1.25375680801", \
                        "0.0146863233843, 0.0152857781727, 0.0163879230848, 0.0183756192136, 0.0219525393573, 0.0284799664642, 0.0406401104164, 0.0639689766332, 0.109362731754, 0.19665835001, 0.361798582756, 0.671935680908, 1.25374655874", \
                        "0.0172933038317, 0.0179075408156, 0.0190076937001, 0.0209338419103, 0.0243483318146, 0.0305478052308, 0.0421690923816, 0.0648512856402, 0.10968994221, 0.196715279166, 0.361793916897, 0.671942659008, 1.25374631234", \
                        "0.0206976512044, 0.0213753064821, 0.0225563968444, 0.024555262851, 0.0279244176128, 0.0338408219255, 0.0449230155859, 0.0668518959341, 0.110825678156, 0.197126122132, 0.361837530132, 0.671946771466, 1.25375773334", \
                        "0.0249910509454, 0.0257647209046, 0.0271053310492, 0.0293258143385, 0.0328893956721, 0.0387119067787, 0.0491770038458, 0.0699424511375, 0.112626950427, 0.197993122949, 0.362208042567, 0.67196475681, 1.25376732829", \
                        "0.0303336041297, 0.0312286905434, 0.0327822682637, 0.0353397687416, 0.039338884168, 0.0454801598376, 0.055581780431, 0.0749581389374, 0.115599104616, 0.199299660803, 0.362802043973, 0.672377802758, 1.25379687863", \
                        "0.0369740077493, 0.0379957662421, 0.0397895830176, 0.0427827672909, 0.0474224132017, 0.0542888544998, 0.0646815098973, 0.0828620516983, 0.120749732574, 0.20163924599, 0.363643482651, 0.672878965417, 1.25417347393", \
                        "0.0453175983662, 0.046445516661, 0.0484725202848, 0.0519378323639, 0.0574029334941, 0.0653743298295, 0.0767949784058, 0.0946527731905, 0.129514138416, 0.206037553071, 0.365120666032, 0.673516325237, 1.25472443323");
                }
                fall_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000938019189569, 0.00175976, 0.00330137982595, 0.00619352, 0.0116192765551, 0.0217982, 0.0408943128696, 0.0767194, 0.143928682028, 0.270016, 0.506560455654, 0.950327");
                    values ("0.0145446844135, 0.0151583069369, 0.0162155457122, 0.0179719023349, 0.0208348590036, 0.0255729747165, 0.0337827450429, 0.0486555030734, 0.0766514786754, 0.130847288288, 0.235719100829, 0.435212184482, 0.810462494", \
                        "0.0145450791966, 0.0151583500951, 0.0162152392899, 0.0179726905079, 0.0208336628562, 0.0255725062603, 0.033782834292, 0.0486585439491, 0.0766554950901, 0.130851977042, 0.235711621709, 0.435188813053, 0.810430532549", \
                        "0.0145451045868, 0.0151576963457, 0.0162147721438, 0.0179716256021, 0.0208343962889, 0.0255745134805, 0.033785728472, 0.0486578580454, 0.0766561247433, 0.130846556042, 0.235720679417, 0.435211814341, 0.810470951603", \
                        "0.0145448377448, 0.0151579013435, 0.0162155549666, 0.0179726157945, 0.0208341766038, 0.0255747565217, 0.0337903943735, 0.0486650851274, 0.0766578665099, 0.130852200441, 0.235713200669, 0.435214179399, 0.810456092229", \
                        "0.0145439955409, 0.0151583853527, 0.0162151122196, 0.017973174387, 0.0208358584883, 0.0255775625389, 0.0338001662813, 0.0486763039324, 0.0766668475294, 0.13084587299, 0.235720103348, 0.435191189965, 0.810479140209", \
                        "0.014545353312, 0.0151577655502, 0.0162152444987, 0.0179747175473, 0.0208400043885, 0.0255897932804, 0.0338192025855, 0.0487018877879, 0.0766784800323, 0.130857829496, 0.235725243117, 0.435202530366, 0.810473457486", \
                        "0.0145489737414, 0.0151637851073, 0.0162235054597, 0.0179884847597, 0.0208640229231, 0.0256343707695, 0.033875645269, 0.0487519430292, 0.0767145679753, 0.130873027109, 0.235724326986, 0.43521235272, 0.810474582965", \
                        "0.0149934301263, 0.0155922613231, 0.0166304592877, 0.0183657520834, 0.021208708586, 0.0259384584929, 0.0341260182606, 0.0489349309644, 0.0768144836967, 0.130907053118, 0.235727058466, 0.435207526377, 0.810462280171", \
                        "0.0179639428863, 0.01860225968, 0.0196908866245, 0.0214650505523, 0.0242553896648, 0.0287269893113, 0.0363983464883, 0.0505099690571, 0.0776867849194, 0.131260431802, 0.235816992456, 0.435229801961, 0.810480753623", \
                        "0.0219676408747, 0.0226863831941, 0.0239121864981, 0.0259070627444, 0.0289706653733, 0.0335920005703, 0.0410404775586, 0.0545477039425, 0.0808277191946, 0.133045462753, 0.236416567128, 0.435272855564, 0.810486920531", \
                        "0.0272302302216, 0.0280342292481, 0.0294199459187, 0.031693008407, 0.0351839102946, 0.0402862647668, 0.0478751150634, 0.0607085308824, 0.0855788961836, 0.136290094862, 0.238177396712, 0.435946379844, 0.810473031069", \
                        "0.0340567675986, 0.0349392196341, 0.0364837250956, 0.0390622525567, 0.043083400568, 0.0489341041206, 0.0572277418905, 0.069900061427, 0.0931812475499, 0.141214367301, 0.240782337935, 0.437273155244, 0.811235576717", \
                        "0.0428031569561, 0.0437459916653, 0.0454301593024, 0.0483060017991, 0.05290670956, 0.0596934841578, 0.0691566026455, 0.0826059124108, 0.104765230597, 0.149468956043, 0.244982642661, 0.439059108695, 0.812285889123");
                }
            }
        }
    }
}
