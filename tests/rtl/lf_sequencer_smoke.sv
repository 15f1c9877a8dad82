// Sequencer smoke test
`timescale 1ns/1ps

module lf_sequencer_smoke;

    localparam real PERIOD = 6250.0;

    logic clk_ref = 1'b0;
    logic rst_n   = 1'b1;
    logic sleep   = 1'b0;
    logic hold_n, sr_on, pump_en, ready;
    wire  hold = ~hold_n;
    int   failures = 0;

    lf_sequencer dut (.*);

    always #(PERIOD / 2) clk_ref = ~clk_ref;

    task automatic check(input string what, input logic condition);
        if (condition !== 1'b1) begin
            failures++;
            $display("FAIL %s at %.0f ns: phase %b hold %b sr_on %b pump_en %b ready %b",
                     what, $realtime, dut.phase, hold, sr_on, pump_en, ready);
        end else begin
            $display("ok   %s", what);
        end
    endtask

    // Flag unknown outputs
    // Reduce with XOR because $isunknown on a concatenation can return 1 for
    // known bits in this Icarus.
    function automatic logic outputs_known();
        return (^{hold_n, sr_on, pump_en, ready}) !== 1'bx;
    endfunction

    // Record every phase change
    logic [1:0] seen [$];
    always @(dut.phase) seen.push_back(dut.phase);

    initial begin
        // Assert reset with a real falling edge
        #10 rst_n = 1'b0;
        #10;
        check("reset phase is HOLD", dut.phase == 2'b11);
        check("outputs known in reset", outputs_known());
        check("hold high in reset", hold == 1'b1 && sr_on == 1'b0 && pump_en == 1'b0 && ready == 1'b0);

        // Release reset and settle in TRACK
        #(PERIOD);
        rst_n = 1'b1;
        repeat (6) @(posedge clk_ref);
        #1;
        check("outputs known after reset", outputs_known());
        check("TRACK after reset", dut.phase == 2'b00 && ready && pump_en && !hold && sr_on);

        // Run one sleep and wake cycle
        seen.delete();
        @(negedge clk_ref) sleep = 1'b1;
        #1;
        check("raw sleep gates pump", pump_en == 1'b0);
        repeat (6) @(posedge clk_ref);
        #1;
        check("HOLD while asleep", dut.phase == 2'b11 && hold && !ready);
        @(negedge clk_ref);
        #1;
        check("sr_on low in HOLD", sr_on == 1'b0);
        sleep = 1'b0;
        wait (dut.phase == 2'b10);
        #1;
        check("WAKE drops hold", !hold && !sr_on && !pump_en && !ready);
        @(negedge clk_ref);
        #1;
        check("sr_on rises inside WAKE", sr_on == 1'b1 && dut.phase == 2'b10);
        @(posedge clk_ref);
        #1;
        check("TRACK after WAKE", dut.phase == 2'b00 && ready && pump_en);
        check("Gray order TRACK PUMP_OFF HOLD WAKE TRACK",
              seen.size() == 4 && seen[0] == 2'b01 && seen[1] == 2'b11
              && seen[2] == 2'b10 && seen[3] == 2'b00);

        $display("failures = %0d", failures);
        if (failures != 0)
            $fatal(1, "sequencer smoke test failed");
        $finish;
    end

endmodule
