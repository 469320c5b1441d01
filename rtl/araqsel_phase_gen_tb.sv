`timescale 1ns/1ps

module araqsel_phase_gen_tb;

  localparam real PERIOD = 6.25;
  localparam int TICKS = 16;
  localparam int OUTPUTS = 23;

  // After RST_N rises, two edges release the synchroniser and 64 ticks of
  // common-mode refresh follow, so edge 66 starts tick 0 of sample 0.
  localparam int SYNC_EDGES = 2;
  localparam int REFRESH_TICKS = 64;
  localparam int RELEASE_EDGES = SYNC_EDGES + REFRESH_TICKS;
  localparam int FIRST_SAMPLE = 0;

  // a frame takes SEL as sampled at the edge two ticks before its tick 0
  localparam int SEL_EDGES = 2;

  localparam int MAX_EDGES = 4096;
  localparam int MAX_FRAMES = 1024;
  localparam int REPORTED = 10;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic sel = 1'b0;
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

  // reset and refresh state: selectors and multiplexer open, ota i in
  // auto-zero, both banks across ota q with their bottom plates at vcm and
  // its outputs shorted, bank a open in the last refresh tick; cm1 in reset,
  // then cm1 and cm2 two ticks apart once the synchroniser releases
  function automatic logic [OUTPUTS-1:0] reset_state(int edges_since_release);
    logic [OUTPUTS-1:0] levels = '0;
    int refresh = edges_since_release - SYNC_EDGES;
    levels[0] = 1'b1;   // az_i
    levels[7] = 1'b1;   // bp_a
    levels[8] = 1'b1;   // bp_b
    levels[13] = refresh < REFRESH_TICKS - 1;  // hld_a
    levels[14] = 1'b1;  // hld_b
    levels[15] = 1'b1;  // sh_q
    if (refresh <= 0) begin
      levels[19] = 1'b1;
    end else begin
      levels[19] = refresh % 4 == 0;
      levels[20] = refresh % 4 == 2;
    end
    return levels;
  endfunction

  // sampling sequence: input and sign on each channel, by n mod 4 and SEL
  string i_channel [2][4] = '{'{"+I", "+Q", "-I", "-Q"}, '{"+I", "-Q", "-I", "+Q"}};
  string q_channel [2][4] = '{'{"+Q", "-I", "-Q", "+I"}, '{"+Q", "+I", "-Q", "-I"}};

  int frame_sel [MAX_FRAMES];
  logic sel_at_edge [MAX_EDGES];

  function automatic bit between(int position, int low, int high);
    return position >= low && position <= high;
  endfunction

  function automatic string q_input(int sample);
    return q_channel[frame_sel[sample / 4]][sample % 4];
  endfunction

  // levels of every output in tick t of sample n, from the timing table
  function automatic logic [OUTPUTS-1:0] reference(int n, int t);
    logic [OUTPUTS-1:0] levels = '0;
    int position = TICKS * n + t;
    string i_input = i_channel[frame_sel[n / 4]][n % 4];

    // i channel
    levels[0] = between(t, 0, 4);
    levels[1] = between(t, 1, 5) && i_input == "+I";
    levels[2] = between(t, 1, 5) && i_input == "-I";
    levels[3] = between(t, 1, 5) && i_input == "+Q";
    levels[4] = between(t, 1, 5) && i_input == "-Q";
    levels[5] = between(t, 7, 14);
    levels[6] = t == 6 || t == 15;

    // q banks, bank a for even samples: track 8 (m-1) to 5 (m), bottom
    // plates 7 (m-1) to 4 (m), hold 7 (m) to 5 (m+1), read 15 (m) to 4 (m+1);
    // bank b holds and reads sample -1 of the refresh state at the start
    for (int m = n - 1; m <= n + 1; m++) begin
      if (m < -1) continue;
      if (between(position, TICKS * m - 9, TICKS * m + 4)) levels[m % 2 ? 8 : 7] = 1'b1;
      if (between(position, TICKS * m - 8, TICKS * m + 5)) begin
        if (m % 2 == 0) begin
          levels[9] |= q_input(m) == "+Q";
          levels[10] |= q_input(m) == "-Q";
        end else begin
          levels[11] |= q_input(m) == "+I";
          levels[12] |= q_input(m) == "-I";
        end
      end
      if (between(position, TICKS * m + 7, TICKS * m + 21)) levels[m % 2 ? 14 : 13] = 1'b1;
      if (between(position, TICKS * m + 15, TICKS * m + 20)) levels[m % 2 ? 18 : 17] = 1'b1;
    end
    levels[15] = t == 6;

    // output, cmfb and framing
    levels[16] = between(t, 7, 12);
    levels[19] = between(t, 0, 5);
    levels[20] = between(t, 7, 14);
    levels[21] = between(t, 7, 14);
    levels[22] = between(t, 7, 14) && n % 4 == 0;
    return levels;
  endfunction

  // bookkeeping at each edge
  int edges = 0;
  int since_release = -1;
  int sample = 0;
  int tick = 0;
  bit running = 1'b0;

  always @(posedge clk) begin
    sel_at_edge[edges] = sel;
    if (!rst_n) begin
      since_release = -1;
      running = 1'b0;
    end else if (since_release >= 0) begin
      since_release++;
    end
    if (running) begin
      tick = (tick + 1) % TICKS;
      if (tick == 0) sample++;
      if (tick == 0 && sample % 4 == 0) frame_sel[sample / 4] = sel_at_edge[edges - SEL_EDGES];
    end else if (since_release == RELEASE_EDGES) begin
      running = 1'b1;
      sample = FIRST_SAMPLE;
      tick = 0;
      frame_sel[0] = sel_at_edge[edges - SEL_EDGES];
    end
    edges++;
  end

  always @(posedge rst_n) since_release = 0;
  always @(negedge rst_n) begin
    since_release = -1;
    running = 1'b0;
  end

  // checks
  int checks = 0;
  int failures = 0;

  task automatic compare(string where);
    logic [OUTPUTS-1:0] want = running ? reference(sample, tick) : reset_state(since_release);
    for (int index = 0; index < OUTPUTS; index++) begin
      checks++;
      if (outputs[index] !== want[index]) begin
        failures++;
        if (failures <= REPORTED)
          $display("mismatch at %0t, %s: %s is %b, expected %b", $realtime, where,
                   names[index], outputs[index], want[index]);
      end
    end
  endtask

  always @(negedge clk) begin
    if (running) compare($sformatf("sample %0d tick %0d", sample, tick));
    else compare("reset");
  end

  // stimulus
  initial forever #(PERIOD / 2) clk = ~clk;

  task automatic wait_tick(int n, int t);
    while (!(running && sample == n && tick == t)) @(negedge clk);
  endtask

  task automatic assert_reset(real delay);
    #(delay) rst_n = 1'b0;
    #0.1 compare("reset assertion");
  endtask

  task automatic set_sel(logic level, real delay);
    #(delay) sel = level;
  endtask

  initial begin
    $timeformat(-9, 3, " ns", 0);

    // power-up reset, clock running
    #1 rst_n = 1'b0;
    #0.1 compare("reset assertion");
    repeat (5) @(posedge clk);
    #2 rst_n = 1'b1;

    // SEL 0, then SEL 1 asserted in mid-frame
    wait_tick(10, 9);
    set_sel(1'b1, 1.3);
    wait_tick(18, 3);

    // SEL at the last edge that still reaches the next frame, then one edge late
    wait_tick(23, 13);
    set_sel(1'b0, 1.0);
    wait_tick(27, 14);
    set_sel(1'b1, 1.0);
    wait_tick(33, 6);
    set_sel(1'b0, 2.0);

    // reset in mid-frame, released with SEL 1
    wait_tick(38, 9);
    set_sel(1'b1, 0.5);
    assert_reset(1.7);
    repeat (3) @(posedge clk);
    #4 rst_n = 1'b1;

    // a reset shorter than a tick in the partial first frame
    wait_tick(2, 11);
    assert_reset(2.2);
    #1.5 rst_n = 1'b1;

    // SEL 0 from the partial frame onwards
    wait_tick(2, 8);
    set_sel(1'b0, 3.0);
    wait_tick(14, 15);
    set_sel(1'b1, 2.5);
    wait_tick(21, 0);
    @(negedge clk);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
