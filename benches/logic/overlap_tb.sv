// Checks that no two lines joining driven nodes are ever on together, and the valid wait after a reset or a mode change.
`timescale 1ns / 1ps

module overlap_tb;
    import wt_lines_pkg::*;

    localparam int CC = 26;

    logic                clk = 1'b0;
    logic                rst_n = 1'b0;
    logic                mode = 1'b1;
    logic [PHYSICAL-1:0] physical;
    logic [LOGICAL-1:0]  lines;
    logic                valid;
    int          failures = 0;
    int          checks = 0;
    int          seed = 7;

    wt_phasegen dut (.clk(clk), .rst_n(rst_n), .mode(mode), .lines(physical), .valid(valid));

    // every switch function, as the switches see it
    always_comb
        for (int logical = 0; logical < LOGICAL; logical++) lines[logical] = physical[physical_of(logical)];

    always #15.625 clk = !clk;

    task automatic forbid(input logic a, input logic b, input string what);
        if (a === 1'b1 && b === 1'b1) begin
            failures++;
            if (failures <= 20) $display("overlap at %0t ns: %s", $time, what);
        end
    endtask

    // a sampling switch (late) must open a tick after its early partner, which holds the charge
    logic [LOGICAL-1:0] previous = '0;
    realtime            fell [LOGICAL];
    realtime            rose [LOGICAL];
    logic               reset_seen = 1'b0;  // an asynchronous reset opens every line at once

    always @(negedge rst_n) reset_seen = 1'b1;

    task automatic order(input int early, input int late, input string what);
        if (previous[late] === 1'b1 && lines[late] === 1'b0 && rst_n === 1'b1 && !reset_seen
                && !(fell[early] > rose[late] && fell[early] <= $realtime - 31.0)) begin
            failures++;
            if (failures <= 20) $display("order at %0t ns: %s opened before its early partner", $time, what);
        end
    endtask

    task automatic check_order();
        for (int k = 0; k < 4; k++) begin
            order(k, 4 + k, $sformatf("E write %0d", k));
            order(13 + k, 17 + k, $sformatf("O write %0d", k));
        end
        for (int k = 0; k < 20; k++) order(CC + 3 * k, CC + 3 * k + 1, $sformatf("cap %0d late", k));
        for (int line = 0; line < LOGICAL; line++) begin
            if (previous[line] === 1'b1 && lines[line] === 1'b0) fell[line] = $realtime;
            if (previous[line] !== 1'b1 && lines[line] === 1'b1) rose[line] = $realtime;
        end
        previous = lines;
        reset_seen = !rst_n;
    endtask

    task automatic check_lines();
        checks++;
        if ($isunknown(lines) && rst_n === 1'b1 && $time > 200) begin
            failures++;
            if (failures <= 20) $display("unknown line at %0t ns: %b", $time, lines);
        end
        for (int element = 0; element < 2; element++) begin
            automatic int base = 13 * element;
            for (int k = 0; k < 4; k++) begin
                forbid(lines[base + 4 + k], lines[base + 8 + k], $sformatf("element %0d cap %0d write and read", element, k));
                forbid(lines[base + 12], lines[base + 8 + k], $sformatf("element %0d feedback and read %0d", element, k));
                for (int j = k + 1; j < 4; j++)
                    forbid(lines[base + 8 + k], lines[base + 8 + j], $sformatf("element %0d reads %0d and %0d", element, k, j));
            end
        end
        for (int k = 0; k < 20; k++) begin
            forbid(lines[CC + 3 * k], lines[CC + 3 * k + 2], $sformatf("cap %0d early and dump", k));
            forbid(lines[CC + 3 * k + 1], lines[CC + 3 * k + 2], $sformatf("cap %0d late and dump", k));
        end
        forbid(lines[86], lines[87], "Cf a use and reset");
        forbid(lines[88], lines[89], "Cf b use and reset");
        forbid(lines[86], lines[88], "both Cf in use");
        forbid(lines[90], lines[86], "summer reset and Cf a use");
        forbid(lines[90], lines[88], "summer reset and Cf b use");
    endtask

    // VALID WAIT
    // After a reset or a mode change taken at a frame boundary, valid must stay low for the whole
    // wait of the new mode, from the clock edge that restarts the wait to every valid pulse.
    // The 28 and 13 samples are typed here, not read from the RTL, so a shorter wait fails.
    realtime restarted = 0;
    int      pulses = 0;

    always @(posedge clk)
        if (!dut.run_n || (dut.frame_end && dut.fast != dut.mode_sync[1])) restarted = $realtime;

    always @(posedge valid) begin
        if ($realtime - restarted < (dut.fast ? 28 * 8 * 31.25 : 13 * 32 * 31.25)) begin
            failures++;
            if (failures <= 20) $display("valid at %0t ns, %0.1f ns after a restart", $time, $realtime - restarted);
        end
        pulses++;
    end

    // sample just after every edge and just before the next
    always @(posedge clk) begin
        #1 check_lines();
        check_order();
        #13 check_lines();
    end
    always @(negedge clk) #1 check_lines();

    initial begin
        repeat (3) @(posedge clk);
        rst_n = 1'b1;
        for (int step = 0; step < 60; step++) begin
            repeat ($urandom(seed) % 900 + 20) @(posedge clk);
            #($urandom(seed) % 31);
            case ($urandom(seed) % 3)
                0: mode = !mode;
                1: begin rst_n = 1'b0; #($urandom(seed) % 200 + 5); rst_n = 1'b1; end
                default: ;
            endcase
        end
        repeat (400) @(posedge clk);
        $display("checks = %0d", checks);
        $display("valid pulses = %0d", pulses);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
