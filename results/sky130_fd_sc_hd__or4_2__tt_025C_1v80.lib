/*
 * GuardbandWatch library: sky130_fd_sc_hd__or4_2 A->X at corner tt (section tt, 25 C, 1.8 V)
 * NLDM tables: sample mean; ocv_sigma tables: sample standard deviation (n - 1), sigma_type early_and_late.
 * Made by: gbw run --samples 100 --workers 8 --run-dir /tmp/ciclone/main/build/run/ci --report /tmp/ciclone/main/build/run/ci/report.tsv --out /tmp/ciclone/main/build/run/ci/sky130_fd_sc_hd__or4_2__tt_025C_1v80.lib
 * Run: 2026-12-17, 100 samples, seed 20261217, generator std::mt19937_64, u = ((x >> 11) + 0.5) * 2^-53, Box-Muller (cos, sin) pairs, sample-major, 8 workers.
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
                    values("0.058625513667805454, 0.06388393178152221, 0.07598617729714058, 0.10508933289600886, 0.18327939231604357, 0.4064974577510562, 1.0553258963565488", \
                        "0.06374656245959179, 0.06899592907199373, 0.08108041265491345, 0.11013999621212188, 0.18830926168238002, 0.4115310982780686, 1.0603636316864424", \
                        "0.07589034628122658, 0.08110767170109556, 0.09310927084448224, 0.12202010089970874, 0.20013393242653085, 0.4234044646820053, 1.0722742424109268", \
                        "0.10335820841497582, 0.10859670008563847, 0.12049354482606145, 0.14911841779930435, 0.22706175184277239, 0.4504316108748236, 1.099407878071546", \
                        "0.1471884105343876, 0.15361065581200217, 0.16688218728352805, 0.1961606584774013, 0.27391380848509334, 0.497188040988244, 1.1462693422928754", \
                        "0.2039499007057447, 0.21253202318933606, 0.2294435361338153, 0.2614797573182423, 0.3393361769982494, 0.5625357626436077, 1.211550103669851", \
                        "0.264266621777779, 0.27565594275310923, 0.29862231007415124, 0.33882454276670865, 0.41908931741058125, 0.6414610629072685, 1.2905060840130052");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00146035, 0.00426522, 0.0124574, 0.0363842, 0.106267, 0.310374");
                    values("0.4650360690663506, 0.4769671747236959, 0.5030034039495481, 0.5533478921219448, 0.6451210840602546, 0.8183928689107232, 1.2004894403044741", \
                        "0.46762312376641235, 0.47951256396808667, 0.5055069733239341, 0.5558508290343411, 0.6476443333266312, 0.8209291593663651, 1.203032864124577", \
                        "0.4756411463101483, 0.4874983337015516, 0.5134226046395266, 0.5636886924937167, 0.6554483472577486, 0.8287263624026073, 1.2108317549381167", \
                        "0.4957244638286607, 0.507579144407175, 0.5334936318242843, 0.5837263074942869, 0.675440413619096, 0.8486944030756355, 1.230794903625491", \
                        "0.5388845855513688, 0.550738019120852, 0.5766500647536997, 0.6268797291931171, 0.7185797810696137, 0.8918185505246673, 1.2739193563103217", \
                        "0.6268432888703457, 0.6386899387330305, 0.6645874391229227, 0.7147879638791621, 0.8064514738237625, 0.9796984781137554, 1.36183052681968", \
                        "0.7865463827344565, 0.7990079764859118, 0.8264337758403661, 0.8796036860671448, 0.9759174238078713, 1.1544901351849526, 1.5399310859023438");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00146035, 0.00426522, 0.0124574, 0.0363842, 0.106267, 0.310374");
                    values("0.014324505587104693, 0.01868074777552525, 0.030762009994985004, 0.06667775123220139, 0.1750655441474216, 0.4941454191657787, 1.4273445629287287", \
                        "0.014287236129648122, 0.018643174858059924, 0.03072167522276279, 0.06663831528608158, 0.1750428744583201, 0.4941388278183501, 1.4273432774645674", \
                        "0.014204960184501075, 0.01855115168629561, 0.030625806222011102, 0.06655080649119915, 0.1749859905002747, 0.49412147973138965, 1.427339809788351", \
                        "0.014972432641497991, 0.019108031426455754, 0.03082895434963609, 0.06641893006525279, 0.17482346885606592, 0.49406710926853903, 1.4273284188951894", \
                        "0.019972996879478646, 0.023949410310527372, 0.03452729606067057, 0.06802706569918616, 0.17496836942259833, 0.4939882166758411, 1.4273100646354175", \
                        "0.028257853272296293, 0.03312385257003819, 0.04355821841989531, 0.07322189018959463, 0.1762986428690718, 0.49443286211899656, 1.4273108876674785", \
                        "0.04097491358594386, 0.047629512648387023, 0.06073335897591626, 0.08793421798804642, 0.18099559929125766, 0.4954123668113942, 1.4279670115526535");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00146035, 0.00426522, 0.0124574, 0.0363842, 0.106267, 0.310374");
                    values("0.06620917172281512, 0.07234883430173215, 0.08735305365308099, 0.11877564813195898, 0.18242671744655983, 0.3312243920750811, 0.7544179908282065", \
                        "0.0662091830115606, 0.07234889136657963, 0.08735323531605331, 0.11877562113985386, 0.1824276698640355, 0.33122586432140877, 0.7544183466324109", \
                        "0.06620938295206592, 0.07234894556972986, 0.08735305790715778, 0.11877558331663957, 0.1824291019538245, 0.33122795794704707, 0.7544188314220847", \
                        "0.06620920965480571, 0.07234889500754113, 0.08735305078267772, 0.11877559171050008, 0.18243102969465474, 0.3312305861897227, 0.7544193973642281", \
                        "0.06620920761957919, 0.07234890013827147, 0.08735305468575369, 0.11877608546300147, 0.18243825134048539, 0.33123787626831563, 0.7544208811947992", \
                        "0.06635478717937443, 0.07248690398419809, 0.08748310672123609, 0.11890571993925483, 0.18256447805783055, 0.33130882438819476, 0.7544394434395708", \
                        "0.07531959353521042, 0.08140300610546522, 0.0966626169325996, 0.1288452344136385, 0.19308358594707759, 0.3403654936229763, 0.7585476506750015");
                }
                ocv_sigma_cell_rise ("del_1_7_7") {
                    sigma_type : early_and_late;
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00146035, 0.00426522, 0.0124574, 0.0363842, 0.106267, 0.310374");
                    values("0.004207946941909648, 0.004373061275615821, 0.004621921475993635, 0.004914832566770005, 0.005486149846787613, 0.007813958541156836, 0.016764519292696164", \
                        "0.004524835095807676, 0.004691465121213179, 0.0049443588083401165, 0.005243609255093576, 0.005799853222601865, 0.008059909314741213, 0.01691132691375963", \
                        "0.005236592805131878, 0.00541110662670374, 0.005687912685738732, 0.006010106521020544, 0.006530193479020954, 0.008643357544627304, 0.017264426540605525", \
                        "0.007881138117843292, 0.007958087616930468, 0.008140567014627136, 0.008435146515026184, 0.008896705924110536, 0.01068913959038303, 0.01860227149314463", \
                        "0.017157452938130743, 0.017198106183309074, 0.017302167980481734, 0.01750025517737799, 0.017792669741525408, 0.01905036133573572, 0.025005946388608046", \
                        "0.037764156758989274, 0.03781593430934169, 0.03792523552029734, 0.03814383269105102, 0.0384658571448386, 0.03932532449437026, 0.04331739768970029", \
                        "0.08290317714831405, 0.08297730730602916, 0.08314406256143532, 0.08344671551156647, 0.08383320115809274, 0.08450520734754563, 0.08724056530865783");
                }
                ocv_sigma_cell_fall ("del_1_7_7") {
                    sigma_type : early_and_late;
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00146035, 0.00426522, 0.0124574, 0.0363842, 0.106267, 0.310374");
                    values("0.00890893428491351, 0.009171918159283775, 0.009667865081776425, 0.010439039712580322, 0.011667335840666137, 0.014522680232730128, 0.02336602955553507", \
                        "0.008913130323700415, 0.009177737519260173, 0.009676240435467089, 0.01045024068551952, 0.011680761090384234, 0.014539109156476679, 0.023385869045716594", \
                        "0.009021696267530794, 0.00928663474461875, 0.009785546564564165, 0.010560113550664706, 0.011790690433742432, 0.014645269805552915, 0.02347730861988855", \
                        "0.009400745663086296, 0.009662110342987093, 0.010154637113815541, 0.010921076657205094, 0.012142815198569383, 0.014974043026392972, 0.023743687180745574", \
                        "0.010676177114298148, 0.010921161219842265, 0.01138542245717712, 0.012114925268716078, 0.013290596206092112, 0.01601841446385903, 0.024549196193929996", \
                        "0.014621509050071481, 0.014827342147569844, 0.01522086565750582, 0.01585073289995493, 0.016885252309652807, 0.019298161168663532, 0.027084115553163913", \
                        "0.027474012807527846, 0.027607953855772506, 0.02785020842483118, 0.02821490551852909, 0.028790098560492344, 0.03032369879548026, 0.03612979743844814");
                }
                ocv_sigma_rise_transition ("del_1_7_7") {
                    sigma_type : early_and_late;
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00146035, 0.00426522, 0.0124574, 0.0363842, 0.106267, 0.310374");
                    values("0.0006807824819476671, 0.0006983738660422138, 0.0007144942073631529, 0.0009746890499107734, 0.002452585864214262, 0.006983648302165019, 0.02023793271222827", \
                        "0.0006878328281623683, 0.0007049703556843999, 0.0007158243019821414, 0.0009757887441125597, 0.002453275544756733, 0.006983854136984921, 0.020237967453133048", \
                        "0.0006882833747090393, 0.0007051369756797254, 0.0007196432889149998, 0.0009822825857139625, 0.0024558301557646147, 0.00698458779339684, 0.020238100769537165", \
                        "0.00018009743543240367, 0.00028539260895816724, 0.0004993822872221023, 0.0009523965971604819, 0.002458082057704021, 0.006985789888491869, 0.020238333177622896", \
                        "0.00012937376980672746, 0.00015860104375996142, 0.000313344943152116, 0.0008435604830671244, 0.0024224059379560387, 0.00698406687914111, 0.02023811566094288", \
                        "0.00028123419264788094, 0.00025479943624831704, 0.0002979821722674488, 0.0007487937643169043, 0.0023965465652962883, 0.0069628910335386264, 0.02023349518107444", \
                        "0.0006506954546948588, 0.0006240375971456804, 0.000550583269110161, 0.000707259121228861, 0.0022425096156204107, 0.0069561004738147815, 0.02021452711812468");
                }
                ocv_sigma_fall_transition ("del_1_7_7") {
                    sigma_type : early_and_late;
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00146035, 0.00426522, 0.0124574, 0.0363842, 0.106267, 0.310374");
                    values("0.0009246408188044178, 0.0009349107790282167, 0.0010855441167774622, 0.001466450914063848, 0.00263082999492174, 0.006803013031187628, 0.020732440618307865", \
                        "0.0009246639526747309, 0.0009349937225170637, 0.0010854959769760171, 0.001466435734756957, 0.0026308105644996635, 0.0068029971769204235, 0.02073243058392795", \
                        "0.0009245150405412962, 0.0009348166384534731, 0.001085428466240761, 0.0014664622635192723, 0.002630774354159792, 0.006802971128932045, 0.02073241606877639", \
                        "0.0009246475818329544, 0.0009349089521087799, 0.0010854374692751512, 0.0014664631728378758, 0.0026307193876688624, 0.006802931470533836, 0.02073239949538817", \
                        "0.0009246416409076511, 0.0009349102784511067, 0.0010854379691621558, 0.0014663909094467403, 0.0026304090345236615, 0.006802807769581076, 0.02073235522380417", \
                        "0.0008764727152526225, 0.0008840679189526116, 0.0010384363402265403, 0.0014289941685179735, 0.0026058672689305974, 0.00679101948875993, 0.020728447655489198", \
                        "0.0008053785314445255, 0.0007355211725316303, 0.0008151477481932316, 0.0011504067301034105, 0.002228759375818834, 0.006371801885387428, 0.0204085554340535");
                }
            }
        }
    }
}
