// Counts the rising edges of one div4 phase while the ref-domain window is open.
// The window comes in through a synchroniser of this phase's own, and the count
// holds once the window closes, until the ref domain clears it with hold.
module phase_counter (
    input  logic       clk,
    input  logic       hold,
    input  logic       window,
    output logic [7:0] count
);

    logic       window_sync;
    logic [3:0] low;
    logic [3:0] high;
    logic       low_full;

    // hold clears asynchronously and is released while window is low, so every
    // flop here already sees its cleared value at its D input when hold falls
    sync2 window_sync2 (
        .clk(clk),
        .clear(hold),
        .d(window),
        .q(window_sync)
    );

    // Two nibbles, because an 8-bit carry chain misses the 1.43 ns period at the
    // slow library. low_full is registered a cycle early and always equals
    // (low == 15), so the high nibble's carry starts at a flop.
    always_ff @(posedge clk or posedge hold) begin
        if (hold) begin
            low <= 4'd0;
            high <= 4'd0;
            low_full <= 1'b0;
        end else if (window_sync) begin
            low <= low + 4'd1;
            low_full <= (low == 4'd14);
            if (low_full)
                high <= high + 4'd1;
        end
    end

    assign count = {high, low};

endmodule
