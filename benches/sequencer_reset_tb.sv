`timescale 1ns / 1ps

// Reset test of the sequencer, for the RTL and for the flow's gate netlist in Icarus
module sequencer_reset_tb;

  localparam int SequenceCycles = 60;

  logic tclk = 1'b0;
  logic test_en;
  wire  sel_i, sel_q, test_done;

  int cycle = 0;
  int checks = 0;
  int unknowns = 0;

  sequencer dut (
      .tclk     (tclk),
      .test_en  (test_en),
      .sel_i    (sel_i),
      .sel_q    (sel_q),
      .test_done(test_done)
  );

  always #10 tclk = ~tclk;

  always @(posedge tclk) cycle <= cycle + 1;

  task automatic check_output(input string phase, input string name, input logic value);
    checks++;
    if (value !== 1'b0 && value !== 1'b1) begin
      unknowns++;
      $display("unknown %s = %b at cycle %0d (%s)", name, value, cycle, phase);
    end
  endtask

  // Outputs are read at the falling edge, half a period clear of the registers' clock
  task automatic check_cycles(input string phase, input int count);
    repeat (count) begin
      @(negedge tclk);
      check_output(phase, "sel_i", sel_i);
      check_output(phase, "sel_q", sel_q);
      check_output(phase, "test_done", test_done);
    end
  endtask

  // test_en moves 2 ns after tclk rises, as the tester drives it
  task automatic drive_test_en(input logic value);
    @(posedge tclk);
    #2 test_en = value;
  endtask

  initial begin
    // test_en and every register start unknown, with tclk running
    test_en = 1'bx;
    repeat (3) @(posedge tclk);

    drive_test_en(1'b0);
    check_cycles("reset from unknown", 4);

    drive_test_en(1'b1);
    check_cycles("running", SequenceCycles);

    drive_test_en(1'b0);
    check_cycles("reset after the sequence", 4);

    // A second run, cut short by reset in the Q window
    drive_test_en(1'b1);
    check_cycles("running again", 25);
    drive_test_en(1'b0);
    check_cycles("reset in the Q window", 4);

    $display("reset_checks = %0d", checks);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

  initial begin
    #10us;
    $display("timeout at cycle %0d", cycle);
    $fatal(1);
  end

endmodule
