// Delta-sigma macro model

// One update a clock cycle. At each rising edge the model completes the phase 2 of the cycle
// that ends there, with the inputs as they stood during that cycle, and then strobes the
// comparator, so bs changes after the edge and is sampled on the next one, as on the macro.
module dsm_model #(
    // fitted at the run's corner by dsm/model_bench.py
    parameter real FULL_SCALE_V = 0.9,         // vref Cdac/Cs, design value
    parameter real DAC_GAIN = 0.5,             // V/V, output step a cycle per volt of DAC charge
    parameter real INPUT_GAIN = 0.5,           // V/V, output step a cycle per volt of input
    parameter real LEAK = 0.0,                 // 1/cycle, share of the output lost a cycle
    parameter real SQUARE_PER_V = 0.0,         // 1/V, output gained a cycle per V^2 of output
    parameter real SETTLING_ERROR = 0.0,       // share of a step still to come at the strobe
    parameter real CLIP_HIGH_V = 0.8,          // V, highest differential output
    parameter real CLIP_LOW_V = -0.8,          // V, lowest differential output
    parameter real RESET_RESIDUE = 0.0,        // share of the output left after a reset cycle
    parameter real OFFSET_V = 0.0,             // V, input-referred, input open, code 32
    parameter real OFFSET_SHORT_V = 0.0,       // V, input-referred, input shorted, code 32
    parameter real WEIGHT0_V = 0.888e-3,       // V, input-referred weight of trim bit 0
    parameter real WEIGHT1_V = 1.776e-3,
    parameter real WEIGHT2_V = 3.552e-3,
    parameter real WEIGHT3_V = 7.104e-3,
    parameter real WEIGHT4_V = 14.208e-3,
    parameter real WEIGHT5_V = 28.416e-3,
    parameter real COMPARATOR_OFFSET_V = 0.0,  // V, at the integrator output
    parameter real NOISE_RMS_V = 0.0,          // V rms a sample, input-referred
    parameter integer SEED = 1
) (
    input  logic       clk,
    input  logic       rst,
    input  logic       short,
    input  logic [5:0] trim,
    input  real        vin,
    output logic       bs
);

    real u;
    real u_before;
    real seen;
    integer noise_seed;

    // Trim offset against mid-scale code 32
    function automatic real trim_v(input logic [5:0] code);
        trim_v = WEIGHT0_V * code[0] + WEIGHT1_V * code[1] + WEIGHT2_V * code[2]
               + WEIGHT3_V * code[3] + WEIGHT4_V * code[4] + WEIGHT5_V * (code[5] - 1.0);
    endfunction

    // Settled output after one phase 2, clipped at the output swing
    function automatic real next_output(input real previous, input logic bit_in,
                                        input logic short_in, input logic [5:0] code,
                                        input real input_v, input real noise_v);
        real charge;
        real result;
        charge = (short_in ? OFFSET_SHORT_V : input_v + OFFSET_V) + trim_v(code) + noise_v;
        result = (1.0 - LEAK) * previous + SQUARE_PER_V * previous * previous
               + INPUT_GAIN * charge - DAC_GAIN * FULL_SCALE_V * (bit_in ? 1.0 : -1.0);
        if (result > CLIP_HIGH_V) result = CLIP_HIGH_V;
        if (result < CLIP_LOW_V) result = CLIP_LOW_V;
        next_output = result;
    endfunction

    // Gaussian sample by Box-Muller
    function real gaussian();
        real first;
        real second;
        first = ($unsigned($random(noise_seed)) + 1.0) / 4294967297.0;
        second = $unsigned($random(noise_seed)) / 4294967296.0;
        gaussian = $sqrt(-2.0 * $ln(first)) * $cos(6.283185307179586 * second);
    endfunction

    initial begin
        u = 0.0;
        bs = 1'b0;
        noise_seed = SEED;
    end

    always @(posedge clk) begin
        u_before = u;

        // Finish phase 2 of the cycle that ends here
        if (rst) begin
            u = RESET_RESIDUE * u;
            if (u > CLIP_HIGH_V) u = CLIP_HIGH_V;
            if (u < CLIP_LOW_V) u = CLIP_LOW_V;
        end else begin
            u = next_output(u, bs, short, trim, vin, NOISE_RMS_V * gaussian());
        end

        // Strobe the comparator
        seen = u - SETTLING_ERROR * (u - u_before);
        bs <= seen > COMPARATOR_OFFSET_V;
    end

endmodule
