// Offset calibration controller

module dsm_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       bs,
    input  logic       clear,
    output logic [5:0] trim,
    output logic       short,
    output logic       rst,
    output logic       cal_done
);

    localparam int START_CYCLES = 128;
    localparam int CLEAR_CYCLES = 2;
    localparam int SETTLE_CYCLES = 16;
    localparam int COUNT_CYCLES = 4096;
    localparam int HALF_COUNT = COUNT_CYCLES / 2;
    localparam logic [5:0] MID_CODE = 6'd32;

    // Steps 0 to 5 decide bits 5 to 0, steps 6 and 7 measure the final pair of codes
    localparam logic [2:0] LAST_BIT_STEP = 3'd5;
    localparam logic [2:0] LOW_STEP = 3'd6;

    typedef enum logic [2:0] {
        START,
        CLEAR,
        SETTLE,
        COUNT,
        DONE
    } state_t;

    state_t state;
    logic [11:0] cycle;
    logic [12:0] ones;
    logic [2:0] step;
    logic [11:0] low_distance;

    logic [12:0] total;
    logic positive;
    logic [11:0] distance;
    logic [2:0] bit_index;
    logic [5:0] decided;

    // Ones of the window, this cycle's sample included
    always_comb begin
        total = ones + {12'd0, bs};
        positive = total > 13'(HALF_COUNT);
        distance = positive ? 12'(total - 13'(HALF_COUNT)) : 12'(13'(HALF_COUNT) - total);
        bit_index = 3'd5 - step;
        decided = trim;
        if (positive) decided[bit_index] = 1'b0;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= START;
            cycle <= '0;
            ones <= '0;
            step <= '0;
            low_distance <= '0;
            trim <= MID_CODE;
            short <= 1'b1;
            rst <= 1'b0;
            cal_done <= 1'b0;
        end else begin
            case (state)

                // Let the macro start before the first clear
                START: begin
                    cycle <= cycle + 12'd1;
                    if (cycle == 12'(START_CYCLES - 1)) begin
                        cycle <= '0;
                        rst <= 1'b1;
                        state <= CLEAR;
                    end
                end

                // Clear the integrator
                CLEAR: begin
                    cycle <= cycle + 12'd1;
                    if (cycle == 12'(CLEAR_CYCLES - 1)) begin
                        cycle <= '0;
                        rst <= 1'b0;
                        state <= SETTLE;
                    end
                end

                // Run before counting
                SETTLE: begin
                    cycle <= cycle + 12'd1;
                    if (cycle == 12'(SETTLE_CYCLES - 1)) begin
                        cycle <= '0;
                        ones <= '0;
                        state <= COUNT;
                    end
                end

                // Count ones, then decide
                COUNT: begin
                    cycle <= cycle + 12'd1;
                    ones <= total;
                    if (cycle == 12'(COUNT_CYCLES - 1)) begin
                        cycle <= '0;
                        step <= step + 3'd1;
                        rst <= 1'b1;
                        state <= CLEAR;

                        if (step < LAST_BIT_STEP) begin
                            trim <= decided;
                            trim[bit_index - 3'd1] <= 1'b1;
                        end else if (step == LAST_BIT_STEP) begin
                            trim <= (decided == 6'd63) ? 6'd62 : decided;
                        end else if (step == LOW_STEP) begin
                            low_distance <= distance;
                            trim <= trim + 6'd1;
                        end else begin
                            // A tie keeps the lower code of the pair
                            if (distance >= low_distance) trim <= trim - 6'd1;
                            rst <= 1'b0;
                            short <= 1'b0;
                            cal_done <= 1'b1;
                            state <= DONE;
                        end
                    end
                end

                // Clear the integrator for a conversion on request
                DONE: begin
                    if (clear) begin
                        cycle <= '0;
                        rst <= 1'b1;
                    end else if (rst) begin
                        cycle <= cycle + 12'd1;
                        if (cycle == 12'(CLEAR_CYCLES - 1)) rst <= 1'b0;
                    end
                end

                default: state <= START;
            endcase
        end
    end

endmodule
