module catcal_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_en,
    input  logic       cmp,
    output logic [5:0] code,
    output logic       half,
    output logic       in_vcm,
    output logic       fb_open,
    output logic       cmp_clk,
    output logic       done
);

    localparam logic [5:0] MID_CODE = 6'd32;
    localparam int INTEGRATE_CYCLES = 8;

    typedef enum logic [2:0] {
        IDLE,
        START,
        TRACK,
        INTEGRATE,
        COMPARE
    } state_t;

    state_t     state;
    logic [2:0] enable_sync;
    logic [2:0] bit_index;
    logic [2:0] count;
    logic       enable_rise;
    logic       enable_fall;

    // cal_en comes from another clock domain
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) enable_sync <= '0;
        else        enable_sync <= {enable_sync[1:0], cal_en};
    end

    assign enable_rise = enable_sync[1] & ~enable_sync[2];
    assign enable_fall = ~enable_sync[1] & enable_sync[2];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= IDLE;
            code      <= MID_CODE;
            half      <= 1'b0;
            in_vcm    <= 1'b0;
            fb_open   <= 1'b0;
            cmp_clk   <= 1'b0;
            done      <= 1'b0;
            bit_index <= '0;
            count     <= '0;
        end else if (enable_rise) begin
            state     <= START;
            code      <= '0;
            half      <= 1'b1;
            in_vcm    <= 1'b1;
            fb_open   <= 1'b0;
            cmp_clk   <= 1'b0;
            done      <= 1'b0;
            bit_index <= 3'd5;
            count     <= '0;
        end else if (enable_fall && state != IDLE) begin
            // abort a running search; a finished trim is kept
            state   <= IDLE;
            code    <= MID_CODE;
            half    <= 1'b0;
            in_vcm  <= 1'b0;
            fb_open <= 1'b0;
            cmp_clk <= 1'b0;
            done    <= 1'b0;
        end else begin
            case (state)
                IDLE: ;

                START: begin
                    state           <= TRACK;
                    code[bit_index] <= 1'b1;
                end

                TRACK: begin
                    state   <= INTEGRATE;
                    fb_open <= 1'b1;
                    count   <= '0;
                end

                INTEGRATE: begin
                    count <= count + 3'd1;
                    if (count == 3'(INTEGRATE_CYCLES - 1)) begin
                        state   <= COMPARE;
                        cmp_clk <= 1'b1;
                    end
                end

                COMPARE: begin
                    cmp_clk         <= 1'b0;
                    code[bit_index] <= cmp;
                    if (bit_index == 3'd0) begin
                        state   <= IDLE;
                        fb_open <= 1'b0;
                        half    <= 1'b0;
                        in_vcm  <= 1'b0;
                        done    <= 1'b1;
                    end else begin
                        // next trial bit and back to the closed loop
                        state               <= TRACK;
                        fb_open             <= 1'b0;
                        bit_index           <= bit_index - 3'd1;
                        code[bit_index - 1] <= 1'b1;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
