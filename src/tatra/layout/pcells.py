"""Access to the kit's SG13_dev PCells from klayout.db: library loading, placement, via stacks.

The PCells are instantiated, never copied: every device and via stack in a layout of this package is
an instance of the kit's own code, so the kit's DRC and LVS decks see the geometry they expect.
"""
from __future__ import annotations

import contextlib
import os
import shutil
import sys
import tempfile
from pathlib import Path

import klayout.db as kdb

LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"
DBU_UM = 0.001
GRID_UM = 0.005

# GDS numbers of the kit's layers (libs.tech/klayout/tech/sg13g2.lyp): name -> (layer, datatype)
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0),
    "pSD": (14, 0), "Metal2": (10, 0), "Via1": (19, 0), "Metal3": (30, 0), "Via2": (29, 0),
    "Metal4": (50, 0), "Via3": (49, 0), "Metal5": (67, 0), "Via4": (66, 0), "MIM": (36, 0),
    "Vmim": (129, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0),
    "TopMetal2": (134, 0), "NWell": (31, 0), "PolyRes": (128, 0), "SalBlock": (28, 0),
    "EXTBlock": (111, 0),
}
# pin and text (label) purposes of the metals, as the kit's LVS and Magic read them
PIN_DATATYPE = 2
TEXT_DATATYPE = 25
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")


class KitError(RuntimeError):
    """The kit or its PCell library can't be loaded."""


_library = None


def library() -> kdb.Library:
    """The kit's SG13_dev PCell library, loaded once from $PDK_ROOT."""
    global _library
    if _library is not None:
        return _library
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    python = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
    if not python.is_dir():
        raise KitError(f"$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/python is missing (PDK_ROOT={pdk_root})")
    for folder in (python, python / "pycell4klayout-api" / "source" / "python"):
        if str(folder) not in sys.path:
            sys.path.append(str(folder))
    import pya  # noqa: F401  (the kit's code imports pya; klayout's Python package provides it)
    # The kit looks for psutil once per PCell module, to read the process chain for its #ifdef
    # KLAYOUT branches; without it the branches follow environment variables, as a script wants.
    # Its twelve warnings (on stdout) are dropped here; anything else it prints is passed on.
    # The kit preprocesses each PCell module into a file of a fixed name in the temp folder, so two
    # builds at once remove each other's files; each import gets a folder of its own.
    own_temp = tempfile.mkdtemp(prefix="tatra-pycell-")
    shared_temp, tempfile.tempdir = tempfile.tempdir, own_temp
    try:
        with _drop_lines("psutil"):
            import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)
    finally:
        tempfile.tempdir = shared_temp
        shutil.rmtree(own_temp, ignore_errors=True)
    _library = kdb.Library.library_by_name(LIBRARY)
    if _library is None:
        raise KitError(f"the kit's PCell library {LIBRARY} did not register")
    return _library


@contextlib.contextmanager
def _drop_lines(word: str):
    """Run the body with stdout and stderr caught at file-descriptor level; re-print every line
    that lacks `word` (klayout's logger writes from C++, past sys.stdout)."""
    sys.stdout.flush()
    sys.stderr.flush()
    saved = {fd: os.dup(fd) for fd in (1, 2)}
    caught = {fd: tempfile.TemporaryFile() for fd in (1, 2)}
    for fd, file in caught.items():
        os.dup2(file.fileno(), fd)
    try:
        yield
    finally:
        sys.stdout.flush()
        sys.stderr.flush()
        for fd, stream in ((1, sys.stdout), (2, sys.stderr)):
            os.dup2(saved[fd], fd)
            os.close(saved[fd])
            caught[fd].seek(0)
            for line in caught[fd].read().decode(errors="replace").splitlines():
                if word not in line:
                    print(line, file=stream)
            caught[fd].close()


def new_layout() -> kdb.Layout:
    layout = kdb.Layout()
    layout.dbu = DBU_UM
    layout.technology_name = TECHNOLOGY
    return layout


def layer(layout: kdb.Layout, name: str, datatype: int | None = None) -> int:
    number, drawing = LAYERS[name]
    return layout.layer(number, drawing if datatype is None else datatype)


def um(value_m: float) -> str:
    """A PCell length parameter from metres, on the kit's 5 nm grid: '5u', '0.13u'."""
    value = round(float(value_m) * 1e6 / GRID_UM) * GRID_UM
    return f"{value:.3f}".rstrip("0").rstrip(".") + "u"


def snap(value_um: float) -> float:
    return round(value_um / GRID_UM) * GRID_UM


