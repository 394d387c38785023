// ==================================================================================================
// tomestore_core.sv: behavioural core of the timed model
// ==================================================================================================
// Driven by the controller's outputs as the transistor-level core is. Times are from the CLK rise
// (CKO carries no delay in the controller's RTL), summed from the stages by model/tomestore.sv; the
// defaults are the sums of that file's defaults.

`timescale 1ns/1ps
`default_nettype none

module tomestore_core #(
    parameter real T_WLEN       = 0.953, // CLK rise to WLEN: ACC, WE_Q, A_Q and DIN_Q are taken here
    parameter real T_READ_1     = 2.348, // CLK rise to DOUT, a 1 after a 0
    parameter real T_READ_0     = 2.429, // CLK rise to DOUT, a 0 after a 1
    parameter real T_WRITE      = 1.715, // CLK rise to the written cells' flip
    parameter real T_RECHARGE   = 2.560, // CLK fall to the bit lines precharged after an access
    parameter real T_UNPARK     = 2.126, // CLK rise at the wake edge to the bit lines precharged
    parameter bit  WRITE_SOUND  = 1'b1,  // the decode's margin holds (model/tomestore.sv)
    parameter bit  READ_SOUND   = 1'b1,  // so does the sense amplifier's
    parameter bit  READ_0_SOUND = 1'b1,  // a read 0 reaches DOUT before the output latch closes
    parameter real I_READ_UA    = 159.5,
    parameter real I_WRITE_UA   = 133.7,
    parameter real I_IDLE_UA    = 45.2,
    parameter real I_PD_UA      = 2.3,
    parameter int  POWERUP_SEED = 1      // the array's contents at power-up
) (
    input  wire       CKO,
    input  wire       RST_N,
    input  wire       ACC,
    input  wire       WE_Q,
    input  wire       PARK,
    input  wire [5:0] A_Q,
    input  wire [3:0] DIN_Q,
    output wire [3:0] DOUT
);
    logic [3:0] mem [64];
    logic [3:0] dout_q;
    real        i_vdd_ua;                // supply current of the present cycle's mode

    // Every cell powers up on a rail, so a word never read back unknown: a fixed pseudo-random word
    // at each address.
    initial begin
        int unsigned state;
        state = POWERUP_SEED;
        for (int a = 0; a < 64; a++) begin
            state = state ^ (state << 13);
            state = state ^ (state >> 17);
            state = state ^ (state << 5);
            mem[a] = state[7:4];
        end
        i_vdd_ua = I_PD_UA;
    end

    // ---- bit lines: parked, or precharged in each CKO-low half ---------------------------------
    // The park pair holds them at VSS from PARK's rise to its fall at the wake edge, where the first
    // precharge starts (CKO stays low until the first access); after that the precharge runs while
    // CKO is low and must be complete at the next CKO rise.
    logic    parked = 1'b1;
    realtime ready_at = 0.0;
    always @(posedge PARK) parked = 1'b1;
    always @(negedge PARK) begin
        parked   = 1'b0;
        ready_at = $realtime + T_UNPARK;
    end
    always @(negedge CKO) if (!parked) ready_at = $realtime + T_RECHARGE;

    // ---- output latches: reset low by RST_N, else loaded by reads ------------------------------
    int unsigned resets = 0;             // RST_N falls seen: an access in flight at one is ended
    always @(negedge RST_N) resets++;
    // level-sensitive from time zero, where a reset held low since power-up is no event
    always begin
        if (!RST_N)
            dout_q = 4'b0000;
        @(RST_N);
    end
    assign DOUT = dout_q;

    // ---- one cycle from each CLK rise ---------------------------------------------------------
    // An access needs its bit lines precharged by the CLK rise. One that finds them parked or still
    // low (an access let through in power-down, or too short a CLK-low half) reads unknown data, and
    // its word line may flip any half-selected cell of the row: the row's other words are lost.
    task automatic cycle(input realtime rise);
        int unsigned seen;
        logic        ready;
        logic [5:0]  word;
        logic [3:0]  data;
        seen  = resets;
        ready = !parked && ready_at <= rise;
        #(T_WLEN);
        if (!ACC) begin
            i_vdd_ua = PARK ? I_PD_UA : I_IDLE_UA;
        end else begin
            word = A_Q;
            if (!ready)
                for (int k = 0; k < 4; k++)
                    mem[{word[5:2], k[1:0]}] = 4'bxxxx;
            if (WE_Q) begin
                i_vdd_ua = I_WRITE_UA;
                data = DIN_Q;
                #(T_WRITE - T_WLEN);
                // a reset before the flip ends the word line first: the word keeps its old value
                if (resets == seen)
                    mem[word] = WRITE_SOUND ? data : 4'bxxxx;
            end else begin
                i_vdd_ua = I_READ_UA;
                data = READ_SOUND ? mem[word] : 4'bxxxx;
                if (!READ_0_SOUND)
                    for (int b = 0; b < 4; b++)
                        if (data[b] === 1'b0)
                            data[b] = 1'bx;
                if (T_READ_1 <= T_READ_0) begin
                    #(T_READ_1 - T_WLEN) load(data, 1'b1, 1'b1, seen);
                    #(T_READ_0 - T_READ_1) load(data, 1'b0, 1'b0, seen);
                end else begin
                    #(T_READ_0 - T_WLEN) load(data, 1'b0, 1'b1, seen);
                    #(T_READ_1 - T_READ_0) load(data, 1'b1, 1'b0, seen);
                end
            end
        end
    endtask

    // DOUT bits that rise settle at T_READ_1 and bits that fall at T_READ_0; an unknown bit shows at
    // the first of the two
    task automatic load(input logic [3:0] data, input logic level, input logic first,
                        input int unsigned seen);
        if (resets != seen || !RST_N)
            return;
        for (int b = 0; b < 4; b++)
            if (data[b] === level || (first && data[b] !== 1'b0 && data[b] !== 1'b1))
                dout_q[b] = data[b];
    endtask

    always @(posedge CKO) fork cycle($realtime); join_none
endmodule

`default_nettype wire
