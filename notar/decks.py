"""Deck writing for the lane's benches: deck heads, the bench sources around rx_lane
(driver, channel, clocks, static codes, reference current, loads), the probes of a lane
transient, and the placement of the bench clocks.

Every deck includes $SIGNOFF_HEADER (models, temperature, corner parameters) and, for the
lane, $SIGNOFF_NETLIST (the leaf cells) with the levels above them (circuits/demux8.sp,
circuits/rx_lane.sp); the channel is env.channel (channel/channel.sp unless a mode sets
another netlist that defines the same subcircuit `channel`).
"""
import os

from . import driver, spice

UI = driver.UI
F_NYQ = 5e9
# What each energy group's sense source inside rx_lane is called.
GROUPS = ["ctle", "slc", "dac", "dmx", "ck", "det"]
GROUP_NAMES = {"ctle": "CTLE", "slc": "slicers", "dac": "threshold DACs", "dmx": "demux",
               "ck": "clock buffers", "det": "detector"}
BIAS_SOURCE = "bias"
SLICERS = ["hi", "mid", "lo"]
CLOCKS = ["ck10", "ck5", "ck5b", "ck2g5", "ck2g5b", "ck1g25", "ck1g25b"]
DAC_STEP_MV = 2.0
DAC_CODES = 128


def dac_code(threshold_mv):
    """DAC code whose nominal threshold (2k - 127) mV is nearest `threshold_mv`."""
    k = int(round((threshold_mv + 127.0) / DAC_STEP_MV))
    return min(max(k, 0), DAC_CODES - 1)


def code_bits(k, n):
    """Bits of code k, least significant first."""
    return [(k >> i) & 1 for i in range(n)]


def deck_head(env, title, lane=True, channel=True):
    """Title and includes of a deck at env's corner."""
    lines = ["* %s (corner %s)" % (title, env.corner), ".include %s" % env.header]
    if lane:
        lines += [".include %s" % env.netlist,
                  ".include %s" % env.path("circuits/demux8.sp"),
                  ".include %s" % env.path("circuits/rx_lane.sp")]
    if channel:
        lines += [".include %s" % env.channel_path()]
    return lines


def write_deck(env, name, lines):
    path = os.path.join(env.dir, name + ".sp")
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n.end\n")
    return path


def run_deck(env, name, lines):
    """Write the deck <name>.sp in the run folder and run it (one thread); its log text."""
    return spice.run(write_deck(env, name, lines), env.dir)


def front_sources(env, syms, ac=False, no_breaks=False):
    """The sources in front of the receiver in every bench deck: the driver (behind its 50 ohm
    and pads, notar/driver.py) into the channel to padp / padn, the supply, and the 20 uA
    reference current into iref."""
    return [driver.netlist(syms, "txp", "txn", ac=ac, no_breaks=no_breaks),
            "Xch txp txn padp padn 0 channel",
            "Vdd vdd 0 {vdd}",
            "* reference current: 20 uA pushed into iref, 1 Mohm across the source",
            "Iref 0 iref 20u",
            "Riref iref 0 1meg"]


def static_sources(vdd, statics):
    """Static CMOS inputs {net: 0 or 1}, each at 0 or vdd through 1 kohm."""
    L = []
    for n, b in statics.items():
        L.append("V%s %s_s 0 %g" % (n, n, vdd if b else 0.0))
        L.append("R%s %s_s %s 1k" % (n, n, n))
    return L


def boost_ac_control(vdd, out_pattern, probe, fstep, fmax, codes=range(8)):
    """A .control block that runs the ac at each of the boost codes `codes` (default all 8,
    in order; the static sources vb0..vb2 altered) and writes the real and imaginary part of
    `probe` to out_pattern % code."""
    npts = int(round(fmax / fstep))
    ctrl = [".control", "set wr_singlescale", "set wr_vecnames"]
    for code in codes:
        for j, b in enumerate(code_bits(code, 3)):
            ctrl.append("alter vb%d dc = %g" % (j, vdd if b else 0.0))
        ctrl.append("ac lin %d %g %g" % (npts, fstep, fmax))
        ctrl.append("wrdata %s real(%s) imag(%s)" % (out_pattern % code, probe, probe))
    ctrl.append(".endc")
    return ctrl


