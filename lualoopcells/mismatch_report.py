import argparse
import math
import re
import statistics
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from . import spice

ROW = "mismatch_yield"
AIM = 0.99                      # our yield goal, above the row's own bar
BIN_MV = 0.5
BAR_MAX = 60                    # characters in the longest histogram bar
FIGURES = ("sample_pass", "offset_v", "dc_gain_db", "ugf_hz")
SAMPLE_FOLDER = re.compile(r"^(?P<where>.+)_sample_(?P<number>[0-9]+)$")
GENERATOR = "lualoopcells/mismatch_report.py"
REPOSITORY = spice.ROOT


class ReportError(RuntimeError):
    pass


# LIMITS
@dataclass(frozen=True)
class Limits:
    gain_min_db: float
    ugf_min_hz: float
    offset_max_v: float
    share_min: float            # the row's own yield bar
    row_samples: int

    def misses(self, sample):
        found = []
        if not sample.gain_db >= self.gain_min_db:
            found.append("gain")
        if not sample.ugf_hz >= self.ugf_min_hz:
            found.append("UGF")
        if not abs(sample.offset_v) <= self.offset_max_v:
            found.append("offset")
        return found


def limits(path=spice.LIMITS):
    try:
        row = spice.spec_row(ROW, path)
        at = row["at"]
        return Limits(float(at["gain_min_db"]), float(at["ugf_min_hz"]), float(at["offset_max_v"]),
                      float(row["min"]), int(row["samples"]))
    except (spice.SpiceError, KeyError, TypeError, ValueError) as error:
        raise ReportError(f"cannot read the {ROW} row from {path}: {error!r}") from None


# ONE SAMPLE
@dataclass(frozen=True)
class Sample:
    number: int
    gain_db: float
    ugf_hz: float
    offset_v: float
    passed: bool                # as the deck printed it


def read_log(text, number):
    # figures() reads only lines that look like numbers, so a garbled line would pass for a
    # missing one. Such lines are named here first.
    for name in FIGURES:
        for line in re.findall(rf"^[ \t]*{name}[ \t]*=.*$", text, re.M):
            if not spice.VALUE.fullmatch(line):
                raise ReportError(f"sample {number}: garbled line {line.strip()!r}")
    try:
        values = spice.figures(text, FIGURES)
    except spice.SpiceError as error:
        raise ReportError(f"sample {number}: {error}") from None
    for name, value in values.items():
        if not math.isfinite(value):
            raise ReportError(f"sample {number}: {name} = {value} is not finite")
    if values["sample_pass"] not in (0.0, 1.0):
        raise ReportError(f"sample {number}: sample_pass = {values['sample_pass']:g}, not 0 or 1")
    return Sample(number, values["dc_gain_db"], values["ugf_hz"], values["offset_v"], values["sample_pass"] == 1.0)


def checked(sample, bounds):
    misses = bounds.misses(sample)
    if sample.passed == bool(misses):
        said = "passes" if sample.passed else "fails"
        actual = f"misses the {', '.join(misses)} limit" if misses else "meets every limit"
        raise ReportError(f"sample {sample.number}: the deck says it {said}, but its figures {actual} "
                          f"(gain {sample.gain_db:g} dB, UGF {sample.ugf_hz:g} Hz, offset {sample.offset_v:g} V)")
    return sample


# WHOLE RUN
@dataclass(frozen=True)
class Run:
    corner: spice.Corner
    samples: list


def yield_row_keys(limits_path=spice.LIMITS):
    """Names of the yield row's parameters, which name its sample folders."""
    try:
        return tuple(spice.spec_row(ROW, limits_path)["at"])
    except (KeyError, TypeError):
        raise ReportError(f"the {ROW} row of {limits_path} has no parameters") from None


