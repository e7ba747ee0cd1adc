"""The wire loads of the blocks: every local net of every subcircuit in circuits/ carries a
capacitor to {cwire}, the corner parameter that the layout step doubles.

On ASAP7 nothing analog is drawn: the layout step is every local net's wire load (cwire,
0.15 fF at each corner) and its doubling. A net whose wire load is left out, or written as a
number, does not move when cwire is doubled, so the doubled-wire run would not show it. This
module reads the SPICE of every block file and says which nets break the rule.

What it reads (ngspice's syntax): comment lines (`*`), inline comments (`;`, ` $`, `//`),
continuation lines (`+`), any case; `.subckt NAME PORTS [params: | key=value ...]` to `.ends`;
elements R, C, L, D, V, I (two nodes), M, N (BSIM-CMG devices) and X (subcircuit calls) with
their nodes up to the model or subcircuit name, K (no nodes); `.param` and `.model` cards. Any
other element or card, an element outside a subcircuit, a subcircuit not closed, a line it
can't split or a value it can't read, is an error: the check fails rather than pass a file it
did not read.

The rule (docs/interfaces.md, "Conventions of every block file"):
- A wire load is a capacitor from a net to a supply whose value is `{cwire}`, or `{K*cwire}` /
  `{cwire*K}` with K a positive number (a wire K times as long).
- A capacitor whose value is a bare number (`0.15f`, `1.5e-16`) is an error wherever it stands:
  every capacitor of a block is a parameter expression, a wire load or `{VALUE*cap_scale}`.
  A capacitor named `Cw...` (the wire loads' names) must have a wire load's value.
- A local net is a net of the subcircuit that is not one of its ports and not a supply: the
  ground `0` / `gnd`, or a net tied to a supply through a voltage source (rx_lane's rails behind
  their 0 V sense sources). Each local net needs exactly one wire load in its subcircuit, or,
  in a subcircuit that calls others, one on a port of a called block that loads that port with
  its own wire load (a block's outputs carry theirs: rx_lane's nets are such outputs).
- A net that carries a wire load and nothing else (a misspelt net name) is an error too.
Supplies among the ports are the names vdd*, vss*, gnd*, vcc*, vee* and 0.

usage: python3 -m notar.wire_loads [FILE_OR_FOLDER ...]   (default: circuits)
Prints each finding as `FILE:LINE: SUBCKT: text` and exits 1 when there is one, 2 when a file
can't be read; prints a summary and exits 0 when every local net is loaded.
"""
import os
import re
import sys

SUPPLY_PORT = re.compile(r"^(0|vdd\w*|vss\w*|gnd\w*|vcc\w*|vee\w*)$")
GLOBAL_GROUND = {"0", "gnd"}
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)(e[-+]?\d+)?(t|g|meg|k|m|u|n|p|f|a|mil)?[a-z]*$")
PLAIN = re.compile(r"^(\d+\.?\d*|\.\d+)(e[-+]?\d+)?$")
TWO_NODES = set("rcldvi")
GENERIC = set("mnx")


class ReadError(Exception):
    """A file that the check can't read; the check fails on it."""


class Element:
    def __init__(self, name, nodes, rest, line, span, model="", label=""):
        self.name = name          # lower case, as ngspice reads it
        self.label = label or name  # as the file writes it, for messages
        self.model = model        # M, N: the model; X: the subcircuit called
        self.nodes = nodes
        self.rest = rest          # the tokens after the nodes
        self.line = line          # first physical line (1-based)
        self.span = span          # (first, last) physical lines


class Subckt:
    def __init__(self, name, ports, line, path):
        self.name = name
        self.ports = ports
        self.line = line
        self.path = path
        self.elements = []


def _strip_inline(text):
    for pat in (r";", r"\s\$", r"//"):
        m = re.search(pat, text)
        if m:
            text = text[:m.start()]
    return text


def logical_lines(text):
    """(first line, last line, text) of each card: comments dropped, continuations joined."""
    out = []
    for i, raw in enumerate(text.splitlines(), 1):
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        s = _strip_inline(s).strip()
        if not s:
            continue
        if s.startswith("+"):
            if not out:
                raise ReadError("line %d: a continuation line with no card before it" % i)
            first, _, prev = out[-1]
            out[-1] = (first, i, prev + " " + s[1:].strip())
        else:
            out.append((i, i, s))
    return out


