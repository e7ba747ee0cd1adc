// test_model.cpp -- closed-form checks of the lane model's blocks (run by tests/test_model.py).
// Prints one line per check, `ok NAME` or `FAIL NAME: why`, and exits 1 if any failed.
//   flat:        a flat channel and unit front end and CTLE give the ideal levels at the
//                slicers (+-250, +-83.3 mV) and three eyes of 166.7 mV
//   pole:        a single pole gives the pulse A (1 - e^(-t/tau)) in the symbol and
//                A (1 - e^(-ui/tau)) e^(-(t - ui)/tau) after it
//   rectifier:   the rectifier of a sine of amplitude A averages k A^2 / 2 (through the
//                low band at a frequency far below its corner)
//   integrator:  a step u gives gain tau u (1 - e^(-t/tau)); det_rst clears it
//   slicer:      DAC law (2 k - 127) mV with step 2, offset 0; decisions around it
//   detector:    det_q = 1 with only low-band energy, 0 with only high-band energy
//   cancel:      the detector with its offset cancel (Detector): the decision's known answer
//                (rp - rn) + att (VA - VB) + Ocmp with offsets; VA - VB free of an additive
//                offset (out0 difference, integrator offset) and scaled by (1 + r) / 2 by a
//                gain ratio r; the SAR's flip; garbled cancel figures refused
//   params:      a missing name and a garbled line are errors
//   prbs:        the first 16 levels (compared with notar/prbs.py by the pytest)
#include <cmath>
#include <cstdio>
#include <sstream>

#include "notar_model.h"
#include "notar_model_dpi.h"

using namespace notar;

static int failures = 0;
static void check(bool ok, const char* name, const std::string& why = "") {
    if (ok) std::printf("ok %s\n", name);
    else {
        std::printf("FAIL %s: %s\n", name, why.c_str());
        ++failures;
    }
}

// A parameter file with every name: flat blocks (poles far above the band, zero = pole).
static std::string base_params(double fp_hz = 0.0, double ramp_s = 25e-12, double swing = 0.5) {
    std::ostringstream s;
    s.precision(12);
    s << "ui_s = 1e-10\ntx_swing_vppd = " << swing << "\ntx_ramp_s = " << ramp_s << "\n"
      << "corner_vdd_v = 0.7\ncorner_temp_c = 25\n"
      << "fe_gain = 1\nfe_pole1_hz = 1e16\nfe_pole2_hz = 1e16\n";
    for (int k = 0; k < 8; ++k) {
        s << "ctle_code" << k << "_gain = 1\n";
        if (fp_hz > 0)
            s << "ctle_code" << k << "_zero_hz = 1e16\nctle_code" << k << "_pole1_hz = " << fp_hz << "\n";
        else
            s << "ctle_code" << k << "_zero_hz = 1e10\nctle_code" << k << "_pole1_hz = 1e10\n";
        s << "ctle_code" << k << "_pole2_hz = 1e16\n";
    }
    s << "dac_step_mv = 2\nslicer_offset_mv = 0\nslicer_clk_to_q_s = 3e-11\n"
      << "noise_sigma_mv = 0\njitter_sigma_ps = 0\n"
      << "bf_hp_corner_hz = 3e9\nbf_hp_gain = 1\nbf_lp_corner_hz = 5e8\nbf_lp_gain = 1\n"
      << "rect_k_v_per_v2 = 2\nrect_out0_v = 0.3\n"
      << "int_gain_per_s = 1e9\nint_tau_s = 5e-8\nint_offset_v = 0\ncmp_offset_v = 0\n"
      << "det_dac_step_v = 0.0001\ncds_att = 0.9\ndet_rect_out0_diff_v = 0\ndet_rect_gain_ratio = 1\n"
      << "det_int_offset_v = 0\ndet_cmp_offset_v = 0\ndet_residual_offset_v = 0\n";
    // sensitivities (zero)
    std::string t = s.str(), extra;
    std::istringstream in(t);
    std::string line;
    while (std::getline(in, line)) {
        std::string n = line.substr(0, line.find(' '));
        if (n.rfind("fe_", 0) == 0 || n.rfind("ctle_code", 0) == 0 || n == "dac_step_mv" ||
            n == "slicer_offset_mv")
            extra += n + "_per_v = 0\n" + n + "_per_c = 0\n";
    }
    return t + extra;
}

