// vlnggen reorders ports, so ngspice sees one input and one output vector
module catcal_ctrl_cosim (
    input  logic [3:0]  inputs,
    output logic [10:0] outputs
);

    logic [5:0] code;
    logic       half;
    logic       in_vcm;
    logic       fb_open;
    logic       cmp_clk;
    logic       done;

    catcal_ctrl ctrl (
        .clk     (inputs[0]),
        .rst_n   (inputs[1]),
        .cal_en  (inputs[2]),
        .cmp     (inputs[3]),
        .code    (code),
        .half    (half),
        .in_vcm  (in_vcm),
        .fb_open (fb_open),
        .cmp_clk (cmp_clk),
        .done    (done)
    );

    assign outputs = {done, cmp_clk, fb_open, in_vcm, half, code};

endmodule
