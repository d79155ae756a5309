"""ngspice batch runs"""

import math
import os
import re
import subprocess
from pathlib import Path

import joblib

from lagwear import __version__
from lagwear.errors import LagwearError

VALUE_TOKEN = "LAGWEAR_VALUE"
FAIL_TOKEN = "LAGWEAR_FAIL"
DONE_TOKEN = "LAGWEAR_DONE"

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_VALUE_LINE = re.compile(rf"^{VALUE_TOKEN}\s+(\S+)\s+({_NUMBER})\s*$")
_FAIL_LINE = re.compile(rf"^{FAIL_TOKEN}\s*(\S*)")

# ngspice drops an element line it cannot read with this warning and still exits 0.
_IGNORED_LINE = re.compile(r"^Warning: .* ignored!?$")

# ngspice runs a PWL source whose time points go back with this warning, and the
# wave that it then simulates is not the one the deck asked for.
_PWL_ORDER = re.compile(r"^Warning\s*:.*non-increasing PWL time points")

# A control statement that fails, such as a let from a vector that the current plot
# lacks, prints one of these and the deck goes on with the old value. A failed meas
# prints its own error, which the deck's sentinel judges.
_CONTROL_ERROR = re.compile(r"^(Error(?!: measure )|Warning from checkvalid)")


class NgspiceError(LagwearError, RuntimeError):
    pass


def model_library():
    """The kit's combined model library, whose tt section the model files below come from."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NgspiceError("PDK_ROOT is not set")
    path = Path(root) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not path.is_file():
        raise NgspiceError(f"model library not found: {path}")
    return path


# Parameters and files of the kit's tt section that define the devices of the hd
# cells (nfet_01v8, special_nfet_01v8 and pfet_01v8_hvt). Load only these, since
# the legacy and RF models of the whole section take 9 s to read where these take
# 0.2 s, and every value comes out the same.
MODEL_PARAMETERS = ("MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1", "process_mc_factor=1",
                    "mismatch_factor=1")
MODEL_FILES = (
    "libs.tech/combined/continuous/parameters_fet_tt.spice",
    "libs.tech/combined/continuous/parameters_res_nom.spice",
    "libs.tech/combined/continuous/parameters_cap_nom.spice",
    "libs.tech/combined/continuous/models_global.spice",
    "libs.tech/combined/continuous/models_fet.spice",
    "libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_01v8__tt.pm3.spice",
    "libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_01v8__mismatch.corner.spice",
)


def model_files():
    """Paths of the kit's model files that a deck includes, in order."""
    kit_root = model_library().parents[2]
    paths = [kit_root / name for name in MODEL_FILES]
    for path in paths:
        if not path.is_file():
            raise NgspiceError(f"model file not found: {path}")
    return paths


def model_text():
    """Deck lines that load the device models of the cells at process tt."""
    lines = ["* Device models of the cells, from the kit's tt section"]
    lines += [f".param {parameter}" for parameter in MODEL_PARAMETERS]
    lines += [f'.include "{path}"' for path in model_files()]
    return "\n".join(lines)


def spiceinit_text():
    # Match the kit's own initialisation: hsa behaviour and no model check.
    return "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def parse_output(text, deck_name):
    """Return the measured values, or raise on any fail token or a missing end."""
    values = {}
    failures = []
    done = False
    for line in text.splitlines():
        line = line.strip()
        if _IGNORED_LINE.match(line):
            raise NgspiceError(f"{deck_name}: ngspice ignored a line: {line}")
        if _PWL_ORDER.match(line):
            raise NgspiceError(f"{deck_name}: a PWL source goes back in time: {line}")
        if _CONTROL_ERROR.match(line):
            raise NgspiceError(f"{deck_name}: a control statement failed: {line}")
        if line.startswith(FAIL_TOKEN):
            failures.append(_FAIL_LINE.match(line).group(1) or "(unnamed)")
            continue
        if line.startswith(VALUE_TOKEN):
            match = _VALUE_LINE.match(line)
            if not match:
                raise NgspiceError(f"{deck_name}: unparsed value line: {line!r}")
            name, number = match.group(1), float(match.group(2))
            if name in values:
                raise NgspiceError(f"{deck_name}: value {name} printed twice")
            values[name] = number
            continue
        if line == DONE_TOKEN:
            done = True
    if failures:
        shown = ", ".join(failures[:8])
        more = f" and {len(failures) - 8} more" if len(failures) > 8 else ""
        raise NgspiceError(f"{deck_name}: failed measures {shown}{more}")
    if not done:
        raise NgspiceError(f"{deck_name}: ngspice stopped before {DONE_TOKEN}")
    return values


def run_deck(deck_text, run_dir, deck_name="deck", label=None):
    """Run one deck in its own folder with ngspice -b and return its values."""
    values, _ = run_deck_timed(deck_text, run_dir, deck_name, label)
    return values


