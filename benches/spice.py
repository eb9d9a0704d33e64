"""Running ngspice from a signoff command bench: the corner's header and netlist, a run folder,
one thread a run, and a log that is read, not trusted by its exit code alone."""
import fcntl
import math
import os
import pathlib
import re
import subprocess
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


# The bias cell's operating point (circuits/bias.sp, a beta multiplier with a diode under its
# reference device, for per-fin mismatch: 32 devices of up to 4096 fins, weak inversion). Beside
# the VCO or the DTC its dc operating point can fail (the cell before at ff_cold, bench vco band 10
# and bench phases band 14: gmin and source stepping failed, then 'timestep too small' at the
# initial time point, trouble at xbias.n1); a .nodeset of its two core nodes near their levels lets
# it converge (docs/notes/bias-operating-point.md). A nodeset is Newton's first guess, not a
# constraint: the solution is the circuit's own. The levels, from an op of the cell alone into
# three ib_sink loads: pg = vdd - 0.243 / 0.182 / 0.277 V and n1 = 0.408 / 0.360 / 0.432 V (tt /
# ss_hot / ff_cold); the guess takes pg = vdd - 0.24 V and n1 = 0.40 V at every corner. (n1 sits
# above pg at the slow cold end: 0.46 V against 0.39 V at 0.665 V and -20 C.)
BIAS_NODESET_PG_BELOW_VDD = 0.24
BIAS_NODESET_N1 = 0.40


def bias_nodeset(instance, vdd, levels=None):
    """The .nodeset line for the bias cell instantiated as INSTANCE (a dotted path such as xbias
    or xrudi.xbias) in a deck at supply VDD: LEVELS (pg, n1) in V where given (bias_levels, the
    cell's own operating point at the corner), else the fixed guess above."""
    if not instance or not re.fullmatch(r"[A-Za-z0-9_.]+", instance):
        raise ValueError("bias_nodeset: bad instance path %r" % (instance,))
    vdd = float(vdd)
    if not (0.3 < vdd < 1.5):
        raise ValueError("bias_nodeset: supply %g V is not a supply of this kit" % vdd)
    if levels is None:
        pg, n1 = vdd - BIAS_NODESET_PG_BELOW_VDD, BIAS_NODESET_N1
    else:
        pg, n1 = (float(x) for x in levels)
        if not (0.0 < n1 < vdd and 0.0 < pg < vdd):
            raise ValueError("bias_nodeset: levels pg %g, n1 %g V outside 0 .. %g V"
                             % (pg, n1, vdd))
    return ".nodeset v(%s.pg)=%.4g v(%s.n1)=%.4g" % (instance, pg, instance, n1)


# The fixed guess was 45 mV off pg at ss_hot (pg = vdd - 0.185 V there): bench phases' band 3 at
# ss_hot then failed at its initial time point ('trouble with node n.xbd2.np1#t', a band driver
# device) after an operating point that gmin stepping completed; with the cell's own levels, or
# with no guess, it ran (docs/notes/bias-operating-point.md). bias_levels gives the levels from
# one operating point of the cell alone into three ib_sink loads, in the run's own folder, once
# for each netlist (a drawn die's cells too).
_BIAS_LEVELS = {}
_BIAS_LOCK = threading.Lock()


def bias_op_deck(c, netlist_path, cell="bias"):
    """The operating point of the bias cell of NETLIST_PATH (subckt CELL: a drawn die's copy has
    its own name) alone, enabled, its three outputs into ib_sink loads (benches/drivers.sp), at the
    corner's supply: echoes pg and n1."""
    vdd = c["vdd"]
    if not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", cell or ""):
        raise ValueError("bias_op_deck: bad cell name %r" % (cell,))
    return "\n".join([
        "* bias cell operating point", ".include %s" % c["header"], ".include %s" % netlist_path,
        ".include %s" % (ROOT / "benches" / "drivers.sp"), "vdd vdd 0 %g" % vdd,
        "xbias vdd 0 vdd ib_cp ib_dtc ib_vco %s" % cell, "xl1 ib_cp 0 ib_sink", "xl2 ib_dtc 0 ib_sink",
        "xl3 ib_vco 0 ib_sink", ".control", "op", "let pg = v(xbias.pg)", "let n1 = v(xbias.n1)",
        'echo bias_op_levels = "$&pg" "$&n1"', ".endc", ".end", ""])


