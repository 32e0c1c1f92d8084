"""Extracted wiring capacitance of the three sharing nodes of the DAC (C1 top, vdac, Cd top).

Only capacitor elements count; the switches' junctions are in their device models. The share
switch's own coupling from c1top to vdac kicks the floating vdac whenever C1 is discharged and
charged, which acts as if that capacitance were moved from C2 to C1, so vdac is compared with
c1top after twice the coupling is taken off its total."""
import os
import sys

NODES = {"c1_ff": "xdac_c1top", "vdac_ff": "xdac_vdac", "cd_ff": "xdac_cdtop"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text):
    """A SPICE number such as 1.5e-15, 1.5f or 1.5fF, in farads."""
    lower = text.lower()
    if lower.endswith("ff"):
        lower = lower[:-1]
    if lower[-1:] in SCALE:
        return float(lower[:-1]) * SCALE[lower[-1]]
    return float(lower)


def node_capacitance(lines, nodes):
    """Sum, for each node, of every capacitor with a terminal on it, in farads."""
    totals = {node: 0.0 for node in nodes}
    touched = set()
    capacitors = 0
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0][0] not in "cC":
            continue
        if len(fields) < 4:
            raise ValueError(f"line {number}: capacitor without a value")
        try:
            farads = value(fields[3])
        except ValueError:
            raise ValueError(f"line {number}: unreadable capacitance {fields[3]!r}") from None
        capacitors += 1
        if fields[1] == fields[2]:
            continue
        for terminal in fields[1:3]:
            if terminal in totals:
                totals[terminal] += farads
                touched.add(terminal)
    if not capacitors:
        raise ValueError("the netlist holds no capacitor")
    absent = [node for node in nodes if node not in touched]
    if absent:
        raise ValueError(f"no capacitance on {', '.join(absent)}")
    return totals


def coupling(lines, first, second):
    """Sum of the capacitors between two nodes, in farads."""
    total = 0.0
    for line in lines:
        fields = line.split()
        if len(fields) >= 4 and fields[0][0] in "cC" and {fields[1], fields[2]} == {first, second}:
            total += value(fields[3])
    return total


def main():
    path = os.environ.get("SIGNOFF_NETLIST", "")
    try:
        with open(path) as netlist:
            lines = netlist.readlines()
        totals = node_capacitance(lines, NODES.values())
        shared = coupling(lines, NODES["c1_ff"], NODES["vdac_ff"])
    except (OSError, ValueError) as problem:
        print(f"Error: {problem}", file=sys.stderr)
        return 1
    figures = {name: totals[node] * 1e15 for name, node in NODES.items()}
    for name, femtofarads in figures.items():
        print(f"{name} = {femtofarads:.4f}")
    effective = dict(figures, vdac_ff=figures["vdac_ff"] - 2 * shared * 1e15)
    print(f"coupling_ff = {shared * 1e15:.4f}")
    print(f"vdac_effective_ff = {effective['vdac_ff']:.4f}")
    print(f"difference_ff = {max(effective.values()) - min(effective.values()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
