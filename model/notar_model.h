// notar_model.h -- the C++ model of one NOTAR lane: channel and front end, CTLE per boost
// code, band-energy detector (band filters, rectifiers, integrator, comparator), and the
// three slicers with their threshold DACs.
//
// One lane is one object (notar::Lane) with no globals: the logic's Verilator bench, training
// runs and an IBIS-AMI library may hold several at once.
//
// Time base: the symbol interval ui_s (10 GBd: 100 ps). Decisions are made at symbol rate from
// the pulse response (a sum over cursors); only the detector sees an oversampled waveform
// (DET_OVERSAMPLE points a symbol).
//
// Every parameter is read from a parameter file of lines `name = value` (SI units or the unit
// in the name), written by notar/model_params.py from the block benches of one corner; a
// missing name is an error (ParamError), never a default. Which bench gives each name is said
// above the block that reads it.
//
// Noise and jitter: the model adds, at each decision of each slicer, an input-referred
// Gaussian noise of sigma noise_sigma_mv (drawn independently for each slicer and symbol), and
// moves each symbol's sampling instant (common to the three slicers) by a Gaussian jitter of
// sigma jitter_sigma_ps; both from one seeded generator. Error counts from it are estimates.
#pragma once

#include <array>
#include <complex>
#include <cstdint>
#include <map>
#include <random>
#include <stdexcept>
#include <string>
#include <vector>

