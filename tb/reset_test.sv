// Reset test of dll_ctrl.
`timescale 1ns / 1ps

module reset_test;

  logic       clk_div = 1'b0;
  logic       rst_n;
  logic       reg_we;
  logic [2:0] reg_addr;
  logic [7:0] reg_wdata;
  logic       cmp_hi, cmp_lo, in_win, late7, late3, upper, under, edge_clk;

  logic [7:0] reg_rdata;
  logic       bias_en, ldo_en, aflc_en, sel_fast, vctrl_rst, kick, flag_clr;
  logic [2:0] code;
  logic       locked, lock_lost, cal_fail, range_fail;

  dll_ctrl dut (.*);

  always #5 clk_div = !clk_div;

  // OUTPUT CHECK
  logic [25:0] unknown_bits = '0;  // every output bit that was ever unknown
  int checks = 0;
  int register_errors = 0;

  function automatic logic [25:0] outputs();
    return {bias_en, ldo_en, aflc_en, sel_fast, code, vctrl_rst, kick, flag_clr, locked, lock_lost, cal_fail,
            range_fail, reg_rdata};
  endfunction

  task automatic check(input string when);
    logic [25:0] now;
    now = outputs();
    for (int i = 0; i < 26; i++)
      if (now[i] === 1'bx || now[i] === 1'bz) unknown_bits[i] = 1'b1;
    checks++;
    if ($isunknown(now)) $display("unknown output %b %s", now, when);
  endtask

  task automatic check_registers(input string when);
    for (int address = 0; address < 8; address++) begin
      reg_addr = address[2:0];
      #1 check($sformatf("%s, register %0d", when, address));
    end
  endtask

  // RESET VALUES
  task automatic expect_register(input int address, input logic [7:0] value);
    reg_addr = address[2:0];
    #1;
    if (reg_rdata !== value) begin
      register_errors++;
      $display("register %0d reads %b after reset, expected %b", address, reg_rdata, value);
    end
  endtask

  initial begin
    // Inputs unknown while reset is asserted, as they are before the analog blocks start.
    {reg_we, reg_addr, reg_wdata} = 'x;
    {cmp_hi, cmp_lo, in_win, late7, late3, upper, under, edge_clk} = 'x;
    rst_n = 1'b0;
    #2 reg_addr = 3'd0;
    #1 check("reset asserted, no clock");
    repeat (3) @(negedge clk_div);
    check_registers("reset asserted, clocked");

    // The analog inputs settle, and reset is released between clock edges.
    {cmp_hi, cmp_lo, in_win, late7, late3, upper, under, edge_clk} = '0;
    reg_we = 1'b0;
    reg_wdata = '0;
    @(negedge clk_div) rst_n = 1'b1;
    check_registers("reset released");
    expect_register(0, 8'b0000_0011);
    expect_register(3, 8'd16);
    expect_register(4, 8'd4);
    expect_register(5, 8'd32);
    expect_register(6, 8'b0000_0100);

    repeat (40) begin
      @(negedge clk_div);
      edge_clk = !edge_clk;
      check("running");
    end
    check_registers("after 40 ticks");

    $display("checks = %0d", checks);
    $display("register_errors = %0d", register_errors);
    $display("unknown_outputs = %0d", $countones(unknown_bits));
    $finish;
  end

endmodule
