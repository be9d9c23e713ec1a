// Self-checking Icarus bench of model/divider_beh.v: for N = 12..24, release restart at a reference
// rising edge with ck at N x f_ref and check the first div edge (N - 1/2 ck periods after the first
// ck edge of either polarity that follows the reference edge), four further counts of N, and the
// pulse width 2 + p0; and, for a second instance with RESTART_DELAY = 80 ps, that its first div edge
// comes N - 1/2 ck periods after the first ck edge at least 80 ps after the reference edge.
// Prints "divider_beh: N passed, N failed" and ends with $fatal on any failure.
`timescale 1ps/1ps
module divider_beh_tb;
  localparam int TCK = 100;           // ck period, ps
  logic ck = 1'b0, ref_ck = 1'b0, restart = 1'b1;
  logic [4:0] p = 5'd12;
  wire div, div_d;
  int passed = 0, failed = 0;
  localparam int DELAY = 80;          // ps, the second instance's restart aperture

  divider_beh dut (.ck(ck), .\ref (ref_ck), .restart(restart), .p(p), .div(div));
  divider_beh #(.RESTART_DELAY(DELAY)) dut_d (.ck(ck), .\ref (ref_ck), .restart(restart), .p(p), .div(div_d));

  always #(TCK / 2) ck = ~ck;

  // div edge log
  time div_rise[$], div_fall[$], ck_rise[$], ck_fall[$], div_d_rise[$];
  always @(posedge div) div_rise.push_back($time);
  always @(posedge div_d) div_d_rise.push_back($time);
  always @(negedge div) div_fall.push_back($time);
  always @(posedge ck)  ck_rise.push_back($time);
  always @(negedge ck)  ck_fall.push_back($time);

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL N=%0d: %s", p, what);
    end
  endtask

  // late_p: p holds another value when hold rises and takes n one reference period later, with
  // the divider held all the while (as at the loop's start, where the logic sets p after the
  // first reference edge): the load must follow p as long as hold is high
  task automatic run_n(input int n, input int phase, input bit late_p = 1'b0);
    time t_ref0, e1, e1d, first, expect_first;
    int k, i0;
    restart = 1'b1;
    p = late_p ? 5'd0 : n[4:0];
    // two reference periods held, restart falls with the reference's falling edge
    #(phase);
    repeat (2) begin
      ref_ck = 1'b1; #(n * TCK / 2);
      ref_ck = 1'b0; #(n * TCK - n * TCK / 2);
      p = n[4:0];
    end
    ref_ck = 1'b1; #(n * TCK / 2);
    ref_ck = 1'b0; restart = 1'b0; #(n * TCK - n * TCK / 2);
    div_rise.delete(); div_fall.delete(); ck_rise.delete(); ck_fall.delete(); div_d_rise.delete();
    ref_ck = 1'b1; t_ref0 = $time;      // the releasing edge
    fork
      begin
        repeat (6) begin
          #(n * TCK / 2) ref_ck = 1'b0;
          #(n * TCK - n * TCK / 2) ref_ck = 1'b1;
        end
      end
    join
    // first ck edge of either polarity after the reference edge
    e1 = 0;
    e1d = 0;
    foreach (ck_rise[j]) if (e1 == 0 && ck_rise[j] > t_ref0) e1 = ck_rise[j];
    foreach (ck_fall[j]) if (ck_fall[j] > t_ref0 && (e1 == 0 || ck_fall[j] < e1)) e1 = ck_fall[j];
    foreach (ck_rise[j]) if (e1d == 0 && ck_rise[j] >= t_ref0 + DELAY) e1d = ck_rise[j];
    foreach (ck_fall[j]) if (ck_fall[j] >= t_ref0 + DELAY && (e1d == 0 || ck_fall[j] < e1d)) e1d = ck_fall[j];
    check(div_d_rise.size() >= 1 && div_d_rise[0] == e1d + (2 * n - 1) * TCK / 2,
          $sformatf("delayed instance: first div edge at %0t, expected %0t",
                    div_d_rise.size() ? div_d_rise[0] : 0, e1d + (2 * n - 1) * TCK / 2));
    expect_first = e1 + (2 * n - 1) * TCK / 2;
    check(div_rise.size() >= 5, "fewer than five div edges after release");
    if (div_rise.size() >= 5) begin
      first = div_rise[0];
      check(first == expect_first, $sformatf("first div edge at %0t, expected %0t", first, expect_first));
      for (k = 1; k < 5; k++)
        check(div_rise[k] - div_rise[k - 1] == n * TCK,
              $sformatf("count %0d = %0d ck periods", k, (div_rise[k] - div_rise[k - 1]) / TCK));
      check(div_fall.size() >= 1 && div_fall[0] - first == (2 + n % 2) * TCK,
            $sformatf("width %0d ck periods", (div_fall[0] - first) / TCK));
    end
  endtask

  initial begin
    for (int n = 12; n <= 24; n++) run_n(n, 13 + 7 * n % 60);
    for (int n = 12; n <= 24; n += 4) run_n(n, 29, 1'b1);
    $display("divider_beh: %0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "divider_beh: failures");
    $finish;
  end
endmodule
