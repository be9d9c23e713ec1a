// sequencer: the loop's modes, RESET -> PRESET -> TRACK -> LOCKED (first cut).
//
// RESET   the state after rst_n; the next ckr edge captures N and the preset codes.
// PRESET  the smart shifter walks from 0 to the preset coarse count, at most DX_MAX units a
//         cycle; the integrator is held at preset_fine; the divider is held in restart.
// TRACK   restart released; the filter runs after BLANK cycles, with the gear shift (alpha x2,
//         beta x4) for its first GEAR_N updates. |e| <= LOCK_E for LOCK_N updates in a row
//         -> LOCKED.
// LOCKED  the filter runs without the gear shift; lock stays high until reset.
//
// The encoding leaves room for BAND, REALIGN and NORM (architecture, "Logic": band search,
// normalisation and loss of lock are not in this cut). lol and cal_fail are held 0 until loss
// of lock and normalisation exist.
//
// The walk counts the units still to move, not the coarse word: the word is the matrix state.
module sequencer #(
  // NU = NR x NC: units in the coarse matrix (4 x 8 = 32); preset_coarse above NU walks to NU
  parameter int unsigned NU = 32,
  // PW = log2(NU + 1) = 6: preset_coarse holds 0..NU
  parameter int unsigned PW = $clog2(NU + 1),
  // DW = log2(NC) = 3 shift stages; DX_MAX = 2^DW - 1 = 7: the smart shifter's largest move
  //      per update, and the walk's step
  parameter int unsigned DW = 3,
  // BLANK: updates skipped after restart is released. restart falls at ckr edge k; the divider
  //        leaves restart at the ref rising edge T_ref/2 later, and its first edge comes one
  //        T_ref after that (architecture, "Divider"); the taps sampled at edges k and k+1
  //        (used at edges k+1 and k+2) hold no divider edge: BLANK = 2
  parameter int unsigned BLANK = 2,
  // GEAR_N: updates with the gear shift (architecture, "Logic": the first 40 cycles of TRACK)
  parameter int unsigned GEAR_N = 40,
  // LOCK_E, LOCK_N: lock when |e| <= 4 for 64 updates in a row (architecture, "Logic": Lock)
  parameter int unsigned LOCK_E = 4,
  parameter int unsigned LOCK_N = 64,
  // EW: phase-error width (tdc_decode: -16..+15)
  parameter int unsigned EW = 5
) (
  input  logic                 ckr,
  input  logic                 rst_n,
  input  logic signed [EW-1:0] e,
  input  logic                 en,          // CTRL.EN: 0 holds RESET
  input  logic [4:0]           n_cfg,
  input  logic [PW-1:0]        preset_coarse,
  output logic [3:0]           state,
  output logic signed [DW:0]   walk_dx,     // smart shifter move during PRESET, 0..DX_MAX
  output logic                 f_load,      // integrator <= preset_fine
  output logic                 f_run,       // filter updates
  output logic                 f_gear,      // gear shift
  output logic [4:0]           p,
  output logic                 restart,
  output logic                 lock,
  output logic                 lol,
  output logic                 cal_fail
);

  typedef enum logic [3:0] {
    S_RESET   = 4'd0,
    S_PRESET  = 4'd1,
    S_BAND    = 4'd2,   // reserved: band search
    S_REALIGN = 4'd3,   // reserved
    S_TRACK   = 4'd4,
    S_LOCKED  = 4'd5,
    S_NORM    = 4'd6    // reserved: normalisation
  } state_e;

  localparam int unsigned DX_MAX = (1 << DW) - 1;
  // TW: TRACK cycle counter, saturates at BLANK + GEAR_N
  localparam int unsigned TN = BLANK + GEAR_N;
  localparam int unsigned TW = $clog2(TN + 1);
  // LW: consecutive small-error counter, 0 .. LOCK_N
  localparam int unsigned LW = $clog2(LOCK_N + 1);

  state_e        state_q, state_d;
  logic [PW-1:0] rem_q, rem_d;          // units still to walk in PRESET, 0..NU
  logic [TW-1:0] trk_q, trk_d;
  logic [LW-1:0] lcnt_q, lcnt_d;
  logic [4:0]    p_q, p_d;
  logic          restart_q, restart_d, lock_q, lock_d;
  logic [DW-1:0] step;
  logic          small_e;

  always_comb begin
    small_e = (e <= $signed(EW'(LOCK_E))) && (e >= -$signed(EW'(LOCK_E)));
    step    = (rem_q > PW'(DX_MAX)) ? DW'(DX_MAX) : rem_q[DW-1:0];

    state_d   = state_q;
    rem_d     = rem_q;
    trk_d     = trk_q;
    lcnt_d    = lcnt_q;
    p_d       = p_q;
    restart_d = restart_q;
    lock_d    = lock_q;
    walk_dx   = '0;
    f_load    = 1'b0;
    f_run     = 1'b0;
    f_gear    = 1'b0;

    unique case (state_q)
      S_RESET: begin
        f_load    = 1'b1;
        p_d       = n_cfg;
        rem_d     = (preset_coarse > PW'(NU)) ? PW'(NU) : preset_coarse;
        restart_d = 1'b1;
        if (en) state_d = S_PRESET;
      end
      S_PRESET: begin
        f_load  = 1'b1;
        walk_dx = $signed({1'b0, step});
        rem_d   = rem_q - PW'(step);
        if (rem_q == '0) begin
          restart_d = 1'b0;
          trk_d     = '0;
          lcnt_d    = '0;
          state_d   = S_TRACK;
        end
      end
      S_TRACK, S_LOCKED: begin
        f_run  = (trk_q >= TW'(BLANK));
        f_gear = f_run && (state_q == S_TRACK) && (trk_q < TW'(TN));
        if (trk_q < TW'(TN)) trk_d = trk_q + 1'b1;
        if (f_run && state_q == S_TRACK) begin
          if (!small_e)                    lcnt_d = '0;
          else if (lcnt_q < LW'(LOCK_N))   lcnt_d = lcnt_q + 1'b1;
          if (small_e && lcnt_q == LW'(LOCK_N - 1)) begin
            lock_d  = 1'b1;
            state_d = S_LOCKED;
          end
        end
      end
      default: state_d = S_RESET;   // reserved codes are not entered in this cut
    endcase
    if (!en) state_d = S_RESET;
  end

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      state_q   <= S_RESET;
      rem_q     <= '0;
      trk_q     <= '0;
      lcnt_q    <= '0;
      p_q       <= '0;
      restart_q <= 1'b1;
      lock_q    <= 1'b0;
    end else begin
      state_q   <= state_d;
      rem_q     <= rem_d;
      trk_q     <= trk_d;
      lcnt_q    <= lcnt_d;
      p_q       <= p_d;
      restart_q <= restart_d;
      lock_q    <= lock_d;
    end

  assign state    = state_q;
  assign p        = p_q;
  assign restart  = restart_q;
  assign lock     = lock_q;
  assign lol      = 1'b0;   // loss of lock: not in this cut
  assign cal_fail = 1'b0;   // normalisation: not in this cut

endmodule
