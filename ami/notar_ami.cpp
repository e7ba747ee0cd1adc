// notar_ami.cpp -- NOTAR's receiver as an IBIS-AMI model: AMI_Init, AMI_GetWave, AMI_Close.
//
// One model instance (the AMI memory handle) holds one receiver: the C++ lane model's blocks
// (model/notar_model.h) at the typical corner's parameters (model/params_tt.txt, compiled in),
// and the SystemVerilog logic (rtl/, top notar_core) compiled by Verilator, in its own
// VerilatedContext. Nothing is shared between instances: no globals but the text of the last
// failed AMI_Init's message (thread-local, for a call that made no instance).
//
// AMI_Init (impulse_matrix, row_size, aggressors, sample_interval, bit_time, params_in, ...)
//   - bit_time must be the model's symbol interval ui_s (100 ps) and sample_interval a whole
//     fraction of it (ui_s / N, N >= 2 integer, within 1e-6 of a sample); otherwise refused.
//   - parses params_in, `(root (name value) ...)`, names: seed (integer), noise (0 or 1: the
//     model's input-referred noise and sampling jitter, noise_sigma_mv and jitter_sigma_ps of
//     the parameter file, on or off), sample_time_ps (the decision instant after a symbol's
//     launch; -1: from the impulse response, as below). A malformed string, an unknown name or
//     a bad value is refused with a message.
//   - from the impulse response (row 0, V/s), for each boost code k the pulse response of the
//     channel, the model's front end and CTLE code k to one outer-level symbol (the model's
//     pulse, tx_swing_vppd / 2 with tx_ramp_s edges), and its PRBS7 eyes (notar::prbs_eyes);
//     the best code is the one whose smallest eye is largest and the decision instant is the
//     centre of that code's eye, as the model's own bench clock (notar::Lane) is set.
//   - returns in place (Init_Returns_Impulse) every row filtered by the front end and the CTLE
//     at that best code (the logic adapts the code only in GetWave).
//   Init's out parameters: best_boost, sample_time_ps, eye_mv (smallest eye at best_boost).
//
// AMI_GetWave (wave, wave_size, clock_times, params_out, handle): the wave is the voltage that
//   the channel delivers across a matched 100 ohm load (the input of the model's front end),
//   sampled at sample_interval from the first call's first sample at t = 0. It is replaced by
//   the voltage at the slicer inputs: the front end and the CTLE at the current boost code
//   (0 while os_en shorts the CTLE outputs). Each symbol k is decided at k ui + t_s by the three
//   slicers at the logic's threshold codes (the model's DAC law, with noise and jitter when
//   noise = 1); every 8 decisions make a demux word din[23:0] for notar_core, which gets a half
//   cycle of its 625 MHz clock for each word (din set, then the clock edge), as the logic bench
//   does it; on each rise of det_ck the detector's comparator gives det_q. The detector (band
//   filters, rectifiers, integrator, comparator) is stepped as the model steps it: the CTLE
//   output at DET_OVERSAMPLE (8) instants a symbol from t_s on (linear interpolation between
//   samples), with the model's step ui / 8; det_rst holds the integrator at 0 while the band
//   filters keep running. The codes that notar_core drives apply from the next word on. notar_core is reset for its first
//   4 clock cycles and then trains itself (register defaults, auto start).
//   clock_times gets one entry for each symbol decided in this call, t_k - ui/2 (the IBIS
//   convention: the clock tick half a symbol before the sampling instant), then -1.
//   GetWave's out parameters: the codes (boost, thr_hi, thr_mid, thr_lo), os_en, the training
//   phase (phase, training), done_ui (the first symbol decided with training DONE; -1 before),
//   vth_hi_mv, vth_mid_mv, vth_lo_mv (each slicer's switching point at its code, referred to
//   its input: the DAC law with the slicer's offset), prbs_symbols and prbs_errors (the logic's
//   PRBS7 checker while locked, threshold training included), prbs_symbols_done and
//   prbs_errors_done (the same counts since done_ui), symbols (decided so far), sample_time_ps.
//
// Return values: 1 success, 0 failure (with the message in *msg for AMI_Init, and in the out
// parameters as (error "...") for AMI_GetWave where the pointer allows).
#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstring>
#include <exception>
#include <memory>
#include <random>
#include <sstream>
#include <string>
#include <vector>