def parse_bias_levels(log, vdd):
    """(pg, n1) V from the log line 'bias_op_levels = PG N1'; SimulationError on a missing,
    repeated or garbled line or a level outside 0 .. vdd."""
    m = re.findall(r"^bias_op_levels = (\S+) (\S+)\s*$", log, re.M)
    if len(m) != 1:
        raise SimulationError("bias operating point: %d level lines" % len(m))
    try:
        pg, n1 = float(m[0][0]), float(m[0][1])
    except ValueError:
        raise SimulationError("bias operating point: can't read %r" % (m[0],))
    if not (0.0 < n1 < vdd and 0.0 < pg < vdd):
        raise SimulationError("bias operating point: pg %g, n1 %g V outside 0 .. %g V"
                              % (pg, n1, vdd))
    return pg, n1


def bias_levels(c, netlist_path, cell="bias"):
    """The bias cell's (pg, n1) at this corner for NETLIST_PATH (its subckt CELL), from
    bias_op_deck run once in the run's own folder c["dir"] (each netlist and cell its own run,
    named bias_op_K)."""
    key = (str(c["dir"]), str(c["header"]), str(netlist_path), str(cell))
    with _BIAS_LOCK:
        if key in _BIAS_LEVELS:
            return _BIAS_LEVELS[key]
        name = "bias_op_%d" % len(_BIAS_LEVELS)
        log = run(c["dir"], name, bias_op_deck(c, netlist_path, cell), 0)
        _BIAS_LEVELS[key] = parse_bias_levels(log, c["vdd"])
        return _BIAS_LEVELS[key]


class SimulationError(RuntimeError):
    """A simulation that failed or left no usable result."""


# The wire-load switch. Each bench command of signoff/rudi.toml starts with
# `RUDI_WIRES=$wires`, and signoff puts there its [vars] entry `wires` (1, or what
# `signoff run signoff/rudi.toml -D wires=2` gives). corner() multiplies the corner's cwire by it
# in a copy of the corner's header (WIRED_HEADER in the bench's run folder) and hands the benches
# that copy, so that every {cwire} of every deck (the cells', the macro's, the drivers' and loads',
# the benches' own) takes the factor, and nothing else changes. Unset is an error: a bench run
# without the switch must not silently run at some factor.
WIRES_VAR = "RUDI_WIRES"
WIRED_HEADER = "header_wires.spice"
_CWIRE_LINE = re.compile(r"(\s*\.param\s+cwire\s*=\s*)(\S+?)(\s*)", re.I)


def wire_factor(text=None):
    """The wire-load factor: TEXT, or $RUDI_WIRES when TEXT is None. A plain positive decimal
    number (1, 2, 1.5); anything else (unset, empty, 0, a sign, an exponent, a unit, nan) raises
    SimulationError."""
    if text is None:
        text = os.environ.get(WIRES_VAR)
        if text is None:
            raise SimulationError("%s unset: run the bench through signoff/rudi.toml, whose bench "
                                  "commands set it from [vars] wires" % WIRES_VAR)
    if not re.fullmatch(r"(?:\d+\.?\d*|\.\d+)", text):
        raise SimulationError("%s=%r is not a plain positive number" % (WIRES_VAR, text))
    factor = float(text)
    if not factor > 0:
        raise SimulationError("%s=%r: the factor must be above 0" % (WIRES_VAR, text))
    return factor


