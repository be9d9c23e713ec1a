#include "common.h"

#include <algorithm>
#include <cmath>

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

int code_for(const Params& p, double f, double* fine) {
    int best = 0;
    double bm = 1e9;
    for (int n = 0; n <= p.units; ++n) {
        double m = p.fine_for(n, f);
        if (std::fabs(m - 128) < std::fabs(bm - 128)) {
            bm = m;
            best = n;
        }
    }
    if (fine) *fine = bm;
    return best;
}

double kckf_at(const Params& p, int n, double m) {
    auto ratio = [&](int a, int b) {   // a -> b = a + 1: the fine codes at b that one unit is worth
        return m - p.fine_for(b, p.f(a, m));
    };
    int up = std::min(n + 1, p.units), dn = std::max(n - 1, 0);
    double r1 = up > n ? ratio(n, up) : ratio(dn, n);
    double r2 = dn < n ? ratio(dn, n) : r1;
    return (r1 + r2) / 2;
}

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
Regs read_regs(Logic& g) {
    return Regs{g.read(R_STATUS), g.read(R_COARSE), g.read(R_FINE),
                g.read(R_M24) | (g.read(R_M24H) & 1) << 8, g.read(R_GF) | (g.read(R_GFH) & 1) << 8,
                g.read(R_KCKF), g.read(R_N)};
}


void write_gf(Logic& g, int gf) {
    g.write(R_GF, gf & 0xff);
    g.write(R_GFH, (gf >> 8) & 1);
}

void write_m24(Logic& g, int m24) {
    g.write(R_M24, m24 & 0xff);
    g.write(R_M24H, (m24 >> 8) & 1);
}
