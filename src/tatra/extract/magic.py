"""Magic's extraction of a flat copy of the cell, each spiral cut down to its lead pins.

Magic runs twice. The first run extracts with coupling capacitance and gives the devices, the nets and
the capacitors; the second marks one label of each net as a port, so that extresist (which skips a net
with neither a port nor a driving device) gives every labelled net its resistor network. The resistors
come from extresist's .res.ext, which keeps each label's point as a node of its own; the capacitors stay
those of the first run, since extresist's netlist counts some of them again.
"""
from __future__ import annotations

import os
import re
import shlex
from pathlib import Path

import klayout.db as kdb

from tatra.extract import (LAYERS, METALS, PIN_DATATYPE, TEXT_DATATYPE, Drawn, ExtractError, Extraction, Names,
                           check_resistors, kit_root, number, plain, run, spice_lines, summed, tool)

RC_FILE = "libs.tech/magic/ihp-sg13g2.magicrc"
# Magic gives a cap_rfcmim no substrate terminal, so it is refused with the other devices.
CAPACITORS = {"cap_cmim"}
RESISTORS = {"rppd", "rhigh", "rsil"}
# record kinds of Magic's .ext and .res.ext files
EXT_RECORDS = {"tech", "version", "timestamp", "style", "scale", "resistclasses", "parameters", "node", "equiv",
               "substrate", "attr", "cap", "device", "fet", "merge", "port", "use", "killnode", "abstract",
               "primitive", "distance", "subcap"}
RES_RECORDS = {"scale", "rnode", "resist", "device", "fet"}
SUFFIX = re.compile(r"\.[nt]\d+$")
# Magic's messages that a run went wrong although it reached its end
TROUBLE = re.compile(r"(?im)^.*(\berror\b|couldn't|cannot|can't|unrecognized|malformed|format error|bad line|"
                     r"undefined|missing \d+ terminal).*$")
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "a": 1e-18, "": 1.0}

OPEN = """crashbackups stop
if {{[catch {{
drc off
gds readonly true
gds read {gds}
if {{[cellname list exists {cell}] eq 0}} {{ error "the cell {cell} was not read" }}
load {cell}
select top cell
expand
extract do local
extract do aliases
"""
CLOSE = """}} problem]}} {{ puts "Error: $problem" }} else {{ puts "\\nSCRIPT FINISHED" }}
quit -noprompt
"""
CAPACITANCE = """extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o c.spice
"""
RESISTANCE = """extract all
extresist simplify off
extresist threshold 0
extresist tolerance 1e-6
extresist all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o rc.spice
"""


def version() -> str:
    text, _, _ = run([tool("magic"), "--version"], Path.cwd(), Path("/dev/null"))
    found = re.search(r"\d+\.\d+\.\d+", text)
    if not found:
        raise ExtractError(f"magic --version printed no version: {text.strip()[:80]}")
    return found[0]


def flat_copy(drawn: Drawn, path: Path, ports: set[str] = frozenset()) -> dict[str, tuple]:
    """Write the cell flat, without the spirals' own shapes, each spiral's lead pins as TopMetal1 and
    every label under a name of its own (Magic would join like-named labels across an open); the labels
    named in ports get a pin under them. Returns {label key: ("port", Label) or ("lead", spiral, lead)}."""
    layout = kdb.Layout()
    layout.dbu = drawn.dbu
    cell = layout.create_cell(drawn.top.name)
    # Pin shapes go onto the drawing layer: Magic makes a port of a label on a pin, and its extresist
    # (8.3.629) crashes where two ports share a net.
    pins = {(LAYERS[metal][0], PIN_DATATYPE) for metal in METALS}
    for index in drawn.layout.layer_indexes():
        shapes = drawn.top.begin_shapes_rec(index)
        if drawn.spiral_cells:
            shapes.unselect_cells(drawn.spiral_cells)
        region = kdb.Region(shapes)
        info = drawn.layout.get_info(index)
        target = (info.layer, 0) if (info.layer, info.datatype) in pins else (info.layer, info.datatype)
        if not region.is_empty():
            cell.shapes(layout.layer(*target)).insert(region)

    keys, points = {}, []
    for n, label in enumerate(drawn.labels):
        keys[f"tatra_p{n}"] = ("port", label)
        points.append((f"tatra_p{n}", label.metal, kdb.DPoint(label.x, label.y)))
    for spiral in drawn.spirals:
        for lead, box in spiral.pins.items():
            keys[f"tatra_{spiral.name}_{lead}"] = ("lead", spiral, lead)
            points.append((f"tatra_{spiral.name}_{lead}", "TopMetal1", box.center()))
            cell.shapes(layout.layer(LAYERS["TopMetal1"][0], 0)).insert(box)
    for key, metal, where in points:
        number_ = LAYERS[metal][0]
        cell.shapes(layout.layer(number_, TEXT_DATATYPE)).insert(kdb.DText(key, where.x, where.y))
        if key in ports:
            cell.shapes(layout.layer(number_, PIN_DATATYPE)).insert(kdb.DBox(where, where).enlarged(0.005))
    layout.write(str(path))
    return keys


