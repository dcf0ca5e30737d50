#!/usr/bin/env python3
# Writes gbw_test_read_port.lib beside this script: a made-up test library for the read-port path of
# L12 (tests/path): cells gbw_test_inv_8, gbw_test_nor4_2, gbw_test_mux2_1 and gbw_test_xor2_1 with
# the pins and functions of the hd cells of those names and made-up tables, each table a plane in
# (input slew s, load c): value = a + b s + c_ c, so that OpenSTA's bilinear interpolation gives
# the plane's value exactly and the tests can write each stage's delay, slew and sigma as a
# formula (tests/path/test_read_port.cpp holds the same planes). No value comes from a kit.
# xor2_1 A>X has a positive_unate group (B low) and a slow negative_unate one (B high): the test
# shows OpenSTA takes the one the netlist's B tie gives.
import os

SLEWS = [0.010, 0.100, 0.500]
LOADS = [0.001, 0.010, 0.050]

# planes (a, b, c) per output edge: delay, transition, delay sigma, transition sigma
CELLS = [
    ("inv_8", {"A": (0.0090, 0.0085)}, "Y", "(!A)", [
        ("A", "negative_unate", {
            "rise": ((0.010, 0.150, 2.000), (0.008, 0.100, 4.000), (0.0005, 0.010, 0.020), (0.0002, 0.004, 0.010)),
            "fall": ((0.008, 0.120, 1.500), (0.006, 0.080, 3.000), (0.0004, 0.008, 0.015), (0.0002, 0.003, 0.008)),
        })]),
    ("nor4_2", {"A": (0.0045, 0.0042), "B": (0.0046, 0.0043), "C": (0.0047, 0.0044), "D": (0.0048, 0.0045)},
     "Y", "(!A&!B&!C&!D)", [
        ("A", "negative_unate", {
            "rise": ((0.050, 0.300, 12.000), (0.040, 0.200, 20.000), (0.0020, 0.020, 0.100), (0.0010, 0.010, 0.050)),
            "fall": ((0.020, 0.150, 3.000), (0.015, 0.100, 5.000), (0.0010, 0.010, 0.050), (0.0005, 0.005, 0.020)),
        })]),
    ("mux2_1", {"A0": (0.0016, 0.0015), "A1": (0.0017, 0.0016), "S": (0.0030, 0.0028)},
     "X", "(A0&!S) | (A1&S)", [
        ("A0", "positive_unate", {
            "rise": ((0.080, 0.250, 5.000), (0.030, 0.150, 10.000), (0.0030, 0.010, 0.040), (0.0010, 0.005, 0.020)),
            "fall": ((0.090, 0.200, 4.000), (0.025, 0.100, 6.000), (0.0035, 0.012, 0.030), (0.0010, 0.004, 0.015)),
        })]),
    ("xor2_1", {"A": (0.0044, 0.0041), "B": (0.0045, 0.0042)}, "X", "(A&!B) | (!A&B)", [
        ("A", "positive_unate", {
            "rise": ((0.060, 0.300, 9.000), (0.040, 0.200, 18.000), (0.0040, 0.015, 0.080), (0.0015, 0.008, 0.040)),
            "fall": ((0.050, 0.250, 6.000), (0.030, 0.150, 9.000), (0.0030, 0.012, 0.060), (0.0012, 0.006, 0.030)),
        }),
        ("A", "negative_unate", {
            "rise": ((0.600, 0.300, 9.000), (0.040, 0.200, 18.000), (0.0400, 0.015, 0.080), (0.0015, 0.008, 0.040)),
            "fall": ((0.500, 0.250, 6.000), (0.030, 0.150, 9.000), (0.0300, 0.012, 0.060), (0.0012, 0.006, 0.030)),
        })]),
]


def fmt(v):
    return "%.6f" % v


