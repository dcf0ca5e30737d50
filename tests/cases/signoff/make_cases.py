#!/usr/bin/env python3
# Writes the small Liberty libraries of the sign-off tests (tests/bench/test_gates.cpp) into this
# folder. Every table is bilinear in (slew s in ns, load c in pF): value = a + b*s + d*c + e*s*c,
# with the coefficients of TABLES below (the test computes the independent results from the same
# coefficients), so every corner of every table differs. Run: python3 make_cases.py
import os

HERE = os.path.dirname(os.path.abspath(__file__))
SLEWS = [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5]
LOADS = [0.0005, 0.00146035, 0.00426522, 0.0124574, 0.0363842, 0.106267, 0.310374]
# table: (a, b, d, e), ns
TABLES = [
    ("cell_rise", (0.05, 0.15, 3.5, 0.2)),
    ("cell_fall", (0.6, 0.3, 2.0, 0.5)),
    ("rise_transition", (0.02, 0.5, 5.0, 0.3)),
    ("fall_transition", (0.03, 0.45, 3.0, 0.2)),
    ("ocv_sigma_cell_rise", (0.011, 0.01, 0.05, 0.02)),
    ("ocv_sigma_cell_fall", (0.02, 0.02, 0.06, 0.01)),
    ("ocv_sigma_rise_transition", (0.0015, 0.004, 0.01, 0.002)),
    ("ocv_sigma_fall_transition", (0.0012, 0.003, 0.008, 0.003)),
]


def fmt(x):
    return "%.10g" % x


def library(name, comment, time_unit="1ns", cap_unit="pf", var1="input_net_transition",
            var2="total_output_net_capacitance", load_scale=1.0, sense="positive_unate"):
    o = []
    o.append("/* GuardbandWatch sign-off test library: %s */" % comment)
    o.append("/* made by make_cases.py; every table value = a + b*s + d*c + e*s*c (make_cases.py TABLES) */")
    o.append('library ("%s") {' % name)
    o.append('    capacitive_load_unit(1.0000000000, "%s");' % cap_unit)
    o.append('    time_unit : "%s";' % time_unit)
    o.append('    voltage_unit : "1V";')
    o.append("    slew_derate_from_library : 1.0000000000;")
    o.append('    lu_table_template ("del_1_7_7") {')
    o.append('        variable_1 : "%s";' % var1)
    o.append('        variable_2 : "%s";' % var2)
    o.append('        index_1("1, 2, 3, 4, 5, 6, 7");')
    o.append('        index_2("1, 2, 3, 4, 5, 6, 7");')
    o.append("    }")
    o.append('    cell ("sky130_fd_sc_hd__or4_2") {')
    o.append("        area : 8.7584;")
    for p in "ABCD":
        o.append('        pin ("%s") {' % p)
        o.append('            direction : "input";')
        o.append("        }")
    o.append('        pin ("X") {')
    o.append('            direction : "output";')
    o.append('            function : "(A) | (B) | (C) | (D)";')
    o.append("            timing () {")
    o.append("                /* side inputs: B=0 C=0 D=0 (the only sensitizing vector); 100 samples */")
    o.append('                related_pin : "A";')
    o.append('                timing_sense : "%s";' % sense)
    o.append('                timing_type : "combinational";')
    for t, (a, b, d, e) in TABLES:
        o.append('                %s ("del_1_7_7") {' % t)
        if t.startswith("ocv_sigma_"):
            o.append('                    sigma_type : "early_and_late";')
        o.append('                    index_1("%s");' % ", ".join(fmt(s) for s in SLEWS))
        o.append('                    index_2("%s");' % ", ".join(fmt(c * load_scale) for c in LOADS))
        rows = []
        for s in SLEWS:
            rows.append('"%s"' % ", ".join(fmt(a + b * s + d * c + e * s * c) for c in LOADS))
        o.append("                    values(%s);" % ", \\\n                        ".join(rows))
        o.append("                }")
    o.append("            }")
    o.append("        }")
    o.append("    }")
    o.append("}")
    return "\n".join(o) + "\n"


CASES = {
    "base.lib": dict(comment="the correct library; also the shipped library of these tests"),
    "swapped_variables.lib": dict(comment="variable_1 and variable_2 of the template swapped, indexes and values kept",
                                  var1="total_output_net_capacitance", var2="input_net_transition"),
    "time_unit_ps.lib": dict(comment="F12: time_unit says 1ps while the values stay in ns", time_unit="1ps"),
    "cap_unit_ff.lib": dict(comment="capacitive_load_unit ff with the loads written in fF (the same physical library)",
                            cap_unit="ff", load_scale=1000.0),
    "cap_unit_ff_values_in_pf.lib": dict(comment="capacitive_load_unit ff while the loads stay in pF", cap_unit="ff"),
    "unknown_time_unit.lib": dict(comment="a time_unit no reader knows", time_unit="1xs"),
    "negative_unate.lib": dict(comment="F8: timing_sense negative_unate written on or4_2 A->X", sense="negative_unate"),
}

for f, kw in CASES.items():
    kw = dict(kw)
    comment = kw.pop("comment")
    with open(os.path.join(HERE, f), "w") as out:
        out.write(library("gbw_signoff_test", comment, **kw))
