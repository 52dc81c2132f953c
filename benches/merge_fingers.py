#!/usr/bin/env python3
# ==========================================================================
# merge_fingers.py   one device for each set of parallel MOS fingers
# ==========================================================================
# python3 benches/merge_fingers.py IN.spice OUT.spice SCHEMATIC.spice
#
# Magic extracts each finger of a multi-finger MOS as its own transistor,
# which multiplies the compiled model's evaluations in every time point.
# Fingers with the same nets, model and length become one instance of one
# finger's mean width, junction areas and perimeters, multiplied by m, the
# finger count: the same single-finger devices in parallel. Not ng: the
# kit's model gives an ng-finger device less gate fringe capacitance than
# ng single fingers (cfrw divided by ng). Each instance takes the name of
# the schematic's device on the same nets, so that benches probe it as in
# the schematic. Every other line is kept.
import collections
import re
import sys

MOS = re.compile(r"^(X\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_(?:lv|hv)_[np]mos)\s+(.*)$", re.I)
SUM = ("w", "ad", "as", "pd", "ps")
UNIT = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text):
    m = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not m:
        sys.exit(f"merge_fingers: cannot read the value '{text}'")
    return float(m.group(1)) * UNIT.get(m.group(2), 1.0)


def merge(lines, names):
    out, groups = [], collections.OrderedDict()
    for line in lines:
        m = MOS.match(line.strip())
        if not m:
            if line.lower().startswith(".ends"):
                out.extend(emit(groups, names))
                groups.clear()
            out.append(line)
            continue
        name, d, g, s, b, model, rest = m.groups()
        par = dict(kv.split("=", 1) for kv in rest.split())
        if "ng" in par and par["ng"] != "1" or "m" in par and par["m"] != "1":
            out.append(line)                     # already merged: left alone
            continue
        if d > s:                                # source and drain are alike
            d, s = s, d
            par["ad"], par["as"] = par.get("as", "0"), par.get("ad", "0")
            par["pd"], par["ps"] = par.get("ps", "0"), par.get("pd", "0")
        key = (model.lower(), d, g, s, b, par["l"], par.get("pre_layout", "1"))
        grp = groups.setdefault(key, {"name": name, "n": 0, **{k: 0.0 for k in SUM}})
        grp["n"] += 1
        for k in SUM:
            grp[k] += value(par.get(k, "0"))
    return out


def schematic_names(path):
    """Schematic MOS by (model, drain and source, gate, bulk, length)."""
    names = collections.defaultdict(list)
    with open(path) as f:
        for line in f:
            m = MOS.match(line.strip())
            if m:
                name, d, g, s, b, model, rest = m.groups()
                par = dict(kv.split("=", 1) for kv in rest.split() if "=" in kv)
                names[(model.lower(), min(d, s), max(d, s), g, b, par.get("l"))].append(name)
    return names


def emit(groups, names):
    for (model, d, g, s, b, l, pre), grp in groups.items():
        match = names.get((model, d, s, g, b, l), [])
        if len(match) == 1:
            grp["name"] = match[0]
        n = grp["n"]
        if d == s:
            # both ends on one net: the junctions split evenly, since an
            # 'as' of 0 makes the kit's model compute its own
            for x, y in (("ad", "as"), ("pd", "ps")):
                grp[x] = grp[y] = (grp[x] + grp[y]) / 2
        yield (f"{grp['name']} {d} {g} {s} {b} {model} w={grp['w'] / n * 1e6:.6g}u l={l} ng=1 m={n}"
               f" ad={grp['ad'] / n * 1e12:.6g}p as={grp['as'] / n * 1e12:.6g}p"
               f" pd={grp['pd'] / n * 1e6:.6g}u ps={grp['ps'] / n * 1e6:.6g}u pre_layout={pre}\n")


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: merge_fingers.py IN.spice OUT.spice SCHEMATIC.spice")
    with open(sys.argv[1]) as f:
        lines = f.readlines()
    if not any(MOS.match(x.strip()) for x in lines):
        sys.exit(f"merge_fingers: no MOS in {sys.argv[1]}")
    out = merge(lines, schematic_names(sys.argv[3]))
    with open(sys.argv[2], "w") as f:
        f.writelines(out)


if __name__ == "__main__":
    main()