def wired_header(text, factor):
    """(new text, cwire as given, cwire multiplied): the header TEXT with its one line
    `.param cwire=VALUE` carrying VALUE * FACTOR, every other line as it was, and one comment line
    added at the end that names the factor. A header with no cwire line, with more than one line
    that names cwire, or whose cwire line is not of that form, raises SimulationError."""
    lines = text.split("\n")
    named = [k for k, line in enumerate(lines) if re.search(r"\bcwire\b", line, re.I)]
    if not named:
        raise SimulationError("the corner's header sets no cwire")
    if len(named) > 1:
        raise SimulationError("the corner's header names cwire on %d lines" % len(named))
    k = named[0]
    m = _CWIRE_LINE.fullmatch(lines[k])
    if not m:
        raise SimulationError("the header's cwire line is not `.param cwire=VALUE`: %r" % lines[k])
    try:
        given = spice_number(m.group(2))
    except ValueError as e:
        raise SimulationError("the header's cwire: %s" % e)
    if not given > 0:
        raise SimulationError("the header's cwire is %g" % given)
    value = given * factor
    lines[k] = m.group(1) + ("%.12g" % value) + m.group(3)
    if lines and lines[-1] == "":
        lines.pop()
    lines.append("* wire loads x%g (%s, benches/spice.py): cwire %.12g -> %.12g" % (
        factor, WIRES_VAR, given, value))
    return "\n".join(lines) + "\n", given, value


def corner():
    """The corner's files and figures as signoff sets them for a command bench, with the wire-load
    switch applied: c["header"] is the run folder's WIRED_HEADER (the corner's header with cwire
    multiplied by wire_factor()), c["cwire"] the multiplied value, c["wires"] the factor and
    c["corner_header"] the header as signoff wrote it."""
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
    factor = wire_factor()
    c["corner_header"] = c["header"]
    c["header"] = str(write_wired_header(c["header"], c["dir"], factor, c["cwire"]))
    c["cwire"] *= factor
    c["wires"] = factor
    return c


def write_wired_header(header, folder, factor, cwire=None):
    """Write FOLDER/WIRED_HEADER from the header file HEADER with cwire multiplied by FACTOR
    (wired_header) and return its path. CWIRE, when given (the corner's SIGNOFF_CWIRE), must be
    the header's own cwire. Written whole and renamed, so that a run starting meanwhile never reads
    half of it."""
    text, given, _ = wired_header(pathlib.Path(header).read_text(), factor)
    if cwire is not None and not math.isclose(given, cwire, rel_tol=1e-9, abs_tol=0.0):
        raise SimulationError("the header's cwire %g is not the corner's %g" % (given, cwire))
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / WIRED_HEADER
    with _INIT_LOCK:
        if not (out.exists() and out.read_text() == text):
            tmp = folder / (WIRED_HEADER + ".%d.%d" % (os.getpid(), threading.get_ident()))
            tmp.write_text(text)
            os.replace(tmp, out)
    return out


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


# The folder of the ngspice slots, inside the run's own build folder (run_folder).
SLOTS_FOLDER = "ngspice-slots"
# signoff's mark in the folder of each of its runs (build/signoff/NAME or --out): written at the
# run's start, before any bench, and held for the whole run (report.json comes only at its end)
SIGNOFF_MARK = ".signoff"


def run_folder(signoff_dir=None, own=None):
    """The folder whose slots a run shares: under signoff (SIGNOFF_DIR, or signoff_dir, given)
    the signoff run's own folder, which every bench of one `signoff run` (or `signoff sim`)
    shares: the outermost folder above SIGNOFF_DIR that holds signoff's mark (SIGNOFF_MARK), so
    that a fault's run, which signoff makes with its --out inside the main run's folder
    (faults/NAME/run), shares the main run's slots; without a mark, the build/signoff/NAME
    folder above SIGNOFF_DIR; else SIGNOFF_DIR itself. Outside signoff, the bench's own folder
    `own`. Raises SimulationError when there is neither."""
    d = os.environ.get("SIGNOFF_DIR") if signoff_dir is None else signoff_dir
    if d:
        here = pathlib.Path(d).resolve()
        chain = [here] + list(here.parents)
        marked = [q for q in chain if (q / SIGNOFF_MARK).is_file()]
        if marked:
            return marked[-1]
        for q in chain:
            if q.parent.name == "signoff" and q.parent.parent.name == "build":
                return q
        return here
    if own is None:
        raise SimulationError("no run folder for the ngspice slots (SIGNOFF_DIR unset and no "
                              "bench folder given)")
    return pathlib.Path(own).resolve()


