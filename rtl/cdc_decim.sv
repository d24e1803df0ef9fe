// Decimator that weights the bits of a frame into the conversion word.
`timescale 1ns / 10ps

module cdc_decim (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        BIT,        // captured bit, valid while CLK is low
    input  logic        FRAME_BIT,  // BIT belongs to cycles 1 to 127
    input  logic        DONE,       // frame complete
    output logic [15:0] DATA,
    output logic        VALID
);

    logic [13:0] ones;
    logic [13:0] weighted;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            ones     <= '0;
            weighted <= '0;
            DATA     <= '0;
            VALID    <= 1'b0;
        end else begin
            VALID <= 1'b0;

            if (FRAME_BIT) begin
                ones     <= ones + 14'(BIT);
                weighted <= weighted + ones + 14'(BIT);
            end else begin
                ones     <= '0;
                weighted <= '0;

                // bit k of a frame has been added 127 - k times, one more gives 128 - k
                if (DONE) begin
                    DATA  <= {2'b00, weighted + ones};
                    VALID <= 1'b1;
                end
            end
        end
    end

endmodule
