#include "params.h"

#include <cmath>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

double Params::f0(double n) const {
    return dco_f0_hz[0] + n * (dco_f0_hz[1] + n * (dco_f0_hz[2] + n * dco_f0_hz[3]));
}

double Params::kf(double n) const {
    if (n <= dco_kf_n.front()) return dco_kf_hz.front();
    if (n >= dco_kf_n.back()) return dco_kf_hz.back();
    size_t i = 1;
    while (dco_kf_n[i] < n) ++i;
    double u = (n - dco_kf_n[i - 1]) / (dco_kf_n[i] - dco_kf_n[i - 1]);
    return dco_kf_hz[i - 1] + u * (dco_kf_hz[i] - dco_kf_hz[i - 1]);
}

// The shape at one measured code (row i of shape_g) at fine code m: linear between the measured
// codes; below 0 and past 255 on the first and the last step's slope.
static double shape_row(const std::vector<double>& ms, const std::vector<double>& row, double m) {
    size_t i = 1;
    while (i + 1 < ms.size() && ms[i] < m) ++i;
    double u = (m - ms[i - 1]) / (ms[i] - ms[i - 1]);
    return row[i - 1] + u * (row[i] - row[i - 1]);
}

// Linear in n between the shape's codes, held beyond them.
double Params::g(double n, double m) const {
    if (shape_g.empty()) return m / 255;
    if (n <= shape_n.front()) return shape_row(shape_m, shape_g.front(), m);
    if (n >= shape_n.back()) return shape_row(shape_m, shape_g.back(), m);
    size_t i = 1;
    while (shape_n[i] < n) ++i;
    double u = (n - shape_n[i - 1]) / (shape_n[i] - shape_n[i - 1]);
    return (1 - u) * shape_row(shape_m, shape_g[i - 1], m) + u * shape_row(shape_m, shape_g[i], m);
}

double Params::kf_local(double n, double m) const {
    if (shape_g.empty()) return kf(n);
    // the slope of the step that m lies on (the upper one at a measured code)
    size_t i = 1;
    while (i + 1 < shape_m.size() && shape_m[i] <= m) ++i;
    double a = shape_m[i - 1], b = shape_m[i];
    return (f(n, b) - f(n, a)) / (b - a);
}

double Params::fine_for(double n, double f_hz) const {
    if (shape_g.empty()) return (f_hz - f0(n)) / kf(n);
    double lo = shape_m.front(), hi = shape_m.back();
    if (f_hz <= f(n, lo)) return lo + (f_hz - f(n, lo)) / kf_local(n, lo);
    if (f_hz >= f(n, hi)) return hi + (f_hz - f(n, hi)) / kf_local(n, hi - 1e-9);
    for (int it = 0; it < 60; ++it) {      // f rises with m where the shape does (checked on reading)
        double mid = (lo + hi) / 2;
        (f(n, mid) < f_hz ? lo : hi) = mid;
    }
    return (lo + hi) / 2;
}

namespace {

struct Field {
    std::vector<std::string> words;
    int line;
};

double number(const std::string& where, const std::string& word) {
    size_t used = 0;
    double v;
    try {
        v = std::stod(word, &used);
    } catch (const std::exception&) {
        throw std::runtime_error(where + ": '" + word + "' is not a number");
    }
    if (used != word.size() || !std::isfinite(v))
        throw std::runtime_error(where + ": '" + word + "' is not a number");
    return v;
}

}  // namespace

