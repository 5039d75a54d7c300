`timescale 1ns / 1ps

// Steps the model through the loads of the comparison on both ranges and prints VOUT at each.
module model_tb;
    parameter real VDD = 3.3;
    parameter real BETA_18 = 0.6667;
    parameter real BETA_25 = 0.48;
    parameter real R_DIVIDER = 100.0e3;
    parameter real I_SENSE_SHIFT = 1.0e-6;
    parameter real GATE_0 = 2.0;
    parameter real GAIN = 40.0;
    parameter real VSG_0 = 0.6;
    parameter real VSG_SQRT = 5.0;
    parameter real VSG_LINEAR = 0.0;
    parameter real R_ON = 8.0;

    real vin = VDD, vref = 1.2, iload = 0.0;
    real vout, iq;
    logic enable = 1'b0, range_25 = 1'b0, bypass = 1'b1;
    logic ready;

    eskora_ldo_model #(
        .BETA_18(BETA_18), .BETA_25(BETA_25), .R_DIVIDER(R_DIVIDER), .I_SENSE_SHIFT(I_SENSE_SHIFT),
        .GATE_0(GATE_0), .GAIN(GAIN), .VSG_0(VSG_0), .VSG_SQRT(VSG_SQRT), .VSG_LINEAR(VSG_LINEAR),
        .R_ON(R_ON)
    ) model (
        .VIN(vin), .VREF(vref), .ILOAD(iload), .EN(enable), .RANGE(range_25), .BYP(bypass),
        .VOUT(vout), .IQ(iq), .RDY(ready)
    );

    initial begin
        #1000 enable = 1'b1;
        #10000 bypass = 1'b0;
        for (int r = 0; r < 2; r++) begin
            range_25 = r[0];
            for (int step = 0; step <= 4; step++) begin
                iload = step * 5.0e-3;
                #1000 $display("model range %0d load %0.3f vout = %.6f", r, iload, vout);
            end
        end
        $finish;
    end
endmodule
