#!/usr/bin/env python3
"""Supply current of each block in the power bench, beside the bench's own total."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORE = ROOT / "spice" / "anitrak_core.spice"
TOP = ROOT / "spice" / "anitrak.spice"
DECK = ROOT / "benches" / "power.sp"
SOURCE_PREFIX = "vblock_"
PATH_TO_CORE = "xdut.xcore"
LOG_ERRORS = re.compile(r"^(Error|ERROR)|Timestep too small|simulation\(s\) aborted|no such vector|Transient op",
                        re.MULTILINE)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SplitError(Exception):
    pass


def logical_lines(text):
    """SPICE lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def split_core(text, supply="vdd"):
    """The core subcircuit with each instance's supply pin on its own 0 V source: (netlist, instance names)."""
    lines = logical_lines(text)
    starts = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt anitrak_core ")]
    if len(starts) != 1:
        raise SplitError(f"{len(starts)} definitions of anitrak_core, one expected")
    start = starts[0]
    ends = [index for index in range(start, len(lines)) if lines[index].lower().startswith(".ends")]
    if not ends:
        raise SplitError("anitrak_core has no .ends")
    if supply not in lines[start].split()[2:]:
        raise SplitError(f"anitrak_core has no port {supply}")

    body, instances = [], []
    for line in lines[start + 1:ends[0]]:
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            body.append(line)
            continue
        if tokens[0][0].lower() != "x":
            if supply in tokens[1:]:
                raise SplitError(f"{tokens[0]} touches {supply} outside any block, so its current would be lost")
            body.append(line)
            continue
        name = tokens[0].lower()
        nodes = [token for token in tokens[1:-1] if "=" not in token]
        if supply not in nodes:
            body.append(line)
            continue
        pin = f"{supply}_{name}"
        tokens = [pin if token == supply else token for token in tokens]
        body.append(f"{SOURCE_PREFIX}{name} {supply} {pin} 0")
        body.append(" ".join(tokens))
        instances.append(name)
    if not instances:
        raise SplitError(f"no block of anitrak_core connects to {supply}")
    netlist = "\n".join([lines[start]] + body + [lines[ends[0]]]) + "\n"
    return netlist, instances


def split_top(top_text, core_netlist):
    """The top level with its core include replaced by the split core."""
    pattern = re.compile(r"^\.include\s+\S*anitrak_core\.spice\s*$", re.MULTILINE | re.IGNORECASE)
    if len(pattern.findall(top_text)) != 1:
        raise SplitError("the top level does not include anitrak_core.spice exactly once")
    return pattern.sub(lambda _: core_netlist.rstrip("\n"), top_text)


def split_deck(deck_text, top_netlist, instances, header, netlist, bench_folder):
    """The power deck on the split circuit, measuring each block's source over the bench's own window."""
    lines = deck_text.splitlines()
    out = [lines[0], f".include {header}", f".include {netlist}"]
    saved = measured = printed = closed = False
    # The split is printed before the deck's own first print, while the normal-mode run is still the
    # current plot: a later analysis (the test-mode run) would leave its vectors out of reach.
    split_print = "print isup vsupply " + " ".join(f"block_{name}" for name in instances)
    for line in lines[1:]:
        lowered = line.lower()
        if re.match(r"^\.include\s+\S*anitrak\.spice\s*$", lowered):
            out.append(top_netlist.rstrip("\n"))
            continue
        include = re.match(r"^\.include\s+([^/\s]\S*)\s*$", line, re.IGNORECASE)
        if include:
            out.append(f".include {Path(bench_folder, include.group(1)).resolve()}")
            continue
        if lowered.startswith(".control"):
            out += [line, "option num_threads=1"]
            continue
        if lowered.startswith(".endc"):
            if not printed:
                out.append(split_print)
                printed = True
            out.append(line)
            closed = True
            continue
        if measured and not printed and (lowered.startswith("print ") or re.match(r"^(tran|ac|op|dc|alter)\b", lowered)):
            out.append(split_print)
            printed = True
        if lowered.startswith("save "):
            sources = " ".join(f"i(v.{PATH_TO_CORE}.{SOURCE_PREFIX}{name})" for name in instances)
            out.append(f"{line} {sources}")
            saved = True
            continue
        window = re.match(r"^meas\s+tran\s+isup\s+avg\s+i\(vsup\)\s+(from=\S+\s+to=\S+)\s*$", line, re.IGNORECASE)
        out.append(line)
        if window:
            for name in instances:
                out.append(f"meas tran block_{name} avg i(v.{PATH_TO_CORE}.{SOURCE_PREFIX}{name}) {window.group(1)}")
            measured = True
    if not (saved and measured and closed):
        raise SplitError("the power deck lacks a save line, an average of i(vsup) with a window or .endc")
    return "\n".join(out) + "\n"


def read_printed(log_text, names):
    """Values that ngspice's print wrote as 'name = number', one per name."""
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*({NUMBER})\s*$", log_text, re.MULTILINE | re.IGNORECASE)
        if len(found) != 1:
            raise SplitError(f"{len(found)} printed values of {name}, one expected")
        values[name] = float(found[0])
    return values


def figures(values, instances):
    """Figures in mA and mW: each block, their sum, the total that the power bench reads, and the gap."""
    supply_current = -values["isup"]
    if not supply_current > 0:
        raise SplitError(f"the supply delivers no current (i(vsup) = {values['isup']:.6g} A)")
    voltage = values["vsupply"]
    result = {}
    for name in instances:
        result[f"{name}_ma"] = 1e3 * values[f"block_{name}"]
    blocks = sum(values[f"block_{name}"] for name in instances)
    result["sum_ma"] = 1e3 * blocks
    result["total_ma"] = 1e3 * supply_current
    result["sum_mw"] = 1e3 * blocks * voltage
    result["power_mw"] = 1e3 * supply_current * voltage
    result["split_error_pct"] = 100 * abs(blocks - supply_current) / supply_current
    return result


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"Error: {missing.args[0]} is not set")
        return 2
    try:
        core, instances = split_core(CORE.read_text())
        top = split_top(TOP.read_text(), core)
        deck = split_deck(DECK.read_text(), top, instances, header, netlist, DECK.parent)
        (folder / "power_split.sp").write_text(deck)

        run = subprocess.run(["ngspice", "-b", "power_split.sp"], cwd=folder, capture_output=True, text=True)
        log = run.stdout + run.stderr
        (folder / "power_split.log").write_text(log)
        if run.returncode != 0 or LOG_ERRORS.search(log):
            raise SplitError(f"ngspice failed on power_split.sp (exit {run.returncode}), see power_split.log")
        values = read_printed(log, ["isup", "vsupply"] + [f"block_{name}" for name in instances])
        for name, value in figures(values, instances).items():
            print(f"{name} = {value:.6f}")
    except (OSError, SplitError) as error:
        print(f"Error: {error}")
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
