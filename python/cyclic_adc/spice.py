# ------------------------------------------------------------------------------
# spice.py    ngspice runs inside the command benches
# ------------------------------------------------------------------------------
"""Runs ngspice decks for the command benches.

A command bench gets the corner's model header and the cells' netlist from
signoff ($SIGNOFF_HEADER, $SIGNOFF_NETLIST) and works in $SIGNOFF_DIR. Decks
here print their results as `name = number`; a run whose ngspice fails, or
that misses a result it was asked for, raises BenchError.
"""
import fcntl
import os
import re
import resource
import subprocess
import sys
import tempfile
import threading
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")
OSDI = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")
REVERSAL = re.compile(r"^Error: time reversal \([-+0-9.e]+->[-+0-9.e]+\) in Icarus Shim VPI!\n", re.M)


class BenchError(Exception):
    """A simulation that failed or printed less than it must."""


class TimestepError(BenchError):
    """A transient that stopped on 'timestep too small'."""


def kit_dir():
    return os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice")


def environment():
    """Header, netlist and folder of this command run, as signoff set them."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
               if not os.environ.get(name)]
    if missing:
        raise BenchError("not run by signoff: " + ", ".join(missing) + " unset")
    return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"]


def write_spiceinit(folder):
    """Writes .spiceinit by renaming a finished copy over it. Runs started from
    two threads in one folder then never read it half written."""
    path = os.path.join(folder, ".spiceinit")
    scratch = f"{path}.{os.getpid()}.{threading.get_ident()}"
    with open(scratch, "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n")
        handle.write(f"setcs sourcepath = ( $sourcepath {kit_dir()}/models {ROOT} )\n")
        for name in OSDI:
            handle.write(f"osdi {kit_dir()}/osdi/{name}.osdi\n")
    os.replace(scratch, path)
    return path


def header_at(header_text, vdd=None, temp=None):
    """The corner's header with its supply or temperature replaced (trim conditions)."""
    lines = []
    for line in header_text.splitlines():
        if temp is not None and line.lower().startswith(".temp"):
            line = f".temp {temp}"
        if vdd is not None and re.match(r"^\.param\s+vdd\s*=", line, re.I):
            line = f".param vdd={vdd}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures


def assemble(deck_text, header, netlist, includes=(), overrides=(), control=()):
    """A bench deck with the corner's header and the cells after its title line,
    parameter overrides ahead of its control block (the last .param wins) and
    more control lines at the end of it."""
    lines = deck_text.rstrip().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise BenchError("a deck must start with its title line")
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    head = [header.rstrip(), f".include {netlist}"]
    head += [f".include {os.path.join(ROOT, path)}" for path in includes]
    where = next((index for index, line in enumerate(body) if line.strip().lower() == ".control"), len(body))
    body[where:where] = list(overrides)
    if control:
        end = max((index for index, line in enumerate(body) if line.strip().lower() == ".endc"), default=None)
        if end is None:
            raise BenchError("the deck has no control block to extend")
        body[end:end] = list(control)
    return "\n".join([lines[0]] + head + body + [".end"]) + "\n"


# ------------------------------------------------------------------------------
# Slots
# ------------------------------------------------------------------------------

# Sign-off runs many benches at once, each with several ngspice runs. Past one
# run a core, the runs only share the cores and the cache, and each one took
# about twice the CPU time. Every run therefore waits for one of the machine's
# slots, one a core, held by a lock file for as long as the run lives.
SLOTS = os.path.join(tempfile.gettempdir(), "cyclic_adc_ngspice_slots")
SLOT_POLL_S = 0.5


def slot_count():
    return len(os.sched_getaffinity(0))


def _take_slot():
    os.makedirs(SLOTS, exist_ok=True)
    while True:
        for index in range(slot_count()):
            handle = open(os.path.join(SLOTS, f"slot{index}"), "w")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                return handle
            except BlockingIOError:
                handle.close()
        time.sleep(SLOT_POLL_S)


def _free_slot_when_done(process, handle):
    """Frees the slot as the run ends, whether or not anyone has read its result
    yet, so that runs started one after another from several benches never wait
    on each other."""
    def wait_and_free():
        process.wait()
        handle.close()
    threading.Thread(target=wait_and_free, daemon=True).start()


def _start(name, deck_text, folder, header, netlist, includes=(), overrides=(), control=()):
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(assemble(deck_text, header, netlist, includes, overrides, control))

    # ngspice writes straight to its log. Through a pipe that is read only
    # after the runs before it, a run stalls once the pipe is full.
    slot = _take_slot()
    try:
        with open(os.path.join(folder, f"{name}.log"), "w") as log:
            process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    except BaseException:
        slot.close()
        raise
    _free_slot_when_done(process, slot)
    return process


