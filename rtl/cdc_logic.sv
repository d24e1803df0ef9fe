// Logic of the converter, joining the conversion control and the decimator.
`timescale 1ns / 10ps  // coarse enough that ngspice may back up a few ps under d_cosim

module cdc_logic #(
    parameter int WAIT_CYCLES = 8  // enable wait
) (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        EN,
    input  logic        START,
    input  logic        BIT,
    output logic        PARK1,
    output logic        PARK2,
    output logic        BIT_OUT,
    output logic        FRAME_BIT,
    output logic [15:0] DATA,
    output logic        VALID
);

    logic done;

    cdc_ctrl #(.WAIT_CYCLES(WAIT_CYCLES)) ctrl (
        .CLK      (CLK),
        .RST_N    (RST_N),
        .EN       (EN),
        .START    (START),
        .BIT      (BIT),
        .PARK1    (PARK1),
        .PARK2    (PARK2),
        .BIT_OUT  (BIT_OUT),
        .FRAME_BIT(FRAME_BIT),
        .VALID    (done)
    );

    cdc_decim decim (
        .CLK      (CLK),
        .RST_N    (RST_N),
        .BIT      (BIT_OUT),
        .FRAME_BIT(FRAME_BIT),
        .DONE     (done),
        .DATA     (DATA),
        .VALID    (VALID)
    );

endmodule
