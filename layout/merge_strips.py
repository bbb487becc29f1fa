"""Merge each series chain of res_xhigh_po strips in Magic's extracted netlist into one kit device."""

import argparse
import re
import sys
from collections import defaultdict

STRIP = re.compile(r"sky130_fd_pr__res_xhigh_po_(\d)p(\d\d)$", re.I)
BODY = re.compile(r"\{\(\s*([\d.]+)\s*-\s*([\d.]+)\s*\)\s*\*\s*tc_res\s*\}$", re.I)
LENGTH = re.compile(r"\{\s*([\d.]+)\s*\+\s*(\d+)\s*\*\s*l_body\s*\}$", re.I)


class Refused(Exception):
    pass


def spice_lines(path):
    """Lines with comments dropped and continuations joined, each with its line number."""
    lines = []
    for number, raw in enumerate(open(path), 1):
        text = raw.split(";")[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise Refused(f"{path}:{number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:].strip())
        else:
            lines.append((number, text.strip()))
    return lines


def subcircuit(path, cell):
    """The ports, body lines and parameters of .subckt cell."""
    body, ports, header, inside = [], None, [], False
    for number, text in spice_lines(path):
        words = split(text)
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            ports = [word for word in words[2:] if "=" not in word]
            header = [word for word in words[2:] if "=" in word]
            inside = True
        elif words[0].lower() == ".ends" and inside:
            return ports, body, header
        elif inside:
            body.append((number, text))
    raise Refused(f"{path}: no complete .subckt {cell}")


def split(text):
    """Words of a SPICE line, with a braced expression kept whole."""
    return re.findall(r"(?:\{[^}]*\}|\S)+", re.sub(r"\s*=\s*", "=", text))


def values(words):
    return {key.lower(): value for key, value in (word.split("=", 1) for word in words if "=" in word)}


def read_schematic(path, cell):
    """The restoration's .param lines and each resistor: nodes, model, width, strips, head."""
    _, body, header = subcircuit(path, cell)
    params, resistors = {}, {}
    for number, text in body:
        spaced = re.sub(r"\s*=\s*", "=", text)
        words = split(text)
        if words[0].lower() == ".param":
            for name, expression in re.findall(r"(\w+)=(\{[^}]*\}|\S+)", spaced[len(words[0]):]):
                params[name.lower()] = (name, expression)
        elif words[0][0] in "Xx" and "res_xhigh_po" in text.lower():
            given = values(words)
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) != 4 or "l" not in given or "w" not in given:
                raise Refused(f"{path}:{number}: cannot read the resistor '{text}'")
            match = LENGTH.match(given["l"])
            if not match:
                raise Refused(f"{path}:{number}: l of {words[0]} is not of the form {{HEAD + N*l_body}}")
            resistors[words[0]] = {"nodes": nodes[:3], "model": nodes[3], "w": float(given["w"]),
                                   "head": float(match[1]), "strips": int(match[2])}
    if "l_body" not in params:
        raise Refused(f"{path}: .subckt {cell} has no .param l_body")
    if [word.lower() for word in header] != ["tc_res=1"]:
        raise Refused(f"{path}: .subckt {cell} must take tc_res=1 and nothing else as its parameter")
    params["header"] = ("header", " ".join(header))
    if not BODY.match(params["l_body"][1]):
        raise Refused(f"{path}: l_body is not of the form {{(LENGTH - HEAD)*tc_res}}")
    if not resistors:
        raise Refused(f"{path}: .subckt {cell} has no res_xhigh_po")
    return params, resistors


def read_extraction(path, cell):
    ports, body, header = subcircuit(path, cell)
    if header:
        raise Refused(f"{path}: Magic's .subckt {cell} has parameters {' '.join(header)}")
    strips, others, capacitors, wires = [], [], [], []
    for number, text in body:
        words = split(text)
        letter = words[0][0].upper()
        if letter == "X":
            nodes = [word for word in words[1:] if "=" not in word]
            match = STRIP.match(nodes[-1]) if nodes else None
            if match:
                given = values(words)
                width = float(f"{match[1]}.{match[2]}")
                if len(nodes) != 4 or "l" not in given or float(given.get("w", width)) != width:
                    raise Refused(f"{path}:{number}: cannot read the strip '{text}'")
                strips.append({"name": words[0], "ends": [n.lower() for n in nodes[:2]], "sub": nodes[2].lower(),
                               "nodes": nodes[:3], "w": width, "l": float(given["l"])})
            else:
                others.append((words, text))
        elif letter == "C" and len(words) == 4:
            try:
                capacitors.append((words[1].lower(), words[2].lower(), float(words[3])))
            except ValueError:
                raise Refused(f"{path}:{number}: cannot read the capacitor '{text}'") from None
        elif letter == "R" and len(words) == 4:
            wires.append((words, text))
        else:
            raise Refused(f"{path}:{number}: cannot read '{text}'")
    return ports, strips, others, capacitors, wires


def chains(ports, strips, others, wires):
    """Series chains of strips: (first end, last end, strips in order, inner nodes in order)."""
    uses = defaultdict(list)
    for index, strip in enumerate(strips):
        for end in strip["ends"]:
            uses[end].append(index)
    fixed = {port.lower() for port in ports}
    for words, _ in others + wires:
        fixed |= {word.lower() for word in words[1:] if "=" not in word}
    inner = {net for net, users in uses.items() if len(users) == 2 and net not in fixed}

    found, seen = [], set()
    for index, strip in enumerate(strips):
        if index in seen:
            continue
        a, b = strip["ends"]
        if a == b:
            if a in inner:
                raise Refused(f"strip {strip['name']} is shorted on the inner node {a}")
            seen.add(index)
            continue
        if a in inner and b in inner:
            continue
        start = a if a not in inner else b
        order, nodes, net, current = [], [], start, index
        while True:
            seen.add(current)
            order.append(current)
            ends = strips[current]["ends"]
            net = ends[1] if ends[0] == net else ends[0]
            if net not in inner:
                break
            nodes.append(net)
            current = next((user for user in uses[net] if user != current), None)
            if current is None or current in seen:
                raise Refused(f"the chain from {start} cannot be followed past {net}")
        found.append((start, net, order, nodes))
    if len(seen) != len(strips):
        lost = [strips[i]["name"] for i in range(len(strips)) if i not in seen]
        raise Refused(f"strips that belong to no chain with an outer end: {' '.join(lost[:5])}")
    return found


def match_chains(found, strips, resistors):
    """The schematic's resistor for each chain, by its two end nets and its substrate node."""
    merged = {}
    for start, finish, order, nodes in found:
        subs = {strips[i]["sub"] for i in order}
        widths = {strips[i]["w"] for i in order}
        if len(subs) != 1 or len(widths) != 1:
            raise Refused(f"the chain {start}-{finish} mixes substrate nodes or widths")
        key = ({start, finish}, subs.pop(), widths.pop())
        names = [name for name, r in resistors.items()
                 if ({n.lower() for n in r["nodes"][:2]}, r["nodes"][2].lower(), r["w"]) == key]
        if len(names) != 1:
            raise Refused(f"the chain {start}-{finish} of {len(order)} strips matches {len(names)} resistors of the schematic")
        name = names[0]
        if name in merged:
            raise Refused(f"two chains match {name}")
        if len(order) != resistors[name]["strips"]:
            raise Refused(f"{name} has {len(order)} strips in the layout and {resistors[name]['strips']} in the schematic")
        merged[name] = (start, finish, order, nodes)
    missing = sorted(set(resistors) - set(merged))
    if missing:
        raise Refused(f"no chain in the layout for {' '.join(missing)}")
    return merged


# A capacitor on a chain's inner node moves to the chain's two ends in proportion to the node's
# place along the chain. The part that lands on one net at both ends carries no charge and drops.
def spread(capacitors, merged):
    place = {}
    for start, finish, order, nodes in merged.values():
        count = len(order)
        for k, node in enumerate(nodes, 1):
            place[node] = [(start, 1 - k / count), (finish, k / count)]
    total = defaultdict(float)
    for a, b, farads in capacitors:
        for x, share_x in place.get(a, [(a, 1.0)]):
            for y, share_y in place.get(b, [(b, 1.0)]):
                if x != y:
                    total[tuple(sorted((x, y)))] += farads * share_x * share_y
    return total


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", help="Magic's netlist from signoff extract")
    parser.add_argument("--schematic", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    params, resistors = read_schematic(args.schematic, args.cell)
    ports, strips, others, capacitors, wires = read_extraction(args.extracted, args.cell)
    if not strips:
        raise Refused(f"{args.extracted}: no res_xhigh_po strip")
    merged = match_chains(chains(ports, strips, others, wires), strips, resistors)

    lengths = {strips[i]["l"] for _, _, order, _ in merged.values() for i in order}
    if len(lengths) != 1:
        raise Refused(f"strips of different drawn lengths: {sorted(lengths)}")
    length = lengths.pop()
    drawn, head = (float(part) for part in BODY.match(params["l_body"][1]).groups())
    if {r["head"] for r in resistors.values()} != {head}:
        raise Refused("the schematic's resistors and its l_body disagree on the head length")
    # The generator centres each strip's body on Magic's 5 nm grid, so a length with an odd
    # number of grid steps in its body comes out one step longer.
    if abs(length - drawn) > 0.0051:
        raise Refused(f"the strips are {length:g} um in the layout and {drawn:g} um in the schematic")

    inner = {node for _, _, _, nodes in merged.values() for node in nodes}
    for words, text in wires:
        if inner & {word.lower() for word in words[1:3]}:
            raise Refused(f"'{text}' ends on an inner node of a chain")
    total = spread(capacitors, merged)
    before = sum(farads for a, b, farads in capacitors if a != b)
    after = sum(total.values())

    # Magic's own spelling of each net, as the other devices use it
    spelling = {}
    for words, _ in others + wires:
        spelling.update({word.lower(): word for word in words[1:] if "=" not in word})
    spelling.update({port.lower(): port for port in ports})
    named = lambda net: spelling.get(net, net)

    lines = [f"* {args.cell}: generated by layout/merge_strips.py from {args.extracted} (Magic), "
             f"{len(strips)} strips merged into {len(merged)} devices",
             f"* wiring {after * 1e15:.4g} fF of Magic's {before * 1e15:.4g} fF; "
             "the rest joined a chain's inner node to the end it merges into",
             "* tc_res, the resistor coefficient at the deck's temperature, comes from the instance, as for the schematic.",
             f".subckt {args.cell} {' '.join(ports)} {params['header'][1]}",
             f".param {params['l_body'][0]} = {{({length:g} - {head:g})*tc_res}}"]
    lines += [text for _, text in others]
    for name, (start, finish, order, _) in merged.items():
        resistor = resistors[name]
        first, second = (n.lower() for n in resistor["nodes"][:2])
        if (first, second) != (start, finish):
            start, finish = finish, start
        lines.append(f"{name} {named(start)} {named(finish)} {resistor['nodes'][2]} {resistor['model']} "
                     f"w={resistor['w']:g} l={{{head:g} + {len(order)}*l_body}}")
    lines += [text for _, text in wires]
    lines += [f"Cw{n} {named(a)} {named(b)} {farads:.6g}" for n, ((a, b), farads) in enumerate(sorted(total.items()))]
    lines += [f".ends {args.cell}", ""]
    with open(args.out, "w") as handle:
        handle.write("\n".join(lines))
    counts = ", ".join(f"{name} {len(chain[2])}" for name, chain in merged.items())
    print(f"{args.out}: {counts} strips; wiring {after * 1e15:.4g} of {before * 1e15:.4g} fF")


if __name__ == "__main__":
    try:
        main()
    except (Refused, OSError, ValueError) as error:
        print(f"merge_strips: {error}", file=sys.stderr)
        sys.exit(1)
