// Phase generator of the whisper-tap SC FIR filter: switch lines, bias mode and valid.
`timescale 1ns / 1ps

// Switch-line map of the whisper-tap phase generator.
package wt_lines_pkg;
    localparam int LOGICAL  = 92;  // one line a switch function
    localparam int PHYSICAL = 55;  // one shifter a distinct waveform

    // Lines whose waveforms agree in every mode and in reset share one output and one shifter.
    // Logical line k rides on physical line physical_of(k); a physical line takes the name of its
    // first logical line.
    localparam logic [6*LOGICAL-1:0] PHYSICAL_OF = {
        6'd54, 6'd53, 6'd52, 6'd51, 6'd50, 6'd49, 6'd20, 6'd19, 6'd18, 6'd11, 6'd8, 6'd48,
        6'd10, 6'd11, 6'd47, 6'd9, 6'd10, 6'd46, 6'd8, 6'd9, 6'd45, 6'd35, 6'd29, 6'd44,
        6'd32, 6'd35, 6'd43, 6'd29, 6'd32, 6'd42, 6'd26, 6'd23, 6'd41, 6'd23, 6'd26, 6'd40,
        6'd11, 6'd7, 6'd39, 6'd10, 6'd6, 6'd38, 6'd9, 6'd5, 6'd37, 6'd8, 6'd4, 6'd36,
        6'd35, 6'd34, 6'd33, 6'd32, 6'd31, 6'd30, 6'd29, 6'd28, 6'd27, 6'd26, 6'd25, 6'd24,
        6'd23, 6'd22, 6'd21, 6'd20, 6'd19, 6'd18, 6'd17, 6'd7, 6'd6, 6'd5, 6'd4, 6'd8,
        6'd11, 6'd10, 6'd9, 6'd16, 6'd15, 6'd14, 6'd13, 6'd12, 6'd11, 6'd10, 6'd9, 6'd8,
        6'd7, 6'd6, 6'd5, 6'd4, 6'd3, 6'd2, 6'd1, 6'd0
    };

    function automatic int physical_of(input int logical);
        return int'(PHYSICAL_OF[6 * logical +: 6]);
    endfunction

    // the first logical line on each physical line, which names it
    localparam logic [7*PHYSICAL-1:0] LOGICAL_OF = {
        7'd91, 7'd90, 7'd89, 7'd88, 7'd87, 7'd86, 7'd80, 7'd77, 7'd74, 7'd71, 7'd68,
        7'd65, 7'd62, 7'd59, 7'd56, 7'd53, 7'd50, 7'd47, 7'd44, 7'd43, 7'd42, 7'd41,
        7'd40, 7'd39, 7'd38, 7'd37, 7'd36, 7'd35, 7'd34, 7'd33, 7'd32, 7'd31, 7'd30,
        7'd29, 7'd28, 7'd27, 7'd26, 7'd25, 7'd16, 7'd15, 7'd14, 7'd13, 7'd12, 7'd11,
        7'd10, 7'd9, 7'd8, 7'd7, 7'd6, 7'd5, 7'd4, 7'd3, 7'd2, 7'd1, 7'd0
    };

    function automatic int logical_of(input int line);
        return int'(LOGICAL_OF[7 * line +: 7]);
    endfunction
endpackage


module wt_phasegen
    import wt_lines_pkg::*;
#(
    parameter int FAST_WAIT = 28,  // samples before valid, fast mode
    parameter int SLOW_WAIT = 13   // samples before valid, slow mode
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        mode,      // 1 fast (fs = clk/8), 0 slow (fs = clk/32), asynchronous
    output logic [PHYSICAL-1:0] lines,  // physical lines, see wt_lines_pkg
    output logic        valid
);

    // LOGICAL LINE MAP
    localparam int E_INNER = 0;    // 4 lines, E inner plate (early in write, whole read)
    localparam int E_WRITE = 4;    // 4 lines, E outer plate to vin (late)
    localparam int E_READ  = 8;    // 4 lines, E outer plate to E output
    localparam int E_FB    = 12;
    localparam int O_INNER = 13;
    localparam int O_WRITE = 17;
    localparam int O_READ  = 21;
    localparam int O_FB    = 25;
    localparam int CC      = 26;   // 3 lines a coefficient cap: early, late, dump
    localparam int CF_A_USE   = 86;
    localparam int CF_A_RESET = 87;
    localparam int CF_B_USE   = 88;
    localparam int CF_B_RESET = 89;
    localparam int SUM_RESET  = 90;
    localparam int BIAS_FAST  = 91;

    localparam int FRAME = 12;

    // RESET SYNCHRONIZER
    logic [1:0] rst_sync;
    logic       run_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};

    assign run_n = rst_sync[1];

    // MODE SYNCHRONIZER
    // The mode path has no reset, so that the bias setting follows the pin during reset too.
    logic [1:0] mode_sync;
    logic       fast;

    always_ff @(posedge clk) mode_sync <= {mode_sync[0], mode};

    // TICK, PHASE AND SAMPLE COUNTERS
    logic [3:0] tick;
    logic       phase_b;
    logic [3:0] sample;
    logic [3:0] last_tick;
    logic       frame_end;

    assign last_tick = fast ? 4'd3 : 4'd15;
    assign frame_end = (tick == last_tick) && phase_b && (sample == FRAME - 1);

    always_ff @(posedge clk or negedge run_n)
        if (!run_n) begin
            tick    <= '0;
            phase_b <= 1'b0;
            sample  <= '0;
        end else if (tick != last_tick) begin
            tick <= tick + 1'b1;
        end else begin
            tick    <= '0;
            phase_b <= !phase_b;
            if (phase_b) sample <= (sample == FRAME - 1) ? '0 : sample + 1'b1;
        end

    // Mode changes take effect at frame boundaries only, so no phase is cut short.
    always_ff @(posedge clk)
        if (!run_n || frame_end) fast <= mode_sync[1];

    // VALID WAIT
    // valid stays low after reset or a mode change until the bias has settled and the taps have refilled.
    logic [4:0] filled;
    logic       waiting;

    assign waiting = filled < (fast ? 5'(FAST_WAIT) : 5'(SLOW_WAIT));

    always_ff @(posedge clk or negedge run_n)
        if (!run_n)
            filled <= '0;
        else if (frame_end && fast != mode_sync[1])
            filled <= '0;
        else if (waiting && tick == last_tick && phase_b)
            filled <= filled + 1'b1;

    // LINE DECODE
    // Late lines close at tick 0 and open after tick last-1; early copies open one tick sooner.
    logic       late_on;
    logic       early_on;
    logic [1:0] mod2;
    logic [1:0] mod3;
    logic [1:0] mod4;
    logic [91:0] next_lines;
    logic        next_valid;
    logic        cf_a_use;
    logic        cf_a_reset;

    assign late_on  = tick < last_tick;
    assign early_on = tick < last_tick - 1'b1;
    assign mod2 = 2'(sample % 2);
    assign mod3 = 2'(sample % 3);
    assign mod4 = 2'(sample % 4);

    function automatic logic [1:0] back(input logic [3:0] s, input int delay, input int size);
        return 2'((s + FRAME - delay) % size);
    endfunction

    // a coefficient cap: samples in phase sample_b at rotation slot, dumps delay samples later in B
    function automatic logic [2:0] cap_lines(input logic sample_in_b, input logic [3:0] s,
                                             input int slot, input int delay, input int size);
        logic sampling;
        logic dumping;
        sampling = (phase_b == sample_in_b) && (2'(s % size) == 2'(slot));
        dumping  = phase_b && (back(s, delay, size) == 2'(slot));
        return {dumping && late_on, sampling && late_on, sampling && early_on};
    endfunction

    always_comb begin
        next_lines = '0;

        // even element: writes x(n) in A, reads x(n-3) in B
        for (int k = 0; k < 4; k++) begin
            next_lines[E_INNER + k] = (!phase_b && mod4 == 2'(k) && early_on)
                                    || (phase_b && back(sample, 3, 4) == 2'(k) && late_on);
            next_lines[E_WRITE + k] = !phase_b && mod4 == 2'(k) && late_on;
            next_lines[E_READ + k]  = phase_b && back(sample, 3, 4) == 2'(k) && late_on;
        end
        next_lines[E_FB] = !phase_b && late_on;

        // odd element: writes E's output in B, reads it back in A, seven phases later
        for (int k = 0; k < 4; k++) begin
            next_lines[O_INNER + k] = (phase_b && mod4 == 2'(k) && early_on)
                                    || (!phase_b && mod4 == 2'(k) && late_on);
            next_lines[O_WRITE + k] = phase_b && mod4 == 2'(k) && late_on;
            next_lines[O_READ + k]  = !phase_b && mod4 == 2'(k) && late_on;
        end
        next_lines[O_FB] = phase_b && late_on;

        // coefficient caps: x(n) to x(n-3) from vin in A, x(n-4) to x(n-6) from E in B, x(n-7) from O
        next_lines[CC + 0 +: 3] = cap_lines(1'b0, sample, 0, 0, 1);
        for (int k = 0; k < 2; k++) next_lines[CC + 3 * (1 + k) +: 3] = cap_lines(1'b0, sample, k, 1, 2);
        for (int k = 0; k < 3; k++) next_lines[CC + 3 * (3 + k) +: 3] = cap_lines(1'b0, sample, k, 2, 3);
        for (int k = 0; k < 4; k++) next_lines[CC + 3 * (6 + k) +: 3] = cap_lines(1'b0, sample, k, 3, 4);
        for (int k = 0; k < 2; k++) next_lines[CC + 3 * (10 + k) +: 3] = cap_lines(1'b1, sample, k, 1, 2);
        for (int k = 0; k < 3; k++) next_lines[CC + 3 * (12 + k) +: 3] = cap_lines(1'b1, sample, k, 2, 3);
        for (int k = 0; k < 4; k++) next_lines[CC + 3 * (15 + k) +: 3] = cap_lines(1'b1, sample, k, 3, 4);
        next_lines[CC + 3 * 19 +: 3] = cap_lines(1'b0, sample, 0, 0, 1);

        // feedback caps in turn: Cf a sums in even B and holds through the next A
        cf_a_use   = (phase_b && mod2 == 2'd0) || (!phase_b && mod2 == 2'd1 && late_on);
        cf_a_reset = (phase_b && mod2 == 2'd1) || (!phase_b && mod2 == 2'd0 && late_on);
        next_lines[CF_A_USE]   = cf_a_use;
        next_lines[CF_A_RESET] = cf_a_reset;
        next_lines[CF_B_USE]   = cf_a_reset;
        next_lines[CF_B_RESET] = cf_a_use;

        next_valid = !phase_b && late_on && !waiting;
    end

    // OUTPUT BANK
    // The bank is clocked only on ticks where a line can change: the first and the last two of a phase.
    localparam logic [91:0] RESET_LINES = (92'b1 << E_FB) | (92'b1 << O_FB)
        | {20{3'b001}} << CC | (92'b1 << CF_A_RESET) | (92'b1 << CF_B_RESET) | (92'b1 << SUM_RESET);

    logic bank_enable;
    logic bank_clk;
    logic [PHYSICAL-2:0] bank;

    assign bank_enable = !run_n || tick == '0 || tick >= last_tick - 1'b1;

    wt_clock_gate gate (.clk(clk), .enable(bank_enable), .gclk(bank_clk));

    always_ff @(posedge bank_clk or negedge run_n)
        if (!run_n) begin
            for (int line = 0; line < PHYSICAL - 1; line++) bank[line] <= RESET_LINES[logical_of(line)];
            valid <= 1'b0;
        end else begin
            for (int line = 0; line < PHYSICAL - 1; line++) bank[line] <= next_lines[logical_of(line)];
            valid <= next_valid;
        end

    // the bias mode line is the last physical line
    assign lines = {fast, bank};

endmodule

// Latch-based clock gate; the standard-cell build maps it onto the kit's gate.
module wt_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gclk
);
`ifdef WT_STDCELL
    sg13g2_lgcp_1 icg (.CLK(clk), .GATE(enable), .GCLK(gclk));
`else
    logic enable_latched;

    always_latch
        if (!clk) enable_latched = enable;

    assign gclk = clk & enable_latched;
`endif
endmodule
