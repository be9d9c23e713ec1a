#include "loop.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

// ---- DCO noise ------------------------------------------------------------------------------
// White FM: L(f) = S_f / (2 f^2), so the frequency noise's one-sided PSD is S_f = 2 L(1 MHz) (1 MHz)^2.
// Held for one reference cycle T, a white sequence of variance S_f / (2 T) has that PSD below
// f_ref / 2; each cycle then adds a timing error of variance c T, c = S_f / (2 f^2): the
// textbook random walk of a free-running oscillator. The PSD is taken at 6 GHz and scales as f^2
// (c constant).
// Flicker FM: S_f fc / f below fc, as a sum of first-order (Lorentzian) processes two a decade,
// from 100 Hz up to ten times the corner (at most f_ref / 4); each has the variance
// S_f fc ln(sqrt(10)), since a continuum of Lorentzians of equal variance, d(ln f_c) apart, sums
// to a 1/f spectrum.
DcoNoise::DcoNoise(const Params& p, uint64_t seed)
    : on_(p.dco_noise), flicker_(p.dco_flicker), t_ref_(1 / p.f_ref_hz), rng_(seed) {
    s_white_6g_ = on_ ? 2 * std::pow(10.0, p.dco_pn_dbc_1mhz / 10) * 1e12 : 0;
    if (flicker_) {
        double k = s_white_6g_ * p.dco_flicker_corner_hz;
        double step = std::sqrt(10.0);
        double top = std::min(10 * p.dco_flicker_corner_hz, p.f_ref_hz / 4);
        for (double fc = 100; fc <= top * 1.0001; fc *= step) {
            rho_.push_back(std::exp(-2 * M_PI * fc * t_ref_));
            sigma_.push_back(std::sqrt(k * std::log(step)));
            x_.push_back(sigma_.back() * gauss_(rng_));
        }
    }
}

double DcoNoise::next(double f_dco) {
    if (!on_) return 0;
    double df = std::sqrt(s_white_6g_ / (2 * t_ref_)) * gauss_(rng_);
    for (size_t i = 0; i < x_.size(); ++i) {
        x_[i] = rho_[i] * x_[i] + std::sqrt(1 - rho_[i] * rho_[i]) * sigma_[i] * gauss_(rng_);
        df += x_[i];
    }
    return df * (f_dco / 6e9);
}

// ---- the loop -------------------------------------------------------------------------------

Loop::Loop(const Params& p, uint64_t seed, bool with_logic)
    : p_(p), t_ref_(1 / p.f_ref_hz), logic_(with_logic ? new Logic : nullptr), noise_(p, seed), seed_(seed) {
    reset();
}

void Loop::push(double t, Kind kind, const Code& c) { events_.push(Event{t, kind, seq_++, c}); }

double Loop::ref_edge(long k) const { return k * t_ref_ + (ref_shift ? ref_shift(k) : 0.0); }

void Loop::reset() {
    while (!events_.empty()) events_.pop();
    t_ = 0;
    phi_ = 0;
    k_ = 0;
    held_ = true;
    release_ = false;
    theta_ = std::numeric_limits<double>::infinity();
    last_div_ = -std::numeric_limits<double>::infinity();
    window_lo_ = -1e9;
    taps_ = 0;
    if (logic_) {
        logic_->reset();
        logic_->seed_dither(dither_seed(seed_));
        code_ = logic_->code();
        dsm_acc_ = logic_->dsm_acc();
    }
    f_noise_ = 0;
    apply_code(code_);
    push(ref_edge(0), REF_RISE);
}

void Loop::set_code(const Code& c, int ratio) {
    ratio_ = ratio;
    apply_code(c);
}

void Loop::release_divider() { release_ = true; }   // open loop: stays released

void Loop::update_f() {
    f_ = f_code_ + f_noise_ + (t_ >= law_step_t ? law_step_hz : 0.0) +
         (t_ >= law_ramp_t ? law_ramp_hz_s * (t_ - law_ramp_t) : 0.0);
    if (!(f_ > 0)) throw std::runtime_error("the DCO's frequency fell to zero or below");
}

// The DCO's law: f(n, m) = f0(n) + 255 K_f(n) g(n, m), m = fine + dith, n the matrix units on, K_f
// the chord of the fine row and g its measured shape (Params::g).
void Loop::apply_code(const Code& c) {
    code_ = c;
    int n = c.units();
    f_code_ = p_.f(n, c.m_dco());
    check_span();
    update_f();
}

// The law holds where it was fitted: a code outside its span while the divider runs is an error,
// never an extrapolation. While the divider is held (reset, restart) the ring's frequency reaches
// nothing, and the code there (0 units out of reset) is let be.
void Loop::check_span() const {
    int n = code_.units();
    if (!held_ && (n < p_.span_lo || n > p_.span_hi))
        throw std::runtime_error("the DCO code " + std::to_string(n) + " units is outside the law's fitted span " +
                                 std::to_string(p_.span_lo) + " .. " + std::to_string(p_.span_hi) +
                                 " (dco_span_n) with the divider running");
}

void Loop::advance(double t) {
    phi_ += f_ * (t - t_);
    t_ = t;
}

