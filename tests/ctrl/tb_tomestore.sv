// ==================================================================================================
// tb_tomestore.sv: controller's self-checking bench around the timed model
// ==================================================================================================
// The macro's pins only: 50 MHz CLK, every input moved at a CLK fall, 10 ns before the rise that
// samples it. A reference of the specification's protocol runs beside the model (RDY, acceptance,
// the memory, DOUT), and every expectation is checked against the pins. It runs in Icarus Verilog
// and in Verilator (benches/ctrl_sim.sh); its checks for unknown values bite in Icarus alone, whose
// values have four states.
`timescale 1ns/1ps

// delays computed at run time, never zero here
/* verilator lint_off ZERODLY */
module tb_tomestore;
    parameter int unsigned SEED   = 32'h2f6e_1d35;  // random stretch, fixed
    parameter int          CYCLES = 4000;           // its length in CLK cycles

    // Power-up reset: RST_N high and asserted at 2 ns, or low from time zero (LOW_AT_ZERO) with
    // CLK running or, with CLOCK_LATE, stopped until 19 ns after the release. A level held from
    // time zero is no edge in an event simulator, so the last two find any state that the model
    // clears on RST_N's fall alone.
    parameter bit          LOW_AT_ZERO = 1'b0;
    parameter bit          CLOCK_LATE  = 1'b0;

    localparam real PERIOD    = 20.0;
    localparam real T_SAMPLE  = 5.0;    // read access limit: DOUT is sampled here after the rise
    localparam real T_WAKE    = 45.0;   // wake-up limit, from the rise that samples PD low
    localparam real TOLERANCE = 0.002;  // on the model's own read times

    localparam bit  STOPPED     = LOW_AT_ZERO && CLOCK_LATE;
    localparam real RELEASE_AT  = 40.0;                          // with CLK stopped
    localparam real CLOCK_START = STOPPED ? RELEASE_AT + 9.0 : 0.0;

    logic       CLK = 1'b0, RST_N = !LOW_AT_ZERO, CE = 1'b0, WE = 1'b0, PD = 1'b0;
    logic [5:0] A = '0;
    logic [3:0] DIN = '0;
    wire  [3:0] DOUT;
    wire        RDY;

    tomestore dut (.*);

    initial begin
        #(CLOCK_START);
        forever #(PERIOD / 2) CLK = ~CLK;
    end

    // ---- failures -------------------------------------------------------------------------------
    // (a reduction rather than $isunknown, which Icarus 13 gets wrong on a concatenation with a net)
    function automatic logic unknown(input logic [4:0] value);
        return ^value === 1'bx;
    endfunction

    int checks = 0, failures = 0;
    task automatic expect_true(input logic ok, input string what);
        checks++;
        if (ok !== 1'b1) begin
            failures++;
            if (failures <= 30)
                $display("FAIL %0.3f ns: %s", $realtime, what);
        end
    endtask

    // ---- the protocol's reference ---------------------------------------------------------------
    // RDY after an edge: PD low at this edge and at the one before; after a reset the edge before
    // counts as PD high. An access is accepted at an edge if CE is high, RDY was high before it and
    // PD is low.
    logic       ref_rdy = 1'b0, pd_before = 1'b1, released = 1'b0;
    logic [3:0] ref_mem [64];
    logic       ref_known [64];
    logic [3:0] ref_dout = 4'b0000;
    int         resets = 0, reads = 0, writes = 0, wakes = 0;
    realtime    e0_rise = -1.0;

    // the read in flight, if any
    logic       read_live = 1'b0, read_known = 1'b0;
    logic [3:0] read_want = '0;
    realtime    read_rise = 0.0;

    initial
        for (int a = 0; a < 64; a++) begin
            ref_mem[a]   = 4'b0000;
            ref_known[a] = 1'b0;
        end

    always @(negedge RST_N) begin
        resets++;
        ref_rdy   = 1'b0;
        pd_before = 1'b1;
        read_live = 1'b0;
        ref_dout  = 4'b0000;
    end
    always @(posedge RST_N) released = 1'b1;

    always @(posedge CLK) begin
        if (RST_N) begin
            if (CE && ref_rdy && !PD) begin
                if (WE) begin
                    writes++;
                    ref_mem[A]   = DIN;
                    ref_known[A] = 1'b1;
                end else begin
                    reads++;
                    read_live  = 1'b1;
                    read_rise  = $realtime;
                    read_want  = ref_mem[A];
                    read_known = ref_known[A];
                    fork sample_read(resets); join_none
                end
            end
            if (!PD && pd_before) begin
                wakes++;
                e0_rise = $realtime;
            end
            ref_rdy   = !PD && !pd_before;
            pd_before = PD;
        end
        fork check_rdy(); join_none
    end

    // RDY: after the flop's delay, and still so at the CLK fall
    task automatic check_rdy();
        logic want;
        want = ref_rdy;
        #1.0;
        if (RST_N && released)
            expect_true(RDY === want, $sformatf("RDY %b after the rise, expected %b", RDY, want));
        #(PERIOD / 2 - 1.0);
        if (RST_N && released)
            expect_true(RDY === want, $sformatf("RDY %b at the CLK fall, expected %b", RDY, want));
    endtask

    // a read's data, T_SAMPLE after its rise; unwritten words hold unknown but defined contents
    task automatic sample_read(input int epoch);
        #(T_SAMPLE);
        if (resets != epoch || !read_live)
            return;
        if (read_known)
            expect_true(DOUT === read_want, $sformatf("read: DOUT %b, expected %b", DOUT, read_want));
        else
            expect_true(!unknown({1'b0, DOUT}), $sformatf("read of an unwritten word: DOUT %b", DOUT));
        ref_dout  = DOUT;
        read_live = 1'b0;
    endtask

    // ---- DOUT moves only as a read says: each bit at the model's own time for its polarity, within
    // the read access limit; RST_N low clears it ---------------------------------------------------
    logic [3:0] dout_seen = 'x;
    always @(DOUT) begin
        for (int b = 0; b < 4; b++)
            if (DOUT[b] !== dout_seen[b] && released) begin
                if (!RST_N)
                    expect_true(DOUT[b] === 1'b0, $sformatf("DOUT[%0d] %b in reset", b, DOUT[b]));
                else if (!read_live)
                    expect_true(1'b0, $sformatf("DOUT[%0d] moved to %b with no read", b, DOUT[b]));
                else begin
                    real due;
                    due = read_rise + (DOUT[b] === 1'b1 ? dut.T_READ_1 : dut.T_READ_0);
                    expect_true((!read_known || DOUT[b] === read_want[b])
                                && $realtime - due < TOLERANCE && due - $realtime < TOLERANCE
                                && $realtime - read_rise <= T_SAMPLE,
                                $sformatf("DOUT[%0d] to %b %.3f ns after the rise, due at %.3f",
                                          b, DOUT[b], $realtime - read_rise, due - read_rise));
                end
            end
        dout_seen = DOUT;
    end

    // ---- no unknown on DOUT or RDY once RST_N has been released (the reset test) ----------------
    always @(DOUT or RDY or posedge CLK or negedge CLK)
        if (released)
            expect_true(!unknown({DOUT, RDY}), $sformatf("unknown on DOUT %b or RDY %b", DOUT, RDY));

    // between reads DOUT holds the last read (or the reset's 0): checked at every CLK fall
    always @(negedge CLK)
        if (released && RST_N && !read_live)
            expect_true(DOUT === ref_dout, $sformatf("DOUT %b at the CLK fall, holding %b", DOUT, ref_dout));

    // ---- stimulus -------------------------------------------------------------------------------
    // inputs for the next rise, at the CLK fall before it
    task automatic edge_(input logic ce, we, pd, input logic [5:0] a, input logic [3:0] din);
        @(negedge CLK);
        CE = ce; WE = we; PD = pd; A = a; DIN = din;
    endtask
    task automatic write(input logic [5:0] a, input logic [3:0] din);
        edge_(1, 1, 0, a, din);
    endtask
    task automatic read(input logic [5:0] a);
        edge_(1, 0, 0, a, 4'h0);
    endtask
    task automatic idle(input logic pd);
        edge_(0, 0, pd, 6'h00, 4'h0);
    endtask

    // Called at a CLK fall: RST_N falls after_fall later and stays low over two CLK rises, with
    // accesses presented all the while (none may be accepted), and is released at a CLK fall
    task automatic reset_(input real after_fall);
        #(after_fall) RST_N = 1'b0;
        edge_(1, 1, 0, 6'h15, 4'ha);
        edge_(1, 0, 0, 6'h15, 4'h0);
        @(negedge CLK);
        RST_N = 1'b1; CE = 1'b0; PD = 1'b0;
    endtask

    function automatic logic [3:0] pattern(input logic [5:0] a);
        return {a[0] ^ a[5], a[1] ^ a[4], a[2] ^ a[3], ^a};
    endfunction

    int unsigned state = SEED;
    function automatic int unsigned draw();
        state = state ^ (state << 13);
        state = state ^ (state >> 17);
        state = state ^ (state << 5);
        return state;
    endfunction

    logic [31:0] r;
    initial begin
        // 1. reset from power-up: outputs known from the release on, RDY by the PD rule
        if (STOPPED) begin
            CE = 1'b1; WE = 1'b1; A = 6'h2a; DIN = 4'h5;
            #(RELEASE_AT) RST_N = 1'b1;
            A = 6'h00; DIN = 4'hf;               // E0: refused
        end else begin
            if (!LOW_AT_ZERO)
                #2.0 RST_N = 1'b0;
            edge_(1, 1, 0, 6'h2a, 4'h5);
            edge_(1, 0, 0, 6'h2a, 4'h0);
            @(negedge CLK);
            RST_N = 1'b1; CE = 1'b0;
            edge_(1, 1, 0, 6'h00, 4'hf);         // E0: refused
        end
        edge_(1, 0, 0, 6'h00, 4'h0);             // E1: refused

        // 2. every word written and read back
        for (int a = 0; a < 64; a++)
            write(a[5:0], pattern(a[5:0]));
        for (int a = 0; a < 64; a++)
            read(a[5:0]);

        // 3. power-down with accesses presented, wake with a write at E0 and a read at E1 (both
        // refused), the first read at E2 (word 0, whose every bit differs from DOUT), then every word
        write(6'h3f, ~pattern(6'h00));
        read(6'h3f);
        repeat (5) begin
            r = draw();
            edge_(1, r[0], 1, r[6:1], r[10:7]);
        end
        edge_(1, 1, 0, 6'h00, ~pattern(6'h00));  // E0
        edge_(1, 0, 0, 6'h00, 4'h0);             // E1
        read(6'h00);                             // E2
        #(e0_rise + T_WAKE - $realtime);
        expect_true(DOUT === pattern(6'h00),
                    $sformatf("wake: DOUT %b %.1f ns after E0, expected %b", DOUT, T_WAKE, pattern(6'h00)));
        for (int a = 1; a < 64; a++)
            read(a[5:0]);

        // 4. PD high again in the wake state, then idle cycles with PD low
        idle(1);
        idle(0);                                 // E0
        idle(1);                                 // PD high in WAKE: parked again
        edge_(1, 1, 0, 6'h01, 4'h0);             // E0, refused
        edge_(1, 1, 0, 6'h01, 4'h0);             // E1, refused
        read(6'h01);

        // 5. reset in the middle of a read and of a write; the written word is then either value
        read(6'h3f);
        reset_(10.0 + 1.0);                      // 1 ns after the rise of the read
        idle(0);
        idle(0);
        write(6'h09, 4'h6);
        reset_(10.0 + 0.5);                      // before the cells flip
        ref_known[6'h09] = 1'b0;
        idle(0);
        idle(0);
        read(6'h09);
        write(6'h09, 4'h9);
        read(6'h09);

        // 6. random stretch: accesses, power-down episodes, resets
        // (resets fall a quarter ns off the times at which the bench looks)
        for (int k = 0; k < CYCLES; k++) begin
            r = draw();
            if (r % 701 == 0) begin
                @(negedge CLK);
                reset_(1.25 + (r >> 16) % 18);
            end else if (r % 53 == 0) begin
                repeat (1 + (r >> 8) % 6) begin
                    r = draw();
                    edge_(r[0], r[1], 1, r[7:2], r[11:8]);
                end
            end else begin
                edge_(r[5:4] != 2'b00, r[6], 1'b0, r[13:8], r[17:14]);
            end
        end
        idle(0);
        idle(0);
        @(negedge CLK);

        $display("tb_tomestore (LOW_AT_ZERO %0d, CLOCK_LATE %0d): %0d reads, %0d writes, %0d wakes, %0d resets; %0d checks, %0d failures",
                 LOW_AT_ZERO, CLOCK_LATE, reads, writes, wakes, resets, checks, failures);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
