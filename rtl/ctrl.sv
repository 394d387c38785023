`timescale 1ns/1ps
// =================================================================================================
// ctrl.sv: power-down and wake sequencer of tomestore
// =================================================================================================
// Only the two state flops and one clock gate see the free-running CLK. Behind that gate, open
// while RDY is high, sit the access flops (enable flops, the bus reaching them through an AND with
// RDY) and the core clock's own gate, so a parked or waking controller moves no other node and CKO
// stays low. RST_N has no synchroniser: its release is timed like any input. CKO's gate is a leaf
// of the access flops' tree, so CKO carries their insertion delay (design review O4). Under
// `define SYNTHESIS the helper modules below instantiate the kit's cells directly.

`default_nettype none

module ctrl (
    input  wire       CLK,
    input  wire       RST_N,
    input  wire       CE,
    input  wire       WE,
    input  wire [5:0] A,
    input  wire [3:0] DIN,
    input  wire       PD,
    output wire [5:0] A_Q,
    output wire [3:0] DIN_Q,
    output wire       WE_Q,
    output wire       ACC,
    output wire       PARK,
    output wire       CKO,
    output wire       RDY
);
    // ---- reset ---------------------------------------------------------------------------------
    // In an event simulator a reset held low from time zero is no negedge, where the chip's flops
    // reset on the level. rst_n starts high and takes RST_N's level once every flop waits on it.
`ifdef SYNTHESIS
    wire rst_n = RST_N;
`else
    logic rst_n = 1'b1;
    initial begin
        #0;
        forever begin
            rst_n = RST_N;
            @(RST_N);
        end
    end
`endif

    // ---- sequencer: the only flops on the free-running CLK -------------------------------------
    // park_q is PD as sampled at the last edge; rdy_q is PD low at this edge and the last, so RDY
    // rises at the first edge after the one that samples PD low, with no decode before the pins
    logic park_q, rdy_q;
    always_ff @(posedge CLK or negedge rst_n)
        if (!rst_n) begin
            park_q <= 1'b1;
            rdy_q  <= 1'b0;
        end else begin
            park_q <= PD;
            rdy_q  <= !PD && !park_q;
        end

    // ---- clock gates -------------------------------------------------------------------------
    // gclk runs while RDY is high (and at the edge that leaves READY). The access flops and the
    // core clock's gate are leaves of its one tree, so CKO carries the A_Q flops' insertion delay
    // and one gate's delay more (design review O4), and stops while parked and waking.
    wire accept = CE && !PD && rdy_q;     // this edge accepts an access
    wire gclk;
    ctrl_cgate u_cg_rdy (.CLK(CLK),  .EN(rdy_q), .GCLK(gclk));
    ctrl_cgate u_cg_cko (.CLK(gclk), .EN(1'b1),  .GCLK(CKO));

    // ---- access flops --------------------------------------------------------------------------
    logic acc_q;
    always_ff @(posedge gclk or negedge rst_n)
        if (!rst_n) acc_q <= 1'b0;
        else        acc_q <= accept;

    // bus inputs held off the flops' D pins while RDY is low (no toggling in power-down)
    wire [5:0] a_g   = A   & {6{rdy_q}};
    wire [3:0] din_g = DIN & {4{rdy_q}};
    wire       we_g  = WE  & rdy_q;

    // enable flops: loaded on an accepted access only
    logic [5:0] a_q;
    logic [3:0] din_q;
    logic       we_q;
    always_ff @(posedge gclk or negedge rst_n)
        if (!rst_n) begin
            a_q   <= '0;
            din_q <= '0;
            we_q  <= 1'b0;
        end else if (accept) begin
            a_q   <= a_g;
            din_q <= din_g;
            we_q  <= we_g;
        end

    // ---- output drivers (flop -> buffer -> pin, no logic between) --------------------------------
    ctrl_obuf #(.WIDTH(6)) u_ob_a   (.A(a_q),    .X(A_Q));
    ctrl_obuf #(.WIDTH(4)) u_ob_din (.A(din_q),  .X(DIN_Q));
    ctrl_obuf #(.WIDTH(1)) u_ob_we  (.A(we_q),   .X(WE_Q));
    ctrl_obuf #(.WIDTH(1)) u_ob_acc (.A(acc_q),  .X(ACC));
    ctrl_obuf #(.WIDTH(1)) u_ob_prk (.A(park_q), .X(PARK));
    ctrl_obuf #(.WIDTH(1)) u_ob_rdy (.A(rdy_q),  .X(RDY));
endmodule

/* verilator lint_off DECLFILENAME */
// Latch clock gate: GCLK = CLK & EN latched while CLK is low (glitch-free).
module ctrl_cgate (
    input  wire CLK,
    input  wire EN,
    output wire GCLK
);
`ifdef SYNTHESIS
    sg13g2_lgcp_1 u_lgcp (.CLK(CLK), .GATE(EN), .GCLK(GCLK));
`else
    logic en_l;
    always_latch
        if (!CLK) en_l = EN;
    assign GCLK = CLK & en_l;
`endif
endmodule

// Output buffer: sg13g2_buf_2 (about 3x the drive of a _1 output; 50 fF in about 100 ps at tt).
module ctrl_obuf #(
    parameter int WIDTH = 1
) (
    input  wire [WIDTH-1:0] A,
    output wire [WIDTH-1:0] X
);
`ifdef SYNTHESIS
    for (genvar i = 0; i < WIDTH; i++) begin : g_buf
        sg13g2_buf_2 u_buf (.A(A[i]), .X(X[i]));
    end
`else
    assign X = A;
`endif
endmodule

/* verilator lint_on DECLFILENAME */

`default_nettype wire
