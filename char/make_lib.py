"""Assemble one flboost Liberty file from the raw ngspice measurements of char/bench_char.sp.in.

    make_lib.py <corner> <raw_dir> <lef> <out.lib>

Conventions (stated in the header of the file written):
- delays at 50 % of VDD, slews between 20 % and 80 %, stored as measured (slew_derate 1);
- internal energy (pJ) = supply energy of the half window - the supply's leakage of the states
  held + VDD/2 x the input's charge of the window (its DC leakage charge taken out) - VDD x the
  charge the load takes from the pull-up (~C*VDD^2 on a rising output). The half of the input's
  charge is the mean of what the VDD and the VSS leads carry: the charge a rising input pushes
  through a PMOS gate into VDD (an inverter's output falling) is returned on the other edge, so
  no edge of a cell that draws energy is negative, and the two edges of a cycle sum as before.
  STA adds 0.5*C*VDD^2 per output toggle as switching power, so a full cycle sums to the supply
  energy;
- input capacitance = input charge of a full input edge / VDD, the largest over the table;
- leakage per input state from a DC operating point, every lead's power: VDD's and the input's
  (the gates' leakage the input source feeds while high); cell_leakage_power is their mean.
Tie cells get their output's constant function and the leakage of the tie bench (DC).
Physical cells (tap, filler) get area, pg_pins and dont_use/dont_touch only.
"""
import os
import sys

from flboost_char import cell_list, corner, logic_table, tie_table


def fmt_area(a):
    # The LEF's SIZE product to the last digit (%.6g would round 166.9248 to 166.925).
    return ("%.6f" % a).rstrip("0").rstrip(".")


def fmt(v):
    # Fixed formatting so that two runs give byte-equal files.
    s = "%.6g" % v
    return "0" if s == "-0" else s


def read_raw(path, ns, nl):
    """leak: per input state (VDD's power W, the current into the input A); pts: the table's points."""
    leak, pts = {}, {}
    with open(path) as f:
        for line in f:
            w = line.split()
            if not w or w[0].startswith("#"):
                continue
            if w[0] == "leak":
                if len(w) != 4:
                    sys.exit("make_lib: %s: leakage line %r is not \"leak STATE P_VDD I_IN\"" % (path, line.strip()))
                leak[int(w[1])] = (float(w[2]), float(w[3]))
            elif w[0] == "pt":
                pts[(int(w[1]), int(w[2]))] = [float(x) for x in w[3:]]
    missing = [(i, j) for i in range(ns) for j in range(nl) if (i, j) not in pts]
    if missing or set(leak) != {0, 1}:
        sys.exit("make_lib: %s incomplete (missing %s)" % (path, missing[:5]))
    return leak, pts


def lef_areas(path):
    """MACRO name ... SIZE w BY h -> area in um^2."""
    areas, cur = {}, None
    with open(path) as f:
        for line in f:
            w = line.replace(";", " ").split()
            if len(w) >= 2 and w[0] == "MACRO":
                cur = w[1]
            elif cur and len(w) >= 4 and w[0] == "SIZE" and w[2] == "BY":
                areas[cur] = float(w[1]) * float(w[3])
    return areas


def table(name, tmpl, slews, loads, vals, ind):
    s = [ind + "%s (%s) {" % (name, tmpl),
         ind + '  index_1 ("%s");' % ", ".join(fmt(x) for x in slews),
         ind + '  index_2 ("%s");' % ", ".join(fmt(x) for x in loads),
         ind + "  values ( \\"]
    rows = ['"%s"' % ", ".join(fmt(v) for v in row) for row in vals]
    s += [ind + "    " + r + (", \\" if k < len(rows) - 1 else " \\") for k, r in enumerate(rows)]
    s += [ind + "  );", ind + "}"]
    return s


def leak_power(vdd, leak, st):
    """A state's leakage, every lead: VDD's power, and the input's (at VDD in state 1, at VSS's level in 0)."""
    p_vdd, i_in = leak[st]
    return p_vdd + (vdd * i_in if st == 1 else 0.0)


