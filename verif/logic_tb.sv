// =============================================================================
// logic_tb.sv  self-checking test-mode bench around the model
// =============================================================================
`timescale 1ns / 1ps

`ifndef CONTROLLER
`define CONTROLLER dut.controller
`endif

module logic_tb;

    localparam real PERIOD     = 50000.0;   // ns, 20 kHz
    localparam real HALF       = PERIOD / 2.0;
    localparam real TOLERANCE  = 1.0;       // ns, on edge times
    localparam real STEP_MV    = 200.0;
    localparam real STEP_SPAN  = 0.02;
    localparam int  MAX_CLOCKS = 2000;      // bound on the whole run

    typedef enum {RUN, HOLD, READ_OFF, STEP, READ_ON, EXIT, MALFORMED} state_t;

    // -------------------------------------------------------------------------
    // Model
    // -------------------------------------------------------------------------
    real  vdd   = 1.2;
    real  vss   = 0.0;
    real  inp   = 0.0;
    real  inn   = 0.0;
    real  vref  = 0.40;
    real  ibias = 1.0e-6;
    real  outp;
    real  outn;
    logic clk   = 1'b0;
    logic rst_n = 1'b0;
    logic test  = 1'b0;
    logic read_off;
    logic read_on;

    pewtersense_model dut (
        .VDD      (vdd),
        .VSS      (vss),
        .INP      (inp),
        .INN      (inn),
        .OUTP     (outp),
        .OUTN     (outn),
        .VREF     (vref),
        .IBIAS    (ibias),
        .CLK      (clk),
        .RST_N    (rst_n),
        .TEST     (test),
        .READ_OFF (read_off),
        .READ_ON  (read_on)
    );

    wire chop_en = `CONTROLLER.chop_en;
    wire step_on = `CONTROLLER.step_on;

    always #(HALF) clk = ~clk;

    // -------------------------------------------------------------------------
    // Counted checks
    // -------------------------------------------------------------------------
    int checks   = 0;
    int failures = 0;

    function automatic void check(input bit condition, input string message);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL at %0.3f us: %s", $realtime / 1000.0, message);
        end
    endfunction

    function automatic bit near(input realtime value, input realtime target);
        return (value - target) <= TOLERANCE && (target - value) <= TOLERANCE;
    endfunction

    function automatic string us(input realtime value);
        if (value < 0.0) return "no edge";
        return $sformatf("%0.3f us", value / 1000.0);
    endfunction

    // -------------------------------------------------------------------------
    // Reference sequence
    // -------------------------------------------------------------------------
    // Written from the state table: TEST is seen two rising edges after it is
    // sampled, HOLD, READ_OFF, STEP and EXIT last two clocks, and a release
    // passes through EXIT to RUN.
    state_t expected = RUN;
    int     expected_clocks = 0;
    logic   seen_first = 1'b0;
    logic   seen = 1'b0;

    function automatic state_t successor(input state_t state);
        case (state)
            HOLD:     return READ_OFF;
            READ_OFF: return STEP;
            STEP:     return READ_ON;
            default:  return state;
        endcase
    endfunction

    always @(posedge clk or negedge rst_n) begin
        state_t next;
        if (!rst_n) begin
            expected        <= RUN;
            expected_clocks <= 0;
            seen_first      <= 1'b0;
            seen            <= 1'b0;
        end else begin
            next = expected;
            if (expected == RUN) begin
                if (seen) next = HOLD;
            end else if (expected == EXIT) begin
                if (expected_clocks == 1) next = RUN;
            end else if (!seen) begin
                next = EXIT;
            end else if (expected != READ_ON && expected_clocks == 1) begin
                next = successor(expected);
            end
            expected_clocks <= (next == expected) ? expected_clocks + 1 : 0;
            expected        <= next;
            seen_first      <= test;
            seen            <= seen_first;
        end
    end

    // HOLD and EXIT drive the same outputs, so the outputs name a state only
    // up to that pair.
    function automatic logic [3:0] outputs_of(input state_t state);
        case (state)
            RUN:      return 4'b1000;
            HOLD:     return 4'b0000;
            READ_OFF: return 4'b0010;
            STEP:     return 4'b0100;
            READ_ON:  return 4'b0101;
            EXIT:     return 4'b0000;
            default:  return 4'bxxxx;
        endcase
    endfunction

    function automatic bit shows(input state_t state);
        return {chop_en, step_on, read_off, read_on} === outputs_of(state);
    endfunction

    function automatic state_t observed();
        case ({chop_en, step_on, read_off, read_on})
            4'b1000: return RUN;
            4'b0000: return HOLD;
            4'b0010: return READ_OFF;
            4'b0100: return STEP;
            4'b0101: return READ_ON;
            default: return MALFORMED;
        endcase
    endfunction

    // Every clock, a quarter period before the rising edge, the outputs must
    // show the state of the reference. chop_en and step_on have moved by then.
    bit scoring = 1'b0;

    always @(negedge clk) begin
        state_t shown;
        #(HALF / 2.0);
        shown = observed();
        if (scoring)
            check(shows(expected),
                  $sformatf("outputs chop_en %b step_on %b READ_OFF %b READ_ON %b read as %s, expected %s",
                            chop_en, step_on, read_off, read_on, shown.name(), expected.name()));
    end

    // -------------------------------------------------------------------------
    // Edge monitors
    // -------------------------------------------------------------------------
    realtime chop_fall, chop_rise, step_rise, step_fall;
    realtime off_rise, off_fall, on_rise, on_fall;
    int      chop_edges, step_edges, off_edges, on_edges;

    always @(chop_en) begin
        chop_edges++;
        if (chop_en === 1'b0) chop_fall = $realtime;
        if (chop_en === 1'b1) chop_rise = $realtime;
        if (scoring && rst_n === 1'b1)
            check(clk === 1'b0, $sformatf("chop_en moved to %b while CLK was high", chop_en));
    end

    always @(step_on) begin
        step_edges++;
        if (step_on === 1'b1) step_rise = $realtime;
        if (step_on === 1'b0) step_fall = $realtime;
        if (scoring && rst_n === 1'b1)
            check(clk === 1'b0, $sformatf("step_on moved to %b while CLK was high", step_on));
    end

    always @(read_off or read_on) begin
        if (scoring)
            check(!(read_off === 1'b1 && read_on === 1'b1), "READ_OFF and READ_ON high together");
    end

    always @(read_off) begin
        off_edges++;
        if (read_off === 1'b1) off_rise = $realtime;
        if (read_off === 1'b0) off_fall = $realtime;
    end

    always @(read_on) begin
        on_edges++;
        if (read_on === 1'b1) on_rise = $realtime;
        if (read_on === 1'b0) on_fall = $realtime;
    end

    // Edge times start from -1 (no edge) for each step of the bench.
    task automatic clear_edges();
        chop_fall  = -1.0;
        chop_rise  = -1.0;
        step_rise  = -1.0;
        step_fall  = -1.0;
        off_rise   = -1.0;
        off_fall   = -1.0;
        on_rise    = -1.0;
        on_fall    = -1.0;
        chop_edges = 0;
        step_edges = 0;
        off_edges  = 0;
        on_edges   = 0;
    endtask

    // -------------------------------------------------------------------------
    // Readings
    // -------------------------------------------------------------------------
    // OUTN minus OUTP is sampled every microsecond inside each window.
    real sum_off, sum_on;
    int  samples_off, samples_on;

    always #1000 begin
        if (read_off === 1'b1) begin
            sum_off += outn - outp;
            samples_off++;
        end
        if (read_on === 1'b1) begin
            sum_on += outn - outp;
            samples_on++;
        end
    end

    task automatic clear_readings();
        sum_off     = 0.0;
        sum_on      = 0.0;
        samples_off = 0;
        samples_on  = 0;
    endtask

    // -------------------------------------------------------------------------
    // Stimulus helpers
    // -------------------------------------------------------------------------
    // TEST and RST_N move a quarter period before a rising edge, so the edge
    // that samples them is known exactly.
    task automatic to_quarter();
        @(negedge clk);
        #(HALF / 2.0);
    endtask

    task automatic clocks(input int count);
        repeat (count) to_quarter();
    endtask

    task automatic wait_until(input realtime moment);
        if (moment > $realtime) #(moment - $realtime);
    endtask

    function automatic realtime next_rise();
        return $realtime + HALF / 2.0;
    endfunction

    task automatic check_run(input string context_name);
        check(chop_en === 1'b1 && step_on === 1'b0 && read_off === 1'b0 && read_on === 1'b0,
              $sformatf("%s: chop_en %b step_on %b READ_OFF %b READ_ON %b, expected RUN",
                        context_name, chop_en, step_on, read_off, read_on));
    endtask

    // -------------------------------------------------------------------------
    // Whole sequence
    // -------------------------------------------------------------------------
    // Call with TEST just raised or held through a reset release; first is the
    // rising edge that first samples it high.
    task automatic finish_sequence(input string name, input realtime first, input int read_on_clocks,
                                   input real input_mv);
        realtime release_edge;
        real     step_mv;

        // chopping through the synchroniser
        wait_until(first + 2.0 * PERIOD + HALF / 2.0);
        check(chop_en === 1'b1, $sformatf("%s: chop_en fell before TEST passed the synchroniser", name));

        while ($realtime < first + (8 + read_on_clocks) * PERIOD - HALF / 2.0) to_quarter();
        release_edge = next_rise();
        test = 1'b0;
        wait_until(release_edge + 5.0 * PERIOD);

        check(near(chop_fall, first + 2.5 * PERIOD),
              $sformatf("%s: chop_en fell at %s, expected %s", name, us(chop_fall), us(first + 2.5 * PERIOD)));
        check(near(off_rise, first + 4.0 * PERIOD),
              $sformatf("%s: READ_OFF rose at %s, expected %s after 2 clocks of HOLD", name, us(off_rise),
                        us(first + 4.0 * PERIOD)));
        check(near(off_fall, first + 6.0 * PERIOD),
              $sformatf("%s: READ_OFF fell at %s, expected %s after 2 clocks", name, us(off_fall),
                        us(first + 6.0 * PERIOD)));
        check(near(step_rise, first + 6.5 * PERIOD),
              $sformatf("%s: step_on rose at %s, expected %s", name, us(step_rise), us(first + 6.5 * PERIOD)));
        check(near(on_rise, first + 8.0 * PERIOD),
              $sformatf("%s: READ_ON rose at %s, expected %s after 2 clocks of STEP", name, us(on_rise),
                        us(first + 8.0 * PERIOD)));
        check(near(on_fall, release_edge + 2.0 * PERIOD),
              $sformatf("%s: READ_ON fell at %s, expected %s", name, us(on_fall), us(release_edge + 2.0 * PERIOD)));
        check(near(step_fall, release_edge + 2.5 * PERIOD),
              $sformatf("%s: step_on fell at %s, expected %s", name, us(step_fall), us(release_edge + 2.5 * PERIOD)));
        check(near(chop_rise, release_edge + 4.5 * PERIOD),
              $sformatf("%s: chop_en rose at %s, expected %s after 2 clocks of EXIT", name, us(chop_rise),
                        us(release_edge + 4.5 * PERIOD)));
        check(chop_edges == 2 && step_edges == 2 && off_edges == 2 && on_edges == 2,
              $sformatf("%s: edges chop_en %0d step_on %0d READ_OFF %0d READ_ON %0d, expected 2 each", name,
                        chop_edges, step_edges, off_edges, on_edges));
        check_run($sformatf("%s, after TEST fell", name));

        check(samples_off > 0 && samples_on > 0,
              $sformatf("%s: %0d readings in READ_OFF and %0d in READ_ON", name, samples_off, samples_on));
        if (samples_off > 0 && samples_on > 0) begin
            step_mv = 1000.0 * (sum_on / samples_on - sum_off / samples_off);
            $display("NOTE %s: step %0.3f mV at %0.1f mV input, %0d and %0d readings", name, step_mv, input_mv,
                     samples_off, samples_on);
            check(step_mv >= STEP_MV * (1.0 - STEP_SPAN) && step_mv <= STEP_MV * (1.0 + STEP_SPAN),
                  $sformatf("%s: step %0.3f mV at %0.1f mV input, outside 200 mV +-2 %%", name, step_mv, input_mv));
        end
    endtask

    task automatic run_sequence(input real input_mv);
        string   name;
        realtime first;

        name = $sformatf("sequence at %0.0f mV", input_mv);
        inp = input_mv / 1000.0;
        clocks(4);
        check_run($sformatf("%s, before TEST", name));
        clear_edges();
        clear_readings();
        first = next_rise();
        test = 1'b1;
        finish_sequence(name, first, 4, input_mv);
        clocks(2);
    endtask

    // -------------------------------------------------------------------------
    // TEST released in each state
    // -------------------------------------------------------------------------
    // In RUN the release comes after one or two sampled edges, before the
    // state has left RUN; elsewhere in the first or second clock of the state.
    task automatic release_in(input state_t state, input int clock);
        string   name;
        realtime release_edge;
        int      sampled;
        state_t  shown;

        name = $sformatf("TEST release in %s, clock %0d", state.name(), clock + 1);
        clocks(4);
        clear_edges();
        test = 1'b1;
        sampled = 0;
        do begin
            to_quarter();
            sampled++;
        end while (state == RUN ? sampled <= clock : !(expected == state && expected_clocks == clock));
        shown = observed();
        check(shows(state), $sformatf("%s: outputs read as %s before the release", name, shown.name()));

        release_edge = next_rise();
        test = 1'b0;
        wait_until(release_edge + 4.5 * PERIOD + HALF / 2.0);
        check_run(name);
        check(near(chop_rise, release_edge + 4.5 * PERIOD),
              $sformatf("%s: chop_en rose at %s, expected %s", name, us(chop_rise), us(release_edge + 4.5 * PERIOD)));
        if (step_edges > 0)
            check(near(step_fall, release_edge + 2.5 * PERIOD) && step_fall < chop_rise,
                  $sformatf("%s: step_on fell at %s, expected %s, before chop_en rose", name, us(step_fall),
                            us(release_edge + 2.5 * PERIOD)));
        clocks(3);
        check_run($sformatf("%s, 3 clocks on", name));
    endtask

    // -------------------------------------------------------------------------
    // Reset in each state
    // -------------------------------------------------------------------------
    // RST_N falls in the middle of the CLK-high phase, so that a return to RUN
    // that waited for an edge would be seen. TEST stays high through the reset
    // and the whole sequence must run again after the release. EXIT is reached
    // by a release in READ_OFF, and TEST is raised again in its first clock.
    task automatic reset_in(input state_t state);
        string   name;
        realtime first;

        name = $sformatf("reset in %s", state.name());
        clocks(4);
        test = 1'b1;
        if (state == EXIT) begin
            while (expected != READ_OFF) to_quarter();
            test = 1'b0;
            while (expected != EXIT) to_quarter();
            test = 1'b1;
        end
        while (!(expected == state && (state == RUN || expected_clocks == 0))) to_quarter();
        @(posedge clk);
        #(HALF / 2.0);
        rst_n = 1'b0;
        #1;
        check_run($sformatf("%s, 1 ns after RST_N fell", name));
        clocks(2);
        check_run($sformatf("%s, 2 clocks in reset", name));

        clear_edges();
        clear_readings();
        rst_n = 1'b1;
        first = next_rise();
        finish_sequence($sformatf("%s, sequence after release", name), first, 2, 1000.0 * inp);
        clocks(2);
    endtask

    // -------------------------------------------------------------------------
    // TEST pulses shorter than a clock
    // -------------------------------------------------------------------------
    // A pulse between two rising edges is never sampled and is ignored. A
    // pulse across one rising edge is a TEST of one clock: one clock of HOLD
    // and two of EXIT (chop_en low for exactly three clocks, no flag, no
    // step), then RUN.
    task automatic short_pulses();
        realtime first;

        clocks(4);
        clear_edges();
        @(posedge clk);
        #10000;
        test = 1'b1;
        #35000;
        test = 1'b0;
        clocks(6);
        check(chop_edges == 0 && step_edges == 0 && off_edges == 0 && on_edges == 0,
              $sformatf("35 us pulse between rising edges: edges chop_en %0d step_on %0d READ_OFF %0d READ_ON %0d, expected none",
                        chop_edges, step_edges, off_edges, on_edges));
        check_run("35 us pulse between rising edges, 6 clocks on");

        clear_edges();
        @(negedge clk);
        #10000;
        first = $realtime + 15000.0;
        test = 1'b1;
        #30000;
        test = 1'b0;
        clocks(8);
        check(chop_edges == 2 && near(chop_fall, first + 2.5 * PERIOD) && near(chop_rise, first + 5.5 * PERIOD),
              $sformatf("30 us pulse across a rising edge: chop_en fell at %s and rose at %s (%0d edges), expected %s and %s",
                        us(chop_fall), us(chop_rise), chop_edges, us(first + 2.5 * PERIOD), us(first + 5.5 * PERIOD)));
        check(step_edges == 0 && off_edges == 0 && on_edges == 0,
              $sformatf("30 us pulse across a rising edge: edges step_on %0d READ_OFF %0d READ_ON %0d, expected none",
                        step_edges, off_edges, on_edges));
        check_run("30 us pulse across a rising edge, 8 clocks on");
    endtask

    // -------------------------------------------------------------------------
    // TEST raised again in EXIT
    // -------------------------------------------------------------------------
    // TEST low across one rising edge in READ_ON. EXIT still runs its two
    // clocks, RUN chops for one clock, and a whole sequence follows.
    task automatic test_in_exit();
        string   name;
        realtime release_edge;

        name = "TEST raised again in EXIT";
        clocks(4);
        clear_edges();
        test = 1'b1;
        while (expected != READ_ON) to_quarter();
        release_edge = next_rise();
        test = 1'b0;
        to_quarter();
        test = 1'b1;
        wait_until(release_edge + 8.0 * PERIOD + HALF / 2.0);

        check(near(on_fall, release_edge + 2.0 * PERIOD),
              $sformatf("%s: READ_ON fell at %s, expected %s", name, us(on_fall), us(release_edge + 2.0 * PERIOD)));
        check(near(step_fall, release_edge + 2.5 * PERIOD),
              $sformatf("%s: step_on fell at %s, expected %s", name, us(step_fall), us(release_edge + 2.5 * PERIOD)));
        check(near(chop_rise, release_edge + 4.5 * PERIOD) && near(chop_fall, release_edge + 5.5 * PERIOD),
              $sformatf("%s: chop_en rose at %s and fell at %s, expected %s and %s", name, us(chop_rise),
                        us(chop_fall), us(release_edge + 4.5 * PERIOD), us(release_edge + 5.5 * PERIOD)));
        check(near(off_rise, release_edge + 7.0 * PERIOD),
              $sformatf("%s: READ_OFF rose at %s, expected %s", name, us(off_rise), us(release_edge + 7.0 * PERIOD)));

        test = 1'b0;
        clocks(8);
        check_run($sformatf("%s, 8 clocks after the release", name));
    endtask

    // -------------------------------------------------------------------------
    // Run
    // -------------------------------------------------------------------------
    // Checks and failures per part, counting the monitors that ran meanwhile
    int part_checks   = 0;
    int part_failures = 0;

    function automatic void part_done(input string name);
        $display("NOTE %s: %0d checks, %0d failed", name, checks - part_checks, failures - part_failures);
        part_checks   = checks;
        part_failures = failures;
    endfunction

    initial begin
        state_t state;

        clocks(2);
        rst_n = 1'b1;
        clocks(2);
        scoring = 1'b1;
        check_run("after the first reset");

        run_sequence(0.0);
        run_sequence(50.0);
        part_done("whole sequences");

        inp = 0.025;
        state = RUN;
        repeat (5) begin
            for (int clock = 0; clock < 2; clock++) release_in(state, clock);
            state = state.next();
        end
        part_done("TEST releases");

        test_in_exit();
        part_done("TEST again in EXIT");

        state = RUN;
        repeat (6) begin
            reset_in(state);
            state = state.next();
        end
        part_done("resets");

        short_pulses();
        part_done("short TEST pulses");

        scoring = 1'b0;
        $display("checks run: %0d, failed: %0d", checks, failures);
        $finish;
    end

    initial begin
        repeat (MAX_CLOCKS) @(posedge clk);
        $display("FAIL at %0.3f us: bench did not finish in %0d clocks", $realtime / 1000.0, MAX_CLOCKS);
        $fatal(1, "bench did not finish");
    end

endmodule
