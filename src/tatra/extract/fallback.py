"""The fallback: devices and nets from the kit's KLayout LVS deck, wiring capacitance from tatra.extract.rc.

Every piece of metal gets a label of its own in a copy of the layout before the kit's deck extracts it,
so the deck's net names say which net each piece belongs to; the capacitance is then computed on those
pieces. The deck runs in its net-only mode, and its netlist is read line by line.
"""
from __future__ import annotations

import os
import re
import sys
from pathlib import Path

import klayout.db as kdb

from tatra.extract import (LAYERS, METALS, TEXT_DATATYPE, Drawn, ExtractError, Extraction, Names, kit_root,
                           number, rc, run, spice_lines, summed, tool)

LVS = "libs.tech/klayout/tech/lvs/run_lvs.py"
VIAS = {"Via1": ((19, 0), "Metal1", "Metal2"), "Via2": ((29, 0), "Metal2", "Metal3"), "Via3": ((49, 0), "Metal3", "Metal4"),
        "Via4": ((66, 0), "Metal4", "Metal5"), "TopVia1": ((125, 0), "Metal5", "TopMetal1"),
        "TopVia2": ((133, 0), "TopMetal1", "TopMetal2")}
FILLER, SLIT = 22, 24
# the deck's devices: terminals in its order
DEVICES = {"rppd": 3, "rhigh": 3, "rsil": 3, "cap_cmim": 2, "inductor": 3, "ptap1": 2, "ntap1": 2}
TAPS = {"ptap1", "ntap1"}
POSITION = re.compile(r"^\*\s*device instance (\S+) \S+ \*\S+ (-?[\d.]+),(-?[\d.]+) (\S+)")


class Piece:
    """One merged polygon of a metal, outside the spirals, with the label that names it for the deck."""

    def __init__(self, key: str, metal: str, polygon: kdb.Polygon, inside: kdb.Point):
        self.key, self.metal, self.polygon, self.inside = key, metal, polygon, inside


def metal(drawn: Drawn, name: str) -> kdb.Region:
    """The deck's metal: drawing and filler, less slits."""
    number_, _ = LAYERS[name]
    return (drawn.region((number_, 0)) + drawn.region((number_, FILLER))).merged() - drawn.region((number_, SLIT))


