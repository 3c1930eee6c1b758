"""Parallel fingers of an extracted netlist joined into one device"""

import re
import sys

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_\w+mos)\s+(.*)$", re.IGNORECASE)


def parameters(text):
    pairs = {}
    for item in text.split():
        name, sep, value = item.partition("=")
        if not sep or not value:
            raise ValueError(f"not a parameter: {item!r}")
        pairs[name.lower()] = value
    return pairs


def merge(text):
    """Join MOS fingers that are equal in every terminal and parameter into one device with m.

    Source and drain are interchangeable, so a finger drawn the other way round joins too, with its
    drain and source junctions exchanged. Fingers whose junctions differ stay apart: averaging them
    moved the pump's response by 0.3 %, because the junction model is not linear in area and
    perimeter. Every other line, the capacitors included, is kept as it is.
    """
    groups = {}
    lines = []
    for line in text.splitlines():
        match = MOS.match(line)
        if not match:
            lines.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        values = parameters(rest)
        if "m" in values or "w" not in values or "l" not in values:
            raise ValueError(f"finger without w and l, or already multiplied: {line}")

        # Turn the finger so that its ends are in name order
        if (drain, source) != tuple(sorted((drain, source))):
            drain, source = source, drain
            for one, other in (("ad", "as"), ("pd", "ps")):
                values[one], values[other] = values.get(other, "0"), values.get(one, "0")

        key = (drain, gate, source, bulk, model, tuple(values.items()))
        if key not in groups:
            groups[key] = [name, 0]
            lines.append(key)
        groups[key][1] += 1

    merged = []
    for line in lines:
        if not isinstance(line, tuple):
            merged.append(line)
            continue
        drain, gate, source, bulk, model, values = line
        name, count = groups[line]
        text_values = " ".join(f"{key}={value}" for key, value in values)
        merged.append(f"{name} {drain} {gate} {source} {bulk} {model} {text_values} m={count}")
    return "\n".join(merged) + "\n"


def main(source, target):
    text = open(source).read()
    devices = sum(1 for line in text.splitlines() if MOS.match(line))
    if devices == 0:
        sys.exit(f"{source}: no MOS device found")
    result = merge(text)
    joined = sum(1 for line in result.splitlines() if MOS.match(line))
    open(target, "w").write(result)
    print(f"{target}: {devices} MOS fingers joined into {joined} devices")


if __name__ == "__main__":
    main(*sys.argv[1:])
