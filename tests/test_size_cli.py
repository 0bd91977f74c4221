"""`tatra size` and `tatra netlist bpf` on the command line: the reference request, --keep-best and bad input."""
import re
import subprocess
import sys
from pathlib import Path

import pytest

from tatra import cli, design

REQUEST = ["--f0", "1.9e9", "--bw", "200e6", "--order", "2", "--topology", "top-c", "--z0", "50"]
# A block of 0.36 mm2 holds spirals of at most 307 um: Qu falls to about 9.0 and the worst point takes
# about 4.6 mA, over the 4.5 mA budget, while Ct keeps its room.
CRAMPED = [*REQUEST, "--area", "0.36"]


def tatra(folder: Path, *argv: str) -> subprocess.CompletedProcess:
    """The installed `tatra` command beside this Python, run in folder."""
    return subprocess.run([str(Path(sys.executable).with_name("tatra")), *argv], cwd=folder,
                          capture_output=True, text=True)


# Reference request

@pytest.mark.xfail(strict=True, reason="listed miss (signoff/pending, bpf:spec:supply_worst): the reference design "
                   "draws 4.59 mA at ss 100 C at its trim code on the solver's network, over the 4.5 mA budget")
def test_reference_request_meets_every_budget(tmp_path):
    """The reference request exits 0 and writes both files with no miss."""
    done = tatra(tmp_path, "size", *REQUEST)
    assert done.returncode == 0, done.stderr
    assert done.stderr == ""
    assert sorted(path.name for path in tmp_path.iterdir()) == ["design.md", "design.yaml"]
    assert design.load_bpf(tmp_path / "design.yaml")["budgets"]["missed"] == []


def test_request_over_the_current_budget_is_refused(tmp_path):
    """Without --keep-best a request whose every candidate misses exits 2 with one line naming the supply current."""
    done = tatra(tmp_path, "size", *CRAMPED)
    assert done.returncode == 2
    assert done.stderr.count("\n") == 1
    assert re.match(r"tatra size: supply current: \d+\.\d+ mA at \w+ -?\d+ C is above the budget", done.stderr)
    assert list(tmp_path.iterdir()) == []


@pytest.fixture(scope="module")
def kept(tmp_path_factory):
    folder = tmp_path_factory.mktemp("keep_best")
    done = tatra(folder, "size", *CRAMPED, "--keep-best", "--temp", "-30,22,100")
    return folder, done


def test_keep_best_exits_3_and_writes_both_files(kept):
    """--keep-best keeps the nearest candidate: status 3, design.yaml and design.md, each miss on a line."""
    folder, done = kept
    assert done.returncode == 3, done.stderr
    assert sorted(path.name for path in folder.iterdir()) == ["design.md", "design.yaml"]
    assert done.stderr.startswith("tatra size: over budget: ")


def test_reference_request_with_keep_best_names_its_miss(tmp_path):
    """The reference request with --keep-best writes the design and names the worst-point supply."""
    done = tatra(tmp_path, "size", *REQUEST, "--keep-best")
    assert done.returncode == 3, done.stderr
    assert re.fullmatch(r"tatra size: over budget: supply current: \d+\.\d+ mA at ss 100 C at its trim code \d+ on "
                        r"the schematic's network is above the budget of 4\.50 mA\n", done.stderr), done.stderr
    assert design.load_bpf(tmp_path / "design.yaml")["budgets"]["missed"]


def test_kept_design_loads_and_names_its_command(kept):
    """The design file loads as a bpf and its header holds the command line."""
    folder, _ = kept
    values = design.load_bpf(folder / "design.yaml")
    assert values["cell"] == "bpf" and values["budgets"]["missed"]
    first = (folder / "design.yaml").read_text().splitlines()[0]
    assert first == "# bpf, written by: tatra size " + " ".join(CRAMPED) + " --keep-best --temp -30,22,100"


def table_rows(text: str, head: str) -> list[str]:
    """The body rows of the Markdown table whose header line starts with head."""
    lines = text.splitlines()
    start = next(k for k, line in enumerate(lines) if line.startswith(head))
    rows = []
    for line in lines[start + 2:]:
        if not line.startswith("|"):
            break
        rows.append(line)
    return rows


def test_kept_report_holds_the_spiral_and_port_tables(kept):
    """The report says no field solver ran and holds the 9-row L and Q table and the port-coupling table."""
    folder, _ = kept
    text = (folder / "design.md").read_text()
    assert "No field solver was run" in text
    spiral = table_rows(text, "| corner | T (C) | L (nH) | Q |")
    assert len(spiral) == 9
    assert {row.split("|")[1].strip() for row in spiral} == {"tt", "ss", "ff"}
    ports = table_rows(text, "| coupling | Cpar/Cr | loss | row |")
    assert any(row.startswith("| plain Ce |") for row in ports)
    assert any(row.startswith("| tap Qp = 1 |") for row in ports)


# Bad input

@pytest.mark.parametrize("argv, field, allowed", [
    (["--order", "3"], "order", "allowed: 2"),
    (["--topology", "top-l"], "topology", "allowed: top-c"),
    (["--f0", "0"], "f0", "above 0"),
    (["--f0", "-1e9"], "f0", "above 0"),
    (["--bw", "1.9e9"], "bw", "below f0"),
    (["--bw", "2e9"], "bw", "below f0"),
    (["--f0", "abc"], "f0", "not a number"),
    (["--kit", "nokit"], "kit", "allowed: ihp-sg13g2"),
    (["--temp", "22,abc"], "temp", "not a number"),
    (["--temp", "-30,abc"], "temp", "not a number"),
], ids=lambda value: value if isinstance(value, str) else " ".join(value))
def test_bad_input_one_line_status_2_nothing_written(tmp_path, monkeypatch, capsys, argv, field, allowed):
    """Bad input ends with one line naming the field and what is allowed, and writes nothing."""
    monkeypatch.chdir(tmp_path)
    assert cli.main(["size", *argv]) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1
    assert re.match(rf"tatra size: {field}\w*: ", error), error
    assert allowed in error
    assert list(tmp_path.iterdir()) == []


def test_existing_design_file_is_kept_without_force(tmp_path, monkeypatch, capsys):
    """An existing design.yaml stops the run before the solver and is left as it was."""
    monkeypatch.chdir(tmp_path)
    (tmp_path / "design.yaml").write_text("kept\n")
    assert cli.main(["size"]) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and error.startswith("tatra size: output: design.yaml exists") and "--force" in error
    assert (tmp_path / "design.yaml").read_text() == "kept\n"
    assert [path.name for path in tmp_path.iterdir()] == ["design.yaml"]


@pytest.mark.parametrize("text, words", [(None, "does not exist"), ("schema: [1\n", "not YAML")])
def test_netlist_bpf_refuses_a_missing_or_garbled_design(tmp_path, monkeypatch, capsys, text, words):
    """`tatra netlist bpf` on a missing or garbled design file exits 2 with one line."""
    monkeypatch.chdir(tmp_path)
    if text is not None:
        (tmp_path / "bpf.yaml").write_text(text)
    assert cli.main(["netlist", "bpf", "bpf.yaml", "-o", "bpf.spice"]) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and error.startswith("tatra netlist: design: ") and words in error
    assert not (tmp_path / "bpf.spice").exists()
