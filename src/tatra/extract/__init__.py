"""Extraction with parasitics for cells that hold the kit's spiral, which signoff's own Magic run can't read.

Magic extracts a flat copy of the layout in which each inductor2 PCell keeps only its two lead pins, so
the turns carry no wiring R or C (models/inductor.spice holds them), and the spiral is written as the
kit's inductor with the sizes of the PCell's own label. When Magic fails, the kit's KLayout LVS deck gives
the devices and nets and tatra.extract.rc the wiring capacitance. Devices and nets always come from the
layout; the schematic gives only the subcircuit's name and port order.
"""
from __future__ import annotations

import dataclasses
import os
import re
import resource
import shutil
import subprocess
import time
from pathlib import Path

import klayout.db as kdb

from tatra.layout import pcells, spiral as placed
from tatra.layout.pcells import METALS, PIN_DATATYPE, TEXT_DATATYPE

LAYERS = {**pcells.LAYERS, "IND": placed.MARKER, "TEXT": (63, 0)}
SPIRAL_MARK = "inductor2"
SPIRAL_SIZES = re.compile(r"width=([\d.]+)\s+space=([\d.]+)\s+diameter=([\d.]+)\s+turns=(\d+)")


class ExtractError(Exception):
    """The extraction can't run or can't be trusted: the command fails with this one-line reason."""


@dataclasses.dataclass
class Label:
    text: str
    metal: str
    x: float
    y: float

    @property
    def place(self) -> str:
        return f"({self.x:.3f}, {self.y:.3f}) um on {self.metal}"


@dataclasses.dataclass
class Spiral:
    """One inductor2 instance, in the top cell's um."""

    name: str
    w: float
    s: float
    d: float
    turns: int
    keepout: kdb.DBox
    pins: dict[str, kdb.DBox]

    def line(self, name: str, la: str, lb: str, substrate: str) -> str:
        return (f"{name} {la} {lb} {substrate} inductor w={number(self.w)}u s={number(self.s)}u "
                f"d={number(self.d)}u nr_r={self.turns}")


@dataclasses.dataclass
class Drawn:
    """The cell as both extractors read it."""

    path: Path
    layout: kdb.Layout
    top: kdb.Cell
    labels: list[Label]
    spirals: list[Spiral]
    spiral_cells: list[int]

    @property
    def dbu(self) -> float:
        return self.layout.dbu

    def region(self, layer: tuple[int, int], spirals: bool = False) -> kdb.Region:
        """A layer's shapes, flattened: those outside the spirals, or (spirals) the spirals' own."""
        index = self.layout.find_layer(*layer)
        if index is None or spirals and not self.spiral_cells:
            return kdb.Region()
        shapes = self.top.begin_shapes_rec(index)
        if spirals:
            shapes.unselect_all_cells()
            shapes.select_cells(self.spiral_cells)
        elif self.spiral_cells:
            shapes.unselect_cells(self.spiral_cells)
        return kdb.Region(shapes).merged()

    def keepout(self) -> kdb.Region:
        return kdb.Region([spiral.keepout.to_itype(self.dbu) for spiral in self.spirals])


@dataclasses.dataclass
class Extraction:
    """A netlist on the layout's nets, written by write()."""

    extractor: str
    devices: list[str]
    resistors: list[tuple[str, str, float]]
    capacitors: list[tuple[str, str, float]]
    ties: list[tuple[str, str]]
    notes: list[str]
    numbers: list[str]
    floating: list[tuple[str, str]] = dataclasses.field(default_factory=list)
    wall: float = 0.0
    cpu: float = 0.0

    @property
    def farads(self) -> float:
        return sum(value for *_, value in self.capacitors)


def number(value: float) -> str:
    return f"{value:.6g}"


def plain(name: str) -> str:
    return name.strip().lower()


def spice_name(text: str) -> str:
    word = re.sub(r"[^\w\[\]]+", "_", text.replace("-", "n")).strip("_")
    return word or "net"


def spice_lines(path: Path) -> list[str]:
    """A SPICE file's lines with each '+' continuation joined to the line it continues."""
    joined: list[str] = []
    for line in path.read_text(errors="replace").splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def schematic_ports(path: Path, cell: str) -> tuple[str, list[str]]:
    """The subcircuit's name as written and its ports in order, from the schematic's .subckt line."""
    if not path.is_file():
        raise ExtractError(f"schematic {path}: no such file")
    for line in spice_lines(path):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and plain(words[1]) == plain(cell):
            ports = [word for word in words[2:] if "=" not in word]
            if not ports:
                raise ExtractError(f"schematic {path}: .subckt {words[1]} has no ports")
            return words[1], ports
    raise ExtractError(f"schematic {path}: no .subckt {cell}")


