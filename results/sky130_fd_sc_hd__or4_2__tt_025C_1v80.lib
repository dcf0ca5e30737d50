/*
 * GuardbandWatch library: sky130_fd_sc_hd__or4_2 A->X at corner tt (section tt, 25 C, 1.8 V)
 * NLDM tables: sample mean; ocv_sigma tables: sample standard deviation (n - 1), sigma_type early_and_late.
 * Made by: gbw run --samples 100 --workers 8 --run-dir <run folder> --report <run folder>/report.tsv --out <run folder>/sky130_fd_sc_hd__or4_2__tt_025C_1v80.lib
 * Run: 2026-12-17, 100 samples, seed 20261217, generator std::mt19937_64, u = ((x >> 11) + 0.5) * 2^-53, Box-Muller (cos, sin) pairs, sample-major; 16 group decks (each sample's draws applied to every copy of every group deck), 18 worker tasks, 8 at a time.
 * Sample set: fnv1a64:b9b0dcc15413d63c (FNV-1a 64 of the run folder's samples.tsv); run record: the run folder's run.tsv (observed sense positive_unate).
 * Header attributes, index grids and pin attributes follow the shipped sky130_fd_sc_hd__tt_025C_1v80.
 * Not in this library (the cell still lacks them; see unmet.tsv): timing arcs B>X, C>X, D>X; input pin capacitance (capacitance, rise_capacitance, fall_capacitance) of A, B, C, D; power (cell_leakage_power, leakage_power and internal_power groups: not characterized); the shipped attributes cell_footprint, driver_waveform_fall, driver_waveform_rise, pin clock, pin power_down_function.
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
                    values("0.05862620749732361, 0.06388459363728426, 0.07598956083408705, 0.10510099574704851, 0.18328669942188186, 0.4065101376288808, 1.0553376209306515", \
                        "0.06374875586021293, 0.06899747711183514, 0.0810806097373336, 0.11014654260200864, 0.18830983624086875, 0.41152554317525153, 1.0603561062054276", \
                        "0.07588878953887368, 0.08110581353862113, 0.09311086471086572, 0.12203300708455486, 0.2001403693816235, 0.4234278659909668, 1.0722966912337475", \
                        "0.10335541973186067, 0.10859317941612348, 0.1204932273514557, 0.1491276744904852, 0.22706358569737112, 0.4504287728087423, 1.0994026602825735", \
                        "0.1471880595237973, 0.15360990672577254, 0.1668822052784701, 0.19617752002611322, 0.2739230638192181, 0.49720594035912635, 1.14628470688353", \
                        "0.20394990329983997, 0.21253202411935773, 0.2294435346813403, 0.2614850557665607, 0.339344086922989, 0.5625500653714276, 1.2115618602116827", \
                        "0.26426665426495677, 0.2756559746423237, 0.29862234062558063, 0.3388257751129683, 0.4190963316339104, 0.6414723601230622, 1.2905150025329555");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00146035, 0.00426522, 0.0124574, 0.0363842, 0.106267, 0.310374");
                    values("0.4650495822510405, 0.4769743260599514, 0.5030085594351199, 0.5533514078177871, 0.6451242802512192, 0.8183967360354347, 1.2004921112186446", \
                        "0.46761053536791425, 0.47950467253252727, 0.505498791226737, 0.55584128479859, 0.6476344998472677, 0.8209095110876738, 1.2030120441961036", \
                        "0.47564216566719, 0.4875073042741914, 0.5134310362958681, 0.5636953781522368, 0.6554545970790941, 0.8287180591455109, 1.210822302357451", \
                        "0.4957510536956819, 0.5075840760326079, 0.5335047675111628, 0.5837357251505287, 0.6754492235281222, 0.8487127478244038, 1.2308121044778217", \
                        "0.5388985289991419, 0.5507349559272885, 0.5766409310638145, 0.6268679250714778, 0.7185665124519649, 0.8918219726755768, 1.2739218024425005", \
                        "0.6268414493835187, 0.6386901469226656, 0.6645868764798217, 0.7147871106651762, 0.8064455291592474, 0.9796813484148299, 1.3618122714052618", \
                        "0.7865659186790565, 0.7990240824872941, 0.8264346923184772, 0.8796031515142896, 0.9759176105720836, 1.1544902769806051, 1.5399306554547918");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00146035, 0.00426522, 0.0124574, 0.0363842, 0.106267, 0.310374");
                    values("0.014329921106885612, 0.018683510018036708, 0.030763973608021952, 0.06668456199641355, 0.17506747625413013, 0.4941483941215841, 1.427345657862852", \
                        "0.014288570990990566, 0.018640124787876033, 0.030721248912351524, 0.06664616411756404, 0.17504488004526078, 0.4941418777614159, 1.427344394095477", \
                        "0.014189626696191315, 0.018540154205234152, 0.030626096797086822, 0.0665563160024986, 0.17498763862475455, 0.4941241755476758, 1.4273408277905306", \
                        "0.014955805101632054, 0.01909588104653491, 0.030829178069544085, 0.06642704425256189, 0.17482529974409072, 0.4940702335485833, 1.4273295240560882", \
                        "0.019958634402716256, 0.023937060861062086, 0.034527292872236624, 0.06804606731604895, 0.1749700959758809, 0.4939911975766835, 1.4273111687726396", \
                        "0.02825785281007407, 0.03312385243667154, 0.04355821170592649, 0.07323525985404429, 0.1763020879949808, 0.4944359930299386, 1.4273121133333815", \
                        "0.04097491027854683, 0.04762950902765632, 0.06073335485626834, 0.08794657254152938, 0.18100621078330403, 0.49541478605175576, 1.4279681821633254");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00146035, 0.00426522, 0.0124574, 0.0363842, 0.106267, 0.310374");
                    values("0.06621349272058309, 0.07235490052985478, 0.08736175702843454, 0.11878536062175472, 0.1824362207901791, 0.3312404386708661, 0.7544220812195216", \
                        "0.06621357606315721, 0.07235517981116087, 0.08736260813627413, 0.11878516234810103, 0.18243713805730138, 0.331241883704587, 0.7544224259508128", \
                        "0.06621683901183426, 0.07235528634267796, 0.08736159899484065, 0.11878485231069894, 0.18243853137706545, 0.33124388941481103, 0.7544228728686254", \
                        "0.06621446319875049, 0.07235161559453857, 0.08736175761748509, 0.11878485108564371, 0.18244039664206096, 0.33124573490345277, 0.7544234047057331", \
                        "0.06621442347467807, 0.0723516333078297, 0.08736179393172191, 0.11878533396474954, 0.18244764939986843, 0.3312537148801681, 0.7544251216984666", \
                        "0.06635938549307428, 0.07248957867232658, 0.08748673530244068, 0.11892944872533606, 0.1825737648578623, 0.33132462255017214, 0.7544434177886954", \
                        "0.07532294092592451, 0.08142512114942903, 0.09666597484990834, 0.12886764522200347, 0.19309258108422925, 0.34038183660981075, 0.7585523037573796");
                }
                ocv_sigma_cell_rise ("del_1_7_7") {
                    sigma_type : early_and_late;
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00146035, 0.00426522, 0.0124574, 0.0363842, 0.106267, 0.310374");
                    values("0.004207384337059221, 0.0043728776147242306, 0.004621100293564941, 0.004912835107037642, 0.005484008080450527, 0.007807027918274432, 0.016760639659332627", \
                        "0.0045242351099739914, 0.00468993254547616, 0.004942795237305366, 0.005243404910764475, 0.005799311537816905, 0.008062581361529647, 0.01691270898988865", \
                        "0.005237518472436969, 0.005411894596165848, 0.0056878268664540465, 0.006005090506190813, 0.006524982453531243, 0.00862941469943214, 0.01725572426245842", \
                        "0.007881805958427263, 0.00795882861789026, 0.00814074380391854, 0.008430613856877734, 0.008892098852167483, 0.010676329823083034, 0.01859346725661068", \
                        "0.017157420025727954, 0.01719803245067489, 0.01730216636963546, 0.017500038021620964, 0.01779246180289317, 0.01904988894533564, 0.025005623248228807", \
                        "0.037764156553040475, 0.03781593392983668, 0.03792526306482235, 0.03814373261583742, 0.03846573854775623, 0.03932503741796346, 0.04331711942240017", \
                        "0.08290322306900497, 0.0829773524428979, 0.08314410587402551, 0.0834466575396145, 0.08383310340305875, 0.08450499469278035, 0.08724038305580642");
                }
                ocv_sigma_cell_fall ("del_1_7_7") {
                    sigma_type : early_and_late;
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00146035, 0.00426522, 0.0124574, 0.0363842, 0.106267, 0.310374");
                    values("0.008908516247455164, 0.0091720800448608, 0.009668054486906382, 0.010439243975711639, 0.011667528581673641, 0.0145231916907832, 0.023366191963208133", \
                        "0.008912139436807834, 0.009176128700122374, 0.00967524882351059, 0.01044928406870866, 0.011679754330490172, 0.01453814464017584, 0.02338502588020601", \
                        "0.00902207302746355, 0.009287125604576004, 0.00978555314875262, 0.010560177205102533, 0.011790780737383016, 0.014645139042535825, 0.023477367395456993", \
                        "0.009400459925932733, 0.009662167118132985, 0.010154735251440948, 0.01092118706709765, 0.012142904961746326, 0.014973606597660737, 0.023743325404452807", \
                        "0.010676371487316559, 0.010920930083315312, 0.011385225316359857, 0.012114577968696374, 0.013290121436927095, 0.016018546467424843, 0.02454916456491601", \
                        "0.01462122395210515, 0.014827405691254642, 0.015220737513724134, 0.01585047149450981, 0.016885058446688733, 0.019297609185669137, 0.027083460472907418", \
                        "0.027473144966532536, 0.02760709078014224, 0.027850200333801794, 0.028214524241340376, 0.028790007645925108, 0.030323327559709217, 0.03612941510936946");
                }
                ocv_sigma_rise_transition ("del_1_7_7") {
                    sigma_type : early_and_late;
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00146035, 0.00426522, 0.0124574, 0.0363842, 0.106267, 0.310374");
                    values("0.0006808110978895379, 0.0006985005645264935, 0.0007140837680416845, 0.0009751948985420476, 0.0024525795925995912, 0.00698362157428884, 0.020237927588687712", \
                        "0.0006821144121679189, 0.0007010439138285067, 0.0007159340891050829, 0.0009755996949071328, 0.0024532612084753602, 0.006983826146186717, 0.020237953549127753", \
                        "0.0006877708475510392, 0.0007048684356953649, 0.0007195728199868227, 0.0009831776863839202, 0.002455837178740618, 0.006984582474381982, 0.020238095826279393", \
                        "0.00017959951530253853, 0.0002853219772470708, 0.0004993635609381044, 0.0009515528034449252, 0.002458079003849389, 0.006985772155321782, 0.02023832620725554", \
                        "0.00012962530905359168, 0.0001586817179115514, 0.0003133452882542141, 0.0008428506789946753, 0.002422405379275056, 0.006984061201437914, 0.020238107235780994", \
                        "0.00028123436705903925, 0.00025479950509592813, 0.00029796846404510997, 0.0007485080742461918, 0.002396367106972771, 0.0069628796108508195, 0.020233492748757735", \
                        "0.0006506907974186482, 0.0006240321162176173, 0.0005505761462901162, 0.0007071506523484154, 0.002242079170139823, 0.006956122735894591, 0.020214517057034215");
                }
                ocv_sigma_fall_transition ("del_1_7_7") {
                    sigma_type : early_and_late;
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00146035, 0.00426522, 0.0124574, 0.0363842, 0.106267, 0.310374");
                    values("0.00092475958753059, 0.0009347997454298687, 0.001085783680852839, 0.001466213377617627, 0.002630592546251382, 0.006802281081803369, 0.020732096092493813", \
                        "0.0009250441988501258, 0.0009352003600286518, 0.001085566943960634, 0.0014661390315520227, 0.0026305942162479644, 0.006802258300493728, 0.02073208489013394", \
                        "0.0009218557838355859, 0.0009342152431903665, 0.0010852527884643143, 0.0014663395817107623, 0.0026305535101490635, 0.006802224723039584, 0.020732068125639935", \
                        "0.0009248498102870606, 0.0009348593058191921, 0.0010852420242308436, 0.0014663223429809183, 0.002630515466788949, 0.0068022375372385575, 0.020732066636773388", \
                        "0.0009246802656654762, 0.0009348538895342748, 0.0010852702047939998, 0.001466230570098595, 0.0026301998816010263, 0.006802094018643408, 0.020732005910964545", \
                        "0.0008765369096975612, 0.0008840151292620394, 0.0010383659291910378, 0.0014286099986427843, 0.002605665613185141, 0.006790288228554191, 0.020728106321977496", \
                        "0.0008051775544474109, 0.0007353547086995049, 0.0008151044683671305, 0.0011501734807177401, 0.0022286115494162396, 0.006371318071594185, 0.0204081741118976");
                }
            }
        }
    }
}
