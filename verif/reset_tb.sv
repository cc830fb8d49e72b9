// Reset test of the synthesised sequencer: no output may be X or Z once VD has gone low

`timescale 1us / 1ns

module reset_tb;

    localparam realtime PERIOD = 20000.0;
    localparam int CASES = 6;
    localparam int CLOCKS = 300;

    // DIV8 of each case
    localparam logic [CASES-1:0] DIVIDE = 6'b111000;

    // Release phase of each case
    function automatic real release_fraction(input int index);
        case (index % 3)
            0: return 0.001;
            1: return 0.4;
            default: return 0.999;
        endcase
    endfunction

    logic clk = 1'b0;
    logic q = 1'b0;
    logic [CASES-1:0] vd = 'x;
    logic [CASES-1:0] watched = '0;

    int unknowns = 0;
    int samples = 0;

    always #(PERIOD / 2) clk = ~clk;

    initial forever #(PERIOD * 0.37) q = ~q;

    for (genvar index = 0; index < CASES; index++) begin : cases
        logic mc, p1, p2, run, on;

        sequencer dut (
            .clk(clk), .div8(DIVIDE[index]), .vd(vd[index]), .q(q),
            .mc(mc), .p1(p1), .p2(p2), .run(run), .on(on)
        );

        task automatic sample();
            samples++;
            if ((^{mc, p1, p2, run, on}) === 1'bx) begin
                unknowns++;
                if (unknowns <= 20)
                    $display("unknown at %0.3f ms, case %0d: mc %b p1 %b p2 %b run %b on %b",
                             $realtime / 1000.0, index, mc, p1, p2, run, on);
            end
        endtask

        // Power-up with VD unknown, then low from before the first edge for two clocks
        initial begin
            #(PERIOD * 0.1) vd[index] = 1'b0;
            #1 watched[index] = 1'b1;
            @(posedge clk);
            @(posedge clk);
            #(PERIOD * release_fraction(index)) vd[index] = 1'b1;
        end

        always @(mc or p1 or p2 or run or on)
            if (watched[index])
                #0.01 sample();

        always @(negedge clk)
            if (watched[index])
                sample();
    end

    initial begin
        repeat (CLOCKS) @(posedge clk);
        $display("reset_samples = %0d", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
