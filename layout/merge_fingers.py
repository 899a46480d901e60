"""Merge the fingers of Magic's extracted netlist into one device each: merge_fingers.py IN OUT."""

import re
import sys
from collections import OrderedDict

AREA_KEYS = ("ad", "as", "pd", "ps")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(Exception):
    pass


def number(text):
    """A SPICE number, with its scale suffix (1.18k, 2meg, 5u)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?", text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def join_continuations(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_mos(line):
    """(name, [d, g, s, b], model, parameters) of a MOS line, or None for any other line."""
    fields = line.split()
    if not fields or not fields[0][:1] in "Xx":
        return None
    model_at = next((i for i, field in enumerate(fields) if field.startswith("sky130_fd_pr__")), None)
    if model_at is None or "fet" not in fields[model_at]:
        return None
    if model_at != 5:
        raise NetlistError(f"a MOS line without four terminals: {line}")
    parameters = OrderedDict()
    for field in fields[model_at + 1:]:
        key, equals, value = field.partition("=")
        if not equals:
            raise NetlistError(f"a parameter without a value: {line}")
        parameters[key.lower()] = value
    for key in ("w", "l") + AREA_KEYS:
        if key not in parameters:
            raise NetlistError(f"a MOS line without {key}: {line}")
        number(parameters[key])
    if any(key in parameters for key in ("m", "mult", "nf")):
        raise NetlistError(f"a MOS line that is already merged: {line}")
    return fields[0], fields[1:5], fields[model_at], parameters


def merge(text):
    """The netlist with every set of parallel fingers (same gate, body, model, w and l, and the same pair of
    source and drain nets either way round) written as one device of the summed width with nf fingers.
    Each node's junction area and perimeter is the sum of what the fingers put on that node."""
    lines = join_continuations(text)
    groups = OrderedDict()
    places = []
    for line in lines:
        mos = parse_mos(line)
        if mos is None:
            places.append(line)
            continue
        name, (drain, gate, source, body), model, parameters = mos
        key = (gate, body, model, parameters["w"], parameters["l"], frozenset((drain, source)))
        if key not in groups:
            groups[key] = []
            places.append(key)
        groups[key].append((drain, source, parameters))

    merged = []
    for index, place in enumerate(places):
        if isinstance(place, str):
            merged.append(place)
            continue
        gate, body, model, width, length, _ = place
        fingers = groups[place]
        drain, source = fingers[0][0], fingers[0][1]
        total = dict.fromkeys(AREA_KEYS, 0.0)
        for finger_drain, _, parameters in fingers:
            same = finger_drain == drain
            total["ad"] += number(parameters["ad" if same else "as"])
            total["pd"] += number(parameters["pd" if same else "ps"])
            total["as"] += number(parameters["as" if same else "ad"])
            total["ps"] += number(parameters["ps" if same else "pd"])
        count = len(fingers)
        merged.append(
            f"XM{index} {drain} {gate} {source} {body} {model} "
            + " ".join(f"{key}={total[key]:.6g}" for key in AREA_KEYS)
            + f" w={number(width) * count:.6g} l={length} nf={count}"
        )
    return "\n".join(merged) + "\n"


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: merge_fingers.py IN OUT")
    try:
        with open(argv[1]) as handle:
            text = handle.read()
        if not re.search(r"^\.subckt", text, flags=re.M | re.I):
            raise NetlistError(f"{argv[1]} has no subcircuit")
        result = merge(text)
    except (OSError, NetlistError) as error:
        sys.exit(f"merge_fingers: {error}")
    with open(argv[2], "w") as handle:
        handle.write(result)


if __name__ == "__main__":
    main(sys.argv)
