`timescale 1ns / 1ps

module catcal_ctrl_reset_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'bx;
    logic       cal_en = 1'bx;
    logic       cmp = 1'bx;
    logic [5:0] code;
    logic       half;
    logic       in_vcm;
    logic       fb_open;
    logic       cmp_clk;
    logic       done;
    int         unknown = 0;
    int         samples = 0;

    catcal_ctrl dut (.*);

    always #50 clk = ~clk;

    // count every output bit that is x or z at the falling edge
    task automatic sample_outputs();
        logic [10:0] outputs;
        outputs = {code, half, in_vcm, fb_open, cmp_clk, done};
        samples++;
        for (int i = 0; i < 11; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown++;
    endtask

    initial begin
        // inputs unknown until reset, as at power-up
        #120 rst_n = 1'b0;
        #1 sample_outputs();
        repeat (3) @(negedge clk) sample_outputs();

        #20 rst_n = 1'b1;
        cal_en = 1'b0;
        repeat (10) @(negedge clk) sample_outputs();

        // a whole search with the comparator known
        cal_en = 1'b1;
        cmp = 1'b0;
        repeat (80) begin
            @(negedge clk) sample_outputs();
            cmp = $urandom_range(0, 1);
        end

        $display("samples %0d", samples);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
