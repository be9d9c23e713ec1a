#include "tasks.h"

#include <algorithm>
#include <cmath>
#include <complex>
#include <cstdio>
#include <cstdlib>
#include <ctime>
#include <fstream>
#include <set>
#include <stdexcept>
#include <vector>

#include "loop.h"
#include "spectrum.h"

namespace {

// ---- options and printing -------------------------------------------------------------------

struct Opts {
    const Options& o;
    Opts(const Options& opts, std::set<std::string> allowed) : o(opts) {
        for (const auto& kv : o)
            if (!allowed.count(kv.first)) throw std::runtime_error("unknown option --" + kv.first);
    }
    bool has(const std::string& k) const { return o.count(k) > 0; }
    double num(const std::string& k, double def, double lo, double hi, bool need = false) const {
        auto it = o.find(k);
        if (it == o.end()) {
            if (need) throw std::runtime_error("--" + k + " is needed");
            return def;
        }
        size_t used = 0;
        double v = 0;
        try {
            v = std::stod(it->second, &used);
        } catch (const std::exception&) {
            used = 0;
        }
        if (used != it->second.size() || !std::isfinite(v))
            throw std::runtime_error("--" + k + ": '" + it->second + "' is not a number");
        if (v < lo || v > hi)
            throw std::runtime_error("--" + k + ": " + it->second + " outside " + std::to_string(lo) + " .. " +
                                     std::to_string(hi));
        return v;
    }
    long whole(const std::string& k, long def, long lo, long hi, bool need = false) const {
        double v = num(k, double(def), double(lo), double(hi), need);
        if (v != std::floor(v)) throw std::runtime_error("--" + k + ": a whole number expected");
        return long(v);
    }
};

void put(const char* name, double v) { std::printf("%s = %.6g\n", name, v); }

// ---- helpers --------------------------------------------------------------------------------

const double PPM_BAND = 100e-6;

// A code with `units` matrix units on (rows filled from row 0, columns from col 0) and fine word f.
Code code_of(int units, int fine) {
    Code c;
    units = std::max(0, std::min(32, units));
    int rows = units / 8, cols = units % 8;
    if (rows == 4) {
        rows = 3;
        cols = 8;
    }
    c.row_on = (1u << rows) - 1;
    c.row_sel = 1u << rows;
    c.col = (1u << cols) - 1;
    c.fine = fine;
    c.dith = 0;
    return c;
}

// The coarse code whose fine word for f lies nearest the middle of the fine row.
int code_for(const Params& p, double f, double* fine) {
    int best = 0;
    double bm = 1e9;
    for (int n = 0; n <= p.units; ++n) {
        double m = (f - p.f0(n)) / p.kf(n);
        if (std::fabs(m - 128) < std::fabs(bm - 128)) {
            bm = m;
            best = n;
        }
    }
    if (fine) *fine = bm;
    return best;
}

// K_c / K_f in fine LSBs at coarse n and fine m: the fine move that keeps f over one unit up,
// and over one unit down; their mean (the logic may learn either direction).
double kckf_at(const Params& p, int n, double m) {
    auto ratio = [&](int a, int b) {   // a -> b = a + 1
        return (p.f0(b) - p.f0(a) + (p.kf(b) - p.kf(a)) * m) / p.kf(b);
    };
    int up = std::min(n + 1, p.units), dn = std::max(n - 1, 0);
    double r1 = up > n ? ratio(n, up) : ratio(dn, n);
    double r2 = dn < n ? ratio(dn, n) : r1;
    return (r1 + r2) / 2;
}

// Runs until pred() holds after a cycle, at most max cycles; returns whether it held.
template <class F>
bool run_until(Loop& L, long max, F pred) {
    for (long i = 0; i < max; ++i) {
        L.run_cycle();
        if (pred()) return true;
    }
    return false;
}

// Output frequency averaged over W reference cycles, from the DCO's phase at the reference edges
// (the edges the DCO made in that window, counted to a fraction of a period).
//   W = 16 cycles (64 ns). A single cycle's window reads the modulator itself: the fine row's
//   dither unit toggles by one fine LSB a cycle (about 440 ppm of 6 GHz, 900 ppm of 3 GHz at
//   typical K_f), and the proportional path moves the code with each TDC code; the first-order
//   modulator's error averages as 1/W, so over 16 cycles the locked loop reads well inside
//   100 ppm while a frequency error of 100 ppm still shows whole (it lasts much longer than
//   16 cycles: the loop's bandwidth is 10 MHz). The frequency is taken at the window's end, so
//   the settling time it gives is late, never early, by up to W cycles.
const int W_AVG = 16;

struct FreqWatch {
    std::vector<double> ph, t;
    void add(const Cycle& c) {
        ph.push_back(c.phase);
        t.push_back(c.t_ref);
    }
    bool ready() const { return ph.size() > size_t(W_AVG); }
    double f() const {
        size_t n = ph.size() - 1;
        return (ph[n] - ph[n - W_AVG]) / (t[n] - t[n - W_AVG]);
    }
};

// Cold start from reset (the logic's reset value of CTRL starts it), until lock rises.
struct Cold {
    bool locked = false;
    double lock_us = 0;
    int n_norm = -1;       // coarse code seen while normalising (or at lock)
    double m_norm = 0;     // mean fine word there
};

Cold cold_start(Loop& L, long max_cycles) {
    Cold c;
    double msum = 0;
    long mcount = 0;
    for (long i = 0; i < max_cycles; ++i) {
        const Cycle& y = L.run_cycle();
        if (y.state == S_NORM || (y.state == S_LOCKED && c.n_norm < 0 && i > 0)) {
            if (y.state == S_NORM && c.n_norm != y.units) {
                msum = 0;
                mcount = 0;
            }
            c.n_norm = y.units;
            msum += y.fine + y.dith;
            ++mcount;
        }
        if (y.lock) {
            c.locked = true;
            c.lock_us = y.t_ref * 1e6;
            break;
        }
    }
    if (mcount) c.m_norm = msum / mcount;
    return c;
}

// The logic's registers in their units
struct Regs {
    int status, coarse, fine, m24, gf, kckf, n;
};
Regs read_regs(Logic& g) {
    return Regs{g.read(R_STATUS), g.read(R_COARSE), g.read(R_FINE), g.read(R_M24),
                g.read(R_GF),     g.read(R_KCKF),   g.read(R_N)};
}

// The closed loop's response to reference phase steps, in lock: the output's phase (its div
// edges against a fixed grid) for J cycles after each step, averaged over the steps with their
// signs, as a fraction of the step.
struct Response {
    std::vector<double> s;  // averaged step response, s[0] at the step's reference edge
    double overshoot = 0;   // max(s) - 1
    int peak = 0;           // cycle of the maximum
    double bw_hz = 0, peaking_db = 0;
};

void transfer(Response& r, double t_ref) {
    // H(f) = sum over k of (s[k] - s[k-1]) e^(-j 2 pi f k T): the impulse response's transform
    std::vector<double> h(r.s.size());
    for (size_t k = 0; k < h.size(); ++k) h[k] = r.s[k] - (k ? r.s[k - 1] : 0.0);
    double best = -1e9, bw = 0;
    bool found = false;
    double prev_db = 0, prev_f = 0;
    for (double f = 0.1e6; f <= 100e6; f *= 1.005) {
        std::complex<double> H = 0;
        for (size_t k = 0; k < h.size(); ++k) H += h[k] * std::polar(1.0, -2 * M_PI * f * t_ref * k);
        double db = 20 * std::log10(std::abs(H));
        best = std::max(best, db);
        if (!found && db < -3 && f > 0.1e6) {
            bw = prev_f + (f - prev_f) * (-3 - prev_db) / (db - prev_db);
            found = true;
        }
        prev_db = db;
        prev_f = f;
    }
    if (!found) throw std::runtime_error("response: no -3 dB point below 100 MHz");
    r.bw_hz = bw;
    r.peaking_db = std::max(0.0, best);
    r.overshoot = -1e9;
    for (size_t k = 0; k < r.s.size(); ++k)
        if (r.s[k] - 1 > r.overshoot) {
            r.overshoot = r.s[k] - 1;
            r.peak = int(k);
        }
}

// Steps of +-P on the reference (alternating, `steps` of them, J cycles apart), from a locked loop.
struct RefSteps {
    std::vector<std::pair<long, double>> table;   // (from edge k, shift)
    double at(long k) const {
        for (auto it = table.rbegin(); it != table.rend(); ++it)
            if (k >= it->first) return it->second;
        return 0.0;
    }
};

Response measure_response(Loop& L, RefSteps& rs, int steps, double P, int J) {
    const int PRE = 32;
    Response r;
    r.s.assign(J, 0.0);
    // the output's phase at cycle k: its div edge against the fixed grid k T_ref
    auto out = [&](const Cycle& c) { return rs.at(L.cycles() - 1) + c.div_minus_ref; };
    double level = rs.at(L.cycles() + 1);
    for (int i = 0; i < steps; ++i) {
        double base = 0;
        for (int k = 0; k < PRE; ++k) base += out(L.run_cycle()) / PRE;
        if (!std::isfinite(base)) throw std::runtime_error("response: a div edge is missing before a step");
        double sign = level > 0 ? -1 : 1;    // up from 0, down from P
        long k0 = L.cycles() + 1;            // the first edge not yet scheduled
        level += sign * P;
        rs.table.emplace_back(k0, level);
        while (L.cycles() < k0) L.run_cycle();
        for (int j = 0; j < J; ++j) {
            double y = out(L.run_cycle());
            if (!std::isfinite(y)) throw std::runtime_error("response: a div edge is missing after a step");
            r.s[j] += sign * (y - base) / P / steps;
        }
    }
    return r;
}

}  // namespace

