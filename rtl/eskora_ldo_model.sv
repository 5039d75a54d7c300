`timescale 1ns / 1ps

// Real-number model of the Eskora regulator. The model bench fits its parameters from block
// simulations at one corner and passes them in; the defaults are round typical values.
module eskora_ldo_model #(
    parameter real R_ABOVE_18 = 33.33e3,  // VOUT to the 1.8 V tap, ohm
    parameter real R_ABOVE_25 = 52.00e3,  // VOUT to the 2.5 V tap, ohm
    parameter real R_STRING = 93.34e3,    // VOUT to the foot of the string, ohm
    parameter real R_FOOT_FIXED = 48.0,   // foot to GND at dac code 0 (seven switches), ohm
    parameter real R_FOOT_LSB = 105.0,    // foot resistance per dac code, ohm
    parameter real I_SENSE_SHIFT = 1.0e-6, // current that ilim's sense level shift takes from VOUT, A
    parameter real GATE_0 = 2.0,          // OTA and follower output with FB equal to REFF, V
    parameter real GAIN = 40.0,           // OTA and follower, dGATE/dFB, V/V
    parameter real VSG_0 = 0.6,           // pass source-gate voltage fit: VSG_0 + VSG_SQRT*sqrt(I) + VSG_LINEAR*I
    parameter real VSG_SQRT = 5.0,        // V/sqrt(A)
    parameter real VSG_LINEAR = 0.0,      // V/A
    parameter real R_ON = 8.0,            // pass resistance with the gate at its lowest, ohm
    parameter real I_LIMIT = 0.045,       // current-limit onset, A
    parameter real R_FILTER = 225.0e6,    // pseudo-resistor, ohm
    parameter real C_FILTER = 75.0e-12,   // filter capacitor, F
    parameter real V_INJECT = 0.0,        // step on REFF when the bypass opens, V
    parameter real V_OFFSET = 0.0,        // REFF less VREF once settled with the bypass open, V
    parameter real IQ_0 = 110.0e-6,       // quiescent current at no load, A
    parameter real V_READY = 2.5,         // VIN at which RDY rises, V
    parameter real STEP_NS = 100.0        // integration step of the filter, ns
) (
    input  real  VIN,
    input  real  VREF,
    input  real  ILOAD,                   // current drawn from VOUT by the load, A
    input  logic EN,
    input  logic RANGE,
    input  logic BYP,
    input  logic [6:0] TRIM,              // dac code, 63 untrimmed
    output real  VOUT,
    output real  IQ,
    output logic RDY
);

    real reff = 0.0;
    real r_divider, beta, vnominal, ipass, vsg, target, headroom;
    logic bypass_was = 1'b0;

    assign RDY = EN && (VIN >= V_READY);

    // filtered reference: the bypass ties REFF to VREF; as it opens, its charge steps REFF by
    // V_INJECT, and Mr and Cf then settle REFF to VREF + V_OFFSET with the time constant R*C
    always #(STEP_NS) begin
        if (EN && BYP)
            reff = VREF;
        else if (EN && bypass_was)
            reff = reff + V_INJECT;
        else if (EN)
            reff = reff + (VREF + V_OFFSET - reff) * (STEP_NS * 1.0e-9) / (R_FILTER * C_FILTER);
        bypass_was = EN && BYP;
    end

    // closed loop: GATE must sit VSG below VIN for the pass current, and FB sits that far from REFF
    // divided by the gain; the divider and the sense level shift draw from VOUT as well
    always @* begin
        r_divider = R_STRING + R_FOOT_FIXED + R_FOOT_LSB * TRIM;
        beta = 1.0 - (RANGE ? R_ABOVE_25 : R_ABOVE_18) / r_divider;
        vnominal = reff / beta;
        ipass = (ILOAD > 0.0 ? ILOAD : 0.0) + vnominal / r_divider + I_SENSE_SHIFT;
        vsg = VSG_0 + VSG_SQRT * $sqrt(ipass) + VSG_LINEAR * ipass;
        target = (reff + (VIN - vsg - GATE_0) / GAIN) / beta;
        headroom = VIN - ipass * R_ON;
        if (!RDY || ILOAD > I_LIMIT)
            VOUT = 0.0;
        else
            VOUT = (target < headroom) ? target : headroom;
        IQ = EN ? IQ_0 : 0.0;
    end

endmodule
