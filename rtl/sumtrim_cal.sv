// sumtrim offset calibration

// d_cosim leaves the outputs unchanged without a time scale
`timescale 1ns / 1ps

module sumtrim_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       bit_in,
    output logic       rst_mod,
    output logic       cal,
    output logic [5:0] trim,
    output logic       done
);

    localparam int HOLD_CYCLES = 8;
    localparam int WAIT_CYCLES = 64;
    localparam int SETTLE_CYCLES = 16;
    localparam int WINDOW = 256;
    localparam int HALF = WINDOW / 2;

    typedef enum logic [2:0] {
        HOLD,
        WAIT,
        SETTLE,
        MEASURE,
        FINISHED
    } state_t;

    state_t state;
    logic [1:0] sync;
    logic reset_n;
    logic [7:0] count;
    logic [2:0] step;
    logic signed [9:0] sum1;
    logic signed [17:0] sum2;
    logic signed [17:0] sum2_half;
    logic signed [9:0] sum1_next;
    logic signed [17:0] sum2_next;
    logic signed [18:0] comb;

    // release reset on a clock edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) sync <= 2'b00;
        else sync <= {sync[0], 1'b1};
    end

    assign reset_n = sync[1];

    // integrate BIT as +1 or -1
    assign sum1_next = sum1 + (bit_in ? 10'sd1 : -10'sd1);
    assign sum2_next = sum2 + 18'(sum1_next);

    // triangle weights: S2(256) - 2 S2(128)
    assign comb = 19'(sum2_next) - 19'(sum2_half <<< 1);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state <= HOLD;
            count <= '0;
            step <= 3'd5;
            sum1 <= '0;
            sum2 <= '0;
            sum2_half <= '0;
            rst_mod <= 1'b1;
            cal <= 1'b1;
            trim <= 6'd32;
            done <= 1'b0;
        end else begin
            case (state)

                // hold the modulator in reset
                HOLD: begin
                    if (count == 8'(HOLD_CYCLES - 1)) begin
                        rst_mod <= 1'b0;
                        count <= '0;
                        state <= WAIT;
                    end else begin
                        count <= count + 8'd1;
                    end
                end

                // let the loop start with the input shorted
                WAIT: begin
                    if (count == 8'(WAIT_CYCLES - 1)) begin
                        count <= '0;
                        state <= SETTLE;
                    end else begin
                        count <= count + 8'd1;
                    end
                end

                // wait for the trial code to settle
                SETTLE: begin
                    sum1 <= '0;
                    sum2 <= '0;
                    if (count == 8'(SETTLE_CYCLES - 1)) begin
                        count <= '0;
                        state <= MEASURE;
                    end else begin
                        count <= count + 8'd1;
                    end
                end

                // sinc2 mean of the window, then keep or clear the trial bit
                MEASURE: begin
                    sum1 <= sum1_next;
                    sum2 <= sum2_next;
                    count <= count + 8'd1;
                    if (count == 8'(HALF - 1)) sum2_half <= sum2_next;
                    if (count == 8'(WINDOW - 1)) begin

                        // a positive mean means too much trim
                        if (comb > 0) trim[step] <= 1'b0;
                        if (step == 3'd0) begin
                            cal <= 1'b0;
                            done <= 1'b1;
                            state <= FINISHED;
                        end else begin
                            trim[step - 3'd1] <= 1'b1;
                            step <= step - 3'd1;
                            state <= SETTLE;
                        end
                    end
                end

                FINISHED: ;

                default: state <= HOLD;
            endcase
        end
    end

endmodule
