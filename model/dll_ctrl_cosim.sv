// dll_ctrl behind one input and one output vector, the port form that d_cosim maps bit by bit.
`timescale 1ns / 1ps

module dll_ctrl_cosim (
    input  logic [21:0] from_loop,
    output logic [21:0] to_loop
);
  dll_ctrl ctrl (
      .clk_div   (from_loop[21]),
      .rst_n     (from_loop[20]),
      .reg_we    (from_loop[19]),
      .reg_addr  (from_loop[18:16]),
      .reg_wdata (from_loop[15:8]),
      .cmp_hi    (from_loop[7]),
      .cmp_lo    (from_loop[6]),
      .in_win    (from_loop[5]),
      .late7     (from_loop[4]),
      .late3     (from_loop[3]),
      .upper     (from_loop[2]),
      .under     (from_loop[1]),
      .edge_clk  (from_loop[0]),
      .reg_rdata (to_loop[21:14]),
      .bias_en   (to_loop[13]),
      .ldo_en    (to_loop[12]),
      .aflc_en   (to_loop[11]),
      .sel_fast  (to_loop[10]),
      .code      (to_loop[9:7]),
      .vctrl_rst (to_loop[6]),
      .kick      (to_loop[5]),
      .flag_clr  (to_loop[4]),
      .locked    (to_loop[3]),
      .lock_lost (to_loop[2]),
      .cal_fail  (to_loop[1]),
      .range_fail(to_loop[0])
  );
endmodule
