"""Write the flboost Verilog models from a Liberty file (liberty-parser).

    make_verilog.py <typ.lib> <out.v>

One module per cell, in the Liberty file's order. Drivers: the pin function as a gate, and a
specify path whose (rise, fall) delays are the Liberty cell_rise / cell_fall at the index point
SPECIFY_SLEW_INDEX x SPECIFY_LOAD_INDEX of char/char.env (mid slew, 2 mm TopMetal2 load).
Tie cells assign their constant. Physical cells (no signal pins) are empty modules. Supply ports only with USE_POWER_PINS.
"""
import re
import sys

from liberty.parser import parse_liberty

from flboost_char import read_env, ROOT


def unq(v):
    return str(v).strip('"')


def main():
    libfile, out = sys.argv[1:3]
    ch = read_env(ROOT + "/char/char.env")
    si, lj = int(ch["SPECIFY_SLEW_INDEX"]), int(ch["SPECIFY_LOAD_INDEX"])
    with open(libfile) as f:
        lib = parse_liberty(f.read())
    name = unq(lib.args[0])
    L = ["// flboost Verilog models, written by char/make_verilog.py from %s. Do not edit." % name,
         "// Specify delays (ns) = Liberty cell_rise / cell_fall of %s at slew index %d," % (name, si),
         "// load index %d (0-based; the values are given next to each path)." % lj,
         "`timescale 1ns/1ps", ""]
    for cell in lib.get_groups("cell"):
        cname = unq(cell.args[0])
        pins = cell.get_groups("pin")
        ins = [unq(p.args[0]) for p in pins if unq(p["direction"]) == "input"]
        outs = [p for p in pins if unq(p["direction"]) == "output"]
        ports = ins + [unq(p.args[0]) for p in outs]
        L.append("`celldefine")
        L.append("module %s (%s" % (cname, ", ".join(ports)))
        L.append("`ifdef USE_POWER_PINS")
        L.append("  %sVDD, VSS" % (", " if ports else ""))
        L.append("`endif")
        L.append(");")
        L.append("`ifdef USE_POWER_PINS")
        L.append("  inout VDD, VSS;")
        L.append("`endif")
        if ins:
            L.append("  input %s;" % ", ".join(ins))
        for p in outs:
            x = unq(p.args[0])
            fn = unq(p["function"]).replace(" ", "")
            L.append("  output %s;" % x)
            if fn in ("0", "1"):
                # a tie: its constant, no timing
                L.append("  assign %s = 1'b%s;" % (x, fn))
                continue
            if re.fullmatch(r"\w+", fn):
                L.append("  buf (%s, %s);" % (x, fn))
            elif re.fullmatch(r"!\w+", fn):
                L.append("  not (%s, %s);" % (x, fn[1:]))
            else:
                L.append("  assign %s = %s;" % (x, fn.replace("!", "~").replace("*", "&").replace("+", "|")))
            L.append("  specify")
            for t in p.get_groups("timing"):
                a = unq(t["related_pin"])
                idx1 = t.get_group("cell_rise").get_array("index_1")[0]
                idx2 = t.get_group("cell_rise").get_array("index_2")[0]
                r = t.get_group("cell_rise").get_array("values")[si][lj]
                fa = t.get_group("cell_fall").get_array("values")[si][lj]
                L.append("    // slew %g ns, load %g pF" % (idx1[si], idx2[lj]))
                L.append("    (%s => %s) = (%.6g, %.6g);" % (a, x, r, fa))
            L.append("  endspecify")
        L.append("endmodule")
        L.append("`endcelldefine")
        L.append("")
    with open(out, "w") as f:
        f.write("\n".join(L))


if __name__ == "__main__":
    main()
