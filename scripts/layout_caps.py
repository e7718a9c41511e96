"""Print the wiring capacitance of the extracted core, by net."""
import collections
import re
import sys

SCALE = {"f": 1.0, "a": 1e-3, "p": 1e3}


def farads(text):
    match = re.match(r"([0-9.eE+-]+)([a-zA-Z]*)", text)
    value = float(match.group(1))
    unit = match.group(2).lower()
    return value * SCALE[unit[0]] if unit else value * 1e15


def main(path, nets):
    total = collections.Counter()
    pairs = collections.Counter()
    for line in open(path):
        fields = line.split()
        if len(fields) >= 4 and fields[0][0] in "cC":
            value = farads(fields[3])
            total[fields[1]] += value
            total[fields[2]] += value
            pairs[tuple(sorted(fields[1:3]))] += value
    for net in nets:
        worst = sorted(((v, k) for k, v in pairs.items() if net in k), reverse=True)[:5]
        shares = ", ".join(f"{k[0] if k[1] == net else k[1]} {v:.1f}" for v, k in worst)
        print(f"{net:8s} {total[net]:6.1f} fF  ({shares})")
    print(f"all wiring {sum(pairs.values()):.0f} fF")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2:] or ["bbp", "bbn", "tp", "tn", "dp", "dn", "gp", "gn", "sp", "sn", "lop_g", "lon_g"])