#include "Vnotar_core.h"
#include "Vnotar_core___024root.h"
#include "notar_model.h"
#include "verilated.h"

#define AMI_EXPORT extern "C" __attribute__((visibility("default")))

namespace {

const char kParamsText[] =
#include "params_tt.inc"
    ;

const char* kRoot = "notar_rx";

// ---------------------------------------------------------------- parameter string
// `(root (name value) (name (sub value)) ...)`: atoms are numbers, bare words or "strings".
struct Node {
    std::string atom;             // a leaf's value, or a list's name
    std::vector<Node> kids;
    bool list = false;
};

struct SexprError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

class Sexpr {
public:
    explicit Sexpr(const std::string& s) : s_(s) {}
    Node parse() {
        skip();
        if (i_ < s_.size() && s_[i_] != '(') fail("the string must start with '('");
        Node n = item();
        skip();
        if (i_ != s_.size()) fail("text after the closing parenthesis");
        return n;
    }

private:
    [[noreturn]] void fail(const std::string& why) {
        std::ostringstream o;
        o << "malformed AMI parameter string at character " << i_ << ": " << why;
        throw SexprError(o.str());
    }
    void skip() {
        while (i_ < s_.size() && std::isspace((unsigned char)s_[i_])) ++i_;
    }
    Node item() {
        if (i_ >= s_.size()) fail("unexpected end (a missing ')'?)");
        Node n;
        if (s_[i_] == '(') {
            ++i_;
            skip();
            if (i_ >= s_.size()) fail("unexpected end (a missing ')'?)");
            if (s_[i_] == '(' || s_[i_] == ')') fail("a list must start with a name");
            n.list = true;
            n.atom = atom();
            if (++depth_ > 32) fail("lists nested deeper than 32");
            for (;;) {
                skip();
                if (i_ >= s_.size()) fail("unexpected end (a missing ')'?)");
                if (s_[i_] == ')') {
                    ++i_;
                    break;
                }
                n.kids.push_back(item());
            }
            --depth_;
            return n;
        }
        if (s_[i_] == ')') fail("unexpected ')'");
        n.atom = atom();
        return n;
    }
    std::string atom() {
        std::string a;
        if (s_[i_] == '"') {
            ++i_;
            while (i_ < s_.size() && s_[i_] != '"') a += s_[i_++];
            if (i_ >= s_.size()) fail("unterminated string");
            ++i_;
            return a;
        }
        while (i_ < s_.size() && !std::isspace((unsigned char)s_[i_]) && s_[i_] != '(' && s_[i_] != ')' &&
               s_[i_] != '"')
            a += s_[i_++];
        if (a.empty()) fail("empty name or value");
        return a;
    }
    const std::string& s_;
    size_t i_ = 0;
    int depth_ = 0;
};

double number(const Node& leaf, const std::string& name) {
    if (leaf.list) throw SexprError("parameter " + name + ": expected a number, got a list");
    const char* b = leaf.atom.c_str();
    char* e = nullptr;
    double v = std::strtod(b, &e);
    if (e == b || *e != '\0' || !std::isfinite(v))
        throw SexprError("parameter " + name + ": '" + leaf.atom + "' is not a number");
    return v;
}

struct InParams {
    int seed = 1;
    bool noise = true;
    double sample_time_ps = -1.0;
};

InParams parse_in(const std::string& text) {
    Node root = Sexpr(text).parse();
    InParams p;
    for (const Node& k : root.kids) {
        if (!k.list) throw SexprError("malformed AMI parameter string: '" + k.atom + "' is not a (name value) pair");
        if (k.kids.size() != 1)
            throw SexprError("parameter " + k.atom + ": expected one value, got " + std::to_string(k.kids.size()));
        const std::string& name = k.atom;
        if (name == "seed") {
            double v = number(k.kids[0], name);
            if (v != std::floor(v) || v < 0 || v > 2147483647.0)
                throw SexprError("parameter seed: expected an integer 0 .. 2147483647, got " + k.kids[0].atom);
            p.seed = int(v);
        } else if (name == "noise") {
            double v = number(k.kids[0], name);
            if (v != 0 && v != 1) throw SexprError("parameter noise: expected 0 or 1, got " + k.kids[0].atom);
            p.noise = v != 0;
        } else if (name == "sample_time_ps") {
            double v = number(k.kids[0], name);
            if (!(v == -1 || v > 0)) throw SexprError("parameter sample_time_ps: expected -1 or a positive time, got " + k.kids[0].atom);
            p.sample_time_ps = v;
        } else {
            throw SexprError("unknown AMI parameter '" + name + "' (known: seed, noise, sample_time_ps)");
        }
    }
    return p;
}

// ---------------------------------------------------------------- filters
// First-order low pass dy/dt = w (x - y), discretised exactly for an input linear between
// samples (ramp invariant): y[n] = a y[n-1] + b0 x[n] + b1 x[n-1].
struct Lp1 {
    double a = 0, b0 = 1, b1 = 0;
    void set(double w, double dt) {
        double u = w * dt;
        a = std::exp(-u);
        double g = (1.0 - a) / u;
        b0 = 1.0 - g;
        b1 = g - a;
    }
};
struct Lp1State {
    double x1 = 0, y1 = 0;
    double step(const Lp1& c, double x) {
        double y = c.a * y1 + c.b0 * x + c.b1 * x1;
        x1 = x;
        y1 = y;
        return y;
    }
};

// front end gain / ((1 + s/w1)(1 + s/w2)); CTLE g (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2))
//   = g [r + (1 - r) / (1 + s/wp1)] / (1 + s/wp2), r = wp1 / wz
struct CtleCoef {
    double g, r;
    Lp1 p1, p2;
};

std::string fmt(double v) {
    char b[64];
    std::snprintf(b, sizeof b, "%.6g", v);
    return b;
}

thread_local std::string init_error;

double det_dt(const notar::Params& P) { return P.get("ui_s") / notar::Lane::DET_OVERSAMPLE; }

// ---------------------------------------------------------------- one receiver
struct Rx {
    static constexpr unsigned MAGIC = 0x4E414D49u;   // "NAMI"
    unsigned magic = MAGIC;
    notar::Params P;
    notar::Conditions cond;
    InParams in;
    double ui = 0, dt = 0;
    int nspui = 0;
    double t_s = 0;                 // decision instant after a symbol's launch
    int best_boost = 0;
    double best_eye_v = 0;
    double fe_gain = 1;
    Lp1 fe1, fe2;
    CtleCoef ctle[8];
    double dac_step_mv = 2, slicer_off_mv = 0;
    double noise_v = 0, jitter_s = 0;
    // states
    Lp1State s_fe1, s_fe2, s_p1, s_p2;
    notar::BandFilter hp, lp;
    notar::Rectifier rect;
    notar::Integrator integ;
    notar::Comparator cmp;
    std::mt19937_64 rng;
    std::normal_distribution<double> gauss{0.0, 1.0};
    long long nsamp = 0;            // samples processed
    long long nsym = 0;             // symbols decided
    long long ndet = 0;             // detector steps
    double y_prev = 0;              // slicer input at the last sample
    int word_bits[3] = {0, 0, 0};
    // logic
    std::unique_ptr<VerilatedContext> ctx;
    std::unique_ptr<Vnotar_core> core;
    long long words = 0;
    int boost = 0, thr[3] = {64, 64, 64}, os_en = 0, det_rst = 1;
    int det_ck_prev = 0;
    long long done_ui = -1;
    unsigned sym_at_done = 0, err_at_done = 0;   // the PRBS7 checker's counts at done_ui
    std::string msg, out;

