"""Judge a DRC report (KLayout lyrdb) against the edge boxes of an edge table (test_drc.sh: from the marks; judge_boxes.txt) for one cell.
    python3 rule_items.py <report> <rule> <cell> <edges.txt>
(report: the lyrdb of run_drc.py, or one written for the test, report_*.xml beside this script)
Items are counted by their own <category> (the report lists every rule's name even when
clean, so a text search for the rule proves nothing). An item belongs to a box when a point
of its edge pair lies within 0.02 um of the box (cell coordinates, as the deck reports items
in the cell they are found in). Passes when every 'fail' box holds at least one item of the
rule, no 'pass' box holds any item, and no item of the rule lies elsewhere."""
import re
import sys
import xml.etree.ElementTree as ET

report, rule, cell, table = sys.argv[1:5]
rows = [line.split() for line in open(table) if line.strip() and not line.startswith("#")]
boxes = [(r[1], [float(v) for v in r[3:7]]) for r in rows if r[0] == cell]
if not boxes:
    sys.exit(f"rule_items: no row for {cell} in {table}")
NUM = r"(-?[0-9.]+(?:e-?[0-9]+)?)"
PT = re.compile(NUM + "," + NUM)


def near(pts, box, tol=0.02):
    x1, y1, x2, y2 = box
    return any(x1 - tol <= x <= x2 + tol and y1 - tol <= y <= y2 + tol for x, y in pts)


counts = [0] * len(boxes)
other = [0] * len(boxes)
elsewhere = 0
for item in ET.parse(report).getroot().iter("item"):
    cat = (item.findtext("category") or "").strip().strip("'")
    where = (item.findtext("cell") or "").split(":")[0]
    pts = [(float(x), float(y)) for v in item.iter("value") for x, y in PT.findall(v.text or "")]
    hit = False
    for k, (_, box) in enumerate(boxes):
        if where == cell and near(pts, box):
            hit = True
            if cat == rule:
                counts[k] += 1
            else:
                other[k] += 1
    if cat == rule and not hit:
        elsewhere += 1
bad = 0
for (expect, box), n, o in zip(boxes, counts, other):
    ok = n > 0 if expect == "fail" else n + o == 0
    bad += not ok
    print(f"{'ok  ' if ok else 'MISS'} {expect} box {box}: {n} {rule} items, {o} of other rules")
if elsewhere:
    print(f"MISS {elsewhere} {rule} items away from every box")
    bad += 1
sys.exit(1 if bad else 0)
