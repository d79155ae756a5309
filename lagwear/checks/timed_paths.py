"""Timed-path gate on the counter"""

import argparse
import math
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import joblib

from lagwear import counter, kit, spec
from lagwear.checks.report import aligned, append_bench
from lagwear.errors import LagwearError
from lagwear.runner import usable_cores

DEFAULT_SPEC = "ageing/bti_worst_case.toml"
REPORT_NAME = "timed_paths.txt"
BOUND_FRACTION = 0.10
PATHS = ("setup", "hold")


class TimedPathError(LagwearError, RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    counts: dict = field(default_factory=dict)
    sta: dict = field(default_factory=dict)
    ngspice: dict = field(default_factory=dict)
    slacks: dict = field(default_factory=dict)
    seconds: float = 0.0
    sdf: Path = None

    def error(self, path):
        return (self.sta[path] - self.ngspice[path]) / self.ngspice[path]

    def passed(self, path):
        return judge(self.sta[path], self.ngspice[path])


def judge(sta_ns, ngspice_ns):
    """True where OpenSTA's arrival lies within the bound of ngspice's."""
    for name, value in (("OpenSTA", sta_ns), ("ngspice", ngspice_ns)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                or value <= 0.0:
            raise TimedPathError(f"the {name} arrival {value!r} is not a positive time")
    return abs(sta_ns - ngspice_ns) <= BOUND_FRACTION * ngspice_ns


def has_checks(liberty):
    """True where the library holds a setup or hold table that the counter's cells use."""
    text = Path(liberty).read_text()
    return re.search(r'timing_type\s*:\s*"?(setup|hold)_rising"?', text) is not None


def play_corner(corner, header, build, libraries, out):
    """Map, time and simulate the counter at one corner."""
    liberty = Path(libraries) / f"{corner.name}.lib"
    if not liberty.is_file():
        raise TimedPathError(f"{liberty}: no merged library of {corner.name}")
    folder = counter.folder_of(out, corner.name)
    mapped = counter.map_design(liberty, folder)
    arrivals, slacks = counter.run_sta(mapped, liberty, folder, has_checks(liberty))
    simulated, seconds = counter.simulate(mapped, build, corner, header, folder)
    return Corner(corner.name, mapped.counts, arrivals, simulated, slacks, seconds, folder / "counter.sdf")


def report_lines(results):
    rows = [("corner", "path", "OpenSTA ns", "ngspice ns", "error", "verdict")]
    for result in results:
        for path in PATHS:
            rows.append((result.name, path, f"{result.sta[path]:.4f}", f"{result.ngspice[path]:.4f}",
                         f"{result.error(path):+.1%}", "pass" if result.passed(path) else "FAIL"))
    cells = [("corner", "mapped cells", "worst setup, hold slack ns", "SDF", "ngspice CPU s")]
    for result in results:
        shown = ", ".join(f"{count} {name.replace('sky130_fd_sc_hd__', '')}"
                          for name, count in sorted(result.counts.items()))
        slacks = (f"{result.slacks['setup']:.4f}, {result.slacks['hold']:.4f}" if result.slacks
                  else "no check in the library")
        cells.append((result.name, shown, slacks, f"{result.sdf} read back", f"{result.seconds:.1f}"))
    return aligned(cells) + [""] + aligned(rows)


def run(corner_names, build="build", libraries=None, out=None, spec_path=DEFAULT_SPEC, report=None, bench=None):
    """Judge both named paths at every corner, write the report, return the verdict."""
    out = Path(build) if out is None else Path(out)
    libraries = out if libraries is None else Path(libraries)
    report = Path(report) if report else out / "checks" / REPORT_NAME
    ageing = spec.load(spec_path)
    header = kit.read_header()
    corners = [ageing.corner(name) for name in corner_names]
    began = time.monotonic()
    print(f"timed paths: counter at {len(corners)} corners, libraries in {libraries}", flush=True)

    # Run the corners side by side, each in one ngspice process
    jobs = max(1, min(usable_cores(), len(corners)))
    results = joblib.Parallel(n_jobs=jobs, prefer="threads")(
        joblib.delayed(play_corner)(corner, header, build, libraries, out) for corner in corners)

    lines = [f"Timed paths: OpenSTA's arrival at the named D pin against ngspice of the transistor-level counter,",
             f"from clock edge {counter.TIMED_EDGE} (count 0110 to 0111) at the clock port. A path passes within "
             f"{BOUND_FRACTION:.0%} of ngspice.",
             ""] + report_lines(results) + [""]
    passed = all(result.passed(path) for result in results for path in PATHS)
    missed = sum(not result.passed(path) for result in results for path in PATHS)
    verdict = (f"Result: {'PASS' if passed else 'FAIL'}, {len(results) * len(PATHS)} paths, {missed} missed, "
               f"{time.monotonic() - began:.0f} s")
    lines.append(verdict)
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text("\n".join(lines) + "\n")
    for line in report_lines(results):
        print(f"timed paths: {line}", flush=True)
    print(f"timed paths: report in {report}", flush=True)
    print(f"timed paths: {verdict}", flush=True)
    if bench:
        append_bench(bench, "Counter", [(result.name, sum(result.counts.values()), result.seconds)
                                        for result in results])
    return passed


def _names(text):
    return [word for word in text.replace(",", " ").split() if word]


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m lagwear.checks.timed_paths",
        description="Map the counter onto each corner's library, write its SDF with OpenSTA and hold "
                    "OpenSTA's named-path arrivals to ngspice.")
    parser.add_argument("--corners", required=True, help="corner names, separated by spaces or commas")
    parser.add_argument("--build", default="build", help="build folder that holds the cell netlists")
    parser.add_argument("--libraries", default=None, help="folder that holds CORNER.lib (default OUT)")
    parser.add_argument("--out", default=None, help="folder for counter/ and checks/ (default BUILD)")
    parser.add_argument("--spec", default=DEFAULT_SPEC, help="ageing specification")
    parser.add_argument("--report", default=None, help="report file (default OUT/checks/timed_paths.txt)")
    parser.add_argument("--bench", default=None, help="add the ngspice cost of each corner to this bench file")
    arguments = parser.parse_args(argv)
    try:
        verdict = run(_names(arguments.corners), arguments.build, arguments.libraries, arguments.out,
                      arguments.spec, arguments.report, arguments.bench)
    except LagwearError as error:
        print(f"timed paths: error: {' '.join(str(error).split())}", file=sys.stderr, flush=True)
        return 2
    return 0 if verdict else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
