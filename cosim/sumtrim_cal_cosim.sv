// sumtrim_cal for d_cosim

`timescale 1ns / 1ps

module sumtrim_cal_cosim (
    input  logic [2:0] inputs,
    output logic [8:0] outputs
);

    logic rst_mod, cal, done;
    logic [5:0] trim;
    integer record;

    sumtrim_cal calibration (
        .clk(inputs[2]),
        .rst_n(inputs[1]),
        .bit_in(inputs[0]),
        .rst_mod(rst_mod),
        .cal(cal),
        .trim(trim),
        .done(done)
    );

    // Invert the outputs that reset high, and invert them again on the deck's node list:
    // d_cosim drives every output low until the logic first changes it, and the
    // operating point must see the reset state.
    assign outputs = {~rst_mod, ~cal, done, ~trim[5], trim[4:0]};

    // record each clock edge as the logic sees it
    initial record = $fopen("logic.txt", "w");

    always @(posedge inputs[2]) begin
        $fwrite(record, "%0.3f %b %b %b %b %b %0d\n", $realtime, inputs[1], inputs[0], rst_mod, cal, done, trim);
        $fflush(record);
    end

endmodule
