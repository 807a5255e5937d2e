`timescale 1ps/100fs
// APB host and eye probe shared by the model benches

module model_apb_host (
  input  logic        pclk,
  output logic        psel,
  output logic        penable,
  output logic        pwrite,
  output logic [7:0]  paddr,
  output logic [31:0] pwdata,
  input  logic [31:0] prdata,
  input  logic        pready,
  input  logic        pslverr
);
  initial begin
    psel = 0;
    penable = 0;
    pwrite = 0;
    paddr = 0;
    pwdata = 0;
  end

  // We drive on the falling edge and look at pready 1 ps later, so the slave's registered
  // outputs are read in mid-cycle and never race the rising edge.
  task automatic transfer(input logic write, input logic [7:0] address, input logic [31:0] data,
                          output logic [31:0] result);
    logic error;

    @(negedge pclk);
    psel = 1;
    penable = 0;
    pwrite = write;
    paddr = address;
    pwdata = data;

    @(negedge pclk);
    penable = 1;
    #1;
    while (!pready) begin
      @(negedge pclk);
      #1;
    end
    result = prdata;
    error = pslverr;

    @(negedge pclk);
    psel = 0;
    penable = 0;
    pwrite = 0;
    if (error) $fatal(1, "APB: slave error at address 0x%02h", address);
  endtask

  task automatic write(input logic [7:0] address, input logic [31:0] data);
    logic [31:0] unused;
    transfer(1, address, data, unused);
  endtask

  task automatic read(input logic [7:0] address, output logic [31:0] data);
    transfer(0, address, 0, data);
  endtask
endmodule


// Records what the logic sends on d and the model's opt_ma on a grid of PHASES points a UI,
// both locked to one rising edge of ckw, then finds the eye or slices at a fixed point.
module model_eye_probe #(
  parameter int PHASES = 25,
  parameter int MAX_CYCLES = 512,
  parameter int MAX_LATENCY = 64
) (
  input logic       ckw,
  input real        opt_ma,
  input logic [7:0] d
);
  localparam real UNIT_INTERVAL = 62.5;
  localparam real STEP = UNIT_INTERVAL / PHASES;
  localparam int MAX_BITS = 8 * MAX_CYCLES;
  localparam int MAX_SAMPLES = (MAX_BITS + MAX_LATENCY + 1) * PHASES;

  logic    sent [MAX_BITS];
  real     samples [MAX_SAMPLES];
  realtime start;
  int      bits;

  // best eye
  real height;
  real threshold;
  int  latency;
  int  phase;
  int  parity;

  task automatic record(input int cycles);
    if (cycles < 1 || cycles > MAX_CYCLES) $fatal(1, "probe: cannot record %0d ckw cycles", cycles);
    @(posedge ckw);
    start = $realtime;
    bits = 8 * cycles;
    fork
      for (int cycle = 0; cycle < cycles; cycle++) begin
        @(negedge ckw);
        for (int k = 0; k < 8; k++) sent[8 * cycle + k] = d[k];
      end
      for (int index = 0; index < (bits + MAX_LATENCY + 1) * PHASES; index++) begin
        // x != x does not find a NaN in this Verilator, so the range test stands in
        if (!(opt_ma > -1.0e30 && opt_ma < 1.0e30)) $fatal(1, "probe: opt_ma is not finite at %0t", $realtime);
        samples[index] = opt_ma;
        #(STEP);
      end
    join
  endtask

  function automatic realtime sample_time(input int bit_index, input int at_latency, input int at_phase);
    return start + ((bit_index + at_latency) * PHASES + at_phase) * STEP;
  endfunction

  // Bits first .. first + count - 1, every stride-th one (bit doubling sends each bit twice at 8 Gb/s).
  // The largest opening sets the height. For slicing we then move to the middle of the run of
  // points around it that open to within 10 % of it, so a flat eye top is sampled at its centre.
  task automatic find_eye(input int stride, input int first, input int count);
    localparam int POINTS = (MAX_LATENCY + 1) * PHASES;
    real opening [POINTS];
    real middle [POINTS];
    real best_opening [POINTS];
    real best_middle [POINTS];
    int  best = 0;
    int  low, high;
    real margin;

    height = -1.0e9;
    if (first < 0 || first + count > bits) $fatal(1, "probe: bits %0d + %0d not recorded", first, count);
    for (int offset = 0; offset < stride; offset++) begin
      for (int point = 0; point < POINTS; point++) begin
        real lowest_one = 1.0e9;
        real highest_zero = -1.0e9;
        for (int n = first + offset; n < first + count; n += stride) begin
          real value = samples[n * PHASES + point];
          if (sent[n]) begin
            if (value < lowest_one) lowest_one = value;
          end else if (value > highest_zero) highest_zero = value;
        end
        if (lowest_one > 1.0e8 || highest_zero < -1.0e8)
          $fatal(1, "probe: the recorded bits hold only ones or only zeros");
        opening[point] = lowest_one - highest_zero;
        middle[point] = 0.5 * (lowest_one + highest_zero);
      end
      for (int point = 0; point < POINTS; point++)
        if (opening[point] > height) begin
          height = opening[point];
          best = point;
          parity = (first + offset) % stride;
          best_opening = opening;
          best_middle = middle;
        end
    end

    // centre of the near-best run
    margin = 0.1 * (height > 0.0 ? height : -height);
    low = best;
    high = best;
    while (low > 0 && best_opening[low - 1] >= height - margin) low--;
    while (high < POINTS - 1 && best_opening[high + 1] >= height - margin) high++;
    best = (low + high) / 2;
    latency = best / PHASES;
    phase = best % PHASES;
    threshold = best_middle[best];
  endtask

  // Word clocks from `from` until after the last error, 0 with none
  function automatic int words_until_clean(input realtime from, input realtime last_error, input int errors,
                                           input real word_period);
    return errors == 0 ? 0 : int'($ceil((last_error - from) / word_period));
  endfunction

  // Slice at the point find_eye chose, counting only bits sampled at or after from
  task automatic slice(input int stride, input realtime from, output int compared, output int errors,
                       output realtime last_error);
    compared = 0;
    errors = 0;
    last_error = from;
    for (int n = parity; n < bits; n += stride) begin
      realtime at = sample_time(n, latency, phase);
      logic decided;
      if (at < from) continue;
      decided = samples[(n + latency) * PHASES + phase] > threshold;
      compared++;
      if (decided != sent[n]) begin
        errors++;
        last_error = at;
      end
    end
  endtask
endmodule
