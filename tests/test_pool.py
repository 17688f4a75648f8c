import json
import math
import subprocess
import sys
import textwrap

import pytest

from atlimitarcs import pool
from atlimitarcs.pool import Job, Point, Pool, PoolError, SimulationError

SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\n"
RESISTANCE = 1e3

FIXED = """rc delay
vin in 0 pulse(0 1 1n 1p 1p 100n 200n)
r1 in out 1k
c1 out 0 1p
"""

MEASURE = "meas tran tdel trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1"


def rc_point(capacitance, measure=MEASURE, names=("tdel",)):
    lines = f"alter c1 = {capacitance}\ntran 1p {10 * RESISTANCE * capacitance + 2e-9}\n{measure}\necho \"tdel = $&tdel\""
    return Point(lines, list(names))


def rc_job(capacitances, label="rc"):
    return Job(FIXED, [rc_point(capacitance) for capacitance in capacitances], [], label)


def hand_delay(capacitance):
    return 0.69 * RESISTANCE * capacitance


def make_pool(tmp_path, jobs=1, spiceinit=SPICEINIT):
    return Pool(jobs=jobs, cache=tmp_path / "cache", run_root=tmp_path / "run", spiceinit=spiceinit)


def entries(tmp_path):
    return sorted((tmp_path / "cache").glob("*/*.json"))


def test_rc_delay_matches_hand_value(tmp_path):
    capacitances = [0.5e-12, 1e-12, 2e-12]
    [results] = make_pool(tmp_path).run([rc_job(capacitances)])
    for capacitance, result in zip(capacitances, results):
        assert result["tdel"] == pytest.approx(hand_delay(capacitance), rel=0.01)


def test_run_folder_reads_spiceinit(tmp_path):
    point = Point('echo "threads = $num_threads"', ["threads"])
    [[result]] = make_pool(tmp_path, spiceinit="set num_threads=1\n").run([Job(FIXED, [point], [], "init")])
    assert result["threads"] == 1
    assert (tmp_path / "run" / "w0" / ".spiceinit").read_text() == "set num_threads=1\n"


def test_second_run_is_all_cache_hits(tmp_path, monkeypatch):
    job = rc_job([1e-12, 2e-12])
    first = make_pool(tmp_path).run([job])

    def refuse(*arguments):
        raise AssertionError("ngspice ran on a cached point")

    monkeypatch.setattr(pool, "run_deck", refuse)
    again = make_pool(tmp_path)
    assert again.run([job]) == first
    assert again.stats["cache_hits"] == 2
    assert again.stats["decks"] == 0 and again.stats["transients"] == 0


@pytest.mark.parametrize("damage", ["garbled", "other key", "not utf-8", "changed value", "no digest"])
def test_corrupt_entry_is_deleted_and_rerun(tmp_path, damage):
    job = rc_job([1e-12])
    make_pool(tmp_path).run([job])
    [path] = entries(tmp_path)
    entry = json.loads(path.read_text())
    if damage == "garbled":
        path.write_text('{"key": "' + path.stem[:10])
    elif damage == "other key":
        path.write_text(json.dumps({"key": "0" * 64, "results": {"tdel": 1.0}, "log": []}))
    elif damage == "not utf-8":
        path.write_bytes(b"\xff\xfe" + path.read_bytes()[2:])
    elif damage == "changed value":
        entry["results"]["tdel"] *= 1.3
        path.write_text(json.dumps(entry))
    else:
        del entry["digest"]
        path.write_text(json.dumps(entry))

    again = make_pool(tmp_path)
    [[result]] = again.run([job])
    assert again.stats["transients"] == 1
    assert result["tdel"] == pytest.approx(hand_delay(1e-12), rel=0.01)
    assert json.loads(path.read_text())["key"] == path.stem


def test_measure_that_cannot_trigger_fails(tmp_path):
    never = MEASURE.replace("targ v(out) val=0.5", "targ v(out) val=1.5")
    job = Job(FIXED, [rc_point(1e-12), rc_point(2e-12, measure=never)], [], "rc never")
    with pytest.raises(SimulationError) as failure:
        make_pool(tmp_path).run([job])
    assert failure.value.label == "rc never"
    assert failure.value.point == 1
    assert "rc never" in str(failure.value)
    assert entries(tmp_path) == []


