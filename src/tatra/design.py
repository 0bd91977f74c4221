"""Design files: load, validate with clear errors, save. SI units throughout; schema version 1."""
from __future__ import annotations

import math
import tomllib
from pathlib import Path

import yaml

SCHEMA = 1
KIT = "ihp-sg13g2"
CORNERS = ("tt", "ss", "ff")


class DesignError(ValueError):
    """A design file or argument that can't be used; the message names the field and what is allowed."""


class Namespace(dict):
    """A dict whose keys read as attributes, for templates."""

    __getattr__ = dict.__getitem__

    @classmethod
    def wrap(cls, value):
        if isinstance(value, dict):
            return cls({key: cls.wrap(item) for key, item in value.items()})
        return value


def check_kit(kit: str) -> str:
    if kit != KIT:
        raise DesignError(f"kit: {kit!r} is not on this machine; allowed: {KIT}")
    return kit


def check_corner(name: str) -> str:
    if name not in CORNERS:
        raise DesignError(f"corner: {name!r} is not a corner of {KIT}; allowed: {', '.join(CORNERS)}")
    return name


def number(table: dict, key: str, where: str, low: float = 0.0, high: float = math.inf, integer: bool = False):
    """table[key] as a finite number with low < value <= high (an integer if asked)."""
    if key not in table:
        raise DesignError(f"{where}{key}: missing; a number is needed")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DesignError(f"{where}{key}: {value!r} is not a number")
    if integer and int(value) != value:
        raise DesignError(f"{where}{key}: {value!r} must be a whole number")
    if not low < value <= high:
        raise DesignError(f"{where}{key}: {value!r} must lie above {low:g} and at most {high:g}")
    return int(value) if integer else float(value)


def read_limits(path: str | Path) -> dict:
    """A signoff limits file (TOML) as a table; missing or garbled is an error."""
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"limits: {path} does not exist")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"limits: {path} is not TOML ({error})") from None


def read_yaml(path: str | Path) -> dict:
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"design: {path} does not exist")
    try:
        values = yaml.safe_load(path.read_text())
    except yaml.YAMLError as error:
        raise DesignError(f"design: {path} is not YAML ({str(error).splitlines()[0]})") from None
    if not isinstance(values, dict):
        raise DesignError(f"design: {path} holds no table of fields")
    if values.get("schema") != SCHEMA:
        raise DesignError(f"schema: {values.get('schema')!r}; allowed: {SCHEMA}")
    check_kit(values.get("kit", ""))
    return values


def load_negres(path: str | Path) -> dict:
    """The sized generator pair (written by `tatra negres`), every field checked."""
    values = read_yaml(path)
    if values.get("cell") != "negres":
        raise DesignError(f"cell: {values.get('cell')!r}; allowed: negres")
    number(values, "f0_hz", "", 0, 100e9)
    gneg = values.get("gneg_target_s")
    if not isinstance(gneg, (int, float)) or isinstance(gneg, bool) or not gneg < 0:
        raise DesignError(f"gneg_target_s: {gneg!r} must be a negative conductance in S")
    for part in ("generator", "dac", "reference", "dummy", "dac_dummy"):
        table = values.get(part)
        if part == "dac_dummy" and table is None:
            continue
        if not isinstance(table, dict):
            raise DesignError(f"{part}: missing; a table with l_m and finger_w_m is needed")
        number(table, "l_m", f"{part}.", 0.13e-6 - 1e-12, 10e-6)
        number(table, "finger_w_m", f"{part}.", 0.15e-6 - 1e-12, 10e-6)
        if part != "dac":
            number(table, "ng", f"{part}.", 0, 1000, integer=True)
    dac = values["dac"]
    number(dac, "base_ng", "dac.", -1, 200, integer=True)
    number(dac, "bits", "dac.", 0, 8, integer=True)
    number(dac, "switch_l_m", "dac.", 0.13e-6 - 1e-12, 10e-6)
    number(dac, "switch_finger_w_m", "dac.", 0.15e-6 - 1e-12, 10e-6)
    for key in ("rppd_w_m", "rppd_l_m"):
        number(values["reference"], key, "reference.", 0.5e-6 - 1e-12, 1e-3)
    number(values["reference"], "rppd_b", "reference.", -1, 20, integer=True)
    stack = values["reference"].get("stack")
    if stack is not None:
        if not isinstance(stack, dict):
            raise DesignError("reference.stack: a table with l_m, finger_w_m, ng and count is needed (or no stack entry)")
        number(stack, "l_m", "reference.stack.", 0.13e-6 - 1e-12, 10e-6)
        number(stack, "finger_w_m", "reference.stack.", 0.15e-6 - 1e-12, 10e-6)
        number(stack, "ng", "reference.stack.", 0, 1000, integer=True)
        number(stack, "count", "reference.stack.", 0, 3, integer=True)
    gate = values.get("gate")
    if gate is not None:
        if not isinstance(gate, dict):
            raise DesignError("gate: a table with rppd_w_m, rppd_l_m and rppd_b is needed (or no gate entry)")
        for key in ("rppd_w_m", "rppd_l_m"):
            number(gate, key, "gate.", 0.5e-6 - 1e-12, 1e-3)
        number(gate, "rppd_b", "gate.", -1, 20, integer=True)
    supply = values.get("supply")
    if not isinstance(supply, dict):
        raise DesignError("supply: missing; a table with decap, decap_count, rppd_w_m, rppd_l_m, rppd_b and rppd_count is needed")
    if not isinstance(supply.get("decap"), dict):
        raise DesignError("supply.decap: missing; a table with w_m and l_m is needed")
    for key in ("w_m", "l_m"):
        number(supply["decap"], key, "supply.decap.", 1.14e-6 - 1e-12, 75e-6)
    number(supply, "decap_count", "supply.", 0, 64, integer=True)
    for key in ("rppd_w_m", "rppd_l_m"):
        number(supply, key, "supply.", 0.5e-6 - 1e-12, 1e-3)
    number(supply, "rppd_b", "supply.", -1, 20, integer=True)
    number(supply, "rppd_count", "supply.", 0, 16, integer=True)
    for part in ("c1", "c2"):
        table = values.get(part)
        if not isinstance(table, dict):
            raise DesignError(f"{part}: missing; a table with w_m and l_m is needed")
        for key in ("w_m", "l_m"):
            number(table, key, f"{part}.", 1.14e-6 - 1e-12, 75e-6)
    return values


