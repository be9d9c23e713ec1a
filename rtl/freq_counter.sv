// The divider's edges counted over a window of reference cycles.
module freq_counter #(
  parameter int unsigned WIN = 64,   // reference cycles a window
  parameter int unsigned GW  = 9     // count bits: up to 2^GW - 1 = 8 x WIN; the DCO's top at ff,
                                     // 12.4 GHz, is 4.1 f_ref at N = 12 (8 bits wrapped there)
) (
  input  logic          ckr,
  input  logic          rst_n,      // ckr domain's reset
  input  logic          rst_div_n,  // div domain's reset: released while the divider is held (no div
                                    // edge near it), so the first window counts every edge
  input  logic          div,    // divider output, about f_ref
  input  logic          en,     // windows back to back while high
  output logic          valid,  // one pulse with each count
  output logic [GW-1:0] count   // WIN at lock; WIN -+ 1 is a cycle slip (1 / WIN of f_out a count)
);

  localparam int unsigned TW = $clog2(WIN);

  // div domain: binary count and its Gray code, both registered. Gray changes one bit an edge,
  // so a ckr flop sampling it mid-change reads the old or the new count, never another.
  logic [GW-1:0] bin_q, gray_q, bin_next;

  assign bin_next = bin_q + 1'b1;

  always_ff @(posedge div or negedge rst_div_n)
    if (!rst_div_n) begin
      bin_q  <= '0;
      gray_q <= '0;
    end else begin
      bin_q  <= bin_next;
      gray_q <= bin_next ^ (bin_next >> 1);
    end

  // ckr domain: two synchronising flops, Gray to binary
  logic [GW-1:0] s1_q, s2_q, sb, base_q, count_q;
  logic [TW-1:0] t_q;
  logic          run_q, valid_q;

  always_comb begin
    sb[GW-1] = s2_q[GW-1];
    for (int i = GW - 2; i >= 0; i--) sb[i] = sb[i+1] ^ s2_q[i];
  end

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      s1_q    <= '0;
      s2_q    <= '0;
      t_q     <= '0;
      run_q   <= 1'b0;
      valid_q <= 1'b0;
    end else begin
      s1_q    <= gray_q;
      s2_q    <= s1_q;
      valid_q <= 1'b0;
      if (!en) begin
        run_q <= 1'b0;
      end else if (!run_q) begin
        run_q  <= 1'b1;
        t_q    <= '0;
      end else begin
        t_q <= t_q + 1'b1;
        if (t_q == TW'(WIN - 1)) begin
          valid_q <= 1'b1;
        end
      end
    end

  // the window's base and count: no reset, loaded before they are read (with valid)
  always_ff @(posedge ckr)
    if (en && !run_q) begin
      base_q <= sb;
    end else if (en && t_q == TW'(WIN - 1)) begin
      count_q <= sb - base_q;
      base_q  <= sb;
    end

  assign valid = valid_q;
  assign count = count_q;

endmodule
