// Sequence player around the controller for co-simulation (not synthesisable)
`timescale 1ps/1ps

module player #(
    parameter string SEQUENCE = "",
    parameter int    RESET_PS = 200,
    parameter int    OUTPUT_PS = 100
) (
    input  logic        clk,
    input  logic        lowv,
    output logic [3:0]  A,
    output logic [15:0] D,
    output logic        WLEN,
    output logic        PRE,
    output logic        WREN,
    output logic        ASSIST,
    output logic        RSTART,
    output logic        RSEL,
    output logic        SLEEPB,
    output logic        ready
);

    logic        rst_n;
    logic        en;
    logic        we;
    logic        sleep_req;
    logic [3:0]  addr;
    logic [15:0] din;

    controller dut (
        .clk(clk), .rst_n(rst_n), .en(en), .we(we), .addr(addr), .din(din),
        .lowv(lowv), .sleep_req(sleep_req), .ready(ready), .A(A), .D(D),
        .WLEN(WLEN), .PRE(PRE), .WREN(WREN), .ASSIST(ASSIST), .RSTART(RSTART),
        .RSEL(RSEL), .SLEEPB(SLEEPB)
    );

    string        path;
    int           line_number;
    logic  [79:0] lines [$];

    // Sequence file
    // The plusarg is +sequence:FILE rather than +sequence=FILE, because ngspice reads any
    // name=value inside a .model line as a parameter expression. A file that can't be read
    // is fatal, which ngspice reports, so a bench never plays an empty sequence.
    function automatic void load(string name);
        string       text;
        int          file;
        int          count;
        int          number;
        logic [15:0] fields [0:4];
        file = $fopen(name, "r");
        if (file == 0)
            $fatal(1, "player: cannot open sequence file '%s'", name);
        number = 0;
        while ($fgets(text, file) > 0) begin
            number++;
            if (text.len() == 0 || text[0] == "#" || text[0] == "\n" || text[0] == "\r")
                continue;
            count = $sscanf(text, "%h %h %h %h %h", fields[0], fields[1], fields[2],
                            fields[3], fields[4]);
            if (count != 5)
                $fatal(1, "player: %s line %0d has %0d fields, expected 5", name, number, count);
            if (fields[0] > 1 || fields[1] > 1 || fields[2] > 1 || fields[3] > 15)
                $fatal(1, "player: %s line %0d is out of range", name, number);
            lines.push_back({fields[0], fields[1], fields[2], fields[3], fields[4]});
        end
        $fclose(file);
        if (lines.size() == 0)
            $fatal(1, "player: %s holds no cycles", name);
    endfunction

    task automatic present(int index);
        logic [79:0] line;
        if (index < lines.size()) begin
            line      = lines[index];
            en        = line[64];
            we        = line[48];
            sleep_req = line[32];
            addr      = line[19:16];
            din       = line[15:0];
        end else begin
            en        = 1'b0;
            we        = 1'b0;
            sleep_req = 1'b0;
        end
    endtask

    initial begin
        if (!$value$plusargs("sequence:%s", path))
            path = SEQUENCE;
        if (path == "")
            $fatal(1, "player: no sequence given (+sequence:FILE or -P player.SEQUENCE)");
        load(path);
        $display("player: %0d cycles from %s", lines.size(), path);

        // Reset with a real falling edge, because an always_ff that starts after a time-0
        // assignment would miss it and stay unknown
        rst_n = 1'b1;
        addr = 4'h0;
        din = 16'h0000;
        present(0);
        #1 rst_n = 1'b0;
        #(RESET_PS) rst_n = 1'b1;
    end

    // Line k+1 follows rising edge k like the output of a user's flop
    initial begin
        line_number = 0;
        forever begin
            @(posedge clk);
            line_number++;
            #(OUTPUT_PS) present(line_number);
        end
    end

endmodule
