Dask scheduler
==============

The job pool can hand its decks to Dask's distributed scheduler instead of running them on threads of its
own machine. ``lib``, ``limits``, ``verify``, ``centres``, ``study``, ``compare --models binned`` and
``paths`` take ``--scheduler tcp://HOST:8786`` in place of ``--jobs``. The pool looks up the cache as it
does for a local run and cuts the points that the cache lacks into decks by the same rule, with the total
of the workers' threads as the count of runs at once. Each deck becomes one task. The task
(``pool.run_remote``) writes the deck and the ``.spiceinit`` into a run folder of its own under the
worker's local directory, runs ngspice there on one thread, deletes the folder and returns the exit
status, the output and the ngspice seconds. The pool checks each returned run as it checks a local one
and writes the cache entries itself, so no worker reads or writes the cache and a failed run is never
cached. Workers are started with one thread each (``dask worker --nthreads 1``), so a worker process runs
one ngspice at a time. The setup of a scheduler and its workers on several machines is in the README.

Worker checks
-------------

The cache key holds the ngspice version line and the contents of every included file as the command's
own machine sees them. Each task therefore returns what the worker has, and the pool compares it before
it takes the results.

.. list-table::
   :header-rows: 1

   * - returned by the task
     - compared with
     - on a difference
   * - the worker's ``ngspice -v`` version line
     - the version line of the command's machine
     - the run stops with one line that names the worker and both versions
   * - the SHA-256 of each included file, read at the same full path
     - the digest that entered the cache key
     - the run stops with one line that names the worker and the file, also where the worker cannot read it

Failures
--------

.. list-table::
   :header-rows: 1

   * - event
     - what follows
   * - a worker process dies while its deck runs
     - the scheduler releases the deck and runs it on another worker. A deck whose workers have died more
       than ``distributed.scheduler.allowed-failures`` times (3 by default, set on the scheduler's machine)
       fails with Dask's KilledWorker, and the command stops with one line
   * - the task raises on the worker (no ngspice there, a full disk)
     - the task is run again up to twice (``retries=2`` at submission), then the command stops with one line
   * - ngspice fails, prints an error or leaves a measurement out
     - an error for the cell and corner, as in the local pool. The run is not retried and not cached, and
       the decks still queued are cancelled
   * - nothing listens at the address
     - one line at once and exit status 1, before any simulation
   * - the address accepts a connection but no scheduler answers
     - one line after 5 s and exit status 1, before any simulation
   * - the scheduler has no workers
     - one line and exit status 1
   * - ``--jobs`` beside ``--scheduler``
     - one line and exit status 1

The 5 s bound is the only wait by time in the pool. Dask's client bounds the TCP connect by its timeout
but then waits for the scheduler's greeting without one (``connect`` in ``distributed/comm/core.py``,
distributed 2026.11.0), so the pool opens one connection of its own, bounds the whole greeting and closes
it before it makes the client. A refused connection is reported at once, because Dask would try again
until its timeout. Retries are counts: neither the pool nor the scheduler runs a deck again after a time.

Tests
-----

``tests/test_dask.py`` starts a local cluster on 127.0.0.1 with two worker processes of one thread
each, the dashboard off, and stops it at the end of the module. ``pytest tests/test_dask.py`` took
52.7 s under Python 3.13 on 2026-12-21 between 00:40 and 00:43 UTC, and the two builds of ala_inv_1 at
tt_027C_1v80 (the local pool's and the cluster's) take about 30 s of it.

.. list-table::
   :header-rows: 1

   * - test
     - what it shows
   * - test_cluster_builds_the_library_of_the_local_pool
     - ``atlimitarcs lib --cells ala_inv_1 --corners tt_027C_1v80`` from an empty cache through the cluster
       writes the same library as the local pool with ``--jobs 2`` below the header line, with the same
       decks, transients and cache hits, and the workers executed exactly that many tasks
   * - test_worker_stopped_during_the_run_leaves_the_library_unchanged
     - with the RMS current runs of the load limit left out of a copy of the local pool's cache, one worker
       process is killed while its ngspice runs (and that ngspice after it). The run ends with exit status
       0, simulates each missing point once and writes the local pool's library below the header line
   * - test_cluster_gives_the_results_of_the_local_pool, test_failed_deck_on_the_cluster_fails_and_caches_nothing
     - RC decks give the local pool's results, a duplicate point runs once, the cache gets every point, and
       a measurement that cannot trigger raises the same SimulationError and caches nothing
   * - test_worker_of_another_setup_is_refused
     - another ngspice version line, an unreadable or missing include and an include of other contents are
       each refused
   * - test_address_without_a_scheduler_is_refused_with_one_line, test_listener_that_never_answers_is_refused_with_one_line
     - a closed port on 127.0.0.1 and a socket that accepts and never answers each give exactly one line on
       standard error, Dask's own logging included, and exit status 1. The second test sets the bound to
       1 s so that it waits no longer
   * - test_every_command_refuses_jobs_beside_a_scheduler, test_every_command_refuses_an_address_without_a_scheduler, test_paths_takes_a_scheduler
     - every command that runs the pool takes the option, the six with ``--jobs`` refuse both together with
       one line, and lib, limits, verify and study refuse a closed port with one line

Scaling run
-----------

``make bench-dask`` builds the same cells at one corner through the local pool with four jobs and
through local clusters of one, two and four workers, every run pinned to the same four cores and each
from an empty cache of its own. The share ngspice / (wall x runs) is the part of the available run time
that ngspice took, so the scheduler's own cost shows as the fall of that share from the local pool's at
the same width.

The run of ``make bench-dask`` on 2026-12-21 from 00:19 to 00:40 UTC built the six cells at tt_027C_1v80
on cores 0 to 3 of the 8-core machine, which other sessions' runs shared (``uptime`` gave load averages
of 6.9 at the start, 5.2 at 00:31 and 7.7 at 00:39).

.. list-table::
   :header-rows: 1

   * - pool
     - ngspice runs at once
     - wall (s)
     - ngspice (s)
     - decks
     - transients
     - ngspice / (wall x runs)
     - wall / local pool's
   * - local pool
     - 4
     - 179.6
     - 572.3
     - 367
     - 4934
     - 0.80
     - 1.00
   * - Dask, 1 worker
     - 1
     - 458.7
     - 435.5
     - 347
     - 4934
     - 0.95
     - 2.55
   * - Dask, 2 workers
     - 2
     - 295.1
     - 533.0
     - 351
     - 4934
     - 0.90
     - 1.64
   * - Dask, 4 workers
     - 4
     - 290.3
     - 990.6
     - 367
     - 4934
     - 0.85
     - 1.62

The four libraries were equal below the header line, and every run simulated the same 4,934 transients
with 359 cache hits. The deck counts differ because the cut into decks follows the count of runs at once.
At four runs the cluster kept a larger share of the run time in ngspice than the local pool (0.85
against 0.80), so this run shows no cost of the scheduler above the local pool's own. Its wall time was
1.62 times the local pool's because the same transients took 990.6 s of ngspice against 572.3 s, and
the single worker took 435.5 s for them. The ngspice seconds of a transient thus varied by more than a
factor of two on the shared cores, and a scaling figure from this machine holds only as the share in
the seventh column, which takes the ngspice seconds of each run as they came.