    Rx(const notar::Params& p, const InParams& ip, double dt_s, int n)
        : P(p), in(ip), ui(p.get("ui_s")), dt(dt_s), nspui(n),
          hp(notar::BandFilter::HIGH_PASS, p.get("bf_hp_corner_hz"), p.get("bf_hp_gain"), det_dt(p)),
          lp(notar::BandFilter::LOW_PASS, p.get("bf_lp_corner_hz"), p.get("bf_lp_gain"), det_dt(p)),
          rect{p.get("rect_k_v_per_v2"), p.get("rect_out0_v")},
          integ(p.get("int_gain_per_s"), p.get("int_tau_s"), p.get("int_offset_v"), det_dt(p)),
          cmp{p.get("cmp_offset_v")},
          rng(uint64_t(ip.seed) * 0x9E3779B97F4A7C15ull + 1) {
        cond.dvdd_v = 0.0;
        cond.temp_c = P.get("corner_temp_c");
        notar::ChannelFrontEnd::FrontEnd fe = notar::ChannelFrontEnd::front_end(P, cond);
        fe_gain = fe.gain;
        fe1.set(fe.w1_rad_s, dt);
        fe2.set(fe.w2_rad_s, dt);
        for (int k = 0; k < 8; ++k) {
            notar::Ctle c = notar::Ctle::at(k, P, cond);
            ctle[k].g = c.gain;
            ctle[k].r = c.wp1_rad_s / c.wz_rad_s;
            ctle[k].p1.set(c.wp1_rad_s, dt);
            ctle[k].p2.set(c.wp2_rad_s, dt);
        }
        dac_step_mv = notar::ramped(P, "dac_step_mv", cond);
        slicer_off_mv = notar::ramped(P, "slicer_offset_mv", cond);
        noise_v = in.noise ? P.get("noise_sigma_mv") * 1e-3 : 0.0;
        jitter_s = in.noise ? P.get("jitter_sigma_ps") * 1e-12 : 0.0;
        ctx = std::make_unique<VerilatedContext>();
        ctx->fatalOnError(false);
        core = std::make_unique<Vnotar_core>(ctx.get(), "notar_core");
        core->clk = 0;
        core->rst_n = 0;
        core->din = 0;
        core->det_q = 0;
        core->psel = core->penable = core->pwrite = 0;
        core->paddr = 0;
        core->pwdata = 0;
        core->eval();
        read_codes();
    }
    ~Rx() {
        if (core) core->final();
    }

