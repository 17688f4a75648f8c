import asyncio
import fcntl
import functools
import hashlib
import json
import math
import os
import queue
import re
import shutil
import socket
import subprocess
import tempfile
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

from . import corners

PARSER_VERSION = "1"
# a deck spends about 0.4 s reading the kit's models before its first point, so one deck holds up to 64 points
CHUNK = 64
LOG_LINES = 20
# a deck whose task raises on a worker runs again this many times, and one whose worker dies runs again by the
# scheduler's own count (distributed.scheduler.allowed-failures)
RETRIES = 2
# the only wait that is bounded by time: how long a scheduler may take to answer before the run is refused
CONNECT_SECONDS = 5

MARKER = re.compile(r"^\s*@@point\s+(\d+)\s*$")
PROGRESS = re.compile(r"^\s*Reference value")
RESULT = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")
# echo prints a vector of several values inside quotes
VECTOR = re.compile(r'^\s*"([A-Za-z_][\w.]*)\s*=\s*([^"]*\S)\s*"\s*$')
ERROR = re.compile(r"Error|ERROR|error:|not a valid .* line")
ERROR_ANY_CASE = re.compile(
    r"no such vector|no such command|simulation\(s\) aborted|timestep too small|^\s*meas\b.*\bfailed",
    re.IGNORECASE,
)


class PoolError(Exception):
    pass


class SimulationError(Exception):
    def __init__(self, label, point, reason, log, head=""):
        self.label = label
        self.point = point
        self.reason = reason
        self.log = list(log)
        where = f"point {point} ({head})" if head else f"point {point}"
        tail = "\n".join("  " + line for line in self.log)
        super().__init__(f"{label}: {where}: {reason}\n{tail}")


@dataclass
class Point:
    """One transient's control lines and the names it echoes. finish, when given, takes the echoed values
    and returns the results, so the cache keeps what ngspice printed."""
    lines: str
    names: list[str]
    where: str = ""
    finish: object = None


@dataclass
class Job:
    fixed: str
    points: list[Point]
    includes: list[Path]
    label: str
    group: str = ""


@dataclass
class Deck:
    job: int
    indices: list[int]


def kit_spiceinit():
    try:
        path = corners.combined_dir() / "spinit"
    except corners.CornerError as error:
        raise PoolError(str(error))
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise PoolError(f"{path}: no such file")
    if not text.endswith("\n"):
        text += "\n"
    return text + "set num_threads=1\n"


@functools.cache
def ngspice_version():
    output = subprocess.run(["ngspice", "-v"], stdin=subprocess.DEVNULL, capture_output=True,
                            text=True, errors="replace")
    for line in output.stdout.splitlines():
        if re.search(r"ngspice-\S+", line):
            return line.strip()
    raise PoolError("ngspice -v printed no version line")


@functools.cache
def file_digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def value_digest(results, log):
    """SHA-256 of a cache entry's value, so an entry whose value was changed after it was written is found."""
    text = json.dumps({"results": results, "log": log}, sort_keys=True, separators=(",", ":"))
    return hashlib.sha256(text.encode()).hexdigest()


def run_remote(text, spiceinit, includes):
    """Run one deck on a Dask worker in a run folder of its own, and return the run with what the cache key
    assumes of the worker: its ngspice version line and the digest of every included file."""
    from distributed import get_worker

    worker = get_worker()
    folder = Path(tempfile.mkdtemp(prefix="atlimitarcs-", dir=worker.local_directory))
    try:
        (folder / ".spiceinit").write_text(spiceinit)
        run = run_deck(folder, text)
    finally:
        shutil.rmtree(folder, ignore_errors=True)
    digests = {}
    for path in includes:
        try:
            digests[path] = file_digest(path)
        except OSError:
            digests[path] = None
    return {"worker": worker.address, "ngspice": ngspice_version(), "digests": digests, "run": run}


def same_setup(job, answer):
    """Refuse a worker whose ngspice or included files differ from those that the cache key was made with."""
    if answer["ngspice"] != ngspice_version():
        raise PoolError(f"worker {answer['worker']} runs {answer['ngspice']!r}, not {ngspice_version()!r}")
    for path in job.includes:
        resolved = str(Path(path).resolve())
        found = answer["digests"].get(resolved)
        if found is None:
            raise PoolError(f"worker {answer['worker']} cannot read {resolved}, and the kit must be at the "
                            f"same path on every machine")
        if found != file_digest(Path(resolved)):
            raise PoolError(f"worker {answer['worker']} holds another {resolved} than this machine")


