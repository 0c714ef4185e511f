"""Wiring capacitance per net of an extracted netlist: python3 layout/net_caps.py NETLIST [NET ...]"""
import collections
import sys

total = collections.Counter()
with open(sys.argv[1]) as netlist:
    for line in netlist:
        if line[:2].lower() == "cw":
            _, a, b, value = line.split()[:4]
            total[a] += float(value)
            total[b] += float(value)

for net in sys.argv[2:] or sorted(n for n in total if not n.startswith("net_")):
    print(f"{net:8s} {total[net] * 1e15:7.2f} fF")