// ---- cold -----------------------------------------------------------------------------------

int task_cold(const Params& p, const Options& opt) {
    Opts o(opt, {"n", "seed"});
    long seed = o.whole("seed", 1, 0, 1L << 40);
    Loop L(p, seed);
    Logic& g = *L.logic();
    int n_ask = 24;
    if (o.has("n")) {
        n_ask = o.whole("n", 24, 0, 255);
        g.write(R_N, n_ask);
    }
    Cold c = cold_start(L, 10000);
    for (int i = 0; i < 8; ++i) L.run_cycle();
    Regs r = read_regs(g);
    put("cal_fail", (r.status >> 2) & 1);
    put("m24", r.m24 / 8.0);
    put("gf", r.gf / 512.0);
    put("kckf", r.kckf);
    // the same figures from the parameter file, at the code the logic normalised at (6 GHz)
    int n6 = c.n_norm >= 0 ? c.n_norm : code_for(p, 24 * p.f_ref_hz, nullptr);
    double m_true = 1 / (24 * p.f_ref_hz * p.tdc_step_s);
    put("m24_true", m_true);
    put("gf_true", p.kf(n6) * m_true / p.f_ref_hz);
    put("kckf_true", kckf_at(p, n6, c.n_norm >= 0 ? c.m_norm : 128));
    put("n_norm", n6);
    put("coarse", r.coarse);
    put("n_reg", r.n);
    put("locked", c.locked);
    if (!c.locked) {
        std::fprintf(stderr, "adpll_model: cold start at N = %d did not lock within 40 us\n", n_ask);
        return 3;
    }
    put("lock_us", c.lock_us);
    return 0;
}

