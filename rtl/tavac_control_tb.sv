`timescale 1ns/1ps
module tavac_control_tb;

  localparam real PERIOD = 50.0;

  logic clk = 1'b0;
  logic pd = 1'b1;
  logic comp = 1'b0;
  logic refine = 1'b0;
  logic sample, sample_top, comp_clk, done;
  logic [8:0] hi, lo;
  logic hit, lot;
  logic [11:0] data;

  tavac_control dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  int failures = 0;
  int conversions_checked = 0;
  int refined_checked = 0;

  bit  conversion_clean = 0;
  int  cycle_index = -1;
  int  pulses = 0, pulses_counted = 0;
  logic [11:0] held_data = '0;
  bit  done_due = 0;
  bit  conversion_mode = 0, mode_counted = 0;
  bit  waking = 1;
  realtime last_rise = 0, last_fall = 0, data_moved = 0, done_rose = 0;

  task automatic fail(input string message);
    failures++;
    if (failures <= 20)
      $display("FAIL at %0t: %s", $realtime, message);
  endtask

  // analog side
  // an ideal CDAC with weights 256..1 LSB, a termination that adds half an
  // LSB on hit and takes it away on lot, and a comparator that decides at the
  // rising edge of comp_clk. with pattern_on set, repeats 11 to 14 return
  // pattern[0] to pattern[3] instead of the comparison.
  real vin = 0.5;
  real offset = 0.0;
  bit pattern_on = 0;
  bit [3:0] pattern = 4'b0000;

  int  compare_index = 0;
  bit  decision [1:14];
  real dac;

  function automatic real dac_level();
    real level = 0.0;
    for (int i = 0; i < 9; i++)
      level += (real'(hi[i]) - real'(lo[i])) * (2.0 ** i);
    return level + 0.5 * (real'(hit) - real'(lot));
  endfunction

  always @(posedge sample_top) compare_index = 0;

  always @(posedge comp_clk) begin
    bit result;
    compare_index++;
    if (^{hi, lo, hit, lot} === 1'bx)
      fail("hi, lo, hit or lot unknown at a comparison");
    dac = dac_level();
    if (pattern_on && compare_index >= 11 && compare_index <= 14)
      result = pattern[compare_index - 11];
    else
      result = (vin - dac) > offset;
    if (compare_index >= 1 && compare_index <= 14) begin
      decision[compare_index] = result;
      check_dac(compare_index);
    end
    comp <= #2 result;
  end

  // dac state at comparison k
  task automatic check_dac(input int k);
    logic [8:0] hi_expected, lo_expected;
    hi_expected = '0;
    lo_expected = '0;
    for (int i = 0; i < 9; i++)
      if (9 - i < k) begin
        hi_expected[i] = decision[9 - i];
        lo_expected[i] = !decision[9 - i];
      end
    if (conversion_clean && (hi !== hi_expected || lo !== lo_expected))
      fail($sformatf("comparison %0d: hi %b lo %b, expected %b %b",
                     k, hi, lo, hi_expected, lo_expected));
  endtask

  // frame checker
  // every output is sampled 5 ns into each half cycle and compared with the
  // frame expected for the cycle number counted from the rise of sample_top

  always @(posedge clk) last_rise = $realtime;
  always @(negedge clk) last_fall = $realtime;

  // the mode is taken from refine as the conversion starts, and the one of the
  // finished conversion is kept for its result, which is checked after the
  // next conversion has started
  always @(posedge sample_top) begin
    pulses_counted = pulses;
    pulses = 0;
    mode_counted = conversion_mode;
    conversion_mode = refine;
    waking = 0;
    if (!pd) begin
      if (conversion_clean && cycle_index != 19)
        fail($sformatf("frame of %0d cycles", cycle_index + 1));
      conversion_clean = 1;
      cycle_index = -1;
    end
  end

  always @(negedge sample_top)
    if (!pd && $realtime != last_rise)
      fail("sample_top fell away from a rising edge");

  always @(negedge sample)
    if (!pd && $realtime != last_fall)
      fail("sample fell away from a falling edge");

  always @(posedge comp_clk) pulses++;

  task automatic check_always();
    if (^{sample, sample_top, comp_clk, done, hi, lo, hit, lot, data} === 1'bx)
      fail($sformatf("unknown output %b",
                     {sample, sample_top, comp_clk, done, hi, lo, hit, lot, data}));
    if ((hi & lo) != 0)
      fail($sformatf("hi %b and lo %b both set", hi, lo));
    if (hit && lot)
      fail("hit and lot both set");
    if (sample && ((hi | lo) != 0 || hit || lot))
      fail("hi, lo, hit or lot set while sampling");
    if (pd && {sample, sample_top, comp_clk, done, hi, lo, hit, lot, data} != 0)
      fail("output active in power-down");
  endtask

  task automatic check_frame(input bit high_half);
    int n = cycle_index;
    bit expect_sample = high_half ? n <= 3 : n <= 2;
    bit expect_comp_clk = !high_half && n >= 4 && n <= 17;
    bit termination = conversion_mode && n >= 14 && n <= 17;
    if (sample_top !== (n <= 2)) fail($sformatf("sample_top in cycle %0d", n));
    if (sample !== expect_sample) fail($sformatf("sample in cycle %0d", n));
    if (comp_clk !== expect_comp_clk) fail($sformatf("comp_clk in cycle %0d", n));
    if (done !== (high_half ? n == 0 && done_due : n == 19))
      fail($sformatf("done in cycle %0d", n));
    if (n == 19 && !high_half) done_due = 1;
    if (n == 0 && high_half) done_due = 0;
    if ((n <= 4 || n >= 18) && (hi | lo) != 0)
      fail($sformatf("DAC not parked in cycle %0d", n));
    if (hit !== (termination && decision[10]) || lot !== (termination && !decision[10]))
      fail($sformatf("hit %b lot %b in cycle %0d, mode %b, comparison 10 %b",
                     hit, lot, n, conversion_mode, decision[10]));
    if (n == 19 && high_half) held_data = data;
    else if (data !== held_data) fail($sformatf("data moved in cycle %0d", n));
    if (n > 19) fail("frame longer than 20 cycles");
  endtask

  always @(posedge clk) begin
    #5;
    check_always();
    if (!pd && conversion_clean) begin
      cycle_index++;
      check_frame(1);
    end
  end

  always @(negedge clk) begin
    #5;
    check_always();
    if (!pd && conversion_clean)
      check_frame(0);
  end

  always @(posedge pd) begin
    conversion_clean = 0;
    done_due = 0;
    held_data = '0;
    waking = 1;
  end

  // mode register
  // it must read low from power-down until the first conversion starts
  always @(posedge clk) begin
    #1;
    if (waking && dut.refining !== 1'b0)
      fail("mode register set before the first conversion");
  end

  // capture window
  // data must be stable from half a cycle before done rises until done falls
  always @(data) data_moved = $realtime;

  always @(posedge done) begin
    done_rose = $realtime;
    if (!pd && $realtime - data_moved < PERIOD / 2 - 1.0)
      fail($sformatf("data moved %.1f ns before done rose", $realtime - data_moved));
  end

  always @(negedge done)
    if (!pd && data_moved > done_rose)
      fail("data moved while done was high");

  // conversion checks
  function automatic int ideal_code(input real level);
    real position = $floor(level - offset) + 512.0;
    if (position < 0.0) return 0;
    if (position > 1023.0) return 1023;
    return int'(position);
  endfunction

  // data for a 10-bit code and the ones among comparisons 11 to 14
  function automatic int expected_data(input bit mode, input int code, input int ones);
    int r;
    if (!mode)
      return 4 * (code & ~1) + ones;
    r = ones == 0 ? 0 : ones == 4 ? 2 : 1;
    if (4 * code - 1 + r < 0)
      return 0;
    return 4 * code - 1 + r;
  endfunction

  // a pattern with the given number of ones, varied by index
  function automatic bit [3:0] pattern_with(input int ones, input int index);
    int count = 0, pick;
    for (int p = 0; p < 16; p++)
      if ($countones(p[3:0]) == ones) count++;
    pick = index % count;
    for (int p = 0; p < 16; p++)
      if ($countones(p[3:0]) == ones) begin
        if (pick == 0) return p[3:0];
        pick--;
      end
    return 4'b0000;
  endfunction

  function automatic int pattern_ones();
    int ones = 0;
    for (int k = 11; k <= 14; k++) ones += decision[k];
    return ones;
  endfunction

  task automatic wait_done(output bit seen);
    seen = 0;
    repeat (60) begin
      @(posedge clk);
      #1;
      if (done) begin
        seen = 1;
        return;
      end
    end
    fail("no done within 60 cycles");
  endtask

  // in the refinement mode the ideal repeats all agree, on the side of the
  // decided code's centre where the input lies
  task automatic check_result(input real level);
    int code10 = 0;
    int code = ideal_code(level);
    int ones, from_log, expected;
    for (int k = 1; k <= 10; k++) code10 = code10 * 2 + decision[k];
    from_log = expected_data(mode_counted, code10, pattern_ones());
    if (pattern_on)
      ones = $countones(pattern);
    else if (mode_counted)
      ones = level - offset > code - 511.5 ? 4 : 0;
    else
      ones = code % 2 ? 4 : 0;
    expected = expected_data(mode_counted, code, ones);
    conversions_checked++;
    if (mode_counted) refined_checked++;
    if (pulses_counted != 14)
      fail($sformatf("%0d comp_clk pulses in a conversion", pulses_counted));
    if (data !== from_log)
      fail($sformatf("mode %b: data %0d, comparisons give %0d", mode_counted, data, from_log));
    if (data !== expected)
      fail($sformatf("mode %b input %.3f LSB offset %.2f: data %0d, expected %0d",
                     mode_counted, level, offset, data, expected));
  endtask

  // parameters for the next conversion are set during done, ahead of its
  // sampling phase
  task automatic convert(input real level, input real comparator_offset = 0.0,
                         input bit use_pattern = 0, input bit [3:0] repeats = 4'b0);
    bit seen;
    vin = level;
    offset = comparator_offset;
    pattern_on = use_pattern;
    pattern = repeats;
    wait_done(seen);
    if (seen) check_result(level);
  endtask

  // refine is read as a conversion starts, and convert is entered just after
  // that, so a new mode holds from the conversion after the one in flight
  task automatic select_mode(input bit mode);
    refine = mode;
    convert(vin, offset, pattern_on, pattern);
  endtask

  // refine scrambled
  // it toggles 10 ns after every rising edge and takes a random value 5 ns
  // after every falling edge, so it changes in every cycle and its value at
  // each rising edge is random
  bit scramble = 0;
  int seed = 1;

  always @(posedge clk)
    if (scramble) begin
      #10 if (scramble) refine = !refine;
      #20 if (scramble) refine = $random(seed) & 1;
    end

  // wake-up from power-down
  // pd is released at the given offset after a rising edge. comparison 1 must
  // fire at least 0.62 us later, after the 0.5 us bias start-up, and the first
  // done must rise 27.5 to 28.5 cycles after release.
  task automatic wake(input real phase);
    realtime released, first_compare, first_done;
    bit seen;
    @(posedge clk);
    #(phase);
    pd = 1'b0;
    released = $realtime;
    fork
      begin
        @(posedge comp_clk);
        first_compare = $realtime;
      end
      wait_done(seen);
    join
    first_done = $realtime - 1.0 - PERIOD / 2;
    if (first_compare - released < 620.0)
      fail($sformatf("comparison 1 at %.1f ns after release", first_compare - released));
    if (!seen || first_done - released < 27.5 * PERIOD || first_done - released > 28.5 * PERIOD)
      fail($sformatf("first done at %.1f ns after release", first_done - released));
    if (seen) check_result(vin);
  endtask

  task automatic power_down(input realtime length);
    pd = 1'b1;
    #3;
    check_always();
    #(length);
  endtask

  // stimulus
  real vin_list[] = '{-600.0, -512.5, -511.9, -511.1, 511.1, 511.9, 512.5, 600.0};
  real transition_list[] = '{-256.0, -128.0, -64.0, -1.0, 0.0, 1.0, 64.0, 128.0, 256.0,
                             -510.0, 510.0, 384.0, -384.0};
  real phase_list[] = '{1.0, 24.0, 26.0, 49.0};
  int unused_list[] = '{20, 23, 27, 31};
  real offset_list[] = '{3.3, -7.6, 0.4, 2.0, -2.0};
  real offset_vin_list[] = '{10.2, -200.9, 0.1, 511.2, -511.2};

  task automatic convert_ends_and_transitions();
    foreach (vin_list[j]) convert(vin_list[j]);
    foreach (transition_list[j]) begin
      convert(transition_list[j] - 0.25);
      convert(transition_list[j] + 0.25);
      convert(transition_list[j] - 0.75);
      convert(transition_list[j] + 0.75);
    end
  endtask

  initial begin
    bit seen;
    int refined_start, checked_start, refined_scrambled, specified_scrambled;

    $timeformat(-9, 1, " ns", 10);
    #200;
    vin = 0.5;
    wake(1.0);

    // every code at mid-step
    for (int i = -512; i < 512; i++) convert(i + 0.5);

    // beyond both ends and near the major transitions
    convert_ends_and_transitions();

    // comparator offset
    convert(10.2, 3.3);
    convert(-200.9, -7.6);
    convert(0.1, 0.4);
    convert(511.5, 2.0);
    convert(-511.5, -2.0);

    // scripted repeats on an even and an odd code
    convert(100.5, 0.0, 1, 4'b1111);
    convert(100.5, 0.0, 1, 4'b1000);
    convert(100.5, 0.0, 1, 4'b0001);
    convert(100.5, 0.0, 1, 4'b0101);
    convert(101.5, 0.0, 1, 4'b0000);
    convert(101.5, 0.0, 1, 4'b1000);
    convert(101.5, 0.0, 1, 4'b1111);
    convert(-300.5, 0.0, 1, 4'b1110);
    convert(511.5, 0.0, 1, 4'b0000);
    convert(-511.5, 0.0, 1, 4'b1000);
    convert(-20.5);

    // power-down inside a conversion, released at several phases
    foreach (phase_list[j]) begin
      convert(-37.5);
      repeat (7 + j) @(posedge clk);
      #(11.0 + 5.0 * j);
      power_down(300.0);
      vin = 77.5 - 13.0 * j;
      wake(phase_list[j]);
      convert(200.5);
    end

    // counter forced into unused states
    foreach (unused_list[j]) begin
      convert(5.5);
      repeat (4 + j) @(posedge clk);
      #7;
      dut.cycle = unused_list[j];
      #0;
      if (dut.cycle !== unused_list[j])
        fail("counter could not be forced");
      conversion_clean = 0;
      wait_done(seen);
      convert(-123.5);
      convert(321.5);
    end

    // refinement mode, each half of every code
    select_mode(1);
    for (int i = -512; i < 512; i++) begin
      convert(i + 0.25);
      convert(i + 0.75);
    end

    // refinement mode, ends, transitions and offset
    convert_ends_and_transitions();
    foreach (offset_list[j]) convert(offset_vin_list[j], offset_list[j]);

    // every code with every count of repeat ones, in both modes
    for (int mode = 0; mode < 2; mode++) begin
      select_mode(mode);
      for (int code = 0; code < 1024; code++)
        for (int ones = 0; ones <= 4; ones++)
          convert(code - 511.75 + 0.5 * (ones % 2), 0.0, 1, pattern_with(ones, code));
    end

    // refine changed in every cycle
    // the inputs sit off the centres, where the two modes give different data
    convert(-0.25);
    refined_start = refined_checked;
    checked_start = conversions_checked;
    scramble = 1;
    for (int i = 0; i < 64; i++) convert(-400.25 + 12.5 * i);
    scramble = 0;
    refined_scrambled = refined_checked - refined_start;
    specified_scrambled = conversions_checked - checked_start - refined_scrambled;
    if (refined_scrambled < 16 || specified_scrambled < 16)
      fail($sformatf("scrambled refine gave %0d refinement and %0d specification conversions",
                     refined_scrambled, specified_scrambled));

    // power-down during the repeats of a refinement conversion
    // refine is then held low or high through the wake, and the first
    // conversion must take the mode from its own start
    for (int mode = 0; mode < 2; mode++) begin
      select_mode(1);
      convert(40.25);
      repeat (15) @(posedge clk);
      #7;
      if (!(hit ^ lot))
        fail("no termination move before power-down");
      power_down(300.0);
      refine = mode;
      vin = 77.25 - 90.5 * mode;
      wake(phase_list[mode]);
      if (mode_counted != mode)
        fail("first conversion after power-down in the wrong mode");
      convert(200.75);
      convert(-3.25);
    end

    if (conversions_checked < 13000)
      fail($sformatf("only %0d conversions checked", conversions_checked));
    if (refined_checked < 7000)
      fail($sformatf("only %0d refinement conversions checked", refined_checked));
    $display("failures = %0d", failures);
    $finish(0);
  end

  initial begin
    #40ms;
    fail("bench timed out");
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