static ChannelFrontEnd flat_channel() {
    std::vector<double> f;
    std::vector<cplx> s;
    for (int i = 1; i <= 3000; ++i) {
        f.push_back(i * 1e8);    // to 300 GHz
        s.push_back(1.0);
    }
    return ChannelFrontEnd(f, s, 1.0);
}

int main(int argc, char** argv) {
    // --write-flat DIR: the flat case's parameter and channel files, for the C API's tests
    if (argc == 3 && std::string(argv[1]) == "--write-flat") {
        std::string d = argv[2];
        FILE* f = std::fopen((d + "/params_flat.txt").c_str(), "w");
        if (!f) return 1;
        std::fprintf(f, "# TEST INPUT: flat channel, unit front end and CTLE, 300 mVppd (test_model.cpp)\n%s",
                     base_params(0.0, 25e-12, 0.3).c_str());
        std::fclose(f);
        f = std::fopen((d + "/channel_flat.txt").c_str(), "w");
        if (!f) return 1;
        std::fprintf(f, "# TEST INPUT: S21 = 1 to 300 GHz\n");
        for (int i = 1; i <= 3000; ++i) std::fprintf(f, "%.6e 1 0\n", i * 1e8);
        std::fclose(f);
        return 0;
    }
    // ---- prbs
    {
        Prbs7Pam4 p;
        std::printf("prbs");
        for (int i = 0; i < 16; ++i) std::printf(" %d", p.next_level());
        std::printf("\n");
    }
    // ---- flat
    {
        Params P = Params::parse(base_params(), "flat");
        ChannelFrontEnd ch = flat_channel();
        PulseResponse p = pulse_response(0, ch, P, Conditions{0.0, 25.0});
        double mid = p.at(50e-12);
        check(std::fabs(mid - 0.25) < 1e-3, "flat_pulse_top", "pulse top " + std::to_string(mid));
        check(std::fabs(p.at(150e-12)) < 1e-3 && std::fabs(p.at(-1)) < 1e-9, "flat_pulse_outside",
              std::to_string(p.at(150e-12)));
        EyeResult e = prbs_eyes(p, 1e-10);
        bool ok = true;
        for (int j = 0; j < 3; ++j) ok = ok && std::fabs(e.height_v[j] - 0.5 / 3) < 2e-3;
        check(ok, "flat_eyes_166mV", std::to_string(e.height_v[0]) + " " + std::to_string(e.height_v[1]));
        // a 300 mVppd swing (levels +-150, +-50 mV) keeps the thresholds inside the DAC's range
        Lane lane(Params::parse(base_params(0.0, 25e-12, 0.3), "flat300"), ch, 1);
        double ts = lane.sample_time_s();
        check(ts > 30e-12 && ts < 70e-12, "flat_sample_time_mid_symbol", std::to_string(ts));
        // thresholds at +99, +1, -99 mV (codes 113, 64, 14: (2k - 127) mV)
        int errors = 0, n = 0;
        for (int w = 0; w < 200; ++w) {
            int d = lane.word(0, 113, 64, 14, 0, 1);
            for (int s = 0; s < 8; ++s) {
                int lvl = ((d >> (16 + s)) & 1) + ((d >> (8 + s)) & 1) + ((d >> s) & 1);
                if (w > 1) {
                    ++n;
                    errors += lvl != lane.symbol(s);
                }
            }
        }
        check(n > 0 && errors == 0, "flat_decisions", std::to_string(errors) + " errors");
    }
    // ---- pole
    {
        const double fp = 5e9, tau = 1.0 / (2 * PI * fp), A = 0.25, ui = 1e-10;
        Params P = Params::parse(base_params(fp, 1e-14), "pole");
        ChannelFrontEnd ch = flat_channel();
        PulseResponse p = pulse_response(0, ch, P, Conditions{0.0, 25.0});
        double worst = 0;
        for (double t : {10e-12, 30e-12, 60e-12, 99e-12, 120e-12, 200e-12, 400e-12}) {
            double want = t < ui ? A * (1 - std::exp(-t / tau))
                                 : A * (1 - std::exp(-ui / tau)) * std::exp(-(t - ui) / tau);
            worst = std::max(worst, std::fabs(p.at(t) - want));
        }
        check(worst < 0.01 * A, "pole_pulse", "largest error " + std::to_string(worst) + " V");
    }
    // ---- rectifier through the low band
    {
        const double dt = 12.5e-12, A = 0.1, f = 1e7, k = 2.0;
        BandFilter lp(BandFilter::LOW_PASS, 5e8, 1.0, dt);
        Rectifier r{k, 0.3};
        int n = int(std::round(1.0 / (f * dt)));
        double sum = 0;
        for (int i = 0; i < 3 * n; ++i) {
            double y = lp.step(A * std::sin(2 * PI * f * i * dt));
            if (i >= 2 * n) sum += r.out(y) - r.out0_v;
        }
        double mean = sum / n;
        check(std::fabs(mean - k * A * A / 2) < 0.01 * k * A * A / 2, "rectifier_sine_kA2_over_2",
              std::to_string(mean));
        BandFilter hp(BandFilter::HIGH_PASS, 3e9, 0.7, dt);
        double last = 0;
        for (int i = 0; i < 1000; ++i) last = hp.step(1.0);
        check(std::fabs(last) < 1e-6, "highpass_blocks_dc", std::to_string(last));
        BandFilter lp2(BandFilter::LOW_PASS, 5e8, 0.7, dt);
        for (int i = 0; i < 4000; ++i) last = lp2.step(1.0);
        check(std::fabs(last - 0.7) < 1e-6, "lowpass_dc_gain", std::to_string(last));
    }
    // ---- integrator
    {
        const double g = 1e9, tau = 50e-9, dt = 12.5e-12, u = 0.01;
        Integrator in(g, tau, 0.0, dt);
        int n = int(std::round(tau / dt));
        for (int i = 0; i < n; ++i) in.step(u, 0.0, false);
        double want = g * tau * u * (1 - std::exp(-1.0));
        check(std::fabs(in.out_v() - want) < 1e-6 * want + 1e-12, "integrator_step_leak",
              std::to_string(in.out_v()) + " want " + std::to_string(want));
        in.step(u, 0.0, true);
        check(in.out_v() == 0.0, "integrator_reset");
        Integrator in2(g, tau, 0.002, dt);
        in2.step(0.0, 0.0, false);
        check(in2.out_v() > 0, "integrator_offset_sign");
    }
    // ---- slicer DAC law
    {
        Params P = Params::parse(base_params(), "dac");
        Conditions c{0.0, 25.0};
        check(std::fabs(Slicer::threshold_mv(0, P, c, 0) + 127) < 1e-9 &&
                  std::fabs(Slicer::threshold_mv(127, P, c, 0) - 127) < 1e-9 &&
                  std::fabs(Slicer::threshold_mv(64, P, c, 0) - 1) < 1e-9,
              "dac_law_2k_minus_127");
    }
    // ---- detector sign: only low-band energy asks for more boost
    {
        const double dt = 12.5e-12;
        BandFilter hp(BandFilter::HIGH_PASS, 3e9, 1.0, dt), lp(BandFilter::LOW_PASS, 5e8, 1.0, dt);
        Rectifier r{2.0, 0.3};
        Integrator ia(1e9, 5e-8, 0, dt), ib(1e9, 5e-8, 0, dt);
        Comparator cmp{0.0};
        for (int i = 0; i < 4000; ++i) {
            double slow = 0.1 * std::sin(2 * PI * 1e8 * i * dt);
            ia.step(r.out(lp.step(slow)), r.out(hp.step(slow)), false);
        }
        BandFilter hp2(BandFilter::HIGH_PASS, 3e9, 1.0, dt), lp2(BandFilter::LOW_PASS, 5e8, 1.0, dt);
        for (int i = 0; i < 4000; ++i) {
            double fast = 0.1 * std::sin(2 * PI * 1.5e10 * i * dt);
            ib.step(r.out(lp2.step(fast)), r.out(hp2.step(fast)), false);
        }
        check(cmp.decide(ia.out_v()) == 1 && cmp.decide(ib.out_v()) == 0, "detector_sign",
              std::to_string(ia.out_v()) + " " + std::to_string(ib.out_v()));
        // the offset is the switching point: +1 mV of offset holds 0.5 mV at 0, -0.5 mV at 1
        Comparator c1{0.001};
        check(c1.decide(0.0005) == 0 && c1.decide(0.0015) == 1 && Comparator{-0.001}.decide(-0.0005) == 1,
              "comparator_offset_is_switching_point");
    }
    // ---- detector with its offset cancel
    {
        const double dt = 12.5e-12, G = 1e9, tau = 5e-8;
        auto with = [](std::string t, const std::string& name, const std::string& val) {
            size_t i = t.find("\n" + name + " = ");
            if (i == std::string::npos) throw std::logic_error("no " + name);
            size_t e = t.find('\n', i + 1);
            t.replace(i + 1, e - i - 1, name + " = " + val);
            return t;
        };
        // (1) known answer with no band signal: window A for na steps (sw 0), hold, reset, window
        // B for nb steps (sw 1); every additive offset O ahead of the integrator gives
        // VA = G tau O (1 - e^(-na dt/tau)), VB the same with nb; the decision flips where
        // step (trim - 128) + att (VA - VB) + Ocmp crosses 0
        std::string t = base_params();
        t = with(t, "det_int_offset_v", "0.038");          // the worst sample's 38 mV
        t = with(t, "det_rect_out0_diff_v", "0.0124");
        t = with(t, "det_cmp_offset_v", "0.00063");
        t = with(t, "cmp_offset_v", "0.0001");
        Params P = Params::parse(t, "cancel");
        auto run = [&](Detector& d, int na, int nb, auto x_of) {
            for (int i = 0; i < 200; ++i) d.step(x_of(i), false, true);   // cleared
            d.smp(true);
            for (int i = 0; i < na; ++i) d.step(x_of(200 + i), false, false);
            d.smp(false);                                                  // VA held
            for (int i = 0; i < 80; ++i) d.step(x_of(200 + na + i), true, true);
            for (int i = 0; i < nb; ++i) d.step(x_of(280 + na + i), true, false);
        };
        auto zero = [](int) { return 0.0; };
        const double O = 0.038 + 0.0124, att = 0.9, ocmp = 0.00063 - 0.0001, step = 1e-4;
        {
            Detector d(P, dt);
            const int na = 800, nb = 799;
            run(d, na, nb, zero);
            double va = G * tau * O * (1 - std::exp(-na * dt / tau));
            double vb = G * tau * O * (1 - std::exp(-nb * dt / tau));
            bool ok = std::fabs(d.va_v() - va) < 1e-6 * va && std::fabs(d.out_v() - vb) < 1e-6 * vb;
            // flip: the largest trim deciding 0
            double tflip = 128 - (att * (va - vb) + ocmp) / step;
            int want = int(std::ceil(tflip)) - 1;   // decides 0 at want, 1 at want + 1
            ok = ok && d.decide(want, true) == 0 && d.decide(want + 1, true) == 1;
            check(ok, "cancel_decision_known_answer",
                  "VA " + std::to_string(d.va_v()) + " want " + std::to_string(va) + ", VB " +
                      std::to_string(d.out_v()) + " want " + std::to_string(vb) + ", flip at " +
                      std::to_string(tflip));
            // the single-window decision sees the raw offset (hundreds of mV): det_q = 1
            check(d.decide_single() == 1 && d.out_v() > 0.2, "cancel_single_window_sees_raw_offset",
                  std::to_string(d.out_v()));
        }
        {
            // equal windows: VA - VB = 0 exactly, the trim alone meets Ocmp (the SAR's case):
            // the flip lies between 122 and 123 for Ocmp = 0.53 mV and a 0.1 mV step
            Detector d(P, dt);
            run(d, 800, 800, zero);
            check(std::fabs(d.va_v() - d.out_v()) < 1e-12 && d.decide(122, false) == 0 &&
                      d.decide(123, false) == 1 && d.decide(0, false) == 0 && d.decide(255, false) == 1,
                  "cancel_equal_windows_trim_meets_ocmp",
                  std::to_string(d.va_v() - d.out_v()));
            // SAR as rtl/boost_loop.sv runs it: from 0, bit 7 to 0, cleared on det_q = 1
            int trim = 0;
            for (int b = 7; b >= 0; --b) {
                trim |= 1 << b;
                if (d.decide(trim, false)) trim &= ~(1 << b);
            }
            check(trim == 122, "cancel_sar_largest_code_deciding_0", std::to_string(trim));
            // det_smp still 1 at the decision: the gates sit at the DAC
            Detector e(P, dt);
            for (int i = 0; i < 500; ++i) e.step(0.0, false, false);
            check(e.smp_level() && e.decide(122, false) == 0 && e.decide(123, false) == 1,
                  "cancel_no_hold_gates_at_dac");
            // the residual offset counts with band energy only
            Params Q = Params::parse(with(t, "det_residual_offset_v", "0.0003"), "resid");
            Detector r(Q, dt);
            run(r, 800, 800, zero);
            check(r.decide(119, true) == 0 && r.decide(120, true) == 1 && r.decide(122, false) == 0 &&
                      r.decide(123, false) == 1,
                  "cancel_residual_with_energy_only");
        }
        {
            // (2) band signal in both windows (periodic in 800 steps: 100 MHz and 5 GHz lines;
            // window B starts 3 periods after A): VA - VB is the same with and without additive
            // offsets, and a gain ratio r scales it by (1 + r) / 2
            auto sig = [&](int i) {
                return 0.02 * std::sin(2 * PI * 1e8 * i * dt) + 0.0075 * std::sin(2 * PI * 5e9 * i * dt);
            };
            std::string nom = base_params();
            std::string off = with(with(nom, "det_int_offset_v", "0.038"), "det_rect_out0_diff_v", "-0.02");
            std::string gr = with(off, "det_rect_gain_ratio", "1.3");
            auto diff = [&](const std::string& text, double* single) {
                Detector d(Params::parse(text, "sig"), dt);
                for (int i = 0; i < 8000; ++i) d.step(sig(i), false, true);   // filters settled
                d.smp(true);
                for (int i = 0; i < 1600; ++i) d.step(sig(8000 + i), false, false);
                if (single) *single = d.out_v();
                d.smp(false);
                for (int i = 0; i < 800; ++i) d.step(sig(9600 + i), true, true);
                for (int i = 0; i < 1600; ++i) d.step(sig(10400 + i), true, false);
                return d.va_v() - d.out_v();
            };
            double s_nom = 0, s_off = 0;
            double dn = diff(nom, &s_nom), doff = diff(off, &s_off), dg = diff(gr, nullptr);
            check(dn > 0 && std::fabs(doff - dn) < 1e-9 + 1e-6 * std::fabs(dn), "cancel_additive_offset",
                  "VA - VB " + std::to_string(doff) + " against " + std::to_string(dn));
            check(std::fabs(dg - 1.15 * dn) < 1e-9 + 1e-6 * std::fabs(dn), "cancel_gain_ratio",
                  std::to_string(dg) + " against 1.15 x " + std::to_string(dn));
            check(std::fabs(s_off - s_nom) > 10 * std::fabs(dn), "cancel_offset_dominates_single_window",
                  std::to_string(s_off - s_nom) + " against " + std::to_string(dn));
        }
        {
            // (3) garbled or impossible cancel figures are refused
            auto refused = [&](const std::string& text) {
                try {
                    Lane l(Params::parse(text, "bad"), flat_channel(), 1);
                } catch (const ParamError&) { return true; }
                return false;
            };
            std::string b = base_params();
            std::string miss = b;
            miss.erase(miss.find("det_dac_step_v"), std::string("det_dac_step_v = 0.0001\n").size());
            bool garbled = false;
            try { Params::parse(with(b, "cds_att", "0.9.1"), "bad"); } catch (const ParamError&) { garbled = true; }
            check(garbled && refused(with(b, "cds_att", "1.5")) && refused(with(b, "cds_att", "0")) &&
                      refused(with(b, "det_dac_step_v", "-1e-4")) &&
                      refused(with(b, "det_rect_gain_ratio", "0")) && refused(miss),
                  "cancel_garbled_figures_refused");
            Lane l(Params::parse(b, "ok"), flat_channel(), 1);
            check(!l.set("det_rect_gain_ratio", -1) && !l.set("det_bogus_mv", 1) &&
                      l.set("det_cmp_offset_mv", 10) && l.set("det_int_offset_mv", 38),
                  "cancel_knobs");
            bool range = false;
            try { l.word(0, 64, 64, 64, 0, 1, 0, 1, 256); } catch (const std::out_of_range&) { range = true; }
            check(range, "cancel_trim_range");
        }
    }
    // ---- supply and temperature ramp: linear between the ends, over ramp_symbols
    {
        std::string t = base_params(0.0, 25e-12, 0.3);
        size_t i = t.find("dac_step_mv_per_c = 0");
        t.replace(i, std::string("dac_step_mv_per_c = 0").size(), "dac_step_mv_per_c = 0.001");
        i = t.find("slicer_offset_mv_per_v = 0");
        t.replace(i, std::string("slicer_offset_mv_per_v = 0").size(), "slicer_offset_mv_per_v = 100");
        Params P = Params::parse(t, "ramp");
        double a = Slicer::threshold_mv(127, P, Conditions{0.0, 0.0}, 0);
        double b = Slicer::threshold_mv(127, P, Conditions{0.0175, 100.0}, 0);
        // step 2 - 0.025 mV at 0 C, 2 + 0.075 at 100 C; offset +1.75 mV at +17.5 mV
        check(std::fabs(a - 63.5 * 1.975) < 1e-9 && std::fabs(b - (63.5 * 2.075 + 1.75)) < 1e-9,
              "ramped_parameters_linear", std::to_string(a) + " " + std::to_string(b));
        Lane lane(P, flat_channel(), 1);
        lane.set("ramp_symbols", 81920);
        lane.set("vdd_ramp_mv", 35);
        lane.set("temp_ramp_c", 100);
        lane.word(0, 64, 64, 64, 0, 1);
        Conditions c0 = lane.conditions();
        for (int w = 0; w < 81920 / 8; ++w) lane.word(0, 64, 64, 64, 0, 1);
        Conditions c1 = lane.conditions();
        check(std::fabs(c0.temp_c - 0.0) < 1e-9 && std::fabs(c0.dvdd_v + 0.0175) < 1e-12 &&
                  c1.temp_c > 94.0 && c1.dvdd_v > 0.0155,
              "ramp_ends", std::to_string(c0.temp_c) + " " + std::to_string(c1.temp_c));
    }
    // ---- params
    {
        bool threw = false;
        try {
            Params P = Params::parse("a = 1\n", "t");
            P.get("b");
        } catch (const ParamError&) { threw = true; }
        check(threw, "params_missing_name");
        threw = false;
        try { Params::parse("a = 1x\n", "t"); } catch (const ParamError&) { threw = true; }
        check(threw, "params_garbled_value");
        threw = false;
        try { Params::parse("a 1\n", "t"); } catch (const ParamError&) { threw = true; }
        check(threw, "params_no_equals");
        threw = false;
        try { Params::parse("a = 1\na = 2\n", "t"); } catch (const ParamError&) { threw = true; }
        check(threw, "params_twice");
        std::string t = base_params();
        t.erase(t.find("cmp_offset_v"), std::string("cmp_offset_v = 0\n").size());
        threw = false;
        try { Lane l(Params::parse(t, "t"), flat_channel(), 1); } catch (const ParamError&) { threw = true; }
        check(threw, "lane_missing_detector_name");
        check(notar_model_open("/nonexistent", "/nonexistent", 1.0, 1) == nullptr &&
                  std::string(notar_model_last_error()).size() > 0,
              "dpi_open_error");
    }
    std::printf("%s\n", failures ? "FAILED" : "PASSED");
    return failures ? 1 : 0;
}
