`timescale 1ns/1ps
// ==================================================================================================
// rtl/iris_cal.sv -- Start-up SAR search of the two trim codes
// ==================================================================================================
// Ports, sequence and checks: the datasheet of the blocks, section 10.
module iris_cal (
    input  logic       clk,
    input  logic       rst_n,     // asynchronous, active low
    input  logic       bias_ok,   // asynchronous, from the bias block
    input  logic       cmp_i,
    input  logic       cmp_q,
    input  logic       load_en,
    input  logic [6:0] load_i,
    input  logic [6:0] load_q,
    output logic [6:0] code_i,    // two's complement
    output logic [6:0] code_q,
    output logic       mute,      // high = core muted (lo_buf en is its inverse)
    output logic       az,        // comparator auto-zero
    output logic       strobe,    // comparator clock
    output logic       cal_done
);
    localparam int HOLD   = 14;   // synchronised cycles of bias_ok (16 with the synchroniser)
    localparam int AZ_N   = 8;
    localparam int SET_N  = 8;
    localparam int DEC_N  = 8;    // decisions per axis
    localparam int STEP_N = 8;    // cycles per decision

    typedef enum logic [2:0] {WAIT, AZERO, SETTLE, SEARCH, DONE} state_t;

    state_t      state;
    logic [1:0]  sync;            // bias_ok synchroniser
    logic        ok;
    logic [3:0]  count;           // cycles within a phase or a decision
    logic [2:0]  dec;             // decision index
    logic signed [8:0] acc_i, acc_q;
    // Both candidates of the next step, registered every cycle: acc and dec hold still through a
    // decision's 8 cycles, so at the decision edge the comparator only selects one. This keeps the
    // comparator-to-register path to a multiplexer (the add-and-saturate chain behind it missed
    // the slow corner by 37 ps with the comparator at its input).
    logic signed [8:0] dn_i, up_i, dn_q, up_q;

    assign ok = sync[1];

    function automatic logic [4:0] weight(input logic [2:0] k);
        case (k)
            3'd0: weight = 5'd28;
            3'd1: weight = 5'd16;
            3'd2: weight = 5'd12;
            3'd3: weight = 5'd8;
            3'd4: weight = 5'd5;
            3'd5: weight = 5'd3;
            3'd6: weight = 5'd2;
            default: weight = 5'd1;
        endcase
    endfunction

    // One step of the search: down on cmp high, up on cmp low, saturated to [-64, +63].
    function automatic logic signed [8:0] step(input logic signed [8:0] acc, input logic cmp,
                                               input logic [4:0] w);
        logic signed [8:0] next;
        next = cmp ? acc - $signed({4'd0, w}) : acc + $signed({4'd0, w});
        if (next > 9'sd63)
            step = 9'sd63;
        else if (next < -9'sd64)
            step = -9'sd64;
        else
            step = next;
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            sync <= 2'b00;
        else
            sync <= {sync[0], bias_ok};
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= WAIT;
            count <= '0;
            dec   <= '0;
            acc_i <= '0;
            acc_q <= '0;
        end else if (!ok && state != DONE) begin
            // bias lost (or not yet good) before the codes are final: start again
            state <= WAIT;
            count <= '0;
            dec   <= '0;
            acc_i <= '0;
            acc_q <= '0;
        end else begin
            case (state)
                WAIT: begin
                    if (count == HOLD - 1) begin
                        state <= AZERO;
                        count <= '0;
                    end else
                        count <= count + 1'b1;
                end
                AZERO: begin
                    if (count == AZ_N - 1) begin
                        state <= SETTLE;
                        count <= '0;
                    end else
                        count <= count + 1'b1;
                end
                SETTLE: begin
                    if (count == SET_N - 1) begin
                        state <= SEARCH;
                        count <= '0;
                    end else
                        count <= count + 1'b1;
                end
                SEARCH: begin
                    if (count == STEP_N - 1) begin
                        acc_i <= cmp_i ? dn_i : up_i;
                        acc_q <= cmp_q ? dn_q : up_q;
                        count <= '0;
                        if (dec == DEC_N - 1)
                            state <= DONE;
                        else
                            dec <= dec + 1'b1;
                    end else
                        count <= count + 1'b1;
                end
                default: ;  // DONE: codes held until reset
            endcase
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dn_i <= '0;
            up_i <= '0;
            dn_q <= '0;
            up_q <= '0;
        end else begin
            dn_i <= step(acc_i, 1'b1, weight(dec));
            up_i <= step(acc_i, 1'b0, weight(dec));
            dn_q <= step(acc_q, 1'b1, weight(dec));
            up_q <= step(acc_q, 1'b0, weight(dec));
        end
    end

    // Registered controls, so that mute, az and strobe reach the analog blocks glitch-free. The
    // next values are those of the state after this edge, so each control lines up with its phase.
    logic lost, mute_d, az_d, strobe_d, done_d;
    logic mute_q, az_q, strobe_q, done_q;
    always_comb begin
        lost     = !ok && state != DONE;
        mute_d   = 1'b0;
        az_d     = 1'b0;
        case (state)
            WAIT: begin
                mute_d = 1'b1;
                az_d   = (count == HOLD - 1);
            end
            AZERO: begin
                mute_d = (count != AZ_N - 1);
                az_d   = (count != AZ_N - 1);
            end
            default: ;
        endcase
        if (lost) begin
            mute_d = 1'b1;
            az_d   = 1'b0;
        end
        // strobe high during cycle 7 of each decision: set at the edge that ends cycle 6
        strobe_d = !lost && state == SEARCH && count == STEP_N - 2;
        done_d   = (state == DONE) || (!lost && state == SEARCH && count == STEP_N - 1 && dec == DEC_N - 1);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mute_q   <= 1'b1;
            az_q     <= 1'b0;
            strobe_q <= 1'b0;
            done_q   <= 1'b0;
        end else begin
            mute_q   <= mute_d;
            az_q     <= az_d;
            strobe_q <= strobe_d;
            done_q   <= done_d;
        end
    end

    assign code_i   = load_en ? load_i : acc_i[6:0];
    assign code_q   = load_en ? load_q : acc_q[6:0];
    assign mute     = mute_q & ~load_en;
    assign az       = az_q & ~load_en;
    assign strobe   = strobe_q & ~load_en;
    assign cal_done = done_q;
endmodule
