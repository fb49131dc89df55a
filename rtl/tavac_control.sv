`timescale 1ns/1ps
module tavac_control (
    input  logic clk, pd, comp, refine,
    output logic sample, sample_top, comp_clk, done,
    output logic [8:0] hi, lo,
    output logic hit, lot,
    output logic [11:0] data);

  logic [1:0] release_sync;
  logic       reset;
  logic [2:0] wake;
  logic       running;
  logic [4:0] cycle;
  logic       start;
  logic       sample_hold;
  logic       window;
  logic [8:0] bits;
  logic       lsb;
  logic [2:0] repeats;
  logic       refining;
  logic [11:0] refined;
  logic       fresh;

  // reset synchroniser
  always_ff @(posedge clk or posedge pd)
    if (pd) release_sync <= 2'b00;
    else    release_sync <= {release_sync[0], 1'b1};

  assign reset = ~release_sync[1];

  // wake hold-off
  // conversions start 7 cycles after the reset is released, so comparison 1
  // fires at least 0.62 us after PD release, after the 0.5 us bias start-up
  always_ff @(posedge clk or posedge reset)
    if (reset)         wake <= 3'd0;
    else if (!running) wake <= wake + 3'd1;

  assign running = wake == 3'd7;

  // cycle counter
  // every value from 19 up begins a new conversion, so the unused states
  // 20 to 31 fall back into the frame on the next edge
  assign start = running ? cycle >= 5'd19 : wake == 3'd6;

  always_ff @(posedge clk or posedge reset)
    if (reset)      cycle <= 5'd0;
    else if (start) cycle <= 5'd0;
    else            cycle <= cycle + 5'd1;

  // mode register
  always_ff @(posedge clk or posedge reset)
    if (reset)      refining <= 1'b0;
    else if (start) refining <= refine;

  // sampling phase
  always_ff @(posedge clk or posedge reset)
    if (reset) sample_top <= 1'b0;
    else       sample_top <= start || (running && cycle <= 5'd1);

  always_ff @(negedge clk or posedge reset)
    if (reset) sample_hold <= 1'b0;
    else       sample_hold <= sample_top;

  assign sample = sample_top | sample_hold;

  // comparator clock
  // the window register changes on rising edges only, while ~clk is low,
  // so the gate cannot glitch
  always_ff @(posedge clk or posedge reset)
    if (reset) window <= 1'b0;
    else       window <= running && !start && cycle >= 5'd3 && cycle <= 5'd16;

  assign comp_clk = ~clk & window;

  // successive approximation
  // the edge at the end of cycle c registers comparison c - 3. comparisons
  // 1 to 9 set capacitor 12 - c. comparison 10 only sets the level that
  // comparisons 11 to 14 repeat, and those are counted. in the refinement
  // mode comparison 10 is kept as bit 0 and moves the termination half an
  // LSB towards the centre of the decided code, so the repeats split it.
  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      hi      <= '0;
      lo      <= '0;
      hit     <= 1'b0;
      lot     <= 1'b0;
      bits    <= '0;
      lsb     <= 1'b0;
      repeats <= '0;
    end else if (start) begin
      hi      <= '0;
      lo      <= '0;
      hit     <= 1'b0;
      lot     <= 1'b0;
      repeats <= '0;
    end else if (running) begin
      if (cycle >= 5'd4 && cycle <= 5'd12) begin
        hi[12 - cycle]   <= comp;
        lo[12 - cycle]   <= ~comp;
        bits[12 - cycle] <= comp;
      end
      if (cycle == 5'd13 && refining) begin
        hit <= comp;
        lot <= ~comp;
        lsb <= comp;
      end
      if (cycle >= 5'd14 && cycle <= 5'd17)
        repeats <= repeats + {2'b00, comp};
      if (cycle == 5'd17) begin
        hi  <= '0;
        lo  <= '0;
        hit <= 1'b0;
        lot <= 1'b0;
      end
    end

  // refinement code
  // 4 x C10 - 1 + r. with no repeat ones this is {C10 - 1, 2'b11}, so a
  // decrement does instead of an adder, and code 0 is held at 0 rather than
  // wrapping to 4095. otherwise the low bits are r - 1, which is repeats[2]
  // because the count never exceeds 4.
  assign refined = repeats != 3'd0      ? {bits, lsb, 1'b0, repeats[2]} :
                   {bits, lsb} == 10'd0 ? 12'd0 :
                                          {{bits, lsb} - 10'd1, 2'b11};

  // output register
  // 8 x D9..D1 plus the repeat count equals 4 x (C10 with bit 0 cleared) + S,
  // and S never exceeds 4, so no adder is needed
  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      data  <= '0;
      fresh <= 1'b0;
    end else begin
      fresh <= running && !start && cycle == 5'd18;
      if (running && !start && cycle == 5'd18)
        data <= refining ? refined : {bits, repeats};
    end

  // done rises half a cycle after data is loaded and falls half a cycle into
  // the next conversion, so data is stable around either edge of done
  always_ff @(negedge clk or posedge reset)
    if (reset) done <= 1'b0;
    else       done <= fresh;

endmodule
