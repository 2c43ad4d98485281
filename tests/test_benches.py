# ==============================================================================
# test_benches.py
# Command testbench helpers run without ngspice
# ==============================================================================

import importlib.util
import os
import select
import subprocess
import sys
import threading
import time
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent

SPEC = importlib.util.spec_from_file_location("settle_bench", ROOT / "benches" / "settle.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

# Stands in for ngspice. It writes a line, then waits for the file go in
# its folder (30 s at most) before it ends.
FAKE_NGSPICE = """#!/bin/sh
echo "fake ngspice on $2"
count=0
while [ ! -e go ] && [ $count -lt 600 ]; do sleep 0.05; count=$((count + 1)); done
echo "fake ngspice done"
"""


def wait_for(condition, seconds=30.0):
    deadline = time.monotonic() + seconds
    while not condition():
        if time.monotonic() > deadline:
            return False
        time.sleep(0.02)
    return True


def fake_ngspice(folder, text=FAKE_NGSPICE):
    tools = folder / "bin"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text(text)
    script.chmod(0o755)
    return tools


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    folder = tmp_path / "run"
    folder.mkdir()
    for name in ("header.spi", "netlist.spi"):
        (tmp_path / name).write_text("* empty\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spi"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spi"))
    return folder


# ------------------------------------------------------------------------------
# Simulation log
# ------------------------------------------------------------------------------

def test_successful_command_writes_its_log(tmp_path):
    log = bench.simulate(["sh", "-c", "echo Circuit: rc; echo note on stderr >&2"], tmp_path / "rc.log")
    assert "Circuit: rc" in log and "note on stderr" in log
    assert (tmp_path / "rc.log").read_text() == log


@pytest.mark.parametrize("script", [
    "echo timestep too small",
    "echo 'Error: no such vector v(lp)' >&2",
    "echo simulation\\(s\\) aborted",
    "echo Transient op started",
    "echo all done; exit 3",
])
def test_failed_command_raises(tmp_path, script):
    with pytest.raises(RuntimeError, match="see .*bad.log"):
        bench.simulate(["sh", "-c", script], tmp_path / "bad.log")
    assert (tmp_path / "bad.log").exists()


def test_missing_command_raises(tmp_path):
    with pytest.raises(OSError):
        bench.simulate([str(tmp_path / "nongspice")], tmp_path / "none.log")


def test_log_is_written_while_the_command_runs(tmp_path):
    log_path = tmp_path / "slow.log"
    script = ("echo started; n=0; while [ ! -e go ] && [ $n -lt 600 ]; do sleep 0.05; n=$((n + 1)); done; "
              "echo finished")
    outcome = {}
    worker = threading.Thread(target=lambda: outcome.update(log=bench.simulate(["sh", "-c", script], log_path)))
    worker.start()
    try:
        assert wait_for(lambda: log_path.exists() and "started" in log_path.read_text())
        assert "finished" not in log_path.read_text()
    finally:
        (tmp_path / "go").touch()
        worker.join(60)
    assert outcome["log"].split() == ["started", "finished"]


def test_run_names_itself_before_the_simulation(run_folder, monkeypatch, capsys):
    quick = "#!/bin/sh\necho \"fake ngspice on $2\"\n"
    monkeypatch.setenv("PATH", f"{fake_ngspice(run_folder.parent, quick)}{os.pathsep}{os.environ['PATH']}")
    log = bench.run("rc_low_settle2", ["r1 a 0 1k"], ["tran 1m 1"], "4.2 s of settling")
    assert capsys.readouterr().out == "run rc_low_settle2: 4.2 s of settling\n"
    assert log == "fake ngspice on rc_low_settle2.sp\n"
    deck = (run_folder / "rc_low_settle2.sp").read_text().splitlines()
    assert deck[0] == "* rc_low_settle2"
    assert deck[3:] == ["r1 a 0 1k", ".control", "tran 1m 1", ".endc", ".end"]


# ------------------------------------------------------------------------------
# Output of the command testbenches
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("command, first_run", [
    (["benches/settle.py", "benches/response.sp"], "response_low_powerup"),
    (["benches/follower_dc.py"], "follower_dc_pos_low_powerup"),
    (["benches/dynamic_range.py"], "noise_low_powerup"),
])
def test_testbench_output_comes_as_it_runs(run_folder, command, first_run):
    environment = dict(os.environ, PATH=f"{fake_ngspice(run_folder.parent)}{os.pathsep}{os.environ['PATH']}")
    # the testbench must flush its own lines, whatever this shell sets
    for name in ("SIGNOFF_RANGE_HIGH", "PYTHONUNBUFFERED"):
        environment.pop(name, None)
    process = subprocess.Popen([sys.executable, *command], cwd=ROOT, env=environment,
                               stdout=subprocess.PIPE, stderr=subprocess.DEVNULL, text=True)
    try:
        # the run's line arrives while its simulation still waits
        ready, _, _ = select.select([process.stdout], [], [], 30)
        assert ready, "no output while the simulation runs"
        assert process.stdout.readline().startswith(f"run {first_run}: ")
        log_path = run_folder / f"{first_run}.log"
        assert wait_for(lambda: log_path.exists() and "fake ngspice on" in log_path.read_text())
        assert process.poll() is None
    finally:
        (run_folder / "go").touch()
        process.communicate(timeout=60)
    # the fake writes no state file, so the testbench stops after it
    assert process.returncode != 0


# ------------------------------------------------------------------------------
# Time constant from the settling record
# ------------------------------------------------------------------------------

def write_record(path, t, columns):
    lines = [" time " + " ".join(columns)]
    for index, time_point in enumerate(t):
        lines.append(f" {time_point:.9e} " + " ".join(f"{values[index]:.9e}" for values in columns.values()))
    path.write_text("\n".join(lines) + "\n")


def record_time(length, points=800):
    steps = np.random.default_rng(2).uniform(0.2, 1.8, size=points)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t * length / t[-1]


def test_time_constant_from_the_drift(tmp_path, capsys):
    t = record_time(6.0)
    record = tmp_path / "response_low_settle2.txt"
    write_record(record, t, {"v(xdut.wn3)": 0.29 - 40e-3 * np.exp(-t / 3.0),
                             "v(xdut.wp3)": 0.27 + 50e-3 * np.exp(-t / 1.0)})
    for node, tau in (("xdut.wn3", 3.0), ("xdut.wp3", 1.0)):
        assert bench.tau_from_drift(record, node, "low", "capacitance reads negative") == \
            pytest.approx(tau, rel=1e-3)
        out = capsys.readouterr().out
        assert out.startswith(f"{node}, low range: capacitance reads negative; time constant from the drift "
                              "of response_low_settle2.txt: ")
        assert "=" not in out


def test_flat_record_gives_the_settled_bound(tmp_path, capsys):
    t = record_time(0.5)
    record = tmp_path / "supply_high_settle1.txt"
    write_record(record, t, {"v(xdut.wp1)": 0.27 + 5e-3 * np.exp(-t / 0.014)})
    assert bench.tau_from_drift(record, "xdut.wp1", "high", "negative") == pytest.approx(0.5 / 5, rel=1e-9)
    assert "settled flat within 500 uV" in capsys.readouterr().out


def test_drift_of_a_growing_or_missing_record_fails(tmp_path):
    t = record_time(4.0)
    record = tmp_path / "response_low_settle1.txt"
    write_record(record, t, {"v(xdut.wn3)": 0.29 + 1e-3 * np.exp(t / 2.0)})
    with pytest.raises(bench.measure.MeasureError):
        bench.tau_from_drift(record, "xdut.wn3", "low", "negative")
    with pytest.raises(KeyError):
        bench.tau_from_drift(record, "xdut.wp3", "low", "negative")
    with pytest.raises(FileNotFoundError):
        bench.tau_from_drift(tmp_path / "response_low_settle9.txt", "xdut.wn3", "low", "negative")


def write_impedance(path, node, g, c, f=1e-3):
    z = 1.0 / (g + 2j * np.pi * f * c)
    path.write_text(f" frequency v({node}) v({node})\n {f:.8e} {z.real:.8e} {z.imag:.8e}\n")


# wp3's admittance gives 0.3 s against wn3's 3 s from the record, or 8 s against 1 s
@pytest.mark.parametrize("wp3, drift_tau, slowest, tau", [((2e-12, 0.6e-12), 3.0, "xdut.wn3", 3.0),
                                                          ((1e-13, 0.8e-12), 1.0, "xdut.wp3", 8.0)])
@pytest.mark.parametrize("order", [("xdut.wn3", "xdut.wp3"), ("xdut.wp3", "xdut.wn3")])
def test_slowest_node_with_one_drift_time_constant(run_folder, capsys, wp3, drift_tau, slowest, tau, order):
    admittance = {"xdut.wp3": wp3, "xdut.wn3": (2e-12, -0.6e-12)}
    for index, node in enumerate(order):
        write_impedance(run_folder / f"response_low_probe2_z{index}.txt", node, *admittance[node])
    t = record_time(6.0)
    record = run_folder / "response_low_settle2.txt"
    write_record(record, t, {f"v({node})": 0.29 - 4e-3 * np.exp(-t / drift_tau) for node in order})

    node, value = bench.slowest_node("response_low_probe2", "low", list(order), record)
    assert node == slowest
    assert value == pytest.approx(tau, rel=1e-3)
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 1 and lines[0].startswith("xdut.wn3, low range: node capacitance")
    assert "time constant from the drift of response_low_settle2.txt" in lines[0]


def test_negative_conductance_is_no_case_for_the_drift(run_folder):
    write_impedance(run_folder / "response_low_probe1_z0.txt", "xdut.wn3", -2e-12, 0.6e-12)
    t = record_time(6.0)
    record = run_folder / "response_low_settle1.txt"
    write_record(record, t, {"v(xdut.wn3)": 0.29 - 4e-3 * np.exp(-t / 1.0)})
    with pytest.raises(bench.measure.MeasureError, match="conductance"):
        bench.slowest_node("response_low_probe1", "low", ["xdut.wn3"], record)


# ------------------------------------------------------------------------------
# Settling plan of an AC deck
# ------------------------------------------------------------------------------

AC_DECK = ["ac dec 10 1m 10k", "wrdata supply_$band.txt v(lp)"]


def fake_runs(folder, wp_record, tau_s):
    """A stand-in for bench.run that writes what each run would, and lists the runs made."""
    made = []

    def run(name, circuit, control, what="", transient_op=False):
        made.append((name, control))
        state = "".join(f".ic v({node}) = {value}\n" for node, value in (("wp", 0.3), ("wn", 0.3), ("lp", 0.3)))
        if name.endswith("_powerup") or "_settle" in name:
            (folder / f"{name}.ic").write_text(state)
        if "_settle" in name:
            t = record_time(0.25)
            write_record(folder / f"{name}.txt", t, {"v(wp)": wp_record(t), "v(wn)": 0.3 + 0 * t})
        if "_probe" in name or "_analyses" in name:
            (folder / f"{name}_bulk_op.txt").write_text(" sigp v(wn) v(wp)\n 3.25e-01 3.0e-01 3.0e-01\n")
            for index, node in enumerate(("wn", "wp")):
                if admittances_in(control):
                    write_impedance(folder / f"{name}_z{index}.txt", node, 1e-12, tau_s * 1e-12)
        return ""
    return run, made


def patched_runs(run_folder, monkeypatch, wp_record, tau_s):
    """bench.run replaced by fake_runs; returns the list of runs made."""
    run, made = fake_runs(run_folder, wp_record, tau_s)
    monkeypatch.setattr(bench, "run", run)
    monkeypatch.setattr(bench, "largest_pair", lambda circuit, nodes: ("xgm r1p pair 1", 0.0))
    return made


def analyses_in(control):
    return "ac dec 10 1m 10k" in control


def admittances_in(control):
    return any(line.startswith("ac lin 1") for line in control)


def test_flat_record_makes_the_analyses_in_its_only_probe(run_folder, monkeypatch):
    made = patched_runs(run_folder, monkeypatch, lambda t: 0.3 + 0.1e-3 * np.exp(-t / 0.01), 1.0)
    bench.settle_band("supply", "low", ["* circuit"], AC_DECK)
    names = [name for name, _ in made]
    assert names == ["supply_low_powerup", "supply_low_settle1", "supply_low_probe1"]
    control = made[-1][1]
    assert analyses_in(control) and not admittances_in(control)


def test_moving_record_reads_admittances_then_makes_the_analyses(run_folder, monkeypatch):
    # 0.66 mV over the last half, 0.15 mV over the last fifth; the admittances give 10 ms
    made = patched_runs(run_folder, monkeypatch, lambda t: 0.3 - 4e-3 * np.exp(-t / 0.08), 0.01)
    bench.settle_band("supply", "low", ["* circuit"], AC_DECK)
    names = [name for name, _ in made]
    assert names == ["supply_low_powerup", "supply_low_settle1", "supply_low_settle2", "supply_low_probe2",
                     "supply_low_analyses"]
    assert f"tran {bench.BLIND_EXTENSION_S / 1000:g} {bench.BLIND_EXTENSION_S:g}" in made[2][1]
    probe, analyses = made[3][1], made[4][1]
    assert admittances_in(probe) and not analyses_in(probe)
    assert analyses_in(analyses) and not admittances_in(analyses)


def test_moving_record_with_a_long_time_constant_settles_further(run_folder, monkeypatch):
    # 0.8 s from the admittances: 2.75 s is short of five, so one extension of 4 s follows
    made = patched_runs(run_folder, monkeypatch, lambda t: 0.3 - 4e-3 * np.exp(-t / 0.08), 0.8)
    bench.settle_band("supply", "low", ["* circuit"], AC_DECK)
    names = [name for name, _ in made]
    assert names == ["supply_low_powerup", "supply_low_settle1", "supply_low_settle2", "supply_low_probe2",
                     "supply_low_settle3", "supply_low_probe3", "supply_low_analyses"]
    assert [analyses_in(control) for _, control in made] == [False] * 6 + [True]
    assert "tran 0.004 4" in made[4][1]


def test_state_that_still_drifts_makes_no_analyses(run_folder, monkeypatch):
    # 5.3 mV over the last fifth of every record, against 1 mV
    made = patched_runs(run_folder, monkeypatch, lambda t: 0.3 - 0.1 * np.exp(-t / 0.1), 0.01)
    with pytest.raises(RuntimeError, match="still drift"):
        bench.settle_band("supply", "low", ["* circuit"], AC_DECK)
    assert not any(analyses_in(control) for _, control in made)
    assert sum("_settle" in name for name, _ in made) == bench.EXTENSIONS + 1


def test_inner_stack_wander_leaves_a_record_flat(tmp_path):
    t = record_time(0.25)
    record = tmp_path / "response_low_settle1.txt"
    write_record(record, t, {"v(xdut.wp1)": 0.3 + 0 * t, "v(xdut.xgm5.r3n_1)": 0.3 + 0.6e-3 * np.sin(40 * t)})
    assert bench.flat_record(record)
    write_record(record, t, {"v(xdut.wp1)": 0.3 + 0.6e-3 * np.sin(40 * t), "v(xdut.xgm5.r3n_1)": 0.3 + 0 * t})
    assert not bench.flat_record(record)
    write_record(record, t, {"v(xdut.xgm5.r3n_1)": 0.3 + 0 * t})
    with pytest.raises(RuntimeError, match="no bulk node"):
        bench.flat_record(record)


def test_spice_numbers():
    assert bench.spice_number("200u") == pytest.approx(2e-4)
    assert bench.spice_number("550m") == pytest.approx(0.55)
    assert bench.spice_number("1.5meg") == pytest.approx(1.5e6)
    assert bench.spice_number("2e-4") == pytest.approx(2e-4)
    assert bench.spice_number("10us") == pytest.approx(1e-5)
    for garbled in ("", "u200", "abc", "1..5m"):
        with pytest.raises(RuntimeError):
            bench.spice_number(garbled)


def test_halved_steps_give_each_transient_a_largest_step():
    control = ["if high = 0", "  tran 200u 550m", "else", "  tran 10u 55m", "end", "wrdata x.txt v(lp)"]
    assert bench.halved_steps(control) == ["if high = 0", "  tran 200u 550m 0 0.0001", "else",
                                           "  tran 10u 55m 0 5e-06", "end", "wrdata x.txt v(lp)"]
    with pytest.raises(RuntimeError):
        bench.halved_steps(["tran 10u 55m 0 5u uic"])


def test_record_stopped_by_the_well_diode_runs_again_at_half_step(run_folder, monkeypatch):
    made = []

    def run(name, circuit, control, what="", transient_op=False):
        made.append((name, control))
        state = "".join(f".ic v({node}) = 0.3\n" for node in ("wp", "wn"))
        if name.endswith("_powerup") or "_settle" in name:
            (run_folder / f"{name}.ic").write_text(state)
        if "_settle" in name:
            t = record_time(0.25)
            write_record(run_folder / f"{name}.txt", t, {"v(wp)": 0.3 + 0 * t, "v(wn)": 0.3 + 0 * t})
        if name == "response_low" and len([m for m in made if m[0] == name]) == 1:
            (run_folder / f"{name}.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 0.04\n")
            raise RuntimeError("ngspice failed in response_low")
        return ""
    monkeypatch.setattr(bench, "run", run)
    monkeypatch.setattr(bench, "largest_pair", lambda circuit, nodes: ("xgm r1p pair 1", 0.0))
    bench.settle_band("response", "low", ["* circuit"], ["tran 200u 550m", "wrdata r.txt v(lp)"])
    records = [control[-2:] for name, control in made if name == "response_low"]
    assert records == [["tran 200u 550m", "wrdata r.txt v(lp)"], ["tran 200u 550m 0 0.0001", "wrdata r.txt v(lp)"]]
