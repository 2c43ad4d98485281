#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# settle.py  testbenches from a settled state
# ---------------------------------------------------------------------------
"""Command bench: power-up, settling and the deck's own analyses, in each range.

usage: settle.py DECK [POST]

DECK is a plain ngspice deck whose .control block analyses one range and names
its files with $band (low or high). POST names the function of benches/post.py
that reads them.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import measure  # noqa: E402
from measure import settle  # noqa: E402

BANDS = {"low": 0, "high": 1}
FAILED = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                    r"Transient op started|no such vector|could not find", re.I | re.M)
BULK = re.compile(r"(^|\.)w[pn]\d*$")
PWL = re.compile(r"\s+pwl\s*\([^)]*\)", re.I)

# ------------------------------------------------------------ settling plan
# The power-up runs at a step cap, without which the kit's well diode stops
# the ramp with 'timestep too small'. Settling then runs from that state
# with constant sources at steps of at most 5 ms (below), for at least five
# time constants of the slowest bulk node measured at the settled point. A
# short first settling run is extended by five time constants from where it
# ended, at most five times, until the bulk nodes drift less than 1 mV over
# the last fifth of the run.
POWERUP = "tran 50u 20m 0 {cap} uic"
# the ramp has stopped in that diode at a 50 us cap too, at slow, so two
# smaller caps are tried before the testbench fails
POWERUP_CAPS = ("50u", "20u", "10u")
# The first run only has to reach a state whose time constants can be read;
# they run from 14 ms at fast to 47 s at slow. A first run of 20 s was 1400
# of them at fast and took 18 minutes of the supply testbench there, where
# 0.5 s takes about a minute (design note 35).
FIRST_SETTLING_S = 0.5
EXTENSIONS = 5
# A transient deck (the response record) reads no operating point, and its
# tone fit takes a cubic drift out of the record, so it settles for at most
# 40 s. Five time constants at slow (about 47 s each in the low range) take
# an estimated 18 minutes at 5 ms steps, which the corners and the 30 mismatch
# samples cannot afford; one try at 20 ms steps stalled for over ten minutes
# at tt and fast (at fast the 5 ms settling has stalled as well). The bench
# prints how many time constants it had.
TRANSIENT_SETTLING_S = 40.0
# ngspice takes the print step as its largest step. At a two-hundredth of
# the run the slow corner's well diode stopped it with 'timestep too small'.
# Longer steps also move the settled state: a follower at slow settled with
# wp and wn 3.9 mV apart and its output railed at 50 ms steps, 0.9 mV apart
# at 20 ms and 0.1 mV at 5 ms, so the step is held to 5 ms.
STEPS = 1000
LARGEST_STEP_S = 0.005
# Settling only has to reach the end state, so it runs at ngspice's default
# relative tolerance instead of the configuration's 1e-4. At 1e-4 a mismatch
# sample at tt took 700 s for 40 s of settling in the high range, at 1e-3
# 62 s with 2.0 Newton iterations a point. The nominal tt high range ended
# 19 s of settling with every bulk node within 0.03 mV of the 1e-4 run
# (design note 37). The probes and the decks' own analyses keep 1e-4.
SETTLING_RELTOL = "option reltol=1e-3"
TIME_CONSTANTS = 5.0
# one frequency far below f0 for the bulk-node admittance, where the hold's
# 1e20 H admits three decades less than the node's own capacitance
TAU_HZ = 1e-3
MAX_ERROR_V = 1e-3
MAX_DRIFT_V = 1e-3
# Newton meets no tighter tolerance on the whole filter, even from the settled
# state; with the bulk nodes held through 1 GOhm, 1 pA of residual is 1 mV
# there, and the bench prints the solved error. At slow, 20 s into settling,
# Newton needed more than its default 100 iterations (ngspice then falls
# back to a transient operating point, which the bench rejects); at 1000 it
# converged without gmin or source stepping.
OPTIONS = ".option vntol=100u abstol=1e-12 itl1=1000"


def folder():
    return Path(os.environ["SIGNOFF_DIR"])


# ------------------------------------------------------------ deck text
def split_deck(path):
    """Circuit lines and control lines of a deck, with the bench files it includes expanded."""
    lines = Path(path).read_text().splitlines()
    circuit, control, inside = [], [], False
    for line in lines[1:]:
        word = line.strip().lower()
        if word == ".control":
            inside = True
        elif word == ".endc":
            inside = False
        elif word == ".end":
            break
        elif inside:
            control.append(line)
        else:
            circuit += expanded(Path(path).parent, line)
    if not control:
        raise RuntimeError(f"{path} has no .control block")
    return circuit, control


def expanded(where, line):
    match = re.match(r"^\.include\s+(\S+)", line, re.I)
    if not match:
        return [line]
    target = (where / match.group(1)).resolve()
    if target.parent != ROOT / "benches":
        return [f".include {target}"]
    lines = []
    for inner in target.read_text().splitlines():
        lines += expanded(target.parent, inner)
    return lines


def ramped(line):
    """The supply source with a 5 ms ramp from zero, as at power-up."""
    words = line.split()
    if words and words[0].lower() == "vdd" and not PWL.search(line):
        return f"{line} pwl(0 0 5m {{vdd}})"
    return line


def constant(circuit):
    """The circuit with its sources' power-up ramps removed."""
    return [PWL.sub("", line) for line in circuit]


