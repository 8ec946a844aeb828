// Access controller of the bro-bitline SRAM macro.
// Requests pass through latches that are transparent while clk is low, so the address,
// data and level enables (WREN, ASSIST, RSTART, RSEL) settle in the low phase, and WLEN
// is a latch-based clock gate that fires at the rising edge. SLEEPB falls at a rising edge
// that starts no access and rises as soon as the request latch sees sleep_req low. ready
// follows at the next rising edge, and an access starts only at an edge where ready was
// already high, so the macro gets at least one whole period of wake before its first WLEN.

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

    logic        we_latch;
    logic        lowv_latch;
    logic        wake_latch;
    logic        start_latch;
    logic [3:0]  addr_latch;
    logic [15:0] din_latch;
    logic        awake;

    // Request latches
    // wake_latch holds the inverse of sleep_req, so that every storage element resets to 0.
    always_latch begin
        if (!rst_n) begin
            we_latch    <= 1'b0;
            lowv_latch  <= 1'b0;
            wake_latch  <= 1'b0;
            start_latch <= 1'b0;
            addr_latch  <= '0;
            din_latch   <= '0;
        end else if (!clk) begin
            we_latch    <= we;
            lowv_latch  <= lowv;
            wake_latch  <= !sleep_req;
            start_latch <= en && ready;
            addr_latch  <= addr;
            din_latch   <= din;
        end
    end

    // Ready and sleep state
    // An access accepted together with sleep_req keeps the macro awake for its cycle, and
    // ready has already fallen, so the macro sleeps at the next rising edge.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ready <= 1'b0;
            awake <= 1'b0;
        end else begin
            ready <= wake_latch;
            awake <= wake_latch || start_latch;
        end
    end

    // SLEEPB
    // awake only falls at a rising edge with wake_latch low, and the latch is closed for the
    // high phase, so SLEEPB falls cleanly there. It rises with wake_latch in the low phase,
    // which assumes that sleep_req, like every request, does not glitch there.
    assign SLEEPB = awake || wake_latch;

    // Macro inputs
    // start_latch is closed while clk is high, so WLEN is a clean gated clock. The level
    // enables change only in the low phase, and start_latch is low in sleep, so they are low.
    assign WLEN   = clk && start_latch;
    assign PRE    = SLEEPB && !WLEN;
    assign WREN   = start_latch && we_latch;
    assign ASSIST = start_latch && we_latch && lowv_latch;
    assign RSTART = start_latch && !we_latch;
    assign RSEL   = SLEEPB && lowv_latch;
    assign A      = SLEEPB ? addr_latch : 4'h0;
    assign D      = SLEEPB ? din_latch : 16'h0000;

endmodule