def tokens(card, where):
    """Split a card into tokens; {..}, '..' and (..) groups stay whole, `a = b` becomes `a=b`."""
    card = re.sub(r"\s*=\s*", "=", card)
    out, cur, depth, quote = [], "", 0, False
    for ch in card:
        if ch == "'" and depth == 0:
            quote = not quote
        elif not quote and ch in "{(":
            depth += 1
        elif not quote and ch in "})":
            depth -= 1
            if depth < 0:
                raise ReadError("%s: unbalanced brackets" % where)
        if ch.isspace() and depth == 0 and not quote:
            if cur:
                out.append(cur)
            cur = ""
        else:
            cur += ch
    if depth or quote:
        raise ReadError("%s: unbalanced brackets or quotes" % where)
    if cur:
        out.append(cur)
    return [t.lower() for t in out]


def parse(text, path="<text>"):
    """The subcircuits of one file. Raises ReadError on anything it can't read."""
    subs, cur = [], None
    for first, last, card in logical_lines(text):
        where = "%s:%d" % (path, first)
        tok = tokens(card, where)
        head = tok[0]
        if head.startswith("."):
            if head == ".subckt":
                if cur is not None:
                    raise ReadError("%s: .subckt inside .subckt %s" % (where, cur.name))
                if len(tok) < 2:
                    raise ReadError("%s: .subckt with no name" % where)
                ports = []
                for t in tok[2:]:
                    if t == "params:" or "=" in t:
                        break
                    ports.append(t)
                cur = Subckt(tok[1], ports, first, path)
            elif head == ".ends":
                if cur is None:
                    raise ReadError("%s: .ends with no .subckt" % where)
                if len(tok) > 1 and tok[1] != cur.name:
                    raise ReadError("%s: .ends %s closes .subckt %s" % (where, tok[1], cur.name))
                subs.append(cur)
                cur = None
            elif head in (".param", ".model", ".end"):
                pass
            else:
                raise ReadError("%s: card %s is not read by the wire-load check" % (where, head))
            continue
        if cur is None:
            raise ReadError("%s: element %s outside a .subckt" % (where, head))
        kind = head[0]
        model = ""
        if kind in TWO_NODES:
            if len(tok) < 4:
                raise ReadError("%s: %s needs two nodes and a value" % (where, head))
            nodes, rest = tok[1:3], tok[3:]
        elif kind in GENERIC:
            body = []
            for t in tok[1:]:
                if "=" in t:
                    break
                body.append(t)
            if len(body) < 2:
                raise ReadError("%s: %s needs nodes and a %s" % (
                    where, head, "subcircuit" if kind == "x" else "model"))
            nodes, rest, model = body[:-1], tok[1 + len(body):], body[-1]
        elif kind == "k":
            nodes, rest = [], tok[1:]
        else:
            raise ReadError("%s: element %s (type %s) is not read by the wire-load check"
                            % (where, head, kind.upper()))
        for n in nodes:
            if not re.match(r"^[\w.\[\]<>#:!-]+$", n) or n.startswith("{"):
                raise ReadError("%s: %s has a node %r that is no net name" % (where, head, n))
        cur.elements.append(Element(head, nodes, rest, first, (first, last), model, card.split()[0]))
    if cur is not None:
        raise ReadError("%s: .subckt %s is not closed by .ends" % (path, cur.name))
    if not subs:
        raise ReadError("%s: no .subckt" % path)
    return subs


def wire_value(value):
    """'wire' for {cwire} / {K*cwire} / {cwire*K} (K > 0), 'number' for a bare number,
    'expr' for another expression, and 'bad-wire' for an expression of cwire of another form."""
    if value.startswith("{") and value.endswith("}") or value.startswith("'") and value.endswith("'"):
        e = re.sub(r"\s+", "", value[1:-1])
        if "cwire" not in e:
            return "expr"
        m = re.match(r"^(?:cwire|\(cwire\))$", e) or re.match(r"^([^*]+)\*cwire$", e) \
            or re.match(r"^cwire\*([^*]+)$", e)
        if not m:
            return "bad-wire"
        if m.groups():
            k = m.group(1).strip("()")
            if not PLAIN.match(k) or float(k) <= 0:
                return "bad-wire"
        return "wire"
    if NUMBER.match(value):
        return "number"
    return "unread"


