`timescale 1ns/1ps
// Control and decoding logic of the bohrix cyclic ADC.
// A conversion takes 17 clock cycles: cycle 0 samples the input, and each of cycles 1 to 16 ends
// with one raw bit from the comparator, first bit first. Calibration converts the shorted input
// twice, with the first bit forced to 0 and then to 1, and a binary search over the radix table
// finds the column where both codes weigh the same; four searches are summed into RADIX.
// Normal codes are weighed with the column nearest RADIX/4 and rounded to 12 bits.

module bohrix_logic (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        pd,
  input  logic        start,
  input  logic        cal,
  input  logic        comp,
  output logic        sample,
  output logic        calshort,
  output logic        forced,
  output logic        fbit,
  output logic [11:0] dout,
  output logic        done,
  output logic        busy,
  output logic [15:0] raw,
  output logic [8:0]  radix,
  output logic        calfail
);

  localparam logic [8:0] RADIX_RESET = 9'd256;
  localparam int         WAKE_CYCLES = 8;

  typedef enum logic [2:0] {
    CAL_IDLE, CAL_CONV0, CAL_CONV1, SEARCH_LOW, SEARCH_HIGH, SEARCH_HALVE, SEARCH_PICK
  } cal_state_t;

  // reset release
  logic rst_meta, rst_sync_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rst_meta   <= 1'b0;
      rst_sync_n <= 1'b0;
    end else begin
      rst_meta   <= 1'b1;
      rst_sync_n <= rst_meta;
    end
  end

  // pin synchronisers
  logic pd_s, start_s, cal_s, start_d, cal_d;

  bohrix_sync #(.RESET_VALUE(1'b1)) sync_pd    (.clk, .rst_n(rst_sync_n), .d(pd),    .q(pd_s));
  bohrix_sync                       sync_start (.clk, .rst_n(rst_sync_n), .d(start), .q(start_s));
  bohrix_sync                       sync_cal   (.clk, .rst_n(rst_sync_n), .d(cal),   .q(cal_s));

  // state
  logic        conv_on, cal_mode, fval;
  logic [4:0]  cnt;
  logic [15:0] bits, b0, b1;
  logic [3:0]  awake;
  logic        cal_req, radix_loaded, enc_pending;
  cal_state_t  cal_state;
  logic [1:0]  search_n;
  logic [8:0]  acc;
  logic [6:0]  lo, hi;
  logic signed [21:0] e_lo, e_hi;

  // table and adder tree, shared by the search and the encoder
  logic [6:0]         col, search_col, radix_col;
  logic [255:0]       words;
  logic [15:0]        plus, minus;
  logic signed [21:0] sum;
  logic [6:0]         mid;
  logic [21:0]        abs_lo, abs_hi;
  logic [17:0]        rounded;

  assign mid       = 7'((8'(lo) + 8'(hi)) >> 1);
  assign radix_col = (radix >= 9'd508) ? 7'd127 : 7'((radix + 9'd2) >> 2);

  always_comb begin
    case (cal_state)
      SEARCH_LOW:   search_col = 7'd0;
      SEARCH_HIGH:  search_col = 7'd127;
      default:      search_col = mid;
    endcase
  end

  logic searching;
  assign searching = (cal_state == SEARCH_LOW) || (cal_state == SEARCH_HIGH) ||
                     (cal_state == SEARCH_HALVE);
  assign col   = searching ? search_col : radix_col;
  assign plus  = searching ? (b0 & ~b1) : raw;
  assign minus = searching ? (b1 & ~b0) : 16'b0;

  bohrix_table table_rom (.col, .words);
  bohrix_weigh weigh     (.plus, .minus, .words, .sum);

  assign abs_lo  = e_lo[21] ? 22'(-e_lo) : 22'(e_lo);
  assign abs_hi  = e_hi[21] ? 22'(-e_hi) : 22'(e_hi);
  assign rounded = 18'((sum + 22'sd8) >>> 4);

  // starts and requests
  logic start_edge, cal_edge, cal_go, last_cycle, start_ok;

  assign start_edge = start_s & ~start_d;
  assign cal_edge   = cal_s & ~cal_d;
  assign last_cycle = conv_on && (cnt == 5'd16);
  assign cal_go     = cal_req && (awake == 4'(WAKE_CYCLES)) && (cal_state == CAL_IDLE) &&
                      (!conv_on || (last_cycle && !cal_mode)) && !pd_s;
  assign start_ok   = start_edge && !pd_s && !cal_go && radix_loaded &&
                      (cal_state == CAL_IDLE) &&
                      ((!conv_on && !enc_pending) || (last_cycle && !cal_mode));

  // analog controls
  assign sample   = conv_on && (cnt == 5'd0);
  assign calshort = sample && cal_mode;
  // FORCE and FBIT gate the amplify phase, which ends a few ns after CLK rises, so they are
  // retimed to the falling edge and stay still while that phase is high.
  always_ff @(negedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      forced <= 1'b0;
      fbit   <= 1'b0;
    end else begin
      forced <= conv_on && cal_mode && (cnt == 5'd1);
      fbit   <= fval;
    end
  end

  // cal_go keeps BUSY high in the cycle between a calibration and a second one requested during it
  assign busy     = conv_on || enc_pending || (cal_state != CAL_IDLE) || !radix_loaded || cal_go;

  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      start_d      <= 1'b0;
      cal_d        <= 1'b0;
      conv_on      <= 1'b0;
      cal_mode     <= 1'b0;
      fval         <= 1'b0;
      cnt          <= '0;
      bits         <= '0;
      b0           <= '0;
      b1           <= '0;
      awake        <= '0;
      cal_req      <= 1'b1;
      radix_loaded <= 1'b0;
      enc_pending  <= 1'b0;
      cal_state    <= CAL_IDLE;
      search_n     <= '0;
      acc          <= '0;
      lo           <= '0;
      hi           <= '0;
      e_lo         <= '0;
      e_hi         <= '0;
      raw          <= '0;
      dout         <= '0;
      done         <= 1'b0;
      radix        <= RADIX_RESET;
      calfail      <= 1'b0;
    end else begin
      start_d <= start_s;
      cal_d   <= cal_s;
      done    <= 1'b0;

      if (pd_s)
        awake <= '0;
      else if (awake != 4'(WAKE_CYCLES))
        awake <= awake + 4'd1;

      if (cal_edge)
        cal_req <= 1'b1;

      // encoder, one cycle after a normal conversion
      if (enc_pending) begin
        enc_pending <= 1'b0;
        done        <= 1'b1;
        dout        <= (sum < 0) ? 12'd0 : (rounded > 18'd4095) ? 12'd4095 : rounded[11:0];
      end

      // bit collection
      if (conv_on) begin
        if (cnt != 5'd0)
          bits <= {bits[14:0], (cal_mode && cnt == 5'd1) ? fval : comp};
        cnt <= cnt + 5'd1;
      end

      if (last_cycle) begin
        conv_on <= 1'b0;
        if (!cal_mode) begin
          raw         <= {bits[14:0], comp};
          enc_pending <= 1'b1;
        end
      end

      // calibration sequence
      case (cal_state)
        CAL_IDLE: ;
        CAL_CONV0:
          if (last_cycle) begin
            b0        <= {bits[14:0], comp};
            conv_on   <= 1'b1;
            cnt       <= '0;
            fval      <= 1'b1;
            cal_state <= CAL_CONV1;
          end
        CAL_CONV1:
          if (last_cycle) begin
            b1        <= {bits[14:0], comp};
            cal_state <= SEARCH_LOW;
          end
        SEARCH_LOW: begin
          lo        <= 7'd0;
          e_lo      <= sum;
          cal_state <= SEARCH_HIGH;
        end
        SEARCH_HIGH: begin
          hi   <= 7'd127;
          e_hi <= sum;
          if (sum[21] == e_lo[21]) begin
            calfail   <= 1'b1;
            cal_state <= CAL_IDLE;
          end else begin
            cal_state <= SEARCH_HALVE;
          end
        end
        SEARCH_HALVE:
          if (hi - lo == 7'd1) begin
            cal_state <= SEARCH_PICK;
          end else if (sum[21] == e_lo[21]) begin
            lo   <= mid;
            e_lo <= sum;
          end else begin
            hi   <= mid;
            e_hi <= sum;
          end
        SEARCH_PICK: begin
          if (search_n == 2'd3) begin
            radix        <= acc + 9'((abs_lo <= abs_hi) ? lo : hi);
            radix_loaded <= 1'b1;
            calfail      <= 1'b0;
            cal_state    <= CAL_IDLE;
          end else begin
            acc       <= acc + 9'((abs_lo <= abs_hi) ? lo : hi);
            search_n  <= search_n + 2'd1;
            conv_on   <= 1'b1;
            cal_mode  <= 1'b1;
            cnt       <= '0;
            fval      <= 1'b0;
            cal_state <= CAL_CONV0;
          end
        end
        default: cal_state <= CAL_IDLE;
      endcase

      // a calibration or a conversion begins; one begins in place of the last cycle
      if (cal_go) begin
        cal_req   <= cal_edge;
        cal_state <= CAL_CONV0;
        search_n  <= '0;
        acc       <= '0;
        conv_on   <= 1'b1;
        cal_mode  <= 1'b1;
        cnt       <= '0;
        fval      <= 1'b0;
      end else if (start_ok) begin
        conv_on  <= 1'b1;
        cal_mode <= 1'b0;
        cnt      <= '0;
      end

      // power-down aborts a conversion and a calibration; the request stays for the next wake
      if (pd_s) begin
        conv_on  <= 1'b0;
        cal_mode <= 1'b0;
        if (cal_state != CAL_IDLE) begin
          cal_state <= CAL_IDLE;
          cal_req   <= 1'b1;
        end
      end
    end
  end

endmodule
