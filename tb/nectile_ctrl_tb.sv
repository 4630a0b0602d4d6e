// =============================================================================
// nectile_ctrl_tb.sv  Self-checking testbench of nectile_ctrl
// =============================================================================
`timescale 1ps/1ps

module nectile_ctrl_tb;

  // ---------------------------------------------------------------------------
  // Timing
  // ---------------------------------------------------------------------------
  localparam int PERIOD = 5000;
  localparam int HIGH   = 2500;
  localparam int SETUP  = 2000;
  localparam int HOLD   = 300;
  localparam int CYCLES = 160;

  // Seed of the random part of the sequence
  localparam int SEED_MIXED_TRAFFIC = 1793;

  localparam int SAMPLES = 6;
  localparam int OUTPUTS = 6;

  // Sample points within a cycle, from its rising edge. The first comes
  // before the hold limit, the last after the setup limit.
  function automatic int sample_time(int index);
    case (index)
      0:       return 100;
      1:       return 1000;
      2:       return HIGH - 100;
      3:       return HIGH + 100;
      4:       return PERIOD - SETUP + 100;
      default: return PERIOD - 50;
    endcase
  endfunction

  function automatic string output_name(int index);
    case (index)
      0:       return "addr_l";
      1:       return "din_l";
      2:       return "read_q";
      3:       return "write_q";
      4:       return "pre_n";
      default: return "park";
    endcase
  endfunction

  // ---------------------------------------------------------------------------
  // Design and model
  // ---------------------------------------------------------------------------
  logic        clk = 1'b0;
  logic        en  = 1'b0;
  logic        we  = 1'b0;
  logic [5:0]  addr = '0;
  logic [31:0] din  = '0;

  logic [5:0]  addr_l,  model_addr_l;
  logic        read_q,  model_read_q;
  logic        write_q, model_write_q;
  logic        pre_n,   model_pre_n;
  logic        park,    model_park;
  logic [31:0] din_l,   model_din_l;

  nectile_ctrl dut (
    .clk, .en, .we, .addr, .din,
    .addr_l, .read_q, .write_q, .pre_n, .park, .din_l
  );

  nectile_ctrl_model model (
    .clk, .en, .we, .addr, .din,
    .addr_l (model_addr_l), .read_q (model_read_q), .write_q (model_write_q),
    .pre_n (model_pre_n), .park (model_park), .din_l (model_din_l)
  );

  // ---------------------------------------------------------------------------
  // Cycle plan
  // ---------------------------------------------------------------------------
  // early: en and we move at the hold limit of the previous edge
  // late:  they move at the setup limit, in the low phase
  typedef enum {IDLE, READ, WRITE} op_t;

  op_t         op     [CYCLES];
  logic        late   [CYCLES];
  logic [5:0]  row    [CYCLES];
  logic [31:0] word   [CYCLES];

  // directed part: idles, back-to-back reads and writes, idles between
  localparam int DIRECTED = 20;
  localparam logic [2 * DIRECTED - 1:0] DIRECTED_OPS =
    {2'd0, 2'd0, 2'd1, 2'd1, 2'd2, 2'd2, 2'd1, 2'd2, 2'd1, 2'd0,
     2'd2, 2'd0, 2'd1, 2'd0, 2'd0, 2'd2, 2'd1, 2'd1, 2'd0, 2'd0};

  int seed;
  int pick;

  task automatic plan_directed();
    for (int k = 0; k < DIRECTED; k++) begin
      case (DIRECTED_OPS[2 * (DIRECTED - 1 - k) +: 2])
        2'd1:    op[k] = READ;
        2'd2:    op[k] = WRITE;
        default: op[k] = IDLE;
      endcase
      late[k] = (k % 3 == 2);
      row[k]  = 6'(63 - 5 * k);
      word[k] = 32'hA5A5_0000 ^ (32'h0001_0001 << (k % 16));
    end
  endtask

  // random traffic, a quarter of it idle, and two idle cycles at the end
  task automatic plan_random();
    seed = SEED_MIXED_TRAFFIC;
    for (int k = DIRECTED; k < CYCLES - 2; k++) begin
      pick = $urandom(seed) % 4;
      seed = seed + 1;
      op[k]   = pick == 0 ? IDLE : (pick == 1 ? WRITE : READ);
      late[k] = $urandom(seed) % 2;
      seed = seed + 1;
      row[k]  = 6'($urandom(seed));
      seed = seed + 1;
      word[k] = $urandom(seed);
      seed = seed + 1;
    end
    op[CYCLES - 2] = IDLE;
    op[CYCLES - 1] = IDLE;
    for (int i = CYCLES - 2; i < CYCLES; i++) begin
      late[i] = 1'b0;
      row[i]  = '0;
      word[i] = '0;
    end
  endtask

  // ---------------------------------------------------------------------------
  // Stimulus
  // ---------------------------------------------------------------------------
  // Cycle k's rising edge is at (k + 1) * PERIOD. addr and din move at the
  // hold limit after the previous edge. Between cycles that are both idle
  // they toggle through the low phase as well, and en stays low.
  initial begin
    plan_directed();
    plan_random();
    for (int k = 0; k < CYCLES; k++) begin
      #(HOLD);
      addr = row[k];
      din  = word[k];
      if (!late[k]) begin
        en = op[k] != IDLE;
        we = op[k] == WRITE;
      end

      #(HIGH - HOLD);
      clk = 1'b0;

      #(PERIOD - HIGH - SETUP);
      if (late[k]) begin
        en = op[k] != IDLE;
        we = op[k] == WRITE;
      end
      if (op[k] == IDLE) begin
        addr = ~row[k];
        din  = ~word[k];
        we   = ~we;
      end

      #(SETUP);
      clk = 1'b1;
    end
  end

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------
  int checks   [OUTPUTS];
  int failures = 0;

  task automatic compare(int index, logic [31:0] seen, logic [31:0] expected);
    checks[index]++;
    if (seen !== expected) begin
      failures++;
      if (failures <= 20)
        $display("mismatch at %0t ps: %s is %h, expected %h", $time, output_name(index), seen, expected);
    end
  endtask

  int fewest;

  initial begin
    #(PERIOD);
    for (int k = 0; k < CYCLES; k++) begin
      for (int s = 0; s < SAMPLES; s++) begin
        #((k + 1) * PERIOD + sample_time(s) - $time);
        compare(0, 32'(addr_l), 32'(model_addr_l));
        compare(1, din_l, model_din_l);
        compare(2, 32'(read_q), 32'(model_read_q));
        compare(3, 32'(write_q), 32'(model_write_q));
        compare(4, 32'(pre_n), 32'(model_pre_n));
        compare(5, 32'(park), 32'(model_park));
      end
    end

    fewest = checks[0];
    for (int i = 1; i < OUTPUTS; i++)
      if (checks[i] < fewest)
        fewest = checks[i];
    $display("failures = %0d", failures);
    $display("checks = %0d", fewest);
    $finish;
  end

endmodule