# Slot priority levels: a waiting run of a higher level goes before every run of a lower level;
# within a level the runs go in the order in which they began to wait (near first come, first
# served: the cores() earliest waiters of the level try for each free slot). PRIORITY_LOOP: the
# loop bench's runs (its closed-loop pass is CI's longest chain and the last to end). Before the
# order, a free slot went to whichever waiter polled first: in the clean-clone CI run of commit
# 4c4b9bc the model bench's band 2 tuning curve, which its VCO noise runs wait for, waited 14.5
# minutes for a slot while later runs went (docs/notes/slot-order.md).
PRIORITY_NONE = 0
PRIORITY_LOOP = 1


def priority_level(priority):
    """The slot level of a run's priority: True (or PRIORITY_LOOP) the loop's, False, None (or
    PRIORITY_NONE) none. Raises ValueError for anything else."""
    if priority is True or priority is False or priority is None:
        return PRIORITY_LOOP if priority else PRIORITY_NONE
    if isinstance(priority, int) and priority in (PRIORITY_NONE, PRIORITY_LOOP):
        return priority
    raise ValueError("slot priority %r: not True, False, None, PRIORITY_NONE or PRIORITY_LOOP"
                     % (priority,))


class _Slot:
    """One of cores() ngspice slots of a run: an flock on a file in the run's own build folder
    (run_folder: the signoff run's folder, shared by every bench of that run and its faults'
    runs; outside signoff the bench's own folder), so that no more ngspice runs of one run go at
    once than there are cores, however many benches signoff starts together, and a run never
    waits on the ngspice of another copy of the project or of another run. The lock goes with the
    process, so a bench that dies frees its slot.

    priority: the run's level (priority_level: True is the loop's). While a run waits it keeps a
    marker file, wait.LEVEL.ARRIVAL.PID.THREAD (ARRIVAL: time.time_ns() when it began to wait),
    in the folder. A run tries for a free slot only when no live marker has a higher level and
    fewer than cores() live markers of its own level arrived before it; markers of processes that
    are gone, and garbled ones, are removed. Without the order, slots went to whichever waiter
    polled first: a run could wait behind dozens of later ones.

    where: the bench's own folder (run() passes its run folder), used outside signoff."""

    POLL_S = 0.2

    def __init__(self, priority=False, where=None):
        self.fd = None
        self.level = priority_level(priority)
        self.where = where

    @staticmethod
    def folder(where=None):
        """The slots' folder (made if missing): SLOTS_FOLDER in run_folder(own=where)."""
        f = run_folder(own=where) / SLOTS_FOLDER
        f.mkdir(parents=True, exist_ok=True)
        return f

    @staticmethod
    def waiters(folder):
        """The live waiting runs' markers as (level, arrival, name), removing those of processes
        that are gone and any marker whose name does not parse."""
        out = []
        for m in folder.glob("wait.*"):
            parts = m.name.split(".")
            try:
                if len(parts) != 5:
                    raise ValueError(m.name)
                level, arrival, pid = int(parts[1]), int(parts[2]), int(parts[3])
                int(parts[4])
                os.kill(pid, 0)
            except ProcessLookupError:
                m.unlink(missing_ok=True)
                continue
            except ValueError:
                m.unlink(missing_ok=True)
                continue
            except PermissionError:
                pass                           # another user's live process: it waits
            out.append((level, arrival, m.name))
        return out

    @classmethod
    def priority_waiting(cls, folder, level=PRIORITY_NONE):
        """True when a live run of a level above LEVEL waits for a slot (stale markers removed)."""
        return any(lv > level for lv, _, _ in cls.waiters(folder))

    def may_try(self, folder, me):
        """Whether this waiter (its marker's (level, arrival, name)) may try for a free slot: no
        live waiter of a higher level, and fewer than cores() of its level ahead of it."""
        ahead = 0
        for lv, arr, name in self.waiters(folder):
            if lv > self.level:
                return False
            if lv == self.level and (arr, name) < (me[1], me[2]):
                ahead += 1
        return ahead < cores()

    def __enter__(self):
        folder = self.folder(self.where)
        n = cores()
        arrival = time.time_ns()
        name = "wait.%d.%d.%d.%d" % (self.level, arrival, os.getpid(), threading.get_ident())
        marker = folder / name
        marker.write_text("")
        me = (self.level, arrival, name)
        try:
            while True:
                if self.may_try(folder, me):
                    for k in range(n):
                        fd = os.open(folder / ("slot%d" % k), os.O_RDWR | os.O_CREAT, 0o600)
                        try:
                            fcntl.flock(fd, fcntl.LOCK_EX | fcntl.LOCK_NB)
                        except BlockingIOError:
                            os.close(fd)
                            continue
                        self.fd = fd
                        return self
                time.sleep(self.POLL_S)
        finally:
            marker.unlink(missing_ok=True)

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


