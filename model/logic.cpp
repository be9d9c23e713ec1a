#include "logic.h"

#include "Vadpll_ctrl.h"
#include "Vadpll_ctrl___024root.h"

#include <stdexcept>

int Code::units() const {
    int n = 0;
    for (int r = 0; r < 4; ++r) {
        if ((row_on >> r) & 1) n += 8;
        else if ((row_sel >> r) & 1) n += __builtin_popcount(col & 0xff);
    }
    return n;
}

Logic::Logic() : top_(new Vadpll_ctrl) {}
Logic::~Logic() { top_->final(); }

void Logic::reset() {
    queue_.clear();
    lfsr_seed_ = lfsr_next_ = 0;
    top_->ckr = 0;
    top_->div = 0;
    top_->tdc_q = 0;
    top_->reg_we = 0;
    top_->reg_addr = 0;
    top_->reg_wdata = 0;
    top_->rst_n = 1;
    top_->eval();
    top_->rst_n = 0;
    top_->eval();
    // In the circuit rst_n low resets every flop at once. The Verilated logic starts with every flop
    // at 0, the ckr domain's reset synchroniser included, so that domain's reset never falls and
    // its flops would keep their zeros (restart low, p 0: the divider released, dividing by one)
    // until the first ckr edge after rst_n rises; one ckr edge while rst_n is low takes every ckr
    // flop to its reset value, so that the divider is held from the first reference edge.
    top_->ckr = 1;
    top_->eval();
    top_->ckr = 0;
    top_->eval();
    top_->rst_n = 1;
    top_->eval();
}

namespace {
// One cycle of rtl/dsm1.sv's LFSR: 8 shifts, the new bit the parity of the state and 16'hB400
unsigned lfsr_cycle(unsigned s) {
    for (int i = 0; i < 8; ++i) s = ((s << 1) | __builtin_parity(s & 0xb400u)) & 0xffffu;
    return s;
}
}  // namespace

unsigned dither_seed(uint64_t seed) {
    unsigned v = unsigned((0xace1u + (seed - 1) * 0x9e37u) & 0xffffu);
    return v ? v : 1u;
}

// The state is put in at the ckr edge that ends the ckr domain's reset (the modulator's first
// cycle out of reset starts from it, as from a SEED strap), into the flop and into its next-state
// net, which the Verilated model keeps from its last evaluation; the next edge's state is
// checked against the LFSR's own step.
void Logic::seed_dither(unsigned state) {
    if (state == 0 || state > 0xffff) throw std::runtime_error("the modulator's LFSR state must be 1 .. 65535");
    lfsr_seed_ = state;
    lfsr_next_ = 0;
}

void Logic::put_seed() {
    top_->rootp->adpll_ctrl__DOT__u_dsm__DOT__lfsr_q = lfsr_seed_;
    top_->rootp->adpll_ctrl__DOT__u_dsm__DOT__lfsr_d = lfsr_cycle(lfsr_seed_);
    lfsr_next_ = lfsr_cycle(lfsr_seed_);
    lfsr_seed_ = 0;
}

void Logic::write(int addr, int value) { queue_.emplace_back(addr, value); }

int Logic::read(int addr) {
    top_->reg_addr = addr;
    top_->eval();
    return top_->reg_rdata;
}

void Logic::set_taps(uint32_t q) { top_->tdc_q = q; }

// A bus write waits until the logic's ckr domain is out of reset (its synchroniser releases it on
// the second ckr edge after rst_n rises): a write into a register held in reset would be lost.
void Logic::ckr(bool level) {
    bool out_of_reset = (top_->rootp->adpll_ctrl__DOT__u_rs_ckr__DOT__q_q >> 1) & 1;
    if (level && !queue_.empty() && out_of_reset) {
        top_->reg_addr = queue_.front().first;
        top_->reg_wdata = queue_.front().second;
        top_->reg_we = 1;
        queue_.pop_front();
    }
    top_->ckr = level;
    top_->eval();
    if (level && lfsr_next_) {
        if (top_->rootp->adpll_ctrl__DOT__u_dsm__DOT__lfsr_q != lfsr_next_)
            throw std::runtime_error("the modulator's seed did not take in the Verilated logic");
        lfsr_next_ = 0;
    }
    if (level && lfsr_seed_ && ((top_->rootp->adpll_ctrl__DOT__u_rs_ckr__DOT__q_q >> 1) & 1)) put_seed();
    if (level && top_->reg_we) {
        top_->reg_we = 0;
        top_->eval();
    }
}

