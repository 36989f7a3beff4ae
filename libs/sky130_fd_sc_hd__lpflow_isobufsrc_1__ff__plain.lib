/* usable-droop NLDM tables: corner ff, netlist plain, supply 1.95 V;
   units, thresholds, slew derate, process and temperature read from the kit Liberty sky130_fd_sc_hd__ff_n40C_1v95.
   Supply on VPWR (the outputs' related_power_pin, the rail the runs swept); held: VGND at 0 V; wells on their rails.
   max_transition of an input is the largest input slew characterised; of an output, the largest
   transition its own tables reach; max_capacitance (every output) is the largest load
   characterised: the tables' own ends, not limits of the cell. */
library ("usable_droop_sky130_fd_sc_hd__lpflow_isobufsrc_1__ff__plain") {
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
            capacitance : 0.00112815126601;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("SLEEP") {
            direction : input;
            capacitance : 0.00206644526462;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : output;
            function : "(A&!SLEEP)";
            power_down_function : "(!VPWR+VGND)";
            max_transition : 2.04278333346;
            max_capacitance : 0.115366;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "SLEEP";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000786857674551, 0.00123829, 0.0019487114527, 0.00306671, 0.00482612775572, 0.00759495, 0.0119522889868, 0.0188095, 0.0296007253036, 0.046583, 0.0733082149421, 0.115366");
                    values ("0.0383711817099, 0.0423829640066, 0.0485751742014, 0.0581348435889, 0.0728988346173, 0.0957376236907, 0.131197207153, 0.18650193951, 0.273091855253, 0.409002043245, 0.62262132252, 0.958575602629, 1.4874158466", \
                        "0.0401811102243, 0.0441345237703, 0.0502523185831, 0.0597365778808, 0.0744507129899, 0.0973098549435, 0.132849187818, 0.188277164078, 0.274991584626, 0.411016262555, 0.624721172881, 0.960737489157, 1.48926145432", \
                        "0.0431184904417, 0.047020844597, 0.0530701926644, 0.0624660203062, 0.077093976108, 0.0998937787468, 0.135449277425, 0.190962520044, 0.277802390752, 0.413944228785, 0.627763674861, 0.963852934174, 1.49252804886", \
                        "0.0475435059287, 0.0514110528487, 0.0574041494219, 0.0667203565049, 0.0812469081722, 0.103943979377, 0.139439697382, 0.194968411002, 0.281897925142, 0.4181716113, 0.632114188791, 0.968365550221, 1.49716709894", \
                        "0.0540448256439, 0.0579362182847, 0.0639155960699, 0.073179688964, 0.087622757482, 0.110212574634, 0.145600240198, 0.201066156505, 0.288018124248, 0.424385395941, 0.638457182303, 0.974840255664, 1.50379268323", \
                        "0.0625939488616, 0.0671158284001, 0.0735157510015, 0.0829018912053, 0.0973213813847, 0.119840383549, 0.155128090614, 0.210491641947, 0.297387331336, 0.433787086258, 0.647959422523, 0.984471128299, 1.51353894056", \
                        "0.0731805968794, 0.0782894725354, 0.0857401647099, 0.0965496440166, 0.111912940611, 0.134492178079, 0.169745963914, 0.225034165725, 0.311844572161, 0.448205621034, 0.66242364036, 0.999044950124, 1.52825020128", \
                        "0.0868499800247, 0.0929516384283, 0.101697239384, 0.114073381424, 0.131542732211, 0.156405839246, 0.191970590486, 0.24728639703, 0.334062284949, 0.470365237143, 0.68456842971, 1.02125441125, 1.55057785503", \
                        "0.104315170643, 0.111748938823, 0.122345667113, 0.13714043307, 0.15752157334, 0.185603934838, 0.224903989522, 0.281106659051, 0.367991524099, 0.504308375238, 0.71848691077, 1.05518237748, 1.5845900691", \
                        "0.12797386487, 0.136826743774, 0.149525362428, 0.167317339079, 0.191706029035, 0.224686006957, 0.269373267362, 0.331177469456, 0.419556470627, 0.556075810724, 0.770319605174, 1.10702060248, 1.63645983547", \
                        "0.162632322443, 0.17280067783, 0.187511189904, 0.208356043827, 0.237245900495, 0.276439708856, 0.328898318847, 0.399315482296, 0.496101137389, 0.634733304405, 0.849285009184, 1.18609870831, 1.71556906857", \
                        "0.214136044737, 0.22570067641, 0.242491490442, 0.266425225964, 0.299930482926, 0.345953524634, 0.407971556129, 0.490495594529, 0.600741960501, 0.751907428565, 0.969202736663, 1.30645332122, 1.83608216324", \
                        "0.289511783484, 0.302717621122, 0.321932414649, 0.349386828121, 0.387962168275, 0.441340768907, 0.514063835346, 0.611498179061, 0.740603446917, 0.912634987579, 1.14845234127, 1.48910473434, 2.01934033943");
                }
                cell_fall ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000786857674551, 0.00123829, 0.0019487114527, 0.00306671, 0.00482612775572, 0.00759495, 0.0119522889868, 0.0188095, 0.0296007253036, 0.046583, 0.0733082149421, 0.115366");
                    values ("0.0100154025023, 0.0108432492327, 0.0121115654864, 0.0140305567611, 0.0169126927011, 0.0212503356804, 0.0278448859082, 0.0379940347424, 0.053765395521, 0.0784227889894, 0.117063073302, 0.177810649536, 0.273485952107", \
                        "0.011910408118, 0.0127510860631, 0.0139230859577, 0.0157617693025, 0.0185930781914, 0.0229079751269, 0.0294964731973, 0.039646370963, 0.0554220894484, 0.0800859836188, 0.118764271025, 0.179504291683, 0.274988625808", \
                        "0.0140067508155, 0.0150200184624, 0.0164650206699, 0.0184814455389, 0.0212431884569, 0.0254869734101, 0.0320492799009, 0.0421926775067, 0.0579686220926, 0.0826371279618, 0.121331513744, 0.182113860652, 0.277640630507", \
                        "0.0162273815638, 0.0174481061635, 0.019197078941, 0.0216460923347, 0.0250069021468, 0.0295266433683, 0.0359951747637, 0.0461065881838, 0.0618712176873, 0.0865368010699, 0.125234932834, 0.1860331532, 0.281600399832", \
                        "0.0183795533639, 0.0198617075695, 0.0219920624242, 0.024986995139, 0.0291055529335, 0.0346602669995, 0.0420370293013, 0.0521322002072, 0.0678513147264, 0.0924940490349, 0.131181684774, 0.1919855042, 0.287595707708", \
                        "0.0201363080051, 0.0219441006725, 0.0245533606374, 0.0282337793182, 0.0333046050061, 0.0401505792593, 0.049235049162, 0.0611354513366, 0.077037702264, 0.101608477329, 0.14025407285, 0.201037529313, 0.296648249005", \
                        "0.0209736444503, 0.0231771801564, 0.0263729273776, 0.0309005983862, 0.0371608952924, 0.0456238019476, 0.0568516109804, 0.0715347482819, 0.0905408569101, 0.11559234469, 0.154121123552, 0.214832013073, 0.310404368186", \
                        "0.0200387922724, 0.0227252321453, 0.0266348959496, 0.0321942169945, 0.0399144074568, 0.0503846868219, 0.0642906921709, 0.0824558456442, 0.10591946875, 0.136010409467, 0.175383632712, 0.235908143806, 0.331364453445", \
                        "0.0159553799615, 0.01923610513, 0.0240175783903, 0.0308351971785, 0.0403325184845, 0.0532585243083, 0.0704717662252, 0.0929797831765, 0.122015400149, 0.15916285939, 0.206445466802, 0.268209810125, 0.36337910294", \
                        "0.00649117292242, 0.0105142701178, 0.0163769013532, 0.0247447915458, 0.0364167074414, 0.0523358477406, 0.0735947292108, 0.10145807249, 0.137427630636, 0.183382470148, 0.241752637052, 0.315678631254, 0.412423359229", \
                        "-0.0118728249626, -0.00692973546119, 0.000280127800662, 0.010577794635, 0.0249371149319, 0.0445311724231, 0.0707235827899, 0.105130749667, 0.149648900841, 0.206553746528, 0.278739115165, 0.36996313377, 0.485110516046", \
                        "-0.0445988810332, -0.0385185105327, -0.0296378219144, -0.016961582205, 0.000732062355118, 0.0248686823202, 0.057126703221, 0.0995215509987, 0.15447090619, 0.224869881108, 0.314229098846, 0.427020970365, 0.569048840369", \
                        "-0.10005049861, -0.0925760946233, -0.0816637083866, -0.0660614147309, -0.0442711445663, -0.0145395776049, 0.0252040559749, 0.0774054294188, 0.145094163994, 0.23195817246, 0.342473304142, 0.482048392629, 0.657608663907");
                }
                rise_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000786857674551, 0.00123829, 0.0019487114527, 0.00306671, 0.00482612775572, 0.00759495, 0.0119522889868, 0.0188095, 0.0296007253036, 0.046583, 0.0733082149421, 0.115366");
                    values ("0.0271823773588, 0.0322303394663, 0.0401856151523, 0.0527018982554, 0.0723686952643, 0.103270439864, 0.151828778057, 0.228181590695, 0.348279505376, 0.537253165644, 0.83460794193, 1.30250428738, 2.03880826765", \
                        "0.0271977341905, 0.0322419289366, 0.0401922788806, 0.052706224244, 0.0723723056497, 0.103272036527, 0.151827815571, 0.22818062666, 0.348278791933, 0.537251775767, 0.834598772748, 1.30249279557, 2.03882054411", \
                        "0.0272314442188, 0.0322667103669, 0.0402074462957, 0.0527133816879, 0.0723774649515, 0.103273715154, 0.151826574422, 0.228180431336, 0.348278774133, 0.537253337948, 0.834598242888, 1.30250646838, 2.03882555882", \
                        "0.0273851242384, 0.0323729302744, 0.0402687180973, 0.0527402247135, 0.0723849811614, 0.103273749402, 0.151824569853, 0.228178592895, 0.348278373932, 0.537254114401, 0.83459782287, 1.30250670447, 2.0388306009", \
                        "0.0284753128298, 0.033111002498, 0.0406960181584, 0.0529226968026, 0.0724348541547, 0.103283344618, 0.151828794435, 0.228177078472, 0.348281085092, 0.53725429759, 0.83459676554, 1.30250726004, 2.03883064489", \
                        "0.0319336802409, 0.0362377377222, 0.043267180385, 0.0546871378547, 0.0731715698701, 0.103390920228, 0.151835149822, 0.22817381348, 0.34828282066, 0.537255755714, 0.834596695981, 1.30251067733, 2.03883661863", \
                        "0.0379266438966, 0.0424556032928, 0.0487456763866, 0.059223001319, 0.0766831884289, 0.105381816056, 0.152132916286, 0.228173592281, 0.348292709341, 0.537258856863, 0.834598433664, 1.30251344342, 2.03883669095", \
                        "0.0457999637742, 0.0503555634346, 0.0573994973542, 0.0682851619194, 0.0843234387275, 0.111045902514, 0.155678545834, 0.229008458732, 0.348298880563, 0.53726109126, 0.83459893218, 1.30251420689, 2.03884057879", \
                        "0.0573913516594, 0.0622451755382, 0.0696377002524, 0.0808188541849, 0.0977793540877, 0.123450481427, 0.164705274325, 0.234422329933, 0.349690928637, 0.537263416633, 0.834608280365, 1.30251904624, 2.03883364075", \
                        "0.0727748638256, 0.0781621715214, 0.08635717119, 0.098585267484, 0.116634616921, 0.143423511569, 0.184026580481, 0.24841666775, 0.357791779385, 0.539267551066, 0.834620153143, 1.30251456343, 2.03883798812", \
                        "0.0921406518326, 0.098117006398, 0.10737602892, 0.121311068594, 0.141694963495, 0.171052472914, 0.21371398727, 0.277649218376, 0.379013607487, 0.551204988741, 0.837264593947, 1.3025235586, 2.03884465554", \
                        "0.117075759727, 0.123484000334, 0.133684249842, 0.149449089885, 0.172910841343, 0.206622495255, 0.254177799781, 0.322073044552, 0.422782804981, 0.582910952932, 0.854544931281, 1.3058270445, 2.03884715051", \
                        "0.151690215487, 0.158213314102, 0.168955792378, 0.18608764985, 0.212387779921, 0.25106909054, 0.305894156398, 0.382141633968, 0.489738151789, 0.648328809179, 0.90152694364, 1.33057659155, 2.04278333346");
                }
                fall_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000786857674551, 0.00123829, 0.0019487114527, 0.00306671, 0.00482612775572, 0.00759495, 0.0119522889868, 0.0188095, 0.0296007253036, 0.046583, 0.0733082149421, 0.115366");
                    values ("0.00640458030351, 0.007296368623, 0.00869320869806, 0.0109181214433, 0.014371691525, 0.0196569553318, 0.0278841984755, 0.0408100421242, 0.0611942893717, 0.0933600560742, 0.144036026467, 0.223822936391, 0.349401212386", \
                        "0.00721180726786, 0.00796529221912, 0.0091916595333, 0.0111743551965, 0.0143694251318, 0.0195757303277, 0.0278478421234, 0.0407978632819, 0.0611918973877, 0.0933518864861, 0.144035657337, 0.223822598153, 0.349433518101", \
                        "0.00896717806665, 0.00969938291566, 0.0106712990401, 0.0123535982395, 0.0152001644944, 0.0199489442691, 0.0278234227107, 0.0407742110696, 0.0611898556595, 0.0933520908928, 0.144038736507, 0.223832141624, 0.349414187627", \
                        "0.0111398120332, 0.012018563668, 0.013275917602, 0.0150467929221, 0.017484794445, 0.0216499771539, 0.0288135524429, 0.0409391124916, 0.0611764275713, 0.0933556310677, 0.144037081489, 0.223824508955, 0.349411682503", \
                        "0.0139927429301, 0.0150585761651, 0.0165837649136, 0.0187230502114, 0.021674729538, 0.0256619636741, 0.0318668874535, 0.042825532214, 0.0616512364425, 0.093351871778, 0.144030188608, 0.22383380881, 0.349435177111", \
                        "0.0177363061704, 0.0190486732495, 0.0209178239689, 0.0235328676866, 0.0271231940725, 0.031977396832, 0.0384539503489, 0.0479310376128, 0.0648521604455, 0.0942615089086, 0.144041015453, 0.223838793191, 0.349423143048", \
                        "0.022622786196, 0.0242613857448, 0.0265894636371, 0.0298251108987, 0.0342379463852, 0.0401633716059, 0.0480176742764, 0.0583243104507, 0.0730189925773, 0.0993786381967, 0.145488156921, 0.223820217778, 0.349406675973", \
                        "0.0290154956219, 0.0310728728276, 0.0339910742173, 0.0380350302691, 0.0435185615231, 0.0508251036763, 0.0604323704365, 0.0729431932821, 0.0891631760792, 0.112079704028, 0.15338848655, 0.226000071864, 0.349439522257", \
                        "0.0374842726327, 0.0400678574362, 0.0437257376311, 0.0487839672204, 0.0556241725108, 0.0646964132564, 0.0765469590878, 0.0918692527973, 0.111577995067, 0.136914041105, 0.172781027456, 0.237863236547, 0.352424652491", \
                        "0.048903472783, 0.0521495973659, 0.0567305551029, 0.0630456027236, 0.071556880309, 0.0828176963061, 0.0974902061621, 0.116382984586, 0.140532912398, 0.171335948165, 0.21073264195, 0.26712642337, 0.369955460555", \
                        "0.0645498197774, 0.0686393531716, 0.0743980928072, 0.082284390228, 0.0928556515357, 0.106786036169, 0.124901852302, 0.148223306787, 0.177971945359, 0.21573439392, 0.263677468185, 0.324811205193, 0.413729067817", \
                        "0.0862872523557, 0.0914805767565, 0.0987491985831, 0.108643451216, 0.12179855075, 0.139002233102, 0.161280452577, 0.189947288175, 0.22658160636, 0.273078297752, 0.331858213701, 0.40624857949, 0.501026972519", \
                        "0.116966830185, 0.123576638993, 0.132790408557, 0.145245581409, 0.161680384786, 0.182987561653, 0.210352225119, 0.245444516234, 0.290335518026, 0.347499797553, 0.419833534407, 0.511057073276, 0.626305654478");
                }
            }
        }
    }
}
