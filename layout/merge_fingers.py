# Parallel finger merge for extracted netlists

import re
import sys
from pathlib import Path

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
SIZES = ("as", "ad", "ps", "pd")
KEPT = ("pre_layout",)
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"unreadable value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def merge(lines):
    # group fingers by model, gate, bulk, length, width and their unordered diffusion pair
    groups = {}
    order = []
    others = []
    for line in lines:
        words = line.split()
        if not words or not words[0].upper().startswith("X") or len(words) < 6 or words[5] not in MOS:
            others.append(line)
            continue
        drain, gate, source, bulk, model = words[1:6]
        params = dict(word.split("=", 1) for word in words[6:])
        if "l" not in params or "w" not in params:
            raise ValueError(f"device without w or l: {line}")
        unknown = sorted(set(params) - set(SIZES) - set(KEPT) - {"l", "w"})
        if unknown:
            raise ValueError(f"device with {', '.join(unknown)}, which a merge would drop: {line}")
        key = (model, gate, bulk, params["l"], value(params["w"]), tuple(sorted((drain, source))))
        kept = {name: params[name] for name in KEPT if name in params}
        if key not in groups:
            groups[key] = {"drain": drain, "source": source, "count": 0, "area": {}, "perimeter": {}, "kept": kept}
            order.append(key)
        group = groups[key]

        # pass the other parameters through only where every finger agrees
        if kept != group["kept"]:
            raise ValueError(f"fingers of one device disagree on {kept} against {group['kept']}: {line}")
        group["count"] += 1

        # keep each diffusion's area and perimeter with its own net, since fingers alternate
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            group["area"][net] = group["area"].get(net, 0.0) + value(params.get(area, "0"))
            group["perimeter"][net] = group["perimeter"].get(net, 0.0) + value(params.get(perimeter, "0"))

    # write one device a group, its fingers as m copies of one finger
    # The kit's model divides its outer fringe capacitance by ng, so ten fingers as one device
    # with ng=10 held 14% less gate capacitance at 5 GHz than the ten fingers that Magic
    # extracts. m copies of one finger simulated exactly as the separate fingers.
    merged = []
    for index, key in enumerate(order):
        model, gate, bulk, length, width, _ = key
        group = groups[key]
        drain, source = group["drain"], group["source"]
        share = (0.5 if drain == source else 1.0) / group["count"]
        sizes = {
            "w": width,
            "as": group["area"][source] * share,
            "ad": group["area"][drain] * share,
            "ps": group["perimeter"][source] * share,
            "pd": group["perimeter"][drain] * share,
        }
        text = " ".join(f"{name}={number:.6g}" for name, number in sizes.items())
        kept = "".join(f" {name}={setting}" for name, setting in group["kept"].items())
        merged.append(f"XM{index} {drain} {gate} {source} {bulk} {model} {text} l={length} ng=1 m={group['count']}{kept}")
    return others, merged


def main(argv):
    if len(argv) != 3:
        print("usage: merge_fingers.py EXTRACTED.spice MERGED.spice", file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    lines = source.read_text().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        print(f"merge_fingers: {source} holds no subcircuit", file=sys.stderr)
        return 1
    others, merged = merge(lines)
    if not merged:
        print(f"merge_fingers: {source} holds no MOS device", file=sys.stderr)
        return 1

    # put the merged devices just before .ends
    end = next(i for i, line in enumerate(others) if line.lower().startswith(".ends"))
    text = others[:1] + [f"* parallel fingers merged by layout/merge_fingers.py from {source.name}"] + others[1:end] + merged + others[end:]
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(text) + "\n")
    count = sum(1 for line in lines if line.split() and line.split()[0].upper().startswith("X") and len(line.split()) > 5 and line.split()[5] in MOS)
    print(f"merge_fingers: {source.name}: {count} fingers into {len(merged)} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
