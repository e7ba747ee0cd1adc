"""The lane bench (mode lane of notar.bench): PRBS7 PAM4 at 10 GBd through the project's
channel into the whole transistor lane (rx_lane), at the corner that the sign-off command
gives, with the codes that the logic trains on the C++ model of the same corner.

Run by the sign-off command as a command bench (`python3 -m notar.bench --mode lane`),
which sets SIGNOFF_HEADER (models, temperature, corner parameters), SIGNOFF_NETLIST (the
leaf cells), SIGNOFF_DIR (the run folder), SIGNOFF_VDD and SIGNOFF_CORNER (notar/env.py).
Each step writes its own deck (notar/decks.py) from those files and the levels above
(circuits/demux8.sp, circuits/rx_lane.sp), the channel (channel/channel.sp, or --channel)
and the driver (notar/driver.py); notar/lanerun.py runs and measures them:

 0. training, as the model bench does it (notar/model_bench.py, its functions called):
    make model; the corner's block benches through the same header and cells give the
    model's parameter file (params.txt, channel_s21.txt in the run folder; the channel is
    the one this bench runs); the model's best code (notar_model eyes) for the logic
    bench's checks; then the logic's Verilator bench (benches/logic/run.py: rtl/ trains
    boost and the three thresholds on the model through DPI). The extraction leaves out the
    supply and temperature ends (--ends runs them): the model reads their sensitivities
    only under a supply or temperature ramp (notar_model ramp, the model bench's step 6),
    and neither the logic's bench nor notar_model eyes / eyes_at sets one, so the codes and
    the model's eyes are the same without them (tests/test_lane_extraction.py,
    docs/sweeps/lane_cpu_training_tt.txt); for the same reason this bench does not
    compare its file with model/params_tt.txt (the model bench does). The codes that its nominal
    case holds after training (boost, thr hi/mid/lo) are the codes the lane runs with:
    trained_*_code, training_done, training_fail_phase and training_fail_cause. When
    training does not end DONE the lane still runs, with the codes the logic holds then,
    and says so; no code of this script stands in for a trained one.
 1. ac of the channel between matched 50 ohm a side terminations: channel_loss_db at 5 GHz.
 2. transient of the driver into a matched 100 ohm load: driver_swing_mvppd.
 3. the clock's placement, a bench calculation (the bench supplies the 10 GHz clock): ac of
    driver, channel and the whole lane (clocks held low) at the trained boost code (and at
    the codes of --design-codes, noted only); its pulse response (inverse FFT of the
    response times the spectrum of one symbol) gives the worst-case PAM4 eye by peak
    distortion at each sampling phase. At the trained boost code, the middle of the phases
    at which that eye is open (or, if it is closed, the phase at which it is highest) is
    the sampling instant: ck10 rises at the slicers there.
    That instant (symbol 0's, the channel's delay included) sets the run plan
    (lanerun.run_plan): a channel whose delay puts more than 4 symbols in flight adds
    them to the timing run, the whole run, the settling and the alignment's search, and
    the eyes leave out the symbols still in flight at the run's end.
    The model's three eyes at the trained boost code and at that same instant after a
    symbol's launch (notar_model eyes_at): model_eye<j>_height_mv.
 4. a short transient of the whole lane (16 symbols after those in flight) from which the
    script measures each clock buffer's delay and the slicers' clock-to-q delay with their
    real loads.
 5. the thresholds: the trained codes (thr_<s>_code; thr_<s>_mv is the DAC law's nominal
    (2k - 127) mV of that code).
 6. the clocks: ck10 rises at the slicers at the sampling instant; ck5 rises at the
    demux's first flops at the middle of the slicers' output bit; the slower clocks follow
    as circuits/demux8.sp states. All are bench square waves with 15 ps edges behind
    50 ohm, each into its own clk_buf inside rx_lane.
 7. the transient of the whole lane over the symbols asked for, then: the 24 demux outputs
    sampled once a word, thermometer-decoded to symbols and aligned with those sent
    (symbol_errors, symbols_compared after settling); the three eyes at the slicer inputs
    (eye<j>_height_mv each at its own best phase; eye_height_mv, eye_width_ui: the smallest
    of the three); model_eye_error_pct: the largest difference of a model eye height from
    the transistors' eye of the same index, as a share of the transistors', at the trained
    codes and the corner, each eye taken at its own best phase on both sides (an eye
    height is the eye's opening at its best phase); beside it, with no row:
    model_eye_error_at_clock_pct, both sides at the clock's instant, and
    model_eye_error_mixed_pct, the model at the clock's instant against the transistors'
    best phase; energy per bit of the CTLE, slicers, DACs,
    demux, clock buffers and detector, each group from its own supply sense source;
    lane_cpu_s, the CPU time of the lane's ngspice runs (steps 1 to 7, not the training),
    and lane_cpu_s_per_bit, that over the bits of the transients' symbols; model_cpu_s,
    the CPU time of step 0.

--stop-after design ends after step 3 (and the run plan), --stop-after timing after
step 4: short checks of a channel's timing.
It exits non-zero when a simulation, the model's build or extraction or the logic's bench
fails, or a measurement cannot be made; a model comparison that cannot be made (a closed
transistor eye) prints why and leaves model_eye_error_pct out, so its row fails.
"""
import math
import resource
import sys

