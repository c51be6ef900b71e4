// ----------------------------------------------------------------------------
// rantank_seq.sv                          Clock release and wake timeout
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module rantank_seq (
    input  logic       refclk,
    input  logic       en,
    input  logic       ready,
    input  logic [3:0] tcount,
    output logic       gate_en,
    output logic       timeout
);

    logic       reset_n;
    logic       ready_sync1;
    logic       ready_sync2;
    logic       reset_sync1;
    logic       reset_sync2;
    logic [4:0] count;

    // asynchronous reset
    // always_comb runs once at time zero after every process has started, so
    // an EN that is already low then, as d_cosim delivers it, still resets.
    always_comb reset_n = en;

    // READY synchroniser and gate
    // These leave reset with EN. READY is clamped low until bias-good, so a
    // first gated edge that races the reset release can only load 0.
    always_ff @(posedge refclk or negedge reset_n) begin
        if (!reset_n) begin
            ready_sync1 <= 1'b0;
            ready_sync2 <= 1'b0;
            gate_en     <= 1'b0;
        end else begin
            ready_sync1 <= ready;
            ready_sync2 <= ready_sync1;
            gate_en     <= ready_sync2 & ~timeout;
        end
    end

    // counter reset synchroniser
    always_ff @(posedge refclk or negedge reset_n) begin
        if (!reset_n) begin
            reset_sync1 <= 1'b0;
            reset_sync2 <= 1'b0;
        end else begin
            reset_sync1 <= 1'b1;
            reset_sync2 <= reset_sync1;
        end
    end

    // timeout counter
    // Counting starts at the third gated edge after EN or after a READY fall,
    // so the decision falls on the (TCOUNT + 4)th. A partial first edge that
    // the reset release misses moves it one edge later, which is still within
    // TCOUNT + 5 periods of EN.
    always_ff @(posedge refclk or negedge reset_n) begin
        if (!reset_n)
            count <= '0;
        else if (ready_sync2)
            count <= '0;
        else if (reset_sync2)
            count <= count + 5'd1;
    end

    always_ff @(posedge refclk or negedge reset_n) begin
        if (!reset_n)
            timeout <= 1'b0;
        else if (!ready_sync2 && tcount != 4'd0 && count == {1'b0, tcount} + 5'd1)
            timeout <= 1'b1;
    end

endmodule
