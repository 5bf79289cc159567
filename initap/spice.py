"""ngspice runs for the benches: header, run folder, log checks and figure parsing."""

import os
import re
import subprocess
import threading
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "initap.limits.toml"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
OSDI = PDK_ROOT / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
MODEL_FILES = {p: PDK_ROOT / "asap7" / "models" / "ngspice" / f"7nm_{p.upper()}.pm" for p in ("tt", "ss", "ff")}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*({NUMBER})(?:\s|$)")

# log lines that void a run even when ngspice exits 0
FATAL = [
    re.compile(p, re.IGNORECASE)
    for p in (
        r"simulation\(s\) aborted",
        r"timestep too small",
        r"^\s*error\b",
        r"\berror:",
        r"singular matrix",
        r"no such (file|model|subcircuit)",
        r"unknown (subckt|model|device)",
        r"could not find",
        r"fatal",
    )
]
# harmless lines that match the patterns above
BENIGN = [
    re.compile(p, re.IGNORECASE)
    for p in (r"^\s*warning", r"gmin stepping", r"source stepping", r"^\s*error: measure\s", r"^\s*\.meas.*failed!")
]


class SimError(RuntimeError):
    """A simulation that failed, or whose output can't be read."""


def corners():
    """Corner name -> dict(process, vdd, temp, params) from the locked limits."""
    if not LIMITS.exists():
        raise SimError(f"missing {LIMITS}")
    with open(LIMITS, "rb") as handle:
        data = tomllib.load(handle)
    return {c["name"]: c for c in data["corner"]}


def corner(name):
    table = corners()
    if name not in table:
        raise SimError(f"unknown corner '{name}' (known: {', '.join(table)})")
    return table[name]


