#include "tasks.h"

#include <algorithm>
#include <cmath>
#include <complex>
#include <cstdio>
#include <cstdlib>
#include <ctime>
#include <random>
#include <fstream>
#include <set>
#include <stdexcept>
#include <vector>

#include "common.h"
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

void put(const char* name, double v) { std::printf("%s = %.10g\n", name, v); }

// ---- helpers --------------------------------------------------------------------------------

const double PPM_BAND = 100e-6;

// The worst of a set of figures (largest, or least), with the tags of the case that gave it; the
// first of equal values is kept.
struct Worst {
    bool largest;
    bool any = false;
    double v = 0;
    int a = 0, b = 0;
    explicit Worst(bool big) : largest(big) {}
    void add(double x, int ta, int tb = 0) {
        if (!any || (largest ? x > v : x < v)) {
            any = true;
            v = x;
            a = ta;
            b = tb;
        }
    }
};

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
    // every normalisation reading: the swallows' band step, the first K_c / K_f point as read
    // before its clamp, the second point's ratio, and which part failed
    put("q16", g.q16());
    put("kckf_read", g.kc_raw());
    put("kckf_lo", g.kc_lo());
    put("nm_fail", g.nm_fail());
    put("lo_fail", g.lo_fail());
    // the same figures from the parameter file, at the code the logic normalised at (6 GHz)
    int n6 = c.n_norm >= 0 ? c.n_norm : code_for(p, 24 * p.f_ref_hz, nullptr);
    double m_true = 1 / (24 * p.f_ref_hz * p.tdc_step_s);
    put("m24_true", m_true);
    put("gf_true", p.kf_local(n6, c.n_norm >= 0 ? c.m_norm : 128) * m_true / p.f_ref_hz);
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

int task_sweep(const Params& p, const Options& opt) {
    Opts o(opt, {"seed", "trace"});
    std::clock_t c0 = std::clock();
    std::ofstream trace;
    if (o.has("trace")) {
        trace.open(o.o.at("trace"));
        if (!trace) throw std::runtime_error("cannot write " + o.o.at("trace"));
        trace << "# from to t_us state units fine dith e lock f_ppm\n";
    }
    long seed = o.whole("seed", 1, 0, 1L << 40);
    Loop L(p, seed);
    Logic& g = *L.logic();
    Cold c = cold_start(L, 10000);
    if (!c.locked) throw std::runtime_error("sweep: the cold start did not lock within 40 us");
    std::vector<int> path = euler_from(24);
    if (path.size() != 157) throw std::runtime_error("sweep: the pair walk is not 156 steps");
    // Each step: N written; from the ckr edge that takes it, the output frequency (W_AVG-cycle
    // average, read at the window's end) must enter 100 ppm of N f_ref and stay; settle is the
    // end of the last window outside (before a window is full, its cycles count as outside).
    // The step ends once the frequency has stayed inside 10 us (2,500 cycles) and lock is high,
    // or after 40 us; a step that never settles counts as 40 us.
    const long HOLD = 2500, MAX = 10000;
    Worst worst(true);
    double total = 0;
    int over = 0, unsettled = 0;
    for (size_t i = 1; i < path.size(); ++i) {
        int a = path[i - 1], b = path[i];
        g.write(R_N, b);
        L.run_cycle();                      // the ckr edge that takes the write
        double t_w = L.time();
        FreqWatch fw;
        SettleWatch sw(t_w, HOLD);
        for (long k = 0; k < MAX && !sw.done; ++k) {
            const Cycle& y = L.run_cycle();
            fw.add(y);
            bool ok = fw.ready() && std::fabs(fw.f() / (b * p.f_ref_hz) - 1) <= PPM_BAND;
            if (trace.is_open()) {
                char line[200];
                std::snprintf(line, sizeof line, "%d %d %.3f %d %d %d %d %d %d %.1f\n", a, b, (y.t_ref - t_w) * 1e6,
                              y.state, y.units, y.fine, y.dith, y.e, int(y.lock),
                              fw.ready() ? (fw.f() / (b * p.f_ref_hz) - 1) * 1e6 : 0.0);
                trace << line;
            }
            sw.add(fw.t_end(), ok, y.lock);
        }
        double settle = sw.done ? sw.settle() : MAX * L.t_ref();
        if (!sw.done) ++unsettled;
        if (settle > 1e-6) ++over;
        total += settle;
        worst.add(settle, a, b);
    }
    put("settle_us", worst.v * 1e6);
    put("settle_from", worst.a);
    put("settle_to", worst.b);
    put("settle_mean_us", total / 156 * 1e6);
    put("settle_over_1us", over);
    put("settle_unsettled", unsettled);
    put("sweep_cpu_s", double(std::clock() - c0) / CLOCKS_PER_SEC);
    return 0;
}

