#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# merge_extracted.py   parallel fingers of an extraction merged
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "build" / "extracted" / "cb_core.spice"
TARGET = ROOT / "build" / "extracted" / "cb_core.merged.spice"

MOS = re.compile(r"sg13_\w+_[np]mos", re.I)
RESISTORS = {"rppd", "rhigh", "rsil"}
# The kit's resistor models add a contact resistance (rzspec / w) and a head length at the ends
# of every instance. A merged chain carries the sum of its segments' values, so that the inner
# joints keep their resistance (70 ohm each on a 1 um rppd) and capacitance.
HEADS = {"rppd": (35e-6, 0.86e-6), "rhigh": (80e-6, 0.86e-6), "rsil": (4.5e-6, 0.86e-6)}
JOINED = {"l", "rzspec", "lhead"}
SUMMED = {"w", "ad", "as", "pd", "ps", "ng"}
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
GENERATED = re.compile(r"net_\S+")
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?", re.I)
UNITS = {"w": (1e-6, "u"), "l": (1e-6, "u"), "lhead": (1e-6, "u"), "pd": (1e-6, "u"), "ps": (1e-6, "u"), "ad": (1e-12, "p"), "as": (1e-12, "p")}


class MergeError(Exception):
    pass


@dataclass
class Element:
    name: str
    nodes: list
    model: str = ""
    params: dict = field(default_factory=dict)
    value: str = ""

    def text(self):
        words = [self.name, *self.nodes, *([self.model] if self.model else [])]
        words += [f"{key}={value}" for key, value in self.params.items()]
        return " ".join(words + ([self.value] if self.value else []))


