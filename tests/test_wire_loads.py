"""The wire-load check of the blocks (notar/wire_loads.py): every local net of every subcircuit
in circuits/ carries a capacitor to {cwire}; a load left out, written as a number or of another
form fails, and so does a file that the check can't read."""
import os
import re

import pytest

from notar import wire_loads as wl

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "wire_loads")
CIRCUITS = os.path.join(ROOT, "circuits")


def case(name):
    return os.path.join(CASES, name)


def findings(text, tmp_path, name="block.sp"):
    p = tmp_path / name
    p.write_text(text)
    return wl.check([str(p)])


LATCH = """* a latch
.subckt latch inp inn ck q vdd vss
Ntail s ck vss vss nmos_slvt l=20n nfin=4
N1 xp inp s vss nmos_slvt l=20n nfin=8
N2 xm inn s vss nmos_slvt l=20n nfin=8
N3 q xp vss vss nmos_slvt l=20n nfin=2
Cw_s s vss {cwire}
Cw_xp xp vss {cwire}
%s
.ends latch
"""


# ------------------------------------------------------------------ the project's blocks

def test_every_block_of_circuits_loads_every_local_net():
    found = wl.check([CIRCUITS])
    assert found == [], "\n".join(found)
    n_sub, n_local, n_loads = wl.summary([CIRCUITS])
    # every block file is read: the leaf blocks and the two levels above them
    names = {f[:-3] for f in os.listdir(CIRCUITS) if f.endswith(".sp")}
    assert n_sub == len(names) and n_local > 100 and n_loads > 100


def test_the_check_reads_the_slicers_regeneration_nets():
    subs = wl.read_folder([CIRCUITS])
    loads = {n for n, _ in wl._wire_loads(subs["slicer"])}
    assert {"xp", "xm", "p", "m", "s1", "s2"} <= loads


# ------------------------------------------------------------------ cases

def test_good_case_passes():
    assert wl.check([case("good.sp")]) == []
    assert wl.main([case("good.sp")]) == 0


def test_good_case_is_read_as_written():
    subs = wl.read_folder([case("good.sp")])
    amp = subs["good_amp"]
    # upper case and the continuation line of the ports
    assert amp.ports == ["inp", "inn", "outp", "outn", "vbn", "vdd", "vss"]
    n2 = [e for e in amp.elements if e.name == "n2"][0]
    assert n2.nodes == ["outp", "inn", "s", "vss"] and n2.model == "nmos_slvt"
    # the rail behind the 0 V sense source is a supply, not a local net
    assert "vdd_loc" in wl.supplies(amp)
    # zb is loaded by the called block's output port
    assert wl.loaded_ports(subs, "good_inv") == {1}


def test_missing_wire_load_fails_naming_the_net(capsys):
    found = wl.check([case("missing.sp")])
    assert len(found) == 1
    assert "local net xm has no wire load" in found[0] and "missing.sp:7" in found[0]
    assert wl.main([case("missing.sp")]) == 1
    assert "local net xm has no wire load" in capsys.readouterr().out


def test_number_in_place_of_cwire_fails():
    found = wl.check([case("number.sp")])
    assert any("Cw_xm on net xm is written as a number (0.15f), not from {cwire}" in f for f in found)
    # and the net counts as not loaded
    assert any("local net xm has no wire load" in f for f in found)


def test_garbled_file_fails(capsys):
    with pytest.raises(wl.ReadError):
        wl.check([case("garbled.sp")])
    assert wl.main([case("garbled.sp")]) == 2
    assert "can't read" in capsys.readouterr().out


@pytest.mark.parametrize("text, says", [
    (".subckt a x vss\nR1 x y {1k*res_scale}\nCw_y y vss {cwire}\n", "not closed"),
    ("R1 x y 1k\n", "outside a .subckt"),
    (".ends a\n", ".ends with no .subckt"),
    (".subckt a x vss\n.subckt b y vss\n.ends b\n.ends a\n", "inside .subckt"),
    (".subckt a x vss\nE1 x vss y vss 2\n.ends a\n", "type E"),
    (".subckt a x vss\n.include other.sp\n.ends a\n", "card .include"),
    (".subckt a x vss\nC1 x\n.ends a\n", "two nodes and a value"),
    (".subckt a x vss\nCw_y y vss {cwire\n.ends a\n", "unbalanced"),
    ("+ x y\n", "continuation"),
    ("* only comments\n", "no .subckt"),
    (".subckt a x vss\n.ends b\n", "closes .subckt a"),
])
def test_unreadable_files_fail(text, says, tmp_path):
    p = tmp_path / "bad.sp"
    p.write_text(text)
    with pytest.raises(wl.ReadError, match=re.escape(says)):
        wl.check([str(p)])


