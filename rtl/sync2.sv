// Two-flop synchroniser with an asynchronous clear
module sync2 (
    input  logic clk,
    input  logic clear,
    input  logic d,
    output logic q
);

    logic meta;

    always_ff @(posedge clk or posedge clear) begin
        if (clear) begin
            meta <= 1'b0;
            q <= 1'b0;
        end else begin
            meta <= d;
            q <= meta;
        end
    end

endmodule
