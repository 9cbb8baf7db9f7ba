`timescale 1ns / 1ps

module kelf_trim_reset_tb;

  localparam int CLOCK_HZ = 50_000_000;
  localparam real PERIOD_NS = 1.0e9 / CLOCK_HZ;
  localparam int SEARCH_CLOCKS = 2000;

  logic clk;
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

  bit checking = 0;
  bit running = 0;
  int samples = 0;
  bit [7:0] reported = '0;

  // every output bit, each reported the first time it is unknown
  task automatic sample();
    logic [7:0] outputs;
    string names[8];
    names = '{"trim[0]", "trim[1]", "trim[2]", "trim[3]", "trim[4]", "measure", "done", "timeout"};
    outputs = {timeout, done, measure, trim};
    samples++;
    for (int index = 0; index < 8; index++)
      if ($isunknown(outputs[index]) && !reported[index]) begin
        reported[index] = 1;
        $display("unknown %s at %0d ns", names[index], int'($realtime));
      end
  endtask

  always #(PERIOD_NS / 4) if (checking) sample();

  always #(PERIOD_NS / 2) if (running) clk = ~clk;

  // the phase bus floats except while a word is valid
  task automatic answer(int word);
    @(negedge clk);
    phase_valid = 1'b1;
    phase_code = trim;
    phase = 8'(word);
    @(negedge clk);
    phase_valid = 1'b0;
    phase_code = 'z;
    phase = 'z;
  endtask

  task automatic search(bit answering);
    int clocks;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    clocks = 0;
    while (done !== 1'b1 && clocks < SEARCH_CLOCKS) begin
      @(negedge clk);
      clocks++;
      if (answering && measure === 1'b1) answer(trim < 5'd12 ? -3 : 5);
    end
  endtask

  initial begin
    logic [4:0] kept;
    bit gave_up;
    clk = 1'bx;
    rst_n = 1'bx;
    start = 1'bx;
    stored_code = 'x;
    phase = 'z;
    phase_code = 'z;
    phase_valid = 1'bx;

    // reset with the clock stopped, then started
    #5;
    stored_code = 5'b01101;
    start = 1'b0;
    phase_valid = 1'b0;
    rst_n = 1'b0;
    #1 checking = 1;
    #40;
    clk = 1'b0;
    running = 1;
    repeat (5) @(negedge clk);
    rst_n = 1'b1;
    repeat (20) @(negedge clk);
    stored_code = 5'b10010;
    repeat (5) @(negedge clk);

    // one search on words that always favour the lower code, then one whose first word never comes
    search(1);
    kept = trim;
    repeat (20) @(negedge clk);
    search(0);
    gave_up = timeout === 1'b1 && trim === stored_code;
    repeat (20) @(negedge clk);

    // reset again partway through a search
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    repeat (50) @(negedge clk);
    rst_n = 1'b0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (20) @(negedge clk);

    checking = 0;
    if (reported == '0 && (kept !== 5'd11 || !gave_up || done !== 1'b0 || trim !== stored_code))
      $display("error the search or the reset did not behave, so the samples prove little");
    $display("samples %0d unknown_outputs %0d", samples, $countones(reported));
    $finish(0);
  end

endmodule
