// Reset test of ctrl from unknown register contents.
`timescale 1ns / 1ps
module reset_tb;

  logic       clk, rst_n, div_clk;
  logic       up_seen, dn_seen, seq_ok, standby, vctrl_high, vctrl_low;
  logic [2:0] reg_addr;
  logic [7:0] reg_wdata;
  logic       reg_we;
  logic [7:0] reg_rdata;
  logic [5:0] bank;
  logic       vco_en, div_en, ss_en, fll_en, fll_clear, preset, lock;

  ctrl dut (.*);

  // One flag an output port, set once it has been seen unknown
  logic [8:0] unknown;
  int         checks;

  task automatic check(input string when);
    logic [8:0] now;
    now = {$isunknown(reg_rdata), $isunknown(bank), $isunknown(vco_en), $isunknown(div_en),
           $isunknown(ss_en), $isunknown(fll_en), $isunknown(fll_clear), $isunknown(preset),
           $isunknown(lock)};
    if (now != 0) $display("unknown at %s: rdata bank vco_en div_en ss_en fll_en fll_clear preset lock = %b", when, now);
    unknown = unknown | now;
    checks++;
  endtask

  always #8 if (clk !== 1'bx) clk = ~clk;
  always #4.1 if (div_clk !== 1'bx) div_clk = ~div_clk;

  initial begin
    unknown = '0;
    checks  = 0;

    // RESET WITH CLOCKS AND INPUTS UNKNOWN
    #3 rst_n = 1'b1;
    #2 rst_n = 1'b0;
    #10 check("reset, no clocks, inputs unknown");

    // RESET WITH CLOCKS RUNNING
    clk = 1'b0;
    div_clk = 1'b0;
    standby = 1'b0;
    seq_ok = 1'b1;
    up_seen = 1'b0;
    dn_seen = 1'b0;
    vctrl_high = 1'b0;
    vctrl_low = 1'b0;
    reg_we = 1'b0;
    reg_wdata = 8'h00;
    reg_addr = 3'd0;
    #100 check("reset, clocks running");

    // RELEASED, EVERY REGISTER READ
    #3 rst_n = 1'b1;
    repeat (8) @(posedge clk);
    check("released, eight clk cycles");
    for (int addr = 0; addr < 8; addr++) begin
      @(negedge clk) reg_addr = 3'(addr);
      @(posedge clk);
      @(posedge clk);
      #1 check($sformatf("read of register %0d", addr));
    end

    $display("checks = %0d", checks);
    $display("reset_unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