// ---- sweep ----------------------------------------------------------------------------------

namespace {
// An Euler circuit of the complete directed graph on N = 12..24 from 24: every ordered pair once.
std::vector<int> euler_from(int start) {
    std::vector<std::vector<int>> out(25);
    for (int a = 12; a <= 24; ++a)
        for (int b = 24; b >= 12; --b)
            if (a != b) out[a].push_back(b);
    std::vector<int> stack{start}, path;
    while (!stack.empty()) {
        int v = stack.back();
        if (!out[v].empty()) {
            int w = out[v].back();
            out[v].pop_back();
            stack.push_back(w);
        } else {
            path.push_back(v);
            stack.pop_back();
        }
    }
    std::reverse(path.begin(), path.end());
    return path;
}
}  // namespace

int task_sweep(const Params& p, const Options& opt) {
    Opts o(opt, {"seed"});
    std::clock_t c0 = std::clock();
    long seed = o.whole("seed", 1, 0, 1L << 40);
    Loop L(p, seed);
    Logic& g = *L.logic();
    Cold c = cold_start(L, 10000);
    if (!c.locked) throw std::runtime_error("sweep: the cold start did not lock within 40 us");
    std::vector<int> path = euler_from(24);
    if (path.size() != 157) throw std::runtime_error("sweep: the pair walk is not 156 steps");
    // Each step: N written; from the ckr edge that takes it, the output frequency (W-cycle
    // average) must enter 100 ppm of N f_ref and stay; the step ends once it has stayed 2 us
    // (500 cycles) with lock high, or after 20 us. A step that never settles counts as 20 us.
    const long HOLD = 500, MAX = 5000;
    double worst = -1, total = 0;
    int from = 0, to = 0, over = 0, unsettled = 0;
    for (size_t i = 1; i < path.size(); ++i) {
        int a = path[i - 1], b = path[i];
        g.write(R_N, b);
        L.run_cycle();                      // the ckr edge that takes the write
        double t_w = L.time();
        FreqWatch fw;
        double last_out = t_w;
        long in_band = 0;
        bool done = false;
        for (long k = 0; k < MAX; ++k) {
            const Cycle& y = L.run_cycle();
            fw.add(y);
            bool ok = fw.ready() && std::fabs(fw.f() / (b * p.f_ref_hz) - 1) <= PPM_BAND;
            if (!ok) {
                last_out = y.t_ref;
                in_band = 0;
            } else if (++in_band >= HOLD && y.lock) {
                done = true;
                break;
            }
        }
        double settle = done ? last_out - t_w : MAX * L.t_ref();
        if (!done) ++unsettled;
        if (settle > 1e-6) ++over;
        total += settle;
        if (settle > worst) {
            worst = settle;
            from = a;
            to = b;
        }
    }
    put("settle_us", worst * 1e6);
    put("settle_from", from);
    put("settle_to", to);
    put("settle_mean_us", total / 156 * 1e6);
    put("settle_over_1us", over);
    put("settle_unsettled", unsettled);
    put("sweep_cpu_s", double(std::clock() - c0) / CLOCKS_PER_SEC);
    return 0;
}

