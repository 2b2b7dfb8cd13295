`timescale 1ns/1ps

module reset_tb;

    localparam real PERIOD = 4.0;

    logic        ref_clk = 1'b0;
    logic        rst_n = 1'bx;
    logic [4:0]  ratio_strap = 5'd16;
    logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [7:0]  paddr = 8'd0;
    logic [31:0] pwdata = 32'd0;
    logic [7:0]  phase, count;
    logic        above = 1'b0, below = 1'b0;

    logic [31:0] prdata;
    logic        pready, pslverr;
    logic [6:0]  band;
    logic [1:0]  gain;
    logic [6:0]  step_size;
    logic        preset, steer_up, steer_dn, step_up, step_dn, pump_en, tdc_en, cnt_en;
    logic        compare, rearm, trip_low, locked, cal_fail;

    int unknown_outputs = 0;
    int samples = 0;
    int position = 0;

    pll_ctrl dut (
        .ref_clk(ref_clk), .rst_n(rst_n), .ratio_strap(ratio_strap),
        .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
        .prdata(prdata), .pready(pready), .pslverr(pslverr),
        .phase(phase), .count(count), .above(above), .below(below),
        .band(band), .gain(gain), .preset(preset), .steer_up(steer_up), .steer_dn(steer_dn),
        .step_up(step_up), .step_dn(step_dn), .step_size(step_size), .pump_en(pump_en),
        .tdc_en(tdc_en), .cnt_en(cnt_en), .compare(compare), .rearm(rearm),
        .trip_low(trip_low), .locked(locked), .cal_fail(cal_fail));

    always #(PERIOD / 2) ref_clk = !ref_clk;

    // snapshot words of a ring at a given position in eighths, as the TDC flops and counter give them
    function automatic logic [15:0] snapshot(input int eighths);
        logic [6:0] state;
        logic [7:0] phase_word;
        int edges, n, index;
        edges = (eighths % 1016) / 4;
        n = (edges % 2) ? eighths % 4 : eighths % 4 + 4;
        index = (edges % 254) / 2;
        state = '0;
        for (int i = 0; i < index; i++)
            state = {~state[5:0], state[5] ^ state[6]};
        for (int k = 0; k < 4; k++) begin
            phase_word[k] = (n - k + 8) % 8 < 4;
            phase_word[k + 4] = !phase_word[k];
        end
        return {phase_word, state, 1'(edges % 2)};
    endfunction

    // a ring near 16 cycles a period, slower at higher bands and faster with steering up
    always @(negedge ref_clk) begin
        position = (position + 124 + (127 - ($isunknown(band) ? 0 : int'(band))) / 16) % 1016;
        {phase, count} = snapshot(position);
        above = ($random & 15) == 0;
        below = !above && ($random & 15) == 0;
    end

    task automatic check(input string where);
        logic [0:20] known;
        known = {$isunknown(prdata), $isunknown(pready), $isunknown(pslverr), $isunknown(band), $isunknown(gain),
                 $isunknown(preset), $isunknown(steer_up), $isunknown(steer_dn), $isunknown(step_up),
                 $isunknown(step_dn), $isunknown(step_size), $isunknown(pump_en), $isunknown(tdc_en),
                 $isunknown(cnt_en), $isunknown(compare), $isunknown(rearm), $isunknown(trip_low),
                 $isunknown(locked), $isunknown(cal_fail), 2'b00};
        samples++;
        if (|known) begin
            unknown_outputs += $countones(known);
            if (unknown_outputs < 20)
                $display("unknown output at %0.1f ns (%s): %b", $realtime, where, known);
        end
    endtask

    task automatic apb(input logic write, input logic [7:0] address, input logic [31:0] data);
        @(negedge ref_clk);
        psel = 1'b1;
        pwrite = write;
        paddr = address;
        pwdata = data;
        @(negedge ref_clk);
        penable = 1'b1;
        @(negedge ref_clk);
        psel = 1'b0;
        penable = 1'b0;
    endtask

    // reset held over a number of edges, sampled after every edge during it and after its release
    task automatic hold_reset(input int edges, input int after, input real offset);
        #(offset) rst_n = 1'b0;
        #0.2 check("reset asserted");
        repeat (edges) begin
            @(posedge ref_clk);
            #0.5 check("in reset");
        end
        #(PERIOD / 2 - 0.5) rst_n = 1'b1;
        repeat (after) begin
            @(posedge ref_clk);
            #0.5 check("after release");
        end
    endtask

    initial begin
        if ($test$plusargs("force_unknown"))
            fork
                #300 force dut.band[3] = 1'bx;
            join_none

        #1.3 rst_n = 1'b0;
        #0.2 check("power-up");

        // reset from power-up, then again at each length
        hold_reset(1, 60, 0.0);
        hold_reset(2, 60, 0.7);
        hold_reset(5, 60, 1.1);
        hold_reset(17, 60, 0.3);

        // in the middle of a sequence, between edges, and shorter than a cycle
        repeat (400) begin
            @(posedge ref_clk);
            #0.5 check("running");
        end
        apb(1'b1, 8'h20, 32'd12);
        apb(1'b0, 8'h0c, 32'd0);
        apb(1'b0, 8'h40, 32'd0);
        hold_reset(1, 300, 1.7);
        hold_reset(0, 200, 1.3);
        hold_reset(5, 600, 0.9);
        hold_reset(17, 80, 2.6);

        $display("reset_samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
