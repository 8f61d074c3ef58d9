// Band search. With auto high, a rising en (or a rising auto while en is high)
// starts a binary search of the band code: each trial code runs the tank for
// 2 ref cycles and then counts div2 rising edges for 8 ref cycles, and a bit is
// kept if the count reaches the target, because the frequency falls as the
// code rises. The search ends on the nearer of the last code that reached the
// target and the code above it, then raises done, and miss as well if the
// target is out of range or the nearer count is more than 8 from it.
module oravo_search (
    input  logic       en,
    input  logic       auto,
    input  logic       ref_clk,
    input  logic [2:0] band,
    input  logic [7:0] target,
    input  logic       div4p,
    input  logic       div4n,
    output logic [2:0] code,
    output logic       done,
    output logic       miss
);

    localparam logic [7:0] TARGET_MIN = 8'd176;
    localparam logic [7:0] TARGET_MAX = 8'd208;
    localparam logic [8:0] NEAR_COUNTS = 9'd8;
    localparam logic [2:0] FIRST_TRIAL = 3'b100;

    typedef enum logic [2:0] {IDLE, SETTLE, STEP, FINAL, FINISHED} state_t;

    state_t     state;
    logic       reset_n;
    logic       auto_sync;
    logic [3:0] tick;
    logic [2:0] trial;
    logic [2:0] kept;
    logic [1:0] position;
    logic       last_count;
    logic       hold;
    logic       window;
    logic [8:0] count_high;
    logic [8:0] count_low;
    logic       have_low;
    logic [7:0] count_p;
    logic [7:0] count_n;
    logic [8:0] count;
    logic [8:0] error_high;
    logic [8:0] error_low;
    logic       take_low;
    logic [8:0] error_final;

    // band pins pass straight through with auto low
    assign code = auto ? trial : band;

    // reset from en, released on ref
    sync2 reset_sync (
        .clk(ref_clk),
        .clear(!en),
        .d(1'b1),
        .q(reset_n)
    );

    sync2 auto_sync2 (
        .clk(ref_clk),
        .clear(!en),
        .d(auto),
        .q(auto_sync)
    );

    // one counter on each div4 phase, each with its own window synchroniser
    phase_counter counter_p (
        .clk(div4p),
        .hold(hold),
        .window(window),
        .count(count_p)
    );

    phase_counter counter_n (
        .clk(div4n),
        .hold(hold),
        .window(window),
        .count(count_n)
    );

    // read only in the cycle after the window closes, when neither count moves
    assign count = {1'b0, count_p} + {1'b0, count_n};

    // final choice
    assign error_high = (count_high >= {1'b0, target}) ? count_high - {1'b0, target}
                                                        : {1'b0, target} - count_high;
    assign error_low = (count_low >= {1'b0, target}) ? count_low - {1'b0, target}
                                                      : {1'b0, target} - count_low;
    assign take_low = have_low && (error_low < error_high);
    assign error_final = take_low ? error_low : error_high;

    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            state <= IDLE;
            tick <= 4'd0;
            trial <= FIRST_TRIAL;
            kept <= 3'b000;
            position <= 2'd2;
            last_count <= 1'b0;
            hold <= 1'b1;
            window <= 1'b0;
            count_high <= 9'd0;
            count_low <= 9'd0;
            have_low <= 1'b0;
            done <= 1'b0;
            miss <= 1'b0;
        end else if (!auto_sync) begin
            // auto low drops the search and its result
            state <= IDLE;
            tick <= 4'd0;
            trial <= FIRST_TRIAL;
            hold <= 1'b1;
            window <= 1'b0;
            done <= 1'b0;
            miss <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    state <= SETTLE;
                    tick <= 4'd0;
                    trial <= FIRST_TRIAL;
                    kept <= 3'b000;
                    position <= 2'd2;
                    last_count <= 1'b0;
                    have_low <= 1'b0;
                end

                // start-up and the dividers' reset, 8 ref cycles with the one above
                SETTLE: begin
                    tick <= tick + 4'd1;
                    if (tick == 4'd6) begin
                        state <= STEP;
                        tick <= 4'd0;
                    end
                end

                // 2 cycles for the tank, 8 of window, 1 to read
                STEP: begin
                    tick <= tick + 4'd1;
                    if (tick == 4'd0)
                        hold <= 1'b0;
                    if (tick == 4'd1)
                        window <= 1'b1;
                    if (tick == 4'd9)
                        window <= 1'b0;
                    if (tick == 4'd10) begin
                        tick <= 4'd0;
                        hold <= 1'b1;
                        if (last_count) begin
                            count_high <= count;
                            state <= FINAL;
                        end else if (count >= {1'b0, target}) begin
                            kept <= trial;
                            count_high <= count;
                            if (position == 2'd0) begin
                                state <= FINAL;
                            end else begin
                                trial <= trial | (3'b001 << (position - 2'd1));
                                position <= position - 2'd1;
                            end
                        end else begin
                            count_low <= count;
                            have_low <= 1'b1;
                            if (position != 2'd0) begin
                                trial <= kept | (3'b001 << (position - 2'd1));
                                position <= position - 2'd1;
                            end else if (kept == 3'b000) begin
                                // nothing reached the target: code 0 has no count yet
                                trial <= 3'b000;
                                last_count <= 1'b1;
                            end else begin
                                state <= FINAL;
                            end
                        end
                    end
                end

                FINAL: begin
                    state <= FINISHED;
                    trial <= take_low ? kept + 3'b001 : kept;
                    done <= 1'b1;
                    miss <= (target < TARGET_MIN) || (target > TARGET_MAX) || (error_final > NEAR_COUNTS);
                end

                default: ;
            endcase
        end
    end

endmodule
