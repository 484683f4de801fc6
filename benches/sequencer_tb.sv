`timescale 1ns / 1ps

// Self-checking testbench of the test sequencer, with the chip model on the test pin
module sequencer_tb;

  localparam real ClockPeriod = 15.0;
  localparam int WindowCycles = 16;
  localparam int Windows = 3;
  // test_en passes two synchronizer flops and the output register, so the I window
  // opens on the third rising tclk edge after test_en rises
  localparam int FirstWindowEdge = 3;
  localparam int DonePosition = Windows * (WindowCycles + 1) - 1;
  // The model works out both splits from the path phasors and we work them out from the
  // window magnitudes by the law of cosines, so the two agree to rounding. acos loses
  // about half of its digits near 0 and 180 degrees, which 1e-6 still covers.
  localparam real GainTolerance = 1e-6;
  localparam real PhaseTolerance = 1e-6;
  localparam real Pi = 3.14159265358979;

  logic tclk = 1'b0;
  logic test_en;
  logic sel_i, sel_q, test_done;
  real pin_amplitude, gain_split_db, phase_split_deg;

  sequencer dut (
      .tclk,
      .test_en,
      .sel_i,
      .sel_q,
      .test_done
  );

  imagemixer_model chip (
      .test_en,
      .sel_i,
      .sel_q,
      .pin_amplitude,
      .gain_split_db,
      .phase_split_deg
  );

  always #(ClockPeriod / 2) tclk = ~tclk;

  int errors = 0;
  int cycle = 0;
  int position = 0;
  bit reading = 0;
  real window_sum[Windows];
  int window_count[Windows];

  function automatic string window_name(input int window);
    return window == 0 ? "I" : window == 1 ? "Q" : "I+Q";
  endfunction

  task automatic fail(input string message);
    errors++;
    $display("cycle %0d: %s", cycle, message);
  endtask

  task automatic expect_level(input string where, input string name, input logic value, input logic wanted);
    if (value !== wanted) fail($sformatf("%s%s = %b, expected %b", where, name, value, wanted));
  endtask

  // Expected outputs at a number of rising edges since test_en rose
  task automatic expected(input int edges, output logic want_i, output logic want_q, output logic want_done,
                          output int window);
    int step;
    step = edges - FirstWindowEdge;
    window = -1;
    want_i = 1'b0;
    want_q = 1'b0;
    want_done = 1'b0;
    if (step >= DonePosition) want_done = 1'b1;
    else if (step >= 0 && step % (WindowCycles + 1) != WindowCycles) begin
      window = step / (WindowCycles + 1);
      want_i = window != 1;
      want_q = window != 0;
    end
  endtask

  // Strobe, 5 ns before the next rising edge
  task automatic strobe;
    logic want_i, want_q, want_done;
    int window;
    string where;
    // Position 0 lies before the first window, so test_en low wants every output low
    expected(test_en ? position : 0, want_i, want_q, want_done, window);
    where = "";
    if (window >= 0) where = {window_name(window), " window, "};
    expect_level(where, "sel_i", sel_i, want_i);
    expect_level(where, "sel_q", sel_q, want_q);
    expect_level(where, "test_done", test_done, want_done);
    if (reading && window >= 0) begin
      window_sum[window] += pin_amplitude;
      window_count[window]++;
    end
  endtask

  task automatic run_cycles(input int count);
    repeat (count) begin
      @(posedge tclk);
      cycle++;
      if (test_en) position++;
      #(ClockPeriod * 0.75) strobe();
    end
  endtask

  // The tester moves test_en on the falling tclk edge, half a period clear of the
  // edges that the sequencer samples on
  task automatic raise_enable;
    @(negedge tclk);
    test_en = 1'b1;
    position = 0;
  endtask

  task automatic drop_enable;
    @(negedge tclk);
    test_en = 1'b0;

    // Cleared well before the next rising edge
    #1;
    expect_level("at once after test_en fell, ", "sel_i", sel_i, 1'b0);
    expect_level("at once after test_en fell, ", "sel_q", sel_q, 1'b0);
    expect_level("at once after test_en fell, ", "test_done", test_done, 1'b0);
  endtask

  // Test pin readout
  real readout_gain_db, readout_phase_deg;

  task automatic check_readout;
    real average[Windows];
    real cosine;
    for (int window = 0; window < Windows; window++) begin
      if (window_count[window] != WindowCycles) begin
        fail($sformatf("%s window read in %0d cycles, expected %0d", window_name(window), window_count[window],
                       WindowCycles));
        return;
      end
      average[window] = window_sum[window] / window_count[window];
      if (!(average[window] > 0.0)) begin
        fail($sformatf("%s window reads %g at the pin, expected a positive amplitude", window_name(window),
                       average[window]));
        return;
      end
    end
    readout_gain_db = 20.0 * $log10(average[0] / average[1]);
    cosine = (average[2] ** 2 - average[0] ** 2 - average[1] ** 2) / (2.0 * average[0] * average[1]);
    if (cosine < -1.0 || cosine > 1.0) begin
      fail($sformatf("window readings %g, %g and %g fit no triangle", average[0], average[1], average[2]));
      return;
    end
    readout_phase_deg = $acos(cosine) * 180.0 / Pi;
    if ($abs(readout_gain_db - gain_split_db) > GainTolerance)
      fail($sformatf("readout gain split = %.9f dB, expected the model's %.9f dB", readout_gain_db, gain_split_db));
    if ($abs(readout_phase_deg - phase_split_deg) > PhaseTolerance)
      fail($sformatf("readout phase split = %.9f deg, expected the model's %.9f deg", readout_phase_deg,
                     phase_split_deg));
  endtask

  // A whole sequence, read at the pin, with test_done held for a while
  task automatic complete_sequence;
    foreach (window_sum[window]) begin
      window_sum[window] = 0.0;
      window_count[window] = 0;
    end
    raise_enable();
    reading = 1;
    run_cycles(FirstWindowEdge + DonePosition + 10);
    reading = 0;
    check_readout();
    drop_enable();
    run_cycles(3);
  endtask

  // test_en falls in the middle of a window
  task automatic aborted_sequence(input int window);
    raise_enable();
    run_cycles(FirstWindowEdge + window * (WindowCycles + 1) + WindowCycles / 2);
    drop_enable();
    run_cycles(3);
  endtask

  initial begin
    test_en = 1'b0;
    run_cycles(4);
    complete_sequence();
    for (int window = 0; window < Windows; window++) aborted_sequence(window);
    complete_sequence();
    $display("readout_gain_split_db = %.6f", readout_gain_db);
    $display("readout_phase_split_deg = %.6f", readout_phase_deg);
    $display("errors = %0d", errors);
    $finish;
  end

endmodule
