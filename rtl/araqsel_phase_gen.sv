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

  // Common-mode refresh after release: every selector and multiplexer switch
  // stays open while cm1 and cm2 alternate four times a period, so both
  // common-mode loops reach their operating points before sample 0. A counter
  // that ran in reset could only come up unknown, because RST_N holds every
  // flop that could set it.
  localparam int REFRESH_TICKS = 64;

  logic [$clog2(REFRESH_TICKS)-1:0] refresh, refresh_next;
  logic                            settled, settled_next;

  assign refresh_next = refresh + 1'b1;
  assign settled_next = settled || refresh == REFRESH_TICKS - 1;

  always_ff @(posedge clk or negedge running)
    if (!running) begin
      refresh <= '0;
      settled <= 1'b0;
    end else begin
      if (!settled) refresh <= refresh_next;
      settled <= settled_next;
    end

  // next state
  logic [3:0] tick, tick_next;
  logic [1:0] sample, sample_next;
  logic       frame_sel, frame_sel_next;

  assign tick_next   = tick + 4'd1;
  assign sample_next = (tick == 4'd15) ? sample + 2'd1 : sample;

  // a frame takes SEL at its tick 0
  assign frame_sel_next = (tick_next == 4'd0 && sample_next == 2'd0) ? sel_sync[1] : frame_sel;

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

  // counters and frame selection, held at the end of sample 3 until settled
  always_ff @(posedge clk or negedge running)
    if (!running) begin
      tick      <= 4'd15;
      sample    <= 2'd3;
      frame_sel <= 1'b0;
    end else if (settled_next) begin
      tick      <= tick_next;
      sample    <= sample_next;
      frame_sel <= frame_sel_next;
    end

  // phase flops
  // Reset and refresh state: selectors and multiplexer open, ota i in
  // auto-zero, and both banks across ota q with their bottom plates at vcm
  // and its outputs shorted, so every plate of both banks has a level. Bank a
  // leaves ota q in the last refresh tick and then tracks as in tick 15 of
  // sample 3, so the first sample after the refresh is sample 0.
  always_ff @(posedge clk or negedge running)
    if (!running) begin
      az_i     <= 1'b1;
      trk_i_pi <= 1'b0;
      trk_i_ni <= 1'b0;
      trk_i_pq <= 1'b0;
      trk_i_nq <= 1'b0;
      hld_i    <= 1'b0;
      sh_i     <= 1'b0;
      bp_a     <= 1'b1;
      bp_b     <= 1'b1;
      trk_a_p  <= 1'b0;
      trk_a_n  <= 1'b0;
      trk_b_p  <= 1'b0;
      trk_b_n  <= 1'b0;
      hld_a    <= 1'b1;
      hld_b    <= 1'b1;
      sh_q     <= 1'b1;
      mux_i    <= 1'b0;
      mux_a    <= 1'b0;
      mux_b    <= 1'b0;
      cm1      <= 1'b1;
      cm2      <= 1'b0;
      iq       <= 1'b0;
      frame    <= 1'b0;
    end else if (!settled_next) begin
      hld_a    <= refresh_next != REFRESH_TICKS - 1;
      cm1      <= refresh_next[1:0] == 2'd0;
      cm2      <= refresh_next[1:0] == 2'd2;
    end else begin
      // i channel; the selectors close a tick after az_i and sh_i a tick after
      // its fall, so no order on one edge is left to the drivers
      az_i     <= early;
      trk_i_pi <= tick_next >= 4'd1 && tick_next <= 4'd5 && sample_next == 2'd0;
      trk_i_ni <= tick_next >= 4'd1 && tick_next <= 4'd5 && sample_next == 2'd2;
      trk_i_pq <= tick_next >= 4'd1 && tick_next <= 4'd5 && sample_next[0] && sample_next[1] == frame_sel_next;
      trk_i_nq <= tick_next >= 4'd1 && tick_next <= 4'd5 && sample_next[0] && sample_next[1] != frame_sel_next;
      hld_i    <= late && tick_next != 4'd15;
      sh_i     <= gap || tick_next == 4'd15;

      // q banks; the tracking bank's selector closes a tick after its bottom plates
      bp_a     <= (early || late) && !bank_b;
      bp_b     <= (early || late) && bank_b;
      trk_a_p  <= !gap && tick_next != 4'd7 && target == 2'd0;
      trk_a_n  <= !gap && tick_next != 4'd7 && target == 2'd2;
      trk_b_p  <= !gap && tick_next != 4'd7 && bank_b && target[1] != frame_sel_next;
      trk_b_n  <= !gap && tick_next != 4'd7 && bank_b && target[1] == frame_sel_next;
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