def test_missing_file_or_empty_folder_fails(tmp_path):
    with pytest.raises(wl.ReadError):
        wl.check([str(tmp_path / "nothing.sp")])
    with pytest.raises(wl.ReadError):
        wl.check([str(tmp_path)])


# ------------------------------------------------------------------ the rule, line by line

@pytest.mark.parametrize("line", [
    "Cw_xm xm vss {cwire}",
    "Cw_xm xm vss { cwire }",
    "CW_XM XM VSS {CWIRE}",
    "Cw_xm vss xm {cwire}",
    "Cw_xm xm vss {2*cwire}",
    "Cw_xm xm vss {cwire*1.5}",
    "Cw_xm xm 0 {cwire}",
    "Cw_xm xm vss {cwire} ; a comment",
    "Cw_xm xm\n+ vss {cwire}",
])
def test_wire_load_forms_that_count(line, tmp_path):
    assert findings(LATCH % line, tmp_path) == []


@pytest.mark.parametrize("line, says", [
    ("", "local net xm has no wire load"),
    ("* Cw_xm xm vss {cwire}", "local net xm has no wire load"),
    ("Cw_xm xm vss 0.15f", "written as a number (0.15f)"),
    ("Cw_xm xm vss 1.5e-16", "written as a number (1.5e-16)"),
    ("Cw_xm xm vss {0.15f*cap_scale}", "not from {cwire}"),
    ("Cw_xm xm vss {cwire*0}", "not {cwire} or {K*cwire}"),
    ("Cw_xm xm vss {cwire-1f}", "not {cwire} or {K*cwire}"),
    ("Cw_xm xm vss {cwire*cap_scale}", "not {cwire} or {K*cwire}"),
    ("Cw_xm xm vss cwire", "can't read"),
    ("Cw_xm xm xp {cwire}", "not from a net to a supply"),
    ("Cw_xm xm vss {cwire}\nCw_xm2 xm vss {cwire}", "has 2 wire loads"),
    ("Cw_xm xm vss {cwire}\nCw_xn xn vss {cwire}", "net xn carries a wire load and nothing else"),
    ("Cw_xm xm vdd_x {cwire}", "local net vdd_x has no wire load"),
])
def test_wire_load_slips_fail(line, says, tmp_path):
    found = findings(LATCH % line, tmp_path)
    assert any(says in f for f in found), found


def test_a_bare_number_capacitor_fails_whatever_its_name(tmp_path):
    found = findings(LATCH % "Cw_xm xm vss {cwire}\nCpad q vss 150f", tmp_path)
    assert any("Cpad on net q is written as a number (150f)" in f for f in found)


def test_a_parent_needs_a_load_where_no_called_block_has_one(tmp_path):
    text = (LATCH % "Cw_xm xm vss {cwire}") + """
.subckt top a b ck vdd vss
X1 a b ck mid vdd vss latch
X2 mid b ck out vdd vss latch
R1 out vss {1k*res_scale}
.ends top
"""
    found = findings(text, tmp_path)
    # mid and out are on latch's port q, which the latch does not load itself
    assert any("top: local net mid has no wire load" in f for f in found)
    assert any("top: local net out has no wire load" in f for f in found)
    text2 = text.replace("N3 q xp", "Cw_q q vss {cwire}\nN3 q xp")
    assert findings(text2, tmp_path) == []


def test_a_call_of_an_unknown_block_or_with_wrong_ports_fails(tmp_path):
    text = LATCH % "Cw_xm xm vss {cwire}" + ".subckt top a vdd vss\nX1 a n vdd vss nothing\nX2 a n vdd vss latch\n.ends top\n"
    found = findings(text, tmp_path)
    assert any("calls subcircuit nothing" in f for f in found)
    assert any("gives latch 4 nodes for its 6 ports" in f for f in found)


# ------------------------------------------------------------------ doubling a copy

def test_double_wire_loads_doubles_each_load_and_nothing_else(tmp_path):
    text = open(case("good.sp")).read()
    new, n = wl.double_wire_loads(text, "good.sp")
    assert n == 6
    assert "CW_S s vss {2*cwire}" in new
    assert "Cw_x x vss {4*cwire}" in new
    assert "Cw_y y vss {3*cwire}" in new
    assert "Cx x vss {10f*cap_scale}" in new
    # the doubled copy still passes the check, with as many loads
    assert findings(new, tmp_path) == []
    assert wl.summary([str(tmp_path / "block.sp")])[2] == 6
    old_lines = [l for l in text.splitlines() if "cwire" not in l.lower()]
    assert old_lines == [l for l in new.splitlines() if "cwire" not in l.lower()]


def test_double_wire_loads_refuses_a_file_it_cannot_read():
    with pytest.raises(wl.ReadError):
        wl.double_wire_loads(open(case("garbled.sp")).read(), "garbled.sp")