// The TDC: div - ref plus its offset into a thermometer of 32 taps; beyond the line it saturates
// (all ones or none). With measured thresholds (tdc_thresholds_s, the TDC bench's transfer) the
// ones are the thresholds below it, tap k reading 1 when div - ref + offset > th[k]; without them,
// the uniform law: its steps around the zero code, rounded. The loop bench always gives the
// thresholds; the other benches' parameter files keep the uniform law. The sign wrap at +-T_ref/2
// comes from the pairing window: a div edge later than half a period after ref k is compared with
// ref k+1.
uint32_t Loop::taps(double dt) const {
    long ones;
    if (!p_.tdc_thresholds_s.empty()) {
        const auto& th = p_.tdc_thresholds_s;
        ones = std::lower_bound(th.begin(), th.end(), dt + p_.tdc_offset_s) - th.begin();
    } else {
        double x = p_.tdc_zero_code + (dt + p_.tdc_offset_s) / p_.tdc_step_s;
        ones = std::lround(std::floor(x + 0.5));
    }
    if (ones < 0) ones = 0;
    if (ones > 32) ones = 32;
    return ones == 32 ? 0xffffffffu : ((1u << ones) - 1);
}

// One reference cycle of the loop, event by event in time order:
//   the DCO's phase advances by f dt, f = f(n, m) + noise (+ a law step or drift);
//   the divider's edge comes where the phase reaches the next multiple of the ratio p;
//   at the reference's rising edge the restart flop takes restart and the noise its next value;
//   at ckr (the reference's fall) the TDC's taps go to the logic, which updates;
//   code_delay_s later the DCO takes the new code.
const Cycle& Loop::run_cycle() {
    for (;;) {
        const Event ev = events_.top();
        // the divider's next crossing: every ratio-th DCO edge, as a DCO phase (cycles)
        if (!held_) {
            double tc = t_ + (theta_ - phi_) / f_;
            if (tc <= ev.t) {
                advance(tc);
                phi_ = theta_;
                push(tc + p_.div_delay_s, DIV_RISE);
                theta_ += logic_ ? std::max(logic_->p(), 1) : ratio_;
                continue;
            }
        }
        events_.pop();
        advance(ev.t);
        switch (ev.kind) {
        case REF_RISE: {
            long k = k_++;
            push(ref_edge(k) + t_ref_ / 2, CKR_RISE);
            push(ref_edge(k + 1), REF_RISE);
            if (logic_) logic_->ckr(false);
            cyc_ = Cycle{};
            cyc_.t_ref = t_;
            cyc_.phase = phi_;
            // the restart flop takes restart at the reference's rising edge; a release places the
            // divider's first edge one division later, div_restart_frac T_dco off (or first_edge_s
            // off the next reference edge)
            bool restart = logic_ ? logic_->restart() : !release_;
            if (restart && !held_) {
                held_ = true;
                theta_ = std::numeric_limits<double>::infinity();
            } else if (!restart && held_) {
                held_ = false;
                check_span();
                int ratio = logic_ ? std::max(logic_->p(), 1) : ratio_;
                double lead = first_edge_set ? (t_ref_ + first_edge_s) * f_ : ratio + p_.div_restart_frac;
                theta_ = phi_ + lead - p_.div_delay_s * f_;
            }
            f_noise_ = noise_.next(f_code_);
            update_f();
            break;
        }
        case CKR_RISE: {
            // the TDC's taps, read at ckr: the last div edge since the previous ckr against this
            // cycle's reference edge; with no div edge the samplers hold their last decision
            cyc_.div_minus_ref = std::numeric_limits<double>::quiet_NaN();
            if (last_div_ > window_lo_) {
                cyc_.div_minus_ref = last_div_ - cyc_.t_ref;
                taps_ = taps(cyc_.div_minus_ref);
            }
            window_lo_ = t_;
            cyc_.ones = __builtin_popcount(taps_);
            if (logic_) {
                // the logic's update; its new code reaches the DCO code_delay_s later
                logic_->set_taps(taps_);
                logic_->ckr(true);
                Code c = logic_->code();
                // the modulator: acc' = acc + frac - 2^8 dith', so frac = 2^8 dith' + acc' - acc
                int acc = logic_->dsm_acc();
                if (ideal_dither) c.m_exact = c.fine + c.dith + (acc - dsm_acc_) / 256.0;
                dsm_acc_ = acc;
                push(t_ + p_.code_delay_s, CODE, c);
                cyc_.e = logic_->e();
                cyc_.state = logic_->state();
                cyc_.lock = logic_->lock();
                cyc_.lol = logic_->lol();
                cyc_.cal_fail = logic_->cal_fail();
                cyc_.units = c.units();
                cyc_.fine = c.fine;
                cyc_.dith = c.dith;
            } else {
                cyc_.units = code_.units();
                cyc_.fine = code_.fine;
                cyc_.dith = code_.dith;
            }
            return cyc_;
        }
        case CODE:
            apply_code(ev.code);
            break;
        case DIV_RISE:
            // div_delay_s after the counted DCO edge: the TDC's input and the frequency counter's clock
            last_div_ = t_;
            if (div_log) div_log->push_back(t_);
            if (logic_) logic_->div(true);
            push(t_ + 2 / f_, DIV_FALL);
            break;
        case DIV_FALL:
            if (logic_) logic_->div(false);
            break;
        }
    }
}
