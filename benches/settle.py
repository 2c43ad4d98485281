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
from measure import settle, stacks  # noqa: E402

BANDS = {"low": 0, "high": 1}
FAILED = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                    r"no such vector|could not find", re.I | re.M)
TRANSIENT_OP = re.compile(r"Transient op started", re.I)
BULK = re.compile(r"(^|\.)w[pn]\d*$")
# inner nodes of the pseudo-resistor stacks, held with the bulk nodes
STACK = re.compile(r"(^|\.)r[123][pn]_[1-5]$")
PWL = re.compile(r"\s+pwl\s*\([^)]*\)", re.I)

# ------------------------------------------------------------ settling plan
# The power-up runs at a step cap, without which the kit's well diode stops
# the ramp with 'timestep too small'. Settling then runs from that state
# with constant sources at steps of at most 5 ms (below), for at least five
# time constants of the slowest bulk node measured at the settled point. A
# short first settling run that still moves is extended once by a fixed
# length, and after that by five measured time constants from where it
# ended, at most five times, until the bulk nodes drift less than 1 mV over
# the last fifth of the run.
POWERUP = "tran 50u 20m 0 {cap} uic"
# the ramp has stopped in that diode at a 50 us cap too, at slow, so two
# smaller caps are tried before the testbench fails
POWERUP_CAPS = ("50u", "20u", "10u")
# The first run only has to reach a state whose time constants can be read.
# With the compensated divider they run from 0.4 ms at fast to 0.45 s at
# slow, so 0.25 s settles tt and fast outright (design notes 35 and 44). A
# first run of 2.5 s, five time constants at slow, was tried while the
# probe's point still ran at a relative tolerance of 1e-4, and its probe
# fell to gmin stepping on every operating point (design note 47).
FIRST_SETTLING_S = 0.25
# A first record that still moves is extended once by five of the slowest
# time constant met at any corner (0.45 s at slow) before a probe reads the
# node's own. The probe's twelve admittance runs each re-solve the operating
# point, which at times falls to gmin stepping for a minute a run (design
# note 47).
BLIND_EXTENSION_S = 2.5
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
# back to a transient operating point); at 1000 it converged without gmin or
# source stepping. With the pseudo-resistor pairs in wells of their own the
# follower at tt found no point at a vntol of 100 uV even at 5000
# iterations, and found one 0.7 mV from the settled state at 1 mV. At the
# configuration's relative tolerance of 1e-4 the filter's point at slow
# fell through gmin and source stepping to the transient fallback, minutes
# an analysis, and at 1e-3 Newton converged in 2.5 s; vntol sets the
# voltages' tolerance either way (design note 47).
OPTIONS = ".option vntol=1m abstol=1e-12 itl1=1000 reltol=1e-3"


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


def run(name, circuit, control, what="", transient_op=False):
    """Write and simulate one deck in the run folder; returns its log.

    what is a few words on the run, printed with its name before it starts.
    With transient_op the log may show ngspice's transient operating point,
    which the caller then checks.
    """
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
    print(f"run {name}: {what}" if what else f"run {name}")
    return simulate(["ngspice", "-b", deck.name], folder() / f"{name}.log", transient_op)


def simulate(command, log_path, transient_op=False):
    """Run a command in the folder of its log, with its output written to the log as it comes."""
    log_path = Path(log_path)
    with open(log_path, "w") as stream:
        code = subprocess.Popen(command, cwd=log_path.parent, stdout=stream, stderr=subprocess.STDOUT).wait()
    log = log_path.read_text(errors="replace")
    if code != 0 or FAILED.search(log) or (TRANSIENT_OP.search(log) and not transient_op):
        raise RuntimeError(f"ngspice failed in {log_path.stem}; see {log_path}")
    return log


def checked_point(name, log, nodes):
    """Accept an operating point that Newton left to ngspice's transient fallback only where
    every node lies within MAX_ERROR_V of the settled state."""
    if not TRANSIENT_OP.search(log):
        return
    solved = settle.read_nodes(folder() / f"{name}_op.ic")
    common = [node for node in nodes if node in solved]
    if not common:
        raise RuntimeError(f"{name}: the operating point shares no node with the settled state")
    node, error = settle.largest_shift(nodes, solved, common)
    if abs(error) > MAX_ERROR_V:
        raise RuntimeError(f"{name}: Newton failed and the transient operating point puts {node} "
                           f"{error * 1e3:.3g} mV from its settled value")
    print(f"{name}: Newton failed; the transient operating point is within {abs(error) * 1e3:.3g} mV "
          f"of the settled state on every node ({node} the farthest)")