// ---- bw -------------------------------------------------------------------------------------

int task_bw(const Params& p, const Options& opt) {
    Opts o(opt, {"seeds", "steps"});
    long seeds = o.whole("seeds", 4, 1, 64);
    long steps = o.whole("steps", 24, 2, 1000);
    double bmin = 1e30, bmax = -1, pk = -1;
    int nmin = 0, nmax = 0, npk = 0;
    for (long s = 1; s <= seeds; ++s) {
        Loop L(p, s);
        RefSteps rs;
        L.ref_shift = [&rs](long k) { return rs.at(k); };
        Logic& g = *L.logic();
        Cold c = cold_start(L, 10000);
        if (!c.locked) throw std::runtime_error("bw: the cold start did not lock within 40 us");
        for (int n = 24; n >= 12; --n) {
            g.write(R_N, n);
            L.run_cycle();
            if (!run_until(L, 5000, [&] { return g.lock(); }))
                throw std::runtime_error("bw: no lock at N = " + std::to_string(n));
            for (int i = 0; i < 200; ++i) L.run_cycle();
            Response r = measure_response(L, rs, steps, 4 * p.tdc_step_s, 256);
            transfer(r, L.t_ref());
            if (r.bw_hz < bmin) { bmin = r.bw_hz; nmin = n; }
            if (r.bw_hz > bmax) { bmax = r.bw_hz; nmax = n; }
            if (r.peaking_db > pk) { pk = r.peaking_db; npk = n; }
        }
    }
    put("bw_min_mhz", bmin / 1e6);
    put("bw_min_n", nmin);
    put("bw_max_mhz", bmax / 1e6);
    put("bw_max_n", nmax);
    put("peaking_db", pk);
    put("peaking_n", npk);
    return 0;
}

