// Self-checking testbench of the sequencer against its reference model

`timescale 1us / 1ns

module sequencer_tb;

    localparam realtime PERIOD = 20000.0;
    localparam realtime SETTLE = 0.05;
    localparam realtime GATE_DELAYS = 10.0;
    localparam int SEED = 20261223;
    localparam int RANDOM_CLOCKS = 20000;

    logic clk = 1'b0;
    logic div8 = 1'b0;
    logic vd = 1'b1;
    logic q = 1'b0;

    logic mc, p1, p2, run, on;
    int   clock;
    logic ready;

    int failures = 0;
    int checks = 0;
    int seed = SEED;

    sequencer dut (
        .clk(clk), .div8(div8), .vd(vd), .q(q),
        .mc(mc), .p1(p1), .p2(p2), .run(run), .on(on)
    );

    wire [4:0] expected;

    sequencer_model model (
        .clk(clk), .div8(div8), .vd(vd), .q(q),
        .mc(expected[4]), .p1(expected[3]), .p2(expected[2]), .run(expected[1]),
        .on(expected[0]), .clock(clock), .ready(ready)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Reporting
    task automatic show(input string message);
        if (failures <= 30)
            $display("FAIL at %0.3f ms: %s", $realtime / 1000.0, message);
    endtask

    task automatic fail(input string message);
        failures++;
        show(message);
    endtask

    task automatic check(input logic condition, input string message);
        checks++;
        if (condition !== 1'b1)
            fail(message);
    endtask

    // Outputs against the model, at the end of every clock and after every input change
    function automatic string outputs_text(input logic [4:0] value);
        return $sformatf("mc %b p1 %b p2 %b run %b on %b",
                         value[4], value[3], value[2], value[1], value[0]);
    endfunction

    task automatic compare(input string where);
        logic [4:0] outputs;
        outputs = {mc, p1, p2, run, on};
        checks += 5;
        if (outputs !== expected) begin
            for (int index = 0; index < 5; index++)
                if (outputs[index] !== expected[index])
                    failures++;
            show($sformatf("%s: %s, model %s", where, outputs_text(outputs), outputs_text(expected)));
        end
    endtask

    logic p1_before_edge = 1'b0;

    always @(posedge clk) begin
        #(PERIOD - 0.25);
        compare($sformatf("clock %0d", clock));
        p1_before_edge = p1;
    end

    always @(vd or q or div8) begin
        #(SETTLE);
        compare("input change");
    end

    // RUN never high while P2 is low, and P1 never high with P2, at every change
    always @(run or p2)
        if (run === 1'b1)
            check(p2 === 1'b1, "run high while p2 low");

    always @(p1 or p2)
        if (p1 === 1'b1)
            check(p2 === 1'b0, "p1 and p2 high together");

    // Sample order: P1 falls, P2 rises, MC falls and RUN rises, all within a few gate delays
    int      events = 0;
    int      p1_fall_event, p2_rise_event, mc_fall_event, run_rise_event;
    realtime p1_fall_time, p2_rise_time, mc_fall_time, run_rise_time;

    always @(negedge p1) begin
        p1_fall_event = ++events;
        p1_fall_time = $realtime;
    end
    always @(posedge p2) begin
        p2_rise_event = ++events;
        p2_rise_time = $realtime;
    end
    always @(negedge mc) begin
        mc_fall_event = ++events;
        mc_fall_time = $realtime;
    end
    always @(posedge run) begin
        run_rise_event = ++events;
        run_rise_time = $realtime;
    end

    logic    sample_due = 1'b0;
    realtime sample_edge;

    always @(posedge clk) begin
        sample_due = p1_before_edge === 1'b1 && vd === 1'b1;
        sample_edge = $realtime;
        if (sample_due) begin
            #(GATE_DELAYS);
            check(p1_fall_time >= sample_edge && p2_rise_time >= sample_edge
                  && mc_fall_time >= sample_edge && run_rise_time >= sample_edge,
                  "sample edges not within a few gate delays of the clock");
            check(p1_fall_event < p2_rise_event, "p2 rose before p1 fell");
            check(p2_rise_event < mc_fall_event, "mc fell before p2 rose");
            check(mc_fall_event < run_rise_event, "run rose before mc fell");
        end
    end

    // MC clocks before every sample: the first after a release of VD comes twelve clock ends
    // later (two in the synchroniser, ten of MC), every later one in the fifth clock of MC
    int   open_ends = 0;
    bit   after_release = 1'b0;
    logic last_mc = 1'b0;

    always @(negedge vd) begin
        open_ends = 0;
        after_release = 1'b1;
    end

    always @(posedge clk) begin
        #(PERIOD - 0.2);
        if (vd === 1'b1) begin
            if (mc === 1'b1)
                open_ends = last_mc === 1'b1 || after_release ? open_ends + 1 : 1;
            if (p1 === 1'b1) begin
                check(open_ends == (after_release ? 12 : 5),
                      $sformatf("sample after %0d clocks of mc", open_ends));
                after_release = 1'b0;
            end
        end
        last_mc = mc;
    end

    // Stimulus helpers
    task automatic clocks(input int count);
        repeat (count) @(posedge clk);
    endtask

    // Wait for a clock edge and then a fraction of the period into that clock
    task automatic into_clock(input real fraction);
        @(posedge clk);
        #(PERIOD * fraction);
    endtask

    // Wait for the model's count, then a fraction into that clock
    task automatic at_count(input int count, input real fraction);
        do begin
            @(posedge clk);
            #(SETTLE);
        end while (!(ready === 1'b1 && clock == count));
        #(PERIOD * fraction - SETTLE);
    endtask

    function automatic real random_fraction();
        return 0.01 + 0.98 * ($unsigned($random(seed)) % 1000) / 1000.0;
    endfunction

    task automatic reset_for(input int count, input real release_fraction);
        into_clock(random_fraction());
        vd = 1'b0;
        clocks(count);
        #(PERIOD * release_fraction);
        vd = 1'b1;
    endtask

    // Q toggles at random times throughout
    initial begin
        int q_seed;
        q_seed = SEED + 1;
        forever begin
            #(1.0 + $unsigned($random(q_seed)) % 30000);
            q = ~q;
        end
    end

    // Release phases: just after and just before each clock edge and around the period
    real phases[10] = '{0.00005, 0.125, 0.25, 0.375, 0.49995, 0.50005, 0.625, 0.75, 0.875, 0.99995};

    initial begin
        int mode;
        int count;
        int hold;

        // Power-up in reset
        #1 vd = 1'b0;
        clocks(3);
        #(PERIOD * 0.3) vd = 1'b1;
        clocks(300);

        // Reset released at every phase, both period lengths
        for (mode = 0; mode < 2; mode++) begin
            div8 = mode == 0;
            foreach (phases[index]) begin
                reset_for(3, phases[index]);
                clocks(mode == 0 ? 40 : 270);
            end
        end

        // DIV8 raised at every count of the long period, and dropped at every count of the short one
        div8 = 1'b0;
        clocks(300);
        for (count = 0; count < 128; count++) begin
            at_count(count, random_fraction());
            div8 = 1'b1;
            clocks(128 + 40);
            at_count(count % 16, random_fraction());
            div8 = 1'b0;
            clocks(16 + 3);
            at_count(0, 0.5);
        end

        // DIV8 held for a single clock at every count
        for (mode = 0; mode < 2; mode++)
            for (count = 0; count < 16; count++) begin
                div8 = mode == 0;
                clocks(300);
                at_count(count, random_fraction());
                div8 = !div8;
                into_clock(random_fraction());
                div8 = !div8;
                clocks(300);
            end

        // VD dropping in every state: synchroniser, first period and later periods
        for (mode = 0; mode < 2; mode++) begin
            div8 = mode == 0;
            reset_for(2, random_fraction());
            clocks(300);
            for (hold = 0; hold < 3; hold++) begin
                reset_for(2, random_fraction());
                repeat (hold) @(posedge clk);
                into_clock(random_fraction());
                vd = 1'b0;
                into_clock(random_fraction());
                vd = 1'b1;
                clocks(300);
            end
            for (count = 0; count < (mode == 0 ? 16 : 128); count++) begin
                if (mode == 1 && count > 12 && count < 120 && count % 16 != 15)
                    continue;
                reset_for(1 + count % 3, random_fraction());
                at_count(count, random_fraction());
                vd = 1'b0;
                clocks(1 + count % 2);
                #(PERIOD * random_fraction()) vd = 1'b1;
                clocks(mode == 0 ? 20 : 140);
                at_count(count, random_fraction());
                vd = 1'b0;
                #(PERIOD * 0.3) vd = 1'b1;
                clocks(mode == 0 ? 40 : 300);
            end
        end

        // Random stimulus
        repeat (RANDOM_CLOCKS) begin
            into_clock(random_fraction());
            case ($unsigned($random(seed)) % 200)
                0: begin
                    vd = 1'b0;
                    clocks($unsigned($random(seed)) % 4);
                    #(PERIOD * random_fraction()) vd = 1'b1;
                end
                1, 2, 3: div8 = ~div8;
                default: ;
            endcase
        end

        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule
