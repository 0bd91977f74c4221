"""Rows of a cell on the project's own extracted netlist, where signoff refuses to simulate it.

signoff runs a cell's rows on the netlist named as its `extracted` only when that netlist holds half of
the capacitance of signoff's own Magic run, which on a cell with a spiral counts the turns as wiring.
This check stands in for those rows: it runs the row's bench on the given netlist with the kit's models
at one corner and temperature, as signoff's own run deck does, runs the bench's post script, and holds
each named row's figure to the row's limits in the configuration. A run that fails or a figure that is
missing or not a number fails the check.
"""
from __future__ import annotations

import argparse
import math
import os
import re
import shlex
import subprocess
import sys
import tomllib
from pathlib import Path

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.M)


class CheckError(RuntimeError):
    pass


def configuration(path: Path) -> dict:
    """The configuration with its included files' corners and rows added, as signoff reads it."""
    try:
        text = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CheckError(f"{path}: {error}") from None
    included = text.get("include")
    if included:
        for name in [included] if isinstance(included, str) else included:
            extra = configuration(Path(name))
            for key in ("corner", "spec", "bench"):
                text[key] = extra.get(key, []) + text.get(key, [])
            text.setdefault("kind", extra.get("kind"))
    return text


def row(config: dict, name: str) -> dict:
    found = [entry for entry in config.get("spec", []) if entry.get("name") == name]
    if len(found) != 1:
        raise CheckError(f"row {name}: {len(found)} rows of that name in the configuration, not one")
    entry = found[0]
    if "figure" not in entry or "." not in entry["figure"] or not ("min" in entry or "max" in entry):
        raise CheckError(f"row {name}: needs figure = BENCH.NAME and a min or a max")
    return entry


def judge(entry: dict, figures: dict[str, float]) -> tuple[bool, float]:
    """(met, value) of one row; a missing figure or one that is not a number fails."""
    name = entry["figure"].split(".", 1)[1]
    if name not in figures:
        raise CheckError(f"row {entry['name']}: the bench printed no {name}")
    value = figures[name]
    if not math.isfinite(value):
        raise CheckError(f"row {entry['name']}: {name} = {value} is not a number")
    met = ("min" not in entry or value >= entry["min"]) and ("max" not in entry or value <= entry["max"])
    return met, value


def header(corner: dict, temp: float, kit: Path, includes: list[str], netlist: Path) -> str:
    models = kit / "models"
    lines = [f"* {corner['name']}, {corner['vdd']} V, {temp:g} C: the project's netlist {netlist}",
             f".lib {models}/cornerMOSlv.lib mos_{corner['process']}",
             f".lib {models}/cornerMOShv.lib mos_{corner['process']}",
             f".lib {models}/cornerRES.lib res_{corner.get('res', 'typ')}",
             f".lib {models}/cornerCAP.lib cap_{corner.get('cap', 'typ')}",
             f".lib {models}/cornerHBT.lib hbt_{corner.get('hbt', 'typ')}",
             f".lib {models}/cornerDIO.lib dio_{corner['process']}",
             f".include {models}/sg13g2_bondpad.lib",
             ".option seed=1", f".temp {temp:g}", f".param vdd={corner['vdd']}"]
    lines += [f".param {key}={value}" for key, value in corner.get("params", {}).items()]
    lines += [f'.include "{Path(name).resolve()}"' for name in includes]
    lines.append(f'.include "{netlist.resolve()}"')
    return "\n".join(lines) + "\n"


