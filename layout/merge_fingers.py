#!/usr/bin/env python3
import re
import sys

PARAM = re.compile(r"(\w+)=(\S+)")
SCALE = {"k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text):
    text = text.lower()
    if text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    return float(text)


# Magic extracts every gate stripe as its own transistor. Fingers with the same model, gate,
# bulk, length, finger width and channel nets become one device with the summed width and nf,
# as the schematic draws them, and each finger's junction areas follow its drain and source.
# Dummies (every terminal on one net) are dropped, and every capacitor and resistor is kept.
def merge(lines):
    groups = {}
    order = []
    kept = []

    for line in lines:
        fields = line.split()
        is_fet = (line.startswith("X") and len(fields) >= 6
                  and "fet" in fields[5] and "w=" in line)
        if not is_fet:
            kept.append(line)
            continue

        drain, gate, source, bulk, model = fields[1:6]
        params = {name: number(value) for name, value in PARAM.findall(line)}
        if drain == gate == source == bulk:
            continue

        first, second = sorted((drain, source))
        key = (model, gate, bulk, first, second, params["l"], params["w"])
        if key not in groups:
            groups[key] = {"nf": 0, "w": 0.0, "a1": 0.0, "p1": 0.0, "a2": 0.0, "p2": 0.0}
            order.append(key)
        group = groups[key]
        group["nf"] += 1
        group["w"] += params["w"]
        if drain == first:
            group["a1"] += params["ad"]
            group["p1"] += params["pd"]
            group["a2"] += params["as"]
            group["p2"] += params["ps"]
        else:
            group["a1"] += params["as"]
            group["p1"] += params["ps"]
            group["a2"] += params["ad"]
            group["p2"] += params["pd"]

    devices = []
    for index, key in enumerate(order):
        model, gate, bulk, first, second, length, _ = key
        group = groups[key]
        devices.append(
            f"XM{index} {first} {gate} {second} {bulk} {model} "
            f"ad={group['a1']:.6g} pd={group['p1']:.6g} as={group['a2']:.6g} ps={group['p2']:.6g} "
            f"w={group['w']:.6g} l={length:.6g} nf={group['nf']}")
    return kept, devices


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED.spice MERGED.spice")
    with open(sys.argv[1]) as handle:
        lines = handle.read().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        sys.exit(f"{sys.argv[1]}: no subcircuit")

    kept, devices = merge(lines)
    end = next(i for i, line in enumerate(kept) if line.lower().startswith(".ends"))
    output = kept[:end] + devices + kept[end:]
    with open(sys.argv[2], "w") as handle:
        handle.write("\n".join(output) + "\n")
    fingers = sum(1 for line in lines if line.startswith("X") and "fet" in line)
    print(f"{fingers} extracted transistors merged into {len(devices)} devices")


if __name__ == "__main__":
    main()