def number(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(f"'{text}' is no number")
    return float(match.group(1)) * SCALES.get((match.group(2) or "").lower(), 1)


def spice(value, key):
    scale, suffix = UNITS.get(key, (1, ""))
    return "0" if value == 0 else f"{value / scale:.6g}{suffix}"


# ---------------------------------------------------------------- reading

def logical_lines(path):
    """(line number, text) with continuation lines joined to the line they continue."""
    lines = []
    for count, line in enumerate(path.read_text().splitlines(), start=1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        elif line.startswith("+"):
            raise MergeError(f"{path}:{count}: continuation with nothing to continue")
        else:
            lines.append((count, line))
    return lines


def element(words):
    letter = words[0][0].upper()
    if letter in "CR":
        if len(words) != 4:
            raise ValueError("a capacitor or resistor takes two nodes and a value")
        number(words[3])
        return Element(words[0], words[1:3], value=words[3])
    if letter != "X":
        raise ValueError(f"no element of kind {letter} is expected")
    first = next((n for n, word in enumerate(words) if "=" in word), len(words))
    if first < 3:
        raise ValueError("an instance needs a node and a model")
    params = {}
    for word in words[first:]:
        key, _, value = word.partition("=")
        if not key or not value or key.lower() in params:
            raise ValueError(f"'{word}' is no parameter")
        params[key.lower()] = value
    model, nodes = words[first - 1], words[1:first - 1]
    kind = "mos" if MOS.fullmatch(model) else "resistor" if model.lower() in RESISTORS else ""
    if kind == "mos" and (len(nodes) != 4 or not {"w", "l"} <= params.keys()):
        raise ValueError("a MOS takes four nodes, w and l")
    if kind == "resistor" and (len(nodes) != 3 or not {"w", "l"} <= params.keys()):
        raise ValueError("a resistor takes three nodes, w and l")
    for key in SUMMED | JOINED | {"b"}:
        if kind and key in params:
            number(params[key])
    return Element(words[0], nodes, model, params)


def read(path):
    """The header lines, the .subckt line's name and ports, and the elements in order."""
    path = Path(path)
    if not path.is_file():
        raise MergeError(f"no file {path}")
    header, subckt, elements, ended = [], None, [], False
    for count, line in logical_lines(path):
        words = line.split()
        if not words:
            continue
        try:
            if ended:
                raise ValueError("text after .ends")
            if words[0].startswith("*") or words[0].lower() == ".global":
                if subckt is None:
                    header.append(line)
                continue
            if words[0].lower() == ".subckt":
                if subckt is not None or len(words) < 2:
                    raise ValueError("one .subckt with a name is expected")
                subckt = (words[1], words[2:])
            elif words[0].lower() == ".ends":
                if subckt is None:
                    raise ValueError(".ends with no .subckt")
                ended = True
            elif subckt is None:
                raise ValueError("element before the .subckt line")
            else:
                elements.append(element(words))
        except ValueError as error:
            raise MergeError(f"{path}:{count}: cannot read '{line.strip()[:80]}': {error}") from None
    if not ended:
        raise MergeError(f"{path}: no .subckt ... .ends")
    return header, subckt, elements


# ---------------------------------------------------------------- MOS fingers

def finger_key(mos):
    drain, gate, source, bulk = mos.nodes
    fingers = number(mos.params.get("ng", "1"))
    others = tuple(sorted((key, value) for key, value in mos.params.items() if key not in SUMMED | {"l"}))
    width = f"{number(mos.params['w']) / fingers:.6g}"
    return mos.model.lower(), f"{number(mos.params['l']):.6g}", gate, bulk, frozenset((drain, source)), width, others


def merged_mos(fingers):
    first = fingers[0]
    totals = defaultdict(float)
    for finger in fingers:
        swapped = finger.nodes[0] != first.nodes[0]
        for key in SUMMED - {"ng", "w"}:
            totals[SWAPPED[key] if swapped else key] += number(finger.params.get(key, "0"))
        totals["w"] += number(finger.params["w"])
        totals["ng"] += number(finger.params.get("ng", "1"))
    params = dict(first.params)
    for key, total in totals.items():
        if key in params or key in ("w", "ng"):
            params[key] = f"{round(total)}" if key == "ng" else spice(total, key)
    return Element(first.name, list(first.nodes), first.model, params)


# ---------------------------------------------------------------- resistor chains

def chains(elements, kept):
    """Each chain of resistor segments as (segments in order, its two ends, its inner nodes)."""
    touches = defaultdict(list)
    for item in elements:
        if item.name[0].upper() != "C":
            for position, node in enumerate(item.nodes):
                touches[node].append((item, position))

    def key(segment):
        return segment.model.lower(), segment.nodes[2], tuple(sorted((k, v) for k, v in segment.params.items() if k not in JOINED))

    def straight(segment):
        return segment.model.lower() in RESISTORS and number(segment.params.get("b", "0")) == 0

    inner = set()
    for node, found in touches.items():
        if node in kept or not GENERATED.fullmatch(node) or len(found) != 2:
            continue
        (one, first), (other, second) = found
        if one is not other and straight(one) and straight(other) and first < 2 and second < 2 and key(one) == key(other):
            inner.add(node)

    result, used = [], set()
    for start in elements:
        ends = [node for node in start.nodes[:2] if node not in inner]
        if id(start) in used or start.model.lower() not in RESISTORS or len(ends) != 1:
            continue
        segments, passed, node = [start], [], ends[0]
        while True:
            walking = segments[-1]
            node = walking.nodes[1] if walking.nodes[0] == node else walking.nodes[0]
            if node not in inner:
                break
            passed.append(node)
            segments.append(next(item for item, _ in touches[node] if item is not walking))
        used.update(id(segment) for segment in segments)
        result.append((segments, (ends[0], node), passed))
    return result


# ---------------------------------------------------------------- merging

def merge(elements, ports, resistor_chains=False):
    """The elements with fingers merged and shorted dummies dropped, and with resistor_chains also
    the resistor chains, with the capacitors of their inner nodes moved to their ends."""
    placed, skipped, moved = {}, set(), {}

    groups = defaultdict(list)
    for item in elements:
        if MOS.fullmatch(item.model) and len(set(item.nodes)) > 1:
            groups[finger_key(item)].append(item)
    for fingers in groups.values():
        placed[id(fingers[0])] = merged_mos(fingers) if len(fingers) > 1 else fingers[0]
        skipped.update(id(finger) for finger in fingers[1:])
    dummies = [item for item in elements if MOS.fullmatch(item.model) and len(set(item.nodes)) == 1]
    skipped.update(id(dummy) for dummy in dummies)

    for segments, ends, passed in chains(elements, set(ports)) if resistor_chains else []:
        first = segments[0]
        contact, head = HEADS[first.model.lower()]
        defaults = {"l": "0", "rzspec": f"{contact:g}", "lhead": f"{head:g}"}
        params = dict(first.params)
        for key, default in defaults.items():
            params[key] = spice(sum(number(segment.params.get(key, default)) for segment in segments), key)
        placed[id(first)] = Element(first.name, [*ends, first.nodes[2]], first.model, params)
        skipped.update(id(segment) for segment in segments[1:])
        moved.update({node: ends for node in passed})

    result = []
    for item in elements:
        if id(item) in skipped:
            continue
        if item.name[0].upper() != "C" or not {*item.nodes} & moved.keys():
            result.append(placed.get(id(item), item))
            continue
        # A capacitor on a removed node is split evenly between the ends of its chain.
        shares = [[(end, 0.5) for end in moved[node]] if node in moved else [(node, 1.0)] for node in item.nodes]
        farads = number(item.value)
        pieces = [(a, b, farads * x * y) for a, x in shares[0] for b, y in shares[1]]
        result += [Element(f"{item.name}_{n}", [a, b], value=f"{value:.12g}") for n, (a, b, value) in enumerate(pieces, start=1)]

    # A dropped dummy may leave a net on capacitors alone, which ngspice needs a DC path from.
    wired = {node for item in result if item.name[0].upper() != "C" for node in item.nodes}
    loose = sorted({dummy.nodes[0] for dummy in dummies} - wired - set(ports) - {"0"})
    result += [Element(f"Rloose{n}", [node, "0"], value="1e15") for n, node in enumerate(loose)]
    return result


def write(path, header, subckt, elements):
    name, ports = subckt
    lines = [*header, "* generated by tools/merge_extracted.py from the extraction above, never edited",
             f".subckt {name} {' '.join(ports)}", *(item.text() for item in elements), f".ends {name}"]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merges the parallel fingers of an extracted netlist.")
    parser.add_argument("source", nargs="?", default=SOURCE, help="netlist from signoff extract")
    parser.add_argument("target", nargs="?", default=TARGET, help="merged netlist to write")
    # Resistor segments are kept as drawn by default. Rr's body capacitance, spread along its
    # segments, lags the ramp at FB by about 11 ns, and one merged resistor loses that lag.
    parser.add_argument("--merge-resistors", action="store_true", help="merge resistor chains too")
    args = parser.parse_args(argv)
    try:
        header, subckt, elements = read(args.source)
        merged = merge(elements, subckt[1], args.merge_resistors)
    except MergeError as error:
        print(f"merge_extracted: {error}", file=sys.stderr)
        return 1
    write(args.target, header, subckt, merged)
    before, after = (sum(bool(MOS.fullmatch(item.model)) for item in items) for items in (elements, merged))
    resistors = [sum(item.model.lower() in RESISTORS for item in items) for items in (elements, merged)]
    print(f"merge_extracted: {args.target}: {before} MOS to {after}, {resistors[0]} resistor segments to {resistors[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
