"""The build backend of the loop model's package (PEP 517; pyproject.toml names it).

It needs nothing outside the Python standard library (3.11: tomllib), so `pip install .` builds
the package without fetching a build tool. It reads pyproject.toml: [project] (name, version,
description, requires-python, dependencies, scripts) and [tool.rudi-build] (the one package and
its data files, as globs inside the package), and writes:
  build_wheel     a pure-Python wheel: the package's .py files, its data files (the parameter
                  files per corner, model/params/*.json), and its .dist-info (METADATA, WHEEL,
                  entry_points.txt, RECORD with sha256 hashes)
  build_sdist     a .tar.gz of pyproject.toml, README.md, this file and the package
  build_editable  a wheel whose .pth file puts the checkout on sys.path (`pip install -e .`)
"""
import base64
import hashlib
import io
import pathlib
import tarfile
import time
import tomllib
import zipfile

ROOT = pathlib.Path(__file__).resolve().parents[1]
BACKEND = pathlib.Path(__file__).resolve().relative_to(ROOT).as_posix()


def _config():
    cfg = tomllib.loads((ROOT / "pyproject.toml").read_text())
    proj, tool = cfg["project"], cfg["tool"]["rudi-build"]
    return proj, tool["package"], list(tool.get("data", []))


def _dist(proj):
    """The distribution's name as wheel and sdist file names spell it (rudi_model)."""
    return proj["name"].replace("-", "_").replace(".", "_")


def _files(package, data):
    """(path relative to ROOT) of every file of the package: its .py files and its data."""
    base = ROOT / package
    out = {p for p in base.rglob("*.py") if "__pycache__" not in p.parts}
    for pattern in data:
        got = [p for p in base.glob(pattern) if p.is_file()]
        if not got:
            raise FileNotFoundError("package data %s/%s: no file matches" % (package, pattern))
        out.update(got)
    return sorted(p.relative_to(ROOT).as_posix() for p in out)


def _metadata(proj):
    lines = ["Metadata-Version: 2.1", "Name: %s" % proj["name"], "Version: %s" % proj["version"]]
    if "description" in proj:
        lines.append("Summary: %s" % proj["description"])
    if "requires-python" in proj:
        lines.append("Requires-Python: %s" % proj["requires-python"])
    lines += ["Requires-Dist: %s" % d for d in proj.get("dependencies", [])]
    return "\n".join(lines) + "\n"


def _entry_points(proj):
    scripts = proj.get("scripts", {})
    if not scripts:
        return None
    return "[console_scripts]\n" + "".join("%s = %s\n" % kv for kv in scripts.items())


def _write_wheel(directory, proj, members):
    """members: [(name in the wheel, bytes)]; adds the .dist-info and RECORD."""
    dist = _dist(proj)
    info = "%s-%s.dist-info" % (dist, proj["version"])
    members = list(members)
    members.append((info + "/METADATA", _metadata(proj).encode()))
    members.append((info + "/WHEEL", ("Wheel-Version: 1.0\nGenerator: %s\nRoot-Is-Purelib: "
                                      "true\nTag: py3-none-any\n" % BACKEND).encode()))
    ep = _entry_points(proj)
    if ep:
        members.append((info + "/entry_points.txt", ep.encode()))
    record = []
    for name, data in members:
        digest = base64.urlsafe_b64encode(hashlib.sha256(data).digest()).rstrip(b"=").decode()
        record.append("%s,sha256=%s,%d" % (name, digest, len(data)))
    record.append("%s/RECORD,," % info)
    members.append((info + "/RECORD", ("\n".join(record) + "\n").encode()))
    wheel = "%s-%s-py3-none-any.whl" % (dist, proj["version"])
    with zipfile.ZipFile(pathlib.Path(directory) / wheel, "w", zipfile.ZIP_DEFLATED) as z:
        for name, data in members:
            zi = zipfile.ZipInfo(name, date_time=(2020, 1, 1, 0, 0, 0))
            zi.external_attr = 0o644 << 16
            z.writestr(zi, data, zipfile.ZIP_DEFLATED)
    return wheel


def get_requires_for_build_wheel(config_settings=None):
    return []


def get_requires_for_build_sdist(config_settings=None):
    return []


def get_requires_for_build_editable(config_settings=None):
    return []


def build_wheel(wheel_directory, config_settings=None, metadata_directory=None):
    proj, package, data = _config()
    return _write_wheel(wheel_directory, proj,
                        [(f, (ROOT / f).read_bytes()) for f in _files(package, data)])


def build_editable(wheel_directory, config_settings=None, metadata_directory=None):
    proj, _, _ = _config()
    return _write_wheel(wheel_directory, proj,
                        [("%s.pth" % _dist(proj), (str(ROOT) + "\n").encode())])


def build_sdist(sdist_directory, config_settings=None):
    proj, package, data = _config()
    top = "%s-%s" % (_dist(proj), proj["version"])
    name = top + ".tar.gz"
    files = ["pyproject.toml", "README.md", BACKEND] + _files(package, data)
    with tarfile.open(pathlib.Path(sdist_directory) / name, "w:gz") as t:
        for f in files:
            t.add(ROOT / f, arcname="%s/%s" % (top, f))
        pkg_info = _metadata(proj).encode()
        ti = tarfile.TarInfo("%s/PKG-INFO" % top)
        ti.size, ti.mtime = len(pkg_info), int(time.time())
        t.addfile(ti, io.BytesIO(pkg_info))
    return name