def test_syntax_error_fails(tmp_path):
    job = Job(FIXED + ".param width = {1 +* 2}\n", [rc_point(1e-12)], [], "rc syntax")
    with pytest.raises(SimulationError) as failure:
        make_pool(tmp_path).run([job])
    assert failure.value.log
    assert entries(tmp_path) == []


@pytest.mark.parametrize("tail", ["alter c9 = 3p", "let probe = v(nosuch)", "quit 3"])
def test_error_fails_with_every_name_present(tmp_path, tail):
    point = rc_point(1e-12)
    job = Job(FIXED, [Point(point.lines + "\n" + tail, point.names)], [], "rc tail")
    with pytest.raises(SimulationError):
        make_pool(tmp_path).run([job])
    assert entries(tmp_path) == []


def test_missing_name_fails(tmp_path):
    job = Job(FIXED, [rc_point(1e-12, names=("tdel", "tnone"))], [], "rc missing")
    with pytest.raises(SimulationError, match="tnone"):
        make_pool(tmp_path).run([job])
    assert entries(tmp_path) == []


@pytest.mark.parametrize("value", ["nan", "inf", "7ps"])
def test_result_that_is_no_finite_number_fails(tmp_path, value):
    job = Job(FIXED, [Point(f'echo "tdel = {value}"', ["tdel"])], [], "rc value")
    with pytest.raises(SimulationError, match="tdel"):
        make_pool(tmp_path).run([job])
    assert entries(tmp_path) == []


def test_spiceinit_enters_key(tmp_path):
    job = rc_job([1e-12])
    plain = make_pool(tmp_path, spiceinit="set num_threads=1\n")
    kit = make_pool(tmp_path, spiceinit=SPICEINIT)
    assert plain.key(job, job.points[0]) != kit.key(job, job.points[0])

    plain.run([job])
    kit.run([job])
    assert kit.stats["transients"] == 1
    assert len(entries(tmp_path)) == 2


def test_include_contents_enter_key(tmp_path):
    models = [tmp_path / "a.spice", tmp_path / "b.spice"]
    models[0].write_text("* one\n")
    models[1].write_text("* two\n")
    point = rc_point(1e-12)
    first = Job(FIXED, [point], [models[0]], "rc")
    second = Job(FIXED, [point], [models[1]], "rc")
    runner = make_pool(tmp_path)
    assert runner.key(first, point) != runner.key(second, point)


def test_workers_give_same_results(tmp_path):
    jobs = [rc_job([0.2e-12 * (index + 1) for index in range(5)], "first"),
            rc_job([0.3e-12 * (index + 1) for index in range(4)], "second")]
    single = Pool(jobs=1, cache=tmp_path / "one", run_root=tmp_path / "run", spiceinit=SPICEINIT)
    several = Pool(jobs=3, cache=tmp_path / "three", run_root=tmp_path / "run", spiceinit=SPICEINIT)
    assert several.run(jobs) == single.run(jobs)
    assert single.stats["decks"] == 2
    assert several.stats["decks"] >= 3
    assert several.stats["transients"] == 9


def test_duplicate_points_run_once(tmp_path):
    jobs = [rc_job([1e-12, 1e-12]), rc_job([1e-12])]
    runner = make_pool(tmp_path)
    results = runner.run(jobs)
    assert runner.stats["transients"] == 1
    assert results[0][0] == results[0][1] == results[1][0]


RUNNER = textwrap.dedent("""
    import json, sys
    from atlimitarcs.pool import Job, Point, Pool
    fixed, lines, spiceinit, cache, run_root = json.loads(sys.argv[1])
    jobs = [Job(fixed, [Point(text, ["tdel"]) for text in group], [], f"job {number}")
            for number, group in enumerate(lines)]
    print(json.dumps(Pool(jobs=2, cache=cache, run_root=run_root, spiceinit=spiceinit).run(jobs)))
""")


def test_two_processes_share_one_cache(tmp_path):
    capacitances = [[0.1e-12 * (index + 1) for index in range(6)], [0.1e-12 * (index + 7) for index in range(6)]]
    lines = [[rc_point(capacitance).lines for capacitance in group] for group in capacitances]
    argument = json.dumps([FIXED, lines, SPICEINIT, str(tmp_path / "cache"), str(tmp_path / "run")])
    processes = [subprocess.Popen([sys.executable, "-c", RUNNER, argument], stdout=subprocess.PIPE, text=True)
                 for _ in range(2)]
    outputs = [process.communicate()[0] for process in processes]
    assert [process.returncode for process in processes] == [0, 0]

    for output in outputs:
        results = json.loads(output)
        for group, values in zip(capacitances, results):
            for capacitance, result in zip(group, values):
                assert result["tdel"] == pytest.approx(hand_delay(capacitance), rel=0.01)

    paths = entries(tmp_path)
    assert len(paths) == 12
    for path in paths:
        entry = json.loads(path.read_text())
        assert entry["key"] == path.stem
        assert all(math.isfinite(value) for value in entry["results"].values())
    assert list((tmp_path / "cache").glob("*/.*")) == []


