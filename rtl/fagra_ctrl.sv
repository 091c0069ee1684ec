// =============================================================================
// fagra_ctrl.sv  Test-mode unlock and mux sequencer
// =============================================================================
`timescale 1ns / 1ps

module fagra_ctrl (
    input  logic clk,
    input  logic rst_n,
    input  logic tm,
    output logic s_vo,
    output logic s_vref,
    output logic s_out,
    output logic s_gnd
);

    // -------------------------------------------------------------------------
    // Constants
    // -------------------------------------------------------------------------
    localparam logic [15:0] KEY         = 16'hF4A7;
    localparam int          KEY_BITS    = 16;
    localparam logic [4:0]  LAST_BIT    = 5'd18;

    localparam logic [1:0]  SELECT_OPEN = 2'b00;
    localparam logic [1:0]  SELECT_VO   = 2'b01;
    localparam logic [1:0]  SELECT_VREF = 2'b10;
    localparam logic [1:0]  SELECT_GND  = 2'b11;

    localparam logic [4:0]  STEP_IDLE   = 5'd0;
    localparam logic [4:0]  STEP_PAD    = 5'd1;
    localparam logic [4:0]  STEP_INPUT  = 5'd2;
    localparam logic [4:0]  STEP_LAND   = 5'd4;
    localparam logic [4:0]  STEP_FOLLOW = 5'd20;

    // =========================================================================
    // Frame receiver
    // =========================================================================
    logic       rx_busy;
    logic [4:0] rx_count;
    logic       rx_match;
    logic [1:0] rx_select;

    logic       frame_done;
    logic [1:0] frame_select;

    // A count past the last bit can only come from a corrupted state, so that
    // frame ends at once and is treated as a wrong key. The stop bit must be
    // 1: TM held low reads as 0 bits, so a frame cut short would otherwise
    // still select a code whose last bits are 0.
    assign frame_done   = rx_busy && rx_count >= LAST_BIT;
    assign frame_select = (rx_match && rx_count == LAST_BIT && tm) ? rx_select
                                                                    : SELECT_OPEN;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rx_busy   <= 1'b0;
            rx_count  <= 5'd0;
            rx_match  <= 1'b0;
            rx_select <= SELECT_OPEN;
        end else if (!rx_busy) begin
            if (tm) begin
                rx_busy  <= 1'b1;
                rx_count <= 5'd0;
                rx_match <= 1'b1;
            end
        end else if (frame_done) begin
            rx_busy  <= 1'b0;
            rx_count <= 5'd0;
        end else begin
            if (rx_count < KEY_BITS)
                rx_match <= rx_match && (tm == KEY[4'd15 - rx_count[3:0]]);
            else
                rx_select <= {rx_select[0], tm};
            rx_count <= rx_count + 5'd1;
        end
    end

    // =========================================================================
    // Break-before-make sequencer
    // =========================================================================
    logic [1:0] seq_target;
    logic [4:0] seq_step;
    logic       gate_vo;
    logic       gate_vref;
    logic       gate_out;
    logic       gate_gnd;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            seq_target <= SELECT_OPEN;
            seq_step   <= STEP_IDLE;
            gate_vo    <= 1'b0;
            gate_vref  <= 1'b0;
            gate_out   <= 1'b0;
            gate_gnd   <= 1'b0;
        end else if (frame_done) begin
            seq_target <= frame_select;
            seq_step   <= STEP_PAD;
        end else begin
            case (seq_step)
                STEP_IDLE: ;

                STEP_PAD: begin
                    gate_out <= 1'b0;
                    gate_gnd <= 1'b0;
                    seq_step <= STEP_INPUT;
                end

                STEP_INPUT: begin
                    gate_vo   <= 1'b0;
                    gate_vref <= 1'b0;
                    seq_step  <= (seq_target == SELECT_OPEN) ? STEP_IDLE
                                                             : STEP_INPUT + 5'd1;
                end

                // The pad meets the follower while it is off, so a running
                // follower never drives a pad far from its input.
                STEP_LAND: begin
                    gate_out <= (seq_target == SELECT_VO || seq_target == SELECT_VREF);
                    gate_gnd <= (seq_target == SELECT_GND);
                    seq_step <= (seq_target == SELECT_VO || seq_target == SELECT_VREF)
                                ? STEP_LAND + 5'd1 : STEP_IDLE;
                end

                STEP_FOLLOW: begin
                    gate_vo   <= (seq_target == SELECT_VO);
                    gate_vref <= (seq_target == SELECT_VREF);
                    seq_step  <= STEP_IDLE;
                end

                default:
                    seq_step <= (seq_step > STEP_FOLLOW) ? STEP_IDLE : seq_step + 5'd1;
            endcase
        end
    end

    // =========================================================================
    // Safe output decode
    // =========================================================================
    // Each gate needs its own bit set and every conflicting bit clear, so any
    // register value that would close two conflicting gates opens both. The
    // pad gate may close with the follower off, which leaves the pad on a
    // high-impedance output.
    assign s_vo   = gate_vo   && !gate_vref && !gate_gnd;
    assign s_vref = gate_vref && !gate_vo   && !gate_gnd;
    assign s_out  = gate_out  && !gate_gnd;
    assign s_gnd  = gate_gnd  && !gate_out  && !gate_vo && !gate_vref;

endmodule