TOPOLOGIES = ("top-c",)
ORDERS = (2,)


def check_request(values: dict, where: str = "") -> dict:
    """The filter's own request: order, topology, f0, bandwidth and port impedance."""
    order = values.get("order")
    if isinstance(order, bool) or order not in ORDERS:
        raise DesignError(f"{where}order: {order!r} is not built; allowed: {', '.join(map(str, ORDERS))}")
    topology = values.get("topology")
    if topology not in TOPOLOGIES:
        raise DesignError(f"{where}topology: {topology!r} is not built; allowed: {', '.join(TOPOLOGIES)}")
    f0 = number(values, "f0_hz", where, 0, 100e9)
    bw = number(values, "bw_hz", where, 0, 100e9)
    if bw >= f0:
        raise DesignError(f"{where}bw_hz: {bw:g} Hz must lie below f0 = {f0:g} Hz")
    number(values, "z0_ohm", where, 0, 1e6)
    return values


def load_bpf(path: str | Path) -> dict:
    """The sized filter (written by `tatra size`), every field the schematic needs checked."""
    values = read_yaml(path)
    if values.get("cell") != "bpf":
        raise DesignError(f"cell: {values.get('cell')!r}; allowed: bpf")
    for part in ("request", "spiral", "caps", "returns"):
        if not isinstance(values.get(part), dict):
            raise DesignError(f"{part}: missing; a table is needed")
    check_request(values["request"], "request.")
    spiral = values["spiral"]
    number(spiral, "w_m", "spiral.", 2e-6 - 1e-12, 100e-6)
    number(spiral, "s_m", "spiral.", 2.1e-6 - 1e-12, 100e-6)
    number(spiral, "d_m", "spiral.", 15e-6, 1e-3)
    number(spiral, "nr", "spiral.", 0, 10, integer=True)
    for name in ("ce", "cp", "c12", "ct"):
        cap = values["caps"].get(name)
        if not isinstance(cap, dict):
            raise DesignError(f"caps.{name}: missing; a table with w_m and l_m is needed")
        for key in ("w_m", "l_m"):
            number(cap, key, f"caps.{name}.", 1.14e-6 - 1e-12, 75e-6)
    returns = values["returns"]
    if not isinstance(returns.get("decap"), dict):
        raise DesignError("returns.decap: missing; a table with w_m and l_m is needed")
    for key in ("w_m", "l_m"):
        number(returns["decap"], key, "returns.decap.", 1.14e-6 - 1e-12, 75e-6)
    number(returns, "decap_count", "returns.", 0, 64, integer=True)
    number(returns, "rppd_w_m", "returns.", 0.5e-6 - 1e-12, 1e-3)
    number(returns, "rppd_l_m", "returns.", 0.5e-6 - 1e-12, 1e-3)
    number(returns, "rppd_b", "returns.", -1, 20, integer=True)
    generator = values.get("generator")
    if not isinstance(generator, dict) or generator.get("cell") != "negres":
        raise DesignError("generator: missing; a table with cell negres, its design and copies is needed")
    number(generator, "copies", "generator.", 0, 8, integer=True)
    return values


def save(path: str | Path, values: dict, header: str, force: bool = False) -> None:
    path = Path(path)
    if path.exists() and not force:
        raise DesignError(f"output: {path} exists; give --force to overwrite it")
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = "".join(f"# {line}\n" for line in header.splitlines())
    path.write_text(lines + yaml.safe_dump(values, sort_keys=False))


def numbers_joined(argv: list[str]) -> list[str]:
    """argv with '--name -3e-3' (and '--temp -30,22,100') joined as '--name=-3e-3': argparse would take a
    leading '-' with a digit for an option of its own. A garbled list such as '-30,abc' is joined too, so
    that its own field's check names it."""
    joined: list[str] = []
    for word in argv:
        previous = joined[-1] if joined else ""
        if previous.startswith("--") and "=" not in previous and _is_negative_value(word):
            joined[-1] = f"{previous}={word}"
        else:
            joined.append(word)
    return joined


def _is_negative_value(word: str) -> bool:
    return len(word) > 1 and word[0] == "-" and (word[1].isdigit() or word[1] == ".")
