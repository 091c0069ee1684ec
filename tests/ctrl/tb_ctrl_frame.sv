// =============================================================================
// tb_ctrl_frame.sv  Unlock frames and break-before-make timing
// =============================================================================
`timescale 1ns / 1ps

module tb_ctrl_frame;

    localparam logic [15:0] KEY         = 16'hF4A7;
    localparam int          HALF_PERIOD = 5;
    localparam int          WINDOW      = 30;
    localparam int          LAND_TCKS   = 16;

    `include "ctrl_harness.svh"

    int    cycle;
    int    frame_end;
    int    checks;
    int    failures;
    int    pad_closed_cycle;
    string event_name[$];
    int    event_cycle[$];

    initial clk = 1'b0;
    always #HALF_PERIOD clk = ~clk;

    // -------------------------------------------------------------------------
    // Output change log
    // -------------------------------------------------------------------------
    always @(posedge clk) cycle++;

    task automatic log_change(input string name, input logic value);
        event_name.push_back({name, value ? "+" : "-"});
        event_cycle.push_back(cycle);
    endtask

    always @(s_vo)   log_change("vo",   s_vo);
    always @(s_vref) log_change("vref", s_vref);
    always @(s_out)  log_change("out",  s_out);
    always @(s_gnd)  log_change("gnd",  s_gnd);

    // -------------------------------------------------------------------------
    // Continuous rules
    // -------------------------------------------------------------------------
    task automatic violation(input string rule);
        failures++;
        $display("  cycle %0d: %s (s_vo=%b s_vref=%b s_out=%b s_gnd=%b)",
                 cycle, rule, s_vo, s_vref, s_out, s_gnd);
    endtask

    always @(s_vo or s_vref or s_out or s_gnd)
        if ((s_vo && s_vref) || (s_out && s_gnd))
            violation("exclusion broken");

    always @(posedge s_out) begin
        pad_closed_cycle = cycle;
        if (s_vo || s_vref)
            violation("pad gate closed on a running follower");
    end

    always @(posedge s_vo or posedge s_vref) begin
        if (!s_out)
            violation("follower started with its pad gate open");
        else if (cycle - pad_closed_cycle < LAND_TCKS)
            violation("follower started too soon after its pad gate closed");
    end

    always @(negedge s_vo or negedge s_vref)
        if (s_out)
            violation("follower stopped with its pad gate closed");

    always @(posedge s_gnd)
        if (s_vo || s_vref || s_out)
            violation("pad grounded with the follower on");

    // -------------------------------------------------------------------------
    // Frame driver
    // -------------------------------------------------------------------------
    // TM moves on the falling edge, so the next rising edge, which samples the
    // last select bit, is the frame end.
    task automatic send_frame(input logic [15:0] key, input logic [1:0] select);
        logic [18:0] bits;
        bits = {1'b1, key, select};
        for (int i = 18; i >= 0; i--) begin
            @(negedge clk);
            tm = bits[i];
        end
        frame_end = cycle + 1;
        @(negedge clk);
        tm = 1'b0;
    endtask

    // Change log since the previous check, in cycles after the frame end
    task automatic expect_trace(input string label, input string expected);
        string trace;
        while (cycle < frame_end + WINDOW)
            @(negedge clk);
        trace = "";
        while (event_name.size() > 0) begin
            trace = {trace, (trace == "") ? "" : " ",
                     $sformatf("%s@%0d", event_name.pop_front(),
                               event_cycle.pop_front() - frame_end)};
        end
        checks++;
        if (trace == expected) begin
            $display("  ok   %-28s %s", label, trace);
        end else begin
            failures++;
            $display("  FAIL %-28s got \"%s\" expected \"%s\"", label, trace, expected);
        end
    endtask

    // -------------------------------------------------------------------------
    // Scenarios
    // -------------------------------------------------------------------------
    initial begin
        rst_n = 1'b0;
        tm    = 1'b0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (3) @(negedge clk);
        event_name.delete();
        event_cycle.delete();

        send_frame(KEY, 2'b01);
        expect_trace("open to 01",  "out+@4 vo+@20");
        send_frame(KEY, 2'b10);
        expect_trace("01 to 10",    "out-@1 vo-@2 out+@4 vref+@20");
        send_frame(KEY, 2'b11);
        expect_trace("10 to 11",    "out-@1 vref-@2 gnd+@4");
        send_frame(KEY, 2'b01);
        expect_trace("11 to 01",    "gnd-@1 out+@4 vo+@20");
        send_frame(KEY, 2'b00);
        expect_trace("01 to 00",    "out-@1 vo-@2");
        send_frame(KEY, 2'b10);
        expect_trace("00 to 10",    "out+@4 vref+@20");
        send_frame(KEY ^ 16'h8000, 2'b10);
        expect_trace("wrong key from 10", "out-@1 vref-@2");
        send_frame(KEY, 2'b11);
        expect_trace("00 to 11",    "gnd+@4");
        send_frame(KEY ^ 16'h0001, 2'b11);
        expect_trace("wrong key from 11", "gnd-@1");
        send_frame(KEY ^ 16'h0001, 2'b01);
        expect_trace("wrong key from 00", "");

        // Each key bit on its own must lock
        for (int b = 0; b < 16; b++) begin
            send_frame(KEY, 2'b01);
            expect_trace($sformatf("unlock before bit %0d", b), "out+@4 vo+@20");
            send_frame(KEY ^ (16'h0001 << b), 2'b01);
            expect_trace($sformatf("key bit %0d flipped", b), "out-@1 vo-@2");
        end

        // The second frame ends on the very edge that would start the follower
        // for the first, so the follower must stay off until the second
        // sequence and its pad gate must open and land again.
        send_frame(KEY, 2'b01);
        send_frame(KEY, 2'b10);
        expect_trace("back-to-back 01 then 10", "out+@-16 out-@1 out+@4 vref+@20");

        // Reset mid-sequence opens everything with clk running
        send_frame(KEY, 2'b00);
        expect_trace("10 to 00",    "out-@1 vref-@2");
        send_frame(KEY, 2'b01);
        repeat (10) @(negedge clk);
        rst_n = 1'b0;
        #1;
        checks++;
        if ({s_vo, s_vref, s_out, s_gnd} !== 4'b0000) begin
            failures++;
            $display("  FAIL reset mid-sequence left a gate closed");
        end else begin
            $display("  ok   reset mid-sequence");
        end
        rst_n = 1'b1;
        frame_end = cycle;
        expect_trace("after reset",  "out+@-6 out-@0");

        $display("ctrl_frame: %0d checks, %0d failures", checks, failures);
        if (failures == 0) begin
            $display("PASS ctrl_frame");
            $finish;
        end else begin
            $display("FAIL ctrl_frame");
            $fatal(1, "ctrl_frame failed");
        end
    end

endmodule
