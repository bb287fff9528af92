#!/usr/bin/env python3
# ==============================================================================
# merged_netlist.py : simulation netlist from Magic's merged extraction
# ==============================================================================
"""Write the opamp's simulation netlist from Magic's merged extraction.

Magic writes a merged device with the junction figures of one of its fingers,
while the kit's MOSFET multiplies its junctions by m. The figures are therefore
summed here over the device's fingers, taken from the same extraction written
finger by finger, and divided by m. Dummies with drain, gate and source on one
net are dropped, as LVS drops them, and every MOSFET gets pre_layout=0, because the
extraction already holds the fringe capacitance that pre_layout adds. A device
that matches exactly one schematic device in model, nets and size takes its
name, so that the benches can probe it as in the schematic.

Magic writes the elements in another order on each run, and the simulator's
result, mismatch draws included, depends on that order. Every element is
therefore written in a sorted order and named from it where the schematic gives
no name, so that one layout always gives the same netlist.
"""
import collections
import re
import sys

MOSFETS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"unreadable value {text!r}")
    number, suffix = match.groups()
    return float(number) * SCALE.get(suffix, 1.0)


def statements(lines):
    joined = []
    for line in lines:
        line = line.rstrip("\n")
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            joined.append(line)
    return joined


def mosfet(words, line):
    params = {}
    for word in words[6:]:
        key, _, text = word.partition("=")
        if not text:
            raise ValueError(f"unreadable parameter {word!r} in: {line}")
        params[key.lower()] = text
    return words[1:5], params


def group_key(model, terminals, params):
    drain, gate, source, bulk = terminals
    return (model, gate, bulk, frozenset((drain, source)), value(params["w"]), value(params["l"]))


def finger_junctions(lines):
    """Area and perimeter of each net, summed over the fingers of each group."""
    totals = collections.defaultdict(lambda: collections.defaultdict(float))
    for line in statements(lines):
        words = line.split()
        if len(words) > 5 and words[0][0] in "xX" and words[5] in MOSFETS:
            terminals, params = mosfet(words, line)
            if "m" in params and value(params["m"]) != 1:
                raise ValueError(f"merged device in the finger netlist: {line}")
            net = totals[group_key(words[5], terminals, params)]
            drain, _, source, _ = terminals
            net[("a", drain)] += value(params.get("ad", "0"))
            net[("p", drain)] += value(params.get("pd", "0"))
            net[("a", source)] += value(params.get("as", "0"))
            net[("p", source)] += value(params.get("ps", "0"))
    return totals


def schematic_names(lines):
    """Schematic devices by model, gate, bulk, drain-source pair and length,
    and MIM capacitors by their plates and size."""
    names = collections.defaultdict(list)
    for line in statements(lines):
        words = line.split()
        if len(words) > 5 and words[0][0] in "xX" and words[5] in MOSFETS:
            terminals, params = mosfet(words, line)
            drain, gate, source, bulk = terminals
            key = (words[5], gate, bulk, frozenset((drain, source)), value(params["l"]))
            names[key].append((value(params["w"]), words[0]))
        elif len(words) > 3 and words[0][0] in "xX" and words[3] == "cap_cmim":
            names[capacitor_key(words, line)].append(words[0])
    return names


def capacitor_key(words, line):
    params = dict(word.partition("=")[::2] for word in words[4:])
    if "w" not in params or "l" not in params:
        raise ValueError(f"unreadable capacitor: {line}")
    return ("cap_cmim", words[1], words[2], value(params["w"]), value(params["l"]))


def schematic_name(names, model, terminals, width, length):
    """The one schematic device of these nets whose width is within 1 %."""
    drain, gate, source, bulk = terminals
    found = [name for total, name in names.get((model, gate, bulk, frozenset((drain, source)), length), [])
             if abs(total - width) <= 0.01 * total]
    return found[0] if len(found) == 1 else None


def convert(merged, fingers, name, schematic=()):
    totals = finger_junctions(fingers)
    names = schematic_names(schematic)
    head_line = None
    mosfets = []
    mims = []
    wires = []
    devices = dropped = 0
    ends = False
    for line in statements(merged):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            head_line = " ".join([words[0], name] + words[2:])
        elif head == ".ends":
            ends = True
        elif len(words) > 5 and head[0] == "x" and words[5] in MOSFETS:
            terminals, params = mosfet(words, line)
            drain, gate, source, _ = terminals
            if drain == gate == source:
                dropped += 1
                continue
            count = int(value(params.pop("m", "1")))
            key = group_key(words[5], terminals, params)
            if key not in totals:
                raise ValueError(f"no fingers found for: {line}")
            net = totals[key]
            # a net on both sides shares its figures between them
            share = count * (2 if drain == source else 1)
            params["ad"] = f"{net[('a', drain)] / share:.6g}"
            params["pd"] = f"{net[('p', drain)] / share:.6g}"
            params["as"] = f"{net[('a', source)] / share:.6g}"
            params["ps"] = f"{net[('p', source)] / share:.6g}"
            params["m"] = str(count)
            params["pre_layout"] = "0"
            fields = " ".join(f"{key}={text}" for key, text in params.items())
            # the schematic's name where one device matches, for the benches' probes
            match = schematic_name(names, words[5], terminals, value(params["w"]) * count,
                                   value(params["l"]))
            mosfets.append((match, f"{' '.join(terminals)} {words[5]} {fields}"))
            devices += 1
        elif head[0] == "x" and len(words) > 3 and words[3] == "cap_cmim":
            key = capacitor_key(words, line)
            found = names.get(key, [])
            mims.append((found[0] if len(found) == 1 else None, " ".join(words[1:])))
        elif head[0] == "c" and len(line.split("$")[0].split()) == 4:
            # Magic marks a capacitor to a floating net with a trailing comment
            words = line.split("$")[0].split()
            value(words[3])
            wires.append(" ".join(sorted(words[1:3]) + [words[3]]))
        else:
            raise ValueError(f"unexpected line: {line}")
    if not (head_line and ends and devices):
        raise ValueError("no subcircuit with devices in the extraction")

    # sorted, with generated names only where the schematic has none
    out = [head_line]
    for prefix, elements in (("xm", mosfets), ("xc", mims)):
        named = sorted((known, text) for known, text in elements if known)
        unnamed = sorted(text for known, text in elements if not known)
        out += [f"{known} {text}" for known, text in named]
        out += [f"{prefix}{index} {text}" for index, text in enumerate(unnamed, 1)]
    out += [f"c{index} {text}" for index, text in enumerate(sorted(wires), 1)]
    out.append(".ends " + name)
    header = [f"* {name}, extracted by the project: {devices} MOSFETs with their fingers merged,",
              f"* {dropped} shorted dummies dropped, capacitance only, in a sorted order",
              "* generated by layout/merged_netlist.py from Magic's extraction (make layout)"]
    return header + out


def main():
    if len(sys.argv) != 6:
        sys.exit("usage: merged_netlist.py CELL MERGED_SPICE FINGERS_SPICE SCHEMATIC OUT_SPICE")
    name, merged_path, fingers_path, schematic_path, out_path = sys.argv[1:]
    with open(merged_path) as handle:
        merged = handle.readlines()
    with open(fingers_path) as handle:
        fingers = handle.readlines()
    with open(schematic_path) as handle:
        schematic = handle.readlines()
    out = convert(merged, fingers, name, schematic)
    with open(out_path, "w") as handle:
        handle.write("\n".join(out) + "\n")


if __name__ == "__main__":
    main()
