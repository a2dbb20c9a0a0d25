import ast
import difflib
import importlib.util
import json
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import pytest

from lualoopcells import opamp_figures
from lualoopcells.benches import IBIAS_A
from lualoopcells.corner_table import corner_table, supply_range
from lualoopcells.kit import find_kit
from lualoopcells.model.design import FS_HZ, design, ntf
from lualoopcells.model.report import coefficient_table, pole_text
from lualoopcells.couplings import ExtractionError, coupling_lines, couplings, extract
from lualoopcells.couplings import main as couplings_main
from lualoopcells.primitives.finger_row import SD_LENGTH
from lualoopcells.primitives.record import MIN_L_UM, MIN_W_UM
from lualoopcells.sizing import passives
from lualoopcells.sizing.first_cells import CURRENT_MIRROR, INPUT_PAIR
from lualoopcells.sizing.switches import RESET_SWITCH, TRIM_SWITCH
from lualoopcells.spice import SpiceError, spec_row
from lualoopcells.spice import corners as specification_corners

# MODEL NOTE
MODEL_NOTE = Path(__file__).resolve().parents[1] / "doc" / "model.md"


def test_model_note_holds_the_current_coefficients():
    assert coefficient_table(design()) in MODEL_NOTE.read_text()


def test_model_note_holds_the_current_poles():
    assert pole_text(ntf()[1]) in MODEL_NOTE.read_text()


def test_pole_text_of_a_hand_set():
    assert pole_text([0.5, 0.25 - 0.125j, 0.25 + 0.125j]) == "0.5000, 0.2500-0.1250j, 0.2500+0.1250j"


def test_model_note_holds_the_current_component_values():
    assert passives.table(passives.integrator_values(design())) in MODEL_NOTE.read_text()


def test_model_note_gives_the_span_grids_size():
    from lualoopcells.model.calibration import load_trim, span_grid
    words = " ".join(MODEL_NOTE.read_text().split())
    assert f"It runs {len(span_grid(load_trim()))} values of g" in words


# COMMANDS QUOTED IN THE DOCS
ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "docs"
README = ROOT / "README.md"
DOCS = [README, *sorted((ROOT / "doc").glob("*.md")), *sorted((ROOT / "doc").glob("*.rst"))]

SPAN = re.compile(r"``(.+?)``|`([^`]+)`", re.S)
INDENTED = re.compile(r"^(?: {4,}|\t)(\S.*)$", re.M)
PROSE_PYTHON = re.compile(r"(?<![\w./=-])python3?(?:\.\d+)? -m [\w.]+")
BARE_PYTHON = re.compile(r"python3?(\.\d+)?$")
COMMAND_WORDS = ("make", ".venv/bin/python", "signoff")
RULE = re.compile(r"^([^\t\s#.$][^:=#]*?)\s*:(?!=)", re.M)
SIGNOFF_LINE = re.compile(r"^\s*signoff ([a-z]+)\b", re.M)
MAIN_GUARDS = ("__name__ == \"__main__\"", "__name__ == '__main__'")


@dataclass(frozen=True)
class Project:
    targets: frozenset
    subcommands: frozenset
    benches: frozenset


def make_targets(text):
    """Targets of the rules in a Makefile, leaving out special and pattern targets."""
    targets = {word for match in RULE.finditer(text) for word in match.group(1).split()
               if "$" not in word and "%" not in word}
    if not targets:
        raise ValueError("the Makefile has no rule")
    return targets


def phony_targets(text):
    found = [word for line in re.findall(r"^\.PHONY\s*:(.*)$", text, re.M) for word in line.split()]
    if not found:
        raise ValueError("the Makefile declares no .PHONY target")
    return found


def signoff_subcommands():
    """Subcommands that `signoff help` and signoff's own usage list."""
    listed = set()
    shown = subprocess.run(["signoff", "help"], cwd=ROOT, capture_output=True, text=True, timeout=60)
    if shown.returncode != 0:
        raise RuntimeError(f"signoff help failed: {shown.stderr}")
    listed |= set(SIGNOFF_LINE.findall(shown.stdout))

    # Run bare, signoff prints its usage and exits 2. Only there are sim and extract listed.
    usage = subprocess.run(["signoff"], cwd=ROOT, capture_output=True, text=True, timeout=60)
    listed |= set(SIGNOFF_LINE.findall(usage.stdout + usage.stderr))
    if not {"run", "help"} <= listed:
        raise RuntimeError(f"signoff lists no run or help subcommand: {sorted(listed)}")
    return listed


@pytest.fixture(scope="module")
def project():
    config = tomllib.loads((ROOT / "signoff" / "integrator.toml").read_text())
    return Project(frozenset(make_targets((ROOT / "Makefile").read_text())), frozenset(signoff_subcommands()),
                   frozenset(bench["name"] for bench in config.get("bench", [])))


def unwrapped(words):
    """The command under a leading time, taskset or variable assignment."""
    while words:
        if words[0] == "time":
            words = words[1:]
        elif words[0] == "taskset":
            words = words[3:] if len(words) > 1 and words[1].startswith("-") else words[2:]
        elif re.match(r"^[A-Z_][A-Z0-9_]*=", words[0]):
            words = words[1:]
        else:
            return words
    return words


def quoted_commands(text):
    """Commands in backticked spans and indented lines, and bare python runs in the prose."""
    found = []
    for match in SPAN.finditer(text):
        found.append(" ".join((match.group(1) or match.group(2)).split()))
    for match in INDENTED.finditer(text):
        found.append(" ".join(match.group(1).split()))
    found += PROSE_PYTHON.findall(INDENTED.sub(" ", SPAN.sub(" ", text)))

    commands = []
    for command in found:
        words = unwrapped(command.split())
        if words and (words[0] in COMMAND_WORDS or BARE_PYTHON.match(words[0])):
            commands.append(command)
    return commands


def module_problem(module, options):
    try:
        spec = importlib.util.find_spec(module)
    except (ImportError, ValueError):
        spec = None
    if spec is None:
        return f"no module {module}"
    if spec.submodule_search_locations is not None:
        return None if importlib.util.find_spec(f"{module}.__main__") else f"the package {module} has no __main__"

    source = Path(spec.origin).read_text()
    if not any(guard in source for guard in MAIN_GUARDS):
        return f"{module} has no __main__ guard, so -m runs nothing"
    if module.startswith("lualoopcells."):
        for option in options:
            name = option.split("=", 1)[0]
            if f'"{name}"' not in source and f"'{name}'" not in source:
                return f"{module} takes no option {name}"
    return None


def command_problem(command, project):
    """Why a quoted command can't run as written, or None."""
    words = unwrapped(command.split())
    if any("..." in word for word in words):
        return "part of the command is left out"

    program, arguments = words[0], words[1:]
    if BARE_PYTHON.match(program):
        return "bare python, while the packages are in .venv"

    if program == "make":
        missing = [word for word in arguments if not word.startswith("-") and "=" not in word
                   and word not in project.targets]
        return f"the Makefile has no target {', '.join(missing)}" if missing else None

    if program == ".venv/bin/python":
        if arguments[:1] == ["-m"] and len(arguments) > 1:
            return module_problem(arguments[1], [word for word in arguments[2:] if word.startswith("--")])
        if arguments and arguments[0].endswith(".py") and not (ROOT / arguments[0]).is_file():
            return f"no script {arguments[0]}"
        return None

    if not arguments:
        return None
    subcommand = arguments[0]
    if subcommand not in project.subcommands:
        return f"signoff lists no subcommand {subcommand}"
    if subcommand in ("run", "sim", "validate", "extract") and len(arguments) > 1:
        if not (ROOT / arguments[1]).is_file():
            return f"no file {arguments[1]}"
        if subcommand == "sim" and len(arguments) > 2 and arguments[2] not in project.benches:
            return f"no bench {arguments[2]} in {arguments[1]}"
    return None


def doc_problems(text, project):
    return [(command, problem) for command in quoted_commands(text)
            if (problem := command_problem(command, project))]


@pytest.mark.parametrize("doc", DOCS, ids=[doc.relative_to(ROOT).as_posix() for doc in DOCS])
def test_quoted_commands_run_as_written(doc, project):
    text = doc.read_text()
    assert quoted_commands(text) or doc != README, "no command found in the README"
    problems = doc_problems(text, project)
    assert not problems, "\n".join(f"{command}: {problem}" for command, problem in problems)


def test_command_check_on_a_case(project):
    problems = dict(doc_problems((CASES / "commands.md").read_text(), project))
    assert problems == {
        "python -m lualoopcells.benches loop": "bare python, while the packages are in .venv",
        "make nothere": "the Makefile has no target nothere",
        ".venv/bin/python -m lualoopcells.nothere": "no module lualoopcells.nothere",
        ".venv/bin/python -m lualoopcells.kit": "lualoopcells.kit has no __main__ guard, so -m runs nothing",
        ".venv/bin/python -m lualoopcells.benches loop --nothere 1": "lualoopcells.benches takes no option --nothere",
        "signoff nothere": "signoff lists no subcommand nothere",
        "signoff run signoff/nothere.toml": "no file signoff/nothere.toml",
        "signoff sim signoff/integrator.toml nothere": "no bench nothere in signoff/integrator.toml",
        "signoff run ... --only pex": "part of the command is left out",
        ".venv/bin/python tests/nothere.py": "no script tests/nothere.py",
        "python3 -m lualoopcells.corner_table": "bare python, while the packages are in .venv",
        "python -m lualoopcells.model.report": "bare python, while the packages are in .venv",
    }


