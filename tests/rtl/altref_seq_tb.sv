`timescale 1ns / 1ps

module altref_seq_tb;

    localparam realtime PERIOD = 100.0;
    localparam int LAST = 20;

    logic clk = 1'b0;
    logic en = 1'b1;
    logic en_start, en_bias, en_amp, ready;

    int passed = 0;
    int failed = 0;
    int unknown_outputs = 0;
    bit armed = 1'b0;

    altref_seq dut (.clk, .en, .en_start, .en_bias, .en_amp, .ready);

    always #(PERIOD / 2) clk = ~clk;

    task automatic check(input bit condition, input string what);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL at %t: %s (en_start %b en_bias %b en_amp %b ready %b)",
                     $realtime, what, en_start, en_bias, en_amp, ready);
        end
    endtask

    // $isunknown of a concatenation reads 1 in this Icarus release, so the reduction xor is used instead
    function automatic bit outputs_unknown();
        return (^{en_start, en_bias, en_amp, ready}) === 1'bx;
    endfunction

    function automatic bit outputs_are(input logic [3:0] expected);
        return {en_start, en_bias, en_amp, ready} === expected;
    endfunction

    // unknown watch
    always @(en_start or en_bias or en_amp or ready or posedge clk or negedge clk) begin
        if (armed && outputs_unknown()) begin
            unknown_outputs++;
            $display("FAIL at %t: unknown output %b%b%b%b", $realtime, en_start, en_bias, en_amp, ready);
        end
    end

    // watchdog
    initial begin
        #(1000 * PERIOD);
        $display("FAIL: the testbench did not finish within 1000 clocks");
        $fatal(1, "altref_seq_tb timed out");
    end

    // EN rises a fixed time after a rising clock edge
    task automatic raise_en_after_edge(input realtime offset, output realtime rise_time);
        @(posedge clk);
        #(offset);
        en = 1'b1;
        rise_time = $realtime;
    endtask

    // drop EN between clock edges and expect every output low at once
    task automatic drop_en_and_check(input string what);
        @(posedge clk);
        #(PERIOD / 4);
        en = 1'b0;
        #1;
        check(outputs_are(4'b0000), {what, ": outputs low with no clock after EN falls"});
        repeat (2) @(posedge clk);
        #1;
        check(outputs_are(4'b0000), {what, ": outputs stay low while EN is low"});
    endtask

    // full wake sequence from an EN rise just after a clock edge
    task automatic wake_and_check(input string what);
        realtime rise;
        raise_en_after_edge(5.0, rise);
        check(outputs_are(4'b0000), {what, ": outputs low just after EN rises"});

        @(posedge clk);
        #1;
        check(outputs_are(4'b0000), {what, ": nothing released at the first edge"});
        @(posedge clk);
        #1;
        check(outputs_are(4'b1000), {what, ": en_start alone at count 0"});
        check($realtime - 1 - rise <= 200.0, {what, ": en_start within 200 ns of EN"});
        @(posedge clk);
        #1;
        check(outputs_are(4'b1100), {what, ": en_bias at count 1"});
        check($realtime - 1 - rise <= 300.0, {what, ": en_bias within 300 ns of EN"});
        @(posedge clk);
        #1;
        check(outputs_are(4'b1110), {what, ": en_amp at count 2"});
        check($realtime - 1 - rise <= 400.0, {what, ": en_amp within 400 ns of EN"});

        repeat (LAST - 3) @(posedge clk);
        #1;
        check(outputs_are(4'b1110), {what, ": ready still low at count 19"});
        @(posedge clk);
        #1;
        check(outputs_are(4'b1111), {what, ": ready at count 20"});
        check($realtime - 1 - rise <= 2200.0, {what, ": ready within 2.2 us of EN"});

        repeat (5) @(posedge clk);
        #1;
        check(outputs_are(4'b1111), {what, ": count holds at 20"});
        check(dut.count == LAST, {what, ": counter stops at 20"});
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 10);

        // EN high at power-up leaves every flop unknown
        repeat (2) @(posedge clk);
        #(PERIOD / 5);
        check(outputs_unknown(), "outputs unknown before the first reset");
        en = 1'b0;
        #1;
        armed = 1'b1;
        check(outputs_are(4'b0000), "EN low clears the unknown outputs with no clock");
        repeat (3) @(posedge clk);
        #1;
        check(outputs_are(4'b0000), "outputs stay low through clocks while EN is low");

        wake_and_check("first wake");
        drop_en_and_check("after ready");

        // EN falling at every count
        for (int stop = 0; stop <= LAST + 1; stop++) begin
            realtime rise;
            raise_en_after_edge(5.0, rise);
            repeat (stop + 2) @(posedge clk);
            drop_en_and_check($sformatf("fall at count %0d", stop));
        end

        // restart after a fall mid-sequence
        wake_and_check("restart");
        drop_en_and_check("restart, after ready");

        // EN rising just before a clock edge
        begin
            realtime rise, start_at, amp_at, ready_at;
            start_at = 0.0;
            amp_at = 0.0;
            ready_at = 0.0;
            @(posedge clk);
            #(PERIOD - 2.0);
            en = 1'b1;
            rise = $realtime;
            for (int edge_count = 0; edge_count < LAST + 5; edge_count++) begin
                @(posedge clk);
                #1;
                if (en_start === 1'b1 && start_at == 0.0) start_at = $realtime - 1 - rise;
                if (en_amp === 1'b1 && amp_at == 0.0) amp_at = $realtime - 1 - rise;
                if (ready === 1'b1 && ready_at == 0.0) ready_at = $realtime - 1 - rise;
            end
            check(start_at > 0.0 && start_at <= 200.0, "late EN: en_start within 200 ns");
            check(amp_at > 0.0 && amp_at <= 400.0, "late EN: en_amp within 400 ns");
            check(ready_at > 0.0 && ready_at <= 2200.0, "late EN: ready within 2.2 us");
        end
        drop_en_and_check("late EN");

        // a short low pulse on EN restarts from count 0
        begin
            realtime rise;
            raise_en_after_edge(5.0, rise);
            repeat (12) @(posedge clk);
            #(PERIOD / 4);
            en = 1'b0;
            #3;
            en = 1'b1;
            #1;
            check(outputs_are(4'b0000), "short EN pulse clears the outputs");
            check(dut.count == 0, "short EN pulse clears the count");
            repeat (2) @(posedge clk);
            #1;
            check(outputs_are(4'b1000), "short EN pulse: en_start again two edges later");
        end
        drop_en_and_check("short EN pulse");

        // a state above 20 goes to 20 in one clock
        begin
            realtime rise;
            raise_en_after_edge(5.0, rise);
            repeat (4) @(posedge clk);
            #(PERIOD / 4);
            force dut.count = 5'd27;
            #1;
            release dut.count;
            @(posedge clk);
            #1;
            check(dut.count == LAST, "state 27 goes to 20 in one clock");
            check(outputs_are(4'b1111), "state 27 raises ready with the other enables");
        end
        drop_en_and_check("state above 20");

        $display("%0d passed, %0d failed", passed, failed);
        $display("rtl_failures = %0d", failed);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (failed != 0 || unknown_outputs != 0)
            $fatal(1, "altref_seq_tb failed");
        $finish;
    end

endmodule
