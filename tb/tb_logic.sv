// =============================================================================
// tb_logic.sv  Controller sequences through the real-number model
// =============================================================================
`timescale 1ns / 1ps

module tb_logic;

    // -------------------------------------------------------------------------
    // Constants
    // -------------------------------------------------------------------------
    localparam logic [15:0] KEY            = 16'hF4A7;
    localparam logic [1:0]  SELECT_OPEN    = 2'b00;
    localparam logic [1:0]  SELECT_VO      = 2'b01;
    localparam logic [1:0]  SELECT_VREF    = 2'b10;
    localparam logic [1:0]  SELECT_GND     = 2'b11;
    localparam int          FRAME_BITS     = 20;

    // TCK as the tester sends it, sequencer steps after the frame end
    localparam int          HALF_PERIOD    = 5000;
    localparam int          PAD_OPEN_TCK   = 1;
    localparam int          INPUT_OPEN_TCK = 2;
    localparam int          LAND_TCK       = 4;
    localparam int          FOLLOW_TCK     = 20;
    localparam int          LAND_TCKS      = FOLLOW_TCK - LAND_TCK;
    localparam int          RESET_TCKS     = 2;

    // Typical corner and pad checks
    localparam real         VDD            = 3.0;
    localparam real         TEMP           = 27.0;
    localparam real         NODE_CEILING   = 1.3;
    // A tenth of the test path's 1 mV settling term
    localparam real         PAD_TOLERANCE  = 0.1e-3;
    localparam real         HOLD_TOLERANCE = 1e-9;

    // Decoded-state sweep and watchdog
    localparam int          DECODE_BITS    = 4;
    localparam int          OTHER_DRAWS    = 8;
    localparam int          SEED           = 7300;
    localparam int          FRAMES_PLANNED = 900;

    `include "ctrl_harness.svh"

    // -------------------------------------------------------------------------
    // Model
    // -------------------------------------------------------------------------
    real  model_vdd;
    real  model_temp;
    real  vo;
    real  vref;
    real  pad;
    logic pad_driven;
    real  idd;

    fagra_model model (
        .vdd        (model_vdd),
        .temp       (model_temp),
        .s_vo       (s_vo),
        .s_vref     (s_vref),
        .s_out      (s_out),
        .s_gnd      (s_gnd),
        .vo         (vo),
        .vref       (vref),
        .pad        (pad),
        .pad_driven (pad_driven),
        .idd        (idd)
    );

    // -------------------------------------------------------------------------
    // Settling window
    // -------------------------------------------------------------------------
    // The pad and its target lie between 0 V and NODE_CEILING. The follower
    // moves the pad at its slower slew rate until the pole takes over, then
    // closes on the target as exp(-t / PAD_TAU), and the ground gate as
    // exp(-t / PAD_GROUND_TAU). The wait below leaves a tenth of the
    // tolerance from the farthest start. The window counts from the frame
    // end and holds the follower's start, and a frame's length more for a
    // frame that a reset leaves half read, whose sequence must end in it.
    real settle_s;
    int  window;

    function automatic real longest_settle();
        real decades, slew, follow, ground;
        decades = $ln(10.0 * NODE_CEILING / PAD_TOLERANCE);
        slew    = (model.PAD_SLEW_RISE < model.PAD_SLEW_FALL) ? model.PAD_SLEW_RISE
                                                              : model.PAD_SLEW_FALL;
        follow  = NODE_CEILING / slew + model.PAD_TAU * decades;
        ground  = model.PAD_GROUND_TAU * decades;
        return (follow > ground) ? follow : ground;
    endfunction

    function automatic int window_tcks(input real wait_s);
        return FRAME_BITS + FOLLOW_TCK + $rtoi(wait_s * 1e9 / (2.0 * HALF_PERIOD)) + 2;
    endfunction

    // -------------------------------------------------------------------------
    // Clock and change log
    // -------------------------------------------------------------------------
    bit    clock_running;
    int    cycle;
    int    frame_end;
    int    checks;
    int    failures;
    bit    rules_on;
    bit    opened_since_frame;
    int    pad_closed_cycle;
    int    drive_starts;
    string scenario;
    string event_name[$];
    int    event_cycle[$];

    initial begin
        clk           = 1'b0;
        clock_running = 1'b1;
        forever begin
            #HALF_PERIOD;
            if (clock_running)
                clk = ~clk;
        end
    end

    always @(posedge clk) cycle++;

    task automatic log_change(input string name, input logic value);
        event_name.push_back({name, value ? "+" : "-"});
        event_cycle.push_back(cycle);
    endtask

    always @(s_vo)   log_change("vo",   s_vo);
    always @(s_vref) log_change("vref", s_vref);
    always @(s_out)  log_change("out",  s_out);
    always @(s_gnd)  log_change("gnd",  s_gnd);

    always @(posedge pad_driven) drive_starts++;

    task automatic clear_log();
        event_name.delete();
        event_cycle.delete();
    endtask

    // -------------------------------------------------------------------------
    // Failures
    // -------------------------------------------------------------------------
    task automatic fail(input string text);
        failures++;
        $display("  FAIL %s: %s", scenario, text);
    endtask

    task automatic check(input bit passed, input string text);
        checks++;
        if (!passed)
            fail(text);
    endtask

    function automatic string gates();
        return $sformatf("s_vo=%b s_vref=%b s_out=%b s_gnd=%b", s_vo, s_vref, s_out, s_gnd);
    endfunction

    function automatic bit conflict();
        return (s_vo && s_vref) || (s_out && s_gnd) || (s_gnd && (s_vo || s_vref));
    endfunction

    function automatic bit all_open();
        return {s_vo, s_vref, s_out, s_gnd} === 4'b0000;
    endfunction

    // -------------------------------------------------------------------------
    // Continuous rules
    // -------------------------------------------------------------------------
    // Reset opens every gate in one step by design, so the order rules hold
    // only while RST_N is high.
    task automatic violation(input string rule);
        failures++;
        $display("  FAIL %s: cycle %0d, %s (%s)", scenario, cycle, rule, gates());
    endtask

    always @(s_vo or s_vref or s_out or s_gnd) begin
        if (rules_on && conflict())
            violation("conflicting gates closed together");
        if (all_open())
            opened_since_frame = 1'b1;
    end

    always @(posedge s_vo or posedge s_vref or posedge s_out or posedge s_gnd)
        if (rules_on && !opened_since_frame)
            violation("a gate closed before every old gate had opened");

    always @(posedge s_out) begin
        pad_closed_cycle = cycle;
        if (rules_on && (s_vo || s_vref))
            violation("pad gate closed on a running follower");
    end

    always @(posedge s_vo or posedge s_vref) begin
        if (!rules_on)
            ;
        else if (!s_out)
            violation("follower started with its pad gate open");
        else if (cycle - pad_closed_cycle < LAND_TCKS)
            violation("follower started too soon after its pad gate closed");
    end

    always @(negedge s_vo or negedge s_vref)
        if (rules_on && rst_n && s_out)
            violation("follower stopped with its pad gate closed");

    // -------------------------------------------------------------------------
    // Frame driver
    // -------------------------------------------------------------------------
    logic [1:0] selected;

    function automatic logic [FRAME_BITS-1:0] frame_bits(input logic [15:0] key,
                                                         input logic [1:0] select);
        return {1'b1, key, select, 1'b1};
    endfunction

    // TM moves on the falling edge, so the next rising edge, which samples the
    // last bit, is the frame end. Bits from cut on are sent as 0.
    task automatic send_bits(input logic [FRAME_BITS-1:0] bits, input int cut);
        for (int position = 0; position < FRAME_BITS; position++) begin
            @(negedge clk);
            tm = (position < cut) ? bits[FRAME_BITS - 1 - position] : 1'b0;
        end
    endtask

    task automatic end_frame();
        frame_end = cycle + 1;
        opened_since_frame = all_open();
        @(negedge clk);
        tm = 1'b0;
    endtask

    task automatic send_frame(input logic [15:0] key, input logic [1:0] select,
                              input int cut = FRAME_BITS);
        send_bits(frame_bits(key, select), cut);
        end_frame();
    endtask

    // Two frames with gap idle bits between them
    task automatic send_pair(input logic [1:0] first, input logic [1:0] second,
                             input int gap);
        send_bits(frame_bits(KEY, first), FRAME_BITS);
        repeat (gap) begin
            @(negedge clk);
            tm = 1'b0;
        end
        send_bits(frame_bits(KEY, second), FRAME_BITS);
        end_frame();
    endtask

    task automatic wait_window();
        while (cycle < frame_end + window)
            @(negedge clk);
    endtask

    // -------------------------------------------------------------------------
    // Expected sequences
    // -------------------------------------------------------------------------
    function automatic string join_event(input string trace, input string name, input int at);
        return {trace, (trace == "") ? "" : " ", $sformatf("%s@%0d", name, at)};
    endfunction

    function automatic string sequence_trace(input logic [1:0] from, input logic [1:0] to);
        string trace;
        trace = "";
        if (from == SELECT_VO || from == SELECT_VREF)
            trace = join_event(trace, "out-", PAD_OPEN_TCK);
        if (from == SELECT_GND)
            trace = join_event(trace, "gnd-", PAD_OPEN_TCK);
        if (from == SELECT_VO)
            trace = join_event(trace, "vo-", INPUT_OPEN_TCK);
        if (from == SELECT_VREF)
            trace = join_event(trace, "vref-", INPUT_OPEN_TCK);
        if (to == SELECT_VO || to == SELECT_VREF)
            trace = join_event(trace, "out+", LAND_TCK);
        if (to == SELECT_GND)
            trace = join_event(trace, "gnd+", LAND_TCK);
        if (to == SELECT_VO)
            trace = join_event(trace, "vo+", FOLLOW_TCK);
        if (to == SELECT_VREF)
            trace = join_event(trace, "vref+", FOLLOW_TCK);
        return trace;
    endfunction

    function automatic string code_name(input logic [1:0] code);
        case (code)
            SELECT_OPEN: return "open";
            SELECT_VO:   return "VO";
            SELECT_VREF: return "VREF";
            default:     return "ground";
        endcase
    endfunction

    // -------------------------------------------------------------------------
    // Checks after a frame
    // -------------------------------------------------------------------------
    // Change log since the last check, in cycles after the frame end
    task automatic check_trace(input string expected);
        string trace;
        trace = "";
        while (event_name.size() > 0)
            trace = join_event(trace, event_name.pop_front(),
                               event_cycle.pop_front() - frame_end);
        checks++;
        if (trace != expected)
            fail($sformatf("gates \"%s\", expected \"%s\"", trace, expected));
    endtask

    task automatic check_pad(input logic [1:0] code, input real held, input int starts);
        real want;
        string node;
        case (code)
            SELECT_VO: begin
                want = vo + model.OFFSET_VO;
                node = "VO + offset";
            end
            SELECT_VREF: begin
                want = vref + model.OFFSET_VREF;
                node = "VREF + offset";
            end
            SELECT_GND: begin
                want = 0.0;
                node = "ground";
            end
            default: begin
                want = held;
                node = "its held value";
            end
        endcase

        checks++;
        if (code == SELECT_OPEN) begin
            if (pad_driven !== 1'b0 || drive_starts != starts)
                fail($sformatf("pad driven with the mux open (pad_driven=%b, %0d drive starts)",
                               pad_driven, drive_starts - starts));
            else if (pad - want > HOLD_TOLERANCE || want - pad > HOLD_TOLERANCE)
                fail($sformatf("open pad moved from %.6f V to %.6f V", want, pad));
        end else begin
            if (pad_driven !== 1'b1)
                fail($sformatf("pad not driven with %s selected", code_name(code)));
            else if (pad - want > PAD_TOLERANCE || want - pad > PAD_TOLERANCE)
                fail($sformatf("pad %.6f V, %s %.6f V, off by %.3f mV", pad, node, want,
                               (pad - want) * 1e3));
        end
    endtask

    // Gates over the window, then the pad at its end
    task automatic expect_frame(input string expected, input logic [1:0] code);
        real held;
        int  starts;
        while (cycle < frame_end + INPUT_OPEN_TCK + 1)
            @(negedge clk);
        held   = pad;
        starts = drive_starts;
        wait_window();
        check_trace(expected);
        check_pad(code, held, starts);
    endtask

    // A frame with the right key, from the state now selected
    task automatic select(input logic [1:0] code);
        scenario = $sformatf("%s to %s", code_name(selected), code_name(code));
        send_frame(KEY, code);
        expect_frame(sequence_trace(selected, code), code);
        selected = code;
    endtask

    // A frame that must leave the mux open, from the state now selected
    task automatic lock(input logic [15:0] key, input logic [1:0] code, input int cut);
        send_frame(key, code, cut);
        expect_frame(sequence_trace(selected, SELECT_OPEN), SELECT_OPEN);
        selected = SELECT_OPEN;
    endtask

    // -------------------------------------------------------------------------
    // Reset scenarios
    // -------------------------------------------------------------------------
    // The pad is judged at the window's end, since the model may update
    // pad_driven only at its own time step.
    task automatic check_reset_open();
        checks++;
        if (!all_open())
            fail($sformatf("reset left a gate closed (%s)", gates()));
    endtask

    // Reset falls half a high phase after the edge that samples bit position,
    // and the rest of the frame goes on under and after it.
    task automatic reset_in_frame(input logic [1:0] code, input int position);
        logic [FRAME_BITS-1:0] bits;
        bits = frame_bits(KEY, code);
        for (int index = 0; index < FRAME_BITS; index++) begin
            @(negedge clk);
            tm = bits[FRAME_BITS - 1 - index];
            if (index == position) begin
                fork
                    begin
                        @(posedge clk);
                        #(HALF_PERIOD / 2);
                        rst_n = 1'b0;
                        #1;
                        check_reset_open();
                        clear_log();
                        repeat (RESET_TCKS) @(negedge clk);
                        rst_n = 1'b1;
                    end
                join_none
            end
        end
        frame_end = cycle + 1;
        @(negedge clk);
        tm = 1'b0;
        wait fork;
        expect_frame("", SELECT_OPEN);
        selected = SELECT_OPEN;
    endtask

    // Reset with TCK stopped, as in the field, after bit position
    task automatic reset_clock_stopped(input logic [1:0] code, input int position);
        logic [FRAME_BITS-1:0] bits;
        bits = frame_bits(KEY, code);
        for (int index = 0; index <= position; index++) begin
            @(negedge clk);
            tm = bits[FRAME_BITS - 1 - index];
        end
        @(posedge clk);
        #(HALF_PERIOD / 2);
        clock_running = 1'b0;
        #(4 * HALF_PERIOD);
        rst_n = 1'b0;
        #1;
        check_reset_open();
        clear_log();
        #(4 * HALF_PERIOD);
        rst_n = 1'b1;
        tm = 1'b0;
        #(4 * HALF_PERIOD);
        clock_running = 1'b1;
        frame_end = cycle;
        expect_frame("", SELECT_OPEN);
        selected = SELECT_OPEN;
    endtask

    // Reset after the frame end, while the sequencer moves the gates
    task automatic reset_in_sequence(input logic [1:0] code, input int after);
        send_frame(KEY, code);
        while (cycle < frame_end + after)
            @(negedge clk);
        rst_n = 1'b0;
        #1;
        check_reset_open();
        clear_log();
        @(negedge clk);
        rst_n = 1'b1;
        expect_frame("", SELECT_OPEN);
        selected = SELECT_OPEN;
    endtask

    // -------------------------------------------------------------------------
    // Decoded state, every value of the gate bits
    // -------------------------------------------------------------------------
    // Unknowns are found by XOR reduction: Icarus 13 reports $isunknown true
    // for any concatenation that holds a net. The decode reads only the four
    // gate bits, so the other registers get random values.
    task automatic decode_states();
        int seed;
        seed = SEED;
        scenario = "decoded state";
        for (int state = 0; state < (1 << DECODE_BITS); state++) begin
            for (int draw = 0; draw < OTHER_DRAWS; draw++) begin
                {dut.gate_vo, dut.gate_vref, dut.gate_out, dut.gate_gnd} = state[3:0];
                deposit_other(seed);
                #1;
                checks++;
                if (^{s_vo, s_vref, s_out, s_gnd} === 1'bx)
                    fail($sformatf("gate bits %04b give an unknown output", state[3:0]));
                else if (conflict())
                    fail($sformatf("gate bits %04b close conflicting gates (%s)",
                                   state[3:0], gates()));
            end
        end
    endtask

    // -------------------------------------------------------------------------
    // Watchdog
    // -------------------------------------------------------------------------
    initial begin
        wait (window > 0);
        #(FRAMES_PLANNED * (FRAME_BITS + window) * 2.0 * HALF_PERIOD);
        $display("  FAIL watchdog: bench did not finish within %0d frame windows", FRAMES_PLANNED);
        $fatal(1, "tb_logic did not finish");
    end

    // -------------------------------------------------------------------------
    // Scenarios
    // -------------------------------------------------------------------------
    initial begin
        model_vdd  = VDD;
        model_temp = TEMP;
        rst_n      = 1'b1;
        tm         = 1'b0;
        rules_on   = 1'b0;
        selected   = SELECT_OPEN;

        settle_s = longest_settle();
        window   = window_tcks(settle_s);
        $display("tb_logic: model corner %s, pad settles within %.1f us, window %0d TCK",
                 model.CORNER, settle_s * 1e6, window);

        #10;
        decode_states();

        // Clean start
        rst_n = 1'b0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (3) @(negedge clk);
        clear_log();
        rules_on = 1'b1;

        // Model alive, with the window's premises
        scenario = "model";
        check(model.CORNER == "typ", $sformatf("parameters of corner %s, not typ", model.CORNER));
        check(vo > vref && vref > 0.0, $sformatf("VO %.4f V and VREF %.4f V out of order", vo, vref));
        check(vo + model.SHIFT_VO + model.OFFSET_VO < NODE_CEILING
              && vref + model.SHIFT_VREF + model.OFFSET_VREF > 0.0,
              $sformatf("pad targets outside 0 to %.1f V, so the window is too short",
                        NODE_CEILING));

        // Every select code from every state
        for (int from = 0; from < 4; from++) begin
            for (int to = 0; to < 4; to++) begin
                select(from[1:0]);
                select(to[1:0]);
            end
        end

        // One wrong key bit, from each code selected
        for (int code = 0; code < 4; code++) begin
            for (int bit_index = 0; bit_index < 16; bit_index++) begin
                select(code[1:0]);
                scenario = $sformatf("key bit %0d flipped, %s selected", bit_index,
                                     code_name(code[1:0]));
                lock(KEY ^ (16'h0001 << bit_index), code[1:0], FRAME_BITS);
            end
        end

        // Frames cut short by TM, down to one that loses only its stop bit
        for (int code = 1; code < 4; code++) begin
            for (int cut = 1; cut < FRAME_BITS; cut++) begin
                select(code[1:0]);
                scenario = $sformatf("%s frame cut at bit %0d", code_name(code[1:0]), cut);
                lock(KEY, code[1:0], cut);
            end
        end

        // Reset inside a frame, with the old selection closed
        for (int code = 1; code < 4; code++) begin
            for (int position = 0; position < FRAME_BITS; position++) begin
                select(code[1:0]);
                scenario = $sformatf("reset after bit %0d of a %s frame", position,
                                     code_name(code[1:0]));
                reset_in_frame(code[1:0], position);
            end
            select(code[1:0]);
            scenario = $sformatf("reset with TCK stopped in a %s frame", code_name(code[1:0]));
            reset_clock_stopped(code[1:0], 9);
        end

        // Reset while the sequencer moves the gates
        for (int after = 1; after <= FOLLOW_TCK + 1; after++) begin
            select(SELECT_VREF);
            scenario = $sformatf("reset %0d TCK after a VO frame", after);
            reset_in_sequence(SELECT_VO, after);
        end

        // Back-to-back frames: the second frame ends on and after the edge
        // that would start the follower for the first.
        for (int gap = 0; gap < 3; gap++) begin
            select(SELECT_OPEN);
            scenario = $sformatf("VO then VREF, %0d idle bits", gap);
            send_pair(SELECT_VO, SELECT_VREF, gap);
            case (gap)
                0: expect_frame("out+@-16 out-@1 out+@4 vref+@20", SELECT_VREF);
                1: expect_frame("out+@-17 vo+@-1 out-@1 vo-@2 out+@4 vref+@20", SELECT_VREF);
                default:
                   expect_frame("out+@-18 vo+@-2 out-@1 vo-@2 out+@4 vref+@20", SELECT_VREF);
            endcase
            selected = SELECT_VREF;
        end
        select(SELECT_OPEN);

        // Summary
        $display("tb_logic: %0d checks, %0d failures", checks, failures);
        $display("failures = %0d", failures);
        if (failures == 0)
            $finish(0);
        else
            $fatal(1, "tb_logic failed");
    end

endmodule
