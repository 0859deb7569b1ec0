// Reset test of the moltap logic

`timescale 1ns / 1ps

module reset_tb;

    localparam int NB = 6;

    logic          clk = 1'b0;
    logic          rst_n;
    logic          d4, d7, d8, d9, hi, lo, stby;
    logic          host_req, host_we;
    logic [1:0]    host_addr;
    logic [7:0]    host_wdata;
    logic          host_ack;
    logic [7:0]    host_rdata;
    logic [NB-1:0] b;
    logic          pre, share_en, line_en, lock, oor_short, oor_long, hop_req;
    logic [1:0]    presel;
    logic [3:0]    state;

    bit            clock_on = 1'b0;
    int            unknown  = 0;
    int            checks   = 0;
    bit [15:0]     seen     = '0;
    string         names [16] = '{"B", "PRE", "PRESEL", "SHARE_EN", "LINE_EN", "LOCK", "OOR_SHORT",
                                  "OOR_LONG", "HOP_REQ", "STATE", "HOST_ACK", "HOST_RDATA",
                                  "", "", "", ""};

    moltap_logic #(.NB(NB)) dut (
        .CLK_LOGIC(clk), .RST_N(rst_n),
        .D4(d4), .D7(d7), .D8(d8), .D9(d9), .HI(hi), .LO(lo), .STBY(stby),
        .HOST_REQ(host_req), .HOST_WE(host_we), .HOST_ADDR(host_addr), .HOST_WDATA(host_wdata),
        .HOST_ACK(host_ack), .HOST_RDATA(host_rdata),
        .B(b), .PRE(pre), .PRESEL(presel), .SHARE_EN(share_en), .LINE_EN(line_en),
        .LOCK(lock), .OOR_SHORT(oor_short), .OOR_LONG(oor_long), .HOP_REQ(hop_req), .STATE(state)
    );

    always #5 if (clock_on) clk = !clk;

    // count each output that shows X or Z at a check, once
    task automatic check_outputs(input string when);
        logic [15:0] bad;
        bad = {^b === 1'bx, pre === 1'bx || pre === 1'bz, ^presel === 1'bx,
               share_en === 1'bx || share_en === 1'bz, line_en === 1'bx || line_en === 1'bz,
               lock === 1'bx || lock === 1'bz, oor_short === 1'bx || oor_short === 1'bz,
               oor_long === 1'bx || oor_long === 1'bz, hop_req === 1'bx || hop_req === 1'bz,
               ^state === 1'bx, host_ack === 1'bx || host_ack === 1'bz, ^host_rdata === 1'bx,
               4'b0000};
        checks++;
        for (int i = 0; i < 16; i++) begin
            if (bad[i] && !seen[i]) begin
                seen[i] = 1'b1;
                unknown++;
                $display("reset: output %s unknown %s", names[15 - i], when);
            end
        end
    endtask

    // drive the analog and host inputs to random known values
    task automatic drive_random();
        {d4, d7, d8, d9, hi, lo} = $urandom;
        stby       = 1'b0;
        host_req   = 1'b0;
        host_we    = 1'b0;
        host_addr  = '0;
        host_wdata = '0;
    endtask

    initial begin
        // power-up: every input unknown, no clock, reset asserted
        rst_n = 1'bx;
        {d4, d7, d8, d9, hi, lo, stby, host_req, host_we} = 'x;
        host_addr  = 'x;
        host_wdata = 'x;
        #3 rst_n = 1'b0;
        #1 check_outputs("with RST_N low and no clock");

        // clock runs while reset holds, inputs still unknown
        clock_on = 1'b1;
        repeat (6) @(posedge clk);
        #1 check_outputs("with RST_N low and the clock running");

        // release between edges with known inputs
        drive_random();
        #2 rst_n = 1'b1;
        for (int n = 0; n < 400; n++) begin
            @(posedge clk);
            #1 check_outputs("after reset release");
            if (n % 4 == 0) drive_random();
        end

        // assert again between clock edges in mid-run
        #2.3 rst_n = 1'b0;
        #0.1 check_outputs("right after RST_N falls in mid-run");
        repeat (3) @(posedge clk);
        #1 check_outputs("with RST_N low in mid-run");
        rst_n = 1'b1;
        repeat (50) begin
            @(posedge clk);
            #1 check_outputs("after the second release");
        end

        $display("reset: %0d checks of 12 outputs", checks);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
