"""ngspice batch runs"""

import pytest

from argrectsizer import ngspice
from argrectsizer.corners import SPICEINIT
from argrectsizer.ngspice import Job, NgspiceError

RC = """* rc step
v1 in 0 pwl(0 0 1n 1)
r1 in out 1k
c1 out 0 1n
{extra}
.control
tran 10n 5u
meas tran vend find v(out) at=3u
{echo}
rusage all
.endc
.end
"""


def deck(extra="", echo=""):
    return RC.format(extra=extra, echo=echo)


def test_rc_figure_and_usage(tmp_path):
    result = ngspice.run(deck(), tmp_path / "rc", figures=("vend",))
    assert result.exit_code == 0 and result.wall_s > 0
    # expect 1 - exp(-3), three time constants after the step
    assert result.figure("vend") == pytest.approx(0.9502, abs=2e-3)
    assert result.use("Circuit Equations") == 4
    assert result.use("Transient timepoints") > 500
    for name in ngspice.USAGE:
        assert result.use(name) >= 0
    assert (tmp_path / "rc" / ".spiceinit").read_text().splitlines() == list(SPICEINIT)
    assert (tmp_path / "rc" / "run.log").is_file()


@pytest.mark.parametrize("extra, pattern", [("x1 out 0 nosuch", r"Error: unknown subckt"),
                                            ("d1 out 0 nosuch", r"Error: could not find a valid modelname: d1 out 0 nosuch")])
def test_error_in_deck(tmp_path, extra, pattern):
    with pytest.raises(NgspiceError, match=rf"run\.log: {pattern}") as caught:
        ngspice.run(deck(extra=extra), tmp_path / "error")
    assert "\n" not in str(caught.value)


def test_failed_measure(tmp_path):
    with pytest.raises(NgspiceError, match=r"Error: measure\s+vlate"):
        ngspice.run(deck(echo="meas tran vlate find v(out) at=40u"), tmp_path / "late", figures=("vend",))


def test_missing_figure(tmp_path):
    with pytest.raises(NgspiceError, match=r"run\.log: figure vout missing$"):
        ngspice.run(deck(), tmp_path / "missing", figures=("vend", "vout"))


@pytest.mark.parametrize("text", ["1.2.3", "4.5e-3V", "nan"])
def test_garbled_number(tmp_path, text):
    with pytest.raises(NgspiceError, match=r"figure vgarbled is not a number$"):
        ngspice.run(deck(echo=f"echo vgarbled = {text}"), tmp_path / "garbled", figures=("vgarbled",))


def test_parse_keeps_a_garbled_repeat():
    figures, usage = ngspice.parse("vout = 1.5 from= 9e-07 to= 1e-06\nvout = 1.5x\n"
                                   "Total analysis time (seconds) = 0.25\nCircuit Equations = 12\n")
    assert figures["vout"] is ngspice.GARBLED
    assert usage == {"Total analysis time": 0.25, "Circuit Equations": 12}


def test_missing_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(NgspiceError, match=r"^ngspice: not found on PATH$"):
        ngspice.run(deck(), tmp_path / "none")


def test_pool(tmp_path):
    events = []
    jobs = [Job(f"rc{index}", deck(), tmp_path / f"worker{index}", ("vend",)) for index in range(3)]
    results = ngspice.run_all(jobs, workers=2, report=events.append)
    assert [result.folder for result in results] == [job.folder for job in jobs]
    assert len({result.figure("vend") for result in results}) == 1
    assert sorted(event.split()[0] for event in events) == ["done"] * 3 + ["start"] * 3


def test_pool_failure_and_shared_folder(tmp_path):
    jobs = [Job("good", deck(), tmp_path / "good"), Job("bad", deck(extra="x1 out 0 nosuch"), tmp_path / "bad")]
    with pytest.raises(NgspiceError, match=r"bad/run\.log: Error"):
        ngspice.run_all(jobs, workers=1, report=lambda text: None)
    with pytest.raises(NgspiceError, match=r"folder given to two runs"):
        ngspice.run_all([Job("one", deck(), tmp_path / "same"), Job("two", deck(), tmp_path / "same")])


@pytest.mark.parametrize("cores, workers", [({0}, 1), ({0, 1}, 2), (set(range(8)), 4)])
def test_default_workers_follow_the_cores_allowed(monkeypatch, cores, workers):
    # taskset narrows the cores; os.cpu_count would still give every core of the machine
    monkeypatch.setattr(ngspice.os, "sched_getaffinity", lambda pid: cores)
    monkeypatch.setattr(ngspice.os, "cpu_count", lambda: 8)
    assert ngspice.default_workers() == workers
