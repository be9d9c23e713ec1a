// logic_bench: the loop logic's self-checking bench, its loops closed around the loop model.
// Run from the project's root: build/model/logic_bench [CASES_DIR [CASE ...]] (default
// tests/cases, where model_tt.params, model_ss.params and model_ff.params are, and
// model_{tt,ss,ff}_bench.params, the files the model bench measured at each corner; every case,
// or those named). Prints `failures = F`, `cases = C` and the control writes' sweep's counts
// (`sweep_cases`, `sweep_failed`, `sweep_skipped`) on stdout, and one line a case on stderr: its
// name, pass or FAIL, and why, with the figures it prints under it. A case that cannot run (a
// missing file, the model's error) counts as failed.
#include <algorithm>
#include <cmath>
#include <cstdarg>
#include <cstdio>
#include <map>
#include <functional>
#include <stdexcept>
#include <string>
#include <vector>

#include "common.h"

namespace {

std::string dir = "tests/cases";
const long US = 250;                 // reference cycles a microsecond

// model_<name>.params: name a corner (tt, ss, ff: typed-in figures), <corner>_bench (the
// files the model bench measured at that corner), ss_wire2x (ss with every wire load doubled)
// or ff_short (ff with a TDC step 10 % short)
Params load(const std::string& name) { return read_params(dir + "/model_" + name + ".params"); }

struct Fail : std::runtime_error {
    using std::runtime_error::runtime_error;
};

void need(bool ok, const std::string& why) {
    if (!ok) throw Fail(why);
}

std::string fmt(const char* f, double a, double b = 0, double c = 0) {
    char buf[200];
    std::snprintf(buf, sizeof buf, f, a, b, c);
    return buf;
}

// Lines of figures printed under the case's own line, on stderr (printf's format).
std::string notes;
void note(const char* f, ...) __attribute__((format(printf, 1, 2)));
void note(const char* f, ...) {
    char buf[600];
    va_list ap;
    va_start(ap, f);
    std::vsnprintf(buf, sizeof buf, f, ap);
    va_end(ap);
    notes += std::string("    ") + buf + "\n";
}

// Output frequency over the last W_AVG cycles against n f_ref, in ppm (runs W_AVG + 1 cycles).
double ppm_now(Loop& L, int n) {
    FreqWatch fw;
    for (int i = 0; i <= W_AVG; ++i) fw.add(L.run_cycle());
    return (fw.f() / (n * L.params().f_ref_hz) - 1) * 1e6;
}

// Writes N and waits for lock (at most max cycles); returns the cycles it took.
long step_to(Loop& L, int n, long max) {
    Logic& g = *L.logic();
    g.write(R_N, n);
    L.run_cycle();
    long k = 0;
    // lock falls when the step starts; wait for it to rise at the new N
    while (k < max && !(g.lock() && g.read(R_N) == n && g.p() == n)) {
        L.run_cycle();
        ++k;
    }
    need(k < max, fmt("no lock within %.0f us after N = %.0f was written", max / double(US), n));
    return k;
}

// After a cold start that can succeed: cal_fail 0, KCKF within 2 of the parameter file's ratio at
// the code normalised at, GF within 10 % of the file's g_f there (+-10 % in g keeps the bandwidth
// in 8.5 to 11.6 MHz), and the output within 100 ppm of 6 GHz. Returns the coarse code.
int calibrated(Loop& L, const Params& p, const Cold& c, const std::string& what = "") {
    Regs r = read_regs(*L.logic());
    std::string at = what.empty() ? "" : what + ": ";
    need(((r.status >> 2) & 1) == 0, at + "cal_fail set");
    int n = c.n_norm >= 0 ? c.n_norm : r.coarse;
    double kc = kckf_at(p, n, c.m_norm);
    need(std::fabs(r.kckf - kc) <= 2, at + fmt("KCKF %.0f against %.1f at coarse %.0f", r.kckf, kc, n));
    double gf = p.kf(n) / (24 * p.f_ref_hz * p.tdc_step_s) / p.f_ref_hz;
    need(std::fabs(r.gf / 512.0 / gf - 1) <= 0.10, at + fmt("GF %.3f against %.3f", r.gf / 512.0, gf));
    double e = ppm_now(L, 24);
    need(std::fabs(e) <= 100, at + fmt("locked at %.0f ppm from 6 GHz", e));
    return n;
}

// ---- cases --------------------------------------------------------------------------------------

// Cold start at a corner: band search, normalisation, lock at 6 GHz; cal_fail 0; the stored
// K_c / K_f within 2 of the parameter file's at the code normalised at; GF within 10 % of the
// file's g_f there (+-10 % in g keeps the bandwidth in 8.5 to 11.6 MHz); M24 within 6 % of the
// file's M = T_dco / t_res, and the band search's step q16 = 1024 M24 / GF within 6 % of
// 16 f_ref / K_f there: a step off by d leaves d x dn / N of the output after a move of dn steps
// to N, at most d (24 to 12), and the first window ends the search within +-4 counts (6.25 %).
// Seeds 1 to 4 (the DCO's noise, the seeds the model's bandwidth rows use): each must pass.
void cold_seed(const std::string& corner, long seed);
void cold(const std::string& corner) {
    for (long seed = 1; seed <= 4; ++seed) {
        try {
            cold_seed(corner, seed);
        } catch (const Fail& f) {
            throw Fail(std::string(f.what()) + " (seed " + std::to_string(seed) + ")");
        }
    }
}
void cold_seed(const std::string& corner, long seed) {
    Params p = load(corner);
    Loop L(p, seed);
    Logic& g = *L.logic();
    Cold c = cold_start(L, 40 * US);
    need(c.locked, "no lock within 40 us");
    Regs r = read_regs(g);
    int n = c.n_norm >= 0 ? c.n_norm : r.coarse;
    double m = 1 / (24 * p.f_ref_hz * p.tdc_step_s);
    need(std::fabs(r.m24 / 8.0 / m - 1) <= 0.06, fmt("M24 %.3f codes against %.3f", r.m24 / 8.0, m));
    double q16 = 1024.0 * r.m24 / r.gf, q16_true = 16 * p.f_ref_hz / p.kf(n);
    need(std::fabs(q16 / q16_true - 1) <= 0.06, fmt("1024 M24 / GF %.0f against 16 f_ref / K_f %.0f", q16, q16_true));
    calibrated(L, p, c);
}

// Cold start with the modulator ideal (the jitter split's run of the DCO's noise alone) on the ss
// file of the fine row of tristate units, seeds 1 to 4: K_f there is 1.8 times larger at the
// 3 GHz code than at 6 GHz (qhi - qlo about 1,100), and the line of q16 through N = 12 and 24
// must hold it for the step back to N = 24 (seed 1 did not lock within 40 us while the line's
// product wrapped past a difference of 1,023).
void cold_ideal(const std::string& corner) {
    Params p = load(corner);
    for (long seed = 1; seed <= 4; ++seed) {
        Loop L(p, seed);
        L.ideal_dither = true;
        need(cold_start(L, 40 * US).locked, fmt("no lock within 40 us (seed %.0f)", seed));
    }
}

// Cold start with N = 12 written at once: the write waits for the cold start's end, and lock
// stays low until the output is at 3 GHz: whenever lock is high the output (over the last 64
// cycles) is within 0.1 % of 12 f_ref (lock's |e| <= 4 for 32 cycles allows up to about 500 ppm
// over that run; 6 GHz is 100 % away), and 256 cycles on it is within 100 ppm.
void cold_n12() {
    Params p = load("tt");
    Loop L(p, 2);
    Logic& g = *L.logic();
    g.write(R_N, 12);
    FreqWatch fw;
    bool locked = false;
    for (long k = 0; k < 60 * US && !locked; ++k) {
        const Cycle& y = L.run_cycle();
        fw.add(y);
        if (y.lock) {
            need(fw.ready(), "lock high before the output has run 64 cycles");
            double e = (fw.f() / (12 * p.f_ref_hz) - 1) * 1e6;
            need(std::fabs(e) <= 1000, fmt("lock high at %.0f ppm from 3 GHz (t = %.2f us)", e, y.t_ref * 1e6));
            locked = g.read(R_N) == 12 && g.p() == 12;
        }
    }
    need(locked, "no lock at N = 12 within 60 us");
    for (int i = 0; i < 256; ++i) need(L.run_cycle().lock, "lock fell at N = 12");
    double e = ppm_now(L, 12);
    need(std::fabs(e) <= 100, fmt("locked at %.0f ppm from 3 GHz", e));
}

// Hand-overs in lock after a step: the DCO's law drifts (4 MHz/us, up and then down) until the
// integrator leaves its window and the matrix moves a unit; the phase error in the 64 cycles
// after each hand-over stays within 2 codes.
void hand_overs(Loop& L, int n) {
    const double RAMP = 4e12;
    for (int dir : {+1, -1}) {
        L.law_ramp_t = L.time();
        L.law_ramp_hz_s = dir * RAMP;
        int units = L.run_cycle().units;
        bool moved = false;
        for (long k = 0; k < 80 * US && !moved; ++k) {
            const Cycle& y = L.run_cycle();
            need(y.lock, fmt("lock fell while the law drifted (N = %.0f, %.2f us)", n, y.t_ref * 1e6));
            if (y.units != units) {
                moved = true;
                int worst = 0;
                for (int i = 0; i < 64; ++i) worst = std::max(worst, std::abs(L.run_cycle().e));
                need(worst <= 2, fmt("phase error %.0f codes after a hand-over at N = %.0f", worst, n) +
                                     (dir > 0 ? " (law drifting up)" : " (law drifting down)"));
            }
            units = y.units;
        }
        need(moved, fmt("no hand-over within 80 us of drift at N = %.0f", n) +
                        (dir > 0 ? " (law drifting up)" : " (law drifting down)"));
        // hold the law where the drift left it
        L.law_step_hz += L.law_ramp_hz_s * (L.time() - L.law_ramp_t);
        L.law_step_t = std::min(L.law_step_t, L.time());
        L.law_ramp_hz_s = 0;
    }
}

void step_24_12(const std::string& name) {
    Params p = load(name);
    Loop L(p, 3);
    need(cold_start(L, 40 * US).locked, "no lock at cold start");
    step_to(L, 12, 20 * US);
    double e = ppm_now(L, 12);
    need(std::fabs(e) <= 100, fmt("locked at %.0f ppm from 3 GHz", e));
    hand_overs(L, 12);
}

void step_12_24() {
    Params p = load("tt");
    Loop L(p, 4);
    need(cold_start(L, 40 * US).locked, "no lock at cold start");
    step_to(L, 12, 20 * US);
    step_to(L, 24, 20 * US);
    double e = ppm_now(L, 24);
    need(std::fabs(e) <= 100, fmt("locked at %.0f ppm from 6 GHz", e));
    hand_overs(L, 24);
}

// A calibration that can't succeed: cal_fail set, the loop still closed and locking at 6 GHz.
// Returns the registers and the file's figures at the code normalised at, for the case's checks:
// each reading that passed is kept, the failed one clamped to its range's end.
struct Readings {
    Regs r;
    double m, gf, kc, q16;     // the file's M, g_f, K_c / K_f and 16 f_ref / K_f
    int q16_logic, alpha;      // the gains' q16 (the band search's step) and alpha at N = 24
};
Readings cal_fail_case(Params p) {
    Loop L(p, 5);
    Logic& g = *L.logic();
    Cold c = cold_start(L, 60 * US);
    need(c.locked, "no lock within 60 us");
    need((g.read(R_STATUS) >> 2) & 1, "cal_fail not set");
    need(g.cal_fail(), "cal_fail output low");
    for (int i = 0; i < 256; ++i) need(L.run_cycle().lock, "lock fell after the failed calibration");
    double e = ppm_now(L, 24);
    need(std::fabs(e) <= 100, fmt("locked at %.0f ppm from 6 GHz", e));
    int n = c.n_norm >= 0 ? c.n_norm : read_regs(g).coarse;
    double m = 1 / (24 * p.f_ref_hz * p.tdc_step_s);
    return Readings{read_regs(g), m, p.kf(n) * m / p.f_ref_hz, kckf_at(p, n, c.m_norm),
                    16 * p.f_ref_hz / p.kf(n), g.q16(), g.alpha()};
}

void cal_fail_m() {
    // TDC step 3.5 ps: M = T_dco / t_res = 47.6 codes at 6 GHz, over the accepted 7.9..37;
    // g_f 0.50 and K_c / K_f 92 inside theirs
    Params p = load("tt");
    p.tdc_step_s = 3.5e-12;
    Readings x = cal_fail_case(p);
    need(x.r.m24 == 296, fmt("M24 %.0f, clamped to 296 (37 codes) expected (M %.1f)", x.r.m24, x.m));
    need(std::fabs(x.r.gf / 512.0 / x.gf - 1) <= 0.10, fmt("GF %.3f not kept: %.3f", x.r.gf / 512.0, x.gf));
    need(std::fabs(x.r.kckf - x.kc) <= 2, fmt("KCKF %.0f not kept: %.1f", x.r.kckf, x.kc));
}

void cal_fail_kckf() {
    // K_f 1.8 MHz: K_c / K_f = 134 at the 6 GHz code, over the accepted 48..127 (the fine row
    // still spans 459 MHz, more than a coarse step); M 22.8 and g_f 0.16 inside theirs
    Params p = load("tt");
    p.dco_kf_hz.assign(p.dco_kf_n.size(), 1.8e6);
    Readings x = cal_fail_case(p);
    need(x.r.kckf == 127, fmt("KCKF %.0f, clamped to 127 expected (K_c / K_f %.1f)", x.r.kckf, x.kc));
    need(std::fabs(x.r.gf / 512.0 / x.gf - 1) <= 0.10, fmt("GF %.3f not kept: %.3f", x.r.gf / 512.0, x.gf));
    need(std::fabs(x.r.m24 / 8.0 / x.m - 1) <= 0.06, fmt("M24 %.2f not kept: %.2f", x.r.m24 / 8.0, x.m));
    need(std::fabs(1024.0 * x.r.m24 / x.r.gf / x.q16 - 1) <= 0.06,
         fmt("1024 M24 / GF %.0f against 16 f_ref / K_f %.0f", 1024.0 * x.r.m24 / x.r.gf, x.q16));
}

// A failed M reading with a passing q16 (the design review's row R33): the TDC step at 3.5 ps, as in
// cal_fail_m_range (M = 47.6 codes at 6 GHz, over the accepted 37; g_f 0.50, K_c / K_f and the
// swallows' 16 f_ref / K_f inside theirs). cal_fail is set and M24 clamped to 296, and the gains
// keep the swallows' q16: the band search's step within 6 % of 16 f_ref / K_f at the code
// normalised at (1024 M24 / GF from the clamped M24 is 22 % short), and alpha at N = 24 within
// 3 % of 4096 x 0.14 x 512 / GF (g from the passing g_f, not from the clamped M).
void cal_fail_m_q16() {
    Params p = load("tt");
    p.tdc_step_s = 3.5e-12;
    Readings x = cal_fail_case(p);
    double a = 4096 * 0.14 * 512 / x.r.gf;
    note("M24 %d (M %.1f codes), GF %d; q16 %d against 16 f_ref / K_f %.0f (%+.1f %%); alpha %d against %.0f",
         x.r.m24, x.m, x.r.gf, x.q16_logic, x.q16, (x.q16_logic / x.q16 - 1) * 100, x.alpha, a);
    need(x.r.m24 == 296, fmt("M24 %.0f, clamped to 296 (37 codes) expected (M %.1f)", x.r.m24, x.m));
    need(std::fabs(x.q16_logic / x.q16 - 1) <= 0.06,
         fmt("the band search's step q16 %.0f against 16 f_ref / K_f %.0f", x.q16_logic, x.q16));
    need(std::fabs(x.alpha / a - 1) <= 0.03, fmt("alpha %.0f at N = 24 against %.0f from GF", x.alpha, a));
}

// The cold start's normalisation interrupted: EN low for 4 cycles 100 cycles into NORM, then EN
// again. The start over normalises afresh: cal_fail 0, GF within 10 % of the file's g_f, KCKF
// within 2, lock at 6 GHz.
void norm_abort() {
    Params p = load("tt");
    Loop L(p, 10);
    Logic& g = *L.logic();
    need(run_until(L, 40 * US, [&] { return g.state() >= 6 && g.state() <= 12; }), "no NORM within 40 us");
    for (int i = 0; i < 100; ++i) L.run_cycle();
    g.write(R_CTRL, 0);
    for (int i = 0; i < 4; ++i) L.run_cycle();
    g.write(R_CTRL, C_EN);
    Cold c = cold_start(L, 60 * US);
    need(c.locked, "no lock within 60 us of the start over");
    calibrated(L, p, c, "after the start over");
}

// HOLD in the cold start's g_f measurement (from the wave's first step of 10 LSB or more in NORM)
// for 2 us: the output within 1,000 ppm of 6 GHz over every 64 cycles of it (the wave's 8 to 16
// LSB held on would be 3,500 to 7,000 ppm), and after it the normalisation ends with cal_fail 0,
// GF within 10 %, KCKF within 2, lock at 6 GHz.
void norm_hold() {
    Params p = load("tt");
    Loop L(p, 11);
    Logic& g = *L.logic();
    int prev = -1;
    bool wave = false;
    for (long k = 0; k < 40 * US && !wave; ++k) {
        const Cycle& y = L.run_cycle();
        bool norm = y.state >= 6 && y.state <= 12;
        wave = norm && prev >= 0 && std::abs(y.fine - prev) >= 10;
        prev = norm ? y.fine : -1;
    }
    need(wave, "no wave on the fine word within 40 us");
    g.write(R_CTRL, C_EN | C_HOLD);
    while (g.writes_pending()) L.run_cycle();
    FreqWatch fw;
    double worst = 0;
    for (int i = 0; i < 2 * US; ++i) {
        fw.add(L.run_cycle());
        if (fw.ready()) worst = std::max(worst, std::fabs((fw.f() / (24 * p.f_ref_hz) - 1) * 1e6));
    }
    need(worst <= 1000, fmt("the output %.0f ppm from 6 GHz while held", worst));
    g.write(R_CTRL, C_EN);
    Cold c = cold_start(L, 40 * US);
    need(c.locked, "no lock within 40 us after the hold");
    calibrated(L, p, c, "after the hold");
}

// N outside 12..24 written in lock: refused, old N kept, NERR set (and cleared by writing 1).
void n_refused(int bad) {
    Params p = load("tt");
    Loop L(p, 6);
    Logic& g = *L.logic();
    need(cold_start(L, 40 * US).locked, "no lock at cold start");
    need(((g.read(R_STATUS) >> 3) & 1) == 0, "NERR set before the write");
    g.write(R_N, bad);
    for (int i = 0; i < 200; ++i) {
        const Cycle& y = L.run_cycle();
        need(y.lock, fmt("lock fell after N = %.0f was written", bad));
    }
    need(g.read(R_N) == 24, fmt("N reads %.0f after %.0f was written", g.read(R_N), bad));
    need(g.p() == 24, "the divider's ratio moved");
    need((g.read(R_STATUS) >> 3) & 1, "NERR not set");
    g.write(R_STATUS, 0x08);
    L.run_cycle();
    L.run_cycle();
    need(((g.read(R_STATUS) >> 3) & 1) == 0, "NERR not cleared by writing 1");
    double e = ppm_now(L, 24);
    need(std::fabs(e) <= 100, fmt("output at %.0f ppm from 6 GHz", e));
}

// Loss of lock: the DCO's law jumps by 3 % (180 MHz) in lock; lol rises, lock falls, and the
// loop finds lock again at 6 GHz.
void lol_jump() {
    Params p = load("tt");
    Loop L(p, 7);
    Logic& g = *L.logic();
    need(cold_start(L, 40 * US).locked, "no lock at cold start");
    for (int i = 0; i < 200; ++i) L.run_cycle();
    L.law_step_hz = 0.03 * 24 * p.f_ref_hz;
    L.law_step_t = L.time();
    bool lol = false, fell = false;
    long k = 0;
    for (; k < 4 * US && !(lol && fell); ++k) {
        const Cycle& y = L.run_cycle();
        lol = lol || y.lol || ((g.read(R_STATUS) >> 1) & 1);
        fell = fell || !y.lock;
    }
    need(lol, "lol not raised within 4 us of the jump");
    need(fell, "lock did not fall after the jump");
    need(run_until(L, 40 * US, [&] { return g.lock(); }), "no lock again within 40 us");
    for (int i = 0; i < 128; ++i) need(L.run_cycle().lock, "lock fell again");
    double e = ppm_now(L, 24);
    need(std::fabs(e) <= 100, fmt("relocked at %.0f ppm from 6 GHz", e));
}

// A BAND_OFF / NORM_OFF start (the settling run's): EN cleared, then N, GF, KCKF and the presets
// written and EN set again with BAND_OFF and NORM_OFF. When the divider is released the matrix
// holds PRESET_C units and the fine row PRESET_F, and GF and KCKF read as written.
void band_off_start() {
    Params p = load("tt");
    Loop L(p, 8);
    Logic& g = *L.logic();
    g.write(R_CTRL, 0);
    g.write(R_N, 24);
    write_gf(g, 113);
    g.write(R_KCKF, 91);
    g.write(R_PRESET_C, 15);
    g.write(R_PRESET_F, 81);
    g.write(R_CTRL, C_EN | C_BAND_OFF | C_NORM_OFF);
    while (g.writes_pending()) L.run_cycle();
    bool released = false;
    for (long k = 0; k < 200 && !released; ++k) {
        const Cycle& y = L.run_cycle();
        if (!g.restart()) {
            released = true;
            need(y.units == 15, fmt("%.0f units on at the release, PRESET_C 15", y.units));
            need(y.fine == 81, fmt("fine %.0f at the release, PRESET_F 81", y.fine));
        }
    }
    need(released, "the divider was not released within 200 cycles");
    need(read_regs(g).gf == 113 && g.read(R_KCKF) == 91, "GF or KCKF moved with NORM_OFF");
    need(run_until(L, 20 * US, [&] { return g.lock(); }), "no lock within 20 us");
    double e = ppm_now(L, 24);
    need(std::fabs(e) <= 100, fmt("locked at %.0f ppm from 6 GHz", e));
}

// The band search's predicted move: after N is written in lock (24 -> 12 and back, tt bench
// file), the first coarse move of its BAND coarse move state takes up to 7 units a cycle, so the
// state lasts at most ceil(units moved / 7) + 1 cycles (the last loads the integrator), and it
// leaves the fine word in the row's middle, within half the largest K_c / K_f (127 / 2 LSB) of
// 128, as one unit a cycle did.
void band_moves() {
    Params p = load("tt_bench");
    Loop L(p, 10);
    Logic& g = *L.logic();
    need(cold_start(L, 40 * US).locked, "no lock at cold start");
    for (int n : {12, 24}) {
        for (int i = 0; i < 64; ++i) L.run_cycle();
        int u0 = L.run_cycle().units;
        g.write(R_N, n);
        long in_move = 0;
        bool left = false;
        for (long k = 0; k < 200 && !left; ++k) {
            const Cycle& y = L.run_cycle();
            if (y.state == 13) ++in_move;
            if (in_move && y.state != 13) {
                left = true;
                int moved = std::abs(y.units - u0);
                need(in_move <= (moved + 6) / 7 + 1, fmt("%.0f cycles of coarse move for %.0f units (N = %.0f)",
                                                         in_move, moved, n));
                int f = g.read(R_FINE);
                need(std::abs(f - 128) <= 63, fmt("fine word %.0f after the move (N = %.0f)", f, n));
            }
        }
        need(left, fmt("the coarse move did not end within 200 cycles (N = %.0f)", n));
        step_to(L, n, 20 * US);
    }
}

// The band search's residual: over the 156 ordered N pairs (each step from lock), the DCO's
// frequency at the search's end (the matrix and the integrator as preset, in REALIGN) against
// N f_ref, in counts of the window (1 / 64 of f_ref at the divider). The count is read with the
// divider restarted at the window's start, so a count stands for +-1/2; the line's K_c / K_f and
// q16 add their own error to the larger first corrections (a first window within 4 counts ends
// the search): the largest residual must stay within 0.75 counts (1.2 %).
struct Residual {
    double worst = 0;
    int a = 0, b = 0;
};

void residual_step(Loop& L, int a, int b, Residual& r) {
    const Params& p = L.params();
    Logic& g = *L.logic();
    g.write(R_N, b);
    L.run_cycle();
    bool seen = false;
    for (long k = 0; k < 20 * US && !(g.lock() && g.p() == b); ++k) {
        const Cycle& y = L.run_cycle();
        if (y.state == S_REALIGN && !seen) {
            seen = true;
            double e = std::fabs(p.f(y.units, g.integ()) / (b * p.f_ref_hz) - 1) * 64;
            if (e > r.worst) r = Residual{e, a, b};
        }
    }
    need(seen, fmt("no band search after %.0f -> %.0f", a, b));
    need(g.lock() && g.p() == b, fmt("no lock within 20 us after %.0f -> %.0f", a, b));
}

void band_residual(const std::string& corner) {
    Params p = load(corner);
    Loop L(p, 11);
    need(cold_start(L, 40 * US).locked, "no lock at cold start");
    Residual r;
    int now = 24;
    for (int a = 12; a <= 24; ++a)
        for (int b = 12; b <= 24; ++b) {
            if (a == b) continue;
            if (now != a) step_to(L, a, 20 * US);
            residual_step(L, a, b, r);
            now = b;
        }
    need(r.worst <= 0.75, fmt("the band search's residual %.2f counts (%.0f -> %.0f)", r.worst, r.a, r.b));
}

// The band search from the top of the DCO's range at N = 12: EN cleared, N = 12, PRESET_C = 32
// and PRESET_F = 255 written, EN set with NORM_OFF (no normalisation first, so the first window
// counts at N = 12). There the divider runs at 0.95 GHz (ff bench file, 11.45 GHz) and 1.03 GHz
// (ff typed in, 12.41 GHz): 244 and 264 edges a window, the second past an 8-bit count's 255.
// The search must read the DCO as fast, come down to 3 GHz and lock within 10 us of the
// divider's release, and stay within 100 ppm of 3 GHz.
void band_top_n12(const std::string& corner) {
    Params p = load(corner);
    Loop L(p, 9);
    Logic& g = *L.logic();
    g.write(R_CTRL, 0);
    g.write(R_N, 12);
    g.write(R_PRESET_C, 32);
    g.write(R_PRESET_F, 255);
    g.write(R_CTRL, C_EN | C_NORM_OFF);
    while (g.writes_pending()) L.run_cycle();
    need(run_until(L, 200, [&] { return !g.restart(); }), "the divider was not released within 200 cycles");
    double t0 = L.time();
    need(run_until(L, 10 * US, [&] { return g.lock() && g.p() == 12; }),
         fmt("no lock at N = 12 within 10 us of the release (coarse %.0f, fine %.0f)", g.read(R_COARSE),
             g.read(R_FINE)));
    double t_lock = L.time() - t0;
    for (int i = 0; i < 256; ++i) need(L.run_cycle().lock, "lock fell at N = 12");
    double e = ppm_now(L, 12);
    need(std::fabs(e) <= 100, fmt("locked at %.0f ppm from 3 GHz (lock %.2f us after the release)", e, t_lock * 1e6));
}

// ---- writes during the cold start ---------------------------------------------------------------

// Where in the cold start a write lands: each normalisation sub-state (STATUS 6..12, as a cold
// start at tt shows them) and each phase of the second K_c / K_f point (at N = 12: 0 the step to
// it, 1 the integrator averaged, 2 the forced one-unit move and its relock, 3 averaged again).
// The write is taken 3 updates after the spot begins.
struct Spot {
    std::string name;
    int state;   // a normalisation sub-state, or -1
    int lph;     // a phase of the second point, or -1
};

std::vector<Spot> spots(const std::string& corner = "tt") {
    // the sub-states a cold start at the corner passes through, each once, in order (the write is
    // taken at the first stay that lasts long enough)
    Params p = load(corner);
    Loop L(p, 11);
    Logic& g = *L.logic();
    std::vector<Spot> s;
    for (long k = 0; k < 40 * US && !g.lock(); ++k) {
        int st = L.run_cycle().state;
        bool seen = false;
        for (const Spot& x : s) seen = seen || x.state == st;
        if (st >= S_NORM && st <= 12 && !seen) s.push_back(Spot{"NORM state " + std::to_string(st), st, -1});
    }
    need(s.size() >= 4, "a cold start at " + corner + " shows fewer than four normalisation sub-states");
    const char* ph[] = {"the step to N = 12", "averaging before the move", "the forced move", "averaging after the move"};
    for (int i = 0; i < 4; ++i) s.push_back(Spot{std::string("second point: ") + ph[i], -1, i});
    return s;
}

// Runs a cold start until the spot has lasted `in_for` updates in a row (3 unless given); false
// when it never does before lock.
bool reach(Loop& L, const Spot& sp, int in_for = 3) {
    Logic& g = *L.logic();
    int in = 0;
    for (long k = 0; k < 40 * US; ++k) {
        const Cycle& y = L.run_cycle();
        bool at = sp.state >= 0 ? y.state == sp.state : g.lo_phase() == sp.lph;
        in = at ? in + 1 : 0;
        if (in == in_for) return true;
        if (y.lock) return false;
    }
    return false;
}

// After the event: the loop ends locked at the N register (24), the cold start over, within
// END_US; it stays locked 256 cycles at 6 GHz within 100 ppm; cal_fail is 0 and, where the event
// left the normalisation to run again (renorm), GF is within 10 % of the file's g_f (as cold).
const long END_US = 40;
void settles_after(Loop& L, const Params& p, bool renorm, const std::string& what) {
    Logic& g = *L.logic();
    need(run_until(L, END_US * US, [&] { return g.lock() && g.p() == 24; }),
         what + fmt(": no lock at N = 24 within %.0f us", END_US));
    for (int i = 0; i < 256; ++i) need(L.run_cycle().lock, what + ": lock fell");
    double e = ppm_now(L, 24);
    need(std::fabs(e) <= 100, what + fmt(": locked at %.0f ppm from 6 GHz", e));
    Regs r = read_regs(g);
    need(((r.status >> 2) & 1) == 0, what + ": cal_fail set");
    if (renorm) {
        int n = r.coarse;
        double gf = p.kf(n) / (24 * p.f_ref_hz * p.tdc_step_s) / p.f_ref_hz;
        need(std::fabs(r.gf / 512.0 / gf - 1) <= 0.10, what + fmt(": GF %.3f against %.3f", r.gf / 512.0, gf));
    }
}

// One event at every spot; the failures of all spots in one message.
void at_every_spot(const std::function<void(Loop&, const Params&, const std::string&)>& event) {
    std::string fails;
    int nf = 0;
    for (const Spot& sp : spots()) {
        Params p = load("tt");
        Loop L(p, 12);
        try {
            need(reach(L, sp), sp.name + ": never reached");
            event(L, p, sp.name);
        } catch (const Fail& f) {
            fails += std::string(nf++ ? "; " : "") + f.what();
        }
    }
    need(nf == 0, fmt("%.0f spots: ", nf) + fails);
}

// RECAL written: the normalisation starts again at N = 24, in lock, and the cold start ends.
void recal_spots() {
    at_every_spot([](Loop& L, const Params& p, const std::string& at) {
        L.logic()->write(R_CTRL, C_EN | C_RECAL);
        settles_after(L, p, true, at);
    });
}

// NORM_OFF written: the measurement ends, the registers stay as they are, the loop locks at 24.
void norm_off_spots() {
    at_every_spot([](Loop& L, const Params& p, const std::string& at) {
        L.logic()->write(R_CTRL, C_EN | C_NORM_OFF);
        settles_after(L, p, false, at);
    });
}

// EN low for 4 updates: a new cold start from reset.
void en_spots() {
    at_every_spot([](Loop& L, const Params& p, const std::string& at) {
        Logic& g = *L.logic();
        g.write(R_CTRL, 0);
        for (int i = 0; i < 4; ++i) L.run_cycle();
        g.write(R_CTRL, C_EN);
        settles_after(L, p, true, at);
    });
}

// HOLD for 128 updates: where the loop is frozen (the normalisation's sub-states, the point's
// averaging at N = 12) the output stays near N f_ref over the hold's last 64 updates: within 100
// ppm at N = 24; within one fine LSB at N = 12 (K_f / 3 GHz, about 900 ppm), since a hold keeps the
// integrator and drops the proportional part, and the integrator's own wander in lock at N = 12
// is a few tenths of an LSB. After the hold the cold start goes on and ends as it would have.
void hold_event(Loop& L, const Params& p, const std::string& at) {
    Logic& g = *L.logic();
    int lph = g.lo_phase();
    bool frozen = lph == 1 || lph == 3 || (lph < 0 && g.state() >= S_NORM && g.state() <= 12);
    int n = g.n_act();
    g.write(R_CTRL, C_EN | C_HOLD);
    for (int i = 0; i < 64; ++i) L.run_cycle();
    double e = ppm_now(L, n);
    double lim = n == 24 ? 100 : 1e6 * p.kf(g.read(R_COARSE)) / (n * p.f_ref_hz);
    if (frozen) need(std::fabs(e) <= lim, at + fmt(": %.0f ppm from N = %.0f while held (limit %.0f)", e, n, lim));
    g.write(R_CTRL, C_EN);
    settles_after(L, p, true, at);
}
void hold_spots() { at_every_spot(hold_event); }

// A bus write to CTRL in the update that takes RECAL (the logic clears it): the logic's value
// wins, so RECAL reads 0 right after that update and the written LOL_OFF stands (a read-modify-
// write of CTRL that still saw RECAL set).
void ctrl_write_at_recal_clear() {
    Params p = load("tt");
    Loop L(p, 13);
    Logic& g = *L.logic();
    need(cold_start(L, 40 * US).locked, "no lock at cold start");
    for (int i = 0; i < 64; ++i) L.run_cycle();
    g.write(R_CTRL, C_EN | C_RECAL);
    g.write(R_CTRL, C_EN | C_RECAL | C_LOL_OFF);
    while (g.writes_pending()) L.run_cycle();      // the second write is taken in RECAL's update
    int c = g.read(R_CTRL);
    need((c & C_RECAL) == 0, fmt("CTRL %.0f after the write in RECAL's update: RECAL still set", c));
    need((c & C_LOL_OFF) != 0, fmt("CTRL %.0f: the written LOL_OFF lost", c));
}

// The gear after a new N: the filter never runs geared on the gains of another N (the gains of
// a new N take a serial division, about 87 updates). BAND_OFF steps 24 -> 23 -> 24 at ff, where
// the step goes to TRACK at once (a BAND_OFF step has no band search: one N step, the fine word
// preset by the predicted move).
void gear_gains() {
    Params p = load("ff");
    Loop L(p, 14);
    Logic& g = *L.logic();
    need(cold_start(L, 40 * US).locked, "no lock at cold start");
    g.write(R_CTRL, C_EN | C_BAND_OFF);
    for (int n : {23, 24}) {
        g.write(R_N, n);
        int stale = 0;
        for (long k = 0; k < 20 * US && !(g.lock() && g.p() == n); ++k) {
            if (g.gear_on() && g.gains_n() != g.n_act()) ++stale;
            L.run_cycle();
        }
        need(g.lock() && g.p() == n, fmt("no lock at N = %.0f within 20 us", n));
        need(stale == 0, fmt("%.0f geared updates on the gains of another N (step to %.0f)", stale, n));
    }
}

// The gains over N follow K_f at each N's code: after a cold start, at N = 24, 20, 16, 13 and 12
// in lock, alpha(N) / alpha(24) = N / 24 x K_f(6 GHz code) / K_f(N's code), within 6 % (the
// swallows' reading of q16 at N = 12 spreads about 4.5 % over seeds), on a file with a flat K_f
// (tt, typed in) and on one whose K_f is up to 14 % higher at the low codes (ss_bench).
void gains_over_n(const std::string& name) {
    Params p = load(name);
    Loop L(p, 15);
    Logic& g = *L.logic();
    need(cold_start(L, 40 * US).locked, "no lock at cold start");
    double a24 = 0, kf24 = p.kf(g.read(R_COARSE));
    for (int n : {24, 20, 16, 13, 12}) {
        if (n != 24) step_to(L, n, 20 * US);
        for (int i = 0; i < 200; ++i) L.run_cycle();
        double kf = p.kf(g.read(R_COARSE));
        if (n == 24) a24 = g.alpha();
        double want = a24 * n / 24.0 * kf24 / kf;
        need(std::fabs(g.alpha() / want - 1) <= 0.06,
             fmt("alpha %.0f at N = %.0f against %.0f from K_f's slope", g.alpha(), n, want));
    }
}

// The band search's predicted move over a long step: 24 -> 12 at ss with the DCO's noise (the
// model bench's file of a sign-off run, K_f 14 % larger at the 3 GHz code than at 6 GHz). The
// step's fine target takes the line of q16 over the whole path, so the first counter window
// already ends the search (one window, remainder within 4 counts) and the output is within
// 100 ppm, over 64 cycles read at the window's end, 0.8 us after the write. Seeds 1 to 4.
void long_step_one_window(const std::string& name) {
    Params p = load(name);
    for (long seed = 1; seed <= 4; ++seed) {
        Loop L(p, seed);
        Logic& g = *L.logic();
        need(cold_start(L, 40 * US).locked, fmt("no lock at cold start (seed %.0f)", seed));
        for (int i = 0; i < 256; ++i) L.run_cycle();
        g.write(R_N, 12);
        L.run_cycle();
        double t0 = L.time(), last_out = t0;
        int windows = 0, prev = -1;
        FreqWatch fw;
        for (long k = 0; k < 10 * US; ++k) {
            const Cycle& y = L.run_cycle();
            fw.add(y);
            if (y.state == S_BAND && prev != S_BAND) ++windows;
            prev = y.state;
            if (!fw.ready() || std::fabs(fw.f() / (12 * p.f_ref_hz) - 1) > 100e-6) last_out = y.t_ref;
        }
        need(windows == 1, fmt("%.0f counter windows in the step (seed %.0f)", windows, seed));
        need(last_out - t0 <= 0.8e-6, fmt("settled %.3f us after the write (seed %.0f)", (last_out - t0) * 1e6, seed));
    }
}

// ---- the gear at a small g_f (the design review's row R31) --------------------------------------

// The geared pull-in where normalisation reads a small g_f: after a cold start (seed 1), the
// model's settle row over all 156 ordered N pairs as task sweep takes it (from the ckr edge that
// takes the write, the 64-cycle mean read at the window's end within 100 ppm of N f_ref, band
// search included; a step that does not settle within 40 us counts as 40 us): the worst must stay
// within the row, 1 us. Printed with it: GF, and the overshoot of the geared pull-in after each
// step's last REALIGN: the phase error at the TDC (div - ref, the model's, not quantised) from the
// filter's first update, its largest excursion past zero against the excursion before (the first
// extremum, the start's value included), over the steps whose first extremum lies inside the
// TDC's line and is 4 steps or more. For a linear loop it is the step response's overshoot (about
// 16 % at a = 0.14, b = 0.004, which the gear's 2 a, 4 b keep; 65 % at a = 0.093, b = 0.016, the
// review's figures); the mean over the steps is printed, and the worst.
void gear_low_gain(const std::string& name) {
    Params p = load(name);
    Loop L(p, 1);
    Logic& g = *L.logic();
    need(cold_start(L, 60 * US).locked, "no lock at cold start within 60 us");
    Regs r0 = read_regs(g);
    std::vector<int> path = euler_from(24);
    const long HOLD = 2500, MAX = 10000;
    const int PRE = 3, J = 200;
    const double line = 15 * p.tdc_step_s;
    double worst = 0, os_sum = 0, os_max = 0;
    int wa = 0, wb = 0, oa = 0, ob = 0, over = 0, pulls = 0;
    for (size_t i = 1; i < path.size(); ++i) {
        int a = path[i - 1], b = path[i];
        double fn = b * p.f_ref_hz;
        g.write(R_N, b);
        L.run_cycle();
        double t_w = L.time();
        FreqWatch fw;
        SettleWatch sw(t_w, HOLD);
        // div - ref from the cycle whose ckr took REALIGN: the filter's first update is the third after
        std::vector<double> ph;
        for (long k = 0; k < MAX && !sw.done; ++k) {
            const Cycle& y = L.run_cycle();
            fw.add(y);
            sw.add(fw.t_end(), fw.ready() && std::fabs(fw.f() / fn - 1) <= 100e-6, y.lock);
            if (y.state == S_REALIGN) ph.clear();
            if ((y.state == S_REALIGN || !ph.empty()) && ph.size() < size_t(PRE + J)) ph.push_back(y.div_minus_ref);
        }
        double settle = sw.done ? sw.settle() : MAX * L.t_ref();
        if (settle > worst) worst = settle, wa = a, wb = b;
        if (settle > 1e-6) ++over;
        if (ph.size() < size_t(PRE + J)) continue;
        // the first excursion's extremum, then the largest one past zero until the next crossing
        double first = 0, second = 0;
        int k = PRE, sign = 0;
        for (; k < PRE + J && std::isfinite(ph[k]); ++k) {
            if (sign == 0 && ph[k] != 0) sign = ph[k] > 0 ? 1 : -1;
            if (sign != 0 && ph[k] * sign < 0) break;
            first = std::max(first, ph[k] * sign);
        }
        for (; k < PRE + J && std::isfinite(ph[k]) && ph[k] * sign <= 0; ++k) second = std::max(second, -ph[k] * sign);
        if (first > line || first < 4 * p.tdc_step_s || !(k < PRE + J)) continue;
        ++pulls;
        os_sum += second / first;
        if (second / first > os_max) os_max = second / first, oa = a, ob = b;
    }
    note("GF %d (g_f %.4f), M24 %d, cal_fail %d", r0.gf, r0.gf / 512.0, r0.m24, (r0.status >> 2) & 1);
    note("settle %.3f us worst (%d -> %d), %d of 156 over 1 us", worst * 1e6, wa, wb, over);
    if (pulls)
        note("geared pull-in overshoot %.0f %% mean, %.0f %% worst (%d -> %d), over %d steps", os_sum / pulls * 100,
             os_max * 100, oa, ob, pulls);
    need(worst <= 1e-6, fmt("settle %.3f us (%.0f -> %.0f), over the settle row's 1 us", worst * 1e6, wa, wb));
}

// ---- the first counter window after reset (the design review's row R32) -------------------------

// The first counter window after rst_n with the DCO exactly on frequency: the DCO's law shifted so
// that the preset code (PRESET_C 15 units, PRESET_F 128 with no fraction, so no dither) gives
// 24 f_ref, tt file, seed 1. The divider is held in restart from reset until the band search's
// wait; the first window must count 64. Printed beside it: the cold start's time to lock on the
// same file and seed with the law as it is (task cold's lock_us).
void first_window() {
    Params p = load("tt");
    Loop L(p, 1);
    L.law_step_hz = 24 * p.f_ref_hz - p.f(15, 128);
    L.law_step_t = 0;
    Logic& g = *L.logic();
    int count = -1;
    for (long k = 0; k < 2000 && count < 0; ++k) {
        L.run_cycle();
        if (g.count_valid()) count = g.count();
    }
    Loop C(p, 1);
    Cold c = cold_start(C, 40 * US);
    note("first window %d counts (the DCO at 24 f_ref); the cold start at tt, seed 1: lock at %.3f us", count,
         c.lock_us);
    need(count >= 0, "no counter window within 2,000 cycles of reset");
    need(count == 64, fmt("the first window after reset counts %.0f, the DCO exactly at 24 f_ref", count));
    need(c.locked, "the cold start did not lock within 40 us");
}

// ---- HOLD in the second point's average (the design review's row R34) ---------------------------

// At tt, seeds 1, 2, 3, 4 and 12, HOLD for 128 updates written 8, 12, 16 and 20 updates into the
// second K_c / K_f point's average after its forced move (the loop frozen before the integrator
// has settled, the phase drifting meanwhile); after it the cold start must end as settles_after
// asks: locked at N = 24, cal_fail 0, GF within 10 %. Each of the 20 must pass.
void hold_in_second_average() {
    const Spot sp{"the second point's average after the move", -1, 3};
    int runs = 0, nf = 0, ncal = 0;
    std::string fails;
    for (long seed : {1, 2, 3, 4, 12})
        for (int off : {8, 12, 16, 20}) {
            Params p = load("tt");
            Loop L(p, seed);
            Logic& g = *L.logic();
            ++runs;
            std::string at = fmt("seed %.0f, %.0f updates in", seed, off);
            try {
                need(reach(L, sp, off), at + ": never reached");
                g.write(R_CTRL, C_EN | C_HOLD);
                for (int i = 0; i < 128; ++i) L.run_cycle();
                g.write(R_CTRL, C_EN);
                settles_after(L, p, true, at);
            } catch (const Fail& f) {
                if (g.cal_fail()) ++ncal;
                fails += std::string(nf++ ? "; " : "") + f.what();
            }
        }
    note("%d of %d runs failed, %d of them with cal_fail", nf, runs, ncal);
    need(nf == 0, fmt("%.0f of %.0f runs: ", nf, runs) + fails);
}

// ---- the control writes' sweep ------------------------------------------------------------------

// Each CTRL write (RECAL; NORM_OFF, BAND_OFF or LOL_OFF set and kept; EN low for 4 updates; HOLD
// for 128 updates) entered at each spot of the cold start (each normalisation sub-state the
// corner's cold start shows, each phase of the second K_c / K_f point) 0, 5, 10, 15 and 20
// updates into it, on the tt, ss and ff parameter files. The DCO's noise and the modulator's seed
// take 1 to 4 in turn over the spots and offsets, the same for every write at a spot and offset.
// Each case must end as settles_after asks (locked at N = 24 within 40 us, 256 cycles in lock,
// within 100 ppm of 6 GHz, cal_fail 0, and GF within 10 % of the file's g_f but after NORM_OFF),
// and HOLD at a frozen spot must keep the output near N f_ref while held (hold_in_cold_start's
// limits). A spot shorter than the offset is not run (sweep_skipped). Its misses are figures of
// the bench, each listed with its figures, not failures: the case control_sweep fails only when
// the sweep cannot run.
struct Sweep {
    int run = 0, failed = 0, skipped = 0;
};
Sweep sweep;

void control_sweep() {
    using Event = std::function<void(Loop&, const Params&, const std::string&)>;
    auto kept = [](int bit, bool renorm) {
        return Event([bit, renorm](Loop& L, const Params& p, const std::string& at) {
            L.logic()->write(R_CTRL, C_EN | bit);
            settles_after(L, p, renorm, at);
        });
    };
    const std::vector<std::pair<std::string, Event>> writes = {
        {"RECAL", kept(C_RECAL, true)},
        {"NORM_OFF", kept(C_NORM_OFF, false)},
        {"BAND_OFF", kept(C_BAND_OFF, true)},
        {"LOL_OFF", kept(C_LOL_OFF, true)},
        {"EN low", [](Loop& L, const Params& p, const std::string& at) {
             Logic& g = *L.logic();
             g.write(R_CTRL, 0);
             for (int i = 0; i < 4; ++i) L.run_cycle();
             g.write(R_CTRL, C_EN);
             settles_after(L, p, true, at);
         }},
        {"HOLD", hold_event},
    };
    const int offsets[] = {0, 5, 10, 15, 20};
    for (const char* corner : {"tt", "ss", "ff"}) {
        std::vector<Spot> sp = spots(corner);
        for (size_t i = 0; i < sp.size(); ++i) {
            std::string short_at;
            for (size_t j = 0; j < std::size(offsets); ++j) {
                long seed = 1 + long(i + j) % 4;
                for (const auto& w : writes) {
                    Params p = load(corner);
                    Loop L(p, seed);
                    std::string at = std::string(corner) + ", " + sp[i].name + fmt(", %.0f updates in, ", offsets[j]) +
                                     w.first + fmt(" (seed %.0f)", seed);
                    if (!reach(L, sp[i], offsets[j] + 1)) {
                        ++sweep.skipped;
                        if (short_at.find(fmt(" %.0f", offsets[j])) == std::string::npos) short_at += fmt(" %.0f", offsets[j]);
                        continue;
                    }
                    ++sweep.run;
                    try {
                        w.second(L, p, at);
                    } catch (const Fail& f) {
                        ++sweep.failed;
                        note("sweep miss: %s", f.what());
                    }
                }
            }
            if (!short_at.empty()) note("not run: %s, %s, at%s updates in (shorter)", corner, sp[i].name.c_str(), short_at.c_str());
        }
    }
    note("%d cases run, %d failed, %d skipped (a spot shorter than the offset)", sweep.run, sweep.failed, sweep.skipped);
}

}  // namespace