// ---- bw -------------------------------------------------------------------------------------

// For each seed (DCO noise on, its own noise and dither): a cold start, then N = 24, 23 .. 12 in
// turn; at each N, once locked and 200 cycles on, 128 reference phase steps of +-8 TDC steps (well
// inside the TDC's line, large against its quantiser), 256 cycles each, averaged with their signs
// into the closed loop's step response from the reference's phase to the output's (its div
// edges). Its transform gives the -3 dB bandwidth and the peaking. The rows take the worst over N
// and seeds. The averaging sets how much of the TDC's quantisation noise is left in each
// (N, seed) figure: with 24 steps the spread over N reads 8.2 to 10.7 MHz at tt, with 128 steps
// 9.3 to 10.5 MHz.
int task_bw(const Params& p, const Options& opt) {
    Opts o(opt, {"seeds", "steps"});
    long seeds = o.whole("seeds", 4, 1, 64);
    long steps = o.whole("steps", 128, 2, 1000);
    Worst bmin(false), bmax(true), pk(true);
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
            if (!run_until(L, 40 * 250, [&] { return g.lock() && g.p() == n && g.state() == S_LOCKED; }))
                throw std::runtime_error("bw: no lock at N = " + std::to_string(n));
            for (int i = 0; i < 200; ++i) L.run_cycle();
            Response r = measure_response(L, rs, steps, 8 * p.tdc_step_s, 256);
            transfer(r, L.t_ref());
            if (getenv("MODEL_DUMP"))
                std::fprintf(stderr, "seed %ld N %d: %.2f MHz %.2f dB overshoot %.3f at %d units %d\n", s, n,
                             r.bw_hz / 1e6, r.peaking_db, r.overshoot, r.peak, g.read(R_COARSE));
            bmin.add(r.bw_hz, n, s);
            bmax.add(r.bw_hz, n, s);
            pk.add(r.peaking_db, n, s);
        }
    }
    put("bw_min_mhz", bmin.v / 1e6);
    put("bw_min_n", bmin.a);
    put("bw_max_mhz", bmax.v / 1e6);
    put("bw_max_n", bmax.a);
    put("peaking_db", pk.v);
    put("peaking_n", pk.a);
    return 0;
}

// ---- response (one N; for the gain test) ----------------------------------------------------

