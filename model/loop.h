// The event-driven loop: DCO phase, divider, TDC, the Verilated logic, the code's latency.
#pragma once
#include <cstdint>
#include <functional>
#include <limits>
#include <memory>
#include <queue>
#include <random>
#include <vector>

#include "logic.h"
#include "params.h"

// DCO frequency noise, one value a reference cycle: white FM (its phase noise falls 20 dB a
// decade) and flicker FM below the corner (30 dB a decade), both from the free-running phase
// noise L(1 MHz) at 6 GHz.
class DcoNoise {
public:
    DcoNoise(const Params& p, uint64_t seed);
    double next(double f_dco);    // frequency offset (Hz) over the next reference cycle
private:
    bool on_, flicker_;
    double t_ref_, s_white_6g_;   // one-sided PSD of the frequency noise at 6 GHz, Hz^2/Hz
    std::vector<double> rho_, sigma_, x_;
    std::mt19937_64 rng_;
    std::normal_distribution<double> gauss_{0.0, 1.0};
};

// One reference cycle as the loop saw it.
struct Cycle {
    double t_ref;        // reference rising edge
    double div_minus_ref;// the div edge the TDC compared with it, minus t_ref (NaN: none)
    int ones;            // TDC ones fed to the logic at this cycle's ckr
    int e;               // the logic's decoded error (dbg_e after this ckr)
    int units, fine, dith;
    int state;
    bool lock, lol, cal_fail;
    double phase;        // DCO phase (cycles) at t_ref
};

class Loop {
public:
    // logic: the Verilated logic; without it the code and the divider ratio are fixed (open loop).
    // seed: the DCO's noise and the modulator's dither (the LFSR's state after reset).
    Loop(const Params& p, uint64_t seed, bool with_logic = true);

    Logic* logic() { return logic_.get(); }
    const Params& params() const { return p_; }
    double t_ref() const { return t_ref_; }
    double time() const { return t_; }

    void reset();                          // the logic's reset, the divider held
    void set_code(const Code& c, int ratio); // open loop: the code and the divider ratio
    void release_divider();                // open loop: release at the next reference edge

    // The reference's own phase: its edge k comes at k T_ref + ref_shift(k) (s).
    std::function<double(long)> ref_shift;
    // The first div edge after the next release, minus its reference edge: by default
    // div_restart_frac T_dco (from the divider's restart), or this if set.
    bool first_edge_set = false;
    double first_edge_s = 0;
    // A step in the DCO law, added to f from time law_step_t on, and a ramp (Hz/s) from
    // law_ramp_t on (a drift, as of temperature); both move f at the next event after their time.
    double law_step_hz = 0, law_step_t = std::numeric_limits<double>::infinity();
    double law_ramp_hz_s = 0, law_ramp_t = std::numeric_limits<double>::infinity();
    // The modulator made ideal (the dither's noise removed): the DCO takes the modulator's input
    // word, fine + frac / 2^8, in place of fine + dith. For the jitter split only.
    bool ideal_dither = false;
    // When set, every div edge's time is appended here.
    std::vector<double>* div_log = nullptr;

    const Cycle& run_cycle();              // one reference cycle, up to and with its ckr edge
    long cycles() const { return k_; }
    double frequency() const { return f_; }
    double phase() const { return phi_; }

private:
    enum Kind { REF_RISE, CKR_RISE, CODE, DIV_RISE, DIV_FALL };
    struct Event {
        double t;
        Kind kind;
        long seq;
        Code code;
        bool operator>(const Event& o) const { return t != o.t ? t > o.t : seq > o.seq; }
    };
    void push(double t, Kind kind, const Code& c = Code());
    void advance(double t);
    void apply_code(const Code& c);
    void update_f();
    double ref_edge(long k) const;
    uint32_t taps(double dt) const;

    const Params& p_;
    double t_ref_;
    std::unique_ptr<Logic> logic_;
    DcoNoise noise_;
    uint64_t seed_;                  // the DCO's noise and the modulator's LFSR (dither_seed)
    std::priority_queue<Event, std::vector<Event>, std::greater<Event>> events_;
    long seq_ = 0;

    double t_ = 0, phi_ = 0, f_ = 0, f_code_ = 0, f_noise_ = 0;
    Code code_;
    int ratio_ = 24;                 // open loop divider ratio
    long k_ = 0;                     // next reference edge's index
    bool held_ = true, release_ = false;
    void check_span() const;
    double theta_ = std::numeric_limits<double>::infinity();  // next div crossing, DCO cycles
    double last_div_ = 0;            // last div edge
    double window_lo_ = -1e9;        // the TDC's pairing window for the next ckr
    uint32_t taps_ = 0;
    int dsm_acc_ = 0;                // the modulator's accumulator after the last ckr
    Cycle cyc_{};
};
