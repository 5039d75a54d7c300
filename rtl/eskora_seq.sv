`timescale 1ns / 1ps

// ports are one vector each way because d_cosim maps pins by vector position
module eskora_seq #(
    parameter int COUNT = 160
) (
    input  wire [15:0] CTRL,  // {CLK, EN, RDY, RANGE, TRIM18[5:0], TRIM25[5:0]}
    output wire [7:0]  OUT    // {BYP, TRIM[6:0]}
);

    wire clk = CTRL[15];
    wire enable = CTRL[14] & CTRL[13];
    wire range_25 = CTRL[12];
    wire [5:0] trim_18 = CTRL[11:6];
    wire [5:0] trim_25 = CTRL[5:0];

    localparam int WIDTH = $clog2(COUNT);
    localparam logic [WIDTH-1:0] LAST = WIDTH'(COUNT - 1);

    reg [1:0] sync;
    reg [WIDTH-1:0] count;
    reg done;

    // reset synchroniser, then count clocks
    always @(posedge clk or negedge enable) begin
        if (!enable) begin
            sync  <= 2'b00;
            count <= '0;
            done  <= 1'b0;
        end else begin
            sync <= {sync[0], 1'b1};
            if (sync[1] && !done) begin
                count <= count + 1'b1;
                done  <= (count == LAST);
            end
        end
    end

    // closes without a clock, opens on the registered count only
    assign OUT[7] = enable & ~done;

    // dac code, 63 - 2 x TRIM18 or 63 - TRIM25
    wire [6:0] code_18 = {trim_18[5], ~trim_18[4:0], 1'b1};
    wire [6:0] code_25 = {trim_25[5], ~trim_25[5], ~trim_25[4:0]};
    assign OUT[6:0] = range_25 ? code_25 : code_18;

endmodule
