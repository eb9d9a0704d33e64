"""Running ngspice from a signoff command bench: the corner's header and netlist, a run folder,
one thread a run, and a log that is read, not trusted by its exit code alone."""
import fcntl
import hashlib
import json
import os
import pathlib
import re
import subprocess
import tempfile
import threading
import time

_INIT_LOCK = threading.Lock()

ROOT = pathlib.Path(__file__).resolve().parents[1]

# ngspice can abort a transient and still exit 0: these words in a log (case ignored) void the
# run. (A "singular matrix" warning at the first operating point, which gmin stepping then
# resolves, is not among them: the kit's floating internal nodes give it on every deck.)
#   timestep too small, simulation(s) aborted   a transient that gave up
#   simulation interrupted, condition met: stop the step-count guard of run() (max_points) fired
#   error, could not find, unknown subckt, unknown model, no such, unable to open, cannot open
#                                               a deck, model or file that ngspice could not use
#   mismatched xspice                           d_cosim's port count differs from the logic's
#   event is in the past                        d_cosim dropped an input change (a clock edge that
#                                               reached it after the logic had run past it)
#   impossible delay, output in the past        d_cosim put a logic output out later than the
#                                               logic made it
# (d_cosim's "XSPICE time is behind vtime" alone is not a failure: it is printed when the
# analog step that follows a rejected one ends before the logic's time; benches that cosimulate
# check the logic's output edges against the clock edges that made them.)
FAILURE_WORDS = ("timestep too small", "simulation(s) aborted", "simulation interrupted",
                 "condition met: stop", "error", "could not find", "unknown subckt",
                 "unknown model", "no such", "unable to open", "cannot open", "mismatched xspice",
                 "event is in the past", "impossible delay", "output in the past")

# The step-count guard's default, for a deck whose transient gives a maximum step: this many time
# points a maximum step of the run's length, plus DEFAULT_POINTS_EXTRA for the start. (The loop
# bench's macro passes took 1.0 to 1.1 points a maximum step at tt, benches/loop.py; a run that
# crawls at steps 8 times shorter than its maximum over its whole length is stopped.)
DEFAULT_POINTS_PER_MAX_STEP = 8
DEFAULT_POINTS_EXTRA = 20000


class SimulationError(RuntimeError):
    """A simulation that failed or left no usable result."""


def corner():
    """The corner's files and figures as signoff sets them for a command bench."""
    need = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    missing = [k for k in need if not os.environ.get(k)]
    if missing:
        raise SimulationError("not run by signoff: %s unset" % ", ".join(missing))
    c = {
        "name": os.environ["SIGNOFF_CORNER"],
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "dir": pathlib.Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ.get("SIGNOFF_TEMP", "25")),
    }
    for key in ("RSCALE", "CSCALE", "CWIRE", "VT_SIGMA", "FREF"):
        value = os.environ.get("SIGNOFF_" + key)
        if value is None:
            raise SimulationError("not run by signoff: SIGNOFF_%s unset" % key)
        c[key.lower()] = float(value)
    return c


def write_spiceinit(folder):
    """One thread a run and the kit's BSIM-CMG model, in the run folder's own .spiceinit."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SimulationError("PDK_ROOT is unset")
    osdi = pathlib.Path(pdk) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    if not osdi.exists():
        raise SimulationError("no BSIM-CMG model at %s" % osdi)
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nosdi %s\n" % osdi
    init = folder / ".spiceinit"
    with _INIT_LOCK:
        if init.exists() and init.read_text() == text:
            return
        # written whole and renamed, so that a run starting meanwhile never reads half of it
        tmp = folder / (".spiceinit.%d.%d" % (os.getpid(), threading.get_ident()))
        tmp.write_text(text)
        os.replace(tmp, init)


def cores():
    """The cores this process may run on (its affinity, not the machine's count)."""
    return max(1, len(os.sched_getaffinity(0)))


class _Slot:
    """One of cores() machine-wide ngspice slots: an flock on a file in the system's temporary
    folder, shared by every bench of every signoff run on this machine, so that no more ngspice
    runs go at once than there are cores, however many benches signoff starts together. The lock
    goes with the process, so a bench that dies frees its slot."""

    def __init__(self):
        self.fd = None

    def __enter__(self):
        folder = pathlib.Path(tempfile.gettempdir()) / ("rudi-ngspice-slots-%d" % os.getuid())
        folder.mkdir(parents=True, exist_ok=True)
        n = cores()
        while True:
            for k in range(n):
                fd = os.open(folder / ("slot%d" % k), os.O_RDWR | os.O_CREAT, 0o600)
                try:
                    fcntl.flock(fd, fcntl.LOCK_EX | fcntl.LOCK_NB)
                except BlockingIOError:
                    os.close(fd)
                    continue
                self.fd = fd
                return self
            time.sleep(0.2)

    def __exit__(self, *exc):
        fcntl.flock(self.fd, fcntl.LOCK_UN)
        os.close(self.fd)
        return False


_UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
          "g": 1e9, "t": 1e12}


