"""Deck runs"""

import contextlib
import fcntl
import math
import os
import time
from pathlib import Path

import joblib

from lagwear import characterise, constraints, deck, ngspice
from lagwear.errors import LagwearError

MIN_POINTS_PER_DECK = 30
TEMPLATES = {"delay": characterise.TEMPLATE, "constraint": constraints.TEMPLATE}

# Give up on a scheduler that does not answer within this time. It bounds a network
# connection only, never a simulation.
CONNECT_SECONDS = 20


class RunnerError(LagwearError):
    pass


def usable_cores():
    """Cores that this process may run on, which taskset can narrow."""
    return len(os.sched_getaffinity(0))


def connect(address):
    """A client of the Dask scheduler at address."""
    try:
        from distributed import Client
    except ImportError as error:
        raise RunnerError("--scheduler needs the cluster extra (pip install '.[cluster]')") from error
    try:
        return Client(address, timeout=CONNECT_SECONDS, set_as_default=False)
    except (OSError, TimeoutError, ValueError) as error:
        raise RunnerError(f"no Dask scheduler answers at {address}: {' '.join(str(error).split())}") from error


def lock_runs(folder):
    """Hold the run folder for one build, since a second build in it would overwrite its decks."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    handle = open(folder / ".lock", "w")
    try:
        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except BlockingIOError:
        handle.close()
        raise RunnerError(f"{folder} is in use by another build; wait for it, or give this one "
                          f"another --out") from None
    return handle


class Runner:
    """Runs the points that the cache lacks, in decks shared out over the cores or a cluster."""

    def __init__(self, build, jobs=None, cache=None, scheduler=None, runs=None):
        self.build = Path(build)
        self.client = connect(scheduler) if scheduler else None
        if self.client is not None:
            cores = sum(self.client.nthreads().values())
            if not cores:
                raise RunnerError(f"the Dask scheduler at {scheduler} has no workers")
        else:
            cores = usable_cores()
        self.store = ngspice.PointStore(cache or self.build / "cache")
        self.runs = Path(runs) if runs else self.build / "runs"
        try:
            self._lock = lock_runs(self.runs)
        except RunnerError:
            self.close()
            raise
        self.jobs = jobs or cores
        self.transients = 0
        self.model_loads = 0
        self.cached = 0
        self.usage = {}
        self._base = {}

    def close(self):
        if self.client is not None:
            self.client.close()
            self.client = None
        if getattr(self, "_lock", None) is not None:
            self._lock.close()
            self._lock = None

    def point_key(self, conditions, point, template_name):
        memo = (str(conditions.netlist), template_name)
        if memo not in self._base:
            self._base[memo] = ngspice.base_key(
                Path(conditions.netlist).read_text(), deck.template_text(template_name))

        # Leave out the deck name and the key itself, which a run adds to the point.
        body = {key: value for key, value in point.items() if key not in ("name", "key")}
        return joblib.hash({"base": self._base[memo], "temperature": conditions.corner.temperature_c,
                            "point": body})

    def run(self, jobs_list):
        """Run a list of (conditions, points); return values per point key.

        A constraint point whose prediction names earlier points by their ids runs
        after them, and its key holds their keys.
        """
        results = {}
        uncached = []
        for conditions, points in jobs_list:
            pending = {"delay": [], "constraint": []}
            keys = {}
            for point in points:
                kind = "constraint" if point["kind"] == "constraint" else "delay"
                if kind == "constraint":
                    _name_terms(conditions, point, keys)
                point["key"] = self.point_key(conditions, point, TEMPLATES[kind])
                if "id" in point:
                    keys[point["id"]] = point["key"]
                names = [measure["name"] for measure in point["measures"]]
                stored = self.store.get(point["key"], names if kind == "constraint" else names + ["transients"])
                if stored is None:
                    pending[kind].append(point)
                else:
                    results[point["key"]] = stored
                    self.cached += 1
            uncached.append((conditions, pending))

        # Split each cell and corner into equal decks, so that every core is busy
        # and a model load serves as many points as it can. Share out delay and
        # constraint points apart, since a constraint point runs several transients.
        # A constraint walk stays whole and in order.
        counts = {kind: sum(len(pending[kind]) for _, pending in uncached) for kind in ("delay", "constraint")}
        sizes = {kind: max(MIN_POINTS_PER_DECK, math.ceil(count / self.jobs)) for kind, count in counts.items()}
        total = sum(counts.values())
        decks = []
        for conditions, pending in uncached:
            plain = [point for point in pending["delay"] if point.get("state") is None]
            settled = sorted((point for point in pending["delay"] if point.get("state") is not None),
                             key=lambda point: point["state"]["id"])
            size = sizes["delay"]
            count = math.ceil(len(settled) / size)
            shares = [settled[index * size:(index + 1) * size] for index in range(count)]
            shares += [plain] if plain else []
            for index, share in enumerate(shares):
                decks.append((conditions, share, f"{index + 1}/{len(shares)}"))
            walks = _walks(pending["constraint"], results)
            count = min(math.ceil(len(pending["constraint"]) / sizes["constraint"]), len(walks))
            shares = [[] for _ in range(count)]
            for walk in sorted(walks, key=len, reverse=True):
                min(shares, key=len).extend(walk)
            for index, share in enumerate(shares):
                decks.append((conditions, share, f"c{index + 1}/{count}"))

        # Run the decks, one ngspice thread each, and store each point as its deck ends
        began = time.monotonic()
        done = 0
        with self._backend():
            parallel = joblib.Parallel(n_jobs=self.jobs, prefer="threads", return_as="generator_unordered")
            for index, values, cpu in parallel(self._rendered(decks)):
                conditions, chunk, part = decks[index]
                done += len(chunk)
                self._keep(conditions, chunk, _measured(chunk, values, _title(conditions, part)), cpu, results)
                print(f"  {conditions.cell.name} {conditions.corner.name} deck {part}: {len(chunk)} points "
                      f"in {cpu:.1f} CPU s, {done} of {total} run, {self.transients} transients, "
                      f"{time.monotonic() - began:.1f} s", flush=True)
        return results

    def _keep(self, conditions, chunk, measured_list, cpu, results):
        """Store each point of a deck and count its work."""
        transients = 0
        for point, measured in zip(chunk, measured_list):
            self.store.put(point["key"], measured)
            results[point["key"]] = measured
            transients += int(measured.get("transients", 1))
        self.model_loads += 1
        self.transients += transients
        usage = self.usage.setdefault((conditions.cell.name, conditions.corner.name), [0, 0, 0.0, 0, 0, 0.0])
        usage[0] += transients
        usage[1] += 1
        usage[2] += cpu
        if chunk[0]["kind"] == "constraint":
            usage[3] += len(chunk)
            usage[4] += transients
            usage[5] += cpu

    def _rendered(self, decks):
        """A call for each deck with its text, run folder, title and point names."""
        for index, (conditions, chunk, part) in enumerate(decks):
            title = _title(conditions, part)
            run_dir = (self.runs.resolve() / conditions.corner.name
                       / f"{conditions.cell.name}.{part.split('/')[0]}")
            if chunk[0]["kind"] == "constraint":
                text = constraints.deck_text(conditions, chunk, title)
                names = {point["name"]: constraints.describe(point) for point in chunk}
            else:
                text = characterise.deck_text(conditions, chunk, title)
                names = {}
            yield joblib.delayed(ngspice.run_points)(index, text, str(run_dir), title, names)

    def _backend(self):
        if self.client is None:
            return contextlib.nullcontext()
        return joblib.parallel_config(backend="dask", client=self.client)


def _title(conditions, part):
    return f"{conditions.cell.name}.{conditions.corner.name}.{part.split('/')[0]}"


def _measured(chunk, values, title):
    """Values of each point of a deck, refused before anything is stored if one is missing."""
    if chunk[0]["kind"] == "constraint":
        measured_list = []
        for point, (value, transients, reference) in zip(chunk, constraints.read_results(chunk, values)):
            measured = {"value": value, "transients": float(transients)}
            if reference is not None:
                measured["reference"] = reference
            measured_list.append(measured)
        return measured_list
    measured_list = []
    for point in chunk:
        measured = {}
        for name in [measure["name"] for measure in point["measures"]] + ["transients"]:
            label = f"{point['name']}.{name}"
            if label not in values:
                raise ngspice.NgspiceError(f"{title}: no value for {label}")
            measured[name] = values[label]
        if measured["transients"] not in (1.0, 2.0):
            raise ngspice.NgspiceError(f"{title}: {point['name']} counts {measured['transients']} transients, "
                                       f"not 1 or 2")
        measured_list.append(measured)
    return measured_list


def _name_terms(conditions, point, keys):
    """Give a prediction the keys of the earlier points that its terms name."""
    prediction = point["prediction"]
    if "keys" in prediction:
        return
    missing = [name for name, _ in prediction["terms"] if name not in keys]
    if missing:
        raise ValueError(f"{conditions.cell.name}: a prediction names {missing[0]}, which comes later or not at all")
    prediction["keys"] = [keys[name] for name, _ in prediction["terms"]]


def _walks(points, results):
    """Split pending constraint points into walks that must run in order in one deck.

    A point whose prediction names pending points joins their walk. A term whose
    point is cached becomes part of the offset of a copy, so that the point keeps
    its key.
    """
    walks = []
    owner = {}
    for point in points:
        prediction = point["prediction"]
        terms, keys, offset = [], [], prediction["offset"]
        for term, key in zip(prediction["terms"], prediction["keys"]):
            if key in results:
                offset += term[1] * results[key]["value"]
            elif key in owner:
                terms.append(term)
                keys.append(key)
            else:
                raise ValueError(f"{point['cell']} {point['arc']}: the point {term[0]} of a prediction is missing")
        if len(terms) != len(prediction["terms"]):
            point = dict(point, prediction=dict(prediction, terms=terms, keys=keys, offset=offset))

        # Join the walks of the pending points that the prediction names
        joined = sorted({owner[key] for key in keys})
        if not joined:
            walks.append([point])
            number = len(walks) - 1
        else:
            number = joined[0]
            for other in joined[1:]:
                walks[number].extend(walks[other])
                for moved in walks[other]:
                    owner[moved["key"]] = number
                walks[other] = []
            walks[number].append(point)
        owner[point["key"]] = number
    return [walk for walk in walks if walk]
