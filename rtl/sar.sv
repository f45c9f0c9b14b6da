// sar: the offset-calibration logic of eqtia.
//
// One clock, CLK (50 MHz), every register on its falling edge: the comparator
// latches on CLK's rising edge, so its decision has half a period to settle
// before it is read here, and the DAC code changed here has half a period to
// settle before the next comparison.
//
// CAL passes two synchroniser flops. The logic resets (code 6'b100000, half
// bit 0, DONE 0, comparator clock stopped) only once CAL has been low for 4
// CLK cycles in a row: a shorter low glitch keeps the calibration. In IDLE
// (after a reset) a high CAL starts two 6-step searches, MSB first, one
// decision a cycle:
//   search 1: comparator straight; cmp = 1 means OUTP > OUTN, so the trial bit
//             is cleared (a lower code lowers OUTP - OUTN);
//   search 2: swp = 1 (the comparator's chopper swaps its inputs), the decision
//             is read inverted.
// The searches run with the half bit at 0. Each ends on the floor of its trip
// point t -+ vc (vc the comparator's offset, in codes): c1 = t - vc - f1,
// c2 = t + vc - f2, 0 <= f1, f2 < 1. So (c1 + c2 + 1) / 2 = t + (1 - f1 - f2) / 2
// lies within half a code of the trip code t, whatever vc: the kept value is
// that sum in half codes, dac = (c1 + c2 + 1) >> 1 and half = its bit 0 (the
// IDAC's half-unit cell). DONE rises 15 falling edges after CAL's rise
// (3 synchroniser and start edges + 12 decisions), then the comparator clock
// cclk (CLK gated by cken, which changes only while CLK is low) stops.
// No reset pin: CAL low for 4 cycles is the reset; registers are x before it.

`timescale 1ns / 1ps

module sar (
    input  logic       clk,   // calibration clock, 50 MHz
    input  logic       cal,   // asynchronous: low >= 4 cycles resets, rise starts
    input  logic       cmp,   // comparator Q, read on clk's falling edge
    output logic [5:0] dac,   // IDAC code: c sinks c units from OUTN
    output logic       half,  // IDAC half bit: 1 sinks half a unit from OUTN
    output logic       done,  // 1 once the kept code is loaded
    output logic       swp,   // comparator chopper: 1 swaps INP and INN
    output logic       cclk   // comparator clock: clk while searching, else 0
);

    typedef enum logic [1:0] {IDLE = 2'd0, S1 = 2'd1, S2 = 2'd2, HOLD = 2'd3} state_t;

    logic       cal_s1, cal_s2;   // synchroniser
    logic [2:0] low_hist;         // the three synchronised samples of !cal before this one
    logic       rst;              // CAL low for 4 cycles in a row
    state_t     state;
    logic [2:0] k;                // bit under trial
    logic [5:0] c1;               // result of search 1
    logic       cken;             // comparator clock enable
    logic [5:0] trial;            // code after this cycle's decision
    logic [6:0] sum;              // c1 + c2 + 1

    assign rst = ~cal_s2 & (&low_hist);  // four samples in a row

    // This cycle's decision applied to the bit under trial, and the next bit set.
    always_comb begin
        trial = dac;
        if (cmp ^ swp) trial[k] = 1'b0;
        if (k != 3'd0) trial[k - 3'd1] = 1'b1;
    end

    assign sum = {1'b0, c1} + {1'b0, trial} + 7'd1;

    always_ff @(negedge clk) begin
        cal_s1   <= cal;
        cal_s2   <= cal_s1;
        low_hist <= {low_hist[1:0], ~cal_s2};
    end

    always_ff @(negedge clk) begin
        if (rst) begin
            state <= IDLE;
            dac   <= 6'b100000;
            half  <= 1'b0;
            done  <= 1'b0;
            swp   <= 1'b0;
            cken  <= 1'b0;
            k     <= 3'd5;
            c1    <= 6'b100000;
        end else begin
            case (state)
                IDLE: if (cal_s2) begin
                    state <= S1;
                    cken  <= 1'b1;
                    k     <= 3'd5;
                    dac   <= 6'b100000;
                end
                S1: begin
                    if (k == 3'd0) begin
                        c1    <= trial;
                        dac   <= 6'b100000;
                        swp   <= 1'b1;
                        k     <= 3'd5;
                        state <= S2;
                    end else begin
                        dac <= trial;
                        k   <= k - 3'd1;
                    end
                end
                S2: begin
                    if (k == 3'd0) begin
                        dac   <= sum[6:1];
                        half  <= sum[0];
                        done  <= 1'b1;
                        swp   <= 1'b0;
                        cken  <= 1'b0;
                        state <= HOLD;
                    end else begin
                        dac <= trial;
                        k   <= k - 3'd1;
                    end
                end
                default: ;  // HOLD: keep the code until the next reset
            endcase
        end
    end

    // Glitch-free gate: cken changes only on the falling edge, while clk is low.
    assign cclk = clk & cken;

endmodule
