"""Study switches and sign-off: one rule for every bench.

A study switch is a setting (an environment variable, an option) that makes a bench run other
than as the sign-off judges it: fewer runs, other frequencies, other parallelism, a stand-in
block. Study runs set them outside signoff; under signoff (SIGNOFF_DIR set, as signoff sets it for every
command bench) a bench refuses to run with any of them, so that no sign-off figure comes from a
study setting. benches/loop.py (RUDI_BEHAVIOURAL, RUDI_LOOP_*), benches/logic.py (RUDI_CASES),
benches/mmd.py (MMD_FREQS_GHZ, MMD_JOBS) and benches/noise_vco.py (VCO_BAND, VCO_VCTRL) refuse
them through refuse_under_signoff; benches/model.py refuses its --params (a study on a committed
parameter file) itself, with SIGNOFF_DIR set."""
import os

MESSAGE = "study settings under signoff (SIGNOFF_DIR is set)"


class StudyRefused(RuntimeError):
    """A study switch set in a run under signoff."""


def set_switches(names, environ=None, prefixes=()):
    """The study switches set in ENVIRON (default os.environ), sorted: each of NAMES present
    (set to anything, even empty) and every variable that starts with one of PREFIXES."""
    env = os.environ if environ is None else environ
    return sorted(k for k in env if k in set(names) or any(k.startswith(p) for p in prefixes))


def refuse_under_signoff(names=(), environ=None, prefixes=(), extra=()):
    """Raise StudyRefused when SIGNOFF_DIR is set (non-empty) in ENVIRON and any study switch is
    set: the variables of set_switches(NAMES, ENVIRON, PREFIXES) and the EXTRA settings given
    (e.g. an option, as text). Returns the switches set (none refused outside signoff)."""
    env = os.environ if environ is None else environ
    found = set_switches(names, env, prefixes) + [x for x in extra if x]
    if found and env.get("SIGNOFF_DIR"):
        raise StudyRefused("%s: %s; a sign-off figure never comes from a study setting" % (
            MESSAGE, ", ".join(found)))
    return found