def test_command_check_reads_every_kind_of_quote():
    commands = quoted_commands((CASES / "commands.md").read_text())
    assert "signoff sim signoff/integrator.toml step --corner fast" in commands
    assert {"make", "signoff help", "time make check-model", "taskset -c 2-7 make sizing"} <= set(commands)
    assert not {"signoff/pending", "ota"} & set(commands)


def test_make_targets_of_a_garbled_makefile_fail():
    with pytest.raises(ValueError):
        make_targets("\techo no rule here\nPYTHON ?= python3\n")
    with pytest.raises(ValueError):
        phony_targets("all:\n\techo\n")


# MAKE HELP
def test_make_help_lists_every_phony_target_once():
    text = (ROOT / "Makefile").read_text()
    shown = subprocess.run(["make", "-s", "help"], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert shown.returncode == 0, shown.stderr
    lines = shown.stdout.splitlines()
    assert lines and all(line.startswith("make ") and len(line.split()) > 2 for line in lines), shown.stdout

    listed = [line.split()[1] for line in lines]
    for target in phony_targets(text):
        assert listed.count(target) == 1, f"make help lists {target} {listed.count(target)} times"
    assert set(listed) <= make_targets(text)


# CORNER TABLE
def readme_flat():
    return " ".join(README.read_text().split())


def test_readme_corner_table_is_the_specification():
    assert corner_table() in README.read_text()


@pytest.mark.parametrize("case", ["corners_rising.toml", "corners_falling.toml"])
def test_supply_range_in_either_order(case):
    assert supply_range(CASES / case) == (1.62, 1.98)


def test_corner_table_keeps_the_specification_order():
    rows = corner_table(CASES / "corners_falling.toml").splitlines()[2:]
    assert [row.split(" | ")[0] for row in rows] == ["| fast", "| typical", "| slow"]
    assert rows[1].endswith("| typical |")


@pytest.mark.parametrize("case", ["corners_no_supply.toml", "corners_res_cap_apart.toml", "corners_none.toml",
                                  "corners_garbled.toml", "corners_missing.toml"])
def test_corner_table_refuses_a_bad_specification(case):
    with pytest.raises(SpiceError):
        corner_table(CASES / case)


# COUPLINGS
COUPLING_ROW = re.compile(r"^\| (\w+), (\w+) \| ([\d.]+) \|$")


def readme_couplings():
    lines = README.read_text().splitlines()
    start = lines.index("| Nets | Coupling (fF) |")
    found = {}
    for line in lines[start + 2:]:
        if not line.startswith("|"):
            break
        match = COUPLING_ROW.match(line)
        assert match, f"unparsed coupling row: {line}"
        found[f"C({match[1]}, {match[2]})"] = match[3]
    return found


def test_readme_couplings_are_the_commands_output():
    done = subprocess.run([sys.executable, "-m", "lualoopcells.couplings", "current_mirror"], cwd=ROOT,
                          capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stderr
    printed = dict(re.findall(r"^(C\(\w+, \w+\)) = (\S+) fF$", done.stdout, re.M))
    quoted = readme_couplings()
    assert {"C(d5, d7)", "C(d7, g)"} <= set(quoted)
    for name, value in quoted.items():
        assert printed.get(name) == value, f"README {name} = {value} fF, the command prints {printed.get(name)}"


def test_couplings_of_two_capacitors_on_one_pair_add():
    found = couplings((CASES / "couplings_split.spice").read_text())
    assert found[frozenset(("d5", "d7"))] == pytest.approx(0.7465e-15)
    assert coupling_lines(found) == ["C(d5, d7) = 0.747 fF", "C(d7, g) = 4.42 fF"]


@pytest.mark.parametrize("case", ["couplings_garbled.spice", "couplings_self.spice", "couplings_none.spice"])
def test_couplings_refuse_a_bad_netlist(case):
    with pytest.raises(ExtractionError):
        couplings((CASES / case).read_text())


def test_couplings_command_refuses_a_missing_kit(monkeypatch, capsys):
    monkeypatch.setenv("PDK", "nokit")
    assert couplings_main(["current_mirror"]) == 1
    assert "nokit" in capsys.readouterr().err


def test_couplings_command_refuses_a_missing_magic(monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(CASES))
    assert couplings_main(["input_pair"]) == 1
    assert "magic is not on PATH" in capsys.readouterr().err


def test_extraction_refuses_a_missing_magic(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(CASES))
    with pytest.raises(ExtractionError, match="not on PATH"):
        extract(tmp_path / "none.gds", "input_pair", tmp_path, find_kit())


# README FIGURES AGAINST THEIR SOURCES
NUMBER_WORDS = {1: "one", 2: "two", 3: "three", 4: "four", 5: "five", 6: "six", 7: "seven", 8: "eight"}


def spec_rows():
    return {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "integrator.toml").read_text())["spec"]}


def test_readme_design_figures():
    low, high = supply_range()
    text = readme_flat()
    assert f"clocked at fs = {FS_HZ / 1e3:g} kHz" in text
    assert f"the supply runs from {low:g} V to {high:g} V" in text


def test_readme_first_cells_follow_their_records():
    pair, mirror = INPUT_PAIR, CURRENT_MIRROR
    units = mirror["units"]
    sizes = ", ".join(f"{mirror['unit_w'] * units[name]:g}/{mirror['l']:g}" for name in ("M8", "M5", "M7"))
    text = readme_flat()
    assert (f"{pair['w']:g}/{pair['l']:g} um per device, {pair['fingers']} fingers of "
            f"{pair['w'] / pair['fingers']:g} um") in text
    assert (f"{mirror['unit_w']:g} um units of L = {mirror['l']:g} um: M8 {units['M8']}, M5 {units['M5']}, "
            f"M7 {units['M7']} ({sizes})") in text


def test_readme_kit_limits():
    text = readme_flat()
    assert f"a finger under {MIN_W_UM:g} um, L under {MIN_L_UM:g} um" in text
    assert f"its own drain and source, {SD_LENGTH:g} um long" in text


def test_readme_schematic_cells_follow_their_records(loop):
    ota = json.loads((ROOT / "lualoopcells" / "sizing" / "ota.json").read_text())
    load, cc, nulling = ota["load"], ota["cc"], ota["nulling"]
    assert cc["unit_w"] == cc["unit_l"], "the README quotes a square Cc unit"
    assert RESET_SWITCH["fingers"] == 1, "the README quotes a one-finger reset switch"
    table = passives.integrator_values(loop)
    text = readme_flat()

    units = load["units"]
    assert (f"the PMOS load M3/M4, second stage M6, replica M11 and feed M12 ({load['unit_w']:g}/{load['l']:g} um "
            f"units, {units['M3']}, {units['M4']}, {units['M6']}, {units['M11']} and {units['M12']}), Cc of "
            f"{NUMBER_WORDS[cc['units']]} {cc['unit_w']:g} um MiM units, and the nulling device Mz "
            f"({NUMBER_WORDS[nulling['units']['MZ']]} {nulling['model'].removeprefix('sky130_fd_pr__')} units of "
            f"{nulling['unit_w']:g}/{nulling['l']:g} um in triode) with its gate diode M10 "
            f"({NUMBER_WORDS[nulling['units']['M10']]} unit) and the replica's sink M9 ({ota['sink']['units']} units "
            f"of {CURRENT_MIRROR['unit_w']:g}/{CURRENT_MIRROR['l']:g} um)") in text
    assert nulling["units"]["M10"] == 1, "the README quotes one unit of M10"
    assert (f"one {RESET_SWITCH['model'].removeprefix('sky130_fd_pr__')}, "
            f"{RESET_SWITCH['w']:g}/{RESET_SWITCH['l']:g} um") in text
    assert (f"one nfet_01v8 of {TRIM_SWITCH['w']:g}/{TRIM_SWITCH['l']:g} um in "
            f"{NUMBER_WORDS[TRIM_SWITCH['fingers']]} fingers") in text
    assert (f"C1 of {passives.units_for(table.c[0])} MiM units of {passives.UNIT_W:g} x {passives.UNIT_L:g} um"
            in text)
    assert f"the nominal tap keeps R1 at {table.r[0] / 1e6:g} Mohm" in text
    assert f"within half a {passives.GRID * 1e3:g} nm grid step" in text


def test_readme_integrator_pins():
    from lualoopcells.cells import integrator

    rows = markdown_rows(README.read_text(), "| Pin | Direction | Function |")
    listed = [name for cells in rows for name in cells[0].replace(" to ", ", ").split(", ")]
    assert listed == integrator.pins(["trim0", "trimN-1"])
    functions = {cells[0]: cells[2] for cells in rows}
    period = 1 / FS_HZ
    assert integrator.values()["ts"] == pytest.approx(period)
    assert f"held high for one clock period ({period * 1e6:.3f} us) before each conversion" in functions["reset"]
    assert f"{supply_range()[0]:g} V to {supply_range()[1]:g} V" in functions["vdd, vss"]


def test_readme_trim_follows_its_record():
    trim = json.loads((ROOT / "lualoopcells" / "sizing" / "trim.json").read_text())
    worst = {spec_rows()[name]["at"]["code"] for name in ("unity_gain_frequency_worst_code", "phase_margin_worst_code")}
    assert len(worst) == 1, "the worst-code rows run at different codes"
    text = readme_flat()
    assert f"code {trim['nominal']} of {trim['taps']} taps with the committed record" in text
    assert f"{trim['taps']} taps in steps of {trim['step']:g}" in text
    assert f"closes the most capacitance onto sum, code {worst.pop()}." in text


