`timescale 1ns / 1ps

module catcal_ctrl_tb;

    // analog path at tt
    localparam real LSB_MV = 0.71;
    localparam real GAIN_T = 120.0;          // gm*T/CL over the eight integrate cycles
    localparam real COMPARATOR_MV = 15.0;    // 3 sigma
    localparam int  CYCLES_TO_DONE = 64;     // 6.4 us at 10 MHz
    localparam int  SEARCH_CYCLES = 66;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       cal_en = 1'b0;
    logic       cmp = 1'b0;
    logic [5:0] code;
    logic       half;
    logic       in_vcm;
    logic       fb_open;
    logic       cmp_clk;
    logic       done;

    real offset_mv = 0.0;
    real comparator_offset_mv = 0.0;
    int  failures = 0;
    int  cmp_pulses = 0;

    catcal_ctrl dut (.*);

    always #50 clk = ~clk;

    function automatic real residual_mv(input logic [5:0] trial, input logic half_unit);
        return offset_mv + LSB_MV / 2.0 * (63.0 - 2.0 * real'(trial) + (half_unit ? 1.0 : 0.0));
    endfunction

    // integrate from the closed-loop residual, then compare with vcm
    always @(posedge cmp_clk) begin
        cmp_pulses++;
        cmp <= residual_mv(code, half) * (1.0 + GAIN_T) > comparator_offset_mv;
    end

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("FAIL %0t ns: %s", $time, what);
        end
    endtask

    task automatic check_idle(input logic [5:0] expected_code, input logic expected_done, input string when);
        check(code == expected_code && done == expected_done,
              $sformatf("%s: code %0d done %0d", when, code, done));
        check(!in_vcm && !fb_open && !half && !cmp_clk, {when, ": not in normal mode"});
    endtask

    task automatic reset_dut();
        cal_en = 1'b0;
        #10 rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #10 rst_n = 1'b1;
        @(posedge clk);
        #1;
    endtask

    task automatic calibrate(output int cycles);
        cycles = 0;
        cmp_pulses = 0;
        cal_en = 1'b1;
        do begin
            @(posedge clk);
            #1 cycles++;
            if (cycles > 3 && !done) check(in_vcm && half, "in_vcm and half low during the search");
            if (cmp_clk) check(fb_open, "cmp_clk with the loop closed");
        end while (!done && cycles < 2 * CYCLES_TO_DONE);
    endtask

    task automatic search_once(input real offset, input real comparator);
        int cycles;
        real residual;
        real bound;

        offset_mv = offset;
        comparator_offset_mv = comparator;
        reset_dut();
        calibrate(cycles);
        check(done && cycles <= CYCLES_TO_DONE, $sformatf("done %0d after %0d cycles", done, cycles));
        check(cmp_pulses == 6, $sformatf("%0d comparisons", cmp_pulses));
        check(!in_vcm && !fb_open && !half, "normal mode with done");

        residual = residual_mv(code, 1'b0);
        bound = LSB_MV / 2.0 + COMPARATOR_MV / (1.0 + GAIN_T);
        if (offset_mv > 31.5 * LSB_MV)
            check(code == 6'd63, $sformatf("offset %0.2f mV beyond reach, code %0d", offset_mv, code));
        else if (offset_mv < -31.5 * LSB_MV)
            check(code == 6'd0, $sformatf("offset %0.2f mV beyond reach, code %0d", offset_mv, code));
        else
            check(residual <= bound && residual >= -bound,
                  $sformatf("offset %0.3f mV left %0.3f mV at code %0d", offset_mv, residual, code));
    endtask

    initial begin
        int cycles;
        logic [5:0] trimmed;

        reset_dut();
        check_idle(6'd32, 1'b0, "after reset");

        // offsets at +-(k + 1/2) LSB, a quarter either side, and beyond the reach
        for (int k = -33; k <= 32; k++) begin
            for (int quarter = 1; quarter <= 3; quarter++) begin
                search_once((real'(k) + 0.25 * real'(quarter)) * LSB_MV, COMPARATOR_MV);
                search_once((real'(k) + 0.25 * real'(quarter)) * LSB_MV, -COMPARATOR_MV);
            end
        end

        // cal_en falling at every cycle of a search
        for (int n = 0; n <= SEARCH_CYCLES; n++) begin
            offset_mv = 7.0;
            reset_dut();
            cal_en = 1'b1;
            repeat (n) @(posedge clk);
            #20 cal_en = 1'b0;
            repeat (4) @(posedge clk);
            #1;
            if (done) check(code != 6'd32 || n >= CYCLES_TO_DONE - 4, "done early");
            else check_idle(6'd32, 1'b0, $sformatf("cal_en fell after %0d cycles", n));
        end

        // reset at every cycle of a search
        for (int n = 0; n <= SEARCH_CYCLES; n++) begin
            offset_mv = -5.0;
            reset_dut();
            cal_en = 1'b1;
            repeat (n) @(posedge clk);
            #20 rst_n = 1'b0;
            #1 check_idle(6'd32, 1'b0, $sformatf("reset after %0d cycles", n));
            #10 rst_n = 1'b1;
            cal_en = 1'b0;
        end

        // a finished trim survives cal_en falling, and a new enable clears done
        search_once(4.0, 0.0);
        trimmed = code;
        cal_en = 1'b0;
        repeat (10) @(posedge clk);
        #1 check_idle(trimmed, 1'b1, "cal_en fell after done");
        cal_en = 1'b1;
        repeat (4) @(posedge clk);
        #1 check(!done && in_vcm, "a new enable restarts the search");
        calibrate(cycles);
        check(done && code == trimmed, $sformatf("second search gave code %0d", code));

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
