module enaclk_ctrl #(
    parameter int BIAS_SETTLE = 320
) (
    input  logic       ref_clk,
    input  logic       fb_clk,
    input  logic       rst_n,
    input  logic       slot,
    input  logic       ready,
    input  logic       closed,
    input  logic [2:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    output logic [7:0] rdata,
    output logic [3:0] band,
    output logic [2:0] mod,
    output logic       bias_en,
    output logic       pre,
    output logic       mid,
    output logic       freeze,
    output logic       clr,
    output logic       div_rst,
    output logic       en,
    output logic       hold,
    output logic       lock,
    output logic       ref_lost,
    output logic       cal_fail
);

  localparam int READY_TIMEOUT = 64;
  localparam int SETTLE_CYCLES = 2;
  localparam int WINDOW_CYCLES = 32;
  localparam int CHECK_CYCLES = 2;
  localparam int MID_CYCLES = 4;
  localparam int LOCK_TIMEOUT = 1024;
  localparam int LOCK_HITS = 32;
  localparam int LOCK_MISSES = 4;
  localparam int CLOSE_WAIT = 4;
  localparam int LOST_CLEAR_EDGES = 4;
  localparam int TIMER_BITS = $clog2((BIAS_SETTLE > LOCK_TIMEOUT ? BIAS_SETTLE : LOCK_TIMEOUT) + 1);

  localparam logic [3:0] RESET_BAND = 4'd8;
  localparam logic [3:0] RESET_M = 4'd10;
  localparam logic [7:0] RESET_MARGIN = 8'd5;

  localparam logic [2:0] ADDR_CONTROL = 3'd0;
  localparam logic [2:0] ADDR_MODULUS = 3'd1;
  localparam logic [2:0] ADDR_MARGIN = 3'd2;
  localparam logic [2:0] ADDR_BAND = 3'd3;
  localparam logic [2:0] ADDR_FORCE = 3'd4;
  localparam logic [2:0] ADDR_STATUS = 3'd5;

  typedef enum logic [3:0] {
    OFF,
    BIAS,
    CLOSE,
    FREEZE,
    PRECHARGE,
    SETTLE,
    COUNT,
    CHECK,
    PRESET,
    ACQUIRE,
    RUN,
    RELOCK,
    FAIL
  } state_t;

  typedef enum logic {
    TO_CALIBRATE,
    TO_FAIL
  } target_t;

  function automatic logic [8:0] gray_to_binary(input logic [8:0] gray);
    logic [8:0] binary;
    binary[8] = gray[8];
    for (int i = 7; i >= 0; i--) binary[i] = binary[i+1] ^ gray[i];
    return binary;
  endfunction

  // reset release, one synchroniser a domain

  logic [1:0] ref_reset_sync;
  logic [1:0] fb_reset_sync;
  logic ref_rst_n;
  logic fb_rst_n;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) ref_reset_sync <= '0;
    else ref_reset_sync <= {ref_reset_sync[0], 1'b1};

  always_ff @(posedge fb_clk or negedge rst_n)
    if (!rst_n) fb_reset_sync <= '0;
    else fb_reset_sync <= {fb_reset_sync[0], 1'b1};

  assign ref_rst_n = ref_reset_sync[1];
  assign fb_rst_n = fb_reset_sync[1];

  // band, mod, pre and mid reset only while the gate reports closed. closed comes
  // from the gate's latch and cannot fall while en is low, so this reset is clean.
  logic apply_rst_n;
  assign apply_rst_n = ref_rst_n | ~closed;

  // ref domain registers

  state_t state, state_next;
  target_t target, target_next;
  logic [TIMER_BITS-1:0] timer, timer_next;
  logic [1:0] bit_index, bit_index_next;
  logic confirming, confirming_next;
  logic retried, retried_next;
  logic window_lost, window_lost_next;
  logic [8:0] count_start, count_start_next;
  logic [8:0] count, count_next;

  logic enable_bit, enable_bit_next;
  logic force_bit, force_bit_next;
  logic [3:0] modulus, modulus_next;
  logic [7:0] margin, margin_next;
  logic [3:0] force_band, force_band_next;
  logic bad_write, bad_write_next;
  logic change_pending, change_pending_next;

  logic bias_en_q, bias_en_next;
  logic freeze_q, freeze_next;
  logic clr_q, clr_next;
  logic en_request, en_request_next;
  logic cal_fail_q, cal_fail_next;
  logic lost_clear, lost_clear_next;
  logic [1:0] lost_edges;

  logic [3:0] band_q, band_next;
  logic [2:0] mod_q, mod_next;
  logic pre_q, pre_next;
  logic mid_q, mid_next;

  logic lock_q;
  logic [5:0] hits;
  logic [2:0] misses;
  logic [2:0] ref_binary;
  logic [2:0] ref_gray;

  // synchronisers into the ref domain

  logic [1:0] ready_sync;
  logic [1:0] closed_sync;
  logic [1:0] slot_sync;
  logic [1:0] lost_sync;
  logic [1:0] en_sync_back;
  logic [8:0] fb_gray_first;
  logic [8:0] fb_gray_second;

  logic ready_seen;
  logic closed_seen;
  logic slot_hit;
  logic lost_seen;
  logic en_seen;
  logic [8:0] fb_edges;

  // fb domain registers

  logic [8:0] fb_binary;
  logic [8:0] fb_gray;
  logic lost_q;
  logic [1:0] en_sync;
  logic en_q;
  logic [1:0] closed_fb_sync;
  logic hold_q;
  logic [2:0] ref_gray_first;
  logic [2:0] ref_gray_second;
  logic [2:0] ref_gray_previous;
  logic [1:0] lock_sync;
  logic [2:0] clear_sync;
  logic [5:0] quiet;
  logic [4:0] interval;
  logic [5:0] lost_threshold;

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      ready_sync <= '0;
      closed_sync <= '0;
      slot_sync <= '0;
      lost_sync <= '0;
      en_sync_back <= '0;
      fb_gray_first <= '0;
      fb_gray_second <= '0;
    end else begin
      ready_sync <= {ready_sync[0], ready};
      closed_sync <= {closed_sync[0], closed};
      slot_sync <= {slot_sync[0], slot};
      lost_sync <= {lost_sync[0], lost_q};
      en_sync_back <= {en_sync_back[0], en_q};
      fb_gray_first <= fb_gray;
      fb_gray_second <= fb_gray_first;
    end

  assign ready_seen = ready_sync[1];
  assign closed_seen = closed_sync[1];
  assign slot_hit = slot_sync[1];
  assign lost_seen = lost_sync[1];
  assign en_seen = en_sync_back[1];
  assign fb_edges = gray_to_binary(fb_gray_second);

  // reference edge count for the loss detector. three bits, so that several ref edges
  // between two fb samples still read as a change while a slow trial band runs.

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      ref_binary <= '0;
      ref_gray <= '0;
    end else begin
      ref_binary <= ref_binary + 3'd1;
      ref_gray <= (ref_binary + 3'd1) ^ ((ref_binary + 3'd1) >> 1);
    end

  // lock detector

  logic lock_enabled;
  assign lock_enabled = (state == ACQUIRE || state == RUN || state == RELOCK) && !lost_seen;

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      lock_q <= 1'b0;
      hits <= '0;
      misses <= '0;
    end else if (!lock_enabled) begin
      lock_q <= 1'b0;
      hits <= '0;
      misses <= '0;
    end else if (!lock_q) begin
      misses <= '0;
      if (!slot_hit) hits <= '0;
      else if (hits == 6'(LOCK_HITS - 1)) begin
        hits <= '0;
        lock_q <= 1'b1;
      end else hits <= hits + 6'd1;
    end else begin
      hits <= '0;
      if (slot_hit) misses <= '0;
      else if (misses == 3'(LOCK_MISSES - 1)) begin
        misses <= '0;
        lock_q <= 1'b0;
      end else misses <= misses + 3'd1;
    end

  // reference loss clear, every fourth ref edge while the flag is seen

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) lost_edges <= '0;
    else if (!lost_seen) lost_edges <= '0;
    else lost_edges <= lost_edges + 2'd1;

  // sequencer and registers

  logic write_control;
  logic write_modulus;
  logic modulus_valid;
  logic count_passes;
  logic confirm_passes;

  assign write_control = we && addr == ADDR_CONTROL;
  assign write_modulus = we && addr == ADDR_MODULUS;
  assign modulus_valid = wdata >= 8'd5 && wdata <= 8'd10;
  assign count_passes = {1'b0, count} >= 10'd32 + {2'b0, margin};

  // a count can tip by one between two windows on the same band, so the confirming window
  // takes one count less. band 0 never had a search window of its own and gets no allowance.
  assign confirm_passes = {1'b0, count} + {9'b0, band_q != 4'd0} >= 10'd32 + {2'b0, margin};

  always_comb begin
    state_next = state;
    target_next = target;
    timer_next = timer;
    bit_index_next = bit_index;
    confirming_next = confirming;
    retried_next = retried;
    window_lost_next = window_lost;
    count_start_next = count_start;
    count_next = count;
    enable_bit_next = enable_bit;
    force_bit_next = force_bit;
    modulus_next = modulus;
    margin_next = margin;
    force_band_next = force_band;
    bad_write_next = bad_write;
    change_pending_next = change_pending;
    bias_en_next = bias_en_q;
    freeze_next = freeze_q;
    clr_next = clr_q;
    en_request_next = en_request;
    cal_fail_next = cal_fail_q;
    lost_clear_next = lost_clear;
    band_next = band_q;
    mod_next = mod_q;
    pre_next = pre_q;
    mid_next = mid_q;

    if (lost_seen && lost_edges == 2'(LOST_CLEAR_EDGES - 1)) lost_clear_next = ~lost_clear;

    unique case (state)
      OFF: begin
        change_pending_next = 1'b0;
        if (enable_bit) begin
          bias_en_next = 1'b1;
          timer_next = '0;
          state_next = BIAS;
        end
      end

      BIAS: begin
        timer_next = timer + 1'b1;
        if (!enable_bit) begin
          bias_en_next = 1'b0;
          state_next = OFF;
        end else if (timer == TIMER_BITS'(BIAS_SETTLE - 1)) begin
          state_next = PRECHARGE;
        end
      end

      CLOSE: begin
        en_request_next = 1'b0;
        if (en_seen) timer_next = '0;
        else if (timer != TIMER_BITS'(CLOSE_WAIT)) timer_next = timer + 1'b1;
        else if (closed_seen) begin
          freeze_next = 1'b1;
          clr_next = 1'b1;
          state_next = FREEZE;
        end
      end

      FREEZE: begin
        lost_clear_next = ~lost_clear;
        if (!enable_bit) begin
          bias_en_next = 1'b0;
          pre_next = 1'b0;
          mid_next = 1'b0;
          change_pending_next = 1'b0;
          state_next = OFF;
        end else if (target == TO_FAIL && !change_pending) begin
          pre_next = 1'b0;
          mid_next = 1'b0;
          cal_fail_next = 1'b1;
          state_next = FAIL;
        end else state_next = PRECHARGE;
      end

      PRECHARGE: begin
        timer_next = timer + 1'b1;
        if (ready_seen || timer == TIMER_BITS'(READY_TIMEOUT - 1)) begin
          timer_next = '0;
          if (force_bit) begin
            band_next = force_band;
            mid_next = 1'b1;
            state_next = PRESET;
          end else begin
            band_next = RESET_BAND;
            bit_index_next = 2'd3;
            confirming_next = 1'b0;
            state_next = SETTLE;
          end
        end
      end

      // the edge count arrives two ref cycles late, so the wait covers that as well
      SETTLE: begin
        if (timer != TIMER_BITS'(SETTLE_CYCLES + 1)) timer_next = timer + 1'b1;
        else if (!lost_seen) begin
          timer_next = '0;
          count_start_next = fb_edges;
          window_lost_next = 1'b0;
          state_next = COUNT;
        end
      end

      COUNT: begin
        timer_next = timer + 1'b1;
        if (lost_seen) window_lost_next = 1'b1;
        if (timer == TIMER_BITS'(WINDOW_CYCLES - 1)) begin
          timer_next = '0;
          count_next = fb_edges - count_start;
          state_next = CHECK;
        end
      end

      CHECK: begin
        timer_next = timer + 1'b1;
        if (lost_seen) window_lost_next = 1'b1;
        if (timer == TIMER_BITS'(CHECK_CYCLES - 1)) begin
          timer_next = '0;
          if (window_lost || lost_seen) state_next = SETTLE;
          else if (confirming) begin
            if (confirm_passes) begin
              mid_next = 1'b1;
              state_next = PRESET;
            end else begin
              if (retried) target_next = TO_FAIL;
              else target_next = TO_CALIBRATE;
              retried_next = 1'b1;
              state_next = CLOSE;
            end
          end else begin
            if (!count_passes) band_next[bit_index] = 1'b0;
            if (bit_index == 2'd0) confirming_next = 1'b1;
            else begin
              band_next[bit_index-1] = 1'b1;
              bit_index_next = bit_index - 2'd1;
            end
            state_next = SETTLE;
          end
        end
      end

      PRESET: begin
        timer_next = timer + 1'b1;
        if (timer == TIMER_BITS'(MID_CYCLES - 1)) begin
          timer_next = '0;
          pre_next = 1'b0;
          mid_next = 1'b0;
          freeze_next = 1'b0;
          clr_next = 1'b0;
          state_next = ACQUIRE;
        end
      end

      ACQUIRE: begin
        timer_next = lost_seen ? '0 : timer + 1'b1;
        if (lock_q) begin
          en_request_next = 1'b1;
          state_next = RUN;
        end else if (timer == TIMER_BITS'(LOCK_TIMEOUT - 1)) begin
          if (retried) target_next = TO_FAIL;
          else target_next = TO_CALIBRATE;
          retried_next = 1'b1;
          state_next = CLOSE;
        end
      end

      RUN: begin
        if (!lock_q) begin
          en_request_next = 1'b0;
          timer_next = '0;
          state_next = RELOCK;
        end
      end

      RELOCK: begin
        timer_next = lost_seen ? '0 : timer + 1'b1;
        if (lock_q) begin
          en_request_next = 1'b1;
          state_next = RUN;
        end else if (timer == TIMER_BITS'(LOCK_TIMEOUT - 1)) begin
          target_next = TO_CALIBRATE;
          retried_next = 1'b0;
          timer_next = '0;
          state_next = CLOSE;
        end
      end

      FAIL: ;

      default: state_next = CLOSE;
    endcase

    // change requests and a cleared enable take the gate down first
    if (state != OFF && state != BIAS && state != CLOSE && state != FREEZE
        && (!enable_bit || change_pending)) begin
      en_request_next = 1'b0;
      target_next = TO_CALIBRATE;
      retried_next = 1'b0;
      timer_next = '0;
      state_next = CLOSE;
    end

    // calibration start
    if (state_next == PRECHARGE && state != PRECHARGE) begin
      mod_next = 3'(modulus - 4'd5);
      pre_next = 1'b1;
      mid_next = 1'b0;
      freeze_next = 1'b1;
      clr_next = 1'b1;
      cal_fail_next = 1'b0;
      change_pending_next = 1'b0;
      timer_next = '0;
    end

    // register writes
    if (write_control) begin
      enable_bit_next = wdata[0];
      force_bit_next = wdata[1];
      if (wdata[1] != force_bit || wdata[2]) change_pending_next = 1'b1;
    end
    if (write_modulus) begin
      if (modulus_valid) begin
        modulus_next = wdata[3:0];
        change_pending_next = 1'b1;
      end else bad_write_next = 1'b1;
    end
    if (we && addr == ADDR_MARGIN) margin_next = wdata;
    if (we && addr == ADDR_FORCE) begin
      force_band_next = wdata[3:0];
      if (force_bit) change_pending_next = 1'b1;
    end
    if (we && addr == ADDR_STATUS && wdata[4]) bad_write_next = 1'b0;
  end

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      state <= CLOSE;
      target <= TO_CALIBRATE;
      timer <= '0;
      bit_index <= 2'd3;
      confirming <= 1'b0;
      retried <= 1'b0;
      window_lost <= 1'b0;
      count_start <= '0;
      count <= '0;
      enable_bit <= 1'b1;
      force_bit <= 1'b0;
      modulus <= RESET_M;
      margin <= RESET_MARGIN;
      force_band <= RESET_BAND;
      bad_write <= 1'b0;
      change_pending <= 1'b0;
      // bias_en is held high through reset so the bias starts with the supply; reset
      // must be held until it has settled, so no settling wait follows a reset
      bias_en_q <= 1'b1;
      freeze_q <= 1'b1;
      clr_q <= 1'b1;
      en_request <= 1'b0;
      cal_fail_q <= 1'b0;
      lost_clear <= 1'b0;
    end else begin
      state <= state_next;
      target <= target_next;
      timer <= timer_next;
      bit_index <= bit_index_next;
      confirming <= confirming_next;
      retried <= retried_next;
      window_lost <= window_lost_next;
      count_start <= count_start_next;
      count <= count_next;
      enable_bit <= enable_bit_next;
      force_bit <= force_bit_next;
      modulus <= modulus_next;
      margin <= margin_next;
      force_band <= force_band_next;
      bad_write <= bad_write_next;
      change_pending <= change_pending_next;
      bias_en_q <= bias_en_next;
      freeze_q <= freeze_next;
      clr_q <= clr_next;
      en_request <= en_request_next;
      cal_fail_q <= cal_fail_next;
      lost_clear <= lost_clear_next;
    end

  always_ff @(posedge ref_clk or negedge apply_rst_n)
    if (!apply_rst_n) begin
      band_q <= RESET_BAND;
      mod_q <= 3'(RESET_M - 4'd5);
      pre_q <= 1'b1;
      mid_q <= 1'b0;
    end else begin
      band_q <= band_next;
      mod_q <= mod_next;
      pre_q <= pre_next;
      mid_q <= mid_next;
    end

  // fb edge count for the band search, gray coded across to the ref domain

  always_ff @(posedge fb_clk or negedge fb_rst_n)
    if (!fb_rst_n) begin
      fb_binary <= '0;
      fb_gray <= '0;
    end else if (!lost_q) begin
      fb_binary <= fb_binary + 9'd1;
      fb_gray <= (fb_binary + 9'd1) ^ ((fb_binary + 9'd1) >> 1);
    end

  // gate enable

  always_ff @(posedge fb_clk or negedge fb_rst_n)
    if (!fb_rst_n) begin
      en_sync <= '0;
      en_q <= 1'b0;
    end else begin
      en_sync <= {en_sync[0], en_request};
      en_q <= en_sync[1];
    end

  // corrector hold. it rises with en's fall, a reset's included, and falls only once the gate's
  // open report has passed the synchroniser, so the corrector never trims on a gated pin.

  always_ff @(posedge fb_clk or negedge apply_rst_n)
    if (!apply_rst_n) begin
      closed_fb_sync <= 2'b11;
      hold_q <= 1'b1;
    end else begin
      closed_fb_sync <= {closed_fb_sync[0], closed};
      if (!en_sync[1]) hold_q <= 1'b1;
      else if (en_q && !closed_fb_sync[1]) hold_q <= 1'b0;
    end

  // reference loss detector

  // the ref count is taken on fb falling edges and passed on at the next rising edge,
  // so a lost edge is flagged 1.5 fb periods later. the first flop gets half a period
  // to resolve, which is ample at fb rates.
  always_ff @(negedge fb_clk or negedge fb_rst_n)
    if (!fb_rst_n) ref_gray_first <= '0;
    else ref_gray_first <= ref_gray;

  always_ff @(posedge fb_clk or negedge fb_rst_n)
    if (!fb_rst_n) ref_gray_second <= '0;
    else ref_gray_second <= ref_gray_first;

  always_comb begin
    if (lock_sync[1]) lost_threshold = 6'd1;
    else if (interval < 5'd2) lost_threshold = 6'd2;
    else lost_threshold = {1'b0, interval} + {2'b0, interval[4:1]} + {5'b0, interval[0]};
  end

  always_ff @(negedge fb_clk or negedge fb_rst_n)
    if (!fb_rst_n) begin
      ref_gray_previous <= '0;
      lock_sync <= '0;
      clear_sync <= '0;
      quiet <= '0;
      interval <= '1;
      lost_q <= 1'b0;
    end else begin
      ref_gray_previous <= ref_gray_second;
      lock_sync <= {lock_sync[0], lock_q};
      clear_sync <= {clear_sync[1:0], lost_clear};
      if (clear_sync[2] != clear_sync[1]) begin
        quiet <= '0;
        lost_q <= 1'b0;
      end else if (ref_gray_second != ref_gray_previous) begin
        interval <= quiet >= 6'd31 ? 5'd31 : 5'(quiet + 6'd1);
        quiet <= '0;
      end else begin
        if (quiet != 6'd63) quiet <= quiet + 6'd1;
        if (quiet + 6'd1 >= lost_threshold) lost_q <= 1'b1;
      end
    end

  // outputs

  assign band = band_q;
  assign mod = mod_q;
  assign pre = pre_q;
  assign mid = mid_q;
  assign bias_en = bias_en_q;
  assign freeze = freeze_q | lost_q;
  assign clr = clr_q | lost_q;
  assign div_rst = ~ref_rst_n;
  assign en = en_q;
  assign hold = hold_q | ~en_q;
  assign lock = lock_q;
  assign ref_lost = lost_q;
  assign cal_fail = cal_fail_q;

  always_comb begin
    unique case (addr)
      ADDR_CONTROL: rdata = {6'b0, force_bit, enable_bit};
      ADDR_MODULUS: rdata = {4'b0, modulus};
      ADDR_MARGIN: rdata = margin;
      ADDR_BAND: rdata = {4'b0, band_q};
      ADDR_FORCE: rdata = {4'b0, force_band};
      ADDR_STATUS: rdata = {1'b0, state != RUN && state != OFF && state != FAIL, closed_seen, bad_write,
                            cal_fail_q, lost_seen, lock_q, ready_seen};
      default: rdata = 8'b0;
    endcase
  end

endmodule
