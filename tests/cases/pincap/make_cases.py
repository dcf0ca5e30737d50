#!/usr/bin/env python3
# Writes the small cases of gate L11's tests (tests/pincap/test_pincap_gate.cpp) into this folder:
# written libraries of a made-up or4_2 cell (each input pin with capacitance, rise_capacitance,
# fall_capacitance and a timing group to X with a cell_rise table on the hd or4_2 tt grids),
# the independent results (independent_pincap.tsv) and the bench's run record (run.tsv) they
# belong to. The numbers are made up (not measured, not the kit's); rise and fall differ on every
# pin. Run: python3 make_cases.py
import os

HERE = os.path.dirname(os.path.abspath(__file__))
SLEWS = [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5]
LOADS = [0.0005, 0.00146035, 0.00426522, 0.0124574, 0.0363842, 0.106267, 0.310374]
CELL = "sky130_fd_sc_hd__or4_2"
SAMPLE_SET = "fnv1a64:0123456789abcdef"
# pin: (independent rise, independent fall), pF
INDEPENDENT = {
    "A": (0.00150, 0.00135),
    "B": (0.00172, 0.00161),
    "C": (0.00165, 0.00156),
    "D": (0.00158, 0.00148),
}
# The correct written values: the independent ones times 1.003 (well inside L11: 2 % or 0.05 fF).
WRITTEN_SCALE = 1.003


def fmt(x):
    return "%.10g" % x


def written_values():
    out = {}
    for p, (r, f) in INDEPENDENT.items():
        rr, ff = r * WRITTEN_SCALE, f * WRITTEN_SCALE
        out[p] = [(rr + ff) / 2, rr, ff]  # capacitance, rise_capacitance, fall_capacitance
    return out


def library(name, comment, values, cap_unit="pf", scale=1.0):
    o = []
    o.append("/* GuardbandWatch L11 test library: %s */" % comment)
    o.append("/* made by make_cases.py (tests/cases/pincap); made-up numbers */")
    o.append('library ("%s") {' % name)
    o.append('    capacitive_load_unit(1.0000000000, "%s");' % cap_unit)
    o.append('    time_unit : "1ns";')
    o.append('    voltage_unit : "1V";')
    o.append("    slew_derate_from_library : 1.0000000000;")
    o.append('    lu_table_template ("del_1_7_7") {')
    o.append('        variable_1 : "input_net_transition";')
    o.append('        variable_2 : "total_output_net_capacitance";')
    o.append('        index_1("1, 2, 3, 4, 5, 6, 7");')
    o.append('        index_2("1, 2, 3, 4, 5, 6, 7");')
    o.append("    }")
    o.append('    cell ("%s") {' % CELL)
    o.append("        area : 8.7584;")
    for p in "ABCD":
        c, r, f = values[p]
        o.append('        pin ("%s") {' % p)
        o.append("            capacitance : %s;" % fmt(c * scale))
        o.append('            direction : "input";')
        o.append("            fall_capacitance : %s;" % fmt(f * scale))
        o.append("            rise_capacitance : %s;" % fmt(r * scale))
        o.append("        }")
    o.append('        pin ("X") {')
    o.append('            direction : "output";')
    o.append('            function : "(A) | (B) | (C) | (D)";')
    loads = [x * (1000.0 if cap_unit == "ff" else 1.0) for x in LOADS]
    for p in "ABCD":
        o.append("            timing () {")
        o.append('                related_pin : "%s";' % p)
        o.append('                timing_sense : "positive_unate";')
        o.append('                timing_type : "combinational";')
        o.append('                cell_rise ("del_1_7_7") {')
        o.append('                    index_1("%s");' % ", ".join(fmt(s) for s in SLEWS))
        o.append('                    index_2("%s");' % ", ".join(fmt(c) for c in loads))
        rows = []
        for s in SLEWS:
            rows.append('"' + ", ".join(fmt(0.05 + 0.15 * s + 3.5 * c) for c in LOADS) + '"')
        o.append("                    values(" + ", \\\n                        ".join(rows) + ");")
        o.append("                }")
        o.append("            }")
    o.append("        }")
    o.append("    }")
    o.append("}")
    return "\n".join(o) + "\n"


def write(name, text):
    with open(os.path.join(HERE, name), "w") as f:
        f.write(text)


def main():
    w = written_values()
    write("written.lib", library("gbw_l11_test", "the correct library (pF)", w))
    write("written_ff_unit.lib",
          library("gbw_l11_test_ff", "the correct values written in fF under a capacitive_load_unit of 1 ff "
                  "(loads of the grids in fF too)", w, cap_unit="ff", scale=1000.0))
    write("written_ff_values_pf_unit.lib",
          library("gbw_l11_test_fault_ff", "planted fault: the pin capacitance written in fF while the unit "
                  "says pF", w, scale=1000.0))
    swapped = dict(w)
    c, r, f = w["A"]
    swapped["A"] = [c, f, r]
    write("written_swapped_rise_fall.lib",
          library("gbw_l11_test_fault_swap", "planted fault: rise_capacitance and fall_capacitance of pin A "
                  "swapped (they differ by 10 %)", swapped))
    o = ["# GuardbandWatch independent pin capacitance (a test case of gate L11: made-up numbers, the",
         "# format of docs/formats.md, \"Independent pin capacitance\"; made by make_cases.py)",
         "run\tcell\t%s" % CELL, "run\tcorner\ttt", "run\tsamples\t100", "run\tseed\t20261217",
         "run\tsample_set\t%s" % SAMPLE_SET,
         "pin\tedge\tn\tmean_pf\tsigma_pf\tslew_ns\tload_pf"]
    for p in "ABCD":
        r, f = INDEPENDENT[p]
        o.append("%s\trise\t100\t%s\t%s\t%s\t%s" % (p, fmt(r), fmt(r * 0.01), fmt(SLEWS[3]), fmt(LOADS[3])))
        o.append("%s\tfall\t100\t%s\t%s\t%s\t%s" % (p, fmt(f), fmt(f * 0.01), fmt(SLEWS[3]), fmt(LOADS[3])))
    write("independent_pincap.tsv", "\n".join(o) + "\n")
    write("run.tsv", "\n".join([
        "# GuardbandWatch run record (a test case of gate L11: the format of docs/formats.md, \"Run record\")",
        "key\tvalue", "cell\t%s" % CELL, "library\thd", "corner\ttt", "arc\tA>X", "samples\t100",
        "seed\t20261217", "sample_set\t%s" % SAMPLE_SET]) + "\n")


if __name__ == "__main__":
    main()
