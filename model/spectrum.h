// Phase spectra of a sampled time error: the jitter integrator, tones and the loop's transfer.
#pragma once
#include <complex>
#include <utility>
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

// Spectral lines of a time error x (s) sampled at fs, on a carrier f_c: the record's mean and
// straight line removed, a Blackman-Harris window, one transform of the largest power-of-2 length.
// line_dbc: the power within +-half of f_line, less the floor there (the median bin 2 to 8 half-
// widths away, times the bins in the band), as the single sideband of a phase modulation, dBc:
// a sine of amplitude A in x gives 20 log(2 pi f_c A / 2).
class LineSpectrum {
public:
    LineSpectrum(const std::vector<double>& x, double fs);
    double line_dbc(double f_c, double f_line, double half) const;
    // the `count` largest lines between f1 and f2, largest first, as (f_line, dBc): each the bin
    // that is the largest within +-half of it, read by line_dbc with that half; a line within
    // 2 half of a larger one is its skirt and not counted
    std::vector<std::pair<double, double>> largest_lines(double f_c, double f1, double f2, double half,
                                                         int count) const;
    double bin_hz() const { return fs_ / n_; }
private:
    double fs_, w2_;
    size_t n_;
    std::vector<double> p_;   // |X_k|^2, k = 0 .. n/2
};
