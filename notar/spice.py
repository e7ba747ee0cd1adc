"""Running ngspice and reading what it wrote.

A run that ngspice aborts, or whose log shows an error, raises SpiceError; so does an
output file that is missing, empty, short of columns or holds a field that is not a number.
Nothing here returns a default in place of a value that could not be read.
"""
import os
import re
import subprocess

import numpy as np


class SpiceError(RuntimeError):
    """A simulation failed or its output could not be read."""


# Lines of an ngspice log that void a run (ngspice 45 may exit 0 after an abort).
_FATAL = re.compile(
    r"(^|\s)(error|fatal|aborted|abort|singular matrix|timestep too small|"
    r"no convergence|simulation interrupted|cannot recover|too many iterations without convergence)",
    re.IGNORECASE)
# Lines that contain a fatal word but are harmless notices of the model files.
_HARMLESS = re.compile(r"unrecognized parameter|model issue|warning", re.IGNORECASE)


def check_log(text, name="ngspice"):
    """Raise SpiceError when an ngspice log reports a failure."""
    for line in text.splitlines():
        if _FATAL.search(line) and not _HARMLESS.search(line):
            raise SpiceError("%s: %s" % (name, line.strip()))


def run(deck_path, workdir, timeout_steps=None, env=None):
    """Run `ngspice -b deck` in `workdir` on one thread; return the log text.

    One thread: the sign-off command's .spiceinit (SPICE_USERINIT_DIR) sets num_threads=1;
    where none is set, a .spiceinit is written in `workdir` that does.
    """
    e = dict(os.environ if env is None else env)
    if not e.get("SPICE_USERINIT_DIR"):
        init = os.path.join(workdir, ".spiceinit")
        if not os.path.exists(init):
            pdk = e.get("PDK_ROOT", "/opt/pdk")
            with open(init, "w") as f:
                f.write("set num_threads=1\nset ng_nomodcheck\n")
                f.write("osdi %s/asap7/models/osdi/bsimcmg.osdi\n" % pdk)
    log_path = os.path.splitext(deck_path)[0] + ".log"
    with open(log_path, "w") as log:
        p = subprocess.run(["ngspice", "-b", deck_path], cwd=workdir, stdout=log,
                           stderr=subprocess.STDOUT, env=e)
    with open(log_path) as f:
        text = f.read()
    if p.returncode != 0:
        raise SpiceError("ngspice exited %d on %s (log %s)" % (p.returncode, deck_path, log_path))
    check_log(text, os.path.basename(deck_path))
    return text


def read_wrdata(path, ncols=None):
    """Read an ngspice `wrdata` file written with `set wr_singlescale` and `set wr_vecnames`.

    Returns (names, array) with array shaped (rows, columns), the scale first.
    Raises SpiceError on a missing or empty file, a header that does not match the rows,
    a field that is not a number, or fewer than `ncols` columns.
    """
    if not os.path.exists(path):
        raise SpiceError("missing ngspice output %s" % path)
    with open(path) as f:
        lines = [ln for ln in f.read().splitlines() if ln.strip()]
    if len(lines) < 3:
        raise SpiceError("ngspice output %s holds %d lines, too few" % (path, len(lines)))
    names = lines[0].split()
    if any(_is_number(n) for n in names):
        raise SpiceError("ngspice output %s has no header of vector names" % path)
    rows = []
    for i, ln in enumerate(lines[1:], start=2):
        fields = ln.split()
        if len(fields) != len(names):
            raise SpiceError("%s line %d: %d fields, header has %d" % (path, i, len(fields), len(names)))
        try:
            rows.append([float(x) for x in fields])
        except ValueError:
            raise SpiceError("%s line %d: not a number: %r" % (path, i, ln))
    a = np.array(rows)
    if not np.all(np.isfinite(a)):
        raise SpiceError("%s holds a value that is not finite" % path)
    if ncols is not None and a.shape[1] < ncols:
        raise SpiceError("%s has %d columns, %d expected" % (path, a.shape[1], ncols))
    return names, a


def column(names, a, name):
    """The column of vector `name` (case-insensitive); raises SpiceError if absent."""
    low = [n.lower() for n in names]
    if name.lower() not in low:
        raise SpiceError("vector %s not in output (has %s)" % (name, ", ".join(names[:12])))
    return a[:, low.index(name.lower())]


def _is_number(s):
    try:
        float(s)
        return True
    except ValueError:
        return False


_FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")


def figures(text):
    """The `name = number` lines of a log, as a dict."""
    out = {}
    for ln in text.splitlines():
        m = _FIGURE.match(ln)
        if m:
            out[m.group(1)] = float(m.group(2))
    return out
