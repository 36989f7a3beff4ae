/* usable-droop NLDM tables: corner ff, netlist plain, supply 1.76 V;
   units, thresholds, slew derate, process and temperature read from the kit Liberty sky130_fd_sc_hd__ff_n40C_1v76.
   Supply on KAPWR (the outputs' related_power_pin, the rail the runs swept); held: VGND at 0 V, VPWR at 1.76 V; wells on their rails.
   max_transition of an input is the largest input slew characterised; of an output, the largest
   transition its own tables reach; max_capacitance (every output) is the largest load
   characterised: the tables' own ends, not limits of the cell. */
library ("usable_droop_sky130_fd_sc_hd__lpflow_clkbufkapwr_8__ff_n40C_1v76__plain") {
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
            capacitance : 0.00337604009125;
            max_transition : 1.5;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : output;
            function : "(A)";
            power_down_function : "(!KAPWR+VGND)";
            max_transition : 1.47958257477;
            max_capacitance : 1.05836;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000946475039291, 0.00179163, 0.00339145661025, 0.00641984, 0.0121524218729, 0.0230039, 0.0435451934468, 0.0824288, 0.156033386345, 0.295363, 0.559106773953, 1.05836");
                    values ("0.0512219159726, 0.0521164204863, 0.0536853023567, 0.0563487871364, 0.0607468716587, 0.0679541473864, 0.0800180709087, 0.101127901532, 0.139731443387, 0.211962100394, 0.348177516168, 0.605801991468, 1.09313130549", \
                        "0.0530323341115, 0.0539263839799, 0.0554957951562, 0.0581593335725, 0.062556864651, 0.0697633316102, 0.0818251931601, 0.102934382397, 0.141546298824, 0.213795908207, 0.349989758185, 0.607226756617, 1.09487412467", \
                        "0.0558089441128, 0.0567027057124, 0.0582722252889, 0.0609352109684, 0.0653330797814, 0.07253711943, 0.084590895156, 0.10569250672, 0.144309235865, 0.216578536106, 0.352812229207, 0.61033867317, 1.09794869078", \
                        "0.0600861436502, 0.0609797977802, 0.0625483713283, 0.0652109139774, 0.0696060679815, 0.0768023928121, 0.0888367740708, 0.109915691012, 0.148531452101, 0.220825175066, 0.357097297949, 0.614713909693, 1.10175707777", \
                        "0.0666938915134, 0.0675863160995, 0.0691521427813, 0.0718113001332, 0.0761963079839, 0.0833695135723, 0.0953677237615, 0.116411284887, 0.155026383601, 0.227357470792, 0.363704393588, 0.621450115387, 1.10910053536", \
                        "0.0767726500562, 0.0776609317578, 0.0792175596267, 0.0818599561597, 0.0862239426003, 0.0933697708503, 0.105333794664, 0.126342953615, 0.16494801156, 0.237308409315, 0.373671384344, 0.631278436481, 1.11848787086", \
                        "0.0898494467587, 0.0908237510454, 0.0925139819588, 0.0953309294203, 0.0998814781871, 0.107184620188, 0.119205198323, 0.140185279077, 0.178748303475, 0.251117660371, 0.387545439706, 0.645306625155, 1.13265611503", \
                        "0.104748759794, 0.105852968126, 0.107762538184, 0.110913872633, 0.115888045747, 0.123611077119, 0.135976092548, 0.157135134015, 0.195654763345, 0.26796316912, 0.404402036779, 0.662206396656, 1.14985023345", \
                        "0.121187379785, 0.122457082094, 0.124647637151, 0.128247981064, 0.133860878717, 0.142318314869, 0.155273057908, 0.176696160841, 0.2152656635, 0.287554241736, 0.423934180774, 0.681735737281, 1.16940787023", \
                        "0.138409008906, 0.139873495226, 0.14240277839, 0.146555674572, 0.153005895823, 0.162573799402, 0.176612222991, 0.198646081497, 0.237245393366, 0.309443789552, 0.445823608338, 0.703570548565, 1.19123339532", \
                        "0.154832882314, 0.156515272238, 0.159434109473, 0.164249887589, 0.171728821332, 0.182753717024, 0.19855383008, 0.221875021228, 0.260782155657, 0.33273762484, 0.469025361951, 0.726760610159, 1.21437035005", \
                        "0.167538008109, 0.16945159117, 0.172800862753, 0.178370246281, 0.187081848369, 0.199915210514, 0.218119249183, 0.243877630524, 0.283808927138, 0.355558051246, 0.491496422011, 0.749192566657, 1.23673235593", \
                        "0.171495420951, 0.173642819874, 0.177436486485, 0.183824681488, 0.193957206945, 0.208975009524, 0.230212809553, 0.259715417256, 0.302283224531, 0.374179787238, 0.509615354478, 0.766949472607, 1.25451230897");
                }
                cell_fall ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000946475039291, 0.00179163, 0.00339145661025, 0.00641984, 0.0121524218729, 0.0230039, 0.0435451934468, 0.0824288, 0.156033386345, 0.295363, 0.559106773953, 1.05836");
                    values ("0.0821635568432, 0.0830760224434, 0.0846602238643, 0.0872846607388, 0.0914168631596, 0.0976531657504, 0.106888866649, 0.120802786446, 0.142820415092, 0.180231416974, 0.248155121419, 0.376099746333, 0.618839629926", \
                        "0.0843075665894, 0.0852191243882, 0.0868013830511, 0.0894250951404, 0.0935562641074, 0.0997920670846, 0.109029287767, 0.122946519957, 0.144972674081, 0.182403809888, 0.250428631145, 0.378118785628, 0.620242368675", \
                        "0.0876309435001, 0.0885411345114, 0.0901228550824, 0.092744661482, 0.0968730902456, 0.103105946533, 0.112341095745, 0.126258709965, 0.148292788449, 0.185734122255, 0.253811544133, 0.381685498017, 0.623587455847", \
                        "0.0927830739974, 0.0936940861604, 0.0952736265544, 0.0978937405754, 0.102019128916, 0.108246860438, 0.117475968966, 0.131390776703, 0.153430241976, 0.190882063779, 0.258986948164, 0.386991566334, 0.628899083596", \
                        "0.10076471356, 0.101674624545, 0.103253394824, 0.105871771631, 0.109994904473, 0.11621785194, 0.125436545164, 0.139345367552, 0.161387659526, 0.198850432875, 0.266975265433, 0.395044151167, 0.637208713522", \
                        "0.113113220746, 0.114021904686, 0.115600922058, 0.11821688349, 0.122336958319, 0.128549937486, 0.137754931492, 0.151652481727, 0.17369647006, 0.211173808352, 0.279322792426, 0.407444303822, 0.649811455378", \
                        "0.132154834378, 0.133065399009, 0.134640523824, 0.137251479134, 0.14136347876, 0.147561516154, 0.156748017664, 0.17063643085, 0.192690249168, 0.230191030533, 0.298374677456, 0.426583356856, 0.669181223645", \
                        "0.161189403415, 0.162095388133, 0.163676130285, 0.166300057946, 0.170417299616, 0.176615426595, 0.185807826743, 0.199707061274, 0.221783451472, 0.259313355713, 0.327523695811, 0.455720798931, 0.698164271973", \
                        "0.20031725563, 0.201358967, 0.203160842593, 0.206140299526, 0.210776142587, 0.217612115209, 0.227457675245, 0.241868484303, 0.264208187521, 0.301821741087, 0.370020344423, 0.498212115378, 0.740690130581", \
                        "0.250480529616, 0.251687115977, 0.25376117969, 0.257189251206, 0.262533004952, 0.270368627542, 0.281487089896, 0.297235179511, 0.320733629155, 0.359091485464, 0.427366378504, 0.555429033719, 0.797907832349", \
                        "0.314716390543, 0.316105340458, 0.318513173212, 0.322492810133, 0.328691971324, 0.337793110607, 0.350610040635, 0.368378599032, 0.39375436384, 0.433306460022, 0.502092371055, 0.630186635693, 0.872426585306", \
                        "0.39699944661, 0.398602393227, 0.401398814863, 0.406020059857, 0.413256391313, 0.423901497913, 0.438848169921, 0.459324848839, 0.487692785909, 0.529511540834, 0.599079828951, 0.727125891195, 0.969352796443", \
                        "0.502893672758, 0.504722365757, 0.507919433728, 0.513265586018, 0.521699819301, 0.534169572318, 0.551711925833, 0.575606976725, 0.608101688582, 0.653910688366, 0.72548717476, 0.853382928776, 1.09535175862");
                }
                rise_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000946475039291, 0.00179163, 0.00339145661025, 0.00641984, 0.0121524218729, 0.0230039, 0.0435451934468, 0.0824288, 0.156033386345, 0.295363, 0.559106773953, 1.05836");
                    values ("0.0119214238178, 0.0125346634112, 0.0136743165672, 0.0157721932248, 0.0196351544231, 0.0268753213773, 0.04081687708, 0.0681938520836, 0.12154680206, 0.223725811258, 0.417552157502, 0.784462342541, 1.4789853784", \
                        "0.0119209917069, 0.0125373674997, 0.0136751387466, 0.0157705268088, 0.0196360218019, 0.0268748690474, 0.0408159377452, 0.0681948774213, 0.121548760257, 0.223726630053, 0.417549480868, 0.784452485199, 1.47895646562", \
                        "0.0119235333092, 0.0125350899791, 0.0136742014354, 0.0157724836288, 0.0196375190281, 0.0268766315086, 0.0408196817688, 0.0681944202698, 0.121551624487, 0.22373408072, 0.417554908065, 0.78446254778, 1.47898480523", \
                        "0.0119221347509, 0.0125369925577, 0.013673729667, 0.015771700055, 0.0196380248332, 0.0268797953741, 0.04082749466, 0.0682023542605, 0.121553439668, 0.223733921065, 0.417554548309, 0.784463459828, 1.47895787737", \
                        "0.0119234669915, 0.0125401137367, 0.0136812008079, 0.0157815622747, 0.0196541505034, 0.0269031510416, 0.0408492167901, 0.0682138560988, 0.121557202965, 0.223733655037, 0.41755265688, 0.784467359327, 1.4789695446", \
                        "0.0121619627467, 0.0127694767942, 0.0138913067395, 0.0159708360942, 0.0198163752322, 0.0270279845495, 0.0409303214126, 0.0682516450953, 0.121565730909, 0.223736979948, 0.417552154422, 0.784466366125, 1.47898247246", \
                        "0.0140562343414, 0.0146208232995, 0.0156621356295, 0.017600279049, 0.0211825905787, 0.0280171870205, 0.0415061665963, 0.068480337128, 0.121618835614, 0.223741875637, 0.417561448763, 0.784459156893, 1.47898162725", \
                        "0.0167110363226, 0.0172942725514, 0.0183546282209, 0.02024500862, 0.0236755371245, 0.0301597124468, 0.0430892774874, 0.0693783989961, 0.121939662207, 0.22377255033, 0.41755643459, 0.784467068074, 1.47898009744", \
                        "0.020154605473, 0.02079192897, 0.0219313738565, 0.0239131673544, 0.0273174546375, 0.0334649707427, 0.0455951637264, 0.070883640389, 0.122666278442, 0.224053409599, 0.417592357782, 0.784455073972, 1.47898178019", \
                        "0.0245537152258, 0.0252704201054, 0.0265383235463, 0.0287073318825, 0.0323116323682, 0.0383641016342, 0.0496944930929, 0.0734742407993, 0.123815172064, 0.224526019213, 0.41785012387, 0.784498665932, 1.47899280572", \
                        "0.0301407168925, 0.030962608208, 0.0324138011676, 0.0348655963703, 0.0388415912976, 0.0452089493129, 0.0560697304876, 0.0780361875623, 0.125992804733, 0.225226877064, 0.418199657334, 0.784754420142, 1.47898711483", \
                        "0.0372572805746, 0.0382000264137, 0.0398800036503, 0.0427188449533, 0.0472568228552, 0.0542756053922, 0.0653794529076, 0.0857240339682, 0.130312745408, 0.226681121361, 0.41865770893, 0.785092735855, 1.47926592084", \
                        "0.046431051922, 0.047488568058, 0.0494121898895, 0.0527236090339, 0.0580181720607, 0.0660355123668, 0.0781323983599, 0.0978702596692, 0.138516006247, 0.229977862052, 0.419423399501, 0.785556370071, 1.47958257477");
                }
                fall_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0151824240489, 0.0230506, 0.0349963601642, 0.0531329, 0.0806684498091, 0.122474, 0.185945576484, 0.282311, 0.428616270192, 0.650743, 0.987985070737, 1.5");
                    index_2 ("0.0005, 0.000946475039291, 0.00179163, 0.00339145661025, 0.00641984, 0.0121524218729, 0.0230039, 0.0435451934468, 0.0824288, 0.156033386345, 0.295363, 0.559106773953, 1.05836");
                    values ("0.0144016479427, 0.0149367836599, 0.015862776313, 0.017395079047, 0.0198458802915, 0.0237828189018, 0.0304495111366, 0.0424683397305, 0.0651379764662, 0.10945005523, 0.196734443373, 0.365363354544, 0.686221149259", \
                        "0.0144012915721, 0.0149373249796, 0.0158634354824, 0.0173954167744, 0.0198464665238, 0.0237844096935, 0.0304501911407, 0.0424677387065, 0.0651402424975, 0.109453525175, 0.196738521832, 0.365400617014, 0.686208432356", \
                        "0.0144016861519, 0.0149377410599, 0.0158635195966, 0.0173952440716, 0.0198463708396, 0.0237840721986, 0.0304514559126, 0.0424708947782, 0.0651364679966, 0.109454700975, 0.196738459526, 0.365381912461, 0.686226877668", \
                        "0.0144017199424, 0.0149375572037, 0.015863248683, 0.0173952365028, 0.0198463580146, 0.0237850187841, 0.0304548348505, 0.0424736232803, 0.0651438228614, 0.109450159718, 0.196735246319, 0.365401557494, 0.68618313057", \
                        "0.0144017695627, 0.0149376998958, 0.0158636710005, 0.0173951483283, 0.0198471071928, 0.0237900584879, 0.0304632387211, 0.0424863475455, 0.0651502210154, 0.109455122829, 0.196734703915, 0.365391083797, 0.686229891005", \
                        "0.0144018153637, 0.0149376567642, 0.01586354071, 0.0173966415739, 0.019852131939, 0.0238021457463, 0.0304873566627, 0.0425113806665, 0.065166832654, 0.109455442635, 0.196742737224, 0.365405704307, 0.686229431909", \
                        "0.0144057111404, 0.0149428361431, 0.0158711528361, 0.0174098916972, 0.0198754002335, 0.0238417128055, 0.0305396934238, 0.0425566589466, 0.0651941476895, 0.109469226996, 0.196734063989, 0.365389866837, 0.686231319538", \
                        "0.0149912124296, 0.0155047127725, 0.0163925449741, 0.0178689408977, 0.0202703448191, 0.0241751593794, 0.0308067382305, 0.0427512216622, 0.0653060786075, 0.109516515954, 0.196747433493, 0.365383398193, 0.686231574522", \
                        "0.0181374391709, 0.018691119988, 0.0196454632796, 0.021204994517, 0.0236401154106, 0.0274117710316, 0.033613683771, 0.0448047969101, 0.0665183255049, 0.110030612841, 0.196893985708, 0.36539637074, 0.686222800193", \
                        "0.0223269668244, 0.0229422909875, 0.0240134332751, 0.0257731417563, 0.0285023008233, 0.0325988539147, 0.0389301896855, 0.0497586770781, 0.0705108459664, 0.112518506369, 0.197852011563, 0.365536063954, 0.686233893768", \
                        "0.027909074361, 0.0285858941528, 0.0297751676603, 0.0317624611982, 0.0348692153542, 0.0394745306104, 0.046284197321, 0.0571057925639, 0.0767975914343, 0.116888736244, 0.200238433777, 0.366448565892, 0.686277830345", \
                        "0.0353474807535, 0.0360669515218, 0.0373614061133, 0.0395792827483, 0.04311946357, 0.0483915303395, 0.0559971257432, 0.0674142497927, 0.0865508898742, 0.124172205783, 0.204140939243, 0.368160369466, 0.687140279691", \
                        "0.0451922496992, 0.0459248065648, 0.0472886432802, 0.0497082308417, 0.0536998466687, 0.0597668824004, 0.0684677684056, 0.0810331928256, 0.100641807236, 0.136156146401, 0.21125054616, 0.370981413909, 0.68833936784");
                }
            }
        }
    }
}
