"""tatra.extract on a stand-in of qres and on qres itself: the planted short, header, spiral, failures and hand figures."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from tatra.extract import ExtractError, fallback, magic, rc
from tatra.extract import __main__ as cli

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
SHORT = Path(__file__).parent / "faults" / "qres_short.py"
PROBE_SCHEMATIC = CASES / "qres_probe.spice"
EPSILON = 4.1 * 8.8541878128  # aF/um


def draw(script, path):
    done = subprocess.run([sys.executable, str(CASES / script), str(path)], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return path


def extract(gds, out, extractor=None, cell="qres", schematic=PROBE_SCHEMATIC):
    argv = [cell, str(gds), "--schematic", str(schematic), "-o", str(out)]
    status = cli.main(argv + (["--extractor", extractor] if extractor else []))
    return status, out.read_text() if out.exists() else ""


def command(tmp_path, *words, path=None, pdk_root=None):
    """The command line in a process of its own, with PATH (and PDK_ROOT) as given."""
    environment = {**os.environ, "PYTHONPATH": str(ROOT / "src")}
    if path is not None:
        environment["PATH"] = path
    if pdk_root is not None:
        environment["PDK_ROOT"] = pdk_root
    return subprocess.run([sys.executable, "-m", "tatra.extract", *map(str, words)], cwd=tmp_path,
                          capture_output=True, text=True, env=environment)


def elements(text):
    return [line.split() for line in text.splitlines() if line.strip() and not line.startswith(("*", "."))]


def joined(text):
    """Node -> its net, the wiring resistors and port ties taken as wires."""
    parent = {}

    def find(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            node = parent[node]
        return node

    for words in elements(text):
        if words[0][0] in "Rr" and not words[0].startswith("Rfloat"):
            parent[find(words[1])] = find(words[2])
    return find


@pytest.fixture(scope="module")
def probe(tmp_path_factory):
    return draw("qres_probe.py", tmp_path_factory.mktemp("probe") / "qres.gds")


@pytest.fixture(scope="module")
def shorted(probe, tmp_path_factory):
    path = tmp_path_factory.mktemp("short") / "qres.gds"
    shutil.copy(probe, path)
    planted = subprocess.run([sys.executable, str(SHORT), str(path)], capture_output=True, text=True)
    assert planted.returncode == 0, planted.stdout + planted.stderr
    return path


@pytest.fixture(scope="module")
def netlists(probe, shorted, tmp_path_factory):
    """{(extractor, layout): (status, text)} for Magic and the fallback on the clean and the shorted copy."""
    folder, found = tmp_path_factory.mktemp("netlists"), {}
    for extractor in ("magic", "klayout"):
        for name, gds in (("clean", probe), ("short", shorted)):
            found[extractor, name] = extract(gds, folder / f"{extractor}_{name}.spice", extractor)
    return found


@pytest.mark.parametrize("extractor", ["klayout", "magic"])
def test_short_joins_rf_and_n(netlists, extractor):
    for name, apart in (("clean", True), ("short", False)):
        status, text = netlists[extractor, name]
        assert status == 0 and text, f"{extractor} on the {name} copy wrote nothing"
        net = joined(text)
        assert (net("RF") != net("N")) == apart, f"{extractor}, {name} copy: RF and N {'joined' if apart else 'apart'}"
        assert (net("N") != net("VSS")) and (net("RF") != net("VSS"))


@pytest.mark.parametrize("extractor, header", [
    ("magic", r"\* extractor: Magic 8\.3\.\d+ "),
    ("klayout", r"\* extractor: fallback: kit KLayout LVS \+ tatra klayout\.db R/C$")])
def test_header_names_the_extractor(netlists, extractor, header):
    lines = netlists[extractor, "clean"][1].splitlines()
    assert re.match(header, lines[1]), lines[1]
    assert lines[2].startswith("* command: python -m tatra.extract qres ") and f"--extractor {extractor}" in lines[2]


def devices(text):
    """(model, nets of its terminals) of each device; a resistor's two ends in sorted order."""
    net, found = joined(text), []
    for words in elements(text):
        if words[0].startswith("X"):
            plain = [word for word in words[1:] if "=" not in word]
            model, nets = plain[-1], [net(node) for node in plain[:-1]]
            found.append((model, tuple(sorted(nets[:2]) + nets[2:] if model == "rppd" else nets)))
    return sorted(found)


