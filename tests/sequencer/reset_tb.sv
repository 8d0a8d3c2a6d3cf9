// Sequencer reset test

`timescale 1ns / 1ps

module reset_tb;

    logic clk = 1'b0;
    logic pd = 1'b0;
    logic reset_n = 1'b1;
    logic [5:0] outputs;
    logic idle_pd = 1'b0;
    logic [5:0] idle_outputs;
    bit clock_running = 1'b0;
    int unknown_outputs = 0;

    hb_sequencer dut (
        .clk(clk), .pd(pd), .reset_n(reset_n),
        .bias_en(outputs[5]), .comp_en(outputs[4]), .drv_en(outputs[3]), .pd_n(outputs[2]),
        .clk_run(outputs[1]), .ready(outputs[0])
    );

    // keep a second sequencer unclocked
    hb_sequencer idle_dut (
        .clk(1'b0), .pd(idle_pd), .reset_n(1'b1),
        .bias_en(idle_outputs[5]), .comp_en(idle_outputs[4]), .drv_en(idle_outputs[3]),
        .pd_n(idle_outputs[2]), .clk_run(idle_outputs[1]), .ready(idle_outputs[0])
    );

    always #50 if (clock_running) clk = ~clk;

    task automatic check(string when, logic [5:0] seen);
        int unknown = 0;
        for (int i = 0; i < 6; i++) if ($isunknown(seen[i])) unknown++;
        unknown_outputs += unknown;
        $display("seq_reset: %-30s bias_en comp_en drv_en pd_n clk_run ready %b %b %b %b %b %b, %0d unknown",
                 when, seen[5], seen[4], seen[3], seen[2], seen[1], seen[0], unknown);
    endtask

    // stop if a case starts from the wrong state
    task automatic require(string state, logic [5:0] mask, logic [5:0] expected);
        if ((outputs & mask) !== expected) $fatal(1, "seq_reset: not %s, outputs %b", state, outputs);
    endtask

    // stop the run if it hangs
    initial begin
        #1ms;
        $fatal(1, "seq_reset: time-out");
    end

    initial begin
        // assert PD with no clock ever
        #20 idle_pd = 1'b1;
        #1 check("PD, clock never run", idle_outputs);
        #500 check("PD held, clock never run", idle_outputs);

        // assert reset with no clock ever
        reset_n = 1'b0;
        #1 check("reset, clock never run", outputs);
        #500 check("reset held, clock never run", outputs);

        // assert PD mid-count, between edges
        reset_n = 1'b1;
        clock_running = 1'b1;
        #2025 require("mid-count", 6'b101001, 6'b100000);
        pd = 1'b1;
        #1 check("PD mid-count", outputs);
        #1000 check("PD held, clock running", outputs);

        // wake fully, then clear
        pd = 1'b0;
        #6000 require("awake", 6'b001001, 6'b001001);
        check("awake", outputs);
        clock_running = 1'b0;
        #230 pd = 1'b1;
        #1 check("PD when awake, clock stopped", outputs);
        pd = 1'b0;
        clock_running = 1'b1;
        #3500 require("mid-count", 6'b101001, 6'b100000);
        reset_n = 1'b0;
        #1 check("reset mid-count", outputs);
        reset_n = 1'b1;
        #6000 require("awake", 6'b001001, 6'b001001);
        reset_n = 1'b0;
        #1 check("reset when awake", outputs);

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
