/* GuardbandWatch sign-off test library: capacitive_load_unit ff with the loads written in fF (the same physical library) */
/* made by make_cases.py; every table value = a + b*s + d*c + e*s*c (make_cases.py TABLES) */
library ("gbw_signoff_test") {
    capacitive_load_unit(1.0000000000, "ff");
    time_unit : "1ns";
    voltage_unit : "1V";
    slew_derate_from_library : 1.0000000000;
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    cell ("sky130_fd_sc_hd__or4_2") {
        area : 8.7584;
        pin ("A") {
            direction : "input";
        }
        pin ("B") {
            direction : "input";
        }
        pin ("C") {
            direction : "input";
        }
        pin ("D") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "(A) | (B) | (C) | (D)";
            timing () {
                /* side inputs: B=0 C=0 D=0 (the only sensitizing vector); 100 samples */
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.5, 1.46035, 4.26522, 12.4574, 36.3842, 106.267, 310.374");
                    values("0.053251, 0.0566141457, 0.06643680044, 0.0951258148, 0.1789174684, 0.423647034, 1.138429748", \
                        "0.05520989506, 0.05857554739, 0.06840552318, 0.09711592011, 0.1809700255, 0.4258819936, 1.141197451", \
                        "0.05972524829, 0.06309667853, 0.0729435297, 0.1017032146, 0.1857012746, 0.4310336898, 1.147577149", \
                        "0.0701333474, 0.07351809598, 0.08340384571, 0.1122771415, 0.1966070237, 0.4429085889, 1.162282649", \
                        "0.0941248811, 0.09754032957, 0.1075157437, 0.1366509222, 0.221745682, 0.4702812186, 1.196180049", \
                        "0.1494265243, 0.1529127375, 0.1630948324, 0.1928336632, 0.2796915027, 0.5333764513, 1.274315192", \
                        "0.2769, 0.28054933, 0.291207836, 0.32233812, 0.41325996, 0.6788146, 1.4544212");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.5, 1.46035, 4.26522, 12.4574, 36.3842, 106.267, 310.374");
                    values("0.6040025, 0.6059280017, 0.6115517661, 0.627977087, 0.675950321, 0.816065335, 1.22529987", \
                        "0.6079209426, 0.609852711, 0.6154947779, 0.6319735553, 0.6801029188, 0.8206739391, 1.231240333", \
                        "0.6169531532, 0.6188993663, 0.6245836218, 0.6411856189, 0.689674869, 0.8312970069, 1.244933405", \
                        "0.6377728185, 0.6397523275, 0.6455338293, 0.6624198538, 0.7117386593, 0.8557836723, 1.276496573", \
                        "0.6857638777, 0.6878201364, 0.6938257993, 0.7113665305, 0.7625975299, 0.9122274715, 1.349252297", \
                        "0.7963855857, 0.7986187563, 0.805141121, 0.8241909829, 0.8798296817, 1.042333153, 1.516957754", \
                        "1.051375, 1.054015962, 1.061729355, 1.08425785, 1.15005655, 1.34223425, 1.9035285");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.5, 1.46035, 4.26522, 12.4574, 36.3842, 106.267, 310.374");
                    values("0.0275015, 0.03230613105, 0.04633889566, 0.0873243722, 0.2070301526, 0.556653801, 1.577801122", \
                        "0.03402875759, 0.03883714858, 0.05288089476, 0.09389844516, 0.2136979033, 0.5635951554, 1.585541592", \
                        "0.04907441993, 0.05389147779, 0.06796053705, 0.1090520193, 0.2290674094, 0.5795953322, 1.603383771", \
                        "0.0837553711, 0.08859240647, 0.1027198136, 0.1439817123, 0.2644948356, 0.6164764834, 1.644510824", \
                        "0.1636978466, 0.1685809319, 0.1828428356, 0.2244975583, 0.346157998, 0.7014906029, 1.739312098", \
                        "0.3479691114, 0.3529583438, 0.3675302686, 0.4100904698, 0.534395529, 0.8974522519, 1.957833612", \
                        "0.772725, 0.7779589075, 0.793245449, 0.83789283, 0.96829389, 1.34915515, 2.4615383");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.5, 1.46035, 4.26522, 12.4574, 36.3842, 106.267, 310.374");
                    values("0.036001, 0.0388839707, 0.04730419044, 0.0718971148, 0.1437253684, 0.353513534, 0.966242748", \
                        "0.04187507506, 0.04476055239, 0.05318809318, 0.07780240011, 0.1496931055, 0.3596636736, 0.9729256314", \
                        "0.05541511829, 0.05830637353, 0.0667507897, 0.09141438456, 0.1634490446, 0.3738400598, 0.9883300191", \
                        "0.0866255474, 0.08953012098, 0.09801343571, 0.1227906415, 0.1951571237, 0.4065172889, 1.023837849", \
                        "0.1585681811, 0.1615034546, 0.1700764337, 0.1951155222, 0.268246882, 0.4818410186, 1.105686349", \
                        "0.3243994243, 0.3274054625, 0.3361851224, 0.3618278632, 0.4367223027, 0.6554658513, 1.294351092", \
                        "0.70665, 0.709819155, 0.719075226, 0.74610942, 0.82506786, 1.0556811, 1.7292342");
                }
                ocv_sigma_cell_rise ("del_1_7_7") {
                    sigma_type : "early_and_late";
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.5, 1.46035, 4.26522, 12.4574, 36.3842, 106.267, 310.374");
                    values("0.0111251, 0.01117330957, 0.01131411404, 0.01172536148, 0.01292648684, 0.0164346034, 0.0266807748", \
                        "0.01125573651, 0.01130419674, 0.01144573332, 0.01185911901, 0.01306648955, 0.01659284636, 0.02689229214", \
                        "0.01155686033, 0.01160589835, 0.01174912247, 0.01216743696, 0.01338920296, 0.01695760448, 0.02737985041", \
                        "0.01225096474, 0.0123013346, 0.01244844857, 0.01287812415, 0.01413307237, 0.01779838889, 0.02850369491", \
                        "0.01385093311, 0.01390437296, 0.01406045337, 0.01451631722, 0.0158477532, 0.01973646686, 0.03109424989", \
                        "0.01753893743, 0.01759945375, 0.01777620224, 0.01829243132, 0.01980017527, 0.02420383013, 0.03706560416", \
                        "0.02604, 0.026116828, 0.0263412176, 0.026996592, 0.028910736, 0.03450136, 0.05082992");
                }
                ocv_sigma_cell_fall ("del_1_7_7") {
                    sigma_type : "early_and_late";
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.5, 1.46035, 4.26522, 12.4574, 36.3842, 106.267, 310.374");
                    values("0.02023005, 0.02028776703, 0.02045633972, 0.02094868974, 0.02238669042, 0.0265866467, 0.0388534774", \
                        "0.02049112725, 0.02054896962, 0.02071790836, 0.02121132751, 0.02265245078, 0.02686152718, 0.03915499507", \
                        "0.02109292366, 0.02115105493, 0.02132083744, 0.02181672098, 0.02326504198, 0.02749514074, 0.03985000871", \
                        "0.02248009237, 0.02253888955, 0.02271061699, 0.02321218108, 0.02467709319, 0.02895564945, 0.04145204745", \
                        "0.02567763156, 0.02573796373, 0.02591417439, 0.02642883261, 0.0279319886, 0.03232224343, 0.04514487994", \
                        "0.03304811372, 0.03311198413, 0.03329852882, 0.03384336966, 0.03543467963, 0.04008240506, 0.05365703708", \
                        "0.0500375, 0.05010952625, 0.0503198915, 0.050934305, 0.052728815, 0.057970025, 0.07327805");
                }
                ocv_sigma_rise_transition ("del_1_7_7") {
                    sigma_type : "early_and_late";
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.5, 1.46035, 4.26522, 12.4574, 36.3842, 106.267, 310.374");
                    values("0.00154501, 0.001554632707, 0.001582737504, 0.001664823148, 0.001904569684, 0.00260479534, 0.00464994748", \
                        "0.001597225451, 0.001606873224, 0.001635051232, 0.001717350701, 0.001957721755, 0.002659771436, 0.004710251014", \
                        "0.001717584733, 0.001727290285, 0.001755637047, 0.001838429396, 0.002080239996, 0.002786494148, 0.004849253741", \
                        "0.001995018474, 0.00200485721, 0.002033592957, 0.002117521415, 0.002362650237, 0.003078595889, 0.005169661491", \
                        "0.002634526311, 0.002644672046, 0.002674304437, 0.002760851722, 0.00301362932, 0.003751914686, 0.005908227989", \
                        "0.004108622743, 0.004119476125, 0.004151175324, 0.004243759132, 0.004514167527, 0.005303947013, 0.007610659416", \
                        "0.0075065, 0.00751898455, 0.00755544786, 0.0076619462, 0.0079729946, 0.008881471, 0.011534862");
                }
                ocv_sigma_fall_transition ("del_1_7_7") {
                    sigma_type : "early_and_late";
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.5, 1.46035, 4.26522, 12.4574, 36.3842, 106.267, 310.374");
                    values("0.001234015, 0.00124172661, 0.001264249717, 0.001330032922, 0.001522165126, 0.00208332401, 0.00372230322", \
                        "0.001273186376, 0.001280935586, 0.001303568508, 0.001369672452, 0.001562741433, 0.002126636354, 0.003773606721", \
                        "0.001363478399, 0.001371314278, 0.001394200331, 0.001461043593, 0.001656271894, 0.002226473522, 0.003891863912", \
                        "0.001571605711, 0.001579641365, 0.001603110896, 0.001671658323, 0.001871863956, 0.002456602834, 0.004164452236", \
                        "0.002051356466, 0.002059852619, 0.002084667116, 0.002157142783, 0.00236882158, 0.002987070029, 0.004792790983", \
                        "0.003157205114, 0.003166762738, 0.003194677446, 0.003276207898, 0.00351433289, 0.004209822519, 0.006241142124", \
                        "0.00570625, 0.005718254375, 0.00575331525, 0.0058557175, 0.0061548025, 0.0070283375, 0.009579675");
                }
            }
        }
    }
}
