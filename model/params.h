// The loop model's parameter file: the blocks' fitted figures at one corner, `key = value ...`.
#pragma once
#include <string>
#include <vector>

struct Params {
    std::string corner;
    double f_ref_hz = 0;
    int units = 0;                     // coarse matrix units
    std::vector<double> dco_f0_hz;     // f(n, fine 0) = a0 + a1 n + a2 n^2 + a3 n^3
    std::vector<double> dco_kf_n;      // coarse codes where K_f was measured
    std::vector<double> dco_kf_hz;     // K_f there, the chord fine 0 -> 255; linear between, held beyond
    std::vector<double> shape_n;       // coarse codes where the fine row's shape was measured (dco_shape_n)
    std::vector<double> shape_m;       // its fine codes, 0 first and 255 last (dco_shape_m)
    std::vector<std::vector<double>> shape_g;  // g(m) = (f(m) - f(0)) / (f(255) - f(0)), a row a code;
                                       // empty: the row linear, g = m / 255
    int span_lo = 0, span_hi = 0;      // coarse codes the law was fitted over (dco_span_n): the loop refuses others
    double code_delay_s = 0;           // ckr rising edge to the DCO's new frequency
    double div_delay_s = 0;            // DCO edge to div edge
    double div_restart_frac = 0;       // first div edge after restart against ref, in T_dco
    double tdc_step_s = 0;
    double tdc_zero_code = 0;          // ones at zero phase error
    double tdc_offset_s = 0;           // added to div - ref before quantising
    std::vector<double> tdc_thresholds_s;  // measured: tap k reads 1 when div - ref + offset > th[k];
                                       // 32 ascending (s), or empty: the uniform step / zero-code law
    bool dco_noise = false;            // false: dco_pn_dbc_1mhz = none
    double dco_pn_dbc_1mhz = 0;        // white-FM phase noise at 1 MHz offset, 6 GHz
    bool dco_flicker = false;          // false: dco_flicker_corner_hz = none
    double dco_flicker_corner_hz = 0;  // the 1/f^3 corner

    double f0(double n) const;         // DCO frequency at fine 0, n units on
    double kf(double n) const;         // fine gain at n units on, the chord fine 0 -> 255
    double g(double n, double m) const;    // the row's shape at n units and fine code m (0 .. 256)
    double kf_local(double n, double m) const;  // df/dm there (Hz a code)
    double fine_for(double n, double f) const;  // the fine code m (not clamped) with f(n, m) = f
    // f(n, m) = f0(n) + 255 K_f(n) g(n, m)
    double f(double n, double m) const { return f0(n) + kf(n) * 255 * g(n, m); }
};

// Reads and checks a parameter file; throws std::runtime_error naming the file, line and key on
// an unknown, repeated, missing or garbled key.
Params read_params(const std::string& path);
