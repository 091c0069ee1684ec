// =============================================================================
// ctrl_harness.svh  Controller instance shared by the logic benches
// =============================================================================

    logic clk;
    logic rst_n;
    logic tm;
    logic s_vo;
    logic s_vref;
    logic s_out;
    logic s_gnd;

    fagra_ctrl dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .tm     (tm),
        .s_vo   (s_vo),
        .s_vref (s_vref),
        .s_out  (s_out),
        .s_gnd  (s_gnd)
    );

    // Random values in every register but the four gate bits
    task automatic deposit_other(inout int state);
        dut.rx_busy    = $random(state);
        dut.rx_count   = $random(state);
        dut.rx_match   = $random(state);
        dut.rx_select  = $random(state);
        dut.seq_target = $random(state);
        dut.seq_step   = $random(state);
    endtask