def quiet(circuit):
    """The circuit with no ramps and its drives off (parameter signal 0), for settling."""
    return constant(circuit) + [".param signal=0"]


def run(name, circuit, control):
    deck = folder() / f"{name}.sp"
    deck.write_text("\n".join([
        f"* {name}",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        *circuit,
        ".control",
        *control,
        ".endc",
        ".end",
        "",
    ]))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder(), capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder() / f"{name}.log").write_text(log)
    if done.returncode != 0 or FAILED.search(log):
        raise RuntimeError(f"ngspice failed in {name}; see {folder() / (name + '.log')}")
    return log


def start(band):
    """Control lines that choose the range; decks name files with $band and branch on the vector high."""
    return [f"set band = {band}", f"let high = {BANDS[band]}", f"alterparam range_high={BANDS[band]}", "reset"]


# ------------------------------------------------------------ phases
def power_up(stem, band, circuit):
    name = f"{stem}_{band}_powerup"
    for cap in POWERUP_CAPS:
        try:
            run(name, [ramped(line) for line in quiet(circuit)],
                start(band) + [POWERUP.format(cap=cap), f"wrnodev {name}.ic"])
            break
        except RuntimeError:
            if cap == POWERUP_CAPS[-1]:
                raise
            print(f"power-up at a {cap} step cap failed, {band} range; trying a smaller cap")
    return settle.read_nodes(folder() / f"{name}.ic")


def settling(stem, band, circuit, state_file, seconds, index):
    """A transient of the given length from a node file; returns the end state and the drift."""
    name = f"{stem}_{band}_settle{index}"
    bulk = bulk_nodes(settle.read_nodes(state_file))
    vectors = " ".join(f"v({node})" for node in bulk)
    run(name, quiet(circuit) + [f".include {state_file}"], start(band) + [
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {vectors}",
        SETTLING_RELTOL,
        f"tran {min(seconds / STEPS, LARGEST_STEP_S):g} {seconds:g}",
        f"wrdata {name}.txt {vectors}",
        f"wrnodev {name}.ic",
    ])
    t, data = measure.read_wrdata(folder() / f"{name}.txt")
    late = t >= 0.8 * t[-1]
    drift = max(abs(data[f"v({node})"][-1] - data[f"v({node})"][late][0]) for node in bulk)
    return folder() / f"{name}.ic", drift


def bulk_nodes(nodes):
    found = sorted(name for name in nodes if BULK.search(name))
    if not found:
        raise RuntimeError("no bulk node (wp, wn) in the circuit")
    return found


