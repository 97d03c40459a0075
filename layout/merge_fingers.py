#!/usr/bin/env python3
# ============================================================================
# merge_fingers.py   Extracted fingers merged into multi-finger devices
# ============================================================================

# Magic writes every finger of a drawn transistor as a device of its own,
# which doubles the PSP evaluations of the drawn core. Fingers with the same
# model, gate, body, length and pair of diffusion nets become one device with
# the summed width, junction areas and perimeters, and ng set to the count.

import re
import sys

MOSFETS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SUMMED  = ("w", "as", "ad", "ps", "pd")

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class NetlistError(ValueError):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([fpnum]?)", text.strip())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match[1]) * SCALE[match[2]]


def parse_device(line):
    words = line.split()
    names = [word for word in words[1:] if "=" not in word]
    if len(names) != 5:
        raise NetlistError(f"a transistor needs four nets and a model: {line!r}")
    params = {}
    for word in words[1:]:
        if "=" in word:
            key, text = word.split("=", 1)
            params[key.lower()] = text
    for key in SUMMED + ("l",):
        if key not in params:
            raise NetlistError(f"{key} missing: {line!r}")
    return words[0], names[:4], names[4], params


def merge(lines):
    out = []
    groups = {}
    order = []
    for line in lines:
        words = line.split()
        if not words or not words[0][0] in "Xx" or not any(model in words for model in MOSFETS):
            out.append(("line", line))
            continue
        name, (drain, gate, source, body), model, params = parse_device(line)
        pair = tuple(sorted((drain, source)))
        key = (model, gate, body, params["l"], pair, params.get("pre_layout"))
        if key not in groups:
            groups[key] = []
            order.append(key)
            out.append(("group", key))
        # A finger drawn the other way round swaps its drain and source terms.
        if (drain, source) != pair:
            params = dict(params, **{"as": params["ad"], "ad": params["as"],
                                     "ps": params["pd"], "pd": params["ps"]})
        groups[key].append((name, params))

    text = []
    for kind, item in out:
        if kind == "line":
            text.append(item)
            continue
        model, gate, body, length, (first, second), pre_layout = item
        fingers = groups[item]
        name = fingers[0][0]
        sums = {key: sum(number(params[key]) for _, params in fingers) for key in SUMMED}
        count = sum(int(params.get("ng", "1")) for _, params in fingers)
        fields = [f"{name} {first} {gate} {second} {body} {model}",
                  f"ad={sums['ad']:.6g} pd={sums['pd']:.6g} as={sums['as']:.6g} ps={sums['ps']:.6g}",
                  f"w={sums['w']:.6g} l={length} ng={count}"]
        if pre_layout is not None:
            fields.append(f"pre_layout={pre_layout}")
        text.append(" ".join(fields))
    return text


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: merge_fingers.py EXTRACTED MERGED")
    with open(argv[1]) as source:
        lines = source.read().splitlines()
    if any(line.startswith("+") for line in lines):
        raise NetlistError("continuation lines are not expected in an extracted netlist")
    merged = merge(lines)
    if not any(any(model in line.split() for model in MOSFETS) for line in merged):
        raise NetlistError(f"no transistor in {argv[1]}")
    with open(argv[2], "w") as target:
        target.write("\n".join(merged) + "\n")
    before = sum(1 for line in lines if any(model in line.split() for model in MOSFETS))
    after = sum(1 for line in merged if any(model in line.split() for model in MOSFETS))
    print(f"{argv[1]}: {before} transistors merged into {after}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except NetlistError as error:
        raise SystemExit(f"merge_fingers.py: {error}")
