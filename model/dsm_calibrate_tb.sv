// Calibration on the model

// Runs dsm_top's calibration on the model with the input at zero differential and prints the
// code it ends at. The model's parameters come in by defparam.
module dsm_calibrate_tb;

    localparam real HALF_PERIOD_NS = 250.0;
    localparam integer RESET_CYCLES = 4;
    localparam integer CYCLE_LIMIT = 40000;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic clear = 1'b0;
    logic bs;
    logic [5:0] trim;
    logic short;
    logic rst;
    logic cal_done;
    integer cycles;

    dsm_top top (.clk(clk), .rst_n(rst_n), .clear(clear), .bs(bs), .trim(trim), .short(short),
                 .rst(rst), .cal_done(cal_done));
    dsm_model model (.clk(clk), .rst(rst), .short(short), .trim(trim), .vin(0.0), .bs(bs));

    always #(HALF_PERIOD_NS) clk = ~clk;

    initial begin
        // Release reset after a few cycles
        repeat (RESET_CYCLES) @(posedge clk);
        rst_n <= 1'b1;

        // Wait for the end of calibration
        cycles = 0;
        while (cal_done !== 1'b1 && cycles < CYCLE_LIMIT) begin
            @(posedge clk);
            cycles = cycles + 1;
        end
        if (cal_done !== 1'b1) $display("error calibration did not end in %0d cycles", cycles);
        else $display("calibrated code %0d after %0d cycles", trim, cycles);
        $finish;
    end

endmodule
