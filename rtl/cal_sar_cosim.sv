// cal_sar with one input and one output vector, because vlnggen reorders scalar ports.
module cal_sar_cosim (
  input  logic [3:0]  in_bus,   // {wide, grows, rst_n, clk}
  output logic [16:0] out_bus   // {logic_clk_en, code_b, detector_en, clk_cmp_en, cal_err, cal_done, track, kick, code}
);
  cal_sar dut (
    .clk(in_bus[0]), .rst_n(in_bus[1]), .grows(in_bus[2]), .wide(in_bus[3]),
    .code(out_bus[4:0]), .kick(out_bus[5]), .track(out_bus[6]),
    .cal_done(out_bus[7]), .cal_err(out_bus[8]),
    .clk_cmp_en(out_bus[9]), .detector_en(out_bus[10]),
    .code_b(out_bus[15:11]), .logic_clk_en(out_bus[16])
  );
endmodule