import numpy as np

from . import driver, measure, model_bench, model_params
from .decks import CLOCKS, GROUPS, BIAS_SOURCE, SLICERS, UI, clock_timing, provisional_timing
from .lanerun import (PRE_SYMBOLS, align_demux, boost_design, channel_loss, clock_delays,
                      cpu_per_bit, decode_demux, driver_swing, energy, eye_plot, eyes, run_lane,
                      run_plan, slicer_cq, timing_rises)
from .spice import SpiceError

STOPS = ("design", "timing")


def add_arguments(ap):
    ap.add_argument("--symbols", type=int, default=170,
                    help="symbols in the final transient for a channel of up to 4 symbols in "
                         "flight (16 to settle, then those compared); a longer channel adds its own")
    ap.add_argument("--pre-symbols", type=int, default=PRE_SYMBOLS,
                    help="symbols in the short run that times the clocks, for a channel of up "
                         "to 4 symbols in flight")
    ap.add_argument("--channel", default=None,
                    help="netlist of subcircuit channel to run in place of channel/channel.sp "
                         "(from the project's root)")
    ap.add_argument("--stop-after", choices=STOPS, default=None,
                    help="end after the clock's placement and run plan, or after the timing run")
    ap.add_argument("--ends", action="store_true",
                    help="run the model extraction's supply and temperature block benches too "
                         "(no step of this bench reads their sensitivities: see step 0)")
    ap.add_argument("--no-ends", action="store_true",
                    help="the model extraction without the supply and temperature block benches "
                         "(the default; kept for the command lines that name it)")
    ap.add_argument("--seed", type=int, default=1, help="the model's seed")
    ap.add_argument("--design-codes", type=int, nargs="*", default=[], metavar="CODE",
                    help="boost codes whose calculated eye the run notes beside the trained "
                         "code's (the clock's placement uses the trained code's alone)")


def children_cpu():
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    return cpu.ru_utime + cpu.ru_stime


def model_eye_error(model_mv, lane_mv):
    """Largest difference of a model eye height from the transistors' eye of the same index,
    of the three, as a share (%) of the transistors' height. model_mv and lane_mv: the three
    heights (lower, middle, upper eye) in mV. Returns (percent, index of that eye). A
    transistor eye that is not open (height <= 0) has no share to take: ValueError, as for
    missing or non-finite input."""
    if model_mv is None or lane_mv is None or len(model_mv) != 3 or len(lane_mv) != 3:
        raise ValueError("model_eye_error needs three model and three transistor eye heights")
    m = [float(x) for x in model_mv]
    t = [float(x) for x in lane_mv]
    if not all(math.isfinite(x) for x in m + t):
        raise ValueError("model_eye_error: an eye height is not a number (%r, %r)" % (m, t))
    if min(t) <= 0:
        raise ValueError("model_eye_error: a transistor eye is closed (%s mV): no share of it "
                         "to compare" % ", ".join("%.2f" % x for x in t))
    pct = [abs(m[j] - t[j]) / t[j] * 100.0 for j in range(3)]
    j = max(range(3), key=lambda i: pct[i])
    return pct[j], j


def train(env, args):
    """Step 0: the model's parameters at this corner and the logic's training on them, by the
    model bench's own functions. Returns (codes, params path, channel path, model eyes)."""
    say, note = env.say, env.note
    cmd = "python3 -m notar.bench --mode lane" + "".join(" " + a for a in sys.argv[1:]
                                                         if a not in ("--mode", "lane"))
    ends = bool(args.ends) and not args.no_ends
    params, channel = model_bench.build_and_extract(
        env, cmd + " (the lane bench's model, through signoff)", None, ends, compare=ends)
    meyes = model_bench.model_eyes(env, params, channel, args.seed)
    best = int(meyes["best_boost_code"])
    say("model_best_boost_code", best, "%d")
    say("model_sample_time_ps", meyes["sample_time_ps"])
    codes = model_bench.logic_training(env, params, channel, best, note)
    say("training_done", codes["done"], "%d")
    say("training_fail_phase", codes["fail_phase"], "%d")
    say("training_fail_cause", codes["fail_cause"], "%d")
    say("logic_bench_failures", codes["logic_failures"], "%d")
    say("trained_boost_code", codes["boost"], "%d")
    for s in SLICERS:
        say("trained_thr_%s_code" % s, codes[s], "%d")
    if not codes["done"]:
        msg = ("lane: training did NOT end DONE at corner %s (fail_phase %d, fail_cause %d): "
               "the lane runs with the codes the logic holds (boost %d, thr hi/mid/lo %d/%d/%d)"
               % (env.corner, codes["fail_phase"], codes["fail_cause"], codes["boost"],
                  codes["hi"], codes["mid"], codes["lo"]))
        print(msg, file=sys.stderr)
        note(msg)
    return codes, params, channel, meyes


