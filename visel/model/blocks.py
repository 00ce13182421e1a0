"""Block runs of the model: the core's devices by role, the decks filled in and run, and their results."""

import os
import re
import subprocess
from pathlib import Path

from .. import raw
from .equations import ModelError

ROOT = Path(__file__).resolve().parents[2]
DECKS = ROOT / "benches" / "model"
SETTINGS = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")


# NETLIST
def subcircuits(text):
    """{name: [(instance, nodes, cell, parameters)]} of a SPICE netlist, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    cells, current = {}, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            cells[current] = []
        elif keyword == ".ends":
            current = None
        elif current and keyword[0] == "x":
            positional = [word.lower() for word in words[1:] if "=" not in word]
            parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            cells[current].append((keyword, positional[:-1], positional[-1], parameters))
    return cells


def core_devices(text, top="core", path="xcore"):
    """Every kit device under the core as (ngspice path, cell, nodes with the inner cell prefixes stripped,
    parameters)."""
    cells = subcircuits(text)
    if top not in cells:
        raise ModelError(f"the netlist holds no subcircuit {top}")
    found = []

    def walk(cell, prefix):
        for instance, nodes, child, parameters in cells[cell]:
            if child in cells:
                walk(child, f"{prefix}.{instance}")
            elif child.startswith("sky130_fd_pr__"):
                plain = [re.sub(r"^x(ota|cmfb)_", "", node) for node in nodes]
                found.append((f"{prefix}.{instance}", child, plain, parameters))
    walk(top, path)
    if not found:
        raise ModelError(f"subcircuit {top} holds no kit device")
    return found


def role(cell, nodes):
    """Role of one core device, read from its nets, and its side (p, n or '')."""
    side = ""
    for node in nodes:
        match = re.fullmatch(r"(?:s?(?:fold|mir|load|bleed|steer)|in|out)([pn])", node)
        if match:
            side = match.group(1)
            break
    if "res_high_po_0p35" in cell or ("res_high_po" in cell and any(
            node == "cms" or node.startswith("sense") for node in nodes)):
        return "sense", ""
    if "res_high_po" in cell:
        for net in nodes:
            for name in ("fold", "mir", "bleed", "steer", "load"):
                if net in (f"s{name}p", f"s{name}n"):
                    return ("mirror" if name == "mir" else name), net[-1]
        return "cmfb", ""
    if "cap_" in cell:
        return "capacitor", ""
    if "fet" not in cell:
        return "other", ""
    drain, gate, source = nodes[0], nodes[1], nodes[2]
    ends = {drain, source}
    if len({drain, gate, source}) == 1:
        return "dummy", ""
    if gate in ("inp", "inn"):
        return "pair", gate[-1]
    if gate == "vb_tail":
        return "tail", ""
    if gate in ("foldp", "foldn"):
        if gate in ends:
            return "fold", gate[-1]
        if ends & {"mirp", "mirn"}:
            return "mirror", gate[-1]
        return "detector", ""
    if gate == "vb_ncas":
        return "ncas", side
    if gate == "vb_pcas":
        return "pcas", side
    if gate == "vb_pload":
        return "load", side
    if gate == "vb_bleed":
        return "bleed", side
    if gate in ("steer", "vcmfb") and ends & {"foldp", "foldn"}:
        return "steer", side
    if gate == "vovf" and ends & {"foldp", "foldn"}:
        return "overflow", ({"foldp": "p", "foldn": "n"}[drain] if drain in ("foldp", "foldn") else side)
    return "cmfb", ""


def inner(path, cell):
    """ngspice names of the primitive elements inside one kit device."""
    if "fet" in cell:
        return [f"m.{path}.m{cell}"]
    if "res_high_po_0p35" in cell:
        return [f"r.{path}.x0.rhead", f"r.{path}.x0.rbody"]
    if "res_high_po" in cell:
        return [f"r.{path}.rhead", f"r.{path}.rbody"]
    return []


def device_lines(devices):
    """Control lines for the OTA deck: the p side's branch currents and the multiplier of a fold device. The
    overflow half returns to the fold node the tail current that the pair does not carry."""
    sums = {"pair": [], "overflow": [], "fold": [], "bleed": [], "steer": []}
    for path, cell, nodes, _ in devices:
        name, side = role(cell, nodes)
        if name in sums and side == "p" and "fet" in cell:
            sums[name].append(f"abs(@{inner(path, cell)[0]}[id])")
    missing = [name for name, terms in sums.items() if not terms]
    if missing:
        raise ModelError(f"the core has no device of role {', '.join(missing)}")
    lines = [f"let i_{name} = {' + '.join(terms)}" for name, terms in sums.items()]
    fold = [inner(path, cell)[0] for path, cell, nodes, _ in devices if role(cell, nodes)[0] == "fold"]
    lines.append(f"let fold_m = @{fold[0]}[m]")
    return "\n".join(lines) + "\n"


def sense_strips(devices):
    """Length of the cmfb's sense strips and their count on one side; every strip must have one length."""
    lengths = [parameters.get("l") for _, cell, nodes, parameters in devices if role(cell, nodes)[0] == "sense"]
    if not lengths or len(lengths) % 2:
        raise ModelError(f"the core holds {len(lengths)} sense strips, not an even number of at least two")
    if len(set(lengths)) != 1 or lengths[0] is None:
        raise ModelError(f"the sense strips differ in length: {', '.join(sorted(set(map(str, lengths))))}")
    return float(lengths[0]), len(lengths) // 2