// ---- response (one N; for the gain test) ----------------------------------------------------

int task_response(const Params& p, const Options& opt) {
    Opts o(opt, {"n", "seeds", "steps", "gf", "kckf", "coarse", "fine", "step-s", "cycles"});
    int n = o.whole("n", 24, 12, 24, true);
    long seeds = o.whole("seeds", 2, 1, 64);
    long steps = o.whole("steps", 24, 2, 1000);
    int J = o.whole("cycles", 256, 16, 4096);
    double P = o.num("step-s", 4 * p.tdc_step_s, 1e-13, 1e-9);
    bool fixed = o.has("gf");
    Response sum;
    sum.s.assign(J, 0.0);
    for (long s = 1; s <= seeds; ++s) {
        Loop L(p, s);
        RefSteps rs;
        L.ref_shift = [&rs](long k) { return rs.at(k); };
        Logic& g = *L.logic();
        if (fixed) {
            g.write(R_CTRL, 0);
            g.write(R_N, n);
            g.write(R_GF, o.whole("gf", 0, 1, 255, true));
            g.write(R_KCKF, o.whole("kckf", 0, 1, 255, true));
            g.write(R_PRESET_C, o.whole("coarse", 0, 0, 32, true));
            g.write(R_PRESET_F, o.whole("fine", 0, 0, 255, true));
            g.write(R_CTRL, C_EN | C_BAND_OFF | C_NORM_OFF);
        } else {
            Cold c = cold_start(L, 10000);
            if (!c.locked) throw std::runtime_error("response: the cold start did not lock");
            g.write(R_N, n);
        }
        L.run_cycle();
        while (g.writes_pending()) L.run_cycle();
        if (!run_until(L, 10000, [&] { return g.lock(); }))
            throw std::runtime_error("response: no lock at N = " + std::to_string(n));
        for (int i = 0; i < 200; ++i) L.run_cycle();
        Response r = measure_response(L, rs, steps, P, J);
        for (int j = 0; j < J; ++j) sum.s[j] += r.s[j] / seeds;
    }
    transfer(sum, 1 / p.f_ref_hz);
    if (getenv("MODEL_DUMP"))
        for (int j = 0; j < J; ++j) std::fprintf(stderr, "%d %.4f\n", j, sum.s[j]);
    put("overshoot", sum.overshoot);
    put("peak_cycle", sum.peak);
    put("bw_mhz", sum.bw_hz / 1e6);
    put("peaking_db", sum.peaking_db);
    return 0;
}

// ---- tones ----------------------------------------------------------------------------------