def driver_cell(cell, logic, c, leak, pts, area):
    vdd, slews, loads = c["vdd"], c["slews"], c["loads"]
    (pv0, ii0), (pv1, ii1) = leak[0], leak[1]
    lk0, lk1 = leak_power(vdd, leak, 0), leak_power(vdd, leak, 1)
    ns, nl = len(slews), len(loads)
    a, x = logic["input"], logic["output"]
    pos = logic["sense"] == "positive_unate"
    cr, cf, rt, ft, er, ef, cin_r, cin_f = ([[0.0] * nl for _ in range(ns)] for _ in range(8))
    for i in range(ns):
        for j in range(nl):
            td, tr, tb, tstop, d_r, d_f, s_r, s_f, qv1, qv2, qa1, qa2, ql1, ql2 = pts[(i, j)]
            # window 1: input rises at td+tr/2; window 2: input falls at tb+tr/2 (states 0 -> 1 -> 0).
            # Internal energy: the supply's, less its leakage over the states held, plus VDD/2
            # times the input's charge (the mean of the VDD and VSS leads' share of it; its DC
            # leakage charge over the states held taken out), less VDD times the charge the load
            # took from the pull-up (STA counts that as switching power); in the window where the
            # output falls, that is the rise before's unsettled rest. qa is the input source's
            # charge (negative: into the cell).
            t1 = td + tr / 2
            qin1 = -qa1 - ii0 * t1 - ii1 * (tb - t1)
            qin2 = -qa2 - ii1 * (tr / 2) - ii0 * (tstop - tb - tr / 2)
            e1 = -vdd * qv1 - pv0 * t1 - pv1 * (tb - t1) + 0.5 * vdd * qin1 - vdd * ql1
            e2 = -vdd * qv2 - pv1 * (tr / 2) - pv0 * (tstop - tb - tr / 2) + 0.5 * vdd * qin2 - vdd * ql2
            e_up, e_dn = (e1, e2) if pos else (e2, e1)
            # d_r, d_f: from the input's rise, fall. The output rises on the input's rise for a
            # positive-unate cell, on its fall for a negative-unate one.
            d_up, d_dn = (d_r, d_f) if pos else (d_f, d_r)
            cr[i][j], cf[i][j] = d_up * 1e9, d_dn * 1e9
            rt[i][j], ft[i][j] = s_r * 1e9, s_f * 1e9
            er[i][j] = e_up * 1e12
            ef[i][j] = e_dn * 1e12
            cin_r[i][j] = -qa1 / vdd * 1e12
            cin_f[i][j] = qa2 / vdd * 1e12
    c_r = max(max(r) for r in cin_r)
    c_f = max(max(r) for r in cin_f)
    L = ["  cell (%s) {" % cell,
         "    area : %s;" % fmt_area(area),
         "    cell_leakage_power : %s;" % fmt((lk0 + lk1) / 2 * 1e12),
         "    pg_pin (VDD) {", "      pg_type : primary_power;", "      voltage_name : VDD;", "    }",
         "    pg_pin (VSS) {", "      pg_type : primary_ground;", "      voltage_name : VSS;", "    }",
         "    leakage_power () {", '      when : "!%s";' % a, "      value : %s;" % fmt(lk0 * 1e12), "    }",
         "    leakage_power () {", '      when : "%s";' % a, "      value : %s;" % fmt(lk1 * 1e12), "    }",
         "    pin (%s) {" % a,
         "      direction : input;",
         "      related_power_pin : VDD;", "      related_ground_pin : VSS;",
         "      capacitance : %s;" % fmt(max(c_r, c_f)),
         "      rise_capacitance : %s;" % fmt(c_r),
         "      fall_capacitance : %s;" % fmt(c_f),
         "      max_transition : %s;" % fmt(c["max_transition"]),
         "    }",
         "    pin (%s) {" % x,
         "      direction : output;",
         "      related_power_pin : VDD;", "      related_ground_pin : VSS;",
         '      function : "%s";' % logic["function"],
         "      max_capacitance : %s;" % fmt(c["max_capacitance"]),
         "      timing () {",
         '        related_pin : "%s";' % a,
         "        timing_sense : %s;" % logic["sense"],
         "        timing_type : combinational;"]
    ind = "        "
    L += table("cell_rise", "delay_template", slews, loads, cr, ind)
    L += table("rise_transition", "delay_template", slews, loads, rt, ind)
    L += table("cell_fall", "delay_template", slews, loads, cf, ind)
    L += table("fall_transition", "delay_template", slews, loads, ft, ind)
    L += ["      }",
          "      internal_power () {",
          '        related_pin : "%s";' % a]
    L += table("rise_power", "energy_template", slews, loads, er, ind)
    L += table("fall_power", "energy_template", slews, loads, ef, ind)
    L += ["      }", "    }", "  }"]
    return L