def plain_lines(devices, scale_variable="plain_scale"):
    """alter lines that scale the fold, mirror, cascode and load devices and their degeneration by the
    variable's value, so that they carry the pair's whole current."""
    lines = []
    for path, cell, nodes, _ in devices:
        name, _ = role(cell, nodes)
        if name in ("fold", "mirror", "ncas", "pcas", "load"):
            lines += [f"alter @{element}[m] = ${scale_variable}" for element in inner(path, cell)]
    if not lines:
        raise ModelError("the core has no fold, mirror, cascode or load device to scale")
    return "\n".join(lines) + "\n"


def noise_source(name):
    """(device path, part) of one noise vector of a .noise run: part is 'total' for a device's whole density,
    'flicker' for its 1/f share, and None for every other component and for the summary vectors."""
    match = re.fullmatch(r"onoise[._]([a-z])\.(.+)", name.lower())
    if not match:
        return None, None
    kind, element = match.groups()
    parts = element.split(".")
    if kind == "m":
        if parts[-1].startswith("msky130"):
            return ".".join(parts[:-1]), "total"
        if parts[-1] == "1overf" and parts[-2].startswith("msky130"):
            return ".".join(parts[:-2]), "flicker"
        return None, None
    if kind == "r":
        last = parts[-1]
        path = ".".join(part for part in parts[:-1] if part != "x0")
        if last in ("rbody", "rhead"):
            return path, "total"
        if last in ("rbody_1overf", "rhead_1overf"):
            return path, "flicker"
        return None, None
    return (".".join(parts[:-1]) or element), ("total" if len(parts) > 1 else None)


def noise_group(path, roles):
    if path.startswith("xbias."):
        return "bias"
    return roles.get(path, "other")


# RUNS
def settings():
    values = {}
    for key in SETTINGS:
        value = os.environ.get(key)
        if not value:
            raise ModelError(f"{key} is not set: the model runs as a signoff command bench")
        values[key] = value
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(values[key]).is_file():
            raise ModelError(f"{key} names no file: {values[key]}")
    if not Path(values["SIGNOFF_DIR"]).is_dir():
        raise ModelError(f"SIGNOFF_DIR names no folder: {values['SIGNOFF_DIR']}")
    return values


def fill(deck, values, parameters):
    text = (DECKS / deck).read_text()
    text = text.replace("$ROOT", str(ROOT))
    for key, value in values.items():
        text = text.replace(f"${key}", value)
    lines = text.split("\n")
    for key, value in (parameters or {}).items():
        pattern = re.compile(rf"(^\.param\b.*\b{key}=)(\S+)", re.IGNORECASE)
        hits = [index for index, line in enumerate(lines) if pattern.search(line)]
        if len(hits) != 1:
            raise ModelError(f"deck {deck} has no single .param {key} to set")
        lines[hits[0]] = pattern.sub(lambda match: f"{match.group(1)}{value:.6g}", lines[hits[0]])
    return "\n".join(lines)


FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
FAILURE = re.compile(r"(^\s*error\b|\berror:|\bfailed\b|could not find|cannot|unknown subckt|no such vector|"
                     r"not available|singular matrix|timestep too small|not converge|unrecognized|"
                     r"transient op started)", re.IGNORECASE)
# A gmin or source stepping that fails is followed by the next method; only the fall-back to a transient
# operating point, which can land in a wrong state, fails the run.
STEPPING = re.compile(r"(gmin|source) stepping failed", re.IGNORECASE)


def run(deck, values, parameters=None, folder=None):
    """Run one block deck in the run folder and return its printed figures; any sign of failure raises."""
    folder = Path(folder or values["SIGNOFF_DIR"])
    name = Path(deck).stem
    path = folder / f"model_{name}.sp"
    path.write_text(fill(deck, values, parameters))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"model_{name}.log").write_text(log)
    if result.returncode != 0:
        raise ModelError(f"block run {name} exited {result.returncode} (log model_{name}.log)")
    bad = [line.strip() for line in log.splitlines() if FAILURE.search(line) and not STEPPING.search(line)]
    if bad:
        raise ModelError(f"block run {name} failed: {bad[0]} (log model_{name}.log)")
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def need(figures, names, deck):
    missing = [name for name in names if name not in figures]
    if missing:
        raise ModelError(f"block run {deck} printed no {', '.join(missing)}")
    return [figures[name] for name in names]


def plot(folder, file, kind=None):
    return raw.last_plot(Path(folder) / file, kind)


def vector(data, name, file):
    for key, values in data.items():
        if key.lower() == name.lower():
            return values
    raise ModelError(f"{file} holds no vector {name}")