def connect(address):
    """A client of the Dask scheduler at address. Anything short of a scheduler that answers is a PoolError
    of one line."""
    try:
        import distributed
        from distributed.comm import parse_address, parse_host_port
    except ImportError:
        raise PoolError(f"--scheduler {address} needs Dask: install the package with its dask extra "
                        f"(pip install -e '.[dask]')")
    try:
        scheme, location = parse_address(address)
        if scheme == "tcp":
            host, port = parse_host_port(location)
    except (ValueError, TypeError):
        raise PoolError(f"--scheduler {address} is not a scheduler address such as tcp://HOST:8786")

    # a refused connection is reported at once, where Dask would try again until its timeout
    if scheme == "tcp":
        try:
            socket.create_connection((host, port), timeout=CONNECT_SECONDS).close()
        except OSError as error:
            raise PoolError(f"no Dask scheduler at {address}: {error.strerror or error}")

    # Dask bounds the connect but not the handshake after it, so the whole greeting is bounded here
    async def greet():
        comm = await asyncio.wait_for(distributed.comm.connect(address, timeout=CONNECT_SECONDS), CONNECT_SECONDS)
        await comm.close()

    try:
        asyncio.run(greet())
        client = distributed.Client(address, timeout=CONNECT_SECONDS, set_as_default=False)
    except (OSError, asyncio.TimeoutError, ValueError):
        raise PoolError(f"no Dask scheduler answered at {address} within {CONNECT_SECONDS} s")
    if not client.nthreads():
        client.close()
        raise PoolError(f"the Dask scheduler at {address} has no workers")
    return client


