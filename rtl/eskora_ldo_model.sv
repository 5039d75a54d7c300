`timescale 1ns / 1ps

// Real-number model of the Eskora regulator. The model bench fits its parameters, mostly from block
// simulations, at one corner and passes them in; the defaults are round typical values.
module eskora_ldo_model #(
    parameter real R_ABOVE_18 = 33.33e3,  // VOUT to the 1.8 V tap, ohm
    parameter real R_ABOVE_25 = 52.00e3,  // VOUT to the 2.5 V tap, ohm
    parameter real R_STRING = 93.34e3,    // VOUT to the foot of the string, ohm
    parameter real R_FOOT_FIXED = 48.0,   // foot to GND at dac code 0 (seven switches), ohm
    parameter real R_FOOT_LSB = 105.0,    // foot resistance per dac code, ohm
    parameter real I_SENSE_SHIFT = 1.0e-6, // current that ilim's sense level shift takes from VOUT, A
    parameter real VSG_REFF = 0.68,       // VIN less GATE with FB equal to REFF, V
    parameter real GAIN = 40.0,           // OTA and follower, dGATE/dFB, V/V
    parameter real VSG_0 = 0.6,           // pass source-gate voltage fit: VSG_0 + VSG_SQRT*sqrt(I) + VSG_LINEAR*I
    parameter real VSG_SQRT = 5.0,        // V/sqrt(A)
    parameter real VSG_LINEAR = 0.0,      // V/A
    parameter real GATE_LOW = 0.93,       // lowest GATE that the follower reaches, V
    parameter real G_ON_0 = -0.18,        // pass conductance at 0.15 V drop: G_ON_0 + G_ON_1*d + G_ON_2*d^2
    parameter real G_ON_1 = 0.27,         // with d = VIN - GATE_LOW, S/V
    parameter real G_ON_2 = -0.032,       // S/V^2
    parameter real I_LIMIT = 0.040,       // load current at the current-limit onset, A
    parameter real R_FILTER = 225.0e6,    // pseudo-resistor, ohm
    parameter real C_FILTER = 75.0e-12,   // filter capacitor, F
    parameter real V_INJECT = 0.0,        // step on REFF when the bypass opens, V
    parameter real V_OFFSET = 0.0,        // REFF less VREF once settled with the bypass open, V
    parameter real IQ_0 = 88.0e-6,        // quiescent current of the blocks, without the pass current, A
    parameter real V_READY = 2.47,        // VIN at which RDY rises, V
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
    real r_divider, beta, vnominal, ipass, vsg, target, drive, conductance, headroom;
    logic bypass_was = 1'b0;

    // RDY only tells the sequencer, which keeps the bypass open while it is low; the output follows
    // EN alone, as in the circuit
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

    // closed loop: the amplifier's output follows VIN, so FB sits (VSG_REFF - VSG)/GAIN from REFF for
    // the pass current; the divider and the sense level shift draw from VOUT as well. GATE can't go
    // below GATE_LOW, where the pass device drops the current over its conductance at that drive,
    // so a low VIN takes the output into dropout.
    always @* begin
        r_divider = R_STRING + R_FOOT_FIXED + R_FOOT_LSB * TRIM;
        beta = 1.0 - (RANGE ? R_ABOVE_25 : R_ABOVE_18) / r_divider;
        vnominal = reff / beta;
        ipass = (ILOAD > 0.0 ? ILOAD : 0.0) + vnominal / r_divider + I_SENSE_SHIFT;
        vsg = VSG_0 + VSG_SQRT * $sqrt(ipass) + VSG_LINEAR * ipass;
        target = (reff + (VSG_REFF - vsg) / GAIN) / beta;
        drive = VIN - GATE_LOW;
        conductance = G_ON_0 + G_ON_1 * drive + G_ON_2 * drive * drive;
        headroom = (conductance > 0.0) ? VIN - ipass / conductance : 0.0;
        if (!EN || ILOAD > I_LIMIT)
            VOUT = 0.0;
        else if (target < headroom)
            VOUT = target;
        else
            VOUT = (headroom > 0.0) ? headroom : 0.0;
        IQ = EN ? IQ_0 + VOUT / r_divider + I_SENSE_SHIFT : 0.0;
    end

endmodule
