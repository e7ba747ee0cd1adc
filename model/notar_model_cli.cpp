// notar_model_cli.cpp -- command line of the lane model (build/model/notar_model).
//
//   notar_model eyes  --params P --channel C [--length L]
//       for each boost code the three eye heights (mV, each at its own best phase, PRBS7 at
//       the slicer inputs, no noise or jitter) and the smallest; then best_boost_code = k and
//       the sampling instant that the lane uses (the centre of that code's smallest eye).
//   notar_model ramp  --params P --channel C --boost K --thr HI,MID,LO --symbols N
//                     [--vdd-ramp-mv 35] [--temp-ramp-c 100] [--seed S] [--length L]
//       codes held, N symbols under the ramps (from vdd - 17.5 mV and 0 C to vdd + 17.5 mV and
//       100 C): ramp_errors, ramp_symbols, model_noise_mv, model_jitter_ps.
//   notar_model detector --params P --channel C [--symbols N]
//       each code: the integrator output after N symbols from reset, and det_q.
//   notar_model eyes_at --params P --channel C --boost K --sample-ps T [--length L]
//       the three eye heights (eye0..2_height_mv: lower, middle, upper) at the instant T ps
//       after a symbol's launch at the driver (one phase, not each eye's best), PRBS7, no noise.
//   notar_model centres --params P --channel C --boost K [--length L]
//       each eye's centre at the sampling instant (mV) and as a DAC code (the code whose
//       threshold by the DAC law is nearest it, fractional): eye_centre_<hi|mid|lo>_code.
// Figures are printed as `name = value`. Exit 1 on any error.
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <map>
#include <string>

#include "notar_model.h"

using namespace notar;

static void usage() {
    std::fprintf(stderr,
                 "usage: notar_model eyes|eyes_at|ramp|centres --params FILE --channel FILE [options]\n");
    std::exit(1);
}

struct Args {
    std::map<std::string, std::string> v;
    std::string get(const std::string& k) const {
        auto it = v.find(k);
        if (it == v.end()) throw std::runtime_error("option --" + k + " is needed");
        return it->second;
    }
    std::string get(const std::string& k, const std::string& d) const {
        auto it = v.find(k);
        return it == v.end() ? d : it->second;
    }
};

static double num(const std::string& s) {
    char* e = nullptr;
    double x = std::strtod(s.c_str(), &e);
    if (s.empty() || *e) throw std::runtime_error("not a number: " + s);
    return x;
}

// lowest (lo) and highest (hi) value of each level at the instant t after launch, over the
// periodic PRBS7 sequence at boost code `code`
static void level_extremes(const Lane& lane, const Params& P, const ChannelFrontEnd& ch, int code,
                           double t, double lo[4], double hi[4]) {
    PulseResponse p = pulse_response(code, ch, P, lane.conditions());
    const double ui = P.get("ui_s");
    Prbs7Pam4 src;
    int lv[127];
    for (int& l : lv) l = src.next_level();
    for (int j = 0; j < 4; ++j) {
        lo[j] = 1e9;
        hi[j] = -1e9;
    }
    int pre = int(std::floor(t / ui));
    for (int k = 0; k < 127; ++k) {
        double v = 0;
        for (int j = -pre; j < 250; ++j) {
            int n = ((k - j) % 127 + 127) % 127;
            v += Prbs7Pam4::level_value(lv[n]) * p.at(t + j * ui);
        }
        lo[lv[k]] = std::min(lo[lv[k]], v);
        hi[lv[k]] = std::max(hi[lv[k]], v);
    }
}

// centre of each eye at the lane's sampling instant: midway between the highest value of the
// lower level and the lowest of the upper level
static void eye_centres(const Lane& lane, const Params& P, const ChannelFrontEnd& ch, int code,
                        double out_mv[3]) {
    double lo[4], hi[4];
    level_extremes(lane, P, ch, code, lane.sample_time_s(), lo, hi);
    // eye j between level j and j+1: index 2 = upper (hi slicer), 1 = mid, 0 = lower
    for (int j = 0; j < 3; ++j) out_mv[j] = 0.5 * (hi[j] + lo[j + 1]) * 1e3;
}