def header_text(name, overrides=None):
    """The same lines that signoff's $SIGNOFF_HEADER holds, for runs outside signoff; OVERRIDES set temp,
    vdd or a parameter of the corner, as signoff's --at does."""
    entry = corner(name)
    overrides = dict(overrides or {})
    temp = overrides.pop("temp", entry["temp"])
    vdd = overrides.pop("vdd", entry["vdd"])
    params = dict(entry.get("params", {}))
    unknown = sorted(set(overrides) - set(params))
    if unknown:
        raise SimError(f"unknown setting {', '.join(unknown)} for corner '{name}' (known: temp, vdd, {', '.join(params)})")
    params.update(overrides)
    lines = [
        f"* {name}",
        f".include {MODEL_FILES[entry['process']]}",
        ".option seed=1",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    lines += [f".param {key}={value}" for key, value in params.items()]
    return "\n".join(lines) + "\n"


def environment_corner():
    """Corner name, header path and netlist path when running under signoff, else None."""
    header = os.environ.get("SIGNOFF_HEADER")
    if not header:
        return None
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = os.environ.get("SIGNOFF_DIR")
    name = os.environ.get("SIGNOFF_CORNER")
    for label, value in (("SIGNOFF_NETLIST", netlist), ("SIGNOFF_DIR", folder), ("SIGNOFF_CORNER", name)):
        if not value:
            raise SimError(f"{label} is not set beside SIGNOFF_HEADER")
    for path in (header, netlist):
        if not Path(path).exists():
            raise SimError(f"missing {path}")
    return {"corner": name, "header": Path(header), "netlist": Path(netlist), "dir": Path(folder)}


def header_value(header_path, key):
    """A .param value from a header file."""
    text = Path(header_path).read_text()
    match = re.search(rf"^\.param\s+{re.escape(key)}\s*=\s*({NUMBER})", text, re.MULTILINE)
    if not match:
        raise SimError(f"no .param {key} in {header_path}")
    return float(match.group(1))


def cells_netlist(cells, path):
    """Concatenate spice/CELL.sp for runs outside signoff, as $SIGNOFF_NETLIST does."""
    parts = []
    for cell in cells:
        source = ROOT / "spice" / f"{cell}.sp"
        if not source.exists():
            raise SimError(f"no schematic for cell {cell}: {source}")
        parts.append(f"* {cell}\n" + source.read_text())
    Path(path).write_text("\n".join(parts))
    return Path(path)


def write_spiceinit(folder):
    """The folder's .spiceinit, written whole under a temporary name and renamed into place, and only
    when it differs: decks that run side by side in one folder read it while another starts, and a file
    truncated for rewriting leaves ngspice without the BSIM-CMG model."""
    if not OSDI.exists():
        raise SimError(f"missing BSIM-CMG model {OSDI}")
    text = f"set num_threads=1\nset ngbehavior=hsa\nosdi {OSDI}\n"
    path = Path(folder) / ".spiceinit"
    try:
        if path.read_text() == text:
            return
    except FileNotFoundError:
        pass
    temporary = path.with_name(f".spiceinit.{os.getpid()}.{threading.get_ident()}")
    temporary.write_text(text)
    os.replace(temporary, path)


def check_log(text, deck="deck"):
    for line in text.splitlines():
        if any(p.search(line) for p in BENIGN):
            continue
        for pattern in FATAL:
            if pattern.search(line):
                raise SimError(f"{deck}: ngspice reported '{line.strip()}'")


def parse_figures(text, required=(), may_fail=()):
    """name = number lines; a failed .meas of a required name is an error."""
    figures = {}
    failed = set()
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
            continue
        stripped = line.strip()
        fail = re.match(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=?\s*failed", stripped, re.IGNORECASE)
        if fail:
            failed.add(fail.group(1).lower())
        fail = re.match(r"^Error: measure\s+([A-Za-z_][A-Za-z0-9_]*)", stripped, re.IGNORECASE)
        if fail:
            failed.add(fail.group(1).lower())
    for name in required:
        key = name.lower()
        if key in failed and key not in {m.lower() for m in may_fail}:
            raise SimError(f"measure {name} failed")
        if key not in figures and key not in {m.lower() for m in may_fail}:
            raise SimError(f"no value for {name}")
    for key in failed:
        figures.pop(key, None)
    return figures


GROUND_ALIAS = re.compile(r"^v\w*\s+vss\s+0\s+(?:dc\s+)?0\s*$", re.IGNORECASE | re.MULTILINE)


def ground_vss(deck_text):
    """A deck that ties its vss to ground through a 0 V source gets vss as the ground node itself.

    The source's branch current carries the sum of every device current, and ngspice's convergence
    test on it took the transmitter bench from 3 to 13 Newton iterations a time point; the circuit is
    the same either way. Included files are left as they are (their subcircuits take vss as a port)."""
    if not GROUND_ALIAS.search(deck_text):
        return deck_text
    lines = []
    for line in GROUND_ALIAS.sub("", deck_text).splitlines():
        if line.lstrip().startswith((".include", ".lib", "*")):
            lines.append(line)
        else:
            lines.append(re.sub(r"(?<![\w.#])vss(?![\w.#])", "0", line))
    return "\n".join(lines) + "\n"


# every block run yields to the lane's transient, the longest run of the sign-off, when the cores are
# all busy; the lane's transient alone runs at the normal priority
NICE = 5


def run(deck_text, folder, name="deck", required=(), may_fail=(), timeout=3600, nice=NICE):
    """Write DECK into FOLDER, run ngspice in batch mode, check the log, return figures and log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(ground_vss(deck_text))
    log = folder / f"{name}.log"
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck.name],
            cwd=folder,
            capture_output=True,
            text=True,
            timeout=timeout,
            env={**os.environ, "OMP_NUM_THREADS": "1"},
            preexec_fn=(lambda: os.nice(nice)) if nice else None,
        )
    except FileNotFoundError as error:
        raise SimError("ngspice is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise SimError(f"{name}: ngspice took longer than {timeout} s") from error
    text = result.stdout + "\n" + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise SimError(f"{name}: ngspice exited {result.returncode}; see {log}")
    check_log(text, name)
    return parse_figures(text, required, may_fail), text


def read_wrdata(path, columns):
    """Columns of an ngspice wrdata file (time and value pairs): returns time and a list of arrays."""
    import numpy as np

    path = Path(path)
    if not path.exists():
        raise SimError(f"missing waveform file {path}")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * columns:
        raise SimError(f"{path}: expected {2 * columns} columns, found {data.shape}")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]


def bench_context(bench, cells, argv=None):
    """Where a bench runs: under signoff from its variables, else from --corner into runs/BENCH/CORNER.

    Returns dict(corner, header, netlist, dir, vdd, params)."""
    import argparse

    found = environment_corner()
    if found is None:
        parser = argparse.ArgumentParser(description=f"{bench} bench outside signoff")
        parser.add_argument("--corner", default="tt")
        parser.add_argument("--dir", default=None)
        parser.add_argument("--at", action="append", default=[], metavar="NAME=VALUE",
                            help="set temp, vdd or a parameter over the corner's own (a crossed corner)")
        args, _ = parser.parse_known_args(argv)
        entry = corner(args.corner)
        settings = at_settings(args.at)
        folder = Path(args.dir).resolve() if args.dir else ROOT / "runs" / bench / args.corner
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.spice"
        header.write_text(header_text(args.corner, settings))
        netlist = cells_netlist(cells, folder / "cells.spice")
        found = {"corner": args.corner, "header": header, "netlist": netlist, "dir": folder}
    else:
        entry = corner(found["corner"])
    params = dict(entry.get("params", {}))
    for key in params:
        params[key] = header_value(found["header"], key)
    found["vdd"] = header_value(found["header"], "vdd")
    found["params"] = params
    found["process"] = entry["process"]
    match = re.search(rf"^\.temp\s+({NUMBER})", Path(found["header"]).read_text(), re.MULTILINE)
    if not match:
        raise SimError(f"no .temp in {found['header']}")
    found["temp"] = float(match.group(1))
    return found


def at_settings(items):
    """NAME=VALUE strings (--at) into a dict of floats; a malformed one is an error."""
    settings = {}
    for item in items:
        name, sep, value = item.partition("=")
        try:
            if not (sep and name):
                raise ValueError
            settings[name.strip()] = float(value)
        except ValueError:
            raise SimError(f"--at wants NAME=VALUE with a number, not '{item}'") from None
    return settings


def gate_devices(netlist_text, subckt, net):
    """(name, model, fins, source) of every device of SUBCKT whose gate is its port NET: what that port
    loads its driver with."""
    body = re.search(rf"^\.subckt\s+{re.escape(subckt)}\s.*?^\.ends", netlist_text,
                     re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body:
        raise SimError(f"no subcircuit {subckt} in the netlist")
    found = [(m.group(1), m.group(4), int(m.group(5)), m.group(3)) for m in re.finditer(
        rf"^N(\w+)\s+(\S+)\s+{re.escape(net)}\s+(\S+)\s+\S+\s+(\w+)\s+l=20n\s+nfin=(\d+)", body.group(0),
        re.MULTILINE | re.IGNORECASE)]
    if not found:
        raise SimError(f"{subckt}: no device has its gate on {net}")
    return found


def device_fins(netlist_text, subckt, name):
    """Fins of the device NAME (without its leading N) of SUBCKT: a bench that mimics a stage of a cell
    takes its sizes from the cell."""
    body = re.search(rf"^\.subckt\s+{re.escape(subckt)}\s.*?^\.ends", netlist_text,
                     re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body:
        raise SimError(f"no subcircuit {subckt} in the netlist")
    found = re.search(rf"^N{re.escape(name)}\s+\S+\s+\S+\s+\S+\s+\S+\s+\w+\s+l=20n\s+nfin=(\d+)",
                      body.group(0), re.MULTILINE | re.IGNORECASE)
    if not found:
        raise SimError(f"{subckt}: no device N{name}")
    return int(found.group(1))


def port_load(netlist_text, subckt, port, tag, net, cells):
    """The gate load that CELLS instances of SUBCKT put on NET through their PORT: each device whose gate is
    the port, as one device of the cells' fins together, its source on its rail (a switch's on vss) and
    its drain on a node of its own."""
    lines = []
    for name, model, fins, source in gate_devices(netlist_text, subckt, port):
        rail = source if source in ("vdd", "vss") else "vss"
        total = cells * fins
        lines.append(f"N{tag}{name} {tag}{name}_d {net} {rail} {rail} {model} l=20n nfin={total} "
                     f"asej={{{total}*1.458e-15}} adej={{{total}*1.458e-15}} psej={{{total}*1.08e-7}} "
                     f"pdej={{{total}*1.08e-7}}\n")
    return "".join(lines)


SUPPLIES = ("vdd", "vddq", "vss", "0")


def subckts(netlist_text):
    """{name: (ports, body lines)} of every subcircuit of a netlist, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", netlist_text)
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)\s+([^\n]*)\n(.*?)^\.ends", joined,
                             re.MULTILINE | re.DOTALL | re.IGNORECASE):
        ports = [p for p in match.group(2).split() if "=" not in p and p.lower() != "params:"]
        body = [line for line in match.group(3).splitlines() if line.strip() and not line.startswith("*")]
        found[match.group(1).lower()] = (ports, body)
    return found