namespace notar {

using cplx = std::complex<double>;
constexpr double PI = 3.14159265358979323846;

struct ParamError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// ---------------------------------------------------------------- parameter file
// Lines `name = value`; '#' starts a comment. A name given twice, a line that is not
// `name = number`, or a value that is not finite is an error.
class Params {
public:
    static Params read(const std::string& path);
    static Params parse(const std::string& text, const std::string& where);
    double get(const std::string& name) const;     // throws ParamError when missing
    bool has(const std::string& name) const { return v_.count(name) != 0; }
    void set(const std::string& name, double x) { v_[name] = x; }
    const std::map<std::string, double>& all() const { return v_; }
private:
    std::map<std::string, double> v_;
};

// ---------------------------------------------------------------- symbol source
// PRBS7, x^7 + x^6 + 1, as notar/prbs.py: a 7-bit Fibonacci register from state 0x7F whose
// output bit is the oldest stage b7; the new bit is b7 XOR b6. Two bits a symbol, the first
// the most significant, Gray-mapped: 00 -> level 0, 01 -> 1, 11 -> 2, 10 -> 3.
// Level index l gives the normalised level a = (2 l - 3) / 3 (-1, -1/3, +1/3, +1).
class Prbs7Pam4 {
public:
    explicit Prbs7Pam4(unsigned state = 0x7F);
    int next_bit();
    int next_level();            // 0..3
    static double level_value(int l) { return (2.0 * l - 3.0) / 3.0; }
private:
    unsigned state_;
};

// ---------------------------------------------------------------- ramp state
// Supply and temperature seen by the blocks: vdd_v = corner_vdd_v + dvdd_v, temp_c.
struct Conditions {
    double dvdd_v = 0.0;     // supply offset from the corner's, V
    double temp_c = 0.0;     // junction temperature, C
};

// A parameter p at supply offset dv and temperature T, linear between the block benches at the
// ramps' ends: p(dv, T) = p + p_per_v * dv + p_per_c * (T - corner_temp_c), where
// p_per_v = (p(vdd + 17.5 mV) - p(vdd - 17.5 mV)) / 35 mV and p_per_c = (p(100 C) - p(0 C)) / 100 C,
// all four benches at the corner's process (names `<p>_per_v`, `<p>_per_c` in the file).
double ramped(const Params& P, const std::string& name, const Conditions& c);

// ---------------------------------------------------------------- channel and front end
// H_ch(f) = S21(f)^L * H_fe(f)
//   S21(f): the channel's transfer between matched 50 ohm terminations (channel file: lines of
//     frequency_hz, re, im; the ac of channel/channel.sp), interpolated in log-magnitude and
//     unwrapped phase; below the first point |S21| holds and the phase falls linearly to 0 at
//     DC; above the last point S21 = 0. L = channel_length (1 = the project's channel).
//   H_fe(s) = fe_gain / ((1 + s/(2 pi fe_pole1_hz)) (1 + s/(2 pi fe_pole2_hz))): the pad voltage
//     of the real receiver (rx_pad, rx_term, CTLE input) driven by the real driver (50 ohm and
//     150 fF pad a side) over the voltage that a matched load would see, fitted to the ratio of
//     the two ac runs (front-end ac bench of notar/model_params.py).
class ChannelFrontEnd {
public:
    ChannelFrontEnd(const std::string& s21_path, double length);
    ChannelFrontEnd(std::vector<double> f_hz, std::vector<cplx> s21, double length);
    cplx s21(double f_hz) const;
    // the front end's coefficients at the conditions c, read once
    struct FrontEnd {
        double gain, w1_rad_s, w2_rad_s;
        cplx h(double f_hz) const;
    };
    static FrontEnd front_end(const Params& P, const Conditions& c);
    cplx h(double f_hz, const Params& P, const Conditions& c) const {
        return s21(f_hz) * front_end(P, c).h(f_hz);
    }
    double length() const { return length_; }
private:
    void check();
    std::vector<double> f_;
    std::vector<double> lnmag_, phase_;
    double length_;
};

// ---------------------------------------------------------------- CTLE per boost code
// H_ctle,k(s) = ctle_code<k>_gain * (1 + s/wz) / ((1 + s/wp1) (1 + s/wp2)),
//   wz = 2 pi ctle_code<k>_zero_hz, wp1 = 2 pi ctle_code<k>_pole1_hz, wp2 = 2 pi ctle_code<k>_pole2_hz:
//   (outp - outn) / (padp - padn), fitted per code k = 0..7 to the ac of benches/ctle_ac.sp
//   (CTLE loaded by three slicers and os_short).
struct Ctle {
    double gain, wz_rad_s, wp1_rad_s, wp2_rad_s;
    static Ctle at(int code, const Params& P, const Conditions& c);   // reads the four names
    cplx h(double f_hz) const;
    static cplx h(int code, double f_hz, const Params& P, const Conditions& c) {
        return at(code, P, c).h(f_hz);
    }
};

// ---------------------------------------------------------------- pulse response
// p(t) = IFFT[ H(f) X(f) ], X(f) = A ui sinc(f ui) sinc(f t_r) exp(-j pi f ui):
//   the response at the slicer inputs to one symbol of the outer level A = tx_swing_vppd / 2
//   (the driver's level at a matched load) lasting ui_s with linear edges of t_r = tx_ramp_s
//   (0 to 100 %) centred on 0 and ui_s. Sampled at dt = ui_s / PULSE_OVERSAMPLE over
//   PULSE_SPAN_UI symbols (the record is long enough that its wrap-around is negligible).
struct PulseResponse {
    static constexpr int PULSE_OVERSAMPLE = 64;
    static constexpr int PULSE_SPAN_UI = 256;
    double dt_s = 0.0;
    std::vector<double> y_v;                 // p(n dt), volts
    double at(double t_s) const;             // linear interpolation, 0 outside the record
    double slope(double t_s) const;          // dp/dt, V/s
};
PulseResponse pulse_response(int code, const ChannelFrontEnd& ch, const Params& P,
                             const Conditions& c);
void fft(std::vector<cplx>& a, bool inverse);   // radix 2, size a power of two

// PAM4 eyes of the periodic PRBS7 sequence (127 symbols) at the slicer inputs, at phases
// t = t0 + m ui / nphase across one UI: for eye j (between levels j and j+1) at each phase,
// the lowest value of symbols at level j+1 less the highest at level j (as notar/measure.py
// eye_profiles). Taps run from the cursor's `pre` symbols before to `post` after.
struct EyeResult {
    std::array<double, 3> height_v{};     // each eye at its own best phase
    std::array<double, 3> phase_s{};
    double smallest_v = 0.0;              // smallest of the three
    double common_best_phase_s = 0.0;     // phase at which the smallest eye is highest
    double common_best_v = 0.0;
    double centre_s = 0.0;                // middle of the open run of the smallest eye
    bool open = false;
};
EyeResult prbs_eyes(const PulseResponse& p, double ui_s, int nphase = 64);

// ---------------------------------------------------------------- detector blocks
// Band filters (band_filter, detector block bench, ac): first order, on the CTLE output v.
//   high band: Y_hp(s) = bf_hp_gain * (s/w_hp) / (1 + s/w_hp) * V(s), w_hp = 2 pi bf_hp_corner_hz
//   low band:  Y_lp(s) = bf_lp_gain / (1 + s/w_lp) * V(s),           w_lp = 2 pi bf_lp_corner_hz
// Discretised with the bilinear transform at step dt (exact at DC and for the pass gains).
class BandFilter {
public:
    enum Kind { HIGH_PASS, LOW_PASS };
    BandFilter(Kind kind, double corner_hz, double gain, double dt_s);
    double step(double v);       // one sample in, one out
    void clear() { x1_ = y1_ = 0.0; }
private:
    double b0_, b1_, a1_;
    double x1_ = 0.0, y1_ = 0.0;
};

// Rectifier (rectifier, detector block bench): out - out0 = k * vin^2, k = rect_k_v_per_v2,
//   out0 = rect_out0_v (the same in both bands, so it cancels at the integrator).
struct Rectifier {
    double k_v_per_v2, out0_v;
    double out(double vin) const { return out0_v + k_v_per_v2 * vin * vin; }
};

// Integrator (integrator, detector block bench): d(out)/dt = int_gain_per_s * (inp - inn + int_offset_v)
//   - out / int_tau_s, inp = the low band's rectifier, inn = the high band's; out = outp - outn.
//   det_rst = 1 holds out at 0 (level-sensitive). Stepped exactly for a piecewise-constant input:
//   out(t + dt) = out e^(-dt/tau) + gain tau (1 - e^(-dt/tau)) u.
class Integrator {
public:
    Integrator(double gain_per_s, double tau_s, double offset_v, double dt_s);
    void step(double inp, double inn, bool rst);
    double out_v() const { return out_; }
private:
    double gain_, tau_, offset_, decay_, drive_;
    double out_ = 0.0;
};

// Comparator (det_cmp, detector block bench): at a rising edge of det_ck,
//   det_q = 1 when out > cmp_offset_v (the offset is the switching point referred to the
//   comparator's input; out > 0: the low band's weighted energy exceeds the high band's, the
//   CTLE output is under-equalised, "more boost").
struct Comparator {
    double offset_v;
    int decide(double out_v) const { return out_v > offset_v ? 1 : 0; }
};

// ---------------------------------------------------------------- slicer with its DAC
// DAC law (slicer_dc bench): code k gives the threshold
//   v_th(k) = dac_step_mv * (k - 63.5) + slicer_offset_mv   (mV, input-referred)
// (nominal: (2 k - 127) mV, i.e. dac_step_mv = 2 and no offset); slicer_offset_mv is the
// measured threshold line's value at mid-scale, the slicer's and DAC's systematic offset.
// Decision: q = 1 when v_in + n > v_th(k) + extra_offset_mv, n ~ N(0, noise_sigma_mv).
struct Slicer {
    static double threshold_mv(int code, const Params& P, const Conditions& c, double extra_mv);
};

// ---------------------------------------------------------------- one lane
class Lane {
public:
    static constexpr int DET_OVERSAMPLE = 8;     // detector samples a symbol
    static constexpr int POST_TAPS = 96;         // cursors after the main one (symbols)