def _finish(name, folder, process, expect, timeout_s):
    log = os.path.join(folder, f"{name}.log")
    try:
        process.wait(timeout=timeout_s)
    except subprocess.TimeoutExpired as error:
        process.kill()
        process.wait()
        raise BenchError(f"{name}: ngspice ran out of time") from error
    with open(log, errors="replace") as handle:
        output = handle.read()
    # The Icarus shim of d_cosim reports when ngspice steps back behind the
    # logic's time by more than one tick (1 ps). The logic only acts on clock
    # edges 50 ns apart, so it is counted and reported, not taken as a failure.
    reversals = len(REVERSAL.findall(output))
    failed = re.search(r"^\s*(Error|ERROR)\b|fatal error|Timestep too small|simulation\(s\) aborted",
                       REVERSAL.sub("", output), re.M)
    if "Timestep too small" in output:
        raise TimestepError(f"{name}: ngspice stopped on a timestep too small, see {log}")
    if process.returncode != 0 or failed:
        raise BenchError(f"{name}: ngspice failed, see {log}")
    figures = parse_figures(output)
    figures["cosim_time_reversals"] = reversals
    lost = [key for key in expect if key not in figures or figures[key] != figures[key]]
    if lost:
        raise BenchError(f"{name}: no result for {', '.join(lost)}, see {log}")
    return figures


def run(name, deck_text, folder, header, netlist, includes=(), overrides=(), control=(), expect=(),
        timeout_s=None, tighter=()):
    """Runs a bench deck in folder and returns what it printed as `name = number`."""
    job = dict(name=name, deck_text=deck_text, folder=folder, header=header, netlist=netlist, includes=includes,
               overrides=overrides, control=control, expect=expect, tighter=tighter)
    return run_all([job], timeout_s)[0]


def run_all(jobs, timeout_s=None, keep=()):
    """Runs several decks side by side (each one thread) and returns their figures in order.
    A failure of a kind listed in keep is returned in place of the figures; any other is raised.

    PSP on this kit stops now and then on a timestep too small. A job that
    names override lines under 'tighter' (a smaller reltol or step ceiling) is
    then run once more with them, as NAME_tight with its own deck and log; its
    control block is unchanged, so what it writes keeps the first run's names.
    Every result holds runs_repeated, 1 for such a run and 0 otherwise.

    The runs have no wall-clock limit of their own by default: sign-off limits each bench's
    minutes, and under load a run's wall time says little about the run."""
    results = _run_side_by_side(jobs, timeout_s, tuple(keep))
    again = [index for index, result in enumerate(results)
             if isinstance(result, TimestepError) and jobs[index].get("tighter")]
    if again:
        repeats = [dict(jobs[index], name=jobs[index]["name"] + "_tight", tighter=(),
                        overrides=list(jobs[index].get("overrides", ())) + list(jobs[index]["tighter"]))
                   for index in again]
        for index, result in zip(again, _run_side_by_side(repeats, timeout_s, tuple(keep))):
            if isinstance(result, dict):
                result["runs_repeated"] = 1
            results[index] = result
    for result in results:
        if isinstance(result, dict):
            result.setdefault("runs_repeated", 0)
    return results


def _run_side_by_side(jobs, timeout_s, keep):
    # ngspice reads .spiceinit as it starts, so it is written once, before any run
    for folder in {job["folder"] for job in jobs}:
        write_spiceinit(folder)
    started = []
    try:
        for job in jobs:
            job = dict(job)
            expect = job.pop("expect", ())
            kept = keep + (TimestepError,) if job.pop("tighter", None) else keep
            started.append((job["name"], job["folder"], _start(**job), expect, kept))
        results = []
        for name, folder, process, expect, kept in started:
            try:
                results.append(_finish(name, folder, process, expect, timeout_s))
            except kept as error:
                results.append(error)
        return results
    finally:
        for _, _, process, _, _ in started:
            if process.poll() is None:
                process.kill()
                process.wait()


def read(path):
    with open(path) as handle:
        return handle.read()


def read_table(path, columns, error):
    """Columns of an ngspice wrdata file (single scale, vector names on top),
    which must be exactly the given ones; anything else raises error."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as failure:
        raise error(f"cannot read {path}: {failure}") from failure
    if tuple(names) != tuple(columns):
        raise error(f"{path}: columns {names}, expected {list(columns)}")
    if data.shape[0] < 2 or data.shape[1] != len(columns) or not np.all(np.isfinite(data)):
        raise error(f"{path}: garbled or empty data")
    if np.any(np.diff(data[:, 0]) < 0):
        raise error(f"{path}: time runs backwards")
    return {name: data[:, index] for index, name in enumerate(columns)}


def cpu_seconds():
    """CPU time of the simulations that this bench has run so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def bench_main(name, main, errors=()):
    """Runs a command bench: its failures end it with a message and exit code 1."""
    try:
        main()
    except (BenchError, ValueError) + tuple(errors) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
