// Controller started at its band choice, for the loop's settling run
`timescale 1ps / 1ps

// The settling run starts where the sequence picks its band, so that the reference cycles of bias,
// measurement and vote are not simulated on transistors. The registers are first cleared (the
// enable starts low, so Icarus sees no reset edge), and until the enable rises the controller
// holds bias on and the preset closed, as it does from its bias state on. On the enable edge the
// sequencer is put in its band state with the band that the detector's word gave, both as the
// band in use and as the count's pick for a re-pick, the reset and ref_ok synchronisers released
// and the preset counted out; every register then runs freely.
module ctrl_at_band #(
  parameter logic [2:0] Band = 3'd0
) (
  input  logic [31:0] td_hi_v,
  input  logic [31:0] td_lo_v,
  input  logic [7:0]  in_v,
  input  logic [13:0] aux_in_v,
  output logic [23:0] trim_v,
  output logic [13:0] out_v,
  output logic [19:0] aux_out_v
);

  flaquad_ctrl_cosim u_cosim (
    .td_hi_v,
    .td_lo_v,
    .in_v,
    .aux_in_v,
    .trim_v,
    .out_v,
    .aux_out_v
  );

  initial begin
    // clear every register through the synchronised reset
    #1;
    force u_cosim.u_ctrl.u_sync.sync_q = 2'b00;
    #1;
    force u_cosim.u_ctrl.u_seq.bias_en_o = 1'b1;
    force u_cosim.u_ctrl.u_seq.preset_o = 1'b1;
    force u_cosim.u_ctrl.u_seq.run_o = 1'b0;
    @(posedge in_v[1]);
    #1;

    // deposit the band state, then let every register run
    force u_cosim.u_ctrl.u_sync.sync_q = 2'b11;
    force u_cosim.u_ctrl.u_ref_ok_sync.sync_q = 2'b11;
    force u_cosim.u_ctrl.u_seq.state_q = u_cosim.u_ctrl.u_seq.StBand;
    force u_cosim.u_ctrl.u_seq.band_q = Band;
    force u_cosim.u_ctrl.u_seq.pick_q = Band;
    force u_cosim.u_ctrl.u_seq.preset_age_q = 4'd15;
    #1;
    release u_cosim.u_ctrl.u_sync.sync_q;
    release u_cosim.u_ctrl.u_ref_ok_sync.sync_q;
    release u_cosim.u_ctrl.u_seq.state_q;
    release u_cosim.u_ctrl.u_seq.band_q;
    release u_cosim.u_ctrl.u_seq.pick_q;
    release u_cosim.u_ctrl.u_seq.preset_age_q;
    release u_cosim.u_ctrl.u_seq.bias_en_o;
    release u_cosim.u_ctrl.u_seq.preset_o;
    release u_cosim.u_ctrl.u_seq.run_o;
  end

endmodule
