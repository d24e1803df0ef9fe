// Conversion control that sequences the enable wait, the frames and the bit capture.
`timescale 1ns / 10ps

module cdc_ctrl #(
    parameter int WAIT_CYCLES = 8  // enable wait, bias and op-amps settled with margin at slow
) (
    input  logic CLK,
    input  logic RST_N,
    input  logic EN,
    input  logic START,
    input  logic BIT,
    output logic PARK1,
    output logic PARK2,
    output logic BIT_OUT,
    output logic FRAME_BIT,
    output logic VALID
);

    localparam logic [6:0] WAIT_LAST  = 7'(WAIT_CYCLES);
    localparam logic [6:0] FRAME_LAST = 7'd127;

    typedef enum logic [1:0] {
        WAITING = 2'd0,
        IDLE    = 2'd1,
        RUNNING = 2'd2
    } mode_t;

    mode_t      mode, mode_next;
    logic [6:0] count, count_next;  // wait cycle or frame cycle
    logic       last;               // last cycle of the wait or the frame, or idle

    // NEXT STATE
    always_comb begin
        case (mode)
            WAITING: last = count == WAIT_LAST;
            RUNNING: last = count == FRAME_LAST;
            default: last = 1'b1;
        endcase
    end

    always_comb begin
        mode_next  = mode;
        count_next = count + 7'd1;

        if (!EN) begin
            mode_next  = WAITING;
            count_next = '0;
        end else if (last) begin
            count_next = '0;
            if (START)
                mode_next = RUNNING;
            else
                mode_next = IDLE;
        end
    end

    // RISING EDGE
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            mode      <= WAITING;
            count     <= '0;
            PARK2     <= 1'b1;
            FRAME_BIT <= 1'b0;
            VALID     <= 1'b0;
        end else begin
            mode      <= mode_next;
            count     <= count_next;
            PARK2     <= mode_next != RUNNING || count_next == '0;
            FRAME_BIT <= mode_next == RUNNING && count_next != '0;
            VALID     <= EN && mode == RUNNING && count == FRAME_LAST;
        end
    end

    // FALLING EDGE
    // PARK1 goes high in the second half of cycle 127 already, so the integrator
    // reset switch is gated on for the whole phi1 of the next cycle 0.
    always_ff @(negedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            PARK1   <= 1'b1;
            BIT_OUT <= 1'b0;
        end else begin
            PARK1   <= !(EN && mode == RUNNING && count != FRAME_LAST);
            BIT_OUT <= BIT;
        end
    end

endmodule
