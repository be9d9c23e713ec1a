// The Verilated loop logic (rtl/adpll_ctrl.sv) as the model sees it: its clocks, the TDC taps, the
// register port and the codes it drives.
#pragma once
#include <cstdint>
#include <deque>
#include <memory>
#include <utility>

class Vadpll_ctrl;

// Register addresses (ckr domain, 8 bits)
enum Reg : int {
    R_CTRL = 0, R_N = 1, R_STATUS = 2, R_COARSE = 3, R_FINE = 4, R_PRESET_C = 5, R_PRESET_F = 6,
    R_M24 = 7, R_GF = 8, R_KCKF = 9, R_BW = 10, R_M24H = 11, R_GFH = 12   // M24H, GFH: bit 8
};
enum Ctrl : int { C_EN = 1, C_BAND_OFF = 2, C_NORM_OFF = 4, C_LOL_OFF = 8, C_HOLD = 16, C_RECAL = 32 };
enum State : int { S_RESET = 0, S_PRESET = 1, S_BAND = 2, S_REALIGN = 3, S_TRACK = 4, S_LOCKED = 5, S_NORM = 6 };

// The DCO's control word: the matrix state and the fine row with its dither unit.
struct Code {
    unsigned row_on = 0, row_sel = 1, col = 0, fine = 0, dith = 0;
    double m_exact = -1;   // >= 0: the fine word the DCO takes instead of fine + dith (Loop::ideal_dither)
    int units() const;   // enabled matrix units: 8 a full row, the selected row's columns
    int m() const { return int(fine) + int(dith); }
    double m_dco() const { return m_exact >= 0 ? m_exact : double(m()); }
};

class Logic {
public:
    Logic();
    ~Logic();
    void reset();                        // rst_n low, then high: registers at their reset values
    // The fine modulator's LFSR state from its first cycle out of reset (rtl/dsm1.sv: x^16 + x^14
    // + x^13 + x^11 + 1, FW = 8 steps a cycle); non-zero. Checked at the edge after it is put in.
    void seed_dither(unsigned state);
    void write(int addr, int value);     // taken at the next ckr rising edge, one a cycle, in order
    int read(int addr);                  // combinational read of reg_addr
    void set_taps(uint32_t q);
    void ckr(bool level);                // the retimed reference (rising at the reference's fall)
    void div(bool level);                // the divider's output (the frequency counter's clock)
    bool writes_pending() const { return !queue_.empty(); }

    Code code() const;
    int p() const;
    bool restart() const;
    bool lock() const;
    bool lol() const;
    bool cal_fail() const;
    int state() const;
    int e() const;                       // dbg_e, signed
    double integ() const;                // dbg_i in fine LSBs
    int dsm_acc() const;                 // the fine modulator's accumulator (u_dsm.acc_q), signed
    // Read inside the Verilated model, for the bench's white-box checks:
    int lo_phase() const;                // the cold start's second K_c / K_f point: -1 outside, else its phase 0..3
    bool gear_on() const;                // the filter geared in the next update
    int gains_n() const;                 // the N of the gains in use (-1: a new set being computed)
    int n_act() const;                   // the N in use
    int alpha() const;                   // the filter's proportional gain (u_gains.alpha_q)
    int q16() const;                     // the band search's step at N = 24, 1/16 LSB (u_gains.q16_q)
    bool count_valid() const;            // the frequency counter's window just ended (u_count.valid_q)
    int count() const;                   // and its count (u_count.count_q)
    bool nm_fail() const;                // normalisation at N = 24 failed (nm_fail)
    bool lo_fail() const;                // the second K_c / K_f point failed (lo_fail)
    int kc_lo() const;                   // the second point's ratio, whole LSBs (u_kc.r_lo_q)
    int kc_raw() const;                  // the first point's ratio as read, before its clamp (u_norm.kc_raw_q)

private:
    std::unique_ptr<Vadpll_ctrl> top_;
    std::deque<std::pair<int, int>> queue_;
    unsigned lfsr_seed_ = 0;             // the LFSR's state to put in when reset ends (0: none)
    unsigned lfsr_next_ = 0;             // the LFSR's state due after the next ckr edge (0: none)
    void put_seed();
};

// The LFSR's state after reset for a model seed: seed 1 keeps the logic's strap (adpll_ctrl
// DSM_SEED, 16'hACE1); others step through the 16-bit states by an odd multiplier (distinct for
// 65,536 seeds in a row), the one zero among them taken as 1 (zero would hold the LFSR).
unsigned dither_seed(uint64_t seed);