def sample_folders(run, count, keys=None):
    keys = yield_row_keys() if keys is None else keys
    folder = Path(run) / "spec" / "mismatch"
    if not Path(run).is_dir():
        raise ReportError(f"the run folder {run} is missing")
    if not folder.is_dir():
        raise ReportError(f"{run} holds no spec/mismatch folder")

    found, places = {}, set()
    for entry in sorted(folder.iterdir()):
        if not entry.is_dir():
            continue
        match = SAMPLE_FOLDER.match(entry.name)
        if match is None:
            raise ReportError(f"{entry} is not a sample folder")
        # the phase margin rows run the same bench without the yield row's parameters
        if not all(f"_{key}_" in f"_{match['where']}_" for key in keys):
            continue
        number = int(match["number"])
        if number in found:
            raise ReportError(f"sample {number} is there twice: {found[number].name} and {entry.name}")
        found[number] = entry
        places.add(match["where"])

    if len(found) != count:
        raise ReportError(f"{folder} holds {len(found)} samples, not the {count} asked for")
    missing = sorted(set(range(1, count + 1)) - set(found))
    if missing:
        raise ReportError(f"{folder} has no sample {', '.join(map(str, missing))}")
    if len(places) != 1:
        raise ReportError(f"the samples come from {len(places)} settings, not one: {', '.join(sorted(places))}")
    return places.pop(), sorted(found.items())


def corner_of(where, known):
    names = [name for name in known if where.startswith(name + "_")]
    if len(names) != 1:
        raise ReportError(f"cannot tell the corner of the samples {where}")
    return known[names[0]]


def read_run(run, count, bounds, known):
    where, folders = sample_folders(run, count)
    samples = []
    for number, folder in folders:
        try:
            text = (folder / "run.log").read_text()
        except OSError as error:
            raise ReportError(f"sample {number}: {error}") from None
        samples.append(checked(read_log(text, number), bounds))
    return Run(corner_of(where, known), samples)


# STATISTICS
def least(samples, key):
    return min(samples, key=key)


def greatest(samples, key):
    return max(samples, key=key)


def histogram(offsets_mv, width=BIN_MV):
    """(low edge, high edge, count) over every bin from the least to the greatest offset."""
    # rounding to 1 nV keeps a value printed on a bin edge out of the bin below
    indices = [math.floor(round(value, 6) / width) for value in offsets_mv]
    return [(index * width, (index + 1) * width, indices.count(index))
            for index in range(min(indices), max(indices) + 1)]


def bars(counts, longest=BAR_MAX):
    per_mark = max(1, math.ceil(max(counts) / longest))
    return per_mark, ["#" * math.ceil(count / per_mark) for count in counts]


# PROVENANCE
@dataclass(frozen=True)
class DesignCommit:
    name: str
    date: str
    changed: bool               # the work tree differs from it outside the report

    def __str__(self):
        return self.name + (" with uncommitted changes" if self.changed else "")


def git(root, *words):
    try:
        done = subprocess.run(["git", "-C", str(root), *words], capture_output=True, text=True)
    except OSError as error:
        raise ReportError(f"cannot run git: {error}") from None
    if done.returncode != 0:
        raise ReportError(f"git {' '.join(words)} in {root} failed: {done.stderr.strip()}")
    return done.stdout


def design_commit(root, report):
    # The report's own commits and edits are left out, so that a rerun on the same design
    # names the same commit and writes the same file.
    top = Path(git(root, "rev-parse", "--show-toplevel").strip()).resolve()
    paths = ["--", ":/"]
    if Path(report).resolve().is_relative_to(top):
        paths.append(f":(top,exclude){Path(report).resolve().relative_to(top).as_posix()}")

    found = git(root, "log", "-1", "--date=short", "--format=%h %cd", *paths).split()
    if len(found) != 2:
        raise ReportError(f"no commit in {top} changes anything but {report}")
    changed = bool(git(root, "status", "--porcelain", *paths).strip())
    return DesignCommit(found[0], found[1], changed)


# REPORT
def millivolts(value):
    return f"{value * 1e3:.3f} mV"


