// Model conversion testbench

// Reads conversions from stimulus.txt, one a line: input in V, reset cycles, run cycles and
// whether to print the bits. The first conversion starts at the first edge. rst changes just after a rising edge, as dsm_cal drives it, and
// the bit decided at each edge is recorded. Fitted parameters come in by defparam.
module dsm_model_tb;

    localparam real HALF_PERIOD_NS = 250.0;

    logic clk = 1'b0;
    logic rst = 1'b1;
    logic [5:0] trim = 6'd32;
    real vin = 0.0;
    logic bs;

    integer file;
    integer status;
    integer conversion;
    integer reset_cycles;
    integer run_cycles;
    integer record;
    integer ones;
    integer cycle;
    real level;

    dsm_model model (.clk(clk), .rst(rst), .short(1'b0), .trim(trim), .vin(vin), .bs(bs));

    always #(HALF_PERIOD_NS) clk = ~clk;

    initial begin
        file = $fopen("stimulus.txt", "r");
        if (file == 0) begin
            $display("error no stimulus.txt");
            $finish;
        end
        conversion = 0;
        @(posedge clk);
        while (!$feof(file)) begin
            status = $fscanf(file, "%f %d %d %d\n", level, reset_cycles, run_cycles, record);
            if (status != 4) begin
                $display("error stimulus line %0d unreadable", conversion + 1);
                $finish;
            end

            // Clear the integrator
            vin = level;
            rst <= 1'b1;
            repeat (reset_cycles) @(posedge clk);
            rst <= 1'b0;

            // Count the bits decided from this edge on
            ones = 0;
            if (record) $write("bits %0d ", conversion);
            for (cycle = 0; cycle < run_cycles; cycle = cycle + 1) begin
                #1;
                ones = ones + bs;
                if (record) $write("%0d", bs);
                @(posedge clk);
            end
            if (record) $write("\n");
            $display("conversion %0d ones %0d of %0d", conversion, ones, run_cycles);
            conversion = conversion + 1;
        end
        $display("done %0d", conversion);
        $finish;
    end

endmodule
