// notar_model.cpp -- the blocks of notar_model.h; each equation is stated in the header above
// the block that implements it.
#include "notar_model.h"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <sstream>

namespace notar {

// ================================================================ parameter file

static std::string trim(const std::string& s) {
    size_t a = s.find_first_not_of(" \t\r\n");
    if (a == std::string::npos) return "";
    size_t b = s.find_last_not_of(" \t\r\n");
    return s.substr(a, b - a + 1);
}

Params Params::parse(const std::string& text, const std::string& where) {
    Params p;
    std::istringstream in(text);
    std::string line;
    int n = 0;
    while (std::getline(in, line)) {
        ++n;
        size_t h = line.find('#');
        if (h != std::string::npos) line = line.substr(0, h);
        line = trim(line);
        if (line.empty()) continue;
        size_t eq = line.find('=');
        if (eq == std::string::npos)
            throw ParamError(where + ":" + std::to_string(n) + ": not `name = value`: " + line);
        std::string name = trim(line.substr(0, eq));
        std::string val = trim(line.substr(eq + 1));
        if (name.empty() || name.find_first_of(" \t") != std::string::npos)
            throw ParamError(where + ":" + std::to_string(n) + ": bad name: " + line);
        for (char ch : name)
            if (!(std::isalnum(static_cast<unsigned char>(ch)) || ch == '_'))
                throw ParamError(where + ":" + std::to_string(n) + ": bad name: " + name);
        char* end = nullptr;
        double x = std::strtod(val.c_str(), &end);
        if (val.empty() || end == val.c_str() || *end != '\0' || !std::isfinite(x))
            throw ParamError(where + ":" + std::to_string(n) + ": not a finite number: " + line);
        if (p.v_.count(name))
            throw ParamError(where + ":" + std::to_string(n) + ": " + name + " given twice");
        p.v_[name] = x;
    }
    return p;
}

Params Params::read(const std::string& path) {
    std::ifstream f(path);
    if (!f) throw ParamError("cannot read parameter file " + path);
    std::stringstream ss;
    ss << f.rdbuf();
    return parse(ss.str(), path);
}

double Params::get(const std::string& name) const {
    auto it = v_.find(name);
    if (it == v_.end()) throw ParamError("parameter " + name + " is missing");
    return it->second;
}

double ramped(const Params& P, const std::string& name, const Conditions& c) {
    return P.get(name) + P.get(name + "_per_v") * c.dvdd_v +
           P.get(name + "_per_c") * (c.temp_c - P.get("corner_temp_c"));
}

// ================================================================ symbol source

Prbs7Pam4::Prbs7Pam4(unsigned state) : state_(state & 0x7F) {
    if (state_ == 0) throw std::invalid_argument("PRBS7 state must be non-zero");
}

int Prbs7Pam4::next_bit() {
    int b7 = (state_ >> 6) & 1, b6 = (state_ >> 5) & 1;
    state_ = ((state_ << 1) | unsigned(b7 ^ b6)) & 0x7F;
    return b7;
}

int Prbs7Pam4::next_level() {
    int msb = next_bit(), lsb = next_bit();
    static const int gray[2][2] = {{0, 1}, {3, 2}};   // 00->0, 01->1, 10->3, 11->2
    return gray[msb][lsb];
}

// ================================================================ channel and front end

ChannelFrontEnd::ChannelFrontEnd(const std::string& path, double length) : length_(length) {
    std::ifstream in(path);
    if (!in) throw ParamError("cannot read channel file " + path);
    std::string line;
    std::vector<cplx> s;
    int n = 0;
    while (std::getline(in, line)) {
        ++n;
        size_t h = line.find('#');
        if (h != std::string::npos) line = line.substr(0, h);
        if (trim(line).empty()) continue;
        std::istringstream ls(line);
        double f, re, im;
        std::string extra;
        if (!(ls >> f >> re >> im) || (ls >> extra))
            throw ParamError(path + ":" + std::to_string(n) + ": not `frequency_hz re im`");
        f_.push_back(f);
        s.push_back(cplx(re, im));
    }
    lnmag_.resize(s.size());
    phase_.resize(s.size());
    for (size_t i = 0; i < s.size(); ++i) {
        if (std::abs(s[i]) <= 0) throw ParamError(path + ": S21 is zero at a point");
        lnmag_[i] = std::log(std::abs(s[i]));
        phase_[i] = std::arg(s[i]);
    }
    check();
}

ChannelFrontEnd::ChannelFrontEnd(std::vector<double> f_hz, std::vector<cplx> s21, double length)
    : f_(std::move(f_hz)), length_(length) {
    if (s21.size() != f_.size()) throw ParamError("channel: frequencies and values differ in count");
    for (auto& x : s21) {
        if (std::abs(x) <= 0) throw ParamError("channel: S21 is zero at a point");
        lnmag_.push_back(std::log(std::abs(x)));
        phase_.push_back(std::arg(x));
    }
    check();
}

void ChannelFrontEnd::check() {
    if (f_.size() < 16) throw ParamError("channel file has fewer than 16 points");
    for (size_t i = 1; i < f_.size(); ++i)
        if (!(f_[i] > f_[i - 1])) throw ParamError("channel file: frequencies do not rise");
    if (f_[0] <= 0) throw ParamError("channel file: frequencies must be positive");
    if (!(length_ > 0)) throw ParamError("channel length must be positive");
    // unwrap the phase
    for (size_t i = 1; i < phase_.size(); ++i) {
        double d = phase_[i] - phase_[i - 1];
        while (d > PI) { phase_[i] -= 2 * PI; d -= 2 * PI; }
        while (d < -PI) { phase_[i] += 2 * PI; d += 2 * PI; }
    }
}

cplx ChannelFrontEnd::s21(double f) const {
    if (f > f_.back()) return 0.0;
    double lm, ph;
    if (f <= f_[0]) {
        lm = lnmag_[0];
        ph = phase_[0] * f / f_[0];
    } else {
        size_t i = std::upper_bound(f_.begin(), f_.end(), f) - f_.begin();
        double w = (f - f_[i - 1]) / (f_[i] - f_[i - 1]);
        lm = lnmag_[i - 1] + w * (lnmag_[i] - lnmag_[i - 1]);
        ph = phase_[i - 1] + w * (phase_[i] - phase_[i - 1]);
    }
    // S21^L = exp(L (ln|S21| + j phase))
    return std::exp(length_ * cplx(lm, ph));
}

ChannelFrontEnd::FrontEnd ChannelFrontEnd::front_end(const Params& P, const Conditions& c) {
    return {ramped(P, "fe_gain", c), 2 * PI * ramped(P, "fe_pole1_hz", c),
            2 * PI * ramped(P, "fe_pole2_hz", c)};
}

cplx ChannelFrontEnd::FrontEnd::h(double f) const {
    cplx s(0.0, 2 * PI * f);
    return gain / ((1.0 + s / w1_rad_s) * (1.0 + s / w2_rad_s));
}

// ================================================================ CTLE

Ctle Ctle::at(int code, const Params& P, const Conditions& c) {
    if (code < 0 || code > 7) throw std::out_of_range("boost code must be 0..7");
    std::string k = "ctle_code" + std::to_string(code) + "_";
    return {ramped(P, k + "gain", c), 2 * PI * ramped(P, k + "zero_hz", c),
            2 * PI * ramped(P, k + "pole1_hz", c), 2 * PI * ramped(P, k + "pole2_hz", c)};
}

cplx Ctle::h(double f) const {
    cplx s(0.0, 2 * PI * f);
    return gain * (1.0 + s / wz_rad_s) / ((1.0 + s / wp1_rad_s) * (1.0 + s / wp2_rad_s));
}

// ================================================================ pulse response

void fft(std::vector<cplx>& a, bool inverse) {
    size_t n = a.size();
    if (n == 0 || (n & (n - 1))) throw std::invalid_argument("fft size must be a power of two");
    for (size_t i = 1, j = 0; i < n; ++i) {
        size_t bit = n >> 1;
        for (; j & bit; bit >>= 1) j ^= bit;
        j ^= bit;
        if (i < j) std::swap(a[i], a[j]);
    }
    for (size_t len = 2; len <= n; len <<= 1) {
        double ang = 2 * PI / double(len) * (inverse ? 1 : -1);
        cplx wl(std::cos(ang), std::sin(ang));
        for (size_t i = 0; i < n; i += len) {
            cplx w(1.0);
            for (size_t j = 0; j < len / 2; ++j) {
                cplx u = a[i + j], v = a[i + j + len / 2] * w;
                a[i + j] = u + v;
                a[i + j + len / 2] = u - v;
                w *= wl;
            }
        }
    }
    if (inverse)
        for (auto& x : a) x /= double(n);
}

static double sinc(double x) { return x == 0.0 ? 1.0 : std::sin(PI * x) / (PI * x); }

PulseResponse pulse_response(int code, const ChannelFrontEnd& ch, const Params& P,
                             const Conditions& c) {
    const double ui = P.get("ui_s"), tr = P.get("tx_ramp_s"), amp = P.get("tx_swing_vppd") / 2;
    const int n = PulseResponse::PULSE_OVERSAMPLE * PulseResponse::PULSE_SPAN_UI;
    PulseResponse p;
    p.dt_s = ui / PulseResponse::PULSE_OVERSAMPLE;
    const double df = 1.0 / (n * p.dt_s);
    std::vector<cplx> spec(n);
    const ChannelFrontEnd::FrontEnd fe = ChannelFrontEnd::front_end(P, c);
    const Ctle ctle = Ctle::at(code, P, c);
    for (int k = 0; k <= n / 2; ++k) {
        double f = k * df;
        cplx x = amp * ui * sinc(f * ui) * sinc(f * tr) * std::exp(cplx(0.0, -PI * f * ui));
        cplx hh = ch.s21(f) * fe.h(f) * ctle.h(f);
        spec[k] = hh * x;
    }
    spec[n / 2] = spec[n / 2].real();
    for (int k = 1; k < n / 2; ++k) spec[n - k] = std::conj(spec[k]);
    fft(spec, true);
    p.y_v.resize(n);
    for (int i = 0; i < n; ++i) p.y_v[i] = spec[i].real() * n * df;
    return p;
}

double PulseResponse::at(double t) const {
    double x = t / dt_s;
    if (x < 0 || x >= double(y_v.size() - 1)) return 0.0;
    size_t i = size_t(x);
    double w = x - double(i);
    return y_v[i] + w * (y_v[i + 1] - y_v[i]);
}

double PulseResponse::slope(double t) const {
    return (at(t + dt_s / 2) - at(t - dt_s / 2)) / dt_s;
}

EyeResult prbs_eyes(const PulseResponse& p, double ui, int nphase) {
    const int period = 127;
    Prbs7Pam4 src;
    std::vector<int> lv(period);
    for (auto& l : lv) l = src.next_level();
    size_t ipk = size_t(std::max_element(p.y_v.begin(), p.y_v.end()) - p.y_v.begin());
    double tpk = ipk * p.dt_s;
    double span = p.dt_s * (p.y_v.size() - 1);
    std::vector<std::array<double, 3>> h(nphase);
    std::vector<double> ph(nphase);
    for (int m = 0; m < nphase; ++m) {
        double t = tpk - ui / 2 + (m + 0.5) * ui / nphase;
        ph[m] = t;
        int pre = int(std::floor(t / ui));
        int post = int(std::floor((span - t) / ui));
        std::vector<double> cur;
        for (int j = -pre; j <= post; ++j) cur.push_back(p.at(t + j * ui));
        std::array<double, 4> lo{1e9, 1e9, 1e9, 1e9}, hi{-1e9, -1e9, -1e9, -1e9};
        for (int k = 0; k < period; ++k) {
            double v = 0;
            for (size_t q = 0; q < cur.size(); ++q) {
                int j = int(q) - pre;
                int nidx = ((k - j) % period + period) % period;
                v += Prbs7Pam4::level_value(lv[nidx]) * cur[q];
            }
            lo[lv[k]] = std::min(lo[lv[k]], v);
            hi[lv[k]] = std::max(hi[lv[k]], v);
        }
        for (int j = 0; j < 3; ++j) h[m][j] = lo[j + 1] - hi[j];
    }
    EyeResult r;
    for (int j = 0; j < 3; ++j) {
        int best = 0;
        for (int m = 1; m < nphase; ++m)
            if (h[m][j] > h[best][j]) best = m;
        r.height_v[j] = h[best][j];
        r.phase_s[j] = ph[best];
    }
    r.smallest_v = *std::min_element(r.height_v.begin(), r.height_v.end());
    std::vector<double> worst(nphase);
    int ib = 0;
    for (int m = 0; m < nphase; ++m) {
        worst[m] = std::min({h[m][0], h[m][1], h[m][2]});
        if (worst[m] > worst[ib]) ib = m;
    }
    r.common_best_phase_s = ph[ib];
    r.common_best_v = worst[ib];
    r.open = worst[ib] > 0;
    r.centre_s = ph[ib];
    if (r.open) {
        int a = ib, b = ib;
        while (a > 0 && worst[a - 1] > 0) --a;
        while (b < nphase - 1 && worst[b + 1] > 0) ++b;
        r.centre_s = (ph[a] + ph[b]) / 2;
    }
    return r;
}

// ================================================================ detector blocks

BandFilter::BandFilter(Kind kind, double corner_hz, double gain, double dt) {
    if (!(corner_hz > 0) || !(dt > 0)) throw ParamError("band filter: corner and step must be positive");
    // bilinear transform s = (2/dt)(1 - z^-1)/(1 + z^-1), prewarped at the corner
    double wc = 2.0 / dt * std::tan(PI * corner_hz * dt);
    double k = 2.0 / dt;
    double den = k + wc;
    a1_ = (wc - k) / den;                    // y[n] = b0 x[n] + b1 x[n-1] - a1 y[n-1]
    if (kind == LOW_PASS) {
        b0_ = gain * wc / den;
        b1_ = b0_;
    } else {
        b0_ = gain * k / den;
        b1_ = -b0_;
    }
}

double BandFilter::step(double x) {
    double y = b0_ * x + b1_ * x1_ - a1_ * y1_;
    x1_ = x;
    y1_ = y;
    return y;
}

Integrator::Integrator(double gain, double tau, double offset, double dt)
    : gain_(gain), tau_(tau), offset_(offset) {
    if (!(tau > 0) || !(dt > 0)) throw ParamError("integrator: tau and step must be positive");
    decay_ = std::exp(-dt / tau);
    drive_ = gain * tau * (1.0 - decay_);
}

void Integrator::step(double inp, double inn, bool rst) {
    if (rst) {
        out_ = 0.0;
        return;
    }
    out_ = out_ * decay_ + drive_ * (inp - inn + offset_);
}

// ================================================================ slicer

double Slicer::threshold_mv(int code, const Params& P, const Conditions& c, double extra_mv) {
    if (code < 0 || code > 127) throw std::out_of_range("threshold code must be 0..127");
    return ramped(P, "dac_step_mv", c) * (code - 63.5) + ramped(P, "slicer_offset_mv", c) + extra_mv;
}

// ================================================================ lane

static double det_dt(const Params& P) { return P.get("ui_s") / Lane::DET_OVERSAMPLE; }

Lane::Lane(const Params& P, const ChannelFrontEnd& ch, int seed)
    : P_(P), ch_(ch), ui_(P.get("ui_s")), src_(0x7F), hist_(1024, 0),
      rng_(uint64_t(seed) * 0x9E3779B97F4A7C15ull + 1),
      noise_mv_(P.get("noise_sigma_mv")), jitter_ps_(P.get("jitter_sigma_ps")),
      hp_(BandFilter::HIGH_PASS, P.get("bf_hp_corner_hz"), P.get("bf_hp_gain"), det_dt(P)),
      lp_(BandFilter::LOW_PASS, P.get("bf_lp_corner_hz"), P.get("bf_lp_gain"), det_dt(P)),
      rect_{P.get("rect_k_v_per_v2"), P.get("rect_out0_v")},
      integ_(P.get("int_gain_per_s"), P.get("int_tau_s"), P.get("int_offset_v"), det_dt(P)),
      cmp_{P.get("cmp_offset_v")} {
    cond_.dvdd_v = 0.0;
    cond_.temp_c = P.get("corner_temp_c");
    // every ramped name must be present (read once here so that a missing one fails at open)
    (void)Slicer::threshold_mv(0, P_, cond_, 0.0);
    for (int k = 0; k < 8; ++k) (void)Ctle::h(k, 1e9, P_, cond_);
    (void)ch_.h(1e9, P_, cond_);
    // the eyes of each code at the corner's supply and temperature; the sampling instant
    // (fixed, as a bench clock is) is the centre of the best code's smallest eye
    best_code_ = 0;
    for (int k = 0; k < 8; ++k) {
        eyes_[k] = prbs_eyes(pulse_response(k, ch_, P_, cond_), ui_);
        if (eyes_[k].smallest_v > eyes_[best_code_].smallest_v) best_code_ = k;
    }
    t_sample_ = eyes_[best_code_].centre_s;
}

bool Lane::set(const std::string& name, double v) {
    if (name == "slicer_offset_mv_hi") extra_off_mv_[0] = v;
    else if (name == "slicer_offset_mv_mid") extra_off_mv_[1] = v;
    else if (name == "slicer_offset_mv_lo") extra_off_mv_[2] = v;
    else if (name == "det_stuck") {
        if (v != -1 && v != 0 && v != 1) return false;
        det_stuck_ = int(v);
    } else if (name == "noise_mv") noise_mv_ = v;
    else if (name == "jitter_ps") jitter_ps_ = v;
    else if (name == "vdd_ramp_mv" || name == "temp_ramp_c" || name == "ramp_symbols") {
        if (name == "vdd_ramp_mv") vdd_ramp_v_ = v * 1e-3;
        else if (name == "temp_ramp_c") temp_ramp_c_ = v;
        else {
            if (!(v >= 1)) return false;
            ramp_symbols_ = (long long)v;
        }
        ramp_start_ = nsym_;
        cond_at_ = -1;
    } else if (name == "sample_time_ps") {
        t_sample_ = v * 1e-12;
        tap_code_ = -1;
    } else
        return false;
    return true;
}

// Supply and temperature over a ramp that starts at the symbol where it was set and spans
// ramp_symbols: dvdd = vdd_ramp (x - 1/2), T = 50 C + temp_ramp (x - 1/2), x = 0..1 (with
// 35 mV and 100 C: vdd - 17.5 mV to vdd + 17.5 mV and 0 C to 100 C). With no ramp the
// corner's own supply and temperature.
void Lane::update_conditions() {
    Conditions c;
    if (vdd_ramp_v_ == 0.0 && temp_ramp_c_ == 0.0) {
        c.temp_c = P_.get("corner_temp_c");
    } else {
        double x = double(nsym_ - ramp_start_) / double(ramp_symbols_);
        x = std::min(std::max(x, 0.0), 1.0);
        c.dvdd_v = vdd_ramp_v_ * (x - 0.5);
        c.temp_c = temp_ramp_c_ != 0.0 ? 50.0 + temp_ramp_c_ * (x - 0.5) : P_.get("corner_temp_c");
    }
    cond_ = c;
}

void Lane::build_taps(int code) {
    PulseResponse p = pulse_response(code, ch_, P_, cond_);
    jmin_ = -int(std::ceil(t_sample_ / ui_));
    int jmax = POST_TAPS;
    int nt = jmax - jmin_ + 1;
    h_.assign(nt, 0.0);
    dh_.assign(nt, 0.0);
    hd_.assign(nt, {});
    const double dtd = ui_ / DET_OVERSAMPLE;
    for (int q = 0; q < nt; ++q) {
        double t = t_sample_ + (q + jmin_) * ui_;
        h_[q] = p.at(t);
        dh_[q] = p.slope(t);
        for (int m = 0; m < DET_OVERSAMPLE; ++m) hd_[q][m] = p.at(t + m * dtd);
    }
    tap_code_ = code;
}

int Lane::level_at(long long n) {
    if (n < 0) return -1;    // nothing sent before the first symbol
    while (generated_ <= n) {
        hist_[generated_ & (hist_.size() - 1)] = src_.next_level();
        ++generated_;
    }
    return hist_[n & (hist_.size() - 1)];
}

int Lane::word(int boost, int thr_hi, int thr_mid, int thr_lo, int os_en, int det_rst) {
    if (boost < 0 || boost > 7) throw std::out_of_range("boost code must be 0..7");
    const bool ramp = vdd_ramp_v_ != 0.0 || temp_ramp_c_ != 0.0;
    if (cond_at_ < 0 || (ramp && nsym_ - cond_at_ >= RAMP_UPDATE)) {
        update_conditions();
        cond_at_ = nsym_;
        tap_code_ = -1;
    }
    if (tap_code_ != boost) build_taps(boost);
    const double th[3] = {Slicer::threshold_mv(thr_hi, P_, cond_, extra_off_mv_[0]) * 1e-3,
                          Slicer::threshold_mv(thr_mid, P_, cond_, extra_off_mv_[1]) * 1e-3,
                          Slicer::threshold_mv(thr_lo, P_, cond_, extra_off_mv_[2]) * 1e-3};
    const int nt = int(h_.size());
    if (nt > 640) throw std::logic_error("too many taps");
    int out[3] = {0, 0, 0};
    double a[640];
    if (!det_rst && det_stale_) {
        // release of det_rst: the band filters carry the last DET_PRIME symbols' waveform
        hp_.clear();
        lp_.clear();
        for (long long k = std::max(0LL, nsym_ - DET_PRIME); k < nsym_; ++k) {
            levels(k, a);
            detector_symbol(a, false, true);
        }
        det_stale_ = false;
    }
    for (int s = 0; s < 8; ++s) {
        long long k = nsym_;
        levels(k, a);
        double v = 0.0;
        for (int q = 0; q < nt; ++q) v += a[q] * h_[q];
        if (jitter_ps_ > 0) {
            double dv = 0.0;
            for (int q = 0; q < nt; ++q) dv += a[q] * dh_[q];
            v += dv * jitter_ps_ * 1e-12 * gauss_(rng_);
        }
        if (det_rst) {
            integ_.step(0.0, 0.0, true);
            det_stale_ = true;
        } else {
            detector_symbol(a, os_en != 0, false);
        }
        double vin = os_en ? 0.0 : v;    // os_short: the slicers' inputs tied together
        for (int i = 0; i < 3; ++i) {
            double n = noise_mv_ > 0 ? noise_mv_ * 1e-3 * gauss_(rng_) : 0.0;
            if (vin + n > th[i]) out[i] |= 1 << s;
        }
        last_[s] = level_at(k);
        ++nsym_;
    }
    return (out[0] << 16) | (out[1] << 8) | out[2];
}

void Lane::levels(long long k, double* a) {
    const int nt = int(h_.size());
    for (int q = 0; q < nt; ++q) {
        int l = level_at(k - (q + jmin_));
        a[q] = l < 0 ? 0.0 : Prbs7Pam4::level_value(l);
    }
}

// the CTLE output at DET_OVERSAMPLE instants of one symbol interval, through the band
// filters and rectifiers into the integrator (held at 0 while rst)
void Lane::detector_symbol(const double* a, bool os_en, bool rst) {
    const int nt = int(h_.size());
    for (int m = 0; m < DET_OVERSAMPLE; ++m) {
        double x = 0.0;
        if (!os_en)
            for (int q = 0; q < nt; ++q) x += a[q] * hd_[q][m];
        double yh = hp_.step(x), yl = lp_.step(x);
        integ_.step(rect_.out(yl), rect_.out(yh), rst);
    }
}

int Lane::det_ck() {
    if (det_stuck_ >= 0) return det_stuck_;
    return cmp_.decide(integ_.out_v());
}

int Lane::symbol(int i) const {
    if (i < 0 || i > 7) throw std::out_of_range("symbol index must be 0..7");
    return last_[i];
}

}  // namespace notar
