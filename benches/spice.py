"""Running ngspice from a signoff command bench: the corner's header and netlist, a run folder,
one thread a run, and a log that is read, not trusted by its exit code alone."""
import fcntl
import os
import pathlib
import subprocess
import tempfile
import threading
import time

_INIT_LOCK = threading.Lock()

ROOT = pathlib.Path(__file__).resolve().parents[1]

# ngspice can abort a transient and still exit 0: these words in a log void the run. (A
# "singular matrix" warning at the first operating point, which gmin stepping then resolves, is
# not among them: the kit's floating internal nodes give it on every deck.)
FAILURE_WORDS = ("Timestep too small", "run simulation(s) aborted", "Error", "error:",
                 "could not find", "unknown subckt", "Unknown model", "mismatched XSPICE",
                 "Unable to open")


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


def run(folder, name, deck):
    """Write NAME.sp in FOLDER, run ngspice on it there and return its log; raise on failure.
    The run waits for one of the machine's ngspice slots (_Slot)."""
    folder = pathlib.Path(folder)
    write_spiceinit(folder)
    path = folder / (name + ".sp")
    path.write_text(deck)
    log = folder / (name + ".log")
    with _Slot(), open(log, "w") as out:
        proc = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=out,
                              stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    bad = [w for w in FAILURE_WORDS if w in text]
    if proc.returncode != 0 or bad:
        raise SimulationError("%s: ngspice exit %d%s; see %s" % (
            name, proc.returncode, (", log says " + ", ".join(bad)) if bad else "", log))
    return text
