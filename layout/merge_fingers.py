"""Merges the parallel fingers of an extracted netlist: merge_fingers.py MAGIC_NETLIST OUTPUT"""

# Magic gives one transistor a finger, which simulates about eight times
# slower. A merged device carries the summed width and junction areas with ng
# set to the finger count; the kit's model takes given areas as the whole
# device's. Capacitors, resistors and the rest are copied as they are.

import re
import sys

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def value(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match[1]) * SUFFIX.get(match[2] or "", 1.0)


def read_lines(path):
    lines = []
    with open(path) as source:
        for line in source:
            line = line.rstrip("\n")
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line)
    return lines


def main(source_path, target_path):
    lines = read_lines(source_path)
    header = [line for line in lines if line.lower().startswith(".subckt")]
    if len(header) != 1:
        sys.exit(f"{source_path}: expected one .subckt, found {len(header)}")

    groups, order, others = {}, [], []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*") or words[0].lower() in (".subckt", ".ends"):
            continue
        model = next((word for word in words[1:] if "=" not in word and word.startswith("sg13_")), None)
        if not words[0].upper().startswith("X") or model is None:
            others.append(line)
            continue
        drain, gate, source, bulk = words[1:5]
        if words[5] != model:
            sys.exit(f"{source_path}: unexpected transistor line: {line}")
        sizes = dict(word.split("=", 1) for word in words[6:])
        if "w" not in sizes or "l" not in sizes:
            sys.exit(f"{source_path}: transistor without w and l: {line}")
        key = (model, sizes["l"], gate, bulk, frozenset((drain, source)))
        if key not in groups:
            groups[key] = {"d": drain, "s": source, "w": 0.0, "ng": 0,
                           "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0, "extra": {}}
            order.append(key)
        merged = groups[key]
        swapped = drain != merged["d"]
        merged["w"] += value(sizes["w"])
        merged["ng"] += 1
        for name, other in (("ad", "as"), ("pd", "ps")):
            mine = name if not swapped else other
            theirs = other if not swapped else name
            merged[name] += value(sizes.get(mine, "0"))
            merged[other] += value(sizes.get(theirs, "0"))
        for name, text in sizes.items():
            if name not in ("w", "l", "ad", "as", "pd", "ps", "ng", "m"):
                merged["extra"][name] = text

    with open(target_path, "w") as target:
        target.write(f"* {header[0].split()[1]}, extracted by Magic through signoff extract, {sum(g['ng'] for g in groups.values())}"
                     f" fingers merged into {len(groups)} devices by layout/merge_fingers.py\n")
        target.write(header[0] + "\n")
        for number, key in enumerate(order):
            model, length, gate, bulk, _ = key
            merged = groups[key]
            extra = " ".join(f"{name}={text}" for name, text in merged["extra"].items())
            target.write(f"Xm{number} {merged['d']} {gate} {merged['s']} {bulk} {model} w={merged['w'] * 1e6:.6g}u l={length}"
                         f" ng={merged['ng']} ad={merged['ad']:.6g} as={merged['as']:.6g}"
                         f" pd={merged['pd']:.6g} ps={merged['ps']:.6g} {extra}".rstrip() + "\n")
        for line in others:
            target.write(line + "\n")
        target.write(".ends\n")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(*sys.argv[1:])