    double vth_mv(int code) const { return dac_step_mv * (code - 63.5) + slicer_off_mv; }

    void read_codes() {
        boost = core->boost & 7;
        thr[0] = core->thr_hi & 127;
        thr[1] = core->thr_mid & 127;
        thr[2] = core->thr_lo & 127;
        os_en = core->os_en & 1;
        det_rst = core->det_rst & 1;
    }
    int phase() const { return core->rootp->notar_core__DOT__phase; }

    // one demux word to notar_core: din, then a clock edge (a half cycle of the 625 MHz clock)
    void word(int din) {
        core->din = din & 0xFFFFFF;
        core->rst_n = words >= 8 ? 1 : 0;     // reset for the first 4 clock cycles
        core->clk = !core->clk;
        core->eval();
        ctx->timeInc(800);
        ++words;
        if (core->det_ck && !det_ck_prev) core->det_q = cmp.decide(integ.out_v());
        det_ck_prev = core->det_ck;
        read_codes();
    }

    // the slicer input at one new sample of the input wave
    double filter(double x) {
        double v = fe_gain * s_fe2.step(fe2, s_fe1.step(fe1, x));
        const CtleCoef& c = ctle[boost];
        double u = c.r * v + (1.0 - c.r) * s_p1.step(c.p1, v);
        return c.g * s_p2.step(c.p2, u);
    }