def test_magic_is_the_default(probe, tmp_path):
    status, text = extract(probe, tmp_path / "qres.spice")
    assert status == 0 and text.splitlines()[1].startswith("* extractor: Magic 8.3.")


@pytest.mark.parametrize("extractor", ["klayout", "magic"])
def test_devices_and_ports_are_the_layout_s(netlists, extractor):
    text = netlists[extractor, "clean"][1]
    assert re.search(r"^\.subckt qres RF N VDD VSS$", text, re.M)
    spiral = next(words for words in elements(text) if "inductor" in words)
    assert spiral[-4:] == ["w=25u", "s=2.1u", "d=221.26u", "nr_r=2"]
    net = joined(text)
    n, rf, vdd, vss, vr = net("N"), net("RF"), net("VDD"), net("VSS"), net(spiral[2])
    assert len({n, rf, vdd, vss, vr}) == 5
    assert devices(text) == sorted([
        ("cap_cmim", (n, rf)), ("cap_cmim", (rf, vss)), ("cap_cmim", (n, vss)), ("cap_cmim", (vr, vss)),
        ("inductor", (n, vr, vss)), ("rppd", tuple(sorted([vdd, vr])) + (vss,))])


@pytest.mark.parametrize("extractor", ["klayout", "magic"])
def test_spiral_turns_carry_no_wiring_capacitance(netlists, probe, extractor):
    layout = kdb.Layout()
    layout.read(str(probe))
    turns = kdb.Region(layout.cell("qres").begin_shapes_rec(layout.find_layer(134, 0))).merged()
    turns_ff = turns.area() * 1e-6 * rc.plate("TopMetal2") * 1e-3
    text = netlists[extractor, "clean"][1]
    total_ff = sum(float(words[3].rstrip("f")) for words in elements(text) if words[0].startswith("C"))
    assert turns_ff > 140, "the probe's spiral is smaller than thought"
    assert 40 < total_ff < 90, f"{total_ff:.1f} fF of wiring; the turns' area alone would hold {turns_ff:.0f} fF"


def test_metal_on_the_turns_is_refused(probe, tmp_path, capsys):
    layout = kdb.Layout()
    layout.read(str(probe))
    top = layout.cell("qres")
    top.shapes(layout.layer(134, 0)).insert(kdb.DBox(-170, 180, -150, 200).to_itype(layout.dbu))
    path = tmp_path / "qres.gds"
    layout.write(str(path))
    status, text = extract(path, tmp_path / "out.spice", "klayout")
    assert status == 1 and not text
    assert "TopMetal2 of qres at (-160.000, 190.000) um touches a spiral's TopMetal2" in capsys.readouterr().err


def test_missing_gds_fails(tmp_path, capsys):
    status, text = extract(tmp_path / "none.gds", tmp_path / "out.spice")
    assert status == 1 and not text
    assert "no such file" in capsys.readouterr().err


def test_unknown_extractor_fails(probe, tmp_path):
    done = command(tmp_path, "qres", probe, "--schematic", PROBE_SCHEMATIC, "-o", tmp_path / "out.spice",
                   "--extractor", "magik")
    assert done.returncode == 2 and "invalid choice" in done.stderr
    assert not (tmp_path / "out.spice").exists()


def test_missing_magic_fails(probe, tmp_path):
    done = command(tmp_path, "qres", probe, "--schematic", PROBE_SCHEMATIC, "-o", tmp_path / "out.spice",
                   "--extractor", "magic", path=str(tmp_path))
    assert done.returncode == 1 and "magic is not on PATH" in done.stderr
    assert not (tmp_path / "out.spice").exists()


def test_missing_klayout_fails(probe, tmp_path):
    done = command(tmp_path, "qres", probe, "--schematic", PROBE_SCHEMATIC, "-o", tmp_path / "out.spice",
                   "--extractor", "klayout", path=str(tmp_path))
    assert done.returncode == 1 and "klayout is not on PATH" in done.stderr


def test_no_tool_at_all_fails(probe, tmp_path):
    done = command(tmp_path, "qres", probe, "--schematic", PROBE_SCHEMATIC, "-o", tmp_path / "out.spice",
                   path=str(tmp_path))
    assert done.returncode == 1 and "Magic failed, and so did the fallback" in done.stderr
    assert len(done.stderr.strip().splitlines()) == 2


