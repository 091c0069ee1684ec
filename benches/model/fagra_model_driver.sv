// =============================================================================
// fagra_model_driver.sv  Runs the model through a plan file
// =============================================================================
`timescale 1ns / 1ps

module fagra_model_driver;

    localparam real RECORD_NS = 100.0;

    real  vdd, temp;
    logic s_vo, s_vref, s_out, s_gnd;
    real  vo, vref, pad, idd;
    logic pad_driven;

    fagra_model dut (
        .vdd        (vdd),
        .temp       (temp),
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

    string  plan_name, out_name, word;
    integer plan, out, count, lines;
    real    frame_ns [0:9];

    // -------------------------------------------------------------------------
    // Commands
    // -------------------------------------------------------------------------
    task automatic settle_inputs();
        #1;
    endtask

    task automatic point(input real supply, input real celsius);
        vdd  = supply;
        temp = celsius;
        settle_inputs();
        $fdisplay(out, "point %.6f %.6f %.12e %.12e %.12e", vdd, temp, vo, vref, idd);
    endtask

    task automatic ramp(input real from, input real to, input real duration_ns,
                        input integer steps, input real celsius);
        integer k;
        real start_ns;
        temp = celsius;
        start_ns = $realtime;
        for (k = 0; k <= steps; k = k + 1) begin
            vdd = from + (to - from) * k / steps;
            settle_inputs();
            $fdisplay(out, "ramp %.3f %.6f %.12e %.12e", $realtime - start_ns, vdd, vo, vref);
            if (k < steps)
                #(duration_ns / steps - 1.0);
        end
    endtask

    // Frame times are counted in ns from the start of the frames.
    task automatic frames(input real supply, input real celsius);
        real start_ns, stop_ns, at_ns;
        vdd  = supply;
        temp = celsius;
        start_ns = $realtime;
        stop_ns  = frame_ns[9];
        fork
            begin
                #(frame_ns[0]);                   s_out  = 1'b1;
                #(frame_ns[1] - frame_ns[0]);         s_vo   = 1'b1;
                #(frame_ns[2] - frame_ns[1]);         s_out  = 1'b0;
                #(frame_ns[3] - frame_ns[2]);         s_vo   = 1'b0;
                #(frame_ns[4] - frame_ns[3]);         s_out  = 1'b1;
                #(frame_ns[5] - frame_ns[4]);         s_vref = 1'b1;
                #(frame_ns[6] - frame_ns[5]);         s_out  = 1'b0;
                #(frame_ns[7] - frame_ns[6]);         s_vref = 1'b0;
                #(frame_ns[8] - frame_ns[7]);         s_gnd  = 1'b1;
            end
            begin
                #(RECORD_NS / 2.0);
                at_ns = $realtime - start_ns;
                while (at_ns < stop_ns) begin
                    $fdisplay(out, "pad %.3f %.12e %.12e %.12e %0d",
                              at_ns, pad, vo, vref, pad_driven);
                    #(RECORD_NS);
                    at_ns = $realtime - start_ns;
                end
            end
        join
        s_gnd = 1'b0;
        settle_inputs();
    endtask

    // -------------------------------------------------------------------------
    // Plan
    // -------------------------------------------------------------------------
    initial begin : run
        real a, b, c, e, f;
        integer n, k;

        s_vo = 1'b0; s_vref = 1'b0; s_out = 1'b0; s_gnd = 1'b0;
        vdd = 3.0; temp = 27.0;

        if (!$value$plusargs("plan=%s", plan_name) || !$value$plusargs("out=%s", out_name))
            $fatal(1, "driver: give +plan=FILE and +out=FILE");
        plan = $fopen(plan_name, "r");
        if (plan == 0)
            $fatal(1, "driver: cannot read %s", plan_name);
        out = $fopen(out_name, "w");
        if (out == 0)
            $fatal(1, "driver: cannot write %s", out_name);

        $fdisplay(out, "corner %0s", dut.CORNER);
        lines = 0;
        while (!$feof(plan)) begin
            count = $fscanf(plan, "%s", word);
            if (count == 1) begin
                lines = lines + 1;
                if (word == "point") begin
                    count = $fscanf(plan, "%f %f", a, b);
                    if (count != 2) $fatal(1, "driver: plan line %0d: point takes supply and temperature", lines);
                    point(a, b);
                end else if (word == "ramp") begin
                    count = $fscanf(plan, "%f %f %f %d %f", a, b, c, n, e);
                    if (count != 5) $fatal(1, "driver: plan line %0d: ramp takes from, to, ns, steps, temperature", lines);
                    ramp(a, b, c, n, e);
                end else if (word == "frames") begin
                    count = $fscanf(plan, "%f %f", a, b);
                    for (k = 0; k < 10; k = k + 1) begin
                        count = count + $fscanf(plan, "%f", f);
                        frame_ns[k] = f;
                    end
                    if (count != 12) $fatal(1, "driver: plan line %0d: frames takes supply, temperature and ten times", lines);
                    frames(a, b);
                end else begin
                    $fatal(1, "driver: plan line %0d: unknown command %0s", lines, word);
                end
            end
        end
        $fdisplay(out, "end %0d", lines);
        $fclose(out);
        $finish;
    end

endmodule