def supplies(sub):
    """The supply nets of a subcircuit: supply ports, the global ground, and nets tied to one
    of them through a voltage source (taken in turn until none is added)."""
    sup = {p for p in sub.ports if SUPPLY_PORT.match(p)} | GLOBAL_GROUND
    grow = True
    while grow:
        grow = False
        for e in sub.elements:
            if e.name[0] == "v":
                a, b = e.nodes
                if (a in sup) != (b in sup):
                    sup |= {a, b}
                    grow = True
    return sup


def loaded_ports(subs_by_name, name, seen=()):
    """The positions of the ports of subcircuit NAME that carry a wire load inside it: its own,
    or one of a block that it calls on that net (a port of a port, at any depth)."""
    sub = subs_by_name[name]
    if name in seen:
        raise ReadError("%s:%d: subcircuit %s calls itself" % (sub.path, sub.line, name))
    nets = {n for n, _ in _wire_loads(sub)}
    for e in sub.elements:
        if e.name[0] == "x" and e.model in subs_by_name \
                and len(e.nodes) == len(subs_by_name[e.model].ports):
            for i in loaded_ports(subs_by_name, e.model, seen + (name,)):
                nets.add(e.nodes[i])
    return {i for i, p in enumerate(sub.ports) if p in nets}


def _wire_loads(sub):
    """(net, element) of each wire load of a subcircuit."""
    sup = supplies(sub)
    out = []
    for e in sub.elements:
        if e.name[0] == "c" and wire_value(e.rest[0]) == "wire":
            a, b = e.nodes
            if b in sup and a not in sup:
                out.append((a, e))
            elif a in sup and b not in sup:
                out.append((b, e))
    return out


def check_subckt(sub, subs_by_name):
    """Findings (line, text) for one subcircuit."""
    found = []
    sup = supplies(sub)
    ports = set(sub.ports)
    loads = {}
    for e in sub.elements:
        if e.name[0] != "c":
            continue
        v = e.rest[0]
        kind = wire_value(v)
        a, b = e.nodes
        net = b if a in sup else a
        if kind == "number":
            found.append((e.line, "%s on net %s is written as a number (%s), not from {cwire}"
                          % (e.label, net, v)))
        elif kind == "bad-wire":
            found.append((e.line, "%s on net %s has the value %s, not {cwire} or {K*cwire} with K > 0"
                          % (e.label, net, v)))
        elif kind == "unread":
            found.append((e.line, "%s has a value %r that the check can't read" % (e.label, v)))
        elif kind == "wire":
            if (a in sup) == (b in sup):
                found.append((e.line, "%s ({cwire}) runs between %s and %s, not from a net to a supply"
                              % (e.label, a, b)))
            else:
                loads.setdefault(net, []).append(e)
        elif e.name.startswith("cw"):
            found.append((e.line, "%s on net %s is named as a wire load but its value %s is not from {cwire}"
                          % (e.label, net, v)))
    # nets loaded through a called block's port
    via_child = set()
    uses = {}
    for e in sub.elements:
        for n in e.nodes:
            uses.setdefault(n, []).append(e)
    for e in sub.elements:
        if e.name[0] != "x":
            continue
        cname = e.model
        if cname not in subs_by_name:
            found.append((e.line, "%s calls subcircuit %s, which no file of the folder defines"
                          % (e.label, cname)))
            continue
        child = subs_by_name[cname]
        if len(e.nodes) != len(child.ports):
            found.append((e.line, "%s gives %s %d nodes for its %d ports"
                          % (e.label, cname, len(e.nodes), len(child.ports))))
            continue
        for i in loaded_ports(subs_by_name, cname):
            via_child.add(e.nodes[i])
    local = sorted({n for n in uses if n not in ports and n not in sup})
    for n in local:
        own = loads.get(n, [])
        others = [e for e in uses[n] if e not in own]
        if len(own) > 1:
            found.append((own[1].line, "local net %s has %d wire loads (%s); one is its wire"
                          % (n, len(own), ", ".join(e.label for e in own))))
        if not others:
            found.append((own[0].line, "net %s carries a wire load and nothing else (a misspelt net?)" % n))
        elif not own and n not in via_child:
            found.append((uses[n][0].line, "local net %s has no wire load (a capacitor to {cwire})" % n))
    return found


