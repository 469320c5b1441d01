`timescale 1ns/1ps

module araqsel_phase_gen_reset_tb;

  localparam real PERIOD = 6.25;
  localparam int OUTPUTS = 23;
  localparam int REPORTED = 10;

  logic clk = 1'b0;
  logic clock_on = 1'b0;
  logic rst_n;
  logic sel = 1'bz;
  logic [OUTPUTS-1:0] outputs;

  araqsel_phase_gen dut (
    .clk, .rst_n, .sel,
    .az_i(outputs[0]), .trk_i_pi(outputs[1]), .trk_i_ni(outputs[2]), .trk_i_pq(outputs[3]),
    .trk_i_nq(outputs[4]), .hld_i(outputs[5]), .sh_i(outputs[6]), .bp_a(outputs[7]),
    .bp_b(outputs[8]), .trk_a_p(outputs[9]), .trk_a_n(outputs[10]), .trk_b_p(outputs[11]),
    .trk_b_n(outputs[12]), .hld_a(outputs[13]), .hld_b(outputs[14]), .sh_q(outputs[15]),
    .mux_i(outputs[16]), .mux_a(outputs[17]), .mux_b(outputs[18]), .cm1(outputs[19]),
    .cm2(outputs[20]), .iq(outputs[21]), .frame(outputs[22])
  );

  string names [OUTPUTS] = '{
    "az_i", "trk_i_pi", "trk_i_ni", "trk_i_pq", "trk_i_nq", "hld_i", "sh_i", "bp_a",
    "bp_b", "trk_a_p", "trk_a_n", "trk_b_p", "trk_b_n", "hld_a", "hld_b", "sh_q",
    "mux_i", "mux_a", "mux_b", "cm1", "cm2", "iq", "frame"
  };

  always #(PERIOD / 2) if (clock_on) clk = ~clk;

  // every output at every check, from the first reset on
  bit armed = 1'b0;
  int checks = 0;
  int unknown = 0;

  task automatic inspect(string where);
    for (int index = 0; index < OUTPUTS; index++) begin
      checks++;
      if ($isunknown(outputs[index])) begin
        unknown++;
        if (unknown <= REPORTED)
          $display("unknown at %0t, %s: %s is %b", $realtime, where, names[index], outputs[index]);
      end
    end
  endtask

  always @(negedge clk) if (armed) inspect("tick");

  initial begin
    $timeformat(-9, 3, " ns", 0);

    // every flop starts at x, the clock is stopped and SEL floats
    #2 rst_n = 1'b0;
    armed = 1'b1;
    #0.1 inspect("reset, no clock");

    // release with the clock still stopped, SEL driven only just before its first edge
    #20 rst_n = 1'b1;
    #0.1 inspect("released, no clock");
    #10 sel = 1'b1;
    #1 clock_on = 1'b1;
    repeat (80) @(posedge clk);

    // reset in mid-frame with SEL floating, released with SEL driven late
    #1.3 rst_n = 1'b0;
    sel = 1'bz;
    #0.1 inspect("reset assertion");
    repeat (4) @(posedge clk);
    #1 rst_n = 1'b1;
    #2 sel = 1'b0;
    repeat (200) @(posedge clk);

    // a reset with no clock edge inside it
    #2 rst_n = 1'b0;
    #0.1 inspect("short reset");
    #1 rst_n = 1'b1;
    repeat (200) @(posedge clk);
    @(negedge clk);

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
