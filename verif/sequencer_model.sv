// Reference model of the sequencer at its ports, clock by clock

module sequencer_model (
    input  logic clk,
    input  logic div8,
    input  logic vd,
    input  logic q,
    output logic mc,
    output logic p1,
    output logic p2,
    output logic run,
    output logic on,
    output int   clock,
    output logic ready
);

    logic released;
    logic div8_seen;
    logic first;
    int   length;
    int   open_clocks;

    // VD through two flip-flops
    always_ff @(posedge clk or negedge vd)
        if (!vd) begin
            released <= 1'b0;
            ready    <= 1'b0;
        end else begin
            released <= 1'b1;
            ready    <= released;
        end

    // DIV8 through one flip-flop, and the period length loaded from it as clock 0 ends, two
    // flip-flops in all
    always_ff @(posedge clk)
        div8_seen <= div8;

    // Period: the first after reset opens for ten clocks
    always_ff @(posedge clk or negedge vd)
        if (!vd) begin
            clock  <= 0;
            length <= 128;
            first  <= 1'b1;
        end else if (ready) begin
            if (clock == 0)
                length <= div8_seen ? 16 : 128;
            if (clock == length - 1) begin
                clock <= 0;
                first <= 1'b0;
            end else begin
                clock <= clock + 1;
            end
        end

    assign open_clocks = first ? 10 : 5;

    assign mc  = !ready || clock < open_clocks;
    assign p1  = ready && clock == open_clocks - 1;
    assign p2  = !p1;
    assign run = !mc;
    assign on  = q && run;

endmodule
