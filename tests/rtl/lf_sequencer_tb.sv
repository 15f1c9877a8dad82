// Sequencer testbench against a phase model
`timescale 1ns/1ps

module lf_sequencer_tb;

    localparam real PERIOD = 6250.0;
    localparam real HALF = PERIOD / 2;
    localparam real SETTLE = 0.5;
    localparam int SEED = 7;
    localparam int RANDOM_CYCLES = 3000;
    localparam int REZERO_RANDOM_CYCLES = 4000;
    localparam int TRACK_CYCLES = 16;
    localparam int PASS_CYCLES = 4;
    localparam int WAIT_CYCLES = 40;
    localparam int MAX_CYCLES = 40000;
    localparam int MESSAGES = 40;

    // Gray-coded phases
    localparam logic [1:0] TRACK    = 2'b00;
    localparam logic [1:0] PUMP_OFF = 2'b01;
    localparam logic [1:0] HOLD     = 2'b11;
    localparam logic [1:0] WAKE     = 2'b10;

    // Output bits, as packed below
    localparam int READY   = 0;
    localparam int PUMP_EN = 1;
    localparam int SR_ON   = 2;
    localparam int HOLD_N  = 3;

    logic clk_ref = 1'b0;
    logic rst_n   = 1'b1;
    logic sleep   = 1'b0;
    logic rezero  = 1'b0;
    logic hold_n, sr_on, pump_en, ready;

    lf_sequencer dut (.*);

    int model_errors = 0;
    int order_errors = 0;
    int edge_errors = 0;
    int wait_errors = 0;
    int pass_errors = 0;
    int unknown_outputs = 0;
    int messages = 0;
    integer seed = SEED;

    // Times of the last stimulus of each kind
    // Every stimulus stamps its time before it drives the pin, so an output
    // edge in the same time step can be traced to its cause without a race.
    realtime rise_time = -1.0e9;
    realtime fall_time = -1.0e9;
    realtime sleep_time = -1.0e9;
    realtime reset_time = -1.0e9;
    realtime edge_origin = 0.0;
    logic    clock_running = 1'b1;
    logic    armed = 1'b0;
    int      resets = 0;
    int      stops = 0;

    function automatic string phase_name(input logic [1:0] phase);
        case (phase)
            TRACK:    return "TRACK";
            PUMP_OFF: return "PUMP_OFF";
            HOLD:     return "HOLD";
            WAKE:     return "WAKE";
            default:  return "unknown";
        endcase
    endfunction

    function automatic int failures();
        return model_errors + order_errors + edge_errors + wait_errors + pass_errors;
    endfunction

    task automatic note(input string text);
        messages++;
        if (messages <= MESSAGES)
            $display("FAIL %0.1f ns: %s", $realtime, text);
        else if (messages == MESSAGES + 1)
            $display("further failure messages are suppressed");
    endtask

    // Run the reference clock
    // A stopped clock resumes with an edge at the moment it is restarted.
    always begin
        #(HALF);
        if (!clock_running)
            wait (clock_running);
        if (clk_ref)
            fall_time = $realtime;
        else
            rise_time = $realtime;
        clk_ref = ~clk_ref;
    end

    // Stop the run at a fixed cycle count
    initial begin
        #(MAX_CYCLES * PERIOD);
        $fatal(1, "testbench did not finish within %0d cycles", MAX_CYCLES);
    end

    // Phase model
    // The sleep and rezero levels at one rising edge decide the phase two
    // edges later. HOLD lasts at least two whole cycles, and the cycle in
    // which reset is released does not count, because it can be short. With
    // rezero seen, TRACK ends after 16 whole cycles in a re-zero pass.
    logic [1:0] model_phase;
    logic [1:0] sleep_seen;
    logic [1:0] rezero_seen;
    int         hold_cycles;
    int         track_cycles;
    logic       model_sr_on;
    int         holds = 0;
    int         passes = 0;

    // Kill and pass model
    // Sleep cuts the pump and ready at once, and they return on the second
    // rising edge with sleep low. ready rises only with the pump in TRACK. A
    // re-zero pass that begins with ready high keeps it high until TRACK
    // returns, unless sleep comes first.
    logic [1:0] model_kill;
    logic       model_pass;
    logic       ready_before;

    always @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            model_phase  = HOLD;
            sleep_seen   = 2'b00;
            rezero_seen  = 2'b00;
            hold_cycles  = -1;
            track_cycles = 0;
            model_kill   = 2'b11;
            model_pass   = 1'b0;
        end else begin
            ready_before = !sleep && model_phase == TRACK && !model_kill[1];
            case (model_phase)
                TRACK: begin
                    track_cycles++;
                    if (sleep_seen[1]) begin
                        model_phase = PUMP_OFF;
                    end else if (rezero_seen[1] && track_cycles >= TRACK_CYCLES) begin
                        model_phase = PUMP_OFF;
                        model_pass = ready_before;
                        passes++;
                    end
                end
                PUMP_OFF: begin
                    model_phase = HOLD;
                    hold_cycles = 0;
                    holds++;
                end
                HOLD: begin
                    hold_cycles++;
                    if (hold_cycles >= 2 && !sleep_seen[1])
                        model_phase = WAKE;
                end
                WAKE: begin
                    model_phase = TRACK;
                    track_cycles = 0;
                    model_pass = 1'b0;
                end
            endcase
            sleep_seen = {sleep_seen[0], sleep};
            rezero_seen = {rezero_seen[0], rezero};
            model_kill = sleep ? 2'b11 : {model_kill[0], 1'b0};
        end
    end

    always @(posedge sleep) begin
        model_kill = 2'b11;
        model_pass = 1'b0;
    end

    always @(negedge clk_ref or negedge rst_n)
        model_sr_on = rst_n && model_phase != HOLD;

    wire model_hold_n  = model_phase != HOLD;
    wire model_pump_en = model_phase == TRACK && !model_kill[1] && !sleep;
    wire model_ready   = !sleep && (model_phase == TRACK ? !model_kill[1] : model_pass);

    // Compare with the model after every stimulus
    realtime checked_at = -1.0e9;
    realtime ready_rise = -1.0e9;
    realtime pump_rise = -1.0e9;

    task automatic check_state();
        logic [3:0] seen;
        logic [3:0] expected;
        string      names [4];
        realtime    event_time;

        if ($realtime == checked_at)
            return;
        checked_at = $realtime;
        event_time = $realtime - SETTLE;
        names = '{"ready", "pump_en", "sr_on", "hold_n"};
        seen = {hold_n, sr_on, pump_en, ready};
        expected = {model_hold_n, model_sr_on, model_pump_en, model_ready};

        // Count unknown bits apart from wrong ones
        for (int index = 0; index < 4; index++) begin
            if (seen[index] !== 1'b0 && seen[index] !== 1'b1) begin
                unknown_outputs++;
                note($sformatf("%s is %b in %s", names[index], seen[index], phase_name(model_phase)));
            end else if (seen[index] !== expected[index]) begin
                model_errors++;
                note($sformatf("%s is %b in %s, the model has %b", names[index], seen[index],
                               phase_name(model_phase), expected[index]));
            end
        end
        if (dut.phase !== model_phase) begin
            model_errors++;
            note($sformatf("phase is %s, the model has %s", phase_name(dut.phase), phase_name(model_phase)));
        end

        // Check the pump enable against sleep and ready
        if (sleep === 1'b1 && pump_en === 1'b1) begin
            order_errors++;
            note("pump_en high while sleep is high");
        end
        if (pump_en === 1'b1 && ready !== 1'b1) begin
            order_errors++;
            note("pump_en high while ready is low");
        end
        if (model_phase != TRACK && pump_en === 1'b1) begin
            order_errors++;
            note($sformatf("pump_en high in %s", phase_name(model_phase)));
        end
        if (model_phase != TRACK && !model_pass && ready === 1'b1) begin
            order_errors++;
            note($sformatf("ready high in %s outside a re-zero pass", phase_name(model_phase)));
        end
        if (ready_rise == event_time && pump_rise != event_time) begin
            order_errors++;
            note($sformatf("ready rose without pump_en rising with it (sleep %b)", sleep));
        end
    endtask

    always @(clk_ref or sleep or rst_n or rezero)
        if (armed)
            fork
                begin
                    #(SETTLE);
                    check_state();
                end
            join_none

    // Trace every output edge to its cause
    // Every output holds each level for at least one cycle. hold_n, ready and
    // pump_en change only on a rising clock edge and sr_on only on a falling
    // one, and reset clears them all at once. The one exception is a fall of
    // pump_en or ready with raw sleep, which cuts the pump at any time. Such a
    // fall may end a high level early, but every rise comes on a rising edge
    // and at least a cycle after the previous edge.
    realtime changed_at [4] = '{-1.0e9, -1.0e9, -1.0e9, -1.0e9};

    task automatic output_edge(input int index, input string name, input logic level);
        realtime now;
        logic    from_reset, from_sleep, from_clock;

        if (!armed)
            return;
        now = $realtime;
        from_reset = now == reset_time;
        from_sleep = (index == PUMP_EN || index == READY) && now == sleep_time && level === 1'b0;
        from_clock = index == SR_ON ? now == fall_time : now == rise_time;

        if (!from_reset && !from_sleep && !from_clock) begin
            edge_errors++;
            note($sformatf("%s changed to %b with no clock edge", name, level));
        end else if (!from_reset && !from_sleep && now - changed_at[index] < PERIOD) begin
            edge_errors++;
            note($sformatf("%s changed to %b %0.1f ns after its last edge", name, level, now - changed_at[index]));
        end
        if (index == READY && level === 1'b1)
            ready_rise = now;
        if (index == PUMP_EN && level === 1'b1)
            pump_rise = now;
        changed_at[index] = now;
    endtask

    always @(ready)   output_edge(READY, "ready", ready);
    always @(pump_en) output_edge(PUMP_EN, "pump_en", pump_en);
    always @(sr_on)   output_edge(SR_ON, "sr_on", sr_on);
    always @(hold_n)  output_edge(HOLD_N, "hold_n", hold_n);

    // Check Gray steps of the phase register
    logic [1:0] last_phase;

    always @(dut.phase) begin
        if (armed && $realtime != reset_time && last_phase !== 2'bxx
            && (last_phase ^ dut.phase) !== 2'b01 && (last_phase ^ dut.phase) !== 2'b10) begin
            edge_errors++;
            note($sformatf("phase stepped from %b to %b", last_phase, dut.phase));
        end
        last_phase = dut.phase;
    end

    // Drive the inputs
    task automatic set_sleep(input logic level);
        sleep_time = $realtime;
        sleep = level;
    endtask

    task automatic set_rezero(input logic level);
        rezero = level;
    endtask

    task automatic set_reset(input logic level);
        if (!level) begin
            reset_time = $realtime;
            resets++;
        end
        rst_n = level;
    endtask

    task automatic stop_clock();
        stops++;
        clock_running = 1'b0;
    endtask

    task automatic start_clock();
        edge_origin = $realtime;
        clock_running = 1'b1;
    endtask

    // Wait until a time clear of every clock edge
    // Icarus has no metastability, so a stimulus on a clock edge would only
    // race the model against the RTL. Stimuli are kept 1 ns or more away.
    task automatic pause_until(input realtime target);
        longint position;

        position = longint'(target - edge_origin);
        if (position % longint'(HALF) == 0)
            target += 1.0;
        if (target > $realtime)
            #(target - $realtime);
    endtask

    task automatic after_rise(input realtime offset);
        pause_until(rise_time + offset);
    endtask

    task automatic next_rise();
        @(posedge clk_ref);
        #(SETTLE);
    endtask

    task automatic wait_phase(input logic [1:0] phase);
        int cycles;

        cycles = 0;
        do begin
            next_rise();
            cycles++;
        end while (model_phase != phase && cycles < WAIT_CYCLES);
        if (model_phase != phase) begin
            wait_errors++;
            note($sformatf("the model did not reach %s", phase_name(phase)));
        end
    endtask

    // Return to steady TRACK with sleep and rezero low
    task automatic settle();
        int cycles;

        if (!rst_n)
            set_reset(1'b1);
        if (!clock_running)
            start_clock();
        if (sleep || rezero) begin
            next_rise();
            after_rise(1000);
            set_sleep(1'b0);
            set_rezero(1'b0);
        end
        cycles = 0;
        do begin
            next_rise();
            cycles++;
        end while (!(model_phase == TRACK && sleep_seen == 2'b00 && rezero_seen == 2'b00)
                   && cycles < WAIT_CYCLES);
        if (model_phase != TRACK) begin
            wait_errors++;
            note("the model did not return to TRACK");
        end
        next_rise();
    endtask

    // Reach a phase with sleep low
    // A sleep pulse across one rising edge starts one pass through the
    // phases, and sleep is low again before PUMP_OFF.
    task automatic reach(input logic [1:0] phase);
        wait_phase(TRACK);
        if (phase != TRACK) begin
            after_rise(5000);
            set_sleep(1'b1);
            next_rise();
            after_rise(1000);
            set_sleep(1'b0);
            wait_phase(phase);
        end
    endtask

    // Reach a phase of a re-zero pass
    // In TRACK this is the last cycle before the pass, in which the counter
    // has reached its end and the pass begins at the next rising edge.
    task automatic reach_pass(input logic [1:0] phase);
        int   cycles;
        logic found;

        wait_phase(TRACK);
        after_rise(1000);
        set_rezero(1'b1);
        cycles = 0;
        do begin
            next_rise();
            cycles++;
            if (phase == TRACK)
                found = model_phase == TRACK && track_cycles == TRACK_CYCLES - 1 && rezero_seen[1];
            else
                found = model_phase == phase && model_pass;
        end while (!found && cycles < WAIT_CYCLES);
        if (!found) begin
            wait_errors++;
            note($sformatf("no re-zero pass reached %s", phase_name(phase)));
        end
    endtask

    // Reach a phase with or without a re-zero pass
    task automatic enter(input logic in_pass, input logic [1:0] phase);
        if (in_pass)
            reach_pass(phase);
        else
            reach(phase);
    endtask

    function automatic string place(input logic in_pass, input logic [1:0] phase);
        if (!in_pass)
            return phase_name(phase);
        if (phase == TRACK)
            return "the last TRACK cycle before a re-zero pass";
        return $sformatf("%s of a re-zero pass", phase_name(phase));
    endfunction

    // Reach WAKE with sleep high
    // Sleep drops for one cycle once HOLD has lasted two, which releases
    // HOLD, and is high again before WAKE begins.
    task automatic reach_wake_asleep(input realtime offset);
        wait_phase(TRACK);
        after_rise(1000);
        set_sleep(1'b1);
        wait_phase(HOLD);
        repeat (2) next_rise();
        after_rise(offset);
        set_sleep(1'b0);
        next_rise();
        after_rise(offset);
        set_sleep(1'b1);
        wait_phase(WAKE);
        if (!sleep) begin
            wait_errors++;
            note("sleep is low in WAKE");
        end
    endtask

    // Report each group
    int failures_before;
    int unknown_before;

    task automatic begin_group(input string name);
        failures_before = failures();
        unknown_before = unknown_outputs;
        $display("%s", name);
    endtask

    task automatic end_group(input string name);
        $display("  %s: %0d failures, %0d unknown output bits", name,
                 failures() - failures_before, unknown_outputs - unknown_before);
    endtask

    // Drive random rezero, sleep, reset and clock stops
    // Each cycle draws a choice below scale, and each kind of event takes the
    // choices below its bound, in the order of the bounds.
    task automatic drive_random(input int cycles, input int scale, input int rezero_below,
                                input int sleep_below, input int pulse_below, input int reset_below,
                                input int stop_below);
        int      choice;
        realtime offset;

        for (int cycle = 0; cycle < cycles; cycle++) begin
            next_rise();
            choice = $urandom(seed) % scale;
            offset = 1 + $urandom(seed) % 6248;
            after_rise(offset);
            if (choice < rezero_below) begin
                set_rezero(!rezero);
            end else if (choice < sleep_below) begin
                set_sleep(!sleep);
            end else if (choice < pulse_below) begin
                set_sleep(!sleep);
                pause_until($realtime + 1 + $urandom(seed) % 6200);
                set_sleep(!sleep);
            end else if (choice < reset_below) begin
                set_reset(1'b0);
                pause_until($realtime + 1 + $urandom(seed) % 12500);
                set_reset(1'b1);
            end else if (choice < stop_below) begin
                stop_clock();
                pause_until($realtime + PERIOD + $urandom(seed) % 12500);
                if ($urandom(seed) % 2)
                    set_sleep(!sleep);
                pause_until($realtime + 1 + $urandom(seed) % 6250);
                start_clock();
            end
        end
    endtask

    logic [1:0] phases [4] = '{TRACK, PUMP_OFF, HOLD, WAKE};
    real        offsets [4] = '{10.0, 2000.0, 3200.0, 6240.0};
    real        pulse_offsets [4] = '{10.0, 3000.0, 3200.0, 6100.0};
    real        pulse_widths [4] = '{40.0, 900.0, 3100.0, 6200.0};
    real        reset_offsets [4] = '{700.0, 2000.0, 4000.0, 6000.0};

    initial begin
        int         cycles;
        string      group;
        logic [7:0] sequence_seen;

        // Reset from power-up
        begin_group("reset from power-up");
        #10;
        armed = 1'b1;
        set_reset(1'b0);
        repeat (2) next_rise();
        after_rise(1000);
        set_reset(1'b1);
        repeat (10) next_rise();
        end_group("reset from power-up");

        // Assert sleep in every phase, and in every phase of a re-zero pass
        for (int in_pass = 0; in_pass < 2; in_pass++)
            foreach (phases[phase_index]) begin
                group = $sformatf("sleep asserted in %s", place(in_pass, phases[phase_index]));
                begin_group(group);
                for (int cycle = 0; cycle < (phases[phase_index] == HOLD ? 2 : 1); cycle++)
                    foreach (offsets[offset_index]) begin
                        settle();
                        enter(in_pass, phases[phase_index]);
                        repeat (cycle) next_rise();
                        after_rise(offsets[offset_index]);
                        set_sleep(1'b1);
                        repeat (8) next_rise();
                        after_rise(1500);
                        set_sleep(1'b0);
                    end
                end_group(group);
            end

        // Release sleep in every phase
        begin_group("sleep released in TRACK");
        foreach (offsets[offset_index]) begin
            settle();
            after_rise(100);
            set_sleep(1'b1);
            next_rise();
            after_rise(offsets[offset_index]);
            set_sleep(1'b0);
        end
        end_group("sleep released in TRACK");

        begin_group("sleep released in PUMP_OFF");
        foreach (offsets[offset_index]) begin
            settle();
            after_rise(1000);
            set_sleep(1'b1);
            wait_phase(PUMP_OFF);
            after_rise(offsets[offset_index]);
            set_sleep(1'b0);
        end
        end_group("sleep released in PUMP_OFF");

        begin_group("sleep released in HOLD");
        for (int extra = 0; extra < 4; extra += 3)
            foreach (offsets[offset_index]) begin
                settle();
                after_rise(1000);
                set_sleep(1'b1);
                wait_phase(HOLD);
                repeat (extra) next_rise();
                after_rise(offsets[offset_index]);
                set_sleep(1'b0);
            end
        end_group("sleep released in HOLD");

        begin_group("sleep released in WAKE");
        foreach (offsets[offset_index]) begin
            settle();
            reach_wake_asleep(1500);
            after_rise(offsets[offset_index]);
            set_sleep(1'b0);
        end
        end_group("sleep released in WAKE");

        // Pulse sleep for less than a cycle
        for (int in_pass = 0; in_pass < 2; in_pass++)
            foreach (phases[phase_index]) begin
                group = $sformatf("short sleep pulses in %s", place(in_pass, phases[phase_index]));
                begin_group(group);
                foreach (pulse_offsets[offset_index])
                    foreach (pulse_widths[width_index]) begin
                        settle();
                        enter(in_pass, phases[phase_index]);
                        after_rise(pulse_offsets[offset_index]);
                        set_sleep(1'b1);
                        pause_until($realtime + pulse_widths[width_index]);
                        set_sleep(1'b0);
                        if (in_pass)
                            repeat (8) next_rise();
                    end
                end_group(group);
            end

        // Stop the clock in every phase
        // The clock stops high or low, and sleep rises while it is stopped.
        // pump_en must fall with raw sleep although no edge comes.
        for (int in_pass = 0; in_pass < 2; in_pass++)
            foreach (phases[phase_index]) begin
                group = $sformatf("clock stopped in %s", place(in_pass, phases[phase_index]));
                begin_group(group);
                for (int level = 0; level < 2; level++)
                    for (int release_stopped = 0; release_stopped < 2; release_stopped++) begin
                        settle();
                        enter(in_pass, phases[phase_index]);
                        if (level == 0)
                            @(negedge clk_ref);
                        #100;
                        stop_clock();
                        #(2 * PERIOD);
                        set_sleep(1'b1);
                        #(3 * PERIOD);
                        if (pump_en !== 1'b0 || ready !== 1'b0) begin
                            order_errors++;
                            note("pump_en or ready stays high with sleep high and the clock stopped");
                        end
                        if (release_stopped) begin
                            set_sleep(1'b0);
                            #(2 * PERIOD);
                        end
                        start_clock();
                        repeat (10) next_rise();
                    end
                end_group(group);
            end

        // Assert reset in every phase
        for (int in_pass = 0; in_pass < 2; in_pass++)
            foreach (phases[phase_index]) begin
                group = $sformatf("reset in %s", place(in_pass, phases[phase_index]));
                begin_group(group);
                for (int asleep = 0; asleep < 2; asleep++)
                    foreach (reset_offsets[offset_index]) begin
                        settle();
                        enter(in_pass, phases[phase_index]);
                        after_rise(reset_offsets[offset_index]);
                        set_reset(1'b0);
                        if (asleep) begin
                            #100;
                            set_sleep(1'b1);
                        end
                        pause_until($realtime + (offset_index % 2 ? 2 * PERIOD + 150.0 : 300.0));
                        set_reset(1'b1);
                        repeat (6) next_rise();
                    end

                // Reset with the clock stopped
                settle();
                enter(in_pass, phases[phase_index]);
                after_rise(2000);
                stop_clock();
                #(PERIOD);
                set_reset(1'b0);
                #(PERIOD);
                set_reset(1'b1);
                #(PERIOD);
                start_clock();
                repeat (8) next_rise();
                end_group(group);
            end

        // Drop rezero in every phase of a re-zero pass
        // The pass runs to its end, and TRACK then lasts.
        foreach (phases[phase_index]) begin
            group = $sformatf("rezero dropped in %s", place(1'b1, phases[phase_index]));
            begin_group(group);
            foreach (offsets[offset_index]) begin
                settle();
                reach_pass(phases[phase_index]);
                after_rise(offsets[offset_index]);
                set_rezero(1'b0);
                repeat (TRACK_CYCLES + 8) next_rise();
            end
            end_group(group);
        end

        // Raise rezero in every phase of a sleep pass
        // The first re-zero pass follows 16 cycles after TRACK returns.
        foreach (phases[phase_index]) begin
            group = $sformatf("rezero raised in %s", phase_name(phases[phase_index]));
            begin_group(group);
            foreach (offsets[offset_index]) begin
                settle();
                reach(phases[phase_index]);
                after_rise(offsets[offset_index]);
                set_rezero(1'b1);
                repeat (TRACK_CYCLES + 12) next_rise();
            end
            end_group(group);
        end

        // Time three re-zero passes with rezero held high
        // These checks read the outputs alone and not the model. Each pass
        // holds pump_en low for PUMP_OFF, two cycles of HOLD and WAKE, TRACK
        // lasts 16 cycles between passes, and ready stays high throughout.
        begin_group("re-zero passes with rezero held high");
        settle();
        after_rise(1000);
        set_rezero(1'b1);
        cycles = 0;
        do begin
            next_rise();
            cycles++;
        end while (pump_en === 1'b1 && cycles < WAIT_CYCLES);
        for (int pass = 0; pass < 3; pass++) begin
            sequence_seen = '0;
            cycles = 0;
            while (pump_en === 1'b0 && cycles < WAIT_CYCLES) begin
                if (cycles < PASS_CYCLES)
                    sequence_seen[2 * (PASS_CYCLES - 1 - cycles) +: 2] = dut.phase;
                if (ready !== 1'b1) begin
                    pass_errors++;
                    note($sformatf("ready is %b in cycle %0d of re-zero pass %0d", ready, cycles, pass));
                end
                cycles++;
                next_rise();
            end
            if (cycles != PASS_CYCLES || sequence_seen != {PUMP_OFF, HOLD, HOLD, WAKE}) begin
                pass_errors++;
                note($sformatf("re-zero pass %0d held the pump off for %0d cycles in phases %b", pass, cycles,
                               sequence_seen));
            end
            cycles = 0;
            while (pump_en === 1'b1 && cycles < WAIT_CYCLES) begin
                if (ready !== 1'b1) begin
                    pass_errors++;
                    note($sformatf("ready is %b in TRACK after re-zero pass %0d", ready, pass));
                end
                cycles++;
                next_rise();
            end
            if (cycles != TRACK_CYCLES) begin
                pass_errors++;
                note($sformatf("TRACK after re-zero pass %0d lasted %0d cycles", pass, cycles));
            end
        end
        end_group("re-zero passes with rezero held high");

        // Drive random sleep, reset and clock stops
        begin_group("random stimulus");
        settle();
        holds = 0;
        resets = 0;
        stops = 0;
        drive_random(RANDOM_CYCLES, 100, 0, 20, 26, 27, 28);
        settle();
        $display("  %0d cycles with %0d passes through HOLD, %0d resets and %0d clock stops",
                 RANDOM_CYCLES, holds, resets, stops);
        end_group("random stimulus");

        // Drive random rezero, sleep, reset and clock stops
        // Changes are rarer here, so that TRACK often lasts long enough for
        // a re-zero pass.
        begin_group("random stimulus with rezero");
        settle();
        holds = 0;
        passes = 0;
        resets = 0;
        stops = 0;
        drive_random(REZERO_RANDOM_CYCLES, 1000, 20, 35, 45, 48, 51);
        settle();
        $display("  %0d cycles with %0d passes through HOLD, %0d of them re-zero passes, %0d resets and %0d clock stops",
                 REZERO_RANDOM_CYCLES, holds, passes, resets, stops);
        end_group("random stimulus with rezero");

        $display("%0.0f reference cycles simulated", $realtime / PERIOD);
        $display("failure counts: %0d against the model, %0d in pump_en and ready order, %0d in edges, %0d in waits, %0d in re-zero passes",
                 model_errors, order_errors, edge_errors, wait_errors, pass_errors);
        $display("failures = %0d", failures());
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
