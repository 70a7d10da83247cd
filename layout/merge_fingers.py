#!/usr/bin/env python3
import argparse
import sys
from collections import OrderedDict

# Magic writes every finger of a drawn transistor as a device of its own, so the
# extracted core has seven times the schematic's transistors and simulates at
# twice the cost. Fingers in parallel (same gate, body, model, length and width,
# drain and source either way round) become one device with nf fingers. The
# junction areas and perimeters are summed on the net they sit on, and every
# other line, capacitors included, is kept as it was.

GEOMETRY = ("ad", "pd", "as", "ps", "w", "l")


class NetlistError(Exception):
    pass


def number(text, line):
    try:
        return float(text)
    except ValueError:
        raise NetlistError(f"not a number in: {line}") from None


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing before it")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines


def parse_transistor(line):
    words = line.split()
    if len(words) < 6:
        raise NetlistError(f"transistor with too few nodes: {line}")
    name, drain, gate, source, body, model = words[:6]
    values = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        key = key.lower()
        if not equals or key not in GEOMETRY:
            raise NetlistError(f"unexpected parameter {word} in: {line}")
        values[key] = number(value, line)
    missing = [key for key in GEOMETRY if key not in values]
    if missing:
        raise NetlistError(f"transistor without {', '.join(missing)}: {line}")
    return name, drain, gate, source, body, model, values


def is_transistor(line):
    words = line.split()
    return len(words) >= 6 and words[0][0] in "Xx" and "fet" in words[5].lower()


def format_value(value):
    return f"{value:.6g}"


def merge(text):
    groups = OrderedDict()
    out = []
    for line in logical_lines(text):
        if not is_transistor(line):
            out.append(line)
            continue
        name, drain, gate, source, body, model, values = parse_transistor(line)
        ends = tuple(sorted((drain, source)))
        key = (model, gate, body, ends, values["l"], values["w"])
        if key not in groups:
            groups[key] = {"name": name, "count": 0, "area": {}, "perimeter": {}}
            out.append(key)
        group = groups[key]
        group["count"] += 1
        for node, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            group["area"][node] = group["area"].get(node, 0.0) + values[area]
            group["perimeter"][node] = group["perimeter"].get(node, 0.0) + values[perimeter]

    lines = []
    for entry in out:
        if isinstance(entry, str):
            lines.append(entry)
            continue
        model, gate, body, (drain, source), length, width = entry
        group = groups[entry]
        count = group["count"]
        if drain == source:
            # a shorted dummy: both sides on one net
            area_d = area_s = group["area"][drain] / 2
            perimeter_d = perimeter_s = group["perimeter"][drain] / 2
        else:
            area_d, area_s = group["area"][drain], group["area"][source]
            perimeter_d, perimeter_s = group["perimeter"][drain], group["perimeter"][source]
        lines.append(
            f"{group['name']} {drain} {gate} {source} {body} {model}"
            f" ad={format_value(area_d)} pd={format_value(perimeter_d)}"
            f" as={format_value(area_s)} ps={format_value(perimeter_s)}"
            f" w={format_value(width * count)} l={format_value(length)} nf={count}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Merge parallel transistor fingers of an extracted netlist")
    parser.add_argument("source")
    parser.add_argument("target")
    args = parser.parse_args()
    try:
        with open(args.source) as handle:
            text = handle.read()
        if not any(is_transistor(line) for line in logical_lines(text)):
            raise NetlistError(f"no transistor in {args.source}")
        merged = merge(text)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    with open(args.target, "w") as handle:
        handle.write(merged)
    return 0


if __name__ == "__main__":
    sys.exit(main())
