// ----------------------------------------------------------------------------
// rantank_seq_tb.sv                     Self-checking sequencer testbench
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module rantank_seq_tb;

    localparam realtime PERIOD = 31.25;
    localparam realtime SLACK  = 0.002;
    localparam int      STEPS  = 32;

    // Inputs start at their levels with no event at time zero, as they do
    // under d_cosim, so the reset must not wait for a falling EN.
    logic       refclk_in = 1'b0;
    logic       en        = 1'b0;
    logic       ready     = 1'b0;
    logic [3:0] tcount    = 4'd4;
    logic       refclk;
    logic       gate_en;
    logic       timeout;

    int failures        = 0;
    int unknown_outputs = 0;
    int checks          = 0;

    realtime en_rise_time      = 0;
    realtime ready_rise_time   = 0;
    realtime gate_rise_time    = 0;
    realtime gate_fall_time    = 0;
    realtime timeout_rise_time = 0;
    int      gate_rises        = 0;
    int      timeout_rises     = 0;

    // ------------------------------------------------------------ device

    // REFCLK and2 of the macro
    assign refclk = refclk_in & en;

    rantank_seq dut (
        .refclk  (refclk),
        .en      (en),
        .ready   (ready),
        .tcount  (tcount),
        .gate_en (gate_en),
        .timeout (timeout)
    );

    always #(PERIOD / 2) refclk_in = ~refclk_in;

    // ------------------------------------------------------------ checks

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL  %10.3f ns  %s", $realtime, what);
        end
    endtask

    // unknown outputs
    // Each output is tested on its own because Icarus 13 reports a
    // concatenation of two known 1-bit variables as unknown.
    function automatic bit unknown();
        return $isunknown(gate_en) || $isunknown(timeout);
    endfunction

    initial begin
        #0.001;
        forever begin
            if (unknown())
                unknown_outputs++;
            #0.5;
        end
    end

    always @(gate_en or timeout)
        if ($realtime > 0 && unknown())
            unknown_outputs++;

    // outputs held low in power-down
    always @(negedge en) begin
        #0.001;
        check(gate_en === 1'b0 && timeout === 1'b0, "outputs not low after EN fall");
    end

    always @(posedge gate_en or posedge timeout)
        if (en !== 1'b1)
            check(1'b0, "output rose while EN is low");

    always @(posedge gate_en or posedge timeout)
        if (gate_en === 1'b1 && timeout === 1'b1)
            check(1'b0, "gate_en and TIMEOUT both high");

    // gate opens on the third gated edge after READY
    always @(posedge ready)
        ready_rise_time = $realtime;

    always @(posedge gate_en) begin
        realtime delay;
        gate_rises++;
        gate_rise_time = $realtime;
        delay = $realtime - ready_rise_time;
        check(ready === 1'b1 && ready_rise_time >= en_rise_time
              && delay >= 2 * PERIOD - SLACK && delay <= 3 * PERIOD + SLACK,
              $sformatf("gate_en rose %.3f ns after READY", delay));
    end

    always @(negedge gate_en)
        gate_fall_time = $realtime;

    always @(posedge timeout) begin
        timeout_rises++;
        timeout_rise_time = $realtime;
    end

    // ------------------------------------------------------------ stimulus

    task automatic sleep(input int periods);
        en    = 1'b0;
        ready = 1'b0;
        repeat (periods) @(posedge refclk_in);
    endtask

    // EN rises offset ns after a REFCLK rise, inside the high phase when
    // offset is below half a period
    task automatic wake(input realtime offset);
        @(posedge refclk_in);
        #(offset);
        gate_rises    = 0;
        timeout_rises = 0;
        en_rise_time  = $realtime;
        en            = 1'b1;
        #0.001;
        check(gate_en === 1'b0 && timeout === 1'b0, "outputs not low at EN rise");
    endtask

    // READY at the last instant that must pass
    task automatic ready_in_time(input int count, input realtime offset, input string name);
        realtime open_time;
        tcount = count[3:0];
        sleep(3);
        wake(offset);
        #(count * PERIOD);
        ready = 1'b1;
        #((count + 8) * PERIOD);
        open_time = gate_rise_time - ready_rise_time;
        check(timeout_rises == 0, $sformatf("%s: TIMEOUT with READY in time", name));
        check(gate_rises == 1 && gate_en === 1'b1, $sformatf("%s: gate not open", name));
        $display("%-28s tcount %2d  en phase %6.3f ns  gate after READY %7.3f ns",
                 name, count, offset, open_time);
    endtask

    // READY never comes, then comes late
    task automatic ready_never(input int count, input realtime offset, input string name);
        realtime decided;
        tcount = count[3:0];
        sleep(3);
        wake(offset);
        #((count + 8) * PERIOD);
        decided = timeout_rise_time - en_rise_time;
        check(timeout_rises == 1 && timeout === 1'b1, $sformatf("%s: no TIMEOUT", name));
        check(decided > count * PERIOD && decided <= (count + 5) * PERIOD + SLACK,
              $sformatf("%s: TIMEOUT %.3f ns after EN", name, decided));
        ready = 1'b1;
        #(6 * PERIOD);
        check(timeout === 1'b1 && gate_en === 1'b0 && gate_rises == 0,
              $sformatf("%s: TIMEOUT released or gate opened by a late READY", name));
        $display("%-28s tcount %2d  en phase %6.3f ns  TIMEOUT after EN %8.3f ns (%5.2f periods)",
                 name, count, offset, decided, decided / PERIOD);
    endtask

    // READY lost while running, back at the last instant that must pass
    task automatic ready_lost(input realtime offset, input bit returns);
        realtime lost_time, closed, decided;
        tcount = 4'd4;
        sleep(3);
        wake(0.7);
        #20;
        ready = 1'b1;
        repeat (8) @(posedge refclk_in);
        #(offset);
        ready     = 1'b0;
        lost_time = $realtime;
        if (returns) begin
            #(tcount * PERIOD);
            ready = 1'b1;
            #((tcount + 8) * PERIOD);
            closed = gate_fall_time - lost_time;
            check(closed > 0 && closed <= 3 * PERIOD + SLACK,
                  $sformatf("READY lost: gate closed %.3f ns after the fall", closed));
            check(timeout_rises == 0, "READY lost: TIMEOUT with READY back in time");
            check(gate_rises == 2 && gate_en === 1'b1, "READY lost: gate not reopened");
            $display("ready lost and back          tcount  4  fall phase %6.3f ns  gate closed after %7.3f ns, reopened after READY %7.3f ns",
                     offset, closed, gate_rise_time - ready_rise_time);
        end else begin
            #((tcount + 8) * PERIOD);
            closed  = gate_fall_time - lost_time;
            decided = timeout_rise_time - lost_time;
            check(closed > 0 && closed <= 3 * PERIOD + SLACK,
                  $sformatf("READY lost: gate closed %.3f ns after the fall", closed));
            check(timeout_rises == 1 && decided > tcount * PERIOD
                  && decided <= (tcount + 5) * PERIOD + SLACK,
                  $sformatf("READY lost: TIMEOUT %.3f ns after the fall", decided));
            check(gate_en === 1'b0 && gate_rises == 1, "READY lost: gate reopened");
            $display("ready lost for good          tcount  4  fall phase %6.3f ns  TIMEOUT after the fall %8.3f ns (%5.2f periods)",
                     offset, decided, decided / PERIOD);
        end
    endtask

    // ------------------------------------------------------------ tests

    initial begin
        realtime offset;

        // reset from time zero
        #(5 * PERIOD);
        check(gate_en === 1'b0 && timeout === 1'b0, "outputs not low from time zero");

        // EN phase swept over one REFCLK period
        for (int step = 0; step < STEPS; step++) begin
            offset = step * PERIOD / STEPS;
            ready_in_time(4, offset, "ready at tcount periods");
            ready_never(4, offset, "ready never");
        end

        // shortest and longest timeouts
        for (int step = 0; step < STEPS; step += 4) begin
            offset = step * PERIOD / STEPS;
            ready_in_time(1, offset, "ready at tcount periods");
            ready_never(1, offset, "ready never");
            ready_in_time(15, offset, "ready at tcount periods");
            ready_never(15, offset, "ready never");
        end

        // timeout disabled
        tcount = 4'd0;
        sleep(3);
        wake(3.3);
        #(80 * PERIOD);
        check(timeout_rises == 0, "TCOUNT 0: TIMEOUT set");
        ready = 1'b1;
        #(4 * PERIOD);
        check(gate_en === 1'b1 && timeout === 1'b0, "TCOUNT 0: gate not open");

        // READY falls while running
        for (int step = 0; step < STEPS; step += 2) begin
            offset = step * PERIOD / STEPS;
            ready_lost(offset, 1'b1);
            ready_lost(offset, 1'b0);
        end

        // run, sleep and wake again
        tcount = 4'd4;
        for (int step = 0; step < STEPS; step += 2) begin
            offset = step * PERIOD / STEPS;
            sleep(3);
            wake(1.1);
            #20;
            ready = 1'b1;
            #(10 * PERIOD + offset);
            check(gate_en === 1'b1, "second wake: gate not open before sleep");
            sleep(4);
            wake(offset);
            #(3 * PERIOD + 5.0);
            check(gate_en === 1'b0 && gate_rises == 0, "second wake: gate open before READY");
            ready = 1'b1;
            #(4 * PERIOD);
            check(gate_en === 1'b1 && gate_rises == 1, "second wake: gate not open after READY");
        end

        sleep(3);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
