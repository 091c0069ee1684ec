// =============================================================================
// tb_ctrl_exclusion.sv  Exhaustive gate exclusion over the decoded state
// =============================================================================
`timescale 1ns / 1ps

module tb_ctrl_exclusion;

    localparam int DECODE_BITS = 4;
    localparam int OTHER_DRAWS = 8;
    localparam int SEED        = 7300;

    `include "ctrl_harness.svh"

    int states;
    int checks;
    int violations;
    int unknowns;
    int closed_vo;
    int closed_vref;
    int closed_out;
    int closed_gnd;
    int seed;

    // -------------------------------------------------------------------------
    // Enumeration
    // -------------------------------------------------------------------------
    // Unknowns are found by XOR reduction: Icarus 13 reports $isunknown true
    // for any concatenation that holds a net.
    // The decode reads only the four gate bits, so they are enumerated in full;
    // the other registers get random values to show they do not matter.
    initial begin
        clk   = 1'b0;
        rst_n = 1'b1;
        tm    = 1'b0;
        seed  = SEED;
        #10;

        for (int state = 0; state < (1 << DECODE_BITS); state++) begin
            states++;
            for (int draw = 0; draw < OTHER_DRAWS; draw++) begin
                {dut.gate_vo, dut.gate_vref, dut.gate_out, dut.gate_gnd} = state[3:0];
                deposit_other(seed);
                #1;

                checks++;
                if (^{s_vo, s_vref, s_out, s_gnd} === 1'bx) begin
                    unknowns++;
                    $display("  state %04b: unknown output", state[3:0]);
                end
                if ((s_vo && s_vref) || (s_out && s_gnd)) begin
                    violations++;
                    $display("  state %04b: s_vo=%b s_vref=%b s_out=%b s_gnd=%b",
                             state[3:0], s_vo, s_vref, s_out, s_gnd);
                end
                closed_vo   += s_vo;
                closed_vref += s_vref;
                closed_out  += s_out;
                closed_gnd  += s_gnd;
            end
        end

        $display("ctrl_exclusion: enumerated %0d states of the %0d decoded bits (gate_vo gate_vref gate_out gate_gnd), %0d draws of the other registers each, %0d checks",
                 states, DECODE_BITS, OTHER_DRAWS, checks);
        $display("ctrl_exclusion: %0d violations, %0d unknown, closed counts vo %0d vref %0d out %0d gnd %0d",
                 violations, unknowns, closed_vo, closed_vref, closed_out, closed_gnd);

        if (violations == 0 && unknowns == 0) begin
            $display("PASS ctrl_exclusion");
            $finish;
        end else begin
            $display("FAIL ctrl_exclusion");
            $fatal(1, "ctrl_exclusion failed");
        end
    end

endmodule
