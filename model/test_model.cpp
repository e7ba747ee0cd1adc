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
      << "int_gain_per_s = 1e9\nint_tau_s = 5e-8\nint_offset_v = 0\ncmp_offset_v = 0\n";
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