def read(path: Path, cell: str) -> Drawn:
    """The layout with its top-cell labels and spirals; refuses metal that would reach a spiral's turns."""
    if not path.is_file():
        raise ExtractError(f"layout {path}: no such file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ExtractError(f"layout {path}: not a readable GDS ({str(error).splitlines()[0]})") from None
    top = layout.cell(cell)
    if top is None:
        names = ", ".join(sorted(one.name for one in layout.top_cells())) or "none"
        raise ExtractError(f"layout {path}: no cell {cell} (top cells: {names})")
    spiral_cells = [index for index in top.called_cells() if is_spiral(layout, layout.cell(index))]
    drawn = Drawn(path, layout, top, top_labels(layout, top), [], spiral_cells)
    drawn.spirals = spirals(drawn)
    check_turns(drawn)
    return drawn


def texts(layout: kdb.Layout, cell: kdb.Cell, layer: tuple[int, int]) -> list[kdb.Text]:
    index = layout.find_layer(*layer)
    if index is None:
        return []
    return [shape.text for shape in cell.shapes(index).each(kdb.Shapes.STexts)]


def point(text: kdb.Text, dbu: float) -> kdb.DPoint:
    return kdb.DPoint(text.x * dbu, text.y * dbu)


def is_spiral(layout: kdb.Layout, cell: kdb.Cell) -> bool:
    marked = any(text.string.strip().startswith(SPIRAL_MARK) for text in texts(layout, cell, LAYERS["TEXT"]))
    index = layout.find_layer(*LAYERS["IND"])
    return marked and index is not None and not cell.shapes(index).is_empty()


def top_labels(layout: kdb.Layout, top: kdb.Cell) -> list[Label]:
    found = []
    for metal in METALS:
        number_, _ = LAYERS[metal]
        for text in texts(layout, top, (number_, TEXT_DATATYPE)):
            where = point(text, layout.dbu)
            found.append(Label(text.string, metal, where.x, where.y))
    return found


def spirals(drawn: Drawn) -> list[Spiral]:
    """Each placed inductor2, named L1, L2, ... from left to right and bottom to top."""
    layout, found = drawn.layout, []
    instances = drawn.top.begin_instances_rec()
    while not instances.at_end():
        cell = layout.cell(instances.inst_cell().cell_index())
        if cell.cell_index() in drawn.spiral_cells:
            found.append((cell, instances.dtrans() * instances.inst_dtrans()))
        instances.next()
    result = []
    for cell, trans in found:
        sizes = [SPIRAL_SIZES.search(" ".join(text.string.split())) for text in texts(layout, cell, LAYERS["TEXT"])]
        sizes = [match for match in sizes if match]
        if len(sizes) != 1:
            raise ExtractError(f"spiral cell {cell.name} has no single label 'width=.. space=.. diameter=.. turns=..'"
                               " on TEXT 63/0")
        w, s, d, turns = sizes[0].groups()
        try:
            own = placed.geometry(cell)
        except placed.SpiralError as error:
            raise ExtractError(f"spiral {error}") from None
        pins = {name: trans * box for name, box in own.leads.items()}
        result.append(Spiral("", float(w), float(s), float(d), int(turns), trans * own.keepout, pins))
    result.sort(key=lambda one: (one.keepout.left, one.keepout.bottom))
    for n, one in enumerate(result, 1):
        one.name = f"L{n}"
    return result


def check_turns(drawn: Drawn) -> None:
    """Both extractors drop a spiral's turns, so metal of the cell that touches them would be a short
    that neither netlist shows: refuse it. Contact is allowed only within the lead pins."""
    if not drawn.spirals:
        return
    pins = kdb.Region([box.to_itype(drawn.dbu) for one in drawn.spirals for box in one.pins.values()])
    own = {name: drawn.region(LAYERS[name], spirals=True) for name in ("TopMetal1", "TopMetal2", "TopVia1", "TopVia2")}
    # A wire that ends on a pin's far edge abuts the lead beyond it, which is no contact.
    own["TopMetal1"] -= pins.sized(1)
    cell = {name: drawn.region(LAYERS[name]) for name in own}
    touching = [("TopMetal1", "TopMetal1"), ("TopMetal2", "TopMetal2"), ("TopVia1", "TopMetal1"),
                ("TopVia2", "TopMetal1"), ("TopVia2", "TopMetal2"), ("TopMetal1", "TopVia1"),
                ("TopMetal1", "TopVia2"), ("TopMetal2", "TopVia2")]
    for mine, theirs in touching:
        hits = cell[mine].interacting(own[theirs])
        if not hits.is_empty():
            where = hits.bbox().center().to_dtype(drawn.dbu)
            raise ExtractError(f"{mine} of {drawn.top.name} at ({where.x:.3f}, {where.y:.3f}) um touches a spiral's "
                               f"{theirs} away from its lead pins; the extraction drops the turns and would hide it")


def check_resistors(drawn: Drawn) -> None:
    """Both extractors write b=0: refuse a bent resistor body rather than misstate it."""
    for polygon in drawn.region(LAYERS["PolyRes"]).each():
        if not polygon.is_box():
            centre = polygon.bbox().center().to_dtype(drawn.dbu)
            raise ExtractError(f"the resistor body at ({centre.x:.3f}, {centre.y:.3f}) um is bent; "
                               "tatra.extract writes straight resistors only")


class Names:
    """Final node names: each port's net by the schematic's port name, other nets by the layout's labels,
    the spiral leads they reach or the extractor's own name."""

    def __init__(self, ports: list[str]):
        self.ports = ports
        self.names: dict[object, str] = {}
        self.ties: list[tuple[str, str]] = []
        self.notes: list[str] = []
        self.taken = {plain(port) for port in ports} | {"0", "gnd"}

    def assign_ports(self, places: dict[str, list[tuple[object, Label]]]) -> None:
        """places: for each label text, (net, label) of every label with it; ports match in any case."""
        for port in self.ports:
            found = [entry for text, entries in places.items() if plain(text) == plain(port) for entry in entries]
            nets = list(dict.fromkeys(net for net, _ in found))
            if not found:
                raise ExtractError(f"the port {port} has no label on metal in the top cell")
            if len(nets) > 1:
                where = "; ".join(label.place for _, label in found)
                raise ExtractError(f"the port {port} is open: its labels at {where} lie on {len(nets)} nets")
            net = nets[0]
            if net in self.names:
                self.ties.append((port, self.names[net]))
                self.notes.append(f"the ports {self.names[net]} and {port} are one net in the layout")
            else:
                self.names[net] = port

    def name(self, net: object, *choices: str) -> str:
        if net in self.names:
            return self.names[net]
        word = spice_name(next((choice for choice in choices if choice), "net"))
        while plain(word) in self.taken:
            word += "_"
        self.taken.add(plain(word))
        self.names[net] = word
        return word


def run(command: list[str], cwd: Path, log: Path, env: dict | None = None) -> tuple[str, float, float]:
    """Run a tool to its end, its output to log; (output, wall s, CPU s of the tool and its children)."""
    before, start = resource.getrusage(resource.RUSAGE_CHILDREN), time.monotonic()
    try:
        done = subprocess.run(command, cwd=cwd, env=env, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, errors="replace")
    except OSError as error:
        raise ExtractError(f"{command[0]} could not start: {error}") from None
    wall, after = time.monotonic() - start, resource.getrusage(resource.RUSAGE_CHILDREN)
    log.write_text(done.stdout)
    if done.returncode:
        how = f"signal {-done.returncode}" if done.returncode < 0 else f"status {done.returncode}"
        raise ExtractError(f"{Path(command[0]).name} stopped with {how}; see {log}")
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return done.stdout, wall, cpu


def tool(name: str) -> str:
    path = shutil.which(name)
    if path is None:
        raise ExtractError(f"{name} is not on PATH")
    return path


def kit_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ExtractError("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise ExtractError(f"$PDK_ROOT/ihp-sg13g2 is missing (PDK_ROOT={root})")
    return kit


def write(path: Path, cell: str, ports: list[str], result: Extraction, command: str) -> None:
    lines = [f"* {cell}: extracted with parasitics by tatra.extract",
             f"* extractor: {result.extractor}",
             f"* command: {command}",
             "* generated from the layout, do not edit; the schematic gave only the name and port order",
             *(f"* note: {note}" for note in result.notes),
             "*", *(f"* {line}" for line in result.numbers),
             f".subckt {cell} {' '.join(ports)}",
             "* devices", *result.devices]
    if result.ties:
        lines.append("* ports joined in the layout")
        lines += [f"Rtie{n} {port} {net} 1m" for n, (port, net) in enumerate(result.ties, 1)]
    if result.resistors:
        lines.append("* wiring resistance")
        lines += [f"R{n} {a} {b} {max(ohms, 1e-3):.6g}" for n, (a, b, ohms) in enumerate(result.resistors, 1)]
    if result.floating:
        lines.append("* DC paths for floating metal")
        lines += [f"Rfloat{n} {node} {to} 1e15" for n, (node, to) in enumerate(result.floating, 1)]
    lines.append("* wiring capacitance")
    lines += [f"C{n} {a} {b} {farads * 1e15:.6g}f" for n, (a, b, farads) in enumerate(result.capacitors, 1)]
    lines.append(f".ends {cell}")
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".part")
    temporary.write_text("\n".join(lines) + "\n")
    temporary.replace(path)


def summed(pairs) -> list[tuple[str, str, float]]:
    """(a, b, value) with a != b, each pair once with its values added, in a fixed order."""
    total: dict[tuple[str, str], float] = {}
    for a, b, value in pairs:
        if a != b and value > 0:
            key = tuple(sorted((a, b)))
            total[key] = total.get(key, 0.0) + value
    return [(a, b, value) for (a, b), value in sorted(total.items())]