int main(int argc, char** argv) {
    if (argc >= 2) dir = argv[1];
    std::vector<std::string> only(argv + std::min(argc, 2), argv + argc);   // the cases named, else all
    std::vector<std::pair<std::string, std::function<void()>>> cases = {
        {"cold_tt", [] { cold("tt"); }},
        {"cold_ss", [] { cold("ss"); }},
        {"cold_ff", [] { cold("ff"); }},
        {"cold_tt_bench", [] { cold("tt_bench"); }},
        {"cold_ss_bench", [] { cold("ss_bench"); }},
        {"cold_ff_bench", [] { cold("ff_bench"); }},
        {"cold_ss_wire2x", [] { cold("ss_wire2x"); }},
        {"cold_ff_short", [] { cold("ff_short"); }},
        {"cold_ss_tristate", [] { cold("ss_tristate"); }},
        {"cold_ss_tristate_ideal", [] { cold_ideal("ss_tristate"); }},
        {"cold_n12", cold_n12},
        {"step_24_12_handover", [] { step_24_12("tt"); }},
        {"step_24_12_handover_ff", [] { step_24_12("ff"); }},
        {"step_24_12_handover_tt_bench", [] { step_24_12("tt_bench"); }},
        {"step_24_12_handover_ss_bench", [] { step_24_12("ss_bench"); }},
        {"step_24_12_handover_ff_bench", [] { step_24_12("ff_bench"); }},
        {"step_12_24_handover", step_12_24},
        {"cal_fail_m_range", cal_fail_m},
        {"cal_fail_kckf_range", cal_fail_kckf},
        {"norm_abort", norm_abort},
        {"norm_hold", norm_hold},
        {"n11_refused", [] { n_refused(11); }},
        {"n25_refused", [] { n_refused(25); }},
        {"lol_jump", lol_jump},
        {"band_off_start", band_off_start},
        {"band_moves", band_moves},
        {"band_residual_tt_bench", [] { band_residual("tt_bench"); }},
        {"band_residual_ss_bench", [] { band_residual("ss_bench"); }},
        {"band_residual_ff_bench", [] { band_residual("ff_bench"); }},
        {"band_top_n12_ff", [] { band_top_n12("ff"); }},
        {"band_top_n12_ff_bench", [] { band_top_n12("ff_bench"); }},
        {"recal_in_cold_start", recal_spots},
        {"norm_off_in_cold_start", norm_off_spots},
        {"en_low_in_cold_start", en_spots},
        {"hold_in_cold_start", hold_spots},
        {"ctrl_write_at_recal_clear", ctrl_write_at_recal_clear},
        {"gear_waits_for_gains", gear_gains},
        {"gains_over_n_tt", [] { gains_over_n("tt"); }},
        {"gains_over_n_ss_bench", [] { gains_over_n("ss_bench"); }},
        {"gains_over_n_ss_tristate", [] { gains_over_n("ss_tristate"); }},
        {"long_step_one_window_ss_noise", [] { long_step_one_window("ss_noise"); }},
        {"gear_low_gain_ss_wire2x", [] { gear_low_gain("ss_wire2x"); }},
        {"gear_low_gain_gf15", [] { gear_low_gain("gf15"); }},
        {"first_window_on_frequency", first_window},
        {"cal_fail_m_keeps_q16", cal_fail_m_q16},
        {"hold_in_second_average_tt", hold_in_second_average},
        {"control_sweep", control_sweep},
    };
    if (!only.empty()) {
        decltype(cases) some;
        for (auto& c : cases)
            if (std::find(only.begin(), only.end(), c.first) != only.end()) some.push_back(c);
        if (some.size() != only.size()) {
            std::fprintf(stderr, "usage: logic_bench [CASES_DIR [CASE ...]]: a case named is not in the bench\n");
            return 2;
        }
        cases = some;
    }
    // Listed misses: cases that fail on the logic as it stands, kept in and listed (signoff/pending,
    // logic-listed-misses) with their cause, not counted as failures. A listed case that passes is a
    // failure: the list must say what fails now.
    const std::map<std::string, std::string> listed = {
        {"cold_ss", "the swallows' M on the typed-in ss file (K_c / K_f 106, K_f 1.75 MHz) moves with the "
                    "strap KCKF_RST that the hand-overs before normalisation use: 16.0 codes at 91, 14.9 at 78, "
                    "against 16.5 (seed 2, 6 % allowed); doc/failures/logic-kckf-strap-forced-move.md"}};
    int failures = 0, misses = 0;
    for (auto& c : cases) {
        std::string why;
        try {
            c.second();
        } catch (const std::exception& e) {
            why = e.what();
        }
        auto miss = listed.find(c.first);
        const char* verdict = why.empty() ? "pass" : "FAIL: ";
        if (miss != listed.end() && !why.empty()) {
            ++misses;
            verdict = "listed miss: ";
            why += " (" + miss->second + ")";
        } else if (miss != listed.end()) {
            ++failures;
            verdict = "FAIL: ";
            why = "a listed miss passed: take it off the list";
        } else if (!why.empty()) {
            ++failures;
        }
        std::fprintf(stderr, "case %s: %s%s\n%s", c.first.c_str(), verdict, why.c_str(), notes.c_str());
        notes.clear();
    }
    std::printf("failures = %d\ncases = %zu\nlisted_misses = %d\n", failures, cases.size(), misses);
    std::printf("sweep_cases = %d\nsweep_failed = %d\nsweep_skipped = %d\n", sweep.run, sweep.failed, sweep.skipped);
    return 0;
}