// Lock at 6 GHz, then the DCO's law moved so that the locked fine word's mean is an integer plus
// 1/16 (the fraction whose tone at f_ref/16 sits nearest the loop's bandwidth); the output's phase
// at the reference edges over 16,384 locked cycles, its largest tone from 1 MHz to f_ref/2.
int task_tones(const Params& p, const Options& opt) {
    Opts o(opt, {"seed", "fraction"});
    long seed = o.whole("seed", 1, 0, 1L << 40);
    double frac = o.num("fraction", 1.0 / 16, 1.0 / 256, 0.5);
    Params q = p;
    q.dco_noise = false;          // the tone alone: no DCO noise
    q.dco_flicker = false;
    Loop L(q, seed);
    Logic& g = *L.logic();
    Cold c = cold_start(L, 10000);
    if (!c.locked) throw std::runtime_error("tones: the cold start did not lock");
    const int AVG = 4096;
    double shift = 0, mean = 0;
    int units = 0;
    for (int it = 0; it < 4; ++it) {
        for (int i = 0; i < 1000; ++i) L.run_cycle();
        double acc = 0;
        for (int i = 0; i < AVG; ++i) {
            const Cycle& y = L.run_cycle();
            acc += y.fine + y.dith;
            units = y.units;
        }
        mean = acc / AVG;
        double target = std::floor(mean) + frac;
        shift += (mean - target) * q.kf(units);
        L.law_step_hz = shift;
        L.law_step_t = L.time();
    }
    for (int i = 0; i < 1000; ++i) L.run_cycle();
    std::vector<double> x;
    double acc = 0;
    const int NS = 16384;
    double f_out = 24 * q.f_ref_hz;
    for (int i = 0; i < NS; ++i) {
        const Cycle& y = L.run_cycle();
        acc += y.fine + y.dith;
        x.push_back(-(y.phase - f_out * y.t_ref) / f_out);
    }
    if (!g.lock()) throw std::runtime_error("tones: lock fell while the tones were recorded");
    double ft = 0;
    double dbc = largest_tone_dbc(x, q.f_ref_hz, f_out, 1e6, q.f_ref_hz / 2, &ft);
    double m = acc / NS;
    put("dither_tone_dbc", dbc);
    put("dither_tone_mhz", ft / 1e6);
    put("fraction", m - std::floor(m));
    return 0;
}

// ---- step -----------------------------------------------------------------------------------

// The settling run's start: BAND_OFF / NORM_OFF at N = 24 from the given coarse and fine codes,
// the filter's gains from the given GF and KCKF registers, and the divider's first edge after the
// release P off its reference edge (in place of div_restart_frac's placement).
// Cycle 0 is the first reference cycle whose TDC saw a div edge after the release; x(k) is that
// cycle's div - ref. Final value x_f: the mean of the last 32 cycles.
//   step_settle_ns: from cycle 0 to the first cycle after which |x - x_f| stays within one TDC
//                   step (the loop's own resolution).
//   step_overshoot_ps: the largest excursion of x beyond x_f on the side away from x(0) (0 when
//                   none): the overshoot of the phase error's return.
int task_step(const Params& p, const Options& opt) {
    Opts o(opt, {"coarse", "fine", "phase-s", "cycles", "out", "gf", "kckf", "n", "seed"});
    int coarse = o.whole("coarse", 0, 0, 32, true);
    int fine = o.whole("fine", 0, 0, 255, true);
    double P = o.num("phase-s", 0, -2e-9, 2e-9, true);
    long K = o.whole("cycles", 0, 40, 100000, true);
    if (!o.has("out")) throw std::runtime_error("--out is needed");
    int n = o.whole("n", 24, 12, 24);
    long seed = o.whole("seed", 1, 0, 1L << 40);
    Loop L(p, seed);
    Logic& g = *L.logic();
    L.first_edge_set = true;
    L.first_edge_s = P;
    g.write(R_CTRL, 0);
    g.write(R_N, n);
    if (o.has("gf")) g.write(R_GF, o.whole("gf", 0, 1, 255));
    if (o.has("kckf")) g.write(R_KCKF, o.whole("kckf", 0, 1, 255));
    g.write(R_PRESET_C, coarse);
    g.write(R_PRESET_F, fine);
    g.write(R_CTRL, C_EN | C_BAND_OFF | C_NORM_OFF);
    std::ofstream out(o.o.at("out"));
    if (!out) throw std::runtime_error("cannot write " + o.o.at("out"));
    out << "# cycle div_minus_ref_s e fine coarse\n";
    std::vector<double> x;
    long start = -1;
    bool taken = false;   // every register write taken: the next div edge follows the release
    for (long i = 0; i < 20000 && long(x.size()) < K; ++i) {
        const Cycle& y = L.run_cycle();
        if (start < 0 && taken && std::isfinite(y.div_minus_ref)) start = i;
        taken = taken || !g.writes_pending();
        if (start < 0) continue;
        x.push_back(y.div_minus_ref);
        char line[160];
        std::snprintf(line, sizeof line, "%ld %.6e %d %d %d\n", i - start, y.div_minus_ref, y.e, y.fine, y.units);
        out << line;
    }
    if (long(x.size()) < K) throw std::runtime_error("step: no div edge after the release");
    for (double v : x)
        if (!std::isfinite(v)) throw std::runtime_error("step: a div edge is missing after the release");
    double xf = 0;
    for (long i = K - 32; i < K; ++i) xf += x[i];
    xf /= 32;
    long last_out = -1;
    for (long i = 0; i < K; ++i)
        if (std::fabs(x[i] - xf) > p.tdc_step_s) last_out = i;
    if (last_out >= K - 32) throw std::runtime_error("step: not settled within --cycles");
    double side = x[0] - xf >= 0 ? 1 : -1, over = 0;
    for (double v : x) over = std::max(over, -side * (v - xf));
    put("step_settle_ns", (last_out + 1) / p.f_ref_hz * 1e9);
    put("step_overshoot_ps", over * 1e12);
    put("step_final_ps", xf * 1e12);
    put("step_lock", g.lock());
    return 0;
}

