#!/usr/bin/env python3
"""Capacitance of each net of an extracted netlist, its pieces summed, largest first."""
import collections, re, sys

UNITS = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}

def value(text):
    m = re.fullmatch(r"([-+0-9.eE]+)(meg|[afpnum]?)[a-zA-Z]*", text)
    if not m:
        raise ValueError(f"not a value: {text}")
    return float(m.group(1)) * UNITS.get(m.group(2).lower()[:1] if m.group(2) != "meg" else "", 1.0) * (1e6 if m.group(2) == "meg" else 1)

def main(argv):
    if len(argv) < 2:
        sys.exit("usage: net_caps.py NETLIST [N]")
    try:
        lines = open(argv[1]).read().splitlines()
    except OSError as error:
        sys.exit(f"net_caps: {argv[1]}: {error.strerror}")
    caps = collections.Counter()
    seen = 0
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0][0] not in "Cc" or words[0].lower().startswith(("cell", "c ")):
            continue
        if len(words) < 4:
            sys.exit(f"net_caps: {argv[1]}:{number}: a capacitor line without a value")
        try:
            farads = value(words[3].split("=")[-1])
        except ValueError as error:
            sys.exit(f"net_caps: {argv[1]}:{number}: {error}")
        seen += 1
        for node in words[1:3]:
            caps[re.sub(r"__.*", "", node).lower()] += farads
    if not seen:
        sys.exit(f"net_caps: {argv[1]}: no capacitor found")
    for net, farads in caps.most_common(int(argv[2]) if len(argv) > 2 else None):
        print(f"{net:24s} {farads * 1e15:8.2f} fF")

if __name__ == "__main__":
    main(sys.argv)