void Logic::div(bool level) {
    top_->div = level;
    top_->eval();
}

Code Logic::code() const {
    Code c;
    c.row_on = top_->row_on;
    c.row_sel = top_->row_sel;
    c.col = top_->col;
    c.fine = top_->fine;
    c.dith = top_->dith;
    return c;
}

int Logic::p() const { return top_->p; }
bool Logic::restart() const { return top_->restart; }
bool Logic::lock() const { return top_->lock; }
bool Logic::lol() const { return top_->lol; }
bool Logic::cal_fail() const { return top_->cal_fail; }
int Logic::state() const { return top_->dbg_state; }
int Logic::e() const { int v = top_->dbg_e & 31; return v >= 16 ? v - 32 : v; }
double Logic::integ() const { return top_->dbg_i / 16.0; }

// The modulator's accumulator, read inside the Verilated model (no port carries it): with the dither
// bit of the same ckr it gives the modulator's input fraction exactly (Loop::ideal_dither).
int Logic::dsm_acc() const {
    int v = top_->rootp->adpll_ctrl__DOT__u_dsm__DOT__acc_q & 0x7ff;   // AW = FW + 3 = 11 bits
    return v >= 0x400 ? v - 0x800 : v;
}

// The second K_c / K_f point's phase: 0 the step to N = 12, 1 averaging, 2 the forced move and its
// relock, 3 averaging again.
int Logic::lo_phase() const {
    const auto* r = top_->rootp;
    return r->adpll_ctrl__DOT__u_seq__DOT__lo_q ? int(r->adpll_ctrl__DOT__u_seq__DOT__lph_q) : -1;
}

// The gear of the next update (the sequencer's f_gear, kept readable by model/public.vlt).
bool Logic::gear_on() const { return top_->rootp->adpll_ctrl__DOT__u_seq__DOT__f_gear; }

// The N of the gains in use: the N the gains block last took, once alpha and beta of it are in
// (its serial division past step 2), else -1 (the old set still in use).
int Logic::gains_n() const {
    const auto* r = top_->rootp;
    int step = r->adpll_ctrl__DOT__u_gains__DOT__step_q;
    return step == 0 || step == 3 ? int(r->adpll_ctrl__DOT__u_gains__DOT__n_q) : -1;
}
int Logic::n_act() const { return top_->rootp->adpll_ctrl__DOT__u_seq__DOT__n_act_q; }
int Logic::alpha() const { return top_->rootp->adpll_ctrl__DOT__u_gains__DOT__alpha_q; }
int Logic::q16() const { return top_->rootp->adpll_ctrl__DOT__u_gains__DOT__q16_q; }
bool Logic::count_valid() const { return top_->rootp->adpll_ctrl__DOT__u_count__DOT__valid_q; }
int Logic::count() const { return top_->rootp->adpll_ctrl__DOT__u_count__DOT__count_q; }
bool Logic::nm_fail() const { return top_->rootp->adpll_ctrl__DOT__nm_fail; }
bool Logic::lo_fail() const { return top_->rootp->adpll_ctrl__DOT__lo_fail; }
int Logic::kc_lo() const { return top_->rootp->adpll_ctrl__DOT__u_kc__DOT__r_lo_q; }
int Logic::kc_raw() const { return top_->rootp->adpll_ctrl__DOT__u_norm__DOT__kc_raw_q; }
