import os
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "integrator.limits.toml"
LIBRARY = Path("libs.tech") / "combined" / "sky130.lib.spice"
PASSIVE_CORNERS = ("low", "nom", "high")
PAIR_NAMES = {"low": "low", "nom": "typical", "high": "high"}     # as the rescap pair files spell them

# ngspice start-up, as the kit's spinit asks: BSIM compatibility with nf and W, one thread
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset norefvalue\nset numdgt=10\n"


class SpiceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    passives: str = "typ"     # res and cap move together on this kit


def limits_table(limits=LIMITS):
    try:
        return tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SpiceError(f"cannot read the specification from {limits}: {error}") from error


def spec_row(name, limits=LIMITS):
    """One [[spec]] row of the specification, by name."""
    rows = [row for row in limits_table(limits).get("spec", []) if row.get("name") == name]
    if len(rows) != 1:
        raise SpiceError(f"{limits} has {len(rows)} rows named {name}, not one")
    return rows[0]


def corners(limits=LIMITS):
    """The specification's corners, in its order."""
    table = limits_table(limits)
    found = []
    for entry in table.get("corner", []):
        res, cap = entry.get("res", "typ"), entry.get("cap", "typ")
        if res != cap:
            raise SpiceError(f"corner {entry.get('name')}: res {res} and cap {cap} must move together on sky130")
        try:
            found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]), res))
        except KeyError as error:
            raise SpiceError(f"corner {entry.get('name', '?')} has no {error.args[0]}") from None
    if not found:
        raise SpiceError(f"{limits} names no corner")
    return {corner.name: corner for corner in found}


def library(kit_root):
    path = Path(kit_root) / LIBRARY
    if not path.is_file():
        raise SpiceError(f"the combined model library {path} is missing")
    return path


def section(path, name):
    """Cards of one section of the library, with the sections it calls written out."""
    found = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", path.read_text(), re.S | re.M)
    if found is None:
        raise SpiceError(f"{path} has no section {name}")
    for line in found[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def corner_models(process, res, cap, kit_root, mismatch=False):
    """The transistor corner's section with the res and cap corners' parameter files swapped in."""
    # The library pairs its res and cap corners with typical transistors only, so the passive
    # files are swapped into the transistor corner's section here.
    for kind, name in (("res", res), ("cap", cap)):
        if name not in PASSIVE_CORNERS:
            raise SpiceError(f"no {kind} corner named {name}; the kit's are {', '.join(PASSIVE_CORNERS)}")
    path = library(kit_root)
    swaps = {"parameters_res_nom.spice": f"parameters_res_{res}.spice",
             "parameters_cap_nom.spice": f"parameters_cap_{cap}.spice"}
    # The rescap pairs differ only in legacy devices' corner values and include one res_xhigh_po_0p69 wrapper.
    pair = f"res_{PAIR_NAMES[res]}__cap_{PAIR_NAMES[cap]}"
    if all((path.parent / "rescap" / f"{pair}{ending}.spice").is_file() for ending in ("", "__lin")):
        swaps |= {f"res_typical__cap_typical{ending}.spice": f"{pair}{ending}.spice" for ending in ("", "__lin")}

    name = process + ("_mm" if mismatch else "")
    lines = list(section(path, name))
    for old, new in swaps.items():
        found = [index for index, line in enumerate(lines) if line.startswith(".include ") and line.endswith("/" + old)]
        if len(found) != 1:
            raise SpiceError(f"section {name} of {path} includes {old} {len(found)} times, not once")
        lines[found[0]] = lines[found[0]].removesuffix(old) + new
    return "\n".join(lines)


def models(corner, kit_root, mismatch=False):
    passives = "nom" if corner.passives == "typ" else corner.passives
    return corner_models(corner.process, passives, passives, kit_root, mismatch)


def header(corner, kit_root, mismatch=False):
    return f"{models(corner, kit_root, mismatch)}\n.temp {corner.temp:g}\n.param vdd={corner.vdd:g}\n"


def run(deck, folder, timeout=120):
    """Run one deck with batch ngspice in its own folder; returns the log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / "deck.sp"
    path.write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              timeout=timeout, stdin=subprocess.DEVNULL,
                              env=dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1"))
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice ran past {timeout} s on {path}") from None
    log = done.stdout + done.stderr
    (folder / "deck.log").write_text(log)
    if done.returncode != 0 or re.search(r"^\s*(Error|ERROR)\b|simulation\(s\) aborted|Timestep too small", log, re.M):
        raise SpiceError(f"ngspice failed on {path}; see {folder / 'deck.log'}")
    return log


# a measure of a least or greatest value also prints where it lies, after at=
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)(?:\s+at=\s*[-+0-9.eE]+)?\s*$", re.M)


def figures(log, names):
    """Read 'name = number' lines; a name that is missing or printed twice is an error."""
    found = {}
    for name, value in VALUE.findall(log):
        if name in names:
            if name in found:
                raise SpiceError(f"{name} is printed twice")
            try:
                found[name] = float(value)
            except ValueError:
                raise SpiceError(f"{name} = {value} is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError(f"the log has no {', '.join(missing)}")
    return found
