import json
import os
import re
import shutil
import socket
import subprocess
import sys
import time
from pathlib import Path

import psutil
import pytest
from distributed import Client, LocalCluster

from atlimitarcs import cli, paths, pool
from atlimitarcs.pool import Job, Pool, PoolError, SimulationError
from test_pool import FIXED, MEASURE, SPICEINIT, hand_delay, rc_job, rc_point

ROOT = Path(__file__).resolve().parent.parent
CELL = "ala_inv_1"
CORNER = "tt_027C_1v80"
LIBRARY = Path("lib") / CORNER / f"atlimitarcs__{CORNER}.lib"
CLOSING = re.compile(r"^lib 1 cells x 1 corners: wall \S+ s, ngspice \S+ s, (\d+) decks, (\d+) transients, "
                     r"(\d+) cache hits$", re.MULTILINE)


@pytest.fixture(scope="module")
def cluster():
    with LocalCluster(n_workers=2, threads_per_worker=1, processes=True, host="127.0.0.1",
                      dashboard_address=None) as local:
        yield local


@pytest.fixture(scope="module")
def client(cluster):
    with Client(cluster, set_as_default=False) as connected:
        yield connected


def lib(out, *options, wait=True):
    command = [sys.executable, "-m", "atlimitarcs", "lib", "--cells", CELL, "--corners", CORNER,
               "--out", str(out), *options]
    environment = dict(os.environ, ATLIMITARCS_CACHE=str(out / "cache"))
    process = subprocess.Popen(command, cwd=ROOT, env=environment, stdin=subprocess.DEVNULL,
                               stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    if not wait:
        return process
    stdout, stderr = process.communicate()
    return process.returncode, stdout, stderr


def below_header(out):
    return (out / LIBRARY).read_text().split("\n", 1)[1]


def counts(output):
    decks, transients, hits = map(int, CLOSING.search(output).groups())
    return {"decks": decks, "transients": transients, "cache_hits": hits}


def executed(client):
    return sum(client.run(lambda dask_worker: dask_worker.state.executed_count).values())


@pytest.fixture(scope="module")
def local(tmp_path_factory):
    out = tmp_path_factory.mktemp("local")
    returncode, stdout, stderr = lib(out, "--jobs", "2")
    assert returncode == 0, stderr
    return out, counts(stdout + stderr)


# rc decks on the cluster

def cluster_pool(tmp_path, cluster):
    return Pool(cache=tmp_path / "cache", run_root=tmp_path / "run", spiceinit=SPICEINIT,
                scheduler=cluster.scheduler_address)


def test_cluster_gives_the_results_of_the_local_pool(tmp_path, cluster, client):
    jobs = [rc_job([0.2e-12 * (index + 1) for index in range(5)], "first"), rc_job([2.5e-12, 2.5e-12], "second")]
    before = executed(client)
    with cluster_pool(tmp_path / "cluster", cluster) as remote:
        results = remote.run(jobs)
    assert remote.client is None
    local_pool = Pool(jobs=2, cache=tmp_path / "local" / "cache", run_root=tmp_path / "local" / "run",
                      spiceinit=SPICEINIT)
    assert results == local_pool.run(jobs)
    assert results[0][4]["tdel"] == pytest.approx(hand_delay(1e-12), rel=0.01)
    assert remote.stats["transients"] == 6 and remote.stats["cache_hits"] == 1
    assert executed(client) - before == remote.stats["decks"]
    assert len(list((tmp_path / "cluster" / "cache").glob("*/*.json"))) == 6
    assert not (tmp_path / "cluster" / "run").exists()


def test_failed_deck_on_the_cluster_fails_and_caches_nothing(tmp_path, cluster):
    never = MEASURE.replace("targ v(out) val=0.5", "targ v(out) val=1.5")
    job = Job(FIXED, [rc_point(1e-12, measure=never)], [], "rc never")
    with cluster_pool(tmp_path, cluster) as remote:
        with pytest.raises(SimulationError) as failure:
            remote.run([job])
    assert (failure.value.label, failure.value.point) == ("rc never", 0)
    assert list((tmp_path / "cache").glob("*/*.json")) == []


def test_jobs_with_a_scheduler_is_refused(tmp_path, cluster):
    with pytest.raises(PoolError, match="exclude each other"):
        Pool(jobs=2, cache=tmp_path, spiceinit=SPICEINIT, scheduler=cluster.scheduler_address)


# a worker whose ngspice or kit differs from this machine's

def answer(tmp_path, **changes):
    model = tmp_path / "model.spice"
    model.write_text("* model\n")
    found = {"worker": "tcp://127.0.0.1:1", "ngspice": pool.ngspice_version(),
             "digests": {str(model.resolve()): pool.file_digest(model.resolve())}}
    for name, value in changes.items():
        found[name] = value(found, model) if callable(value) else value
    return Job(FIXED, [], [model], "setup"), found


def test_worker_of_the_same_setup_is_taken(tmp_path):
    job, found = answer(tmp_path)
    pool.same_setup(job, found)


@pytest.mark.parametrize("change, message", [
    ({"ngspice": "** ngspice-44 : Circuit level simulation program"}, "runs '\\*\\* ngspice-44"),
    ({"digests": lambda found, model: {str(model.resolve()): None}}, "cannot read .*model.spice"),
    ({"digests": lambda found, model: {}}, "cannot read .*model.spice"),
    ({"digests": lambda found, model: {str(model.resolve()): "0" * 64}}, "holds another .*model.spice"),
])
def test_worker_of_another_setup_is_refused(tmp_path, change, message):
    job, found = answer(tmp_path, **change)
    with pytest.raises(PoolError, match=message):
        pool.same_setup(job, found)


# the library of one cell and corner

def test_cluster_builds_the_library_of_the_local_pool(tmp_path, cluster, client, local):
    reference, reference_counts = local
    before = executed(client)
    returncode, stdout, stderr = lib(tmp_path, "--scheduler", cluster.scheduler_address)
    assert returncode == 0, stderr
    assert below_header(tmp_path) == below_header(reference)
    found = counts(stdout + stderr)
    assert found == reference_counts
    assert executed(client) - before == found["decks"]


def stop_a_worker_in_a_deck(client, process):
    """Kill a worker process while its ngspice runs, then the ngspice that it leaves behind, and return the
    worker's address, or None when the run ended first."""
    workers = {address: psutil.Process(pid) for address, pid in client.run(os.getpid).items()}
    while process.poll() is None:
        for address, worker in workers.items():
            try:
                runs = [child for child in worker.children(recursive=True) if child.name() == "ngspice"]
            except psutil.NoSuchProcess:
                continue
            if runs:
                worker.kill()
                for run in runs:
                    try:
                        run.kill()
                    except psutil.NoSuchProcess:
                        pass
                return address
        time.sleep(0.005)
    return None


def test_worker_stopped_during_the_run_leaves_the_library_unchanged(tmp_path, cluster, client, local):
    reference, _ = local

    # the RMS current runs of the load limit left out of the cache, so the run simulates that step alone
    shutil.copytree(reference / "cache", tmp_path / "cache")
    left_out = [entry for entry in sorted((tmp_path / "cache").glob("*/*.json"))
                if "rms_1" in json.loads(entry.read_text())["results"]]
    assert left_out
    for entry in left_out:
        entry.unlink()

    process = lib(tmp_path, "--scheduler", cluster.scheduler_address, wait=False)
    stopped = stop_a_worker_in_a_deck(client, process)
    stdout, stderr = process.communicate()
    assert stopped is not None
    assert process.returncode == 0, stderr
    assert below_header(tmp_path) == below_header(reference)
    assert counts(stdout + stderr)["transients"] == len(left_out)


# an address where no scheduler answers

def refused(tmp_path, capfd, *options):
    """The lines that lib prints on stderr, Dask's own logging included, when it refuses its options."""
    assert cli.main(["lib", "--cells", CELL, "--corners", CORNER, "--out", str(tmp_path), *options]) == 1
    assert not (tmp_path / "lib").exists()
    return capfd.readouterr().err.splitlines()


def test_address_without_a_scheduler_is_refused_with_one_line(tmp_path, capfd):
    with socket.socket() as probe:
        probe.bind(("127.0.0.1", 0))
        port = probe.getsockname()[1]
    lines = refused(tmp_path, capfd, "--scheduler", f"tcp://127.0.0.1:{port}")
    assert lines == [f"atlimitarcs lib: no Dask scheduler at tcp://127.0.0.1:{port}: Connection refused"]


def test_listener_that_never_answers_is_refused_with_one_line(tmp_path, capfd, monkeypatch):
    monkeypatch.setattr(pool, "CONNECT_SECONDS", 1)
    with socket.socket() as silent:
        silent.bind(("127.0.0.1", 0))
        silent.listen()
        address = f"tcp://127.0.0.1:{silent.getsockname()[1]}"
        started = time.monotonic()
        lines = refused(tmp_path, capfd, "--scheduler", address)
        seconds = time.monotonic() - started
    assert lines == [f"atlimitarcs lib: no Dask scheduler answered at {address} within 1 s"]
    assert seconds < 3


@pytest.mark.parametrize("options, message", [
    (["--scheduler", "127.0.0.1"], "--scheduler 127.0.0.1 is not a scheduler address such as tcp://HOST:8786"),
    (["--scheduler", "tcp://127.0.0.1:port"],
     "--scheduler tcp://127.0.0.1:port is not a scheduler address such as tcp://HOST:8786"),
    (["--scheduler", "tcp://127.0.0.1:8786", "--jobs", "2"],
     "--jobs and --scheduler exclude each other: the scheduler's workers set the runs at once"),
])
def test_garbled_scheduler_options_are_refused_with_one_line(tmp_path, capfd, options, message):
    assert refused(tmp_path, capfd, *options) == [f"atlimitarcs lib: {message}"]


# every command that runs the pool

COMMANDS = {
    "lib": ["--cells", CELL, "--corners", CORNER],
    "limits": ["--cells", CELL, "--corners", CORNER],
    "verify": ["--corner", CORNER, "--cells", CELL],
    "study": ["--cells", CELL, "--corners", CORNER],
    "centres": ["--cells", CELL, "--corners", CORNER],
    "compare": ["--models", "binned", "--cells", "sky130_fd_sc_hd__inv_1"],
}


@pytest.mark.parametrize("command", sorted(COMMANDS))
def test_every_command_refuses_jobs_beside_a_scheduler(tmp_path, capfd, command):
    options = {"verify": "--built", "centres": "--built", "compare": "--folder"}.get(command, "--out")
    argv = [command, *COMMANDS[command], options, str(tmp_path), "--scheduler", "tcp://127.0.0.1:8786",
            "--jobs", "2"]
    assert cli.main(argv) == 1
    assert capfd.readouterr().err.splitlines() == [
        f"atlimitarcs {command}: --jobs and --scheduler exclude each other: the scheduler's workers set the runs "
        f"at once"]


@pytest.mark.parametrize("command", ["lib", "limits", "verify", "study"])
def test_every_command_refuses_an_address_without_a_scheduler(tmp_path, capfd, monkeypatch, command):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "signoff"))
    with socket.socket() as probe:
        probe.bind(("127.0.0.1", 0))
        address = f"tcp://127.0.0.1:{probe.getsockname()[1]}"
    options = ["--built" if command == "verify" else "--out", str(tmp_path)]
    assert cli.main([command, *COMMANDS[command], *options, "--scheduler", address]) == 1
    assert capfd.readouterr().err.splitlines() == [
        f"atlimitarcs {command}: no Dask scheduler at {address}: Connection refused"]


def test_paths_takes_a_scheduler():
    args = paths.parser().parse_args(["--corner", CORNER, "--scheduler", "tcp://127.0.0.1:8786"])
    assert args.scheduler == "tcp://127.0.0.1:8786"
