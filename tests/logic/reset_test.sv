`timescale 1ns / 1ps

module reset_test;

  logic ref_clk = 1'b0;
  logic fb_clk = 1'b0;
  logic rst_n;
  logic slot = 1'b0;
  logic ready = 1'b0;
  logic closed = 1'b1;
  logic [2:0] addr = 3'd0;
  logic [7:0] wdata = 8'd0;
  logic we = 1'b0;

  logic [7:0] rdata;
  logic [3:0] band;
  logic [2:0] mod;
  logic bias_en, pre, mid, freeze, clr, div_rst, en, hold, lock, ref_lost, cal_fail;

  enaclk_ctrl dut (.*);

  // 50 MHz reference, fb a little faster and unrelated in phase
  always #10 ref_clk = ~ref_clk;

  initial begin
    #3.3;
    forever #9.6 fb_clk = ~fb_clk;
  end

  // slot around every ref rising edge, so a forced band reaches lock and opens the gate
  always @(negedge ref_clk) begin
    #8 slot = 1'b1;
    #4 slot = 1'b0;
  end

  // every output bit, in a fixed order
  function automatic logic [25:0] outputs();
    return {rdata, band, mod, bias_en, pre, mid, freeze, clr, div_rst, en, hold, lock, ref_lost, cal_fail};
  endfunction

  function automatic string bit_name(int index);
    if (index >= 18) return $sformatf("rdata[%0d]", index - 18);
    if (index >= 14) return $sformatf("band[%0d]", index - 14);
    if (index >= 11) return $sformatf("mod[%0d]", index - 11);
    case (index)
      10: return "bias_en";
      9: return "pre";
      8: return "mid";
      7: return "freeze";
      6: return "clr";
      5: return "div_rst";
      4: return "en";
      3: return "hold";
      2: return "lock";
      1: return "ref_lost";
      default: return "cal_fail";
    endcase
  endfunction

  logic [25:0] unknown_seen = '0;
  int checks = 0;

  task automatic check();
    logic [25:0] value = outputs();
    checks++;
    for (int i = 0; i < 26; i++)
      if ($isunknown(value[i]) && !unknown_seen[i]) begin
        unknown_seen[i] = 1'b1;
        $display("unknown %s at %t", bit_name(i), $realtime);
      end
  endtask

  task automatic write(input logic [2:0] where, input logic [7:0] value);
    @(negedge ref_clk);
    #1;
    addr = where;
    wdata = value;
    we = 1'b1;
    @(negedge ref_clk);
    #1 we = 1'b0;
  endtask

  // the read address walks every register
  always @(negedge ref_clk) if (!we) addr <= addr + 3'd1;

  // outputs checked every 5 ns from 1 ns, after reset is first applied
  initial begin
    #1;
    forever begin
      check();
      #5;
    end
  end

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // power-up reset, applied after the inputs settle
    #0.5 rst_n = 1'b0;

    #1000;
    rst_n = 1'b1;
    #20000;

    // register traffic
    write(3'd1, 8'd8);
    write(3'd1, 8'd12);
    write(3'd2, 8'd3);
    write(3'd5, 8'h10);
    write(3'd4, 8'd6);
    write(3'd0, 8'h03);
    #5000;
    write(3'd0, 8'h05);
    #5000;
    write(3'd0, 8'h00);
    #2000;
    write(3'd0, 8'h01);
    #10000;

    // reset while running
    #7.1 rst_n = 1'b0;
    #0.1 check();
    #500;
    rst_n = 1'b1;
    #20000;

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", $countones(unknown_seen));
    $finish;
  end

endmodule
