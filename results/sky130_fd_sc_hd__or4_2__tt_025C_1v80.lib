/*
 * GuardbandWatch library: sky130_fd_sc_hd__or4_2 A->X at corner tt (section tt, 25 C, 1.8 V)
 * NLDM tables: sample mean; ocv_sigma tables: sample standard deviation (n - 1), sigma_type early_and_late.
 * Made by: gbw run --samples 100 --workers 7 --run-dir run/ci100 --report run/ci100/report.tsv
 * Run: 2026-12-17, 100 samples, seed 20261217, generator std::mt19937_64, u = ((x >> 11) + 0.5) * 2^-53, Box-Muller (cos, sin) pairs, sample-major, 7 workers.
 * Header attributes, index grids and pin attributes follow the shipped sky130_fd_sc_hd__tt_025C_1v80.
 * Input pin capacitance is not written (not built; see unmet.tsv).
 */
library ("sky130_fd_sc_hd__tt_025C_1v80_gbw") {
    technology("cmos");
    capacitive_load_unit(1.0000000000, "pf");
    voltage_map("VSS", 0.0000000000);
    voltage_map("KAPWR", 1.8000000000);
    voltage_map("LOWLVPWR", 1.8000000000);
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.8000000000);
    voltage_map("VPWR", 1.8000000000);
    voltage_map("VPWRIN", 1.8000000000);
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    revision : 1.0000000000;
    default_cell_leakage_power : 0.0000000000;
    default_fanout_load : 1.0000000000;
    default_inout_pin_cap : 0.0000000000;
    default_input_pin_cap : 0.0000000000;
    default_max_transition : 1.5000000000;
    default_output_pin_cap : 0.0000000000;
    default_arc_mode : "worst_edges";
    default_constraint_arc_mode : "worst";
    default_leakage_power_density : 0.0000000000;
    default_operating_conditions : "tt_025C_1v80";
    driver_model : "ramp";
    in_place_swap_mode : "match_footprint";
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    min_pulse_width_mode : "max";
    nom_process : 1.0000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    simulation : "true";
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.00000000;
    slew_upper_threshold_pct_rise : 80.00000000;
    switching_power_split_model : "true";
    operating_conditions ("tt_025C_1v80") {
        process : 1.0000000000;
        temperature : 25.000000000;
        tree_type : "balanced_tree";
        voltage : 1.8000000000;
    }
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    cell ("sky130_fd_sc_hd__or4_2") {
        area : 8.7584;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("C") {
            direction : "input";
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("D") {
            direction : "input";
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : "output";
            function : "(A) | (B) | (C) | (D)";
            max_capacitance : 0.310374;
            max_transition : 1.506419;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                /* side inputs: B=0 C=0 D=0 (the only sensitizing vector); 100 samples */
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00146035, 0.00426522, 0.0124574, 0.0363842, 0.106267, 0.310374");
                    values("0.05848988817969942, 0.0637638318867648, 0.07586634374035466, 0.10494663758547157, 0.1831242043994688, 0.40633859623050034, 1.0551663075462003", \
                        "0.06375207686181424, 0.06900206673741756, 0.08107614805715421, 0.11012243727793507, 0.1882784247120907, 0.4114960347197823, 1.060327454889183", \
                        "0.07591049645715711, 0.08114272810299857, 0.09314664122259021, 0.12203840029565523, 0.20014105771788734, 0.42340822662467603, 1.07227717671209", \
                        "0.10336475325190085, 0.10861662234748057, 0.12052182291339494, 0.1491313932611692, 0.22706181921259183, 0.4504272971700676, 1.0994020524279415", \
                        "0.14718657640490035, 0.15361415275535284, 0.16691161502518936, 0.19619022961131308, 0.27393005398591663, 0.49719964498734603, 1.1462792853594521", \
                        "0.20396008188478418, 0.21253351931756256, 0.22944572267331623, 0.26150204791227344, 0.3393500350812599, 0.5625451792129578, 1.211557838383192", \
                        "0.26427698935016397, 0.275659943135298, 0.298621477108784, 0.338829590882513, 0.41910153412956264, 0.6414684816763393, 1.2905119404271508");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00146035, 0.00426522, 0.0124574, 0.0363842, 0.106267, 0.310374");
                    values("0.4646225498557406, 0.476556448525528, 0.5025973206103288, 0.5529457460433524, 0.6447217072547445, 0.8179949355630728, 1.2000912112936268", \
                        "0.4676028665895606, 0.47949112419116313, 0.5054847992051493, 0.5558284780715619, 0.6476220074958796, 0.8209074720482876, 1.2030104841614817", \
                        "0.47565558970917005, 0.487510086163181, 0.5134305703445705, 0.5636934426786855, 0.6554523879234897, 0.828731094957829, 1.2108358018072558", \
                        "0.4956776512361894, 0.5075291534218904, 0.5334394151084613, 0.5836690928407866, 0.6753824796603821, 0.8486370515906034, 1.2307367887300307", \
                        "0.5388345104573823, 0.5506849582392919, 0.576592858317778, 0.6268195854416013, 0.7185189278261471, 0.8917581069913209, 1.2738582772491234", \
                        "0.6268418126409877, 0.6386850606099788, 0.6645782015250252, 0.714775526414567, 0.8064382407053716, 0.9796857765615021, 1.3618170852407188", \
                        "0.7865547169027478, 0.7990142494828261, 0.8264367311281832, 0.8796040693996006, 0.9759172722753275, 1.154490975321742, 1.539931565034627");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00146035, 0.00426522, 0.0124574, 0.0363842, 0.106267, 0.310374");
                    values("0.014614338182364206, 0.018857309494614817, 0.03081161344793153, 0.06668345003307112, 0.17506840207136917, 0.49414720770363907, 1.4273452508484081", \
                        "0.014467112625716722, 0.01876210517172588, 0.030784400636330488, 0.0666540720227583, 0.17504634192569019, 0.4941407644204638, 1.4273439971464716", \
                        "0.014468309535722906, 0.018722765199902493, 0.03068897389632856, 0.0665596229618352, 0.17498867067692836, 0.49412327774134435, 1.4273404841625594", \
                        "0.015181714135945972, 0.01926817847066915, 0.03090599436931077, 0.06643337301197896, 0.17482672228760512, 0.49406914585614353, 1.4273291415815195", \
                        "0.020195063036142505, 0.02413170498844311, 0.03464349525273105, 0.06805969166964726, 0.17497134977618878, 0.4939901716177601, 1.427310789684196", \
                        "0.028370703950463417, 0.033240577067223206, 0.04365543524145736, 0.07327827382704294, 0.17630463621443757, 0.49443491713534543, 1.4273116855976185", \
                        "0.0410160288530771, 0.04768910445091103, 0.06079764534004828, 0.08798620066756481, 0.1810141828001218, 0.4954139559867503, 1.42796778022852");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00146035, 0.00426522, 0.0124574, 0.0363842, 0.106267, 0.310374");
                    values("0.06621248690318712, 0.07235886095125993, 0.08736778474724828, 0.11879261068986623, 0.182443426668314, 0.3312351059542617, 0.7544207255526441", \
                        "0.06621258025529558, 0.07235919136564761, 0.0873693567345669, 0.11879215647458428, 0.18244419496110773, 0.3312363777738369, 0.7544210247409612", \
                        "0.06621413634317884, 0.07235924766937543, 0.08736735929009351, 0.11879148749990577, 0.18244552633800215, 0.3312384039041439, 0.7544214840220046", \
                        "0.06621287814467813, 0.07235959411338812, 0.08736793480011355, 0.1187915776197091, 0.18244736883728416, 0.3312405815719448, 0.7544220314649084", \
                        "0.06621298403254784, 0.07235941351570559, 0.0873681159337821, 0.11879214252134847, 0.18245467634733561, 0.33124828284208474, 0.7544236608745207", \
                        "0.06635798248123707, 0.07249726495932801, 0.08749787074988738, 0.11892162686210041, 0.18258077581301488, 0.33131920293360495, 0.7544420575328613", \
                        "0.07532235458906963, 0.08141233218054504, 0.09667632825370771, 0.12886011872546219, 0.1930993167986234, 0.3403762047589278, 0.7585506874315461");
                }
                ocv_sigma_cell_rise ("del_1_7_7") {
                    sigma_type : early_and_late;
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00146035, 0.00426522, 0.0124574, 0.0363842, 0.106267, 0.310374");
                    values("0.004160226377668259, 0.004327329690282255, 0.004576039705460295, 0.0048755072021298175, 0.0054501635126447305, 0.007786758945700747, 0.016748942662058397", \
                        "0.004514479644779816, 0.004667015867702084, 0.00493662560723653, 0.0052376702325099235, 0.005794258566487576, 0.008055313453369186, 0.016908598600095567", \
                        "0.005222046874675746, 0.005397699648091129, 0.005677293430970362, 0.006000857197622503, 0.006520472585587163, 0.00863549176924676, 0.017259713015545037", \
                        "0.00787031624233315, 0.00794858025562543, 0.008136048985081893, 0.008427755028172298, 0.008889068196587533, 0.01068226538649191, 0.018597447945476627", \
                        "0.01715776001598385, 0.017199124040075797, 0.01730172240469567, 0.017499861805836608, 0.01779230224672302, 0.019050079432536927, 0.02500576050532604", \
                        "0.037763938547687476, 0.037815979865679354, 0.03792522695880551, 0.03814339023842114, 0.03846565435192163, 0.039325139212698305, 0.04331722455500406", \
                        "0.08290307783958611, 0.08297729651162927, 0.0831440546779806, 0.08344650081261137, 0.08383306309280932, 0.08450506753469203, 0.08724044565374549");
                }
                ocv_sigma_cell_fall ("del_1_7_7") {
                    sigma_type : early_and_late;
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00146035, 0.00426522, 0.0124574, 0.0363842, 0.106267, 0.310374");
                    values("0.008910501767225782, 0.009174114871562644, 0.009670484939537607, 0.010441899372290795, 0.011670143501948229, 0.014525786519256064, 0.023370198445474603", \
                        "0.008912888285032602, 0.009177721367170322, 0.009676528806781945, 0.0104506281183367, 0.011680627638922665, 0.014538906727522932, 0.023385631097840115", \
                        "0.009020075949812804, 0.009285176030885791, 0.009783623314574946, 0.010558416765074298, 0.011789386300197113, 0.014644248817543662, 0.02347680685237019", \
                        "0.0093998968580898, 0.009661295912013434, 0.010153596529860365, 0.010919841087997364, 0.012141524065128468, 0.014972595251413237, 0.023742041176166368", \
                        "0.01067544458793176, 0.01092034803878339, 0.011384560339249714, 0.012114086266344606, 0.013289853155297182, 0.016017667693586722, 0.024548320455815308", \
                        "0.014620508777850115, 0.014826311650152439, 0.015220049466832385, 0.0158501425570678, 0.016884760231857816, 0.019297679208337574, 0.027083585003659427", \
                        "0.027473882309224793, 0.027607775716113295, 0.02784999834115344, 0.028214714230777073, 0.028789947657730644, 0.030323542445635045, 0.03612963157848033");
                }
                ocv_sigma_rise_transition ("del_1_7_7") {
                    sigma_type : early_and_late;
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00146035, 0.00426522, 0.0124574, 0.0363842, 0.106267, 0.310374");
                    values("0.0006767601284686594, 0.000692167393726505, 0.000722180281195108, 0.0009769617660557574, 0.0024526467722765463, 0.006983639793488801, 0.0202379294564295", \
                        "0.0006461436317357521, 0.000724530127401507, 0.000728035631157664, 0.0009762428942110836, 0.002453309292964272, 0.006983849644286463, 0.020237960714784228", \
                        "0.0006879869618376342, 0.0007116035930047555, 0.0007286048469857086, 0.0009839159743952406, 0.002455844278096148, 0.006984577499663161, 0.020238096166009866", \
                        "0.00021680234918307838, 0.00030060439130287633, 0.000498882430331246, 0.0009506000843189269, 0.0024580761257173207, 0.006985778411181289, 0.02023832864108361", \
                        "0.00014405844308739053, 0.00015695821324357648, 0.00031163368509914323, 0.0008422100526358826, 0.0024224187730275057, 0.006984064700335819, 0.020238110109880615", \
                        "0.00027885865857196746, 0.00025357109687645793, 0.0002976105372902757, 0.0007476291027664212, 0.0023962399189210197, 0.006962886125256607, 0.020233497767854783", \
                        "0.0006501735734587887, 0.0006234708738902435, 0.0005500210208817411, 0.0007068150863690028, 0.0022417542318436796, 0.00695611555414955, 0.020214520420718005");
                }
                ocv_sigma_fall_transition ("del_1_7_7") {
                    sigma_type : early_and_late;
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00146035, 0.00426522, 0.0124574, 0.0363842, 0.106267, 0.310374");
                    values("0.0009247415513806038, 0.0009346896666435003, 0.0010859534138759003, 0.0014660007843432753, 0.0026303914245974784, 0.006802524263965231, 0.020732211536405396", \
                        "0.000924818681266778, 0.0009354131072960725, 0.0010858898580375842, 0.0014658276514200002, 0.0026304137547440852, 0.006802509969170172, 0.020732202991626095", \
                        "0.0009228652954319565, 0.0009336657018122345, 0.0010851626291799572, 0.0014662545618636465, 0.0026303833514159016, 0.006802480265561545, 0.020732187855010693", \
                        "0.0009246897620266302, 0.0009346621702034686, 0.0010851330240970968, 0.0014661737546575206, 0.0026303686836636852, 0.006802449317361965, 0.02073218099783737", \
                        "0.0009245972536649562, 0.0009346364144237182, 0.001085103167769802, 0.0014661447084212272, 0.0026300433101984415, 0.006802341393385329, 0.02073212621438406", \
                        "0.0008763308438987477, 0.0008839384661327909, 0.0010381225160211996, 0.0014287481547168765, 0.002605481732909564, 0.006790537281221831, 0.02072822339020278", \
                        "0.0008054403728844102, 0.0007353754538141866, 0.0008150270165568775, 0.0011502528885393773, 0.002228504970004882, 0.006371475852260538, 0.020408304519436902");
                }
            }
        }
    }
}