def read_tie(path):
    """The tie bench's key-value file (sim/tie_bench.sh): its static power, W."""
    vals = {}
    with open(path) as f:
        for line in f:
            w = line.split()
            if len(w) >= 2:
                vals[w[0]] = w[1]
    if vals.get("verdict") != "pass" or "leak_W" not in vals:
        sys.exit("make_lib: %s: no passing tie bench" % path)
    return float(vals["leak_W"])


def tie_cell(cell, tie, c, leak, area):
    """A tie cell: its output's constant function, no timing; leakage from the tie bench."""
    return ["  cell (%s) {" % cell,
            "    area : %s;" % fmt_area(area),
            "    cell_leakage_power : %s;" % fmt(leak * 1e12),
            "    pg_pin (VDD) {", "      pg_type : primary_power;", "      voltage_name : VDD;", "    }",
            "    pg_pin (VSS) {", "      pg_type : primary_ground;", "      voltage_name : VSS;", "    }",
            "    pin (%s) {" % tie["output"],
            "      direction : output;",
            "      related_power_pin : VDD;", "      related_ground_pin : VSS;",
            '      function : "%s";' % tie["function"],
            "      max_capacitance : %s;" % fmt(c["max_capacitance"]),
            "    }",
            "  }"]


def physical_cell(cell, kind, area):
    L = ["  cell (%s) {" % cell,
         "    area : %s;" % fmt_area(area),
         "    dont_touch : true;",
         "    dont_use : true;"]
    if kind == "filler":
        L.append("    is_filler_cell : true;")
    L += ["    cell_leakage_power : 0;",
          "    pg_pin (VDD) {", "      pg_type : primary_power;", "      voltage_name : VDD;", "    }",
          "    pg_pin (VSS) {", "      pg_type : primary_ground;", "      voltage_name : VSS;", "    }",
          "  }"]
    return L