    // process a block in place; clock ticks to clk (room for at least n / nspui + 2 of them)
    long long getwave(double* w, long n, double* clk) {
        long long nclk = 0;
        for (long i = 0; i < n; ++i) {
            double y = filter(w[i]);
            double ys = os_en ? 0.0 : y;           // os_short ties the slicer inputs together
            w[i] = ys;
            double t = double(nsamp) * dt;
            // detector, as the model steps it: the CTLE output at DET_OVERSAMPLE instants a
            // symbol from the first decision instant on, through the band filters and the
            // rectifiers into the integrator (held at 0 while det_rst)
            for (;;) {
                double td = t_s + double(ndet) * ui / notar::Lane::DET_OVERSAMPLE;
                if (td > t + 1e-18) break;
                double x = y_prev + (td - (t - dt)) / dt * (ys - y_prev);
                double yh = hp.step(x), yl = lp.step(x);
                integ.step(rect.out(yl), rect.out(yh), det_rst != 0);
                ++ndet;
            }
            // decisions whose instant lies in (t - dt, t]
            for (;;) {
                double tk = double(nsym) * ui + t_s;
                if (tk > t + 1e-18) break;
                double frac = (tk - (t - dt)) / dt;
                double v = y_prev + frac * (ys - y_prev);
                if (jitter_s > 0) v += (ys - y_prev) / dt * jitter_s * gauss(rng);
                int s = int(nsym % 8);
                for (int j = 0; j < 3; ++j) {
                    double nz = noise_v > 0 ? noise_v * gauss(rng) : 0.0;
                    if (v + nz > vth_mv(thr[j]) * 1e-3) word_bits[j] |= 1 << s;
                }
                if (done_ui < 0 && phase() == 5) {
                    done_ui = nsym;
                    sym_at_done = core->rootp->notar_core__DOT__prbs_sym;
                    err_at_done = core->rootp->notar_core__DOT__prbs_err;
                }
                clk[nclk++] = tk - ui / 2;
                ++nsym;
                if (s == 7) {
                    word((word_bits[0] << 16) | (word_bits[1] << 8) | word_bits[2]);
                    word_bits[0] = word_bits[1] = word_bits[2] = 0;
                }
            }
            y_prev = ys;
            ++nsamp;
        }
        clk[nclk] = -1.0;
        return nclk;
    }

    std::string out_params() const {
        static const char* names[8] = {"IDLE", "RESET", "OFFSET", "BOOST", "THRESH", "DONE", "FAILED", "LINK"};
        int ph = phase();
        std::ostringstream o;
        o << "(" << kRoot << " (boost " << boost << ") (thr_hi " << thr[0] << ") (thr_mid " << thr[1]
          << ") (thr_lo " << thr[2] << ") (os_en " << os_en << ") (phase " << ph << ") (training \""
          << names[ph & 7] << "\") (done_ui " << done_ui << ") (vth_hi_mv " << fmt(vth_mv(thr[0]))
          << ") (vth_mid_mv " << fmt(vth_mv(thr[1])) << ") (vth_lo_mv " << fmt(vth_mv(thr[2]))
          << ") (prbs_symbols " << core->rootp->notar_core__DOT__prbs_sym << ") (prbs_errors "
          << core->rootp->notar_core__DOT__prbs_err << ") (prbs_symbols_done "
          << (done_ui < 0 ? 0u : core->rootp->notar_core__DOT__prbs_sym - sym_at_done) << ") (prbs_errors_done "
          << (done_ui < 0 ? 0u : core->rootp->notar_core__DOT__prbs_err - err_at_done) << ") (symbols " << nsym
          << ") (sample_time_ps "
          << fmt(t_s * 1e12) << "))";
        return o.str();
    }
};

Rx* cast(void* h) {
    Rx* r = static_cast<Rx*>(h);
    if (!r || r->magic != Rx::MAGIC) return nullptr;
    return r;
}

// filter every row by the front end and the CTLE at code k (frequency domain); pulse
// responses of each code from row 0 for the eyes
size_t pow2_at_least(size_t n) {
    size_t m = 1;
    while (m < n) m <<= 1;
    return m;
}

double sinc(double x) { return x == 0.0 ? 1.0 : std::sin(notar::PI * x) / (notar::PI * x); }

}  // namespace

