// =============================================================================
// tb_ctrl_reset.sv  Asynchronous reset from arbitrary register states
// =============================================================================
`timescale 1ns / 1ps

module tb_ctrl_reset;

    localparam int TRIALS    = 20;
    localparam int SEED_BASE = 7100;
    localparam int IDLE_TCKS = 40;

    `include "ctrl_harness.svh"

    int unknown_outputs;
    int asserted_outputs;
    int unknown_registers;
    int closed_before_reset;
    int failures;
    int seed;

    // -------------------------------------------------------------------------
    // Register deposit
    // -------------------------------------------------------------------------
    task automatic deposit_unknown();
        dut.rx_busy    = 'x;
        dut.rx_count   = 'x;
        dut.rx_match   = 'x;
        dut.rx_select  = 'x;
        dut.seq_target = 'x;
        dut.seq_step   = 'x;
        dut.gate_vo    = 'x;
        dut.gate_vref  = 'x;
        dut.gate_out   = 'x;
        dut.gate_gnd   = 'x;
    endtask

    task automatic deposit_random(inout int state);
        deposit_other(state);
        dut.gate_vo    = $random(state);
        dut.gate_vref  = $random(state);
        dut.gate_out   = $random(state);
        dut.gate_gnd   = $random(state);
    endtask

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------
    // Unknowns are found by XOR reduction: Icarus 13 reports $isunknown true
    // for any concatenation that holds a net.
    task automatic check_outputs(input string phase, input int trial);
        logic [3:0] outputs;
        outputs = {s_vo, s_vref, s_out, s_gnd};
        if (^outputs === 1'bx) begin
            unknown_outputs++;
            $display("  trial %0d %s: unknown output s_vo=%b s_vref=%b s_out=%b s_gnd=%b",
                     trial, phase, s_vo, s_vref, s_out, s_gnd);
        end else if (outputs != 4'b0000) begin
            asserted_outputs++;
            $display("  trial %0d %s: asserted output s_vo=%b s_vref=%b s_out=%b s_gnd=%b",
                     trial, phase, s_vo, s_vref, s_out, s_gnd);
        end
    endtask

    task automatic check_registers(input int trial);
        if (^{dut.rx_busy, dut.rx_count, dut.rx_match, dut.rx_select,
              dut.seq_target, dut.seq_step,
              dut.gate_vo, dut.gate_vref, dut.gate_out, dut.gate_gnd} === 1'bx) begin
            unknown_registers++;
            $display("  trial %0d: register still unknown under reset", trial);
        end
    endtask

    // -------------------------------------------------------------------------
    // Trials
    // -------------------------------------------------------------------------
    initial begin
        clk   = 1'b0;
        rst_n = 1'b1;
        tm    = 1'b0;

        for (int trial = 0; trial < TRIALS; trial++) begin
            rst_n = 1'b1;
            #10;

            // Trial 0 starts from all-unknown registers, as at power-up.
            if (trial == 0) begin
                deposit_unknown();
            end else begin
                seed = SEED_BASE + trial;
                deposit_random(seed);
            end
            #10;
            if ({s_vo, s_vref, s_out, s_gnd} !== 4'b0000)
                closed_before_reset++;

            rst_n = 1'b0;
            #1;
            check_outputs("reset asserted", trial);
            check_registers(trial);
            #50;
            check_outputs("reset held", trial);

            rst_n = 1'b1;
            #1;
            check_outputs("reset released", trial);
            #50;
            check_outputs("after release", trial);
        end

        // Locked state under a running clock
        repeat (IDLE_TCKS) begin
            #5 clk = 1'b1;
            #5 clk = 1'b0;
            check_outputs("idle clock", TRIALS - 1);
        end

        // Random states that never close a gate mean the deposits did not land.
        if (closed_before_reset == 0)
            $display("ctrl_reset: deposits had no effect on the outputs");
        failures = unknown_outputs + asserted_outputs + unknown_registers
                   + (closed_before_reset == 0);

        $display("ctrl_reset: %0d trials, %0d with a gate closed before reset", TRIALS,
                 closed_before_reset);
        $display("ctrl_reset: %0d unknown outputs, %0d asserted outputs, %0d unknown registers",
                 unknown_outputs, asserted_outputs, unknown_registers);
        $display("reset_unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);

        if (failures == 0) begin
            $display("PASS ctrl_reset");
            $finish(0);
        end else begin
            $display("FAIL ctrl_reset");
            $fatal(1, "ctrl_reset failed");
        end
    end

endmodule
