#include "spectrum.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

void fft(std::vector<std::complex<double>>& a) {
    size_t n = a.size();
    if (n == 0 || (n & (n - 1))) throw std::runtime_error("fft: size not a power of 2");
    for (size_t i = 1, j = 0; i < n; ++i) {
        size_t bit = n >> 1;
        for (; j & bit; bit >>= 1) j ^= bit;
        j ^= bit;
        if (i < j) std::swap(a[i], a[j]);
    }
    for (size_t len = 2; len <= n; len <<= 1) {
        std::complex<double> w(std::cos(-2 * M_PI / len), std::sin(-2 * M_PI / len));
        for (size_t i = 0; i < n; i += len) {
            std::complex<double> u(1, 0);
            for (size_t k = 0; k < len / 2; ++k) {
                auto x = a[i + k], y = a[i + k + len / 2] * u;
                a[i + k] = x + y;
                a[i + k + len / 2] = x - y;
                u *= w;
            }
        }
    }
}

Psd time_error_psd(const std::vector<double>& x, double fs, int seg) {
    if (seg < 16 || (seg & (seg - 1))) throw std::runtime_error("psd: segment not a power of 2");
    if (x.size() < size_t(seg) + 1) throw std::runtime_error("psd: fewer samples than one segment");
    std::vector<double> y(x.size() - 1);
    for (size_t i = 0; i + 1 < x.size(); ++i) y[i] = x[i + 1] - x[i];
    std::vector<double> w(seg);
    double w2 = 0;
    for (int i = 0; i < seg; ++i) {
        w[i] = 0.5 - 0.5 * std::cos(2 * M_PI * i / seg);
        w2 += w[i] * w[i];
    }
    Psd p;
    p.f.resize(seg / 2);
    p.s.assign(seg / 2, 0.0);
    int count = 0;
    for (size_t start = 0; start + seg <= y.size(); start += seg / 2, ++count) {
        double mean = 0;
        for (int i = 0; i < seg; ++i) mean += y[start + i];
        mean /= seg;
        std::vector<std::complex<double>> a(seg);
        for (int i = 0; i < seg; ++i) a[i] = (y[start + i] - mean) * w[i];
        fft(a);
        for (int k = 1; k < seg / 2; ++k) p.s[k] += std::norm(a[k]);
    }
    for (int k = 0; k < seg / 2; ++k) {
        p.f[k] = k * fs / seg;
        double sy = 2 * p.s[k] / (count * fs * w2);   // one-sided PSD of the difference
        double d = 2 * std::sin(M_PI * p.f[k] / fs);
        p.s[k] = k == 0 ? 0 : sy / (d * d);
    }
    return p;
}

double integrate_jitter(const Psd& p, double f1, double f2) {
    if (f2 <= f1) throw std::runtime_error("jitter: empty band");
    double df = p.f[1] - p.f[0];
    if (f1 < p.f[1] || f2 > p.f.back() + df / 2)
        throw std::runtime_error("jitter: band outside the spectrum (segment too short or rate too low)");
    double sum = 0;
    for (size_t k = 1; k < p.f.size(); ++k)
        if (p.f[k] >= f1 - df / 2 && p.f[k] < f2 - df / 2) {
            double lo = std::max(p.f[k] - df / 2, f1), hi = std::min(p.f[k] + df / 2, f2);
            sum += p.s[k] * (hi - lo);
        }
    return std::sqrt(sum);
}

double phase_noise_dbc(const Psd& p, double f_c, double f) {
    double r = std::pow(2.0, 0.25), acc = 0;
    int n = 0;
    for (size_t k = 1; k < p.f.size(); ++k)
        if (p.f[k] >= f / r && p.f[k] <= f * r) {
            acc += p.s[k] * (p.f[k] / f) * (p.f[k] / f);
            ++n;
        }
    if (n == 0) throw std::runtime_error("phase noise: no bin near the offset");
    double s = acc / n;
    return 10 * std::log10(std::pow(2 * M_PI * f_c, 2) * s / 2);
}

