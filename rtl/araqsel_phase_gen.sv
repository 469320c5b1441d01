`default_nettype none

module araqsel_phase_gen (
    input  wire  clk,
    input  wire  rst_n,
    input  wire  sel,
    output logic az_i,
    output logic trk_i_pi,
    output logic trk_i_ni,
    output logic trk_i_pq,
    output logic trk_i_nq,
    output logic hld_i,
    output logic sh_i,
    output logic bp_a,
    output logic bp_b,
    output logic trk_a_p,
    output logic trk_a_n,
    output logic trk_b_p,
    output logic trk_b_n,
    output logic hld_a,
    output logic hld_b,
    output logic sh_q,
    output logic mux_i,
    output logic mux_a,
    output logic mux_b,
    output logic cm1,
    output logic cm2,
    output logic iq,
    output logic frame
);

  // reset synchroniser
  logic [1:0] reset_sync;
  logic       running;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign running = reset_sync[1];

  // sel synchroniser
  logic [1:0] sel_sync;

  always_ff @(posedge clk)
    sel_sync <= {sel_sync[0], sel};

  // next state
  logic [3:0] tick, tick_next;
  logic [1:0] sample, sample_next;
  logic       frame_sel, frame_sel_next;
  logic       restart;

  assign tick_next   = tick + 4'd1;
  assign sample_next = (tick == 4'd15) ? sample + 2'd1 : sample;

  // Both cmfb phases are high together only in reset, so restart marks the
  // first edge after release. SEL is taken there as well as at each frame
  // start, so the partial frame after reset already uses the pin.
  assign restart = cm1 & cm2;
  assign frame_sel_next = (restart || (tick_next == 4'd0 && sample_next == 2'd0))
                          ? sel_sync[1] : frame_sel;

  // phase decode of the next tick
  logic       early, late, gap;
  logic [1:0] target;
  logic       bank_b;

  assign early  = tick_next <= 4'd4;
  assign late   = tick_next >= 4'd7;
  assign gap    = tick_next == 4'd6;

  // target is the period whose sample the tracking bank takes
  assign target = late ? sample_next + 2'd1 : sample_next;
  assign bank_b = target[0];

  // counters and frame selection
  always_ff @(posedge clk or negedge running)
    if (!running) begin
      tick      <= 4'd15;
      sample    <= 2'd0;
      frame_sel <= 1'b0;
    end else begin
      tick      <= tick_next;
      sample    <= sample_next;
      frame_sel <= frame_sel_next;
    end

  // phase flops
  always_ff @(posedge clk or negedge running)
    if (!running) begin
      az_i     <= 1'b1;
      trk_i_pi <= 1'b0;
      trk_i_ni <= 1'b0;
      trk_i_pq <= 1'b0;
      trk_i_nq <= 1'b0;
      hld_i    <= 1'b0;
      sh_i     <= 1'b0;
      bp_a     <= 1'b0;
      bp_b     <= 1'b1;
      trk_a_p  <= 1'b0;
      trk_a_n  <= 1'b0;
      trk_b_p  <= 1'b0;
      trk_b_n  <= 1'b0;
      hld_a    <= 1'b1;
      hld_b    <= 1'b0;
      sh_q     <= 1'b0;
      mux_i    <= 1'b0;
      mux_a    <= 1'b0;
      mux_b    <= 1'b0;
      cm1      <= 1'b1;
      cm2      <= 1'b1;
      iq       <= 1'b0;
      frame    <= 1'b0;
    end else begin
      // i channel
      az_i     <= early;
      trk_i_pi <= tick_next <= 4'd5 && sample_next == 2'd0;
      trk_i_ni <= tick_next <= 4'd5 && sample_next == 2'd2;
      trk_i_pq <= tick_next <= 4'd5 && sample_next[0] && sample_next[1] == frame_sel_next;
      trk_i_nq <= tick_next <= 4'd5 && sample_next[0] && sample_next[1] != frame_sel_next;
      hld_i    <= late && tick_next != 4'd15;
      sh_i     <= tick_next == 4'd5 || gap || tick_next == 4'd15;

      // q banks
      bp_a     <= (early || late) && !bank_b;
      bp_b     <= (early || late) && bank_b;
      trk_a_p  <= !gap && target == 2'd0;
      trk_a_n  <= !gap && target == 2'd2;
      trk_b_p  <= !gap && bank_b && target[1] != frame_sel_next;
      trk_b_n  <= !gap && bank_b && target[1] == frame_sel_next;
      hld_a    <= !gap && bank_b;
      hld_b    <= !gap && !bank_b;
      sh_q     <= gap;

      // output multiplexer
      mux_i    <= late && tick_next <= 4'd12;
      mux_a    <= (early || tick_next == 4'd15) && bank_b;
      mux_b    <= (early || tick_next == 4'd15) && !bank_b;

      // cmfb and framing
      cm1      <= tick_next <= 4'd5;
      cm2      <= late && tick_next != 4'd15;
      iq       <= late && tick_next != 4'd15;
      frame    <= late && tick_next != 4'd15 && sample_next == 2'd0;
    end

endmodule

`default_nettype wire
