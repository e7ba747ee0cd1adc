"""Record of the calculation of the record "detector_cases, attempt 4" (docs/attempts/detector_cases/).
Capacitance of one kit device (100 fins) between two terminals and from each to ground, ac at 1 GHz, at the three corners' models and temperatures. Usage: python3 mk_dev.py DEVICE g_a|g_b VA VB (g_b: gate on terminal b, source and drain on a). Needs a .spiceinit that loads the BSIM-CMG OSDI model in the working folder (as signoff writes one).
It reads run folders under build/sim of the tree it was run in (they are not committed), so from a
clean clone it runs only after those benches have been run again under the same names."""
import os
ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "..", "..", ".."))
# device capacitance at CTLE boost-capacitor biases; terminal a (DC va) and terminal b (DC vb)
import subprocess, sys, re
corners = {"tt": ("TT", 25, 0.7), "ss": ("SS", 100, 0.665), "ff": ("FF", 0, 0.735)}
def deck(c, dev, va, vb, orient, nfin=100, f=1e9):
    mod, temp, vdd = corners[c]
    # orient 'g_a': gate on a, S/D on b ; 'g_b': gate on b, S/D on a
    if orient == "g_a":
        inst = "N1 b a b 0 %s l=20n nfin=%d" % (dev, nfin)
    else:
        inst = "N1 a b a 0 %s l=20n nfin=%d" % (dev, nfin)
    if dev.startswith("pmos"):
        inst = inst[:-len(" l=20n nfin=%d" % nfin)]
        parts = inst.split(); parts[4] = "vbody"; inst = " ".join(parts) + " l=20n nfin=%d" % nfin
    s = """* dev cap
.include /opt/pdk/asap7/models/ngspice/7nm_%s.pm
.temp %d
Vbody vbody 0 %g
Va a 0 dc %g ac 1
Vb b 0 dc %g ac 0
%s
.control
ac lin 1 %g %g
let ca = -imag(i(va))/(2*pi*%g)
let cb = imag(i(vb))/(2*pi*%g)
print ca cb
* now drive b
alter va ac 0
alter vb ac 1
ac lin 1 %g %g
let cb2 = -imag(i(vb))/(2*pi*%g)
let ca2 = imag(i(va))/(2*pi*%g)
print cb2 ca2
.endc
.end
""" % (mod, temp, vdd, va, vb, inst, f, f, f, f, f, f, f, f)
    return s
def run(c, dev, va, vb, orient, nfin=100):
    open("d.sp","w").write(deck(c, dev, va, vb, orient, nfin))
    out = subprocess.run(["ngspice","-b","d.sp"],capture_output=True,text=True).stdout
    vals = {}
    for k in ["ca","cb","cb2","ca2"]:
        m = re.search(r"^%s\s*=\s*([-0-9.eE+]+)" % k, out, re.M)
        vals[k] = float(m.group(1)) if m else float("nan")
    if any(v != v for v in vals.values()): print(out[-2000:])
    # C_ab = cb (current into b when a driven) ; C_a total = ca ; C_a,gnd = ca - cb; C_b total = cb2, C_b,gnd = cb2 - ca2
    return vals["cb"]/nfin, (vals["ca"]-vals["cb"])/nfin, (vals["cb2"]-vals["ca2"])/nfin
if __name__ == "__main__":
    dev = sys.argv[1]; orient = sys.argv[2]; va = float(sys.argv[3]); vb = float(sys.argv[4])
    base = None
    for c in ["tt","ss","ff"]:
        cab, cag, cbg = run(c, dev, va, vb, orient)
        if base is None: base = cab
        print("%s %s %s va=%.3f vb=%.3f: Cab %.2f aF/fin (%.3f)  Ca-gnd %.2f  Cb-gnd %.2f" % (c, dev, orient, va, vb, cab*1e18, cab/base, cag*1e18, cbg*1e18))
