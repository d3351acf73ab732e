// Calibration logic testbench

`timescale 1ns / 1ps

module dsm_top_tb;

    localparam integer CASES = 21;
    localparam integer EDGE_LIMIT = 90000;
    localparam real NOISE_V = 450e-6;

    // Uneven trim weights: bits 3 and 5 each 1.3 mV heavy, so that the steps at the carries
    // 7 to 8, 23 to 24, 39 to 40 and 55 to 56 are 2.19 mV and the step 31 to 32 stays 0.888 mV
    localparam real HEAVY_WEIGHT3_V = 7.104e-3 + 1.3e-3;
    localparam real HEAVY_WEIGHT5_V = 28.416e-3 + 1.3e-3;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    wire [CASES - 1:0] done;
    wire [32 * CASES - 1:0] failures;
    wire [32 * CASES - 1:0] unknowns;

    always #250 clk = ~clk;

    // Offsets over the trim range and past both ends, binary weights
    dsm_case #(.NAME("offset_m40"), .OFFSET_SHORT_V(-40e-3), .NOISE_RMS_V(NOISE_V), .SEED(11), .EXPECT_CODE(63))
        case0 (clk, rst_n, done[0], failures[0 +: 32], unknowns[0 +: 32]);
    dsm_case #(.NAME("offset_m30"), .OFFSET_SHORT_V(-30e-3), .NOISE_RMS_V(NOISE_V), .SEED(12), .EXPECT_CODE(63))
        case1 (clk, rst_n, done[1], failures[32 +: 32], unknowns[32 +: 32]);
    dsm_case #(.NAME("offset_m20.3"), .OFFSET_SHORT_V(-20.3e-3), .NOISE_RMS_V(NOISE_V), .SEED(13))
        case2 (clk, rst_n, done[2], failures[64 +: 32], unknowns[64 +: 32]);
    dsm_case #(.NAME("offset_m11.1"), .OFFSET_SHORT_V(-11.1e-3), .NOISE_RMS_V(NOISE_V), .SEED(14))
        case3 (clk, rst_n, done[3], failures[96 +: 32], unknowns[96 +: 32]);
    dsm_case #(.NAME("offset_m2.6"), .OFFSET_SHORT_V(-2.6e-3), .NOISE_RMS_V(NOISE_V), .SEED(15))
        case4 (clk, rst_n, done[4], failures[128 +: 32], unknowns[128 +: 32]);
    dsm_case #(.NAME("offset_0"), .OFFSET_SHORT_V(0.0), .NOISE_RMS_V(NOISE_V), .SEED(16))
        case5 (clk, rst_n, done[5], failures[160 +: 32], unknowns[160 +: 32]);
    dsm_case #(.NAME("offset_p0.1"), .OFFSET_SHORT_V(0.1e-3), .NOISE_RMS_V(NOISE_V), .SEED(17))
        case6 (clk, rst_n, done[6], failures[192 +: 32], unknowns[192 +: 32]);
    dsm_case #(.NAME("offset_p6.75"), .OFFSET_SHORT_V(6.75e-3), .NOISE_RMS_V(NOISE_V), .SEED(18))
        case7 (clk, rst_n, done[7], failures[224 +: 32], unknowns[224 +: 32]);
    dsm_case #(.NAME("offset_p14.2"), .OFFSET_SHORT_V(14.2e-3), .NOISE_RMS_V(NOISE_V), .SEED(19))
        case8 (clk, rst_n, done[8], failures[256 +: 32], unknowns[256 +: 32]);
    dsm_case #(.NAME("offset_p27"), .OFFSET_SHORT_V(27.0e-3), .NOISE_RMS_V(NOISE_V), .SEED(20))
        case9 (clk, rst_n, done[9], failures[288 +: 32], unknowns[288 +: 32]);
    dsm_case #(.NAME("offset_p29"), .OFFSET_SHORT_V(29.0e-3), .NOISE_RMS_V(NOISE_V), .SEED(21), .EXPECT_CODE(0))
        case10 (clk, rst_n, done[10], failures[320 +: 32], unknowns[320 +: 32]);
    dsm_case #(.NAME("offset_p40"), .OFFSET_SHORT_V(40e-3), .NOISE_RMS_V(NOISE_V), .SEED(22), .EXPECT_CODE(0))
        case11 (clk, rst_n, done[11], failures[352 +: 32], unknowns[352 +: 32]);

    // Offsets at the heavy carries, where the final comparison decides
    dsm_case #(.NAME("uneven_p21.9"), .OFFSET_SHORT_V(21.912e-3), .WEIGHT3_V(HEAVY_WEIGHT3_V),
               .WEIGHT5_V(HEAVY_WEIGHT5_V), .NOISE_RMS_V(NOISE_V), .SEED(31))
        case12 (clk, rst_n, done[12], failures[384 +: 32], unknowns[384 +: 32]);
    dsm_case #(.NAME("uneven_p23.2"), .OFFSET_SHORT_V(23.2e-3), .WEIGHT3_V(HEAVY_WEIGHT3_V),
               .WEIGHT5_V(HEAVY_WEIGHT5_V), .NOISE_RMS_V(NOISE_V), .SEED(32))
        case13 (clk, rst_n, done[13], failures[416 +: 32], unknowns[416 +: 32]);
    dsm_case #(.NAME("uneven_p7.6"), .OFFSET_SHORT_V(7.604e-3), .WEIGHT3_V(HEAVY_WEIGHT3_V),
               .WEIGHT5_V(HEAVY_WEIGHT5_V), .NOISE_RMS_V(NOISE_V), .SEED(33))
        case14 (clk, rst_n, done[14], failures[448 +: 32], unknowns[448 +: 32]);
    dsm_case #(.NAME("uneven_m7.7"), .OFFSET_SHORT_V(-7.704e-3), .WEIGHT3_V(HEAVY_WEIGHT3_V),
               .WEIGHT5_V(HEAVY_WEIGHT5_V), .NOISE_RMS_V(NOISE_V), .SEED(34))
        case15 (clk, rst_n, done[15], failures[480 +: 32], unknowns[480 +: 32]);
    dsm_case #(.NAME("uneven_m22.2"), .OFFSET_SHORT_V(-22.212e-3), .WEIGHT3_V(HEAVY_WEIGHT3_V),
               .WEIGHT5_V(HEAVY_WEIGHT5_V), .NOISE_RMS_V(NOISE_V), .SEED(35))
        case16 (clk, rst_n, done[16], failures[512 +: 32], unknowns[512 +: 32]);

    // bs stuck at 1 for 64 cycles after reset release
    dsm_case #(.NAME("stuck_bs"), .OFFSET_SHORT_V(-8e-3), .NOISE_RMS_V(NOISE_V), .SEED(41), .STUCK_CYCLES(64))
        case17 (clk, rst_n, done[17], failures[544 +: 32], unknowns[544 +: 32]);

    dsm_case #(.NAME("stuck_bs_m3"), .OFFSET_SHORT_V(-3e-3), .NOISE_RMS_V(NOISE_V), .SEED(44), .STUCK_CYCLES(64))
        case20 (clk, rst_n, done[20], failures[640 +: 32], unknowns[640 +: 32]);

    // Reset asserted again in the count of bit 4
    dsm_case #(.NAME("restart"), .OFFSET_SHORT_V(5.3e-3), .NOISE_RMS_V(NOISE_V), .SEED(42), .RESTART_EDGE(6000))
        case18 (clk, rst_n, done[18], failures[576 +: 32], unknowns[576 +: 32]);

    // Conversion after clear, without noise so that the reference macro matches bit for bit
    dsm_case #(.NAME("conversion"), .OFFSET_SHORT_V(2.9e-3), .NOISE_RMS_V(0.0), .SEED(43), .CONVERT(1'b1),
               .VIN_V(0.2))
        case19 (clk, rst_n, done[19], failures[608 +: 32], unknowns[608 +: 32]);

    integer index;
    integer total;
    integer unknown_total;

    // Assert reset between edges, then wait for every case
    initial begin
        $display("cases %0d", CASES + 1);
        #1300 rst_n = 1'b0;
        #1800 rst_n = 1'b1;
        wait (&done);

        total = 0;
        unknown_total = 0;
        for (index = 0; index < CASES; index = index + 1) begin
            total = total + failures[32 * index +: 32];
            unknown_total = unknown_total + unknowns[32 * index +: 32];
        end
        $display("case reset_test %0s unknowns=%0d failures=%0d", unknown_total == 0 ? "pass" : "fail",
                 unknown_total, unknown_total);
        $display("failures %0d", total + unknown_total);
        $finish;
    end

    // Stop a case that never ends
    initial begin
        repeat (EDGE_LIMIT) @(posedge clk);
        for (index = 0; index < CASES; index = index + 1)
            if (!done[index]) $display("unfinished case %0d", index);
        $fatal(1, "cases unfinished after %0d clock edges", EDGE_LIMIT);
    end

endmodule
