// Majority vote over five codes

module flaquad_vote #(
  parameter int unsigned Width = 6
) (
  input  logic             clk_i,
  input  logic             rst_ni,
  input  logic             clear_i,
  input  logic             push_i,
  input  logic             found_i,
  input  logic [Width-1:0] code_i,
  output logic             valid_o,
  output logic             found_o,
  output logic [Width-1:0] code_o
);

  localparam int unsigned Depth    = 5;
  localparam int unsigned Majority = 3;

  // A sample without a transition is stored as found = 0 with code 0, so that every such
  // sample votes for one shared "none" symbol and three of them win like any code.
  logic [Depth-1:0][Width:0] history_q;
  logic [2:0]                filled_q;
  logic [Width:0]            sample;
  logic [Width:0]            winner;

  assign sample = {found_i, code_i & {Width{found_i}}};

  // shift in one sample a cycle
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      history_q <= '0;
      filled_q  <= '0;
    end else if (clear_i) begin
      history_q <= '0;
      filled_q  <= '0;
    end else if (push_i) begin
      history_q <= {history_q[Depth-2:0], sample};
      if (filled_q != 3'(Depth)) begin
        filled_q <= filled_q + 3'd1;
      end
    end
  end

  // The result is assigned to the function name, because the flow's Verilog reader rejects
  // a return statement.
  function automatic logic [2:0] votes_for(input logic [Depth-1:0][Width:0] history,
                                         input logic [Width:0] symbol);
    votes_for = '0;
    for (int unsigned i = 0; i < Depth; i++) begin
      if (history[i] == symbol) begin
        votes_for = votes_for + 3'd1;
      end
    end
  endfunction

  // pick the symbol held by at least three of a full window
  always_comb begin
    valid_o = 1'b0;
    winner  = '0;
    if (filled_q == 3'(Depth)) begin
      for (int unsigned i = 0; i < Depth; i++) begin
        if (votes_for(history_q, history_q[i]) >= 3'(Majority)) begin
          valid_o = 1'b1;
          winner  = history_q[i];
        end
      end
    end
  end

  assign found_o = winner[Width];
  assign code_o  = winner[Width-1:0];

endmodule
