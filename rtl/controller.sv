// Access controller of the bro-bitline SRAM macro.
// Requests are taken through latches that are transparent while clk is low, so the
// address, data and the level enables (WREN, ASSIST, RSTART, RSEL) settle in the low
// phase and hold through the high phase. Only WLEN, a latch-based clock gate, and PRE,
// its complement, switch at the rising edge that starts an access. Sleep is entered at
// a rising edge and left at a falling edge, and in sleep every macro input is driven low.
// Reset leaves the macro asleep, so it keeps its data until the first wake.

`timescale 1ps/1ps

module controller (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic        we,
    input  logic [3:0]  addr,
    input  logic [15:0] din,
    input  logic        lowv,
    input  logic        sleep_req,
    output logic        ready,
    output logic [3:0]  A,
    output logic [15:0] D,
    output logic        WLEN,
    output logic        PRE,
    output logic        WREN,
    output logic        ASSIST,
    output logic        RSTART,
    output logic        RSEL,
    output logic        SLEEPB
);

    logic        en_latch;
    logic        we_latch;
    logic        lowv_latch;
    logic [3:0]  addr_latch;
    logic [15:0] din_latch;

    logic sleep_toggle;
    logic wake_toggle;
    logic asleep;
    logic awake;

    // Input latches
    always_latch begin
        if (!rst_n) begin
            en_latch   <= 1'b0;
            we_latch   <= 1'b0;
            lowv_latch <= 1'b0;
            addr_latch <= '0;
            din_latch  <= '0;
        end else if (!clk) begin
            en_latch   <= en;
            we_latch   <= we;
            lowv_latch <= lowv;
            addr_latch <= addr;
            din_latch  <= din;
        end
    end

    // Sleep state
    // Entry is decided at a rising edge and exit at a falling edge, so each edge owns one
    // toggle flop and the state is their XOR. Only one of them changes at a time.
    assign asleep = sleep_toggle ^ wake_toggle;
    assign awake  = ~asleep;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            sleep_toggle <= 1'b1;
        else if (awake && sleep_req && !en_latch)
            sleep_toggle <= ~sleep_toggle;
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            wake_toggle <= 1'b0;
        else if (asleep && !sleep_req)
            wake_toggle <= ~wake_toggle;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            ready <= 1'b0;
        else
            ready <= awake && !(sleep_req && !en_latch);
    end

    // Macro inputs
    // en_latch is closed while clk is high, and the sleep state only changes at a rising
    // edge when en_latch is low, so the gate below cannot glitch.
    assign WLEN   = clk & en_latch & awake;
    assign PRE    = awake & ~WLEN;
    assign WREN   = awake & en_latch & we_latch;
    assign ASSIST = awake & en_latch & we_latch & lowv_latch;
    assign RSTART = awake & en_latch & ~we_latch;
    assign RSEL   = awake & lowv_latch;
    assign A      = awake ? addr_latch : 4'h0;
    assign D      = awake ? din_latch : 16'h0000;
    assign SLEEPB = awake;

endmodule
