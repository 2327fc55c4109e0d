// FIGDUO controller reset test
`timescale 1ns / 1ps

module figduo_ctrl_reset_tb;

    logic clk = 1'b0;
    logic rst_n = 1'bx;
    logic en = 1'bx;
    logic mode_fm = 1'bx;
    logic bias_en, shm_en, fm_en;

    int samples = 0;
    int unknowns = 0;
    int wrong = 0;

    figduo_ctrl dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .en     (en),
        .mode_fm(mode_fm),
        .bias_en(bias_en),
        .shm_en (shm_en),
        .fm_en  (fm_en)
    );

    always #12.5 clk = ~clk;

    // Count unknown and wrong bits
    task automatic sample(input string phase, input logic [2:0] expected);
        logic [2:0] outputs;
        outputs = {bias_en, shm_en, fm_en};
        samples++;
        for (int bit_index = 0; bit_index < 3; bit_index++) begin
            if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz) begin
                unknowns++;
                $display("UNKNOWN at %0.3f ns in %s: outputs %b", $realtime, phase, outputs);
            end else if (outputs[bit_index] !== expected[bit_index]) begin
                wrong++;
                $display("FAIL at %0.3f ns in %s: outputs %b, expected %b", $realtime, phase,
                         outputs, expected);
            end
        end
    endtask

    // Drive a value from 0, 1, x and z
    function automatic logic any_value(input int index);
        case (index % 4)
            0: return 1'b0;
            1: return 1'b1;
            2: return 1'bx;
            default: return 1'bz;
        endcase
    endfunction

    initial begin
        $display("reset test");

        // Assert reset with every input unknown
        #3 rst_n = 1'b0;
        #1 sample("reset from power-on", 3'b000);

        // Toggle the inputs through every value in reset
        for (int step = 0; step < 16; step++) begin
            en      = any_value(step);
            mode_fm = any_value(step / 4 + 1);
            @(negedge clk);
            sample("reset with inputs toggling", 3'b000);
        end
        $display("  reset held with inputs toggling: %0d samples", samples);

        // Release with en low and the mode unknown
        #3 en = 1'b0;
        mode_fm = 1'bx;
        rst_n = 1'b1;
        for (int step = 0; step < 8; step++) begin
            @(negedge clk);
            mode_fm = any_value(step);
            sample("release with en low", 3'b000);
        end
        $display("  released with en low: %0d samples", samples);

        // Run into SHM
        mode_fm = 1'b0;
        en = 1'b1;
        repeat (40) @(negedge clk);
        sample("running in SHM", 3'b110);

        // Reset mid-cycle, inputs going unknown
        #3 rst_n = 1'b0;
        en = 1'bx;
        mode_fm = 1'bx;
        #1 sample("asynchronous reset in SHM", 3'b000);
        repeat (4) begin
            @(negedge clk);
            sample("reset in SHM held", 3'b000);
        end

        // Reset during the overlap into SHM
        #3 en = 1'b0;
        mode_fm = 1'b1;
        rst_n = 1'b1;
        repeat (3) @(negedge clk);
        en = 1'b1;
        repeat (24) @(negedge clk);
        mode_fm = 1'b0;
        repeat (5) @(negedge clk);
        sample("overlap into SHM", 3'b111);
        #3 rst_n = 1'b0;
        #1 sample("asynchronous reset in the overlap", 3'b000);
        $display("  reset from SHM and from the overlap: %0d samples", samples);

        $display("RESULT reset_samples %0d", samples);
        $display("RESULT reset_unknowns %0d", unknowns);
        $display("RESULT reset_failures %0d", wrong);
        $finish;
    end

endmodule