def report(run, bounds, command, commit):
    samples = run.samples
    total = len(samples)
    offsets = [sample.offset_v for sample in samples]
    failed = [sample for sample in samples if not sample.passed]
    passed = total - len(failed)
    share = passed / total
    corner = run.corner
    low, high = least(samples, lambda item: item.offset_v), greatest(samples, lambda item: item.offset_v)
    gain, ugf = least(samples, lambda item: item.gain_db), least(samples, lambda item: item.ugf_hz)

    lines = [
        f"This note is generated by `make mismatch-500` with {GENERATOR} and must not be edited by hand.",
        "",
        f"# Mismatch yield at the {corner.name} corner, {total} samples",
        "",
        f"The integrator's mismatch bench ran {total} fixed-seed samples at the {corner.name} corner "
        f"({corner.process}, {corner.vdd:g} V, {corner.temp:g} C, res and cap {corner.passives}). "
        f"A sample passes when its dc gain is at least {bounds.gain_min_db:g} dB, its unity-gain frequency "
        f"at least {bounds.ugf_min_hz / 1e6:g} MHz and its offset within +/-{bounds.offset_max_v * 1e3:g} mV. "
        f"The {ROW} row asks for {bounds.share_min:g} of {bounds.row_samples} samples, and the aim is "
        f"{AIM:.0%} or more of {total}. The commit below is the last one that changes anything "
        "other than this note.",
        "",
        "| Item | Value |",
        "|---|---|",
        f"| Command | `{command}` |",
        f"| Commit | {commit} |",
        f"| Commit date | {commit.date} |",
        f"| Corner | {corner.name} |",
        f"| Samples | {total} |",
        "",
        "## Results",
        "",
        "| Figure | Value |",
        "|---|---|",
        f"| Yield | {passed}/{total} ({share:.1%}), {'meets' if share >= AIM else 'misses'} the {AIM:.0%} aim |",
        f"| Offset mean | {millivolts(statistics.mean(offsets))} |",
        f"| Offset sigma (n-1) | {millivolts(statistics.stdev(offsets))} |",
        f"| Least offset | {millivolts(low.offset_v)} (sample {low.number}) |",
        f"| Greatest offset | {millivolts(high.offset_v)} (sample {high.number}) |",
        f"| Least dc gain | {gain.gain_db:.2f} dB (sample {gain.number}) |",
        f"| Least UGF | {ugf.ugf_hz / 1e6:.3f} MHz (sample {ugf.number}) |",
        "",
        "## Failed samples",
        "",
    ]

    if failed:
        lines += ["| Sample | Dc gain (dB) | UGF (MHz) | Offset (mV) | Missed |", "|---|---|---|---|---|"]
        lines += [f"| {sample.number} | {sample.gain_db:.2f} | {sample.ugf_hz / 1e6:.3f} | "
                  f"{sample.offset_v * 1e3:.3f} | {', '.join(bounds.misses(sample))} |" for sample in failed]
    else:
        lines.append("None of the samples failed.")

    bins = histogram([value * 1e3 for value in offsets])
    per_mark, marks = bars([count for _, _, count in bins])
    lines += [
        "",
        "## Offset histogram",
        "",
        f"Bins are {BIN_MV:g} mV wide and hold their lower edge. "
        + ("Each # is one sample." if per_mark == 1 else f"Each # stands for up to {per_mark} samples."),
        "",
        "| Offset (mV) | Samples | |",
        "|---|---|---|",
    ]
    lines += [f"| {low_edge:.1f} to {high_edge:.1f} | {count} | {mark} |"
              for (low_edge, high_edge, count), mark in zip(bins, marks)]
    return "\n".join(lines) + "\n"


# COMMAND
def main(argv=None):
    parser = argparse.ArgumentParser(prog=".venv/bin/python -m lualoopcells.mismatch_report",
                                     description="Yield and offset report of a mismatch run of the integrator.")
    parser.add_argument("run", help="signoff sim output folder of the mismatch bench")
    parser.add_argument("--out", required=True, help="Markdown report to write")
    parser.add_argument("--samples", type=int, required=True, help="samples the run was asked for")
    parser.add_argument("--command", required=True, help="command that made the run")
    arguments = parser.parse_args(argv)

    try:
        if arguments.samples < 2:
            raise ReportError(f"a sigma needs 2 samples or more, not {arguments.samples}")
        bounds = limits()
        run = read_run(arguments.run, arguments.samples, bounds, spice.corners())
        out = Path(arguments.out)
        text = report(run, bounds, arguments.command, design_commit(REPOSITORY, out))
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
    except (ReportError, spice.SpiceError, OSError) as error:
        print(f"mismatch report: {error}", file=sys.stderr)
        return 1

    failed = sum(not sample.passed for sample in run.samples)
    print(f"wrote {out}: {len(run.samples) - failed}/{len(run.samples)} samples pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