def test_readme_bias_figures_follow_the_rows():
    rows = spec_rows()
    low, high = rows["dc_gain_low_bias"]["at"]["ibias"], rows["supply_current_high_bias"]["at"]["ibias"]
    assert (IBIAS_A - low) == pytest.approx(high - IBIAS_A)
    text = readme_flat()
    assert f"bias tolerance of {IBIAS_A * 1e6:g} uA +/-{(high - IBIAS_A) / IBIAS_A * 100:.0f}%" in text
    assert f"UGF and phase margin with ibias at {low * 1e6:g} uA" in text
    assert f"phase margin and supply current at {high * 1e6:g} uA" in text
    assert f"settling error with ibias at {rows['step_settling_low_bias']['at']['ibias'] * 1e6:g} uA" in text


def test_readme_fault_table_is_the_configuration():
    faults = tomllib.loads((ROOT / "signoff" / "integrator.toml").read_text())["fault"]
    lines = README.read_text().splitlines()
    start = lines.index("| Fault | Patch | Must fail |")
    rows = [line.split("|")[1].strip() for line in lines[start + 2:start + 2 + len(faults) + 1] if line.startswith("|")]
    assert rows == [fault["name"] for fault in faults]
    assert f"{NUMBER_WORDS[len(faults)].capitalize()} planted faults run in every sign-off" in readme_flat()



# OP-AMP FIGURES
OPAMP_NOTE = ROOT / "doc" / "opamp.md"
REVIEW = ROOT / "doc" / "design_review.rst"
FIGURES_NOTE = ROOT / "doc" / "opamp_figures.md"
MISMATCH_NOTE = ROOT / "doc" / "mismatch_500.md"
CONFIG = ROOT / "signoff" / "integrator.toml"
LIMITS = ROOT / "signoff" / "integrator.limits.toml"
FIGURE_CASES = CASES.parent / "opamp_figures"
LOW, NOMINAL, HIGH = (opamp_figures.microamps(ibias) for ibias in opamp_figures.BIASES)


def flat(path):
    return " ".join(path.read_text().split())


def says(path, *phrases):
    text = flat(path)
    missing = [phrase for phrase in phrases if phrase not in text]
    assert not missing, f"{path.name} does not say: " + " | ".join(missing)


def figures(section):
    return opamp_figures.read_table(FIGURES_NOTE.read_text(), section)


def matching(rows, cells):
    return [item for item in rows if all(item[name] == cell for name, cell in cells.items())]


def row(section, corner=None, ibias=None, **cells):
    """The one row of a section with this corner, bias and cells (a column's spaces as underscores)."""
    wanted = {name.replace("_", " "): cell for name, cell in cells.items()}
    if corner is not None:
        wanted["Corner"] = corner
    if ibias is not None:
        wanted["ibias (uA)"] = ibias
    found = matching(figures(section), wanted)
    assert len(found) == 1, f"{len(found)} rows of {section} with {wanted}"
    return found[0]


def value(cell):
    return float(cell.split()[0].rstrip("%"))


def extreme(section, column, highest=False, ibias=None):
    """The row with the least figure of a column, or the greatest; a tie fails."""
    rows = matching(figures(section), {} if ibias is None else {"ibias (uA)": ibias})
    assert rows, f"{section} has no rows at {ibias} uA"
    values = [value(item[column]) for item in rows if item[column]]
    pick = max(values) if highest else min(values)
    assert values.count(pick) == 1, f"two rows of {section} share the figure {pick} in {column}"
    return next(item for item in rows if item[column] and value(item[column]) == pick)


def specification_row(name):
    """A row of the sign-off configuration, or of the locked specification that it includes."""
    try:
        return spec_row(name, CONFIG)
    except SpiceError:
        return spec_row(name, LIMITS)


def sizing_check(start):
    found = [item for item in figures("Sizing checks") if item["Check"].startswith(start)]
    assert len(found) == 1, f"{len(found)} sizing checks start with {start!r}"
    return found[0]


# THE GENERATED FILE
def test_opamp_figures_are_current(tmp_path):
    """The committed tables against a fresh run of the generator, about a minute on two cores."""
    out = tmp_path / "opamp_figures.md"
    done = subprocess.run([sys.executable, "-m", "lualoopcells.opamp_figures", "--out", str(out),
                           "--runs", str(tmp_path / "runs")], cwd=ROOT, capture_output=True, text=True, timeout=900)
    assert done.returncode == 0, done.stderr[-3000:]
    changed = list(difflib.unified_diff(FIGURES_NOTE.read_text().splitlines(), out.read_text().splitlines(),
                                        "committed", "fresh", lineterm="", n=0))
    assert not changed, "the op-amp figures are stale, make opamp-figures rewrites them:\n" + "\n".join(changed[:40])


def test_opamp_figures_say_they_are_generated():
    first = FIGURES_NOTE.read_text().splitlines()[0]
    assert opamp_figures.COMMAND in first and "generated" in first and "must not be edited by hand" in first


SUPPLY_RUN = opamp_figures.Run("supply", "slow", 1.8e-6)
CODE_RUN = opamp_figures.Run("loop", "slow", 1.2e-6, code=6)


def test_bench_figures_read():
    found = opamp_figures.read_figures("idd_a = 1.53E-05\ntrim_code = 5\n", SUPPLY_RUN, 5)
    assert found == {"idd_a": 1.53e-5, "trim_code": 5.0}


@pytest.mark.parametrize("log", ["trim_code = 5\n", "idd_a = 1.5x-05\ntrim_code = 5\n", "idd_a = 1e999\ntrim_code = 5\n",
                                 "idd_a = 1e-5\nidd_a = 1e-5\ntrim_code = 5\n", "idd_a = 1e-5\n"])
def test_missing_or_garbled_bench_figure_fails(log):
    with pytest.raises(opamp_figures.FiguresError):
        opamp_figures.read_figures(log, SUPPLY_RUN, 5)


def test_run_at_another_trim_code_fails():
    with pytest.raises(opamp_figures.FiguresError, match="trim code"):
        opamp_figures.read_figures("idd_a = 1e-5\ntrim_code = 6\n", SUPPLY_RUN, 5)
    figures_at_code = {name: 1.0 for name in opamp_figures.FIGURES["loop"]}
    log = "".join(f"{name} = {number:g}\n" for name, number in dict(figures_at_code, trim_code=5).items())
    with pytest.raises(opamp_figures.FiguresError, match="trim code"):
        opamp_figures.read_figures(log, CODE_RUN, 5)


def test_r1_noise_is_the_rest_of_the_total():
    assert opamp_figures.r1_noise({"vin_rms_v": 5e-6, "vin_rms_v_devices": 3e-6}) == pytest.approx(4e-6)
    with pytest.raises(opamp_figures.FiguresError):
        opamp_figures.r1_noise({"vin_rms_v": 3e-6, "vin_rms_v_devices": 3.1e-6})


def test_table_reader_on_a_case():
    text = (FIGURE_CASES / "tables.md").read_text()
    assert opamp_figures.read_table(text, "Good") == [
        {"Corner": "slow", "Check": "|systematic| + 2.3 sigma", "Value": "4.18 mV"},
        {"Corner": "fast", "Check": "sink", "Value": ""},
    ]


@pytest.mark.parametrize("section", ["Ragged", "Without a table", "Header only", "Missing"])
def test_table_reader_refuses_a_bad_section(section):
    with pytest.raises(opamp_figures.FiguresError):
        opamp_figures.read_table((FIGURE_CASES / "tables.md").read_text(), section)


def test_method_limits_of_a_case():
    found = opamp_figures.method_limits(FIGURE_CASES / "methods_at_biases.toml")
    assert found == {"dc_gain_methods": {"max": 0.5, "ibias": (opamp_figures.NOMINAL,)},
                     "unity_gain_frequency_methods": {"max": 0.02, "ibias": (1.2e-6, 1.8e-6)},
                     "phase_margin_methods": {"max": 1.0, "ibias": (1.8e-6,)}}


@pytest.mark.parametrize("case", ["methods_without_max.toml", "methods_garbled_bias.toml", "methods_missing_row.toml"])
def test_method_limits_refuse_a_bad_configuration(case):
    with pytest.raises((opamp_figures.FiguresError, SpiceError)):
        opamp_figures.method_limits(FIGURE_CASES / case)


def test_failed_run_writes_no_figures(tmp_path, monkeypatch, capsys):
    def failing(deck, folder, timeout=120):
        raise SpiceError(f"ngspice failed in {folder}")

    monkeypatch.setattr(opamp_figures.spice, "run", failing)
    out = tmp_path / "figures.md"
    assert opamp_figures.main(["--out", str(out), "--runs", str(tmp_path / "runs")]) == 1
    assert not out.exists()
    assert "ngspice failed" in capsys.readouterr().err


def test_unset_kit_writes_no_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    out = tmp_path / "figures.md"
    assert opamp_figures.main(["--out", str(out), "--runs", str(tmp_path / "runs")]) == 1
    assert not out.exists()
    assert "PDK_ROOT" in capsys.readouterr().err


# COMMANDS WHOSE OUTPUT THE DOCS QUOTE
COMMANDS = {
    "passives": ["lualoopcells.sizing.passives"],
    "trim_bank": ["lualoopcells.sizing.trim_bank"],
    "study": ["lualoopcells.model.study"],
    "calibration": ["lualoopcells.model.calibration"],
}


