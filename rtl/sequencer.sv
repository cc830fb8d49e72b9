// Sequencer of the sample-and-hold timing.
//
// A ripple counter of 128 clocks (16 with div8) opens the load path with mc for the first five
// clocks of every period, ten in the first period after a reset, and raises p1 in the last of
// them. mc and p1 are registered from the settled count, so the ripple never reaches them. At
// the end of p1 the gates below run the sample in order: p1 falls, p2 rises, then mc falls and
// run rises. vd low clears everything but the div8 synchroniser and holds mc high; its release
// and div8 are synchronised to clk, and div8 is taken only at count 0.

module sequencer (
    input  logic clk,
    input  logic div8,
    input  logic vd,
    input  logic q,
    output logic mc,
    output logic p1,
    output logic p2,
    output logic run,
    output logic on
);

    // VD synchroniser
    // The first flip-flop loads a constant, so that VD reaches the logic only as a reset and
    // never through a data path that it could violate.
    logic [1:0] vd_sync;
    logic       ready;

    always_ff @(posedge clk or negedge vd) begin
        if (!vd)
            vd_sync <= 2'b00;
        else
            vd_sync <= {vd_sync[0], 1'b1};
    end

    assign ready = vd_sync[1];

    // DIV8 synchroniser
    // Its first flip-flop has no reset, so that it is valid by the time ready rises. The second
    // is short_period, which loads only at count 0.
    logic div8_sync;

    always_ff @(posedge clk)
        div8_sync <= div8;

    // Period counter
    // count runs up to 127 (15 with div8), one stage clocked by the fall of the stage below, so
    // that it holds few ones, and leaks least, through the open-load clocks. The upper three
    // stages are held at zero in the short period. div8 is taken at the 0 to 1 step, which
    // never reaches them.
    logic [6:0] count;
    logic       upper_ready;
    logic       short_period;

    assign upper_ready = ready & ~short_period;

    always_ff @(posedge clk or negedge ready) begin
        if (!ready)
            count[0] <= 1'b0;
        else
            count[0] <= ~count[0];
    end

    for (genvar stage = 1; stage < 4; stage++) begin : lower
        always_ff @(negedge count[stage - 1] or negedge ready) begin
            if (!ready)
                count[stage] <= 1'b0;
            else
                count[stage] <= ~count[stage];
        end
    end

    for (genvar stage = 4; stage < 7; stage++) begin : upper
        always_ff @(negedge count[stage - 1] or negedge upper_ready) begin
            if (!upper_ready)
                count[stage] <= 1'b0;
            else
                count[stage] <= ~count[stage];
        end
    end

    // Decode of the settled count
    // While mc is high the count is within the first ten clocks of the period, where its low
    // four bits alone tell the clock: 0 at the start, 3 before the fifth clock and 8 before the
    // tenth.
    logic at_zero;
    logic at_last;
    logic later_period;
    logic before_p1;
    logic idle;
    logic p1_reg;

    assign at_zero   = !idle && count[3:0] == 4'd0;
    assign at_last   = (count[3:0] == 4'd15) && (short_period || count[6:4] == 3'd7);
    assign before_p1 = count[3:0] == (later_period ? 4'd3 : 4'd8);

    always_ff @(posedge clk or negedge ready) begin
        if (!ready) begin
            short_period <= 1'b0;
            later_period <= 1'b0;
            idle         <= 1'b0;
            p1_reg       <= 1'b0;
        end else begin
            if (at_zero)
                short_period <= div8_sync;
            if (p1_reg)
                later_period <= 1'b1;
            idle   <= ~at_last & (idle | p1_reg);
            p1_reg <= ~idle & before_p1;
        end
    end

    // Sample ordering, one kept gate each so that synthesis cannot fold p1 and p2 back onto
    // p1_reg: p2 waits for p1 to fall, p1 waits for p2 to fall, and mc waits for p2 to rise.
    sequencer_and_not u_p1  (.a(p1_reg), .b(p2),  .y(p1));
    sequencer_nor     u_p2  (.a(p1_reg), .b(p1),  .y(p2));
    sequencer_nand    u_mc  (.a(idle),   .b(p2),  .y(mc));
    sequencer_not     u_run (.a(mc),              .y(run));
    sequencer_and     u_on  (.a(q),      .b(run), .y(on));

endmodule

(* keep_hierarchy *)
module sequencer_and_not (input logic a, input logic b, output logic y);
    assign y = a & ~b;
endmodule

(* keep_hierarchy *)
module sequencer_nor (input logic a, input logic b, output logic y);
    assign y = ~(a | b);
endmodule

(* keep_hierarchy *)
module sequencer_nand (input logic a, input logic b, output logic y);
    assign y = ~(a & b);
endmodule

(* keep_hierarchy *)
module sequencer_not (input logic a, output logic y);
    assign y = ~a;
endmodule

(* keep_hierarchy *)
module sequencer_and (input logic a, input logic b, output logic y);
    assign y = a & b;
endmodule