def pieces(drawn: Drawn) -> list[Piece]:
    keepout, found = drawn.keepout(), []
    for name in METALS:
        for polygon in metal(drawn, name).each_merged():
            outside = kdb.Region(polygon) - keepout
            if outside.is_empty():
                continue
            largest = max((part for shape in outside.each() for part in shape.decompose_trapezoids()),
                          key=lambda part: part.area())
            points = list(largest.each_point())
            inside = kdb.Point(sum(p.x for p in points) // len(points), sum(p.y for p in points) // len(points))
            found.append(Piece(f"tatra_m{len(found)}", name, polygon, inside))
    return found


def labelled_copy(drawn: Drawn, found: list[Piece], path: Path) -> None:
    layout = kdb.Layout()
    layout.read(str(drawn.path))
    top = layout.cell(drawn.top.name)
    for piece in found:
        number_, _ = LAYERS[piece.metal]
        top.shapes(layout.layer(number_, TEXT_DATATYPE)).insert(kdb.Text(piece.key, piece.inside.x, piece.inside.y))
    layout.write(str(path))


def joined_by_vias(drawn: Drawn, found: list[Piece]) -> list[list[Piece]]:
    """The pieces in groups that touch through a via."""
    group = {piece.key: [piece] for piece in found}
    for layer, lower, upper in VIAS.values():
        cuts = drawn.region(layer)
        if cuts.is_empty():
            continue
        for below in (piece for piece in found if piece.metal == lower):
            reached = cuts & kdb.Region(below.polygon)
            for above in (piece for piece in found if piece.metal == upper):
                if group[below.key] is not group[above.key] and not (reached & kdb.Region(above.polygon)).is_empty():
                    merged = group[below.key] + group[above.key]
                    for piece in merged:
                        group[piece.key] = merged
    return list({id(members): members for members in group.values()}.values())


def unescape(word: str) -> str:
    return re.sub(r"\\(.)", r"\1", word)


def netlist(path: Path, cell: str) -> tuple[list[str], list[dict]]:
    """The deck's .cir: its top cell's pins, and each device as {name, model, nodes, values, place}."""
    if not path.is_file():
        raise ExtractError(f"the kit's deck wrote no {path.name}")
    pins, devices, place, inside = None, [], None, False
    for line in spice_lines(path):
        words = line.split()
        if not words:
            continue
        found = POSITION.match(line)
        if found:
            place = (found[1], float(found[2]), float(found[3]), found[4])
        elif words[0].startswith("*"):
            continue
        elif words[0].upper() == ".SUBCKT":
            inside = unescape(words[1]) == cell
            if inside:
                pins = [unescape(word) for word in words[2:]]
        elif words[0].upper() == ".ENDS":
            inside = False
        elif not inside:
            raise ExtractError(f"{path.name}: a line outside .subckt {cell}: {line[:100]}")
        else:
            values = {word.split("=", 1)[0]: word.split("=", 1)[1] for word in words[1:] if "=" in word}
            plain_words = [unescape(word) for word in words[1:] if "=" not in word]
            model, nodes = plain_words[-1], plain_words[:-1]
            if model not in DEVICES or len(nodes) != DEVICES[model]:
                raise ExtractError(f"{path.name}: a device that tatra.extract can't write: {line[:100]}")
            if place is None or place[3] != model:
                raise ExtractError(f"{path.name}: no place given for {words[0]}")
            devices.append({"name": words[0], "model": model, "nodes": nodes, "values": values,
                            "place": kdb.DPoint(place[1], place[2])})
            place = None
    if pins is None:
        raise ExtractError(f"{path.name}: no .subckt {cell}")
    return pins, devices


def size(text: str) -> float:
    found = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(u?)", text)
    if not found:
        raise ExtractError(f"the kit's deck wrote a size that can't be read: {text}")
    return float(found[1])


def klayout_version() -> str:
    text, _, _ = run([tool("klayout"), "-v"], Path.cwd(), Path("/dev/null"))
    found = re.search(r"\d+\.\d+(\.\d+)?", text)
    if not found:
        raise ExtractError(f"klayout -v printed no version: {text.strip()[:80]}")
    return found[0]


def extract(drawn: Drawn, ports: list[str], work: Path) -> Extraction:
    kit = kit_root()
    deck = kit / LVS
    if not deck.is_file():
        raise ExtractError(f"the kit's LVS script $PDK_ROOT/ihp-sg13g2/{LVS} is missing")
    version = klayout_version()
    python = os.environ.get("PYTHON_EXE") or sys.executable
    work.mkdir(parents=True, exist_ok=True)
    cell = drawn.top.name

    # the deck's extraction of a copy with every piece of metal labelled
    found = pieces(drawn)
    labelled_copy(drawn, found, work / f"{cell}.gds")
    text, wall, cpu = run([python, str(deck), f"--layout={cell}.gds", "--run_dir=lvs", f"--topcell={cell}",
                           "--net_only", "--no_simplify", "--top_lvl_pins", "--spice_comments"],
                          work, work / "lvs.log", {**os.environ, "PDK_ROOT": str(kit.parent), "PDK": "ihp-sg13g2"})
    errors = re.search(r"\|\s*Errors\s*\|\s*(\d+)", text)
    if not errors or int(errors[1]):
        raise ExtractError(f"the kit's LVS deck reported {errors[1] if errors else 'no count of'} errors; see {work}/lvs.log")
    pins, devices = netlist(work / "lvs" / f"{cell}_extracted.cir", cell)

    # the deck's nets, taps being wires
    deck_nets = {name: n for n, pin in enumerate(pins) for name in re.split(r"[|,]", pin)}
    parent = list(range(len(pins)))

    def root(n: int) -> int:
        while parent[n] != n:
            parent[n] = parent[parent[n]]
            n = parent[n]
        return n

    def net(word: str) -> int:
        """A net of the deck by one of its names, or by all of them joined as its netlist writes them."""
        known = [deck_nets[name] for name in re.split(r"[|,]", word) if name in deck_nets]
        if not known:
            known = [len(parent)]
            parent.append(len(parent))
            for name in re.split(r"[|,]", word):
                deck_nets[name] = known[0]
        return root(known[0])

    for device in devices:
        if device["model"] in TAPS:
            parent[net(device["nodes"][0])] = net(device["nodes"][1])
    # The deck's netlist leaves out nets that reach no device: join such pieces through their vias.
    missing = [piece for piece in found if piece.key not in deck_nets]
    for group in joined_by_vias(drawn, missing):
        n = net(group[0].key)
        for piece in group[1:]:
            deck_nets[piece.key] = n
    piece_net = {piece.key: net(piece.key) for piece in found}

    # ports by their labels, spirals by their place
    names = Names(ports)
    places: dict[str, list] = {}
    texts: dict[int, str] = {}
    for label in drawn.labels:
        spot = kdb.Point(round(label.x / drawn.dbu), round(label.y / drawn.dbu))
        holder = next((piece for piece in found if piece.metal == label.metal and piece.polygon.inside(spot)), None)
        if holder is None:
            raise ExtractError(f"the label {label.text} at {label.place} lies on no metal outside the spirals")
        places.setdefault(label.text, []).append((piece_net[holder.key], label))
        texts.setdefault(piece_net[holder.key], label.text)
    names.assign_ports(places)
    spirals, leads = {}, {}
    for device in devices:
        if device["model"] != "inductor":
            continue
        matched = [one for one in drawn.spirals if one.keepout.enlarged(1, 1).contains(device["place"])]
        if len(matched) != 1 or matched[0].name in spirals:
            raise ExtractError(f"the kit's inductor {device['name']} at {device['place']} is no single spiral of the layout")
        spiral = matched[0]
        drawn_sizes = {"w": spiral.w, "s": spiral.s, "d": spiral.d, "nr_r": spiral.turns}
        for key, expected in drawn_sizes.items():
            measured = size(device["values"].get(key, "nan"))
            if not abs(measured - expected) <= 0.01 * expected:
                raise ExtractError(f"{spiral.name}: the kit measures {key}={measured:g}, its label says {expected:g}")
        spirals[spiral.name] = (spiral, device)
        leads.setdefault(net(device["nodes"][0]), f"{spiral.name}_LA")
        leads.setdefault(net(device["nodes"][1]), f"{spiral.name}_LB")
    if len(spirals) != len(drawn.spirals):
        missing = sorted({one.name for one in drawn.spirals} - set(spirals))
        raise ExtractError(f"the kit's deck found no inductor for {', '.join(missing)}")

    def name(node: str) -> str:
        n = net(node)
        kit_names = [word for word, m in deck_nets.items() if root(m) == n and not word.startswith(("tatra_", "$"))]
        return names.name(n, texts.get(n, ""), leads.get(n, ""), *kit_names, f"net{n}")

    substrates = [device["nodes"][2] for device in devices if device["model"] == "inductor"]
    substrates += [device["nodes"][1] for device in devices if device["model"] in TAPS]
    substrates += [device["nodes"][2] for device in devices if device["model"] in ("rppd", "rhigh", "rsil")]
    if not substrates:
        raise ExtractError("the kit's deck found no substrate net (no tap, spiral or resistor)")
    substrate = name(substrates[0])

    lines = []
    for n, device in enumerate(devices, 1):
        model, nodes, values = device["model"], [name(node) for node in device["nodes"]], device["values"]
        if model == "cap_cmim":
            lines.append(f"XC{n} {nodes[0]} {nodes[1]} cap_cmim w={values['w']} l={values['l']} m={values.get('m', '1')}")
        elif model in ("rppd", "rhigh", "rsil"):
            lines.append(f"XR{n} {' '.join(nodes)} {model} w={values['w']} l={values['l']} m={values.get('m', '1')} "
                         f"b={values.get('b', '0')}")
    for spiral, device in spirals.values():
        la, lb = (name(node) for node in device["nodes"][:2])
        lines.append(spiral.line(f"X{spiral.name}", la, lb, substrate))
        if la == lb:
            names.notes.append(f"the leads of {spiral.name} are one net in the layout")

    # wiring capacitance on the deck's nets
    shapes: dict[str, dict[str, kdb.Region]] = {}
    for piece in found:
        layers = shapes.setdefault(name(piece.key), {})
        layers.setdefault(piece.metal, kdb.Region()).insert(piece.polygon)
    capacitors = summed(rc.capacitances(shapes, substrate, drawn.keepout(), drawn.region(LAYERS["MIM"]), drawn.dbu))
    used = {word for line in lines for word in line.split()[1:]} | set(ports) | {net for _, net in names.ties}
    loose = sorted({word for pair in capacitors for word in pair[:2]} - used)

    result = Extraction(
        extractor="fallback: kit KLayout LVS + tatra klayout.db R/C",
        devices=lines, resistors=[], capacitors=capacitors, ties=names.ties, notes=names.notes, numbers=[],
        floating=[(word, substrate) for word in loose], wall=wall, cpu=cpu)
    result.numbers = [
        f"devices and nets: the kit's $PDK_ROOT/ihp-sg13g2/{LVS} --net_only --no_simplify --top_lvl_pins",
        f"  (KLayout {version}), on a copy of the layout in which each piece of metal has a label of its own;",
        "  ptap1 and ntap1 are wires",
        *(f"{spiral.name}: inductor2 of w={number(spiral.w)} s={number(spiral.s)} d={number(spiral.d)} um, "
          f"{spiral.turns} turns, from its label on TEXT 63/0 (the deck's measure within 1%)"
          for spiral, _ in spirals.values()),
        *rc.numbers(),
        *(["floating metal is tied to the substrate node through 1e15 ohm for a DC path"] if loose else []),
        f"{len(lines)} devices, {len(capacitors)} capacitors, {result.farads * 1e15:.4g} fF of wiring capacitance"]
    return result
