"""What the sign-off command gives a command bench, and the figures a bench prints.

signoff runs a command bench from the project's root with SIGNOFF_HEADER (models,
temperature, corner parameters), SIGNOFF_NETLIST (the leaf cells), SIGNOFF_DIR (the run
folder), SIGNOFF_VDD, SIGNOFF_CORNER and the corner's other parts (SIGNOFF_TEMP,
SIGNOFF_PROCESS, SIGNOFF_SEED, SIGNOFF_<PARAMETER>) set. Env reads them once, refuses to
start when one it needs is missing, and collects the figures that the bench prints as
`name = number` lines (what signoff judges) for the bench's figures file.
"""
import json
import os


class EnvError(SystemExit):
    """The bench was not started as signoff starts it (a variable or a file is missing)."""


NEEDED = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
# The project's channel: the lane's benches read it unless a mode is given another one.
CHANNEL = "channel/channel.sp"


class Env:
    """The corner and the files of one run of a command bench (mode: its name in messages)."""

    def __init__(self, mode="bench", environ=None, root=None):
        e = os.environ if environ is None else environ
        self.mode = mode
        missing = [k for k in NEEDED if not e.get(k)]
        if missing:
            raise EnvError("notar.bench --mode %s: %s not set (run it through signoff)"
                           % (mode, ", ".join(missing)))
        self.header = e["SIGNOFF_HEADER"]
        self.netlist = e["SIGNOFF_NETLIST"]
        self.dir = e["SIGNOFF_DIR"]
        try:
            self.vdd = float(e["SIGNOFF_VDD"])
        except ValueError:
            raise EnvError("notar.bench --mode %s: SIGNOFF_VDD is not a number: %r"
                           % (mode, e["SIGNOFF_VDD"]))
        self.corner = e["SIGNOFF_CORNER"]
        self.temp = _number_or_none(e.get("SIGNOFF_TEMP"))
        self.process = e.get("SIGNOFF_PROCESS", "")
        self.seed = e.get("SIGNOFF_SEED", "")
        self.cwire = e.get("SIGNOFF_CWIRE", "")
        self.root = os.path.abspath(root or os.getcwd())
        self.channel = CHANNEL
        self.figures = {}
        for f in (self.header, self.netlist):
            if not os.path.exists(f):
                raise EnvError("notar.bench --mode %s: %s is missing" % (mode, f))
        if not os.path.isdir(self.dir):
            raise EnvError("notar.bench --mode %s: run folder %s is missing" % (mode, self.dir))

    def path(self, rel):
        """A project file by its path from the root (an absolute path is taken as it is)."""
        p = os.path.join(self.root, rel)
        if not os.path.exists(p):
            raise EnvError("notar.bench --mode %s: %s is missing" % (self.mode, p))
        return p

    def channel_path(self):
        return self.path(self.channel)

    def out(self, name):
        """A file in the run folder."""
        return os.path.join(self.dir, name)

    def say(self, name, value, fmt="%.6g"):
        """Print a figure as signoff reads it, and keep it for the figures file."""
        self.figures[name] = value
        print(("%s = " + fmt) % (name, value), flush=True)

    @staticmethod
    def note(text):
        print("# " + text, flush=True)

    def write_figures(self):
        """The figures printed so far, as <mode>_figures.json in the run folder."""
        path = self.out("%s_figures.json" % self.mode)
        with open(path, "w") as f:
            json.dump(self.figures, f, indent=1)
        return path


def _number_or_none(s):
    try:
        return float(s)
    except (TypeError, ValueError):
        return None