def main():
    cname, raw_dir, lef, out = sys.argv[1:5]
    c = corner(cname)
    # the spec's limits (config/corners.env) must lie on the tables: past an axis end STA extrapolates
    if c["max_transition"] > c["slews"][-1] or c["max_capacitance"] > c["loads"][-1]:
        sys.exit("make_lib: %s limits %g ns / %g pF past the table axes (%g ns, %g pF)"
                 % (cname, c["max_transition"], c["max_capacitance"], c["slews"][-1], c["loads"][-1]))
    logic = logic_table()
    ties = tie_table()
    areas = lef_areas(lef)
    # The library is named after its file (config/corners.sh makes the name; make may write
    # to <name>.lib.tmp first); the operating conditions drop the flboost_ prefix.
    lib = os.path.basename(out)
    lib = lib[:-4] if lib.endswith(".tmp") else lib
    lib = lib[:-4] if lib.endswith(".lib") else lib
    c["name"] = lib[len("flboost_"):] if lib.startswith("flboost_") else lib
    v = fmt(c["vdd"])
    L = ["/* %s: flboost large-RC-load drivers, IHP SG13G2, %s %s C %s V." % (lib, c["moslib"], fmt(c["temp"]), v),
         "   Written by char/make_lib.py from ngspice runs of char/bench_char.sp.in on the netlists",
         "   given to make (extracted, build/extract/<cell>/<cell>.rc.spice); regenerated by make all.",
         "   Delays 50 % -> 50 % of VDD; slews 20 % - 80 % as measured (slew_derate_from_library 1);",
         "   the bench ramps the input linearly over slew/0.6 (0 - 100 %). Settled states: every point",
         "   is measured on the second of two full input cycles, the first settling the history a",
         "   bootstrapped cell keeps on its boosted nodes; re-simulation (char/resim.sh) likewise",
         "   measures each edge after a full cycle.",
         "   Internal energy = supply energy - the supply's leakage + VDD/2 x the input's charge of",
         "   the edge (the mean of the VDD and VSS leads' share) - VDD x the load's charge from the",
         "   pull-up (STA counts 0.5*C*VDD^2 per toggle as switching power). Input cap = max over the",
         "   table of the input charge per edge / VDD. Leakage per input state from DC operating",
         "   points, every lead: VDD's and the input's. */",
         "library (%s) {" % lib,
         "  delay_model : table_lookup;",
         "  technology (cmos);",
         '  time_unit : "1ns";',
         '  voltage_unit : "1V";',
         '  current_unit : "1uA";',
         '  pulling_resistance_unit : "1kohm";',
         '  leakage_power_unit : "1pW";',
         "  capacitive_load_unit (1, pf);",
         "  nom_process : 1;",
         "  nom_temperature : %s;" % fmt(c["temp"]),
         "  nom_voltage : %s;" % v,
         "  voltage_map (VDD, %s);" % v,
         "  voltage_map (VSS, 0);",
         "  input_threshold_pct_rise : 50;",
         "  input_threshold_pct_fall : 50;",
         "  output_threshold_pct_rise : 50;",
         "  output_threshold_pct_fall : 50;",
         "  slew_lower_threshold_pct_rise : 20;",
         "  slew_lower_threshold_pct_fall : 20;",
         "  slew_upper_threshold_pct_rise : 80;",
         "  slew_upper_threshold_pct_fall : 80;",
         "  slew_derate_from_library : 1;",
         "  default_cell_leakage_power : 0;",
         "  default_input_pin_cap : 0;",
         "  default_output_pin_cap : 0;",
         "  default_inout_pin_cap : 0;",
         "  default_fanout_load : 1;",
         "  default_max_transition : %s;" % fmt(c["max_transition"]),
         "  default_max_capacitance : %s;" % fmt(c["max_capacitance"]),
         "  operating_conditions (%s) {" % c["name"],
         "    process : 1;",
         "    temperature : %s;" % fmt(c["temp"]),
         "    voltage : %s;" % v,
         "  }",
         "  default_operating_conditions : %s;" % c["name"]]
    for tmpl, kind in (("delay_template", "lu_table_template"), ("energy_template", "power_lut_template")):
        L += ["  %s (%s) {" % (kind, tmpl),
              "    variable_1 : %s;" % ("input_net_transition" if tmpl == "delay_template" else "input_transition_time"),
              "    variable_2 : total_output_net_capacitance;",
              '    index_1 ("%s");' % ", ".join(fmt(x) for x in c["slews"]),
              '    index_2 ("%s");' % ", ".join(fmt(x) for x in c["loads"]),
              "  }"]
    for cell, kind in cell_list():
        if cell not in areas:
            sys.exit("make_lib: %s not in %s" % (cell, lef))
        if kind in ("driver", "logic"):
            if cell not in logic:
                sys.exit("make_lib: %s %s has no input/output/logic in cells/CELLS" % (kind, cell))
            leak, pts = read_raw(os.path.join(raw_dir, cell + ".raw"), len(c["slews"]), len(c["loads"]))
            L += driver_cell(cell, logic[cell], c, leak, pts, areas[cell])
        elif kind == "tie":
            L += tie_cell(cell, ties[cell], c, read_tie(os.path.join(raw_dir, cell + ".raw")), areas[cell])
        elif kind in ("tap", "filler"):
            L += physical_cell(cell, kind, areas[cell])
        else:
            sys.exit("make_lib: kind %s of %s not handled" % (kind, cell))
    L.append("}")
    with open(out, "w") as f:
        f.write("\n".join(L) + "\n")


if __name__ == "__main__":
    main()
