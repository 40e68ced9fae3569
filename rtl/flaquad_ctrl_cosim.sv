// flaquad controller for ngspice d_cosim
`timescale 1ps / 1ps

// The ngspice build here moves at most 32 bits through one d_cosim port, so the detector word is
// split over two ports. The ports fill the SPICE bracket lists in the order declared below, each
// from its top bit down, so each list reads exactly as one vector would. The aux ports came after
// the first layout and are declared last, so every earlier position in both lists is unchanged:
//   inputs   td_q63 ... td_q0 qsign harm late early lo hi rst_n clk8
//            we wdata7 ... wdata0 addr3 ... addr0 ref_ok
//   outputs  trim3[5] ... trim0[0] lost rail no_transition chop sel1 sel0 lock bias_en td_en preset
//            run band2 band1 band0 rdata7 ... rdata0 band_gap otrim5 ... otrim0 cal load3 ... load0
//
//   port       bits    signal              port       bits    signal
//   td_hi_v    31:0    td_q_i[63:32]       trim_v     23:18   trim3_o
//   td_lo_v    31:0    td_q_i[31:0]        trim_v     17:12   trim2_o
//   in_v       7       qsign_i             trim_v     11:6    trim1_o
//   in_v       6       harm_i              trim_v     5:0     trim0_o
//   in_v       5       late_i              out_v      13      lost_o
//   in_v       4       early_i             out_v      12      rail_o
//   in_v       3       lo_i                out_v      11      no_transition_o
//   in_v       2       hi_i                out_v      10      chop_o
//   in_v       1       rst_ni (enable)     out_v      9:8     sel_o
//   in_v       0       clk_i (clk8)        out_v      7       lock_o
//   aux_in_v   13      we_i                out_v      6       bias_en_o
//   aux_in_v   12:5    wdata_i             out_v      5       td_en_o
//   aux_in_v   4:1     addr_i              out_v      4       preset_o
//   aux_in_v   0       ref_ok_i            out_v      3       run_o
//                                          out_v      2:0     band_o
//                                          aux_out_v  19:12   rdata_o
//                                          aux_out_v  11      band_gap_o
//                                          aux_out_v  10:5    otrim_o
//                                          aux_out_v  4       cal_o
//                                          aux_out_v  3:0     load_o
module flaquad_ctrl_cosim (
  input  logic [31:0] td_hi_v,
  input  logic [31:0] td_lo_v,
  input  logic [7:0]  in_v,
  input  logic [13:0] aux_in_v,
  output logic [23:0] trim_v,
  output logic [13:0] out_v,
  output logic [19:0] aux_out_v
);

  flaquad_ctrl u_ctrl (
    .clk_i           (in_v[0]),
    .rst_ni          (in_v[1]),
    .ref_ok_i        (aux_in_v[0]),
    .hi_i            (in_v[2]),
    .lo_i            (in_v[3]),
    .early_i         (in_v[4]),
    .late_i          (in_v[5]),
    .harm_i          (in_v[6]),
    .qsign_i         (in_v[7]),
    .td_q_i          ({td_hi_v, td_lo_v}),
    .band_o          (out_v[2:0]),
    .run_o           (out_v[3]),
    .preset_o        (out_v[4]),
    .td_en_o         (out_v[5]),
    .bias_en_o       (out_v[6]),
    .lock_o          (out_v[7]),
    .sel_o           (out_v[9:8]),
    .chop_o          (out_v[10]),
    .no_transition_o (out_v[11]),
    .rail_o          (out_v[12]),
    .lost_o          (out_v[13]),
    .trim0_o         (trim_v[5:0]),
    .trim1_o         (trim_v[11:6]),
    .trim2_o         (trim_v[17:12]),
    .trim3_o         (trim_v[23:18]),
    .load_o          (aux_out_v[3:0]),
    .cal_o           (aux_out_v[4]),
    .otrim_o         (aux_out_v[10:5]),
    .band_gap_o      (aux_out_v[11]),
    .addr_i          (aux_in_v[4:1]),
    .wdata_i         (aux_in_v[12:5]),
    .we_i            (aux_in_v[13]),
    .rdata_o         (aux_out_v[19:12])
  );

endmodule
