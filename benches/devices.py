# ==============================================================================
# devices.py : every MOS device under an instance, and its terminal voltages
# ==============================================================================
"""Flattens the cells of SPICE netlists into the MOS devices under one
instance, each with its drain, gate, source and bulk as the node names that
ngspice gives them (xdut.xpa.xh1.ap), and judges the largest gate-to-drain,
gate-to-source and drain-to-source voltage that each device sees.

Only x-cards are read as instances. The kit's MOS cells are devices; its
capacitor and resistor cells and the extractor's c- and r-cards are passed
over. Any other card, or an instance of a cell that is neither defined nor
one of the kit's, stops the reading.
"""
import re

MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
PASSIVE = ("cap_cmim", "cparasitic", "rppd", "rsil", "rhigh")
GROUND = ("0", "gnd")
KINDS = ("vgd", "vgs", "vds")


class NetlistError(Exception):
    pass


def cards(text):
    """Logical lines, in lower case as ngspice reads them: continuations
    joined, comments and blank lines dropped."""
    joined = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]", " " + raw.lower(), maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"a continuation with no card before it: {raw!r}")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def read_cells(texts):
    """Cells of several netlists: name -> (ports, [(instance, nodes, cell)])."""
    cells, current = {}, None
    for text in texts:
        for card in cards(text):
            words = card.split()
            head = words[0].lower()
            if head == ".subckt":
                if current is not None:
                    raise NetlistError(f".subckt {words[1]} inside {current}")
                current = words[1]
                ports = [w for w in words[2:] if "=" not in w]
                cells[current] = (ports, [])
            elif head == ".ends":
                if current is None:
                    raise NetlistError(".ends with no .subckt")
                current = None
            elif head.startswith("."):
                if current is not None:
                    raise NetlistError(f"{words[0]} inside {current} is not read")
            elif current is None:
                continue
            elif head[0] == "x":
                names = [w for w in words[1:] if "=" not in w]
                if len(names) < 2:
                    raise NetlistError(f"an instance with no nodes: {card!r}")
                cells[current][1].append((words[0], names[:-1], names[-1]))
            elif head[0] in "cr":
                continue
            else:
                raise NetlistError(f"card {words[0]} in {current} is not read")
    if current is not None:
        raise NetlistError(f".subckt {current} has no .ends")
    return cells


def flatten(cells, cell, path, nodes):
    """MOS devices under one instance: (name, model, drain, gate, source, bulk)."""
    if cell not in cells:
        raise NetlistError(f"cell {cell} of {path} is not defined")
    ports, instances = cells[cell]
    if len(ports) != len(nodes):
        raise NetlistError(f"{path} gives {len(nodes)} nodes to {cell}, which has {len(ports)} ports")
    outside = dict(zip(ports, nodes))

    def name(node):
        if node.lower() in GROUND:
            return "0"
        return outside.get(node, f"{path}.{node}")

    found = []
    for instance, inner, child in instances:
        where = f"{path}.{instance}"
        if child in MOS:
            if len(inner) != 4:
                raise NetlistError(f"{where} is {child} with {len(inner)} nodes")
            found.append((where, child, *(name(n) for n in inner)))
        elif child in PASSIVE:
            continue
        else:
            found += flatten(cells, child, where, [name(n) for n in inner])
    return found


def probe(node):
    """A node's voltage in ngspice's vector language."""
    return "0" if node == "0" else f"v({node})"


def measure_lines(devices):
    """Control lines that print each device's largest |VGD|, |VGS| and |VDS|.

    Each device's line reads 'stress INDEX VGD VGS VDS' in volts.
    """
    lines = []
    for index, (_, _, d, g, s, _) in enumerate(devices):
        pairs = {"vgd": (g, d), "vgs": (g, s), "vds": (d, s)}
        for kind in KINDS:
            a, b = pairs[kind]
            lines.append(f"let s_{kind} = vecmax(abs({probe(a)} - {probe(b)}))")
        lines.append(f'echo "stress {index} $&s_vgd $&s_vgs $&s_vds"')
    return lines


def save_nodes(devices):
    """Every terminal node of the devices but ground, once each."""
    nodes = sorted({n for device in devices for n in device[2:] if n != "0"})
    return [f".save v({n})" for n in nodes]


def read_log(log, count):
    """The largest values of each of 'count' devices, as one segment printed them."""
    found = {}
    for match in re.finditer(r"^stress (\S+)(.*)$", log, re.M):
        words = match.group(2).split()
        try:
            index = int(match.group(1))
            values = [float(w) for w in words]
        except ValueError:
            raise NetlistError(f"unread stress line: {match.group(0)!r}")
        if len(values) != 3 or not all(v == v and abs(v) < 1e3 for v in values):
            raise NetlistError(f"unread stress line: {match.group(0)!r}")
        if index in found or not 0 <= index < count:
            raise NetlistError(f"stress line of device {index} is out of place")
        found[index] = values
    if len(found) != count:
        raise NetlistError(f"stress printed for {len(found)} of {count} devices")
    return [found[i] for i in range(count)]


def worst(segments):
    """Each device's largest values over several segments' readings."""
    if not segments:
        raise NetlistError("no segment to take the largest voltages of")
    return [[max(values) for values in zip(*per_device)] for per_device in zip(*segments)]


def report(devices, values):
    """The worst device and figure of each kind, and a table of every device,
    largest first."""
    if len(devices) != len(values) or not devices:
        raise NetlistError("the devices and their readings differ in number")
    figures = {}
    for column, kind in enumerate(KINDS):
        index = max(range(len(values)), key=lambda i: values[i][column])
        figures[kind] = (values[index][column], devices[index][0])
    order = sorted(range(len(values)), key=lambda i: -max(values[i]))
    table = [f"{'device':<36} {'model':<13} {'vgd':>7} {'vgs':>7} {'vds':>7}"]
    table += [f"{devices[i][0]:<36} {devices[i][1]:<13} " + " ".join(f"{v:7.3f}" for v in values[i]) for i in order]
    return figures, table