def test_missing_kit_fails(probe, tmp_path):
    done = command(tmp_path, "qres", probe, "--schematic", PROBE_SCHEMATIC, "-o", tmp_path / "out.spice",
                   "--extractor", "magic", pdk_root=str(tmp_path / "nokit"))
    assert done.returncode == 1 and "ihp-sg13g2 is missing" in done.stderr


def test_magic_crash_hands_over_to_the_fallback(probe, tmp_path):
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "magic").write_text('#!/bin/sh\n[ "$1" = --version ] && { echo 8.3.629; exit 0; }\nkill -SEGV $$\n')
    (tools / "magic").chmod(0o755)
    (tools / "klayout").symlink_to(shutil.which("klayout"))
    done = command(tmp_path, "qres", probe, "--schematic", PROBE_SCHEMATIC, "-o", tmp_path / "out.spice",
                   path=str(tools))
    assert done.returncode == 0, done.stderr
    assert "magic stopped with signal 11" in done.stderr
    assert (tmp_path / "out.spice").read_text().splitlines()[1] == \
        "* extractor: fallback: kit KLayout LVS + tatra klayout.db R/C"


def test_plate_capacitance_by_hand(tmp_path):
    """200 x 100 um of Metal1 over the substrate: 37 aF/um2 (section 2.17) over the area, and the
    fringe of its 600 um of edge, 1.40 eps (T/H)^0.222 with T = 0.42 um (section 2.16) and H the height
    that 37 aF/um2 gives."""
    gds = draw("plate.py", tmp_path / "plate.gds")
    status, text = extract(gds, tmp_path / "plate.spice", "klayout", cell="plate", schematic=CASES / "plate.spice")
    assert status == 0, text
    capacitors = [words for words in elements(text) if words[0].startswith("C")]
    assert [words[1:3] for words in capacitors] == [["A", "VSS"]]
    height = EPSILON / 37
    by_hand_ff = (37 * 200 * 100 + 1.40 * EPSILON * (0.42 / height) ** 0.222 * 600) * 1e-3
    assert float(capacitors[0][3].rstrip("f")) == pytest.approx(by_hand_ff, rel=0.01)


def test_sidewall_by_hand():
    """Two TopMetal1 strips 100 um long and 2 um apart: eps T / S of sidewall, with T = 2 um."""
    strip = lambda bottom: kdb.Region(kdb.Box(0, bottom, 100_000, bottom + 10_000))
    nets = {"A": {"TopMetal1": strip(0)}, "B": {"TopMetal1": strip(12_000)}}
    found = rc.capacitances(nets, "VSS", kdb.Region(), kdb.Region(), 0.001)
    between = sum(value for a, b, value in found if {a, b} == {"A", "B"})
    assert between == pytest.approx(EPSILON * 2.0 * 100 / 2 * 1e-18, rel=0.01)


def test_unread_lines_fail(tmp_path):
    (tmp_path / "qres.ext").write_text('node "a" 0 0 0 0 m6\nfrobnicate "a"\n')
    with pytest.raises(ExtractError, match="an unknown record"):
        magic.records(tmp_path / "qres.ext", magic.EXT_RECORDS)
    (tmp_path / "c.spice").write_text(".subckt qres a b\nX0 a b cap_cmim w=1u l=1u\nK1 a b 1\n.ends\n")
    with pytest.raises(ExtractError, match="a line that can't be read"):
        magic.elements(tmp_path / "c.spice")
    (tmp_path / "qres_extracted.cir").write_text(".SUBCKT qres a b\n* device instance $1 r0 *1 0,0 sg13_lv_nmos\n"
                                                 "M$1 a b a b sg13_lv_nmos L=0.13u W=1u\n.ENDS qres\n")
    with pytest.raises(ExtractError, match="a device that tatra.extract can't write"):
        fallback.netlist(tmp_path / "qres_extracted.cir", "qres")


