// Sleep and wake cases of the access controller, checked edge by edge
`timescale 1ps/1ps

module controller_tb;

    localparam int PERIOD = 10000;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        en = 1'b0;
    logic        we = 1'b0;
    logic [3:0]  addr = 4'h0;
    logic [15:0] din = 16'h0000;
    logic        lowv = 1'b1;
    logic        sleep_req = 1'b1;
    logic        ready;
    logic [3:0]  A;
    logic [15:0] D;
    logic        WLEN, PRE, WREN, ASSIST, RSTART, RSEL, SLEEPB;

    controller dut (.*);

    int errors = 0;
    time sleepb_rise;
    time sleepb_fall;
    time wlen_rise;
    time wlen_fall;
    time request_fall;
    int wlen_count = 0;

    always #(PERIOD / 2) clk = ~clk;

    always @(posedge SLEEPB) sleepb_rise = $time;
    always @(negedge SLEEPB) sleepb_fall = $time;
    always @(posedge WLEN) begin
        wlen_rise = $time;
        wlen_count++;
    end
    always @(negedge WLEN) wlen_fall = $time;
    always @(negedge sleep_req) request_fall = $time;

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            errors++;
            $display("FAIL at %0t: %s", $time, what);
        end
    endtask

    // Asleep means every macro input low
    always @(A, D, WLEN, PRE, WREN, ASSIST, RSTART, RSEL, SLEEPB) begin
        #1;
        if (rst_n === 1'b1 && SLEEPB === 1'b0)
            check({A, D, WLEN, PRE, WREN, ASSIST, RSTART, RSEL} === '0, "a macro input is high in sleep");
    end

    // SLEEPB never falls at an edge that starts an access, nor during one
    always @(negedge SLEEPB) begin
        if (rst_n === 1'b1) begin
            check(clk === 1'b1, "SLEEPB falls outside a rising edge");
            check(WLEN === 1'b0 && WREN === 1'b0 && RSTART === 1'b0, "SLEEPB falls during an access");
        end
    end

    // at least one whole period of wake before a WLEN
    always @(posedge WLEN) begin
        check(SLEEPB === 1'b1, "WLEN with SLEEPB low");
        check($time - sleepb_rise >= PERIOD, "less than a period from SLEEPB to WLEN");
    end

    // a user that holds en until it sees ready at a rising edge
    task automatic access(input bit write, input logic [3:0] row, input logic [15:0] data);
        en = 1'b1;
        we = write;
        addr = row;
        din = data;
        forever begin
            @(posedge clk);
            if (ready)
                break;
            #100;
        end
        #100 en = 1'b0;
        we = 1'b0;
    endtask

    task automatic next_edge(input int after_ps);
        @(posedge clk);
        #(after_ps);
    endtask

    initial begin
        rst_n = 1'b1;
        #1 rst_n = 1'b0;
        #200 rst_n = 1'b1;

        // reset leaves the macro asleep
        next_edge(100);
        check(SLEEPB === 1'b0 && ready === 1'b0, "awake after reset");

        // case 1: sleep_req falls just after a rising edge, and the read waits for ready
        sleep_req = 1'b0;
        access(1'b0, 4'h3, 16'h0000);
        check(sleepb_rise - request_fall == PERIOD / 2 - 100, "SLEEPB did not rise at the falling edge");
        check(wlen_rise - sleepb_rise == PERIOD / 2 + PERIOD, "first read not at the second rising edge after the wake");
        check(RSTART === 1'b1 && A === 4'h3, "first read lost its row");
        $display("case late_phase: request to SLEEPB %0d ps, SLEEPB to WLEN %0d ps, request to WLEN %0d ps",
                 sleepb_rise - request_fall, wlen_rise - sleepb_rise, wlen_rise - request_fall);

        // case 2: a write that comes together with sleep_req is done, then the macro sleeps
        next_edge(100);
        access(1'b1, 4'h5, 16'h5555);
        sleep_req = 1'b1;
        check(WLEN === 1'b1 && WREN === 1'b1 && SLEEPB === 1'b1, "write with sleep_req not started");
        @(negedge WLEN);
        check(D === 16'h5555 && A === 4'h5 && SLEEPB === 1'b1, "write cut short by sleep");
        @(negedge SLEEPB);
        check($time - wlen_rise == PERIOD, "sleep did not start at the edge after the write");
        $display("case write_then_sleep: WLEN rise to SLEEPB fall %0d ps", $time - wlen_rise);

        // case 3: a request ignored while asleep, then sleep_req falls in the low phase
        next_edge(100);
        en = 1'b1;
        next_edge(100);
        check(wlen_rise < sleepb_fall, "access taken in sleep");
        @(negedge clk);
        #100 sleep_req = 1'b0;
        en = 1'b0;
        #1 check(SLEEPB === 1'b1, "SLEEPB did not rise in the low phase");
        access(1'b1, 4'h9, 16'haaaa);
        check(sleepb_rise == request_fall, "SLEEPB did not follow sleep_req at once");
        check(wlen_rise - sleepb_rise == PERIOD / 2 - 100 + PERIOD, "first write not at the second rising edge");
        check(ASSIST === 1'b1, "low-range write without assist");
        $display("case early_phase: request to SLEEPB %0d ps, SLEEPB to WLEN %0d ps, request to WLEN %0d ps",
                 sleepb_rise - request_fall, wlen_rise - sleepb_rise, wlen_rise - request_fall);

        // case 4: sleep_req while idle sleeps at the next rising edge, ready falls with it
        next_edge(100);
        sleep_req = 1'b1;
        next_edge(0);
        #1 check(SLEEPB === 1'b0 && ready === 1'b0, "idle sleep_req not taken at the next edge");

        // case 5: sleep_req low for one low phase only still gives a full period before WLEN
        @(negedge clk);
        #100 sleep_req = 1'b0;
        @(posedge clk);
        #100 sleep_req = 1'b1;
        en = 1'b1;
        next_edge(100);
        next_edge(100);
        en = 1'b0;
        $display("case short_wake: accesses %0d", wlen_count);

        next_edge(100);
        $display("wlen_count = %0d", wlen_count);
        $display("errors = %0d", errors);
        $finish;
    end

endmodule
