// tb_sar: self-checking bench of the calibration logic (rtl/sar.sv) in Icarus,
// around a behavioural comparator with an offset of its own.
//
// The comparator sees the post-amp's output as the IDAC sets it,
// vout = (2 code + half - 63.5) x LSB/2 + vos (vos: the offset to cancel; half,
// the half-unit bit, is worth half an LSB), adds its own offset vc, latches on
// cclk's rising edge, and swaps its inputs when swp = 1.
// Cases (design review DR5, DR10):
//   - reset: CAL low for 4+ cycles from power-up gives code 100000, half 0,
//     DONE 0, no unknown or floating output (counted apart as reset_unknowns);
//   - calibration over a grid of vos (-20..+19 mV) and vc (-4..+4 mV): the
//     residual |vout| <= LSB/2 (the kept half-code lies within half a code of
//     the trip point whatever vc), DONE within 20 cycles of CAL's rise, and
//     the half bit at 0 in every search cycle;
//   - a 1-cycle and a 3-cycle CAL glitch after DONE keep the code and DONE;
//   - a 1-cycle CAL glitch in the middle of a search: the search finishes
//     with a right code;
//   - CAL low for 4 cycles resets; CAL rising again calibrates anew;
//   - the comparator clock stops once DONE is 1.
// Prints "failures = N" and "reset_unknowns = N".

`timescale 1ns / 1ps

module tb_sar;
    logic clk = 1'b0, cal = 1'b0, cmp = 1'b0;
    logic [5:0] dac;
    logic half, done, swp, cclk;
    real vos = 0.0, vc = 0.0, vout;
    real lsb = 0.76;  // mV, one code step at the output
    int failures = 0, unknowns = 0;
    int searching_half = 0;  // comparator decisions taken with the half bit set

    sar dut (.clk(clk), .cal(cal), .cmp(cmp), .dac(dac), .half(half), .done(done), .swp(swp), .cclk(cclk));

    always #10 clk = ~clk;  // 50 MHz

    always @(posedge cclk) begin
        vout = (2.0 * dac + half - 63.5) * lsb / 2.0 + vos;
        if (half !== 1'b0) searching_half++;
        cmp <= swp ? ((-vout + vc) > 0.0) : ((vout + vc) > 0.0);
    end

    function automatic real residual(input logic [5:0] code, input logic h);
        return (2.0 * code + h - 63.5) * lsb / 2.0 + vos;
    endfunction

    // The bound on the residual after DONE: half an LSB.
    function automatic logic off_centre();
        return residual(dac, half) > 0.501 * lsb || residual(dac, half) < -0.501 * lsb;
    endfunction

    task automatic fail(input string what);
        $display("FAIL %s (vos %0.2f mV, vc %0.2f mV, dac %b, half %b, done %b)", what, vos, vc, dac, half, done);
        failures++;
    endtask

    task automatic hold_low(input int cycles);
        @(negedge clk); #3 cal = 1'b0;
        repeat (cycles) @(negedge clk);
        #3 cal = 1'b1;
    endtask

    // Reset, then calibrate; checks the reset state, DONE's time and the residual.
    task automatic calibrate(input real v, input real c);
        time start;
        int cycles;
        vos = v; vc = c;
        @(negedge clk); #3 cal = 1'b0;
        repeat (6) @(negedge clk);
        #1 if (dac !== 6'b100000 || half !== 1'b0 || done !== 1'b0 || cclk !== 1'b0) fail("reset state");
        searching_half = 0;
        #3 cal = 1'b1; start = $time;
        cycles = 0;
        while (done !== 1'b1 && cycles < 40) begin @(posedge clk); cycles++; end
        if (done !== 1'b1 || $time - start > 20 * 20) fail($sformatf("DONE after %0d ns", $time - start));
        if (off_centre()) fail($sformatf("residual %0.3f mV", residual(dac, half)));
        if (searching_half != 0) fail("half bit set during a search");
    endtask

    logic [5:0] kept;
    logic kept_half;
    int edges, seen;

    initial begin
        // Power-up: outputs may be unknown until the first reset.
        cal = 1'b0;
        repeat (6) @(negedge clk);
        #1;
        // counted once the reset has taken
        foreach (dac[i]) if ($isunknown(dac[i])) unknowns++;
        if ($isunknown(half)) unknowns++;
        if ($isunknown(done)) unknowns++;
        if ($isunknown(swp)) unknowns++;
        if ($isunknown(cclk)) unknowns++;

        for (int i = -20; i <= 19; i += 3)
            for (int j = -4; j <= 4; j += 2)
                calibrate(i + 0.13, j);

        // Glitches after DONE keep the code.
        calibrate(5.0, 2.0);
        kept = dac;
        kept_half = half;
        hold_low(1); repeat (30) @(posedge clk);
        if (dac !== kept || half !== kept_half || done !== 1'b1) fail("1-cycle glitch after DONE");
        hold_low(3); repeat (30) @(posedge clk);
        if (dac !== kept || half !== kept_half || done !== 1'b1) fail("3-cycle glitch after DONE");

        // A 1-cycle glitch in the middle of a search: the search goes on.
        vos = -7.3; vc = 1.5;
        @(negedge clk); #3 cal = 1'b0; repeat (6) @(negedge clk); #3 cal = 1'b1;
        repeat (6) @(negedge clk);
        hold_low(1);
        repeat (30) @(posedge clk);
        if (done !== 1'b1 || off_centre()) fail("1-cycle glitch mid-search");

        // Four cycles low reset (seen within the synchroniser's delay); CAL
        // rising again calibrates anew.
        vos = 12.1;
        hold_low(4);
        seen = 0;
        repeat (4) begin
            @(negedge clk); #1;
            if (dac === 6'b100000 && half === 1'b0 && done === 1'b0) seen = 1;
        end
        if (!seen) fail("reset after 4 cycles low");
        repeat (30) @(posedge clk);
        if (done !== 1'b1 || off_centre()) fail("calibration after CAL rose again");

        // The comparator clock stops once DONE is 1.
        edges = 0;
        fork
            repeat (20) @(posedge clk);
            forever @(posedge cclk) edges++;
        join_any
        disable fork;
        if (edges != 0) fail("comparator clock runs after DONE");

        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end
endmodule