int main(int argc, char** argv) {
    if (argc < 2) usage();
    std::string cmd = argv[1];
    Args a;
    for (int i = 2; i < argc; ++i) {
        if (std::strncmp(argv[i], "--", 2) != 0 || i + 1 >= argc) usage();
        a.v[argv[i] + 2] = argv[i + 1];
        ++i;
    }
    try {
        Params P = Params::read(a.get("params"));
        ChannelFrontEnd ch(a.get("channel"), num(a.get("length", "1")));
        int seed = int(num(a.get("seed", "1")));
        Lane lane(P, ch, seed);
        if (cmd == "eyes") {
            for (int k = 0; k < 8; ++k) {
                const EyeResult& e = lane.eyes(k);
                std::printf("# boost %d: eye heights (lower, middle, upper) %.2f %.2f %.2f mV, "
                            "smallest %.2f mV; centre %.2f ps after launch\n",
                            k, e.height_v[0] * 1e3, e.height_v[1] * 1e3, e.height_v[2] * 1e3,
                            e.smallest_v * 1e3, e.centre_s * 1e12);
                for (int j = 0; j < 3; ++j)
                    std::printf("eye%d_height_code%d_mv = %.4f\n", j, k, e.height_v[j] * 1e3);
                std::printf("eye_height_code%d_mv = %.4f\n", k, e.smallest_v * 1e3);
            }
            std::printf("best_boost_code = %d\n", lane.best_code());
            std::printf("best_eye_height_mv = %.4f\n", lane.eyes(lane.best_code()).smallest_v * 1e3);
            std::printf("sample_time_ps = %.3f\n", lane.sample_time_s() * 1e12);
        } else if (cmd == "eyes_at") {
            // the three eye heights at one instant (the lane bench's clock), one code
            int code = int(num(a.get("boost")));
            if (code < 0 || code > 7) throw std::runtime_error("--boost wants a code 0..7");
            double t = num(a.get("sample-ps")) * 1e-12;
            if (!(t > 0)) throw std::runtime_error("--sample-ps must be positive");
            double lo[4], hi[4];
            level_extremes(lane, P, ch, code, t, lo, hi);
            for (int j = 0; j < 3; ++j)
                std::printf("eye%d_height_mv = %.4f\n", j, (lo[j + 1] - hi[j]) * 1e3);
            std::printf("sample_time_ps = %.3f\n", t * 1e12);
        } else if (cmd == "centres") {
            int code = int(num(a.get("boost")));
            double c[3];
            eye_centres(lane, P, ch, code, c);
            const char* nm[3] = {"lo", "mid", "hi"};
            Conditions cc = lane.conditions();
            double step = ramped(P, "dac_step_mv", cc), off = ramped(P, "slicer_offset_mv", cc);
            for (int j = 0; j < 3; ++j) {
                std::printf("eye_centre_%s_mv = %.4f\n", nm[j], c[j]);
                std::printf("eye_centre_%s_code = %.4f\n", nm[j], (c[j] - off) / step + 63.5);
            }
            std::printf("sample_time_ps = %.3f\n", lane.sample_time_s() * 1e12);
        } else if (cmd == "detector") {
            // each code: det_rst held for 64 symbols, then released for N symbols; the
            // integrator's output and det_q at the end
            long long n = (long long)num(a.get("symbols", "2048"));
            for (int k = 0; k < 8; ++k) {
                Lane l(P, ch, seed);
                for (int w = 0; w < 8; ++w) l.word(k, 64, 64, 64, 0, 1);
                for (long long w = 0; w < n / 8; ++w) l.word(k, 64, 64, 64, 0, 0);
                std::printf("det_out_code%d_v = %.6g\n", k, l.integrator_out_v());
                std::printf("det_q_code%d = %d\n", k, l.det_ck());
            }
            std::printf("best_boost_code = %d\n", lane.best_code());
        } else if (cmd == "ramp") {
            int boost = int(num(a.get("boost")));
            std::string t = a.get("thr");
            int th[3];
            if (std::sscanf(t.c_str(), "%d,%d,%d", &th[0], &th[1], &th[2]) != 3)
                throw std::runtime_error("--thr wants HI,MID,LO codes");
            long long n = (long long)num(a.get("symbols"));
            const long long settle = 256;     // symbols before the first compared
            lane.set("ramp_symbols", double(n));
            lane.set("vdd_ramp_mv", num(a.get("vdd-ramp-mv", "35")));
            lane.set("temp_ramp_c", num(a.get("temp-ramp-c", "100")));
            long long errors = 0, compared = 0, sent = 0;
            while (sent < n + settle) {
                int w = lane.word(boost, th[0], th[1], th[2], 0, 1);
                for (int s = 0; s < 8; ++s) {
                    int lvl = ((w >> (16 + s)) & 1) + ((w >> (8 + s)) & 1) + ((w >> s) & 1);
                    if (sent + s >= settle) {
                        ++compared;
                        if (lvl != lane.symbol(s)) ++errors;
                    }
                }
                sent += 8;
            }
            std::printf("ramp_errors = %lld\n", errors);
            std::printf("ramp_symbols = %lld\n", compared);
            std::printf("model_noise_mv = %.4g\n", lane.noise_sigma_mv());
            std::printf("model_jitter_ps = %.4g\n", lane.jitter_sigma_ps());
        } else {
            usage();
        }
    } catch (const std::exception& e) {
        std::fprintf(stderr, "notar_model: %s\n", e.what());
        return 1;
    }
    return 0;
}