def test_split_gives_every_worker_a_deck():
    for workers in (1, 2, 3, 8):
        for sizes in ([1], [9], [4, 5], [3, 1, 40], [100, 7]):
            missing = [(job, list(range(size))) for job, size in enumerate(sizes)]
            decks = pool.split(missing, workers)
            total = sum(sizes)
            assert len(decks) >= min(workers, total)
            assert all(1 <= len(deck.indices) <= pool.CHUNK for deck in decks)
            assert [(deck.job, index) for deck in decks for index in deck.indices] == \
                [(job, index) for job, indices in missing for index in indices]
            assert decks == pool.split(missing, workers)


def test_split_caps_deck_at_chunk():
    decks = pool.split([(0, list(range(pool.CHUNK + 1)))], 1)
    assert [len(deck.indices) for deck in decks] == [pool.CHUNK // 2, pool.CHUNK // 2 + 1]


def test_default_spiceinit_is_kit_spinit(tmp_path, monkeypatch):
    spinit = tmp_path / "sky130A" / "libs.tech" / "combined" / "spinit"
    spinit.parent.mkdir(parents=True)
    spinit.write_text("set ngbehavior=hsa\nset ng_nomodcheck")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert Pool(jobs=1).spiceinit == "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def test_missing_spinit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(PoolError, match="nokit holds no sky130A"):
        Pool(jobs=1)
    (tmp_path / "sky130A").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(PoolError, match="combined/spinit: no such file"):
        Pool(jobs=1)
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(PoolError, match="PDK_ROOT"):
        Pool(jobs=1)


def test_no_workers_fails(tmp_path):
    with pytest.raises(PoolError, match="jobs"):
        make_pool(tmp_path, jobs=0)
    assert make_pool(tmp_path, jobs=1).workers == 1


def test_report_line_counts(tmp_path):
    runner = make_pool(tmp_path)
    runner.run([rc_job([1e-12, 2e-12])])
    runner.run([rc_job([1e-12])])
    line = runner.report_line("rc")
    assert line.startswith("rc: wall ")
    assert "1 decks, 2 transients, 1 cache hits" in line


def test_vector_echo_gives_one_result_a_value(tmp_path):
    lines = 'let pair = vector(2) * 1.5 + 0.25\necho "pair = $&pair"\necho "one = 2"'
    [[result]] = make_pool(tmp_path).run([Job(FIXED, [Point(lines, ["pair_0", "pair_1", "one"])], [], "vector")])
    assert (result["pair_0"], result["pair_1"], result["one"]) == (0.25, 1.75, 2.0)


def test_garbled_vector_echo_leaves_its_names_missing():
    results, _ = pool.parse('@@point 0\n"pair = 0.25 x"\n"other = 1 2"\n', [0])
    assert results[0] == {"other_0": 1.0, "other_1": 2.0}


def test_finish_works_on_the_echoed_values_and_the_cache_keeps_them(tmp_path):
    def double(values):
        return {**values, "tdel": 2 * values["tdel"]}

    point = rc_point(1e-12)
    point.finish = double
    made = make_pool(tmp_path)
    [[result]] = made.run([Job(FIXED, [point], [], "finish")])
    assert result["tdel"] == pytest.approx(2 * hand_delay(1e-12), rel=0.01)
    [entry] = entries(tmp_path)
    assert json.loads(entry.read_text())["results"]["tdel"] == pytest.approx(hand_delay(1e-12), rel=0.01)
    [[again]] = made.run([Job(FIXED, [point], [], "finish")])
    assert again == result


def test_finish_that_refuses_fails_the_point(tmp_path):
    def refuse(values):
        raise ValueError("samples do not bracket the crossing")

    point = rc_point(1e-12)
    point.finish = refuse
    with pytest.raises(SimulationError, match="measurement: samples do not bracket the crossing"):
        make_pool(tmp_path).run([Job(FIXED, [point], [], "refuse")])