Params read_params(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error(path + ": cannot be read");
    const std::set<std::string> known = {
        "corner", "f_ref_hz", "units", "dco_f0_hz", "dco_kf_n", "dco_kf_hz", "dco_span_n", "code_delay_s",
        "div_delay_s", "div_restart_frac", "tdc_step_s", "tdc_zero_code", "tdc_offset_s",
        "dco_pn_dbc_1mhz", "dco_flicker_corner_hz", "tdc_thresholds_s", "dco_shape_n", "dco_shape_m", "dco_shape_g"};
    // keys that may be left out: the TDC's measured thresholds (without them, the uniform law) and
    // the fine row's shape (all three or none; without it, the row linear)
    const std::set<std::string> optional = {"tdc_thresholds_s", "dco_shape_n", "dco_shape_m", "dco_shape_g"};
    std::map<std::string, Field> got;
    std::string text;
    int line = 0;
    while (std::getline(in, text)) {
        ++line;
        auto hash = text.find('#');
        if (hash != std::string::npos) text.erase(hash);
        std::istringstream ss(text);
        std::vector<std::string> words;
        for (std::string w; ss >> w;) words.push_back(w);
        if (words.empty()) continue;
        std::string where = path + ":" + std::to_string(line);
        // "key = value ...", or "key=value" written without spaces
        if (words.size() == 1 || (words[1] != "=" && words[0].find('=') != std::string::npos)) {
            auto eq = words[0].find('=');
            if (eq == std::string::npos) throw std::runtime_error(where + ": no '=' in '" + text + "'");
            std::string key = words[0].substr(0, eq), rest = words[0].substr(eq + 1);
            words[0] = key;
            words.insert(words.begin() + 1, "=");
            if (!rest.empty()) words.insert(words.begin() + 2, rest);
        }
        if (words[1] != "=") throw std::runtime_error(where + ": expected 'key = value', got '" + text + "'");
        const std::string& key = words[0];
        if (!known.count(key)) throw std::runtime_error(where + ": unknown key '" + key + "'");
        if (got.count(key)) throw std::runtime_error(where + ": '" + key + "' given twice");
        if (words.size() < 3) throw std::runtime_error(where + ": '" + key + "' has no value");
        got[key] = Field{std::vector<std::string>(words.begin() + 2, words.end()), line};
    }
    for (const auto& k : known)
        if (!got.count(k) && !optional.count(k)) throw std::runtime_error(path + ": missing key '" + k + "'");

    auto where = [&](const std::string& k) { return path + ":" + std::to_string(got[k].line) + " " + k; };
    auto list = [&](const std::string& k) {
        std::vector<double> v;
        for (const auto& w : got[k].words) v.push_back(number(where(k), w));
        return v;
    };
    auto one = [&](const std::string& k) {
        if (got[k].words.size() != 1) throw std::runtime_error(where(k) + ": one value expected");
        return number(where(k), got[k].words[0]);
    };
    auto positive = [&](const std::string& k) {
        double v = one(k);
        if (!(v > 0)) throw std::runtime_error(where(k) + ": must be positive");
        return v;
    };

    Params p;
    if (got["corner"].words.size() != 1) throw std::runtime_error(where("corner") + ": one name expected");
    p.corner = got["corner"].words[0];
    p.f_ref_hz = positive("f_ref_hz");
    double u = positive("units");
    if (u != 32) throw std::runtime_error(where("units") + ": the logic's matrix has 32 units (4 x 8)");
    p.units = int(u);
    p.dco_f0_hz = list("dco_f0_hz");
    if (p.dco_f0_hz.size() != 4) throw std::runtime_error(where("dco_f0_hz") + ": four coefficients expected");
    p.dco_kf_n = list("dco_kf_n");
    p.dco_kf_hz = list("dco_kf_hz");
    if (p.dco_kf_n.size() != p.dco_kf_hz.size())
        throw std::runtime_error(where("dco_kf_hz") + ": as many values as dco_kf_n expected");
    for (size_t i = 1; i < p.dco_kf_n.size(); ++i)
        if (!(p.dco_kf_n[i] > p.dco_kf_n[i - 1])) throw std::runtime_error(where("dco_kf_n") + ": must rise");
    for (double k : p.dco_kf_hz)
        if (!(k > 0)) throw std::runtime_error(where("dco_kf_hz") + ": must be positive");
    int shape_keys = int(got.count("dco_shape_n") + got.count("dco_shape_m") + got.count("dco_shape_g"));
    if (shape_keys != 0 && shape_keys != 3)
        throw std::runtime_error(path + ": dco_shape_n, dco_shape_m and dco_shape_g go together");
    if (shape_keys == 3) {
        p.shape_n = list("dco_shape_n");
        p.shape_m = list("dco_shape_m");
        std::vector<double> g = list("dco_shape_g");
        for (size_t i = 1; i < p.shape_n.size(); ++i)
            if (!(p.shape_n[i] > p.shape_n[i - 1])) throw std::runtime_error(where("dco_shape_n") + ": must rise");
        if (p.shape_m.size() < 3 || p.shape_m.front() != 0 || p.shape_m.back() != 255)
            throw std::runtime_error(where("dco_shape_m") + ": three codes or more, 0 first and 255 last");
        for (size_t i = 1; i < p.shape_m.size(); ++i)
            if (!(p.shape_m[i] > p.shape_m[i - 1])) throw std::runtime_error(where("dco_shape_m") + ": must rise");
        if (p.shape_n.empty() || g.size() != p.shape_n.size() * p.shape_m.size())
            throw std::runtime_error(where("dco_shape_g") + ": one row of dco_shape_m's length for each dco_shape_n");
        for (size_t i = 0; i < p.shape_n.size(); ++i) {
            std::vector<double> row(g.begin() + i * p.shape_m.size(), g.begin() + (i + 1) * p.shape_m.size());
            if (row.front() != 0 || row.back() != 1)
                throw std::runtime_error(where("dco_shape_g") + ": each row runs from 0 at fine 0 to 1 at 255");
            for (size_t j = 1; j < row.size(); ++j)
                if (!(row[j] > row[j - 1]))
                    throw std::runtime_error(where("dco_shape_g") + ": a row that does not rise with the fine code");
            p.shape_g.push_back(row);
        }
    }
    std::vector<double> span = list("dco_span_n");
    if (span.size() != 2 || span[0] != std::floor(span[0]) || span[1] != std::floor(span[1]) || span[0] < 0 ||
        span[1] > p.units || !(span[1] > span[0]))
        throw std::runtime_error(where("dco_span_n") + ": two whole codes lo < hi in 0 .. units expected");
    p.span_lo = int(span[0]);
    p.span_hi = int(span[1]);
    p.code_delay_s = one("code_delay_s");
    p.div_delay_s = one("div_delay_s");
    p.div_restart_frac = one("div_restart_frac");
    p.tdc_step_s = positive("tdc_step_s");
    p.tdc_zero_code = one("tdc_zero_code");
    p.tdc_offset_s = one("tdc_offset_s");
    if (got.count("tdc_thresholds_s")) {
        p.tdc_thresholds_s = list("tdc_thresholds_s");
        if (p.tdc_thresholds_s.size() != 32)
            throw std::runtime_error(where("tdc_thresholds_s") + ": 32 thresholds expected, " +
                                     std::to_string(p.tdc_thresholds_s.size()) + " given");
        for (size_t i = 1; i < p.tdc_thresholds_s.size(); ++i)
            if (!(p.tdc_thresholds_s[i] > p.tdc_thresholds_s[i - 1]))
                throw std::runtime_error(where("tdc_thresholds_s") + ": must rise strictly (threshold " +
                                         std::to_string(i) + " is not above the one before)");
    }
    double t_ref = 1 / p.f_ref_hz;
    if (p.code_delay_s < 0 || p.code_delay_s >= t_ref / 2)
        throw std::runtime_error(where("code_delay_s") + ": must lie in 0 .. T_ref/2");
    if (p.div_delay_s < 0 || p.div_delay_s >= t_ref / 2)
        throw std::runtime_error(where("div_delay_s") + ": must lie in 0 .. T_ref/2");
    if (std::fabs(p.div_restart_frac) > 4)
        throw std::runtime_error(where("div_restart_frac") + ": more than 4 DCO periods");
    if (p.tdc_zero_code < 0 || p.tdc_zero_code > 32)
        throw std::runtime_error(where("tdc_zero_code") + ": must lie in 0 .. 32");
    if (got["dco_pn_dbc_1mhz"].words.size() == 1 && got["dco_pn_dbc_1mhz"].words[0] == "none") {
        p.dco_noise = false;
    } else {
        p.dco_noise = true;
        p.dco_pn_dbc_1mhz = one("dco_pn_dbc_1mhz");
        if (p.dco_pn_dbc_1mhz > -40 || p.dco_pn_dbc_1mhz < -200)
            throw std::runtime_error(where("dco_pn_dbc_1mhz") + ": outside -200 .. -40 dBc/Hz");
    }
    if (got["dco_flicker_corner_hz"].words.size() == 1 && got["dco_flicker_corner_hz"].words[0] == "none") {
        p.dco_flicker = false;
    } else {
        p.dco_flicker = true;
        p.dco_flicker_corner_hz = positive("dco_flicker_corner_hz");
        if (!p.dco_noise)
            throw std::runtime_error(where("dco_flicker_corner_hz") + ": a corner needs dco_pn_dbc_1mhz");
    }
    for (int n = p.span_lo; n <= p.span_hi; ++n)
        if (!(p.f(n, 0) > 0)) throw std::runtime_error(path + ": dco_f0_hz gives f <= 0 at n = " + std::to_string(n));
    return p;
}
