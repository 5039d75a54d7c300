`timescale 1ns / 1ps

// Runs the model, with the sequencer on a 1 MHz clock, through a start-up at 1 mA on each range
// and records VOUT until the filter has settled; then steps it through the loads of the comparison
// and prints VOUT at each, and at 1 mA at the two end trims of the range.
module model_tb;
    parameter real VDD = 3.3;
    parameter real R_ABOVE_18 = 33.33e3;
    parameter real R_ABOVE_25 = 52.00e3;
    parameter real R_STRING = 93.34e3;
    parameter real R_FOOT_FIXED = 48.0;
    parameter real R_FOOT_LSB = 105.0;
    parameter real I_SENSE_SHIFT = 1.0e-6;
    parameter real VSG_REFF = 0.68;
    parameter real GAIN = 40.0;
    parameter real VSG_0 = 0.6;
    parameter real VSG_SQRT = 5.0;
    parameter real VSG_LINEAR = 0.0;
    parameter real GATE_LOW = 0.93;
    parameter real G_ON_0 = -0.18;
    parameter real G_ON_1 = 0.27;
    parameter real G_ON_2 = -0.032;
    parameter real I_LIMIT = 0.040;
    parameter real R_FILTER = 225.0e6;
    parameter real C_FILTER = 75.0e-12;
    parameter real V_INJECT = 0.0;
    parameter real V_OFFSET = 0.0;
    parameter real IQ_0 = 88.0e-6;
    parameter real V_READY = 2.47;
    parameter real RECORD_MS = 150.0;     // about seven filter time constants at ss_hot (22 ms)
    parameter real SAMPLE_US = 10.0;

    real vin = VDD, vref = 1.2, iload = 1.0e-3;
    real vout, iq;
    logic enable = 1'b0, range_25 = 1'b0, clk = 1'b0;
    logic ready;
    logic [5:0] trim_18 = 6'd0, trim_25 = 6'd0;
    wire [7:0] sequenced;
    wire bypass = sequenced[7];
    int end_trims[2] = '{-32, 31};
    string prefix;
    int file;

    eskora_seq sequencer (
        .CTRL({clk, enable, ready, range_25, trim_18, trim_25}),
        .OUT(sequenced)
    );

    eskora_ldo_model #(
        .R_ABOVE_18(R_ABOVE_18), .R_ABOVE_25(R_ABOVE_25), .R_STRING(R_STRING),
        .R_FOOT_FIXED(R_FOOT_FIXED), .R_FOOT_LSB(R_FOOT_LSB), .I_SENSE_SHIFT(I_SENSE_SHIFT),
        .VSG_REFF(VSG_REFF), .GAIN(GAIN), .VSG_0(VSG_0), .VSG_SQRT(VSG_SQRT), .VSG_LINEAR(VSG_LINEAR),
        .GATE_LOW(GATE_LOW), .G_ON_0(G_ON_0), .G_ON_1(G_ON_1), .G_ON_2(G_ON_2), .I_LIMIT(I_LIMIT),
        .R_FILTER(R_FILTER), .C_FILTER(C_FILTER), .V_INJECT(V_INJECT), .V_OFFSET(V_OFFSET),
        .IQ_0(IQ_0), .V_READY(V_READY)
    ) model (
        .VIN(vin), .VREF(vref), .ILOAD(iload), .EN(enable), .RANGE(range_25), .BYP(bypass),
        .TRIM(sequenced[6:0]), .VOUT(vout), .IQ(iq), .RDY(ready)
    );

    // posedges at 750 ns + k us, clear of the model's 100 ns steps
    initial begin
        #250;
        forever #500 clk = ~clk;
    end

    initial begin
        if (!$value$plusargs("record=%s", prefix)) begin
            $display("model_tb: no +record=PREFIX given for the start-up records");
            $fatal(1);
        end
        for (int r = 0; r < 2; r++) begin
            enable = 1'b0;
            range_25 = r[0];
            #10000 enable = 1'b1;
            file = $fopen($sformatf("%s%0d.txt", prefix, r), "w");
            if (file == 0) begin
                $display("model_tb: can't write %s%0d.txt", prefix, r);
                $fatal(1);
            end
            // time after enable in s, VOUT, and BYP
            for (int k = 0; k <= int'(RECORD_MS * 1.0e3 / SAMPLE_US); k++) begin
                $fwrite(file, "%.6e %.9f %0d\n", k * SAMPLE_US * 1.0e-6, vout, bypass);
                #(SAMPLE_US * 1.0e3);
            end
            $fclose(file);
            for (int step = 0; step <= 4; step++) begin
                iload = step * 5.0e-3;
                #1000 $display("model range %0d load %0.3f vout = %.6f", r, iload, vout);
            end
            iload = 1.0e-3;

            // end trims, through the sequencer's map to the dac code
            foreach (end_trims[k]) begin
                if (r == 0)
                    trim_18 = end_trims[k];
                else
                    trim_25 = end_trims[k];
                #1000 $display("model range %0d trim %0d code %0d vout = %.6f", r, end_trims[k],
                               sequenced[6:0], vout);
            end
            trim_18 = 6'd0;
            trim_25 = 6'd0;
        end
        $finish;
    end
endmodule
