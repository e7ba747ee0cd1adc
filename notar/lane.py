"""The lane bench (mode lane of notar.bench): PRBS7 PAM4 at 10 GBd through the project's
channel into the whole transistor lane (rx_lane), at the corner that the sign-off command
gives.

Run by the sign-off command as a command bench (`python3 -m notar.bench --mode lane`),
which sets SIGNOFF_HEADER (models, temperature, corner parameters), SIGNOFF_NETLIST (the
leaf cells), SIGNOFF_DIR (the run folder), SIGNOFF_VDD and SIGNOFF_CORNER (notar/env.py).
Each step writes its own deck (notar/decks.py) from those files and the levels above
(circuits/demux8.sp, circuits/rx_lane.sp), the channel (channel/channel.sp, or --channel)
and the driver (notar/driver.py); notar/lanerun.py runs and measures them:

 1. ac of the channel between matched 50 ohm a side terminations: channel_loss_db at 5 GHz.
 2. transient of the driver into a matched 100 ohm load: driver_swing_mvppd.
 3. boost code, a design calculation: ac of driver, channel and the whole lane (clocks
    held low) at each of the 8 codes; the pulse response of each (inverse FFT of the
    response times the spectrum of one symbol) gives the worst-case PAM4 eye by peak
    distortion at each sampling phase. Each code's eye centre in time is the middle of
    the phases at which its calculated eye is open; the code whose eye is highest at its
    own centre is used, and that centre is the sampling instant.
    Until the logic trains the boost, this calculation stands in for it.
    That centre (symbol 0's, the channel's delay included) sets the run plan
    (lanerun.run_plan): a channel whose delay puts more than 4 symbols in flight adds
    them to the timing run, the whole run, the settling and the alignment's search, and
    the eyes leave out the symbols still in flight at the run's end.
 4. a short transient of the whole lane (16 symbols after those in flight) from which the
    script measures each clock buffer's delay and the slicers' clock-to-q delay with their
    real loads.
 5. thresholds, a design calculation: the upper and lower thresholds at two thirds of
    the calculated outer level at the sampling instant (the rule that the threshold
    training will apply), the middle one at 0 mV, each rounded to the DAC law of
    (2k - 127) mV for code k.
 6. the clocks: ck10 rises at the slicers at the calculated eye centre; ck5 rises at the
    demux's first flops at the middle of the slicers' output bit; the slower clocks follow
    as circuits/demux8.sp states. All are bench square waves with 15 ps edges behind
    50 ohm, each into its own clk_buf inside rx_lane.
 7. the transient of the whole lane over the symbols asked for, then: the 24 demux outputs
    sampled once a word, thermometer-decoded to symbols and aligned with those sent
    (symbol_errors, symbols_compared after settling); the three eyes at the slicer inputs
    (eye_height_mv, eye_width_ui: the smallest of the three); energy per bit of the CTLE,
    slicers, DACs, demux and clock buffers, each group from its own supply sense source;
    lane_cpu_s, the CPU time of the lane's ngspice runs, and lane_cpu_s_per_bit, that
    over the bits of the transients' symbols.

--stop-after design ends after step 3 (and the run plan), --stop-after timing after
step 4: short checks of a channel's timing that cost a few CPU minutes.
It exits non-zero when a simulation fails or a measurement cannot be made.
"""
import resource
import sys

from . import driver, measure
from .decks import CLOCKS, GROUPS, BIAS_SOURCE, SLICERS, UI, clock_timing, dac_code, provisional_timing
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
                    help="end after the boost design and run plan, or after the timing run")


def children_cpu():
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    return cpu.ru_utime + cpu.ru_stime


def main(env, args):
    say, note = env.say, env.note
    if args.channel:
        env.channel = args.channel
        env.channel_path()
    cpu0 = children_cpu()
    if args.stop_after is None:
        try:
            import matplotlib  # noqa: F401  (the eye plot at the end: fail now, not after the run)
        except ImportError:
            print("lane: matplotlib is missing (run `make setup`, and signoff with build/venv/bin "
                  "first on PATH, as make does)", file=sys.stderr)
            return 1
    try:
        say("channel_loss_db", channel_loss(env))
        say("driver_swing_mvppd", driver_swing(env, driver.symbols(64)))

        # 3. boost code: the largest peak-distortion eye from the ac of the lane
        res = boost_design(env, driver.symbols(4))
        for c, r in enumerate(res):
            if "t_cursor" in r:
                note("boost code %d: peak-distortion eye %.1f mV at best, open %.1f ps; at the "
                     "centre %.1f ps: eye %.1f mV, outer level %.1f mV"
                     % (c, r["eye"] * 1e3, r["open_ps"], r["t_cursor"] * 1e12,
                        r["eye_at_centre"] * 1e3, r["cursor"] * 1e3))
            else:
                note("boost code %d: peak-distortion eye closed (%.1f mV)" % (c, r["eye"] * 1e3))
        open_codes = [c for c in range(8) if "t_cursor" in res[c]]
        if not open_codes:
            raise ValueError("the calculated eye is closed at every boost code")
        # the code whose calculated eye is highest at its own centre in time
        boost = int(max(open_codes, key=lambda c: res[c]["eye_at_centre"]))
        say("boost_code", boost, "%d")
        say("boost_design_eye_mv", res[boost]["eye_at_centre"] * 1e3)
        say("boost_design_open_ps", res[boost]["open_ps"])
        t_c = res[boost]["t_cursor"]         # eye centre of symbol k at t_c + k UI
        outer_mv = res[boost]["cursor"] * 1e3

        # the run plan from that delay
        plan = run_plan(t_c, args.symbols, args.pre_symbols)
        say("sampling_instant_ps", t_c * 1e12)
        say("symbols_in_flight", plan["in_flight"], "%d")
        say("symbols_added_for_delay", plan["extra"], "%d")
        syms = driver.symbols(plan["sent"])
        if args.stop_after == "design":
            return _finish(env, cpu0, 0)

        # 5. thresholds: two thirds of the outer level of the design calculation either
        # side, the middle one at zero (no systematic offset in the nominal circuit)
        thr = {"hi": 2 / 3 * outer_mv, "mid": 0.0, "lo": -2 / 3 * outer_mv}
        codes = {s: dac_code(thr[s]) for s in SLICERS}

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

        for s in SLICERS:
            say("thr_%s_mv" % s, thr[s])
            say("thr_%s_code" % s, codes[s], "%d")
        centre = t_c

        # 6 and 7. the whole run at the eye centre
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
        for j, e in enumerate(ey):
            say("eye%d_height_mv" % j, e["height"] * 1e3)
            say("eye%d_width_ui" % j, e["width"])
        say("eye_height_mv", w["height"] * 1e3)
        say("eye_width_ui", w["width"])
        en = energy(d, env.vdd, t_set, tstop)
        for g in GROUPS:
            say("energy_%s_pj_per_bit" % g, en[g] * 1e12)
        say("energy_pj_per_bit", sum(en[g] for g in GROUPS) * 1e12)
        say("energy_bias_pj_per_bit", en[BIAS_SOURCE] * 1e12)
        nsim = len(syms) + len(pre)
        say("symbols_simulated", nsim, "%d")
        rc = _finish(env, cpu0, nsim)
        run = "notar.bench --mode lane, corner %s, cwire %s F, %d symbols simulated, %d compared" % (
            env.corner, env.cwire or "?", len(syms), n)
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
