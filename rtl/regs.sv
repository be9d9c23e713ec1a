// The register block: ckr domain, 8-bit registers at a 4-bit address, reset values by strap.
module regs #(
  parameter int unsigned N_RST        = 24,
  parameter logic [7:0]  CTRL_RST     = 8'h01,
  parameter int unsigned PRESET_C_RST = 15,
  parameter int unsigned PRESET_F_RST = 128,
  parameter int unsigned M24_RST      = 182,
  parameter int unsigned GF_RST       = 123,
  parameter int unsigned KCKF_RST     = 78,
  parameter int unsigned BW_RST       = 16,
  parameter int unsigned N_MIN        = 12,   // N outside: refused, NERR set
  parameter int unsigned N_MAX        = 24
) (
  input  logic       ckr,
  input  logic       rst_n,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,      // combinational read
  // read-back and events
  input  logic       lock,
  input  logic       cal_fail,
  input  logic [3:0] state,
  input  logic [5:0] coarse,
  input  logic [7:0] fine,
  input  logic       lol_set,        // loss of lock seen
  input  logic       recal_ack,      // RECAL taken
  input  logic       cal_we,         // normalisation's results
  input  logic       gf_we,          // its GF alone, before the rest
  input  logic [8:0] cal_m24,
  input  logic [8:0] cal_gf,
  input  logic [7:0] cal_kckf,
  input  logic       kc_we,          // learned K_c / K_f
  input  logic [7:0] kc_new,
  // registers
  output logic       en,
  output logic       band_off,
  output logic       norm_off,
  output logic       lol_off,
  output logic       hold,
  output logic       recal,
  output logic [4:0] n_reg,
  output logic [5:0] preset_c,
  output logic [7:0] preset_f,
  output logic [8:0] m24,        // 1/8 code: addr 7 bits 7:0, addr 11 bit 0 its bit 8
  output logic [8:0] gf,         // 1/512: addr 8 bits 7:0, addr 12 bit 0 its bit 8
  output logic [7:0] kckf,
  output logic [7:0] bw,
  output logic       lol,
  output logic       nerr,
  // N and NORM_OFF after this edge, for registers computed from them (the sequencer's line)
  output logic [4:0] n_reg_nx,
  output logic       norm_off_nx,
  output logic [7:0] kckf_nx,       // KCKF after this edge (the K_c / K_f line's registers)
  output logic       mg_bus_we       // M24 or GF written by the bus (addresses 7, 8, 11, 12)
);

  logic [5:0] ctrl_q;
  logic [4:0] n_q;
  logic [5:0] pc_q;
  logic [7:0] pf_q, kc_q, bw_q;
  logic [8:0] m24_q, gf_q;
  logic       lol_q, nerr_q;
  logic       wr_ctrl, wr_n, wr_st, n_ok;

  assign wr_ctrl = reg_we && reg_addr == 4'd0;
  assign wr_n    = reg_we && reg_addr == 4'd1;
  assign wr_st   = reg_we && reg_addr == 4'd2;
  assign n_ok    = reg_wdata >= 8'(N_MIN) && reg_wdata <= 8'(N_MAX);

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      ctrl_q <= CTRL_RST[5:0];
      n_q    <= 5'(N_RST);
      pc_q   <= 6'(PRESET_C_RST);
      pf_q   <= 8'(PRESET_F_RST);
      m24_q  <= 9'(M24_RST);
      gf_q   <= 9'(GF_RST);
      kc_q   <= 8'(KCKF_RST);
      bw_q   <= 8'(BW_RST);
      lol_q  <= 1'b0;
      nerr_q <= 1'b0;
    end else begin
      // An internal write or event wins over a bus write in the same cycle.
      if (wr_ctrl)        ctrl_q <= {reg_wdata[5] && !recal_ack, reg_wdata[4:0]};
      else if (recal_ack) ctrl_q[5] <= 1'b0;
      if (wr_n && n_ok) n_q <= reg_wdata[4:0];
      if (reg_we && reg_addr == 4'd5) pc_q <= reg_wdata[5:0];
      if (reg_we && reg_addr == 4'd6) pf_q <= reg_wdata;
      if (cal_we)                           m24_q <= cal_m24;
      else if (reg_we && reg_addr == 4'd7)  m24_q[7:0] <= reg_wdata;
      else if (reg_we && reg_addr == 4'd11) m24_q[8] <= reg_wdata[0];
      if (cal_we || gf_we)                  gf_q <= cal_gf;
      else if (reg_we && reg_addr == 4'd8)  gf_q[7:0] <= reg_wdata;
      else if (reg_we && reg_addr == 4'd12) gf_q[8] <= reg_wdata[0];
      if (cal_we)                          kc_q <= cal_kckf;
      else if (kc_we)                      kc_q <= kc_new;
      else if (reg_we && reg_addr == 4'd9) kc_q <= reg_wdata;
      if (reg_we && reg_addr == 4'd10) bw_q <= reg_wdata;
      if (lol_set)                      lol_q <= 1'b1;
      else if (wr_st && reg_wdata[1])   lol_q <= 1'b0;
      if (wr_n && !n_ok)                nerr_q <= 1'b1;
      else if (wr_st && reg_wdata[3])   nerr_q <= 1'b0;
    end

  always_comb begin
    unique case (reg_addr)
      4'd0:    reg_rdata = {2'b00, ctrl_q};
      4'd1:    reg_rdata = {3'b000, n_q};
      4'd2:    reg_rdata = {state, nerr_q, cal_fail, lol_q, lock};
      4'd3:    reg_rdata = {2'b00, coarse};
      4'd4:    reg_rdata = fine;
      4'd5:    reg_rdata = {2'b00, pc_q};
      4'd6:    reg_rdata = pf_q;
      4'd7:    reg_rdata = m24_q[7:0];
      4'd8:    reg_rdata = gf_q[7:0];
      4'd9:    reg_rdata = kc_q;
      4'd10:   reg_rdata = bw_q;
      4'd11:   reg_rdata = {7'd0, m24_q[8]};
      4'd12:   reg_rdata = {7'd0, gf_q[8]};
      default: reg_rdata = 8'h00;
    endcase
  end

  assign en       = ctrl_q[0];
  assign band_off = ctrl_q[1];
  assign norm_off = ctrl_q[2];
  assign lol_off  = ctrl_q[3];
  assign hold     = ctrl_q[4];
  assign recal    = ctrl_q[5];
  assign n_reg    = n_q;
  assign n_reg_nx    = (wr_n && n_ok) ? reg_wdata[4:0] : n_q;
  assign norm_off_nx = wr_ctrl ? reg_wdata[2] : ctrl_q[2];
  assign kckf_nx     = cal_we ? cal_kckf : (kc_we ? kc_new : ((reg_we && reg_addr == 4'd9) ? reg_wdata : kc_q));
  assign mg_bus_we   = reg_we && (reg_addr == 4'd7 || reg_addr == 4'd8 || reg_addr == 4'd11 ||
                                   reg_addr == 4'd12);
  assign preset_c = pc_q;
  assign preset_f = pf_q;
  assign m24      = m24_q;
  assign gf       = gf_q;
  assign kckf     = kc_q;
  assign bw       = bw_q;
  assign lol      = lol_q;
  assign nerr     = nerr_q;

endmodule
