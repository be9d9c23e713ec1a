// Reset synchroniser: asserts with rst_n at once, releases on the second clock edge after it.
module rst_sync (
  input  logic ck,
  input  logic rst_n,          // the IP's reset, asynchronous to ck
  output logic rst_sync_n      // ck's reset: low with rst_n, high two ck rising edges after it
);

  logic [1:0] q_q;

  always_ff @(posedge ck or negedge rst_n)
    if (!rst_n) q_q <= 2'b00;
    else        q_q <= {q_q[0], 1'b1};

  assign rst_sync_n = q_q[1];

endmodule