def magic_run(work: Path, name: str, cell: str, commands: str, kit: Path) -> tuple[float, float]:
    (work / f"{name}.tcl").write_text(OPEN.format(gds=f"{name}.gds", cell=cell) + commands + CLOSE.format())
    environment = {"HOME": str(work / "home"), "PATH": os.environ.get("PATH", ""), "PDK_ROOT": str(kit.parent),
                   "PDK": "ihp-sg13g2"}
    text, wall, cpu = run([tool("magic"), "-dnull", "-noconsole", "-rcfile", str(kit / RC_FILE), f"{name}.tcl"],
                          work, work / f"{name}.log", environment)
    if not re.search(r"^SCRIPT FINISHED$", text, re.M):
        problem = re.search(r"^Error: (.*)$", text, re.M)
        raise ExtractError(f"Magic stopped early: {problem[1][:120] if problem else 'no end line'}; see {work}/{name}.log")
    trouble = TROUBLE.search(text)
    if trouble:
        raise ExtractError(f"Magic reported '{trouble[0].strip()[:120]}'; see {work}/{name}.log")
    return wall, cpu


def value(text: str) -> float:
    found = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkga]?)", text.strip().lower())
    if not found:
        raise ExtractError(f"Magic wrote a value that can't be read: {text}")
    return float(found[1]) * UNITS[found[2]]


def records(path: Path, kinds: set[str]) -> list[list[str]]:
    if not path.is_file():
        raise ExtractError(f"Magic wrote no {path.name}")
    found = []
    for line in path.read_text(errors="replace").splitlines():
        if not line.strip():
            continue
        try:
            words = shlex.split(line)
        except ValueError:
            raise ExtractError(f"{path.name}: a line that can't be read: {line[:100]}") from None
        if words[0] not in kinds:
            raise ExtractError(f"{path.name}: an unknown record: {line[:100]}")
        found.append(words)
    return found


def elements(path: Path) -> list[list[str]]:
    """ext2spice's element lines, continuations joined; any line other than X, R or C fails."""
    if not path.is_file():
        raise ExtractError(f"Magic wrote no {path.name}")
    found, body = [], False
    for line in spice_lines(path):
        text = line.split("$")[0].strip()
        if not text or text.startswith("*"):
            continue
        word = text.split()[0].lower()
        if word == ".subckt":
            body = True
        elif word == ".ends":
            body = False
        elif body and word[0] in "xrc":
            found.append(text.split())
        else:
            raise ExtractError(f"{path.name}: a line that can't be read: {line[:100]}")
    return found


class Aliases:
    """Magic's names of one net, joined by its equiv records."""

    def __init__(self):
        self.parent: dict[str, str] = {}

    def add(self, name: str) -> None:
        self.parent.setdefault(name, name)

    def find(self, name: str) -> str:
        if name not in self.parent:
            raise ExtractError(f"Magic wrote an unknown node, {name}")
        while self.parent[name] != name:
            self.parent[name] = self.parent[self.parent[name]]
            name = self.parent[name]
        return name

    def join(self, a: str, b: str) -> None:
        self.add(a)
        self.add(b)
        self.parent[self.find(a)] = self.find(b)

    def net(self, node: str) -> str:
        """The net of a node or of one of extresist's pieces (NAME.t0, NAME.n3)."""
        return self.find(node if node in self.parent else SUFFIX.sub("", node))


