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
//   twice that of 3 GHz) and each TDC code moves the proportional path. Locked for 80 us with the
//   DCO's noise (the tt, ss and ff test files, N = 24 and 12), the largest error read 117 to 172
//   ppm over 16 cycles, 61 to 98 over 32, 31 to 54 over 64 and 15 to 24 over 128: 64 is the
//   shortest window that leaves the locked loop clear of the 100 ppm band with margin. A 100 ppm
//   error of the loop's settling lasts far longer than 256 ns (its bandwidth is 10 MHz), so the
//   window does not hide one. The window's frequency is taken at its centre (a steady drift reads
//   right there); the settling time is known to +-128 ns.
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
    double t_centre() const {
        size_t n = ph.size() - 1;
        return (t[n] + t[n - W_AVG]) / 2;
    }
};

// Cold start from reset (the logic's reset value of CTRL starts it), until lock rises.
struct Cold {
    bool locked = false;
    double lock_us = 0;
    int n_norm = -1;       // coarse code seen while normalising (or at lock)
    double m_norm = 0;     // mean fine word there
};

Cold cold_start(Loop& L, long max_cycles);

// The logic's registers in their units
struct Regs {
    int status, coarse, fine, m24, gf, kckf, n;
};
Regs read_regs(Logic& g);

// GF (1/512, 9 bits) and M24 (1/8 code, 9 bits) written as the bus takes them: the low byte, then
// bit 8 at its own address.
void write_gf(Logic& g, int gf);
void write_m24(Logic& g, int m24);
