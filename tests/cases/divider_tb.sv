// Model divider alone: CK0 edges, a div_rst release and a ratio change, with every div edge printed.
module divider_tb;
  import fit::*;

  real period = 250e-12;
  real first = 100e-12;     // first CK0 rising edge
  real release_at = 1100e-12;  // div_rst falls
  real change_at = 0.0;     // divn takes divn_after, none at 0
  real assert_at = 0.0;     // div_rst rises again, none at 0
  real again = 0.0;         // and falls again
  real stop = 12e-9;
  int  ratio = 16;
  int  ratio_after = 16;

  logic       ck0 = 1'b0;
  logic       div_rst = 1'b1;
  logic [4:0] divn;
  logic       div;

  divider dut (.ck0, .divn, .div_rst, .div);

  initial begin
    void'($value$plusargs("period=%f", period));
    void'($value$plusargs("first=%f", first));
    void'($value$plusargs("release=%f", release_at));
    void'($value$plusargs("change_at=%f", change_at));
    void'($value$plusargs("assert_at=%f", assert_at));
    void'($value$plusargs("again=%f", again));
    void'($value$plusargs("stop=%f", stop));
    void'($value$plusargs("ratio=%d", ratio));
    void'($value$plusargs("ratio_after=%d", ratio_after));
    divn = 5'(ratio);
    $display("setting period=%.6e first=%.6e release=%.6e ratio=%0d delay=%.6e", period, first, release_at, ratio,
             DIVIDER_DELAY);
  end

  // CLOCK
  initial begin
    #(first);
    forever begin
      ck0 = 1'b1;
      #(0.5 * period) ck0 = 1'b0;
      #(0.5 * period);
    end
  end

  // RESET AND RATIO
  initial begin
    #(release_at) div_rst = 1'b0;
  end

  initial if (change_at > 0.0) begin
    #(change_at) divn = 5'(ratio_after);
  end

  initial if (assert_at > 0.0) begin
    #(assert_at) div_rst = 1'b1;
    #(again - assert_at) div_rst = 1'b0;
  end

  // OUTPUT
  always @(div) if ($realtime > 0.0) $display("report name=%s time=%.6e", div ? "rise" : "fall", $realtime);

  initial begin
    #(stop);
    $display("summary failures=0");
    $finish;
  end

endmodule