def table(name, plane, sigma):
    a, b, c = plane
    rows = []
    for s in SLEWS:
        rows.append('"' + ", ".join(fmt(a + b * s + c * l) for l in LOADS) + '"')
    out = "        %s (gbw_del_3_3) {\n" % name
    if sigma:
        out += "          sigma_type : early_and_late;\n"
    out += '          index_1 ("%s");\n' % ", ".join(fmt(s) for s in SLEWS)
    out += '          index_2 ("%s");\n' % ", ".join(fmt(l) for l in LOADS)
    out += "          values (" + ", \\\n                  ".join(rows) + ");\n"
    out += "        }\n"
    return out


def main():
    o = []
    o.append("""/* GuardbandWatch test library for the read-port path of L12 (tests/path): made-up cells named as
   test cases with the pins and functions of hd inv_8, nor4_2, mux2_1 and xor2_1, on a 3x3 grid,
   every table a plane in slew and load (tests/path/cases/make_read_port_lib.py writes this file;
   tests/path/test_read_port.cpp holds the same planes). Made by the project for the parser and
   gate tests; no value comes from a kit. */
library (gbw_test_read_port_lib) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1.0, "pf");
  nom_process : 1.0;
  nom_temperature : 25.0;
  nom_voltage : 1.80;
  default_operating_conditions : gbw_tt;
  operating_conditions (gbw_tt) {
    process : 1.0;
    temperature : 25.0;
    voltage : 1.80;
    tree_type : balanced_tree;
  }
  input_threshold_pct_rise : 50.0;
  input_threshold_pct_fall : 50.0;
  output_threshold_pct_rise : 50.0;
  output_threshold_pct_fall : 50.0;
  slew_lower_threshold_pct_rise : 20.0;
  slew_upper_threshold_pct_rise : 80.0;
  slew_lower_threshold_pct_fall : 20.0;
  slew_upper_threshold_pct_fall : 80.0;
  slew_derate_from_library : 1.0;
  default_max_transition : 1.5;
  default_fanout_load : 1.0;
  default_input_pin_cap : 0.0;
  default_output_pin_cap : 0.0;
  default_inout_pin_cap : 0.0;
  default_leakage_power_density : 0.0;
  default_cell_leakage_power : 0.0;
  lu_table_template (gbw_del_3_3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
""")
    o.append('    index_1 ("%s");\n' % ", ".join(fmt(s) for s in SLEWS))
    o.append('    index_2 ("%s");\n' % ", ".join(fmt(l) for l in LOADS))
    o.append("  }\n")
    for cell, pins, out, func, groups in CELLS:
        o.append("  cell (gbw_test_%s) {\n    area : 5.0;\n" % cell)
        for p, (cr, cf) in pins.items():
            o.append("    pin (%s) {\n      direction : input;\n      capacitance : %s;\n"
                     "      rise_capacitance : %s;\n      fall_capacitance : %s;\n    }\n"
                     % (p, fmt((cr + cf) / 2), fmt(cr), fmt(cf)))
        o.append('    pin (%s) {\n      direction : output;\n      function : "%s";\n'
                 "      max_capacitance : 0.2;\n" % (out, func))
        for related, sense, planes in groups:
            o.append('      timing () {\n        related_pin : "%s";\n        timing_sense : %s;\n'
                     "        timing_type : combinational;\n" % (related, sense))
            o.append(table("cell_rise", planes["rise"][0], False))
            o.append(table("cell_fall", planes["fall"][0], False))
            o.append(table("rise_transition", planes["rise"][1], False))
            o.append(table("fall_transition", planes["fall"][1], False))
            o.append(table("ocv_sigma_cell_rise", planes["rise"][2], True))
            o.append(table("ocv_sigma_cell_fall", planes["fall"][2], True))
            o.append(table("ocv_sigma_rise_transition", planes["rise"][3], True))
            o.append(table("ocv_sigma_fall_transition", planes["fall"][3], True))
            o.append("      }\n")
        o.append("    }\n  }\n")
    o.append("}\n")
    path = os.path.join(os.path.dirname(os.path.abspath(__file__)), "gbw_test_read_port.lib")
    with open(path, "w") as f:
        f.write("".join(o))


if __name__ == "__main__":
    main()
