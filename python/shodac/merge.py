"""Parallel fingers of the extracted core as one device each, so that a run evaluates every
transistor once rather than once a finger.

python3 -m shodac.merge EXTRACTED MERGED
"""
import re
import sys

MOSFET = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
HEADER = "* written by python/shodac/merge.py from {source}: parallel fingers joined, nothing else changed\n"


class MergeError(Exception):
    pass


def parse(line):
    fields = line.split()
    if len(fields) < 6 or not MOSFET.match(fields[5]):
        return None
    try:
        params = dict(field.split("=", 1) for field in fields[6:])
        width, length = float(params["w"]), params["l"]
        area = {key: float(params.get(key, 0)) for key in ("ad", "as", "pd", "ps")}
        fingers = int(float(params.get("nf", 1)))
    except (KeyError, ValueError):
        raise MergeError(f"unreadable device: {line}") from None
    if set(params) - {"w", "l", "ad", "as", "pd", "ps", "nf"}:
        raise MergeError(f"unexpected parameter in: {line}")
    name, drain, gate, source, body, model = fields[:6]
    return dict(name=name, drain=drain, gate=gate, source=source, body=body, model=model,
                w=width, l=length, nf=fingers, **area)


def merge(text):
    """Devices that share model, length, gate, body and both channel ends (in either order)
    become one device with the widths, fingers and junction areas added."""
    lines = text.splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise MergeError("no .subckt in the extracted netlist")
    groups, order = {}, []
    for line in lines:
        device = parse(line) if line[:1] in "xX" else None
        if device is None:
            order.append(line)
            continue
        ends = tuple(sorted((device["drain"], device["source"])))
        key = (device["model"], device["l"], device["gate"], device["body"], ends)
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append(device)
    if not groups:
        raise MergeError("no transistor in the extracted netlist")

    merged = []
    for item in order:
        if isinstance(item, str):
            merged.append(item)
            continue
        devices = groups[item]
        first = devices[0]
        total = {key: sum(device[key] for device in devices) for key in ("w", "nf", "ad", "as", "pd", "ps")}
        merged.append(f"{first['name']} {first['drain']} {first['gate']} {first['source']} {first['body']} {first['model']} "
                      f"ad={total['ad']:.6g} pd={total['pd']:.6g} as={total['as']:.6g} ps={total['ps']:.6g} "
                      f"w={total['w']:.6g} l={first['l']} nf={total['nf']}")
    return "\n".join(merged) + "\n", len(groups)


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__)
    source, target = argv[1:]
    with open(source) as handle:
        text = handle.read()
    merged, count = merge(text)
    with open(target, "w") as handle:
        handle.write(HEADER.format(source=source) + merged)
    print(f"{count} transistors after merging")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MergeError as error:
        raise SystemExit(f"merge: {error}")