def nets(folder: Path, cell: str, keys: dict) -> tuple["Aliases", str, int]:
    """Magic's nets by their names, the substrate's name and the count of devices, from CELL.ext."""
    aliases, substrate, count = Aliases(), None, 0
    for words in records(folder / f"{cell}.ext", EXT_RECORDS):
        if words[0] in ("node", "port"):
            aliases.add(words[1])
        elif words[0] == "equiv":
            aliases.join(words[1], words[2])
        elif words[0] == "substrate":
            aliases.add(words[1])
            substrate = words[1]
        elif words[0] == "device" and words[2] not in ("None", "Ignore") or words[0] == "fet":
            count += 1
    if substrate is None:
        raise ExtractError(f"Magic's {cell}.ext names no substrate node")
    for key in keys:
        if key not in aliases.parent:
            raise ExtractError(f"Magic did not keep the label {key} ({describe(keys[key])}): is it on metal?")
    return aliases, substrate, count


def extract(drawn: Drawn, ports: list[str], work: Path) -> Extraction:
    kit = kit_root()
    tool("magic")
    check_resistors(drawn)
    found_version = version()
    cell = drawn.top.name
    folders = {name: work / name for name in ("capacitance", "resistance")}
    for folder in folders.values():
        (folder / "home").mkdir(parents=True, exist_ok=True)

    # first run: devices, nets and capacitors
    keys = flat_copy(drawn, folders["capacitance"] / "capacitance.gds")
    wall, cpu = magic_run(folders["capacitance"], "capacitance", cell, CAPACITANCE, kit)
    aliases, substrate, found_devices = nets(folders["capacitance"], cell, keys)
    capacitances = [(words[1], words[2], value(words[3])) for words in elements(folders["capacitance"] / "c.spice")
                    if words[0][0] in "Cc"]
    if sum(words[0][0] in "Xx" for words in elements(folders["capacitance"] / "c.spice")) != found_devices:
        raise ExtractError(f"Magic's c.spice lacks some of the {found_devices} devices of {cell}.ext")

    # node names: ports by the schematic, other nets by the layout
    names = Names(ports)
    places: dict[str, list] = {}
    for key, (kind, *rest) in keys.items():
        if kind == "port":
            places.setdefault(rest[0].text, []).append((aliases.find(key), rest[0]))
    names.assign_ports(places)
    labels = {aliases.find(key): rest[0].text for key, (kind, *rest) in keys.items() if kind == "port"}
    leads = {aliases.find(key): f"{rest[0].name}_{rest[1]}" for key, (kind, *rest) in keys.items() if kind == "lead"}

    # second run: one label of each net made a port, the label of the net's own port before any other
    def preference(item) -> tuple[bool, bool]:
        key, (kind, *rest) = item
        own = kind == "port" and plain(names.names.get(aliases.find(key), "")) == plain(rest[0].text)
        return not own, kind != "port"

    first: dict[str, str] = {}
    for key, _ in sorted(keys.items(), key=preference):
        first.setdefault(aliases.find(key), key)
    flat_copy(drawn, folders["resistance"] / "resistance.gds", set(first.values()))
    more_wall, more_cpu = magic_run(folders["resistance"], "resistance", cell, RESISTANCE, kit)
    again, _, again_devices = nets(folders["resistance"], cell, keys)
    if again_devices != found_devices or any((again.find(a) == again.find(b)) != (aliases.find(a) == aliases.find(b))
                                             for a in keys for b in keys):
        raise ExtractError("Magic's two runs disagree on the devices or the nets; see " + str(work))
    resistances, pieces = [], {}
    for words in records(folders["resistance"] / f"{cell}.res.ext", RES_RECORDS):
        if words[0] == "rnode":
            pieces.setdefault(again.net(words[1]), []).append(words[1])
        elif words[0] == "resist":
            resistances.append((words[1], words[2], float(words[3])))
    found = [words for words in elements(folders["resistance"] / "rc.spice") if words[0][0] in "Xx"]
    if len(found) != found_devices:
        raise ExtractError(f"Magic's rc.spice lacks some of the {found_devices} devices of {cell}.ext")

    # Each net bears its name at its port label (or first label), extresist's other pieces as NET__k.
    # The second run's nets are the first's, found through the labels they hold.
    by_label = {again.find(key): aliases.find(key) for key in keys}

    def first_net(name: str) -> str:
        root = again.net(name)
        if root in by_label:
            return by_label[root]
        if root in aliases.parent:
            return aliases.find(root)
        raise ExtractError(f"Magic's second run wrote a node of no net of the first, {name}")

    def net_word(net: str) -> str:
        return names.name(net, labels.get(net, ""), leads.get(net, ""), net.rstrip("#"))

    rnodes = {node for nodes in pieces.values() for node in nodes}

    def node(name: str) -> str:
        """A node of the second run: a piece of a net, or the net itself."""
        net, base = first_net(name), again.net(name)
        anchor = first.get(net)
        if name in rnodes and name != anchor and anchor in pieces.get(base, []):
            return f"{net_word(net)}__{pieces[base].index(name)}"
        return net_word(net)

    devices = [device_line(words, node, n) for n, words in enumerate(found, 1)]
    substrate_node = net_word(aliases.find(substrate))
    for spiral in drawn.spirals:
        la, lb = (node(f"tatra_{spiral.name}_{lead}") for lead in ("LA", "LB"))
        devices.append(spiral.line(f"X{spiral.name}", la, lb, substrate_node))
        if aliases.find(f"tatra_{spiral.name}_LA") == aliases.find(f"tatra_{spiral.name}_LB"):
            names.notes.append(f"the leads of {spiral.name} are one net in the layout")
    resistors = summed((node(a), node(b), ohms) for a, b, ohms in resistances)
    negative = [farads for _, _, farads in capacitances if farads < 0]
    if negative:
        names.notes.append(f"Magic wrote {len(negative)} negative capacitors ({sum(negative) * 1e15:.3g} fF), left out")
    capacitors = summed((net_word(aliases.find(a)), net_word(aliases.find(b)), farads) for a, b, farads in capacitances)

    # a DC path for metal that reaches no device, resistor or port
    used = {word for line in devices for word in line.split()[1:]} | {word for a, b, _ in resistors for word in (a, b)}
    used |= set(ports) | {net for _, net in names.ties}
    loose = sorted({word for pair in capacitors for word in pair[:2]} - used)

    result = Extraction(
        extractor=f"Magic {found_version} (extract with coupling capacitance, then extresist), each spiral "
                  "written from its PCell's label",
        devices=devices, resistors=resistors, capacitors=capacitors, ties=names.ties, notes=names.notes,
        numbers=[], floating=[(word, substrate_node) for word in loose], wall=wall + more_wall, cpu=cpu + more_cpu)
    result.numbers = [
        f"Magic {found_version} with the kit's $PDK_ROOT/ihp-sg13g2/{RC_FILE} (R and C rules of ihp-sg13g2-extract.tech),",
        "  on a flat copy of the layout in which each inductor2 keeps only its TopMetal1 lead pins",
        "capacitance: extract all with coupling, ext2spice cthresh 0; a net's capacitors sit at its port or first node",
        "resistance: a second run with one label of each net made a port, extresist all, threshold 0, tolerance 1e-6,",
        "  simplify off; every label is a node of its own",
        *(f"{spiral.name}: inductor2 of w={number(spiral.w)} s={number(spiral.s)} d={number(spiral.d)} um, "
          f"{spiral.turns} turns, from its label on TEXT 63/0; its turns carry no wiring R or C" for spiral in drawn.spirals),
        *(["floating metal is tied to the substrate node through 1e15 ohm for a DC path"] if loose else []),
        f"{len(devices)} devices, {len(resistors)} resistors, {len(capacitors)} capacitors, "
        f"{result.farads * 1e15:.4g} fF of wiring capacitance"]
    return result


