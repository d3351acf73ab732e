// One calibration case

`timescale 1ns / 1ps

module dsm_case #(
    parameter NAME = "case",
    parameter real OFFSET_SHORT_V = 0.0,
    parameter real WEIGHT0_V = 0.888e-3,
    parameter real WEIGHT1_V = 1.776e-3,
    parameter real WEIGHT2_V = 3.552e-3,
    parameter real WEIGHT3_V = 7.104e-3,
    parameter real WEIGHT4_V = 14.208e-3,
    parameter real WEIGHT5_V = 28.416e-3,
    parameter real NOISE_RMS_V = 450e-6,
    parameter integer SEED = 1,
    parameter integer EXPECT_CODE = -1,      // -1 when the code is not fixed
    parameter integer STUCK_CYCLES = 0,      // cycles of bs held at 1 after reset release
    parameter integer RESTART_EDGE = 0,      // edge after release that reset is asserted again
    parameter bit CONVERT = 1'b0,
    parameter real VIN_V = 0.2
) (
    input  logic        clk,
    input  logic        rst_n,
    output logic        done,
    output logic [31:0] failures,
    output logic [31:0] unknowns
);

    localparam real LSB_V = 2.0 * 0.9 / 4096.0;
    localparam integer CAL_EDGES = 2 + 128 + 8 * (2 + 16 + 4096);
    localparam integer FIRST_CLEAR_EDGE = 2 + 128;
    localparam integer CLEAR_CYCLES = 8 * 2;
    localparam integer CONVERSION_CYCLES = 1024;
    localparam integer IGNORED_CLEAR_EDGE_A = 1000;
    localparam integer IGNORED_CLEAR_EDGE_B = 20000;

    logic restart_n = 1'b1;
    logic clear = 1'b0;
    logic stuck = STUCK_CYCLES > 0;
    logic reference_rst = 1'b1;
    logic local_rst_n;
    logic bs_model;
    logic bs_seen;
    logic bs_reference;
    logic [5:0] trim;
    logic short;
    logic rst;
    logic cal_done;
    real vin = VIN_V;
    logic armed = 1'b0;

    assign local_rst_n = rst_n & restart_n;
    assign bs_seen = stuck ? 1'b1 : bs_model;

    dsm_top dut (
        .rst_n(local_rst_n),
        .clear(clear),
        .clk(clk),
        .bs(bs_seen),
        .trim(trim),
        .short(short),
        .rst(rst),
        .cal_done(cal_done)
    );

    dsm_model #(
        .OFFSET_SHORT_V(OFFSET_SHORT_V),
        .WEIGHT0_V(WEIGHT0_V), .WEIGHT1_V(WEIGHT1_V), .WEIGHT2_V(WEIGHT2_V),
        .WEIGHT3_V(WEIGHT3_V), .WEIGHT4_V(WEIGHT4_V), .WEIGHT5_V(WEIGHT5_V),
        .NOISE_RMS_V(NOISE_RMS_V),
        .SEED(SEED)
    ) macro (
        .clk(clk), .rst(rst), .short(short), .trim(trim), .vin(vin), .bs(bs_model)
    );

    // A second macro, cleared by the testbench alone, gives the reference conversion
    dsm_model #(
        .OFFSET_SHORT_V(OFFSET_SHORT_V),
        .WEIGHT0_V(WEIGHT0_V), .WEIGHT1_V(WEIGHT1_V), .WEIGHT2_V(WEIGHT2_V),
        .WEIGHT3_V(WEIGHT3_V), .WEIGHT4_V(WEIGHT4_V), .WEIGHT5_V(WEIGHT5_V),
        .NOISE_RMS_V(NOISE_RMS_V),
        .SEED(SEED)
    ) reference (
        .clk(clk), .rst(reference_rst), .short(1'b0), .trim(trim), .vin(vin),
        .bs(bs_reference)
    );

    initial begin
        done = 1'b0;
        failures = 0;
        unknowns = 0;
    end

    function automatic real trim_v(input integer code);
        trim_v = WEIGHT0_V * code[0] + WEIGHT1_V * code[1] + WEIGHT2_V * code[2]
               + WEIGHT3_V * code[3] + WEIGHT4_V * code[4] + WEIGHT5_V * (code[5] - 1.0);
    endfunction

    function automatic real magnitude(input real value);
        magnitude = value < 0.0 ? -value : value;
    endfunction

    task automatic fail(input string message);
        failures = failures + 1;
        $display("check %0s: %0s at %0t ns", NAME, message, $time);
    endtask

    // Reset test: no unknown output once reset has been asserted
    // Icarus 13 returns 1 from $isunknown of a concatenation even when every bit is known, so
    // the reduction XOR, which is x when any bit is x or z, is used instead.
    task automatic check_known(input string when);
        if ((^{trim, short, rst, cal_done}) === 1'bx) begin
            unknowns = unknowns + 1;
            if (unknowns <= 4)
                $display("check %0s: unknown output (%0s) trim %b short %b rst %b cal_done %b at %0t ns",
                         NAME, when, trim, short, rst, cal_done, $time);
        end
    endtask

    always @(negedge local_rst_n) begin
        armed = 1'b1;
        #0.001 check_known("1 ps after reset");
    end

    always @(trim or short or rst or cal_done) begin
        if (armed) check_known("output change");
    end

    always @(posedge clk) begin
        if (armed) check_known("clock edge");
    end

    integer edges;
    integer first_clear;
    integer clear_cycles;
    integer done_edge;
    integer restarted;

    // Follow one calibration from reset release. finished stays 0 when the case asserts reset again.
    task automatic follow(output integer finished);
        edges = 0;
        first_clear = -1;
        clear_cycles = 0;
        done_edge = -1;
        finished = 0;
        while (done_edge < 0) begin
            @(posedge clk);
            edges = edges + 1;

            // outputs as they stood in the cycle that ends at this edge
            if (rst) begin
                clear_cycles = clear_cycles + 1;
                if (first_clear < 0) first_clear = edges - 1;
            end
            if (cal_done) done_edge = edges - 1;
            else if (!short) fail("short low before cal_done");

            if (edges == STUCK_CYCLES) stuck <= 1'b0;

            // pulse clear during calibration, which must be ignored
            if (CONVERT) clear <= edges == IGNORED_CLEAR_EDGE_A || edges == IGNORED_CLEAR_EDGE_B;

            if (RESTART_EDGE > 0 && !restarted && edges == RESTART_EDGE) begin
                restarted = 1;
                #100 restart_n = 1'b0;
                #0.001;
                if (trim !== 6'd32 || short !== 1'b1 || rst !== 1'b0 || cal_done !== 1'b0)
                    fail("outputs not at their reset values");
                repeat (3) @(posedge clk);
                #100 restart_n = 1'b1;
                return;
            end
        end
        finished = 1;
    endtask

    integer finished;
    integer code;
    integer best;
    integer index;
    real residual;
    real best_residual;
    integer reference_ones;
    integer conversion_ones;
    integer first_edge;
    logic [CONVERSION_CYCLES - 1:0] dut_bits;
    logic [CONVERSION_CYCLES - 1:0] reference_bits;

    // Run the case
    initial begin
        restarted = 0;
        first_edge = dut.FIRST_BIT_EDGE;
        @(negedge rst_n);
        @(posedge rst_n);
        follow(finished);

        // follow the calibration again from the second release
        if (!finished) follow(finished);

        // Sequence timing
        if (first_clear != FIRST_CLEAR_EDGE) fail($sformatf("first clear at edge %0d", first_clear));
        if (clear_cycles != CLEAR_CYCLES) fail($sformatf("%0d cycles of rst", clear_cycles));
        if (done_edge != CAL_EDGES) fail($sformatf("cal_done at edge %0d", done_edge));

        // Final code against the best code by the model's weights
        code = trim;
        residual = OFFSET_SHORT_V + trim_v(code);
        best = 0;
        best_residual = OFFSET_SHORT_V + trim_v(0);
        for (index = 1; index < 64; index = index + 1) begin
            if (magnitude(OFFSET_SHORT_V + trim_v(index)) < magnitude(best_residual)) begin
                best = index;
                best_residual = OFFSET_SHORT_V + trim_v(index);
            end
        end
        if (magnitude(residual) > magnitude(best_residual) + LSB_V)
            fail($sformatf("code %0d leaves %.3f mV, code %0d leaves %.3f mV", code,
                           residual * 1e3, best, best_residual * 1e3));
        if (EXPECT_CODE >= 0 && code != EXPECT_CODE)
            fail($sformatf("code %0d is not the saturated code %0d", code, EXPECT_CODE));

        // Conversion after clear, against the reference macro
        if (CONVERT) begin
            repeat (10) @(posedge clk);
            clear <= 1'b1;
            @(posedge clk);
            clear <= 1'b0;
            reference_rst <= 1'b0;
            for (index = 1; index <= first_edge + CONVERSION_CYCLES; index = index + 1) begin
                @(posedge clk);
                if ((index <= 2) != rst) fail($sformatf("rst %b at edge %0d after clear", rst, index));
                if (short || !cal_done || trim != code) fail("outputs moved during the conversion");
                if (index <= CONVERSION_CYCLES) reference_bits[index - 1] = bs_reference;
                if (index >= first_edge && index < first_edge + CONVERSION_CYCLES)
                    dut_bits[index - first_edge] = bs_seen;
            end
            reference_ones = $countones(reference_bits);
            conversion_ones = $countones(dut_bits);
            if (conversion_ones != reference_ones || dut_bits !== reference_bits)
                fail($sformatf("conversion from edge %0d gives %0d ones, reference %0d", first_edge,
                               conversion_ones, reference_ones));
        end else begin
            repeat (4) @(posedge clk);
            if (short || rst || !cal_done || trim != code) fail("outputs moved after cal_done");
        end

        if (CONVERT)
            $display("case %0s %0s offset_mv=%.3f code=%0d best=%0d residual_mv=%.3f best_mv=%.3f first_clear=%0d rst_cycles=%0d cal_edges=%0d first_bit_edge=%0d ones=%0d reference_ones=%0d failures=%0d",
                     NAME, failures == 0 ? "pass" : "fail", OFFSET_SHORT_V * 1e3, code, best,
                     residual * 1e3, best_residual * 1e3, first_clear, clear_cycles, done_edge,
                     first_edge, conversion_ones, reference_ones, failures);
        else
            $display("case %0s %0s offset_mv=%.3f code=%0d best=%0d residual_mv=%.3f best_mv=%.3f first_clear=%0d rst_cycles=%0d cal_edges=%0d failures=%0d",
                     NAME, failures == 0 ? "pass" : "fail", OFFSET_SHORT_V * 1e3, code, best,
                     residual * 1e3, best_residual * 1e3, first_clear, clear_cycles, done_edge,
                     failures);
        done = 1'b1;
    end

endmodule
