#!/usr/bin/env python3
"""Copy the loop model's parameter files that bench `model` wrote in one whole run into
model/params/, each with the run named in it.

    python3 benches/params_from_run.py RUN_FOLDER "RUN NAME"      (make params-run RUN=... COMMIT=...)

RUN_FOLDER is the run's build folder (build/signoff/rudi-w1 of a CI clone); bench model wrote
RUN_FOLDER/spec/model/CORNER/model/params/CORNER.json at each corner (benches/model.py). Each file
is read and checked by the model package's own reader (model/cli.py load: JSON, then
model/loop.py check_params), given a
key "run" (RUN NAME, e.g. "clean-clone CI run of commit 411a474") and written to
model/params/CORNER.json in the layout benches/model.py writes. Nothing else in it changes.

It refuses (exit 1, nothing written) when a corner's file is missing, is not JSON, fails the
check, or names another corner or another generator than benches/model.py, and when the run
folder's name gives another wire-load factor than 1 (signoff/rudi.toml names each run rudi-wN for
its factor N; the committed files are at the corners' own wire loads, model/params/README.md).
The files themselves carry no factor, so a folder renamed by hand would not be caught.
"""
import json
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import cli  # noqa: E402

CORNERS = ("tt", "ss_hot", "ff_cold")
GENERATOR = "benches/model.py"


class Refused(RuntimeError):
    pass


def read_run(run, corners=CORNERS):
    """{corner: parameter dict} from RUN/spec/model/CORNER/model/params/CORNER.json."""
    run = pathlib.Path(run)
    m = re.search(r"-w([0-9.]+)$", run.resolve().name)
    if m and float(m.group(1)) != 1:
        raise Refused("%s: a run at %sx wire loads" % (run, m.group(1)))
    out = {}
    for c in corners:
        path = run / "spec" / "model" / c / "model" / "params" / ("%s.json" % c)
        try:
            p = cli.load(path)       # the package's reader: JSON, then loop.check_params
        except ValueError as e:
            raise Refused(str(e))
        if p.get("corner") != c:
            raise Refused("%s: names corner %r" % (path, p.get("corner")))
        if p.get("generator") != GENERATOR:
            raise Refused("%s: generator %r, not %s" % (path, p.get("generator"), GENERATOR))
        out[c] = p
    return out


def named(p, name):
    """P with "run": NAME after its "source" key (a new dict; the order of the rest kept)."""
    if not isinstance(name, str) or not name.strip():
        raise Refused("the run needs a name")
    q = {}
    for k, v in p.items():
        if k == "run":
            continue
        q[k] = v
        if k == "source":
            q["run"] = name.strip()
    if "run" not in q:
        q["run"] = name.strip()
    return q


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    try:
        files = read_run(argv[0])
        texts = {c: json.dumps(named(p, argv[1]), indent=1) + "\n" for c, p in files.items()}
    except Refused as e:
        print("error: %s" % e, file=sys.stderr)
        return 1
    for c, text in texts.items():
        (ROOT / "model" / "params" / ("%s.json" % c)).write_text(text)
        print("model/params/%s.json from %s (%s)" % (c, argv[0], argv[1]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