AMI_EXPORT long AMI_Init(double* impulse_matrix, long row_size, long aggressors, double sample_interval,
                         double bit_time, char* AMI_parameters_in, char** AMI_parameters_out,
                         void** AMI_memory_handle, char** msg) {
    if (msg) *msg = nullptr;
    if (AMI_memory_handle) *AMI_memory_handle = nullptr;
    if (AMI_parameters_out) *AMI_parameters_out = nullptr;
    auto refuse = [&](const std::string& why) -> long {
        init_error = "notar_rx AMI_Init refused: " + why;
        if (msg) *msg = const_cast<char*>(init_error.c_str());
        return 0;
    };
    if (!msg) return 0;   // nowhere to say why; refused
    if (!impulse_matrix) return refuse("impulse_matrix is NULL");
    if (!AMI_parameters_in) return refuse("AMI_parameters_in is NULL");
    if (!AMI_parameters_out) return refuse("AMI_parameters_out is NULL");
    if (!AMI_memory_handle) return refuse("AMI_memory_handle is NULL");
    if (row_size < 1) return refuse("row_size " + std::to_string(row_size) + " is not positive");
    if (aggressors < 0) return refuse("aggressors " + std::to_string(aggressors) + " is negative");
    try {
        notar::Params P = notar::Params::parse(kParamsText, "model/params_tt.txt (compiled in)");
        const double ui = P.get("ui_s");
        if (!(bit_time > 0) || std::fabs(bit_time - ui) > 1e-6 * ui)
            return refuse("bit_time " + fmt(bit_time) + " s is not the model's symbol time " + fmt(ui) + " s");
        if (!(sample_interval > 0) || !std::isfinite(sample_interval))
            return refuse("sample_interval " + fmt(sample_interval) + " s is not positive");
        double ratio = ui / sample_interval;
        long n = std::lround(ratio);
        if (n < 2 || std::fabs(n * sample_interval - ui) > 1e-6 * sample_interval)
            return refuse("sample_interval " + fmt(sample_interval) + " s is not a whole fraction of the symbol time " +
                          fmt(ui) + " s (ui / sample_interval = " + fmt(ratio) + ", must be an integer of at least 2)");
        InParams in;
        try {
            in = parse_in(AMI_parameters_in);
        } catch (const SexprError& e) {
            return refuse(e.what());
        }
        for (long i = 0; i < row_size * (aggressors + 1); ++i)
            if (!std::isfinite(impulse_matrix[i])) return refuse("impulse_matrix holds a value that is not finite");
        const double dt = ui / double(n);   // the exact fraction
        std::unique_ptr<Rx> rx(new Rx(P, in, dt, int(n)));

        // spectra: row 0 padded to at least 256 symbols and twice its length
        const size_t N = pow2_at_least(std::max<size_t>(size_t(row_size) * 2, size_t(256) * size_t(n)));
        const double df = 1.0 / (double(N) * dt);
        const double tr = P.get("tx_ramp_s"), amp = P.get("tx_swing_vppd") / 2;
        notar::ChannelFrontEnd::FrontEnd fe = notar::ChannelFrontEnd::front_end(P, rx->cond);
        auto spectrum = [&](const double* row) {
            std::vector<notar::cplx> a(N);
            for (long i = 0; i < row_size; ++i) a[i] = row[i] * dt;   // V/s -> V a sample
            notar::fft(a, false);
            return a;
        };
        std::vector<notar::cplx> H0 = spectrum(impulse_matrix);
        auto filtered = [&](const std::vector<notar::cplx>& H, int code, bool pulse) {
            notar::Ctle c = notar::Ctle::at(code, P, rx->cond);
            std::vector<notar::cplx> a(N);
            for (size_t k = 0; k <= N / 2; ++k) {
                double f = double(k) * df;
                notar::cplx x = 1.0;
                if (pulse) x = amp * ui * sinc(f * ui) * sinc(f * tr) * std::exp(notar::cplx(0.0, -notar::PI * f * ui)) / dt;
                a[k] = H[k] * fe.h(f) * c.h(f) * x;
            }
            a[N / 2] = a[N / 2].real();
            for (size_t k = 1; k < N / 2; ++k) a[N - k] = std::conj(a[k]);
            notar::fft(a, true);
            return a;
        };
        for (int k = 0; k < 8; ++k) {
            std::vector<notar::cplx> y = filtered(H0, k, true);
            notar::PulseResponse p;
            p.dt_s = dt;
            p.y_v.resize(N);
            for (size_t i = 0; i < N; ++i) p.y_v[i] = y[i].real();
            notar::EyeResult e = notar::prbs_eyes(p, ui);
            if (k == 0 || e.smallest_v > rx->best_eye_v) {
                rx->best_boost = k;
                rx->best_eye_v = e.smallest_v;
                rx->t_s = e.centre_s;
            }
        }
        if (in.sample_time_ps > 0) rx->t_s = in.sample_time_ps * 1e-12;
        // every row through the front end and the CTLE at the best code, in place
        for (long r = 0; r <= aggressors; ++r) {
            double* row = impulse_matrix + r * row_size;
            std::vector<notar::cplx> y = filtered(r == 0 ? H0 : spectrum(row), rx->best_boost, false);
            for (long i = 0; i < row_size; ++i) row[i] = y[i].real() / dt;
        }
        std::ostringstream o;
        o << "(" << kRoot << " (best_boost " << rx->best_boost << ") (sample_time_ps " << fmt(rx->t_s * 1e12)
          << ") (eye_mv " << fmt(rx->best_eye_v * 1e3) << "))";
        rx->out = o.str();
        rx->msg = "notar_rx AMI_Init: ok; " + std::to_string(n) + " samples a symbol, best boost code " +
                  std::to_string(rx->best_boost) + ", decision instant " + fmt(rx->t_s * 1e12) +
                  " ps after a symbol's launch, noise " + (in.noise ? "on" : "off") + ", seed " + std::to_string(in.seed);
        *AMI_parameters_out = const_cast<char*>(rx->out.c_str());
        *msg = const_cast<char*>(rx->msg.c_str());
        *AMI_memory_handle = rx.release();
        return 1;
    } catch (const std::exception& e) {
        return refuse(e.what());
    }
}

