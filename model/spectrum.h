// Phase spectra of a sampled time error: the jitter integrator, tones and the loop's transfer.
#pragma once
#include <complex>
#include <vector>

void fft(std::vector<std::complex<double>>& a);   // in place, size a power of 2

// One-sided PSD (s^2/Hz) of a time error x (s) sampled at fs, by Welch's method (Hann window, half
// overlap, segments of seg samples) on its first difference, divided back by |1 - e^(-j w)|^2:
// a free-running oscillator's random walk has no finite PSD of its own to window.
struct Psd {
    std::vector<double> f, s;
};
Psd time_error_psd(const std::vector<double>& x, double fs, int seg);

// rms time error (s) from f1 to f2 (the PSD's bins inside, trapezoids)
double integrate_jitter(const Psd& p, double f1, double f2);

// Single-sideband phase noise (dBc/Hz) of a carrier f_c with that time error PSD at offset f:
// L(f) = (2 pi f_c)^2 S_x(f) / 2, the mean over the bins within a factor 2^(1/4) of f, each
// bin weighted by (f_bin / f)^2 (a 1/f^2 slope reads the same across the band)
double phase_noise_dbc(const Psd& p, double f_c, double f);

// The largest tone (dBc at carrier f_c) of a time error x sampled at fs between f_lo and f_hi,
// away from f_ref's multiples: a Blackman-Harris window, the peak bin's power summed over the
// window's main lobe. Returns the tone's frequency in *f_tone.
double largest_tone_dbc(const std::vector<double>& x, double fs, double f_c, double f_lo, double f_hi,
                        double* f_tone);