def driven_ports(cells, name, seen=()):
    """Ports of subcircuit NAME that a device's drain or source or a sub-instance's driven port
    connects to: the ports that the cell drives (or passes a charge through), supplies left out."""
    if name not in cells:
        raise SimError(f"no subcircuit {name} in the netlist")
    if name in seen:
        raise SimError(f"subcircuit {name} instantiates itself")
    ports, body = cells[name]
    driven = set()
    for line in body:
        words = [w for w in line.split() if "=" not in w]
        kind = words[0][0].upper()
        if kind in "NM" and len(words) >= 5:
            driven.update((words[1], words[3]))
        elif kind == "X":
            sub = words[-1].lower()
            sub_ports = cells.get(sub, (None,))[0]
            if sub_ports is None:
                raise SimError(f"{name}: instance {words[0]} of unknown subcircuit {sub}")
            nets = words[1:-1]
            if len(nets) != len(sub_ports):
                raise SimError(f"{name}: instance {words[0]} has {len(nets)} nets for {len(sub_ports)} ports of {sub}")
            inner = driven_ports(cells, sub, seen + (name,))
            driven.update(net for net, port in zip(nets, sub_ports) if port in inner)
    return {p for p in ports if p in driven and p.lower() not in SUPPLIES}


def shared_drivers(netlist_text, top):
    """{net: [instances]} of the nets of subcircuit TOP that two or more of its instances drive (see
    driven_ports): a name given twice, which ngspice joins without a word."""
    cells = subckts(netlist_text)
    if top not in cells:
        raise SimError(f"no subcircuit {top} in the netlist")
    drivers = {}
    for line in cells[top][1]:
        words = [w for w in line.split() if "=" not in w]
        if words[0][0].upper() != "X":
            continue
        sub = words[-1].lower()
        if sub not in cells:
            raise SimError(f"{top}: instance {words[0]} of unknown subcircuit {sub}")
        if len(words) - 2 != len(cells[sub][0]):
            raise SimError(f"{top}: instance {words[0]} has {len(words) - 2} nets for {len(cells[sub][0])} ports of {sub}")
        inner = driven_ports(cells, sub)
        for net, port in zip(words[1:-1], cells[sub][0]):
            if port in inner and net.lower() not in SUPPLIES:
                drivers.setdefault(net, []).append(words[0])
    return {net: names for net, names in drivers.items() if len(names) > 1}


def print_cpu():
    """The bench's CPU so far, its own and its runs' (ngspice and other children), as a printed figure:
    what the sign-off's CI record adds up bench by bench."""
    import resource

    used = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        used += usage.ru_utime + usage.ru_stime
    print(f"cpu_minutes = {used / 60:.2f}")
