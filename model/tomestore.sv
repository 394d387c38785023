// ==================================================================================================
// tomestore.sv: timed model of the macro at its pins
// ==================================================================================================
// The controller is rtl/ctrl.sv itself; the core is behavioural (model/tomestore_core.sv), timed by
// the stages below. Each parameter is one stage or one block's charge, measured on transistors by
// the block decks of the model bench (benches/model.py), which sets them at each corner. The
// defaults are that bench's figures at the typical corner on the circuit of run C9, before the bit
// cell and the row decoder were drawn, and with them the model reads sooner than the macro there.
// The model's read error against transistors holds only with the figures that the bench sets.
// Times are from the CLK rise at the pin (or the CLK fall, where named), in ns, to a VDD/2 crossing.

`timescale 1ns/1ps
`default_nettype none

module tomestore #(
    // ---- controller (model/model_ctrl.sp) ------------------------------------------------------
    parameter real T_CLK_CKO        = 0.409,   // clock gate to the core clock
    parameter real T_CLK_CKO_FALL   = 0.368,   // the same, CLK fall
    parameter real T_CLK_AQ         = 0.586,   // flops and output buffers to the last A_Q bit
    parameter real T_CLK_RDY        = 0.702,   // flop and output buffer to RDY
    parameter real T_CLK_PARK       = 0.688,   // flop and output buffer to PARK

    // ---- timing block (model/model_timing.sp) --------------------------------------------------
    parameter real T_CKO_WLEN       = 0.544,   // chain A: word-line enable
    parameter real T_WLEN_SE        = 0.586,   // chain B: bit lines develop until sense enable
    parameter real T_SE_CAPT        = 0.640,   // chain C: output latch opens
    parameter real T_SE_CLOSE       = 1.044,   // chains C and D: output latch closes
    parameter real T_WLEN_WDEN      = 0.153,   // write-driver enable
    parameter real T_FALL_PRE       = 1.141,   // CKO fall to precharge, after the word line is off
    parameter real T_WAKE_PRE       = 0.388,   // PARK fall at the wake edge to the first precharge

    // ---- row decoder (model/model_rowdec.sp) ---------------------------------------------------
    parameter real T_AQ_DECODE      = 0.190,   // A_Q to the low predecoder's lines
    parameter real T_WLEN_PH        = 0.126,   // WLEN to the high predecoder's gated lines
    parameter real T_WLEN_WL        = 0.248,   // WLEN to the word line

    // ---- column slice on its array columns (model/model_slice.sp) ------------------------------
    parameter real DV_SE_MV         = 329.9,   // bit-line differential at sense enable, mV
    parameter real T_SE_SAO         = 0.548,   // sense amplifier to the restored output, read 0
    parameter real T_SE_SAO_SETTLE  = 0.625,   // the same, within 10 % of VDD of VSS
    parameter real T_WL_WRITE       = 0.515,   // word line to the written cell's node at VDD/2
    parameter real T_PRECHARGE      = 1.050,   // precharge to every line at 90 % of VDD, from park

    // ---- output latch and pin driver (model/model_latch.sp) ------------------------------------
    parameter real T_CAPT_DOUT_RISE = 0.169,   // CAPT to DOUT, a 1 after a 0
    parameter real T_CAPT_DOUT_FALL = 0.250,   // CAPT to DOUT, a 0 after a 1

    // ---- charge of one cycle of each mode (fC) and parked current (uA), block by block -----------
    parameter real Q_CTRL_READ      = 940.7,
    parameter real Q_CTRL_WRITE     = 848.6,
    parameter real Q_CTRL_IDLE      = 483.8,
    parameter real I_CTRL_PD        = 2.252,
    parameter real Q_TIMING_READ    = 609.8,
    parameter real Q_TIMING_WRITE   = 523.6,
    parameter real Q_TIMING_IDLE    = 204.6,
    parameter real I_TIMING_PD      = 0.0022,
    parameter real Q_COLDEC_READ    = 89.3,
    parameter real Q_COLDEC_WRITE   = 90.2,
    parameter real Q_COLDEC_IDLE    = 0.0013,
    parameter real I_COLDEC_PD      = 0.00042,
    parameter real Q_ROWDEC_ACCESS  = 155.3,
    parameter real Q_ROWDEC_IDLE    = 0.197,
    parameter real I_ROWDEC_PD      = 0.0099,
    parameter real Q_SLICE_READ     = 317.4,   // a slice and its 64 cells
    parameter real Q_SLICE_WRITE    = 264.1,
    parameter real Q_SLICE_IDLE     = 54.0,
    parameter real I_SLICE_PD       = 0.0025,
    parameter real Q_LATCH_READ     = 31.2,     // one latch, DOUT changing
    parameter real Q_LATCH_IDLE     = 0.0011,
    parameter real I_LATCH_PD       = 0.000056,

    // ---- limits of the core's own --------------------------------------------------------------
    parameter real DV_SENSE_MIN_MV  = 60.0,    // 5 sigma of the 12 mV offset budget (architecture, 6)
    parameter real T_CYCLE          = 20.0     // the clock of the currents per mode, 50 MHz
) (
    input  wire       CLK,
    input  wire       RST_N,
    input  wire       CE,
    input  wire       WE,
    input  wire [5:0] A,
    input  wire [3:0] DIN,
    input  wire       PD,
    output wire [3:0] DOUT,
    output wire       RDY
);
    function automatic real later(input real a, input real b);
        return a > b ? a : b;
    endfunction

    // ---- read access ---------------------------------------------------------------------------
    localparam real T_WLEN     = T_CLK_CKO + T_CKO_WLEN;
    localparam real T_DECODED  = T_CLK_AQ + T_AQ_DECODE;
    localparam real T_PH       = T_WLEN + T_WLEN_PH;
    localparam real T_WL       = later(T_PH, T_DECODED) + T_WLEN_WL - T_WLEN_PH;
    localparam real T_SE       = T_WLEN + T_WLEN_SE;
    localparam real T_SAO      = T_SE + T_SE_SAO;
    localparam real T_CAPT     = T_SE + T_SE_CAPT;
    localparam real T_CLOSE    = T_SE + T_SE_CLOSE;
    localparam real T_READ_1   = T_CAPT + T_CAPT_DOUT_RISE;
    localparam real T_READ_0   = later(T_CAPT, T_SAO) + T_CAPT_DOUT_FALL;
    localparam real T_READ     = later(T_READ_1, T_READ_0);

    // margins that the core needs: the low predecode settled before the gated high one rises (or
    // another row's word line pulses), enough signal at sense enable, and a read 0 through the
    // output latch to DOUT's VDD/2 before the latch closes (a read 1 leaves SAO at its resting
    // high). With chain C at three pairs, a read 0 whose SAO had settled 60 ps before the latch
    // closed (the bound of row model_latch_setup is 100 ps) was lost in the whole macro at tt. The
    // test errs on the safe side: in that circuit the whole macro still read its 0 at ss_cold and
    // sf_cold (SAO settled 152 and 85 ps before the latch closed), where the model reads unknown.
    localparam real T_DECODE_LEAD = T_PH - T_DECODED;
    localparam real T_LATCH_SETUP = T_CLOSE - (T_SE + T_SE_SAO_SETTLE);
    localparam bit  WRITE_SOUND   = T_DECODE_LEAD > 0.0;
    localparam bit  READ_SOUND    = WRITE_SOUND && DV_SE_MV >= DV_SENSE_MIN_MV;
    localparam bit  READ_0_SOUND  = T_SAO + T_CAPT_DOUT_FALL < T_CLOSE;

    // ---- write, precharge, wake ----------------------------------------------------------------
    localparam real T_WRITE    = later(T_WL, T_WLEN + T_WLEN_WDEN) + T_WL_WRITE;
    localparam real T_RECHARGE = T_CLK_CKO_FALL + T_FALL_PRE + T_PRECHARGE;
    localparam real T_UNPARK   = T_CLK_PARK + T_WAKE_PRE + T_PRECHARGE;

    // ---- supply current per mode at 50 MHz (fC / ns = uA) --------------------------------------
    localparam real I_READ_UA  = (Q_CTRL_READ + Q_TIMING_READ + Q_COLDEC_READ + Q_ROWDEC_ACCESS
                                  + 4.0 * Q_SLICE_READ + 4.0 * Q_LATCH_READ) / T_CYCLE;
    localparam real I_WRITE_UA = (Q_CTRL_WRITE + Q_TIMING_WRITE + Q_COLDEC_WRITE + Q_ROWDEC_ACCESS
                                  + 4.0 * Q_SLICE_WRITE + 4.0 * Q_LATCH_IDLE) / T_CYCLE;
    localparam real I_IDLE_UA  = (Q_CTRL_IDLE + Q_TIMING_IDLE + Q_COLDEC_IDLE + Q_ROWDEC_IDLE
                                  + 4.0 * Q_SLICE_IDLE + 4.0 * Q_LATCH_IDLE) / T_CYCLE;
    localparam real I_PD_UA    = I_CTRL_PD + I_TIMING_PD + I_COLDEC_PD + I_ROWDEC_PD
                                 + 4.0 * I_SLICE_PD + 4.0 * I_LATCH_PD;

    // ---- the controller and the core -----------------------------------------------------------
    wire [5:0] a_q;
    wire [3:0] din_q;
    wire       we_q, acc, park, cko, rdy;

    ctrl u_ctrl (
        .CLK(CLK), .RST_N(RST_N), .CE(CE), .WE(WE), .A(A), .DIN(DIN), .PD(PD),
        .A_Q(a_q), .DIN_Q(din_q), .WE_Q(we_q), .ACC(acc), .PARK(park), .CKO(cko), .RDY(rdy)
    );

    tomestore_core #(
        .T_WLEN(T_WLEN), .T_READ_1(T_READ_1), .T_READ_0(T_READ_0), .T_WRITE(T_WRITE),
        .T_RECHARGE(T_RECHARGE), .T_UNPARK(T_UNPARK),
        .WRITE_SOUND(WRITE_SOUND), .READ_SOUND(READ_SOUND), .READ_0_SOUND(READ_0_SOUND),
        .I_READ_UA(I_READ_UA), .I_WRITE_UA(I_WRITE_UA), .I_IDLE_UA(I_IDLE_UA), .I_PD_UA(I_PD_UA)
    ) u_core (
        .CKO(cko), .RST_N(RST_N), .ACC(acc), .WE_Q(we_q), .PARK(park), .A_Q(a_q), .DIN_Q(din_q),
        .DOUT(DOUT)
    );

    // RDY is the controller's flop through its output buffer
    assign #(T_CLK_RDY) RDY = rdy;
endmodule

`default_nettype wire
