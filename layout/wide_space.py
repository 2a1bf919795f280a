"""Space beside wide metal lines in the drawn core (rules M1.e, M1.f, Mn.e and Mn.f)

The kit's KLayout deck, which signoff's drc runs, draws these rules as a separation
between a metal and the same metal opened by half the width, with KLayout's default
shielding. It reports a narrow line too close to a wide one, but not two wide lines too
close to each other, such as two 1 um Metal2 bars 0.22 um apart over 3 um. This script
applies the same rules, with the kit's values, with shielding off.
"""
import json
import os
import sys

import klayout.db as db

from current_density import LAYERS, CheckError, read_gds

RULES_JSON = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout",
                          "tech", "drc", "rule_decks", "sg13g2_tech_default.json")

# (rule, metal, key in the kit's rule values)
RULES = [("M1.e", "Metal1", "M1_e"), ("M1.f", "Metal1", "M1_f")]
RULES += [("M%d.%s" % (n, r), "Metal%d" % n, "Mn_" + r) for n in range(2, 6) for r in "ef"]


def rule_values(path=RULES_JSON):
    """Each rule's (space, width, run) in um from the kit's rule values."""
    try:
        with open(path) as f:
            values = json.load(f)["drc_rules"]
        return {rule: (float(values[key]), float(values[key + "_w"]), float(values[key + "_cr"]))
                for rule, _, key in RULES}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise CheckError("cannot read the kit's rule values in %s: %s" % (path, error))


def places(layout, top, metal_name, space, width, run):
    """Places where a metal lies closer than space to a part of it wider than width, over more than run.

    Returns (x, y, gap) in um, one for each pair of facing edges, sorted."""
    index = layout.find_layer(LAYERS[metal_name], 0)
    if index is None:
        return []
    metal = db.Region(top.begin_shapes_rec(index))
    metal.merge()
    half = round(width / 2 / layout.dbu)
    wide = metal.sized(-half).sized(half)
    pairs = metal.separation_check(wide, round(space / layout.dbu), False, db.Metrics.Projection, None,
                                   round((run + 0.001) / layout.dbu), None, False)
    found = {}
    for pair in pairs.each():
        box = pair.bbox().to_dtype(layout.dbu)
        gap = pair.distance() * layout.dbu
        key = (round(box.center().x, 3), round(box.center().y, 3))
        found[key] = min(gap, found.get(key, gap))
    return sorted((x, y, gap) for (x, y), gap in found.items())


def check(path, rules_json=RULES_JSON, out=sys.stdout):
    """Print each rule's places; return {rule: places} for the rules that have any."""
    values = rule_values(rules_json)
    layout, top = read_gds(path)
    misses = {}
    for rule, metal, _ in RULES:
        space, width, run = values[rule]
        found = places(layout, top, metal, space, width, run)
        out.write("%-5s %-7s %.2f um beside a line wider than %.2f um over more than %.1f um: %d place%s\n"
                  % (rule, metal, space, width, run, len(found), "" if len(found) == 1 else "s"))
        for x, y, gap in found:
            out.write("      %.3f um at (%.3f, %.3f)\n" % (gap, x, y))
        if found:
            misses[rule] = found
    return misses


def main(argv):
    if len(argv) != 2:
        sys.stderr.write("usage: wide_space.py GDS\n")
        return 2
    try:
        misses = check(argv[1])
    except CheckError as error:
        print("wide metal space: error: %s" % error)
        return 1
    if misses:
        print("wide metal space: %d places too close, in %s"
              % (sum(len(found) for found in misses.values()), ", ".join(sorted(misses))))
        return 1
    print("wide metal space: no place closer than M1.e, M1.f, Mn.e or Mn.f allows")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
