// hb_sequencer

`timescale 1ns / 1ps

module hb_sequencer #(
    parameter int COMP_COUNT = 30,
    parameter int DRIVE_COUNT = 50
) (
    input  logic clk,
    input  logic pd,
    input  logic reset_n,
    output logic bias_en,
    output logic comp_en,
    output logic drv_en,
    output logic pd_n,
    output logic clk_run,
    output logic ready
);

    logic clear_n;
    logic clock_enable;
    logic gated_clk;
    logic [1:0] release_sync;
    logic [5:0] count;
    logic done;

    // asynchronous clear from the pin and the monitor
    assign clear_n = reset_n & ~pd;

    // gate the clock while powered down and once awake
    always_latch begin
        if (!clk) clock_enable = clear_n & ~done;
    end

    assign gated_clk = clk & clock_enable;

    // request the pad clock only while waking
    assign clk_run = clear_n & ~done;

    // tell the chip that the bridge runs, so it knows when the pad clock is needed
    assign ready = drv_en;

    // synchronise the release
    always_ff @(posedge gated_clk or negedge clear_n) begin
        if (!clear_n) release_sync <= 2'b00;
        else release_sync <= {release_sync[0], 1'b1};
    end

    // count the wake-up steps
    always_ff @(posedge gated_clk or negedge clear_n) begin
        if (!clear_n) begin
            count <= '0;
            done <= 1'b0;
        end else if (release_sync[1] && !done) begin
            count <= count + 6'd1;
            if (count == 6'(DRIVE_COUNT)) done <= 1'b1;
        end
    end

    // enables in their fixed order
    always_ff @(posedge gated_clk or negedge clear_n) begin
        if (!clear_n) begin
            bias_en <= 1'b0;
            comp_en <= 1'b0;
            drv_en <= 1'b0;
            pd_n <= 1'b0;
        end else if (release_sync[1]) begin
            bias_en <= 1'b1;
            if (count == 6'(COMP_COUNT)) comp_en <= 1'b1;
            if (count == 6'(DRIVE_COUNT)) begin
                drv_en <= 1'b1;
                pd_n <= 1'b1;
            end
        end
    end

endmodule