// One N, the gains either the normalisation's (after a cold start) or forced: with --gf G the
// cold start's lock is followed by CTRL = EN | NORM_OFF and GF = G (and KCKF with --kckf), so the
// filter's gains are a and b over the g that G stands for. Then as bw at that N.
int task_response(const Params& p, const Options& opt) {
    Opts o(opt, {"n", "seeds", "steps", "gf", "kckf", "step-s", "cycles"});
    int n = o.whole("n", 24, 12, 24, true);
    long seeds = o.whole("seeds", 2, 1, 64);
    long steps = o.whole("steps", 64, 2, 1000);
    int J = o.whole("cycles", 256, 16, 4096);
    double P = o.num("step-s", 8 * p.tdc_step_s, 1e-13, 1e-9);
    Response sum;
    sum.s.assign(J, 0.0);
    for (long s = 1; s <= seeds; ++s) {
        Loop L(p, s);
        RefSteps rs;
        L.ref_shift = [&rs](long k) { return rs.at(k); };
        Logic& g = *L.logic();
        Cold c = cold_start(L, 40 * 250);
        if (!c.locked) throw std::runtime_error("response: the cold start did not lock");
        if (o.has("gf")) {
            g.write(R_CTRL, C_EN | C_NORM_OFF);
            write_gf(g, o.whole("gf", 0, 1, 511));
        }
        if (o.has("kckf")) g.write(R_KCKF, o.whole("kckf", 0, 1, 255));
        if (n != 24) g.write(R_N, n);
        while (g.writes_pending()) L.run_cycle();
        L.run_cycle();
        if (!run_until(L, 40 * 250, [&] { return g.lock() && g.p() == n; }))
            throw std::runtime_error("response: no lock at N = " + std::to_string(n));
        for (int i = 0; i < 200; ++i) L.run_cycle();
        if (o.has("gf") && read_regs(g).gf != o.whole("gf", 0, 1, 511))
            throw std::runtime_error("response: GF did not keep the value written");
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

// Lock at 6 GHz (DCO noise off: the tones alone), then the DCO's law moved so that the locked fine
// word's mean is an integer plus 1/16, the fraction whose tone at f_ref/16 sits nearest the loop's
// bandwidth (iterated four times on 4,096-cycle means). Then 65,536 locked cycles of the output's
// time error at the reference edges. The dither's lines sit at k d f_ref (d the fraction measured
// over the record, k = 1 .. 8, folded into 0 .. f_ref/2); each is the power within +-0.5 MHz of it
// above the floor around it (the loop's wander moves d a little). dither_tone_dbc: the largest.
int task_tones(const Params& p, const Options& opt) {
    Opts o(opt, {"seed", "fraction"});
    long seed = o.whole("seed", 1, 0, 1L << 40);
    double frac = o.num("fraction", 1.0 / 16, 1.0 / 64, 0.25);
    Params q = p;
    q.dco_noise = false;
    q.dco_flicker = false;
    Loop L(q, seed);
    Logic& g = *L.logic();
    Cold c = cold_start(L, 40 * 250);
    if (!c.locked) throw std::runtime_error("tones: the cold start did not lock");
    const int AVG = 4096;
    double shift = 0;
    for (int it = 0; it < 4; ++it) {
        for (int i = 0; i < 1000; ++i) L.run_cycle();
        double acc = 0;
        int units = 0;
        for (int i = 0; i < AVG; ++i) {
            const Cycle& y = L.run_cycle();
            acc += y.fine + y.dith;
            units = y.units;
        }
        double mean = acc / AVG;
        shift += (mean - (std::floor(mean) + frac)) * q.kf(units);
        L.law_step_hz = shift;
        L.law_step_t = L.time();
    }
    for (int i = 0; i < 1000; ++i) L.run_cycle();
    const int NS = 65536;
    std::vector<double> x;
    double acc = 0, f_out = 24 * q.f_ref_hz;
    for (int i = 0; i < NS; ++i) {
        const Cycle& y = L.run_cycle();
        if (!y.lock) throw std::runtime_error("tones: lock fell while the tones were recorded");
        acc += y.fine + y.dith;
        x.push_back(-(y.phase - f_out * y.t_ref) / f_out);
    }
    (void)g;
    if (getenv("MODEL_DUMP"))
        for (double v : x) std::fprintf(stderr, "%.6e\n", v);
    double m = acc / NS, d = m - std::floor(m);
    LineSpectrum sp(x, q.f_ref_hz);
    double worst = -1e9, at = 0;
    for (int k = 1; k <= 8; ++k) {
        double f = std::fmod(k * d * q.f_ref_hz, q.f_ref_hz);
        if (f > q.f_ref_hz / 2) f = q.f_ref_hz - f;
        if (f < 5e6 || f > q.f_ref_hz / 2 - 5e6) continue;   // the floor needs 4 MHz each side
        double v = sp.line_dbc(f_out, f, 0.5e6);
        if (v > worst) {
            worst = v;
            at = f;
        }
    }
    put("dither_tone_dbc", worst);
    put("dither_tone_mhz", at / 1e6);
    put("fraction", d);
    return 0;
}

// ---- step -----------------------------------------------------------------------------------

namespace {
// The step's figures from x(k) = div - ref, k = 0 from the first compared edge (see task_step),
// against a given final value x_f (not a mean of the record's end, which lies anywhere in the
// quantiser's dead zone and so moves with the record's length).
struct StepFigures {
    long settle_cycles;
    bool settled;
    double overshoot, final;
};
const long SETTLED_TAIL = 8;   // a settled record ends with at least this many cycles inside the band
StepFigures step_figures(const std::vector<double>& x, double band, double xf) {
    long K = x.size();
    if (K < SETTLED_TAIL + 2) throw std::runtime_error("step: fewer than 10 cycles");
    if (!std::isfinite(xf)) throw std::runtime_error("step: the final value is not finite");
    long last_out = -1;
    for (long i = 0; i < K; ++i)
        if (std::fabs(x[i] - xf) > band) last_out = i;
    double side = x[0] - xf >= 0 ? 1 : -1, over = 0;
    for (double v : x) over = std::max(over, -side * (v - xf));
    bool settled = last_out < K - SETTLED_TAIL;
    return StepFigures{settled ? last_out + 1 : K, settled, over, xf};
}
}  // namespace

// The settling run's start: BAND_OFF / NORM_OFF at N = 24 from the given coarse and fine codes,
// the filter's gains from the given GF and KCKF registers, and the divider's first edge after the
// release P off its reference edge (in place of div_restart_frac's placement).
// No DCO noise, as the transistor settling run it is compared with.
// Cycle 0 is the first reference cycle whose TDC saw a div edge after the release; x(k) is that
// cycle's div - ref. Final value x_f: given (--final-s; the loop bench gives the centre of the
// TDC's e = 0 bin as its settling run reads it, the value both runs settle about).
//   step_settle_ns: k T_ref, cycle k the first from which |x - x_f| stays within 2 TDC steps (the
//                   quantised loop's limit cycle reaches past one step) to the end; when x is
//                   still outside within the last 8 cycles, the record's length, with
//                   step_settled = 0 (the settling takes at least that).
//   step_overshoot_ps: the largest excursion of x beyond x_f on the side opposite to x(0) - x_f
//                   (0 when none).
int task_step(const Params& p, const Options& opt) {
    Opts o(opt, {"coarse", "fine", "phase-s", "final-s", "cycles", "out", "gf", "kckf", "n", "seed"});
    int coarse = o.whole("coarse", 0, 0, 32, true);
    int fine = o.whole("fine", 0, 0, 255, true);
    double P = o.num("phase-s", 0, -2e-9, 2e-9, true);
    double final_s = o.num("final-s", 0, -2e-9, 2e-9, true);
    long K = o.whole("cycles", 0, 16, 100000, true);   // step_figures needs its last 8 cycles settled
    if (!o.has("out")) throw std::runtime_error("--out is needed");
    int n = o.whole("n", 24, 12, 24);
    long seed = o.whole("seed", 1, 0, 1L << 40);
    // as the settling run it is compared with (ngspice's devices are silent in transient): no DCO noise
    Params q = p;
    q.dco_noise = q.dco_flicker = false;
    Loop L(q, seed);
    Logic& g = *L.logic();
    L.first_edge_set = true;
    L.first_edge_s = P;
    g.write(R_CTRL, 0);
    g.write(R_N, n);
    if (o.has("gf")) write_gf(g, o.whole("gf", 0, 1, 511));
    if (o.has("kckf")) g.write(R_KCKF, o.whole("kckf", 0, 1, 255));
    g.write(R_PRESET_C, coarse);
    g.write(R_PRESET_F, fine);
    // the gains take written registers through a serial divider (tens of cycles): let them settle
    // before the loop runs, as the run's logic has them from reset
    while (g.writes_pending()) L.run_cycle();
    for (int i = 0; i < 256; ++i) L.run_cycle();
    g.write(R_CTRL, C_EN | C_BAND_OFF | C_NORM_OFF);
    std::ofstream out(o.o.at("out"));
    if (!out) throw std::runtime_error("cannot write " + o.o.at("out"));
    // one line a reference cycle: its div - ref, the logic's decoded error of that cycle's taps
    // (its dbg_e, which shows it one ckr later), and the fine and coarse codes put out at its ckr
    out << "# cycle div_minus_ref_s e fine coarse\n";
    std::vector<double> x;
    long start = -1;
    bool taken = false;   // every register write taken: the next div edge follows the release
    Cycle prev{};
    for (long i = 0; i < 20000 && long(x.size()) < K; ++i) {
        const Cycle& y = L.run_cycle();
        if (start >= 0 && i > start) {
            char line[160];
            std::snprintf(line, sizeof line, "%ld %.6e %d %d %d\n", long(x.size()) - 1, prev.div_minus_ref, y.e,
                          prev.fine, prev.units);
            out << line;
        }
        if (start < 0 && taken && std::isfinite(y.div_minus_ref)) start = i;
        taken = taken || !g.writes_pending();
        if (start < 0) continue;
        if (long(x.size()) == K - 1) {   // the last line needs the next cycle's dbg_e
            x.push_back(y.div_minus_ref);
            prev = y;
            const Cycle& z = L.run_cycle();
            char line[160];
            std::snprintf(line, sizeof line, "%ld %.6e %d %d %d\n", K - 1, prev.div_minus_ref, z.e, prev.fine,
                          prev.units);
            out << line;
            break;
        }
        x.push_back(y.div_minus_ref);
        prev = y;
    }
    if (long(x.size()) < K) throw std::runtime_error("step: no div edge after the release");
    for (double v : x)
        if (!std::isfinite(v)) throw std::runtime_error("step: a div edge is missing after the release");
    StepFigures f = step_figures(x, 2 * p.tdc_step_s, final_s);
    put("step_settle_ns", f.settle_cycles / p.f_ref_hz * 1e9);
    put("step_settled", f.settled);
    put("step_overshoot_ps", f.overshoot * 1e12);
    put("step_final_ps", f.final * 1e12);
    put("step_lock", g.lock());
    return 0;
}

// ---- open loop: the DCO and the divider at a fixed code --------------------------------------

int task_open(const Params& p, const Options& opt) {
    Opts o(opt, {"coarse", "fine", "n", "cycles", "out"});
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
    std::ofstream trace;
    if (o.has("out")) {
        trace.open(o.o.at("out"));
        if (!trace) throw std::runtime_error("cannot write " + o.o.at("out"));
        trace << "# cycle div_minus_ref_s ones\n";
    }
    double ph0 = 0, t0 = 0, ph1 = 0, t1 = 0;
    for (long i = 0; i < K; ++i) {
        const Cycle& y = L.run_cycle();
        if (trace.is_open() && std::isfinite(y.div_minus_ref)) {
            char line[96];
            std::snprintf(line, sizeof line, "%ld %.9e %d\n", i, y.div_minus_ref, y.ones);
            trace << line;
        }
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

// ---- jitter: the locked loop at 6 GHz, its output's integrated jitter by source ----------------

// A cold start at N = 24 until lock, 4,096 cycles more, then `cycles` locked reference cycles of the
// output's time error at the reference edges, x = -(phi - 24 f_ref t) / (24 f_ref); its PSD (Welch,
// segments of 32,768 cycles: 7.6 kHz bins) integrated from 10 kHz to 100 MHz. The sources, with the
// same seed and length:
//   all     the DCO's white and flicker FM from the parameter file, the modulator's dither, the
//           TDC's quantisation: jitter_ps
//   dco     the DCO's noise, the modulator made ideal (Loop::ideal_dither): jitter_dco_ps
//   dither  the modulator as built, the DCO quiet: jitter_dither_ps
//   tdc     the DCO quiet and the modulator ideal: the TDC's quantisation alone. The run has no
//           random source (the same record with any seed): what it shows is a limit cycle, not
//           random jitter, so it prints no jitter figure but its three largest lines from 10 kHz
//           to 100 MHz as spurs of the 6 GHz output, tdc_spurK_dbc at tdc_spurK_mhz (K = 1, 2, 3,
//           largest first; each read over +-1 kHz, four bins of the default record's transform,
//           against its floor, LineSpectrum; a shorter record widens both)
// The loop quantises its phase error in every run (it cannot lock without its TDC), so the dco and
// dither runs carry the TDC's quantisation of their own noise as well.
// --spectrum FILE: L(f) of the run (dBc/Hz at 24 f_ref) from 10 kHz, about 40 lines a decade, each
// the mean density of its bins (a tone keeps its power, spread over its line's bins).
int task_jitter(const Params& p, const Options& opt) {
    Opts o(opt, {"seed", "cycles", "sources", "spectrum"});
    long seed = o.whole("seed", 1, 0, 1L << 40);
    long K = o.whole("cycles", 1L << 20, 1L << 16, 1L << 24);
    std::string src = o.has("sources") ? o.o.at("sources") : "all";
    Params q = p;
    bool ideal = false;
    if (src == "dco" || src == "tdc") ideal = true;
    if (src == "dither" || src == "tdc") q.dco_noise = q.dco_flicker = false;
    if (src != "all" && src != "dco" && src != "dither" && src != "tdc")
        throw std::runtime_error("--sources: all, dco, dither or tdc, not '" + src + "'");
    if ((src == "all" || src == "dco") && !p.dco_noise)
        throw std::runtime_error("jitter: the parameter file has no DCO noise (dco_pn_dbc_1mhz = none)");
    Loop L(q, seed);
    L.ideal_dither = ideal;
    Cold c = cold_start(L, 10000);
    if (!c.locked) throw std::runtime_error("jitter: the cold start did not lock within 40 us");
    for (int i = 0; i < 4096; ++i) L.run_cycle();
    const double f_out = 24 * q.f_ref_hz;
    std::vector<double> x;
    x.reserve(K);
    for (long i = 0; i < K; ++i) {
        const Cycle& y = L.run_cycle();
        if (!y.lock) throw std::runtime_error("jitter: lock fell while the time error was recorded");
        x.push_back(-(y.phase - f_out * y.t_ref) / f_out);
    }
    Psd s = time_error_psd(x, q.f_ref_hz, 32768);
    std::string tag = src == "all" ? "" : "_" + src;
    if (src == "tdc") {
        LineSpectrum sp(x, q.f_ref_hz);
        double half = std::max(1e3, 4 * sp.bin_hz());     // four bins at the least (a short record)
        auto lines = sp.largest_lines(f_out, std::max(10e3, 9 * half), 100e6, half, 3);
        for (size_t k = 0; k < lines.size(); ++k) {
            put(("tdc_spur" + std::to_string(k + 1) + "_dbc").c_str(), lines[k].second);
            put(("tdc_spur" + std::to_string(k + 1) + "_mhz").c_str(), lines[k].first / 1e6);
        }
    } else {
        put(("jitter" + tag + "_ps").c_str(), integrate_jitter(s, 10e3, 100e6) * 1e12);
    }
    put(("pn_100khz" + tag + "_dbc").c_str(), phase_noise_dbc(s, f_out, 100e3));
    put(("pn_1mhz" + tag + "_dbc").c_str(), phase_noise_dbc(s, f_out, 1e6));
    put(("pn_10mhz" + tag + "_dbc").c_str(), phase_noise_dbc(s, f_out, 10e6));
    if (o.has("spectrum")) {
        std::ofstream out(o.o.at("spectrum"));
        if (!out) throw std::runtime_error("cannot write " + o.o.at("spectrum"));
        out << "# f_hz L_dbc_hz (" << src << ", seed " << seed << ", " << K << " cycles; each line the mean "
               "density of the bins from the line before, at their centre)\n";
        const double step = std::pow(10.0, 1.0 / 40);
        double lo = 10e3, acc = 0, fsum = 0;
        int n = 0;
        for (size_t k = 1; k < s.f.size(); ++k) {
            if (s.f[k] < lo) continue;
            acc += s.s[k];
            fsum += s.f[k];
            ++n;
            if (s.f[k] >= lo * step || k + 1 == s.f.size()) {
                char line[64];
                std::snprintf(line, sizeof line, "%.6g %.4f\n", fsum / n,
                              10 * std::log10(std::pow(2 * M_PI * f_out, 2) * (acc / n) / 2));
                out << line;
                lo = s.f[k] * (1 + 1e-9);
                acc = fsum = 0;
                n = 0;
            }
        }
    }
    return 0;
}

// ---- selftest: the pieces that pick a worst, walk the pairs and read a transfer ---------------

int task_selftest(const Params& p, const Options& opt) {
    Opts o(opt, {});
    int checks = 0, failures = 0;
    auto check = [&](bool ok, const char* what) {
        ++checks;
        if (!ok) {
            ++failures;
            std::fprintf(stderr, "selftest: %s\n", what);
        }
    };
    // worst: unequal values in both orders
    {
        Worst a(true), b(true), c(false), d(false);
        double v[3] = {1.0, 3.0, 2.0};
        for (int i = 0; i < 3; ++i) { a.add(v[i], i); c.add(v[i], i); }
        for (int i = 2; i >= 0; --i) { b.add(v[i], i); d.add(v[i], i); }
        check(a.v == 3 && a.a == 1 && b.v == 3 && b.a == 1, "largest picked in both orders");
        check(c.v == 1 && c.a == 0 && d.v == 1 && d.a == 0, "least picked in both orders");
    }
    // the pair walk: 156 distinct ordered pairs of 12..24, from 24
    {
        std::vector<int> w = euler_from(24);
        std::set<std::pair<int, int>> seen;
        bool ok = w.size() == 157 && w.front() == 24;
        for (size_t i = 1; i < w.size(); ++i) {
            ok = ok && w[i] != w[i - 1] && w[i] >= 12 && w[i] <= 24 && w[i - 1] >= 12 && w[i - 1] <= 24;
            seen.insert({w[i - 1], w[i]});
        }
        check(ok && seen.size() == 156, "the walk covers the 156 ordered pairs once");
    }
    // transfer: a first-order sampled response s[k] = 1 - r^k, H = (1 - r) z^-1 / (1 - r z^-1):
    // |H| = 1/sqrt(2) where cos(w) = 1 - (1 - r)^2 / (2 r); r = 0.8: 10.42 MHz at 250 MHz
    {
        Response r;
        double q = 0.8;
        for (int k = 0; k < 256; ++k) r.s.push_back(1 - std::pow(q, k));
        transfer(r, 4e-9);
        double w = std::acos(1 - (1 - q) * (1 - q) / (2 * q));
        double f3 = w / (2 * M_PI) * 250e6;
        check(std::fabs(r.bw_hz / f3 - 1) < 0.005, "first-order -3 dB point");
        check(r.peaking_db < 0.01 && r.overshoot < 1e-9, "first order: no peaking, no overshoot");
    }
    // transfer: the sampled loop with a = 0.14, b = 0.004 (9.70 MHz, 1.31 dB, 14.4 % at cycle 23-24)
    {
        Response r;
        std::vector<double> y(256, 0.0), u(256, 0.0);
        double integ = 0;
        for (int k = 0; k < 256; ++k) {
            if (k) y[k] = y[k - 1] + 0.5 * ((k >= 2 ? u[k - 2] : 0) + (k >= 3 ? u[k - 3] : 0));
            double e = 1 - y[k];
            integ += 0.004 * e;
            u[k] = 0.14 * e + integ;
        }
        r.s = y;
        transfer(r, 4e-9);
        check(std::fabs(r.bw_hz / 9.70e6 - 1) < 0.01, "sampled loop bandwidth 9.70 MHz");
        check(std::fabs(r.peaking_db - 1.31) < 0.03, "sampled loop peaking 1.31 dB");
        check(std::fabs(r.overshoot - 0.144) < 0.002, "sampled loop overshoot 14.4 %");
    }
    // the windowed frequency: a phase ramp of 6.0006 GHz reads 100 ppm
    {
        FreqWatch fw;
        for (int k = 0; k < 100; ++k) {
            Cycle c{};
            c.t_ref = k * 4e-9;
            c.phase = 6.0006e9 * c.t_ref;
            fw.add(c);
        }
        check(fw.ready() && std::fabs(fw.f() / 6e9 - 1 - 100e-6) < 1e-9, "windowed frequency");
        check(std::fabs(fw.t_end() - 99 * 4e-9) < 1e-15, "the window read at its end");
    }
    // the matrix code: units round trip
    {
        bool ok = true;
        for (int n = 0; n <= 32; ++n) ok = ok && code_of(n, 0).units() == n;
        check(ok, "units of the matrix code");
    }
    // K_c / K_f on a linear law is K_c / K_f
    {
        Params q = p;
        q.dco_f0_hz = {2e9, 240e6, 0, 0};
        q.dco_kf_n = {15};
        q.dco_kf_hz = {2.4e6};
        check(std::fabs(kckf_at(q, 15, 100) - 100) < 1e-9, "K_c / K_f on a linear law");
    }
    // the fine row's shape: a compressive row measured at codes 0 and 10 (g 0.6 at m = 128 at
    // code 0, 0.5 at code 10), a chord of 1.2 GHz: f, the local gain and the inverse at known points
    {
        Params q = p;
        q.dco_f0_hz = {3e9, 0, 0, 0};
        q.dco_kf_n = {0};
        q.dco_kf_hz = {1.2e9 / 255};
        q.shape_n = {0, 10};
        q.shape_m = {0, 128, 255};
        q.shape_g = {{0, 0.6, 1}, {0, 0.5, 1}};
        check(std::fabs(q.f(0, 128) - 3.72e9) < 1, "shape: f at a measured point");
        check(std::fabs(q.f(5, 128) - 3.66e9) < 1, "shape: linear in n between the codes");
        check(std::fabs(q.f(-3, 128) - 3.72e9) < 1 && std::fabs(q.f(20, 128) - 3.6e9) < 1, "shape: held beyond the codes");
        check(std::fabs(q.kf_local(0, 64) - 0.72e9 / 128) < 1 && std::fabs(q.kf_local(0, 200) - 0.48e9 / 127) < 1,
              "shape: the local gain on each step");
        check(std::fabs(q.f(0, 256) - (4.2e9 + 0.48e9 / 127)) < 1, "shape: past 255 on the last step's slope");
        check(std::fabs(q.fine_for(0, 3.72e9) - 128) < 1e-6 && std::fabs(q.fine_for(10, 3.3e9) - 64) < 1e-6,
              "shape: the inverse");
        // K_c / K_f from the shape: one unit of 100 MHz at m = 64 (code 0) is 100 MHz over 5.625 MHz a code
        q.dco_f0_hz = {3e9, 100e6, 0, 0};
        q.shape_n = {0};
        q.shape_g = {{0, 0.6, 1}};
        check(std::fabs(kckf_at(q, 0, 64) - 100e6 / (0.72e9 / 128)) < 1e-6, "shape: K_c / K_f on the local gain");
    }
    // a line: a time-error sine of A = 0.01 x 2 / (2 pi 6 GHz) gives -40 dBc, over a white floor
    {
        std::mt19937_64 rng(7);
        std::normal_distribution<double> n01(0.0, 1.0);
        double A = 0.02 / (2 * M_PI * 6e9), f = 15.625e6;
        std::vector<double> x(65536);
        for (size_t k = 0; k < x.size(); ++k) x[k] = A * std::sin(2 * M_PI * f * k * 4e-9 + 0.3) + 0.3e-12 * n01(rng);
        LineSpectrum sp(x, 250e6);
        check(std::fabs(sp.line_dbc(6e9, f, 0.5e6) + 40) < 0.3, "a -40 dBc line reads -40 dBc");
        check(sp.line_dbc(6e9, 41e6, 0.5e6) < -60, "no line where there is none");
    }
    // the largest lines: -40 and -50 dBc sines, in both orders of frequency, found largest first
    for (int order = 0; order < 2; ++order) {
        std::mt19937_64 rng(9);
        std::normal_distribution<double> n01(0.0, 1.0);
        double fa = order ? 3.1e6 : 21.7e6, fb = order ? 21.7e6 : 3.1e6;
        double Aa = 0.02 / (2 * M_PI * 6e9), Ab = Aa / std::sqrt(10.0);
        std::vector<double> x(1 << 18);
        for (size_t k = 0; k < x.size(); ++k)
            x[k] = Aa * std::sin(2 * M_PI * fa * k * 4e-9) + Ab * std::sin(2 * M_PI * fb * k * 4e-9 + 1.0) +
                   0.3e-12 * n01(rng);
        LineSpectrum sp(x, 250e6);
        auto l = sp.largest_lines(6e9, 200e3, 100e6, 20e3, 3);
        check(l.size() == 3, "three lines found");
        check(l.size() == 3 && std::fabs(l[0].first - fa) < 2e3 && std::fabs(l[0].second + 40) < 0.5,
              "the -40 dBc line first, at its frequency");
        check(l.size() == 3 && std::fabs(l[1].first - fb) < 2e3 && std::fabs(l[1].second + 50) < 0.5,
              "the -50 dBc line second, at its frequency");
        check(l.size() == 3 && l[2].second < -60, "the third is the floor's, far below");
    }
    // the step's figures: a ringing return from +10 ps to the final value 0 (and its mirror): the
    // last cycle outside 1 ps is 5 (-2 ps), so 6 cycles; the overshoot past the final value is 3 ps
    {
        std::vector<double> x = {10, 8, 4, 0, -3, -2, -0.5, 0.2, 0.1};
        x.resize(80, 0.0);
        for (double& v : x) v *= 1e-12;
        StepFigures a = step_figures(x, 1e-12, 0.0);
        for (double& v : x) v = -v;
        StepFigures b = step_figures(x, 1e-12, 0.0);
        check(a.settle_cycles == 6 && b.settle_cycles == 6 && a.settled, "step settling, both signs");
        check(std::fabs(a.overshoot - 3e-12) < 1e-18 && std::fabs(b.overshoot - 3e-12) < 1e-18,
              "step overshoot, both signs");
        // the given final value, not the record's end: 10 more settled cycles change nothing, and
        // a final value 1 ps higher moves the mirror's overshoot (upward) from 3 to 2 ps
        std::vector<double> longer = x;
        longer.resize(90, 0.4e-12);
        StepFigures c = step_figures(longer, 1e-12, 0.0);
        check(c.settle_cycles == b.settle_cycles && c.overshoot == b.overshoot, "step: a longer settled record, the same figures");
        StepFigures d = step_figures(x, 1e-12, 1e-12);
        check(std::fabs(d.overshoot - 2e-12) < 1e-18 && d.final == 1e-12, "step: the final value is the one given");
        x.assign(80, 0.0);
        x[0] = 5e-12;
        check(step_figures(x, 1e-12, 0.0).overshoot == 0, "no overshoot when none");
        x[75] = 2e-12;
        check(!step_figures(x, 1e-12, 0.0).settled && step_figures(x, 1e-12, 0.0).settle_cycles == 80,
              "still outside at the end: not settled");
    }
    // the sweep's settling: outside at 0.3 and 0.5 us, inside after, lock from 0.6 us
    {
        SettleWatch sw(0.1e-6, 3);
        double t[] = {0.3e-6, 0.4e-6, 0.5e-6, 0.6e-6, 0.7e-6, 0.8e-6, 0.9e-6};
        bool ok[] = {false, true, false, true, true, true, true};
        bool lk[] = {false, false, false, false, false, true, true};
        for (int i = 0; i < 7 && !sw.done; ++i) sw.add(t[i], ok[i], lk[i]);
        check(sw.done && std::fabs(sw.settle() - 0.4e-6) < 1e-15, "settling from the last window outside");
        SettleWatch never(0, 3);
        for (int i = 0; i < 7; ++i) never.add(t[i], ok[i], false);
        check(!never.done, "no settling without lock");
    }
    put("selftest_checks", checks);
    put("selftest_failures", failures);
    return failures ? 1 : 0;
}