    Lane(const Params& P, const ChannelFrontEnd& ch, int seed);

    // case knobs: see notar_model_dpi.h; returns false for an unknown name
    bool set(const std::string& name, double value);
    // 8 symbols; returns din[23:0] = {hi[7:0], mid[7:0], lo[7:0]}, bit j = symbol j
    int word(int boost, int thr_hi, int thr_mid, int thr_lo, int os_en, int det_rst);
    int det_ck();
    int symbol(int i) const;                     // level of symbol i of the last word

    // the sampling instant: time of a symbol's decision after its launch at the driver
    double sample_time_s() const { return t_sample_; }
    int best_code() const { return best_code_; }
    const EyeResult& eyes(int code) const { return eyes_[code]; }
    double noise_sigma_mv() const { return noise_mv_; }
    double jitter_sigma_ps() const { return jitter_ps_; }
    long long symbols_sent() const { return nsym_; }
    double integrator_out_v() const { return integ_.out_v(); }
    Conditions conditions() const { return cond_; }

private:
    void build_taps(int code);
    void update_conditions();
    int level_at(long long n);                   // the source's symbol n (generated on demand)
    void levels(long long k, double* a);         // a[q] = level value of symbol k - (q + jmin)
    void detector_symbol(const double* a, bool os_en, bool rst);
    // The detector is not stepped while det_rst holds the integrator at 0 (its output is 0
    // whatever the bands carry); at release its band filters are first run over the
    // DET_PRIME symbols before (the waveform they carried), then the integrator starts.
    static constexpr int DET_PRIME = 256;
    bool det_stale_ = true;

    Params P_;
    ChannelFrontEnd ch_;
    double ui_;
    double t_sample_;
    int best_code_;
    std::array<EyeResult, 8> eyes_;
    Prbs7Pam4 src_;
    std::vector<int> hist_;                      // ring of levels, size a power of two
    long long generated_ = 0;
    long long nsym_ = 0;                         // symbols sent so far
    std::array<int, 8> last_{};
    std::mt19937_64 rng_;
    std::normal_distribution<double> gauss_{0.0, 1.0};
    double noise_mv_, jitter_ps_;
    std::array<double, 3> extra_off_mv_{};       // hi, mid, lo
    int det_stuck_ = -1;
    // ramp
    double vdd_ramp_v_ = 0.0, temp_ramp_c_ = 0.0;
    long long ramp_start_ = 0, ramp_symbols_ = 1000000;
    Conditions cond_;
    long long cond_at_ = -1;                     // symbol at which the taps were last built
    static constexpr int RAMP_UPDATE = 4096;     // symbols between rebuilds during a ramp
    // taps of the current code: decision of symbol k = sum_j a(k - j) h[j - jmin]
    int tap_code_ = -1;
    int jmin_ = 0;
    std::vector<double> h_, dh_;                 // V and V/s
    std::vector<std::array<double, DET_OVERSAMPLE>> hd_;   // detector phases
    BandFilter hp_, lp_;
    Rectifier rect_;
    Integrator integ_;
    Comparator cmp_;
};

}  // namespace notar
