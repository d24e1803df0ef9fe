// Self-checking testbench of the converter logic.
`timescale 1ns / 1ps

module tb_cdc_logic #(
    parameter int WAIT = 8  // the RTL's enable wait, given on the command line
);

    localparam real HALF     = 97.65625;
    localparam int  FRAME    = 128;
    localparam int  MAXFRAME = 8;

    logic        CLK = 1'b0;
    logic        RST_N = 1'b0;
    logic        EN = 1'b1;
    logic        START = 1'b1;
    logic        BIT = 1'b1;
    logic        PARK1, PARK2, BIT_OUT, FRAME_BIT, VALID;
    logic [15:0] DATA;

    cdc_logic dut (.*);

    always #(HALF) CLK = ~CLK;

    // PATTERNS
    logic [126:0] frames [0:MAXFRAME-1];
    logic [15:0]  words  [0:MAXFRAME-1];
    string        frame_file, word_file;

    int failures = 0;
    int unknown_outputs = 0;

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0t: %s", $realtime, what);
    endtask

    // EDGE ALIGNMENT
    // PARK2 may change only on a rising CLK edge and PARK1 only on a falling one.
    realtime last_rise = 0.0, last_fall = 0.0;
    int      rises = 0;

    always @(posedge CLK) begin
        last_rise = $realtime;
        rises++;
    end
    always @(negedge CLK) last_fall = $realtime;

    always @(PARK2) if (RST_N && $realtime != last_rise) fail("PARK2 moved off a rising edge");
    always @(PARK1) if (RST_N && $realtime != last_fall) fail("PARK1 moved off a falling edge");

    // BIT DRIVER
    // The comparator decides early in phi1, so each bit is applied just after the
    // rising edge; in cycle 0 and while idle a 1 is applied that must be dropped.
    int frame_index = 0;
    int bit_index = 0;
    int completed [$];

    always @(posedge CLK) begin
        #1;
        if (FRAME_BIT === 1'b1) begin
            BIT = frames[frame_index][bit_index];
            bit_index++;
            if (bit_index == 127) begin
                completed.push_back(frame_index);
                bit_index = 0;
                frame_index++;
            end
        end else begin
            BIT = 1'b1;
        end
    end

    // PHASE SAMPLES
    int   cycle_in_frame = -1;       // -1 outside a frame
    int   frame_bits = 0;
    int   cycle1_rise = -1;
    int   periods [$];
    int   valid_count = 0;
    int   words_checked = 0;
    logic phi2_park1 = 1'b1;
    logic last_valid = 1'b0;
    logic [15:0] last_data = '0;

    // mid phi1
    always @(posedge CLK) if (RST_N) begin
        #(HALF / 2);
        if (^{PARK1, PARK2, BIT_OUT, FRAME_BIT, VALID, DATA} === 1'bx) fail("unknown output");
        // an aborted frame leaves PARK1 low for one phi1 after EN falls
        if (EN && PARK1 !== PARK2) fail("PARK1 and PARK2 differ in phi1");
        if (PARK1 !== phi2_park1) fail("PARK1 changed inside phi1");
        if (FRAME_BIT !== !PARK2) fail("FRAME_BIT is not the complement of PARK2");

        if (VALID) begin
            valid_count++;
            if (last_valid) fail("VALID longer than one cycle");
            if (completed.size() == 0) begin
                fail("VALID without a completed frame");
            end else begin
                int f;
                f = completed.pop_front();
                words_checked++;
                if (DATA !== words[f])
                    fail($sformatf("frame %0d gave %0d, expected %0d", f, DATA, words[f]));
            end
        end
        if (DATA !== last_data && !VALID) fail("DATA changed without VALID");
        last_valid = VALID;
        last_data = DATA;

        // frame count from the falling edge of PARK2
        if (!PARK2) begin
            if (cycle_in_frame < 0) begin
                cycle_in_frame = 1;
                if (cycle1_rise >= 0) periods.push_back(rises - cycle1_rise);
                cycle1_rise = rises;
            end else begin
                cycle_in_frame++;
            end
            frame_bits++;
        end else if (cycle_in_frame > 0) begin
            if (EN && frame_bits != FRAME - 1) fail($sformatf("frame of %0d bits", frame_bits));
            cycle_in_frame = -1;
            frame_bits = 0;
        end
    end

    // mid phi2
    always @(negedge CLK) if (RST_N) begin
        #(HALF / 2);
        phi2_park1 = PARK1;
        if (cycle_in_frame > 0 && cycle_in_frame < FRAME - 1 && PARK1 !== 1'b0)
            fail($sformatf("PARK1 high in phi2 of cycle %0d", cycle_in_frame));
    end

    // WAIT CHECK
    task automatic expect_first_frame(input string after);
        int start, found;
        start = rises;
        found = 0;
        repeat (WAIT + 4) begin
            @(posedge CLK);
            #1;
            if (!found && !PARK2) found = rises - start;
        end
        // cycle 0 starts on rising edge WAIT + 1, PARK2 falls on the next
        if (found != WAIT + 2)
            fail($sformatf("first frame after %s: PARK2 fell on edge %0d, expected %0d",
                           after, found, WAIT + 2));
        $display("first_park2_fall_edge = %0d", found);
    endtask

    initial begin
        if (!$value$plusargs("frames=%s", frame_file) || !$value$plusargs("words=%s", word_file)) begin
            $display("missing +frames= or +words=");
            $finish;
        end
        $readmemb(frame_file, frames);
        $readmemh(word_file, words);

        // reset over a rising and a falling edge, then check for unknowns
        repeat (2) @(negedge CLK);
        #(HALF / 2);
        unknown_outputs = (^{PARK1, PARK2, BIT_OUT, FRAME_BIT, VALID, DATA} === 1'bx);
        if (PARK1 !== 1'b1 || PARK2 !== 1'b1 || VALID !== 1'b0 || DATA !== '0)
            fail("outputs after reset");
        RST_N = 1'b1;
        expect_first_frame("reset");

        // frames 0 to 5 back to back, START ends inside frame 5
        repeat (5 * FRAME + 60 - WAIT - 4) @(posedge CLK);
        START = 1'b0;
        repeat (FRAME) @(posedge CLK);
        for (int i = 0; i < 5; i++)
            if (periods[i] != FRAME) fail($sformatf("frame %0d took %0d cycles", i, periods[i]));
        if (valid_count != 6) fail($sformatf("%0d words after START fell, expected 6", valid_count));

        // idle
        repeat (50) @(posedge CLK);
        if (!PARK1 || !PARK2 || valid_count != 6) fail("not idle");

        // frame 6 from idle, aborted by EN in its cycle 40
        #(HALF / 2);
        START = 1'b1;
        repeat (41) @(posedge CLK);
        #(HALF + HALF / 2);
        EN = 1'b0;
        frame_index++;
        bit_index = 0;
        repeat (10) @(posedge CLK);
        if (!PARK1 || !PARK2) fail("parks low with EN low");

        // frame 7 after the enable wait, START ends inside it
        #(HALF);
        EN = 1'b1;
        expect_first_frame("EN");
        repeat (70) @(posedge CLK);
        START = 1'b0;
        repeat (FRAME + 20) @(posedge CLK);
        if (valid_count != 7) fail($sformatf("%0d words in all, expected 7", valid_count));
        if (completed.size() != 0) fail("a completed frame gave no word");

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("frame_cycles = %0d", periods[0]);
        $display("words_checked = %0d", words_checked);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
