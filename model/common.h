// Pieces shared by the model's tasks and the logic's bench: codes, the windowed output frequency,
// the cold start and the register read-back.
#pragma once
#include <vector>

#include "loop.h"
#include "params.h"

// A code with `units` matrix units on (rows filled from row 0, columns from col 0) and fine word f.
Code code_of(int units, int fine);

// The coarse code whose fine word for f lies nearest the middle of the fine row (*fine: that word).
int code_for(const Params& p, double f, double* fine);

// K_c / K_f in fine LSBs at coarse n and fine m: the mean of the fine moves that keep f over one
// unit up and one unit down.
double kckf_at(const Params& p, int n, double m);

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
//   W = 64 cycles (256 ns). A short window reads the modulator and the loop's own wander: the
//   dither unit toggles the fine row by one LSB a cycle (about 440 ppm of 6 GHz at typical K_f,
//   twice that of 3 GHz) and each TDC code moves the proportional path; both are bounded in
//   phase, so the error falls as 1 / W. Locked for 80 us (the tt, ss and ff test files with the
//   DCO's noise and the three bench files without, N = 24 and 12, seeds 1 to 4, each its own
//   dither), the largest error read 99 ppm over 32 cycles, 84 over 40, 75 over 48, 59 over 56 and
//   54 over 64 (the bench files alone: 71, 63, 57, 53, 43): 64 is the shortest window that keeps
//   the locked loop near half the 100 ppm band, so that its own wander does not set the reading.
//   A 100 ppm error of the loop's settling lasts far longer than 256 ns (its bandwidth is 10 MHz),
//   so the window does not hide one.
// Settling is read at the window's end: the time from which the averaged frequency stays inside
// the band (the window's centre would credit the loop with half a window it has not yet spent).
const int W_AVG = 64;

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
    double t_end() const { return t.back(); }
};

// Cold start from reset (the logic's reset value of CTRL starts it), until lock rises.
struct Cold {
    bool locked = false;
    double lock_us = 0;
    int n_norm = -1;       // coarse code seen while normalising (or at lock)
    double m_norm = 0;     // mean fine word there
};

Cold cold_start(Loop& L, long max_cycles);

// The settling of one step: settle() is from t0 to the last time given as outside the band;
// done once inside for `hold` calls in a row with lock high.
struct SettleWatch {
    double t0, last_out;
    long hold, in_band = 0;
    bool done = false;
    SettleWatch(double t, long h) : t0(t), last_out(t), hold(h) {}
    void add(double t, bool ok, bool lock) {
        if (!ok) {
            last_out = t;
            in_band = 0;
        } else if (++in_band >= hold && lock) {
            done = true;
        }
    }
    double settle() const { return last_out - t0; }
};

// An Euler circuit of the complete directed graph on N = 12..24 from `start`: every ordered pair
// once (157 values, 156 steps).
std::vector<int> euler_from(int start);

// The logic's registers in their units
struct Regs {
    int status, coarse, fine, m24, gf, kckf, n;
};
Regs read_regs(Logic& g);

// GF (1/512, 9 bits) and M24 (1/8 code, 9 bits) written as the bus takes them: the low byte, then
// bit 8 at its own address.
void write_gf(Logic& g, int gf);
void write_m24(Logic& g, int m24);