def run_deck_timed(deck_text, run_dir, deck_name="deck", label=None):
    """Run one deck and return its values and the CPU seconds that ngspice used."""
    label = label or deck_name
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    deck_path = run_dir / f"{deck_name}.sp"
    deck_path.write_text(deck_text)
    (run_dir / ".spiceinit").write_text(spiceinit_text())
    output_path = run_dir / f"{deck_name}.out"
    error_path = run_dir / f"{deck_name}.err"

    # Run with one thread, and reap the process here to read its CPU time
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        with open(output_path, "w") as output, open(error_path, "w") as error:
            process = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=run_dir,
                                       env=environment, stdout=output, stderr=error)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
    except FileNotFoundError as error:
        raise NgspiceError("ngspice is not installed") from error
    seconds = usage.ru_utime + usage.ru_stime
    text = output_path.read_text(errors="replace") + error_path.read_text(errors="replace")
    if process.returncode != 0:
        errors = [line.strip() for line in text.splitlines() if line.lower().startswith("error")]
        reason = errors[-1] if errors else "no error line"
        failures = [match.group(1) for line in text.splitlines() if (match := _FAIL_LINE.match(line.strip()))]
        failed = f", after failed measures {', '.join(failures[:8])}" if failures else ""
        raise NgspiceError(f"{label}: ngspice exit {process.returncode} ({reason}){failed}, "
                           f"output in {output_path}")
    return parse_output(text, f"{label} ({deck_path})"), seconds


def run_points(index, deck_text, run_dir, title, names):
    """Run one deck of table points; return its index, values and CPU seconds.

    This runs on a cluster worker too, so it takes and returns plain data. A failure
    names the table point of each deck point that it mentions.
    """
    try:
        values, seconds = run_deck_timed(deck_text, run_dir, "deck", label=title)
    except NgspiceError as error:
        def name_point(match):
            name = match.group(1)
            return f"{names[name]} ({match.group(2)})" if name in names else match.group(0)
        raise NgspiceError(re.sub(r"\b(p\d+)\.(\w+)", name_point, str(error))) from error
    return index, values, seconds


def ngspice_version():
    result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    match = re.search(r"ngspice-(\S+)", result.stdout)
    if not match:
        raise NgspiceError("cannot read the ngspice version")
    return match.group(1)


def _reached_files(path, section=None, seen=None):
    # Follow .lib and .include lines from the named section
    seen = seen if seen is not None else []
    path = Path(path).resolve()
    if (path, section) in [(p, s) for p, s in seen]:
        return seen
    seen.append((path, section))
    inside = section is None
    found = section is None
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise NgspiceError(f"model file not readable: {path}: {error}") from error
    for raw in text.splitlines():
        words = raw.split()
        if not words:
            continue
        keyword = words[0].lower()
        if section is not None:
            if keyword == ".lib" and len(words) == 2 and words[1].lower() == section.lower():
                inside = found = True
                continue
            if keyword == ".endl" and inside:
                break
        if not inside:
            continue
        if keyword == ".include" and len(words) >= 2:
            target = (path.parent / words[1].strip("'\"")).resolve()
            _reached_files(target, None, seen)
        elif keyword == ".lib" and len(words) >= 3:
            target = (path.parent / words[1].strip("'\"")).resolve()
            _reached_files(target, words[2], seen)
    if not found:
        raise NgspiceError(f"{path}: no section {section}")
    return seen


_model_digest_memo = {}


def model_digest():
    """Digest of the model lines and of every file that they reach, by content."""
    text = model_text()
    if text not in _model_digest_memo:
        seen = []
        for path in model_files():
            _reached_files(path, None, seen)
        reached = sorted(set(path for path, _ in seen), key=str)
        _model_digest_memo[text] = joblib.hash([text] + [(path.name, path.read_bytes()) for path in reached])
    return _model_digest_memo[text]


def base_key(netlist_text, template_text):
    """What every point of one deck template and netlist shares in its cache key."""
    return joblib.hash({
        "template": template_text, "netlist": netlist_text, "spiceinit": spiceinit_text(),
        "models": model_digest(), "ngspice": ngspice_version(), "lagwear": __version__})


class CacheMiss(LookupError):
    pass


def _measured(key, values=None):
    # Return the values handed in, so that joblib stores them under the key alone.
    if values is None:
        raise CacheMiss(key)
    return values


class PointStore:
    """Measured values of each table point, held by joblib.Memory."""

    def __init__(self, folder):
        self.memory = joblib.Memory(str(folder), verbose=0)
        self._stored = self.memory.cache(_measured, ignore=["values"])

    def get(self, key, names):
        """Return the stored values of a key, or None where they are missing or unusable."""
        if not self._stored.check_call_in_cache(key):
            return None

        # Treat an entry that joblib cannot load as a miss. joblib logs a warning and the point reruns.
        try:
            values = self._stored(key)
        except CacheMiss:
            return None
        if _usable(values, names):
            return values
        self._stored.call_and_shelve(key).clear()
        return None

    def put(self, key, values):
        self._stored(key, values)


def _usable(values, names):
    if not isinstance(values, dict) or set(values) != set(names):
        return False
    return all(isinstance(value, float) and math.isfinite(value) for value in values.values())