def final(name, band, circuit, control, nodes):
    """Bulk-node error and time constants at the settled state, then the deck's analyses if given."""
    bulk = bulk_nodes(nodes)
    injections = [f"iinj{index} 0 {node} dc 0 ac 0" for index, node in enumerate(bulk)]
    measuring = ["set wr_singlescale", "set wr_vecnames", "op",
                 f"wrdata {name}_bulk_op.txt " + " ".join(f"v({node})" for node in bulk)]
    for index, node in enumerate(bulk):
        measuring += [f"alter iinj{index} acmag=1",
                      f"ac lin 1 {TAU_HZ:g} {TAU_HZ:g}",
                      f"wrdata {name}_z{index}.txt v({node})",
                      f"alter iinj{index} acmag=0"]
    if control:
        measuring += ["op"] + control
    lines = quiet(circuit) + [OPTIONS] + settle.nodeset_lines(nodes) + settle.hold_lines(nodes, bulk) + injections
    run(name, lines, start(band) + measuring)

    _, solved = measure.read_wrdata(folder() / f"{name}_bulk_op.txt")
    solved = {key[2:-1]: float(values[0]) for key, values in solved.items()}
    node, error = settle.largest_shift(nodes, solved, bulk)
    taus = {}
    for index, key in enumerate(bulk):
        f, data = measure.read_wrdata(folder() / f"{name}_z{index}.txt", complex_data=True)
        taus[key] = settle.time_constant(f[0], data[f"v({key})"][0])
    slowest, tau = measure.worst(taus)
    return node, error, slowest, tau


def transient(control):
    return any(line.split()[:1] == ["tran"] for line in control)


def settle_band(stem, band, circuit, control):
    power_up(stem, band, circuit)
    state = folder() / f"{stem}_{band}_powerup.ic"
    limit = TRANSIENT_SETTLING_S if transient(control) else float("inf")
    settled_for = 0.0
    length = FIRST_SETTLING_S
    for index in range(1, EXTENSIONS + 2):
        state, drift = settling(stem, band, circuit, state, length, index)
        settled_for += length
        nodes = settle.read_nodes(state)
        node, error, slowest, tau = final(f"{stem}_{band}_probe{index}", band, circuit, None, nodes)
        if settled_for >= TIME_CONSTANTS * tau and drift <= MAX_DRIFT_V:
            break
        length = min(TIME_CONSTANTS * tau, limit - settled_for)
        if length <= 0:
            break
    if transient(control):
        # a transient deck starts from the settled state itself, with its signals on
        run(f"{stem}_{band}", constant(circuit) + [f".include {state}"], start(band) + control)
    else:
        node, error, slowest, tau = final(f"{stem}_{band}", band, circuit, control, nodes)
    print(f"settle_{band}_s = {settled_for:.6g}")
    print(f"tau_{band}_s = {tau:.6g}")
    print(f"settle_over_tau_{band} = {settled_for / tau:.6g}")
    print(f"bulk_drift_{band}_mv = {drift * 1e3:.6g}")
    print(f"bulk_error_{band}_mv = {error * 1e3:.6g}")
    print(f"slowest bulk node, {band} range: {slowest}; largest error: {node}")
    if transient(control):
        if settled_for < TIME_CONSTANTS * tau or drift > MAX_DRIFT_V:
            print(f"{band} range: the record starts after {settled_for:g} s of settling, "
                  f"{settled_for / tau:.3g} time constants of {slowest}, with the bulk nodes "
                  f"drifting {drift * 1e3:.3g} mV over the last fifth (a transient deck settles "
                  f"for at most {TRANSIENT_SETTLING_S:g} s)")
        return
    if settled_for < TIME_CONSTANTS * tau:
        raise RuntimeError(f"{band} range: {settled_for:g} s of settling is under {TIME_CONSTANTS:g} "
                           f"time constants of {slowest} ({tau:.3g} s)")
    if drift > MAX_DRIFT_V:
        raise RuntimeError(f"{band} range: the bulk nodes still drift {drift * 1e3:.3g} mV")
    if abs(error) > MAX_ERROR_V:
        raise RuntimeError(f"{band} range: {node} solved {error * 1e3:.3g} mV from its settled value")


def main():
    if len(sys.argv) not in (2, 3):
        raise SystemExit(__doc__)
    deck = ROOT / sys.argv[1]
    stem = deck.stem
    circuit, control = split_deck(deck)

    # a row taken at one range gives it as the parameter range_high
    chosen = os.environ.get("SIGNOFF_RANGE_HIGH")
    bands = [band for band, value in BANDS.items() if chosen is None or float(chosen) == value]
    if not bands:
        raise RuntimeError(f"range_high {chosen} is neither 0 nor 1")
    for band in bands:
        settle_band(stem, band, circuit, control)

    if len(sys.argv) == 3:
        sys.path.insert(0, str(ROOT / "benches"))
        import post
        post.BENCHES[sys.argv[2]](bands)


if __name__ == "__main__":
    main()