def lane_sources(env, syms, timing, codes, boost, os_en=0, ac=False, det=None, tstop=None):
    """Bench sources around rx_lane: driver, channel, clocks, codes, reference current.
    det: levels of det_ck and det_rst (0 or 1 each), both 0 unless given. With tstop (s),
    for a transient to tstop, the driver and the clocks are B sources of the same
    piecewise-linear waves, which set no breakpoints (driver.pwl_bsource)."""
    vdd = env.vdd
    L = front_sources(env, syms, ac=ac, no_breaks=tstop is not None)
    L += clock_sources(timing, vdd, tstop)
    # static inputs at CMOS levels through 1 kohm
    statics = {}
    for j, b in enumerate(code_bits(boost, 3)):
        statics["b%d" % j] = b
    for s in SLICERS:
        for j, b in enumerate(code_bits(codes[s], 7)):
            statics["%s_d%d" % (s, j)] = b
    statics["os_en"] = os_en
    det = det or {}
    statics["det_ck"] = det.get("det_ck", 0)
    statics["det_rst"] = det.get("det_rst", 0)
    L += static_sources(vdd, statics)
    # the logic's inputs load each demux output (1 fF, a register's D pin and its wire)
    for s in SLICERS:
        for j in range(8):
            L.append("C%s_q%d %s_q%d 0 1f" % (s, j, s, j))
    L.append("Cdet_q det_q 0 1f")
    L.append("Xlane %s rx_lane" % " ".join(lane_ports()))
    return L


def lane_ports():
    """rx_lane's ports in order, by the bench nets that meet them."""
    ports = ["padp", "padn", "ck10", "ck5", "ck5b", "ck2g5", "ck2g5b", "ck1g25", "ck1g25b",
             "b0", "b1", "b2"]
    for s in SLICERS:
        ports += ["%s_d%d" % (s, j) for j in range(7)]
    ports += ["os_en", "det_ck", "det_rst", "det_q"]
    for s in SLICERS:
        ports += ["%s_q%d" % (s, j) for j in range(8)]
    ports += ["iref", "vdd", "0"]
    return ports


# Bench edges are placed on a grid of 10 fs: ngspice stops with "Timestep too small" when
# two sources' breakpoints fall a fraction of a femtosecond apart (a clock's fall and its
# complement's rise, each rounded on its own), and merges those that coincide.
GRID_S = 1e-14


def on_grid(t):
    """Number of grid steps of GRID_S nearest t (s)."""
    return int(round(t / GRID_S))


def grid_ps(n):
    """A count of grid steps, in ps as a deck writes it (exact: two decimals)."""
    return "%.2fp" % (n / 100.0)