def spice_number(text):
    """A SPICE number with its scale suffix (1p, 2.5n, 3meg, 1e-9); raises ValueError."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*",
                     text.strip().lower())
    if not m:
        raise ValueError("not a SPICE number: %r" % text)
    return float(m.group(1)) * (_UNITS[m.group(2)] if m.group(2) else 1.0)


def default_max_points(deck):
    """The step-count guard for DECK: from its .tran line's (or its .control block's tran
    command's) stop time and maximum step, or None when it has no transient with a maximum step
    (dc, ac and noise runs end by themselves)."""
    for line in deck.splitlines():
        f = line.split()
        if f and f[0].lower() in (".tran", "tran"):
            nums = [x for x in f[1:] if x.lower() != "uic"]
            if len(nums) < 4:
                return None
            tstop, tmax = spice_number(nums[1]), spice_number(nums[3])
            if tmax <= 0:
                return None
            return int(DEFAULT_POINTS_PER_MAX_STEP * tstop / tmax) + DEFAULT_POINTS_EXTRA
    return None


def guard_deck(deck, max_points):
    """DECK with ngspice's step-count guard `stop after MAX_POINTS` put before the first `run`
    (or `tran`) command of its .control block, so that a transient that crawls at tiny steps
    stops there; its log then says "simulation interrupted" and run() fails it."""
    lines = deck.splitlines()
    in_control = False
    for k, line in enumerate(lines):
        word = line.strip().lower().split()[:1]
        if word == [".control"]:
            in_control = True
        elif word == [".endc"]:
            in_control = False
        elif in_control and word and word[0] in ("run", "tran"):
            lines.insert(k, "stop after %d" % int(max_points))
            return "\n".join(lines) + "\n"
    raise SimulationError("a step-count guard needs a .control block with a run command")


def run(folder, name, deck, max_points=None):
    """Write NAME.sp in FOLDER, run ngspice on it there and return its log; raise on failure
    (a non-zero exit, or any of FAILURE_WORDS in the log). The log ends with the run's ngspice
    CPU time (user + sys), "spice.run: ngspice cpu_s = S" (cpu_seconds() reads it).

    max_points: the step-count guard, the most time points the transient may take (ngspice's
    `stop after N`, put before the .control block's run). None: the default from the deck's
    .tran line (default_max_points), for decks with a .control block; 0: no guard (only for a
    deck with no transient). A run the guard stops fails.
    The run waits for one of the machine's ngspice slots (_Slot)."""
    folder = pathlib.Path(folder)
    write_spiceinit(folder)
    if max_points is None:
        has_control = any(l.strip().lower().startswith(".control") for l in deck.splitlines())
        max_points = default_max_points(deck) if has_control else None
    if max_points:
        deck = guard_deck(deck, max_points)
    path = folder / (name + ".sp")
    path.write_text(deck)
    log = folder / (name + ".log")
    with _Slot(), open(log, "w") as out:
        proc = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(proc.pid, 0)
        proc.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    with open(log, "a") as out:
        out.write("\nspice.run: ngspice cpu_s = %.2f\n" % cpu)
    text = log.read_text(errors="replace")
    low = text.lower()
    bad = [w for w in FAILURE_WORDS if w in low]
    if proc.returncode != 0 or bad:
        raise SimulationError("%s: ngspice exit %d%s; see %s" % (
            name, proc.returncode, (", log says " + ", ".join(bad)) if bad else "", log))
    return text


def cpu_seconds(log_text):
    """The ngspice CPU time (user + sys, s) that run() wrote at the end of a log."""
    import re as _re
    m = _re.search(r"spice\.run: ngspice cpu_s = ([0-9.]+)", log_text)
    if not m:
        raise SimulationError("no CPU time in the log")
    return float(m.group(1))


# ---------------------------------------------------------------------------------------------
# Measurements made once a signoff run and shared by the benches that need the same one
# ---------------------------------------------------------------------------------------------

def run_folder_top(c):
    """build/signoff/NAME of the signoff run that this bench run belongs to: signoff runs a bench
    at a corner in a folder under it (the main run's in spec/BENCH/CORNER, a fault's copy's in
    faults/FAULT/run/spec/BENCH/CORNER) and empties it at the start of every run. None when the
    run folder is not laid out that way."""
    d = pathlib.Path(c["dir"]).resolve()
    for a in d.parents:
        if a.parent.name == "signoff" and a.parent.parent.name == "build":
            return a
    return None


def subckt_text(text, name):
    """The lines of `.subckt NAME` .. `.ends` in a netlist's text (SimulationError if absent)."""
    m = re.search(r"^\.subckt\s+%s\b.*?^\.ends\b[^\n]*$" % re.escape(name), text,
                  re.M | re.S | re.I)
    if not m:
        raise SimulationError("no .subckt %s in the netlist" % name)
    return m.group(0)


def shared_key(c, netlist_path, cells, files, extra):
    """A hash of what a measurement depends on: the corner's header, the named cells as the
    netlist gives them (the measurement's decks must instantiate no other cell of it), the
    project files it reads (its bench, this runner, drivers and loads), and its arguments."""
    h = hashlib.sha256()
    net = pathlib.Path(netlist_path).read_text()
    parts = [pathlib.Path(c["header"]).read_text(), c["name"]]
    parts += [subckt_text(net, x) for x in cells]
    parts += [pathlib.Path(f).read_text() for f in list(files) + [__file__]]
    parts.append(repr(extra))
    for x in parts:
        h.update(x.encode())
        h.update(b"\0")
    return h.hexdigest()[:20]


def once_a_run(c, what, key, compute, check):
    """compute() once a signoff run for every bench run whose key is KEY: the first to get here
    takes an flock on the key's file in run_folder_top(c)/shared, computes and writes the result
    (JSON); the others wait on the lock and read it. check(result) raises SimulationError on a
    result that is not what compute gives (a garbled file fails, it is never taken). A compute()
    that raises writes nothing, so the next one computes again. Outside a signoff run folder
    compute() runs alone. Returns (result, folder): the run folder that computed it."""
    top = run_folder_top(c)
    if top is None:
        r = compute()
        check(r)
        return r, str(c["dir"])
    shared = top / "shared"
    shared.mkdir(parents=True, exist_ok=True)
    result = shared / ("%s_%s.json" % (what, key))
    with open(shared / ("%s_%s.lock" % (what, key)), "w") as lk:
        fcntl.flock(lk, fcntl.LOCK_EX)
        try:
            if result.exists():
                try:
                    got = json.loads(result.read_text())
                    r, folder = got["result"], got["folder"]
                except (ValueError, KeyError, TypeError) as e:
                    raise SimulationError("%s: unreadable (%s)" % (result, e))
                check(r)
                return r, folder
            r = compute()
            check(r)
            tmp = result.with_suffix(".tmp")
            tmp.write_text(json.dumps({"key": key, "folder": str(c["dir"]), "result": r}))
            os.replace(tmp, result)
            return r, str(c["dir"])
        finally:
            fcntl.flock(lk, fcntl.LOCK_UN)