def main(env, args):
    say, note = env.say, env.note
    if args.channel:
        env.channel = args.channel
        env.channel_path()
    if args.stop_after is None:
        try:
            import matplotlib  # noqa: F401  (the eye plot at the end: fail now, not after the run)
        except ImportError:
            print("lane: matplotlib is missing (run `make setup`, and signoff with build/venv/bin "
                  "first on PATH, as make does)", file=sys.stderr)
            return 1
    try:
        # 0. the logic trains the codes on the model of this corner
        m0 = children_cpu()
        try:
            tc, params, channel, meyes = train(env, args)
        except (model_params.ExtractError, RuntimeError, KeyError, OSError) as e:
            print("lane: training on the model: %s" % e, file=sys.stderr)
            return 1
        say("model_cpu_s", children_cpu() - m0, "%.1f")
        boost = tc["boost"]
        codes = {s: tc[s] for s in SLICERS}

        cpu0 = children_cpu()
        say("channel_loss_db", channel_loss(env))
        say("driver_swing_mvppd", driver_swing(env, driver.symbols(64)))

        # 3. the clock's placement: the calculated eye's centre at the trained boost code
        # (the trained code's ac alone: no figure reads the other codes', and each code's ac
        # has its own operating point: docs/sweeps/lane_boost_ac_one_code.txt,
        # docs/sweeps/lane_cpu_training_tt.txt)
        res = boost_design(env, driver.symbols(4), codes=[boost] + list(args.design_codes))
        for c, r in enumerate(res):
            if r is None:
                continue
            if "t_cursor" in r:
                note("boost code %d: peak-distortion eye %.1f mV at best, open %.1f ps; at the "
                     "centre %.1f ps: eye %.1f mV, outer level %.1f mV"
                     % (c, r["eye"] * 1e3, r["open_ps"], r["t_cursor"] * 1e12,
                        r["eye_at_centre"] * 1e3, r["cursor"] * 1e3))
            else:
                note("boost code %d: peak-distortion eye closed (%.1f mV)" % (c, r["eye"] * 1e3))
        say("boost_code", boost, "%d")
        r = res[boost]
        if "t_cursor" in r:
            t_c = r["t_cursor"]         # eye centre of symbol k at t_c + k UI
            say("boost_design_eye_mv", r["eye_at_centre"] * 1e3)
            say("boost_design_open_ps", r["open_ps"])
        else:
            t_c = r["t_best"]
            say("boost_design_eye_mv", r["eye"] * 1e3)
            say("boost_design_open_ps", 0.0)
            note("the calculated eye at the trained boost code %d is closed: the clock is placed "
                 "at the phase where it is highest" % boost)

        # the run plan from that delay
        plan = run_plan(t_c, args.symbols, args.pre_symbols)
        say("sampling_instant_ps", t_c * 1e12)
        say("symbols_in_flight", plan["in_flight"], "%d")
        say("symbols_added_for_delay", plan["extra"], "%d")
        syms = driver.symbols(plan["sent"])

        # the model's eyes at the trained boost and the lane's sampling instant
        try:
            m_eye = model_bench.model_eyes_at(env, params, channel, boost, t_c * 1e12, args.seed)
        except RuntimeError as e:
            print("lane: the model's eyes at the sampling instant: %s" % e, file=sys.stderr)
            return 1
        for j in range(3):
            say("model_eye%d_height_mv" % j, m_eye[j])
            say("model_eye%d_best_phase_mv" % j, meyes["eye%d_height_code%d_mv" % (j, boost)])
        if args.stop_after == "design":
            return _finish(env, cpu0, 0)

        # 4. short run at provisional timing: the clock buffers' delays and the slicers'
        # clock-to-q delay with their real loads
        pre = syms[:plan["pre_sent"]]
        timing = provisional_timing(t_c)
        dpre, _ = run_lane(env, "lane_pre", pre, timing, codes, boost)
        buf = clock_delays(dpre, env.vdd, 2 * UI)
        t10 = timing["clocks"]["ck10"][1]
        t_cq = slicer_cq(dpre, env.vdd, timing_rises(t10 + buf["ck10"], len(pre)))
        for c in CLOCKS:
            say("clkbuf_delay_%s_ps" % c, buf[c] * 1e12)
        say("slicer_clk_to_q_ps", t_cq * 1e12)
        if args.stop_after == "timing":
            say("symbols_simulated", len(pre), "%d")
            return _finish(env, cpu0, len(pre))

        # 5. the trained thresholds
        for s in SLICERS:
            say("thr_%s_mv" % s, 2.0 * codes[s] - 127.0)
            say("thr_%s_code" % s, codes[s], "%d")
        centre = t_c

        # 6 and 7. the whole run at the sampling instant
        timing = clock_timing(centre, buf, t_cq)
        d, _ = run_lane(env, "lane", syms, timing, codes, boost)
        tstop = len(syms) * UI
        t_set = plan["settle_time"]
        rx, times, marginal, bubbles = decode_demux(d, env.vdd, t_set, tstop)
        off, err, n = align_demux(rx, times, syms, plan)
        say("symbol_errors", err, "%d")
        say("symbols_compared", n, "%d")
        say("demux_latency_ps", (times[0] - (off + 0.5) * UI) * 1e12)
        say("undecided_samples", marginal, "%d")
        say("bubble_codes", bubbles, "%d")

        k0, k1 = plan["eye_k0"], plan["eye_k1"]
        ey, w, _, _, (tu, vu, dly, ph, h) = eyes(d, syms, k0, k1, plan["eye_search"])
        c_mid, p_first, p_last = measure.eye_centre(ph, h)
        say("eye_centre_ps", (dly + c_mid) * 1e12)
        say("sampling_offset_ps", (centre - dly - c_mid) * 1e12)
        say("eye_margin_early_ps", (centre - dly - p_first) * 1e12)
        say("eye_margin_late_ps", (dly + p_last - centre) * 1e12)
        ic = int(np.argmin(np.abs(np.asarray(ph) - (centre - dly))))
        for j, e in enumerate(ey):
            say("eye%d_height_mv" % j, e["height"] * 1e3)
            say("eye%d_width_ui" % j, e["width"])
            say("eye%d_at_clock_mv" % j, float(h[j][ic]) * 1e3)
        say("eye_height_mv", w["height"] * 1e3)
        say("eye_width_ui", w["width"])
        try:
            pct, jw = model_eye_error([meyes["eye%d_height_code%d_mv" % (j, boost)]
                                       for j in range(3)], [e["height"] * 1e3 for e in ey])
            say("model_eye_error_pct", pct, "%.2f")
            say("model_eye_error_eye", jw, "%d")
        except ValueError as e:
            print("lane: model_eye_error_pct not made: %s" % e, file=sys.stderr)
            note("model_eye_error_pct not made: %s" % e)
        # printed beside it (no row): both sides at the clock's instant, and the model at the
        # clock's instant against the transistors' best phase
        for tag, mm, tt_ in (("at_clock", m_eye, [float(h[j][ic]) * 1e3 for j in range(3)]),
                             ("mixed", m_eye, [e["height"] * 1e3 for e in ey])):
            try:
                say("model_eye_error_%s_pct" % tag, model_eye_error(mm, tt_)[0], "%.2f")
            except ValueError as e:
                note("model_eye_error_%s_pct not made: %s" % (tag, e))
        en = energy(d, env.vdd, t_set, tstop)
        for g in GROUPS:
            say("energy_%s_pj_per_bit" % g, en[g] * 1e12)
        say("energy_pj_per_bit", sum(en[g] for g in GROUPS) * 1e12)
        say("energy_bias_pj_per_bit", en[BIAS_SOURCE] * 1e12)
        nsim = len(syms) + len(pre)
        say("symbols_simulated", nsim, "%d")
        rc = _finish(env, cpu0, nsim)
        run = ("notar.bench --mode lane, corner %s, cwire %s F, %d symbols simulated, %d compared, "
               "trained codes boost %d thr %d/%d/%d" % (
                   env.corner, env.cwire or "?", len(syms), n, boost, codes["hi"], codes["mid"],
                   codes["lo"]))
        eye_plot(env.out("slicer_input_eye_vs_time_%s.png" % env.corner),
                 tu, vu, syms, centre, k0, k1, env.corner, run)
        return rc
    except (SpiceError, ValueError) as e:
        print("lane: %s" % e, file=sys.stderr)
        return 1


def _finish(env, cpu0, nsym):
    """CPU figures of the lane's ngspice runs (all of them: ac, driver, timing, whole)."""
    cpu = children_cpu() - cpu0
    env.say("lane_cpu_s", cpu, "%.1f")
    if nsym:
        env.say("lane_cpu_s_per_bit", cpu_per_bit(cpu, nsym), "%.4g")
    return 0
