"""ngspice batch runs"""

import hashlib
import json
import os
import re
import subprocess
from pathlib import Path

from lagwear import __version__

VALUE_TOKEN = "LAGWEAR_VALUE"
FAIL_TOKEN = "LAGWEAR_FAIL"
DONE_TOKEN = "LAGWEAR_DONE"

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_VALUE_LINE = re.compile(rf"^{VALUE_TOKEN}\s+(\S+)\s+({_NUMBER})\s*$")
_FAIL_LINE = re.compile(rf"^{FAIL_TOKEN}\s*(\S*)")

# ngspice drops an element line it cannot read with this warning and still exits 0.
_IGNORED_LINE = re.compile(r"^Warning: .* ignored!?$")


class NgspiceError(RuntimeError):
    pass


def model_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NgspiceError("PDK_ROOT is not set")
    path = Path(root) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not path.is_file():
        raise NgspiceError(f"model library not found: {path}")
    return path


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
    label = label or deck_name
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    deck_path = run_dir / f"{deck_name}.sp"
    deck_path.write_text(deck_text)
    (run_dir / ".spiceinit").write_text(spiceinit_text())

    # Run with one thread
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck_path.name], cwd=run_dir, env=environment,
            capture_output=True, text=True)
    except FileNotFoundError as error:
        raise NgspiceError("ngspice is not installed") from error
    output = result.stdout + result.stderr
    (run_dir / f"{deck_name}.out").write_text(output)
    if result.returncode != 0:
        tail = "\n".join(output.splitlines()[-15:])
        raise NgspiceError(f"{label}: ngspice exit {result.returncode}\n{tail}")
    return parse_output(output, f"{label} ({deck_path})")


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


def model_digest(section="tt"):
    """Digest of every model file that the section reaches, by content."""
    library = model_library()
    key = (str(library), section)
    if key not in _model_digest_memo:
        digest = hashlib.sha256()
        for path, _ in sorted(set(_reached_files(library, section)), key=lambda item: str(item[0])):
            digest.update(str(path.name).encode() + b"\0")
            digest.update(path.read_bytes() + b"\0")
        _model_digest_memo[key] = digest.hexdigest()
    return _model_digest_memo[key]


class PointCache:
    """Measured values of one table point, stored under a content hash."""

    def __init__(self, folder):
        self.folder = Path(folder)

    def key(self, *parts):
        digest = hashlib.sha256()
        for part in parts:
            digest.update(part.encode() if isinstance(part, str) else part)
            digest.update(b"\0")
        return digest.hexdigest()

    def get(self, key):
        path = self.folder / key[:2] / f"{key}.json"
        if not path.is_file():
            return None
        return json.loads(path.read_text())

    def put(self, key, values):
        path = self.folder / key[:2] / f"{key}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        temporary = path.with_suffix(".tmp")
        temporary.write_text(json.dumps(values, sort_keys=True))
        temporary.replace(path)


def base_key_parts(netlist_text, template_text):
    return [template_text, netlist_text, spiceinit_text(), model_digest(), ngspice_version(),
            __version__]
