`timescale 1ns / 1ps

module eskora_seq_tb;

    localparam int COUNT = 160;
    localparam int SYNC_STAGES = 2;
    localparam int OPEN_EDGE = SYNC_STAGES + COUNT;
    localparam int EDGE_LIMIT = 400;
    localparam real HALF_PERIOD_NS = 500.0;
    localparam real VIN_ON = 3.3;
    localparam real VIN_LOW = 2.0;
    localparam real VOUT_NOMINAL = 1.8;

    real vin = VIN_ON;
    real vref = 1.2;
    real iload = 1.0e-3;
    logic en = 1'b0;
    logic range_select = 1'b0;
    logic [5:0] trim_18 = 6'd0;
    logic [5:0] trim_25 = 6'd0;
    logic clk = 1'b0;
    logic clock_run = 1'b1;
    wire rdy;
    wire [0:0] byp;
    wire [6:0] trim;
    wire real vout;
    wire real iq;

    int failures = 0;
    int checks = 0;

    eskora_seq sequencer (
        .CTRL({clk, en, rdy, range_select, trim_18, trim_25}),
        .OUT({byp, trim})
    );

    eskora_ldo_model regulator (
        .VIN(vin),
        .VREF(vref),
        .ILOAD(iload),
        .EN(en),
        .RANGE(range_select),
        .BYP(byp[0]),
        .TRIM(trim),
        .VOUT(vout),
        .IQ(iq),
        .RDY(rdy)
    );

    // posedges at 750 ns + k us, clear of the model's 100 ns steps and of the stimulus times
    initial begin
        #250;
        forever #(HALF_PERIOD_NS) clk = clock_run ? ~clk : 1'b0;
    end

    // edge records
    realtime clock_rose_at = -1.0;
    realtime bypass_fell_at = -1.0;
    int clock_edges = 0;
    int bypass_rises = 0;
    int bypass_falls = 0;

    always @(posedge clk) begin
        clock_rose_at = $realtime;
        clock_edges++;
    end

    always @(posedge byp[0]) bypass_rises++;

    always @(negedge byp[0]) begin
        bypass_fell_at = $realtime;
        bypass_falls++;
    end

    task automatic check(input string what, input bit passed, input string expected, input string seen);
        checks++;
        if (!passed) begin
            failures++;
            $display("fail: %s: expected %s, saw %s at %0.3f us", what, expected, seen, $realtime / 1000.0);
        end
    endtask

    task automatic check_level(input string what, input logic expected, input logic seen);
        check(what, seen === expected, $sformatf("%b", expected), $sformatf("%b", seen));
    endtask

    task automatic check_count(input string what, input int expected, input int seen);
        check(what, seen == expected, $sformatf("%0d", expected), $sformatf("%0d", seen));
    endtask

    // stimulus changes 100 ns after a falling clock edge, away from both edges
    task automatic mid_cycle;
        if (clock_run) @(negedge clk);
        #100;
    endtask

    task automatic wait_clocks(input int edges);
        repeat (edges) @(posedge clk);
        #1;
    endtask

    // every case starts from EN low with the regulator ready to start
    task automatic reset_design;
        clock_run = 1'b1;
        mid_cycle();
        en = 1'b0;
        vin = VIN_ON;
        wait_clocks(5);
        check_level("reset: BYP", 1'b0, byp[0]);
    endtask

    // counts rising clock edges up to the one that opens the bypass
    task automatic expect_open(input string what, input int expected);
        int edges = 0;
        int seen = -1;
        while (edges < EDGE_LIMIT && seen < 0) begin
            @(posedge clk);
            edges++;
            #1;
            if (byp[0] !== 1'b1) seen = edges;
        end
        check_count({what, ": clock edges until BYP low"}, expected, seen);
        check_level({what, ": BYP after the count"}, 1'b0, byp[0]);
        check(what, bypass_fell_at == clock_rose_at, "BYP falling on a clock edge",
              $sformatf("BYP falling at %0.3f us", bypass_fell_at / 1000.0));
    endtask

    task automatic normal_startup;
        realtime enabled_at;
        real vout_200us;
        real vout_final;
        int rises;

        reset_design();
        mid_cycle();
        en = 1'b1;
        enabled_at = $realtime;
        #1;
        check_level("normal start-up: RDY", 1'b1, rdy);
        check_level("normal start-up: BYP at once", 1'b1, byp[0]);
        expect_open("normal start-up", OPEN_EDGE);
        rises = bypass_rises;

        #(enabled_at + 200.0e3 - $realtime);
        vout_200us = vout;
        #(enabled_at + 2.0e6 - $realtime);
        vout_final = vout;
        check("normal start-up: VOUT 200 us after EN", vout_200us >= 0.99 * vout_final && vout_200us <= 1.01 * vout_final,
              $sformatf("within 1%% of %0.4f V", vout_final), $sformatf("%0.4f V", vout_200us));
        // only that the model regulates, so the 1% check above cannot pass on two zeros
        check("normal start-up: final VOUT", vout_final > 0.5 * VOUT_NOMINAL,
              $sformatf("above %0.2f V", 0.5 * VOUT_NOMINAL), $sformatf("%0.4f V", vout_final));
        check_count("normal start-up: BYP closing again", rises, bypass_rises);
        check_level("normal start-up: BYP at the end", 1'b0, byp[0]);
    endtask

    // VIN ramps in 100 ns steps offset by 80 ns from the falling edge, so RDY never rises on a clock edge
    task automatic ramp_vin(input real from, input real to, input int steps);
        for (int step = 1; step <= steps; step++) begin
            vin = from + (to - from) * step / steps;
            #100;
        end
    endtask

    task automatic rdy_late;
        realtime ready_at;
        int rises;

        reset_design();
        mid_cycle();
        vin = 0.0;
        en = 1'b1;
        rises = bypass_rises;
        #1;
        check_level("RDY late: RDY before VIN", 1'b0, rdy);
        check_level("RDY late: BYP before VIN", 1'b0, byp[0]);
        wait_clocks(50);
        check_count("RDY late: BYP closing before RDY", rises, bypass_rises);
        check_level("RDY late: BYP 50 clocks after EN", 1'b0, byp[0]);

        @(negedge clk);
        #80;
        fork
            ramp_vin(0.0, VIN_ON, 300);
        join_none
        @(posedge rdy);
        ready_at = $realtime;
        #1;
        check_level("RDY late: BYP at RDY", 1'b1, byp[0]);
        check("RDY late: RDY clear of clock edges", ready_at != clock_rose_at, "RDY rising between clock edges",
              $sformatf("RDY rising at %0.3f us", ready_at / 1000.0));
        expect_open("RDY late", OPEN_EDGE);
        wait fork;
    endtask

    task automatic en_dropped;
        int rises;

        reset_design();
        mid_cycle();
        en = 1'b1;
        #1;
        check_level("EN dropped: BYP at EN", 1'b1, byp[0]);
        wait_clocks(80);
        check_level("EN dropped: BYP inside the count", 1'b1, byp[0]);

        mid_cycle();
        en = 1'b0;
        #1;
        check_level("EN dropped: BYP at once", 1'b0, byp[0]);
        rises = bypass_rises;
        wait_clocks(10);
        check_count("EN dropped: BYP closing while EN low", rises, bypass_rises);

        mid_cycle();
        en = 1'b1;
        #1;
        check_level("EN dropped: BYP at EN again", 1'b1, byp[0]);
        expect_open("EN dropped: restarted count", OPEN_EDGE);
    endtask

    task automatic clock_stopped_before_en;
        int edges;
        int falls;

        reset_design();
        clock_run = 1'b0;
        @(negedge clk);
        #5000;
        edges = clock_edges;
        falls = bypass_falls;
        en = 1'b1;
        #1;
        check_level("clock stopped before EN: BYP at once", 1'b1, byp[0]);
        #400000;
        check_count("clock stopped before EN: clock edges", edges, clock_edges);
        check_count("clock stopped before EN: BYP opening", falls, bypass_falls);
        check_level("clock stopped before EN: BYP after 400 us", 1'b1, byp[0]);

        clock_run = 1'b1;
        expect_open("clock stopped before EN: clock restarted", OPEN_EDGE);
    endtask

    task automatic clock_stopped_in_count;
        int falls;

        reset_design();
        mid_cycle();
        en = 1'b1;
        wait_clocks(100);
        clock_run = 1'b0;
        @(negedge clk);
        falls = bypass_falls;
        #300000;
        check_count("clock stopped in the count: BYP opening", falls, bypass_falls);
        check_level("clock stopped in the count: BYP after 300 us", 1'b1, byp[0]);

        clock_run = 1'b1;
        expect_open("clock stopped in the count: clock restarted", OPEN_EDGE - 100);
    endtask

    task automatic rdy_dropped_open;
        int rises;

        reset_design();
        mid_cycle();
        en = 1'b1;
        expect_open("RDY dropped while open: start-up", OPEN_EDGE);
        wait_clocks(20);

        mid_cycle();
        rises = bypass_rises;
        vin = VIN_LOW;
        #1;
        check_level("RDY dropped while open: RDY", 1'b0, rdy);
        check_level("RDY dropped while open: BYP at once", 1'b0, byp[0]);
        wait_clocks(20);
        check_count("RDY dropped while open: BYP closing while RDY low", rises, bypass_rises);

        mid_cycle();
        vin = VIN_ON;
        #1;
        check_level("RDY dropped while open: RDY again", 1'b1, rdy);
        check_level("RDY dropped while open: BYP at RDY", 1'b1, byp[0]);
        expect_open("RDY dropped while open: restarted count", OPEN_EDGE);
    endtask

    task automatic rdy_dropped_in_count;
        reset_design();
        mid_cycle();
        en = 1'b1;
        wait_clocks(120);

        mid_cycle();
        vin = VIN_LOW;
        #1;
        check_level("RDY dropped in the count: BYP at once", 1'b0, byp[0]);
        wait_clocks(5);

        mid_cycle();
        vin = VIN_ON;
        #1;
        check_level("RDY dropped in the count: BYP at RDY", 1'b1, byp[0]);
        expect_open("RDY dropped in the count: restarted count", OPEN_EDGE);
    endtask

    task automatic check_code(input string what, input int expected);
        check(what, trim === 7'(expected), $sformatf("%0d", expected), $sformatf("%0d", trim));
    endtask

    // the unselected input is held at the complement, which maps to another code in either range
    task automatic trim_map;
        int rises;

        reset_design();
        mid_cycle();
        en = 1'b1;
        expect_open("trim map: start-up", OPEN_EDGE);
        rises = bypass_rises;

        for (int value = -32; value < 32; value++) begin
            range_select = 1'b0;
            trim_18 = 6'(value);
            trim_25 = ~6'(value);
            #1;
            check_code($sformatf("trim map: 1.8 V range, TRIM18 %0d", value), 63 - 2 * value);

            range_select = 1'b1;
            trim_18 = ~6'(value);
            trim_25 = 6'(value);
            #1;
            check_code($sformatf("trim map: 2.5 V range, TRIM25 %0d", value), 63 - value);
        end

        // both inputs held, RANGE alone switches the code
        for (int value = -32; value < 32; value += 21) begin
            trim_18 = 6'(value);
            trim_25 = 6'(-1 - value);
            #1;
            range_select = 1'b0;
            #1;
            check_code($sformatf("trim map: RANGE falling, TRIM18 %0d", value), 63 - 2 * value);
            range_select = 1'b1;
            #1;
            check_code($sformatf("trim map: RANGE rising, TRIM25 %0d", -1 - value), 63 - (-1 - value));
        end

        check_count("trim map: BYP closing while the code changes", rises, bypass_rises);
        check_level("trim map: BYP at the end", 1'b0, byp[0]);
        range_select = 1'b0;
        trim_18 = 6'd0;
        trim_25 = 6'd0;
    endtask

    initial begin
        normal_startup();
        rdy_late();
        en_dropped();
        clock_stopped_before_en();
        clock_stopped_in_count();
        rdy_dropped_open();
        rdy_dropped_in_count();
        trim_map();

        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

    // a hung case ends the run without figures, so the bench fails rather than passing
    initial begin
        #20.0e6;
        $display("fail: the bench did not finish within 20 ms of simulated time");
        $fatal(1);
    end

endmodule
