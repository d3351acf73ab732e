// Delta-sigma top level, digital side

module dsm_top (
    input  logic       rst_n,
    input  logic       clear,
    input  logic       clk,
    input  logic       bs,
    output logic [5:0] trim,
    output logic       short,
    output logic       rst,
    output logic       cal_done
);

    // The decimator samples the first conversion bit on clk edge 3, counting the edge that
    // samples clear as edge 0. rst is high in the two cycles after edge 0, so the macro clears
    // the integrator at edges 1 and 2. The bit decided at edge 2 is the first one whose next
    // cycle integrates, and bs changes after the edge, so it is valid at edge 3.
    localparam int FIRST_BIT_EDGE = 3;

    logic [1:0] reset_sync;

    // Synchronise the release of reset
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else reset_sync <= {reset_sync[0], 1'b1};
    end

    dsm_cal calibration (
        .clk(clk),
        .rst_n(reset_sync[1]),
        .bs(bs),
        .clear(clear),
        .trim(trim),
        .short(short),
        .rst(rst),
        .cal_done(cal_done)
    );

endmodule
