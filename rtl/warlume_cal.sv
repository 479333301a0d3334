`timescale 1ns/1ns

module warlume_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       det,
    input  logic       test_mode,
    input  logic       test_force,
    input  logic [5:0] test_code,
    output logic       bias_en,
    output logic       cal,
    output logic       hold,
    output logic       pol,
    output logic [4:0] mag,
    output logic       half,
    output logic       hpol,
    output logic       done,
    output logic [5:0] code
);

  // clock edge at which each step takes effect, counted from the first edge with en high
  localparam logic [5:0] BIAS_EDGE = 6'd2;
  localparam logic [5:0] CAL_EDGE = 6'd9;
  localparam logic [5:0] SIGN_EDGE = 6'd10;
  localparam logic [5:0] FIRST_JUDGE_EDGE = 6'd12;
  localparam logic [5:0] LAST_COUNT_EDGE = 6'd41;
  localparam logic [5:0] HALF_EDGE = 6'd43;
  localparam logic [5:0] RELEASE_EDGE = 6'd44;
  localparam logic [5:0] DONE_EDGE = 6'd48;

  logic       reset_n;
  logic [1:0] enable_sync;
  logic [5:0] cycle;
  logic [5:0] next_cycle;
  logic       advance;

  logic       bias_q;
  logic       cal_q;
  logic       hold_q;
  logic       done_q;

  logic       searching;
  logic       found;
  logic       det_sampled;
  logic [4:0] mag_sampled;
  logic       flip;

  logic       trim_pol;
  logic [4:0] trim_mag;
  logic       trim_half;
  logic       trim_hpol;

  logic [1:0] force_sync;
  logic [5:0] forced_code;
  logic       forcing;

  // held in reset while either pin is low, so the sequence starts on the en level
  assign reset_n = rst_n & en;

  assign advance = enable_sync[1] && (cycle != DONE_EDGE);
  assign next_cycle = cycle + 6'd1;

  // a flip shows as det equal to pol, because det reads !cmp while cal is high
  // judging starts at edge 12 because pol and the detector register both sample det at
  // edge 10, and a metastable det could otherwise split them into a false flip.
  assign flip = searching && advance && (next_cycle >= FIRST_JUDGE_EDGE)
                && (det_sampled == trim_pol);

  // sequence counter
  // the counter restarts at 1 because the synchroniser's second stage rises at edge 1,
  // so the counter then equals the number of the last edge.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      enable_sync <= 2'b00;
      cycle <= 6'd1;
    end else begin
      enable_sync <= {enable_sync[0], 1'b1};
      if (advance)
        cycle <= next_cycle;
    end
  end

  // mode controls
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      bias_q <= 1'b0;
      cal_q <= 1'b0;
      hold_q <= 1'b1;
      done_q <= 1'b0;
    end else if (advance) begin
      if (next_cycle == BIAS_EDGE) begin
        bias_q <= 1'b1;
        hold_q <= 1'b0;
      end
      if (next_cycle == CAL_EDGE) begin
        cal_q <= 1'b1;
        hold_q <= 1'b1;
      end
      if (next_cycle == RELEASE_EDGE) begin
        cal_q <= 1'b0;
        hold_q <= 1'b0;
      end
      if (next_cycle == DONE_EDGE)
        done_q <= 1'b1;
    end
  end

  // detector register
  // the code under test is registered with its detector sample, so a flip seen one
  // edge late holds the code that caused it rather than the code now applied.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      det_sampled <= 1'b0;
      mag_sampled <= 5'd0;
    end else begin
      det_sampled <= det;
      mag_sampled <= trim_mag;
    end
  end

  // sign decision and search
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      searching <= 1'b0;
      found <= 1'b0;
      trim_pol <= 1'b0;
      trim_mag <= 5'd0;
      trim_half <= 1'b0;
      trim_hpol <= 1'b0;
    end else if (advance) begin
      if (next_cycle == SIGN_EDGE) begin
        trim_pol <= ~det;
        searching <= 1'b1;
      end

      if (flip) begin
        trim_mag <= mag_sampled;
        found <= 1'b1;
        searching <= 1'b0;
      end else if (searching && next_cycle <= LAST_COUNT_EDGE) begin
        trim_mag <= trim_mag + 5'd1;
      end

      // half step against the held direction, or with it when code 31 never flipped
      if (next_cycle == HALF_EDGE) begin
        searching <= 1'b0;
        trim_half <= 1'b1;
        trim_hpol <= (found || flip) ? ~trim_pol : trim_pol;
      end
    end
  end

  // forced code
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      force_sync <= 2'b00;
      forced_code <= 6'd0;
    end else begin
      force_sync <= {force_sync[0], test_mode & test_force};
      forced_code <= test_code;
    end
  end

  assign forcing = force_sync[1];

  // outputs
  assign bias_en = bias_q;
  assign cal = cal_q;
  assign hold = hold_q | ~reset_n;
  assign done = done_q;

  assign pol = forcing ? forced_code[5] : trim_pol;
  assign mag = forcing ? forced_code[4:0] : trim_mag;
  assign half = forcing ? 1'b0 : trim_half;
  assign hpol = forcing ? 1'b0 : trim_hpol;
  assign code = {pol, mag};

endmodule