def clock_sources(timing, vdd, tstop=None):
    """0..vdd square waves, 15 ps (20-80 %) edges (25 ps full ramps), behind 50 ohm; each
    clock but ck10 with its complement (suffix b). Every edge lies on the 10 fs grid, and a
    complement's edges on its clock's own. PULSE sources, or with tstop (s) B sources of
    the same waves through tstop and one period beyond (pulse_knots), which set no
    breakpoints."""
    ramp = on_grid(driver.RAMP)
    L = []
    for name, (period, t_rise) in timing["clocks"].items():
        per = on_grid(period)
        if per % 2 or per <= 2 * ramp:
            raise ValueError("clock %s: period %g s is not an even count of grid steps above "
                             "two edges" % (name, period))
        # PULSE(v1 v2 td tr tf pw per): rise centred on t_rise
        td = (on_grid(t_rise) - ramp // 2) % per
        pw = per // 2 - ramp
        for suffix, d in (("", td), ("b", (td + per // 2) % per)):
            if name == "ck10" and suffix:
                continue
            node = name + suffix
            if tstop is None:
                L.append("V%s %s_s 0 PULSE(0 %g %s %s %s %s %s)" % (
                    node, node, vdd, grid_ps(d), grid_ps(ramp), grid_ps(ramp), grid_ps(pw),
                    grid_ps(per)))
            else:
                pts = pulse_knots(d, ramp, pw, per, on_grid(tstop))
                L.append(driver.pwl_bsource(node, node + "_s",
                                            [(n * GRID_S, vdd * b) for n, b in pts]))
            L.append("R%s %s_s %s 50" % (node, node, node))
    return L


def pulse_knots(td, ramp, pw, per, n_stop):
    """Knots (grid step, level 0 or 1) of PULSE(0 1 td ramp ramp pw per), all in grid steps,
    from 0 through n_stop and one period beyond: the same wave, as a list of corners."""
    if not (0 <= td < per and ramp > 0 and pw > 0 and 2 * ramp + pw < per and n_stop > 0):
        raise ValueError("pulse_knots: td %r, ramp %r, pw %r, per %r, n_stop %r do not make a "
                         "pulse train" % (td, ramp, pw, per, n_stop))
    pts = [(0, 0)]
    start = td
    while start <= n_stop + per:
        for n, b in ((start, 0), (start + ramp, 1), (start + ramp + pw, 1),
                     (start + 2 * ramp + pw, 0)):
            if n > pts[-1][0]:
                pts.append((n, b))
        start += per
    return pts


def lane_probes():
    """Vectors that a lane transient writes, and the names the bench reads them by."""
    v = ["v(xlane.outp)-v(xlane.outn)"]
    names = ["slicer_in"]
    for c in CLOCKS:
        v += ["v(%s)" % c, "v(xlane.%s_i)" % c]
        names += [c + "_bench", c + "_buf"]
    for s in SLICERS:
        v.append("v(xlane.%s_q)" % s)
        names.append(s + "_slicer_q")
        for j in range(8):
            v.append("v(%s_q%d)" % (s, j))
            names.append("%s_q%d" % (s, j))
    for g in GROUPS + [BIAS_SOURCE]:
        v.append("i(v.xlane.vs_%s)" % g)
        names.append("i_" + g)
    return v, names


# ------------------------------------------------------------------ bench clocks

def static_timing():
    """Clocks for the ac run: phases do not matter, the sources sit at 0 at the op point."""
    return clock_timing(50e-12, {c: 0.0 for c in CLOCKS}, 0.0)


def provisional_timing(t_sample):
    """Clock edges placed from the design calculation's cursor time, before the buffers'
    delays are measured (taken as 20 ps each, clock-to-q as 35 ps)."""
    return clock_timing(t_sample, {c: 20e-12 for c in CLOCKS}, 35e-12)


def clock_timing(t_sample, buf, t_cq):
    """Bench clock edges. t_sample: a sampling instant wanted at the slicers (any symbol's
    eye centre); buf: each clock's buffer delay; t_cq: the slicers' clock-to-q delay.

    ck10 rises at the slicers at t_sample. The slicer output bit that follows is valid from
    t_sample + t_cq for one UI; ck5 rises at the demux's first flops in its middle, and
    each slower clock rises at a falling edge of the one above (circuits/demux8.sp)."""
    t10 = t_sample - buf["ck10"]
    t5 = t_sample + t_cq + UI / 2 - buf["ck5"]
    # ck5 falls at t5 + UI (its period is 2 UI); ck2g5 rises there, ck1g25 at ck2g5's fall
    t2g5 = t5 + UI - (buf["ck2g5"] - buf["ck5"])
    t1g25 = t2g5 + 2 * UI - (buf["ck1g25"] - buf["ck2g5"])
    return {"clocks": {"ck10": (UI, t10), "ck5": (2 * UI, t5), "ck2g5": (4 * UI, t2g5),
                       "ck1g25": (8 * UI, t1g25)},
            "t_sample": t_sample, "t_cq": t_cq, "buf": buf}
