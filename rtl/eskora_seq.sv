`timescale 1ns / 1ps

// ports are one vector each way because d_cosim maps pins by vector position
module eskora_seq #(
    parameter int COUNT = 160
) (
    input  wire [2:0] CTRL,  // {CLK, EN, RDY}
    output wire [0:0] BYP
);

    wire clk = CTRL[2];
    wire enable = CTRL[1] & CTRL[0];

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
    assign BYP[0] = enable & ~done;

endmodule
