"""Merge the fingers of each MOS transistor in a Magic extraction into one instance.

Magic extracts every gate finger as a transistor of its own, so the 128-finger header of pd_sw
becomes 128 PSP instances and the whole-chain transients run about twice as long. Fingers that
share model, gate, bulk, length and the same source and drain nets are written as one instance
with the summed width, junction areas and perimeters and ng set to their count. Every other line,
the parasitic capacitors among them, is copied unchanged.

usage: merge_fingers.py IN.spice OUT.spice
"""
import re
import sys

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_(?:lv|hv)_[np]mos)\s+(.*)$")
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise SystemExit(f"merge_fingers: cannot read the value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def parameters(text):
    pairs = [item.split("=", 1) for item in text.split()]
    if any(len(pair) != 2 for pair in pairs):
        raise SystemExit(f"merge_fingers: cannot read the parameters {text!r}")
    return dict(pairs)


def merge(lines):
    groups = {}
    order = []
    for number, line in enumerate(lines):
        match = MOS.match(line)
        if not match:
            order.append(("line", line))
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        values = parameters(rest)
        key = (model, gate, bulk, frozenset((drain, source)), values.get("l"), values.get("pre_layout"))
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "values": values, "count": 0,
                           "sums": dict.fromkeys(SUMMED, 0.0)}
            order.append(("mos", key))
        group = groups[key]
        group["count"] += int(values.get("ng", "1"))
        for field in SUMMED:
            if field in values:
                group["sums"][field] += value(values[field])

    out = []
    for kind, item in order:
        if kind == "line":
            out.append(item)
            continue
        group = groups[item]
        values = dict(group["values"])
        for field in SUMMED:
            if field in values:
                values[field] = f"{group['sums'][field]:.6g}"
        values["ng"] = str(group["count"])
        model, gate, bulk = item[0], item[1], item[2]
        text = " ".join(f"{field}={values[field]}" for field in values)
        out.append(f"{group['name']} {group['drain']} {gate} {group['source']} {bulk} {model} {text}")
    return out


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    with open(sys.argv[1]) as stream:
        lines = stream.read().split("\n")
    merged = merge(lines)
    with open(sys.argv[2], "w") as stream:
        stream.write("\n".join(merged))
    before = sum(1 for line in lines if MOS.match(line))
    after = sum(1 for line in merged if MOS.match(line))
    print(f"merge_fingers: {before} MOS instances written as {after}")


if __name__ == "__main__":
    main()
