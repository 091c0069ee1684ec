// =============================================================================
// fagra_model.sv  Real-number model of the Fagra reference
// =============================================================================
`timescale 1ns / 1ps

module fagra_model (
    input  real  vdd,
    input  real  temp,
    input  logic s_vo,
    input  logic s_vref,
    input  logic s_out,
    input  logic s_gnd,
    output real  vo,
    output real  vref,
    output real  pad,
    output logic pad_driven,
    output real  idd
);

    // -------------------------------------------------------------------------
    // Fitted parameters of one corner
    // -------------------------------------------------------------------------
`ifdef FAGRA_MODEL_PARAMS
    `include `FAGRA_MODEL_PARAMS
`else
    $fatal(1, "define FAGRA_MODEL_PARAMS as the parameter file of one corner");
`endif

    // -------------------------------------------------------------------------
    // Range and constants
    // -------------------------------------------------------------------------
    // The fits cover the specification's range only. Inputs outside it are
    // held at its nearest edge, so the model shows no start-up and no
    // dropout below 1.6 V.
    localparam real VDD_LOW     = 1.6;
    localparam real VDD_HIGH    = 3.3;
    localparam real TEMP_LOW    = 0.0;
    localparam real TEMP_HIGH   = 70.0;
    localparam real KELVIN      = 273.15;
    localparam real K_OVER_Q    = 8.617333e-5;     // V/K
    localparam real PAD_STEP_NS = 100.0;

    // -------------------------------------------------------------------------
    // Equations
    // -------------------------------------------------------------------------
    function automatic real clamp(input real value, input real low, input real high);
        clamp = (value < low) ? low : (value > high) ? high : value;
    endfunction

    function automatic real quadratic(input real c0, input real c1, input real c2, input real t);
        quadratic = c0 + t * (c1 + t * c2);
    endfunction

    function automatic real softplus(input real z);
        softplus = (z > 30.0) ? z : $ln(1.0 + $exp(z));
    endfunction

    // stage 1 below its dropout
    function automatic real regulated_vo(input real supply, input real celsius);
        real x, t;
        x = supply - VDD_CENTRE;
        t = celsius - TEMP_CENTRE;
        regulated_vo = quadratic(VO_00, VO_01, VO_02, t)
                     + x * (quadratic(VO_10, VO_11, VO_12, t)
                     + x * (quadratic(VO_20, VO_21, VO_22, t)
                     + x *  quadratic(VO_30, VO_31, VO_32, t)));
    endfunction

    // The dropout knee: once the supply's headroom over the regulated VO
    // falls to the onset, VO follows the supply down, over a width set in
    // thermal voltages. The onset moves linearly with temperature.
    function automatic real stage1(input real supply, input real celsius);
        real regulated, width, onset;
        regulated = regulated_vo(supply, celsius);
        width     = KNEE_SLOPE * K_OVER_Q * (celsius + KELVIN);
        onset     = KNEE_HEADROOM + KNEE_DRIFT * (celsius - TEMP_CENTRE);
        stage1    = regulated - KNEE_GAIN * width
                  * softplus((onset - (supply - regulated)) / width);
    endfunction

    function automatic real stage2(input real first, input real celsius);
        real y, t;
        y = first - VO_CENTRE;
        t = celsius - TEMP_CENTRE;
        stage2 = quadratic(VREF_00, VREF_01, VREF_02, t)
               + y * (quadratic(VREF_10, VREF_11, VREF_12, t)
               + y *  quadratic(VREF_20, VREF_21, VREF_22, t));
    endfunction

    function automatic real supply_current(input real supply, input real celsius);
        real x, t;
        x = supply - VDD_CENTRE;
        t = celsius - TEMP_CENTRE;
        supply_current = $exp(quadratic(IDD_00, IDD_01, IDD_02, t)
                       + x * (quadratic(IDD_10, IDD_11, IDD_12, t)
                       + x * (quadratic(IDD_20, IDD_21, IDD_22, t)
                       + x *  quadratic(IDD_30, IDD_31, IDD_32, t))));
    endfunction

    // -------------------------------------------------------------------------
    // Nested supply
    // -------------------------------------------------------------------------
    always @* begin : nested
        real supply, celsius, first;
        supply  = clamp(vdd, VDD_LOW, VDD_HIGH);
        celsius = clamp(temp, TEMP_LOW, TEMP_HIGH);
        first   = stage1(supply, celsius) + ((s_vo === 1'b1) ? SHIFT_VO : 0.0);
        vo      = first;
        vref    = stage2(first, celsius) + ((s_vref === 1'b1) ? SHIFT_VREF : 0.0);
        idd     = supply_current(supply, celsius);
    end

    // -------------------------------------------------------------------------
    // Test path
    // -------------------------------------------------------------------------
    // The follower and mux figures come from one transient at the corner's
    // supply, or at 2.5 V where that is lower, since the test path is
    // specified from 2.5 V. They do not move with supply or temperature.
    logic follower_on, follows, grounds;
    real  target, level;

    assign follower_on = s_vo || s_vref;
    assign follows     = s_out && follower_on;
    assign grounds     = s_gnd;
    assign pad_driven  = follows || grounds;

    // The ground gate wins, because the follower sources no more than its
    // tail current.
    always @* begin
        if (grounds)
            target = 0.0;
        else if (s_vo === 1'b1)
            target = vo + OFFSET_VO;
        else
            target = vref + OFFSET_VREF;
    end

    // Slew-limited approach with one pole, exact over each step
    function automatic real pad_step(input real now, input real goal, input logic to_ground);
        real dt, move, limit;
        dt = PAD_STEP_NS * 1.0e-9;
        if (to_ground) begin
            pad_step = goal + (now - goal) * $exp(-dt / PAD_GROUND_TAU);
        end else begin
            move = (goal - now) * (1.0 - $exp(-dt / PAD_TAU));
            limit = (move > 0.0) ? PAD_SLEW_RISE * dt : PAD_SLEW_FALL * dt;
            if (move > limit)
                move = limit;
            else if (move < -limit)
                move = -limit;
            pad_step = now + move;
        end
    endfunction

    initial level = 0.0;
    assign pad = level;

    always begin
        wait (pad_driven === 1'b1);
        #(PAD_STEP_NS);
        if (pad_driven === 1'b1)
            level = pad_step(level, target, grounds);
    end

endmodule