LineSpectrum::LineSpectrum(const std::vector<double>& x, double fs) : fs_(fs), w2_(0) {
    n_ = 1;
    while (n_ * 2 <= x.size()) n_ *= 2;
    if (n_ < 1024) throw std::runtime_error("lines: fewer than 1024 samples");
    const double a0 = 0.35875, a1 = 0.48829, a2 = 0.14128, a3 = 0.01168;
    double mean = 0, ci = (n_ - 1) / 2.0, slope = 0, sxx = 0;
    for (size_t i = 0; i < n_; ++i) mean += x[i];
    mean /= n_;
    for (size_t i = 0; i < n_; ++i) {
        slope += (i - ci) * (x[i] - mean);
        sxx += (i - ci) * (i - ci);
    }
    slope /= sxx;
    std::vector<std::complex<double>> a(n_);
    for (size_t i = 0; i < n_; ++i) {
        double u = 2 * M_PI * i / n_;
        double w = a0 - a1 * std::cos(u) + a2 * std::cos(2 * u) - a3 * std::cos(3 * u);
        w2_ += w * w;
        a[i] = (x[i] - mean - slope * (i - ci)) * w;
    }
    fft(a);
    p_.resize(n_ / 2 + 1);
    for (size_t k = 0; k <= n_ / 2; ++k) p_[k] = std::norm(a[k]);
}

double LineSpectrum::line_dbc(double f_c, double f_line, double half) const {
    double df = fs_ / n_;
    auto bin = [&](double f) { return long(std::lround(f / df)); };
    long lo = bin(f_line - half), hi = bin(f_line + half);
    long far_lo = bin(f_line - 8 * half), far_hi = bin(f_line + 8 * half);
    if (lo < 1 || far_lo < 1 || far_hi > long(n_ / 2) || hi <= lo)
        throw std::runtime_error("lines: the band or its floor leaves the spectrum");
    double band = 0;
    for (long k = lo; k <= hi; ++k) band += p_[k];
    std::vector<double> floor;
    for (long k = far_lo; k <= far_hi; ++k)
        if (std::labs(k - bin(f_line)) >= 2 * (hi - lo) / 2 + 1) floor.push_back(p_[k]);
    std::sort(floor.begin(), floor.end());
    double fl = floor[floor.size() / 2] * (hi - lo + 1);
    double s = std::max(band - fl, band * 1e-6);
    double amp2 = 4 * s / (n_ * w2_);                 // (amplitude of x's sine)^2, s^2
    double theta = 2 * M_PI * f_c * std::sqrt(amp2);  // peak phase deviation, rad
    return 20 * std::log10(theta / 2);
}

std::vector<std::pair<double, double>> LineSpectrum::largest_lines(double f_c, double f1, double f2, double half,
                                                                   int count) const {
    double df = fs_ / n_;
    long w = std::max(1L, long(std::lround(half / df)));
    long lo = long(std::ceil(f1 / df)), hi = long(std::floor(f2 / df));
    if (lo < 1 || hi > long(n_ / 2) || hi <= lo || count < 1)
        throw std::runtime_error("lines: no band to search");
    std::vector<std::pair<double, double>> found;
    for (long k = lo; k <= hi; ++k) {
        bool peak = true;
        for (long j = std::max(1L, k - w); j <= std::min(long(n_ / 2), k + w) && peak; ++j)
            if (p_[j] > p_[k] || (p_[j] == p_[k] && j < k)) peak = false;
        if (peak) found.emplace_back(k * df, line_dbc(f_c, k * df, half));
    }
    std::sort(found.begin(), found.end(), [](const auto& a, const auto& b) { return a.second > b.second; });
    std::vector<std::pair<double, double>> kept;
    for (const auto& l : found) {
        bool skirt = false;
        for (const auto& k : kept) skirt = skirt || std::fabs(l.first - k.first) < 2 * half;
        if (!skirt) kept.push_back(l);
        if (int(kept.size()) == count) break;
    }
    return kept;
}
