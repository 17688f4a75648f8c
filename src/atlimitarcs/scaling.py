import argparse
import datetime
import logging
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from . import build, options
from .options import UsageError

WORKERS = (1, 2, 4)
CLOSING = re.compile(r"^lib .*: wall (\S+) s, ngspice (\S+) s, (\d+) decks, (\d+) transients, (\d+) cache hits$",
                     re.MULTILINE)
LIBRARY = "lib/{corner}/atlimitarcs__{corner}.lib"


class ScalingError(Exception):
    pass


def lib_run(cells, corner, out, extra):
    """One lib run from an empty cache of its own, and the figures of its closing line."""
    shutil.rmtree(out, ignore_errors=True)
    out.mkdir(parents=True)
    command = [sys.executable, "-m", "atlimitarcs", "lib", "--cells", ",".join(cells), "--corners", corner,
               "--out", str(out), *extra]
    log = out / "lib.log"
    with open(log, "w") as stream:
        process = subprocess.run(command, env=dict(os.environ, ATLIMITARCS_CACHE=str(out / "cache")),
                                 stdin=subprocess.DEVNULL, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text()
    if process.returncode != 0:
        raise ScalingError(f"{' '.join(command)} exited with {process.returncode}:\n{text[-2000:]}")
    match = CLOSING.search(text)
    if match is None:
        raise ScalingError(f"{log}: no closing line")
    wall, ngspice, decks, transients, hits = match.groups()
    library = (out / LIBRARY.format(corner=corner)).read_text()
    return {"wall": float(wall), "ngspice": float(ngspice), "decks": int(decks), "transients": int(transients),
            "cache_hits": int(hits), "library": library.split("\n", 1)[1]}


def worker_counts(words):
    options.chosen(words, "--workers", "worker count")
    try:
        counts = [int(word) for word in words]
    except ValueError:
        raise UsageError(f"--workers takes whole numbers, not {','.join(words)}")
    if min(counts) < 1:
        raise UsageError(f"--workers must be at least 1, not {min(counts)}")
    return counts


def cluster_run(cells, corner, out, workers):
    from distributed import LocalCluster

    # the cluster's own start and stop lines would bury the table
    logging.getLogger("distributed").setLevel(logging.WARNING)
    with LocalCluster(n_workers=workers, threads_per_worker=1, processes=True, host="127.0.0.1",
                      dashboard_address=None) as cluster:
        return lib_run(cells, corner, out, ["--scheduler", cluster.scheduler_address])


def table(runs):
    local_wall = runs[0]["wall"]
    lines = ["| pool | ngspice runs at once | wall (s) | ngspice (s) | decks | transients | "
             "ngspice / (wall x runs) | wall / local pool's |",
             "|---|---|---|---|---|---|---|---|"]
    for run in runs:
        busy = run["ngspice"] / (run["wall"] * run["workers"])
        lines.append(f"| {run['name']} | {run['workers']} | {run['wall']:.1f} | {run['ngspice']:.1f} | "
                     f"{run['decks']} | {run['transients']} | {busy:.2f} | {run['wall'] / local_wall:.2f} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m atlimitarcs.scaling",
                                     description="build the same cells through the local pool and through local "
                                                 "Dask clusters, on the same cores")
    parser.add_argument("--cells", type=options.names, default=build.CELLS)
    parser.add_argument("--corner", default="tt_027C_1v80")
    parser.add_argument("--workers", type=options.names, default=[str(count) for count in WORKERS],
                        help="comma-separated worker counts of the clusters (default 1,2,4)")
    parser.add_argument("--cores", type=int, default=None,
                        help="the first CORES cores of this process, which every run shares (default: the largest "
                             "worker count)")
    parser.add_argument("--out", type=Path, default=Path("build/bench-dask"))
    args = parser.parse_args(argv)
    started = datetime.datetime.now(datetime.timezone.utc)
    try:
        options.chosen(args.cells, "--cells", "cell")
        counts = worker_counts(args.workers)
        if args.cores is None:
            args.cores = max(counts)
        available = sorted(os.sched_getaffinity(0))
        if not 1 <= args.cores <= len(available):
            raise UsageError(f"--cores must be from 1 to the {len(available)} cores of this process, not {args.cores}")
        options.writable(args.out, "--out")

        # the scheduler, its workers, the command and every ngspice inherit the cores
        cores = available[:args.cores]
        os.sched_setaffinity(0, cores)

        runs = [{"name": "local pool", "workers": args.cores,
                 **lib_run(args.cells, args.corner, args.out / "local", ["--jobs", str(args.cores)])}]
        for workers in counts:
            runs.append({"name": f"Dask, {workers} worker{'s' * (workers > 1)}", "workers": workers,
                         **cluster_run(args.cells, args.corner, args.out / f"dask-{workers}", workers)})
        differing = [run["name"] for run in runs[1:] if run["library"] != runs[0]["library"]]
        if differing:
            raise ScalingError(f"the library of {', '.join(differing)} differs from the local pool's below the "
                               f"header line")
    except (UsageError, ScalingError) as error:
        print(f"bench-dask: {error}", file=sys.stderr)
        return 1

    lines = [f"bench-dask of {started:%Y-%m-%d %H:%M} UTC: {len(args.cells)} cells at {args.corner} on cores "
             f"{','.join(map(str, cores))}, each run from an empty cache",
             *table(runs),
             "every library equals the local pool's below the header line"]
    text = "\n".join(lines) + "\n"
    print(text, end="")
    (args.out / "scaling.txt").write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
