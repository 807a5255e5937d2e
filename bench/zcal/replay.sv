`timescale 1ps/100fs
// Plays a calibration's recorded comparator decisions into gilda_zcal. At every strobe the logic must
// drive the recorded controls, and at the end it must hold the recorded codes.
module zcal_replay;
  logic       pclk = 1'b0;
  logic       rst_n = 1'b0;
  logic       go = 1'b0;
  logic       cmp_out = 1'b0;
  logic       cal_on, cal_zero, cal_sel, cal_swap, cal_clk;
  logic [5:0] cal_pcode, cal_ncode, cal_pcode_up, cal_ncode_up;
  logic [5:0] cal_trim;
  logic       cal_trim_half;
  logic [1:0] phase;
  logic       busy, done, fail, retried;
  logic [5:0] pcal, ncal, pcal_order0, pcal_order1, ncal_order0, ncal_order1;
  logic [5:0] trim;

  int record [0:511][0:9];
  int count, expected_pcal, expected_ncal, expected_trim, expected_fail;
  int asked = 0;
  int mismatches = 0;
  string path, expected;

  gilda_zcal #(.POWER_CYCLES(2), .SETTLE_CYCLES(1), .STROBE_CYCLES(3)) zcal (
    .pclk, .rst_n, .go, .abort(1'b0), .cmp_out, .cal_on, .cal_zero, .cal_sel, .cal_swap, .cal_pcode,
    .cal_ncode, .cal_pcode_up, .cal_ncode_up, .cal_trim, .cal_trim_half, .cal_clk, .phase, .busy, .done, .fail, .retried,
    .pcal, .ncal, .trim, .pcal_order0, .pcal_order1, .ncal_order0, .ncal_order1);

  always #2500 pclk = !pclk;

  // recorded decisions
  initial begin
    int file, fields;
    if (!$value$plusargs("decisions=%s", path) || !$value$plusargs("count=%d", count) ||
        !$value$plusargs("expected=%s", expected))
      $fatal(1, "replay: +decisions, +count and +expected are needed");
    if (count < 1 || count > 512)
      $fatal(1, "replay: %0d decisions", count);
    fields = $sscanf(expected, "%d %d %d %d", expected_pcal, expected_ncal, expected_trim, expected_fail);
    if (fields != 4)
      $fatal(1, "replay: +expected=%s", expected);
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "replay: cannot open %s", path);
    for (int line = 0; line < count; line++) begin
      int values [0:9];
      fields = $fscanf(file, "%d %d %d %d %d %d %d %d %d %d", values[0], values[1], values[2], values[3],
                       values[4], values[5], values[6], values[7], values[8], values[9]);
      if (fields != 10)
        $fatal(1, "replay: line %0d of %s is not ten numbers", line + 1, path);
      for (int field = 0; field < 10; field++)
        record[line][field] = values[field];
    end
    $fclose(file);

    repeat (3) @(posedge pclk);
    rst_n = 1'b1;
    @(posedge pclk);
    go <= 1'b1;
    @(posedge pclk);
    go <= 1'b0;
  end

  // one recorded decision a strobe
  always @(posedge cal_clk) begin
    if (asked >= count) begin
      mismatches++;
      $display("replay: decision %0d was not recorded", asked + 1);
    end else begin
      if (cal_zero != record[asked][0] || cal_sel != record[asked][1] || cal_swap != record[asked][2] ||
          cal_pcode != record[asked][3] || cal_pcode_up != record[asked][4] || cal_ncode != record[asked][5] ||
          cal_ncode_up != record[asked][6] || cal_trim != record[asked][7] ||
          cal_trim_half != record[asked][8]) begin
        mismatches++;
        $display("replay: decision %0d asked zero %0d sel %0d swap %0d codes %0d %0d %0d %0d trim %0d %0d",
                 asked + 1, cal_zero, cal_sel, cal_swap, cal_pcode, cal_pcode_up, cal_ncode, cal_ncode_up,
                 cal_trim, cal_trim_half);
      end
      cmp_out <= record[asked][9] != 0;
    end
    asked++;
  end

  // end of the run
  initial begin
    fork
      wait (done || fail);
      begin
        #(64'd2000 * 5000);
        $display("replay: the calibration did not end");
        mismatches++;
      end
    join_any
    repeat (2) @(posedge pclk);
    if (asked != count) begin
      mismatches++;
      $display("replay: %0d decisions asked, %0d recorded", asked, count);
    end
    if (fail != (expected_fail != 0) || (!fail && (pcal != expected_pcal || ncal != expected_ncal)) ||
        trim != expected_trim) begin
      mismatches++;
      $display("replay: ended with pcal %0d ncal %0d trim %0d fail %0d", pcal, ncal, trim, fail);
    end
    $display("replay mismatches = %0d", mismatches);
    $finish;
  end
endmodule
