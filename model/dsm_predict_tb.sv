// One-step prediction testbench

// Reads cycles.txt, one cycle a line: the settled differential output at the start of the
// cycle in V, the DAC bit of its phase 2 and the differential input in V. For each line the
// model's own update gives the settled output at the end of the cycle, with trim code 32 and
// without noise. Fitted parameters come in by defparam.
module dsm_predict_tb;

    integer file;
    integer status;
    integer cycle;
    integer bit_value;
    real output_v;
    real input_v;

    dsm_model model (.clk(1'b0), .rst(1'b0), .short(1'b0), .trim(6'd32), .vin(0.0), .bs());

    initial begin
        file = $fopen("cycles.txt", "r");
        if (file == 0) begin
            $display("error no cycles.txt");
            $finish;
        end

        // Predict each cycle's end from its start
        cycle = 0;
        while (!$feof(file)) begin
            status = $fscanf(file, "%f %d %f\n", output_v, bit_value, input_v);
            if (status != 3 || (bit_value != 0 && bit_value != 1)) begin
                $display("error cycles line %0d unreadable", cycle + 1);
                $finish;
            end
            $display("predicted %0d %.9e", cycle,
                     model.next_output(output_v, bit_value[0], 1'b0, 6'd32, input_v, 0.0));
            cycle = cycle + 1;
        end
        $display("done %0d", cycle);
        $finish;
    end

endmodule