@pytest.fixture(scope="module")
def qres(tmp_path_factory):
    """The project's own qres layout and schematic, with a copy that carries the planted short."""
    folder = tmp_path_factory.mktemp("qres")
    for module, name in (("tatra.layout.qres", "qres.gds"), ("tatra.netlist", "qres.spice")):
        words = [module] + (["qres"] if module == "tatra.netlist" else [])
        done = subprocess.run([sys.executable, "-m", *words, str(ROOT / "designs" / "bpf.yaml"), "-o",
                               str(folder / name), "--force"], capture_output=True, text=True,
                              env={**os.environ, "PYTHONPATH": str(ROOT / "src")})
        assert done.returncode == 0, done.stdout + done.stderr
    shutil.copy(folder / "qres.gds", folder / "short.gds")
    planted = subprocess.run([sys.executable, str(SHORT), str(folder / "short.gds")], capture_output=True, text=True)
    assert planted.returncode == 0, planted.stdout + planted.stderr
    return folder


@pytest.mark.parametrize("extractor", ["klayout", "magic"])
def test_qres_short_joins_rf_and_n(qres, extractor):
    schematic = qres / "qres.spice"
    units = sum(line.split()[-3:-1] == ["w=8.835u", "l=8.835u"] for line in schematic.read_text().splitlines())
    for name, apart in (("qres", True), ("short", False)):
        status, text = extract(qres / f"{name}.gds", qres / f"{extractor}_{name}.spice", extractor, schematic=schematic)
        assert status == 0 and text
        net = joined(text)
        assert (net("RF") != net("N")) == apart, f"{extractor} on {name}: RF and N {'joined' if apart else 'apart'}"
        if apart:
            assert sum("cap_cmim w=8.835u l=8.835u" in line for line in text.splitlines()) == units


# Stand-in for signoff's capacitance check on cells with spirals: signoff's own flat Magic run counts
# the spiral's turns as wiring, so the project's netlist is held to half of what the same run finds on
# the layout without them.
MAGIC_FLAT = """drc off
gds read {gds}
load {cell}
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice cthresh 0
extract no resistance
extract all
ext2spice -o {cell}.spice
puts "FLAT DONE"
quit -noprompt
"""


def magic_wiring_ff(gds, folder, cell="qres"):
    """Total capacitance of Magic's flat extraction, as signoff's pex reads a cell."""
    folder.mkdir(parents=True, exist_ok=True)
    layout = kdb.Layout()
    layout.read(str(gds))
    layout.top_cell().flatten(True)
    layout.write(str(folder / "flat.gds"))
    (folder / "flat.tcl").write_text(MAGIC_FLAT.format(gds="flat.gds", cell=cell))
    rc_file = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc_file), "flat.tcl"], cwd=folder,
                          capture_output=True, text=True, env={**os.environ, "HOME": str(folder)})
    assert "FLAT DONE" in done.stdout, done.stdout[-400:] + done.stderr[-400:]
    total = 0.0
    for line in (folder / f"{cell}.spice").read_text().splitlines():
        words = line.split()
        if words and words[0][0] == "C":
            total += float(words[3].replace("p", "e3").replace("f", ""))
    return total


def without_turns(gds, out):
    layout = kdb.Layout()
    layout.read(str(gds))
    for inst in list(layout.top_cell().each_inst()):
        if inst.cell.name.startswith("inductor2"):
            inst.delete()
    layout.write(str(out))
    return out


SCALE = {"f": 1.0, "p": 1e3, "a": 1e-3}


def wiring_ff(text):
    total = 0.0
    for words in elements(text):
        if words[0][0] == "C":
            value = words[3]
            total += float(value[:-1]) * SCALE[value[-1]] if value[-1] in SCALE else float(value) * 1e15
    return total


@pytest.fixture(scope="module")
def magic_figures(qres):
    whole = magic_wiring_ff(qres / "qres.gds", qres / "magic_whole")
    bare = magic_wiring_ff(without_turns(qres / "qres.gds", qres / "bare.gds"), qres / "magic_bare")
    return whole, bare


def test_magic_counts_the_turns_as_wiring(magic_figures):
    """Most of what signoff's flat Magic run finds on qres sits on the spiral's turns."""
    whole, bare = magic_figures
    assert whole - bare > 100.0, (whole, bare)


@pytest.mark.parametrize("extractor", ["klayout", "magic"])
def test_project_netlist_holds_half_of_magic_without_the_turns(qres, magic_figures, extractor):
    _, bare = magic_figures
    status, text = extract(qres / "qres.gds", qres / f"{extractor}_wiring.spice", extractor,
                           schematic=qres / "qres.spice")
    assert status == 0
    assert wiring_ff(text) >= 0.5 * bare, (extractor, wiring_ff(text), bare)