def start(band):
    """Control lines that choose the range; decks name files with $band and branch on the vector high."""
    return [f"set band = {band}", f"let high = {BANDS[band]}", f"alterparam range_high={BANDS[band]}", "reset"]


# ------------------------------------------------------------ phases
def power_up(stem, band, circuit):
    name = f"{stem}_{band}_powerup"
    for cap in POWERUP_CAPS:
        try:
            run(name, [ramped(line) for line in quiet(circuit)],
                start(band) + [POWERUP.format(cap=cap), f"wrnodev {name}.ic"],
                f"power-up at a {cap} step cap")
            break
        except RuntimeError:
            if cap == POWERUP_CAPS[-1]:
                raise
            print(f"power-up at a {cap} step cap failed, {band} range; trying a smaller cap")
    return settle.read_nodes(folder() / f"{name}.ic")


def settling(stem, band, circuit, state_file, seconds, index):
    """A transient of the given length from a node file; returns the end state, the drift and the record."""
    name = f"{stem}_{band}_settle{index}"
    nodes = settle.read_nodes(state_file)
    bulk = bulk_nodes(nodes)
    # The probes hold the stacks' inner nodes too, so their drift is
    # recorded; at slow the solver leaves them 2 mV to 3 mV of wander at a
    # relative tolerance of 1e-3, so only the bulk nodes' drift is judged.
    watched = bulk + stack_nodes(nodes)
    vectors = " ".join(f"v({node})" for node in watched)
    run(name, quiet(circuit) + [f".include {state_file}"], start(band) + [
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {vectors}",
        SETTLING_RELTOL,
        f"tran {min(seconds / STEPS, LARGEST_STEP_S):g} {seconds:g}",
        f"wrdata {name}.txt {vectors}",
        f"wrnodev {name}.ic",
    ], f"{seconds:.3g} s of settling")
    t, data = measure.read_wrdata(folder() / f"{name}.txt")
    late = t >= 0.8 * t[-1]
    moved = {node: abs(data[f"v({node})"][-1] - data[f"v({node})"][late][0]) for node in watched}
    inner = [node for node in watched if node not in bulk]
    if inner:
        node, most = measure.worst({key: moved[key] for key in inner})
        print(f"{name}: inner stack nodes drift up to {most * 1e3:.3g} mV over the last fifth ({node})")
    drift = max(moved[node] for node in bulk)
    return folder() / f"{name}.ic", drift, folder() / f"{name}.txt"


def flat_record(record):
    """True where every bulk node of a settling record stays within FLAT_V over its last half.

    The stacks' inner nodes are left out, as in the drift: at a relative
    tolerance of 1e-3 the solver leaves them up to 0.6 mV of wander at tt,
    which sent a settled mismatch sample to a probe of 9 minutes.
    """
    t, data = measure.read_wrdata(record)
    bulk = [values for key, values in data.items() if BULK.search(key[2:-1])]
    if not bulk:
        raise RuntimeError(f"{record.name} records no bulk node")
    return all(settle.flat_tail(t, values) for values in bulk)


def bulk_nodes(nodes):
    found = sorted(name for name in nodes if BULK.search(name))
    if not found:
        raise RuntimeError("no bulk node (wp, wn) in the circuit")
    return found


def stack_nodes(nodes):
    return sorted(name for name in nodes if STACK.search(name))


