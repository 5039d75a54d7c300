`timescale 1ns / 1ps

module eskora_seq_reset;

    localparam int LEVELS = 3;
    localparam int RUNS = LEVELS * LEVELS;

    // every input starts unknown, as at power-up, until EN is driven low and RANGE and the codes are set
    logic [RUNS-1:0] clk;
    logic [RUNS-1:0] en;
    logic [RUNS-1:0] rdy;
    logic [RUNS-1:0] range_select;
    logic [5:0] trim_18 [RUNS];
    logic [5:0] trim_25 [RUNS];
    wire [7:0] outputs [RUNS];

    int unknowns = 0;

    function automatic logic level(input int index);
        case (index)
            0: return 1'b0;
            1: return 1'b1;
            default: return 1'bx;
        endcase
    endfunction

    // one sequencer for each pair of CLK and RDY levels, so each starts from its own unknown state
    for (genvar run = 0; run < RUNS; run++) begin : held
        eskora_seq sequencer (
            .CTRL({clk[run], en[run], rdy[run], range_select[run], trim_18[run], trim_25[run]}),
            .OUT(outputs[run])
        );
    end

    task automatic count_unknowns(input string phase);
        for (int run = 0; run < RUNS; run++) begin
            if ($isunknown(outputs[run])) begin
                unknowns++;
                $display("unknown: OUT is %b %s, CLK first held at %b and RDY at %b", outputs[run], phase,
                         level(run / LEVELS), level(run % LEVELS));
            end
        end
    endtask

    initial begin
        #10;
        for (int run = 0; run < RUNS; run++) begin
            en[run] = 1'b0;
            range_select[run] = run[0];
            trim_18[run] = 6'(run * 7 - 32);
            trim_25[run] = 6'(31 - run * 5);
            clk[run] = level(run / LEVELS);
            rdy[run] = level(run % LEVELS);
        end
        #100;
        count_unknowns("in reset");

        // then every pair of levels in turn on all of them, EN still low
        for (int pair = 0; pair < RUNS; pair++) begin
            clk = {RUNS{level(pair / LEVELS)}};
            rdy = {RUNS{level(pair % LEVELS)}};
            #100;
            count_unknowns($sformatf("in reset after CLK %b and RDY %b", level(pair / LEVELS), level(pair % LEVELS)));
        end

        // release with known inputs, first without a clock, then past the whole count
        clk = '0;
        #100;
        en = '1;
        rdy = '1;
        #100;
        count_unknowns("after release");
        repeat (200) begin
            #500 clk = '1;
            #500 clk = '0;
        end
        count_unknowns("200 clocks after release");

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