def describe(entry: tuple) -> str:
    kind, *rest = entry
    return f"port label {rest[0].text} at {rest[0].place}" if kind == "port" else f"lead {rest[1]} of {rest[0].name}"


def device_line(words: list[str], node, n: int) -> str:
    """One of Magic's devices in the kit's terms: cap_cmim top bottom, rppd a b substrate."""
    params = {word.split("=", 1)[0].lower(): word.split("=", 1)[1] for word in words[1:] if "=" in word}
    plain_words = [word for word in words[1:] if "=" not in word]
    model, terminals = plain_words[-1], [node(word) for word in plain_words[:-1]]
    multiplier = params.get("m", "1")
    if model in CAPACITORS and len(terminals) >= 2 and {"w", "l"} <= set(params):
        return f"XC{n} {' '.join(terminals)} {model} w={params['w']} l={params['l']} m={multiplier}"
    if model in RESISTORS and len(terminals) == 3 and {"w", "l"} <= set(params):
        return f"XR{n} {' '.join(terminals)} {model} w={params['w']} l={params['l']} m={multiplier} b=0"
    raise ExtractError(f"Magic found a {model} ({' '.join(words)[:80]}); tatra.extract writes only "
                       f"{', '.join(sorted(CAPACITORS | RESISTORS))} and the spiral")
