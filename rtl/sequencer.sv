// Sequencer of the sample-and-hold timing.
//
// A counter of 128 clocks (16 with div8) opens the load path with mc for the first five clocks
// of every period, ten in the first period after a reset, and raises p1 in the last of them.
// At the end of p1 the gates below run the sample in order: p1 falls, p2 rises, then mc falls
// and run rises. vd low clears everything but the div8 synchroniser and holds mc high; its
// release and div8 are synchronised to clk, and div8 is taken only at count 0.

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

    // Synchronisers
    logic [1:0] vd_sync;
    logic [1:0] div8_sync;
    logic       ready;

    always_ff @(posedge clk or negedge vd) begin
        if (!vd)
            vd_sync <= 2'b00;
        else
            vd_sync <= {vd_sync[0], vd};
    end

    // DIV8 is synchronised without reset: it is valid by the time ready rises. Reset by VD, its
    // first flip-flop could leave reset one clock after vd_sync on a slow VD edge, so the first
    // count 0 would read the old DIV8 and the first period would run 128 clocks.
    always_ff @(posedge clk)
        div8_sync <= {div8_sync[0], div8};

    assign ready = vd_sync[1];

    // Period counter
    logic [6:0] count;
    logic [6:0] count_next;
    logic       short_period;
    logic       first_period;
    logic       last_clock;
    logic [3:0] open_last;
    logic       mc_reg;
    logic       p1_reg;

    assign last_clock = (count[3:0] == 4'd15) && (short_period || count[6:4] == 3'd7);
    assign count_next = last_clock ? 7'd0 : count + 7'd1;
    assign open_last  = first_period ? 4'd9 : 4'd4;

    always_ff @(posedge clk or negedge ready) begin
        if (!ready) begin
            count        <= 7'd0;
            short_period <= 1'b0;
            first_period <= 1'b1;
            mc_reg       <= 1'b1;
            p1_reg       <= 1'b0;
        end else begin
            count  <= count_next;
            mc_reg <= count_next <= {3'd0, open_last};
            p1_reg <= count_next == {3'd0, open_last};
            if (count == 7'd0)
                short_period <= div8_sync[1];
            if (count == {3'd0, open_last})
                first_period <= 1'b0;
        end
    end

    // Sample ordering, one kept gate each so that synthesis cannot fold p1 and p2 back onto
    // p1_reg: p2 waits for p1 to fall, p1 waits for p2 to fall, and mc waits for p2 to rise.
    sequencer_and_not u_p1  (.a(p1_reg), .b(p2),     .y(p1));
    sequencer_nor     u_p2  (.a(p1_reg), .b(p1),     .y(p2));
    sequencer_or_not  u_mc  (.a(mc_reg), .b(p2),     .y(mc));
    sequencer_not     u_run (.a(mc),                 .y(run));
    sequencer_and     u_on  (.a(q),      .b(run),    .y(on));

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
module sequencer_or_not (input logic a, input logic b, output logic y);
    assign y = a | ~b;
endmodule

(* keep_hierarchy *)
module sequencer_not (input logic a, output logic y);
    assign y = ~a;
endmodule

(* keep_hierarchy *)
module sequencer_and (input logic a, input logic b, output logic y);
    assign y = a & b;
endmodule
