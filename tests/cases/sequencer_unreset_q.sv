`timescale 1ns / 1ps

// A stand-in sequencer whose sel_q register has no reset
module sequencer (input logic tclk, test_en, output logic sel_i, sel_q, test_done);

  always_ff @(posedge tclk or negedge test_en) begin
    if (!test_en) {sel_i, test_done} <= 2'b00;
    else {sel_i, test_done} <= {~sel_i, sel_i};
  end

  always_ff @(posedge tclk) sel_q <= sel_q;

endmodule