def run(config: dict, bench_name: str, netlist: Path, corner_name: str, temp: float, folder: Path) -> dict[str, float]:
    benches = [entry for entry in config.get("bench", []) if entry.get("name") == bench_name]
    if len(benches) != 1 or "deck" not in benches[0]:
        raise CheckError(f"bench {bench_name}: not one bench with a deck in the configuration")
    bench = benches[0]
    corners = [entry for entry in config.get("corner", []) if entry.get("name") == corner_name]
    if len(corners) != 1:
        raise CheckError(f"corner {corner_name}: not in the configuration")
    if not netlist.is_file():
        raise CheckError(f"{netlist}: no such netlist")
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (kit / "models").is_dir():
        raise CheckError(f"{kit}/models: the kit's ngspice models are missing")
    deck = Path(bench["deck"]).read_text().splitlines()
    folder.mkdir(parents=True, exist_ok=True)
    includes = config.get("spice", {}).get("include", [])
    # ngspice keeps the last .param of a name and the spiral's model file sets typical metal, so the
    # corner's parameters are given again after everything, as signoff's own run deck does
    body = deck[1:]
    ends = [index for index, line in enumerate(body) if line.strip().lower() == ".end"]
    if not ends:
        raise CheckError(f"{bench['deck']}: no .end line")
    again = [f".param vdd={corners[0]['vdd']}"] + [f".param {key}={value}" for key, value in
                                                     corners[0].get("params", {}).items()]
    body = body[:ends[-1]] + again + body[ends[-1]:]
    (folder / "run.sp").write_text(deck[0] + "\n" + header(corners[0], temp, kit, includes, netlist)
                                   + "\n".join(body) + "\n")
    osdi = "".join(f"osdi '{path}'\n" for path in sorted((kit / "osdi").glob("*.osdi")))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + osdi)
    environment = {**os.environ, "SPICE_USERINIT_DIR": str(folder), "PDK": "ihp-sg13g2",
                   "SIGNOFF_DIR": str(folder.resolve()), "SIGNOFF_CORNER": corner_name,
                   "SIGNOFF_TEMP": f"{temp:g}", "SIGNOFF_VDD": str(corners[0]["vdd"])}
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, env=environment)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode or re.search(r"^Error|^\s*Error", done.stdout + done.stderr, re.M):
        raise CheckError(f"ngspice failed on {netlist} (status {done.returncode}); see {folder}/run.log")
    text = done.stdout
    if "post" in bench:
        post = subprocess.run(shlex.split(bench["post"]), capture_output=True, text=True, env=environment)
        (folder / "post.log").write_text(post.stdout + post.stderr)
        if post.returncode:
            raise CheckError(f"post script of {bench_name} failed (status {post.returncode}); see {folder}/post.log")
        text += post.stdout
    figures = {}
    for name, value in FIGURE.findall(text):
        try:
            figures[name] = float(value)
        except ValueError:
            raise CheckError(f"{name} = {value}: not a number") from None
    return figures


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m tatra.checks.extracted",
                                     description="hold rows of a cell to a bench run on the project's own extracted netlist")
    parser.add_argument("config", help="signoff configuration, e.g. signoff/bpf.toml")
    parser.add_argument("bench")
    parser.add_argument("netlist", help="the extracted netlist, e.g. build/qres/qres.pex.spice")
    parser.add_argument("--rows", required=True, help="comma-separated rows, e.g. qres_f_res,qres_ql")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=22.0)
    parser.add_argument("--out", default=None, help="run folder (default build/own/BENCH)")
    args = parser.parse_args(argv)
    try:
        config = configuration(Path(args.config))
        entries = [row(config, name) for name in args.rows.split(",")]
        for entry in entries:
            if entry["figure"].split(".")[0] != args.bench:
                raise CheckError(f"row {entry['name']}: its figure {entry['figure']} is not of bench {args.bench}")
        figures = run(config, args.bench, Path(args.netlist), args.corner, args.temp,
                      Path(args.out or f"build/own/{args.bench}"))
        results = [(entry, *judge(entry, figures)) for entry in entries]
    except CheckError as error:
        print(f"extracted: FAIL {error}", file=sys.stderr)
        return 1
    for entry, met, value in results:
        limits = " and ".join(f"{word} {entry[key]:g}" for key, word in (("min", "at least"), ("max", "at most"))
                              if key in entry)
        print(f"row {entry['name']}: {'met' if met else 'missed'} on {args.netlist} at {args.corner} "
              f"{args.temp:g} C: {value:.6g} ({limits})")
    return 0 if all(met for _, met, _ in results) else 1


if __name__ == "__main__":
    sys.exit(main())