def read_folder(paths):
    """{name: Subckt} of every .sp file under the paths (files or folders)."""
    files = []
    for p in paths:
        if os.path.isdir(p):
            files += sorted(os.path.join(p, f) for f in os.listdir(p) if f.endswith(".sp"))
        elif os.path.exists(p):
            files.append(p)
        else:
            raise ReadError("%s: no such file or folder" % p)
    if not files:
        raise ReadError("%s: no .sp file" % ", ".join(paths))
    subs = {}
    for f in files:
        with open(f, errors="strict") as fh:
            text = fh.read()
        for s in parse(text, f):
            if s.name in subs:
                raise ReadError("%s:%d: .subckt %s is also defined in %s" % (f, s.line, s.name, subs[s.name].path))
            subs[s.name] = s
    return subs


def check(paths):
    """Every finding of the files, as 'FILE:LINE: SUBCKT: text' strings (empty: all loaded).
    Raises ReadError when a file can't be read."""
    subs = read_folder(paths)
    out = []
    for name in sorted(subs, key=lambda n: (subs[n].path, subs[n].line)):
        s = subs[name]
        for line, text in check_subckt(s, subs):
            out.append("%s:%d: %s: %s" % (s.path, line, s.name, text))
    return out


def summary(paths):
    """(subcircuits, local nets, wire loads) read under the paths, for the pass message."""
    subs = read_folder(paths)
    n_local = n_loads = 0
    for s in subs.values():
        sup = supplies(s)
        nets = {n for e in s.elements for n in e.nodes}
        n_local += len([n for n in nets if n not in s.ports and n not in sup])
        n_loads += len(_wire_loads(s))
    return len(subs), n_local, n_loads


def wire_factor(value):
    """K of a wire load's value ({cwire}: 1, {K*cwire} or {cwire*K}: K)."""
    e = re.sub(r"\s+", "", value.strip("{}'").lower())
    if e in ("cwire", "(cwire)"):
        return 1.0
    return float(e.replace("*cwire", "").replace("cwire*", "").strip("()"))


def double_wire_loads(text, path="<text>", factor=2):
    """The text with every wire load's value multiplied by factor ({cwire} -> {2*cwire},
    {1.5*cwire} -> {3*cwire}), for a copy of a block in a run folder (the attribution runs of
    scripts/wires_doubled.py); every other line unchanged. Returns (text, count)."""
    lines = text.splitlines(keepends=True)
    count = 0
    for s in parse(text, path):
        for _, e in _wire_loads(s):
            k = "%g" % (factor * wire_factor(e.rest[0]))
            done = False
            for i in range(e.span[0] - 1, e.span[1]):
                new, n = re.subn(r"\{[^{}]*cwire[^{}]*\}", "{%s*cwire}" % k, lines[i], count=1, flags=re.I)
                if n:
                    lines[i] = new
                    done = True
                    break
            if not done:
                raise ReadError("%s:%d: wire load %s: its value is not in braces" % (path, e.line, e.label))
            count += 1
    return "".join(lines), count


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    paths = args or ["circuits"]
    try:
        found = check(paths)
        n_sub, n_local, n_loads = summary(paths)
    except (ReadError, OSError, UnicodeDecodeError) as e:
        print("wire loads: FAILED, can't read: %s" % e)
        return 2
    for f in found:
        print(f)
    if found:
        print("wire loads: FAILED, %d finding(s) in %s" % (len(found), ", ".join(paths)))
        return 1
    print("wire loads: every local net of %d subcircuits loaded (%d local nets, %d wire loads to {cwire})"
          % (n_sub, n_local, n_loads))
    return 0


if __name__ == "__main__":
    sys.exit(main())
