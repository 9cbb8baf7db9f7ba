`timescale 1ns / 1ps

module kelf_trim_tb;

  localparam int CLOCK_HZ = 50_000_000;
  localparam real PERIOD_NS = 1.0e9 / CLOCK_HZ;
  localparam int SETTLE_CLOCKS = int'($ceil(2000.0 / PERIOD_NS));
  localparam int TIMEOUT_CLOCKS = int'($ceil(20000.0 / PERIOD_NS));
  localparam int CODES = 32;
  localparam int STEPS = 6;
  localparam int SEARCH_CLOCKS = 2 * STEPS * (SETTLE_CLOCKS + TIMEOUT_CLOCKS);

  // a word TIMEOUT_CLOCKS after the measure pulse is too late, and one a clock earlier is still taken
  localparam int EDGE_LATENCY = TIMEOUT_CLOCKS - 1;
  localparam int HOLD_CLOCKS = 150;

  localparam int STALE = 1;
  localparam int LATE = 2;
  localparam int RESTART = 4;
  localparam int RESET = 8;
  localparam int HELD_START = 16;
  localparam int AGAIN = 32;
  localparam int SILENT = 64;
  localparam int EDGE = 128;
  localparam int PAST = 256;

  logic clk = 1'b0;
  logic rst_n;
  logic start;
  logic [4:0] stored_code;
  logic [7:0] phase;
  logic [4:0] phase_code;
  logic phase_valid;
  logic measure;
  logic [4:0] trim;
  logic done;
  logic timeout;

  kelf_trim #(.CLOCK_HZ(CLOCK_HZ)) dut (.*);

  always #(PERIOD_NS / 2) clk = ~clk;

  // die under test
  int die;
  int stored;
  int flags;
  int latency;
  int kept;
  int step_count;
  int steps[STEPS];
  int words[CODES];
  int failures = 0;

  // clocks counted on rising edges, code changes seen on falling ones
  int cycle = 0;
  logic start_last = 1'b0;
  bit start_taken = 0;
  int changed_at = 0;
  logic [4:0] last_trim;
  logic [4:0] previous_trim;
  logic last_measure = 1'b0;
  bit watching = 0;

  // tester state
  bit serving = 0;
  int measured[$];
  int answer_at = -1;
  int late_at = -1;
  int stale_at = -1;
  logic [4:0] asked;

  function automatic logic [7:0] wrong(int word);
    return word <= 0 ? 8'sd60 : -8'sd60;
  endfunction

  task automatic fail(string text);
    $display("fail die %0d %s", die, text);
    failures++;
  endtask

  task automatic pulse_start(int width);
    start = 1'b1;
    measured.delete();
    answer_at = -1;
    late_at = -1;
    repeat (width) @(negedge clk);
    start = 1'b0;
  endtask

  always @(posedge clk) begin
    cycle++;
    start_taken = start === 1'b1 && start_last !== 1'b1 && rst_n === 1'b1;
    start_last = start;
  end

  // a taken start counts as a code change, even when trim already shows 16
  always @(negedge clk) begin
    if (watching) begin
      if (trim !== last_trim) previous_trim = last_trim;
      if (start_taken || trim !== last_trim) begin
        changed_at = cycle;
        if (serving && (flags & STALE)) stale_at = cycle + 3;
      end
      if (measure === 1'b1 && last_measure === 1'b1) fail("measure is high for more than one clock");
      if (measure === 1'b1 && last_measure !== 1'b1 && cycle - changed_at != SETTLE_CLOCKS)
        fail($sformatf("measure came %0d clocks after the code change, not %0d", cycle - changed_at,
                       SETTLE_CLOCKS));
    end
    last_trim = trim;
    last_measure = measure;
  end

  // tester: answers each measure pulse after its latency, with stale and mistagged words on request
  always @(negedge clk) begin
    phase_valid = 1'b0;
    phase = 8'hxx;
    phase_code = 5'bxxxxx;
    if (serving) begin
      if (measure === 1'b1) begin
        asked = trim;
        measured.push_back(trim);
        answer_at = cycle + ((flags & EDGE) ? EDGE_LATENCY : latency);
        // the last measurement of a timed-out die gets no word, or one just too late
        if ((flags & SILENT) && measured.size() == step_count) answer_at = -1;
        if ((flags & PAST) && measured.size() == step_count) answer_at = cycle + EDGE_LATENCY + 1;
        if (flags & LATE) late_at = cycle + 1;
        // a word during the pulse itself comes too early
        if (flags & STALE) begin
          phase_valid = 1'b1;
          phase_code = trim;
          phase = wrong(words[trim]);
        end
      end else if (cycle == answer_at) begin
        phase_valid = 1'b1;
        phase_code = asked;
        phase = words[asked];
      end else if (cycle == late_at && previous_trim !== asked) begin
        phase_valid = 1'b1;
        phase_code = previous_trim;
        phase = wrong(words[asked]);
      end else if (cycle == stale_at) begin
        phase_valid = 1'b1;
        phase_code = trim;
        phase = wrong(words[trim]);
      end
    end
  end

  task automatic expect_idle(string when, int code);
    if (trim !== 5'(code)) fail($sformatf("trim is %b, not the stored code %0d, %s", trim, code, when));
    if (done !== 1'b0) fail($sformatf("done is %b %s", done, when));
    if (measure !== 1'b0) fail($sformatf("measure is %b %s", measure, when));
    if (timeout !== 1'b0) fail($sformatf("timeout is %b %s", timeout, when));
  endtask

  task automatic check_sequence();
    string text;
    text = "";
    foreach (measured[index]) text = {text, $sformatf(" %0d", measured[index])};
    if (measured.size() != step_count) begin
      fail($sformatf("measured%s, expected %0d codes", text, step_count));
    end else begin
      foreach (measured[index])
        if (measured[index] != steps[index]) begin
          fail($sformatf("measured%s, code %0d should be %0d", text, index, steps[index]));
          break;
        end
    end
  endtask

  // search until done, with a second start or a reset partway when the die asks for one
  task automatic search(string round);
    int clocks;
    bit restarted;
    bit was_reset;
    restarted = 0;
    was_reset = 0;
    serving = 1;
    pulse_start((flags & HELD_START) ? 5 : 1);
    clocks = 0;
    while (done !== 1'b1 && clocks < SEARCH_CLOCKS) begin
      @(negedge clk);
      clocks++;
      if (done !== 1'b1 && done !== 1'b0) fail($sformatf("done is %b during the search", done));
      if ((flags & RESTART) && !restarted && measured.size() == 2 && cycle == answer_at + 3) begin
        restarted = 1;
        pulse_start(1);
        clocks = 0;
      end
      if ((flags & RESET) && !was_reset && measured.size() == 3 && cycle == answer_at - 1) begin
        was_reset = 1;
        serving = 0;
        rst_n = 1'b0;
        repeat (3) @(negedge clk);
        expect_idle("in reset", stored);
        rst_n = 1'b1;
        repeat (4) @(negedge clk);
        expect_idle("after a reset in the search", stored);
        serving = 1;
        pulse_start(1);
        clocks = 0;
      end
    end
    serving = 0;
    if ((flags & RESTART) && !restarted) fail($sformatf("no second start was given in the %s search", round));
    if ((flags & RESET) && !was_reset) fail($sformatf("no reset was given in the %s search", round));
    if (done !== 1'b1) begin
      fail($sformatf("no done within %0d clocks in the %s search", SEARCH_CLOCKS, round));
      return;
    end
    if (trim !== 5'(kept)) fail($sformatf("kept %0d, expected %0d, in the %s search", trim, kept, round));
    if (timeout !== ((flags & (SILENT | PAST)) != 0))
      fail($sformatf("timeout is %b at done in the %s search", timeout, round));
    check_sequence();
  endtask

  // done and the kept code hold, whatever the stored code does; after a timeout trim follows it
  task automatic hold();
    logic [4:0] held;
    bit gave_up;
    held = trim;
    gave_up = (flags & (SILENT | PAST)) != 0;
    for (int clock = 0; clock < HOLD_CLOCKS; clock++) begin
      if (clock == HOLD_CLOCKS / 2) stored_code = ~stored_code;
      @(negedge clk);
      if (gave_up) held = stored_code;
      if (trim !== held || done !== 1'b1 || measure !== 1'b0 || timeout !== gave_up) begin
        fail($sformatf("after done trim %b, done %b, measure %b, timeout %b", trim, done, measure, timeout));
        break;
      end
    end
    stored_code = 5'(stored);
  endtask

  task automatic run_die();
    string text;
    serving = 0;
    start = 1'b0;
    stored_code = 5'(stored);
    rst_n = 1'b0;
    repeat (3) @(negedge clk);
    expect_idle("in reset", stored);
    rst_n = 1'b1;
    repeat (4) @(negedge clk);
    expect_idle("after reset", stored);

    // trim follows the stored code until a start
    stored_code = 5'(stored) ^ 5'b10101;
    @(negedge clk);
    expect_idle("after the stored code moved", stored ^ 5'b10101);
    stored_code = 5'(stored);
    @(negedge clk);
    previous_trim = trim ^ 5'b00001;
    last_trim = trim;
    watching = 1;

    search("first");
    if (done === 1'b1) begin
      hold();
      if (flags & AGAIN) search("second");
    end
    watching = 0;

    text = "";
    foreach (measured[index]) text = {text, $sformatf(" %0d", measured[index])};
    $display("die %0d kept %0d expected %0d measured%s", die, trim, kept, text);
  endtask

  initial begin
    string path;
    string header;
    int file;
    int count;
    int read;
    rst_n = 1'b0;
    start = 1'b0;
    stored_code = 5'd0;
    if (!$value$plusargs("vectors=%s", path)) begin
      $display("error no +vectors= file");
      $finish(0);
    end
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("error %s cannot be opened", path);
      $finish(0);
    end
    read = $fgets(header, file);
    read = $fscanf(file, "%d", count);
    if (read != 1 || count < 1) begin
      $display("error %s has no die count", path);
      $finish(0);
    end

    for (die = 0; die < count; die++) begin
      read = $fscanf(file, "%d %d %d %d %d", stored, flags, latency, kept, step_count);
      for (int index = 0; index < STEPS; index++) read += $fscanf(file, "%d", steps[index]);
      for (int code = 0; code < CODES; code++) read += $fscanf(file, "%d", words[code]);
      if (read != 5 + STEPS + CODES) begin
        $display("error die %0d in %s is short", die, path);
        $finish(0);
      end
      run_die();
    end
    $fclose(file);
    $display("dice %0d failures %0d", count, failures);
    $finish(0);
  end

endmodule