@pytest.fixture(scope="module")
def printed(tmp_path_factory):
    """Each command's output; they run side by side, the calibration taking about 15 s."""
    folder = tmp_path_factory.mktemp("commands")
    arguments = {"trim_bank": ["--out", str(folder / "trim_bank")]}
    running = {name: subprocess.Popen([sys.executable, "-m", *module, *arguments.get(name, [])], cwd=ROOT,
                                      stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
               for name, module in COMMANDS.items()}
    found = {}
    for name, process in running.items():
        output, errors = process.communicate(timeout=600)
        assert process.returncode == 0, f"{name}: {errors[-2000:]}"
        found[name] = output
    return found


def once(pattern, text):
    found = re.findall(pattern, text, re.M)
    assert len(found) == 1, f"{len(found)} lines match {pattern!r}"
    return found[0]


def markdown_rows(text, header_start):
    """Rows of the markdown table whose header starts so, as lists of cells."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.startswith(header_start)]
    assert len(starts) == 1, f"{len(starts)} tables start with {header_start!r}"
    rows = []
    for line in lines[starts[0] + 2:]:
        if not line.startswith("|"):
            break
        rows.append([cell.strip() for cell in line.strip("|").split("|")])
    assert rows, f"the table {header_start!r} has no rows"
    return rows


def span_table(text, title):
    block = text.split(f"## Span: {title}", 1)
    assert len(block) == 2, f"the study prints no span table {title!r}"
    return {cells[0]: cells for cells in markdown_rows(block[1].split("\n## ", 1)[0], "| g |")}


def test_review_quotes_the_passives_table(printed):
    text = printed["passives"]
    cd = once(r"^\| Cd, SCR DAC \| ([\d.]+ pF) \|", text)
    peak = once(r"^\| SCR DAC peak current \| (\d+ uA) \|", text)
    load, wiring = once(r"^\| Load of integrator 1 \| ([\d.]+ kohm) and (\d+ pF) \|", text)
    says(REVIEW, f"prints Cd = {cd})", f"so the peak is {peak}", f"R2 in parallel with Rff1 at {load}")
    says(OPAMP_NOTE, f"The DAC peak current falls to {peak}", f"Each pulse has the {peak} peak", f"and {wiring} of wiring")


def test_review_quotes_the_model_study(printed):
    scaled = span_table(printed["study"], "every path scaled")
    fixed_charge = span_table(printed["study"], "DAC charge fixed")
    low, high = once(r"x3 stays within UFS/2 for g from ([\d.]+) to ([\d.]+)\.", printed["study"])
    away = next(g for g, cells in scaled.items() if cells[5] == "yes")
    says(REVIEW,
         f"moves from {scaled['0.66'][1]} to {scaled['1.66'][1]} with every path scaled, and up to "
         f"{fixed_charge['1.66'][1]} with the DAC charge fixed",
         f"x3 stays within +/-UFS/2 only from {low} to {high} and runs away from {away}",
         f"x3 to {fixed_charge['1.66'][3]} against a bound of 1",
         f"the 10-bit SQNR is {scaled['0.66'][7]} dB with the nominal filter, {scaled['0.66'][8]} dB with the "
         f"filter at g and {scaled['1.00'][7]} dB at nominal",
         f"the {round(float(scaled['1.00'][7]) - float(scaled['0.66'][8]))} dB that the filter at g still loses")


def short_exponent(number):
    return f"{number:.1e}".replace("e-0", "e-")


def test_review_quotes_the_calibration(printed):
    text = printed["calibration"]
    taps, step, power_on = once(r"^(\d+) taps, step ([\d.]+), nominal code \d+, power-on code (\d+)", text)
    first_pair = once(r"calibration from the power-on code, N = (\d+),", text)
    drift = once(r"drift of ([\d.]+) K either way", text)
    g_low, g_high = once(r"so g = Ts / \(R1 Cd\) from ([\d.]+) to ([\d.]+)", text)
    start_up = markdown_rows(text, "| g | k_r at power-on |")
    floor = once(r"in steps of 0\.005: ([\d.]+)$", text)
    allowance, kelvin = once(r"^Drift allowance ([\d.]+)%: recalibrate before the die moves by ([\d.]+) K", text)
    fewer, fewer_floor = once(r"^With (\d+) taps the lowest k_r after a drift down is [\d.]+ at best, against the "
                              r"floor ([\d.]+)", text)
    twice = once(r"the trim needs (\d+) taps", text)
    top = once(r"The states are scaled for k_r up to ([\d.]+)\.", text)
    at_top, alone, wide = once(r"and ([\d.]+) dB \(B=10\), against [\d.]+ and ([\d.]+) dB for the loop scaled at "
                               r"k_r = 1 alone, and [\d.]+ and ([\d.]+) dB for a loop scaled up to k_r = 1.05", text)
    bounded = once(r"x3 stays within UFS/2 up to k_r = ([\d.]+) \(steps", text)
    fitted_0, raw_0 = once(r"^B=0: least fitted SQNR ([\d.]+) dB .*least raw SQNR at calibration ([\d.]+) dB", text)
    fitted_10, raw_10 = once(r"^B=10: least fitted SQNR ([\d.]+) dB .*least raw SQNR at calibration ([\d.]+) dB", text)
    gain_error = float(once(r"^Largest gain error after calibration: (\S+);", text))
    slot_error = max(float(cells[5]) for cells in markdown_rows(text, "| g | code | warmed by (K) |"))
    raw_at_allowance = next(cells[3] for cells in markdown_rows(text, "| drift of k_r |")
                            if float(cells[0].rstrip("%")) == float(allowance))
    assert float(fewer_floor) == float(floor)
    says(REVIEW,
         f"code {power_on} of {taps}, where k_r lies from {start_up[0][1]} to {start_up[-1][1]} over the span",
         f"The first pair runs at N = {first_pair} with the nominal filter",
         f"at {len(start_up)} values of g from {g_low} to {g_high} (k_r from {start_up[0][1]} to {start_up[-1][1]} at power-on)",
         f"with a gain error of {short_exponent(gain_error)} at most",
         f"a drift allowance of {float(allowance):g}% ({float(kelvin):.2f} K), a floor of k_r = {floor}, {taps} taps "
         f"and a step of {step}",
         f"With {fewer} taps the floor is missed, and twice the allowance needs {twice} taps",
         f"The top of the band is {float(top):.4f}",
         f"costs {float(alone) - float(at_top):.2f} dB at nominal, against {float(alone) - float(wide):.1f} dB for 1.05",
         f"within UFS/2 up to k_r = {bounded}",
         f"fitted {fitted_0} dB (B_ER = 0) and {fitted_10} dB (B_ER = 10) with {float(drift):g} K of drift either way",
         f"the code of its calibration and {float(drift):g} K of drift",
         f"raw {raw_0} and {raw_10} dB at calibration",
         f"{short_exponent(gain_error)} in the model and {short_exponent(slot_error)} after a recalibration slot",
         f"capped by the drift, {round(float(raw_at_allowance))} dB at {float(allowance):g}%")


def test_review_quotes_the_trim_bank(printed):
    text = printed["trim_bank"]
    step, allowed = once(r"^slow: .*step of the shortest tap ([\d.]+) kohm, drift allowed (\d+) ohm", text)
    leak, leak_max = once(r"^PASS  one switch's leakage into sum \(slow\): ([\d.]+) pA, max (\d+) pA", text)
    drift = once(r"^PASS  on-resistance drift over the swing, shortest tap \(slow\): ([\d.]+) ohm", text)
    offset, offset_max = once(r"^PASS  leakage on sum times R1.*: ([\d.]+) mV, max (\d+) mV", text)
    code, ron, on_sum = once(r"^worst code (\d+) at slow: Ron ([\d.]+) kohm at vcm, ([\d.]+) fF on sum", text)
    slow_block = text.split("worst code")[0]
    capacitances = [float(line.split()[4]) for line in slow_block.splitlines() if re.match(r"^\s+\d+\s+[\d.]+\s", line)]
    cold = once(r"^for information.*\n.*\n\s+2\.1/0\.15 um, 2 fingers\s+[\d.]+\s+([\d.]+)\s+[\d.]+\s+([\d.]+)%", text)
    assert len(capacitances) == 14
    says(REVIEW,
         f"{float(ron):.1f} kohm at vcm, a drift of {round(float(drift))} ohm over vcm +/- Vref against {allowed} ohm "
         f"(1% of the shortest tap's {round(float(step))} kohm step), {float(leak):.2f} pA of leakage a switch "
         f"against {leak_max} pA, and {on_sum} fF on ``sum`` at the worst code, {code}, against "
         f"{round(min(capacitances))} to {round(max(capacitances))} fF over the codes",
         f"leak {float(offset):.3f} mV into ``sum`` through R1 against {offset_max} mV",
         f"the switch reaches {round(float(cold[0]))} kohm and drifts {round(float(cold[1]))}% of a step")


# OP-AMP NOTE
def test_opamp_note_device_table_follows_the_records():
    from lualoopcells.sizing.opamp.hand import cc_farads
    from lualoopcells.sizing.opamp.record import load_record

    record = load_record()
    load, cc, nulling = record["load"], record["cc"], record["nulling"]
    model = nulling["model"].removeprefix("sky130_fd_pr__")
    unit, mirror = f"{CURRENT_MIRROR['unit_w']:g}/{CURRENT_MIRROR['l']:g} um", CURRENT_MIRROR["units"]
    text = OPAMP_NOTE.read_text()
    for line in (
        f"| M1, M2 | NMOS input pair, common centroid with dummies | {INPUT_PAIR['w']:g}/{INPUT_PAIR['l']:g} um, "
        f"{INPUT_PAIR['fingers']} fingers | `input_pair` |",
        f"| M3, M4 | PMOS mirror load | {load['units']['M3']} units of {load['unit_w']:g}/{load['l']:g} um | ota.json |",
        f"| M6 | PMOS second stage | {load['units']['M6']} units of {load['unit_w']:g}/{load['l']:g} um | ota.json |",
        f"| M5 | tail source | {mirror['M5']} units of {unit} | `current_mirror` |",
        f"| M7 | second-stage sink | {mirror['M7']} units of {unit} | `current_mirror` |",
        f"| M8 | bias diode | {mirror['M8']} units of {unit} | `current_mirror` |",
        f"| Cc | Miller capacitor | {cc['units']} cap_mim_m3_1 of {cc['unit_w']:g} x {cc['unit_l']:g} um, "
        f"{cc_farads(record) * 1e12:.3f} pF | ota.json |",
        f"| M11 | PMOS replica of M6 | {load['units']['M11']} units of {load['unit_w']:g}/{load['l']:g} um | ota.json |",
        f"| M12 | PMOS feed of M10 | {load['units']['M12']} units of {load['unit_w']:g}/{load['l']:g} um | ota.json |",
        f"| Mz | nulling device in triode, Rz = 1/gds | {nulling['units']['MZ']} {model} units of "
        f"{nulling['unit_w']:g}/{nulling['l']:g} um | ota.json |",
        f"| M10 | diode that sets Mz's gate | {nulling['units']['M10']} {model} "
        f"unit{'s' if nulling['units']['M10'] > 1 else ''} of {nulling['unit_w']:g}/{nulling['l']:g} um | ota.json |",
        f"| M9 | replica sink | {record['sink']['units']} units of {unit} | ota.json |",
    ):
        assert line in text, f"the op-amp note lacks the row {line}"
    ratio = load["units"]["M6"] / load["units"]["M4"]
    assert ratio == 2 * mirror["M7"] / mirror["M5"]
    says(OPAMP_NOTE,
         f"M6 has {ratio:g} times M4's units and carries {ratio:g} times its current, because M7 sinks "
         f"{mirror['M7'] / mirror['M5']:g} times the tail",
         f"moved from 3, 12 and 28 to {mirror['M8']}, {mirror['M5']} and {mirror['M7']} for this sizing",
         f"The tail is {mirror['M5'] / mirror['M8']:g} ibias and the sink {mirror['M7'] / mirror['M8']:g} ibias",
         f"{load['units']['M3']} units of {load['unit_w']:g}/{load['l']:g} um leave",
         f"L = {load['l']:g} um with {load['unit_w']:g} um units")


def test_opamp_note_bias_and_load():
    from lualoopcells.sizing.opamp.rules import IBIAS, IBIAS_TOLERANCE

    says(OPAMP_NOTE, f"ibias is {IBIAS * 1e6:g} uA +/-{IBIAS_TOLERANCE * 100:g}%",
         f"sized at {LOW} uA, the phase margin and Mz at {LOW} and {HIGH} uA, and the supply current at {HIGH} uA",
         f"and {passives.WIRING_C * 1e12:g} pF of wiring", f"R1 at its nominal {passives.R1 / 1e6:g} Mohm",
         f"two periods of the {FS_HZ / 1e3:g} kHz clock", f"with ibias {LOW}, {NOMINAL} and {HIGH} uA")
    least_ugf = row("Least over corners and biases", Figure="UGF")
    assert f"the {least_ugf['Corner']} corner at {least_ugf['ibias (uA)']} uA sets the UGF" in flat(OPAMP_NOTE)


def test_opamp_note_choices():
    from lualoopcells.sizing.opamp.hand import cc_farads
    from lualoopcells.sizing.opamp.record import load_record

    hand = figures("Hand figures by corner")
    needs = {item["Sink need (uA)"] for item in hand}
    assert len(needs) == 1, "the sink's need differs by corner"
    slow, fast = row("Hand figures by corner", "slow"), row("Hand figures by corner", "fast")
    noise, offset, sink = (sizing_check(start) for start in ("1 input noise", "3 |systematic", "5 M7 sink"))
    record = load_record()
    cc = cc_farads(record) * 1e12
    says(OPAMP_NOTE,
         f"the sink needs only {needs.pop()} uA",
         f"the supply bench draws {extreme('Supply current', 'Bench (uA)', highest=True)['Bench (uA)']} uA at most",
         f"the hand input total is {noise['Worst figure']} against {noise['Limit']}",
         f"The sink keeps {sink['Worst figure']} of margin over its need at the worst corner",
         f"a slow-corner UGF of {row('Loop', 'slow', LOW)['UGF, bench (MHz)']} MHz at {LOW} uA",
         f"node is {slow['First-stage node (fF)']} fF at the slow corner",
         f"|systematic| + 2.3 sigma at {offset['Worst figure']} against {offset['Limit']} at the {offset['Corner']} corner",
         f"{slow['Output load (pF)']} pF in all at the slow corner, against Cc of {cc:.3f} pF",
         f"about {1 + float(slow['Output load (pF)']) / cc:.1f}/gm6",
         f"{NUMBER_WORDS[record['nulling']['units']['MZ']].capitalize()} units of Mz put Rz gm6 at {slow['Rz gm6']} "
         f"at the slow corner and {fast['Rz gm6']} at the fast corner")
    assert all(abs(value(item["Systematic offset (mV)"])) < 0.1 for item in hand)
    says(OPAMP_NOTE, "the hand sizing puts the systematic offset under 0.1 mV at every corner")


PREVIOUS_M7 = 20                # M7's units with the resistor Rz, before the nulling device


def test_opamp_note_compensation_choices():
    from lualoopcells.sizing.opamp.record import load_record

    record = load_record()
    mirror, units, cc = CURRENT_MIRROR["units"], record["load"]["units"], record["cc"]
    model = record["nulling"]["model"].removeprefix("sky130_fd_pr__")
    supply = row("Supply current", "fast")["Bench (uA)"]
    m9 = record["sink"]["units"] / mirror["M8"]
    m7 = (mirror["M7"] - PREVIOUS_M7) / mirror["M8"]
    assert m7 == int(m7) and units["M6"] == mirror["M7"]
    before = value(supply) - (m9 + m7) * float(HIGH)
    says(OPAMP_NOTE,
         f"so Mz and M10 are {model}",
         f"M6 and M7 of {units['M6']} units with {NUMBER_WORDS[cc['units']]} Cc units of {cc['unit_w']:g} um met both",
         f"M7 went from {PREVIOUS_M7} to {mirror['M7']} units",
         f"The supply current at the fast corner, {specification_corners()['fast'].vdd:g} V and ibias {HIGH} uA is "
         f"{supply} uA, against {before:.2f} uA with the resistor",
         f"M9 adds {m9:g} ibias and M7 {NUMBER_WORDS[int(m7)]} more ibias")


def test_opamp_note_hand_against_bench():
    rows = [item for item in figures("Loop") if item["UGF, hand (MHz)"]]
    gaps = {(item["Corner"], item["ibias (uA)"]): 1 - value(item["UGF, hand (MHz)"]) / value(item["UGF, bench (MHz)"])
            for item in rows}
    at_low = [gap for (corner, ibias), gap in gaps.items() if ibias == LOW]
    assert all(gap > 0 for gap in gaps.values()), "the hand UGF is not low everywhere"
    (corner, ibias), _ = opamp_figures.worst(gaps, highest=True)
    widest = row("Loop", corner, ibias)
    says(OPAMP_NOTE,
         f"At {LOW} uA the hand model reads the UGF {min(at_low) * 100:.1f}% to {max(at_low) * 100:.1f}% low",
         f"The widest gap is at the {corner} corner with ibias {ibias} uA, where the hand model gives "
         f"{widest['UGF, hand (MHz)']} MHz and {widest['Phase margin, hand (deg)']} deg against "
         f"{widest['UGF, bench (MHz)']} MHz and {widest['Phase margin, bench (deg)']} deg on the bench")
    for item in figures("Loop"):
        for hand, bench in (("DC gain, hand (dB)", "DC gain, bench (dB)"), ("UGF, hand (MHz)", "UGF, bench (MHz)"),
                            ("Phase margin, hand (deg)", "Phase margin, bench (deg)")):
            if item[hand]:
                assert 0.8 <= value(item[hand]) / value(item[bench]) <= 1.2, f"{item['Corner']} {hand}"
    says(OPAMP_NOTE, "No hand figure differs from the bench by more than a fifth or in sign")


def test_opamp_note_worst_margins():
    margin = row("Least over corners and biases", Figure="phase margin")
    reset = row("Least over corners and biases", Figure="phase margin, reset switch closed")
    says(OPAMP_NOTE,
         f"The worst phase margin over the bias tolerance is {margin['Least']}, at the {margin['Corner']} corner with "
         f"ibias {margin['ibias (uA)']} uA. With the reset switch closed it is {reset['Least']}, at the "
         f"{reset['Corner']} corner with ibias {reset['ibias (uA)']} uA.")


def test_opamp_note_noise():
    top = opamp_figures.benches.BAND[1]
    cc = {item["Corner"]: value(item["Cc at the corner (pF)"]) * 1e-12 for item in figures("Hand figures by corner")}
    ratios = [1 / (2 * math.pi * top * cc[item["Corner"]]) / (value(item["Rz (kohm)"]) * 1e3)
              for item in figures("Replica")]
    assert len(ratios) == 2 * len(cc)
    worst = extreme("Noise", "Total (uV)", highest=True, ibias=NOMINAL)
    nfet, pfet = row("Kit", Device="M1"), row("Kit", Device="M3")
    stretch = [spec_row(name, LIMITS)["max"] * 1e6 for name in ("input_noise_9uv", "input_noise_1uv")]
    says(OPAMP_NOTE,
         f"whose impedance at {top / 1e3:g} kHz is at least {math.floor(min(ratios) / 10) * 10} times Rz at every "
         f"corner and bias",
         f"At {NOMINAL} uA the bench gives {worst['Total (uV)']} uV at the {worst['Corner']} corner, its worst, against "
         f"the input_noise row's {spec_row('input_noise', LIMITS)['max'] * 1e6:g} uV",
         f"against {stretch[0]:g} uV and {stretch[1]:g} uV",
         f"The nfet's EF of {nfet['EF']} puts {nfet['Band over 1 Hz density (Hz)']} times the 1 Hz density in the band",
         f"{nfet['Mismatch coefficient (mV um)']} mV um for the nfet and {pfet['Mismatch coefficient (mV um)']} mV um "
         f"for the pfet")


def test_opamp_note_step():
    least = extreme("Step", "M6 least (uA)")
    at_rest = row("Devices", least["Corner"], Device="M6")[f"Id at {LOW} uA (uA)"]
    settling = spec_row("step_settling_low_bias", CONFIG)
    overdrive, margin = (extreme("Step", column) for column in ("Mz overdrive least (V)",
                                                                "Mz margin to saturation least (V)"))
    assert overdrive["Corner"] == margin["Corner"]
    assert all(value(item["Mz margin to saturation least (V)"]) > 0 for item in figures("Step"))
    assert settling["max"] == 1e-3
    says(OPAMP_NOTE,
         f"with {least['M6 least (uA)']} uA left at the {least['Corner']} corner against {at_rest} uA at rest in the hand sizing",
         "Mz stays in triode through the step and both pulses at every corner",
         f"Its least overdrive is {overdrive['Mz overdrive least (V)']} V and its least margin to saturation "
         f"{margin['Mz margin to saturation least (V)']} V, both at the {margin['Corner']} corner",
         "holds the settling error at 1e-3 or less")


def test_opamp_note_follows_the_decks():
    loop, noise, table = opamp_figures.benches.render("loop"), opamp_figures.benches.render("noise"), opamp_figures.benches.values()
    assert "Lop out held 1e12" in loop and "Vhold held sum dc {out_offset}" in loop
    assert "Vholdcopy fedin fed dc {-out_offset}" in loop and "meas ac dc_gain_db find copy_db at=1" in loop
    swings = {tuple(spec_row(name, CONFIG)["at"]["out_offset"]) for name in
              ("dc_gain_output_swing", "unity_gain_frequency_output_swing", "phase_margin_output_swing")}
    assert len(swings) == 1
    assert "dc vin 0 0.01 0.01" in noise
    assert table["tau"] == pytest.approx(table["ts"] / 10)
    assert table["times"]["ramp_end"] - table["times"]["ramp"] == pytest.approx(2 * table["ts"])
    assert table["dac_peak"] == pytest.approx(10 * passives.VREF / passives.R1)
    low, high = swings.pop()
    says(OPAMP_NOTE, "A 1e12 H inductor in series with a dc source runs across C1",
         "the source holds the output at vcm + out_offset", f"the output-swing rows set it to {low:g} and {high:g} V",
         "R1 from the inverting input to vin", "reads its loop gain at 1 Hz", "from a 10 mV step of `vin`",
         "applies vcm + Vref/2 to `vin` for two periods", "(10 Vref/R1) and a mean lifetime of Ts/10")


def report_rows(text):
    """Item and value of each two-column row of the mismatch report."""
    return {cells[0]: cells[1] for line in text.splitlines() if line.startswith("| ")
            for cells in [[cell.strip() for cell in line.strip("|").split("|")]] if len(cells) == 2}


def test_opamp_note_and_review_quote_the_mismatch_report():
    text = MISMATCH_NOTE.read_text()
    items = report_rows(text)
    passed, samples = once(r"^(\d+)/(\d+) ", items["Yield"])
    sigma, mean = value(items["Offset sigma (n-1)"]), value(items["Offset mean"])
    failed = markdown_rows(text, "| Sample | Dc gain (dB) |")
    distances = sorted(abs(float(cells[3]) - mean) / sigma for cells in failed)
    hand_sigma = row("Hand figures by corner", "slow")["Offset sigma (mV)"]
    rows = [specification_row(name) for name in ("mismatch_yield", "mismatch_yield_low_bias", "mismatch_yield_high_bias")]
    assert {item["min"] for item in rows} == {0.95} and {item["samples"] for item in rows} == {40}
    assert all(item["corners"] == ["slow"] for item in rows)
    assert "--corner slow" in items["Command"] and f"--samples {samples}" in items["Command"]
    assert float(once(r"ibias=([-+0-9.eE]+)", items["Command"])) == pytest.approx(opamp_figures.NOMINAL)
    says(OPAMP_NOTE,
         "ask for 0.95 of them to pass",
         f"runs {samples} samples at the slow corner with ibias {NOMINAL} uA",
         f"There {passed} of {samples} samples pass, with an offset sigma of {items['Offset sigma (n-1)']}, against "
         f"{hand_sigma} mV from the hand sizing",
         f"The {NUMBER_WORDS[len(failed)]} samples that fail miss on the offset only",
         f"at {distances[0]:.1f} and {distances[1]:.1f} sigma from the mean",
         f"The least gain and UGF of the {samples} are {items['Least dc gain'].split(' (')[0]} and "
         f"{items['Least UGF'].split(' (')[0]}")
    assert len(failed) == 2 and all(cells[4] == "offset" for cells in failed)
    says(REVIEW, f"passes {passed} of {samples} samples with an offset sigma of {items['Offset sigma (n-1)']}")


def test_notes_say_where_the_methods_rows_run():
    limits = opamp_figures.method_limits()
    assert {item["ibias"] for item in limits.values()} == {(opamp_figures.NOMINAL,)}
    says(OPAMP_NOTE, f"{opamp_figures.benches.DC_STEP * 1e6:g} uV either side of its balance point",
         f"so sign-off runs them at {NOMINAL} uA only")
    says(REVIEW, "hold the two together at the nominal bias")


# COMPENSATION OVER THE CORNERS
CORNERS_NOTE = ROOT / "doc" / "corners.md"
SIZING_TESTS = ROOT / "tests" / "test_opamp_sizing.py"
FIGURE_UNIT = re.compile(r"^(.+) \((.+)\)$")
AIMS = {"Phase margin": "phase margin", "Unity-gain frequency": "UGF", "DC gain": "DC gain"}
SIGNOFF_ROWS = ("dc_gain_output_swing", "unity_gain_frequency_output_swing", "phase_margin_output_swing",
                "phase_margin_mismatch", "phase_margin_reset_mismatch", "replica_startup", "startup_output",
                "reset_residue", "reset_residue_supply_temperature")
MISMATCH_ROWS = ("phase_margin_mismatch", "phase_margin_reset_mismatch")


def corner_worst():
    """The worst figures of the note "Loop figures over the corners", by figure, with the unit apart."""
    found = {}
    for item in opamp_figures.read_table(CORNERS_NOTE.read_text(), "Worst figures"):
        match = FIGURE_UNIT.match(item["Figure"])
        assert match, f"unparsed figure {item['Figure']!r}"
        found[match[1]] = dict(item, unit=match[2])
    assert set(found) == set(AIMS), sorted(found)
    return found


def corner_points():
    """Points and output levels of the corner run."""
    from lualoopcells import corners

    return len(specification_corners()) * len(corners.PASSIVES) ** 2 * len(corners.BIASES), len(corners.OFFSETS)


def overdrive_trials():
    """The trial records with the checks each fails and its least overdrive, as the sizing tests hold them."""
    tree = ast.parse(SIZING_TESTS.read_text())
    found = [node.value for node in tree.body if isinstance(node, ast.Assign)
             and any(isinstance(target, ast.Name) and target.id == "TRIALS" for target in node.targets)]
    assert len(found) == 1, f"{SIZING_TESTS.name} assigns TRIALS {len(found)} times"
    trials = ast.literal_eval(found[0])
    assert trials and all(len(item) == 3 for item in trials.values())
    return {name: (failing, least) for name, (_, failing, least) in trials.items()}


def spoken_list(words):
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} and {words[-1]}"


def limit_text(item):
    scale, unit = {"Hz": (1e-6, "MHz"), "V": (1e3, "mV")}.get(item["unit"], (1, item["unit"]))
    bound, words = (item["min"], "or more") if "min" in item else (item["max"], "or less")
    return f"{bound * scale:g} {unit} {words}"


@pytest.mark.parametrize("old, new, error", [
    ("| DC gain (dB) |", "| DC gain dB |", AssertionError),
    ("## Worst figures", "## Worst", opamp_figures.FiguresError),
    ("| Phase margin (deg) |", "| Phase margin (deg) | 1 |", opamp_figures.FiguresError),
], ids=["garbled figure", "missing section", "ragged row"])
def test_corner_reading_refuses_a_bad_note(monkeypatch, tmp_path, old, new, error):
    text = CORNERS_NOTE.read_text()
    assert old in text
    bad = tmp_path / "corners.md"
    bad.write_text(text.replace(old, new, 1))
    monkeypatch.setattr(sys.modules[__name__], "CORNERS_NOTE", bad)
    with pytest.raises(error):
        corner_worst()


def test_opamp_note_aims():
    from lualoopcells.sizing.opamp.rules import OVERDRIVE_AIM

    points, levels = corner_points()
    text = OPAMP_NOTE.read_text()
    for name, item in corner_worst().items():
        met = "yes" if float(item["Worst"]) >= float(item["Aim"]) else "no"
        line = (f"| {AIMS[name]} of {item['Aim']} {item['unit']} or more over the {points} points and "
                f"{NUMBER_WORDS[levels]} output levels | {item['Worst']} {item['unit']} | {met} |")
        assert line in text, f"the aims table lacks {line}"

    least = extreme("Replica", "Mz overdrive (V)")
    trials = overdrive_trials()
    assert value(least["Mz overdrive (V)"]) < OVERDRIVE_AIM
    assert all(overdrive < OVERDRIVE_AIM for _, overdrive in trials.values())
    line = (f"| Mz overdrive near {OVERDRIVE_AIM:g} V at every corner | {least['Mz overdrive (V)']} V at least "
            f"({least['Corner']}, {least['ibias (uA)']} uA), "
            f"{spoken_list([f'{overdrive:.3f}' for _, overdrive in trials.values()])} V in the trials | no |")
    assert line in text, f"the aims table lacks {line}"

    supply = row("Supply current", "fast")["Bench (uA)"]
    line = (f"| least supply current at the fast corner, {specification_corners()['fast'].vdd:g} V and ibias {HIGH} uA "
            f"| {supply} uA | least of the sizes tried |")
    assert line in text, f"the aims table lacks {line}"
    says(OPAMP_NOTE, "The overdrive aim is missed")


def test_opamp_note_replica_currents():
    from lualoopcells.sizing.opamp.record import load_record

    record = load_record()
    units, mirror = record["load"]["units"], CURRENT_MIRROR["units"]
    feed = units["M12"] * mirror["M5"] / (2 * units["M3"]) / mirror["M8"]
    sink = record["sink"]["units"] / mirror["M8"]
    assert sink - feed == pytest.approx(units["M11"] * mirror["M7"] / units["M6"] / mirror["M8"])
    says(OPAMP_NOTE, f"feeds M10 with {feed:g} ibias", f"sinks {sink:g} ibias from `rep`",
         f"leaves M11 the {sink - feed:g} ibias of M6's density (check 6)")


def test_opamp_note_replica_ranges():
    text = OPAMP_NOTE.read_text()
    columns = [column for column in figures("Replica")[0] if column not in ("Corner", "ibias (uA)")]
    assert len(columns) == 8
    for column in columns:
        least, greatest = extreme("Replica", column), extreme("Replica", column, highest=True)
        line = (f"| {column} | {least[column]} | {least['Corner']}, {least['ibias (uA)']} uA | {greatest[column]} | "
                f"{greatest['Corner']}, {greatest['ibias (uA)']} uA |")
        assert line in text, f"the op-amp note lacks the replica row {line}"


def test_opamp_note_overdrive_and_trials():
    from lualoopcells.sizing.opamp.rules import OVERDRIVE_AIM, OVERDRIVE_SIGMAS

    column = "Mz overdrive (V)"
    least, greatest = extreme("Replica", column), extreme("Replica", column, highest=True)
    checked = [sizing_check(start) for start in ("6 M11", "7 replica tracking", "8 Mz overdrive", "9 feed headroom",
                                                 "9 sink headroom")]
    assert all(item["Result"] == "PASS" for item in checked)
    assert checked[2]["Limit"] == f"{OVERDRIVE_SIGMAS:g} sigma"
    trials = overdrive_trials()
    says(OPAMP_NOTE,
         f"The plan asks for an overdrive near {OVERDRIVE_AIM:g} V at every corner",
         f"The overdrive spreads about {value(greatest[column]) / value(least[column]):.1f} times",
         f"holds Mz {OVERDRIVE_SIGMAS:g} sigmas of its gate-drive error or more above threshold (check 8)",
         f"prints the least overdrive against the {OVERDRIVE_AIM:g} V aim",
         f"{NUMBER_WORDS[len(trials)].capitalize()} trial records in tests/cases/opamp",
         f"Every trial fails a check at the slow corner with ibias {HIGH} uA")

    text = OPAMP_NOTE.read_text()
    assert (f"| Trial | Change | Least overdrive, {least['Corner']} corner, {least['ibias (uA)']} uA | Checks failed |"
            in text)
    rows = markdown_rows(text, "| Trial | Change |")
    assert [cells[0] for cells in rows] == list(trials)
    for cells in rows:
        failing, overdrive = trials[cells[0]]
        assert (CASES.parent / "opamp" / cells[0]).is_file()
        assert cells[2] == f"{overdrive:.3f} V" and cells[3] == ", ".join(failing), cells


def test_opamp_note_quotes_the_corner_note():
    points, levels = corner_points()
    text = OPAMP_NOTE.read_text()
    worst = corner_worst()
    assert {item["Result"] for item in worst.values()} == {"passes"}
    for name, item in worst.items():
        line = (f"| {name} | {item['Worst']} {item['unit']} | {item['Where']} | {item['Output']} | "
                f"{item['Limit']} {item['unit']} |")
        assert line in text, f"the op-amp note lacks the corner row {line}"
    says(OPAMP_NOTE, f"its unity-feedback copy at {points} points",
         f"with ibias at {LOW}, {NOMINAL} and {HIGH} uA", "(Worst figures)")
    assert NUMBER_WORDS[levels] == "three"


def test_opamp_note_signoff_rows():
    from lualoopcells.benches import STARTUP

    rows = markdown_rows(OPAMP_NOTE.read_text(), "| Row | Worst | Where | Limit |")
    assert [cells[0] for cells in rows] == [f"`{name}`" for name in SIGNOFF_ROWS]
    for cells in rows:
        item = spec_row(cells[0].strip("`"), CONFIG)
        assert cells[3] == limit_text(item), cells
        if "samples" in item:
            assert re.search(rf"sample \d+ of {item['samples']}$", cells[2]), cells

    mismatch = [spec_row(name, CONFIG) for name in MISMATCH_ROWS]
    assert {item["samples"] for item in mismatch} == {40} and {item["min"] for item in mismatch} == {55}
    assert all(item["corners"] == ["slow", "fast"] for item in mismatch)
    assert all([opamp_figures.microamps(ibias) for ibias in item["at"]["ibias"]] == [LOW, HIGH] for item in mismatch)
    fault = {item["name"]: item for item in tomllib.loads(CONFIG.read_text())["fault"]}["tail_half"]
    assert fault["fails"] == "spec:phase_margin/schematic"
    says(OPAMP_NOTE,
         f"the phase margin of each of 40 mismatch samples at the slow and fast corners with ibias {LOW} and {HIGH} uA",
         f"The rows `{MISMATCH_ROWS[0]}` and `{MISMATCH_ROWS[1]}` run 40 samples at the slow and fast corners with "
         f"ibias {LOW} and {HIGH} uA and ask every sample for 55 deg or more",
         f"ramps vdd from zero in {STARTUP['ramp'] * 1e6:g} us", f"{STARTUP['settle'] * 1e6:g} us later",
         "so the phase_margin row catches it")


def test_opamp_note_sizing_checks_by_number():
    numbers = sorted({item["Check"].split()[0] for item in figures("Sizing checks") if item["Check"][0].isdigit()})
    assert numbers == [str(number) for number in range(1, 10)]
    lines = [line for line in OPAMP_NOTE.read_text().split("## Sizing checks", 1)[1].split("\n## ", 1)[0].splitlines()
             if line.startswith("| ") and line[2].isdigit()]
    assert sorted({line.split()[1] for line in lines}) == numbers


# DESIGN REVIEW
def test_review_follows_the_records():
    pair, mirror, units = INPUT_PAIR, CURRENT_MIRROR, CURRENT_MIRROR["units"]
    size = {name: f"{mirror['unit_w'] * units[name]:g}/{mirror['l']:g}" for name in units}
    taps = json.loads((ROOT / "lualoopcells" / "sizing" / "trim.json").read_text())["taps"]
    says(REVIEW,
         f"(M1 and M2, {pair['w']:g}/{pair['l']:g} um each, {NUMBER_WORDS[pair['fingers']]} fingers per device",
         f"``current_mirror`` (M8 diode {size['M8']}, M5 tail {size['M5']} and M7 sink {size['M7']}, in "
         f"{mirror['unit_w']:g} um units",
         f"The built ``input_pair`` is {pair['w'] * pair['l']:g} um2 per device",
         f"set the mirror to {units['M8']}, {units['M5']} and {units['M7']} units of {mirror['unit_w']:g}/{mirror['l']:g} um, "
         f"a tail of {units['M5'] / units['M8']:g} ibias and a sink of {units['M7'] / units['M8']:g} ibias",
         f"{taps} switches of {TRIM_SWITCH['w']:g}/{TRIM_SWITCH['l']:g} um in {NUMBER_WORDS[TRIM_SWITCH['fingers']]} fingers")


def test_review_bench_figures():
    noise_nominal, noise_low = row("Noise", "slow", NOMINAL), row("Noise", "slow", LOW)
    above = (value(noise_low["Total (uV)"]) / value(noise_low["Hand total (uV)"]) - 1) * 100
    least_sink = extreme("Hand figures by corner", "M7 sink (uA)")
    need = row("Hand figures by corner", "slow")["Sink need (uA)"]
    m6 = extreme("Step", "M6 least (uA)")
    excursion = extreme("Step", "sum excursion (mV)", highest=True)
    margin = row("Least over corners and biases", Figure="phase margin")
    supply = row("Supply current", "slow")
    code_ugf = row("Least over corners and biases", Figure="UGF at code 6")
    code_pm = row("Least over corners and biases", Figure="phase margin at code 6")
    methods = {item["Row"]: item for item in figures("Methods rows")}
    low_loop = [item for item in figures("Loop") if item["ibias (uA)"] == LOW]
    least_at = {column: min(low_loop, key=lambda item: value(item[column]))
                for column in ("DC gain, bench (dB)", "UGF, bench (MHz)", "Phase margin, bench (deg)")}
    high_margin = extreme("Loop", "Phase margin, bench (deg)", ibias=HIGH)
    ugf_row, pm_row = (spec_row(name, CONFIG) for name in ("unity_gain_frequency_worst_code", "phase_margin_worst_code"))
    says(REVIEW,
         f"With ibias {NOMINAL} uA the bench gives {noise_nominal['Total (uV)']} uV at the slow corner, of which R1 "
         f"({noise_nominal['R1 read (Mohm)']} Mohm there) is {noise_nominal['R1 noise (uV)']} uV",
         f"With ibias {LOW} uA, the hand sum's bias, the noise bench gives {noise_low['Total (uV)']} uV at the slow "
         f"corner, {round(above)}% above the hand sum",
         f"agree within {methods['`unity_gain_frequency_methods`']['Worst at any bias']} and "
         f"{methods['`phase_margin_methods`']['Worst at any bias']}",
         f"the worst phase margin is {margin['Least']} ({margin['Corner']} corner, ibias {margin['ibias (uA)']} uA)",
         f"and the need {need} uA",
         f"M7 sinks {least_sink['M7 sink (uA)']} uA at the {least_sink['Corner']} corner, its least",
         f"M7 sinks {least_sink['M7 sink (uA)']} uA at the {least_sink['Corner']} corner, its least, against a need of "
         f"{need} uA",
         f"M6 keeps {m6['M6 least (uA)']} uA at least ({m6['Corner']} corner) and ``sum`` moves "
         f"{excursion['sum excursion (mV)']} mV at most ({excursion['Corner']} corner)",
         f"the loop bench gives {row('Loop', 'slow', LOW)['DC gain, bench (dB)']} dB at the slow corner and ibias {LOW} uA",
         f"the hand sizing gives {supply['Hand (uA)']} uA at the slow corner, and the supply bench on the schematic "
         f"{supply['Bench (uA)']} uA",
         f"gives {row('Loop', 'slow', LOW)['UGF, bench (MHz)']} MHz at the slow corner and {LOW} uA",
         f"the lowest is {least_at['Phase margin, bench (deg)']['Phase margin, bench (deg)']} deg at the "
         f"{least_at['Phase margin, bench (deg)']['Corner']} corner",
         f"At code 6 the loop bench gives {code_ugf['Least']} and {code_pm['Least']} at worst",
         f"against the {ugf_row['min'] / 1e6:g} MHz and {pm_row['min']:g} deg of the rows",
         f"the loop bench gives {least_at['UGF, bench (MHz)']['UGF, bench (MHz)']} MHz, "
         f"{least_at['DC gain, bench (dB)']['DC gain, bench (dB)']} dB and "
         f"{least_at['Phase margin, bench (deg)']['Phase margin, bench (deg)']} deg at worst with ibias {LOW} uA, and "
         f"{high_margin['Phase margin, bench (deg)']} deg at {HIGH} uA")
    assert ugf_row["at"]["code"] == pm_row["at"]["code"] == 6


def test_review_sizing_figures():
    slow, typical, fast = (row("Hand figures by corner", corner) for corner in ("slow", "typical", "fast"))
    noise, agreement, headroom, offset, margin, ugf, supply = (sizing_check(start) for start in (
        "1 input noise", "1 hand gate noise", "2 pair headroom", "3 |systematic", "4 phase margin", "loaded UGF",
        "supply current"))
    assert noise["Corner"] == headroom["Corner"] == "slow"
    margin_corner, margin_bias = margin["Corner"].split(", ")
    says(REVIEW,
         f"holds the input total at {noise['Worst figure']} against {noise['Limit']} at the slow corner",
         f"at 10 Hz within {agreement['Limit']} in the command",
         f"the pair keeps {slow['Pair VDS (V)']} V at the slow corner, {typical['Pair VDS (V)']} V at the typical and "
         f"{fast['Pair VDS (V)']} V at the fast, with ibias {LOW} uA",
         f"abs(systematic) + 2.3 sigma is {offset['Worst figure']} at the slow corner",
         f"check 4: the hand phase margin with Rz = 1/gds of Mz at the slow and fast corners and ibias {LOW} and "
         f"{HIGH} uA is {margin['Worst figure']} at worst ({margin_corner} corner, {margin_bias})",
         f"Rz is {slow['Rz gm6']}/gm6 at the slow corner and {LOW} uA",
         f"checks the UGF at {LOW} uA ({ugf['Worst figure']} in the hand model at the slow corner) and the supply current at "
         f"{HIGH} uA ({supply['Worst figure']})")


def test_review_compensation_findings():
    from lualoopcells.sizing.opamp.record import load_record
    from lualoopcells.sizing.opamp.rules import OVERDRIVE_AIM

    nulling = load_record()["nulling"]
    points, levels = corner_points()
    worst = corner_worst()
    dc, ugf, pm = worst["DC gain"], worst["Unity-gain frequency"], worst["Phase margin"]
    tracking, overdrive, feed = (sizing_check(start) for start in ("7 replica tracking", "8 Mz overdrive",
                                                                   "9 feed headroom"))
    least = extreme("Replica", "Mz overdrive (V)")
    rz_least, rz_greatest = extreme("Replica", "Rz gm6"), extreme("Replica", "Rz gm6", highest=True)
    step_overdrive, step_margin = (extreme("Step", column) for column in ("Mz overdrive least (V)",
                                                                          "Mz margin to saturation least (V)"))
    assert overdrive["Corner"] == f"{least['Corner']}, ibias {least['ibias (uA)']} uA"
    trials = overdrive_trials()
    says(REVIEW,
         f"Over the {points} points and {NUMBER_WORDS[levels]} output levels ``make corners`` gives worst figures of "
         f"{dc['Worst']} dB ({dc['Where']}, {dc['Output']}), {ugf['Worst']} MHz ({ugf['Where']}, {ugf['Output']}) and "
         f"{pm['Worst']} deg ({pm['Where']}, {pm['Output']}), against limits of {dc['Limit']} dB, {ugf['Limit']} MHz "
         f"and {pm['Limit']} deg and aims of {dc['Aim']} dB, {ugf['Aim']} MHz and {pm['Aim']} deg",
         f"``make corners`` puts its worst phase margin at {pm['Output']} as well",
         f"Rz gm6 stays between {rz_least['Rz gm6']} and {rz_greatest['Rz gm6']} over the corners and both biases",
         f"the replica is {tracking['Worst figure']} from the first stage's output at worst ({tracking['Corner']}) "
         f"against {tracking['Limit']}",
         f"the feed keeps {feed['Worst figure']} over vdsat at worst ({feed['Corner']}) against {feed['Limit']}",
         f"with {step_overdrive['Mz overdrive least (V)']} V of overdrive and "
         f"{step_margin['Mz margin to saturation least (V)']} V of margin to saturation at least",
         f"check 8: {overdrive['Worst figure']} at worst ({overdrive['Corner']}) against {overdrive['Limit']}",
         f"The overdrive there is {least['Mz overdrive (V)']} V, short of the plan's {OVERDRIVE_AIM:g} V",
         f"The nulling resistor is Mz, {NUMBER_WORDS[nulling['units']['MZ']]} "
         f"{nulling['model'].removeprefix('sky130_fd_pr__')} units of {nulling['unit_w']:g}/{nulling['l']:g} um in triode",
         f"``make corners`` runs the loop bench at {points} points",
         f"the three trials of ``test_overdrive_trial`` raise the least overdrive to "
         f"{spoken_list([f'{value:.3f}' for _, value in trials.values()])} V but each fails a check")
    assert len(trials) == 3

    # the sign-off figures as the op-amp note gives them, each against its row's limit
    quoted = {cells[0].strip("`"): cells for cells in markdown_rows(OPAMP_NOTE.read_text(), "| Row | Worst |")}
    for name in SIGNOFF_ROWS[:3]:
        cells = quoted[name]
        says(REVIEW, f"``{name}``", f"{cells[1]} ({cells[2]}) against {limit_text(spec_row(name, CONFIG)).rsplit(' ', 2)[0]}")
    first, second = (quoted[name] for name in MISMATCH_ROWS)
    assert first[2] == second[2]
    corner, bias, sample = first[2].split(", ")
    says(REVIEW, f"give {first[1].split()[0]} and {second[1]} in their least sample, both at the {corner} corner with "
                 f"{bias} in {sample}, against {spec_row(MISMATCH_ROWS[0], CONFIG)['min']:g} deg")


POINTER = re.compile(r'"Op-amp figures" \(([^)]+)\)|\("Op-amp figures", ([^,)]+)')


@pytest.mark.parametrize("doc", [OPAMP_NOTE, REVIEW], ids=["opamp", "design_review"])
def test_sections_named_in_the_notes_exist(doc):
    named = set()
    for listed, single in POINTER.findall(flat(doc)):
        named |= set(re.split(r", | and ", listed)) if listed else {single}
    assert named, f"{doc.name} points at no section of the op-amp figures"
    for section in sorted(named):
        figures(section)


def test_notes_no_longer_quote_signoff_for_bench_figures():
    for doc in (OPAMP_NOTE, REVIEW):
        assert "--only spec -v" not in flat(doc)
    assert "prints 3.125 pF" not in flat(REVIEW)


TEST_NAME = re.compile(r"`+(test_\w+)`+")


@pytest.mark.parametrize("doc", [OPAMP_NOTE, REVIEW], ids=["opamp", "design_review"])
def test_tests_named_in_the_notes_exist(doc):
    defined = set(re.findall(r"^def (test_\w+)\(", "\n".join(path.read_text() for path in (ROOT / "tests").glob("test_*.py")),
                             re.M))
    named = set(TEST_NAME.findall(doc.read_text()))
    assert named and not named - defined, f"no such tests: {sorted(named - defined)}"
