// =============================================================================
// model_params_case.svh  Model parameters for the model's known answers
// =============================================================================
// The typical fit of stage 1, stage 2 and the supply current, with round
// test-path values and a corner name of its own.

/* verilator lint_off UNUSEDPARAM */
localparam CORNER = "case";
/* verilator lint_on UNUSEDPARAM */

// centre point
localparam real VDD_CENTRE      =  2.450000000000e+00;  // V
localparam real TEMP_CENTRE     =  3.500000000000e+01;  // C
localparam real VO_CENTRE       =  8.430000000000e-01;  // V

// stage 1, regulated VO (V): supply power, temperature power
localparam real VO_00           =  8.350619541845e-01;
localparam real VO_01           =  1.474440913896e-03;
localparam real VO_02           =  7.357143460719e-06;
localparam real VO_10           =  3.333993238569e-03;
localparam real VO_11           =  7.954495832295e-06;
localparam real VO_12           =  9.198708341199e-08;
localparam real VO_20           =  7.180147590503e-08;
localparam real VO_21           = -3.336943516776e-06;
localparam real VO_22           = -4.176907266376e-08;
localparam real VO_30           =  4.645012389346e-04;
localparam real VO_31           =  3.536569151862e-06;
localparam real VO_32           =  2.465678238903e-08;

// stage 1 dropout knee
localparam real KNEE_GAIN       =  3.317482603050e-01;
localparam real KNEE_SLOPE      =  5.714837237214e-01;  // thermal voltages
localparam real KNEE_HEADROOM   =  7.208929277053e-01;  // V at the centre temperature
localparam real KNEE_DRIFT      =  8.439874841739e-04;  // V/C

// stage 2, VREF (V): VO power, temperature power
localparam real VREF_00         =  4.015874353069e-01;
localparam real VREF_01         =  6.429629129183e-06;
localparam real VREF_02         =  1.375093279075e-07;
localparam real VREF_10         =  1.673895283512e-02;
localparam real VREF_11         =  5.607061556804e-05;
localparam real VREF_12         =  1.400093481744e-07;
localparam real VREF_20         = -9.705666367283e-03;
localparam real VREF_21         = -3.252900263313e-05;
localparam real VREF_22         =  5.873437879573e-09;

// supply current, ln(A): supply power, temperature power
localparam real IDD_00          = -1.657973768990e+01;
localparam real IDD_01          =  4.275029370188e-02;
localparam real IDD_02          = -1.106993509501e-04;
localparam real IDD_10          =  5.270173373170e-03;
localparam real IDD_11          = -4.567059525962e-05;
localparam real IDD_12          = -7.471127741045e-07;
localparam real IDD_20          =  3.309529606718e-04;
localparam real IDD_21          = -6.121375416893e-05;
localparam real IDD_22          = -1.268594391827e-06;
localparam real IDD_30          =  2.447462050378e-03;
localparam real IDD_31          =  1.271148791057e-04;
localparam real IDD_32          =  2.963487327913e-06;

// test path, round values for the pad's known answers
localparam real OFFSET_VO       =  1.000000000000e-03;  // V
localparam real OFFSET_VREF     = -2.000000000000e-03;  // V
localparam real SHIFT_VO        =  5.000000000000e-04;  // V
localparam real SHIFT_VREF      =  3.000000000000e-04;  // V
localparam real PAD_SLEW_RISE   =  2.000000000000e+04;  // V/s
localparam real PAD_SLEW_FALL   =  1.000000000000e+04;  // V/s
localparam real PAD_TAU         =  5.000000000000e-06;  // s
localparam real PAD_GROUND_TAU  =  5.000000000000e-08;  // s