AMI_EXPORT long AMI_GetWave(double* wave, long wave_size, double* clock_times, char** AMI_parameters_out,
                            void* AMI_memory) {
    Rx* rx = cast(AMI_memory);
    if (AMI_parameters_out) *AMI_parameters_out = nullptr;
    auto refuse = [&](const std::string& why) -> long {
        if (rx) {
            rx->out = std::string("(") + kRoot + " (error \"AMI_GetWave refused: " + why + "\"))";
            if (AMI_parameters_out) *AMI_parameters_out = const_cast<char*>(rx->out.c_str());
        }
        return 0;
    };
    if (!rx) return 0;
    if (!wave) return refuse("wave is NULL");
    if (!clock_times) return refuse("clock_times is NULL");
    if (!AMI_parameters_out) return refuse("AMI_parameters_out is NULL");
    if (wave_size < 0) return refuse("wave_size is negative");
    try {
        rx->getwave(wave, wave_size, clock_times);
        rx->out = rx->out_params();
        *AMI_parameters_out = const_cast<char*>(rx->out.c_str());
        return 1;
    } catch (const std::exception& e) {
        return refuse(e.what());
    }
}

AMI_EXPORT long AMI_Close(void* AMI_memory) {
    Rx* rx = cast(AMI_memory);
    if (!rx) return 0;
    rx->magic = 0;
    delete rx;
    return 1;
}