def final(name, band, circuit, control, nodes, record, length=None):
    """Bulk-node error and time constants at the settled state, then the deck's analyses if given.

    record is the last settling run's wrdata file, which gives the time
    constant of a node whose admittance reads a negative capacitance. Where
    length is given, the record is flat (flat_record) and bounds every
    node's time constant by length over TIME_CONSTANTS, so the admittance
    runs are left out.
    """
    bulk = bulk_nodes(nodes)
    # Newton finds no point at slow unless the stacks' inner nodes are held
    # too; the time constants are read on the bulk nodes alone
    held = bulk + stack_nodes(nodes)
    # each ac re-solves the operating point, 2 s to 5 s on the whole filter
    probed = bulk if length is None else []
    injections = [f"iinj{index} 0 {node} dc 0 ac 0" for index, node in enumerate(probed)]
    measuring = ["set wr_singlescale", "set wr_vecnames", "op", f"wrnodev {name}_op.ic",
                 f"wrdata {name}_bulk_op.txt " + " ".join(f"v({node})" for node in bulk)]
    for index, node in enumerate(probed):
        measuring += [f"alter iinj{index} acmag=1",
                      f"ac lin 1 {TAU_HZ:g} {TAU_HZ:g}",
                      f"wrdata {name}_z{index}.txt v({node})",
                      f"alter iinj{index} acmag=0"]
    if control:
        measuring += ["op"] + control
    lines = quiet(circuit) + [OPTIONS] + settle.nodeset_lines(nodes) + settle.hold_lines(nodes, held) + injections
    log = run(name, lines, start(band) + measuring, "probe", transient_op=True)
    checked_point(name, log, nodes)

    _, solved = measure.read_wrdata(folder() / f"{name}_bulk_op.txt")
    solved = {key[2:-1]: float(values[0]) for key, values in solved.items()}
    node, error = settle.largest_shift(nodes, solved, bulk)
    if length is not None:
        return node, error, "every node", length / TIME_CONSTANTS
    slowest, tau = slowest_node(name, band, bulk, record)
    return node, error, slowest, tau


def slowest_node(name, band, bulk, record):
    """The bulk node of the longest time constant, from the probe's admittance files or the record."""
    taus = {}
    for index, key in enumerate(bulk):
        f, data = measure.read_wrdata(folder() / f"{name}_z{index}.txt", complex_data=True)
        try:
            taus[key] = settle.time_constant(f[0], data[f"v({key})"][0])
        except settle.NegativeCapacitance as reason:
            taus[key] = tau_from_drift(record, key, band, reason)
    return measure.worst(taus)


def tau_from_drift(record, node, band, reason):
    """Time constant of a bulk node from its settling record, where its admittance gives none.

    Inside a feedback loop the admittance at TAU_HZ can read a negative
    capacitance, while the node still settles in the record.
    """
    t, data = measure.read_wrdata(record)
    values = data[f"v({node})"]
    tau = settle.drift_time_constant(t, values, TIME_CONSTANTS)
    if settle.flat_tail(t, values):
        print(f"{node}, {band} range: {reason}; time constant from the drift of {record.name}, "
              f"settled flat within {settle.FLAT_V * 1e6:g} uV over its last half, taken as {tau:.3g} s")
    else:
        print(f"{node}, {band} range: {reason}; time constant from the drift of {record.name}: {tau:.3g} s")
    return tau


def cell_lines(circuit):
    """The circuit with the project's own cell files that it includes, for finding the MI-OTAs."""
    lines = list(circuit)
    for line in circuit:
        match = re.match(r"^\.include\s+(\S+)", line, re.I)
        if match and Path(match.group(1)).parent == ROOT / "cells":
            lines += Path(match.group(1)).read_text().splitlines()
    return lines


def largest_pair(circuit, nodes):
    """The stack pair with the largest settled voltage, and that voltage."""
    voltages = stacks.pair_voltages(nodes, stacks.instances(cell_lines(circuit)))
    name, _ = measure.worst({key: abs(value) for key, value in voltages.items()})
    return name, voltages[name]