_PRIORITY = [PRIORITY_NONE]


# The scheduling niceness of a run at the loop's level (PRIORITY_LOOP): the loop bench's ngspice runs (its closed-loop
# pass is CI's longest chain and the last to end) also go before the other benches' processes for
# the CPU, not only for a slot. In the clean-clone CI run of commit 3c4ab0c (8 cores) the three
# loop benches' pass 2 ran at about 75 % of a core beside the flow (8 threads), the logic bench
# and the block benches, and all three passed their 50 minutes (ss_hot with 98.7 % of its
# transient done). Lowering the niceness needs the right to do it (CI runs as root); without it
# the run goes at the default and says so in its log.
PRIORITY_NICE = -5


def _nice_priority():
    """In the child before exec: lower its niceness by PRIORITY_NICE's amount, where allowed."""
    try:
        os.nice(PRIORITY_NICE)
    except OSError:
        pass


def set_priority(flag):
    """Give every later run() of this process slot priority (or take it away): FLAG is True or
    PRIORITY_LOOP (the loop's level), False or PRIORITY_NONE (priority_level). The loop bench sets
    it for all its runs, the block functions of other benches that it calls included."""
    _PRIORITY[0] = priority_level(flag)


# The operating point: ngspice prints this line when the operating point of a deck's first
# analysis fails (after its own gmin and source stepping and its transient operating point).
OP_FAILED = "the operating point could not be simulated successfully"


def op_retry_decks(deck):
    """[(label, deck), ...]: the decks run() tries in turn, after DECK as written, when its
    operating point fails: `.option noopiter` (straight to gmin stepping) added under the title
    line, then, where DECK has .nodeset lines, the deck without them, and both. The circuit and
    its analyses are DECK's in every one: only Newton's first guess and path move, and a
    solution found is one of the circuit's. (The bias cell is a weak-inversion loop beside large
    blocks; in the clean-clone CI run of commit 8bac80a the operating points of a pump deck and a
    VCO noise deck failed at ff_cold as written: the first converged with noopiter, the second
    without its nodeset: docs/notes/bias-startup-nodes.md.)"""
    lines = deck.split("\n")
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith("."):
        raise SimulationError("a deck needs a title line, not %r" % (lines[:1],))

    def noop(ls):
        return "\n".join(ls[:1] + [".option noopiter"] + ls[1:])
    out = [("noopiter", noop(lines))]
    nons = [x for x in lines if not x.strip().lower().startswith(".nodeset")]
    if len(nons) != len(lines):
        out += [("no nodeset", "\n".join(nons)), ("noopiter, no nodeset", noop(nons))]
    return out


def _ngspice(folder, path, log, level):
    """One ngspice run of PATH in FOLDER into LOG under a slot of LEVEL: (exit code, CPU s,
    niceness or None)."""
    renice = level == PRIORITY_LOOP           # the CPU too: the loop's runs alone
    with _Slot(level, folder), open(log, "w") as out:
        proc = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT,
                                preexec_fn=_nice_priority if renice else None)
        nice = os.getpriority(os.PRIO_PROCESS, proc.pid) if renice else None
        _, status, usage = os.wait4(proc.pid, 0)
    return os.waitstatus_to_exitcode(status), usage.ru_utime + usage.ru_stime, nice