// ---- open loop: the DCO and the divider at a fixed code --------------------------------------

int task_open(const Params& p, const Options& opt) {
    Opts o(opt, {"coarse", "fine", "n", "cycles"});
    int coarse = o.whole("coarse", 0, 0, 32, true);
    int fine = o.whole("fine", 0, 0, 255, true);
    int n = o.whole("n", 24, 1, 31, true);
    long K = o.whole("cycles", 64, 8, 1000000);
    Params q = p;
    q.dco_noise = q.dco_flicker = false;
    Loop L(q, 1, false);
    L.set_code(code_of(coarse, fine), n);
    L.release_divider();
    std::vector<double> div;
    L.div_log = &div;
    double ph0 = 0, t0 = 0, ph1 = 0, t1 = 0;
    for (long i = 0; i < K; ++i) {
        const Cycle& y = L.run_cycle();
        if (i == 1) { ph0 = y.phase; t0 = y.t_ref; }
        ph1 = y.phase;
        t1 = y.t_ref;
    }
    put("f_dco_hz", (ph1 - ph0) / (t1 - t0));
    put("f_law_hz", q.f(coarse, fine));
    put("div_edges", div.size());
    if (div.size() < 3) throw std::runtime_error("open: fewer than 3 div edges");
    double period = (div.back() - div[1]) / (div.size() - 2);
    put("div_period_s", period);
    put("dco_cycles_per_div", period * (ph1 - ph0) / (t1 - t0));
    return 0;
}

// ---- noise: the free-running DCO through the jitter integrator -------------------------------

int task_noise(const Params& p, const Options& opt) {
    Opts o(opt, {"coarse", "fine", "cycles", "seed"});
    double m6 = 0;
    int n6 = code_for(p, 24 * p.f_ref_hz, &m6);
    int coarse = o.whole("coarse", n6, 0, 32);
    int fine = o.whole("fine", std::lround(std::max(0.0, std::min(255.0, m6))), 0, 255);
    long K = o.whole("cycles", 1 << 19, 8192, 1L << 24);
    long seed = o.whole("seed", 1, 0, 1L << 40);
    if (!p.dco_noise) throw std::runtime_error("noise: the parameter file has no DCO noise");
    Loop L(p, seed, false);
    L.set_code(code_of(coarse, fine), 24);
    double f_c = p.f(coarse, fine);
    std::vector<double> x;
    x.reserve(K);
    for (long i = 0; i < K; ++i) {
        const Cycle& y = L.run_cycle();
        x.push_back(-(y.phase - f_c * y.t_ref) / f_c);   // time error of the free-running DCO
    }
    Psd s = time_error_psd(x, p.f_ref_hz, 4096);
    put("f_dco_hz", f_c);
    put("pn_1mhz_dbc", phase_noise_dbc(s, f_c, 1e6));
    put("pn_10mhz_dbc", phase_noise_dbc(s, f_c, 10e6));
    put("jitter_1m_100m_ps", integrate_jitter(s, 1e6, 100e6) * 1e12);
    return 0;
}