def transient(control):
    return any(line.split()[:1] == ["tran"] for line in control)


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_number(text):
    """A SPICE number such as 200u, 1.5meg or 2e-4."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.strip().lower())
    if not match:
        raise RuntimeError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def halved_steps(control):
    """The control lines with every 'tran TSTEP TSTOP' given a largest step of TSTEP/2."""
    lines = []
    for line in control:
        words = line.split()
        if words[:1] == ["tran"]:
            if len(words) != 3:
                raise RuntimeError(f"cannot halve the step of {line.strip()!r}")
            line = line.replace(line.strip(), f"tran {words[1]} {words[2]} 0 {spice_number(words[1]) / 2:g}")
        lines.append(line)
    return lines


def settle_band(stem, band, circuit, control):
    power_up(stem, band, circuit)
    state = folder() / f"{stem}_{band}_powerup.ic"
    limit = TRANSIENT_SETTLING_S if transient(control) else float("inf")
    settled_for = 0.0
    length = FIRST_SETTLING_S
    analysed = False
    for index in range(1, EXTENSIONS + 2):
        state, drift, record = settling(stem, band, circuit, state, length, index)
        settled_for += length
        nodes = settle.read_nodes(state)
        if flat_record(record):
            # The record bounds every node's time constant by its length over
            # five where none moves more than FLAT_V in its last half. A
            # transient deck needs only the time constants, so its probe is
            # left out; an AC deck's probe solves the point and makes its
            # analyses, without the admittance runs.
            print(f"{band} range: every bulk node of {record.name} stays within "
                  f"{settle.FLAT_V * 1e3:g} mV over its last half; time constants bounded by "
                  f"{length / TIME_CONSTANTS:g} s" + ("; settled without a probe" if transient(control) else ""))
            if transient(control):
                node, error, slowest, tau = None, None, "every node", length / TIME_CONSTANTS
            else:
                node, error, slowest, tau = final(f"{stem}_{band}_probe{index}", band, circuit, control,
                                                  nodes, record, length)
                analysed = True
            break
        if index == 1:
            print(f"{band} range: {record.name} still moves; {BLIND_EXTENSION_S:g} s more before a probe")
            length = BLIND_EXTENSION_S
            continue
        # a record still moving reads its time constants from the admittances;
        # the analyses wait for a settled state
        node, error, slowest, tau = final(f"{stem}_{band}_probe{index}", band, circuit, None, nodes, record)
        if settled_for >= TIME_CONSTANTS * tau and drift <= MAX_DRIFT_V:
            break
        length = min(TIME_CONSTANTS * tau, limit - settled_for)
        if length <= 0:
            break
    if transient(control):
        # a transient deck starts from the settled state itself, with its signals on
        lines = constant(circuit) + [f".include {state}"]
        try:
            run(f"{stem}_{band}", lines, start(band) + control,
                f"the deck's transient after {settled_for:.3g} s of settling")
        except RuntimeError:
            # the kit's well diode can stop a record at its step; half the step passes
            log = (folder() / f"{stem}_{band}.log").read_text(errors="replace")
            if "timestep too small" not in log.lower():
                raise
            print(f"{band} range: the deck's transient stopped with 'timestep too small'; "
                  "again at half its largest step")
            run(f"{stem}_{band}", lines, start(band) + halved_steps(control), "the deck's transient at half its step")
    print(f"settle_{band}_s = {settled_for:.6g}")
    print(f"tau_{band}_s = {tau:.6g}")
    print(f"settle_over_tau_{band} = {settled_for / tau:.6g}")
    print(f"bulk_drift_{band}_mv = {drift * 1e3:.6g}")
    if error is not None:
        print(f"bulk_error_{band}_mv = {error * 1e3:.6g}")
    print(f"slowest bulk node, {band} range: {slowest}" + (f"; largest error: {node}" if node else ""))
    pair, volts = largest_pair(circuit, nodes)
    print(f"stack_pair_{band}_mv = {volts * 1e3:.6g}")
    print(f"largest settled pair voltage, {band} range: {pair}")
    if transient(control):
        if settled_for < TIME_CONSTANTS * tau or drift > MAX_DRIFT_V:
            print(f"{band} range: the record starts after {settled_for:g} s of settling, "
                  f"{settled_for / tau:.3g} time constants of {slowest}, with the bulk nodes "
                  f"drifting {drift * 1e3:.3g} mV over the last fifth (a transient deck settles "
                  f"for at most {TRANSIENT_SETTLING_S:g} s)")
        return state
    if settled_for < TIME_CONSTANTS * tau:
        raise RuntimeError(f"{band} range: {settled_for:g} s of settling is under {TIME_CONSTANTS:g} "
                           f"time constants of {slowest} ({tau:.3g} s)")
    if drift > MAX_DRIFT_V:
        raise RuntimeError(f"{band} range: the bulk nodes still drift {drift * 1e3:.3g} mV")
    if abs(error) > MAX_ERROR_V:
        raise RuntimeError(f"{band} range: {node} solved {error * 1e3:.3g} mV from its settled value")
    if not analysed:
        # settled by the admittances' time constants: the analyses from the same state
        final(f"{stem}_{band}_analyses", band, circuit, control, nodes, record, length)
    return state


def main():
    # the command log must show a stalled run where it stands
    sys.stdout.reconfigure(line_buffering=True)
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