def run(folder, name, deck, max_points=None, priority=None):
    """Write NAME.sp in FOLDER, run ngspice on it there and return its log; raise on failure
    (a non-zero exit, or any of FAILURE_WORDS in the log). The log ends with the run's ngspice
    CPU time (user + sys), "spice.run: ngspice cpu_s = S" (cpu_seconds() reads it).

    max_points: the step-count guard, the most time points the transient may take (ngspice's
    `stop after N`, put before the .control block's run). None: the default from the deck's
    .tran line (default_max_points), for decks with a .control block; 0: no guard (only for a
    deck with no transient). A run the guard stops fails.
    A run whose operating point fails (OP_FAILED in its log) is run again with each of
    op_retry_decks(deck) in turn, until one converges: its log is then NAME.log, it says which
    deck it took, each failed log is kept as NAME.opK.log, and the CPU time is every attempt's.
    A run that fails in every one fails.
    The run waits for one of its run's ngspice slots (_Slot, in the signoff run's folder, else
    in FOLDER); priority: its level (priority_level; None: as set_priority set it for the
    process), before the runs of lower levels for a slot; at the loop's level (True,
    PRIORITY_LOOP) also, with its niceness lowered by PRIORITY_NICE's amount where allowed, for
    the CPU."""
    folder = pathlib.Path(folder)
    write_spiceinit(folder)
    if max_points is None:
        has_control = any(l.strip().lower().startswith(".control") for l in deck.splitlines())
        max_points = default_max_points(deck) if has_control else None
    if max_points:
        deck = guard_deck(deck, max_points)
    path = folder / (name + ".sp")
    log = folder / (name + ".log")
    level = priority_level(_PRIORITY[0] if priority is None else priority)
    attempts = [("as written", deck)]
    cpu_total, k, taken = 0.0, 0, None
    while True:
        label, d = attempts[k]
        path.write_text(d)
        rc, cpu, nice = _ngspice(folder, path, log, level)
        cpu_total += cpu
        low = log.read_text(errors="replace").lower()
        bad = [w for w in FAILURE_WORDS if w in low]
        if rc == 0 and not bad:
            taken = label
            break
        if OP_FAILED not in low:
            break
        if k == 0:
            attempts += op_retry_decks(deck)
        if k + 1 >= len(attempts):
            break
        os.replace(log, folder / ("%s.op%d.log" % (name, k)))
        k += 1
    with open(log, "a") as out:
        if k > 0:
            out.write("\nspice.run: the operating point failed with the deck %s; this run's deck: "
                      "%s%s\n" % ("; ".join("%s (%s.op%d.log)" % (attempts[j][0], name, j)
                                             for j in range(k)),
                                   attempts[k][0], "" if taken else ", which failed too"))
        if nice is not None:
            out.write("\nspice.run: priority run, niceness %d\n" % nice)
        out.write("\nspice.run: ngspice cpu_s = %.2f\n" % cpu_total)
    text = log.read_text(errors="replace")
    if taken is None:
        low = text.lower()
        bad = [w for w in FAILURE_WORDS if w in low]
        raise SimulationError("%s: ngspice exit %d%s; see %s" % (
            name, rc, (", log says " + ", ".join(bad)) if bad else "", log))
    return text


def transient_iterations(log_text):
    """The transient's Newton iterations from ngspice's accounting line
    ("Transient iterations = N", printed by .option acct or rusage), or None when the log has no
    such line or its count does not parse: a count for the CPU studies, never a row's figure."""
    import re as _re
    m = _re.search(r"^Transient iterations = ([0-9]+)\s*$", log_text, _re.M)
    return int(m.group(1)) if m else None


def cpu_seconds(log_text):
    """The ngspice CPU time (user + sys, s) that run() wrote at the end of a log."""
    import re as _re
    m = _re.search(r"spice\.run: ngspice cpu_s = ([0-9.]+)", log_text)
    if not m:
        raise SimulationError("no CPU time in the log")
    return float(m.group(1))