def render(job, indices):
    lines = [job.fixed.rstrip("\n"), ".control"]
    for index in indices:
        lines.append(f'echo "@@point {index}"')
        lines.append(job.points[index].lines.rstrip("\n"))
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def split(missing, workers, chunk=CHUNK):
    """Cut the missing points, given as (job, indices) pairs, into decks."""
    total = sum(len(indices) for _, indices in missing)
    size = max(1, min(chunk, total // max(1, workers)))
    decks = []
    for job, indices in missing:
        count = math.ceil(len(indices) / size)
        for part in range(count):
            start = part * len(indices) // count
            stop = (part + 1) * len(indices) // count
            decks.append(Deck(job, indices[start:stop]))
    return decks


def parse(stdout, indices):
    results = {index: {} for index in indices}
    sections = {index: [] for index in indices}
    current = None
    for line in stdout.splitlines():
        marker = MARKER.match(line)
        if marker:
            current = int(marker.group(1))
            continue
        if current not in results:
            continue
        if line.strip():
            sections[current].append(line.rstrip())
        match = RESULT.match(line)
        if match:
            try:
                results[current][match.group(1)] = float(match.group(2))
            except ValueError:
                pass
            continue
        match = VECTOR.match(line)
        if match:
            try:
                values = [float(word) for word in match.group(2).split()]
            except ValueError:
                continue
            for number, value in enumerate(values):
                results[current][f"{match.group(1)}_{number}"] = value
    return results, sections


def error_line(line):
    return bool(ERROR.search(line) or ERROR_ANY_CASE.search(line))


def run_deck(folder, text):
    (folder / "deck.sp").write_text(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    start = time.monotonic()
    process = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                             stdin=subprocess.DEVNULL, capture_output=True, text=True, errors="replace")
    return process.returncode, process.stdout, process.stderr, time.monotonic() - start


def failure(job, index, reason, log):
    point = job.points[index]
    lines = point.lines.strip().splitlines()
    return SimulationError(job.label, index, reason, log, point.where or (lines[0].strip() if lines else ""))


def check(job, indices, returncode, stdout, stderr):
    """Return the results and log tail of every point of a deck, or raise SimulationError."""
    results, sections = parse(stdout, indices)
    output = [line.rstrip() for line in (stdout + "\n" + stderr).splitlines() if line.strip()]

    # ngspice -b prints transient progress on stderr, which would push the error out of the tail
    log = [line for line in output if not PROGRESS.match(line)][-LOG_LINES:]

    # error lines, attributed to a point where stdout allows
    for index in indices:
        for line in sections[index]:
            if error_line(line):
                raise failure(job, index, f"ngspice error: {line.strip()}", log)
    for line in output:
        if error_line(line):
            raise failure(job, first_incomplete(job, indices, results), f"ngspice error: {line.strip()}", log)
    if returncode != 0:
        raise failure(job, first_incomplete(job, indices, results), f"ngspice exit status {returncode}", log)

    # every expected name, finite
    for index in indices:
        for name in job.points[index].names:
            if name not in results[index]:
                raise failure(job, index, f"no result {name}", log)
            if not math.isfinite(results[index][name]):
                raise failure(job, index, f"result {name} = {results[index][name]} is not finite", log)
    return results, {index: sections[index][-LOG_LINES:] for index in indices}


def first_incomplete(job, indices, results):
    for index in indices:
        if any(not math.isfinite(results[index].get(name, math.nan)) for name in job.points[index].names):
            return index
    return indices[0]


class Pool:
    def __init__(self, jobs=None, cache=None, run_root=None, spiceinit=None, progress=None, scheduler=None):
        if scheduler is not None and jobs is not None:
            raise PoolError("jobs and a scheduler exclude each other: the scheduler's workers run the decks")
        if jobs is None:
            jobs = len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else os.cpu_count() or 1
        if jobs < 1:
            raise PoolError(f"jobs must be at least 1, not {jobs}")
        self.workers = jobs
        self.cache = Path(cache or os.environ.get("ATLIMITARCS_CACHE") or "build/cache")
        self.run_root = Path(run_root or "build/run")
        self.spiceinit = kit_spiceinit() if spiceinit is None else spiceinit
        self.progress = progress
        self.stats = {"decks": 0, "transients": 0, "cache_hits": 0, "ngspice_seconds": 0.0, "wall_seconds": 0.0}
        self.started = time.monotonic()
        self.seconds_by_label = {}
        self.scheduler = scheduler
        self.client = connect(scheduler) if scheduler is not None else None

    def close(self):
        if self.client is not None:
            self.client.close()
            self.client = None

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()

    def key(self, job, point):
        digest = hashlib.sha256()
        parts = [PARSER_VERSION, ngspice_version(), self.spiceinit, job.fixed, point.lines]
        parts += [file_digest(Path(path).resolve()) for path in job.includes]
        for part in parts:
            data = part.encode()
            digest.update(len(data).to_bytes(8, "little"))
            digest.update(data)
        return digest.hexdigest()

    def report_line(self, label):
        """The run's one summary line. Its wall time counts from the making of the pool, which a command does
        at its start, so the line gives the whole run and not only the time spent in the pool."""
        stats, wall = self.stats, time.monotonic() - self.started
        return (f"{label}: wall {wall:.1f} s, ngspice {stats['ngspice_seconds']:.1f} s, "
                f"{stats['decks']} decks, {stats['transients']} transients, {stats['cache_hits']} cache hits")

    # cache entries

    def entry_path(self, key):
        return self.cache / key[:2] / f"{key}.json"

    def _load(self, key, names):
        path = self.entry_path(key)

        # an entry that is not text, does not parse, or whose value no longer matches its digest is run again
        try:
            entry = json.loads(path.read_text())
            results = entry["results"]
            valid = (entry["key"] == key and isinstance(results, dict)
                     and all(isinstance(value, (int, float)) and math.isfinite(value) for value in results.values())
                     and entry["digest"] == value_digest(results, entry["log"]))
        except FileNotFoundError:
            return None
        except (ValueError, KeyError, TypeError):
            valid = False
        if not valid:
            path.unlink(missing_ok=True)
            return None
        if any(name not in results for name in names):
            return None
        return {name: float(value) for name, value in results.items()}

    def _store(self, key, results, log):
        path = self.entry_path(key)
        path.parent.mkdir(parents=True, exist_ok=True)

        # temporaries start with a dot and end in .tmp, so no reader takes one for an entry
        handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=".", suffix=".tmp")
        try:
            with os.fdopen(handle, "w") as stream:
                json.dump({"key": key, "results": results, "log": log, "digest": value_digest(results, log)},
                          stream, indent=1)
            os.replace(temporary, path)
        except BaseException:
            Path(temporary).unlink(missing_ok=True)
            raise

    # run folders

    def _claim_folders(self):
        """Lock one free run folder per worker, so two processes can share run_root."""
        self.run_root.mkdir(parents=True, exist_ok=True)
        claimed = []
        index = 0
        while len(claimed) < self.workers:
            folder = self.run_root / f"w{index}"
            folder.mkdir(exist_ok=True)
            lock = open(folder / ".lock", "w")
            try:
                fcntl.flock(lock, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                lock.close()
            else:
                spiceinit = folder / ".spiceinit"
                if not spiceinit.exists() or spiceinit.read_text() != self.spiceinit:
                    spiceinit.write_text(self.spiceinit)
                claimed.append((folder, lock))
            index += 1
        return claimed

    # run

    def run(self, jobs):
        start = time.monotonic()
        try:
            return self._run_jobs(jobs)
        finally:
            self.stats["wall_seconds"] += time.monotonic() - start

    def _run_jobs(self, jobs):
        results = [[None] * len(job.points) for job in jobs]
        keys = [[self.key(job, point) for point in job.points] for job in jobs]

        # cache lookup, each key simulated once per call
        owners = {}
        missing = []
        for job_index, job in enumerate(jobs):
            indices = []
            for index, point in enumerate(job.points):
                key = keys[job_index][index]
                if key in owners:
                    self.stats["cache_hits"] += 1
                    continue
                cached = self._load(key, point.names)
                if cached is None:
                    owners[key] = (job_index, index)
                    indices.append(index)
                else:
                    results[job_index][index] = cached
                    self.stats["cache_hits"] += 1
            if indices:
                missing.append((job_index, indices))
                if self.progress is not None:
                    self.progress.plan(job.group, len(indices))

        if self.client is not None:
            decks = split(missing, max(1, sum(self.client.nthreads().values())))
            if decks:
                self._simulate_on_cluster(jobs, keys, decks, results)
        else:
            decks = split(missing, self.workers)
            if decks:
                self._simulate(jobs, keys, decks, results)

        # duplicates take the result of their first occurrence
        for job_index, job in enumerate(jobs):
            for index in range(len(job.points)):
                if results[job_index][index] is None:
                    owner_job, owner_index = owners[keys[job_index][index]]
                    values = results[owner_job][owner_index]
                    for name in job.points[index].names:
                        if name not in values:
                            raise failure(job, index, f"no result {name}", [])
                    results[job_index][index] = dict(values)

        for job_index, job in enumerate(jobs):
            for index, point in enumerate(job.points):
                if point.finish is not None:
                    try:
                        results[job_index][index] = point.finish(results[job_index][index])
                    except ValueError as error:
                        raise failure(job, index, f"measurement: {error}", [])
        return results

    def _simulate(self, jobs, keys, decks, results):
        claimed = self._claim_folders()
        folders = queue.SimpleQueue()
        for folder, _ in claimed:
            folders.put(folder)

        def work(deck):
            job = jobs[deck.job]
            folder = folders.get()
            try:
                returncode, stdout, stderr, seconds = run_deck(folder, render(job, deck.indices))
            finally:
                folders.put(folder)
            try:
                return seconds, check(job, deck.indices, returncode, stdout, stderr), None
            except SimulationError as error:
                return seconds, None, error

        failures = []
        try:
            with ThreadPoolExecutor(max_workers=self.workers) as executor:
                futures = {executor.submit(work, deck): number for number, deck in enumerate(decks)}
                pending = set(futures)
                try:
                    while pending:
                        done, pending = wait(pending, return_when=FIRST_COMPLETED)
                        for future in done:
                            if future.cancelled():
                                continue
                            seconds, outcome, error = future.result()
                            self._take(jobs, keys, decks[futures[future]], seconds, outcome, results)
                            if error is not None:
                                failures.append((futures[future], error))
                                for other in pending:
                                    other.cancel()
                except BaseException:
                    for other in pending:
                        other.cancel()
                    raise
        finally:
            for _, lock in claimed:
                lock.close()

        # the earliest failed deck, whatever order the workers finished in
        if failures:
            raise min(failures, key=lambda item: item[0])[1]

    def _take(self, jobs, keys, deck, seconds, outcome, results):
        """Count a finished deck and cache its points, unless it failed."""
        self.stats["decks"] += 1
        self.stats["transients"] += len(deck.indices)
        self.stats["ngspice_seconds"] += seconds
        label = jobs[deck.job].label
        self.seconds_by_label[label] = self.seconds_by_label.get(label, 0.0) + seconds
        if self.progress is not None:
            self.progress.finish(jobs[deck.job].group, len(deck.indices))
        if outcome is None:
            return
        values, logs = outcome
        for index in deck.indices:
            self._store(keys[deck.job][index], values[index], logs[index])
            results[deck.job][index] = values[index]

    def _simulate_on_cluster(self, jobs, keys, decks, results):
        from distributed import as_completed

        futures = {}
        for number, deck in enumerate(decks):
            job = jobs[deck.job]
            includes = [str(Path(path).resolve()) for path in job.includes]
            future = self.client.submit(run_remote, render(job, deck.indices), self.spiceinit, includes,
                                        pure=False, retries=RETRIES)
            futures[future] = number

        # the first failed deck stops the run, and the decks still queued are cancelled
        try:
            for future in as_completed(futures, loop=self.client.loop):
                deck = decks[futures[future]]
                job = jobs[deck.job]
                try:
                    answer = future.result()
                except Exception as error:
                    reason = str(error).splitlines()[0] if str(error) else type(error).__name__
                    raise PoolError(f"{job.label}: a deck failed on the cluster at {self.scheduler}: {reason}")
                same_setup(job, answer)
                returncode, stdout, stderr, seconds = answer["run"]
                try:
                    outcome = check(job, deck.indices, returncode, stdout, stderr)
                except SimulationError:
                    self._take(jobs, keys, deck, seconds, None, results)
                    raise
                self._take(jobs, keys, deck, seconds, outcome, results)
        finally:
            self.client.cancel([future for future in futures if not future.done()])