def variant(layout: kdb.Layout, name: str, **params) -> kdb.Cell:
    """The cell of PCell `name` of the kit with `params` (strings as the kit's forms take them)."""
    lib = library()
    decl = lib.layout().pcell_declaration(name)
    if decl is None:
        raise KitError(f"{LIBRARY} has no PCell {name}")
    known = {p.name for p in decl.get_parameters()}
    unknown = set(params) - known
    if unknown:
        raise KitError(f"PCell {name} has no parameter {', '.join(sorted(unknown))}")
    cell_index = layout.add_pcell_variant(lib, decl.id(), params)
    return layout.cell(cell_index)


def place(parent: kdb.Cell, cell: kdb.Cell, x: float = 0.0, y: float = 0.0,
          mirror_x: bool = False) -> kdb.Instance:
    """Insert `cell` into `parent` at (x, y) um; mirror_x mirrors about the y axis (KLayout M90)."""
    rotation = kdb.DTrans.M90 if mirror_x else kdb.DTrans.R0
    return parent.insert(kdb.DCellInstArray(cell.cell_index(), kdb.DTrans(rotation, kdb.DVector(x, y))))


def layer_bbox(cell: kdb.Cell, name: str) -> kdb.DBox:
    """Bounding box in um of the cell's shapes on a drawing layer (its sub-cells included)."""
    layout = cell.layout()
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return kdb.DBox()
    return cell.dbbox_per_layer(index)


def layer_boxes(cell: kdb.Cell, name: str) -> list[kdb.DBox]:
    """Merged shapes of a drawing layer of the cell, as boxes in um, sorted by x then y."""
    layout = cell.layout()
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return []
    region = kdb.Region(cell.begin_shapes_rec(index)).merged()
    boxes = [polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()]
    return sorted(boxes, key=lambda box: (box.left, box.bottom))


# the via_stack PCell's layers, bottom to top
STACK = ("Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")


def via_stack(layout: kdb.Layout, bottom: str, top: str, columns: int = 2, rows: int = 2,
              top_columns: int = 1, top_rows: int = 1) -> kdb.Cell:
    """The kit's via_stack PCell from `bottom` (a metal, GatPoly or Activ) up to metal `top`.

    columns x rows cuts of Via1..Via4; top_columns x top_rows cuts of TopVia1 (and TopVia2)."""
    if STACK.index(bottom) >= STACK.index(top) or top in ("Activ", "GatPoly"):
        raise ValueError(f"via stack from {bottom} to {top}: the top must lie above the bottom")
    return variant(layout, "via_stack", b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows,
                   vt1_columns=top_columns, vt1_rows=top_rows, vt2_columns=top_columns,
                   vt2_rows=top_rows)


def box(cell: kdb.Cell, name: str, left: float, bottom: float, right: float, top: float) -> kdb.DBox:
    """A rectangle on a drawing layer, in um, corners snapped to the kit's grid."""
    shape = kdb.DBox(snap(left), snap(bottom), snap(right), snap(top))
    cell.shapes(layer(cell.layout(), name)).insert(shape)
    return shape


def label(cell: kdb.Cell, metal: str, text: str, where: kdb.DBox) -> None:
    """A port on `metal`: a pin shape over `where` and a text at its centre (pin and text purposes)."""
    layout = cell.layout()
    where = kdb.DBox(snap(where.left), snap(where.bottom), snap(where.right), snap(where.top))
    cell.shapes(layer(layout, metal, PIN_DATATYPE)).insert(where)
    centre = where.center()
    cell.shapes(layer(layout, metal, TEXT_DATATYPE)).insert(
        kdb.DText(text, kdb.DTrans(kdb.DVector(snap(centre.x), snap(centre.y)))))



def command(cell: str, example: str, loader, draw, errors: tuple, argv: list[str] | None = None) -> int:
    """The command line of a layout generator: read the design file with `loader`, draw the cell with
    `draw(layout, values)` and write the GDS; status 2 with one line for a refused design or drawing."""
    import argparse
    from tatra import design

    parser = argparse.ArgumentParser(prog=f"python -m tatra.layout.{cell}",
                                     description=f"write the layout (GDS) of cell {cell} from its design file")
    parser.add_argument("design", help=f"the design file (YAML), e.g. {example}")
    parser.add_argument("-o", "--output", required=True, help=f"GDS to write, e.g. build/{cell}/{cell}.gds")
    parser.add_argument("--force", action="store_true", help="overwrite an existing output")
    args = parser.parse_args(argv)
    out = Path(args.output)
    try:
        values = loader(args.design)
        if out.exists() and not args.force:
            raise design.DesignError(f"output: {out} exists; give --force to overwrite it")
        layout = new_layout()
        draw(layout, values)
    except (design.DesignError, KitError, *errors) as error:
        print(f"tatra layout {cell}: {error}", file=sys.stderr)
        return 2
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return 0
