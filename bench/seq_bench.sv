// Self-checking testbench of the sequencer around the real-number model
`timescale 1ns / 1ps

module seq_bench;

  // 1 MHz, as in the model's nominal parameters
  localparam real PERIOD = 1000.0;
  localparam real I_LSB = 700e-6 / 63;

  // The nominal model has no mismatch, so its residual must stay within the
  // 25 mV budget less the 10 mV allotted to the offset.
  localparam real RESIDUAL_MAX = 15e-3;

  // sink current within 3% plus a quarter LSB of CODE x LSB
  localparam real SINK_RELATIVE = 0.03;
  localparam real SINK_ABSOLUTE = 0.25 * I_LSB;

  logic       CLK = 1'b0;
  logic       RST_N;
  logic       FIRE = 1'b0;
  logic [5:0] CODE = 6'd63;
  logic [8:0] TCATH = 9'd350;
  logic [7:0] TWAKE = 8'd20;
  logic [4:0] TSKIP = 5'd0;
  logic [4:0] TRIM = 5'd16;
  wire        CMP;
  logic       EN, CATH, ANOD, SHORT, RST, SAMPLE, CMP_EN, CHG_EN, BUSY, TOUT, EARLY_TRIP;
  logic [5:0] B;

  raivel_seq dut (.*);
  raivel_model model (.*);

  always #(PERIOD / 2) CLK = ~CLK;

  int failures = 0;
  int checks = 0;
  bit trace = 0;

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL at %0d ns: %s", $time, what);
    end
  endtask

  // output trace for comparing two versions of the RTL
  always @(EN, B, CATH, ANOD, SHORT, RST, SAMPLE, CMP_EN, CHG_EN, BUSY, TOUT, EARLY_TRIP)
    if (trace)
      $strobe("trace %0t %b %b %b %b %b %b %b %b %b %b %b early %b", $time, EN, B, CATH, ANOD,
              SHORT, RST, SAMPLE, CMP_EN, CHG_EN, BUSY, TOUT, EARLY_TRIP);

  // rules that hold in every cycle, reset included
  always @(negedge CLK) begin
    logic [16:0] outputs;

    // a concatenation inside $isunknown reads as unknown in Icarus 13
    outputs = {EN, B, CATH, ANOD, SHORT, RST, SAMPLE, CMP_EN, CHG_EN, BUSY, TOUT, EARLY_TRIP};
    check(!$isunknown(outputs), $sformatf("unknown output %b", outputs));

    check(!(CATH && ANOD), "both diagonals on");
    check(!((CATH || ANOD) && SHORT), "bridge on with the short closed");
    check(!(CATH || ANOD) || (EN && BUSY && !SAMPLE && !CHG_EN),
          "bridge on without the blocks awake and the charger cut");
    check(!ANOD || !RST, "anodic bridge on with the monitor in reset");
    check(!SAMPLE || (EN && !RST && !CATH && !ANOD && !SHORT), "sample outside the interphase");
    check(SHORT || (EN && BUSY && !CHG_EN), "short open outside a pulse or with the charger on");
    check(CHG_EN || EN, "charger cut while powered down");
    check(!EN || BUSY, "awake but not busy");
    check(EN || B == 6'd0, $sformatf("B is %0d while powered down", B));
  end

  // pulse record, sampled at mid-cycle, positions in rising CLK edges
  localparam int SIGNALS = 11;
  localparam int EDGES = 4;
  localparam int EN_BIT = 0, CATH_BIT = 1, ANOD_BIT = 2, SHORT_BIT = 3, RST_BIT = 4;
  localparam int SAMPLE_BIT = 5, CMP_EN_BIT = 6, CHG_EN_BIT = 7, BUSY_BIT = 8;
  localparam int TOUT_BIT = 9, EARLY_BIT = 10;
  string names [SIGNALS] = '{"EN", "CATH", "ANOD", "SHORT", "RST", "SAMPLE", "CMP_EN", "CHG_EN",
                             "BUSY", "TOUT", "EARLY_TRIP"};

  int                 cycle = 0;
  bit                 recording = 0;
  logic [SIGNALS-1:0] previous;
  int                 rises [SIGNALS];
  int                 falls [SIGNALS];
  int                 rise_at [SIGNALS][EDGES];
  int                 fall_at [SIGNALS][EDGES];
  logic [5:0]         pulse_code;
  int                 pulse_tskip;
  int                 trip_at;
  logic               cmp_previous;
  real                v_dl_previous, v_dl_start, v_dl_end;
  real                i_sink_low, i_sink_high;

  function automatic logic [SIGNALS-1:0] levels();
    return {EARLY_TRIP, TOUT, BUSY, CHG_EN, CMP_EN, SAMPLE, RST, SHORT, ANOD, CATH, EN};
  endfunction

  always @(posedge CLK) cycle++;

  always @(negedge CLK) begin
    logic [SIGNALS-1:0] now;
    now = levels();

    if (recording) begin
      for (int s = 0; s < SIGNALS; s++) begin
        if (now[s] && !previous[s]) begin
          if (rises[s] < EDGES) rise_at[s][rises[s]] = cycle;
          rises[s]++;
        end
        if (!now[s] && previous[s]) begin
          if (falls[s] < EDGES) fall_at[s][falls[s]] = cycle;
          falls[s]++;
        end
      end

      check(!EN || B == pulse_code, $sformatf("B is %0d in a pulse of code %0d", B, pulse_code));

      // C_DL just before the cathodic phase and just after the anodic one
      if (now[CATH_BIT] && !previous[CATH_BIT]) v_dl_start = v_dl_previous;
      if (!now[ANOD_BIT] && previous[ANOD_BIT]) v_dl_end = model.v_dl;

      // CMP changes just after the strobe, so a rise seen here is that cycle's decision
      if (previous[ANOD_BIT] && CMP === 1'b1 && cmp_previous === 1'b0 && trip_at < 0)
        trip_at = cycle;

      if (CATH || ANOD) begin
        if (model.i_sink < i_sink_low) i_sink_low = model.i_sink;
        if (model.i_sink > i_sink_high) i_sink_high = model.i_sink;
      end
    end

    previous = now;
    cmp_previous = CMP;
    v_dl_previous = model.v_dl;
  end

  // ANOD and RST at any instant: every change, a zero-width one included,
  // the ANOD fall's delay from the last rising edge and the first RST fall
  // from the CATH rise
  real clock_rose_at;
  int  anod_changes, rst_changes;
  real anod_latency;
  real cath_rose_at, release_delay;

  always @(posedge CLK) clock_rose_at = $realtime;

  always @(ANOD)
    if (recording) begin
      anod_changes++;
      if (ANOD === 1'b0) anod_latency = $realtime - clock_rose_at;
    end

  always @(RST)
    if (recording) begin
      rst_changes++;
      if (RST === 1'b0 && release_delay < 0.0 && cath_rose_at >= 0.0)
        release_delay = $realtime - cath_rose_at;
    end

  always @(posedge CATH)
    if (recording && cath_rose_at < 0.0) cath_rose_at = $realtime;

  task automatic start_record();
    for (int s = 0; s < SIGNALS; s++) begin
      rises[s] = 0;
      falls[s] = 0;
      for (int e = 0; e < EDGES; e++) begin
        rise_at[s][e] = -1;
        fall_at[s][e] = -1;
      end
    end
    v_dl_start = 0.0;
    v_dl_end = 0.0;
    i_sink_low = 1.0;
    i_sink_high = -1.0;
    pulse_code = CODE;
    pulse_tskip = TSKIP;
    trip_at = -1;
    anod_changes = 0;
    rst_changes = 0;
    anod_latency = -1.0;
    cath_rose_at = -1.0;
    release_delay = -1.0;
    recording = 1;
  endtask

  // Waits for an output to change as seen at mid-cycle. An event control on
  // the output itself would also wake on a zero-width glitch.
  task automatic wait_for(input int s, input bit value);
    logic [SIGNALS-1:0] last, now;
    int guard;
    last = levels();
    for (guard = 0; guard < 3000; guard++) begin
      @(negedge CLK);
      now = levels();
      if (now[s] == value && last[s] != value) break;
      last = now;
    end
    check(guard < 3000, $sformatf("%s never went to %b", names[s], value));
  endtask

  // FIRE for four cycles, then wait for the pulse to end
  `include "seq_fire.svh"

  task automatic wait_done(input string label);
    int guard = 0;
    while (BUSY !== 1'b1 && guard < 20) begin
      @(posedge CLK);
      guard++;
    end
    check(BUSY === 1'b1, {label, ": pulse never started"});
    guard = 0;
    while (BUSY === 1'b1 && guard < 3000) begin
      @(posedge CLK);
      guard++;
    end
    check(BUSY === 1'b0, {label, ": pulse never ended"});
    repeat (3) @(negedge CLK);
  endtask

  task automatic pulse(input string label);
    start_record();
    fire();
    wait_done(label);
    recording = 0;
  endtask

  function automatic int anodic_cycles();
    return fall_at[ANOD_BIT][0] - rise_at[ANOD_BIT][0];
  endfunction

  function automatic real residual();
    return v_dl_end - v_dl_start;
  endfunction

  task automatic edges(input string label, input int s, input string name, input int up,
                       input int down);
    check(rises[s] == up && falls[s] == down,
          $sformatf("%s: %s rose %0d and fell %0d times, expected %0d and %0d", label, name,
                    rises[s], falls[s], up, down));
  endtask

  task automatic at(input string label, input string what, input int position,
                    input int expected);
    check(position == expected,
          $sformatf("%s: %s at cycle %0d, expected %0d", label, what, position, expected));
  endtask

  // Order and gaps of every output in one pulse. The state machine leaves the
  // anodic phase on the edge after a direct stop, or on the edge that drops
  // ANOD after a timeout or a decision taken before the stop was armed.
  task automatic check_order(input string label, input int twake, input int tcath);
    int start, cath_end, anod_end, off, tskip;
    tskip = (pulse_tskip < tcath) ? pulse_tskip : tcath - 1;
    start = rise_at[EN_BIT][0];
    cath_end = fall_at[CATH_BIT][0];
    anod_end = fall_at[ANOD_BIT][0];
    off = anod_end + (anod_latency > 0.0 ? 1 : 0);

    edges(label, EN_BIT, "EN", 1, 1);
    edges(label, CATH_BIT, "CATH", 1, 1);
    edges(label, ANOD_BIT, "ANOD", 1, 1);
    edges(label, SHORT_BIT, "SHORT", 1, 1);
    edges(label, RST_BIT, "RST", 2, 2);
    edges(label, SAMPLE_BIT, "SAMPLE", 1, 1);
    edges(label, CMP_EN_BIT, "CMP_EN", 1, 1);
    edges(label, CHG_EN_BIT, "CHG_EN", 1, 1);
    edges(label, BUSY_BIT, "BUSY", 1, 1);
    check(anod_changes == 2, $sformatf("%s: ANOD changed %0d times, a glitch", label,
                                       anod_changes));
    check(rst_changes == 4, $sformatf("%s: RST changed %0d times, expected 4", label,
                                      rst_changes));

    // wake: the charger is cut in the last two cycles, then the short opens
    at(label, "BUSY rise", rise_at[BUSY_BIT][0], start);
    at(label, "charger cut", fall_at[CHG_EN_BIT][0], start + twake - 2);
    at(label, "short open", fall_at[SHORT_BIT][0], start + twake);

    // Cathodic: the bridge, then the monitor released on the falling edge
    // TSKIP cycles later, seen at the next mid-cycle
    at(label, "cathodic start", rise_at[CATH_BIT][0], start + twake + 2);
    at(label, "monitor release", fall_at[RST_BIT][0], start + twake + 2 + tskip + 1);
    check(release_delay == (tskip + 0.5) * PERIOD,
          $sformatf("%s: monitor released %.1f ns after CATH rose, expected %.1f ns", label,
                    release_delay, (tskip + 0.5) * PERIOD));
    at(label, "cathodic end", cath_end, start + twake + 2 + tcath);

    // interphase: sample, monitor reset, comparator enabled, monitor released
    at(label, "sample start", rise_at[SAMPLE_BIT][0], cath_end + 1);
    at(label, "sample end", fall_at[SAMPLE_BIT][0], cath_end + 31);
    at(label, "monitor reset", rise_at[RST_BIT][0], cath_end + 32);
    at(label, "comparator enable", rise_at[CMP_EN_BIT][0], cath_end + 36);
    at(label, "second monitor release", fall_at[RST_BIT][1], cath_end + 100);
    at(label, "anodic start", rise_at[ANOD_BIT][0], cath_end + 101);

    // one cycle in BRIDGE_OFF, then the short and the charger
    at(label, "short closed", rise_at[SHORT_BIT][0], off + 1);
    at(label, "monitor reset after the pulse", rise_at[RST_BIT][1], off + 1);
    at(label, "comparator disable", fall_at[CMP_EN_BIT][0], off + 1);
    at(label, "charger restored", rise_at[CHG_EN_BIT][0], off + 2);
    at(label, "power down", fall_at[EN_BIT][0], off + 2);
    at(label, "end of BUSY", fall_at[BUSY_BIT][0], off + 101);
  endtask

  // ANOD cut on an edge by the registered path
  task automatic check_registered_stop(input string label);
    check(anod_latency == 0.0, $sformatf("%s: ANOD fell %.3f ns after the edge, expected on it",
                                         label, anod_latency));
  endtask

  // sink current of the model against CODE x LSB, through both phases
  task automatic check_sink(input string label, input int code);
    real expected;
    expected = code * I_LSB;
    check(i_sink_low >= expected * (1.0 - SINK_RELATIVE) - SINK_ABSOLUTE
          && i_sink_high <= expected * (1.0 + SINK_RELATIVE) + SINK_ABSOLUTE,
          $sformatf("%s: sink current %.3f to %.3f uA, expected %.3f uA", label,
                    i_sink_low * 1e6, i_sink_high * 1e6, expected * 1e6));
  endtask

  // A pulse ended by the comparator at the balance: ANOD falls the model's
  // decision delay after the strobe that tripped, well within a fifth of the
  // period, and the electrode keeps little charge.
  task automatic check_trip(input string label);
    check(trip_at >= 0 && fall_at[ANOD_BIT][0] == trip_at,
          $sformatf("%s: bridge off at cycle %0d after the trip at %0d", label,
                    fall_at[ANOD_BIT][0], trip_at));
    check(anod_latency > 0.0 && anod_latency <= 0.2 * PERIOD
          && anod_latency - model.comparator_delay * 1e9 < 1e-3
          && model.comparator_delay * 1e9 - anod_latency < 1e-3,
          $sformatf("%s: ANOD fell %.3f ns after the strobe, expected %.3f ns", label,
                    anod_latency, model.comparator_delay * 1e9));
    check(rises[TOUT_BIT] == 0 && TOUT === 1'b0, {label, ": TOUT raised"});
    check(rises[EARLY_BIT] == 0 && EARLY_TRIP === 1'b0, {label, ": EARLY_TRIP raised"});
  endtask

  task automatic check_balanced(input string label);
    check_trip(label);
    check(residual() >= -RESIDUAL_MAX && residual() <= RESIDUAL_MAX,
          $sformatf("%s: C_DL residual %.2f mV", label, residual() * 1e3));
  endtask

  task automatic check_quiet(input string label);
    check(EN === 1'b0 && B === 6'd0 && CATH === 1'b0 && ANOD === 1'b0 && SHORT === 1'b1
          && RST === 1'b1 && SAMPLE === 1'b0 && CMP_EN === 1'b0 && CHG_EN === 1'b1
          && BUSY === 1'b0,
          $sformatf("%s: outputs %b %b %b %b %b %b %b %b %b %b", label, EN, B, CATH, ANOD,
                    SHORT, RST, SAMPLE, CMP_EN, CHG_EN, BUSY));
  endtask

  // CMP forced high 1 ns after the given strobe, counted from the edge that
  // turns the bridge on as strobe 1
  task automatic trip_after(input int cycles);
    wait_for(ANOD_BIT, 1'b1);
    repeat (cycles - 1) @(posedge CLK);
    #1 force CMP = 1'b1;
  endtask

  task automatic settings(input int code, input int tcath, input int twake, input int tskip = 0);
    CODE = 6'(code);
    TCATH = 9'(tcath);
    TWAKE = 8'(twake);
    TSKIP = 5'(tskip);
  endtask

  // reset asserted inside a cycle, held three cycles, released on a falling edge
  task automatic reset_here(input string label, input bit expected_state);
    check(expected_state, {label, ": not in the expected state"});
    #(PERIOD * 0.3) RST_N = 1'b0;
    #1;
    check(SHORT === 1'b1 && CATH === 1'b0 && ANOD === 1'b0, {label, ": bridge or short in reset"});
    check_quiet({label, " in reset"});
    check(TOUT === 1'b0 && EARLY_TRIP === 1'b0, {label, ": flags in reset"});
    repeat (3) begin
      @(negedge CLK);
      check_quiet({label, " held in reset"});
    end
    RST_N = 1'b1;
    repeat (5) @(negedge CLK);
    check_quiet({label, " after reset"});
    check(TOUT === 1'b0 && EARLY_TRIP === 1'b0, {label, ": flags after reset"});
  endtask

  int case_start;

  task automatic begin_case(input string name);
    case_start = failures;
    $display("case %s", name);
  endtask

  task automatic end_case(input string name);
    $display("case %s: %0d failed checks", name, failures - case_start);
    repeat (20) @(negedge CLK);
  endtask

  real sink_at [64];
  int  skips [3] = '{0, 3, 31};
  int  skipped [3];

  initial RST_N = 1'b0;

  // the cases take 34 ms
  initial begin
    #100ms;
    $fatal(1, "the bench ran past 100 ms");
  end

  initial begin
    trace = $test$plusargs("trace");

    begin_case("reset at start");
    #1 check_quiet("reset from time zero");
    check(TOUT === 1'b0 && EARLY_TRIP === 1'b0, "flags in reset from time zero");
    repeat (3) @(negedge CLK);
    RST_N = 1'b1;
    repeat (5) @(negedge CLK);
    check_quiet("idle after reset");
    end_case("reset at start");

    // TSKIP 3 from the formula at -4%/V, the nominal model's C_S
    begin_case("normal pulse");
    settings(63, 350, 20, 3);
    pulse("normal pulse");
    check_order("normal pulse", 20, 350);
    check_balanced("normal pulse");
    check_sink("normal pulse", 63);
    $display("normal pulse: anodic %0d cycles, trip on strobe %0d, C_DL residual %.3f mV",
             anodic_cycles(), trip_at - rise_at[ANOD_BIT][0], residual() * 1e3);
    end_case("normal pulse");

    begin_case("every code");
    for (int code = 0; code < 64; code++) begin
      string label;
      label = $sformatf("code %0d", code);
      settings(code, 40, 20);
      pulse(label);
      check_order(label, 20, 40);
      check_sink(label, code);
      sink_at[code] = i_sink_high;
      if (code > 0) begin
        check_balanced(label);
        check(sink_at[code] - sink_at[code - 1] > 0.5 * I_LSB,
              $sformatf("%s: sink current step %.3f uA", label,
                        (sink_at[code] - sink_at[code - 1]) * 1e6));
      end
    end
    $display("every code: full scale %.2f uA", sink_at[63] * 1e6);
    end_case("every code");

    // comparator that never trips: the timeout ends the anodic phase
    begin_case("comparator stuck low");
    settings(63, 350, 20);
    force CMP = 1'b0;
    pulse("stuck low");
    release CMP;
    check_order("stuck low", 20, 350);
    check(anodic_cycles() == 437, $sformatf("stuck low: timeout after %0d cycles",
                                            anodic_cycles()));
    check_registered_stop("stuck low");
    at("stuck low", "TOUT rise", rise_at[TOUT_BIT][0], fall_at[ANOD_BIT][0]);
    edges("stuck low", EARLY_BIT, "EARLY_TRIP", 0, 0);
    repeat (100) @(negedge CLK);
    check(TOUT === 1'b1, "stuck low: TOUT not held after the pulse");
    settings(63, 40, 20);
    force CMP = 1'b0;
    pulse("stuck low, short pulse");
    release CMP;
    at("stuck low, short pulse", "TOUT clear", fall_at[TOUT_BIT][0], rise_at[EN_BIT][0]);
    check(anodic_cycles() == 50, $sformatf("stuck low: timeout after %0d cycles at 40",
                                           anodic_cycles()));
    check(TOUT === 1'b1 && EARLY_TRIP === 1'b0, "stuck low, short pulse: flags");
    pulse("after stuck low");
    at("after stuck low", "TOUT clear", fall_at[TOUT_BIT][0], rise_at[EN_BIT][0]);
    check_balanced("after stuck low");
    end_case("comparator stuck low");

    // A level left high must not end the anodic phase before the bridge is
    // on: the first strobe after the bridge turned on ends it, two cycles in.
    // CMP was never low, so the direct stop stays unarmed and the registered
    // path ends the phase.
    begin_case("comparator stuck high");
    settings(63, 350, 20);
    force CMP = 1'b1;
    pulse("stuck high");
    release CMP;
    check_order("stuck high", 20, 350);
    check(anodic_cycles() == 2, $sformatf("stuck high: anodic phase of %0d cycles",
                                          anodic_cycles()));
    check_registered_stop("stuck high");
    at("stuck high", "EARLY_TRIP rise", rise_at[EARLY_BIT][0], fall_at[ANOD_BIT][0]);
    edges("stuck high", TOUT_BIT, "TOUT", 0, 0);
    repeat (100) @(negedge CLK);
    check(EARLY_TRIP === 1'b1, "stuck high: EARLY_TRIP not held after the pulse");
    pulse("after stuck high");
    at("after stuck high", "EARLY_TRIP clear", fall_at[EARLY_BIT][0], rise_at[EN_BIT][0]);
    check_balanced("after stuck high");
    end_case("comparator stuck high");

    // A high left from strobes before the arming, held until the next
    // decision lands, as a latch would: through the strobe that turns the
    // bridge on, then through the first armed strobe. Neither may touch ANOD.
    begin_case("stale comparator level");
    for (int strobe = 1; strobe <= 2; strobe++) begin
      string label;
      label = $sformatf("stale until strobe %0d", strobe);
      settings(63, 350, 20);
      start_record();
      fork
        fire();
        begin
          wait_for(CMP_EN_BIT, 1'b1);
          force CMP = 1'b1;
          @(posedge ANOD);
          repeat (strobe - 1) @(posedge CLK);
          #(model.comparator_delay * 1e9) release CMP;
        end
      join
      wait_done(label);
      recording = 0;
      check_order(label, 20, 350);
      check_balanced(label);
    end
    end_case("stale comparator level");

    // Decisions at the strobe one short of half of TCATH and at half, TCATH
    // even and odd. EARLY_TRIP counts to the deciding strobe, as before the
    // direct stop, and the bridge is now on one cycle less than that count.
    begin_case("short anodic phase");
    for (int tcath = 40; tcath <= 41; tcath++)
      for (int length = (tcath + 1) / 2 - 1; length <= (tcath + 1) / 2; length++) begin
        string label;
        bit early;
        label = $sformatf("trip at strobe %0d of %0d", length, tcath);
        early = 2 * length < tcath;
        settings(63, tcath, 20);
        start_record();
        fork
          fire();
          trip_after(length);
        join
        wait_done(label);
        recording = 0;
        release CMP;
        check_order(label, 20, tcath);
        check(anodic_cycles() == length - 1, $sformatf("%s: anodic phase of %0d cycles", label,
                                                       anodic_cycles()));
        check(EARLY_TRIP === early, $sformatf("%s: EARLY_TRIP %b", label, EARLY_TRIP));
        check(TOUT === 1'b0, {label, ": TOUT raised"});
      end
    pulse("after short anodic");
    check_balanced("after short anodic");
    end_case("short anodic phase");

    begin_case("clamp");
    settings(63, 511, 20);
    pulse("TCATH 511");
    check_order("TCATH 511", 20, 400);
    check_balanced("TCATH 511");
    settings(63, 401, 20);
    pulse("TCATH 401");
    check_order("TCATH 401", 20, 400);
    settings(63, 400, 20);
    pulse("TCATH 400");
    check_order("TCATH 400", 20, 400);
    settings(63, 511, 20);
    force CMP = 1'b0;
    pulse("TCATH 511 stuck low");
    release CMP;
    check(anodic_cycles() == 500, $sformatf("TCATH 511: timeout after %0d cycles",
                                            anodic_cycles()));
    check_registered_stop("TCATH 511 stuck low");
    settings(63, 40, 0);
    pulse("TWAKE 0");
    check_order("TWAKE 0", 3, 40);
    end_case("clamp");

    // Monitor release TSKIP + 0.5 cycles after CATH rises. The held droop
    // loses about TSKIP cycles, and so does the anodic phase.
    begin_case("monitor release");
    foreach (skips[i]) begin
      string label;
      label = $sformatf("TSKIP %0d", skips[i]);
      settings(63, 350, 20, skips[i]);
      pulse(label);
      check_order(label, 20, 350);
      check_trip(label);
      skipped[i] = anodic_cycles();
      $display("%s: anodic %0d cycles, C_DL residual %.3f mV", label, anodic_cycles(),
               residual() * 1e3);
      check(skipped[0] - skipped[i] >= skips[i] - 1 && skipped[0] - skipped[i] <= skips[i] + 1,
            $sformatf("%s: anodic phase of %0d cycles against %0d at TSKIP 0", label,
                      skipped[i], skipped[0]));
    end

    // TSKIP changed before and after the release has no effect on this pulse
    settings(63, 350, 20, 3);
    start_record();
    fire();
    TSKIP = 5'd31;
    wait_for(CATH_BIT, 1'b1);
    TSKIP = 5'd0;
    wait_for(RST_BIT, 1'b0);
    TSKIP = 5'd17;
    wait_done("TSKIP changed");
    recording = 0;
    pulse_tskip = 3;
    check_order("TSKIP changed", 20, 350);
    check_balanced("TSKIP changed");

    // clamped half a cycle short of the end of CATH
    settings(63, 20, 20, 31);
    pulse("TSKIP 31 at TCATH 20");
    check_order("TSKIP 31 at TCATH 20", 20, 20);
    end_case("monitor release");

    // settings changed in every phase are taken at the next FIRE only
    begin_case("settings in mid-pulse");
    settings(45, 120, 20, 5);
    start_record();
    fire();
    settings(7, 300, 60, 20);
    wait_for(CATH_BIT, 1'b1);
    settings(20, 9, 3, 0);
    repeat (10) @(posedge CLK);
    settings(21, 10, 4, 31);
    wait_for(SAMPLE_BIT, 1'b1);
    settings(50, 200, 100, 1);
    wait_for(ANOD_BIT, 1'b1);
    repeat (10) @(posedge CLK);
    settings(33, 60, 30, 2);
    wait_done("mid-pulse settings");
    recording = 0;
    check_order("mid-pulse settings", 20, 120);
    check_balanced("mid-pulse settings");
    check_sink("mid-pulse settings", 45);
    pulse("settings after the change");
    check_order("settings after the change", 30, 60);
    check_balanced("settings after the change");
    check_sink("settings after the change", 33);
    end_case("settings in mid-pulse");

    // FIRE in every phase, and held from the short into idle
    begin_case("FIRE inside a pulse");
    settings(63, 100, 20);
    start_record();
    fire();
    wait_for(CATH_BIT, 1'b1);
    fire();
    wait_for(SAMPLE_BIT, 1'b1);
    fire();
    wait_for(ANOD_BIT, 1'b1);
    repeat (5) @(negedge CLK);
    fire();
    wait_for(SHORT_BIT, 1'b1);
    repeat (5) @(negedge CLK);
    FIRE = 1'b1;
    wait_done("FIRE inside");
    repeat (20) @(negedge CLK);
    FIRE = 1'b0;
    repeat (200) @(negedge CLK);
    recording = 0;
    check_order("FIRE inside", 20, 100);
    check_balanced("FIRE inside");
    end_case("FIRE inside a pulse");

    // reset in every state, with the flags set before the reset in idle
    begin_case("reset in every state");
    settings(63, 40, 20);
    force CMP = 1'b0;
    pulse("before idle reset");
    release CMP;
    reset_here("idle with TOUT", TOUT === 1'b1 && BUSY === 1'b0);
    force CMP = 1'b1;
    pulse("before idle reset");
    release CMP;
    reset_here("idle with EARLY_TRIP", EARLY_TRIP === 1'b1 && BUSY === 1'b0);

    fire();
    repeat (5) @(posedge CLK);
    reset_here("wake", EN === 1'b1 && SHORT === 1'b1 && CHG_EN === 1'b1);

    fire();
    wait_for(CHG_EN_BIT, 1'b0);
    reset_here("wake, charger cut", EN === 1'b1 && SHORT === 1'b1 && CHG_EN === 1'b0);

    fire();
    wait_for(SHORT_BIT, 1'b0);
    reset_here("cathodic, bridge off", SHORT === 1'b0 && RST === 1'b1 && CATH === 1'b0);

    fire();
    wait_for(CATH_BIT, 1'b1);
    repeat (10) @(posedge CLK);
    reset_here("cathodic", CATH === 1'b1);

    fire();
    wait_for(SAMPLE_BIT, 1'b1);
    repeat (10) @(posedge CLK);
    reset_here("interphase, sampling", SAMPLE === 1'b1);

    fire();
    wait_for(CMP_EN_BIT, 1'b1);
    repeat (10) @(posedge CLK);
    reset_here("interphase, comparator enabled", CMP_EN === 1'b1 && RST === 1'b1);

    fire();
    wait_for(ANOD_BIT, 1'b1);
    repeat (10) @(posedge CLK);
    reset_here("anodic", ANOD === 1'b1);

    fire();
    wait_for(ANOD_BIT, 1'b0);
    reset_here("bridge off", ANOD === 1'b0 && SHORT === 1'b0 && EN === 1'b1);

    fire();
    wait_for(SHORT_BIT, 1'b1);
    repeat (10) @(posedge CLK);
    reset_here("short", SHORT === 1'b1 && BUSY === 1'b1 && EN === 1'b0);

    pulse("after the resets");
    check_order("after the resets", 20, 40);
    check_balanced("after the resets");
    end_case("reset in every state");

    $display("checks: %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
